# Core time of every simulation run of a sign-off configuration
#
#   tclsh benches/run_times.tcl build/signoff/NAME
#
# Reads spec/BENCH/RUN/run.log under the run's folder, and the same under
# faults/FAULT/run/ for each fault that simulated a bench, where each deck's
# `rusage time` leaves "Total analysis time (seconds) = X", the time that the
# run's one ngspice thread spent in its analyses. Prints one line per run,
# the sum per bench and the sum of all, in seconds and core-minutes. Fails
# when the folder holds no run, or when a run's log is missing or holds no
# such line or more than one, so a run that crashed is never counted as free.
# A run of a command bench, which leaves command.log and no run.log, runs no
# simulation of its own and counts as none.

proc stop {reason} {
    puts stderr "run_times: $reason"
    exit 1
}

proc run_time {log} {
    if {![file exists $log]} {
        stop "$log is missing"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    set found [regexp -all -inline -line {^Total analysis time \(seconds\) = (\S+)\s*$} $text]
    if {[llength $found] != 2} {
        stop "$log holds [expr {[llength $found] / 2}] lines of total analysis time, expected one"
    }
    set seconds [lindex $found 1]
    if {![string is double -strict $seconds] || $seconds < 0} {
        stop "$log: analysis time $seconds is not a number of seconds"
    }
    return $seconds
}

# Print and sum the runs of every bench in a spec folder; label names them
proc bench_times {spec label} {
    set benches [lsort [glob -nocomplain -types d -directory $spec *]]
    if {[llength $benches] == 0} {
        stop "$spec holds no bench run"
    }
    set total 0.0
    set count 0
    foreach bench $benches {
        set sum 0.0
        set simulated 0
        set runs [lsort -dictionary [glob -nocomplain -types d -directory $bench *]]
        if {[llength $runs] == 0} {
            stop "$bench holds no run"
        }
        foreach run $runs {
            if {![file exists [file join $run run.log]] && [file exists [file join $run command.log]]} {
                puts [format "time: %s%s %s, a command without a simulation" $label [file tail $bench] [file tail $run]]
                continue
            }
            set seconds [run_time [file join $run run.log]]
            puts [format "time: %s%s %s %.1f s" $label [file tail $bench] [file tail $run] $seconds]
            set sum [expr {$sum + $seconds}]
            incr simulated
        }
        if {$simulated > 0} {
            puts [format "time: %s%s, %d runs, %.1f core-minutes" $label [file tail $bench] $simulated [expr {$sum / 60}]]
        }
        set total [expr {$total + $sum}]
        incr count $simulated
    }
    return [list $count $total]
}

proc main {arguments} {
    if {[llength $arguments] != 1} {
        stop "usage: tclsh benches/run_times.tcl build/signoff/NAME"
    }
    set folder [lindex $arguments 0]
    lassign [bench_times [file join $folder spec] ""] count total
    foreach fault [lsort [glob -nocomplain -types d -directory [file join $folder faults] *]] {
        set spec [file join $fault run spec]
        if {![file isdirectory $spec]} {
            puts "time: fault [file tail $fault] simulated no bench"
            continue
        }
        lassign [bench_times $spec "fault [file tail $fault] "] fault_count fault_total
        incr count $fault_count
        set total [expr {$total + $fault_total}]
    }
    puts [format "time: all benches and faults, %d runs, %.1f core-minutes" $count [expr {$total / 60}]]
}

if {[catch {main $argv} reason]} {
    stop "internal error: $reason"
}
