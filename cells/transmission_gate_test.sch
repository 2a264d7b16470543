v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Test instance of the transmission_gate primitive, NMOS of 1 um and PMOS of 2 um} -200 -330 0 0 0.4 0.4 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=a}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=on}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=on_b}
C {opin.sym} -300 -80 0 0 {name=p4 lab=out}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 0 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=lM1g sig_type=std_logic lab=on}
C {lab_pin.sym} 20 70 0 1 {name=lM1d sig_type=std_logic lab=out}
C {lab_pin.sym} 20 100 0 1 {name=lM1b sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 130 0 1 {name=lM1s sig_type=std_logic lab=a}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=lM2g sig_type=std_logic lab=on_b}
C {lab_pin.sym} 20 -130 0 1 {name=lM2s sig_type=std_logic lab=a}
C {lab_pin.sym} 20 -100 0 1 {name=lM2b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -70 0 1 {name=lM2d sig_type=std_logic lab=out}
