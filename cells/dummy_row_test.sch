v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Test instance of the dummy row: three PMOS with a dummy at each end tied to b} -200 -330 0 0 0.4 0.4 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=d1}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=g1}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=s1}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=d2}
C {ipin.sym} -300 -40 0 0 {name=p5 lab=g2}
C {iopin.sym} -300 0 0 0 {name=p6 lab=s2}
C {iopin.sym} -300 40 0 0 {name=p7 lab=d3}
C {ipin.sym} -300 80 0 0 {name=p8 lab=g3}
C {iopin.sym} -300 120 0 0 {name=p9 lab=s3}
C {iopin.sym} -300 160 0 0 {name=p10 lab=b}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=lM1g sig_type=std_logic lab=g1}
C {lab_pin.sym} 20 -30 0 1 {name=lM1s sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 0 0 1 {name=lM1b sig_type=std_logic lab=b}
C {lab_pin.sym} 20 30 0 1 {name=lM1d sig_type=std_logic lab=d1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=lM2g sig_type=std_logic lab=g2}
C {lab_pin.sym} 220 -30 0 1 {name=lM2s sig_type=std_logic lab=s2}
C {lab_pin.sym} 220 0 0 1 {name=lM2b sig_type=std_logic lab=b}
C {lab_pin.sym} 220 30 0 1 {name=lM2d sig_type=std_logic lab=d2}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=lM3g sig_type=std_logic lab=g3}
C {lab_pin.sym} 420 -30 0 1 {name=lM3s sig_type=std_logic lab=s3}
C {lab_pin.sym} 420 0 0 1 {name=lM3b sig_type=std_logic lab=b}
C {lab_pin.sym} 420 30 0 1 {name=lM3d sig_type=std_logic lab=d3}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=lM4g sig_type=std_logic lab=b}
C {lab_pin.sym} 620 -30 0 1 {name=lM4s sig_type=std_logic lab=b}
C {lab_pin.sym} 620 0 0 1 {name=lM4b sig_type=std_logic lab=b}
C {lab_pin.sym} 620 30 0 1 {name=lM4d sig_type=std_logic lab=b}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=lM5g sig_type=std_logic lab=b}
C {lab_pin.sym} 820 -30 0 1 {name=lM5s sig_type=std_logic lab=b}
C {lab_pin.sym} 820 0 0 1 {name=lM5b sig_type=std_logic lab=b}
C {lab_pin.sym} 820 30 0 1 {name=lM5d sig_type=std_logic lab=b}
