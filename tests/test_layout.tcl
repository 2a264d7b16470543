# Layout generator tests

package require tcltest
namespace import tcltest::test tcltest::testConstraint
tcltest::configure -verbose {start pass error}

set root [file normalize [file join [file dirname [info script]] ..]]
source $root/layout/diglap.tcl
source $root/layout/cells.tcl

# Helpers

# Each drawing gets a cell name of its own
proc fresh {} {
    return t[incr ::cell_count]
}

# Run a generator that must refuse its arguments. Returns its message, or
# says so when it accepted them or left a cell behind.
proc refused {generator arguments {extra_cells {}}} {
    set name [fresh]
    set before [cellname list allcells]
    if {![catch {diglap::$generator $name {*}$arguments} message]} {
        return "accepted"
    }
    foreach cell [cellname list allcells] {
        if {$cell ni $before} {
            return "cell $cell written: $message"
        }
    }
    return $message
}

# Run a generator that must accept its arguments; returns the DRC count
proc drawn {generator arguments} {
    set name [fresh]
    if {[catch {diglap::$generator $name {*}$arguments} message]} {
        return "refused: $message"
    }
    return [drc_count $name]
}

proc drc_count {name} {
    load $name
    select top cell
    expand
    drc check
    drc catchup
    set count [drc list count total]
    select clear
    return "drc $count"
}

# Pins and abutment box of a cell, as Magic holds them
proc readback {name} {
    load $name
    set pins {}
    for {set index [port first]} {$index != -1} {set index [port $index next]} {
        set pin [port $index name]
        findlabel $pin
        select clear
        select area labels
        set layer [lindex [setlabel layer] 0]
        select clear
        lappend pins "$pin $layer"
    }
    set box [property FIXED_BBOX]
    return [list [diglap::fmt [lindex $box 2]] [diglap::fmt [lindex $box 3]] [lsort $pins]]
}

# Reference instances from doc/primitives.md: primitive, arguments, width, height, pitch, pins
proc documented {} {
    set file [open $::root/doc/primitives.md]
    set text [read $file]
    close $file
    set rows {}
    set inside 0
    foreach line [split $text \n] {
        if {[string match "## Reference instances*" $line]} {
            set inside 1
            continue
        }
        if {$inside && [string match "## *" $line]} {
            break
        }
        if {!$inside || ![string match "| *" $line] || [string match "|---*" $line]
            || [string match "| Primitive *" $line]} {
            continue
        }
        set cells {}
        foreach cell [lrange [split $line |] 1 end-1] {
            lappend cells [string trim $cell]
        }
        if {[llength $cells] != 6} {
            error "doc/primitives.md: reference row has [llength $cells] columns: $line"
        }
        lassign $cells primitive arguments width height pitch pins
        set pin_list {}
        foreach pin [split $pins ,] {
            lappend pin_list [string trim $pin]
        }
        lappend rows [list $primitive $arguments $width $height $pitch [lsort $pin_list]]
    }
    if {[llength $rows] == 0} {
        error "doc/primitives.md: no reference instances found"
    }
    return $rows
}

set inverter {-wn 1.2 -ratio 2 -l 0.13 -fingers 1}
set load {-cap_w 0.85 -cap_l 0.8 -switch_w 1.0 -tie_w 0.3}
set ring {-width 3 -height 2}
set stage {-stages 1 -wn 1.2 -ratio 2 -l 0.13 -fingers 1 -cap_w 0.85 -cap_l 0.8 -switch_w 1.0 -tie_w 0.3}

proc with {base args} {
    return [dict merge $base $args]
}

proc without {base key} {
    return [dict remove $base $key]
}

# inverter

test inverter-1.1 {NMOS fingers at the 0.3 um limit are drawn clean} \
    -body {drawn inverter {-wn 0.3 -ratio 1 -l 0.13 -fingers 1}} -result {drc 0}
test inverter-1.2 {NMOS width just below the limit is refused} \
    -body {refused inverter {-wn 0.295 -ratio 2 -l 0.13 -fingers 1}} \
    -match glob -result {*-wn 0.295 um gives NMOS fingers of 0.295 um*below the minimum of 0.3 um*}
test inverter-1.3 {two fingers at the limit are drawn clean} \
    -body {drawn inverter {-wn 0.6 -ratio 1 -l 0.13 -fingers 2}} -result {drc 0}
test inverter-1.4 {two fingers just below the limit are refused} \
    -body {refused inverter {-wn 0.59 -ratio 2 -l 0.13 -fingers 2}} \
    -match glob -result {*NMOS fingers of 0.295 um*below the minimum of 0.3 um*}
test inverter-1.5 {NMOS width off the grid is refused} \
    -body {refused inverter {-wn 1.2025 -ratio 2 -l 0.13 -fingers 1}} \
    -match glob -result {*-wn 1.2025 um is off the 0.005 um grid*}
test inverter-1.6 {fingers that split the width off the grid are refused} \
    -body {refused inverter {-wn 1.2 -ratio 2 -l 0.13 -fingers 7}} \
    -match glob -result {*-wn 1.2 um in 7 fingers*off the 0.005 um grid*}
test inverter-2.1 {length at the kit minimum of 0.13 um is drawn clean} \
    -body {drawn inverter {-wn 1.2 -ratio 2 -l 0.13 -fingers 1}} -result {drc 0}
test inverter-2.2 {length just below the kit minimum is refused} \
    -body {refused inverter {-wn 1.2 -ratio 2 -l 0.125 -fingers 1}} \
    -match glob -result {*-l 0.125 um is below the minimum of 0.13 um*}
test inverter-2.3 {length off the grid is refused} \
    -body {refused inverter {-wn 1.2 -ratio 2 -l 0.1325 -fingers 1}} \
    -match glob -result {*-l 0.1325 um is off the 0.005 um grid*}
test inverter-2.4 {a long channel is drawn clean} \
    -body {drawn inverter {-wn 1.2 -ratio 2 -l 0.5 -fingers 2}} -result {drc 0}
test inverter-3.1 {PMOS fingers at the limit are drawn clean} \
    -body {drawn inverter {-wn 1.2 -ratio 0.25 -l 0.13 -fingers 1}} -result {drc 0}
test inverter-3.2 {PMOS fingers just below the limit are refused} \
    -body {refused inverter {-wn 1.0 -ratio 0.295 -l 0.13 -fingers 1}} \
    -match glob -result {*-ratio 0.295 gives PMOS fingers of 0.295 um*below the minimum of 0.3 um*}
test inverter-3.3 {a ratio that puts the PMOS off the grid is refused} \
    -body {refused inverter {-wn 1.2 -ratio 2.001 -l 0.13 -fingers 1}} \
    -match glob -result {*-ratio 2.001 gives PMOS fingers of 2.4012* off the 0.005 um grid*}
test inverter-3.4 {a ratio of zero is refused} \
    -body {refused inverter {-wn 1.2 -ratio 0 -l 0.13 -fingers 1}} \
    -match glob -result {*-ratio 0 must be positive*}
test inverter-3.5 {a ratio that is no number is refused} \
    -body {refused inverter {-wn 1.2 -ratio two -l 0.13 -fingers 1}} \
    -match glob -result {*-ratio two is not a number*}
test inverter-4.1 {sixteen fingers, the upper limit, are drawn clean} \
    -body {drawn inverter {-wn 4.8 -ratio 2 -l 0.13 -fingers 16}} -result {drc 0}
test inverter-4.2 {seventeen fingers are refused} \
    -body {refused inverter {-wn 5.1 -ratio 2 -l 0.13 -fingers 17}} \
    -match glob -result {*-fingers 17 must be an integer from 1 to 16*}
