# Post script of divider_toggle and rotation
#
#   tclsh benches/divider_post.tcl -bench toggle|rotation [-dir DIR] [-vdd 1.2] [-half 125]
#
# Reads DIR/divider_toggle.txt or DIR/rotation.txt (DIR defaults to
# $SIGNOFF_DIR), whose columns are time, v(clk), the four LO outputs, the
# four divider phases and i(vsense), the supply current of the divider and
# lo_output.
#
# toggle: the clock's half period steps down as benches/divider_timing.tcl
# lists. A step divides when, over four of its last five clock periods and
# the clock period after, every LO output and divider phase crosses vdd/2
# at least twice in each sense, each time again after two clock periods
# within 15%, each LO output swings to within 10% of both rails, and lo_qp,
# lo_in and lo_qn follow each rising lo_ip by a quarter, a half and three
# quarters of two clock periods within a tenth. Prints min_half_period_ps,
# the shortest half period below which no longer one fails, and
# divider_current_ma, the mean supply current over four periods of the
# first step (2LO 4 GHz). A first step that does not divide fails the run.
#
# rotation: the clock's half period is -half in ps ($SIGNOFF_HALF, else
# 125), and every window follows it. Prints swing_pct first, the least
# reach of an LO output towards either rail, min(high, vdd - low) in
# percent of vdd, over every whole LO period of each rotation's window.
# Then lo_qp, lo_in and lo_qn are scored against 90, 180 and 270 degrees
# after each rising lo_ip, and the delay from a rising div_ip to the next
# rising lo_ip against the same delay in rotation 00 plus the rotation's
# added delay. The rotation-00 delay must lie between 0 and a quarter LO
# period, and its distance outside counts as error. Prints each rotation's
# delay and order_error_deg, the worst of these. Where the outputs are too
# far from dividing for the order to be scored, the reason is printed in
# their place and the script still exits 0, so that the swing is kept.

set post_name divider_post
set here [file dirname [file normalize [info script]]]
source [file join $here waves.tcl]
source [file join $here divider_timing.tcl]

set columns {v(clk) v(lo_ip) v(lo_qp) v(lo_in) v(lo_qn) v(div_ip) v(div_qp) v(div_in) v(div_qn) i(vsense)}
set names {clk lo_ip lo_qp lo_in lo_qn div_ip div_qp div_in div_qn current}
set outputs {lo_ip lo_qp lo_in lo_qn}
set phases {div_ip div_qp div_in div_qn}

proc read_options {arguments} {
    global env
    set vdd [expr {[info exists env(SIGNOFF_VDD)] ? $env(SIGNOFF_VDD) : 1.2}]
    set half [expr {[info exists env(SIGNOFF_HALF)] ? $env(SIGNOFF_HALF) : $::rotation_half}]
    array set options [parse_options $arguments [list -bench "" -dir "" -vdd $vdd -half $half]]
    if {$options(-bench) ni {toggle rotation}} {
        stop "-bench is '$options(-bench)', expected toggle or rotation"
    }
    if {![string is double -strict $options(-vdd)] || $options(-vdd) <= 0} {
        stop "-vdd $options(-vdd) must be a positive number of volts"
    }
    if {![string is double -strict $options(-half)] || $options(-half) <= 0} {
        stop "-half '$options(-half)' must be a positive number of ps"
    }
    return [array get options]
}

# The columns of a run's file under the short names
proc read_run {path} {
    global columns names
    set data [read_columns $path $columns]
    set result [dict create time [dict get $data time]]
    foreach column $columns name $names {
        dict set result $name [dict get $data $column]
    }
    return $result
}

proc figure {name value} {
    return [format "%s = %.3f" $name $value]
}

# Times of the crossings of one sense (1 rising, 0 falling) within from..to
proc edges {crossings sense from to} {
    set result {}
    foreach crossing $crossings {
        lassign $crossing t direction
        if {$direction == $sense && $t >= $from && $t < $to} {
            lappend result $t
        }
    }
    return $result
}

# First time in a sorted list after t, or nothing
proc next_after {times t} {
    foreach time $times {
        if {$time > $t} {
            return $time
        }
    }
    return ""
}

# Lowest and highest value of a wave within from..to
proc swing {times wave from to} {
    set low ""
    set high ""
    foreach t $times v $wave {
        if {$t < $from || $t >= $to} {
            continue
        }
        if {$low eq "" || $v < $low} {
            set low $v
        }
        if {$high eq "" || $v > $high} {
            set high $v
        }
    }
    return [list $low $high]
}

