# Delay cell sizes

# Chosen in the sizing study (doc/sizing.md). Every stage of a cell carries
# the same load; b1 has one stage, the others an even number. The binary
# loads are calibrated on the extracted line at tt, on the master edge, so
# that every carry into a unary cell and the carries at codes 8 and 16 are
# long: dnl_min bounds only short steps.
array set diglap::sizes {
    delay_stage {stages 1 wn 2.0 ratio 2.05 l 0.13 fingers 2 cap_w 1.2 cap_l 0.85 switch_w 1.4 tie_w 0.3}
    b1          {stages 1 wn 2.0 ratio 2.05 l 0.13 fingers 2 cap_w 0.3 cap_l 0.49 switch_w 0.3 tie_w 0.3}
    b2          {stages 2 wn 2.0 ratio 2.05 l 0.13 fingers 2 cap_w 0.3 cap_l 0.44 switch_w 0.3 tie_w 0.3}
    b4          {stages 2 wn 2.0 ratio 2.05 l 0.13 fingers 2 cap_w 0.6 cap_l 0.47 switch_w 0.35 tie_w 0.3}
    b8          {stages 2 wn 2.0 ratio 2.05 l 0.13 fingers 2 cap_w 1.2 cap_l 0.48 switch_w 0.7 tie_w 0.3}
    b16         {stages 2 wn 2.0 ratio 2.05 l 0.13 fingers 2 cap_w 1.2 cap_l 0.82 switch_w 1.4 tie_w 0.3}
    unary       {stages 4 wn 2.0 ratio 2.05 l 0.13 fingers 2 cap_w 1.2 cap_l 0.85 switch_w 1.4 tie_w 0.3}
}

# Two unloaded inverters that restore the edge between unary cells after b1,
# where a loaded stage's slow master edge would otherwise add to the next
# cell, between the unary cells before b1 and their heavier binary
# neighbours, where cells interact at ff_hot, and at the output, so that
# the last cell sees a stage after it too
set diglap::spacer {stages 2 wn 2.0 ratio 2.05 l 0.13 fingers 2}

# The divider's clock input as the benches see it until the divider exists:
# two inverters of 2 um and 4 um after the line's output. delay_line_loaded
# draws them after the line, so that line_4g runs on them extracted too.
set diglap::stand_in {stages 2 wn 2.0 ratio 2 l 0.13 fingers 2}

# Cells of the line and their instances in line order. Unary cells next to
# each other in thermometer order sit on opposite sides of b1, the one odd
# stage, so their rise-fall residuals alternate in sign.
set diglap::line_cells {delay_stage b1 b2 b4 b8 b16 unary}
set diglap::line_instances {
    u1 unary u2 unary u3 unary u4 unary u5 unary u6 unary u7 unary
    b1 b1 b2 b2 b4 b4 b8 b8 b16 b16 sp1 spacer sp2 spacer sp3 spacer sp4 spacer sp5 spacer
}
set diglap::line_order {u1 b2 u3 b4 u5 sp5 b8 u7 sp4 b16 b1 u2 sp1 u4 sp2 u6 sp3}

# The line in one row, so that no stage output turns between rows: a turn
# would carry several fF more than any other stage output (layout/cells.tcl,
# delay_line)
set diglap::line_rows {
    {u1 b2 u3 b4 u5 sp5 b8 u7 sp4 b16 b1 u2 sp1 u4 sp2 u6 sp3}
}

# Stage control. Every NMOS of a gate has the gate's wn and l, and every
# PMOS wn times ratio. A strobe step is two inverters, sized so that
# successive taps stay at least 40 ps apart at ff_hot. The latch output
# drives the control through a buffer and the driver, because the latch's
# small output inverter alone gave control edges of 100 ps at ss_cold. The
# change detector compares each code bit with a copy delayed by `delay`
# long inverters, which sets the width of the strobe pulse.
array set diglap::control {
    strobe {wn 1.2 ratio 2 l 0.13}
    latch  {wn 0.5 ratio 2 l 0.13}
    buffer {wn 0.8 ratio 2 l 0.13}
    driver {wn 2.0 ratio 2 l 0.13 fingers 2}
    gate   {wn 1.2 ratio 2.5 l 0.13}
    delay  {wn 0.3 ratio 2 l 0.3 stages 4}
}