test inverter-4.3 {zero fingers are refused} \
    -body {refused inverter {-wn 1.2 -ratio 2 -l 0.13 -fingers 0}} \
    -match glob -result {*-fingers 0 must be an integer from 1 to 16*}
test inverter-4.4 {a fractional finger count is refused} \
    -body {refused inverter {-wn 1.2 -ratio 2 -l 0.13 -fingers 1.5}} \
    -match glob -result {*-fingers 1.5 must be an integer*}
test inverter-5.1 {a PMOS as NMOS device type is refused} \
    -body {refused inverter [with $inverter -ntype sg13_lv_pmos]} \
    -match glob -result {*-ntype sg13_lv_pmos is not a supported device type, use sg13_lv_nmos*}
test inverter-5.2 {a thick-oxide PMOS is refused} \
    -body {refused inverter [with $inverter -ptype sg13_hv_pmos]} \
    -match glob -result {*-ptype sg13_hv_pmos is not a supported device type, use sg13_lv_pmos*}
test inverter-5.3 {another kit is refused} \
    -body {refused inverter [with $inverter -kit nokit]} \
    -match glob -result {*-kit nokit is not supported, only ihp-sg13g2*}
foreach key {wn ratio l fingers} {
    test inverter-6.$key "a missing -$key is refused" \
        -body [list refused inverter [without $inverter -$key]] \
        -match glob -result "*missing argument -$key*"
}
test inverter-6.1 {an unknown argument is refused} \
    -body {refused inverter [with $inverter -width 1]} \
    -match glob -result {*unknown argument -width*}
test inverter-6.2 {an argument without value is refused} \
    -body {refused inverter [concat $inverter -l]} \
    -match glob -result {*-name value pairs*}
test inverter-7.1 {an NMOS row at the height the devices need is drawn clean} \
    -body {drawn inverter [with $inverter -nrow 2.52 -prow 3.72]} -result {drc 0}
test inverter-7.2 {an NMOS row lower than the devices need is refused} \
    -body {refused inverter [with $inverter -nrow 2.515]} \
    -match glob -result {*-nrow 2.515 um is below the 2.52 um that its NMOS devices need*}
test inverter-7.3 {a PMOS row lower than the devices need is refused} \
    -body {refused inverter [with $inverter -prow 3.715]} \
    -match glob -result {*-prow 3.715 um is below the 3.72 um that its PMOS devices need*}
test inverter-7.4 {a gap narrower than two rings and the band is refused} \
    -body {refused inverter [with $inverter -gap 1.075]} \
    -match glob -result {*-gap 1.075 um is below the minimum of 1.08 um*}
test inverter-7.6 {a gap at its 1.08 um minimum is drawn clean} \
    -body {drawn inverter [with $inverter -gap 1.08]} -result {drc 0}
test inverter-7.5 {a name in use is refused} -body {
    set name [fresh]
    diglap::inverter $name {*}$::inverter
    catch {diglap::inverter $name {*}$::inverter} message
    set message
} -match glob -result {*cell t* exists already*}

# switched_load

test load-1.1 {widths at the 0.3 um limit and length at 0.13 um are drawn clean} \
    -body {drawn switched_load {-cap_w 0.3 -cap_l 0.13 -switch_w 0.3 -tie_w 0.3}} -result {drc 0}
foreach key {cap_w switch_w tie_w} {
    test load-1.$key "-$key just below the limit is refused" \
        -body [list refused switched_load [with $load -$key 0.295]] \
        -match glob -result "*-$key 0.295 um is below the minimum of 0.3 um*"
    test load-2.$key "-$key off the grid is refused" \
        -body [list refused switched_load [with $load -$key 0.8025]] \
        -match glob -result "*-$key 0.8025 um is off the 0.005 um grid*"
    test load-3.$key "a missing -$key is refused" \
        -body [list refused switched_load [without $load -$key]] \
        -match glob -result "*missing argument -$key*"
}
test load-1.cap_l {capacitor length just below the kit minimum is refused} \
    -body {refused switched_load [with $load -cap_l 0.125]} \
    -match glob -result {*-cap_l 0.125 um is below the minimum of 0.13 um*}
test load-2.cap_l {capacitor length off the grid is refused} \
    -body {refused switched_load [with $load -cap_l 0.8025]} \
    -match glob -result {*-cap_l 0.8025 um is off the 0.005 um grid*}
test load-3.cap_l {a missing -cap_l is refused} \
    -body {refused switched_load [without $load -cap_l]} \
    -match glob -result {*missing argument -cap_l*}
test load-4.1 {a PMOS capacitor is refused} \
    -body {refused switched_load [with $load -cap_type sg13_lv_pmos]} \
    -match glob -result {*-cap_type sg13_lv_pmos is not a supported device type*}
test load-4.2 {another kit is refused} \
    -body {refused switched_load [with $load -kit nokit]} \
    -match glob -result {*-kit nokit is not supported*}
test load-4.3 {a large capacitor is drawn clean} \
    -body {drawn switched_load {-cap_w 2.0 -cap_l 1.0 -switch_w 2.0 -tie_w 0.5}} -result {drc 0}

# nand2, nor2, latch and transmission_gate

set logic {-wn 0.5 -ratio 2 -l 0.13}

# Row heights that each needs with the devices of $logic
array set logic_rows {nand2 {1.82 2.32} nor2 {1.82 2.32} latch {2.28 2.78} transmission_gate {1.82 2.32}}

# Pin boxes in internal units, and the abutment box
proc pin_places {name pins} {
    load $name
    set places {}
    foreach pin $pins {
        findlabel $pin
        units internal
        lappend places $pin [box values]
        units microns
    }
    select clear
    units internal
    lappend places bbox [property FIXED_BBOX]
    units microns
    return $places
}

