v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Unary cell: four equal stages of 8 LSB on one control} -200 -230 0 0 0.4 0.4 {}
C {ipin.sym} -300 -140 0 0 {name=p1 lab=in}
C {ipin.sym} -300 -100 0 0 {name=p2 lab=ctrl}
C {opin.sym} -200 -140 0 0 {name=p3 lab=out}
C {iopin.sym} -200 -100 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -60 0 0 {name=p5 lab=vss}
C {delay_stage.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -60 0 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 60 0 0 1 {name=l2 sig_type=std_logic lab=n1}
C {lab_pin.sym} 0 60 0 0 {name=l3 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} -20 -60 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l5 sig_type=std_logic lab=vss}
C {delay_stage.sym} 200 0 0 0 {name=x2}
C {lab_pin.sym} 140 0 0 0 {name=l6 sig_type=std_logic lab=n1}
C {lab_pin.sym} 260 0 0 1 {name=l7 sig_type=std_logic lab=n2}
C {lab_pin.sym} 200 60 0 0 {name=l8 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 180 -60 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -60 0 1 {name=l10 sig_type=std_logic lab=vss}
C {delay_stage.sym} 400 0 0 0 {name=x3}
C {lab_pin.sym} 340 0 0 0 {name=l11 sig_type=std_logic lab=n2}
C {lab_pin.sym} 460 0 0 1 {name=l12 sig_type=std_logic lab=n3}
C {lab_pin.sym} 400 60 0 0 {name=l13 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 380 -60 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -60 0 1 {name=l15 sig_type=std_logic lab=vss}
C {delay_stage.sym} 600 0 0 0 {name=x4}
C {lab_pin.sym} 540 0 0 0 {name=l16 sig_type=std_logic lab=n3}
C {lab_pin.sym} 660 0 0 1 {name=l17 sig_type=std_logic lab=out}
C {lab_pin.sym} 600 60 0 0 {name=l18 sig_type=std_logic lab=ctrl}
C {lab_pin.sym} 580 -60 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -60 0 1 {name=l20 sig_type=std_logic lab=vss}
