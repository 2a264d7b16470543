# Delay cells and the delay line, built from the primitives

# Finger widths of a stage's NMOS row and PMOS row: the inverter, and the
# capacitor, switch and plate tie of a loaded stage
proc diglap::stage_widths {sizes} {
    dict with sizes {}
    set nwidths [list [expr {$wn / double($fingers)}]]
    set pwidths [list [expr {$wn * $ratio / double($fingers)}]]
    if {[dict exists $sizes cap_w]} {
        lappend nwidths $cap_w $switch_w
        lappend pwidths $tie_w
    }
    return [list $nwidths $pwidths]
}

# Frame of a row of stages in internal units, tall enough for the devices of
# every stage size in sizes_list, inside rings ring um wide
proc diglap::stage_frame {sizes_list ring} {
    set nwidths {}
    set pwidths {}
    foreach sizes $sizes_list {
        lassign [stage_widths $sizes] n p
        lappend nwidths {*}$n
        lappend pwidths {*}$p
    }
    set r [u $ring]
    set nrow [row_for $nwidths]
    set prow [row_for $pwidths]
    set band [u $diglap::frame(band)]
    set band_bottom [expr {2 * $r + $nrow}]
    return [dict create ring $r nrow $nrow prow $prow band $band \
        gap [expr {2 * $r + $band}] band_bottom $band_bottom \
        link_y [expr {$r + $nrow - [u $diglap::frame(edge_margin)] - [u $diglap::frame(gate_reach)] + [u $diglap::frame(gate_pad)]}] \
        height [expr {4 * $r + $nrow + $band + $prow}]]
}

# Check the sizes of a cell and the arguments of its parts. A cell with
# load sizes has loaded stages; one without any is a chain of inverters.
proc diglap::core_args {proc_name name sizes f} {
    set loaded 0
    foreach key {cap_w cap_l switch_w tie_w} {
        if {[dict exists $sizes $key]} {
            set loaded 1
        }
    }
    set keys {stages wn ratio l fingers}
    if {$loaded} {
        lappend keys cap_w cap_l switch_w tie_w
    }
    foreach key $keys {
        if {![dict exists $sizes $key]} {
            fail "$proc_name: missing argument -$key"
        }
    }
    dict with sizes {}
    check_count $proc_name stages $stages 1 16
    check_count $proc_name fingers $fingers 1 16
    foreach key [lsearch -all -inline -not -exact $keys stages] {
        if {$key ni {ratio fingers}} {
            check_grid $proc_name $key [set $key]
        }
    }
    check_number $proc_name ratio $ratio
    foreach cell [list $name ${name}_stage ${name}_inv ${name}_load] {
        check_new $proc_name $cell
    }
    set rows [list -nrow [um [dict get $f nrow]] -prow [um [dict get $f prow]] -gap [um [dict get $f gap]]]
    set kit [dict get $sizes kit]
    set inverter [list -wn $wn -ratio $ratio -l $l -fingers $fingers -kit $kit {*}$rows]
    inverter_args ${name}_inv $inverter
    set load {}
    if {$loaded} {
        set load [list -cap_w $cap_w -cap_l $cap_l -switch_w $switch_w -tie_w $tie_w -kit $kit {*}$rows]
        switched_load_args ${name}_load $load
    }
    return [dict create inverter $inverter load $load stages $stages]
}