foreach generator {nand2 nor2 latch transmission_gate} {
    lassign $logic_rows($generator) nrow prow
    test $generator-1.1 "$generator with devices at the 0.3 um limit is drawn clean" \
        -body [list drawn $generator {-wn 0.3 -ratio 1 -l 0.13}] -result {drc 0}
    test $generator-1.2 "$generator NMOS width just below the limit is refused" \
        -body [list refused $generator [with $logic -wn 0.295]] \
        -match glob -result {*-wn 0.295 um is below the minimum of 0.3 um*}
    test $generator-1.3 "$generator NMOS width off the grid is refused" \
        -body [list refused $generator [with $logic -wn 0.5025]] \
        -match glob -result {*-wn 0.5025 um is off the 0.005 um grid*}
    test $generator-1.4 "$generator with wide devices is drawn clean" \
        -body [list drawn $generator {-wn 2.0 -ratio 2.5 -l 0.13}] -result {drc 0}
    test $generator-2.1 "$generator length just below the kit minimum is refused" \
        -body [list refused $generator [with $logic -l 0.125]] \
        -match glob -result {*-l 0.125 um is below the minimum of 0.13 um*}
    test $generator-2.2 "$generator length off the grid is refused" \
        -body [list refused $generator [with $logic -l 0.1325]] \
        -match glob -result {*-l 0.1325 um is off the 0.005 um grid*}
    test $generator-2.3 "$generator with a long channel is drawn clean" \
        -body [list drawn $generator [with $logic -l 0.5]] -result {drc 0}
    test $generator-3.1 "$generator PMOS at the limit is drawn clean" \
        -body [list drawn $generator {-wn 0.5 -ratio 0.6 -l 0.13}] -result {drc 0}
    test $generator-3.2 "$generator PMOS just below the limit is refused" \
        -body [list refused $generator [with $logic -ratio 0.59]] \
        -match glob -result {*-ratio 0.59 gives PMOS devices of 0.295 um*below the minimum of 0.3 um*}
    test $generator-3.3 "$generator ratio that puts the PMOS off the grid is refused" \
        -body [list refused $generator [with $logic -ratio 2.001]] \
        -match glob -result {*-ratio 2.001 gives PMOS devices of 1.0005 um, off the 0.005 um grid*}
    test $generator-3.4 "$generator ratio of zero is refused" \
        -body [list refused $generator [with $logic -ratio 0]] \
        -match glob -result {*-ratio 0 must be positive*}
    test $generator-3.5 "$generator ratio that is no number is refused" \
        -body [list refused $generator [with $logic -ratio two]] \
        -match glob -result {*-ratio two is not a number*}
    test $generator-4.1 "$generator with a PMOS as NMOS device type is refused" \
        -body [list refused $generator [with $logic -ntype sg13_lv_pmos]] \
        -match glob -result {*-ntype sg13_lv_pmos is not a supported device type, use sg13_lv_nmos*}
    test $generator-4.2 "$generator with a thick-oxide PMOS is refused" \
        -body [list refused $generator [with $logic -ptype sg13_hv_pmos]] \
        -match glob -result {*-ptype sg13_hv_pmos is not a supported device type, use sg13_lv_pmos*}
    test $generator-4.3 "$generator in another kit is refused" \
        -body [list refused $generator [with $logic -kit nokit]] \
        -match glob -result {*-kit nokit is not supported, only ihp-sg13g2*}
    foreach key {wn ratio l} {
        test $generator-5.$key "$generator without -$key is refused" \
            -body [list refused $generator [without $logic -$key]] \
            -match glob -result "*missing argument -$key*"
    }
    test $generator-5.1 "$generator with fingers is refused" \
        -body [list refused $generator [with $logic -fingers 2]] \
        -match glob -result {*unknown argument -fingers*}
    test $generator-5.2 "$generator with an argument without value is refused" \
        -body [list refused $generator [concat $logic -l]] \
        -match glob -result {*-name value pairs*}
    test $generator-6.1 "$generator rows at the heights the devices need are drawn clean" \
        -body [list drawn $generator [with $logic -nrow $nrow -prow $prow]] -result {drc 0}
    set below [diglap::um [expr {[diglap::u $nrow] - 1}]]
    test $generator-6.2 "$generator NMOS row lower than the devices need is refused" \
        -body [list refused $generator [with $logic -nrow $below]] \
        -match glob -result "*-nrow $below um is below the $nrow um that its NMOS devices need*"
    set below [diglap::um [expr {[diglap::u $prow] - 1}]]
    test $generator-6.3 "$generator PMOS row lower than the devices need is refused" \
        -body [list refused $generator [with $logic -prow $below]] \
        -match glob -result "*-prow $below um is below the $prow um that its PMOS devices need*"
    test $generator-6.4 "$generator gap narrower than two rings and the band is refused" \
        -body [list refused $generator [with $logic -gap 1.075]] \
        -match glob -result {*-gap 1.075 um is below the minimum of 1.08 um*}
    test $generator-6.5 "$generator gap at its 1.08 um minimum is drawn clean" \
        -body [list drawn $generator [with $logic -gap 1.08]] -result {drc 0}
    test $generator-6.6 "$generator rows taller than the devices need are drawn clean" \
        -body [list drawn $generator [with $logic -nrow 3.0 -prow 3.5]] -result {drc 0}
    test $generator-6.7 "$generator name in use is refused" -body {
        set name [fresh]
        diglap::$generator $name {*}$::logic
        catch {diglap::$generator $name {*}$::logic} message
        set message
    } -match glob -result "$generator t* cell t* exists already*"
    test $generator-7.1 "$generator returns the size of its abutment box" -body {
        set name [fresh]
        set drawn [diglap::$generator $name {*}$::logic]
        set bbox [dict get [pin_places $name {}] bbox]
        list [expr {[dict get $drawn width] == [lindex $bbox 2]}] \
            [expr {[dict get $drawn height] == [lindex $bbox 3]}] \
            [expr {[dict get $drawn pitch] == [dict get $drawn width]}]
    } -result {1 1 1}
}

# Places of the pins, as doc/primitives.md gives them. Returns the first
# input's distance from the left edge, the distance of the last track from
# the right edge, whether the middle pin lies between them, whether all
# three are labelled in the band, the bottom of vss and whether vdd reaches
# the top edge.
proc logic_pins {generator inputs output} {
    set name [fresh]
    diglap::$generator $name {*}$::logic
    set places [pin_places $name [list {*}$inputs $output vss vdd]]
    lassign [dict get $places bbox] - - width height
    set xs {}
    foreach pin [list {*}$inputs $output] {
        lassign [dict get $places $pin] x1 - x2
        dict set xs $pin [expr {($x1 + $x2) / 2}]
    }

    # nand2 and nor2 have out between a and b, the latch en between d and q
    if {$generator eq "latch"} {
        set order [list {*}$inputs $output]
    } else {
        set order [list [lindex $inputs 0] $output [lindex $inputs 1]]
    }
    lassign [lmap pin $order {dict get $xs $pin}] left middle right
    set band [expr {[diglap::u [lindex $::logic_rows($generator) 0]] + [diglap::u 0.6]}]
    set in_band 1
    foreach pin $order {
        lassign [dict get $places $pin] - y1 - y2
        if {$y1 > $band || $y2 < $band} {
            set in_band 0
        }
    }
    list [diglap::um $left] [diglap::um [expr {$width - $right}]] \
        [expr {$left < $middle && $middle < $right}] $in_band \
        [lindex [dict get $places vss] 1] [expr {[lindex [dict get $places vdd] 3] == $height}]
}
test nand2-7.2 {nand2 has a and b at the edges, out between them, and the supplies at the rails} \
    -body {logic_pins nand2 {a b} out} -result {0.5 0.5 1 1 0 1}
test nor2-7.2 {nor2 has a and b at the edges, out between them, and the supplies at the rails} \
    -body {logic_pins nor2 {a b} out} -result {0.5 0.5 1 1 0 1}
test latch-7.2 {latch has d and q at the edges, en between them, and the supplies at the rails} \
    -body {logic_pins latch {d en} q} -result {0.5 0.5 1 1 0 1}

# The transmission gate's pins from left to right, each labelled in the
# band, and the distance of the first from the left edge and of the last
# from the right edge
test transmission_gate-7.2 {transmission_gate has on, on_b, a and out from left to right in the band} -body {
    set name [fresh]
    diglap::transmission_gate $name {*}$::logic
    set places [pin_places $name {on on_b a out}]
    lassign [dict get $places bbox] - - width
    set band [expr {[diglap::u [lindex $::logic_rows(transmission_gate) 0]] + [diglap::u 0.6]}]
    set xs {}
    set in_band 1
    foreach pin {on on_b a out} {
        lassign [dict get $places $pin] x1 y1 x2 y2
        lappend xs [expr {($x1 + $x2) / 2}]
        if {$y1 > $band || $y2 < $band} {
            set in_band 0
        }
    }
    list [diglap::um [lindex $xs 0]] [diglap::um [expr {$width - [lindex $xs end]}]] \
        [expr {$xs eq [lsort -integer $xs]}] $in_band
} -result {0.5 1.05 1 1}

