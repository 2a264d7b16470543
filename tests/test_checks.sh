#!/usr/bin/env bash
# Tests of the line_4g post script, the range check and the run-time report
set -uo pipefail
source "$(dirname "$0")/lib.sh"
work_folder checks
duty=$root/benches/duty_post.tcl
range=$root/benches/range_check.tcl
times=$root/benches/run_times.tcl
duty_cases=$root/tests/cases/duty_post
range_cases=$root/tests/cases/range_check

echo "unit: line_4g post script, range check and run times"

# Write one case of cases.txt as DIR/line_4g.txt: 1 ps steps to 9 ns
cat > "$work/waves.tcl" <<'EOF'
lassign $argv table name folder
set channel [open $table]
foreach line [split [read $channel] \n] {
    if {[lindex $line 0] eq $name} {
        set signals [concat {lo2_p 120 125 30} [lrange $line 1 end]]
    }
}
close $channel
proc level {delay high pulses time} {
    set missing ""
    regexp {^([0-9]+)-([0-9]+)$} $pulses -> pulses missing
    set level 0.0
    for {set n 0} {$n < $pulses} {incr n} {
        if {$n + 1 == $missing} {
            continue
        }
        set rise [expr {$delay + 250.0 * $n}]
        foreach {edge from to} [list $rise 0.0 1.2 [expr {$rise + $high}] 1.2 0.0] {
            if {$time >= $edge + 10} {
                set level $to
            } elseif {$time > $edge - 10} {
                return [expr {$from + ($to - $from) * ($time - $edge + 10) / 20.0}]
            }
        }
    }
    return $level
}
set header [list time v(vdd)]
foreach {net delay high pulses} $signals {
    lappend header [expr {$net in {lo2_p out} ? "v($net)" : "v(xdut.$net)"}]
}
file mkdir $folder
set out [open [file join $folder line_4g.txt] w]
puts $out [join $header " "]
for {set t 0} {$t <= 9000} {incr t} {
    set row [list [format %.4e [expr {$t * 1e-12}]] 1.2]
    foreach {net delay high pulses} $signals {
        set value [level [string trimright $delay i] $high $pulses $t]
        if {[string index $delay end] eq "i"} {
            set value [expr {1.2 - $value}]
        }
        lappend row [format %.6f $value]
    }
    puts $out [join $row " "]
}
close $out
EOF

# Run the post script on one written case; prints its output
duty_case() {
    tclsh "$work/waves.tcl" "$duty_cases/cases.txt" "$1" "$work/$1" && tclsh "$duty" -dir "$work/$1" 2> "$work/$1.err"
}

# The figure of a case, as printed
duty_figure() {
    duty_case "$1" | sed -n "s/^$2 = //p"
}

near() {
    awk -v a="$1" -v b="$2" 'BEGIN { d = a - b; exit !(a != "" && d < 0.002 && d > -0.002) }'
}

duty_1() {
    local out
    out=$(duty_case shrinks) || return 1
    near "$(sed -n 's/^high_time_ps = //p' <<< "$out")" 126 \
        && near "$(sed -n 's/^high_time_line1_ps = //p' <<< "$out")" 131 \
        && near "$(sed -n 's/^duty_error_first_ps = //p' <<< "$out")" 6 \
        && near "$(sed -n 's/^duty_growth_ps = //p' <<< "$out")" -3
}
check "duty-1 an error that shrinks along the line gives the hand figures and a negative growth" duty_1

duty_2() {
    local out
    out=$(duty_case grows) || return 1
    near "$(sed -n 's/^duty_growth_ps = //p' <<< "$out")" 9 \
        && near "$(sed -n 's/^duty_error_max_ps = //p' <<< "$out")" 10 \
        && [ "$(sed -n 's/^duty_error_max_boundary = //p' <<< "$out")" = 3 ]
}
check "duty-2 an error that grows gives a positive growth at the last boundary" duty_2

duty_3() {
    near "$(duty_figure worst_mid duty_error_max_ps)" 5 && [ "$(duty_figure worst_mid duty_error_max_boundary)" = 2 ] \
        && near "$(duty_figure worst_last duty_error_max_ps)" 5 && [ "$(duty_figure worst_last duty_error_max_boundary)" = 3 ]
}
check "duty-3 the largest error is found with the larger one first or last" duty_3

duty_4() {
    near "$(duty_figure low_side duty_growth_ps)" 8 && near "$(duty_figure low_side high_time_ps)" 115
}
check "duty-4 a high time below half the period counts as an error of its size" duty_4

duty_5() {
    near "$(duty_figure barely duty_growth_ps)" 0.01
}
check "duty-5 a growth of 0.01 ps, just past the row's limit of 0, is printed positive" duty_5

duty_6() {
    ! duty_case lost > /dev/null && grep -q "pulse lost at line2: 60 crossings before it, only 20 at it" "$work/lost.err"
}
check "duty-6 a clock lost inside the line fails the run" duty_6

