# Swap and output drivers of iq_divider

# Metal2 tracks of a row, as height and side (n below the NMOS row's
# devices, p above the PMOS row's), in the order in which they fill:
# count on each side from the devices outwards, pitch apart. n_edge and
# p_edge are the heights of the device features nearest the rails that a
# track must clear.
proc diglap::row_tracks {proc_name f count pitch n_edge p_edge} {
    set r [dict get $f ring]
    set clear [expr {[u 0.21] + 20 + [area_half]}]
    set tracks {}
    for {set k 0} {$k < $count} {incr k} {
        set low [expr {$n_edge - $clear - $k * $pitch}]
        set high [expr {$p_edge + $clear + $k * $pitch}]
        if {$low - 20 - [area_half] < $r + [u 0.21] || $high + 20 + [area_half] > [dict get $f height] - $r - [u 0.21]} {
            fail "$proc_name: the rows hold fewer than $count metal2 tracks on each side"
        }
        lappend tracks [list $low n] [list $high p]
    }
    return $tracks
}

# Route nets on the tracks of a row. Each net is a list of pins, each a
# list of x and kind: in (a metal3 input track from the NMOS gate row to
# the PMOS gate row), out (a metal2 drain bar from the NMOS drain via to
# the PMOS drain via), span with the low and high end of a metal3 track, or
# edge, a pin on metal2 at that x at the cell's left or right edge. Each
# net takes the first track that is free over its span, and each pin
# reaches it on metal3. Returns each net's track height.
proc diglap::track_route {proc_name nets tracks f} {
    set spans {}
    foreach {net pins} $nets {
        set xs [lmap pin $pins {lindex $pin 0}]
        lappend spans [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $pins]
    }
    set spans [lsort -integer -index 1 $spans]
    set ends [lrepeat [llength $tracks] -1000000]
    set heights {}
    foreach span $spans {
        lassign $span net left right pins
        set index -1
        for {set k 0} {$k < [llength $tracks]} {incr k} {
            if {[lindex $ends $k] + [u 0.21] + 2 * [area_half] <= $left} {
                set index $k
                break
            }
        }
        if {$index < 0} {
            fail "$proc_name: net $net finds no free metal2 track among the [llength $tracks] of the rows"
        }
        lset ends $index $right
        lassign [lindex $tracks $index] y side
        dict set heights $net $y

        # A wire that ends at an edge pin stops at the edge
        set wire_left [expr {$left - 30}]
        set wire_right [expr {$right + 30}]
        foreach pin $pins {
            lassign $pin x kind
            if {$kind eq "edge"} {
                if {$x == $left} {
                    set wire_left $x
                }
                if {$x == $right} {
                    set wire_right $x
                }
            }
        }
        rect m2 $wire_left [expr {$y - 20}] $wire_right [expr {$y + 20}]
        foreach pin $pins {
            lassign $pin x kind low high
            switch $kind {
                in {
                    set from [dict get $f [expr {$side eq "n" ? "n_gate" : "p_gate"}]]
                }
                out {
                    set from [dict get $f [expr {$side eq "n" ? "n_via" : "p_via"}]]
                    via_pads via2 $x $from v v
                }
                span {
                    set from [expr {$side eq "n" ? $low : $high}]
                }
                edge {
                    continue
                }
                default {
                    fail "$proc_name: pin kind $kind of net $net is not in, out, span or edge"
                }
            }
            rect m3 [expr {$x - 21}] [expr {min($from, $y)}] [expr {$x + 21}] [expr {max($from, $y)}]
            via_pads via2 $x $y h h
        }
    }
    return $heights
}

proc diglap::output_row_args {name arguments} {
    set proc_name "output_row $name"
    set a [parse $proc_name $arguments {sizes gates phases} [list kit [tech name] ring $diglap::frame(ring) tracks 8 \
        pitch 0.84]]
    dict with a {}
    check_kit $proc_name $kit
    check_grid $proc_name ring $ring
    check_min $proc_name ring $ring $diglap::rule(ring_min)
    check_count $proc_name tracks $tracks 1 16
    check_grid $proc_name pitch $pitch
    check_min $proc_name pitch $pitch 0.42
    if {[llength $phases] != 4} {
        fail "$proc_name: -phases must name four phases, not '$phases'"
    }
    foreach part {pass decoder driver} {
        if {![dict exists $sizes $part]} {
            fail "$proc_name: -sizes has no part $part"
        }
    }
    foreach cell [list $name ${name}_sub ${name}_well] {
        check_new $proc_name $cell
    }

    # The decoder's select lines: sel<k> from a nor2 and sel<k>_b from an
    # inverter of it, for each rotation k
    if {[llength $gates] % 4} {
        fail "$proc_name: -gates must be kind, name, inputs and output for each gate"
    }
    for {set k 0} {$k < 4} {incr k} {
        foreach net [list sel$k sel${k}_b] kind {nor2 inv} {
            set found 0
            foreach {gate_kind gate inputs output} $gates {
                if {$output eq $net} {
                    if {$gate_kind ne $kind} {
                        fail "$proc_name: $net comes from a $gate_kind, expected a $kind"
                    }
                    incr found
                }
            }
            if {$found != 1} {
                fail "$proc_name: $found gates drive $net, expected one"
            }
        }
    }

    # Every part at the tallest rows that any part needs, then room for
    # the tracks on both sides
    set parts {}
    foreach part {pass decoder driver} primitive {transmission_gate nor2 inverter} {
        set optional [expr {$primitive eq "inverter" ? {fingers 1} : {}}]
        set keys [expr {$primitive eq "inverter" ? {wn ratio l fingers} : {wn ratio l}}]
        set arguments [primitive_arguments [part_sizes $proc_name $part [dict get $sizes $part] $optional] $keys $kit]
        dict set a ${part}_args $arguments
        lappend parts $primitive ${name}_$part $arguments
    }
    lappend parts inverter ${name}_decoder_inv [concat [dict get $a decoder_args] -fingers 1]
    set base [control_frame $parts $ring]
    set extra [expr {$tracks * [u $pitch]}]
    set grown {}
    foreach {primitive part arguments} $parts {
        lappend grown $primitive $part [concat $arguments -nrow [um [expr {[dict get $base nrow] + $extra}]] \
            -prow [um [expr {[dict get $base prow] + $extra}]]]
    }
    dict set a frame [control_frame $grown $ring]
    return $a
}