# Primitives of one frame side by side inside one substrate ring and one
# n-well ring, as a cell places its stages. With linked 1, each output is
# linked on Metal3 to the next input at the height of the inverters' NMOS
# gate contacts, as diglap::cell_core links stages.
proc framed_row {parts {linked 0}} {
    set nrow 0
    set prow 0
    foreach {primitive arguments} $parts {
        set f [dict get [diglap::${primitive}_args [fresh] $arguments] rows]
        set nrow [expr {max($nrow, [dict get $f nrow])}]
        set prow [expr {max($prow, [dict get $f prow])}]
    }
    set frame [list -nrow [diglap::um $nrow] -prow [diglap::um $prow]]
    set cells {}
    set ports {}
    set x 0
    foreach {primitive arguments} $parts {
        set name [fresh]
        set drawn [diglap::$primitive $name {*}$arguments {*}$frame]
        lappend cells $name $x
        set keys [dict get {inverter {in out} nand2 {a out} nor2 {a out} latch {d q} transmission_gate {a out}} $primitive]
        lappend ports [expr {$x + [dict get $drawn [lindex $keys 0]]}] \
            [expr {$x + [lindex [dict get $drawn [lindex $keys 1]] 0]}]
        if {$primitive eq "inverter"} {
            set link_y [dict get $drawn gate_y]
        }
        incr x [dict get $drawn pitch]
    }
    set r [diglap::u 0.36]
    set side [diglap::u 0.35]
    set inner [diglap::um [expr {$x + 2 * $side}]]
    set substrate [fresh]
    set well [fresh]
    diglap::substrate_ring $substrate -width $inner -height [diglap::um $nrow]
    diglap::nwell_ring $well -width $inner -height [diglap::um $prow]
    set parent [fresh]
    diglap::new_cell $parent
    diglap::place $substrate 0 0
    diglap::place $well 0 [expr {$nrow + [diglap::u [diglap::default_gap]]}]
    foreach {name x} $cells {
        diglap::place $name [expr {$r + $side + $x}] $r
    }
    if {$linked} {
        set from ""
        foreach {input output} $ports {
            if {$from ne ""} {
                diglap::link [expr {$r + $side + $from}] [expr {$r + $side + $input}] [expr {$r + $link_y}]
            }
            set from $output
        }
    }
    return [drc_count $parent]
}
test logic-1.1 {an inverter, nand2, nor2 and a latch abut in one frame under common rings, drawn clean} \
    -body {framed_row [list inverter $inverter nand2 $logic nor2 $logic latch $logic]} -result {drc 0}
test logic-1.2 {a latch, a nand2, an inverter and a latch of other sizes abut in one frame, drawn clean} \
    -body {framed_row [list latch {-wn 0.3 -ratio 2 -l 0.13} nand2 {-wn 1.0 -ratio 1 -l 0.13} \
        inverter {-wn 1.0 -ratio 2 -l 0.13 -fingers 2} latch $logic]} -result {drc 0}
test logic-1.3 {a latch, an inverter and a latch linked q to in and out to d in one frame are drawn clean} \
    -body {framed_row [list latch $logic inverter $inverter latch $logic] 1} -result {drc 0}
test logic-1.4 {a nor2, two transmission gates and an inverter abut in one frame, drawn clean} \
    -body {framed_row [list nor2 $logic transmission_gate $logic transmission_gate {-wn 1.5 -ratio 2 -l 0.13} \
        inverter $inverter]} -result {drc 0}

# tap_strap

test tap-1.1 {a substrate strap at its pSD area limit is drawn clean} \
    -body {drawn tap_strap {-length 0.54 -width 0.36 -type p}} -result {drc 0}
test tap-1.2 {a substrate strap just below its pSD area limit is refused} \
    -body {refused tap_strap {-length 0.535 -width 0.36 -type p}} \
    -match glob -result {*-length 0.535 um by -width 0.36 um gives a pSD area of 0.2499 um2, below the kit minimum of 0.25 um2 (pSD.k)*}
test tap-1.3 {an n-well strap at its 0.3 um width and diffusion area limits is drawn clean} \
    -body {drawn tap_strap {-length 0.41 -width 0.3 -type n}} -result {drc 0}
test tap-1.4 {an n-well strap just below its diffusion area limit is refused} \
    -body {refused tap_strap {-length 0.405 -width 0.3 -type n}} \
    -match glob -result {*gives a diffusion area of 0.1215 um2, below the kit minimum of 0.122 um2 (Act.d)*}
test tap-1.10 {a strap length just below 0.3 um is refused} \
    -body {refused tap_strap {-length 0.295 -width 1 -type n}} \
    -match glob -result {*-length 0.295 um is below the minimum of 0.3 um*}
test tap-1.11 {a strap width just below 0.3 um is refused} \
    -body {refused tap_strap {-length 2 -width 0.295 -type n}} \
    -match glob -result {*-width 0.295 um is below the minimum of 0.3 um*}
test tap-1.5 {a strap length off the grid is refused} \
    -body {refused tap_strap {-length 2.0025 -type p}} \
    -match glob -result {*-length 2.0025 um is off the 0.005 um grid*}
test tap-1.6 {an unknown tap type is refused} \
    -body {refused tap_strap {-length 2 -type x}} \
    -match glob -result {*-type x is not a tap type*}
test tap-1.7 {another kit is refused} \
    -body {refused tap_strap {-length 2 -type p -kit nokit}} \
    -match glob -result {*-kit nokit is not supported*}
test tap-1.8 {a missing type is refused} \
    -body {refused tap_strap {-length 2}} -match glob -result {*missing argument -type*}
test tap-1.9 {a missing length is refused} \
    -body {refused tap_strap {-type n}} -match glob -result {*missing argument -length*}

# substrate_ring and nwell_ring

foreach generator {substrate_ring nwell_ring} {
    test $generator-1.1 "$generator at its 0.56 um inner and 0.3 um ring limits is drawn clean" \
        -body [list drawn $generator {-width 0.56 -height 0.56 -ring 0.3}] -result {drc 0}
    test $generator-1.2 "$generator inner width just below the limit is refused" \
        -body [list refused $generator {-width 0.555 -height 2}] \
        -match glob -result {*-width 0.555 um is below the minimum of 0.56 um*}
    test $generator-1.3 "$generator inner height just below the limit is refused" \
        -body [list refused $generator {-width 2 -height 0.555}] \
        -match glob -result {*-height 0.555 um is below the minimum of 0.56 um*}
    test $generator-1.4 "$generator ring width just below the limit is refused" \
        -body [list refused $generator {-width 2 -height 2 -ring 0.295}] \
        -match glob -result {*-ring 0.295 um is below the minimum of 0.3 um*}
    test $generator-1.5 "$generator size off the grid is refused" \
        -body [list refused $generator {-width 2.0025 -height 2}] \
        -match glob -result {*-width 2.0025 um is off the 0.005 um grid*}
    test $generator-1.6 "$generator in another kit is refused" \
        -body [list refused $generator {-width 2 -height 2 -kit nokit}] \
        -match glob -result {*-kit nokit is not supported*}
    test $generator-1.7 "$generator without a height is refused" \
        -body [list refused $generator {-width 2}] -match glob -result {*missing argument -height*}
    test $generator-1.8 "$generator without a width is refused" \
        -body [list refused $generator {-height 2}] -match glob -result {*missing argument -width*}
}

# delay_cell

test cell-1.1 {a one-stage cell is drawn clean} -body {drawn delay_cell $stage} -result {drc 0}
test cell-1.2 {a four-stage cell is drawn clean} \
    -body {drawn delay_cell [with $stage -stages 4]} -result {drc 0}
test cell-1.3 {zero stages are refused} \
    -body {refused delay_cell [with $stage -stages 0]} \
    -match glob -result {*-stages 0 must be an integer from 1 to 16*}
test cell-1.4 {seventeen stages are refused} \
    -body {refused delay_cell [with $stage -stages 17]} \
    -match glob -result {*-stages 17 must be an integer from 1 to 16*}
