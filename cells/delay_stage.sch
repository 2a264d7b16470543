v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Delay stage of 8 LSB: inverter with a switched MOS load} -200 -330 0 0 0.4 0.4 {}
T {plate at vss when ctrl is high, at vdd when low} 260 -330 0 0 0.3 0.3 {}
C {ipin.sym} -300 -200 0 0 {name=p1 lab=in}
C {ipin.sym} -300 -160 0 0 {name=p2 lab=ctrl}
C {opin.sym} -200 -200 0 0 {name=p3 lab=out}
C {iopin.sym} -200 -160 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -120 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M2 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 -130 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -100 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -70 0 1 {name=l4 sig_type=std_logic lab=out}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l5 sig_type=std_logic lab=in}
C {lab_pin.sym} 20 70 0 1 {name=l6 sig_type=std_logic lab=out}
C {lab_pin.sym} 20 100 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 130 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M3 l=0.8u w=0.85u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l9 sig_type=std_logic lab=out}
C {lab_pin.sym} 220 -30 0 1 {name=l10 sig_type=std_logic lab=plate}
C {lab_pin.sym} 220 0 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 30 0 1 {name=l12 sig_type=std_logic lab=plate}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M4 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l13 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 420 70 0 1 {name=l14 sig_type=std_logic lab=plate}
C {lab_pin.sym} 420 100 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 130 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l17 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 420 -130 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -100 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -70 0 1 {name=l20 sig_type=std_logic lab=plate}
