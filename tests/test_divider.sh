#!/usr/bin/env bash
# Tests of the divider_toggle and rotation post script
set -uo pipefail
source "$(dirname "$0")/lib.sh"
work_folder divider
post=$root/benches/divider_post.tcl
cases=$root/tests/cases/divider_post

echo "unit: divider_toggle and rotation post script"
unset SIGNOFF_HALF SIGNOFF_VDD

# Write one case of the table and run the post script on it, with the
# case's half period in SIGNOFF_HALF as signoff sets it
run_case() {
    local name=$1 bench half
    bench=$(awk -v name="$name" '$1 == name { print $2 }' "$cases/cases.txt")
    half=$(awk -v name="$name" '$1 == name { for (i = 3; i <= NF; i++) if ($i ~ /^half=/) print substr($i, 6) }' "$cases/cases.txt")
    tclsh "$cases/write.tcl" "$cases/cases.txt" "$name" "$work/$name" "$root" \
        && env ${half:+SIGNOFF_HALF=$half} tclsh "$post" -bench "$bench" -dir "$work/$name" 2> "$work/$name.err"
}

# Run two cases that must give the same figure
both_give() {
    local figure=$1 value=$2 first second
    first=$(run_case "$3") && second=$(run_case "$4") || return 1
    near_hundredth "$(figure_of "$first" "$figure")" "$value" && near_hundredth "$(figure_of "$second" "$figure")" "$value"
}

divider_1() {
    local out
    out=$(run_case good_toggle) || return 1
    near_hundredth "$(figure_of "$out" min_half_period_ps)" 50 && near_hundredth "$(figure_of "$out" divider_current_ma)" 0.9
}
check "divider-1 an ideal divider divides at every step down to 50 ps, and the current is the 0.9 mA it draws" divider_1

divider_2() {
    local out
    out=$(run_case fails_below_60) || return 1
    near_hundredth "$(figure_of "$out" min_half_period_ps)" 60 && grep -q "fails at a half period of 57.5 ps" <<< "$out"
}
check "divider-2 a divider that stops below 60 ps gives 60 ps and names the step at 57.5 ps" divider_2

divider_15() {
    local out
    out=$(run_case fails_band) || return 1
    near_hundredth "$(figure_of "$out" min_half_period_ps)" 62.5
}
check "divider-15 a divider that stops from 60 to 55 ps and divides again below gives the step before, 62.5 ps" divider_15

divider_3() {
    ! run_case fails_first > /dev/null && grep -q "the first step, a half period of 125 ps, does not divide" "$work/fails_first.err"
}
check "divider-3 a divider that does not divide at 2LO 4 GHz fails the run, with no figure" divider_3

divider_4() {
    local out
    out=$(run_case good_rotation) || return 1
    near_hundredth "$(figure_of "$out" order_error_deg)" 0 && near_hundredth "$(figure_of "$out" rotation0_delay_ps)" 50 \
        && near_hundredth "$(figure_of "$out" rotation3_delay_ps)" 425
}
check "divider-4 the table's rotations give no order error, and rotation 11 adds 375 ps to the 50 ps delay" divider_4

# 4 ps of a 500 ps LO period is 2.88 degrees, 4.5 ps is 3.24, either way
divider_5() {
    local within past early
    within=$(run_case skew_within) && past=$(run_case skew_past) && early=$(run_case skew_early) || return 1
    near_hundredth "$(figure_of "$within" order_error_deg)" 2.88 && near_hundredth "$(figure_of "$past" order_error_deg)" 3.24 \
        && near_hundredth "$(figure_of "$early" order_error_deg)" 3.24
}
check "divider-5 lo_qp late by 4 ps gives 2.88 degrees, late or early by 4.5 ps 3.24, past the 3 of the row" divider_5

divider_16() {
    both_give order_error_deg 3.24 qp_worse qn_worse
}
check "divider-16 the worse of two late outputs is the figure, lo_qp or lo_qn" divider_16

divider_6() {
    local out
    out=$(run_case qn_copies_qp) || return 1
    near_hundredth "$(figure_of "$out" order_error_deg)" 180
}
check "divider-6 an lo_qn that copies lo_qp is 180 degrees off" divider_6

divider_7() {
    local out
    out=$(run_case rotations_13) || return 1
    near_hundredth "$(figure_of "$out" order_error_deg)" 180
}
check "divider-7 rotations 01 and 11 exchanged keep the quadrature but are 180 degrees off in added delay" divider_7