duty_11() {
    ! duty_case first_swallowed > /dev/null && grep -q "pulse lost at line2: crossing 1 comes 450.0 ps after" "$work/first_swallowed.err"
}
check "duty-11 a first pulse swallowed after the quiet start fails, though every later pulse passes" duty_11

duty_12() {
    ! duty_case middle_missing > /dev/null && grep -q "pulse lost at out: crossing 19 comes" "$work/middle_missing.err"
}
check "duty-12 one pulse missing in the middle of the run fails at the boundary that lost it" duty_12

duty_13() {
    [ "$(duty_figure inverted output_pulses)" = 30 ] && near "$(duty_figure inverted duty_growth_ps)" -3
}
check "duty-13 a boundary of the other sense passes and the output pulses are counted" duty_13

duty_14() {
    ! duty_case extra > /dev/null && grep -q "extra crossing at out" "$work/extra.err"
}
check "duty-14 an extra pulse at a boundary fails" duty_14

duty_15() {
    ! duty_case slow_link > /dev/null && grep -q "pulse lost at line2: crossing 1 comes 260.0 ps after" "$work/slow_link.err"
}
check "duty-15 a boundary 10 ps more than a period after the one before it fails" duty_15

duty_7() {
    mkdir -p "$work/empty" && ! tclsh "$duty" -dir "$work/empty" 2> "$work/empty.err" && grep -q "line_4g.txt is missing" "$work/empty.err"
}
check "duty-7 a missing waveform file fails" duty_7

duty_8() {
    duty_case shrinks > /dev/null || return 1
    mkdir -p "$work/garbled"
    sed '5s/^\([^ ]*\) /\1 x/' "$work/shrinks/line_4g.txt" > "$work/garbled/line_4g.txt"
    ! tclsh "$duty" -dir "$work/garbled" 2> "$work/garbled.err" && grep -q "line 5: .* is not a number" "$work/garbled.err"
}
check "duty-8 a value that is not a number fails" duty_8

duty_9() {
    duty_case shrinks > /dev/null || return 1
    mkdir -p "$work/header"
    sed '1s/v(out)/v(other)/' "$work/shrinks/line_4g.txt" > "$work/header/line_4g.txt"
    ! tclsh "$duty" -dir "$work/header" 2> "$work/header.err" && grep -q "header .* is not time" "$work/header.err"
}
check "duty-9 a file whose columns are not the bench's fails" duty_9

duty_10() {
    duty_case shrinks > /dev/null || return 1
    mkdir -p "$work/short"
    sed '7s/ [^ ]*$//' "$work/shrinks/line_4g.txt" > "$work/short/line_4g.txt"
    ! tclsh "$duty" -dir "$work/short" 2> "$work/short.err" && grep -q "line 7 has 5 values, expected 6" "$work/short.err"
}
check "duty-10 a line with a value missing fails" duty_10

# Range check on the outputs of endpoints and code_sweep at tt
range_run() {
    tclsh "$range" "$range_cases/$1" "$range_cases/$2" > "$work/range.out" 2> "$work/range.err"
}

range_1() {
    range_run endpoints_tt.txt code_sweep_tt.txt && grep -q "summed increments 336.884 ps, endpoints range 337.126 ps, -0.183 LSB apart" "$work/range.out"
}
check "range-1 the tt run passes with the hand sum of 336.884 ps, 0.183 LSB from the range" range_1

range_2() {
    range_run endpoints_plus_049.txt code_sweep_tt.txt && range_run endpoints_minus_049.txt code_sweep_tt.txt
}
check "range-2 0.49 LSB apart passes on either side" range_2

range_3() {
    ! range_run endpoints_plus_051.txt code_sweep_tt.txt && grep -q "0.510 LSB from the endpoints range" "$work/range.err" \
        && ! range_run endpoints_minus_051.txt code_sweep_tt.txt && grep -q "0.510 LSB from the endpoints range" "$work/range.err"
}
check "range-3 0.51 LSB apart fails on either side" range_3

range_4() {
    ! range_run endpoints_other_edge.txt code_sweep_tt.txt && grep -q "1.267 LSB from the endpoints range" "$work/range.err"
}
check "range-4 the range of the other edge fails" range_4

range_5() {
    ! range_run endpoints_halved.txt code_sweep_tt.txt && ! range_run endpoints_doubled.txt code_sweep_tt.txt
}
check "range-5 a halved or a doubled range fails" range_5

range_6() {
    ! range_run endpoints_tt.txt code_sweep_no_u4.txt && grep -q "has no increment_u4_ps" "$work/range.err"
}
check "range-6 a missing increment fails" range_6

range_7() {
    ! range_run endpoints_tt.txt code_sweep_garbled.txt && grep -q "increment_b8_ps = 10.24x is not a number" "$work/range.err" \
        && ! range_run endpoints_tt.txt code_sweep_twice.txt && grep -q "increment_b1_ps is printed twice" "$work/range.err"
}
check "range-7 a garbled or repeated figure fails" range_7

