v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divider_static: differential clocked-inverter latches, ratioed keepers, aligned clock splitter} -400 -430 0 0 0.4 0.4 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=rst}
C {opin.sym} -400 -260 0 0 {name=p3 lab=ip}
C {opin.sym} -400 -240 0 0 {name=p4 lab=qp}
C {opin.sym} -300 -300 0 0 {name=p5 lab=in}
C {opin.sym} -300 -280 0 0 {name=p6 lab=qn}
C {iopin.sym} -300 -260 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 -240 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPA0 l=0.13u w=7.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -130 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -100 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -70 0 1 {name=l4 sig_type=std_logic lab=c0}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MNA0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -100 0 0 {name=l5 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 -130 0 1 {name=l6 sig_type=std_logic lab=c0}
C {lab_pin.sym} 220 -100 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 -70 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MNB1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -130 0 1 {name=l10 sig_type=std_logic lab=cb}
C {lab_pin.sym} 420 -100 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -70 0 1 {name=l12 sig_type=std_logic lab=c0}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MPB1 l=0.13u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 -130 0 1 {name=l14 sig_type=std_logic lab=c0}
C {lab_pin.sym} 620 -100 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -70 0 1 {name=l16 sig_type=std_logic lab=cb}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MPB2 l=0.13u w=12.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -100 0 0 {name=l17 sig_type=std_logic lab=cb}
C {lab_pin.sym} 820 -130 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -100 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -70 0 1 {name=l20 sig_type=std_logic lab=ck}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=MNB2 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -100 0 0 {name=l21 sig_type=std_logic lab=cb}
C {lab_pin.sym} 1020 -130 0 1 {name=l22 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1020 -100 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -70 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MPA1 l=0.13u w=7.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -100 0 0 {name=l25 sig_type=std_logic lab=c0}
C {lab_pin.sym} 1220 -130 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -100 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -70 0 1 {name=l28 sig_type=std_logic lab=ca}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -100 0 0 {name=MNA1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -100 0 0 {name=l29 sig_type=std_logic lab=c0}
C {lab_pin.sym} 1420 -130 0 1 {name=l30 sig_type=std_logic lab=ca}
C {lab_pin.sym} 1420 -100 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -70 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -100 0 0 {name=MPA2 l=0.13u w=12.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -100 0 0 {name=l33 sig_type=std_logic lab=ca}
C {lab_pin.sym} 1620 -130 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -100 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 -70 0 1 {name=l36 sig_type=std_logic lab=ckb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -100 0 0 {name=MNA2 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -100 0 0 {name=l37 sig_type=std_logic lab=ca}
C {lab_pin.sym} 1820 -130 0 1 {name=l38 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1820 -100 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -70 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 150 0 0 {name=MPMD1A l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=l41 sig_type=std_logic lab=qp}
C {lab_pin.sym} 20 120 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 150 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 180 0 1 {name=l44 sig_type=std_logic lab=md1_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 150 0 0 {name=MPMD1B l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 150 0 0 {name=l45 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 220 120 0 1 {name=l46 sig_type=std_logic lab=md1_p}
C {lab_pin.sym} 220 150 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 180 0 1 {name=l48 sig_type=std_logic lab=ip}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=MNMD1B l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 150 0 0 {name=l49 sig_type=std_logic lab=ck}
C {lab_pin.sym} 420 120 0 1 {name=l50 sig_type=std_logic lab=ip}
C {lab_pin.sym} 420 150 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 180 0 1 {name=l52 sig_type=std_logic lab=md1_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=MNMD1A l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 150 0 0 {name=l53 sig_type=std_logic lab=qp}
C {lab_pin.sym} 620 120 0 1 {name=l54 sig_type=std_logic lab=md1_n}
C {lab_pin.sym} 620 150 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 180 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 150 0 0 {name=MPMD2A l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 150 0 0 {name=l57 sig_type=std_logic lab=qn}
C {lab_pin.sym} 820 120 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 150 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 180 0 1 {name=l60 sig_type=std_logic lab=md2_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 150 0 0 {name=MPMD2B l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 150 0 0 {name=l61 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1020 120 0 1 {name=l62 sig_type=std_logic lab=md2_p}
C {lab_pin.sym} 1020 150 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 180 0 1 {name=l64 sig_type=std_logic lab=in}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=MNMD2B l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 150 0 0 {name=l65 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1220 120 0 1 {name=l66 sig_type=std_logic lab=in}
C {lab_pin.sym} 1220 150 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 180 0 1 {name=l68 sig_type=std_logic lab=md2_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 150 0 0 {name=MNMD2A l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 150 0 0 {name=l69 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1420 120 0 1 {name=l70 sig_type=std_logic lab=md2_n}
C {lab_pin.sym} 1420 150 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 180 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 150 0 0 {name=MPMK1 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 150 0 0 {name=l73 sig_type=std_logic lab=in}
C {lab_pin.sym} 1620 120 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 150 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 180 0 1 {name=l76 sig_type=std_logic lab=ip}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 150 0 0 {name=MNMK1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 150 0 0 {name=l77 sig_type=std_logic lab=in}
C {lab_pin.sym} 1820 120 0 1 {name=l78 sig_type=std_logic lab=ip}
C {lab_pin.sym} 1820 150 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 180 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPMK2 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l81 sig_type=std_logic lab=ip}
C {lab_pin.sym} 20 370 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 430 0 1 {name=l84 sig_type=std_logic lab=in}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MNMK2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 400 0 0 {name=l85 sig_type=std_logic lab=ip}
C {lab_pin.sym} 220 370 0 1 {name=l86 sig_type=std_logic lab=in}
C {lab_pin.sym} 220 400 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 430 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=MPSD1A l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 400 0 0 {name=l89 sig_type=std_logic lab=in}
C {lab_pin.sym} 420 370 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 400 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 430 0 1 {name=l92 sig_type=std_logic lab=sd1_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MPSD1B l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 400 0 0 {name=l93 sig_type=std_logic lab=ck}
C {lab_pin.sym} 620 370 0 1 {name=l94 sig_type=std_logic lab=sd1_p}
C {lab_pin.sym} 620 400 0 1 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 430 0 1 {name=l96 sig_type=std_logic lab=qp}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MNSD1B l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 400 0 0 {name=l97 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 820 370 0 1 {name=l98 sig_type=std_logic lab=qp}
C {lab_pin.sym} 820 400 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 430 0 1 {name=l100 sig_type=std_logic lab=sd1_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MNSD1A l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 400 0 0 {name=l101 sig_type=std_logic lab=in}
C {lab_pin.sym} 1020 370 0 1 {name=l102 sig_type=std_logic lab=sd1_n}
C {lab_pin.sym} 1020 400 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 430 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 400 0 0 {name=MPSD2A l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 400 0 0 {name=l105 sig_type=std_logic lab=ip}
C {lab_pin.sym} 1220 370 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 400 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 430 0 1 {name=l108 sig_type=std_logic lab=sd2_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=MPSD2B l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 400 0 0 {name=l109 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1420 370 0 1 {name=l110 sig_type=std_logic lab=sd2_p}
C {lab_pin.sym} 1420 400 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 430 0 1 {name=l112 sig_type=std_logic lab=qn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MNSD2B l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 400 0 0 {name=l113 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1620 370 0 1 {name=l114 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1620 400 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 430 0 1 {name=l116 sig_type=std_logic lab=sd2_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=MNSD2A l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 400 0 0 {name=l117 sig_type=std_logic lab=ip}
C {lab_pin.sym} 1820 370 0 1 {name=l118 sig_type=std_logic lab=sd2_n}
C {lab_pin.sym} 1820 400 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 430 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 650 0 0 {name=MPSK1 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 650 0 0 {name=l121 sig_type=std_logic lab=qn}
C {lab_pin.sym} 20 620 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 650 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 680 0 1 {name=l124 sig_type=std_logic lab=qp}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 650 0 0 {name=MNSK1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 650 0 0 {name=l125 sig_type=std_logic lab=qn}
C {lab_pin.sym} 220 620 0 1 {name=l126 sig_type=std_logic lab=qp}
C {lab_pin.sym} 220 650 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 680 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 650 0 0 {name=MPSK2 l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 650 0 0 {name=l129 sig_type=std_logic lab=qp}
C {lab_pin.sym} 420 620 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 650 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 680 0 1 {name=l132 sig_type=std_logic lab=qn}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 650 0 0 {name=MNSK2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 650 0 0 {name=l133 sig_type=std_logic lab=qp}
C {lab_pin.sym} 620 620 0 1 {name=l134 sig_type=std_logic lab=qn}
C {lab_pin.sym} 620 650 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 680 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 650 0 0 {name=MR1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 650 0 0 {name=l137 sig_type=std_logic lab=rst}
C {lab_pin.sym} 820 620 0 1 {name=l138 sig_type=std_logic lab=qp}
C {lab_pin.sym} 820 650 0 1 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 680 0 1 {name=l140 sig_type=std_logic lab=vss}