# Mean of a wave over from..to by the trapezoid rule
proc mean {times wave from to} {
    set area 0.0
    set previous_t ""
    foreach t $times v $wave {
        if {$previous_t ne "" && $t > $from && $previous_t < $to} {
            set t0 [expr {max($previous_t, $from)}]
            set t1 [expr {min($t, $to)}]
            set area [expr {$area + 0.5 * ($previous_v + $v) * ($t1 - $t0)}]
        }
        set previous_t $t
        set previous_v $v
    }
    return [expr {$area / ($to - $from)}]
}

# Why the outputs do not divide with half period half over from..to, or nothing
proc judge {data_name half from to vdd} {
    upvar $data_name data
    global outputs phases
    set level [expr {$vdd / 2}]
    set times $data(time)
    set period [expr {4 * $half}]
    foreach name [concat $outputs $phases] {
        set crossings [crossings $times $data($name) $level]
        set cross($name) $crossings
        foreach sense {1 0} word {rising falling} {
            set times_of [edges $crossings $sense $from [expr {$to + $half * 2}]]
            if {[llength $times_of] < 2} {
                return "$name crosses [llength $times_of] times $word in five clock periods, fewer than 2"
            }
            foreach earlier [lrange $times_of 0 end-1] later [lrange $times_of 1 end] {
                set spacing [expr {($later - $earlier) / $period}]
                if {abs($spacing - 1) > 0.15} {
                    return "$name crosses $word again after [format %.2f $spacing] of two clock periods"
                }
            }
        }
    }
    foreach name $outputs {
        lassign [swing $times $data($name) $from $to] low high
        if {$low > 0.1 * $vdd || $high < 0.9 * $vdd} {
            return "$name swings only from [format %.2f $low] to [format %.2f $high] V"
        }
    }
    lassign [edges $cross(lo_ip) 1 $from [expr {$to + $half * 2}]] first second
    foreach name [lrange $outputs 1 end] share {0.25 0.5 0.75} {
        set later [edges $cross($name) 1 $first [expr {$to + $period}]]
        foreach start [list $first $second] {
            set t [next_after $later $start]
            if {$t eq ""} {
                return "no rising $name after lo_ip at [format %.1f [expr {$start * 1e12}]] ps"
            }
            set fraction [expr {($t - $start) / $period}]
            if {abs($fraction - $share) > 0.1} {
                return "$name follows lo_ip by [format %.3f $fraction] of the LO period, not $share"
            }
        }
    }
    return ""
}

proc toggle {options} {
    array set opt $options
    global toggle_halves toggle_first toggle_periods
    array set data [read_run [file join $opt(-dir) divider_toggle.txt]]
    set times $data(time)
    set level [expr {$opt(-vdd) / 2}]

    # Each source period starts a falling clk edge
    set falls [edges [crossings $times $data(clk) $level] 0 0 [lindex $times end]]
    set expected [expr {[llength [toggle_periods]] / 2}]
    if {[llength $falls] < $toggle_first} {
        stop "clk falls [llength $falls] times, fewer than the $toggle_first periods of the first step"
    }

    # Judge four periods of each step, from a half period after the start
    # of its fifth period from the end, so that the outputs of the next
    # step's first clock edge stay out
    set end 0
    set count $toggle_first
    set shortest ""
    set current ""
    foreach half $toggle_halves {
        set h [expr {$half * 1e-12}]
        incr end $count
        set count $toggle_periods
        if {$end > [llength $falls]} {
            set reason "clk falls [llength $falls] times of $expected, so this step is not clocked"
        } else {
            set from [expr {[lindex $falls [expr {$end - 5}]] + $h}]
            set to [expr {$from + 8 * $h}]
            set reason [judge data $h $from $to $opt(-vdd)]
        }
        if {$current eq ""} {
            if {$reason ne ""} {
                stop "the first step, a half period of $half ps, does not divide: $reason"
            }
            set current [mean $times $data(current) [expr {$from - $h}] [expr {$to - $h}]]
            if {$current <= 0} {
                stop "the supply current of the first step is [format %.3g $current] A, not positive"
            }
        }
        if {$reason ne ""} {
            puts "fails at a half period of $half ps: $reason"
            break
        }
        set shortest $half
    }
    puts [figure min_half_period_ps $shortest]
    puts [figure divider_current_ma [expr {$current * 1e3}]]
}

# Phase in degrees wrapped into -180..180
proc wrap {degrees} {
    set value [expr {fmod($degrees + 180.0, 360.0)}]
    if {$value < 0} {
        set value [expr {$value + 360.0}]
    }
    return [expr {$value - 180.0}]
}

