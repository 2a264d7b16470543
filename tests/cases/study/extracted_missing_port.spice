* Test case: the extracted line without its last stage control
.subckt delay_line in out vdd vss c1 c2 c3 c4 c5 c6
+ c7 c8 c9 c10 c11 c12 c13 c14 c15 c16
+ c17 c18 c19 c20 c21 c22
X0 vss in n1 vss sg13_lv_nmos w=1u l=0.13u
X1 vdd in n1 vdd sg13_lv_pmos w=2.05u l=0.13u
X2 vss n1 out vss sg13_lv_nmos w=1u l=0.13u
X3 vdd n1 out vdd sg13_lv_pmos w=2.05u l=0.13u
C0 n1 vss 1.5e-15
.ends delay_line
