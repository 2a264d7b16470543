# Test instances of the primitives

# Fixed sizes; the switched load is the 2 um2 capacitor whose charge ratio
# the architecture quotes from schematic runs
array set diglap::instances {
    inverter_test       {inverter -wn 1.2 -ratio 2 -l 0.13 -fingers 2}
    switched_load_test  {switched_load -cap_w 2.0 -cap_l 1.0 -switch_w 1.0 -tie_w 0.3}
    substrate_ring_test {substrate_ring -ring 0.36}
    nwell_ring_test     {nwell_ring -ring 0.36}
    tap_strap_test      {tap_strap -length 0.36}
    matched_pair_test   {matched_pair -type sg13_lv_nmos -w 2.0 -l 0.5 -fingers 4}
    dummy_row_test      {dummy_row -type sg13_lv_pmos -w 1.0 -l 0.13 -count 3}
    nand2_test          {nand2 -wn 0.5 -ratio 2 -l 0.13}
    nor2_test           {nor2 -wn 0.5 -ratio 2 -l 0.13}
    latch_test          {latch -wn 0.5 -ratio 2 -l 0.13}
    transmission_gate_test {transmission_gate -wn 1.0 -ratio 2 -l 0.13}
}

# Pins of a cell as name, layer and box. Magic gives no port numbers for a
# cell once another cell has been loaded, so read them right after drawing it.
proc diglap::pins_of {cell {skip {}}} {
    load $cell
    set pins {}
    set index [port first]
    while {$index != -1} {
        if {![string is integer -strict $index]} {
            error "cannot read the ports of $cell"
        }
        set pin [port $index name]
        set index [port $index next]
        if {$pin in $skip} {
            continue
        }
        findlabel $pin
        units internal
        set box [box values]
        units microns
        select clear
        select area labels
        set layer [lindex [setlabel layer] 0]
        select clear
        lappend pins [list $pin $layer $box]
    }
    return $pins
}

# Paint and label pins read by pins_of in the current cell, moved by x y
proc diglap::add_pins {pins x y} {
    foreach entry $pins {
        lassign $entry name layer box
        lassign $box x1 y1 x2 y2
        set box [list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]]
        rect $layer {*}$box
        pin $name $layer {*}$box
    }
}

# A two-row primitive inside a substrate ring and an n-well ring, as in a
# delay cell. The primitives keep only half the diffusion spacing to their
# abutment box, so the rings stand 0.35 um further out at the sides.
proc diglap::ringed {name primitive arguments} {
    set core ${name}_core
    foreach cell [list $name $core ${name}_sub ${name}_well] {
        check_new "$primitive $name" $cell
    }
    set r [u $diglap::frame(ring)]
    set side [u 0.35]
    set f [dict get [${primitive}_args $core $arguments] rows]
    set drawn [$primitive $core {*}$arguments]
    set pins [pins_of $core {vdd vss}]
    set inner [expr {[dict get $drawn width] + 2 * $side}]
    substrate_ring ${name}_sub -width [um $inner] -height [um [dict get $f nrow]]
    nwell_ring ${name}_well -width [um $inner] -height [um [dict get $f prow]]

    new_cell $name
    place ${name}_sub 0 0
    place ${name}_well 0 [expr {[dict get $f nrow] + [dict get $f gap]}]
    place $core [expr {$r + $side}] $r
    add_pins $pins [expr {$r + $side}] $r
    set width [expr {$inner + 2 * $r}]
    set height [expr {[dict get $f top] + 2 * $r}]
    pin vss m1 0 0 $width $r
    pin vdd m1 0 [expr {$height - $r}] $width $height
    abutment $width $height
}

