* Stage wiring case larger_first
.subckt delay_line in out vdd vss c1
Cw0 xu1_n1 vss 2.1e-15
Cw1 line1 vss 1.2e-15
Cw2 line2 vss 1.3e-15
Cw3 xsp1_n1 vss 1.4e-15
Cw4 out vss 1.9e-15
.ends delay_line
