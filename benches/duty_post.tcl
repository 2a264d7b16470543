# Post script of line_4g: pulses and high times along the line
#
#   tclsh benches/duty_post.tcl [-dir DIR] [-period 250e-12] [-pulse 24]
#
# Reads DIR/line_4g.txt (DIR defaults to $SIGNOFF_DIR), whose columns are
# time, v(vdd), v(lo2_p), then the cell boundaries in line order and v(out).
# Every pulse of lo2_p from the quiet start must pass each boundary in turn:
# the k-th crossing at a boundary follows the k-th at the one before it by
# less than a period, with the same sense throughout, and every crossing
# more than a period before the end of the run has its successor. A pulse
# swallowed anywhere fails the run, the first one too. For each boundary it
# then takes the high time of the given pulse, counted from the first
# rising crossing of vdd/2, against half the 2LO period, and prints
# high_time_ps (the output), high_time_<net>_ps, duty_error_first_ps (the
# first boundary's error), duty_error_max_ps and duty_error_max_boundary
# (the boundary's place in line order, 1 for the first), duty_growth_ps,
# the largest error anywhere after the first boundary less the first
# boundary's, and output_pulses, the whole pulses counted at the output.
# A run fails on a missing or garbled file too.

set post_name duty_post
source [file join [file dirname [file normalize [info script]]] waves.tcl]

proc read_options {arguments} {
    array set options [parse_options $arguments {-dir "" -period 250e-12 -pulse 24}]
    if {![string is double -strict $options(-period)] || $options(-period) <= 0} {
        stop "-period $options(-period) must be a positive number of seconds"
    }
    if {![string is integer -strict $options(-pulse)] || $options(-pulse) < 1} {
        stop "-pulse $options(-pulse) must be a positive whole number"
    }
    return [array get options]
}

# High time of the pulse-th pulse: its rising crossing to the next falling one
proc high_time {name times wave level pulse} {
    set rises 0
    set rise ""
    foreach edge [crossings $times $wave $level] {
        lassign $edge t direction
        if {$direction == 1} {
            incr rises
            if {$rises == $pulse} {
                set rise $t
            }
        } elseif {$rise ne ""} {
            return [expr {$t - $rise}]
        }
    }
    stop "clock lost at $name: [expr {$rise eq "" ? $rises : $rises - 1}] whole pulses, fewer than the $pulse measured"
}

proc figure {name value} {
    return [format "%s = %.4f" $name $value]
}

proc main {arguments} {
    array set options [read_options $arguments]
    lassign [read_waves [file join $options(-dir) line_4g.txt] {v(vdd) v(lo2_p)} \
        "time, v(vdd), v(lo2_p), the boundaries and v(out)"] names waves
    array set data $waves
    set times $data(time)
    set vdd [lindex [set data(v(vdd))] end]
    if {$vdd <= 0} {
        stop "v(vdd) is $vdd at the end of the run"
    }
    set half [expr {$options(-period) / 2}]
    set level [expr {$vdd / 2}]
    set end [lindex $times end]
    set before [crossings $times [set data(v(lo2_p))] $level]
    if {[llength $before] == 0} {
        stop "lo2_p never crosses vdd/2"
    }
    foreach name [lrange $names 3 end] {
        regexp {^v\((?:xdut\.)?(.*)\)$} $name -> net
        set after [crossings $times [set data($name)] $level]
        set problem [follow $before $net $after $end $options(-period)]
        if {$problem ne ""} {
            stop $problem
        }
        set before $after
    }
    set output_pulses [llength [lsearch -all -index 1 $before 1]]
    high_time lo2_p $times [set data(v(lo2_p))] $level $options(-pulse)
    set lines {}
    set first ""
    set worst ""
    set k 0
    foreach name [lrange $names 3 end] {
        incr k
        regexp {^v\((?:xdut\.)?(.*)\)$} $name -> net
        set high [high_time $net $times [set data($name)] [expr {$vdd / 2}] $options(-pulse)]
        set error [expr {abs($high - $half)}]
        lappend lines [figure high_time_${net}_ps [expr {$high * 1e12}]]
        if {$first eq ""} {
            set first $error
        } elseif {$worst eq "" || $error > $worst} {
            set worst $error
            set worst_at $k
        }
    }
    if {$worst eq ""} {
        stop "only one cell boundary is written; the growth needs two"
    }
    lappend lines [figure high_time_ps [expr {$high * 1e12}]] \
        [figure duty_error_first_ps [expr {$first * 1e12}]] \
        [figure duty_error_max_ps [expr {$worst * 1e12}]] \
        "duty_error_max_boundary = $worst_at" \
        [figure duty_growth_ps [expr {($worst - $first) * 1e12}]] \
        "output_pulses = $output_pulses"
    puts [join $lines \n]
}

if {[catch {main $argv} reason]} {
    stop "internal error: $reason"
}