# Single devices of one type in a closed ring of the matching type, with a
# tap strap across the ring between each two of them when strap_args is
# given. The devices are NMOS for a substrate ring and PMOS for an n-well
# ring, 1 um wide and 0.13 um long, and their pins are PREFIXdK, PREFIXgK
# and PREFIXsK.
proc diglap::ring_block {name type count ring strap_args prefix} {
    set device [expr {$type eq "p" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    set r [u $ring]
    set cores {}
    for {set k 1} {$k <= $count} {incr k} {
        set core ${name}_m$k
        set segment [dict create nf 1 d ${prefix}d$k s ${prefix}s$k g ${prefix}g$k mirror 0]
        set size [device_row $core $device 1.0 0.13 [list $segment] \
            [list ${prefix}s$k 0 ${prefix}d$k 1] [list ${prefix}g$k 0] 0]
        lappend cores [list $core [dict get $size width] [pins_of $core]]
    }
    set height [dict get $size height]

    # The strap stops 0.3 um short of the ring and joins it on Metal1 only,
    # because Magic's rules keep the contacts of two cells 0.18 um apart
    set strap_w 0
    set strap_gap [u 0.3]
    if {$strap_args ne ""} {
        set strap [tap_strap ${name}_strap {*}$strap_args -width [um [expr {$height - 2 * $strap_gap}]] -type $type]
        set strap_w [dict get $strap width]
    }
    set inner [expr {$count * [dict get $size width] + ($count - 1) * $strap_w}]
    set ring_proc [expr {$type eq "p" ? "substrate_ring" : "nwell_ring"}]
    set drawn [$ring_proc ${name}_ring -width [um $inner] -height [um $height] -ring $ring]

    new_cell $name
    place ${name}_ring 0 0
    set x $r
    foreach entry $cores {
        lassign $entry core core_w pins
        if {$x > $r && $strap_w > 0} {
            place ${name}_strap $x [expr {$r + $strap_gap}]
            rect m1 $x $r [expr {$x + $strap_w}] [expr {$r + $strap_gap}]
            rect m1 $x [expr {$r + $height - $strap_gap}] [expr {$x + $strap_w}] [expr {$r + $height}]
            incr x $strap_w
        }
        place $core $x $r
        add_pins $pins $x $r
        incr x $core_w
    }
    set x2 [expr {$inner + 2 * $r}]
    pin [expr {$type eq "p" ? "vss" : "vdd"}] m1 0 0 $x2 $r
    abutment $x2 [expr {$height + 2 * $r}]
    return [dict create width $x2 height [expr {$height + 2 * $r}] \
        pitch [expr {[dict get $drawn pitch] - [dict get $drawn width] + $x2}]]
}

# Two ring blocks of one device each, side by side at the pitch that the
# ring gives, their rings joined on Metal1 so that both are on one supply
proc diglap::ring_pair {name type ring} {
    set ring_proc [expr {$type eq "p" ? "substrate_ring" : "nwell_ring"}]
    foreach cell [list $name ${name}_a ${name}_b] {
        check_new "$ring_proc $name" $cell
    }
    set block [ring_block ${name}_a $type 1 $ring "" a]
    set supply [expr {$type eq "p" ? "vss" : "vdd"}]
    set apins [pins_of ${name}_a $supply]
    ring_block ${name}_b $type 1 $ring "" b
    set bpins [pins_of ${name}_b $supply]
    set x [dict get $block pitch]
    set x2 [expr {$x + [dict get $block width]}]
    set r [u $ring]

    new_cell $name
    place ${name}_a 0 0
    place ${name}_b $x 0
    add_pins $apins 0 0
    add_pins $bpins $x 0
    rect m1 0 0 $x2 $r
    pin $supply m1 0 0 $x2 $r
    abutment $x2 [dict get $block height]
}

# Two ring blocks side by side, NMOS in a substrate ring and PMOS in an
# n-well ring, each with a tap strap of its own type between two devices;
# 1 um keeps the n-well 0.76 um from the substrate ring
proc diglap::strap_blocks {name arguments} {
    foreach cell [list $name ${name}_n ${name}_p] {
        check_new "tap_strap $name" $cell
    }
    set nblock [ring_block ${name}_n p 2 $diglap::frame(ring) $arguments n]
    set npins [pins_of ${name}_n]
    set pblock [ring_block ${name}_p n 2 $diglap::frame(ring) $arguments p]
    set ppins [pins_of ${name}_p]
    set x [expr {[dict get $nblock width] + [u 1.0]}]

    new_cell $name
    place ${name}_n 0 0
    place ${name}_p $x 0
    add_pins $npins 0 0
    add_pins $ppins $x 0
    abutment [expr {$x + [dict get $pblock width]}] \
        [expr {max([dict get $nblock height], [dict get $pblock height])}]
}

# Draw one test instance by its cell name
proc diglap::test_instance {name} {
    set arguments [lassign $diglap::instances($name) primitive]
    switch $primitive {
        inverter - switched_load - nand2 - nor2 - latch - transmission_gate {
            ringed $name $primitive $arguments
        }
        substrate_ring {
            ring_pair $name p [dict get $arguments -ring]
        }
        nwell_ring {
            ring_pair $name n [dict get $arguments -ring]
        }
        tap_strap {
            strap_blocks $name $arguments
        }
        default {
            $primitive $name {*}$arguments
        }
    }
}
