#!/usr/bin/env bash
# Tests of the code_step and line_control post scripts
set -uo pipefail
source "$(dirname "$0")/lib.sh"
work_folder control
step=$root/benches/step_post.tcl
control=$root/benches/control_post.tcl
step_cases=$root/tests/cases/step_post
control_cases=$root/tests/cases/control_post

echo "unit: code_step and line_control post scripts"

# Write one case of the step table as DIR/code_step.txt, 1 ps steps to 11 ns
cat > "$work/steps.tcl" <<'EOF'
lassign $argv table name folder
set found 0
set channel [open $table]
foreach line [split [read $channel] \n] {
    if {[lindex $line 0] eq $name} {
        lassign $line - steps first second third
        set edits [lrange $line 5 end]
        set found 1
    }
}
close $channel
if {!$found} {
    error "no case $name"
}
set steps [expr {$steps eq "none" ? {} : [split $steps ,]}]

# Output edges: half periods from the segment of their start, then the edits
set segments [list [split $first /] [split $second /] [split $third /]]
set lengths {}
set t 500.0
set k 0
while {$t < 11500} {
    set segment 0
    foreach s $steps {
        if {$t >= $s + 500} {
            incr segment
        }
    }
    lassign [lindex $segments $segment] high low
    lappend lengths [expr {$k % 2 ? $low : $high}]
    set t [expr {$t + [lindex $lengths end]}]
    incr k
}
set drops {}
foreach edit $edits {
    if {[regexp {^drop([0-9]+)$} $edit -> index]} {
        lappend drops $index
        continue
    }
    lassign [split $edit :] index delta
    lset lengths $index [expr {[lindex $lengths $index] + $delta}]
    set next [expr {$index + 1}]
    lset lengths $next [expr {[lindex $lengths $next] - $delta}]
}
set edges {}
set t 500.0
foreach length $lengths {
    lappend edges $t
    set t [expr {$t + $length}]
}
foreach index $drops {
    set edges [lreplace $edges $index [expr {$index + 1}]]
}

# Level of a wave whose edges alternate from low, with 20 ps ramps
proc level {edges time} {
    set value 0.0
    set rising 1
    foreach edge $edges {
        if {$time >= $edge + 10} {
            set value [expr {$rising ? 1.2 : 0.0}]
        } elseif {$time > $edge - 10} {
            set part [expr {($time - $edge + 10) / 20.0}]
            return [expr {$rising ? 1.2 * $part : 1.2 * (1 - $part)}]
        } else {
            return $value
        }
        set rising [expr {!$rising}]
    }
    return $value
}
set input {}
for {set n 0} {$n < 50} {incr n} {
    lappend input [expr {200 + 250 * $n}] [expr {325 + 250 * $n}]
}
set boundary [lmap edge $input {expr {$edge + 150}}]
set code [concat 0 $steps]
file mkdir $folder
set out [open [file join $folder code_step.txt] w]
puts $out "time v(vdd) v(lo2_p) v(code7) v(xdut.line1) v(out)"
for {set t 0} {$t <= 11000} {incr t} {
    set code_level [level $code $t]
    puts $out [format "%.4e 1.2 %.6f %.6f %.6f %.6f" [expr {$t * 1e-12}] [level $input $t] \
        $code_level [level $boundary $t] [level $edges $t]]
}
close $out
EOF

step_case() {
    tclsh "$work/steps.tcl" "$step_cases/cases.txt" "$1" "$work/$1" \
        && tclsh "$step" -dir "$work/$1" "${@:2}" 2> "$work/$1.err"
}

step_1() {
    local out
    out=$(step_case second_larger) || return 1
    near_hundredth "$(figure_of "$out" squeeze_ps)" 13 && near_hundredth "$(figure_of "$out" squeeze_down_ps)" 13 \
        && near_hundredth "$(figure_of "$out" squeeze_up_ps)" 0 && near_hundredth "$(figure_of "$out" shortest_half_ps)" 112 \
        && [ "$(figure_of "$out" steps)" = 2 ] && [ "$(figure_of "$out" lost_pulses)" = 0 ]
}
check "step-1 two shrinks after one step, the larger second, give its 13 ps" step_1

