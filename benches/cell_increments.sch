v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cell increments: each cell between 8 LSB stages, delay with its control on less off} -100 -330 0 0 0.4 0.4 {}
C {vsource.sym} -300 0 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -300 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -300 30 0 0 {name=l2 sig_type=std_logic lab=0}
C {vsource.sym} -300 300 0 0 {name=Vin value="pulse(0 \{vdd\} 100p 40p 40p 210p 500p)" savecurrent=false}
C {lab_pin.sym} -300 270 0 0 {name=l3 sig_type=std_logic lab=src}
C {lab_pin.sym} -300 330 0 0 {name=l4 sig_type=std_logic lab=0}
C {delay_stage.sym} 0 0 0 0 {name=xdelay_stage_on_1}
C {lab_pin.sym} -60 0 0 0 {name=l5 sig_type=std_logic lab=src}
C {lab_pin.sym} 60 0 0 1 {name=l6 sig_type=std_logic lab=delay_stage_on_in}
C {lab_pin.sym} 0 60 0 0 {name=l7 sig_type=std_logic lab=0}
C {lab_pin.sym} -20 -60 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -60 0 1 {name=l9 sig_type=std_logic lab=0}
C {delay_stage.sym} 200 0 0 0 {name=xdelay_stage_on_2}
C {lab_pin.sym} 140 0 0 0 {name=l10 sig_type=std_logic lab=delay_stage_on_in}
C {lab_pin.sym} 260 0 0 1 {name=l11 sig_type=std_logic lab=delay_stage_on_out}
C {lab_pin.sym} 200 60 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -60 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -60 0 1 {name=l14 sig_type=std_logic lab=0}
C {delay_stage.sym} 400 0 0 0 {name=xdelay_stage_on_3}
C {lab_pin.sym} 340 0 0 0 {name=l15 sig_type=std_logic lab=delay_stage_on_out}
C {lab_pin.sym} 460 0 0 1 {name=l16 sig_type=std_logic lab=delay_stage_on_load}
C {lab_pin.sym} 400 60 0 0 {name=l17 sig_type=std_logic lab=0}
C {lab_pin.sym} 380 -60 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -60 0 1 {name=l19 sig_type=std_logic lab=0}
C {delay_stage.sym} 600 0 0 0 {name=xdelay_stage_on_4}
C {lab_pin.sym} 540 0 0 0 {name=l20 sig_type=std_logic lab=delay_stage_on_load}
C {lab_pin.sym} 660 0 0 1 {name=l21 sig_type=std_logic lab=delay_stage_on_end}
C {lab_pin.sym} 600 60 0 0 {name=l22 sig_type=std_logic lab=0}
C {lab_pin.sym} 580 -60 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -60 0 1 {name=l24 sig_type=std_logic lab=0}
C {delay_stage.sym} 0 200 0 0 {name=xdelay_stage_off_1}
C {lab_pin.sym} -60 200 0 0 {name=l25 sig_type=std_logic lab=src}
C {lab_pin.sym} 60 200 0 1 {name=l26 sig_type=std_logic lab=delay_stage_off_in}
C {lab_pin.sym} 0 260 0 0 {name=l27 sig_type=std_logic lab=0}
C {lab_pin.sym} -20 140 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 140 0 1 {name=l29 sig_type=std_logic lab=0}
C {delay_stage.sym} 200 200 0 0 {name=xdelay_stage_off_2}
C {lab_pin.sym} 140 200 0 0 {name=l30 sig_type=std_logic lab=delay_stage_off_in}
C {lab_pin.sym} 260 200 0 1 {name=l31 sig_type=std_logic lab=delay_stage_off_out}
C {lab_pin.sym} 200 260 0 0 {name=l32 sig_type=std_logic lab=0}
C {lab_pin.sym} 180 140 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 140 0 1 {name=l34 sig_type=std_logic lab=0}
C {delay_stage.sym} 400 200 0 0 {name=xdelay_stage_off_3}
C {lab_pin.sym} 340 200 0 0 {name=l35 sig_type=std_logic lab=delay_stage_off_out}
C {lab_pin.sym} 460 200 0 1 {name=l36 sig_type=std_logic lab=delay_stage_off_load}
C {lab_pin.sym} 400 260 0 0 {name=l37 sig_type=std_logic lab=0}
C {lab_pin.sym} 380 140 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 140 0 1 {name=l39 sig_type=std_logic lab=0}
C {delay_stage.sym} 600 200 0 0 {name=xdelay_stage_off_4}
C {lab_pin.sym} 540 200 0 0 {name=l40 sig_type=std_logic lab=delay_stage_off_load}
C {lab_pin.sym} 660 200 0 1 {name=l41 sig_type=std_logic lab=delay_stage_off_end}
C {lab_pin.sym} 600 260 0 0 {name=l42 sig_type=std_logic lab=0}
C {lab_pin.sym} 580 140 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 140 0 1 {name=l44 sig_type=std_logic lab=0}
C {delay_stage.sym} 0 400 0 0 {name=xb1_on_1}
C {lab_pin.sym} -60 400 0 0 {name=l45 sig_type=std_logic lab=src}
C {lab_pin.sym} 60 400 0 1 {name=l46 sig_type=std_logic lab=b1_on_in}
C {lab_pin.sym} 0 460 0 0 {name=l47 sig_type=std_logic lab=0}
C {lab_pin.sym} -20 340 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 340 0 1 {name=l49 sig_type=std_logic lab=0}
C {b1.sym} 200 400 0 0 {name=xb1_on_2}
C {lab_pin.sym} 140 400 0 0 {name=l50 sig_type=std_logic lab=b1_on_in}
C {lab_pin.sym} 260 400 0 1 {name=l51 sig_type=std_logic lab=b1_on_out}
C {lab_pin.sym} 200 460 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 340 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 340 0 1 {name=l54 sig_type=std_logic lab=0}
C {delay_stage.sym} 400 400 0 0 {name=xb1_on_3}
C {lab_pin.sym} 340 400 0 0 {name=l55 sig_type=std_logic lab=b1_on_out}
C {lab_pin.sym} 460 400 0 1 {name=l56 sig_type=std_logic lab=b1_on_load}
C {lab_pin.sym} 400 460 0 0 {name=l57 sig_type=std_logic lab=0}
C {lab_pin.sym} 380 340 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 340 0 1 {name=l59 sig_type=std_logic lab=0}
C {delay_stage.sym} 600 400 0 0 {name=xb1_on_4}
C {lab_pin.sym} 540 400 0 0 {name=l60 sig_type=std_logic lab=b1_on_load}
C {lab_pin.sym} 660 400 0 1 {name=l61 sig_type=std_logic lab=b1_on_end}
C {lab_pin.sym} 600 460 0 0 {name=l62 sig_type=std_logic lab=0}
C {lab_pin.sym} 580 340 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 340 0 1 {name=l64 sig_type=std_logic lab=0}
C {delay_stage.sym} 0 600 0 0 {name=xb1_off_1}
C {lab_pin.sym} -60 600 0 0 {name=l65 sig_type=std_logic lab=src}
C {lab_pin.sym} 60 600 0 1 {name=l66 sig_type=std_logic lab=b1_off_in}
C {lab_pin.sym} 0 660 0 0 {name=l67 sig_type=std_logic lab=0}
C {lab_pin.sym} -20 540 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 540 0 1 {name=l69 sig_type=std_logic lab=0}
C {b1.sym} 200 600 0 0 {name=xb1_off_2}
C {lab_pin.sym} 140 600 0 0 {name=l70 sig_type=std_logic lab=b1_off_in}
C {lab_pin.sym} 260 600 0 1 {name=l71 sig_type=std_logic lab=b1_off_out}
C {lab_pin.sym} 200 660 0 0 {name=l72 sig_type=std_logic lab=0}
C {lab_pin.sym} 180 540 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 540 0 1 {name=l74 sig_type=std_logic lab=0}
C {delay_stage.sym} 400 600 0 0 {name=xb1_off_3}
C {lab_pin.sym} 340 600 0 0 {name=l75 sig_type=std_logic lab=b1_off_out}
C {lab_pin.sym} 460 600 0 1 {name=l76 sig_type=std_logic lab=b1_off_load}
C {lab_pin.sym} 400 660 0 0 {name=l77 sig_type=std_logic lab=0}
C {lab_pin.sym} 380 540 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 540 0 1 {name=l79 sig_type=std_logic lab=0}
C {delay_stage.sym} 600 600 0 0 {name=xb1_off_4}
C {lab_pin.sym} 540 600 0 0 {name=l80 sig_type=std_logic lab=b1_off_load}
C {lab_pin.sym} 660 600 0 1 {name=l81 sig_type=std_logic lab=b1_off_end}
C {lab_pin.sym} 600 660 0 0 {name=l82 sig_type=std_logic lab=0}
C {lab_pin.sym} 580 540 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 540 0 1 {name=l84 sig_type=std_logic lab=0}
C {delay_stage.sym} 0 800 0 0 {name=xunary_on_1}
C {lab_pin.sym} -60 800 0 0 {name=l85 sig_type=std_logic lab=src}
C {lab_pin.sym} 60 800 0 1 {name=l86 sig_type=std_logic lab=unary_on_in}
C {lab_pin.sym} 0 860 0 0 {name=l87 sig_type=std_logic lab=0}
C {lab_pin.sym} -20 740 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 740 0 1 {name=l89 sig_type=std_logic lab=0}
C {unary.sym} 200 800 0 0 {name=xunary_on_2}
C {lab_pin.sym} 140 800 0 0 {name=l90 sig_type=std_logic lab=unary_on_in}
C {lab_pin.sym} 260 800 0 1 {name=l91 sig_type=std_logic lab=unary_on_out}
C {lab_pin.sym} 200 860 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 740 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 740 0 1 {name=l94 sig_type=std_logic lab=0}
C {delay_stage.sym} 400 800 0 0 {name=xunary_on_3}
C {lab_pin.sym} 340 800 0 0 {name=l95 sig_type=std_logic lab=unary_on_out}
C {lab_pin.sym} 460 800 0 1 {name=l96 sig_type=std_logic lab=unary_on_load}
C {lab_pin.sym} 400 860 0 0 {name=l97 sig_type=std_logic lab=0}
C {lab_pin.sym} 380 740 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 740 0 1 {name=l99 sig_type=std_logic lab=0}
C {delay_stage.sym} 600 800 0 0 {name=xunary_on_4}
C {lab_pin.sym} 540 800 0 0 {name=l100 sig_type=std_logic lab=unary_on_load}
C {lab_pin.sym} 660 800 0 1 {name=l101 sig_type=std_logic lab=unary_on_end}
C {lab_pin.sym} 600 860 0 0 {name=l102 sig_type=std_logic lab=0}
C {lab_pin.sym} 580 740 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 740 0 1 {name=l104 sig_type=std_logic lab=0}
C {delay_stage.sym} 0 1000 0 0 {name=xunary_off_1}
C {lab_pin.sym} -60 1000 0 0 {name=l105 sig_type=std_logic lab=src}
C {lab_pin.sym} 60 1000 0 1 {name=l106 sig_type=std_logic lab=unary_off_in}
C {lab_pin.sym} 0 1060 0 0 {name=l107 sig_type=std_logic lab=0}
C {lab_pin.sym} -20 940 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 940 0 1 {name=l109 sig_type=std_logic lab=0}
C {unary.sym} 200 1000 0 0 {name=xunary_off_2}
C {lab_pin.sym} 140 1000 0 0 {name=l110 sig_type=std_logic lab=unary_off_in}
C {lab_pin.sym} 260 1000 0 1 {name=l111 sig_type=std_logic lab=unary_off_out}
C {lab_pin.sym} 200 1060 0 0 {name=l112 sig_type=std_logic lab=0}
C {lab_pin.sym} 180 940 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 940 0 1 {name=l114 sig_type=std_logic lab=0}
C {delay_stage.sym} 400 1000 0 0 {name=xunary_off_3}
C {lab_pin.sym} 340 1000 0 0 {name=l115 sig_type=std_logic lab=unary_off_out}
C {lab_pin.sym} 460 1000 0 1 {name=l116 sig_type=std_logic lab=unary_off_load}
C {lab_pin.sym} 400 1060 0 0 {name=l117 sig_type=std_logic lab=0}
C {lab_pin.sym} 380 940 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 940 0 1 {name=l119 sig_type=std_logic lab=0}
C {delay_stage.sym} 600 1000 0 0 {name=xunary_off_4}
C {lab_pin.sym} 540 1000 0 0 {name=l120 sig_type=std_logic lab=unary_off_load}
C {lab_pin.sym} 660 1000 0 1 {name=l121 sig_type=std_logic lab=unary_off_end}
C {lab_pin.sym} 600 1060 0 0 {name=l122 sig_type=std_logic lab=0}
C {lab_pin.sym} 580 940 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 940 0 1 {name=l124 sig_type=std_logic lab=0}
C {code_shown.sym} -300 1300 0 0 {name=control only_toplevel=false value=".control
set num_threads=1
tran 0.25p 1.1n
* each cell is measured from the source to the stage after it, on less off
let half = v(vdd)[0] / 2
meas tran delay_stage_on_rise trig v(src) val=$&half rise=1 targ v(delay_stage_on_load) val=$&half fall=1
meas tran delay_stage_off_rise trig v(src) val=$&half rise=1 targ v(delay_stage_off_load) val=$&half fall=1
meas tran delay_stage_on_fall trig v(src) val=$&half fall=1 targ v(delay_stage_on_load) val=$&half rise=1
meas tran delay_stage_off_fall trig v(src) val=$&half fall=1 targ v(delay_stage_off_load) val=$&half rise=1
let delay_stage_rise = (delay_stage_on_rise - delay_stage_off_rise) * 1e12
let delay_stage_fall = (delay_stage_on_fall - delay_stage_off_fall) * 1e12
let delay_stage_mean = (delay_stage_rise + delay_stage_fall) / 2
echo stage_increment_out_rise_ps = $&delay_stage_rise
echo stage_increment_out_fall_ps = $&delay_stage_fall
echo stage_increment_ps = $&delay_stage_mean
meas tran b1_on_rise trig v(src) val=$&half rise=1 targ v(b1_on_load) val=$&half fall=1
meas tran b1_off_rise trig v(src) val=$&half rise=1 targ v(b1_off_load) val=$&half fall=1
meas tran b1_on_fall trig v(src) val=$&half fall=1 targ v(b1_on_load) val=$&half rise=1
meas tran b1_off_fall trig v(src) val=$&half fall=1 targ v(b1_off_load) val=$&half rise=1
let b1_rise = (b1_on_rise - b1_off_rise) * 1e12
let b1_fall = (b1_on_fall - b1_off_fall) * 1e12
let b1_mean = (b1_rise + b1_fall) / 2
echo b1_increment_out_rise_ps = $&b1_rise
echo b1_increment_out_fall_ps = $&b1_fall
echo b1_increment_ps = $&b1_mean
meas tran unary_on_fall trig v(src) val=$&half rise=1 targ v(unary_on_load) val=$&half rise=1
meas tran unary_off_fall trig v(src) val=$&half rise=1 targ v(unary_off_load) val=$&half rise=1
meas tran unary_on_rise trig v(src) val=$&half fall=1 targ v(unary_on_load) val=$&half fall=1
meas tran unary_off_rise trig v(src) val=$&half fall=1 targ v(unary_off_load) val=$&half fall=1
let unary_rise = (unary_on_rise - unary_off_rise) * 1e12
let unary_fall = (unary_on_fall - unary_off_fall) * 1e12
let unary_mean = (unary_rise + unary_fall) / 2
echo unary_increment_out_rise_ps = $&unary_rise
echo unary_increment_out_fall_ps = $&unary_fall
echo unary_increment_ps = $&unary_mean
.endc"}
