# Clocks and windows of divider_toggle and rotation

# Half periods in ps, each held for toggle_periods clock periods. The
# first is held for toggle_first, because the divider's phases settle to
# their period within about 2 ns of the first clock edge at ss_cold and the
# current is read in steady state, and the last for toggle_tail more, so
# that the last step's outputs come late alike. The steps are finer around
# the 75 ps that the divider must reach.
set toggle_halves {125 105 95 90 85 80 77.5 75 72.5 70 67.5 65 62.5 60 57.5 55 52.5 50}
set toggle_first 16
set toggle_periods 6
set toggle_tail 2

# The source rests low until toggle_start, so clk, after the driving
# inverter, rests high as the quiet line's output does
set toggle_start 1000

# Start of each clock period of the source, in ps, and its half period
proc toggle_periods {} {
    global toggle_halves toggle_first toggle_periods toggle_tail toggle_start
    set t $toggle_start
    set result {}
    set count $toggle_first
    foreach half $toggle_halves {
        for {set k 0} {$k < $count} {incr k} {
            lappend result $t $half
            set t [expr {$t + 2 * $half}]
        }
        set count $toggle_periods
    }
    for {set k 0} {$k < $toggle_tail} {incr k} {
        lappend result $t $half
        set t [expr {$t + 2 * $half}]
    }
    return $result
}

# rotation: the clock starts at rotation_clock (ns) with the half period
# half (ps) that the row sets, rotation_half when none is set, and rotation
# k holds from rotation_start + k windows, rotation 00 from the clock's
# start. rotation_window and rotation_settle (ns) are given at
# rotation_half and scale with half. Each window is judged after the
# settle time, once the decoder has switched and the outputs have passed a
# whole LO period, up to one LO period before its end. The divider's phases
# settle to their period within about 2 ns of the first clock edge at
# ss_cold, so rotation 00 starts 2 ns after the clock at every half period.
set rotation_clock 1.0
set rotation_start 3.0
set rotation_window 3.0
set rotation_settle 1.5
set rotation_half 125

# Start of rotation k in ns at a half period of half ps, and for k = 4 the end of the run
proc rotation_switch {k half} {
    global rotation_start rotation_window rotation_half
    return [expr {$rotation_start + $k * $rotation_window * $half / double($rotation_half)}]
}

# Judged part of rotation k's window, from and to in ns
proc rotation_judged {k half} {
    global rotation_settle rotation_half
    set from [expr {[rotation_switch $k $half] + $rotation_settle * $half / double($rotation_half)}]
    set period [expr {4 * $half / 1000.0}]
    set to [expr {[rotation_switch [expr {$k + 1}] $half] - $period}]
    return [list $from $to]
}