# Inverted outputs put rotation 00's delay at 50 ps plus half the period,
# 216 degrees, 126 past the quarter period
divider_8() {
    local out
    out=$(run_case inverted) || return 1
    near_hundredth "$(figure_of "$out" order_error_deg)" 126
}
check "divider-8 every output inverted shifts each rotation alike, and rotation 00's delay past a quarter period fails" divider_8

divider_9() {
    mkdir -p "$work/missing"
    ! tclsh "$post" -bench rotation -dir "$work/missing" 2> "$work/missing.err" \
        && grep -q "rotation.txt is missing" "$work/missing.err"
}
check "divider-9 a missing waveform file fails" divider_9

divider_10() {
    mkdir -p "$work/garbled"
    sed '2s/^[^ ]*/x/' "$work/good_rotation/rotation.txt" > "$work/garbled/rotation.txt"
    ! tclsh "$post" -bench rotation -dir "$work/garbled" 2> "$work/garbled.err" \
        && grep -q "is not a number" "$work/garbled.err"
}
check "divider-10 a value that is not a number fails" divider_10

divider_11() {
    mkdir -p "$work/header"
    sed '1s/v(lo_qn)/v(lo_qx)/' "$work/good_rotation/rotation.txt" > "$work/header/rotation.txt"
    ! tclsh "$post" -bench rotation -dir "$work/header" 2> "$work/header.err" \
        && grep -q "header is not time" "$work/header.err"
}
check "divider-11 a column under another name fails" divider_11

divider_12() {
    mkdir -p "$work/short"
    head -n 3000 "$work/good_rotation/rotation.txt" > "$work/short/rotation.txt"
    ! tclsh "$post" -bench rotation -dir "$work/short" 2> "$work/short.err" \
        && grep -q "before the last rotation's window" "$work/short.err"
}
check "divider-12 a run cut short fails" divider_12

divider_13() {
    ! tclsh "$post" -bench quadrature -dir "$work" 2> "$work/bench.err" \
        && grep -q "expected toggle or rotation" "$work/bench.err"
}
check "divider-13 an unknown bench is refused" divider_13

divider_14() {
    mkdir -p "$work/negative"
    awk 'NR == 1 { print; next } { $NF = -$NF; print }' "$work/good_toggle/divider_toggle.txt" > "$work/negative/divider_toggle.txt"
    ! tclsh "$post" -bench toggle -dir "$work/negative" 2> "$work/negative.err" \
        && grep -q "not positive" "$work/negative.err"
}
check "divider-14 a supply current of the wrong sign fails" divider_14

divider_17() {
    local out
    out=$(run_case good_rotation) || return 1
    [ "$(head -n 1 <<< "$out")" = "swing_pct = 100.000" ] && [ -n "$(figure_of "$out" order_error_deg)" ]
}
check "divider-17 outputs from rail to rail give a swing of 100%, printed before the order figure" divider_17

divider_18() {
    local past within
    past=$(run_case swing_past) && within=$(run_case swing_within) || return 1
    near_hundredth "$(figure_of "$past" swing_pct)" 89.9 && near_hundredth "$(figure_of "$within" swing_pct)" 90.1 \
        && near_hundredth "$(figure_of "$past" order_error_deg)" 0
}
check "divider-18 lo_qp reaching 89.9% of each rail gives 89.9, past the 90 of the row, and 90.1% gives 90.1" divider_18

# 1.08 V of 1.2 V is 90%, and so is 1.2 - 0.12 V
divider_19() {
    local out
    out=$(run_case swing_hand) || return 1
    [ "$(figure_of "$out" swing_pct)" = "90.000" ]
}
check "divider-19 lo_in from 0.12 V to 1.08 V at a 1.2 V supply gives 90.000 as by hand" divider_19

divider_20() {
    both_give swing_pct 92 ip_least qn_least
}
check "divider-20 the least swing of two outputs is the figure, lo_ip or lo_qn" divider_20

# 1.05 V is 87.5% of 1.2 V, and 0.15 V leaves 87.5% to the top
divider_21() {
    both_give swing_pct 87.5 high_short low_short
}
check "divider-21 the rail that lo_qp reaches least sets its swing, the low rail or the high one" divider_21

divider_22() {
    both_give swing_pct 88 dip_first dip_last
}
check "divider-22 a swing of 88% in rotation 00 alone or in rotation 11 alone is the figure" divider_22

