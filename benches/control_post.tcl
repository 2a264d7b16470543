# Post script of control_codes and control_strobe
#
#   tclsh benches/control_post.tcl -bench codes|strobe [-dir DIR] [-sizes FILE]
#       [-start 400e-12] [-code_time 400e-12] [-long_time 1000e-12]
#
# Reads DIR/control_<bench>.txt (DIR defaults to $SIGNOFF_DIR). The stage
# that each control drives, and the signal it must follow, come from
# layout/sizes.tcl (diglap::control_sources, diglap::strobe_order).
#
# codes: every latch is transparent and the codes follow each other from
# start, each lasting code_time, or long_time for the codes 32, 64 and so on
# at which code7..5 changes. Each control is read 15 ps before the next
# code and compared with its expected level. The code bits read at that time
# must give k, or the run fails. Prints thermometer_errors, the number of
# controls at the wrong level summed over all codes, and codes.
#
# strobe: the code steps once, from 31 to 224. Every tap must rise once
# after the step, in strobe order, and every control must reach its new
# level, or the run fails. Prints strobe_step_ps, the shortest time between
# successive taps, strobe_span_ps, the first tap to the last,
# control_edge_ps, the slowest 10 to 90% edge of a control, and
# control_delay_ps, the step to the last control's crossing of vdd/2.

set post_name control_post
source [file join [file dirname [file normalize [info script]]] waves.tcl]

proc read_options {arguments} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    array set options [parse_options $arguments [list -bench "" -dir "" -sizes [file join $root layout sizes.tcl] \
        -start 400e-12 -code_time 400e-12 -long_time 1000e-12]]
    if {$options(-bench) ni {codes strobe}} {
        stop "-bench must be codes or strobe, not '$options(-bench)'"
    }
    foreach name {-start -code_time -long_time} {
        if {![string is double -strict $options($name)] || $options($name) <= 0} {
            stop "$name $options($name) must be a positive number of seconds"
        }
    }
    return [array get options]
}

