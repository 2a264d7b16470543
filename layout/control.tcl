# Stage control of the delay line

namespace eval diglap {
    # Sources that are another net in cells/control.tcl: t4 (code7..5 >= 4)
    # is code7 itself
    variable control_aliases {t4 code7}
}

# Vias and pads

# Paint a via (via1 to via4) at x y with a pad on each metal, 0.05 um past
# the via along dir (h or v) on the metal below and the metal above
proc diglap::via_pads {via x y {lower_dir h} {upper_dir v}} {
    set level [string index $via end]
    set half [expr {[u $diglap::rule(via2)] / 2}]
    set end [expr {$half + [u $diglap::rule(via2_end)]}]
    foreach layer [list m$level m[expr {$level + 1}]] dir [list $lower_dir $upper_dir] {
        if {$dir eq "h"} {
            rect $layer [expr {$x - $end}] [expr {$y - $half}] [expr {$x + $end}] [expr {$y + $half}]
        } else {
            rect $layer [expr {$x - $half}] [expr {$y - $end}] [expr {$x + $half}] [expr {$y + $end}]
        }
    }
    rect $via [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Half side of a square pad of the minimum metal area, in internal units
proc diglap::area_half {} {
    set area [expr {$diglap::rule(metal_area) / $diglap::grid / $diglap::grid}]
    return [expr {int(ceil(sqrt($area) / 2))}]
}

# Stack vias at x y from metal low to metal high. The metals in between get
# square pads of the minimum area, the two ends pads along dir.
proc diglap::stack {x y low high {dir v}} {
    set square [area_half]
    for {set level $low} {$level < $high} {incr level} {
        set lower [expr {$level == $low ? $dir : "h"}]
        set upper [expr {$level + 1 == $high ? $dir : "h"}]
        via_pads via$level $x $y $lower $upper
        if {$level > $low} {
            rect m$level [expr {$x - $square}] [expr {$y - $square}] [expr {$x + $square}] [expr {$y + $square}]
        }
    }
}

# Paint a vertical wire of metal layer at x from y1 to y2, 0.2 um wide and
# at least long enough for the minimum metal area
proc diglap::column {layer x y1 y2} {
    set half [expr {[u $diglap::rule(via2)] / 2}]
    set least [expr {int(ceil($diglap::rule(metal_area) / $diglap::grid / $diglap::grid / (2 * $half)))}]
    set low [expr {min($y1, $y2)}]
    set high [expr {max($y1, $y2)}]
    if {$high - $low < $least} {
        set low [expr {($low + $high - $least) / 2}]
        set high [expr {$low + $least}]
    }
    rect $layer [expr {$x - $half}] $low [expr {$x + $half}] $high
    return [list [expr {$x - $half}] $low [expr {$x + $half}] $high]
}

# Label a net on a metal without making it a port
proc diglap::net_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values ${x1}i ${y1}i ${x2}i ${y2}i
    label $name c $layer
}

# Place a cell turned over about the vertical axis (h) or turned by 180
# degrees, so that its abutment box still runs from x y over width and
# height
proc diglap::place_turned {cell turn x y width height} {
    box values 0 0 0 0
    if {$turn eq "h"} {
        getcell $cell h child 0 0 parent [expr {$x + $width}]i ${y}i
    } else {
        getcell $cell 180 child 0 0 parent [expr {$x + $width}]i [expr {$y + $height}]i
    }
}

# Sizes and frame

# Sizes of one part of the control sizes: a dict with wn, ratio and l, and
# the optional keys with their defaults
proc diglap::part_sizes {proc_name part sizes optional} {
    if {[llength $sizes] % 2 != 0} {
        fail "$proc_name: the sizes of $part must be name value pairs"
    }
    foreach key [dict keys $sizes] {
        if {$key ni {wn ratio l} && ![dict exists $optional $key]} {
            fail "$proc_name: unknown size $key in $part"
        }
    }
    foreach key {wn ratio l} {
        if {![dict exists $sizes $key]} {
            fail "$proc_name: $part has no size $key"
        }
    }
    return [dict merge $optional $sizes]
}

proc diglap::primitive_arguments {sizes keys kit} {
    set arguments {}
    foreach key $keys {
        lappend arguments -$key [dict get $sizes $key]
    }
    return [concat $arguments [list -kit $kit]]
}

# Frame of a ringed cell of control primitives in internal units, in the
# ring's coordinates: the rows as high as the tallest part needs. parts
# holds each primitive, the name it will be drawn under and its arguments.
# The gate and drain-via heights are those of the inverter, nand2 and nor2.
proc diglap::control_frame {parts ring} {
    set r [u $ring]
    set gap [expr {2 * $r + [u $diglap::frame(band)]}]
    set nrow 0
    set prow 0
    foreach {primitive name arguments} $parts {
        set rows [dict get [${primitive}_args $name $arguments] rows]
        set nrow [expr {max($nrow, [dict get $rows nrow])}]
        set prow [expr {max($prow, [dict get $rows prow])}]
    }
    set reach [expr {[u $diglap::frame(edge_margin)] + [u $diglap::frame(gate_reach)]}]
    set via [expr {[u $diglap::rule(cont_act_encl)] + [u $diglap::rule(via1_m1_end)] + [u $diglap::rule(via1)] / 2}]
    set pad [u $diglap::frame(gate_pad)]
    set pbottom [expr {$r + $nrow + $gap}]
    return [dict create ring $r nrow $nrow prow $prow gap $gap \
        height [expr {2 * $r + $nrow + $gap + $prow}] band_y [expr {$r + $nrow + $gap / 2}] \
        n_gate [expr {$r + $nrow - $reach + $pad}] p_gate [expr {$pbottom + $reach - $pad}] \
        n_via [expr {$r + $nrow - $reach - $via}] p_via [expr {$pbottom + $reach + $via}] \
        substrate [list 0 [expr {2 * $r + $nrow}]] well [list [expr {$nrow + $gap}] [expr {2 * $r + $nrow + $gap + $prow}]] \
        arguments [list -nrow [um $nrow] -prow [um $prow] -gap [um $gap]]]
}

# Draw the substrate ring and the n-well ring of a ringed cell whose
# primitives take inner units between the rings
proc diglap::control_rings {name inner f kit} {
    set r [um [dict get $f ring]]
    substrate_ring ${name}_sub -width [um $inner] -height [um [dict get $f nrow]] -ring $r -kit $kit
    nwell_ring ${name}_well -width [um $inner] -height [um [dict get $f prow]] -ring $r -kit $kit
}

proc diglap::place_rings {name f} {
    place ${name}_sub 0 0
    place ${name}_well 0 [lindex [dict get $f well] 0]
}

# Height of the lowest metal2 track below the NMOS drain vias, and of the
# first one above the PMOS drain vias, in a control frame
proc diglap::low_track {f} {
    return [expr {[dict get $f n_via] - [track_clearance]}]
}

proc diglap::high_track {f} {
    return [expr {[dict get $f p_via] + [track_clearance]}]
}

# Drain-via pad, metal2 spacing and half a track
proc diglap::track_clearance {} {
    set half [expr {[u $diglap::rule(via1)] / 2}]
    return [expr {$half + [u $diglap::rule(via1_m1_end)] + [u 0.21] + $half}]
}

# Wire pins of a ringed cell on metal2 tracks. nets is a list of net names
# and pins, each pin an x and its kind: in, a metal3 input track from the
# NMOS gate row to the PMOS gate row, or out, a metal2 drain bar from the
# NMOS drain via to the PMOS drain via. tracks holds the height and side (n
# below the NMOS drain vias, p above the PMOS ones) of each track, in the
# order in which they are filled. Each pin reaches its track on metal3.
proc diglap::local_route {proc_name nets tracks f} {
    set spans {}
    foreach {net pins} $nets {
        set xs [lmap pin $pins {lindex $pin 0}]
        lappend spans [list $net [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $pins]
    }
    set spans [lsort -integer -index 1 $spans]

    # Left-edge fill: each net takes the first track that is free over its span
    set ends [lrepeat [llength $tracks] -1000000]
    set placed {}
    foreach span $spans {
        lassign $span net left right pins
        set index -1
        for {set k 0} {$k < [llength $tracks]} {incr k} {
            if {[lindex $ends $k] + [u 0.21] + 60 <= $left} {
                set index $k
                break
            }
        }
        if {$index < 0} {
            fail "$proc_name: the wiring inside the cell needs more than the [llength $tracks] metal2 tracks that its rows hold"
        }
        lset ends $index $right
        lappend placed $net $index
    }

    foreach span $spans {
        lassign $span net left right pins
        lassign [lindex $tracks [dict get $placed $net]] y side
        rect m2 [expr {$left - 30}] [expr {$y - 20}] [expr {$right + 30}] [expr {$y + 20}]
        foreach pin $pins {
            lassign $pin x kind
            if {$kind eq "in"} {
                set from [dict get $f [expr {$side eq "n" ? "n_gate" : "p_gate"}]]
            } else {
                set from [dict get $f [expr {$side eq "n" ? "n_via" : "p_via"}]]
                via_pads via2 $x $from v v
            }
            rect m3 [expr {$x - 21}] [expr {min($from, $y)}] [expr {$x + 21}] [expr {max($from, $y)}]
            via_pads via2 $x $y h h
        }
    }
    return $placed
}

# control_slice: one strobe step, the stage latch, its buffer and driver

proc diglap::control_slice_args {name arguments} {
    set proc_name "control_slice $name"
    set a [parse $proc_name $arguments {strobe latch buffer driver} [list kit [tech name] ring $diglap::frame(ring)]]
    dict with a {}
    check_kit $proc_name $kit
    check_grid $proc_name ring $ring
    check_min $proc_name ring $ring $diglap::rule(ring_min)
    foreach cell [list $name ${name}_sub ${name}_well] {
        check_new $proc_name $cell
    }
    set parts {}
    foreach part {strobe latch buffer driver} primitive {inverter latch inverter inverter} {
        set optional [expr {$primitive eq "inverter" ? {fingers 1} : {}}]
        set keys [expr {$primitive eq "inverter" ? {wn ratio l fingers} : {wn ratio l}}]
        set arguments [primitive_arguments [part_sizes $proc_name $part [set $part] $optional] $keys $kit]
        dict set a ${part}_args $arguments
        lappend parts $primitive ${name}_$part $arguments
    }
    dict set a frame [control_frame $parts $ring]
    return $a
}

# The two strobe inverters, the latch, the buffer and the driver side by
# side in one substrate ring and one n-well ring. sin and sout are the
# step's input track and output bar, d reaches the top edge and c the
# bottom edge on metal2.
proc diglap::control_slice {name args} {
    set a [control_slice_args $name $args]
    dict with a {}
    set f $frame
    set rows [dict get $f arguments]
    set r [dict get $f ring]
    set step [inverter ${name}_strobe {*}$strobe_args {*}$rows]
    set hold [latch ${name}_latch {*}$latch_args {*}$rows]
    set turn [inverter ${name}_buffer {*}$buffer_args {*}$rows]
    set drive [inverter ${name}_driver {*}$driver_args {*}$rows]
    set step_w [dict get $step width]
    set latch_x [expr {$r + 2 * $step_w}]
    set buffer_x [expr {$latch_x + [dict get $hold width]}]
    set driver_x [expr {$buffer_x + [dict get $turn width]}]
    set driver_w [dict get $drive width]
    set inner [expr {$driver_x + $driver_w - $r}]
    control_rings $name $inner $f $kit

    # The driver is turned over, so that its input track stands at the ring
    # and its diffusion, which lies only 0.105 um inside its abutment box,
    # faces the buffer's. The slice then needs no space before the ring.
    new_cell $name
    place_rings $name $f
    place ${name}_strobe $r $r
    place ${name}_strobe [expr {$r + $step_w}] $r
    place ${name}_latch $latch_x $r
    place ${name}_buffer $buffer_x $r
    place_turned ${name}_driver h $driver_x $r $driver_w [dict get $drive height]

    # First strobe inverter to the second
    set link_y [expr {$r + [dict get $step gate_y]}]
    set band_y [dict get $f band_y]
    set sin [expr {$r + [dict get $step in]}]
    set sout [expr {$r + $step_w + [lindex [dict get $step out] 0]}]
    link [expr {$r + [lindex [dict get $step out] 0]}] [expr {$r + $step_w + [dict get $step in]}] $link_y

    # Step output to the latch enable, across the band on metal2
    set en [expr {$latch_x + [dict get $hold en]}]
    rect m2 [expr {$sout - 20}] [expr {$band_y - 20}] $en [expr {$band_y + 20}]
    via2_min $en $band_y h v

    # Latch output through the buffer to the driver, and the driver output
    # down to the bottom edge
    set q [expr {$latch_x + [dict get $hold q]}]
    link $q [expr {$buffer_x + [dict get $turn in]}] $link_y
    set drive_in [expr {$driver_x + $driver_w - [dict get $drive in]}]
    set c [expr {$driver_x + $driver_w - [lindex [dict get $drive out] 0]}]
    link [expr {$buffer_x + [lindex [dict get $turn out] 0]}] $drive_in $link_y
    rect m2 [expr {$c - 20}] 0 [expr {$c + 20}] [dict get $f n_via]

    # Latch input from the top edge: its track goes on up on metal3 and
    # turns to metal2 0.4 um below the ring
    set d [expr {$latch_x + [dict get $hold d]}]
    set height [dict get $f height]
    set d_via [expr {$height - $r - [u 0.4]}]
    set d_gate [expr {[lindex [dict get $f well] 0] + $r + [latch_reach] - [u $diglap::frame(gate_pad)]}]
    rect m3 [expr {$d - 21}] $d_gate [expr {$d + 21}] $d_via
    via_pads via2 $d $d_via v v
    rect m2 [expr {$d - 20}] $d_via [expr {$d + 20}] $height

    # Pins and abutment box; the supply pins sit at the left corners,
    # away from the pins at the edges
    set width [expr {$inner + 2 * $r}]
    pin sin m3 [expr {$sin - 21}] [expr {$band_y - 21}] [expr {$sin + 21}] [expr {$band_y + 21}]
    pin sout m2 [expr {$sout - 20}] [expr {$band_y - 20}] [expr {$sout + 20}] [expr {$band_y + 20}]
    pin d m2 [expr {$d - 20}] [expr {$height - 40}] [expr {$d + 20}] $height
    pin c m2 [expr {$c - 20}] 0 [expr {$c + 20}] 40
    supply_pins $width $height $r
    abutment $width $height
    return [dict create width $width height $height sin $sin sout $sout d $d c $c band_y $band_y \
        sin_low [dict get $f n_gate] sin_high [dict get $f p_gate] frame $f]
}

# Paint the outer ring sides on metal1 and label vss and vdd at their left
# ends
proc diglap::supply_pins {width height r} {
    rect m1 0 0 $width $r
    pin vss m1 0 0 [expr {2 * $r}] $r
    rect m1 0 [expr {$height - $r}] $width $height
    pin vdd m1 0 [expr {$height - $r}] [expr {2 * $r}] $height
}

# change_bit: a pulse on each change of a, as long as the delay lags

proc diglap::change_bit_args {name arguments} {
    set proc_name "change_bit $name"
    set a [parse $proc_name $arguments {delay gate} [list kit [tech name] ring $diglap::frame(ring)]]
    dict with a {}
    check_kit $proc_name $kit
    check_grid $proc_name ring $ring
    check_min $proc_name ring $ring $diglap::rule(ring_min)
    foreach cell [list $name ${name}_sub ${name}_well] {
        check_new $proc_name $cell
    }
    set delay_sizes [part_sizes $proc_name delay $delay {stages ""}]
    set stages [dict get $delay_sizes stages]
    if {$stages eq ""} {
        fail "$proc_name: delay has no size stages"
    }
    check_count $proc_name stages $stages 2 16
    if {$stages % 2 != 0} {
        fail "$proc_name: the delay needs an even number of stages, so that late follows a, not $stages"
    }
    dict set a stages $stages
    dict set a delay_args [primitive_arguments [dict merge $delay_sizes {fingers 1}] {wn ratio l fingers} $kit]
    dict set a gate_args [primitive_arguments [part_sizes $proc_name gate $gate {}] {wn ratio l} $kit]
    dict set a frame [control_frame [list inverter ${name}_delay [dict get $a delay_args] \
        nand2 ${name}_gate [dict get $a gate_args]] $ring]
    return $a
}

# The delay inverters from a to late, then four nand2 that form the XOR of
# a and late: x1 makes same_b, x2 a_only_b, x3 late_only_b and x4 x. The
# inverters are linked as in a delay cell; the other nets run on metal2
# tracks in the rows, above the PMOS drain vias or below the NMOS ones.
proc diglap::change_bit {name args} {
    set a [change_bit_args $name $args]
    set proc_name "change_bit $name"
    dict with a {}
    set f $frame
    set rows [dict get $f arguments]
    set r [dict get $f ring]
    set inv [inverter ${name}_delay {*}$delay_args {*}$rows]
    set nand [nand2 ${name}_gate {*}$gate_args {*}$rows]
    set inv_w [dict get $inv width]
    set nand_w [dict get $nand width]
    set base [expr {$r + $stages * $inv_w}]
    set inner [expr {$stages * $inv_w + 4 * $nand_w}]
    control_rings $name $inner $f $kit

    new_cell $name
    place_rings $name $f
    set link_y [expr {$r + [dict get $inv gate_y]}]
    for {set k 0} {$k < $stages} {incr k} {
        set x [expr {$r + $k * $inv_w}]
        place ${name}_delay $x $r
        if {$k + 1 < $stages} {
            link [expr {$x + [lindex [dict get $inv out] 0]}] [expr {$x + $inv_w + [dict get $inv in]}] $link_y
        }
    }
    foreach gate {x1 x2 x3 x4} {
        set x [expr {$base + [lsearch {x1 x2 x3 x4} $gate] * $nand_w}]
        place ${name}_gate $x $r
        foreach pin {a b out} {
            dict set at $gate $pin [expr {$x + [dict get $nand $pin]}]
        }
    }

    # Nets between the gates
    set a_x [expr {$r + [dict get $inv in]}]
    set late_x [expr {$base - $inv_w + [lindex [dict get $inv out] 0]}]
    set nets [list \
        a [list [list $a_x in] [list [dict get $at x1 a] in] [list [dict get $at x2 a] in]] \
        late [list [list $late_x out] [list [dict get $at x1 b] in] [list [dict get $at x3 a] in]] \
        same_b [list [list [dict get $at x1 out] out] [list [dict get $at x2 b] in] [list [dict get $at x3 b] in]] \
        a_only_b [list [list [dict get $at x2 out] out] [list [dict get $at x4 a] in]] \
        late_only_b [list [list [dict get $at x3 out] out] [list [dict get $at x4 b] in]]]

    # One track below the NMOS drain vias, over the rail side of the NMOS
    # row, and as many above the PMOS drain vias as the row holds. Every
    # via pad stays 0.21 um inside the rings, where a cell above may run
    # metal3 straps.
    set low [low_track $f]
    set tracks {}
    if {$low - 20 >= $r} {
        lappend tracks [list $low n]
    }
    set top [expr {[dict get $f height] - $r - [u 0.21] - 20}]
    for {set y [high_track $f]} {$y <= $top} {incr y [u 0.42]} {
        lappend tracks [list $y p]
    }
    local_route $proc_name $nets $tracks $f

    # a from the bottom edge: the first input track goes on down to the
    # lowest track's height and turns to metal2 there
    rect m3 [expr {$a_x - 21}] $low [expr {$a_x + 21}] [dict get $f n_gate]
    via_pads via2 $a_x $low h h
    rect m2 [expr {$a_x - 20}] 0 [expr {$a_x + 20}] $low

    # Pins and abutment box
    set width [expr {$inner + 2 * $r}]
    set height [dict get $f height]
    set band_y [dict get $f band_y]
    set x_out [dict get $at x4 out]
    pin a m2 [expr {$a_x - 20}] 0 [expr {$a_x + 20}] 40
    pin x m2 [expr {$x_out - 20}] [expr {$band_y - 20}] [expr {$x_out + 20}] [expr {$band_y + 20}]
    supply_pins $width $height $r
    abutment $width $height
    return [dict create width $width height $height a $a_x x $x_out band_y $band_y frame $f]
}

# A ringed row of logic gates of one size, from a gate list of kind, name,
# inputs and output. Inputs named in ports also reach the bottom edge on
# metal2. Returns the size, the pins of each net as x and kind (in or out,
# as in local_route) and the x of each port.
proc diglap::gate_row {name gates arguments f kit ports} {
    set rows [dict get $f arguments]
    set r [dict get $f ring]
    set drawn {}
    foreach {kind gate inputs output} $gates {
        if {![dict exists $drawn $kind]} {
            switch $kind {
                inv {dict set drawn inv [inverter ${name}_inv {*}$arguments -fingers 1 {*}$rows]}
                nand2 {dict set drawn nand2 [nand2 ${name}_nand2 {*}$arguments {*}$rows]}
                nor2 {dict set drawn nor2 [nor2 ${name}_nor2 {*}$arguments {*}$rows]}
            }
        }
    }

    # A row that ends in an inverter keeps only half the diffusion spacing
    # at its right edge, so the ring stands 0.35 um further out
    set inner 0
    foreach {kind gate inputs output} $gates {
        incr inner [dict get $drawn $kind width]
    }
    set tail [expr {$kind eq "inv" ? [u 0.35] : 0}]
    incr inner $tail
    control_rings $name $inner $f $kit

    new_cell $name
    place_rings $name $f
    set x $r
    set pins {}
    set port_x {}
    set low [low_track $f]
    foreach {kind gate inputs output} $gates {
        set cell [dict get $drawn $kind]
        place ${name}_$kind $x $r
        set keys [expr {$kind eq "inv" ? {in} : {a b}}]
        foreach input $inputs key $keys {
            set pin_x [expr {$x + [dict get $cell $key]}]
            dict lappend pins $input [list $pin_x in]
            if {$input in $ports} {
                rect m3 [expr {$pin_x - 21}] $low [expr {$pin_x + 21}] [dict get $f n_gate]
                via_pads via2 $pin_x $low h h
                rect m2 [expr {$pin_x - 20}] 0 [expr {$pin_x + 20}] $low
                pin $input m2 [expr {$pin_x - 20}] 0 [expr {$pin_x + 20}] 40
                dict set port_x $input $pin_x
            }
        }
        dict lappend pins $output [list [expr {$x + [lindex [dict get $cell out] 0]}] out]
        incr x [dict get $cell width]
    }
    set width [expr {$inner + 2 * $r}]
    set height [dict get $f height]
    supply_pins $width $height $r
    abutment $width $height
    return [dict create width $width height $height pins $pins ports $port_x]
}

# line_control: decoder, change detector, strobe chain and one slice per stage

proc diglap::line_control_args {name arguments} {
    set proc_name "line_control $name"
    set a [parse $proc_name $arguments {sizes gates sources order} [list kit [tech name] \
        ring $diglap::frame(ring) slice control_slice change change_bit]]
    dict with a {}
    check_kit $proc_name $kit
    check_grid $proc_name ring $ring
    check_min $proc_name ring $ring $diglap::rule(ring_min)
    if {[llength $sizes] % 2 != 0} {
        fail "$proc_name: -sizes must be a list of part names and their sizes"
    }
    foreach part {strobe latch buffer driver gate delay} {
        if {![dict exists $sizes $part]} {
            fail "$proc_name: -sizes has no sizes for $part"
        }
    }

    # Gates of the decoder and the change detector's tree. A net that no
    # gate drives is a code bit, the output of a change detector or a pin.
    if {[llength $gates] % 4 != 0 || [llength $gates] == 0} {
        fail "$proc_name: -gates must hold kind, name, inputs and output of each gate"
    }
    set outputs {}
    set inputs {}
    foreach {kind gate gate_inputs output} $gates {
        if {![dict exists {inv 1 nand2 2 nor2 2} $kind]} {
            fail "$proc_name: gate $gate is a $kind, but the decoder draws inv, nand2 and nor2 only"
        }
        if {[llength $gate_inputs] != [dict get {inv 1 nand2 2 nor2 2} $kind]} {
            fail "$proc_name: gate $gate, a $kind, has [llength $gate_inputs] inputs"
        }
        lappend outputs $output
        lappend inputs {*}$gate_inputs
    }
    set codes {code0 code1 code2 code3 code4 code5 code6 code7}
    set changes {change0 change1 change2 change3 change4 change5 change6 change7}
    set pin_inputs {}
    foreach input [lsort -unique $inputs] {
        if {$input ni $outputs && $input ni $codes && $input ni $changes} {
            lappend pin_inputs $input
        }
    }
    dict set a pin_inputs $pin_inputs

    # Each stage follows a code bit or a decoder output, and the strobe
    # visits every stage once, each step to a neighbour
    set count [llength $sources]
    if {$count < 2} {
        fail "$proc_name: -sources must name the signal of each of at least two stages"
    }
    set nets {}
    set k 0
    foreach source $sources {
        incr k
        set net [expr {[dict exists $diglap::control_aliases $source] ? [dict get $diglap::control_aliases $source] : $source}]
        if {$net ni $outputs && $net ni $codes} {
            fail "$proc_name: unknown source signal $source for c$k; a stage follows code0 to code7 or a decoder output ([join [lsort $outputs] {, }])"
        }
        lappend nets $net
    }
    dict set a nets $nets
    set expected {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend expected c$k
    }
    if {[lsort $order] ne [lsort $expected] || [llength $order] != $count} {
        fail "$proc_name: -order must name each of c1 to c$count once, not [llength $order] controls"
    }
    set previous ""
    foreach control $order {
        set index [string range $control 1 end]
        if {$previous ne "" && abs($index - $previous) != 1} {
            fail "$proc_name: the strobe steps from c$previous to $control, but every step must reach a neighbour so that all links are short"
        }
        set previous $index
    }

    foreach cell [list $name ${name}_decoder ${name}_decoder_sub ${name}_decoder_well ${name}_decoder_inv \
            ${name}_decoder_nand2 ${name}_decoder_nor2] {
        check_new $proc_name $cell
    }

    # Check every part before anything is drawn
    dict set a slice_args [list -strobe [dict get $sizes strobe] -latch [dict get $sizes latch] \
        -buffer [dict get $sizes buffer] -driver [dict get $sizes driver] -kit $kit -ring $ring]
    dict set a change_args [list -delay [dict get $sizes delay] -gate [dict get $sizes gate] -kit $kit -ring $ring]
    control_slice_args $slice [dict get $a slice_args]
    set change_frame [dict get [change_bit_args $change [dict get $a change_args]] frame]
    set gate_args [primitive_arguments [part_sizes $proc_name gate [dict get $sizes gate] {}] {wn ratio l} $kit]
    set decoder_frame [control_frame [list inverter ${name}_decoder_inv [concat $gate_args -fingers 1] \
        nand2 ${name}_decoder_nand2 $gate_args nor2 ${name}_decoder_nor2 $gate_args] $ring]
    foreach key {nrow prow} {
        if {[dict get $decoder_frame $key] > [dict get $change_frame $key]} {
            fail "$proc_name: the decoder's gates need taller rows than change_bit, which shares their row"
        }
    }
    dict set a gate_args $gate_args
    dict set a logic_frame $change_frame
    return $a
}

# Keep a list of metal4 wires as x1 y1 x2 y2 and net, so that no two nets
# meet; line_control's wires cross every row on metal4
proc diglap::m4_wire {net x y1 y2} {
    variable m4_wires
    lappend m4_wires [list {*}[column m4 $x $y1 $y2] $net]
}

proc diglap::m4_check {proc_name} {
    variable m4_wires
    set space [u 0.21]
    set count [llength $m4_wires]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $m4_wires $i] ax1 ay1 ax2 ay2 anet
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $m4_wires $j] bx1 by1 bx2 by2 bnet
            if {$anet ne $bnet && $ax1 < $bx2 + $space && $bx1 < $ax2 + $space
                    && $ay1 < $by2 + $space && $by1 < $ay2 + $space} {
                error "$proc_name: metal4 of $anet and $bnet meet near ([um $ax1], [um $ay1]) um"
            }
        }
    }
}