test cell-1.5 {a bad load size stops the cell before any part is drawn} \
    -body {refused delay_cell [with $stage -tie_w 0.295]} \
    -match glob -result {switched_load *-tie_w 0.295 um is below the minimum of 0.3 um*}
test cell-1.6 {another kit is refused} \
    -body {refused delay_cell [with $stage -kit nokit]} \
    -match glob -result {*-kit nokit is not supported*}
test cell-1.7 {a missing capacitor length is refused} \
    -body {refused delay_cell [without $stage -cap_l]} \
    -match glob -result {*missing argument -cap_l*}
test cell-1.8 {a cell without load sizes is a chain of inverters, drawn clean} \
    -body {drawn delay_cell {-stages 2 -wn 1.2 -ratio 2 -l 0.13 -fingers 1}} -result {drc 0}
test cell-1.9 {a chain of inverters has no control pins} -body {
    set name [fresh]
    diglap::delay_cell $name -stages 2 -wn 1.2 -ratio 2 -l 0.13 -fingers 1
    lindex [readback $name] 2
} -result [lsort {{in metal3} {out metal2} {vdd metal1} {vss metal1}}]
test cell-1.10 {a switch width without the other load sizes is refused} \
    -body {refused delay_cell {-stages 2 -wn 1.2 -ratio 2 -l 0.13 -fingers 1 -switch_w 1.0}} \
    -match glob -result {*missing argument -cap_w*}

# delay_line

set loaded {stages 2 wn 1.2 ratio 2 l 0.13 fingers 1 cap_w 0.85 cap_l 0.8 switch_w 1.0 tie_w 0.3}
set light {stages 1 wn 1.2 ratio 2 l 0.13 fingers 1 cap_w 0.3 cap_l 0.5 switch_w 0.3 tie_w 0.3}
set chain {stages 2 wn 1.2 ratio 2 l 0.13 fingers 1}
set line_sizes [list a $loaded b $light s $chain]

test line-1.1 {a line of two rows with a chain of inverters at the end is drawn clean} \
    -body {drawn delay_line [list -rows {{a b} {a s}} -sizes $line_sizes]} -result {drc 0}
test line-1.2 {a line of one row is drawn clean} \
    -body {drawn delay_line [list -rows {{b a s}} -sizes $line_sizes]} -result {drc 0}
test line-1.3 {three rows are refused, since the controls leave at two edges only} \
    -body {refused delay_line [list -rows {{a} {b} {a}} -sizes $line_sizes]} \
    -match glob -result {*-rows has 3 rows*1 or 2*}
test line-1.4 {a cell with no sizes is refused} \
    -body {refused delay_line [list -rows {{a x}} -sizes $line_sizes]} \
    -match glob -result {*no sizes for cell x*}
test line-1.5 {an empty row is refused} \
    -body {refused delay_line [list -rows {{a} {}} -sizes $line_sizes]} \
    -match glob -result {*-rows holds an empty row*}
test line-1.6 {another kit is refused} \
    -body {refused delay_line [list -rows {{a}} -sizes $line_sizes -kit nokit]} \
    -match glob -result {*-kit nokit is not supported*}
test line-1.7 {sizes that are not name and value pairs are refused} \
    -body {refused delay_line [list -rows {{a}} -sizes [list a $loaded b]]} \
    -match glob -result {*-sizes must be a list of cell names and their sizes*}
test line-1.8 {a missing row list is refused} \
    -body {refused delay_line [list -sizes $line_sizes]} -match glob -result {*missing argument -rows*}
test line-1.9 {a bad size in one cell stops the line before any part is drawn} \
    -body {refused delay_line [list -rows {{a} {b}} -sizes [list a $loaded b [dict replace $light tie_w 0.295]]]} \
    -match glob -result {switched_load *-tie_w 0.295 um is below the minimum of 0.3 um*}
test line-1.10 {a cell without its capacitor length is refused} \
    -body {refused delay_line [list -rows {{a}} -sizes [list a [dict remove $loaded cap_l]]]} \
    -match glob -result {*cell a: missing argument -cap_l*}

# Pins of a two-row line: in and out at the left edge, one control per
# loaded stage, bottom row first, and both supplies on metal3
test line-2.1 {a two-row line has its pins on the documented layers} -body {
    set name [fresh]
    diglap::delay_line $name -rows {{a b} {s a}} -sizes $line_sizes
    lindex [readback $name] 2
} -result [lsort {{c1 metal2} {c2 metal2} {c3 metal2} {c4 metal2} {c5 metal2} {in metal3} {out metal2} {vdd metal3} {vss metal3}}]

# The controls leave in line order: the first row's at the bottom edge from
# left to right, the second row's at the top edge from right to left
proc control_edges {name count} {
    load $name
    set places {}
    for {set k 1} {$k <= $count} {incr k} {
        findlabel c$k
        lassign [box values] x1 y1 x2 y2
        lappend places [list [expr {$y1 == 0 ? "bottom" : "top"}] $x1]
    }
    select clear
    return $places
}
test line-2.2 {controls run along the bottom edge, then back along the top edge} -body {
    set name [fresh]
    diglap::delay_line $name -rows {{a b} {a}} -sizes $line_sizes
    set places [control_edges $name 5]
    set edges [lmap place $places {lindex $place 0}]
    set x [lmap place $places {lindex $place 1}]
    list $edges [expr {[lindex $x 0] < [lindex $x 1] && [lindex $x 1] < [lindex $x 2]}] \
        [expr {[lindex $x 3] > [lindex $x 4]}]
} -result {{bottom bottom bottom top top} 1 1}

# Pins of a one-row line: in at the left edge, out at the right edge, and
# the supplies on the wide straps outside the rings, in the middle
proc pin_box {name pin} {
    load $name
    findlabel $pin
    units internal
    set box [box values]
    units microns
    select clear
    return $box
}
test line-3.1 {a one-row line has in at the left, out at the right and the supplies in the middle} -body {
    set name [fresh]
    diglap::delay_line $name -rows {{a b s}} -sizes $line_sizes
    lassign [pin_box $name in] in_x1
    units internal
    lassign [lrange [property FIXED_BBOX] 2 3] width height
    units microns
    lassign [pin_box $name in] in_x1
    lassign [pin_box $name out] - - out_x2
    lassign [pin_box $name vss] vss_x1 vss_y1 vss_x2
    lassign [pin_box $name vdd] vdd_x1 - vdd_x2 vdd_y2
    set middle [expr {$width / 2.0}]
    list $in_x1 [expr {$out_x2 == $width}] $vss_y1 [expr {$vdd_y2 == $height}] \
        [expr {abs(($vss_x1 + $vss_x2) / 2.0 - $middle) < $width / 10.0}] \
        [expr {abs(($vdd_x1 + $vdd_x2) / 2.0 - $middle) < $width / 10.0}]
} -result {0 1 0 1 1 1}
test line-3.2 {a line with a tail of unloaded inverters after it is drawn clean} \
    -body {drawn delay_line [list -rows {{a b}} -sizes $line_sizes -tail $chain]} -result {drc 0}
test line-3.3 {a tail with load sizes is refused} \
    -body {refused delay_line [list -rows {{a}} -sizes $line_sizes -tail $loaded]} \
    -match glob -result {*-tail takes unloaded stages only, not -cap_w*}
test line-3.4 {a tail that is not name and value pairs is refused} \
    -body {refused delay_line [list -rows {{a}} -sizes $line_sizes -tail {stages 2 wn}]} \
    -match glob -result {*-tail must be name value pairs*}
