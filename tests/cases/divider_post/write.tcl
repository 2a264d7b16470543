# Ideal iq_divider waveforms for the divider_post tests

lassign $argv cases name folder root
source [file join $root benches divider_timing.tcl]
set found 0
set channel [open $cases]
foreach line [split [read $channel] \n] {
    if {[lindex $line 0] eq $name} {
        set bench [lindex $line 1]
        set settings [lrange $line 2 end]
        set found 1
    }
}
close $channel
if {!$found} {
    error "no case $name"
}
array set set [list fail_below 0 fail_band {} latency 30 lo_delay 50 skew_qp 0 skew_qn 0 copy_qn 0 swap13 0 invert 0 current 1.0 \
    half $rotation_half swing_rotation {}]
foreach setting $settings {
    lassign [split $setting =] key value
    if {![info exists set($key)] && ![regexp {^(swing|high|low)_(ip|qp|in|qn)$} $key]} {
        error "case $name: unknown setting $key"
    }
    set set($key) $value
}

# Clock edges: the source's periods, 15 ps through the inverter, clk falling first
set falls {}
set rises {}
set halves {}
if {$bench eq "toggle"} {
    foreach {begin half} [toggle_periods] {
        lappend falls [expr {$begin + 15}]
        lappend rises [expr {$begin + $half + 15}]
        lappend halves $half
    }
    set stop [expr {2 * int(([lindex $rises end] + [lindex $halves end] + 200) / 2)}]
} else {
    set half $set(half)
    set end [expr {[rotation_switch 4 $half] * 1000}]
    for {set t [expr {$rotation_clock * 1000}]} {$t < $end} {set t [expr {$t + 2 * $half}]} {
        lappend falls [expr {$t + 15}]
        lappend rises [expr {$t + $half + 15}]
        lappend halves $half
    }
    set stop [expr {2 * int($end / 2)}]
}

# Divider: qp takes ip on each falling clk edge, ip takes not qp on each
# rising one, from ip 1 and qp 0; a step below fail_below or within
# fail_band leaves both still
set ip 1
set qp 0
set edges(ip) {}
set edges(qp) {}
foreach fall $falls rise $rises half $halves {
    if {$half < $set(fail_below)} {
        continue
    }
    if {$set(fail_band) ne ""} {
        lassign [split $set(fail_band) :] low high
        if {$half >= $low && $half <= $high} {
            continue
        }
    }
    if {$qp != $ip} {
        set qp $ip
        lappend edges(qp) [list [expr {$fall + $set(latency)}] $qp]
    }
    if {$ip == $qp} {
        set ip [expr {!$qp}]
        lappend edges(ip) [list [expr {$rise + $set(latency)}] $ip]
    }
}
set edges(in) [lmap edge $edges(ip) {list [lindex $edge 0] [expr {![lindex $edge 1]}]}]
set edges(qn) [lmap edge $edges(qp) {list [lindex $edge 0] [expr {![lindex $edge 1]}]}]
set start(ip) 1
set start(in) 0
set start(qp) 0
set start(qn) 1
set edges(clk) {}
foreach fall $falls rise $rises {
    lappend edges(clk) [list $fall 0] [list $rise 1]
}
set start(clk) 1

# Outputs: rotation k of the table, each lo_delay after its divider phase
set phases {ip qp in qn}
proc rotation_at {t} {
    global bench set
    if {$bench ne "rotation"} {
        return 0
    }
    set k 0
    while {$k < 3 && $t / 1000.0 >= [rotation_switch [expr {$k + 1}] $set(half)]} {
        incr k
    }
    if {$set(swap13) && $k % 2} {
        set k [expr {4 - $k}]
    }
    return $k
}
foreach j {0 1 2 3} output $phases {
    set list {}
    set level ""
    for {set t 0} {$t <= $stop} {incr t 2} {
        set k [rotation_at $t]
        set phase [lindex $phases [expr {($j + $k) % 4}]]
        if {$set(copy_qn) && $output eq "qn"} {
            set phase [lindex $phases [expr {(1 + $k) % 4}]]
        }
        lappend list $t $phase
    }
    set source($output) $list
}

# Sample each wave on a 2 ps grid, its edges as 20 ps ramps
set count [expr {$stop / 2 + 1}]
foreach name {clk ip qp in qn} {
    set value [expr {$start($name) ? 1.2 : 0.0}]
    set list $edges($name)
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set t [expr {2 * $n}]
        while {[llength $list] && $t >= [lindex $list 0 0] + 10} {
            set value [expr {[lindex $list 0 1] ? 1.2 : 0.0}]
            set list [lrange $list 1 end]
        }
        if {[llength $list] && $t > [lindex $list 0 0] - 10} {
            lassign [lindex $list 0] time to
            set part [expr {($t - $time + 10) / 20.0}]
            lappend samples [expr {$to ? 1.2 * $part : 1.2 - 1.2 * $part}]
        } else {
            lappend samples $value
        }
    }
    set wave($name) $samples
}

# A wave at time t between the grid points
proc at {name t} {
    global wave count
    set position [expr {$t / 2.0}]
    set n [expr {int(floor($position))}]
    if {$n < 0} {
        return [lindex $wave($name) 0]
    }
    if {$n >= $count - 1} {
        return [lindex $wave($name) end]
    }
    set part [expr {$position - $n}]
    return [expr {(1 - $part) * [lindex $wave($name) $n] + $part * [lindex $wave($name) [expr {$n + 1}]]}]
}

# Rails of each output, in every rotation or in swing_rotation alone.
# swing_X=P puts both P% of the supply from the far rail, and high_X and
# low_X set either in volts.
foreach output $phases {
    set reach [expr {[info exists set(swing_$output)] ? $set(swing_$output) / 100.0 : 1.0}]
    set top($output) [expr {[info exists set(high_$output)] ? $set(high_$output) : 1.2 * $reach}]
    set bottom($output) [expr {[info exists set(low_$output)] ? $set(low_$output) : 1.2 * (1 - $reach)}]
}

file mkdir $folder
set out [open [file join $folder [expr {$bench eq "toggle" ? "divider_toggle.txt" : "rotation.txt"}]] w]
puts $out "time v(clk) v(lo_ip) v(lo_qp) v(lo_in) v(lo_qn) v(div_ip) v(div_qp) v(div_in) v(div_qn) i(vsense)"
set current [expr {$set(current) * 1e-3}]
for {set n 0} {$n < $count} {incr n} {
    set t [expr {2 * $n}]
    set row [list [format %.4e [expr {$t * 1e-12}]] [format %.4f [lindex $wave(clk) $n]]]
    foreach output $phases {
        set phase [lindex $source($output) [expr {2 * $n + 1}]]
        set delay [expr {$set(lo_delay) + ($output eq "qp" ? $set(skew_qp) : 0) + ($output eq "qn" ? $set(skew_qn) : 0)}]
        set value [at $phase [expr {$t - $delay}]]
        if {$set(invert)} {
            set value [expr {1.2 - $value}]
        }
        if {$set(swing_rotation) eq "" || [rotation_at $t] == $set(swing_rotation)} {
            set value [expr {$bottom($output) + ($top($output) - $bottom($output)) * $value / 1.2}]
        }
        lappend row [format %.4f $value]
    }
    foreach phase $phases {
        lappend row [format %.4f [lindex $wave($phase) $n]]
    }
    lappend row $current
    puts $out [join $row]
}
close $out
