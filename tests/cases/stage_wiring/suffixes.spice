* Stage wiring case suffixes
.subckt delay_line in out vdd vss c1
Cw0 xu1_n1 vss 2.0f
Cw1 line1 vss 0.0015P
Cw2 line2 vss 1200a
Cw3 xsp1_n1 vss 0.000001n
Cw4 xsp1_n1 vdd 1e-10u
Cw5 out vss 1e-13m
Cw6 out vdd 1e-21MEG
Cw7 out c1 3e-19k
.ends delay_line