step_2() {
    local out
    out=$(step_case first_larger) || return 1
    near_hundredth "$(figure_of "$out" squeeze_ps)" 13 && near_hundredth "$(figure_of "$out" shortest_half_ps)" 112
}
check "step-2 the same shrinks in the other order give 13 ps" step_2

step_3() {
    local out
    out=$(step_case up_larger) || return 1
    near_hundredth "$(figure_of "$out" squeeze_ps)" 13 && near_hundredth "$(figure_of "$out" squeeze_down_ps)" 8 \
        && near_hundredth "$(figure_of "$out" squeeze_up_ps)" 13
}
check "step-3 a larger shrink after the second step is the squeeze" step_3

step_4() {
    local out
    out=$(step_case down_larger) || return 1
    near_hundredth "$(figure_of "$out" squeeze_ps)" 13 && near_hundredth "$(figure_of "$out" squeeze_down_ps)" 13 \
        && near_hundredth "$(figure_of "$out" squeeze_up_ps)" 8
}
check "step-4 a larger shrink after the first step is the squeeze" step_4

step_5() {
    local out
    out=$(step_case duty_change) || return 1
    near_hundredth "$(figure_of "$out" squeeze_down_ps)" 0 && near_hundredth "$(figure_of "$out" squeeze_up_ps)" 5
}
check "step-5 a new duty cycle is no shrink, and a high time of 115 against 120 and 130 ps is 5 ps" step_5

step_6() {
    local out
    out=$(step_case long_half) || return 1
    near_hundredth "$(figure_of "$out" squeeze_ps)" 125 && [ "$(figure_of "$out" lost_pulses)" = 1 ] \
        && grep -q "pulse lost at out: a high time of 188.8 ps" "$work/long_half.err"
}
check "step-6 a half period 1.51 times its steady value is a lost pulse, a squeeze of half the period" step_6

step_7() {
    near_hundredth "$(figure_of "$(step_case almost_long)" squeeze_ps)" 61.25
}
check "step-7 a half period 1.49 times its steady value passes, and its neighbour's shrink is the squeeze" step_7

step_8() {
    ! step_case unsteady > /dev/null && grep -q "code step 1 at 3000.0 ps, before: the high times spread over 2.1 ps" "$work/unsteady.err"
}
check "step-8 high times 2.1 ps apart in a steady window fail" step_8

step_9() {
    near_hundredth "$(figure_of "$(step_case almost_unsteady)" squeeze_ps)" 0
}
check "step-9 high times 1.9 ps apart in a steady window pass" step_9

step_10() {
    local out
    out=$(step_case missing_pulse) || return 1
    near_hundredth "$(figure_of "$out" squeeze_ps)" 125 && near_hundredth "$(figure_of "$out" shortest_half_ps)" 0 \
        && [ "$(figure_of "$out" lost_pulses)" = 1 ] && grep -q "pulse lost at out" "$work/missing_pulse.err"
}
check "step-10 a pulse missing at the output gives a squeeze of half the period and one lost pulse" step_10

step_11() {
    ! step_case no_step > /dev/null && grep -q "code7 never crosses vdd/2" "$work/no_step.err"
}
check "step-11 a run without a code step fails" step_11

step_12() {
    ! step_case early_step > /dev/null && grep -q "leaves no steady window" "$work/early_step.err"
}
check "step-12 a step before the output is steady fails" step_12

step_13() {
    mkdir -p "$work/empty" && ! tclsh "$step" -dir "$work/empty" 2> "$work/empty.err" \
        && grep -q "code_step.txt is missing" "$work/empty.err"
}
check "step-13 a missing waveform file fails" step_13

step_14() {
    step_case first_larger > /dev/null || return 1
    mkdir -p "$work/garbled"
    sed '9s/^\([^ ]*\) /\1 x/' "$work/first_larger/code_step.txt" > "$work/garbled/code_step.txt"
    ! tclsh "$step" -dir "$work/garbled" 2> "$work/garbled.err" && grep -q "line 9: .* is not a number" "$work/garbled.err"
}
check "step-14 a value that is not a number fails" step_14