# The first x at or beside want that keeps margin from every blocked x, or
# "" when none lies between low and high
proc diglap::free_x {want blocked margin low high} {
    for {set step 0} {$want - $step >= $low || $want + $step <= $high} {incr step} {
        foreach x [list [expr {$want + $step}] [expr {$want - $step}]] {
            if {$x < $low || $x > $high} {
                continue
            }
            set free 1
            foreach other $blocked {
                if {abs($x - $other) < $margin} {
                    set free 0
                    break
                }
            }
            if {$free} {
                return $x
            }
        }
    }
    return ""
}

# The stage control in three rows of ringed cells. The slices stand in two
# rows in the order of their controls, every other one in the upper row
# and the rest in the lower row, half a slice further on, so that each
# strobe step crosses between the rows over the same length in either
# direction and the controls leave along the top edge in order. The upper
# row is turned over, so that both rows take their latch inputs from the
# channel between them. The decoder and the change detector fill the bottom
# row and reach the slices on metal4 and metal5.
proc diglap::line_control {name args} {
    set a [line_control_args $name $args]
    set proc_name "line_control $name"
    dict with a {}
    variable m4_wires {}
    set count [llength $sources]
    set r [u $ring]

    # Cells
    set cell_s [control_slice $slice {*}$slice_args]
    set cell_c [change_bit $change {*}$change_args]

    set cell_d [gate_row ${name}_decoder $gates $gate_args $logic_frame $kit $pin_inputs]
    set f_s [dict get $cell_s frame]
    set f_l $logic_frame
    set slice_w [dict get $cell_s width]
    set slice_h [dict get $cell_s height]
    set logic_h [dict get $cell_c height]

    # Ringed cells of a row stand 0.1 um apart, and the parent fills the
    # gap with tap and metal1 but no contact, because each cell's contacts
    # come with their own cuts. The slice pitch is even, so that half of it
    # lies on the grid.
    set gap [u 0.1]
    set pitch [expr {$slice_w + $gap}]
    if {$pitch % 2} {
        incr gap
        incr pitch
    }
    set half [expr {$pitch / 2}]
    set strap [u 1.0]
    set x0 [expr {$strap + [u 0.5]}]

    # Slots in control order: slot k holds c(k+1)
    set slot_x {}
    for {set k 0} {$k < $count} {incr k} {
        lappend slot_x [expr {$x0 + $k * $half}]
    }

    # Every slice is turned over about the vertical axis, so that its
    # input track lies at its right edge and a step of the backward strobe
    # jogs less than half a slice. Columns below are in a slice's turned
    # frame.
    set sin [expr {$slice_w - [dict get $cell_s sin]}]
    set sout [expr {$slice_w - [dict get $cell_s sout]}]
    set d_x [expr {$slice_w - [dict get $cell_s d]}]
    set c_x [expr {$slice_w - [dict get $cell_s c]}]

    # Metal4 columns of the steps, in a lower slice's frame over one pitch:
    # a step down leaves an upper slice's sout and lands on a lower slice's
    # sin, a step up the reverse. The lower slices' c and the latch-input
    # feeds rise midway between a column of each kind, so that they load
    # steps down and steps up alike.
    set columns [lsort -integer -index 0 [list [list $sin down] [list $sout up] \
        [list [expr {($sin + $half) % $pitch}] up] [list [expr {($sout + $half) % $pitch}] down]]]
    set middles {}
    foreach one $columns two [concat [lrange $columns 1 end] [list [lindex $columns 0]]] {
        lassign $one x1 kind1
        lassign $two x2 kind2
        if {$x2 <= $x1} {
            incr x2 $pitch
        }
        if {$kind1 ne $kind2} {
            lappend middles [expr {(($x1 + $x2) / 2) % $pitch}]
        }
    }
    set c_up ""
    foreach middle $middles {
        foreach x [list [expr {$middle - $pitch}] $middle [expr {$middle + $pitch}]] {
            if {$c_up eq "" || abs($x - $c_x) < abs($c_up - $c_x)} {
                set c_up $x
                set c_middle $middle
            }
        }
    }
    set feed_columns [lsearch -all -inline -not -exact $middles $c_middle]
    if {$c_up eq "" || abs($c_up - $c_x) >= $half || [llength $feed_columns] == 0} {
        error "$proc_name: the slice leaves no metal4 column for c and the latch inputs between its links"
    }
    set margin [u 0.5]

    # Bottom row: the change detector of each code bit, and the decoder at
    # the end nearer the slice that the strobe enters first
    set first [expr {[string range [lindex $order 0] 1 end] - 1}]
    set logic_cells {}
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend logic_cells change$bit [dict get $cell_c width]
    }
    if {2 * $first < $count} {
        set logic_cells [concat decoder [dict get $cell_d width] $logic_cells]
    } else {
        lappend logic_cells decoder [dict get $cell_d width]
    }
    set logic_w [expr {-$gap}]
    foreach {part part_w} $logic_cells {
        incr logic_w [expr {$part_w + $gap}]
    }
    set rows_end [expr {[lindex $slot_x end] + $slice_w}]
    set logic_x {}
    set x [expr {2 * $first < $count ? $x0 : max($x0, $rows_end - $logic_w)}]
    foreach {part part_w} $logic_cells {
        dict set logic_x $part $x
        incr x [expr {$part_w + $gap}]
    }
    set logic_end [expr {$x - $gap}]
    set logic_start [dict get $logic_x [lindex $logic_cells 0]]

    # Nets of the bottom row, pins at its band
    set pins {}
    set decoder_x [dict get $logic_x decoder]
    dict for {net list} [dict get $cell_d pins] {
        foreach pin $list {
            lassign $pin x kind
            dict lappend pins $net [list [expr {$decoder_x + $x}] $kind]
        }
    }
    for {set bit 0} {$bit < 8} {incr bit} {
        set x [dict get $logic_x change$bit]
        dict lappend pins code$bit [list [expr {$x + [dict get $cell_c a]}] in]
        dict lappend pins change$bit [list [expr {$x + [dict get $cell_c x]}] out]
    }

    # Latch inputs: each run of neighbouring stages on one source shares a
    # metal2 segment in the channel between the slice rows
    set groups {}
    set k 0
    foreach net $nets {
        if {$k > 0 && [lindex $groups end 0] eq $net} {
            lset groups end 1 [concat [lindex $groups end 1] $k]
        } else {
            lappend groups [list $net [list $k]]
        }
        incr k
    }

    # One metal4 feed per run from its metal5 track up to the segment, in a
    # feed column inside the run where there is one, else the nearest
    # beside it. The feeds and the strobe rise from the highest tracks, so
    # only the pins of those nets stand in their way.
    set strobe_x [expr {[lindex $slot_x $first] + $sin}]
    set avoid [list $strobe_x]
    foreach net [concat strobe [lmap group $groups {lindex $group 0}]] {
        if {[dict exists $pins $net]} {
            foreach pin [dict get $pins $net] {
                lappend avoid [lindex $pin 0]
            }
        }
    }
    set candidates {}
    for {set k -1} {$k <= $count / 2} {incr k} {
        foreach column $feed_columns {
            lappend candidates [expr {$x0 + $half + $k * $pitch + $column}]
        }
    }
    set feeds {}
    set index 0
    foreach group $groups {
        lassign $group net slots
        set xs [lmap k $slots {expr {[lindex $slot_x $k] + $d_x}}]
        set left [tcl::mathfunc::min {*}$xs]
        set right [tcl::mathfunc::max {*}$xs]
        set low [expr {$index == 0 ? $x0 : [lindex $feeds end 3] + $margin}]
        set next [lindex $groups [expr {$index + 1}] 1 0]
        set high [expr {$next eq "" ? $rows_end : [lindex $slot_x $next] + $d_x - $margin}]
        set feed ""
        set best ""
        foreach x $candidates {
            if {$x < $low || $x > $high || [free_x $x $avoid $margin $x $x] eq ""} {
                continue
            }

            # Inside the run first, then left of it, since a column right
            # of it may be the next run's only one
            if {$x >= $left && $x <= $right} {
                set rank [list 0 [expr {abs(2 * $x - $left - $right)}]]
            } elseif {$x < $left} {
                set rank [list 1 [expr {$left - $x}]]
            } else {
                set rank [list 2 [expr {$x - $right}]]
            }
            if {$best eq "" || [lindex $rank 0] < [lindex $best 0]
                    || ([lindex $rank 0] == [lindex $best 0] && [lindex $rank 1] < [lindex $best 1])} {
                set feed $x
                set best $rank
            }
        }
        if {$feed eq ""} {
            error "$proc_name: no metal4 column for the feed of $net"
        }
        lappend xs $feed
        lappend feeds [list $net $feed [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $slots]
        incr index
    }

    # Metal5 tracks below the slices: the strobe takes the top one and the
    # feeds the next ones, so that their metal4 rises past every other
    # track's column; the other nets fill the tracks from the bottom up
    set upper_nets [list strobe]
    set spans {}
    dict for {net list} $pins {
        set xs [lmap pin $list {lindex $pin 0}]
        if {$net eq "strobe"} {
            lappend xs $strobe_x
        }
        foreach feed $feeds {
            if {[lindex $feed 0] eq $net} {
                lappend xs [lindex $feed 1]
                if {$net ni $upper_nets} {
                    lappend upper_nets $net
                }
            }
        }
        if {[llength $xs] < 2} {
            continue
        }
        dict set spans $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set upper_tracks [list strobe 0]
    dict for {net index} [fill_tracks [lmap net [lrange $upper_nets 1 end] {list $net {*}[dict get $spans $net]}]] {
        dict set upper_tracks $net [expr {$index + 1}]
    }
    set lower_tracks [fill_tracks [lmap net [dict keys $spans] {
        expr {$net in $upper_nets ? [continue] : [list $net {*}[dict get $spans $net]]}}]]
    set upper_count [expr {[tcl::mathfunc::max -1 {*}[dict values $upper_tracks]] + 1}]
    set lower_count [expr {[tcl::mathfunc::max -1 {*}[dict values $lower_tracks]] + 1}]

    # Heights: the bottom strap, the bottom row, the channel for the metal5
    # tracks, the lower slices, the channel of the latch inputs, the upper
    # slices, the top strap and the c pins
    set track_pitch [u 0.42]
    set bottom_strap [u $diglap::frame(supply_strap)]
    set logic_y $bottom_strap
    set track_low [u 0.3]
    set band_logic [expr {$logic_y + [dict get $f_l band_y]}]
    set above_band [expr {($band_logic + $track_pitch - $track_low + $track_pitch - 1) / $track_pitch}]
    set tracks [expr {max($lower_count, $above_band) + $upper_count}]
    set lower_y [expr {max($logic_y + $logic_h + [u 0.6], $track_low + ($tracks - 1) * $track_pitch + [u 0.3])}]
    set track_top [expr {$track_low + (($lower_y - [u 0.3] - $track_low) / $track_pitch) * $track_pitch}]
    set lower_top [expr {$lower_y + $slice_h}]
    set jog_low [expr {$lower_top + [u 0.4]}]
    set d_y [expr {$jog_low + [u 0.5]}]
    set jog_high [expr {$d_y + [u 0.5]}]
    set upper_y [expr {$jog_high + [u 0.4]}]
    set upper_top [expr {$upper_y + $slice_h}]
    set top_strap [u 1.0]
    set pin_y [expr {$upper_top + $top_strap + [u 0.24] + [area_half]}]
    set height [expr {$pin_y + [area_half] + [u 0.2]}]
    set width [expr {max([lindex $slot_x end] + $slice_w, $logic_end) + [u 0.5] + $strap}]
    set track_y {}
    dict for {net index} $lower_tracks {
        dict set track_y $net [expr {$track_low + $index * $track_pitch}]
    }
    dict for {net index} $upper_tracks {
        dict set track_y $net [expr {$track_top - $index * $track_pitch}]
    }

    # Place the rows; the upper slices also turned upside down
    new_cell $name
    set band_low [expr {$lower_y + [dict get $f_s band_y]}]
    set band_high [expr {$upper_top - [dict get $f_s band_y]}]
    for {set k 0} {$k < $count} {incr k} {
        set x [lindex $slot_x $k]
        if {[slice_row $k] eq "upper"} {
            place_turned $slice 180 $x $upper_y $slice_w $slice_h
        } else {
            place_turned $slice h $x $lower_y $slice_w $slice_h
        }
    }
    place ${name}_decoder $decoder_x $logic_y
    for {set bit 0} {$bit < 8} {incr bit} {
        place $change [dict get $logic_x change$bit] $logic_y
    }

    # Fill the gaps between the rings of neighbouring cells
    set row_lists [list upper {} lower {} logic {}]
    for {set k 0} {$k < $count} {incr k} {
        dict lappend row_lists [slice_row $k] [lindex $slot_x $k] [expr {[lindex $slot_x $k] + $slice_w}]
    }
    foreach {part part_w} $logic_cells {
        set x [dict get $logic_x $part]
        dict lappend row_lists logic $x [expr {$x + $part_w}]
    }
    foreach row {upper lower logic} y [list $upper_y $lower_y $logic_y] f [list $f_s $f_s $f_l] \
            h [list $slice_h $slice_h $logic_h] {
        set edges [dict get $row_lists $row]
        for {set k 1} {$k + 2 < [llength $edges]} {incr k 2} {
            set x1 [lindex $edges $k]
            set x2 [lindex $edges [expr {$k + 1}]]
            foreach part {substrate well} type {psd nsd} {
                lassign [dict get $f $part] y1 y2
                if {$row eq "upper"} {
                    lassign [list [expr {$h - $y2}] [expr {$h - $y1}]] y1 y2
                }
                rect $type $x1 [expr {$y + $y1}] $x2 [expr {$y + $y2}]
                rect m1 $x1 [expr {$y + $y1}] $x2 [expr {$y + $y2}]
            }
        }
    }

    # Bottom row's nets: each pin stacks up to metal4 at the band and drops
    # or rises to its metal5 track
    dict for {net list} $pins {
        if {![dict exists $track_y $net]} {
            continue
        }
        set y [dict get $track_y $net]
        foreach pin $list {
            lassign $pin x kind
            stack $x $band_logic [expr {$kind eq "in" ? 3 : 2}] 4
            m4_wire $net $x $band_logic $y
            via_pads via4 $x $y v h
        }
        lassign [dict get $spans $net] x1 x2
        set x2 [expr {max($x2, $x1 + [u 0.5])}]
        rect m5 [expr {$x1 - 30}] [expr {$y - 20}] [expr {$x2 + 30}] [expr {$y + 20}]
    }

    # Strobe into the first slice's input track, near its PMOS gate row
    set land [u 0.4]
    set y [dict get $track_y strobe]
    if {[slice_row $first] eq "upper"} {
        set target [expr {$upper_top - [dict get $cell_s sin_high] + $land}]
    } else {
        set target [expr {$lower_y + [dict get $cell_s sin_low] + $land}]
    }
    via_pads via4 $strobe_x $y v h
    m4_wire strobe $strobe_x $y $target
    via_pads via3 $strobe_x $target v v
    net_label strobe m5 [expr {$strobe_x - 20}] [expr {$y - 20}] [expr {$strobe_x + 20}] [expr {$y + 20}]

    # Strobe steps: from a slice's output bar up or down on metal4 to a
    # jog on metal3 in the channel, then on to the next slice's input track
    # near its PMOS gate row. Steps down jog nearer the upper row, steps
    # up nearer the lower row, so that both directions have the same length.
    set links {}
    foreach from [lrange $order 0 end-1] to [lrange $order 1 end] {
        set k_from [expr {[string range $from 1 end] - 1}]
        set k_to [expr {[string range $to 1 end] - 1}]
        set net tap[expr {$k_from + 1}]
        set x1 [expr {[lindex $slot_x $k_from] + $sout}]
        set x2 [expr {[lindex $slot_x $k_to] + $sin}]
        if {[slice_row $k_from] eq "upper"} {
            set y1 $band_high
            set jog $jog_high
            set y2 [expr {$lower_y + [dict get $cell_s sin_high] - $land}]
        } else {
            set y1 $band_low
            set jog $jog_low
            set y2 [expr {$upper_top - [dict get $cell_s sin_high] + $land}]
        }
        stack $x1 $y1 2 4
        m4_wire $net $x1 $y1 $jog
        via_pads via3 $x1 $jog h v
        rect m3 [expr {min($x1, $x2) - 30}] [expr {$jog - 20}] [expr {max($x1, $x2) + 30}] [expr {$jog + 20}]
        via_pads via3 $x2 $jog h v
        m4_wire $net $x2 $jog $y2
        via_pads via3 $x2 $y2 v v
        lappend links [list $from $to [expr {abs($x2 - $x1) + abs($y1 - $jog) + abs($jog - $y2)}]]
    }

    # Latch inputs: stubs from both rows to the segment of each run, fed
    # from the decoder output's track
    foreach feed $feeds {
        lassign $feed net x x1 x2 slots
        rect m2 [expr {$x1 - 30}] [expr {$d_y - 20}] [expr {$x2 + 30}] [expr {$d_y + 20}]
        foreach k $slots {
            set stub [expr {[lindex $slot_x $k] + $d_x}]
            if {[slice_row $k] eq "upper"} {
                rect m2 [expr {$stub - 20}] $d_y [expr {$stub + 20}] $upper_y
            } else {
                rect m2 [expr {$stub - 20}] $lower_top [expr {$stub + 20}] $d_y
            }
        }
        set y [dict get $track_y $net]
        via_pads via4 $x $y v h
        m4_wire $net $x $y $d_y
        stack $x $d_y 2 4 h
    }

    # Controls along the top edge: the upper row's straight up on metal2,
    # the lower row's from the ring below it on metal3 to its metal4 column
    # and down to metal2 above the top strap
    set controls {}
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {[lindex $slot_x $k] + $c_x}]
        if {[slice_row $k] eq "upper"} {
            rect m2 [expr {$x - 20}] $upper_top [expr {$x + 20}] $height
        } else {
            set up [expr {[lindex $slot_x $k] + $c_up}]
            set y [expr {$lower_y + $r / 2}]
            via_pads via2 $x $y v h
            set reach [expr {max(30, ([u 0.72] - abs($up - $x)) / 2)}]
            rect m3 [expr {min($x, $up) - $reach}] [expr {$y - 20}] [expr {max($x, $up) + $reach}] [expr {$y + 20}]
            via_pads via3 $up $y h v
            m4_wire c[expr {$k + 1}] $up $y $pin_y
            stack $up $pin_y 2 4
            rect m2 [expr {$up - 20}] [expr {$height - [u 0.75]}] [expr {$up + 20}] $height
            set x $up
        }
        lappend controls $x
    }
    m4_check $proc_name

    # Supplies: vss on metal3 straps along the bottom and top edges and one
    # down the right edge, vdd on metal3 straps over the n-well rings and
    # one down the left edge
    set right [expr {$width - $strap}]
    set upper_end [expr {[lindex $slot_x [expr {($count - 1) % 2 == 0 ? $count - 1 : $count - 2}]] + $slice_w}]
    set lower_end [expr {[lindex $slot_x [expr {($count - 1) % 2 == 1 ? $count - 1 : $count - 2}]] + $slice_w}]
    rect m3 0 0 $width $bottom_strap
    rect m1 $logic_start 0 $logic_end $logic_y
    rect m3 0 [expr {$upper_top - $r}] $width [expr {$upper_top + $top_strap}]
    rect m3 $right 0 $width [expr {$upper_top + $top_strap}]
    rect m1 $lower_end $lower_y $width [expr {$lower_y + $r}]
    stack [expr {$right + $strap / 2}] [expr {$lower_y + $r / 2}] 1 3 h
    set vdd_bottom [expr {$logic_y + $logic_h - $r}]
    foreach {y end} [list $vdd_bottom $logic_end [expr {$lower_top - $r}] $lower_end $upper_y $upper_end] {
        rect m3 0 $y $end [expr {$y + $r}]
    }
    rect m3 0 $vdd_bottom $strap [expr {$upper_y + $r}]

    # Via stacks from the rings to the straps every 5 um, clear of the
    # metal2 that crosses the ring sides
    set decoder_ports [lmap net $pin_inputs {expr {$decoder_x + [dict get $cell_d ports $net]}}]
    set code_columns $decoder_ports
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend code_columns [expr {[dict get $logic_x change$bit] + [dict get $cell_c a]}]
    }
    set upper_d {}
    set lower_d {}
    set upper_c {}
    for {set k 0} {$k < $count} {incr k} {
        lappend [slice_row $k]_d [expr {[lindex $slot_x $k] + $d_x}]
        if {[slice_row $k] eq "upper"} {
            lappend upper_c [expr {[lindex $slot_x $k] + $c_x}]
        }
    }
    set sides [list \
        [expr {$logic_y / 2}] $logic_start $logic_end $code_columns \
        [expr {$logic_y + $logic_h - $r / 2}] $logic_start $logic_end {} \
        [expr {$lower_top - $r / 2}] [expr {$x0 + $half}] $lower_end $lower_d \
        [expr {$upper_y + $r / 2}] $x0 $upper_end $upper_d \
        [expr {$upper_top - $r / 2}] $x0 $upper_end $upper_c]
    foreach {y from to avoid} $sides {
        for {set x [expr {$from + [u 2.0]}]} {$x < $to - [u 1.0]} {incr x [u 5.0]} {
            set place [free_x $x $avoid [u 0.6] [expr {$x - [u 2.0]}] [expr {$x + [u 2.0]}]]
            if {$place ne ""} {
                stack $place $y 1 3 h
            }
        }
    }

    # Pins
    set pad [u 0.2]
    set k 0
    foreach x $controls {
        incr k
        pin c$k m2 [expr {$x - 20}] [expr {$height - $pad}] [expr {$x + 20}] $height
    }
    for {set bit 0} {$bit < 8} {incr bit} {
        set x [expr {[dict get $logic_x change$bit] + [dict get $cell_c a]}]
        rect m2 [expr {$x - 20}] 0 [expr {$x + 20}] $logic_y
        pin code$bit m2 [expr {$x - 20}] 0 [expr {$x + 20}] $pad
    }
    foreach net $pin_inputs x $decoder_ports {
        rect m2 [expr {$x - 20}] 0 [expr {$x + 20}] $logic_y
        pin $net m2 [expr {$x - 20}] 0 [expr {$x + 20}] $pad
    }
    set middle [expr {$width / 2}]
    pin vss m3 [expr {$middle - [u 0.5]}] 0 [expr {$middle + [u 0.5]}] $bottom_strap
    set vdd_middle [expr {($vdd_bottom + $upper_y + $r) / 2}]
    pin vdd m3 0 [expr {$vdd_middle - [u 0.5]}] $strap [expr {$vdd_middle + [u 0.5]}]

    # Name the strobe taps in the top cell, on each slice's output bar
    # 0.4 um from the band towards the NMOS row, clear of the link's vias
    set taps {}
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {[lindex $slot_x $k] + $sout}]
        set y [expr {[slice_row $k] eq "upper" ? $band_high + $land : $band_low - $land}]
        net_label tap[expr {$k + 1}] m2 [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]
        dict set taps tap[expr {$k + 1}] [list $x $y]
    }

    abutment $width $height
    return [dict create width $width height $height controls $controls taps $taps links $links order $order \
        rows [list upper $upper_y lower $lower_y logic $logic_y] tracks $tracks pitch $pitch \
        logic_width [expr {$logic_end - $logic_start}] slice_width $slice_w decoder_width [dict get $cell_d width] \
        change_width [dict get $cell_c width]]
}

# Row of the slice in slot k: the upper row holds c1, c3 and so on
proc diglap::slice_row {k} {
    return [expr {$k % 2 == 0 ? "upper" : "lower"}]
}

# Left-edge fill of spans (net, left, right) into tracks: {net index ...}
proc diglap::fill_tracks {spans} {
    set ends {}
    set placed {}
    foreach span [lsort -integer -index 1 $spans] {
        lassign $span net left right
        set right [expr {max($right, $left + [u 0.5])}]
        set index 0
        while {$index < [llength $ends] && [lindex $ends $index] + [u 0.21] + 60 > $left} {
            incr index
        }
        if {$index == [llength $ends]} {
            lappend ends $right
        } else {
            lset ends $index $right
        }
        dict set placed $net $index
    }
    return $placed
}
