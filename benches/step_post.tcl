# Post script of code_step: squeeze of the output half periods
#
#   tclsh benches/step_post.tcl [-dir DIR] [-period 250e-12] [-steady 4]
#
# Reads DIR/code_step.txt (DIR defaults to $SIGNOFF_DIR), whose columns are
# time, v(vdd), v(lo2_p), v(code7), the cell boundaries in line order and
# v(out). The run starts with every node at 0 V and the supply ramping, so
# a node may cross vdd/2 once as the line settles, before the first pulse
# reaches it: crossings of a node before the first kept crossing of the
# node ahead of it are dropped. Every pulse of lo2_p must then pass each
# boundary in turn, as in duty_post.tcl. Each crossing of code7 is a code
# step. The output is steady in the last -steady periods before a step and
# before the next step or the end of the run: within each such window the
# high times, and the low times, may differ by no more than 2 ps, or the
# run fails. Every half period between a step and the next steady window is
# compared with the shorter of the two steady values of its kind (high or
# low), so that the change of the duty cycle between the two codes does not
# count as a shrink, and the shrink is that steady value less the half
# period. A half period of more than 1.5 times its steady value is a lost
# pulse too. Prints squeeze_ps, the largest shrink over all steps,
# squeeze_down_ps and squeeze_up_ps for the steps on which code7 falls and
# rises, shortest_half_ps, steps and lost_pulses. A lost pulse is a half
# period that shrank to nothing, so it sets squeeze_ps to half the 2LO
# period and shortest_half_ps to 0, which fails the row, and the reason
# goes to standard error.

set post_name step_post
source [file join [file dirname [file normalize [info script]]] waves.tcl]

proc read_options {arguments} {
    array set options [parse_options $arguments {-dir "" -period 250e-12 -steady 4}]
    if {![string is double -strict $options(-period)] || $options(-period) <= 0} {
        stop "-period $options(-period) must be a positive number of seconds"
    }
    if {![string is integer -strict $options(-steady)] || $options(-steady) < 2} {
        stop "-steady $options(-steady) must be a whole number of periods, 2 or more"
    }
    return [array get options]
}

proc ps {seconds} {
    return [format %.1f [expr {$seconds * 1e12}]]
}

# Half periods of the output as start, length and kind (1 high, 0 low)
proc half_periods {edges} {
    set halves {}
    for {set k 1} {$k < [llength $edges]} {incr k} {
        lassign [lindex $edges [expr {$k - 1}]] start direction
        set end [lindex $edges $k 0]
        lappend halves [list $start [expr {$end - $start}] $direction]
    }
    return $halves
}

# Mean high and low time of the half periods that end within from..to
proc steady {halves from to limit what} {
    foreach kind {0 1} {
        set lengths($kind) {}
    }
    foreach half $halves {
        lassign $half start length kind
        set end [expr {$start + $length}]
        if {$end > $from && $end <= $to} {
            lappend lengths($kind) $length
        }
    }
    set result {}
    foreach kind {1 0} name {high low} {
        if {[llength $lengths($kind)] < 2} {
            stop "$what: [llength $lengths($kind)] $name times in the steady window, fewer than 2"
        }
        set low [tcl::mathfunc::min {*}$lengths($kind)]
        set high [tcl::mathfunc::max {*}$lengths($kind)]
        if {$high - $low > $limit} {
            stop "$what: the $name times spread over [ps [expr {$high - $low}]] ps, so the output is not steady"
        }
        lappend result [expr {[tcl::mathfunc::double [::tcl::mathop::+ {*}$lengths($kind)]] / [llength $lengths($kind)]}]
    }
    return $result
}

# Figures of a run that lost a pulse
proc lost {reason period} {
    puts stderr "step_post: $reason"
    puts [join [list [figure squeeze_ps [expr {$period / 2 * 1e12}]] [figure shortest_half_ps 0] "lost_pulses = 1"] \n]
}

proc figure {name value} {
    return [format "%s = %.4f" $name $value]
}

