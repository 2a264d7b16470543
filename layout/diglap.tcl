# Diglap layout primitives

namespace eval diglap {
    variable kit ihp-sg13g2
    variable grid 0.005

    # Rule values in microns, from the kit's layout rules
    variable rule
    array set rule {
        act_space      0.21
        cont           0.16
        cont_act_encl  0.07
        cont_gate      0.11
        cont_space     0.18
        cont_m1_end    0.05
        poly_cont_encl 0.07
        poly_act_space 0.07
        poly_width     0.13
        m1_space       0.18
        via1           0.20
        via1_m1_end    0.05
        via1_m1_side   0.01
        via2           0.20
        via2_end       0.05
        via2_side      0.01
        metal_area     0.144
        m1_area        0.09
        nwell_tie_encl 0.24
        nwell_space    0.62
        pmos_well      0.31
        ring_min       0.30
        ring_inner_min 0.56
        psd_encl       0.03
        psd_space      0.31
        psd_area       0.25
        act_area       0.122
    }

    # Distances that the device rows keep, in microns
    variable frame
    array set frame {
        ring           0.36
        band           0.48
        row_margin     0.45
        edge_margin    0.50
        track_offset   0.55
        gate_reach     0.37
        gate_pad       0.22
        endcap         0.18
        segment_gap    0.30
        level_pitch    0.52
        level_edge     0.40
        wire_pitch     0.41
        supply_strap   1.50
    }
}

# Geometry helpers

# Convert microns to internal units (5 nm)
proc diglap::u {microns} {
    return [expr {int(round($microns / $diglap::grid))}]
}

proc diglap::um {units} {
    return [fmt [expr {$units * $diglap::grid}]]
}

# Print a length in microns without trailing zeros
proc diglap::fmt {value} {
    set text [format %.4f $value]
    set text [string trimright [string trimright $text 0] .]
    return [expr {$text eq "" || $text eq "-" ? 0 : $text}]
}

# Paint one rectangle given in internal units
proc diglap::rect {layer x1 y1 x2 y2} {
    box values ${x1}i ${y1}i ${x2}i ${y2}i
    paint $layer
}