# The core of a cell: its stages side by side without rings, each output
# linked on metal1 in the wiring band to the next input, and each stage's
# control taken on metal2 down through the substrate ring's side. The origin
# is the inner corner of the rings, which stand f's ring width outside.
proc diglap::cell_core {name parts f} {
    dict with parts {}
    set r [dict get $f ring]
    set inv [diglap::inverter ${name}_inv {*}$inverter]
    set stage_in [dict get $inv in]
    set stage_out [lindex [dict get $inv out] 0]
    set link_from $stage_out
    set control ""
    set cap_x ""
    set pitch [dict get $inv width]
    if {$load ne ""} {
        set ld [diglap::switched_load ${name}_load {*}$load]
    }
    new_cell ${name}_stage
    place ${name}_inv 0 0
    if {$load ne ""} {
        set load_x $pitch
        place ${name}_load $load_x 0
        set pitch [expr {$load_x + [dict get $ld width]}]
        set control [expr {$load_x + [dict get $ld control]}]
        set cap_x [expr {$load_x + [dict get $ld cap_x]}]
        set link_from $cap_x
        set y [dict get $inv gate_y]
        rect m2 [expr {$stage_out - 20}] [expr {$y - 21}] [expr {$cap_x + 20}] [expr {$y + 21}]
    }
    abutment $pitch [dict get $inv height]

    new_cell $name
    set link_y [expr {[dict get $f link_y] - $r}]
    set controls {}
    set caps {}
    for {set k 0} {$k < $stages} {incr k} {
        set offset [expr {$k * $pitch}]
        place ${name}_stage $offset 0
        if {$control ne ""} {
            set x [expr {$offset + $control}]
            rect m2 [expr {$x - 20}] [expr {-$r}] [expr {$x + 20}] 40
            lappend controls $x
            lappend caps [expr {$offset + $cap_x}]
        }
        if {$k + 1 < $stages} {
            link [expr {$offset + $link_from}] [expr {$offset + $pitch + $stage_in}] $link_y
        }
    }
    # A chain of inverters keeps only half the diffusion spacing at its right
    # edge, so a ring there stands further out (as in diglap::ringed)
    set width [expr {$stages * $pitch}]
    set tail [expr {$load eq "" ? [u 0.35] : 0}]
    abutment $width [dict get $inv height]
    set last [expr {($stages - 1) * $pitch}]
    return [dict create width $width tail $tail stages $stages pitch $pitch in $stage_in \
        out [expr {$last + $stage_out}] link_from [expr {$last + $link_from}] controls $controls caps $caps]
}

# Link a stage's drain bar on metal2 at x1 to the next stage's input track
# on metal3 at x2, on metal3 at the height y of the NMOS gates, where it also
# passes over the capacitor's top contact. Metal3 crosses the controls and
# plates on metal2.
proc diglap::link {x1 x2 y} {
    set half [expr {[u $diglap::rule(via2)] / 2}]
    set side [expr {$half + [u $diglap::rule(via2_side)]}]
    set end [expr {$half + [u $diglap::rule(via2_end)]}]
    rect m2 [expr {$x1 - $side}] [expr {$y - $end}] [expr {$x1 + $side}] [expr {$y + $end}]
    rect via2 [expr {$x1 - $half}] [expr {$y - $half}] [expr {$x1 + $half}] [expr {$y + $half}]
    rect m3 [expr {min($x1, $x2) - $end}] [expr {$y - $side}] [expr {max($x1, $x2) + $end}] [expr {$y + $side}]
}

