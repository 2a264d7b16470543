* Stage wiring case coupling
.subckt delay_line in out vdd vss c1
Cw0 xu1_n1 vss 1.0e-15
Cw1 line1 xu1_n1 4.0e-16
Cw2 line1 vss 8.0e-16
Cw3 line2 vss 6.0e-16
Cw4 line2__2 vdd 4.0e-16
Cw5 line2 line2__3 5.0e-15
Cw6 xsp1_n1__1 vss 5.0e-16
Cw7 xsp1_n1__1 xsp1_n1__2 3.0e-15
Cw8 line2__a_10164_542n0 vss 3.0e-16
Cw9 xsp1_n1__a_20164_542t1 xsp1_n1 2.0e-15
CW10 OUT VSS 3.0e-16
.ends delay_line
