# Second source for the range: the cell increments of code_sweep summed
# against the range that endpoints simulates, at one corner
#
#   tclsh benches/range_check.tcl ENDPOINTS_POST_LOG CODE_SWEEP_POST_LOG [TOLERANCE_LSB]
#
# Reads tuning_range_ps from the endpoints post script's output and the
# twelve increment_<cell>_ps figures from the code_sweep post script's
# output of the same corner, all on the master edge. It prints the summed
# range, the simulated one and their difference in LSB of the simulated
# range (range / 255), and fails when the difference is larger than the
# tolerance, 0.5 LSB unless given. At tt on the extracted line the two
# differ by 0.10 LSB (0.18 LSB before the fourth spacer), while in that
# earlier run the range of the other edge lay 1.267 LSB from the sum and a
# halved or doubled range lies hundreds of LSB away, so the tolerance
# catches an edge taken for the other and a factor of 2 (doc/notes.md).

set cells {b1 b2 b4 b8 b16 u1 u2 u3 u4 u5 u6 u7}

proc stop {reason} {
    puts stderr "range_check: $reason"
    exit 1
}

# Figures of a post script's output; a name printed twice or a value that is
# not a number fails
proc figures {path} {
    if {![file exists $path]} {
        stop "$path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set result [dict create]
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            stop "$path: cannot read the line '$line'"
        }
        if {![string is double -strict $value]} {
            stop "$path: $name = $value is not a number"
        }
        if {[dict exists $result $name]} {
            stop "$path: $name is printed twice"
        }
        dict set result $name $value
    }
    return $result
}

proc need {figures path name} {
    if {![dict exists $figures $name]} {
        stop "$path has no $name"
    }
    return [dict get $figures $name]
}

proc main {arguments} {
    global cells
    if {[llength $arguments] ni {2 3}} {
        stop "usage: tclsh benches/range_check.tcl ENDPOINTS_POST_LOG CODE_SWEEP_POST_LOG \[TOLERANCE_LSB\]"
    }
    lassign $arguments endpoints code_sweep tolerance
    if {$tolerance eq ""} {
        set tolerance 0.5
    }
    if {![string is double -strict $tolerance] || $tolerance <= 0} {
        stop "tolerance $tolerance must be a positive number of LSB"
    }
    set range [need [figures $endpoints] $endpoints tuning_range_ps]
    if {$range <= 0} {
        stop "$endpoints: tuning_range_ps = $range is not a positive range"
    }
    set increments [figures $code_sweep]
    set sum 0.0
    foreach cell $cells {
        set sum [expr {$sum + [need $increments $code_sweep increment_${cell}_ps]}]
    }
    set lsb [expr {$range / 255.0}]
    set difference [expr {($sum - $range) / $lsb}]
    puts [format "range_check: summed increments %.3f ps, endpoints range %.3f ps, %+.3f LSB apart (tolerance %g LSB)" \
        $sum $range $difference $tolerance]
    if {abs($difference) > $tolerance} {
        stop "the summed increments are [format %.3f [expr {abs($difference)}]] LSB from the endpoints range, more than $tolerance LSB"
    }
}

if {[catch {main $argv} reason]} {
    stop "internal error: $reason"
}
