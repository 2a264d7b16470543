* Test case: a unary cell whose output is held low, for the cell_increments bench
.subckt unary in out ctrl vdd vss
xhold out vdd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