divider_23() {
    local out
    out=$(run_case good_2g) || return 1
    near_hundredth "$(figure_of "$out" swing_pct)" 100 && near_hundredth "$(figure_of "$out" order_error_deg)" 0 \
        && near_hundredth "$(figure_of "$out" rotation0_delay_ps)" 50 && near_hundredth "$(figure_of "$out" rotation1_delay_ps)" 300 \
        && near_hundredth "$(figure_of "$out" rotation2_delay_ps)" 550 && near_hundredth "$(figure_of "$out" rotation3_delay_ps)" 800
}
check "divider-23 at a half period of 250 ps (SIGNOFF_HALF) the rotations give no order error and add 250, 500 and 750 ps" divider_23

divider_24() {
    local option past
    option=$(tclsh "$post" -bench rotation -dir "$work/good_2g" -half 250 2> "$work/option.err") || return 1
    past=$(run_case swing_past_2g) || return 1
    near_hundredth "$(figure_of "$option" order_error_deg)" 0 && near_hundredth "$(figure_of "$option" rotation3_delay_ps)" 800 \
        && near_hundredth "$(figure_of "$past" swing_pct)" 89.9
}
check "divider-24 -half 250 reads the same run, and at 250 ps lo_qp reaching 89.9% gives 89.9" divider_24

divider_25() {
    local out
    out=$(run_case ip_never_crosses) || return 1
    near_hundredth "$(figure_of "$out" swing_pct)" 41.67 && [ -z "$(figure_of "$out" order_error_deg)" ] \
        && grep -q "^no order figure: rotation 0: lo_ip rises 0 times in its window$" <<< "$out" && ! grep -q "_delay_ps" <<< "$out"
}
check "divider-25 an lo_ip that stays below 0.6 V gives its swing and the reason in place of the order figure, with status 0" divider_25

divider_26() {
    local out
    out=$(run_case qn_never_crosses) || return 1
    near_hundredth "$(figure_of "$out" swing_pct)" 41.67 && [ -z "$(figure_of "$out" order_error_deg)" ] \
        && grep -q "^no order figure: rotation 0: no rising lo_qn after lo_ip" <<< "$out"
}
check "divider-26 an lo_qn that never rises through 0.6 V gives the swing and no order figure, with status 0" divider_26

divider_27() {
    local value
    for value in abc 0 -125 "" 1e; do
        if tclsh "$post" -bench rotation -dir "$work/good_rotation" -half "$value" > /dev/null 2> "$work/half.err" \
            || ! grep -q "must be a positive number of ps" "$work/half.err"; then
            echo "-half '$value' was not refused"
            return 1
        fi
    done
    ! SIGNOFF_HALF=12x5 tclsh "$post" -bench rotation -dir "$work/good_rotation" > /dev/null 2> "$work/half.err" \
        && grep -q "must be a positive number of ps" "$work/half.err"
}
check "divider-27 a half period that is not a positive number fails, as option or as SIGNOFF_HALF" divider_27

divider_28() {
    ! tclsh "$post" -bench rotation -dir "$work/good_rotation" -half 250 > /dev/null 2> "$work/long.err" \
        && grep -q "before the last rotation's window ends at 27.000 ns" "$work/long.err"
}
check "divider-28 a run at 125 ps read at a half period of 250 ps ends too early and fails" divider_28

# The divider study's judge and selection, tests/test_divider_study.py
python=${PYTHON_EXE:-python3}
study() {
    ANALYSIS_WORK=$work/study PYTHONDONTWRITEBYTECODE=1 "$python" "$root/tests/test_divider_study.py" "$1"
}
check "divider-study-1 an ideal divider's waves divide" study divides
check "divider-study-2 a low level of 0.17 V passes and one of 0.19 V, past 15% of the supply, fails" study swing_limit
check "divider-study-3 qp 0.365 of the LO period after ip passes, 0.375 and 0.125 fail" study order_limit
check "divider-study-4 outputs that toggle at the clock rate fail" study clock_rate_fails
check "divider-study-5 a missing waveform file fails" study missing_file
check "divider-study-6 a garbled waveform file fails" study garbled_file
check "divider-study-7 the shortest half period stops at the first failure, wherever it lies" study shortest_in_both_orders
check "divider-study-8 ports in another order are read, and a subcircuit with too few ports or none fails" study ports

finish
