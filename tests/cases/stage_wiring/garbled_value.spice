* Stage wiring case garbled_value
.subckt delay_line in out vdd vss c1
Cw0 xu1_n1 vss 1.0e-15
Cw1 line1 vss 1.2e-15
Cw2 line2 vss 1.3e-15
Cw3 xsp1_n1 vss 1.4e-15
Cw4 out vss 1.9e-15
Cw9 line1 vss 3.2x-18
.ends delay_line