# The signal that each stage control follows, in line order: code0 to
# code4 for the binary cells, t1 to t7 (code7..5 >= k) for the unary cells.
# t4 is code7 itself.
proc diglap::control_sources {} {
    set bits {b1 code0 b2 code1 b4 code2 b8 code3 b16 code4}
    set sources {}
    foreach instance $diglap::line_order {
        set cell [dict get $diglap::line_instances $instance]
        if {$cell eq "spacer"} {
            continue
        }
        set source [expr {$cell eq "unary" ? "t[string range $instance 1 end]" : [dict get $bits $cell]}]
        for {set k 0} {$k < [dict get $diglap::sizes($cell) stages]} {incr k} {
            lappend sources $source
        }
    }
    return $sources
}

# Controls in the order in which the strobe reaches them: from the stage
# nearest the line's output back to its input
proc diglap::strobe_order {} {
    set controls {}
    for {set k [llength [diglap::control_sources]]} {$k >= 1} {incr k -1} {
        lappend controls c$k
    }
    return $controls
}

# Decoder of the unary lines and the change detector's tree, as gate,
# name, inputs and output. any56_b and both56_b are the NOR and NAND of
# code5 and code6.
set diglap::control_gates {
    nor2 o56 {code5 code6} any56_b
    nand2 a56 {code5 code6} both56_b
    inv i7 code7 code7_b
    inv i6 code6 code6_b
    nand2 t1 {code7_b any56_b} t1
    nand2 t2 {code7_b code6_b} t2
    nand2 t3 {code7_b both56_b} t3
    nor2 t5 {code7_b any56_b} t5
    nor2 t6 {code7_b code6_b} t6
    nor2 t7 {code7_b both56_b} t7
    nor2 r01 {change0 change1} quiet01
    nor2 r23 {change2 change3} quiet23
    nor2 r45 {change4 change5} quiet45
    nor2 r67 {change6 change7} quiet67
    nand2 r03 {quiet01 quiet23} change03
    nand2 r47 {quiet45 quiet67} change47
    nor2 rq {change03 change47} quiet
    inv ir rst rst_b
    nand2 st {quiet rst_b} strobe
}

# Swap and output drivers of iq_divider. Each output selects one divider
# phase through one transmission gate (pass) and drives its 50 fF load
# through one inverter (driver), so that rotation 00 adds a gate and one
# inverter to the divider's output (doc/divider.md).
array set diglap::swap {
    pass    {wn 1.5 ratio 2 l 0.13}
    decoder {wn 0.5 ratio 2 l 0.13}
    driver  {wn 3.0 ratio 2 l 0.13 fingers 2}
}

# Rotation decoder, as gate, name, inputs and output: sel<k> is high in
# rotation k (rot1 rot0 = k) and sel<k>_b is its complement
set diglap::swap_gates {
    inv r0 rot0 rot0_b
    inv r1 rot1 rot1_b
    nor2 s0 {rot1 rot0} sel0
    nor2 s1 {rot1 rot0_b} sel1
    nor2 s2 {rot1_b rot0} sel2
    nor2 s3 {rot1_b rot0_b} sel3
    inv n0 sel0 sel0_b
    inv n1 sel1 sel1_b
    inv n2 sel2 sel2_b
    inv n3 sel3 sel3_b
}

# Divider phases in rotation order: in rotation k, output j takes phase
# j + k of the table. Its driver inverts, so the gate passes the phase two
# places further on, the complement.
set diglap::phases {ip qp in qn}

proc diglap::swap_source {j k} {
    return [lindex $diglap::phases [expr {($j + $k + 2) % 4}]]
}

# The divider that the divider study chose (doc/divider.md)
set diglap::divider_cell divider_cml
