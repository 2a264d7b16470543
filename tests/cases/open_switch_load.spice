* Test case: a switched load whose switch is left open, for the load_ratio bench
.subckt switched_load_test top control vdd vss
XM1 plate top plate vss sg13_lv_nmos w=2u l=1u ng=1 m=1
XM3 plate control vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
.ends
