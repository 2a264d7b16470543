v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Test instance of the tap strap: a substrate strap between two NMOS and an n-well strap between two PMOS, each block in its ring} -200 -330 0 0 0.4 0.4 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=nd1}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=ng1}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=ns1}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=nd2}
C {ipin.sym} -300 -40 0 0 {name=p5 lab=ng2}
C {iopin.sym} -300 0 0 0 {name=p6 lab=ns2}
C {iopin.sym} -300 40 0 0 {name=p7 lab=vss}
C {iopin.sym} -300 80 0 0 {name=p8 lab=pd1}
C {ipin.sym} -300 120 0 0 {name=p9 lab=pg1}
C {iopin.sym} -300 160 0 0 {name=p10 lab=ps1}
C {iopin.sym} -300 200 0 0 {name=p11 lab=pd2}
C {ipin.sym} -300 240 0 0 {name=p12 lab=pg2}
C {iopin.sym} -300 280 0 0 {name=p13 lab=ps2}
C {iopin.sym} -300 320 0 0 {name=p14 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=lM1g sig_type=std_logic lab=ng1}
C {lab_pin.sym} 20 -30 0 1 {name=lM1d sig_type=std_logic lab=nd1}
C {lab_pin.sym} 20 0 0 1 {name=lM1b sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 30 0 1 {name=lM1s sig_type=std_logic lab=ns1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=lM2g sig_type=std_logic lab=ng2}
C {lab_pin.sym} 220 -30 0 1 {name=lM2d sig_type=std_logic lab=nd2}
C {lab_pin.sym} 220 0 0 1 {name=lM2b sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 30 0 1 {name=lM2s sig_type=std_logic lab=ns2}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=lM3g sig_type=std_logic lab=pg1}
C {lab_pin.sym} 420 -30 0 1 {name=lM3s sig_type=std_logic lab=ps1}
C {lab_pin.sym} 420 0 0 1 {name=lM3b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=lM3d sig_type=std_logic lab=pd1}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=lM4g sig_type=std_logic lab=pg2}
C {lab_pin.sym} 620 -30 0 1 {name=lM4s sig_type=std_logic lab=ps2}
C {lab_pin.sym} 620 0 0 1 {name=lM4b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 30 0 1 {name=lM4d sig_type=std_logic lab=pd2}