test line-3.5 {with a tail, out stays on the line's last stage, left of the tail} -body {
    set plain [fresh]
    diglap::delay_line $plain -rows {{a b}} -sizes $line_sizes
    load $plain
    units internal
    set plain_width [lindex [property FIXED_BBOX] 2]
    units microns
    set name [fresh]
    diglap::delay_line $name -rows {{a b}} -sizes $line_sizes -tail $chain
    lassign [pin_box $name out] - - out_x2
    expr {$out_x2 < $plain_width - [diglap::u 1.0]}
} -result 1

# Contact strips
test strip-1.1 {a contact strip longer than its column is refused} -body {
    set name [fresh]
    diglap::new_cell $name
    catch {diglap::device m1 sg13_lv_nmos 0 0 1.0 0.13 1 top {top 0.9 top 0.9}} message
    set message
} -match glob -result {*contact strip of 0.9 um does not fit a column of 0.86 um*}
test strip-1.2 {a three-finger inverter, drain strips at both ends of the row, is drawn clean} \
    -body {drawn inverter {-wn 1.2 -ratio 2 -l 0.13 -fingers 3}} -result {drc 0}

# matched_pair

set pair {-type sg13_lv_nmos -w 2.0 -l 0.5 -fingers 4}

test pair-1.1 {an NMOS pair with fingers at the 0.3 um limit is drawn clean} \
    -body {drawn matched_pair {-type sg13_lv_nmos -w 0.6 -l 0.13 -fingers 2}} -result {drc 0}
test pair-1.2 {a PMOS pair with fingers at the 0.3 um limit is drawn clean} \
    -body {drawn matched_pair {-type sg13_lv_pmos -w 0.6 -l 0.13 -fingers 2}} -result {drc 0}
test pair-1.3 {fingers just below the limit are refused} \
    -body {refused matched_pair {-type sg13_lv_nmos -w 0.59 -l 0.13 -fingers 2}} \
    -match glob -result {*-w 0.295 um gives fingers of 0.295 um*below the minimum of 0.3 um*}
test pair-1.4 {a width off the grid is refused} \
    -body {refused matched_pair [with $pair -w 2.0025]} \
    -match glob -result {*-w 2.0025 um is off the 0.005 um grid*}
test pair-1.5 {fingers that split the width off the grid are refused} \
    -body {refused matched_pair [with $pair -w 2.0 -fingers 6]} \
    -match glob -result {*in 3 fingers gives fingers of 0.3333 um, off the 0.005 um grid*}
test pair-2.1 {length just below the kit minimum is refused} \
    -body {refused matched_pair [with $pair -l 0.125]} \
    -match glob -result {*-l 0.125 um is below the minimum of 0.13 um*}
test pair-2.2 {the reference pair with long channels is drawn clean} \
    -body {drawn matched_pair $pair} -result {drc 0}
test pair-3.1 {an odd finger count is refused} \
    -body {refused matched_pair [with $pair -fingers 3]} \
    -match glob -result {*-fingers 3 must be even*}
test pair-3.2 {sixteen fingers, the upper limit, are drawn clean} \
    -body {drawn matched_pair {-type sg13_lv_nmos -w 4.8 -l 0.13 -fingers 16}} -result {drc 0}
test pair-3.3 {eighteen fingers are refused} \
    -body {refused matched_pair [with $pair -w 5.4 -fingers 18]} \
    -match glob -result {*-fingers 18 must be an integer from 2 to 16*}
test pair-3.4 {zero fingers are refused} \
    -body {refused matched_pair [with $pair -fingers 0]} \
    -match glob -result {*-fingers 0 must be an integer from 2 to 16*}
test pair-4.1 {a thick-oxide device is refused} \
    -body {refused matched_pair [with $pair -type sg13_hv_nmos]} \
    -match glob -result {*-type sg13_hv_nmos is not a supported device type, use sg13_lv_nmos or sg13_lv_pmos*}
test pair-4.2 {another kit is refused} \
    -body {refused matched_pair [with $pair -kit nokit]} \
    -match glob -result {*-kit nokit is not supported*}
test pair-4.3 {a ring narrower than 0.3 um is refused} \
    -body {refused matched_pair [with $pair -ring 0.295]} \
    -match glob -result {*-ring 0.295 um is below the minimum of 0.3 um*}
foreach key {type w l fingers} {
    test pair-5.$key "a missing -$key is refused" \
        -body [list refused matched_pair [without $pair -$key]] \
        -match glob -result "*missing argument -$key*"
}

# dummy_row

set row {-type sg13_lv_pmos -w 1.0 -l 0.13 -count 3}

test row-1.1 {an NMOS row at the 0.3 um width limit is drawn clean} \
    -body {drawn dummy_row {-type sg13_lv_nmos -w 0.3 -l 0.13 -count 2}} -result {drc 0}
test row-1.2 {a PMOS row at the 0.3 um width limit is drawn clean} \
    -body {drawn dummy_row {-type sg13_lv_pmos -w 0.3 -l 0.13 -count 2}} -result {drc 0}
test row-1.3 {a width just below the limit is refused} \
    -body {refused dummy_row [with $row -w 0.295]} \
    -match glob -result {*-w 0.295 um gives fingers of 0.295 um*below the minimum of 0.3 um*}
test row-1.4 {two fingers that split the width off the grid are refused} \
    -body {refused dummy_row [with $row -w 1.005 -fingers 2]} \
    -match glob -result {*-w 1.005 um in 2 fingers gives fingers of 0.5025 um, off the 0.005 um grid*}
test row-1.5 {two-finger devices are drawn clean} \
    -body {drawn dummy_row [with $row -w 2.0 -fingers 2]} -result {drc 0}
test row-2.1 {one device, the lower limit, is drawn clean} \
    -body {drawn dummy_row [with $row -count 1]} -result {drc 0}
test row-2.2 {sixteen devices, the upper limit, are drawn clean} \
    -body {drawn dummy_row [with $row -count 16]} -result {drc 0}
test row-2.3 {seventeen devices are refused} \
    -body {refused dummy_row [with $row -count 17]} \
    -match glob -result {*-count 17 must be an integer from 1 to 16*}
test row-2.4 {zero devices are refused} \
    -body {refused dummy_row [with $row -count 0]} \
    -match glob -result {*-count 0 must be an integer from 1 to 16*}
test row-2.5 {seventeen fingers are refused} \
    -body {refused dummy_row [with $row -w 5.1 -fingers 17]} \
    -match glob -result {*-fingers 17 must be an integer from 1 to 16*}
test row-3.1 {length just below the kit minimum is refused} \
    -body {refused dummy_row [with $row -l 0.125]} \
    -match glob -result {*-l 0.125 um is below the minimum of 0.13 um*}
test row-3.2 {a thick-oxide device is refused} \
    -body {refused dummy_row [with $row -type sg13_hv_pmos]} \
    -match glob -result {*-type sg13_hv_pmos is not a supported device type*}
test row-3.3 {another kit is refused} \
    -body {refused dummy_row [with $row -kit nokit]} \
    -match glob -result {*-kit nokit is not supported*}
foreach key {type w l count} {
    test row-4.$key "a missing -$key is refused" \
        -body [list refused dummy_row [without $row -$key]] \
        -match glob -result "*missing argument -$key*"
}

# Test instances

source $root/layout/instances.tcl
foreach name [lsort [array names diglap::instances]] {
    test instance-$name "the test instance $name is drawn clean" -body {
        diglap::test_instance $name
        drc_count $name
    } -result {drc 0}
}

# Pins and sizes against doc/primitives.md

