v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divider_tspc: TSPC flip-flops, I and Q toggles with complementary followers} -400 -430 0 0 0.4 0.4 {}
T {qp toggles on its own; reset sets its quarter-period lag to ip} -400 -380 0 0 0.25 0.25 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -280 0 0 {name=p2 lab=rst}
C {opin.sym} -300 -300 0 0 {name=p3 lab=ip}
C {opin.sym} -300 -280 0 0 {name=p4 lab=qp}
C {opin.sym} -200 -300 0 0 {name=p5 lab=in}
C {opin.sym} -200 -280 0 0 {name=p6 lab=qn}
C {iopin.sym} -100 -300 0 0 {name=p7 lab=vdd}
C {iopin.sym} -100 -280 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 sig_type=std_logic lab=ip}
C {lab_pin.sym} 20 -130 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -100 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -70 0 1 {name=l4 sig_type=std_logic lab=a1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MP21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -100 0 0 {name=l5 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 -130 0 1 {name=l6 sig_type=std_logic lab=a1}
C {lab_pin.sym} 220 -100 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -70 0 1 {name=l8 sig_type=std_logic lab=x1}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=MN11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -100 0 0 {name=l9 sig_type=std_logic lab=ip}
C {lab_pin.sym} 420 -130 0 1 {name=l10 sig_type=std_logic lab=x1}
C {lab_pin.sym} 420 -100 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -70 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MP31 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l13 sig_type=std_logic lab=clk}
C {lab_pin.sym} 620 -130 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -100 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -70 0 1 {name=l16 sig_type=std_logic lab=y1}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MN31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -100 0 0 {name=l17 sig_type=std_logic lab=clk}
C {lab_pin.sym} 820 -130 0 1 {name=l18 sig_type=std_logic lab=y1}
C {lab_pin.sym} 820 -100 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -70 0 1 {name=l20 sig_type=std_logic lab=b1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -100 0 0 {name=MN21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 -100 0 0 {name=l21 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1020 -130 0 1 {name=l22 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1020 -100 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -70 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MP41 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -100 0 0 {name=l25 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1220 -130 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -100 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -70 0 1 {name=l28 sig_type=std_logic lab=ip}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -100 0 0 {name=MN51 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -100 0 0 {name=l29 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1420 -130 0 1 {name=l30 sig_type=std_logic lab=ip}
C {lab_pin.sym} 1420 -100 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -70 0 1 {name=l32 sig_type=std_logic lab=c1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=MN41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -100 0 0 {name=l33 sig_type=std_logic lab=y1}
C {lab_pin.sym} 1620 -130 0 1 {name=l34 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1620 -100 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 -70 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -100 0 0 {name=MN12 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -100 0 0 {name=l37 sig_type=std_logic lab=qp}
C {lab_pin.sym} 1820 -130 0 1 {name=l38 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1820 -100 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -70 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -100 0 0 {name=MN22 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 -100 0 0 {name=l41 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2020 -130 0 1 {name=l42 sig_type=std_logic lab=x2}
C {lab_pin.sym} 2020 -100 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 -70 0 1 {name=l44 sig_type=std_logic lab=a2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -100 0 0 {name=MP12 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -100 0 0 {name=l45 sig_type=std_logic lab=qp}
C {lab_pin.sym} 2220 -130 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 -100 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 -70 0 1 {name=l48 sig_type=std_logic lab=x2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN32 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l49 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 170 0 1 {name=l50 sig_type=std_logic lab=y2}
C {lab_pin.sym} 20 200 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 230 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MP32 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 200 0 0 {name=l53 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 170 0 1 {name=l54 sig_type=std_logic lab=b2}
C {lab_pin.sym} 220 200 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 230 0 1 {name=l56 sig_type=std_logic lab=y2}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 200 0 0 {name=MP22 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 200 0 0 {name=l57 sig_type=std_logic lab=x2}
C {lab_pin.sym} 420 170 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 200 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 230 0 1 {name=l60 sig_type=std_logic lab=b2}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MN42 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l61 sig_type=std_logic lab=y2}
C {lab_pin.sym} 620 170 0 1 {name=l62 sig_type=std_logic lab=qp}
C {lab_pin.sym} 620 200 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 230 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MP52 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 200 0 0 {name=l65 sig_type=std_logic lab=clk}
C {lab_pin.sym} 820 170 0 1 {name=l66 sig_type=std_logic lab=c2}
C {lab_pin.sym} 820 200 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 230 0 1 {name=l68 sig_type=std_logic lab=qp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MP42 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 200 0 0 {name=l69 sig_type=std_logic lab=y2}
C {lab_pin.sym} 1020 170 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 200 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 230 0 1 {name=l72 sig_type=std_logic lab=c2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MP13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 200 0 0 {name=l73 sig_type=std_logic lab=ipb}
C {lab_pin.sym} 1220 170 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 200 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 230 0 1 {name=l76 sig_type=std_logic lab=a3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MP23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 200 0 0 {name=l77 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1420 170 0 1 {name=l78 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1420 200 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 230 0 1 {name=l80 sig_type=std_logic lab=x3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MN13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 200 0 0 {name=l81 sig_type=std_logic lab=ipb}
C {lab_pin.sym} 1620 170 0 1 {name=l82 sig_type=std_logic lab=x3}
C {lab_pin.sym} 1620 200 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 230 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MP33 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 200 0 0 {name=l85 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1820 170 0 1 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 200 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 230 0 1 {name=l88 sig_type=std_logic lab=y3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=MN33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 200 0 0 {name=l89 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2020 170 0 1 {name=l90 sig_type=std_logic lab=y3}
C {lab_pin.sym} 2020 200 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 230 0 1 {name=l92 sig_type=std_logic lab=b3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 200 0 0 {name=MN23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 200 0 0 {name=l93 sig_type=std_logic lab=x3}
C {lab_pin.sym} 2220 170 0 1 {name=l94 sig_type=std_logic lab=b3}
C {lab_pin.sym} 2220 200 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 230 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MP43 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l97 sig_type=std_logic lab=y3}
C {lab_pin.sym} 20 470 0 1 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 500 0 1 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 530 0 1 {name=l100 sig_type=std_logic lab=in}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MN53 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 500 0 0 {name=l101 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 470 0 1 {name=l102 sig_type=std_logic lab=in}
C {lab_pin.sym} 220 500 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 530 0 1 {name=l104 sig_type=std_logic lab=c3}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MN43 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 500 0 0 {name=l105 sig_type=std_logic lab=y3}
C {lab_pin.sym} 420 470 0 1 {name=l106 sig_type=std_logic lab=c3}
C {lab_pin.sym} 420 500 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 530 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MN14 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 500 0 0 {name=l109 sig_type=std_logic lab=qpb}
C {lab_pin.sym} 620 470 0 1 {name=l110 sig_type=std_logic lab=a4}
C {lab_pin.sym} 620 500 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 530 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MN24 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 500 0 0 {name=l113 sig_type=std_logic lab=clk}
C {lab_pin.sym} 820 470 0 1 {name=l114 sig_type=std_logic lab=x4}
C {lab_pin.sym} 820 500 0 1 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 530 0 1 {name=l116 sig_type=std_logic lab=a4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 500 0 0 {name=MP14 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 500 0 0 {name=l117 sig_type=std_logic lab=qpb}
C {lab_pin.sym} 1020 470 0 1 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 500 0 1 {name=l119 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 530 0 1 {name=l120 sig_type=std_logic lab=x4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=MN34 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 500 0 0 {name=l121 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1220 470 0 1 {name=l122 sig_type=std_logic lab=y4}
C {lab_pin.sym} 1220 500 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 530 0 1 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 500 0 0 {name=MP34 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 500 0 0 {name=l125 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1420 470 0 1 {name=l126 sig_type=std_logic lab=b4}
C {lab_pin.sym} 1420 500 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 530 0 1 {name=l128 sig_type=std_logic lab=y4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 500 0 0 {name=MP24 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 500 0 0 {name=l129 sig_type=std_logic lab=x4}
C {lab_pin.sym} 1620 470 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 500 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 530 0 1 {name=l132 sig_type=std_logic lab=b4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 500 0 0 {name=MN44 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 500 0 0 {name=l133 sig_type=std_logic lab=y4}
C {lab_pin.sym} 1820 470 0 1 {name=l134 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1820 500 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 530 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 500 0 0 {name=MP54 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 500 0 0 {name=l137 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2020 470 0 1 {name=l138 sig_type=std_logic lab=c4}
C {lab_pin.sym} 2020 500 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 530 0 1 {name=l140 sig_type=std_logic lab=qn}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 500 0 0 {name=MP44 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 500 0 0 {name=l141 sig_type=std_logic lab=y4}
C {lab_pin.sym} 2220 470 0 1 {name=l142 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 500 0 1 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 530 0 1 {name=l144 sig_type=std_logic lab=c4}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MPia l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l145 sig_type=std_logic lab=ip}
C {lab_pin.sym} 20 770 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 830 0 1 {name=l148 sig_type=std_logic lab=ipb}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=MNia l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 800 0 0 {name=l149 sig_type=std_logic lab=ip}
C {lab_pin.sym} 220 770 0 1 {name=l150 sig_type=std_logic lab=ipb}
C {lab_pin.sym} 220 800 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 830 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MPib l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 800 0 0 {name=l153 sig_type=std_logic lab=qp}
C {lab_pin.sym} 420 770 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 800 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 830 0 1 {name=l156 sig_type=std_logic lab=qpb}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MNib l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 800 0 0 {name=l157 sig_type=std_logic lab=qp}
C {lab_pin.sym} 620 770 0 1 {name=l158 sig_type=std_logic lab=qpb}
C {lab_pin.sym} 620 800 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 830 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MPdin l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 800 0 0 {name=l161 sig_type=std_logic lab=in}
C {lab_pin.sym} 820 770 0 1 {name=l162 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 800 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 830 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 800 0 0 {name=MNdin l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 800 0 0 {name=l165 sig_type=std_logic lab=in}
C {lab_pin.sym} 1020 770 0 1 {name=l166 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 800 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 830 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 800 0 0 {name=MPdqn l=0.13u w=1.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 800 0 0 {name=l169 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1220 770 0 1 {name=l170 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 800 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 830 0 1 {name=l172 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=MNdqn l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 800 0 0 {name=l173 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1420 770 0 1 {name=l174 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 800 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 830 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=MNrb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 800 0 0 {name=l177 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1620 770 0 1 {name=l178 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1620 800 0 1 {name=l179 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 830 0 1 {name=l180 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 800 0 0 {name=MPrb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 800 0 0 {name=l181 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1820 770 0 1 {name=l182 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 800 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 830 0 1 {name=l184 sig_type=std_logic lab=rstb}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=MNr1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 800 0 0 {name=l185 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2020 770 0 1 {name=l186 sig_type=std_logic lab=y1}
C {lab_pin.sym} 2020 800 0 1 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 830 0 1 {name=l188 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 800 0 0 {name=MNr3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 800 0 0 {name=l189 sig_type=std_logic lab=rst}
C {lab_pin.sym} 2220 770 0 1 {name=l190 sig_type=std_logic lab=x3}
C {lab_pin.sym} 2220 800 0 1 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 830 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MPr3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1100 0 0 {name=l193 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 20 1070 0 1 {name=l194 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1100 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1130 0 1 {name=l196 sig_type=std_logic lab=y3}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=MNr2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1100 0 0 {name=l197 sig_type=std_logic lab=rst}
C {lab_pin.sym} 220 1070 0 1 {name=l198 sig_type=std_logic lab=qp}
C {lab_pin.sym} 220 1100 0 1 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1130 0 1 {name=l200 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1100 0 0 {name=MPr4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1100 0 0 {name=l201 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 420 1070 0 1 {name=l202 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1100 0 1 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1130 0 1 {name=l204 sig_type=std_logic lab=qn}
