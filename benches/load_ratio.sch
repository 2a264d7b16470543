v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Load ratio: charge into the switched load over a 0 to vdd swing, control on against off} -100 -330 0 0 0.4 0.4 {}
C {vsource.sym} -300 0 0 0 {name=Vdd value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -300 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -300 30 0 0 {name=l2 sig_type=std_logic lab=0}
C {vsource.sym} -300 200 0 0 {name=Vtop_on value="pwl(0 0 1n 0 3n \{vdd\} 5n \{vdd\})" savecurrent=false}
C {lab_pin.sym} -300 170 0 0 {name=l3 sig_type=std_logic lab=top_on}
C {lab_pin.sym} -300 230 0 0 {name=l4 sig_type=std_logic lab=0}
C {vsource.sym} -300 400 0 0 {name=Vtop_off value="pwl(0 0 1n 0 3n \{vdd\} 5n \{vdd\})" savecurrent=false}
C {lab_pin.sym} -300 370 0 0 {name=l5 sig_type=std_logic lab=top_off}
C {lab_pin.sym} -300 430 0 0 {name=l6 sig_type=std_logic lab=0}
C {switched_load_test.sym} 0 200 0 0 {name=xon}
C {lab_pin.sym} -60 200 0 0 {name=l7 sig_type=std_logic lab=top_on}
C {lab_pin.sym} 0 260 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 140 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 140 0 1 {name=l10 sig_type=std_logic lab=0}
C {switched_load_test.sym} 0 400 0 0 {name=xoff}
C {lab_pin.sym} -60 400 0 0 {name=l11 sig_type=std_logic lab=top_off}
C {lab_pin.sym} 0 460 0 0 {name=l12 sig_type=std_logic lab=0}
C {lab_pin.sym} -20 340 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 340 0 1 {name=l14 sig_type=std_logic lab=0}
C {code_shown.sym} -300 600 0 0 {name=control only_toplevel=false value=".control
set num_threads=1
tran 2p 5n
* each source delivers the charge as a negative current out of its plus terminal
meas tran charge_on integ i(vtop_on) from=0.5n to=4.5n
meas tran charge_off integ i(vtop_off) from=0.5n to=4.5n
let q_on = -charge_on * 1e15
let q_off = -charge_off * 1e15
let ratio = q_on / q_off
echo charge_on_fc = $&q_on
echo charge_off_fc = $&q_off
echo on_off_ratio = $&ratio
rusage time
.endc"}
