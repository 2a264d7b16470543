#!/usr/bin/env bash
# Delay post script tests
set -uo pipefail
source "$(dirname "$0")/lib.sh"
work_folder post
cases=$root/tests/cases/delay_post
post_script=$root/benches/delay_post.tcl

echo "unit: delay post script"

# The waveform writer reads a table of states (name, output rising and falling
# edge delay in ps, then options) and writes each state's file as the bench
# decks do. Every edge is a 20 ps straight ramp centred on its crossing, and the
# first input edge rises at 100 ps. Options: high= input high time in ps,
# periods= clock periods, edges= input edges kept, out=low|high starting output
# level, pulse= an extra 30 ps output pulse at that time in ps, drop= output
# edges removed from the end.
cat > "$work/waves.tcl" <<'EOF'
lassign $argv table folder period polarity
set period [expr {$period * 1e12}]
set channel [open $table]
set lines [split [read $channel] \n]
close $channel

# Return a signal that toggles at the given times, between 0 and 1
proc level {start toggles time} {
    set level $start
    foreach toggle $toggles {
        if {$time <= $toggle - 10} {
            return $level
        }
        if {$time < $toggle + 10} {
            set ramp [expr {($time - $toggle + 10) / 20.0}]
            return [expr {$level ? 1 - $ramp : $ramp}]
        }
        set level [expr {!$level}]
    }
    return $level
}