# Paint a Via1 centred at x y, with the metal1 and metal2 end caps along h or v
proc diglap::via1 {x y {m1_dir h} {m2_dir v}} {
    set half [expr {[u $diglap::rule(via1)] / 2}]
    set side [u $diglap::rule(via1_m1_side)]
    set end [u $diglap::rule(via1_m1_end)]
    if {$m1_dir eq "h"} {
        rect m1 [expr {$x - $half - $end}] [expr {$y - $half - $side}] \
            [expr {$x + $half + $end}] [expr {$y + $half + $side}]
    } else {
        rect m1 [expr {$x - $half - $side}] [expr {$y - $half - $end}] \
            [expr {$x + $half + $side}] [expr {$y + $half + $end}]
    }
    if {$m2_dir eq "h"} {
        rect m2 [expr {$x - $half - $end}] [expr {$y - $half}] \
            [expr {$x + $half + $end}] [expr {$y + $half}]
    } else {
        rect m2 [expr {$x - $half}] [expr {$y - $half - $end}] \
            [expr {$x + $half}] [expr {$y + $half + $end}]
    }
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Paint a Via2 centred at x y with the least pads, the metal2 end caps along
# m2_dir and the metal3 end caps along m3_dir
proc diglap::via2_min {x y {m2_dir h} {m3_dir v}} {
    set half [expr {[u $diglap::rule(via2)] / 2}]
    set end [expr {$half + [u $diglap::rule(via2_end)]}]
    foreach layer {m2 m3} dir [list $m2_dir $m3_dir] {
        if {$dir eq "h"} {
            rect $layer [expr {$x - $end}] [expr {$y - $half}] [expr {$x + $end}] [expr {$y + $half}]
        } else {
            rect $layer [expr {$x - $half}] [expr {$y - $end}] [expr {$x + $half}] [expr {$y + $end}]
        }
    }
    rect via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Paint a Via1 and a Via2 stacked at x y, from metal1 to metal3. The metal2
# pad between them is square, the least edge for the minimum metal area.
# The metal3 pad runs along dir (h or v), where the metal3 wire that lands
# on it goes, and is long enough for the minimum area unless that wire
# gives the area (alone 0).
proc diglap::via_stack {x y {dir v} {alone 1}} {
    via1 $x $y $dir
    set half [expr {[u $diglap::rule(via2)] / 2}]
    set area [expr {$diglap::rule(metal_area) / $diglap::grid / $diglap::grid}]
    set square [expr {max($half + [u $diglap::rule(via2_side)], int(ceil(sqrt($area) / 2)))}]
    rect m2 [expr {$x - $square}] [expr {$y - $square}] [expr {$x + $square}] [expr {$y + $square}]
    set side [expr {$half + [u $diglap::rule(via2_side)]}]
    set along [expr {$half + [u $diglap::rule(via2_end)]}]
    if {$alone} {
        set along [expr {max($along, int(ceil($area / (2 * $side) / 2)))}]
    }
    if {$dir eq "h"} {
        rect m3 [expr {$x - $along}] [expr {$y - $side}] [expr {$x + $along}] [expr {$y + $side}]
    } else {
        rect m3 [expr {$x - $side}] [expr {$y - $along}] [expr {$x + $side}] [expr {$y + $along}]
    }
    rect via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Label a pin on a metal rectangle and make it a port
proc diglap::pin {name layer x1 y1 x2 y2} {
    box values ${x1}i ${y1}i ${x2}i ${y2}i
    label $name c $layer
    port make
}

# Set the abutment box from the origin to x2 y2, in internal units
proc diglap::abutment {x2 y2} {
    units internal
    property FIXED_BBOX "0 0 $x2 $y2"
    units microns
}

# Place a cell with its origin at x y
proc diglap::place {cell x y} {
    box values ${x}i ${y}i ${x}i ${y}i
    getcell $cell child 0 0 parent ${x}i ${y}i
}

# Argument checks

proc diglap::fail {message} {
    return -code error -errorcode {DIGLAP ARGUMENT} $message
}

# Parse -name value pairs against required names and optional defaults
proc diglap::parse {proc_name arguments required {optional {}}} {
    if {[llength $arguments] % 2 != 0} {
        fail "$proc_name: arguments must be given as -name value pairs"
    }
    set result [dict create {*}$optional]
    foreach {flag value} $arguments {
        set key [string range $flag 1 end]
        if {[string index $flag 0] ne "-" || ($key ni $required && ![dict exists $optional $key])} {
            fail "$proc_name: unknown argument $flag"
        }
        dict set result $key $value
    }
    foreach key $required {
        if {![dict exists $result $key]} {
            fail "$proc_name: missing argument -$key"
        }
    }
    return $result
}

proc diglap::check_kit {proc_name kit_name} {
    if {$kit_name ne $diglap::kit} {
        fail "$proc_name: -kit $kit_name is not supported, only $diglap::kit"
    }
    if {[tech name] ne $diglap::kit} {
        fail "$proc_name: Magic has technology [tech name] loaded, not $diglap::kit"
    }
}

proc diglap::check_number {proc_name name value} {
    if {![string is double -strict $value]} {
        fail "$proc_name: -$name $value is not a number"
    }
}

proc diglap::on_grid {value} {
    set steps [expr {$value / $diglap::grid}]
    return [expr {abs($steps - round($steps)) < 1e-6}]
}

# A length in microns must sit on the 5 nm grid
proc diglap::check_grid {proc_name name value} {
    check_number $proc_name $name $value
    if {![on_grid $value]} {
        fail "$proc_name: -$name $value um is off the [fmt $diglap::grid] um grid"
    }
}

proc diglap::check_min {proc_name name value minimum} {
    if {$value < $minimum - 1e-9} {
        fail "$proc_name: -$name $value um is below the minimum of [fmt $minimum] um"
    }
}

# A finger must be as wide as the kit allows and as wide as a contact with
# its enclosure, because below that the kit generator widens the diffusion
# at the contacts and the wiring here does not follow it
proc diglap::check_width {proc_name name value kit_min {what ""}} {
    set contact [expr {$diglap::rule(cont) + 2 * $diglap::rule(cont_act_encl)}]
    set limit [expr {max($kit_min, $contact)}]
    if {$value < $limit - 1e-9} {
        if {$what eq ""} {
            set what "-$name $value um"
        }
        fail "$proc_name: $what is below the minimum of [fmt $limit] um (kit minimum [fmt $kit_min] um, contact [fmt $contact] um)"
    }
}

proc diglap::check_count {proc_name name value minimum maximum} {
    if {![string is integer -strict $value] || $value < $minimum || $value > $maximum} {
        fail "$proc_name: -$name $value must be an integer from $minimum to $maximum"
    }
}

proc diglap::check_device {proc_name name value allowed} {
    if {$value ni $allowed} {
        fail "$proc_name: -$name $value is not a supported device type, use [join $allowed { or }]"
    }
}

proc diglap::check_type {proc_name value} {
    if {$value ni {p n}} {
        fail "$proc_name: -type $value is not a tap type, use p (substrate) or n (n-well)"
    }
}

# Minimum width and length of a kit device, from the kit's own generator defaults
proc diglap::device_limits {device} {
    set defaults [sg13g2::${device}_defaults]
    return [list [dict get $defaults wmin] [dict get $defaults lmin]]
}

# Start a new cell; a cell is drawn once, after all its checks have passed
proc diglap::new_cell {name} {
    if {$name in [cellname list allcells]} {
        fail "cell $name exists already"
    }
    load $name -silent
    box values 0 0 0 0
}

proc diglap::check_new {proc_name name} {
    if {$name in [cellname list allcells]} {
        fail "$proc_name: cell $name exists already"
    }
}

# Devices

# Width in internal units of a device's diffusion: columns L + 0.38 um apart,
# each 0.15 um from the diffusion edge
proc diglap::device_width {l fingers} {
    return [expr {2 * [column_margin] + $fingers * [column_pitch $l]}]
}

proc diglap::column_pitch {l} {
    return [expr {[u $l] + 2 * [u $diglap::rule(cont_gate)] + [u $diglap::rule(cont)]}]
}

proc diglap::column_margin {} {
    return [expr {[u $diglap::rule(cont)] / 2 + [u $diglap::rule(cont_act_encl)]}]
}

# Place a kit MOS device with its diffusion's lower-left corner at x y and the
# gate contacts on the top or bottom side. Returns the x of each source/drain
# column (drain first), the x of each gate and the y of the gate contacts.
# keep may give, for each column, the end whose contacts stay (top, bottom
# or all) and the length of contact that stays there, as in trim_contacts.
proc diglap::device {instance type x y w l fingers gate_side {keep {}} {gate_contact {}}} {
    variable frame
    set finger_w [expr {$w / double($fingers)}]
    set endcap [u $frame(endcap)]
    set reach [u $frame(gate_reach)]
    set well [expr {$type eq "sg13_lv_pmos" ? [u $diglap::rule(pmos_well)] : 0}]
    set height [u $finger_w]
    set width [device_width $l $fingers]

    # The generator puts its box corner on the box corner; a PMOS box holds the n-well
    set box_x [expr {$x - $well}]
    if {$gate_side eq "top"} {
        set topc 1
        set botc 0
        set box_y [expr {$y - max($endcap, $well)}]
        set box_h [expr {$height + max($endcap, $well) + max($reach, $well)}]
        set gate_y [expr {$y + $height + [u $frame(gate_pad)]}]
    } else {
        set topc 0
        set botc 1
        set box_y [expr {$y - max($reach, $well)}]
        set box_h [expr {$height + max($reach, $well) + max($endcap, $well)}]
        set gate_y [expr {$y - [u $frame(gate_pad)]}]
    }
    box values ${box_x}i ${box_y}i ${box_x}i ${box_y}i
    magic::gencell sg13g2::$type $instance w $finger_w l $l nf $fingers m 1 \
        topc $topc botc $botc conn_gates 1 guard 0 full_metal 1 \
        viasrc 0 viadrn 0 viagate 0 {*}$gate_contact

    # Stop if the kit generator drew a box other than the one expected
    select cell $instance
    units internal
    set drawn [box values]
    units microns
    select clear
    set expected [list $box_x $box_y [expr {$box_x + $width + 2 * $well}] [expr {$box_y + $box_h}]]
    if {$drawn ne $expected} {
        error "device $instance: the kit generator drew box $drawn, expected $expected"
    }

    set pitch [column_pitch $l]
    set margin [column_margin]
    set columns {}
    set gates {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend columns [expr {$x + $margin + $k * $pitch}]
        if {$k < $fingers} {
            lappend gates [expr {$x + $margin + $k * $pitch + $pitch / 2}]
        }
    }
    set result [dict create columns $columns gates $gates gate_y $gate_y \
        bottom $y top [expr {$y + $height}] right [expr {$x + $width}]]
    if {$keep ne ""} {
        trim_contacts $instance $type $result $keep
    }
    return $result
}

# Shorten the contact strips of a device's source/drain columns. keep holds
# for each column its end (top, bottom or all) and the length of contact
# strip that stays at that end; the rest of the strip becomes bare
# diffusion, and the metal1 over it goes too. The device is flattened into
# the cell for this. A source strip at the rail end and a drain strip at the
# band end face each other over no length, which takes most of the metal1
# coupling between drain and sources off the stage output. The end none
# takes the whole strip off, for the bare node between two devices in series.
proc diglap::trim_contacts {instance type device keep} {
    set diffusion [expr {$type eq "sg13_lv_pmos" ? "pdiff" : "ndiff"}]
    set contact [expr {$type eq "sg13_lv_pmos" ? "pdc" : "ndc"}]
    set inset [u $diglap::rule(cont_act_encl)]
    set bottom [expr {[dict get $device bottom] + $inset}]
    set top [expr {[dict get $device top] - $inset}]
    set half [expr {[u $diglap::rule(cont)] / 2}]
    flatten -doinplace $instance
    foreach column [dict get $device columns] {end length} $keep {
        if {$end eq "all"} {
            continue
        }
        if {$end eq "none"} {
            box values [expr {$column - $half}]i ${bottom}i [expr {$column + $half}]i ${top}i
            erase $contact
            paint $diffusion
            box values [expr {$column - 26}]i ${bottom}i [expr {$column + 26}]i ${top}i
            erase m1
            continue
        }
        set length [u $length]
        if {$length < 2 * $half || $length > $top - $bottom} {
            error "device $instance: a contact strip of [um $length] um does not fit a column of [um [expr {$top - $bottom}]] um"
        }
        if {$length == $top - $bottom} {
            continue
        }
        set end_cap [u $diglap::rule(cont_m1_end)]
        if {$end eq "top"} {
            set cut [list [expr {$bottom - $end_cap}] [expr {$top - $length}]]
            set cap [list [expr {$top - $length - $end_cap}] [expr {$top - $length}]]
        } else {
            set cut [list [expr {$bottom + $length}] [expr {$top + $end_cap}]]
            set cap [list [expr {$bottom + $length}] [expr {$bottom + $length + $end_cap}]]
        }

        # Contacts off, diffusion back, metal1 off, and the metal1 end cap
        # of the contacts that stay drawn again
        lassign $cut y1 y2
        box values [expr {$column - $half}]i ${y1}i [expr {$column + $half}]i ${y2}i
        erase $contact
        box values [expr {$column - $half}]i [expr {max($y1, $bottom)}]i [expr {$column + $half}]i [expr {min($y2, $top)}]i
        paint $diffusion
        box values [expr {$column - 26}]i ${y1}i [expr {$column + 26}]i ${y2}i
        erase m1
        lassign $cap y1 y2
        box values [expr {$column - 26}]i ${y1}i [expr {$column + 26}]i ${y2}i
        paint m1
    }
}

# Extend the metal1 of a source/drain column from the diffusion to y. With a
# length, the column holds only that much contact strip at the end facing y
# (trim_contacts), and the metal1 stops just past it.
proc diglap::column_to {column device y {length ""}} {
    set inset [u $diglap::rule(cont_act_encl)]
    set bottom [expr {[dict get $device bottom] + $inset}]
    set top [expr {[dict get $device top] - $inset}]
    if {$length ne ""} {
        set reach [expr {[u $length] + [u $diglap::rule(cont_m1_end)]}]
        set top [expr {min($top, $bottom + $reach)}]
        set bottom [expr {max($bottom, [dict get $device top] - $inset - $reach)}]
    }
    if {$y < $bottom} {
        rect m1 [expr {$column - 26}] $y [expr {$column + 26}] $top
    } else {
        rect m1 [expr {$column - 26}] $bottom [expr {$column + 26}] $y
    }
}

# Keep the gate contact of a flattened device's first finger only. The other
# fingers lose their contact heads down to the end cap that the rules ask
# for, a narrow poly bar just past the diffusion joins them to the first,
# and the metal1 bar over the contacts goes. The wiring then neither runs
# past the drain contacts nor lies beside the ring.
proc diglap::first_gate_contact {device} {
    set gates [dict get $device gates]
    if {[llength $gates] < 2} {
        return
    }
    set y [dict get $device gate_y]
    set top_side [expr {$y > [dict get $device top]}]
    set edge [dict get $device [expr {$top_side ? "top" : "bottom"}]]
    set sign [expr {$top_side ? 1 : -1}]
    set half [expr {[u $diglap::rule(cont)] / 2}]
    set head [expr {$half + [u $diglap::rule(poly_cont_encl)]}]
    set space [u $diglap::rule(poly_act_space)]
    set bar [u $diglap::rule(poly_width)]
    set gate_half [expr {([lindex $gates 1] - [lindex $gates 0] - 2 * [u $diglap::rule(cont_gate)] - 2 * $half) / 2}]
    set width [expr {max($head, $gate_half)}]
    foreach x [lrange $gates 1 end] {
        set y1 [expr {$edge + $sign * $space}]
        set y2 [expr {$y + $sign * $head}]
        box values [expr {$x - $width}]i [expr {min($y1, $y2)}]i [expr {$x + $width}]i [expr {max($y1, $y2)}]i
        erase pc
        erase poly
    }
    set y1 [expr {$edge + $sign * $space}]
    set y2 [expr {$edge + $sign * ($space + $bar)}]
    box values [expr {[lindex $gates 0] - $head}]i [expr {min($y1, $y2)}]i \
        [expr {[lindex $gates end] + $gate_half}]i [expr {max($y1, $y2)}]i
    paint poly
    set m1_half [expr {max($half, $gate_half - [u $diglap::rule(poly_cont_encl)]) + [u $diglap::rule(cont_m1_end)]}]
    set from [expr {[lindex $gates 0] + $m1_half}]
    set to [expr {[lindex $gates end] + [lindex $gates 1] - [lindex $gates 0]}]
    box values ${from}i [expr {$y - $m1_half}]i ${to}i [expr {$y + $m1_half}]i
    erase m1
}

# Length of contact strip, in microns, that holds about half the contacts of
# a finger of width w, and at least one
proc diglap::half_strip {w} {
    set cont $diglap::rule(cont)
    set pitch [expr {$cont + $diglap::rule(cont_space)}]
    set strip [expr {$w - 2 * $diglap::rule(cont_act_encl)}]
    set count [expr {max(1, round(($strip / 2 + $diglap::rule(cont_space)) / $pitch))}]
    return [fmt [expr {min($strip, $cont + ($count - 1) * $pitch)}]]
}

# Row frame

# Height of a device row that devices of the given finger widths need
proc diglap::row_for {widths} {
    variable frame
    set tallest [tcl::mathfunc::max {*}$widths]
    return [expr {[u $frame(row_margin)] + [u $tallest] + [u $frame(gate_reach)] + [u $frame(edge_margin)]}]
}

# Distance between the NMOS and PMOS rows: two ring sides and the wiring band
proc diglap::default_gap {} {
    variable frame
    return [um [expr {2 * [u $frame(ring)] + [u $frame(band)]}]]
}

# Height of the vias that take drains to metal2, below the NMOS row and above the PMOS row
proc diglap::via_level {f side} {
    set offset [expr {[u $diglap::rule(m1_space)] + [u $diglap::rule(via1)] / 2 + [u $diglap::rule(via1_m1_end)]}]
    if {$side eq "n"} {
        return $offset
    }
    return [expr {[dict get $f top] - $offset}]
}

# Frame of the two-row primitives, in internal units: the NMOS row starts at
# y = 0 and the PMOS row ends at nrow + gap + prow. extra is the height in
# internal units that a primitive's wiring adds to each row.
proc diglap::rows {proc_name a nwidths pwidths {extra 0}} {
    variable frame
    foreach key {nrow prow gap} {
        if {[dict get $a $key] ne ""} {
            check_grid $proc_name $key [dict get $a $key]
        }
    }
    set need_n [expr {[row_for $nwidths] + $extra}]
    set need_p [expr {[row_for $pwidths] + $extra}]
    set nrow [expr {[dict get $a nrow] ne "" ? [u [dict get $a nrow]] : $need_n}]
    set prow [expr {[dict get $a prow] ne "" ? [u [dict get $a prow]] : $need_p}]
    set gap [u [dict get $a gap]]
    if {$nrow < $need_n} {
        fail "$proc_name: -nrow [dict get $a nrow] um is below the [um $need_n] um that its NMOS devices need"
    }
    if {$prow < $need_p} {
        fail "$proc_name: -prow [dict get $a prow] um is below the [um $need_p] um that its PMOS devices need"
    }
    set min_gap [expr {2 * [u $diglap::rule(ring_min)] + [u $frame(band)]}]
    if {$gap < $min_gap} {
        fail "$proc_name: -gap [dict get $a gap] um is below the minimum of [um $min_gap] um"
    }
    set pbottom [expr {$nrow + $gap}]
    return [dict create nrow $nrow prow $prow gap $gap nbase [u $frame(row_margin)] \
        ptop [expr {$pbottom + $prow - [u $frame(row_margin)]}] top [expr {$pbottom + $prow}]]
}

# inverter

proc diglap::inverter_args {name arguments} {
    set proc_name "inverter $name"
    set a [parse $proc_name $arguments {wn ratio l fingers} [list kit [tech name] \
        ntype sg13_lv_nmos ptype sg13_lv_pmos gap [default_gap] nrow {} prow {}]]
    dict with a {}
    check_kit $proc_name $kit
    check_device $proc_name ntype $ntype sg13_lv_nmos
    check_device $proc_name ptype $ptype sg13_lv_pmos
    check_count $proc_name fingers $fingers 1 16
    check_grid $proc_name wn $wn
    check_grid $proc_name l $l
    check_number $proc_name ratio $ratio
    if {$ratio <= 0} {
        fail "$proc_name: -ratio $ratio must be positive"
    }
    lassign [device_limits sg13_lv_nmos] wmin lmin
    lassign [device_limits sg13_lv_pmos] pwmin plmin
    check_min $proc_name l $l [expr {max($lmin, $plmin)}]
    set wn_finger [expr {$wn / double($fingers)}]
    set wp_finger [expr {$wn * $ratio / double($fingers)}]
    if {![on_grid $wn_finger]} {
        fail "$proc_name: -wn $wn um in $fingers fingers gives fingers of [fmt $wn_finger] um, off the [fmt $diglap::grid] um grid"
    }
    if {![on_grid $wp_finger]} {
        fail "$proc_name: -ratio $ratio gives PMOS fingers of [fmt $wp_finger] um, off the [fmt $diglap::grid] um grid"
    }
    check_width $proc_name wn $wn_finger $wmin "-wn $wn um gives NMOS fingers of [fmt $wn_finger] um, which"
    check_width $proc_name ratio $wp_finger $pwmin "-ratio $ratio gives PMOS fingers of [fmt $wp_finger] um, which"
    check_new $proc_name $name
    dict set a wn_finger $wn_finger
    dict set a wp_finger $wp_finger
    dict set a rows [rows $proc_name $a [list $wn_finger] [list $wp_finger]]
    return $a
}

proc diglap::inverter {name args} {
    set a [inverter_args $name $args]
    dict with a {}
    set f $rows

    # Both devices sit against the band, where their gates and drains leave
    new_cell $name
    set track [u $diglap::frame(edge_margin)]
    set left [expr {$track + [u $diglap::frame(track_offset)] - [column_margin]}]
    set reach [expr {[u $diglap::frame(edge_margin)] + [u $diglap::frame(gate_reach)]}]
    set ntop [expr {[dict get $f nrow] - $reach}]
    set pbottom [expr {[dict get $f nrow] + [dict get $f gap] + $reach}]

    # Source contacts at the rail end, about half a finger of them, and one
    # drain contact at the band end. Each further drain contact lengthens the
    # metal1 beside the gates on the stage output. One contact puts 17 ohm
    # (the kit's extraction rules, typical) in series with a stage that
    # drives its output through about 1 kilohm.
    set nstrip [half_strip $wn_finger]
    set pstrip [half_strip $wp_finger]
    set dstrip [fmt $diglap::rule(cont)]
    set nkeep {}
    set pkeep {}
    for {set k 0} {$k <= $fingers} {incr k} {
        if {$k % 2 == 0} {
            lappend nkeep bottom $nstrip
            lappend pkeep top $pstrip
        } else {
            lappend nkeep top $dstrip
            lappend pkeep bottom $dstrip
        }
    }
    set n [device n1 sg13_lv_nmos $left [expr {$ntop - [u $wn_finger]}] $wn $l $fingers top $nkeep]
    set p [device p1 sg13_lv_pmos $left $pbottom [expr {$wn * $ratio}] $l $fingers bottom $pkeep]
    first_gate_contact $n
    first_gate_contact $p

    # Sources to the rails on metal1. Each drain takes a via at its band-side
    # end, and one short metal2 bar crosses the band from the NMOS drain to
    # the PMOS drain, because a full-height drain wire loads every stage.
    set inset [u $diglap::rule(cont_act_encl)]
    set via_reach [expr {$inset + [u $diglap::rule(via1_m1_end)] + [u $diglap::rule(via1)] / 2}]
    set nvia [expr {[dict get $n top] - $via_reach}]
    set pvia [expr {[dict get $p bottom] + $via_reach}]
    set column_width 52
    set drain_m1 [expr {int(ceil($diglap::rule(m1_area) / $diglap::grid / $diglap::grid / $column_width))}]
    set drains {}
    set k 0
    foreach column [dict get $n columns] {
        if {$k % 2 == 0} {
            column_to $column $n 0 $nstrip
            column_to $column $p [dict get $f top] $pstrip
        } else {
            lappend drains $column
            set n_end [expr {[dict get $n top] - $inset}]
            set p_end [expr {[dict get $p bottom] + $inset}]
            set half_width [expr {$column_width / 2}]
            rect m1 [expr {$column - $half_width}] [expr {$n_end - $drain_m1}] [expr {$column + $half_width}] $n_end
            rect m1 [expr {$column - $half_width}] $p_end [expr {$column + $half_width}] [expr {$p_end + $drain_m1}]
            via1 $column $nvia v
            via1 $column $pvia v
            rect m2 [expr {$column - 20}] $nvia [expr {$column + 20}] $pvia
        }
        incr k
    }
    set band_y [expr {([dict get $f nrow] + [dict get $f nrow] + [dict get $f gap]) / 2}]
    if {[llength $drains] > 1} {
        rect m2 [expr {[lindex $drains 0] - 20}] [expr {$band_y - 20}] \
            [expr {[lindex $drains end] + 20}] [expr {$band_y + 20}]
    }

    # Input track on metal3 left of the devices, down to both gate rows. On
    # metal3 it does not couple sideways to the drain bar or to a
    # neighbour's control on metal2.
    set first_gate [lindex [dict get $n gates] 0]
    foreach device [list $n $p] {
        set y [dict get $device gate_y]
        rect m1 $track [expr {$y - 21}] $first_gate [expr {$y + 21}]
        via_stack $track $y v 0
    }
    rect m3 [expr {$track - 21}] [dict get $n gate_y] [expr {$track + 21}] [dict get $p gate_y]

    # Pins and abutment box
    set width [expr {[dict get $n right] + [u $diglap::rule(act_space)] / 2}]
    set source [lindex [dict get $n columns] 0]
    set drain [lindex $drains 0]
    pin in m3 [expr {$track - 21}] [expr {$band_y - 21}] [expr {$track + 21}] [expr {$band_y + 21}]
    pin out m2 [expr {$drain - 20}] [expr {$band_y - 20}] [expr {$drain + 20}] [expr {$band_y + 20}]
    pin vss m1 [expr {$source - 26}] 0 [expr {$source + 26}] 32
    pin vdd m1 [expr {$source - 26}] [expr {[dict get $f top] - 32}] [expr {$source + 26}] [dict get $f top]
    abutment $width [dict get $f top]
    return [dict create width $width height [dict get $f top] pitch $width in $track out $drains \
        gate_y [dict get $n gate_y]]
}

# switched_load: MOS capacitor, its switch to vss and its plate tie to vdd

proc diglap::switched_load_args {name arguments} {
    set proc_name "switched_load $name"
    set a [parse $proc_name $arguments {cap_w cap_l switch_w tie_w} \
        [list kit [tech name] cap_type sg13_lv_nmos gap [default_gap] nrow {} prow {}]]
    dict with a {}
    check_kit $proc_name $kit
    check_device $proc_name cap_type $cap_type sg13_lv_nmos
    foreach key {cap_w cap_l switch_w tie_w} {
        check_grid $proc_name $key [set $key]
    }
    lassign [device_limits sg13_lv_nmos] wmin lmin
    lassign [device_limits sg13_lv_pmos] pwmin plmin
    check_width $proc_name cap_w $cap_w $wmin
    check_min $proc_name cap_l $cap_l $lmin
    check_width $proc_name switch_w $switch_w $wmin
    check_width $proc_name tie_w $tie_w $pwmin
    check_new $proc_name $name
    dict set a lmin $lmin
    dict set a plmin $plmin
    dict set a rows [rows $proc_name $a [list $cap_w $switch_w] [list $tie_w]]
    return $a
}

proc diglap::switched_load {name args} {
    set a [switched_load_args $name $args]
    dict with a {}
    set f $rows

    new_cell $name
    set base [dict get $f nbase]
    set space [u $diglap::rule(act_space)]
    # The plate's contacts stay at the bottom, away from the top terminal's gate contact
    set strip [half_strip $cap_w]
    set cap_bottom [expr {[dict get $f nrow] - [u $diglap::frame(edge_margin)] - [u $diglap::frame(gate_reach)] - [u $cap_w]}]
    set cap [device c1 sg13_lv_nmos [expr {$space / 2}] $cap_bottom $cap_w $cap_l 1 top \
        [list bottom $strip bottom $strip] {conn_gates 0 polycov 30}]
    set switch_left [expr {[dict get $cap right] + $space}]
    set sstrip [half_strip $switch_w]
    set switch [device s1 sg13_lv_nmos $switch_left $base $switch_w $lmin 1 top [list bottom $sstrip bottom $sstrip]]
    set tie [device p1 sg13_lv_pmos $switch_left [expr {[dict get $f ptop] - [u $tie_w]}] \
        $tie_w $plmin 1 bottom]
    lassign [dict get $cap columns] plate_a plate_b
    lassign [dict get $switch columns] plate_c source
    lassign [dict get $tie columns] tie_drain tie_source
    set ctrl $source

    # Plate: both capacitor terminals and the switch drain, up to the tie drain
    set nvia [via_level $f n]
    set pvia [via_level $f p]
    foreach column [list $plate_a $plate_b] {
        column_to $column $cap [expr {$nvia - 22}] $strip
    }
    column_to $plate_c $switch [expr {$nvia - 22}] $sstrip
    rect m1 [expr {$plate_a - 26}] [expr {$nvia - 22}] [expr {$plate_c + 30}] [expr {$nvia + 22}]
    column_to $tie_drain $tie $pvia
    via1 $plate_c $nvia h
    via1 $tie_drain $pvia v
    rect m2 [expr {$plate_c - 20}] $nvia [expr {$plate_c + 20}] $pvia

    # Sources to the rails
    column_to $source $switch 0 $sstrip
    column_to $tie_source $tie [dict get $f top]

    # Control: one track over the switch source, to both gates
    foreach device [list $switch $tie] {
        set y [dict get $device gate_y]
        rect m1 [lindex [dict get $device gates] 0] [expr {$y - 21}] $ctrl [expr {$y + 21}]
        via1 $ctrl $y h
    }
    rect m2 [expr {$ctrl - 20}] 0 [expr {$ctrl + 20}] [dict get $tie gate_y]

    # Top plate contact on a metal2 pad that reaches left towards the driving inverter
    set top_x [lindex [dict get $cap gates] 0]
    set top_y [dict get $cap gate_y]
    via1 $top_x $top_y h
    set m1_half [expr {int(ceil($diglap::rule(m1_area) / $diglap::grid / $diglap::grid / 44 / 2))}]
    rect m1 [expr {$top_x - $m1_half}] [expr {$top_y - 22}] [expr {$top_x + $m1_half}] [expr {$top_y + 22}]
    set pad_half [expr {[u $diglap::rule(via1)] / 2 + [u $diglap::rule(via1_m1_side)]}]
    set pad_end [expr {[u $diglap::rule(via1)] / 2 + [u $diglap::rule(via1_m1_end)]}]
    set pad_left [expr {$top_x + $pad_end - int(ceil($diglap::rule(metal_area) / $diglap::grid / $diglap::grid / (2 * $pad_half)))}]
    rect m2 $pad_left [expr {$top_y - $pad_half}] [expr {$top_x + $pad_end}] [expr {$top_y + $pad_half}]

    # Pins and abutment box
    set right [expr {max([dict get $switch right], [dict get $tie right]) + [u $diglap::frame(row_margin)]}]
    set width [expr {max($right, $ctrl + [u $diglap::frame(edge_margin)])}]
    pin top m2 $pad_left [expr {$top_y - 20}] [expr {$pad_left + 40}] [expr {$top_y + 20}]
    pin control m2 [expr {$ctrl - 20}] 0 [expr {$ctrl + 20}] 40
    pin vss m1 [expr {$source - 26}] 0 [expr {$source + 26}] 32
    pin vdd m1 [expr {$tie_source - 26}] [expr {[dict get $f top] - 32}] \
        [expr {$tie_source + 26}] [dict get $f top]
    abutment $width [dict get $f top]
    return [dict create width $width height [dict get $f top] pitch $width top_y $top_y control $ctrl cap_x $top_x]
}

# Logic gates and the latch

# Arguments that nand2, nor2 and latch share. Each NMOS is -wn wide, each
# PMOS -wn times -ratio, and every device is one finger of length -l.
proc diglap::logic_args {proc_name name arguments} {
    set a [parse $proc_name $arguments {wn ratio l} [list kit [tech name] \
        ntype sg13_lv_nmos ptype sg13_lv_pmos gap [default_gap] nrow {} prow {}]]
    dict with a {}
    check_kit $proc_name $kit
    check_device $proc_name ntype $ntype sg13_lv_nmos
    check_device $proc_name ptype $ptype sg13_lv_pmos
    check_grid $proc_name wn $wn
    check_grid $proc_name l $l
    check_number $proc_name ratio $ratio
    if {$ratio <= 0} {
        fail "$proc_name: -ratio $ratio must be positive"
    }
    lassign [device_limits sg13_lv_nmos] wmin lmin
    lassign [device_limits sg13_lv_pmos] pwmin plmin
    check_min $proc_name l $l [expr {max($lmin, $plmin)}]
    set wp [expr {$wn * $ratio}]
    if {![on_grid $wp]} {
        fail "$proc_name: -ratio $ratio gives PMOS devices of [fmt $wp] um, off the [fmt $diglap::grid] um grid"
    }
    check_width $proc_name wn $wn $wmin
    check_width $proc_name ratio $wp $pwmin "-ratio $ratio gives PMOS devices of [fmt $wp] um, which"
    check_new $proc_name $name
    dict set a wp [fmt $wp]
    return $a
}

# Place single-finger devices side by side on one diffusion, each sharing
# its right column with the next device. ends gives the end and contact
# length of every column, as keep does for trim_contacts. Returns a device
# dict as diglap::device does, for the whole strip.
proc diglap::strip {prefix type x y w l gate_side ends} {
    set pitch [column_pitch $l]
    set count [expr {[llength $ends] / 2 - 1}]
    set columns {}
    set gates {}
    for {set k 0} {$k < $count} {incr k} {
        set keep [lrange $ends [expr {2 * $k}] [expr {2 * $k + 3}]]
        set device [device $prefix[expr {$k + 1}] $type [expr {$x + $k * $pitch}] $y $w $l 1 $gate_side $keep]
        set columns [lrange $columns 0 end-1]
        lappend columns {*}[dict get $device columns]
        lappend gates {*}[dict get $device gates]
    }

    # The kit draws the metal1 of a single gate contact from column to
    # column, so cut it back at each column to the contact and its end caps.
    # Past 0.30 um of gate length the kit's contact grows with the gate.
    set y [dict get $device gate_y]
    set half [expr {[u $diglap::rule(cont)] / 2}]
    set contact [expr {max(2 * $half, [u $l] - 2 * [u $diglap::rule(poly_cont_encl)])}]
    set cut [expr {($pitch - $contact - 2 * [u $diglap::rule(cont_m1_end)]) / 2}]
    foreach column $columns {
        box values [expr {$column - $cut}]i [expr {$y - $half}]i [expr {$column + $cut}]i [expr {$y + $half}]i
        erase m1
    }
    dict set device columns $columns
    dict set device gates $gates
    return $device
}

# Take a drain column, whose one contact sits at the band end, to a Via1
# there, and return the y of the via
proc diglap::drain_via {column device m2_dir} {
    set inset [u $diglap::rule(cont_act_encl)]
    set reach [expr {$inset + [u $diglap::rule(via1_m1_end)] + [u $diglap::rule(via1)] / 2}]
    set length [expr {int(ceil($diglap::rule(m1_area) / $diglap::grid / $diglap::grid / 52))}]
    if {[dict get $device gate_y] > [dict get $device top]} {
        set end [expr {[dict get $device top] - $inset}]
        set y [expr {[dict get $device top] - $reach}]
        rect m1 [expr {$column - 26}] [expr {$end - $length}] [expr {$column + 26}] $end
    } else {
        set end [expr {[dict get $device bottom] + $inset}]
        set y [expr {[dict get $device bottom] + $reach}]
        rect m1 [expr {$column - 26}] $end [expr {$column + 26}] [expr {$end + $length}]
    }
    via1 $column $y v $m2_dir
    return $y
}

# Take a gate contact at x on metal1 towards the band (sign 1 up, -1 down)
# to a Via1 on the metal2 level at y. A Via1 on the gate contact itself
# gets a longer metal1 stub, for the metal1 area rule.
proc diglap::gate_up {x gate_y y sign} {
    set area [expr {int(ceil($diglap::rule(m1_area) / $diglap::grid / $diglap::grid / 52))}]
    set pad [expr {[u $diglap::rule(cont)] / 2}]
    set half [expr {[u $diglap::rule(via1)] / 2 + [u $diglap::rule(via1_m1_side)]}]
    set reach [expr {max(abs($y - $gate_y) + $half, $area - $pad)}]
    set far [expr {$gate_y + $sign * $reach}]
    rect m1 [expr {$x - 26}] [expr {min($gate_y, $far)}] [expr {$x + 26}] [expr {max($gate_y, $far)}]
    via1 $x $y h h
}

# Paint a metal2 level wire at y over the points xs
proc diglap::level_wire {y xs} {
    set xs [lsort -integer $xs]
    rect m2 [expr {[lindex $xs 0] - 30}] [expr {$y - 20}] [expr {[lindex $xs end] + 30}] [expr {$y + 20}]
}

# nand2 and nor2: a series row of out, a bare node and the rail, with gate a
# next to out, and a parallel row of rail, out and rail. series is n for
# nand2 and p for nor2.
proc diglap::two_input {name a series} {
    dict with a {}
    set f $rows

    new_cell $name
    set track_a [u $diglap::frame(edge_margin)]
    set offset [u $diglap::frame(track_offset)]
    set left [expr {$track_a + $offset - [column_margin]}]
    set reach [expr {[u $diglap::frame(edge_margin)] + [u $diglap::frame(gate_reach)]}]
    set ntop [expr {[dict get $f nrow] - $reach}]
    set pbottom [expr {[dict get $f nrow] + [dict get $f gap] + $reach}]

    # Sources keep the rail half of their contacts, out one contact at the band end
    set dstrip [fmt $diglap::rule(cont)]
    set nstrip [half_strip $wn]
    set pstrip [half_strip $wp]
    if {$series eq "n"} {
        set nends [list top $dstrip none 0 bottom $nstrip]
        set pends [list top $pstrip bottom $dstrip top $pstrip]
    } else {
        set nends [list bottom $nstrip top $dstrip bottom $nstrip]
        set pends [list bottom $dstrip none 0 top $pstrip]
    }
    set n [strip n sg13_lv_nmos $left [expr {$ntop - [u $wn]}] $wn $l top $nends]
    set p [strip p sg13_lv_pmos $left $pbottom $wp $l bottom $pends]

    # Sources to the rails
    set sources {}
    foreach device [list $n $p] ends [list $nends $pends] rail_end {bottom top} \
        rail [list 0 [dict get $f top]] {
        foreach column [dict get $device columns] {end length} $ends {
            if {$end eq $rail_end} {
                column_to $column $device $rail $length
                dict lappend sources $rail_end $column
            }
        }
    }

    # Out: a metal2 step in the series row from its end column to the
    # middle column, and a bar from there across the band
    lassign [dict get $n columns] first bar
    if {$series eq "n"} {
        set step_y [drain_via $first $n h]
        set far_y [drain_via $bar $p v]
    } else {
        set step_y [drain_via $first $p h]
        set far_y [drain_via $bar $n v]
    }
    rect m2 [expr {$first - 30}] [expr {$step_y - 20}] [expr {$bar + 20}] [expr {$step_y + 20}]
    rect m2 [expr {$bar - 20}] [expr {min($step_y, $far_y)}] [expr {$bar + 20}] [expr {max($step_y, $far_y)}]

    # Inputs on metal3 tracks, a left of the devices and b right of them
    set track_b [expr {[lindex [dict get $n columns] end] + $offset}]
    foreach device [list $n $p] {
        set y [dict get $device gate_y]
        lassign [dict get $device gates] gate_a gate_b
        rect m1 $track_a [expr {$y - 21}] $gate_a [expr {$y + 21}]
        rect m1 $gate_b [expr {$y - 21}] $track_b [expr {$y + 21}]
        via_stack $track_a $y v 0
        via_stack $track_b $y v 0
    }
    foreach track [list $track_a $track_b] {
        rect m3 [expr {$track - 21}] [dict get $n gate_y] [expr {$track + 21}] [dict get $p gate_y]
    }

    # Pins and abutment box
    set width [expr {$track_b + [u $diglap::frame(edge_margin)]}]
    set band_y [expr {(2 * [dict get $f nrow] + [dict get $f gap]) / 2}]
    set vss [lindex [dict get $sources bottom] 0]
    set vdd [lindex [dict get $sources top] 0]
    pin a m3 [expr {$track_a - 21}] [expr {$band_y - 21}] [expr {$track_a + 21}] [expr {$band_y + 21}]
    pin b m3 [expr {$track_b - 21}] [expr {$band_y - 21}] [expr {$track_b + 21}] [expr {$band_y + 21}]
    pin out m2 [expr {$bar - 20}] [expr {$band_y - 20}] [expr {$bar + 20}] [expr {$band_y + 20}]
    pin vss m1 [expr {$vss - 26}] 0 [expr {$vss + 26}] 32
    pin vdd m1 [expr {$vdd - 26}] [expr {[dict get $f top] - 32}] [expr {$vdd + 26}] [dict get $f top]
    abutment $width [dict get $f top]
    return [dict create width $width height [dict get $f top] pitch $width a $track_a b $track_b \
        out $bar gate_y [dict get $n gate_y]]
}

# nand2: NMOS in series from out to vss, PMOS in parallel

# Arguments and rows of a logic primitive whose devices need no more
# height than their width
proc diglap::logic_frame_args {primitive name arguments} {
    set proc_name "$primitive $name"
    set a [logic_args $proc_name $name $arguments]
    dict set a rows [rows $proc_name $a [list [dict get $a wn]] [list [dict get $a wp]]]
    return $a
}

proc diglap::nand2_args {name arguments} {
    return [logic_frame_args nand2 $name $arguments]
}

proc diglap::nand2 {name args} {
    return [two_input $name [nand2_args $name $args] n]
}

# nor2: NMOS in parallel, PMOS in series from vdd to out

proc diglap::nor2_args {name arguments} {
    return [logic_frame_args nor2 $name $arguments]
}

proc diglap::nor2 {name args} {
    return [two_input $name [nor2_args $name $args] p]
}

# transmission_gate: a to out while on is high and on_b low

proc diglap::transmission_gate_args {name arguments} {
    return [logic_frame_args transmission_gate $name $arguments]
}

# One device in each row, a in the left column and out in the right. a
# keeps its contacts at the rail end and crosses the band on metal3 from
# rail end to rail end, out keeps one contact at the band end as a drain
# does, so that neither gate wire runs beside a contact. Metal2 wires of
# a cell can then run along the rows past the rail end of a. on and on_b
# take metal3 tracks left of the devices, on from the NMOS gate row and
# on_b from the PMOS gate row, each to the middle of the band.
proc diglap::transmission_gate {name args} {
    set a [transmission_gate_args $name $args]
    dict with a {}
    set f $rows

    new_cell $name
    set offset [u $diglap::frame(track_offset)]
    set track_on [u $diglap::frame(edge_margin)]
    set track_off [expr {$track_on + $offset}]

    # The via stack of on_b and that of a at the PMOS rail end stand side
    # by side when the PMOS is narrow, so the devices keep 0.05 um more
    set left [expr {$track_off + $offset + [u 0.05] - [column_margin]}]
    set reach [expr {[u $diglap::frame(edge_margin)] + [u $diglap::frame(gate_reach)]}]
    set ntop [expr {[dict get $f nrow] - $reach}]
    set pbottom [expr {[dict get $f nrow] + [dict get $f gap] + $reach}]

    set dstrip [fmt $diglap::rule(cont)]
    set nstrip [half_strip $wn]
    set pstrip [half_strip $wp]
    set n [strip n sg13_lv_nmos $left [expr {$ntop - [u $wn]}] $wn $l top [list bottom $nstrip top $dstrip]]
    set p [strip p sg13_lv_pmos $left $pbottom $wp $l bottom [list top $pstrip bottom $dstrip]]
    lassign [dict get $n columns] a_x out_x

    # a from rail-end via to rail-end via, out from drain via to drain via
    set inset [u $diglap::rule(cont_act_encl)]
    set via_reach [expr {$inset + [u $diglap::rule(via1_m1_end)] + [u $diglap::rule(via1)] / 2}]
    set a_low [expr {[dict get $n bottom] + $via_reach}]
    set a_high [expr {[dict get $p top] - $via_reach}]
    set length [expr {int(ceil($diglap::rule(m1_area) / $diglap::grid / $diglap::grid / 52))}]
    set n_end [expr {[dict get $n bottom] + $inset}]
    set p_end [expr {[dict get $p top] - $inset}]
    rect m1 [expr {$a_x - 26}] $n_end [expr {$a_x + 26}] [expr {$n_end + $length}]
    rect m1 [expr {$a_x - 26}] [expr {$p_end - $length}] [expr {$a_x + 26}] $p_end
    via_stack $a_x $a_low v 0
    via_stack $a_x $a_high v 0
    rect m3 [expr {$a_x - 21}] $a_low [expr {$a_x + 21}] $a_high
    set out_low [drain_via $out_x $n v]
    set out_high [drain_via $out_x $p v]
    rect m2 [expr {$out_x - 20}] $out_low [expr {$out_x + 20}] $out_high

    # Gates to their tracks
    set band_y [expr {(2 * [dict get $f nrow] + [dict get $f gap]) / 2}]
    foreach device [list $n $p] track [list $track_on $track_off] {
        set y [dict get $device gate_y]
        set gate [lindex [dict get $device gates] 0]
        rect m1 $track [expr {$y - 21}] $gate [expr {$y + 21}]
        via_stack $track $y v 0
        rect m3 [expr {$track - 21}] [expr {min($y, $band_y - 21)}] [expr {$track + 21}] [expr {max($y, $band_y + 21)}]
    }

    # Pins and abutment box
    set width [expr {$out_x + $offset + [u $diglap::frame(edge_margin)]}]
    pin on m3 [expr {$track_on - 21}] [expr {$band_y - 21}] [expr {$track_on + 21}] [expr {$band_y + 21}]
    pin on_b m3 [expr {$track_off - 21}] [expr {$band_y - 21}] [expr {$track_off + 21}] [expr {$band_y + 21}]
    pin a m3 [expr {$a_x - 21}] [expr {$band_y - 21}] [expr {$a_x + 21}] [expr {$band_y + 21}]
    pin out m2 [expr {$out_x - 20}] [expr {$band_y - 20}] [expr {$out_x + 20}] [expr {$band_y + 20}]
    abutment $width [dict get $f top]
    return [dict create width $width height [dict get $f top] pitch $width on $track_on on_b $track_off \
        a $a_x out $out_x gate_y [dict get $n gate_y] a_low $a_low a_high $a_high]
}

# latch: q follows d while en is high and holds while en is low

# Distance from the diffusion's band-side edge to the row's edge in the
# latch: the gate contacts, two more metal2 levels, and the metal1 space
# from the top level's vias to the ring beyond the row
proc diglap::latch_reach {} {
    set via [expr {[u $diglap::rule(via1)] / 2 + [u $diglap::rule(via1_m1_side)]}]
    return [expr {[u $diglap::frame(gate_pad)] + 2 * [u $diglap::frame(wire_pitch)] + $via \
        + [u $diglap::rule(m1_space)]}]
}

proc diglap::latch_args {name arguments} {
    set proc_name "latch $name"
    set a [logic_args $proc_name $name $arguments]
    set extra [expr {[latch_reach] - [u $diglap::frame(edge_margin)] - [u $diglap::frame(gate_reach)]}]
    dict set a rows [rows $proc_name $a [list [dict get $a wn]] [list [dict get $a wp]] $extra]
    return $a
}

# Each row holds the enable inverter (en to enb), the input clocked inverter
# (d to x), the feedback clocked inverter (q to x) and the output inverter
# (x to q) on one diffusion, with the columns enb, rail, node, x, node, rail
# and q. The gates reach three metal2 levels between the gate contacts and
# the band, and metal3 tracks join the levels of both rows.
proc diglap::latch {name args} {
    set a [latch_args $name $args]
    dict with a {}
    set f $rows

    new_cell $name
    set track_d [u $diglap::frame(edge_margin)]
    set offset [u $diglap::frame(track_offset)]
    set left [expr {$track_d + $offset - [column_margin]}]
    set wire [u $diglap::frame(wire_pitch)]
    set reach [latch_reach]
    set ntop [expr {[dict get $f nrow] - $reach}]
    set pbottom [expr {[dict get $f nrow] + [dict get $f gap] + $reach}]

    set dstrip [fmt $diglap::rule(cont)]
    set nstrip [half_strip $wn]
    set pstrip [half_strip $wp]
    set nends [list top $dstrip bottom $nstrip none 0 top $dstrip none 0 bottom $nstrip top $dstrip]
    set pends [list bottom $dstrip top $pstrip none 0 bottom $dstrip none 0 top $pstrip bottom $dstrip]
    set n [strip n sg13_lv_nmos $left [expr {$ntop - [u $wn]}] $wn $l top $nends]
    set p [strip p sg13_lv_pmos $left $pbottom $wp $l bottom $pends]
    set columns [dict get $n columns]
    lassign $columns enb_x source - x_x - - q_x
    set q_bar [expr {$q_x + $offset}]
    set en_x [lindex [dict get $n gates] 1]

    # Sources to the rails
    foreach k {1 5} {
        column_to [lindex $columns $k] $n 0 $nstrip
        column_to [lindex $columns $k] $p [dict get $f top] $pstrip
    }

    # Gate nets from left to right, and the level of each net, 0 at the
    # gate contacts. The clocked inverters' en and enb gates change places
    # between the rows, so en takes a level of its own.
    set nets {n {en d en enb q x} p {en d enb en q x}}
    set level {d 0 x 0 enb 1 q 1 en 2}
    set ends {}
    set pad [expr {int(ceil($diglap::rule(metal_area) / $diglap::grid / $diglap::grid / 40 / 2))}]
    foreach side {n p} device [list $n $p] sign {1 -1} {
        set gate_y [dict get $device gate_y]
        set points [dict create d $track_d x $x_x enb $enb_x q $q_bar en $en_x]
        foreach net [dict get $nets $side] x [dict get $device gates] {
            gate_up $x $gate_y [expr {$gate_y + $sign * [dict get $level $net] * $wire}] $sign
            dict lappend points $net $x
        }
        dict for {net xs} $points {
            set y [expr {$gate_y + $sign * [dict get $level $net] * $wire}]
            level_wire $y $xs
            dict set ends $side $net $y
        }
        foreach net {d x enb en} x [list $track_d $x_x $enb_x $en_x] {
            via2_min $x [dict get $ends $side $net]
        }

        # Drains of enb and x to metal3 on pads long enough for the metal2
        # area rule, and q's drain to the bar right of the devices
        foreach net {enb x} x [list $enb_x $x_x] {
            set y [drain_via $x $device h]
            rect m2 [expr {$x - $pad}] [expr {$y - 20}] [expr {$x + $pad}] [expr {$y + 20}]
            via2_min $x $y
            dict set ends $side drain_$net $y
        }
        set y [drain_via $q_x $device h]
        rect m2 [expr {$q_x - 30}] [expr {$y - 20}] [expr {$q_bar + 20}] [expr {$y + 20}]
        dict set ends $side drain_q $y
    }

    # Tracks across the band: d, en, enb and x on metal3, q on metal2
    foreach x [list $track_d $en_x $enb_x $x_x] key {d en drain_enb drain_x} {
        rect m3 [expr {$x - 21}] [dict get $ends n $key] [expr {$x + 21}] [dict get $ends p $key]
    }
    rect m2 [expr {$q_bar - 20}] [dict get $ends n drain_q] [expr {$q_bar + 20}] [dict get $ends p drain_q]

    # Pins and abutment box
    set width [expr {$q_bar + [u $diglap::frame(edge_margin)]}]
    set band_y [expr {(2 * [dict get $f nrow] + [dict get $f gap]) / 2}]
    pin d m3 [expr {$track_d - 21}] [expr {$band_y - 21}] [expr {$track_d + 21}] [expr {$band_y + 21}]
    pin en m3 [expr {$en_x - 21}] [expr {$band_y - 21}] [expr {$en_x + 21}] [expr {$band_y + 21}]
    pin q m2 [expr {$q_bar - 20}] [expr {$band_y - 20}] [expr {$q_bar + 20}] [expr {$band_y + 20}]
    pin vss m1 [expr {$source - 26}] 0 [expr {$source + 26}] 32
    pin vdd m1 [expr {$source - 26}] [expr {[dict get $f top] - 32}] [expr {$source + 26}] [dict get $f top]
    abutment $width [dict get $f top]
    return [dict create width $width height [dict get $f top] pitch $width d $track_d en $en_x \
        q $q_bar gate_y [dict get $n gate_y]]
}

# Taps and rings

# Paint one tap rectangle: P+ to the substrate or N+ in n-well
proc diglap::tap_rect {type x1 y1 x2 y2} {
    set inset [u $diglap::rule(cont_act_encl)]
    if {$type eq "p"} {
        rect psd $x1 $y1 $x2 $y2
        rect psc [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    } else {
        rect nsd $x1 $y1 $x2 $y2
        rect nsc [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    }
    rect m1 $x1 $y1 $x2 $y2
}

# Space between the boxes of two taps of one type on one net, in internal
# units: the pSD spacing (pSD.b) or the n-well spacing of one net (NW.b),
# with the implant's or the well's margin on both sides
proc diglap::tie_space {type} {
    if {$type eq "n"} {
        return [expr {2 * [u $diglap::rule(nwell_tie_encl)] + [u $diglap::rule(nwell_space)]}]
    }
    return [expr {2 * [u $diglap::rule(psd_encl)] + [u $diglap::rule(psd_space)]}]
}

# Cover an N+ tap area with n-well and label the pin of either tap type
proc diglap::tap_finish {type x2 y2 r} {
    if {$type eq "n"} {
        set well [u $diglap::rule(nwell_tie_encl)]
        rect nwell [expr {-$well}] [expr {-$well}] [expr {$x2 + $well}] [expr {$y2 + $well}]
        pin vdd m1 0 0 $x2 $r
    } else {
        pin vss m1 0 0 $x2 $r
    }
    abutment $x2 $y2
}

proc diglap::tap_strap_args {name arguments} {
    set proc_name "tap_strap $name"
    set a [parse $proc_name $arguments {length type} [list kit [tech name] width $diglap::frame(ring)]]
    dict with a {}
    check_kit $proc_name $kit
    check_type $proc_name $type
    check_grid $proc_name length $length
    check_grid $proc_name width $width
    check_min $proc_name width $width $diglap::rule(ring_min)
    check_min $proc_name length $length $diglap::rule(ring_min)

    # A P+ strap's implant and an N+ strap's diffusion have a kit minimum area
    if {$type eq "p"} {
        set encl $diglap::rule(psd_encl)
        set area [expr {($length + 2 * $encl) * ($width + 2 * $encl)}]
        set limit $diglap::rule(psd_area)
        set rule pSD.k
        set layer "pSD area"
    } else {
        set area [expr {$length * $width}]
        set limit $diglap::rule(act_area)
        set rule Act.d
        set layer "diffusion area"
    }
    if {$area < $limit - 1e-9} {
        fail "$proc_name: -length $length um by -width $width um gives a $layer of [fmt $area] um2, below the kit minimum of [fmt $limit] um2 ($rule)"
    }
    check_new $proc_name $name
    return $a
}

proc diglap::tap_strap {name args} {
    set a [tap_strap_args $name $args]
    dict with a {}
    new_cell $name
    set x2 [u $length]
    set y2 [u $width]
    tap_rect $type 0 0 $x2 $y2
    tap_finish $type $x2 $y2 $y2
    return [dict create width $x2 height $y2 pitch [expr {$x2 + [tie_space $type]}]]
}

proc diglap::ring_args {proc_name name arguments} {
    set a [parse $proc_name $arguments {width height} [list kit [tech name] ring $diglap::frame(ring)]]
    dict with a {}
    check_kit $proc_name $kit
    foreach key {width height ring} {
        check_grid $proc_name $key [set $key]
    }
    check_min $proc_name ring $ring $diglap::rule(ring_min)
    check_min $proc_name width $width $diglap::rule(ring_inner_min)
    check_min $proc_name height $height $diglap::rule(ring_inner_min)
    check_new $proc_name $name
    return $a
}

# Paint the four sides of a ring from the origin to x2 y2, r wide
proc diglap::ring_sides {type x2 y2 r} {
    tap_rect $type 0 0 $x2 $r
    tap_rect $type 0 [expr {$y2 - $r}] $x2 $y2
    tap_rect $type 0 0 $r $y2
    tap_rect $type [expr {$x2 - $r}] 0 $x2 $y2
}

# Closed ring of one tap type around an inner area; origin at its outer corner
proc diglap::ring {type name a} {
    dict with a {}
    new_cell $name
    set r [u $ring]
    set x2 [expr {[u $width] + 2 * $r}]
    set y2 [expr {[u $height] + 2 * $r}]
    ring_sides $type $x2 $y2 $r
    tap_finish $type $x2 $y2 $r
    return [dict create width $x2 height $y2 ring $r pitch [expr {$x2 + [tie_space $type]}]]
}

proc diglap::substrate_ring_args {name arguments} {
    return [ring_args "substrate_ring $name" $name $arguments]
}

proc diglap::substrate_ring {name args} {
    return [ring p $name [substrate_ring_args $name $args]]
}

proc diglap::nwell_ring_args {name arguments} {
    return [ring_args "nwell_ring $name" $name $arguments]
}

proc diglap::nwell_ring {name args} {
    return [ring n $name [nwell_ring_args $name $args]]
}

# Device rows: matched_pair and dummy_row

# Place kit devices of one type in a row inside a closed ring of the matching
# tap type, and wire them. Each segment is a dict of nf, d, s, g (net names)
# and mirror; the net b is the ring. Drain and source nets take Metal2 straps
# below the row at the levels of bottom_levels, gate nets straps above it at
# top_levels, and nets of the ring run on Metal1 to the ring. Pins are labelled
# on the straps and on the ring's bottom side. With a ring width of 0 no ring
# is drawn, and the cell is a core for a ring placed around it.
proc diglap::device_row {name type finger_w l segments bottom_levels top_levels ring_w} {
    variable frame
    set r [u $ring_w]
    set gap [u $frame(segment_gap)]
    set pitch [u $frame(level_pitch)]
    set edge [u $frame(level_edge)]
    set margin [u $frame(row_margin)]
    set levels_below [expr {max(1, [tcl::mathfunc::max 0 {*}[dict values $bottom_levels]] + 1)}]
    set levels_above [expr {max(1, [tcl::mathfunc::max 0 {*}[dict values $top_levels]] + 1)}]

    # Frame in internal units, from the ring's outer corner
    set level_y0 [expr {$r + $edge}]
    set row_y [expr {$level_y0 + ($levels_below - 1) * $pitch + $margin}]
    set height [u $finger_w]
    set gate_y [expr {$row_y + $height + [u $frame(gate_pad)]}]
    set top_y0 [expr {$gate_y + $margin}]
    set inner_top [expr {$top_y0 + ($levels_above - 1) * $pitch + $edge}]
    set y2 [expr {$inner_top + $r}]
    set width 0
    foreach segment $segments {
        incr width [expr {[device_width $l [dict get $segment nf]] + $gap}]
    }
    set x2 [expr {2 * $r + 2 * $margin + $width - $gap}]

    new_cell $name
    set ring_type [expr {$type eq "sg13_lv_pmos" ? "n" : "p"}]
    if {$r > 0} {
        ring_sides $ring_type $x2 $y2 $r
        if {$ring_type eq "n"} {
            set well [u $diglap::rule(nwell_tie_encl)]
            rect nwell [expr {-$well}] [expr {-$well}] [expr {$x2 + $well}] [expr {$y2 + $well}]
        }
    }

    # Devices, and the via places of each net
    set x [expr {$r + $margin}]
    set places [dict create]
    set index 0
    foreach segment $segments {
        dict with segment {}
        set device [device m$index $type $x $row_y [expr {$finger_w * $nf}] $l $nf top]
        set columns [dict get $device columns]
        set k 0
        foreach column $columns {
            set side [expr {($mirror ? $nf - $k : $k) % 2 == 0 ? $d : $s}]
            if {$side eq "b"} {
                column_to $column $device [expr {$r / 2}]
            } else {
                set y [expr {$level_y0 + [dict get $bottom_levels $side] * $pitch}]
                column_to $column $device $y
                via1 $column $y v
                dict lappend places $side [list $column $y]
            }
            incr k
        }
        set gates [dict get $device gates]
        set gate_x [expr {([lindex $gates 0] + [lindex $gates end]) / 2}]
        if {$g eq "b"} {
            rect m1 [expr {$gate_x - 26}] $gate_y [expr {$gate_x + 26}] [expr {$y2 - $r / 2}]
        } else {
            set y [expr {$top_y0 + [dict get $top_levels $g] * $pitch}]
            rect m1 [expr {$gate_x - 26}] $gate_y [expr {$gate_x + 26}] $y
            via1 $gate_x $y v
            dict lappend places $g [list $gate_x $y]
        }
        set x [expr {[dict get $device right] + $gap}]
        incr index
    }

    # Straps and pins; a strap is at least 0.5 um long for the Metal2 area
    # rule, and two nets on one level must keep the Metal2 spacing
    set straps {}
    dict for {net points} $places {
        set xs [lsort -integer [lmap point $points {lindex $point 0}]]
        set y [lindex $points 0 1]
        set reach [expr {max(20, (100 - ([lindex $xs end] - [lindex $xs 0])) / 2)}]
        set box [list [expr {[lindex $xs 0] - $reach}] [expr {$y - 30}] [expr {[lindex $xs end] + $reach}] [expr {$y + 30}]]
        foreach other $straps {
            lassign $other other_net other_box
            if {[lindex $other_box 1] == [lindex $box 1]
                && [lindex $box 0] < [lindex $other_box 2] + 42 && [lindex $other_box 0] < [lindex $box 2] + 42} {
                error "device_row $name: straps of $net and $other_net overlap"
            }
        }
        lappend straps [list $net $box]
        rect m2 {*}$box
        pin $net m2 {*}$box
    }
    if {$r > 0} {
        pin b m1 0 0 $x2 $r
    }
    abutment $x2 $y2
    return [dict create width $x2 height $y2 pitch [expr {$x2 + [tie_space $ring_type]}]]
}

proc diglap::row_device_args {proc_name a} {
    dict with a {}
    check_kit $proc_name $kit
    check_device $proc_name type $type {sg13_lv_nmos sg13_lv_pmos}
    check_grid $proc_name w $w
    check_grid $proc_name l $l
    check_grid $proc_name ring $ring
    check_min $proc_name ring $ring $diglap::rule(ring_min)
    lassign [device_limits $type] wmin lmin
    check_min $proc_name l $l $lmin
}

# Finger width of a device row, on the grid and wide enough for its contacts
proc diglap::row_finger {proc_name type w fingers} {
    set finger_w [expr {$w / double($fingers)}]
    if {![on_grid $finger_w]} {
        fail "$proc_name: -w $w um in $fingers fingers gives fingers of [fmt $finger_w] um, off the [fmt $diglap::grid] um grid"
    }
    lassign [device_limits $type] wmin
    check_width $proc_name w $finger_w $wmin "-w $w um gives fingers of [fmt $finger_w] um, which"
    return $finger_w
}

# matched_pair: devices a and b as A B B A, with a dummy at each end

proc diglap::matched_pair_args {name arguments} {
    set proc_name "matched_pair $name"
    set a [parse $proc_name $arguments {type w l fingers} [list kit [tech name] ring $diglap::frame(ring)]]
    row_device_args $proc_name $a
    dict with a {}
    check_count $proc_name fingers $fingers 2 16
    if {$fingers % 2 != 0} {
        fail "$proc_name: -fingers $fingers must be even, because each device is split into two halves"
    }
    dict set a finger_w [row_finger $proc_name $type [expr {$w / 2.0}] [expr {$fingers / 2}]]
    check_new $proc_name $name
    return $a
}

proc diglap::matched_pair {name args} {
    set a [matched_pair_args $name $args]
    dict with a {}
    set half [expr {$fingers / 2}]

    # Mirror the right half, so that both devices see both current directions
    set segments [list [dict create nf $half d b s b g b mirror 0]]
    foreach device {a b b a} mirror {0 0 1 1} {
        lappend segments [dict create nf $half d d$device s s$device g g$device mirror $mirror]
    }
    lappend segments [dict create nf $half d b s b g b mirror 1]
    return [device_row $name $type $finger_w $l $segments \
        {sa 0 sb 1 da 2 db 3} {ga 0 gb 1} $ring]
}

# dummy_row: count equal devices in a row, with a dummy at each end

proc diglap::dummy_row_args {name arguments} {
    set proc_name "dummy_row $name"
    set a [parse $proc_name $arguments {type w l count} [list kit [tech name] fingers 1 ring $diglap::frame(ring)]]
    row_device_args $proc_name $a
    dict with a {}
    check_count $proc_name count $count 1 16
    check_count $proc_name fingers $fingers 1 16
    dict set a finger_w [row_finger $proc_name $type $w $fingers]
    check_new $proc_name $name
    return $a
}

proc diglap::dummy_row {name args} {
    set a [dummy_row_args $name $args]
    dict with a {}
    set dummy [dict create nf $fingers d b s b g b mirror 0]
    set segments [list $dummy]
    set bottom {}
    set top {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend segments [dict create nf $fingers d d$k s s$k g g$k mirror 0]
        lappend bottom s$k 0 d$k 1
        lappend top g$k 0
    }
    lappend segments $dummy
    return [device_row $name $type $finger_w $l $segments $bottom $top $ring]
}
