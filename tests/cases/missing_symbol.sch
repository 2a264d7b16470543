v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Test case: a cell schematic that places a symbol no library holds} -200 -200 0 0 0.3 0.3 {}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=in}
C {opin.sym} -200 -100 0 0 {name=p2 lab=out}
C {no_such_cell.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -60 0 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 60 0 0 1 {name=l2 sig_type=std_logic lab=out}