# Least reach of the LO outputs towards either rail, in percent of vdd,
# over every whole LO period within from..to
proc least_reach {data_name from to period vdd} {
    upvar $data_name data
    global outputs
    set count [expr {int(floor(($to - $from) / $period + 1e-6))}]
    set least ""
    foreach name $outputs {
        for {set n 0} {$n < $count} {incr n} {
            set start [expr {$from + $n * $period}]
            lassign [swing $data(time) $data($name) $start [expr {$start + $period}]] low high
            if {$low eq ""} {
                stop "$name has no sample in the LO period from [format %.3f [expr {$start * 1e9}]] ns"
            }
            set reach [expr {100.0 * min($high, $vdd - $low) / $vdd}]
            if {$least eq "" || $reach < $least} {
                set least $reach
            }
        }
    }
    return $least
}

# Order error and each rotation's delay, or why they cannot be scored
proc order {cross_name half} {
    upvar $cross_name cross
    global outputs
    set period [expr {4 * $half * 1e-12}]
    set worst 0.0
    set delays {}
    for {set k 0} {$k < 4} {incr k} {
        lassign [rotation_judged $k $half] from to
        set from [expr {$from * 1e-9}]
        set to [expr {$to * 1e-9}]
        set rises [edges $cross(lo_ip) 1 $from $to]
        if {[llength $rises] < 2} {
            return [list reason "rotation $k: lo_ip rises [llength $rises] times in its window"]
        }
        set spacing [expr {([lindex $rises end] - [lindex $rises 0]) / ([llength $rises] - 1)}]
        if {abs($spacing / $period - 1) > 0.02} {
            return [list reason "rotation $k: lo_ip repeats every [format %.1f [expr {$spacing * 1e12}]] ps, not two clock periods"]
        }

        # Order of the outputs after lo_ip
        foreach name [lrange $outputs 1 end] share {0.25 0.5 0.75} {
            set later [edges $cross($name) 1 $from [expr {$to + $period}]]
            foreach start $rises {
                set t [next_after $later $start]
                if {$t eq ""} {
                    return [list reason "rotation $k: no rising $name after lo_ip at [format %.1f [expr {$start * 1e12}]] ps"]
                }
                set error [expr {abs(360.0 * (($t - $start) / $period - $share))}]
                set worst [expr {max($worst, $error)}]
            }
        }

        # Delay from the divider's I+ to lo_ip
        set each {}
        set later [edges $cross(lo_ip) 1 $from [expr {$to + $period}]]
        foreach start [edges $cross(div_ip) 1 $from $to] {
            set t [next_after $later $start]
            if {$t eq ""} {
                return [list reason "rotation $k: no rising lo_ip after div_ip at [format %.1f [expr {$start * 1e12}]] ps"]
            }
            lappend each [expr {$t - $start}]
        }
        if {![llength $each]} {
            return [list reason "rotation $k: div_ip does not rise in its window"]
        }
        lappend delays [expr {[::tcl::mathop::+ {*}$each] / [llength $each]}]
    }

    # Each rotation's added delay against rotation 00
    for {set k 1} {$k < 4} {incr k} {
        set error [wrap [expr {360.0 * ([lindex $delays $k] - [lindex $delays 0]) / $period - 90.0 * $k}]]
        set worst [expr {max($worst, abs($error))}]
    }
    set phase [expr {360.0 * [lindex $delays 0] / $period}]
    if {$phase > 90.0} {
        set worst [expr {max($worst, min($phase - 90.0, 360.0 - $phase))}]
    }
    return [list delays $delays worst $worst]
}

proc rotation {options} {
    array set opt $options
    global outputs
    set half $opt(-half)
    array set data [read_run [file join $opt(-dir) rotation.txt]]
    set times $data(time)
    set end [rotation_switch 4 $half]
    if {[lindex $times end] < $end * 1e-9 - 1e-12} {
        stop "the run ends at [format %.3f [expr {[lindex $times end] * 1e9}]] ns, before the last rotation's window ends at [format %.3f $end] ns"
    }

    # Swing over the judged part of every window
    set period [expr {4 * $half * 1e-12}]
    set least ""
    for {set k 0} {$k < 4} {incr k} {
        lassign [rotation_judged $k $half] from to
        set reach [least_reach data [expr {$from * 1e-9}] [expr {$to * 1e-9}] $period $opt(-vdd)]
        if {$least eq "" || $reach < $least} {
            set least $reach
        }
    }
    puts [figure swing_pct $least]

    # Order and delays, or the reason they are missing
    set level [expr {$opt(-vdd) / 2}]
    foreach name [concat $outputs div_ip] {
        set cross($name) [crossings $times $data($name) $level]
    }
    set result [order cross $half]
    if {[dict exists $result reason]} {
        puts "no order figure: [dict get $result reason]"
        return
    }
    set k 0
    foreach delay [dict get $result delays] {
        puts [figure rotation${k}_delay_ps [expr {$delay * 1e12}]]
        incr k
    }
    puts [figure order_error_deg [dict get $result worst]]
}

array set options [read_options $argv]
$options(-bench) [array get options]