# Paint a Via2 centred at x y on a metal2 pad, with the metal3 end caps along x
proc diglap::via2 {x y} {
    rect m2 [expr {$x - 50}] [expr {$y - 36}] [expr {$x + 50}] [expr {$y + 36}]
    rect m3 [expr {$x - 29}] [expr {$y - 20}] [expr {$x + 29}] [expr {$y + 20}]
    rect via2 [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
}

# A row: the cores of several cells side by side inside one substrate ring
# and one n-well ring, each core's output linked to the next core's input.
# cores is a list of core names and their cell_core dicts. With straps, a
# metal3 strap runs over the bottom and top ring sides, joined to each by a
# via stack over every capacitor, where no metal2 comes near the ring.
proc diglap::cell_row {name cores f kit straps} {
    set r [dict get $f ring]
    set inner 0
    foreach {core c} $cores {
        incr inner [dict get $c width]
    }
    incr inner [dict get $c tail]
    substrate_ring ${name}_sub -width [um $inner] -height [um [dict get $f nrow]] \
        -ring [um $r] -kit $kit
    nwell_ring ${name}_well -width [um $inner] -height [um [dict get $f prow]] \
        -ring [um $r] -kit $kit

    new_cell $name
    place ${name}_sub 0 0
    place ${name}_well 0 [expr {[dict get $f band_bottom] + [dict get $f band]}]
    set link_y [dict get $f link_y]
    set height [dict get $f height]
    set x $r
    set controls {}
    set caps {}
    set previous_out ""
    set outs {}
    foreach {core c} $cores {
        place $core $x $r
        foreach control [dict get $c controls] {
            lappend controls [expr {$x + $control}]
        }
        foreach cap [dict get $c caps] {
            lappend caps [expr {$x + $cap}]
        }
        set core_in [expr {$x + [dict get $c in]}]
        if {$previous_out ne ""} {
            link $previous_link $core_in $link_y
        } else {
            set in_x $core_in
        }
        set previous_out [expr {$x + [dict get $c out]}]
        set previous_link [expr {$x + [dict get $c link_from]}]
        lappend outs $previous_out
        incr x [dict get $c width]
    }
    set width [expr {$inner + 2 * $r}]
    if {$straps} {
        foreach y [list [expr {$r / 2}] [expr {$height - $r / 2}]] {
            rect m3 0 [expr {$y - $r / 2}] $width [expr {$y + $r / 2}]
            foreach cap $caps {
                via1 $cap $y h
                via2 $cap $y
            }
        }
    }
    abutment $width $height
    return [dict create width $width height $height in $in_x out $previous_out outs $outs link_from $previous_link \
        controls $controls link_y $link_y band_y [expr {[dict get $f band_bottom] + [dict get $f band] / 2}]]
}

# A delay cell: equal stages, each on its own control, each output driving
# the next input, all NMOS in one substrate ring and all PMOS in one n-well
# ring. Without load sizes it is a chain of unloaded inverters (the spacer),
# which has no controls.
proc diglap::delay_cell {name args} {
    set proc_name "delay_cell $name"
    set sizes [parse $proc_name $args {stages wn ratio l fingers} \
        [list kit [tech name] ring $diglap::frame(ring) cap_w "" cap_l "" switch_w "" tie_w ""]]
    foreach key {cap_w cap_l switch_w tie_w} {
        if {[dict get $sizes $key] eq ""} {
            set sizes [dict remove $sizes $key]
        }
    }
    dict with sizes {}
    check_kit $proc_name $kit
    check_grid $proc_name ring $ring
    check_min $proc_name ring $ring $diglap::rule(ring_min)
    foreach cell [list $name ${name}_sub ${name}_well] {
        check_new $proc_name $cell
    }

    # Check every part before anything is drawn
    set f [stage_frame [list $sizes] $ring]
    set parts [core_args $proc_name ${name}_core $sizes $f]

    set c [cell_core ${name}_core $parts $f]
    set row [cell_row $name [list ${name}_core $c] $f $kit 0]

    # Controls at the bottom edge, one pin per stage; in and out on metal2 in the band
    set k 0
    foreach x [dict get $row controls] {
        pin ctrl[incr k] m2 [expr {$x - 20}] 0 [expr {$x + 20}] 40
    }
    set band_y [dict get $row band_y]
    foreach pin_name {in out} layer {m3 m2} half {21 20} {
        set x [dict get $row $pin_name]
        rect $layer [expr {$x - $half}] [expr {$band_y - $half}] [expr {$x + $half}] [expr {$band_y + $half}]
        pin $pin_name $layer [expr {$x - $half}] [expr {$band_y - $half}] [expr {$x + $half}] [expr {$band_y + $half}]
    }
    set width [dict get $row width]
    set height [dict get $row height]
    set r [dict get $f ring]
    rect m1 0 0 $width $r
    pin vss m1 0 0 $width $r
    rect m1 0 [expr {$height - $r}] $width $height
    pin vdd m1 0 [expr {$height - $r}] $width $height
    return [dict create width $width height $height stages $stages stage_pitch [dict get $c pitch]]
}

# The delay line: the cells of rows (lists of names of sizes, in line order)
# in one row or in two stacked rows. The second row is turned by 180
# degrees, so its controls leave at the top edge as the first row's leave at
# the bottom, the two n-well rings meet in the middle, and the first row's
# output reaches the second row's input at the right end, beyond every
# control line. in and out are on metal2 at the left edge, c1 to cN on
# metal2 at the bottom and top edges in line order, vdd on the metal3 strap
# in the middle and vss on the metal3 strap that joins both outer ring sides
# round the right end.
proc diglap::delay_line {name args} {
    set proc_name "delay_line $name"
    set a [parse $proc_name $args {rows sizes} [list kit [tech name] ring $diglap::frame(ring) tail ""]]
    dict with a {}
    check_kit $proc_name $kit
    check_grid $proc_name ring $ring
    check_min $proc_name ring $ring $diglap::rule(ring_min)
    if {[llength $rows] ni {1 2}} {
        fail "$proc_name: -rows has [llength $rows] rows, but the controls leave at the bottom and top edges only, so 1 or 2"
    }
    foreach row $rows {
        if {[llength $row] == 0} {
            fail "$proc_name: -rows holds an empty row"
        }
    }
    if {[llength $sizes] % 2 != 0} {
        fail "$proc_name: -sizes must be a list of cell names and their sizes"
    }
    set types [lsort -unique [concat {*}$rows]]
    set sizes_list {}
    foreach type $types {
        if {![dict exists $sizes $type]} {
            fail "$proc_name: no sizes for cell $type"
        }
        if {[llength [dict get $sizes $type]] % 2 != 0} {
            fail "$proc_name: the sizes of $type must be name value pairs"
        }
        lappend sizes_list [dict get $sizes $type]
    }
    # An optional tail of unloaded inverters after the line's output, such as
    # the stand-in for the divider's clock input, ends the last row
    if {$tail ne ""} {
        if {[llength $tail] % 2 != 0} {
            fail "$proc_name: -tail must be name value pairs of an unloaded stage chain"
        }
        foreach key {cap_w cap_l switch_w tie_w} {
            if {[dict exists $tail $key]} {
                fail "$proc_name: -tail takes unloaded stages only, not -$key"
            }
        }
        lappend sizes_list $tail
    }
    foreach cell [list $name ${name}_row1 ${name}_row2 ${name}_row1_sub ${name}_row1_well \
            ${name}_row2_sub ${name}_row2_well ${name}_tail] {
        check_new $proc_name $cell
    }

    # Check every part before anything is drawn; all rows share one frame
    set f [stage_frame $sizes_list $ring]
    set parts {}
    foreach type $types {
        dict set parts $type [core_args "$proc_name: cell $type" ${name}_$type \
            [dict merge [dict get $sizes $type] [list kit $kit]] $f]
    }
    if {$tail ne ""} {
        set tail_parts [core_args "$proc_name: tail" ${name}_tail [dict merge $tail [list kit $kit]] $f]
    }

    set cores {}
    foreach type $types {
        dict set cores $type [cell_core ${name}_$type [dict get $parts $type] $f]
    }
    set row_cells $rows
    set rows [llength $row_cells]
    set row_dicts {}
    set k 0
    foreach cells $row_cells {
        set list {}
        foreach type $cells {
            lappend list ${name}_$type [dict get $cores $type]
        }
        if {$tail ne "" && $k + 1 == $rows} {
            lappend list ${name}_tail [cell_core ${name}_tail $tail_parts $f]
        }
        lappend row_dicts [cell_row ${name}_row[incr k] $list $f $kit 1]
    }

    # Rows: the second turned above the first, with the wells of both n-well
    # rings meeting; a margin at the left holds the in and out pins
    set r [dict get $f ring]
    set h [dict get $f height]
    set margin [u 1.0]
    set g [expr {2 * [u $diglap::rule(nwell_tie_encl)]}]

    # One row carries vss and vdd on wide metal3 straps outside its rings,
    # with the pins in the middle, because the row is some 200 um long
    set wide [expr {$rows == 1 ? [u $diglap::frame(supply_strap)] : 0}]
    set top [expr {$rows == 1 ? $h + 2 * $wide : 2 * $h + $g}]
    set row1 [lindex $row_dicts 0]
    set w1 [dict get $row1 width]
    set widest $w1
    if {$rows == 2} {
        set row2 [lindex $row_dicts 1]
        set w2 [dict get $row2 width]
        set widest [expr {max($w1, $w2)}]
    }
    # Both rows end at the right, so that the turn between them is short
    set right [expr {$margin + $widest}]
    set x1 [expr {$right - $w1}]
    new_cell $name
    place ${name}_row1 $x1 $wide
    set link1 [expr {$wide + [dict get $row1 link_y]}]
    set in_x [expr {$x1 + [dict get $row1 in]}]
    set controls {}
    foreach x [dict get $row1 controls] {
        lappend controls [list [expr {$x1 + $x}] bottom]
    }
    set last_out [expr {$tail eq "" ? "end" : "end-1"}]
    if {$rows == 1} {
        set out_x [expr {$x1 + [lindex [dict get $row1 outs] $last_out]}]
        set out_y $link1
        set band_out [expr {$wide + [dict get $row1 band_y]}]
    } else {
        box values 0 0 0 0
        getcell ${name}_row2 180 child 0 0 parent ${right}i ${top}i
        set link2 [expr {$top - [dict get $row2 link_y]}]
        foreach x [dict get $row2 controls] {
            lappend controls [list [expr {$right - $x}] top]
        }
        set out_x [expr {$right - [lindex [dict get $row2 outs] $last_out]}]
        set out_y $link2
        set band_out [expr {$top - [dict get $row2 band_y]}]

        # First row's output to the second row's input, round the right end
        # on metal3
        set turn [expr {$right + [u 0.5]}]
        set next_in [expr {$right - [dict get $row2 in]}]
        link [expr {$x1 + [dict get $row1 link_from]}] $turn $link1
        rect m3 [expr {$turn - 21}] $link1 [expr {$turn + 21}] $link2
        rect m3 $next_in [expr {$link2 - 21}] [expr {$turn + 21}] [expr {$link2 + 21}]

        # vdd: the inner ring sides and their straps joined over the gap,
        # with one well across it
        set left [expr {$right - min($w1, $w2)}]
        rect nwell $left [expr {$h - $r}] $right [expr {$h + $g + $r}]
        rect m1 $left [expr {$h - $r}] $right [expr {$h + $g + $r}]
        rect m3 $left [expr {$h - $r}] $right [expr {$h + $g + $r}]
    }

    # vss: both outer straps joined round the right end on metal3 (two
    # rows), or the wide straps of one row
    if {$rows == 2} {
        set strap [expr {$right + [u 1.0]}]
        set strap_w [u 0.6]
        rect m3 $x1 0 [expr {$strap + $strap_w}] $r
        rect m3 [expr {$right - $w2}] [expr {$top - $r}] [expr {$strap + $strap_w}] $top
        rect m3 $strap 0 [expr {$strap + $strap_w}] $top
        set width [expr {$strap + $strap_w}]
    } else {
        rect m3 $x1 0 $right [expr {$wide + $r}]
        rect m3 $x1 [expr {$top - $wide - $r}] $right $top
        set width [expr {$right + [u 1.0]}]
    }

    # Pins: in on metal3 from the first input track to the left edge, out on
    # metal2 from the last drain bar to the left edge, or past the vss strap
    # to the right edge when the line is one row and ends there
    set pad [u 0.4]
    set half [expr {$pad / 2}]
    rect m3 0 [expr {$link1 - 21}] $in_x [expr {$link1 + 21}]
    rect m3 0 [expr {$link1 - $half}] $pad [expr {$link1 + $half}]
    pin in m3 0 [expr {$link1 - $half}] $pad [expr {$link1 + $half}]
    if {$tail ne ""} {
        rect m2 [expr {$out_x - 20}] [expr {$band_out - 20}] [expr {$out_x + 20}] [expr {$band_out + 20}]
        pin out m2 [expr {$out_x - 20}] [expr {$band_out - 20}] [expr {$out_x + 20}] [expr {$band_out + 20}]
    } else {
        set edge [expr {$rows == 1 ? $width - $pad : 0}]
        rect m2 [expr {min($edge, $out_x)}] [expr {$out_y - 20}] [expr {max($edge + $pad, $out_x)}] [expr {$out_y + 20}]
        rect m2 $edge [expr {$out_y - $half}] [expr {$edge + $pad}] [expr {$out_y + $half}]
        pin out m2 $edge [expr {$out_y - $half}] [expr {$edge + $pad}] [expr {$out_y + $half}]
    }
    set k 0
    foreach control $controls {
        lassign $control x edge
        set y [expr {$edge eq "bottom" ? 0 : $top - 40}]
        rect m2 [expr {$x - 20}] $y [expr {$x + 20}] [expr {$edge eq "bottom" ? $wide + 40 : $y + 40}]
        pin c[incr k] m2 [expr {$x - 20}] $y [expr {$x + 20}] [expr {$y + 40}]
    }
    if {$rows == 2} {
        pin vdd m3 [expr {$right - [u 1.0]}] $h $right [expr {$h + $g}]
        pin vss m3 $strap 0 [expr {$strap + $strap_w}] [expr {$top / 4}]
    } else {
        set middle [expr {($x1 + $right) / 2}]
        set reach [u 0.5]
        pin vss m3 [expr {$middle - $reach}] 0 [expr {$middle + $reach}] $wide
        pin vdd m3 [expr {$middle - $reach}] [expr {$top - $wide}] [expr {$middle + $reach}] $top
    }
    abutment $width $top
    return [dict create width $width height $top controls [llength $controls] rows $rows]
}
