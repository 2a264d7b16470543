v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Test instance of the switched load: 2 um x 1 um capacitor, 1 um switch, 0.3 um plate tie} -200 -330 0 0 0.4 0.4 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=top}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=control}
C {iopin.sym} -300 -120 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=lM1g sig_type=std_logic lab=top}
C {lab_pin.sym} 20 -30 0 1 {name=lM1d sig_type=std_logic lab=plate}
C {lab_pin.sym} 20 0 0 1 {name=lM1b sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 30 0 1 {name=lM1s sig_type=std_logic lab=plate}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=lM2g sig_type=std_logic lab=control}
C {lab_pin.sym} 220 70 0 1 {name=lM2d sig_type=std_logic lab=plate}
C {lab_pin.sym} 220 100 0 1 {name=lM2b sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 130 0 1 {name=lM2s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -100 0 0 {name=lM3g sig_type=std_logic lab=control}
C {lab_pin.sym} 220 -130 0 1 {name=lM3s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -100 0 1 {name=lM3b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -70 0 1 {name=lM3d sig_type=std_logic lab=plate}