# Two instances side by side at a pitch, checked with Magic's DRC. The
# two-row primitives tile inside a substrate ring and an n-well ring, placed
# as doc/primitives.md describes, 0.35 um beyond the cores at the sides.
proc tiled {primitive arguments pitch} {
    set name [fresh]
    diglap::$primitive $name {*}$arguments
    set x 0
    set y 0
    set rings {}
    if {$primitive in {inverter switched_load nand2 nor2 latch transmission_gate}} {
        set f [dict get [diglap::${primitive}_args [fresh] $arguments] rows]
        set r [diglap::u 0.36]
        set side [diglap::u 0.35]
        set inner [diglap::um [expr {2 * [diglap::u $pitch] + 2 * $side}]]
        set substrate [fresh]
        set well [fresh]
        diglap::substrate_ring $substrate -width $inner -height [diglap::um [dict get $f nrow]]
        diglap::nwell_ring $well -width $inner -height [diglap::um [dict get $f prow]]
        set rings [list $substrate 0 $well [expr {[dict get $f nrow] + [dict get $f gap]}]]
        set x [expr {$r + $side}]
        set y $r
    }
    set parent [fresh]
    diglap::new_cell $parent
    foreach {ring ring_y} $rings {
        diglap::place $ring 0 $ring_y
    }
    diglap::place $name $x $y
    diglap::place $name [expr {$x + [diglap::u $pitch]}] $y
    return [drc_count $parent]
}

set index 0
foreach row [documented] {
    lassign $row primitive arguments width height pitch pins
    incr index
    test doc-$index "$primitive $arguments matches doc/primitives.md" -body {
        set name [fresh]
        set drawn [diglap::$primitive $name {*}$arguments]
        list {*}[readback $name] [diglap::um [dict get $drawn pitch]]
    } -result [list $width $height $pins $pitch]
    test tile-$index "two $primitive $arguments at the documented pitch are drawn clean" \
        -body [list tiled $primitive $arguments $pitch] -result {drc 0}
}

# An n-well ring 5 nm nearer than its pitch breaks the n-well spacing
test tile-nwell-1 {two n-well rings 5 nm nearer than the documented pitch are refused by DRC} \
    -body {tiled nwell_ring {-width 3 -height 2 -ring 0.36} 4.815} -match glob -result {drc [1-9]*}

# Centroids of the two devices of a matched pair, from the segment cells
proc centroids {name} {
    load $name
    set centres {}
    foreach instance {m1 m2 m3 m4} {
        select cell $instance
        lassign [box values] x1 y1 x2 y2
        lappend centres [expr {($x1 + $x2) / 2.0}]
    }
    select clear
    lassign $centres a1 b1 b2 a2
    return [list [diglap::fmt [expr {($a1 + $a2) / 2}]] [diglap::fmt [expr {($b1 + $b2) / 2}]]]
}

test pair-6.1 {both devices of the reference pair have their centroid at 7.74 um, as doc/primitives.md gives} -body {
    set name [fresh]
    diglap::matched_pair $name {*}$pair
    centroids $name
} -result {7.74 7.74}
test pair-6.2 {both devices of a PMOS pair of six fingers share one centroid} -body {
    set name [fresh]
    diglap::matched_pair $name -type sg13_lv_pmos -w 1.8 -l 0.13 -fingers 6
    lassign [centroids $name] a b
    expr {$a == $b}
} -result 1

# Stage control: control_slice, change_bit and line_control

source $root/layout/sizes.tcl
source $root/layout/control.tcl
set slice_sizes [list -strobe $diglap::control(strobe) -latch $diglap::control(latch) \
    -buffer $diglap::control(buffer) -driver $diglap::control(driver)]
set change_sizes [list -delay $diglap::control(delay) -gate $diglap::control(gate)]

# Height of a cell's abutment box in internal units
proc box_height {name} {
    load $name
    units internal
    set height [lindex [property FIXED_BBOX] 3]
    units microns
    return $height
}