foreach line $lines {
    if {[regexp {^\s*(#|$)} $line]} {
        continue
    }
    set words [regexp -all -inline {\S+} $line]
    lassign $words state rise fall
    array set option [list high [expr {$period / 2}] periods 1 edges 0 out "" pulse "" drop 0 vdd 1.2]
    foreach word [lrange $words 3 end] {
        lassign [split $word =] name value
        set option($name) $value
    }

    # Place the input and output edges
    set inputs {}
    for {set k 0} {$k < $option(periods)} {incr k} {
        lappend inputs [expr {100.0 + $k * $period}] [expr {100.0 + $k * $period + $option(high)}]
    }
    if {$option(edges)} {
        set inputs [lrange $inputs 0 [expr {$option(edges) - 1}]]
    }
    set inverting [expr {$polarity eq "inverting"}]
    set outputs {}
    set index 0
    foreach time $inputs {
        set rising_output [expr {($index % 2 == 0) != $inverting}]
        lappend outputs [expr {$time + ($rising_output ? $rise : $fall)}]
        incr index
    }
    set outputs [lrange $outputs 0 end-$option(drop)]
    if {$option(pulse) ne ""} {
        lappend outputs $option(pulse) [expr {$option(pulse) + 30}]
    }
    set outputs [lsort -real $outputs]
    set start [expr {$option(out) eq "" ? $inverting : $option(out) eq "high"}]

    # Sample every ramp corner
    set times {0.0}
    foreach time [concat $inputs $outputs] {
        lappend times [expr {$time - 10}] [expr {$time + 10}]
    }
    lappend times [expr {[tcl::mathfunc::max {*}$times] + 200}]
    set channel [open [file join $folder $state.txt] w]
    puts $channel " time           v(vdd)         v(lo2_p)       v(lo2_n)       v(out)        "
    foreach time [lsort -real -unique $times] {
        set clock [level 0 $inputs $time]
        puts $channel [format " %.7e  %.7e  %.7e  %.7e  %.7e " [expr {$time * 1e-12}] $option(vdd) \
            [expr {$clock * $option(vdd)}] [expr {(1 - $clock) * $option(vdd)}] \
            [expr {[level $start $outputs $time] * $option(vdd)}]]
    }
    close $channel
}
EOF

# Write a case's waveforms into its own folder
waves() {
    local name=$1 table=$2 period=${3:-500e-12} polarity=${4:-inverting}
    rm -rf "$work/$name"
    mkdir -p "$work/$name"
    tclsh "$work/waves.tcl" "$table" "$work/$name" "$period" "$polarity"
}

# Write a case from a table with some of its states replaced
variant() {
    local name=$1 base=$2 line
    shift 2
    cp "$cases/$base.txt" "$work/$name.txt"
    for line in "$@"; do
        awk -v line="$line" 'BEGIN {split(line, word, " ")} $1 != word[1] {print} END {print line}' \
            "$work/$name.txt" > "$work/$name.tmp" && mv "$work/$name.tmp" "$work/$name.txt"
    done
    waves "$name" "$work/$name.txt"
}

# Run the post script on a case folder, keeping its output and errors
post() {
    local name=$1
    shift
    tclsh "$post_script" -dir "$work/$name" "$@" > "$work/$name.out" 2> "$work/$name.err"
}

# Expect exit 0 and each named figure within 1e-3 of its value; the options are split into words
figures_are() {
    local name=$1 options=$2 pair figure expected value
    shift 2
    post "$name" $options || { cat "$work/$name.err"; return 1; }
    for pair in "$@"; do
        read -r figure expected <<< "$pair"
        value=$(awk -v name="$figure" '$1 == name && $2 == "=" {print $3}' "$work/$name.out")
        awk -v v="$value" -v x="$expected" 'BEGIN {d = v - x; exit !(v != "" && d <= 1e-3 && d >= -1e-3)}' \
            || { echo "$figure = '$value', expected $expected"; cat "$work/$name.out"; return 1; }
    done
}

# Expect exit 1, the given text in the errors and no figures
fails_with() {
    local name=$1 text=$2
    shift 2
    if post "$name" "$@"; then
        echo "exit 0, expected a failure"
        cat "$work/$name.out"
        return 1
    fi
    [ ! -s "$work/$name.out" ] || { echo "figures printed on a failure:"; cat "$work/$name.out"; return 1; }
    grep -qF "delay_post: $text" "$work/$name.err" || { echo "no line with: delay_post: $text"; cat "$work/$name.err"; return 1; }
}

# Hand case. The master edge is the rising one, so off = 1000, on = 1255 and
# LSB = (1255 - 1000) / 255 = 1 ps, which makes DNL = step - 1 and
# INL = D(N) - 1000 - N in ps. Rising increments: b1 0.6, b2 2.2, b4 4, b8 8,
# b16 16, u1 32, u2 32.3, u3 31.7, u4 to u6 32, u7 32.5.
# Summed DNL: odd codes 0.6 - 1 = -0.4; lowest set bit 1: 2.2 - 0.6 - 1 = +0.6;
# bits 2, 3, 4: 4 - 2.8 - 1 = 8 - 6.8 - 1 = 16 - 14.8 - 1 = +0.2; code 32k:
# u(k) - 30.8 - 1, that is +0.2, +0.5, -0.1, +0.2, +0.2, +0.2, +0.7.
# Simulated DNL: 16: 1016 - 1014.8 - 1 = +0.2; 32: 1032 - 1030.8 - 1 = +0.2;
# 64: 1064.3 - 1062.8 - 1 = +0.5; 96: 1096 - 1095.1 - 1 = -0.1;
# 128: 1128 - 1127.75 - 1 = -0.75; 160: +0.2; 192: 1192.9 - 1190.8 - 1 = +1.1;
# 224: 1224.5 - 1222.8 - 1 = +0.7; 255 against summed
# D(254) = 1000 + 30.8 + 224.5 - 0.6 = 1254.7: 1255 - 1254.7 - 1 = -0.7.
# So dnl_min = -0.75 at 128 and dnl_abs_max = 1.1.
# Summed INL is -0.4 with b1 on and +0.2 with b2 on, plus 0.3 with u2 on but
# not u3 and 0.5 with u7 on, at most 0.5 + 0.2 = 0.7 (code 226). Simulated INL at 192:
# 1192.9 - 1000 - 192 = +0.9, the largest. code255_error = (1255.3 - 1255) / 1 = +0.3.
# Average edge: every falling delay is the rising one plus 3, except b1
# (+1.4 falling, so 1.0 on average) and c127 (1130.25, so 1129.0 on average).
# LSB = (1256.5 - 1001.5) / 255 = 1 ps. Summed DNL: odd 0, bit 1 +0.2, bits 2
# to 4 -0.2, code 32k u(k) - 31.2 - 1: -0.2, +0.1, -0.5, -0.2, -0.2, -0.2, +0.3.
# Simulated: 128: 1129.5 - 1129.0 - 1 = -0.5; 192: 1194.4 - 1192.3 - 1 = +1.1;
# 255: 1256.5 - (1257.2 - 1.0) - 1 = -0.7, the least. INL at most 0.9 (simulated
# 192), code255_error = 1257.2 - 1256.5 = +0.7.
waves hand "$cases/hand.txt"
check "post-1 hand-worked LSB, DNL and INL" figures_are hand "-bench code_sweep" \
    "lsb_mean_ps 1.0" "tuning_range_ps 255.0" "dnl_min_lsb -0.75" "dnl_min_code 128" \
    "dnl_abs_max_lsb 1.1" "inl_abs_max_lsb 0.9" "code255_error_lsb 0.3" \
    "average_lsb_mean_ps 1.0" "average_tuning_range_ps 255.0" "average_dnl_min_lsb -0.7" \
    "average_dnl_min_code 255" "average_dnl_abs_max_lsb 1.1" "average_inl_abs_max_lsb 0.9" \
    "average_code255_error_lsb 0.7" "off_delay_ps 1000.0" "on_delay_ps 1255.0" \
    "increment_b1_ps 0.6" "increment_b2_ps 2.2" "increment_b4_ps 4.0" "increment_b8_ps 8.0" \
    "increment_b16_ps 16.0" "increment_u1_ps 32.0" "increment_u2_ps 32.3" "increment_u3_ps 31.7" \
    "increment_u4_ps 32.0" "increment_u5_ps 32.0" "increment_u6_ps 32.0" "increment_u7_ps 32.5"

# Every line is a figure with a plain number, and no name is missing or extra
printed_names() {
    local names
    names=$(awk '{print $1}' "$work/hand.out" | tr '\n' ' ')
    [ "$names" = "dnl_min_lsb dnl_min_code dnl_abs_max_lsb inl_abs_max_lsb code255_error_lsb lsb_mean_ps \
tuning_range_ps average_dnl_min_lsb average_dnl_min_code average_dnl_abs_max_lsb average_inl_abs_max_lsb \
average_code255_error_lsb average_lsb_mean_ps average_tuning_range_ps off_delay_ps on_delay_ps increment_b1_ps \
increment_b2_ps increment_b4_ps increment_b8_ps increment_b16_ps increment_u1_ps increment_u2_ps increment_u3_ps \
increment_u4_ps increment_u5_ps increment_u6_ps increment_u7_ps " ] || { echo "names: $names"; return 1; }
    ! grep -vE '^[a-z0-9_]+ = (-?[0-9]+\.[0-9]{4,}|[0-9]+)$' "$work/hand.out" || return 1
    ! grep -vE '_code = ' "$work/hand.out" | grep -qvE '\.[0-9]{4,}$'
}
check "post-2 code_sweep prints every figure as name = number" printed_names

# DNL on each side of -0.8
variant dnl_past ideal "b1 1000.19 1003.19"
check "post-3 a DNL of -0.81 is reported" figures_are dnl_past "-bench code_sweep" "dnl_min_lsb -0.81" "dnl_min_code 1"
variant dnl_inside ideal "b1 1000.21 1003.21"
check "post-4 a DNL of -0.79 is reported" figures_are dnl_inside "-bench code_sweep" "dnl_min_lsb -0.79" "dnl_min_code 1"

# Least and largest steps first and last in code order
variant least_first ideal "c15 1015.7 1018.7" "c223 1223.6 1226.6"
check "post-5 the least DNL and largest |DNL| and |INL| first in code order" figures_are least_first "-bench code_sweep" \
    "dnl_min_lsb -0.7" "dnl_min_code 16" "dnl_abs_max_lsb 0.7" "inl_abs_max_lsb 0.7"
variant least_last ideal "c15 1015.6 1018.6" "c223 1223.7 1226.7"
check "post-6 the least DNL and largest |DNL| and |INL| last in code order" figures_are least_last "-bench code_sweep" \
    "dnl_min_lsb -0.7" "dnl_min_code 224" "dnl_abs_max_lsb 0.7" "inl_abs_max_lsb 0.7"
variant positive_first ideal "c15 1014.2 1017.2" "c223 1223.6 1226.6"
check "post-7 a positive largest |DNL| and negative largest |INL| first" figures_are positive_first "-bench code_sweep" \
    "dnl_min_lsb -0.6" "dnl_min_code 224" "dnl_abs_max_lsb 0.8" "inl_abs_max_lsb 0.8"
variant positive_last ideal "c15 1015.6 1018.6" "c224 1224.8 1227.8"
check "post-8 a positive largest |DNL| and |INL| last" figures_are positive_last "-bench code_sweep" \
    "dnl_min_lsb -0.6" "dnl_min_code 16" "dnl_abs_max_lsb 0.8" "inl_abs_max_lsb 0.8"

# Simulated against summed at a carry, each the worse once
variant simulated_worse_min ideal "c127 1127.4 1130.4"
check "post-9 a simulated carry DNL below the summed one is kept" figures_are simulated_worse_min "-bench code_sweep" \
    "dnl_min_lsb -0.4" "dnl_min_code 128" "dnl_abs_max_lsb 0.4" "inl_abs_max_lsb 0.4"
variant summed_worse_min ideal "u4 1031.6 1034.6" "c128 1127.8 1130.8"
check "post-10 a summed carry DNL below the simulated one is kept" figures_are summed_worse_min "-bench code_sweep" \
    "dnl_min_lsb -0.4" "dnl_min_code 128" "dnl_abs_max_lsb 0.4" "inl_abs_max_lsb 0.4" "code255_error_lsb -0.4"
variant simulated_worse_max ideal "c128 1128.5 1131.5"
check "post-11 a simulated carry DNL above the summed one is kept" figures_are simulated_worse_max "-bench code_sweep" \
    "dnl_abs_max_lsb 0.5" "inl_abs_max_lsb 0.5" "code255_error_lsb 0.0"
variant summed_worse_max ideal "u4 1032.5 1035.5" "c128 1128.3 1131.3"
check "post-12 a summed carry DNL above the simulated one is kept" figures_are summed_worse_max "-bench code_sweep" \
    "dnl_abs_max_lsb 0.5" "inl_abs_max_lsb 0.5" "code255_error_lsb 0.5"

# Code 255 summed against simulated
variant code255_inside ideal "u7 1032.98 1035.98"
check "post-13 a code 255 error of 0.98 LSB passes" figures_are code255_inside "-bench code_sweep" "code255_error_lsb 0.98"
variant code255_past ideal "u7 1033.02 1036.02"
check "post-14 a code 255 error of 1.02 LSB fails" fails_with code255_past \
    "summed code 255 delay 1256.020 ps is 1.0200 LSB from the simulated on state 1255.000 ps, more than 1 LSB" -bench code_sweep
variant code255_below ideal "u7 1030.98 1033.98"
check "post-15 a code 255 error of -1.02 LSB fails" fails_with code255_below "summed code 255 delay 1253.980 ps is -1.0200 LSB from the simulated on state" -bench code_sweep

# End points: range 1357 - 1000 = 357 ps and LSB 357 / 255 = 1.4 ps; on the
# average (1001.5 and 1363.6) 362.1 ps and 1.42 ps; on the falling edge 367.2 ps and 1.44 ps
waves endpoints "$cases/endpoints.txt"
check "post-16 endpoints range and LSB" figures_are endpoints "-bench endpoints" \
    "tuning_range_ps 357.0" "lsb_mean_ps 1.4" "average_tuning_range_ps 362.1" "average_lsb_mean_ps 1.42"
check "post-17 -master fall takes the falling edge" figures_are endpoints "-bench endpoints -master fall" \
    "tuning_range_ps 367.2" "lsb_mean_ps 1.44" "average_lsb_mean_ps 1.42"
variant three_periods endpoints "off 1000.0 1003.0 periods=3" "on 1357.0 1370.2 periods=3"
check "post-18 three clock periods give the same figures" figures_are three_periods "-bench endpoints" \
    "tuning_range_ps 357.0" "average_tuning_range_ps 362.1"
waves noninverting "$cases/endpoints.txt" 500e-12 noninverting
check "post-19 a noninverting line passes with -polarity noninverting" figures_are noninverting \
    "-bench endpoints -polarity noninverting" "tuning_range_ps 357.0" "lsb_mean_ps 1.4" "average_lsb_mean_ps 1.42"
check "post-20 the inverting default takes falling edges for rising ones there" fails_with noninverting \
    "state off: output edge 1 at 1100.000 ps is rising but follows the rising input edge at 100.000 ps of an inverting line, so a rising edge would be taken for a falling one" \
    -bench endpoints
waves fast "$cases/endpoints.txt" 250e-12
check "post-21 a 250 ps period passes with -period 250e-12" figures_are fast "-bench endpoints -period 250e-12" \
    "tuning_range_ps 357.0" "lsb_mean_ps 1.4"
check "post-22 the same waveforms fail the duty cycle at the default period" fails_with fast \
    "state off: first output pulse lasts 122.000 ps, 24.40% of the 500.000 ps period, outside 40 to 60%" -bench endpoints

# Edge pairing
variant wrong_direction endpoints "on 1357.0 1370.2 out=low"
check "post-23 a rising output edge after a rising input edge fails" fails_with wrong_direction \
    "state on: output edge 1 at 1470.200 ps is rising but follows the rising input edge at 100.000 ps of an inverting line, so a rising edge would be taken for a falling one" \
    -bench endpoints
check "post-24 a falling output edge after a rising input edge fails when noninverting" fails_with endpoints \
    "state off: output edge 1 at 1103.000 ps is falling but follows the rising input edge at 100.000 ps of a noninverting line, so a falling edge would be taken for a rising one" \
    -bench endpoints -polarity noninverting
variant early_output endpoints "on 1357.0 1370.2 pulse=50"
check "post-25 an output crossing before the first input crossing fails" fails_with early_output \
    "state on: output crossing at 50.000 ps comes before the first input crossing at 100.000 ps" -bench endpoints
variant lost_edge endpoints "on 1357.0 1370.2 drop=1"
check "post-26 a lost output edge fails" fails_with lost_edge "state on: 2 input crossings but 1 output crossing" -bench endpoints
variant extra_pulse endpoints "off 1000.0 1003.0 pulse=2500"
check "post-27 an extra output pulse after the line drained fails" fails_with extra_pulse \
    "state off: 2 input crossings but 4 output crossings" -bench endpoints
variant one_edge endpoints "on 1357.0 1370.2 edges=1"
check "post-28 a single input edge fails" fails_with one_edge \
    "state on: 1 input crossing, at least a rising and a falling one are needed" -bench endpoints

# Rise and fall delays a quarter period apart, with the input high time keeping the duty cycle at 50%
variant skew_past endpoints "off 1000.0 1125.5 high=375.5"
check "post-29 rise and fall delays 125.5 ps apart fail" fails_with skew_past \
    "state off: rising-edge delay 1000.000 ps and falling-edge delay 1125.500 ps differ by 125.500 ps, more than a quarter period (125.000 ps)" \
    -bench endpoints
variant skew_inside endpoints "off 1000.0 1124.5 high=374.5"
check "post-30 rise and fall delays 124.5 ps apart pass" figures_are skew_inside "-bench endpoints" \
    "tuning_range_ps 357.0" "average_tuning_range_ps 301.35"

# Duty cycle of the first output pulse
variant duty_low_past endpoints "off 1000.0 1051.0"
check "post-31 a duty cycle of 39.8% fails" fails_with duty_low_past \
    "state off: first output pulse lasts 199.000 ps, 39.80% of the 500.000 ps period, outside 40 to 60%" -bench endpoints
variant duty_low_inside endpoints "off 1000.0 1049.0"
check "post-32 a duty cycle of 40.2% passes" figures_are duty_low_inside "-bench endpoints" "tuning_range_ps 357.0"
variant duty_high_past endpoints "off 1051.0 1000.0"
check "post-33 a duty cycle of 60.2% fails" fails_with duty_high_past \
    "state off: first output pulse lasts 301.000 ps, 60.20% of the 500.000 ps period, outside 40 to 60%" -bench endpoints
variant duty_high_inside endpoints "off 1049.0 1000.0"
check "post-34 a duty cycle of 59.8% passes" figures_are duty_high_inside "-bench endpoints" "tuning_range_ps 308.0"

# Missing and garbled input
waves missing "$cases/ideal.txt"
rm "$work/missing/c96.txt"
check "post-35 a missing state fails" fails_with missing "state c96: file $work/missing/c96.txt is missing" -bench code_sweep
check "post-36 endpoints ignores the code_sweep states" figures_are missing "-bench endpoints" "tuning_range_ps 255.0"

# Copy the end points case and edit its off state
edited() {
    local name=$1 script=$2
    rm -rf "${work:?}/$name"
    cp -r "$work/endpoints" "$work/$name"
    sed -i "$script" "$work/$name/off.txt"
}
edited garbled '5s/^ [^ ]*/ 1.2x/'
check "post-37 a garbled line fails" fails_with garbled "state off: line 5 holds '1.2x', which is not a number" -bench endpoints
edited short_row '6s/ [^ ]* *$//'
check "post-38 a row with four values fails" fails_with short_row "state off: line 6 has 4 values, the header names 5" -bench endpoints
edited not_a_number '7s/\( [^ ]*\) *$/ nan/'
check "post-39 a nan value fails" fails_with not_a_number "state off: line 7 holds 'nan', which is not a number" -bench endpoints
edited no_column '1s/v(lo2_n)//'
check "post-40 a header without v(lo2_n) fails" fails_with no_column "state off: header lacks the column v(lo2_n)" \
    -bench endpoints
edited other_column '1s/v(out)/v(outp)/'
check "post-41 a header with an unknown column fails" fails_with other_column \
    "state off: header column 'v(outp)' is not one of time v(vdd) v(lo2_p) v(lo2_n) v(out)" -bench endpoints
edited empty 'd'
check "post-42 an empty file fails" fails_with empty "state off: file $work/empty/off.txt is empty" -bench endpoints
edited header_only '2,$d'
check "post-43 a header without rows fails" fails_with header_only "state off: file $work/header_only/off.txt has a header and no rows" \
    -bench endpoints
edited time_back '4{h;d};5G'
check "post-44 time that goes back fails" fails_with time_back \
    "state off: time 1.1000000e-10 s on line 5 does not increase from 3.4000000e-10 s on the line before" -bench endpoints
edited repeated_time '3p'
check "post-45 a repeated time fails" fails_with repeated_time \
    "state off: time 9.0000000e-11 s on line 4 does not increase from 9.0000000e-11 s on the line before" -bench endpoints
edited twice_named '1s/$/ v(out)/'
check "post-46 a header naming v(out) twice fails" fails_with twice_named "state off: header names v(out) 2 times" -bench endpoints
edited no_supply '2s/1.2000000e+00/0.0000000e+00/'
check "post-47 a v(vdd) of 0 V fails" fails_with no_supply \
    "state off: v(vdd) is 0.0 V in the first row, so the output has no threshold" -bench endpoints

# A sample exactly on the level crosses once there, and a touch of the level does not cross
edited on_level '3a\ 1.0000000e-10  1.2000000e+00  6.0000000e-01  6.0000000e-01  1.2000000e+00 '
touch_level() {
    local end
    end=$(awk 'END {print $1}' "$work/on_level/off.txt")
    awk -v end="$end" 'BEGIN {printf " %.7e  1.2  0.0  1.2  0.6\n %.7e  1.2  0.0  1.2  1.2\n", end + 1e-11, end + 2e-11}' \
        >> "$work/on_level/off.txt"
    figures_are on_level "-bench endpoints" "tuning_range_ps 357.0" "average_tuning_range_ps 362.1"
}
check "post-48 samples on the level give the same figures" touch_level

# Swap the column order of every state
reordered() {
    rm -rf "$work/reordered"
    mkdir -p "$work/reordered"
    for state in off on; do
        awk '{print $5, $3, $1, $4, $2}' "$work/endpoints/$state.txt" > "$work/reordered/$state.txt"
    done
    figures_are reordered "-bench endpoints" "tuning_range_ps 357.0" "average_lsb_mean_ps 1.42"
}
check "post-49 columns are found by name" reordered

# Command line
check "post-50 -period 500p fails" fails_with endpoints "-period is '500p', expected a positive plain number in seconds" \
    -bench endpoints -period 500p
check "post-51 -period -5e-10 fails" fails_with endpoints "-period is '-5e-10'" -bench endpoints -period -5e-10
check "post-52 -period 0 fails" fails_with endpoints "-period is '0'" -bench endpoints -period 0
check "post-53 -period 0x1f4 fails" fails_with endpoints "-period is '0x1f4'" -bench endpoints -period 0x1f4
check "post-54 -period 5.0e-10 passes" figures_are endpoints "-bench endpoints -period 5.0e-10" "tuning_range_ps 357.0"
check "post-55 -bench sweep fails" fails_with endpoints "-bench is 'sweep', expected endpoints or code_sweep" -bench sweep
check "post-56 no -bench fails" fails_with endpoints "-bench is '', expected endpoints or code_sweep"
check "post-57 -master up fails" fails_with endpoints "-master is 'up', expected rise or fall" -bench endpoints -master up
check "post-58 -polarity both fails" fails_with endpoints "-polarity is 'both', expected inverting or noninverting" \
    -bench endpoints -polarity both
check "post-59 an unknown option fails" fails_with endpoints "unknown option -corner" -bench endpoints -corner tt
check "post-60 an option without a value fails" fails_with endpoints "option -master has no value" -bench endpoints -master
check "post-61 a missing run folder fails" fails_with endpoints "run folder $work/absent does not exist" \
    -bench endpoints -dir "$work/absent"

# Run folder from the environment
no_folder() {
    if (unset SIGNOFF_DIR; tclsh "$post_script" -bench endpoints > "$work/no_folder.out" 2> "$work/no_folder.err"); then
        echo "exit 0, expected a failure"
        return 1
    fi
    [ ! -s "$work/no_folder.out" ] && grep -qxF "delay_post: no -dir given and SIGNOFF_DIR is not set" "$work/no_folder.err" \
        || { cat "$work/no_folder.out" "$work/no_folder.err"; return 1; }
}
check "post-62 no -dir and no SIGNOFF_DIR fails" no_folder
from_environment() {
    SIGNOFF_DIR=$work/endpoints tclsh "$post_script" -bench endpoints > "$work/environment.out" 2> "$work/environment.err" \
        && grep -qxF "tuning_range_ps = 357.000000" "$work/environment.out" || { cat "$work/environment.out" "$work/environment.err"; return 1; }
}
check "post-63 SIGNOFF_DIR gives the run folder" from_environment

finish