step_15() {
    step_case first_larger > /dev/null || return 1
    mkdir -p "$work/header"
    sed '1s/v(code7)/v(code6)/' "$work/first_larger/code_step.txt" > "$work/header/code_step.txt"
    ! tclsh "$step" -dir "$work/header" 2> "$work/header.err" && grep -q "header .* is not time, v(vdd), v(lo2_p), v(code7)" "$work/header.err"
}
check "step-15 a file without code7 in its place fails" step_15

step_16() {
    ! tclsh "$step" -dir "$work" -steady 1 2> "$work/steady.err" && grep -q "2 or more" "$work/steady.err"
}
check "step-16 a steady window of one period is refused" step_16

# Write control_codes.txt or control_strobe.txt for one case
cat > "$work/controls.tcl" <<'EOF'
lassign $argv kind name folder
file mkdir $folder

# Levels of the four controls of the test sizes: t1, code0, t4, t7
proc levels {code} {
    return [list [expr {$code >= 32}] [expr {$code & 1}] [expr {$code >= 128}] [expr {$code >= 224}]]
}
if {$kind eq "codes"} {
    set out [open [file join $folder control_codes.txt] w]
    puts $out "time v(vdd) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(c1) v(c2) v(c3) v(c4)"
    for {set k 0} {$k < 256} {incr k} {
        set code $k
        if {$name eq "skipped" && $k >= 77} {
            set code [expr {$k + 1}]
        }
        set controls [levels $code]
        if {$name eq "wrong_t4" && $code >= 128 && $code <= 131} {
            lset controls 2 0
        }
        if {$name eq "wrong_c1" && $code == 0} {
            lset controls 0 1
        }
        set start [expr {400 + 400 * $k + ($k > 0 ? ($k - 1) / 32 : 0) * 600}]
        set next [expr {400 + 400 * ($k + 1) + ($k / 32) * 600}]
        foreach t [list [expr {$start + 1}] [expr {$next - 1}]] {
            set row [list [format %.4e [expr {$t * 1e-12}]] 1.2]
            for {set bit 0} {$bit < 8} {incr bit} {
                lappend row [expr {1.2 * (($code >> $bit) & 1)}]
            }
            foreach level $controls {
                lappend row [expr {1.2 * $level}]
            }
            puts $out [join $row " "]
        }
    }
    close $out
    exit
}

# Strobe: taps of c4 to c1 rise at the given times, controls ramp over
# the given full swings; the code steps at 4000 ps
lassign [lrange $argv 3 end] taps swings
set taps [split $taps ,]
set swings [split $swings ,]
proc ramp {time start length from to} {
    if {$time <= $start} {
        return $from
    }
    if {$time >= $start + $length} {
        return $to
    }
    return [expr {$from + ($to - $from) * ($time - $start) / $length}]
}
set out [open [file join $folder control_strobe.txt] w]
puts $out "time v(vdd) v(code7) v(xctl.tap1) v(xctl.tap2) v(xctl.tap3) v(xctl.tap4) v(c1) v(c2) v(c3) v(c4)"
set from [levels 31]
set to [levels 224]
for {set t 0} {$t <= 8000} {incr t} {
    set row [list [format %.4e [expr {$t * 1e-12}]] 1.2 [ramp $t 3990 20 0 1.2]]
    foreach index {1 2 3 4} {
        set rise [lindex $taps [expr {4 - $index}]]
        lappend row [expr {$rise eq "-" ? 0 : [ramp $t [expr {$rise - 10}] 20 0 1.2] - [ramp $t [expr {$rise + 190}] 20 0 1.2]}]
    }
    foreach index {0 1 2 3} swing $swings {
        set start [expr {5000 + 100 * $index}]
        set final [expr {$swing eq "-" ? [lindex $from $index] : [lindex $to $index]}]
        set length [expr {$swing eq "-" ? 1 : $swing}]
        lappend row [ramp $t $start $length [expr {1.2 * [lindex $from $index]}] [expr {1.2 * $final}]]
    }
    puts $out [join $row " "]
}
close $out
EOF

control_run() {
    local kind=$1 name=$2
    shift 2
    tclsh "$work/controls.tcl" "$kind" "$name" "$work/$name" "$@" \
        && tclsh "$control" -bench "$kind" -dir "$work/$name" -sizes "$control_cases/sizes.tcl" 2> "$work/$name.err"
}