# The rotation decoder, the crossbar of transmission gates and one driver
# per output, in one substrate ring and one n-well ring. The decoder's
# inverters of rot0 and rot1 come first, then for each rotation k its
# nor2 and inverter of sel<k> and the four gates that it turns on, and
# last the drivers. Nets run on metal2 tracks above and below the
# devices. The phases and rot0 and rot1 enter at the left edge, lo_* leave
# at the right edge, all on metal2.
proc diglap::output_row {name args} {
    set a [output_row_args $name $args]
    set proc_name "output_row $name"
    dict with a {}
    set f $frame
    set rows [dict get $f arguments]
    set r [dict get $f ring]
    set gate [transmission_gate ${name}_pass {*}$pass_args {*}$rows]
    set nor [nor2 ${name}_nor2 {*}$decoder_args {*}$rows]
    set inv [inverter ${name}_inv {*}$decoder_args -fingers 1 {*}$rows]
    set driver [inverter ${name}_driver {*}$driver_args {*}$rows]

    # Order of the row
    set order {}
    foreach {kind gate_name inputs output} $gates {
        if {![string match sel* $output]} {
            lappend order $kind $gate_name $inputs $output
        }
    }
    for {set k 0} {$k < 4} {incr k} {
        foreach net [list sel$k sel${k}_b] {
            foreach {kind gate_name inputs output} $gates {
                if {$output eq $net} {
                    lappend order $kind $gate_name $inputs $output
                }
            }
        }
        for {set j 0} {$j < 4} {incr j} {
            lappend order tg g$j$k [list [swap_source $j $k] sel$k sel${k}_b] out_[lindex $phases $j]
        }
    }
    foreach phase $phases {
        lappend order driver d_$phase out_$phase lo_$phase
    }
    set cells [dict create inv [list ${name}_inv $inv] nor2 [list ${name}_nor2 $nor] tg [list ${name}_pass $gate] \
        driver [list ${name}_driver $driver]]
    set inner 0
    foreach {kind gate_name inputs output} $order {
        incr inner [dict get [lindex [dict get $cells $kind] 1] width]
    }

    # The last driver keeps only half the diffusion spacing at the right edge
    incr inner [u 0.35]
    control_rings $name $inner $f $kit

    new_cell $name
    place_rings $name $f
    set x $r
    set nets {}
    foreach {kind gate_name inputs output} $order {
        lassign [dict get $cells $kind] cell drawn
        place $cell $x $r
        switch $kind {
            tg {
                lassign $inputs phase on on_b
                set n_gate [dict get $f n_gate]
                set p_gate [dict get $f p_gate]
                set band [dict get $f band_y]
                dict lappend nets $phase [list [expr {$x + [dict get $drawn a]}] span \
                    [expr {$r + [dict get $drawn a_low]}] [expr {$r + [dict get $drawn a_high]}]]
                dict lappend nets $on [list [expr {$x + [dict get $drawn on]}] span $n_gate $band]
                dict lappend nets $on_b [list [expr {$x + [dict get $drawn on_b]}] span $band $p_gate]
                dict lappend nets $output [list [expr {$x + [dict get $drawn out]}] out]
            }
            nor2 {
                foreach input $inputs key {a b} {
                    dict lappend nets $input [list [expr {$x + [dict get $drawn $key]}] in]
                }
                dict lappend nets $output [list [expr {$x + [dict get $drawn out]}] out]
            }
            default {
                dict lappend nets [lindex $inputs 0] [list [expr {$x + [dict get $drawn in]}] in]
                dict lappend nets $output [list [expr {$x + [lindex [dict get $drawn out] 0]}] out]
            }
        }
        incr x [dict get $drawn width]
    }
    set width [expr {$inner + 2 * $r}]
    foreach input [concat $phases rot0 rot1] {
        dict lappend nets $input [list 0 edge]
    }
    foreach phase $phases {
        dict lappend nets lo_$phase [list $width edge]
    }

    # Tracks clear the gates' metal3 ends at the rails
    set n_edge [expr {$r + [dict get $gate a_low]}]
    set p_edge [expr {$r + [dict get $gate a_high]}]
    set heights [track_route $proc_name $nets [row_tracks $proc_name $f $tracks [u $pitch] $n_edge $p_edge] $f]

    # Pins and abutment box
    set height [dict get $f height]
    foreach input [concat $phases rot0 rot1] {
        set y [dict get $heights $input]
        pin $input m2 0 [expr {$y - 20}] 40 [expr {$y + 20}]
    }
    foreach phase $phases {
        set y [dict get $heights lo_$phase]
        pin lo_$phase m2 [expr {$width - 40}] [expr {$y - 20}] $width [expr {$y + 20}]
    }
    supply_pins $width $height $r
    abutment $width $height
    return [dict create width $width height $height heights $heights frame $f]
}
