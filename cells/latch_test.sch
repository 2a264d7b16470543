v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Test instance of the latch primitive, NMOS of 0.5 um and PMOS of 1 um} -200 -330 0 0 0.4 0.4 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=d}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=en}
C {opin.sym} -300 -120 0 0 {name=p3 lab=q}
C {iopin.sym} -300 -80 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 -40 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=lM1g sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -130 0 1 {name=lM1s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -100 0 1 {name=lM1b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -70 0 1 {name=lM1d sig_type=std_logic lab=enb}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=lM2g sig_type=std_logic lab=en}
C {lab_pin.sym} 20 70 0 1 {name=lM2d sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 100 0 1 {name=lM2b sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 130 0 1 {name=lM2s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -200 0 0 {name=lM3g sig_type=std_logic lab=d}
C {lab_pin.sym} 220 -230 0 1 {name=lM3s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -200 0 1 {name=lM3b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -170 0 1 {name=lM3d sig_type=std_logic lab=p1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -100 0 0 {name=lM4g sig_type=std_logic lab=enb}
C {lab_pin.sym} 220 -130 0 1 {name=lM4s sig_type=std_logic lab=p1}
C {lab_pin.sym} 220 -100 0 1 {name=lM4b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -70 0 1 {name=lM4d sig_type=std_logic lab=x}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=lM5g sig_type=std_logic lab=en}
C {lab_pin.sym} 220 70 0 1 {name=lM5d sig_type=std_logic lab=x}
C {lab_pin.sym} 220 100 0 1 {name=lM5b sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 130 0 1 {name=lM5s sig_type=std_logic lab=n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=M6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=lM6g sig_type=std_logic lab=d}
C {lab_pin.sym} 220 170 0 1 {name=lM6d sig_type=std_logic lab=n1}
C {lab_pin.sym} 220 200 0 1 {name=lM6b sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 230 0 1 {name=lM6s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=lM7g sig_type=std_logic lab=x}
C {lab_pin.sym} 420 -130 0 1 {name=lM7s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -100 0 1 {name=lM7b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -70 0 1 {name=lM7d sig_type=std_logic lab=q}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=lM8g sig_type=std_logic lab=x}
C {lab_pin.sym} 420 70 0 1 {name=lM8d sig_type=std_logic lab=q}
C {lab_pin.sym} 420 100 0 1 {name=lM8b sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 130 0 1 {name=lM8s sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=lM9g sig_type=std_logic lab=q}
C {lab_pin.sym} 620 -230 0 1 {name=lM9s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -200 0 1 {name=lM9b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -170 0 1 {name=lM9d sig_type=std_logic lab=p2}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=lM10g sig_type=std_logic lab=en}
C {lab_pin.sym} 620 -130 0 1 {name=lM10s sig_type=std_logic lab=p2}
C {lab_pin.sym} 620 -100 0 1 {name=lM10b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -70 0 1 {name=lM10d sig_type=std_logic lab=x}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=lM11g sig_type=std_logic lab=enb}
C {lab_pin.sym} 620 70 0 1 {name=lM11d sig_type=std_logic lab=x}
C {lab_pin.sym} 620 100 0 1 {name=lM11b sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 130 0 1 {name=lM11s sig_type=std_logic lab=n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=lM12g sig_type=std_logic lab=q}
C {lab_pin.sym} 620 170 0 1 {name=lM12d sig_type=std_logic lab=n2}
C {lab_pin.sym} 620 200 0 1 {name=lM12b sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 230 0 1 {name=lM12s sig_type=std_logic lab=vss}
