v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Test instance of the substrate ring: two rings side by side at their pitch, each tying the body of one NMOS to vss} -200 -330 0 0 0.4 0.4 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=ad1}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=ag1}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=as1}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=bd1}
C {ipin.sym} -300 -40 0 0 {name=p5 lab=bg1}
C {iopin.sym} -300 0 0 0 {name=p6 lab=bs1}
C {iopin.sym} -300 40 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=lM1g sig_type=std_logic lab=ag1}
C {lab_pin.sym} 20 -30 0 1 {name=lM1d sig_type=std_logic lab=ad1}
C {lab_pin.sym} 20 0 0 1 {name=lM1b sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 30 0 1 {name=lM1s sig_type=std_logic lab=as1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=lM2g sig_type=std_logic lab=bg1}
C {lab_pin.sym} 220 -30 0 1 {name=lM2d sig_type=std_logic lab=bd1}
C {lab_pin.sym} 220 0 0 1 {name=lM2b sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 30 0 1 {name=lM2s sig_type=std_logic lab=bs1}