control_1() {
    [ "$(figure_of "$(control_run codes right)" thermometer_errors)" = 0 ]
}
check "control-1 controls at their levels for all 256 codes count no error" control_1

control_2() {
    [ "$(figure_of "$(control_run codes wrong_t4)" thermometer_errors)" = 4 ] \
        && grep -q "code 128: c3, which follows t4, is low" "$work/wrong_t4.err"
}
check "control-2 a unary control low at codes 128 to 131 counts 4 errors" control_2

control_3() {
    [ "$(figure_of "$(control_run codes wrong_c1)" thermometer_errors)" = 1 ]
}
check "control-3 one control high at code 0, just past the limit of none, counts 1 error" control_3

control_4() {
    ! control_run codes skipped > /dev/null && grep -q "the code bits give 78 at .* where code 77 is due" "$work/skipped.err"
}
check "control-4 a sweep that skips a code fails" control_4

control_5() {
    local out
    out=$(control_run strobe rising 4500,4550,4595,4655 50,62.5,50,50) || return 1
    near_hundredth "$(figure_of "$out" strobe_step_ps)" 45 && near_hundredth "$(figure_of "$out" strobe_span_ps)" 155 \
        && near_hundredth "$(figure_of "$out" control_edge_ps)" 50 && near_hundredth "$(figure_of "$out" control_delay_ps)" 1325
}
check "control-5 tap gaps of 50, 45 and 60 ps give 45, edges of 40 and 50 ps give 50, and the last control crosses 1325 ps after the step" control_5

control_6() {
    local out
    out=$(control_run strobe reversed 4500,4545,4595,4655 62.5,50,50,50) || return 1
    near_hundredth "$(figure_of "$out" strobe_step_ps)" 45 && near_hundredth "$(figure_of "$out" control_edge_ps)" 50
}
check "control-6 the same gaps and edges in the other order give the same figures" control_6

control_7() {
    ! control_run strobe stuck_tap 4500,4550,-,4655 50,50,50,50 > /dev/null \
        && grep -q "tap2 does not rise after the code step" "$work/stuck_tap.err"
}
check "control-7 a tap that never rises fails" control_7

control_8() {
    ! control_run strobe stuck_control 4500,4550,4595,4655 50,-,50,50 > /dev/null \
        && grep -q "c2, which follows code0, does not reach its level for code 224" "$work/stuck_control.err"
}
check "control-8 a control that keeps its old level fails" control_8

control_9() {
    [ "$(figure_of "$(control_run strobe late_tap 4500,4550,4495,4655 50,50,50,50)" strobe_step_ps)" = "-55.0000" ]
}
check "control-9 a tap that rises before the one ahead of it gives a negative step" control_9

control_10() {
    mkdir -p "$work/none" && ! tclsh "$control" -bench codes -dir "$work/none" 2> "$work/none.err" \
        && grep -q "control_codes.txt is missing" "$work/none.err"
}
check "control-10 a missing waveform file fails" control_10

control_11() {
    control_run codes right > /dev/null || return 1
    mkdir -p "$work/garbled"
    sed '4s/ 1.2 / 1.2x /' "$work/right/control_codes.txt" > "$work/garbled/control_codes.txt"
    ! tclsh "$control" -bench codes -dir "$work/garbled" -sizes "$control_cases/sizes.tcl" 2> "$work/garbled.err" \
        && grep -q "line 4: .* is not a number" "$work/garbled.err"
}
check "control-11 a value that is not a number fails" control_11

control_12() {
    ! tclsh "$control" -bench other -dir "$work" 2> "$work/bench.err" && grep -q "must be codes or strobe" "$work/bench.err"
}
check "control-12 an unknown bench is refused" control_12

control_13() {
    ! tclsh "$control" -bench codes -dir "$work/right" -sizes "$work/nosizes.tcl" 2> "$work/nosizes.err" \
        && grep -q "nosizes.tcl is missing" "$work/nosizes.err"
}
check "control-13 a missing sizes file fails" control_13

control_14() {
    local out
    out=$(tclsh "$control" -bench codes -dir "$work/right" 2>&1)
    grep -q "header is not time" <<< "$out"
}
check "control-14 the line's own sizes, with 37 controls, refuse a file of four" control_14

finish
