* Test case: a unary cell whose output is held low, for the delay-line benches
.subckt unary in out vdd vss ctrl1 ctrl2 ctrl3 ctrl4
xhold out vdd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