range_8() {
    ! range_run no_such.txt code_sweep_tt.txt && grep -q "no_such.txt is missing" "$work/range.err"
}
check "range-8 a missing endpoints output fails" range_8

# Run-time report on a folder laid out as signoff leaves it
times_folder() {
    rm -rf "$work/times"
    mkdir -p "$work/times/spec/alpha/tt" "$work/times/spec/alpha/ss_cold" "$work/times/spec/beta/tt"
    printf 'No. of Data Rows : 10\nTotal analysis time (seconds) = 30.5\n' > "$work/times/spec/alpha/tt/run.log"
    printf 'Total analysis time (seconds) = 59.5\nNote: done\n' > "$work/times/spec/alpha/ss_cold/run.log"
    printf 'Total analysis time (seconds) = 120\n' > "$work/times/spec/beta/tt/run.log"
}

times_1() {
    times_folder
    tclsh "$times" "$work/times" > "$work/times.out" || return 1
    grep -q "^time: alpha ss_cold 59.5 s$" "$work/times.out" \
        && grep -q "^time: alpha, 2 runs, 1.5 core-minutes$" "$work/times.out" \
        && grep -q "^time: beta, 1 runs, 2.0 core-minutes$" "$work/times.out" \
        && grep -q "^time: all benches and faults, 3 runs, 3.5 core-minutes$" "$work/times.out"
}
check "times-1 runs are summed per bench and in all, as by hand (90 s and 120 s)" times_1

times_2() {
    times_folder
    printf 'Note: the run stopped\n' > "$work/times/spec/beta/tt/run.log"
    ! tclsh "$times" "$work/times" > /dev/null 2> "$work/times.err" && grep -q "holds 0 lines of total analysis time" "$work/times.err"
}
check "times-2 a run without its time fails" times_2

times_3() {
    times_folder
    printf 'Total analysis time (seconds) = 1\nTotal analysis time (seconds) = 2\n' > "$work/times/spec/beta/tt/run.log"
    ! tclsh "$times" "$work/times" > /dev/null 2> "$work/times.err" && grep -q "holds 2 lines" "$work/times.err"
}
check "times-3 a run with two times fails" times_3

times_4() {
    times_folder
    printf 'Total analysis time (seconds) = 1.2.3\n' > "$work/times/spec/beta/tt/run.log"
    ! tclsh "$times" "$work/times" > /dev/null 2> "$work/times.err" && grep -q "is not a number of seconds" "$work/times.err"
}
check "times-4 a garbled time fails" times_4

times_5() {
    times_folder
    rm "$work/times/spec/beta/tt/run.log"
    ! tclsh "$times" "$work/times" > /dev/null 2> "$work/times.err" && grep -q "run.log is missing" "$work/times.err" \
        && mkdir -p "$work/none/spec" && ! tclsh "$times" "$work/none" > /dev/null 2>&1
}
check "times-5 a missing log or a folder without runs fails" times_5

times_6() {
    times_folder
    mkdir -p "$work/times/faults/short/run/spec/alpha/tt" "$work/times/faults/layout_only"
    printf 'Total analysis time (seconds) = 30\n' > "$work/times/faults/short/run/spec/alpha/tt/run.log"
    tclsh "$times" "$work/times" > "$work/times.out" || return 1
    grep -q "^time: fault short alpha tt 30.0 s$" "$work/times.out" \
        && grep -q "^time: fault layout_only simulated no bench$" "$work/times.out" \
        && grep -q "^time: all benches and faults, 4 runs, 4.0 core-minutes$" "$work/times.out"
}
check "times-6 the runs of a fault are printed and counted in the sum" times_6

times_7() {
    times_folder
    mkdir -p "$work/times/faults/broken/run/spec/alpha/tt"
    printf 'error\n' > "$work/times/faults/broken/run/spec/alpha/tt/run.log"
    ! tclsh "$times" "$work/times" > /dev/null 2> "$work/times.err" && grep -q "holds 0 lines" "$work/times.err"
}
check "times-7 a fault run without its time fails" times_7

times_8() {
    times_folder
    mkdir -p "$work/times/spec/gamma/tt"
    printf 'stage_wiring_ff = 2.5\n' > "$work/times/spec/gamma/tt/command.log"
    tclsh "$times" "$work/times" > "$work/times.out" || return 1
    grep -q "^time: gamma tt, a command without a simulation$" "$work/times.out" \
        && grep -q "^time: all benches and faults, 3 runs, 3.5 core-minutes$" "$work/times.out"
}
check "times-8 a command bench's run counts as no simulation" times_8

times_9() {
    times_folder
    mkdir -p "$work/times/spec/gamma/tt"
    printf 'stage_wiring_ff = 2.5\n' > "$work/times/spec/gamma/tt/command.txt"
    ! tclsh "$times" "$work/times" > /dev/null 2> "$work/times.err" && grep -q "gamma/tt/run.log is missing" "$work/times.err"
}
check "times-9 a run with neither a deck log nor a command log fails" times_9

finish