# The sources of the controls and the strobe order from the sizes
proc read_sizes {path} {
    if {![file exists $path]} {
        stop "$path is missing"
    }
    namespace eval ::diglap {}
    if {[catch {uplevel #0 [list source $path]} message]} {
        stop "$path: $message"
    }
    if {[catch {list [diglap::control_sources] [diglap::strobe_order]} result]} {
        stop "$path: $result"
    }
    return $result
}

# Start of code k in the codes bench
proc code_at {options k} {
    array set opt $options
    set longer [expr {$k > 0 ? ($k - 1) / 32 : 0}]
    return [expr {$opt(-start) + $k * $opt(-code_time) + $longer * ($opt(-long_time) - $opt(-code_time))}]
}

# Expected level of a control that follows source at a code
proc expected {source code} {
    if {[regexp {^code([0-4])$} $source -> bit]} {
        return [expr {($code >> $bit) & 1}]
    }
    if {[regexp {^t([1-7])$} $source -> line]} {
        return [expr {($code >> 5) >= $line}]
    }
    stop "unknown control source $source"
}

# Value of a wave at time t, interpolated
proc value_at {times wave t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        stop "time [format %.4g $t] s lies outside the run"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $wave $low]
    set v1 [lindex $wave $high]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

proc figure {name value} {
    return [format "%s = %.4f" $name $value]
}

proc codes {options sources} {
    array set opt $options
    set count [llength $sources]
    set names {v(vdd)}
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend names v(code$bit)
    }
    for {set k 1} {$k <= $count} {incr k} {
        lappend names v(c$k)
    }
    array set data [read_columns [file join $opt(-dir) control_codes.txt] $names]
    set times $data(time)
    set vdd [lindex [set data(v(vdd))] end]
    if {$vdd <= 0} {
        stop "v(vdd) is $vdd at the end of the run"
    }
    set level [expr {$vdd / 2}]
    set errors 0
    for {set code 0} {$code < 256} {incr code} {
        set t [expr {[code_at $options [expr {$code + 1}]] - 15e-12}]
        set read 0
        for {set bit 0} {$bit < 8} {incr bit} {
            if {[value_at $times [set data(v(code$bit))] $t] > $level} {
                incr read [expr {1 << $bit}]
            }
        }
        if {$read != $code} {
            stop "the code bits give $read at [format %.1f [expr {$t * 1e12}]] ps, where code $code is due"
        }
        set k 0
        foreach source $sources {
            incr k
            set high [expr {[value_at $times [set data(v(c$k))] $t] > $level}]
            if {$high != [expected $source $code]} {
                incr errors
                if {$errors <= 10} {
                    puts stderr "control_post: code $code: c$k, which follows $source, is [expr {$high ? "high" : "low"}]"
                }
            }
        }
    }
    puts [join [list "thermometer_errors = $errors" "codes = 256"] \n]
}

# First crossing of level after t in the given direction (1 rising)
proc first_crossing {times wave level after direction} {
    foreach edge [crossings $times $wave $level] {
        lassign $edge t sense
        if {$t > $after && $sense == $direction} {
            return $t
        }
    }
    return ""
}

proc strobe {options sources order} {
    array set opt $options
    set count [llength $sources]
    set names {v(vdd) v(code7)}
    for {set k 1} {$k <= $count} {incr k} {
        lappend names v(xctl.tap$k)
    }
    for {set k 1} {$k <= $count} {incr k} {
        lappend names v(c$k)
    }
    array set data [read_columns [file join $opt(-dir) control_strobe.txt] $names]
    set times $data(time)
    set vdd [lindex [set data(v(vdd))] end]
    if {$vdd <= 0} {
        stop "v(vdd) is $vdd at the end of the run"
    }
    set level [expr {$vdd / 2}]
    set steps [crossings $times [set data(v(code7))] $level]
    if {[llength $steps] != 1 || [lindex $steps 0 1] != 1} {
        stop "code7 must rise once, and crosses vdd/2 [llength $steps] times"
    }
    set step [lindex $steps 0 0]

    # Taps in strobe order
    set previous ""
    set shortest ""
    foreach control $order {
        set index [string range $control 1 end]
        set t [first_crossing $times [set data(v(xctl.tap$index))] $level $step 1]
        if {$t eq ""} {
            stop "tap$index does not rise after the code step"
        }
        if {$previous ne ""} {
            set gap [expr {$t - $previous}]
            if {$shortest eq "" || $gap < $shortest} {
                set shortest $gap
            }
        } else {
            set first $t
        }
        set previous $t
    }
    if {$shortest eq ""} {
        stop "the strobe order holds one tap, so no step between taps"
    }

    # Control edges, old and new levels
    set slowest ""
    set last ""
    set end [lindex $times end]
    set k 0
    foreach source $sources {
        incr k
        set wave [set data(v(c$k))]
        set from [expected $source 31]
        set to [expected $source 224]
        if {([value_at $times $wave $step] > $level) != $from} {
            stop "c$k, which follows $source, is not at its level for code 31 at the step"
        }
        if {([lindex $wave end] > $level) != $to} {
            stop "c$k, which follows $source, does not reach its level for code 224 by the end of the run"
        }
        if {$from == $to} {
            continue
        }
        set low [expr {0.1 * $vdd}]
        set high [expr {0.9 * $vdd}]
        if {$to} {
            set t10 [first_crossing $times $wave $low $step 1]
            set t90 [first_crossing $times $wave $high $step 1]
        } else {
            set t90 [first_crossing $times $wave $high $step 0]
            set t10 [first_crossing $times $wave $low $step 0]
        }
        set edge [expr {abs($t90 - $t10)}]
        if {$slowest eq "" || $edge > $slowest} {
            set slowest $edge
        }
        set middle [first_crossing $times $wave $level $step $to]
        if {$last eq "" || $middle > $last} {
            set last $middle
        }
    }
    if {$slowest eq ""} {
        stop "no control changes between codes 31 and 224"
    }
    puts [join [list [figure strobe_step_ps [expr {$shortest * 1e12}]] \
        [figure strobe_span_ps [expr {($previous - $first) * 1e12}]] \
        [figure control_edge_ps [expr {$slowest * 1e12}]] \
        [figure control_delay_ps [expr {($last - $step) * 1e12}]]] \n]
}

proc main {arguments} {
    set options [read_options $arguments]
    lassign [read_sizes [dict get $options -sizes]] sources order
    if {[llength $order] != [llength $sources]} {
        stop "the strobe order holds [llength $order] controls and the line [llength $sources]"
    }
    if {[dict get $options -bench] eq "codes"} {
        codes $options $sources
    } else {
        strobe $options $sources $order
    }
}

if {[catch {main $argv} reason]} {
    stop "internal error: $reason"
}
