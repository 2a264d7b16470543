* Stage wiring case below_limit
.subckt delay_line in out vdd vss c1
Cw0 xu1_n1 vss 1.0e-15
Cw1 line1 vss 2.2e-15
Cw2 line2 vss 1.2e-15
Cw3 xsp1_n1 vss 2.0e-15
Cw4 xsp1_n1 vdd 4.999e-16
Cw5 out vss 5.0e-16
Cw6 c1 vss 3.0e-15
.ends delay_line
