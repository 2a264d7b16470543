# Delay cells built from the primitives

# Frame of a delay cell in internal units
proc diglap::stage_frame {sizes} {
    dict with sizes {}
    set r [u $ring]
    set nrow [row_for [list [expr {$wn / double($fingers)}] $cap_w $switch_w]]
    set prow [row_for [list [expr {$wn * $ratio / double($fingers)}] $tie_w]]
    set band [u $diglap::frame(band)]
    set band_bottom [expr {2 * $r + $nrow}]
    return [dict create ring $r nrow $nrow prow $prow band $band \
        gap [expr {2 * $r + $band}] band_bottom $band_bottom \
        link_y [expr {$band_bottom + 66}] \
        height [expr {4 * $r + $nrow + $band + $prow}]]
}

# A delay cell: equal stages, each on its own control, each output driving
# the next input, all NMOS in one substrate ring and all PMOS in one n-well ring
proc diglap::delay_cell {name args} {
    set proc_name "delay_cell $name"
    set sizes [parse $proc_name $args {stages wn ratio l fingers cap_w cap_l switch_w tie_w} \
        [list kit [tech name] ring $diglap::frame(ring)]]
    dict with sizes {}
    check_kit $proc_name $kit
    check_count $proc_name stages $stages 1 16
    check_count $proc_name fingers $fingers 1 16
    foreach key {wn l cap_w switch_w tie_w ring} {
        check_grid $proc_name $key [set $key]
    }
    check_number $proc_name ratio $ratio
    check_min $proc_name ring $ring $diglap::rule(ring_min)
    foreach cell [list $name ${name}_core ${name}_sub ${name}_well] {
        check_new $proc_name $cell
    }

    # Check every part before anything is drawn
    set f [stage_frame $sizes]
    set rows [list -nrow [um [dict get $f nrow]] -prow [um [dict get $f prow]] -gap [um [dict get $f gap]]]
    set inverter_args [list -wn $wn -ratio $ratio -l $l -fingers $fingers -kit $kit {*}$rows]
    set load_args [list -cap_w $cap_w -cap_l $cap_l -switch_w $switch_w -tie_w $tie_w -kit $kit {*}$rows]
    inverter_args ${name}_core_inv $inverter_args
    switched_load_args ${name}_core_load $load_args

    # Stage core: the inverter and its load side by side
    set inv [inverter ${name}_core_inv {*}$inverter_args]
    set load [switched_load ${name}_core_load {*}$load_args]
    new_cell ${name}_core
    set load_x [dict get $inv width]
    place ${name}_core_inv 0 0
    place ${name}_core_load $load_x 0
    set top_y [dict get $load top_y]
    rect m2 [expr {[lindex [dict get $inv out] end] - 20}] [expr {$top_y - 24}] \
        [expr {$load_x + 40}] [expr {$top_y + 24}]
    set pitch [expr {$load_x + [dict get $load width]}]
    abutment $pitch [dict get $inv height]
    set core_in [dict get $inv in]
    set core_out [lindex [dict get $inv out] 0]
    set core_control [expr {$load_x + [dict get $load control]}]

    # Rings around all stages
    set r [dict get $f ring]
    set inner [expr {$stages * $pitch}]
    substrate_ring ${name}_sub -width [um $inner] -height [um [dict get $f nrow]] -ring $ring -kit $kit
    nwell_ring ${name}_well -width [um $inner] -height [um [dict get $f prow]] -ring $ring -kit $kit

    new_cell $name
    place ${name}_sub 0 0
    place ${name}_well 0 [expr {[dict get $f band_bottom] + [dict get $f band]}]
    for {set k 0} {$k < $stages} {incr k} {
        place ${name}_core [expr {$r + $k * $pitch}] $r
    }

    # Controls to the bottom edge, one pin per stage; links on metal1 in the band
    set link_y [dict get $f link_y]
    for {set k 0} {$k < $stages} {incr k} {
        set offset [expr {$r + $k * $pitch}]
        set control_x [expr {$offset + $core_control}]
        rect m2 [expr {$control_x - 20}] 0 [expr {$control_x + 20}] [expr {$r + 40}]
        pin ctrl[expr {$k + 1}] m2 [expr {$control_x - 20}] 0 [expr {$control_x + 20}] 40
        if {$k + 1 < $stages} {
            set out_x [expr {$offset + $core_out}]
            set next_in [expr {$offset + $pitch + $core_in}]
            via1 $out_x $link_y h
            via1 $next_in $link_y h
            rect m1 $out_x [expr {$link_y - 22}] $next_in [expr {$link_y + 22}]
        }
    }

    # Pins, each over metal of this cell
    set width [expr {$inner + 2 * $r}]
    set height [dict get $f height]
    set band_y [expr {[dict get $f band_bottom] + [dict get $f band] / 2}]
    foreach {pin_name x} [list in [expr {$r + $core_in}] out [expr {$r + ($stages - 1) * $pitch + $core_out}]] {
        rect m2 [expr {$x - 20}] [expr {$band_y - 20}] [expr {$x + 20}] [expr {$band_y + 20}]
        pin $pin_name m2 [expr {$x - 20}] [expr {$band_y - 20}] [expr {$x + 20}] [expr {$band_y + 20}]
    }
    rect m1 0 0 $width $r
    pin vss m1 0 0 $width $r
    rect m1 0 [expr {$height - $r}] $width $height
    pin vdd m1 0 [expr {$height - $r}] $width $height
    abutment $width $height
    return [dict create width $width height $height stages $stages stage_pitch $pitch]
}
