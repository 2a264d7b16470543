v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {divider_cml: current-mode latches with resistor loads, CMOS clock splitter, CMOS outputs} -400 -430 0 0 0.4 0.4 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=clk}
C {ipin.sym} -300 -300 0 0 {name=p2 lab=rst}
C {opin.sym} -200 -300 0 0 {name=p3 lab=ip}
C {opin.sym} -100 -300 0 0 {name=p4 lab=qp}
C {opin.sym} 0 -300 0 0 {name=p5 lab=in}
C {opin.sym} 100 -300 0 0 {name=p6 lab=qn}
C {iopin.sym} 200 -300 0 0 {name=p7 lab=vdd}
C {iopin.sym} 300 -300 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPck1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -30 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l4 sig_type=std_logic lab=ck_x}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MNck1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l5 sig_type=std_logic lab=clk}
C {lab_pin.sym} 220 -30 0 1 {name=l6 sig_type=std_logic lab=ck_x}
C {lab_pin.sym} 220 0 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 30 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MPck2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l9 sig_type=std_logic lab=ck_x}
C {lab_pin.sym} 420 -30 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=l12 sig_type=std_logic lab=ck}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNck2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l13 sig_type=std_logic lab=ck_x}
C {lab_pin.sym} 620 -30 0 1 {name=l14 sig_type=std_logic lab=ck}
C {lab_pin.sym} 620 0 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 30 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNtg l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -30 0 1 {name=l18 sig_type=std_logic lab=ckb_x}
C {lab_pin.sym} 820 0 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 30 0 1 {name=l20 sig_type=std_logic lab=clk}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MPtg l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 -30 0 1 {name=l22 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1020 0 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 30 0 1 {name=l24 sig_type=std_logic lab=ckb_x}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPckb2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l25 sig_type=std_logic lab=ckb_x}
C {lab_pin.sym} 1220 -30 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l28 sig_type=std_logic lab=ckb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MNckb2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l29 sig_type=std_logic lab=ckb_x}
C {lab_pin.sym} 1420 -30 0 1 {name=l30 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1420 0 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 30 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPkx1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 0 0 0 {name=l33 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1620 -30 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 0 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 30 0 1 {name=l36 sig_type=std_logic lab=ckb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MNkx1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l37 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1820 -30 0 1 {name=l38 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1820 0 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 30 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPkx2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l41 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 270 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 330 0 1 {name=l44 sig_type=std_logic lab=ck}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MNkx2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 300 0 0 {name=l45 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 220 270 0 1 {name=l46 sig_type=std_logic lab=ck}
C {lab_pin.sym} 220 300 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 330 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MNmtrack l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l49 sig_type=std_logic lab=ck}
C {lab_pin.sym} 420 270 0 1 {name=l50 sig_type=std_logic lab=m_track}
C {lab_pin.sym} 420 300 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 330 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MNmhold l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 300 0 0 {name=l53 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 620 270 0 1 {name=l54 sig_type=std_logic lab=m_hold}
C {lab_pin.sym} 620 300 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 330 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MNmd1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 300 0 0 {name=l57 sig_type=std_logic lab=s_n}
C {lab_pin.sym} 820 270 0 1 {name=l58 sig_type=std_logic lab=m_n}
C {lab_pin.sym} 820 300 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 330 0 1 {name=l60 sig_type=std_logic lab=m_track}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MNmd2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 300 0 0 {name=l61 sig_type=std_logic lab=s_p}
C {lab_pin.sym} 1020 270 0 1 {name=l62 sig_type=std_logic lab=m_p}
C {lab_pin.sym} 1020 300 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 330 0 1 {name=l64 sig_type=std_logic lab=m_track}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MNmh1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l65 sig_type=std_logic lab=m_p}
C {lab_pin.sym} 1220 270 0 1 {name=l66 sig_type=std_logic lab=m_n}
C {lab_pin.sym} 1220 300 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 330 0 1 {name=l68 sig_type=std_logic lab=m_hold}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 300 0 0 {name=MNmh2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 300 0 0 {name=l69 sig_type=std_logic lab=m_n}
C {lab_pin.sym} 1420 270 0 1 {name=l70 sig_type=std_logic lab=m_p}
C {lab_pin.sym} 1420 300 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 330 0 1 {name=l72 sig_type=std_logic lab=m_hold}
C {sg13g2_pr/rppd.sym} 1600 300 0 0 {name=Rm1 w=0.5u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 270 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 330 0 1 {name=l74 sig_type=std_logic lab=m_p}
C {sg13g2_pr/rppd.sym} 1800 300 0 0 {name=Rm2 w=0.5u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 270 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 330 0 1 {name=l76 sig_type=std_logic lab=m_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNstrack l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l77 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 20 570 0 1 {name=l78 sig_type=std_logic lab=s_track}
C {lab_pin.sym} 20 600 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 630 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=MNshold l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 600 0 0 {name=l81 sig_type=std_logic lab=ck}
C {lab_pin.sym} 220 570 0 1 {name=l82 sig_type=std_logic lab=s_hold}
C {lab_pin.sym} 220 600 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 630 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MNsd1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=l85 sig_type=std_logic lab=m_p}
C {lab_pin.sym} 420 570 0 1 {name=l86 sig_type=std_logic lab=s_n}
C {lab_pin.sym} 420 600 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 630 0 1 {name=l88 sig_type=std_logic lab=s_track}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MNsd2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=l89 sig_type=std_logic lab=m_n}
C {lab_pin.sym} 620 570 0 1 {name=l90 sig_type=std_logic lab=s_p}
C {lab_pin.sym} 620 600 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 630 0 1 {name=l92 sig_type=std_logic lab=s_track}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=MNsh1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=l93 sig_type=std_logic lab=s_p}
C {lab_pin.sym} 820 570 0 1 {name=l94 sig_type=std_logic lab=s_n}
C {lab_pin.sym} 820 600 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 630 0 1 {name=l96 sig_type=std_logic lab=s_hold}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=MNsh2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 600 0 0 {name=l97 sig_type=std_logic lab=s_n}
C {lab_pin.sym} 1020 570 0 1 {name=l98 sig_type=std_logic lab=s_p}
C {lab_pin.sym} 1020 600 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 630 0 1 {name=l100 sig_type=std_logic lab=s_hold}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=Rs1 w=0.5u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 630 0 1 {name=l102 sig_type=std_logic lab=s_p}
C {sg13g2_pr/rppd.sym} 1400 600 0 0 {name=Rs2 w=0.5u l=10u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 570 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1400 630 0 1 {name=l104 sig_type=std_logic lab=s_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MNrsts l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 600 0 0 {name=l105 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1620 570 0 1 {name=l106 sig_type=std_logic lab=s_p}
C {lab_pin.sym} 1620 600 0 1 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 630 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=MNrstm l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 600 0 0 {name=l109 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1820 570 0 1 {name=l110 sig_type=std_logic lab=m_n}
C {lab_pin.sym} 1820 600 0 1 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 630 0 1 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MPip1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l113 sig_type=std_logic lab=m_p}
C {lab_pin.sym} 20 870 0 1 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 900 0 1 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 930 0 1 {name=l116 sig_type=std_logic lab=ip_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=MNip1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 900 0 0 {name=l117 sig_type=std_logic lab=m_p}
C {lab_pin.sym} 220 870 0 1 {name=l118 sig_type=std_logic lab=ip_b}
C {lab_pin.sym} 220 900 0 1 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 930 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MPip2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 900 0 0 {name=l121 sig_type=std_logic lab=ip_b}
C {lab_pin.sym} 420 870 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 900 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 930 0 1 {name=l124 sig_type=std_logic lab=ip_s2}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MNip2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 900 0 0 {name=l125 sig_type=std_logic lab=ip_b}
C {lab_pin.sym} 620 870 0 1 {name=l126 sig_type=std_logic lab=ip_s2}
C {lab_pin.sym} 620 900 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 930 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MPin1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 900 0 0 {name=l129 sig_type=std_logic lab=m_n}
C {lab_pin.sym} 820 870 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 900 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 930 0 1 {name=l132 sig_type=std_logic lab=in_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 900 0 0 {name=MNin1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 900 0 0 {name=l133 sig_type=std_logic lab=m_n}
C {lab_pin.sym} 1020 870 0 1 {name=l134 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 1020 900 0 1 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 930 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MPin2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 900 0 0 {name=l137 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 1220 870 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 900 0 1 {name=l139 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 930 0 1 {name=l140 sig_type=std_logic lab=in_s2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 900 0 0 {name=MNin2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 900 0 0 {name=l141 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 1420 870 0 1 {name=l142 sig_type=std_logic lab=in_s2}
C {lab_pin.sym} 1420 900 0 1 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 930 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=MPqp1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 900 0 0 {name=l145 sig_type=std_logic lab=s_p}
C {lab_pin.sym} 1620 870 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 900 0 1 {name=l147 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 930 0 1 {name=l148 sig_type=std_logic lab=qp_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 900 0 0 {name=MNqp1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 900 0 0 {name=l149 sig_type=std_logic lab=s_p}
C {lab_pin.sym} 1820 870 0 1 {name=l150 sig_type=std_logic lab=qp_b}
C {lab_pin.sym} 1820 900 0 1 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 930 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPqp2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l153 sig_type=std_logic lab=qp_b}
C {lab_pin.sym} 20 1170 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1230 0 1 {name=l156 sig_type=std_logic lab=qp_s2}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=MNqp2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1200 0 0 {name=l157 sig_type=std_logic lab=qp_b}
C {lab_pin.sym} 220 1170 0 1 {name=l158 sig_type=std_logic lab=qp_s2}
C {lab_pin.sym} 220 1200 0 1 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1230 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1200 0 0 {name=MPqn1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1200 0 0 {name=l161 sig_type=std_logic lab=s_n}
C {lab_pin.sym} 420 1170 0 1 {name=l162 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1200 0 1 {name=l163 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1230 0 1 {name=l164 sig_type=std_logic lab=qn_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=MNqn1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1200 0 0 {name=l165 sig_type=std_logic lab=s_n}
C {lab_pin.sym} 620 1170 0 1 {name=l166 sig_type=std_logic lab=qn_b}
C {lab_pin.sym} 620 1200 0 1 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1230 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1200 0 0 {name=MPqn2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1200 0 0 {name=l169 sig_type=std_logic lab=qn_b}
C {lab_pin.sym} 820 1170 0 1 {name=l170 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1200 0 1 {name=l171 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1230 0 1 {name=l172 sig_type=std_logic lab=qn_s2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1200 0 0 {name=MNqn2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1200 0 0 {name=l173 sig_type=std_logic lab=qn_b}
C {lab_pin.sym} 1020 1170 0 1 {name=l174 sig_type=std_logic lab=qn_s2}
C {lab_pin.sym} 1020 1200 0 1 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1230 0 1 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MPccip l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1200 0 0 {name=l177 sig_type=std_logic lab=ip_b}
C {lab_pin.sym} 1220 1170 0 1 {name=l178 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1200 0 1 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1230 0 1 {name=l180 sig_type=std_logic lab=in_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1200 0 0 {name=MNccip l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1200 0 0 {name=l181 sig_type=std_logic lab=ip_b}
C {lab_pin.sym} 1420 1170 0 1 {name=l182 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 1420 1200 0 1 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1230 0 1 {name=l184 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MPccin l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1200 0 0 {name=l185 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 1620 1170 0 1 {name=l186 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1200 0 1 {name=l187 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 1230 0 1 {name=l188 sig_type=std_logic lab=ip_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=MNccin l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 1200 0 0 {name=l189 sig_type=std_logic lab=in_b}
C {lab_pin.sym} 1820 1170 0 1 {name=l190 sig_type=std_logic lab=ip_b}
C {lab_pin.sym} 1820 1200 0 1 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 1230 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MPccqp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=l193 sig_type=std_logic lab=qp_b}
C {lab_pin.sym} 20 1470 0 1 {name=l194 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1500 0 1 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1530 0 1 {name=l196 sig_type=std_logic lab=qn_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1500 0 0 {name=MNccqp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1500 0 0 {name=l197 sig_type=std_logic lab=qp_b}
C {lab_pin.sym} 220 1470 0 1 {name=l198 sig_type=std_logic lab=qn_b}
C {lab_pin.sym} 220 1500 0 1 {name=l199 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1530 0 1 {name=l200 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=MPccqn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1500 0 0 {name=l201 sig_type=std_logic lab=qn_b}
C {lab_pin.sym} 420 1470 0 1 {name=l202 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1500 0 1 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1530 0 1 {name=l204 sig_type=std_logic lab=qp_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=MNccqn l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1500 0 0 {name=l205 sig_type=std_logic lab=qn_b}
C {lab_pin.sym} 620 1470 0 1 {name=l206 sig_type=std_logic lab=qp_b}
C {lab_pin.sym} 620 1500 0 1 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1530 0 1 {name=l208 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=MPip3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1800 0 0 {name=l209 sig_type=std_logic lab=ip_s2}
C {lab_pin.sym} 20 1770 0 1 {name=l210 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1800 0 1 {name=l211 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1830 0 1 {name=l212 sig_type=std_logic lab=ip_s3}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1800 0 0 {name=MNip3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 1800 0 0 {name=l213 sig_type=std_logic lab=ip_s2}
C {lab_pin.sym} 220 1770 0 1 {name=l214 sig_type=std_logic lab=ip_s3}
C {lab_pin.sym} 220 1800 0 1 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1830 0 1 {name=l216 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MPip4 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2100 0 0 {name=l217 sig_type=std_logic lab=ip_s3}
C {lab_pin.sym} 20 2070 0 1 {name=l218 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2100 0 1 {name=l219 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2130 0 1 {name=l220 sig_type=std_logic lab=ip}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2100 0 0 {name=MNip4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 2100 0 0 {name=l221 sig_type=std_logic lab=ip_s3}
C {lab_pin.sym} 220 2070 0 1 {name=l222 sig_type=std_logic lab=ip}
C {lab_pin.sym} 220 2100 0 1 {name=l223 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 2130 0 1 {name=l224 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1800 0 0 {name=MPin3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1800 0 0 {name=l225 sig_type=std_logic lab=in_s2}
C {lab_pin.sym} 420 1770 0 1 {name=l226 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1800 0 1 {name=l227 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 1830 0 1 {name=l228 sig_type=std_logic lab=in_s3}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=MNin3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1800 0 0 {name=l229 sig_type=std_logic lab=in_s2}
C {lab_pin.sym} 620 1770 0 1 {name=l230 sig_type=std_logic lab=in_s3}
C {lab_pin.sym} 620 1800 0 1 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 1830 0 1 {name=l232 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2100 0 0 {name=MPin4 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 2100 0 0 {name=l233 sig_type=std_logic lab=in_s3}
C {lab_pin.sym} 420 2070 0 1 {name=l234 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 2100 0 1 {name=l235 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 2130 0 1 {name=l236 sig_type=std_logic lab=in}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2100 0 0 {name=MNin4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2100 0 0 {name=l237 sig_type=std_logic lab=in_s3}
C {lab_pin.sym} 620 2070 0 1 {name=l238 sig_type=std_logic lab=in}
C {lab_pin.sym} 620 2100 0 1 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 2130 0 1 {name=l240 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1800 0 0 {name=MPqp3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1800 0 0 {name=l241 sig_type=std_logic lab=qp_s2}
C {lab_pin.sym} 820 1770 0 1 {name=l242 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1800 0 1 {name=l243 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 1830 0 1 {name=l244 sig_type=std_logic lab=qp_s3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1800 0 0 {name=MNqp3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1800 0 0 {name=l245 sig_type=std_logic lab=qp_s2}
C {lab_pin.sym} 1020 1770 0 1 {name=l246 sig_type=std_logic lab=qp_s3}
C {lab_pin.sym} 1020 1800 0 1 {name=l247 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 1830 0 1 {name=l248 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2100 0 0 {name=MPqp4 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 2100 0 0 {name=l249 sig_type=std_logic lab=qp_s3}
C {lab_pin.sym} 820 2070 0 1 {name=l250 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 2100 0 1 {name=l251 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 2130 0 1 {name=l252 sig_type=std_logic lab=qp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 2100 0 0 {name=MNqp4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2100 0 0 {name=l253 sig_type=std_logic lab=qp_s3}
C {lab_pin.sym} 1020 2070 0 1 {name=l254 sig_type=std_logic lab=qp}
C {lab_pin.sym} 1020 2100 0 1 {name=l255 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 2130 0 1 {name=l256 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=MPqn3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1800 0 0 {name=l257 sig_type=std_logic lab=qn_s2}
C {lab_pin.sym} 1220 1770 0 1 {name=l258 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1800 0 1 {name=l259 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 1830 0 1 {name=l260 sig_type=std_logic lab=qn_s3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1800 0 0 {name=MNqn3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1800 0 0 {name=l261 sig_type=std_logic lab=qn_s2}
C {lab_pin.sym} 1420 1770 0 1 {name=l262 sig_type=std_logic lab=qn_s3}
C {lab_pin.sym} 1420 1800 0 1 {name=l263 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1830 0 1 {name=l264 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2100 0 0 {name=MPqn4 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 2100 0 0 {name=l265 sig_type=std_logic lab=qn_s3}
C {lab_pin.sym} 1220 2070 0 1 {name=l266 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 2100 0 1 {name=l267 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 2130 0 1 {name=l268 sig_type=std_logic lab=qn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 2100 0 0 {name=MNqn4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 2100 0 0 {name=l269 sig_type=std_logic lab=qn_s3}
C {lab_pin.sym} 1420 2070 0 1 {name=l270 sig_type=std_logic lab=qn}
C {lab_pin.sym} 1420 2100 0 1 {name=l271 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 2130 0 1 {name=l272 sig_type=std_logic lab=vss}
