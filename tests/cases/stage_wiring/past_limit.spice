* Stage wiring case past_limit
.subckt delay_line in out vdd vss c1
X0 line1 xu1_n1 vss vss sg13_lv_nmos w=1u l=0.13u
Cw0 line1 vss 2.0e-15
Cw1 line1 vdd 5.001e-16
Cw2 xu1_n1 vss 1.0e-15
Cw3 line2 vss 1.2e-15
Cw4 xsp1_n1 vss 9.0e-16
Cw5 out vss 5.0e-16
Cw6 c1 vss 3.0e-15
.ends delay_line
