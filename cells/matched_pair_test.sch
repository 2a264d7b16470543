v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Test instance of the matched pair: NMOS a and b as A B B A, a dummy at each end tied to b} -200 -330 0 0 0.4 0.4 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=da}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=ga}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=sa}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=db}
C {ipin.sym} -300 -40 0 0 {name=p5 lab=gb}
C {iopin.sym} -300 0 0 0 {name=p6 lab=sb}
C {iopin.sym} -300 40 0 0 {name=p7 lab=b}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.5u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=lM1g sig_type=std_logic lab=ga}
C {lab_pin.sym} 20 -30 0 1 {name=lM1d sig_type=std_logic lab=da}
C {lab_pin.sym} 20 0 0 1 {name=lM1b sig_type=std_logic lab=b}
C {lab_pin.sym} 20 30 0 1 {name=lM1s sig_type=std_logic lab=sa}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.5u w=2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=lM2g sig_type=std_logic lab=gb}
C {lab_pin.sym} 220 -30 0 1 {name=lM2d sig_type=std_logic lab=db}
C {lab_pin.sym} 220 0 0 1 {name=lM2b sig_type=std_logic lab=b}
C {lab_pin.sym} 220 30 0 1 {name=lM2s sig_type=std_logic lab=sb}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M3 l=0.5u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=lM3g sig_type=std_logic lab=b}
C {lab_pin.sym} 420 -30 0 1 {name=lM3d sig_type=std_logic lab=b}
C {lab_pin.sym} 420 0 0 1 {name=lM3b sig_type=std_logic lab=b}
C {lab_pin.sym} 420 30 0 1 {name=lM3s sig_type=std_logic lab=b}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M4 l=0.5u w=1u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=lM4g sig_type=std_logic lab=b}
C {lab_pin.sym} 620 -30 0 1 {name=lM4d sig_type=std_logic lab=b}
C {lab_pin.sym} 620 0 0 1 {name=lM4b sig_type=std_logic lab=b}
C {lab_pin.sym} 620 30 0 1 {name=lM4s sig_type=std_logic lab=b}
