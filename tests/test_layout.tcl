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

# Reference instances from doc/primitives.md: primitive, arguments, width, height, pins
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
        if {[llength $cells] != 5} {
            error "doc/primitives.md: reference row has [llength $cells] columns: $line"
        }
        lassign $cells primitive arguments width height pins
        set pin_list {}
        foreach pin [split $pins ,] {
            lappend pin_list [string trim $pin]
        }
        lappend rows [list $primitive $arguments $width $height [lsort $pin_list]]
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
    -body {drawn inverter [with $inverter -nrow 2.35 -prow 3.55]} -result {drc 0}
test inverter-7.2 {an NMOS row lower than the devices need is refused} \
    -body {refused inverter [with $inverter -nrow 2.345]} \
    -match glob -result {*-nrow 2.345 um is below the 2.35 um that its NMOS devices need*}
test inverter-7.3 {a PMOS row lower than the devices need is refused} \
    -body {refused inverter [with $inverter -prow 3.545]} \
    -match glob -result {*-prow 3.545 um is below the 3.55 um that its PMOS devices need*}
test inverter-7.4 {a gap narrower than two rings and the band is refused} \
    -body {refused inverter [with $inverter -gap 1.695]} \
    -match glob -result {*-gap 1.695 um is below the minimum of 1.7 um*}
test inverter-7.6 {a gap at its 1.7 um minimum is drawn clean} \
    -body {drawn inverter [with $inverter -gap 1.7]} -result {drc 0}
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

# Pins and sizes against doc/primitives.md

set index 0
foreach row [documented] {
    lassign $row primitive arguments width height pins
    test doc-[incr index] "$primitive $arguments matches doc/primitives.md" -body {
        set name [fresh]
        diglap::$primitive $name {*}$arguments
        readback $name
    } -result [list $width $height $pins]
}

# Closing count
set passed $tcltest::numTests(Passed)
set failed $tcltest::numTests(Failed)
tcltest::cleanupTests 1
puts "$passed passed, $failed failed"
if {$failed > 0 || $passed == 0} {
    exit 1
}
exit 0
