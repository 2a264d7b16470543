* Stage wiring case no_stage_net
.subckt delay_line in out2 vdd vss c1
Cw0 c1 vss 1.0e-15
Cw1 in vdd 2.0e-16
Cw2 out2 vss 5.0e-16
.ends delay_line