test slice-1.1 {a control slice of the project's sizes is drawn clean} \
    -body {drawn control_slice $slice_sizes} -result {drc 0}
test slice-1.2 {a control slice has its pins on the documented layers} -body {
    set name [fresh]
    diglap::control_slice $name {*}$slice_sizes
    lindex [readback $name] 2
} -result [lsort {{c metal2} {d metal2} {sin metal3} {sout metal2} {vdd metal1} {vss metal1}}]
test slice-1.3 {a control slice takes c out at the bottom edge and d in at the top edge} -body {
    set name [fresh]
    diglap::control_slice $name {*}$slice_sizes
    lassign [pin_box $name c] - c_y1
    lassign [pin_box $name d] - - - d_y2
    list $c_y1 [expr {$d_y2 == [box_height $name]}]
} -result {0 1}
test slice-1.4 {a latch without wn is refused} \
    -body {refused control_slice [with $slice_sizes -latch {ratio 2 l 0.13}]} \
    -match glob -result {*latch has no size wn*}
test slice-1.5 {a size that no primitive takes is refused} \
    -body {refused control_slice [with $slice_sizes -strobe {wn 0.5 ratio 2 l 0.13 stages 2}]} \
    -match glob -result {*unknown size stages in strobe*}
test slice-1.6 {a driver whose fingers fall below 0.3 um is refused} \
    -body {refused control_slice [with $slice_sizes -driver {wn 0.5 ratio 2 l 0.13 fingers 2}]} \
    -match glob -result {*NMOS fingers of 0.25 um*below the minimum of 0.3 um*}
test slice-1.7 {a control slice in another kit is refused} \
    -body {refused control_slice [concat $slice_sizes -kit nokit]} \
    -match glob -result {*-kit nokit is not supported*}

test change-1.1 {a change detector of the project's sizes is drawn clean} \
    -body {drawn change_bit $change_sizes} -result {drc 0}
test change-1.2 {a change detector of two short delay stages is drawn clean} \
    -body {drawn change_bit [with $change_sizes -delay {wn 0.3 ratio 2 l 0.13 stages 2}]} -result {drc 0}
test change-1.3 {a change detector has a at the bottom edge and x on metal2} -body {
    set name [fresh]
    diglap::change_bit $name {*}$change_sizes
    lassign [pin_box $name a] - a_y1
    list [lindex [readback $name] 2] $a_y1
} -result [list [lsort {{a metal2} {vdd metal1} {vss metal1} {x metal2}}] 0]
test change-1.4 {an odd number of delay stages is refused} \
    -body {refused change_bit [with $change_sizes -delay {wn 0.3 ratio 2 l 0.13 stages 3}]} \
    -match glob -result {*even number of stages*not 3*}
test change-1.5 {a delay without its stage count is refused} \
    -body {refused change_bit [with $change_sizes -delay {wn 0.3 ratio 2 l 0.13}]} \
    -match glob -result {*delay has no size stages*}
test change-1.6 {a gate without l is refused} \
    -body {refused change_bit [with $change_sizes -gate {wn 0.5 ratio 2}]} \
    -match glob -result {*gate has no size l*}

set control_args [list -sizes [array get diglap::control] -gates $diglap::control_gates \
    -sources [diglap::control_sources] -order [diglap::strobe_order]]

# Draw a line_control with cells of its own; returns its name and dict
proc control_drawn {arguments} {
    set name [fresh]
    set drawn [diglap::line_control $name {*}$arguments -slice [fresh] -change [fresh]]
    return [list $name $drawn]
}

# The project's line_control, drawn once for the tests of its pins
proc project_control {} {
    if {![info exists ::project_control]} {
        set ::project_control [control_drawn $::control_args]
    }
    return $::project_control
}

# Names c1 to cN, or another prefix
proc numbered {prefix count} {
    set names {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend names $prefix$k
    }
    return $names
}

# Label boxes in a cell in internal units, "" where a label is missing
proc label_boxes {name labels} {
    load $name
    units internal
    set boxes {}
    foreach label $labels {
        box values 0 0 0 0
        catch {findlabel $label}
        set box [box values]
        lappend boxes [expr {$box eq {0 0 0 0} ? "" : $box}]
    }
    units microns
    select clear
    return $boxes
}

set control_count [llength [diglap::control_sources]]
set code_pins {code0 code1 code2 code3 code4 code5 code6 code7}

test control-1.1 {the project's line_control is drawn clean} -body {
    lassign [project_control] name
    drc_count $name
} -result {drc 0}
test control-1.2 {line_control has its pins on the documented layers} -body {
    lassign [project_control] name
    lindex [readback $name] 2
} -result [lsort [concat [lmap pin [concat $code_pins rst [numbered c $control_count]] {list $pin metal2}] \
    {{vdd metal3} {vss metal3}}]]
test control-1.3 {the code bits and rst enter at the bottom edge, the controls leave at the top edge} -body {
    lassign [project_control] name
    set height [box_height $name]
    set bottom [lsort -unique [lmap box [label_boxes $name [concat $::code_pins rst]] {lindex $box 1}]]
    set top [lsort -unique [lmap box [label_boxes $name [numbered c $::control_count]] {lindex $box 3}]]
    list $bottom [expr {$top eq $height}]
} -result {0 1}
test control-1.4 {c1 to c37 lie in order along the top edge} -body {
    lassign [project_control] name
    set xs [lmap box [label_boxes $name [numbered c $::control_count]] {lindex $box 0}]
    expr {$xs eq [lsort -integer -increasing $xs] && [llength [lsort -unique $xs]] == $::control_count}
} -result 1
test control-1.5 {every strobe tap and the strobe are labelled in the top cell} -body {
    lassign [project_control] name
    llength [lsearch -all -exact [label_boxes $name [concat [numbered tap $::control_count] strobe]] ""]
} -result 0
test control-1.6 {the strobe runs in strobe_order, each step to the neighbouring control in the other row} -body {
    lassign [project_control] name drawn
    set order [diglap::strobe_order]
    set steps [lmap link [dict get $drawn links] {lrange $link 0 1}]
    set boxes [label_boxes $name [lmap control $order {string map {c tap} $control}]]
    set alternate 1
    foreach one [lrange $boxes 0 end-1] two [lrange $boxes 1 end] {
        if {[lindex $one 1] == [lindex $two 1]} {
            set alternate 0
        }
    }
    list [expr {$steps eq [lmap from [lrange $order 0 end-1] to [lrange $order 1 end] {list $from $to}]}] $alternate
} -result {1 1}
test control-1.7 {every strobe step is drawn with the same length} -body {
    lassign [project_control] name drawn
    llength [lsort -unique [lmap link [dict get $drawn links] {lindex $link 2}]]
} -result 1
test control-1.8 {a forward strobe is drawn clean, enters at c1 and ends at c37} -body {
    lassign [control_drawn [with $control_args -order [lreverse [diglap::strobe_order]]]] name drawn
    set strobe [lindex [label_boxes $name strobe] 0 0]
    set c1 [lindex [label_boxes $name c1] 0 0]
    list [drc_count $name] [lindex [dict get $drawn links] 0 0] [lindex [dict get $drawn links] end 1] \
        [expr {abs($strobe - $c1) < [dict get $drawn pitch]}]
} -result {{drc 0} c1 c37 1}
test control-2.1 {an unknown source signal is refused} -body {
    refused line_control [with $control_args -sources [lreplace [diglap::control_sources] 4 4 t9]]
} -match glob -result {*unknown source signal t9 for c5; a stage follows code0 to code7 or a decoder output*}
test control-2.2 {sizes without the latch are refused} -body {
    refused line_control [with $control_args -sizes [dict remove [array get diglap::control] latch]]
} -match glob -result {*-sizes has no sizes for latch*}
test control-2.10 {sizes without the buffer are refused} -body {
    refused line_control [with $control_args -sizes [dict remove [array get diglap::control] buffer]]
} -match glob -result {*-sizes has no sizes for buffer*}
test control-2.3 {a strobe that skips a control is refused} -body {
    refused line_control [with $control_args -order [lreplace [diglap::strobe_order] 1 2 c35 c36]]
} -match glob -result {*the strobe steps from c37 to c35*neighbour*}
test control-2.4 {a strobe that leaves out a control is refused} -body {
    refused line_control [with $control_args -order [lrange [diglap::strobe_order] 0 end-1]]
} -match glob -result {*-order must name each of c1 to c37 once*}
test control-2.5 {a latch too narrow for the kit stops line_control before any cell is drawn} -body {
    refused line_control [with $control_args -sizes [dict replace [array get diglap::control] latch {wn 0.25 ratio 2 l 0.13}]]
} -match glob -result {latch *-wn 0.25 um is below the minimum of 0.3 um*}
test control-2.6 {line_control in another kit is refused} \
    -body {refused line_control [concat $control_args -kit nokit]} \
    -match glob -result {*-kit nokit is not supported*}
test control-2.7 {a gate kind that the decoder does not draw is refused} -body {
    refused line_control [with $control_args -gates [concat $diglap::control_gates {xor2 x9 {code0 code1} odd}]]
} -match glob -result {*gate x9 is a xor2, but the decoder draws inv, nand2 and nor2 only*}
test control-2.8 {a gate with the wrong number of inputs is refused} -body {
    refused line_control [with $control_args -gates [concat $diglap::control_gates {nand2 x9 code0 odd}]]
} -match glob -result {*gate x9, a nand2, has 1 inputs*}
test control-2.9 {a stage that follows t4 takes code7, as the schematic does} -body {
    set nets [dict get [diglap::line_control_args [fresh] [concat $control_args -slice [fresh] -change [fresh]]] nets]
    lsort -unique [lmap source [diglap::control_sources] net $nets {expr {$source eq "t4" ? $net : [continue]}}]
} -result code7

# Swap and output drivers: output_row
source $root/layout/divider.tcl
set output_args [list -sizes [array get diglap::swap] -gates $diglap::swap_gates -phases $diglap::phases]

test output-1.1 {lo_output of the project's sizes is drawn clean} \
    -body {drawn output_row $output_args} -result {drc 0}
test output-1.2 {the tracks on each side of the row lie at least one pitch apart} -body {
    set heights [dict values [dict get [diglap::output_row [fresh] {*}$output_args] heights]]
    set heights [lsort -integer -unique $heights]
    set closest ""
    foreach low [lrange $heights 0 end-1] high [lrange $heights 1 end] {
        set gap [expr {$high - $low}]
        if {$closest eq "" || $gap < $closest} {
            set closest $gap
        }
    }
    expr {$closest >= [diglap::u 0.84]}
} -result 1
test output-1.3 {a track pitch below the metal2 pitch is refused} \
    -body {refused output_row [concat $output_args -pitch 0.4]} \
    -match glob -result {*-pitch 0.4 um is below the minimum of 0.42 um*}
test output-1.4 {a track pitch off the grid is refused} \
    -body {refused output_row [concat $output_args -pitch 0.843]} \
    -match glob -result {*-pitch 0.843 um is off the*grid*}
test output-1.5 {more than 16 tracks on a side are refused} \
    -body {refused output_row [concat $output_args -pitch 0.84 -tracks 17]} \
    -match glob -result {*-tracks*}
test output-1.6 {output_row in another kit is refused} \
    -body {refused output_row [concat $output_args -kit nokit]} \
    -match glob -result {*-kit nokit is not supported*}

# Closing count
set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests 1
puts "$passed passed, $failed failed"
if {$failed > 0 || $passed == 0} {
    exit 1
}
exit 0