proc main {arguments} {
    array set options [read_options $arguments]
    lassign [read_waves [file join $options(-dir) code_step.txt] {v(vdd) v(lo2_p) v(code7)} \
        "time, v(vdd), v(lo2_p), v(code7), the boundaries and v(out)"] names waves
    array set data $waves
    set times $data(time)
    set vdd [lindex [set data(v(vdd))] end]
    if {$vdd <= 0} {
        stop "v(vdd) is $vdd at the end of the run"
    }
    set level [expr {$vdd / 2}]
    set period $options(-period)
    set end [lindex $times end]

    # Follow every pulse from the input through the boundaries
    set before [crossings $times [set data(v(lo2_p))] $level]
    if {[llength $before] == 0} {
        stop "lo2_p never crosses vdd/2"
    }
    foreach name [lrange $names 4 end] {
        regexp {^v\((?:xdut\.)?(.*)\)$} $name -> net
        set after {}
        foreach edge [crossings $times [set data($name)] $level] {
            if {[lindex $edge 0] > [lindex $before 0 0]} {
                lappend after $edge
            }
        }
        set problem [follow $before $net $after $end $period]
        if {$problem ne ""} {
            lost $problem $period
            return
        }
        set before $after
    }

    # Code steps and the output's half periods
    set steps [crossings $times [set data(v(code7))] $level]
    if {[llength $steps] == 0} {
        stop "code7 never crosses vdd/2, so the run holds no code step"
    }
    set halves [half_periods $before]
    set span [expr {$options(-steady) * $period}]
    if {[lindex $steps 0 0] - $span < [lindex $halves 0 0]} {
        stop "the first code step at [ps [lindex $steps 0 0]] ps leaves no steady window of $options(-steady) periods before it"
    }

    # Each step against the steady output before it and before the next
    set squeeze ""
    set shortest ""
    foreach name {down up} {
        set by_direction($name) ""
    }
    for {set k 0} {$k < [llength $steps]} {incr k} {
        lassign [lindex $steps $k] start direction
        set next [expr {$k + 1 < [llength $steps] ? [lindex $steps [expr {$k + 1}] 0] : $end}]
        set what "code step [expr {$k + 1}] at [ps $start] ps"
        if {$next - $start < 2 * $span} {
            stop "$what: only [ps [expr {$next - $start}]] ps to the next step or the end, fewer than two steady windows"
        }
        lassign [steady $halves [expr {$start - $span}] $start 2e-12 "$what, before"] high_before low_before
        lassign [steady $halves [expr {$next - $span}] $next 2e-12 "$what, after"] high_after low_after
        set reference(1) [expr {min($high_before, $high_after)}]
        set reference(0) [expr {min($low_before, $low_after)}]
        set worst ""
        foreach half $halves {
            lassign $half begin length kind
            if {$begin < $start || $begin + $length > $next - $span} {
                continue
            }
            if {$length > 1.5 * $reference($kind)} {
                lost "$what: pulse lost at out: a [expr {$kind ? "high" : "low"}] time of [ps $length] ps at [ps $begin] ps, against [ps $reference($kind)] ps steady" $period
                return
            }
            set shrink [expr {$reference($kind) - $length}]
            if {$worst eq "" || $shrink > $worst} {
                set worst $shrink
            }
            if {$shortest eq "" || $length < $shortest} {
                set shortest $length
            }
        }
        if {$worst eq ""} {
            stop "$what: no half period of the output lies between the step and the next steady window"
        }
        set name [expr {$direction ? "up" : "down"}]
        if {$by_direction($name) eq "" || $worst > $by_direction($name)} {
            set by_direction($name) $worst
        }
        if {$squeeze eq "" || $worst > $squeeze} {
            set squeeze $worst
        }
    }
    set lines [list [figure squeeze_ps [expr {$squeeze * 1e12}]]]
    foreach name {down up} {
        if {$by_direction($name) ne ""} {
            lappend lines [figure squeeze_${name}_ps [expr {$by_direction($name) * 1e12}]]
        }
    }
    lappend lines [figure shortest_half_ps [expr {$shortest * 1e12}]] "steps = [llength $steps]" "lost_pulses = 0"
    puts [join $lines \n]
}

if {[catch {main $argv} reason]} {
    stop "internal error: $reason"
}
