#!/usr/bin/env bash
# Tests of the stage wiring script
set -uo pipefail
source "$(dirname "$0")/lib.sh"
work_folder wiring
script=$root/benches/stage_wiring.tcl
cases=$root/tests/cases/stage_wiring
fixture=$root/tests/fixtures/delay_line_extracted.spice

echo "unit: stage wiring of the delay line"

# Run the script; keeps what it prints and its messages
run() {
    tclsh "$script" "$@" > "$work/out" 2> "$work/err"
}

# Run one case on the short line of the cases
run_case() {
    local name=$1
    shift
    run -netlist "$cases/$name.spice" -sizes "$cases/sizes.tcl" "$@"
}

# A figure of the last run, as printed
figure() {
    sed -n "s/^$1 = //p" "$work/out"
}

# The last run found this largest value on this net
largest() {
    [ "$(figure stage_wiring_ff)" = "$1" ] && grep -qx "stage_wiring: largest on $2" "$work/out"
}

# The value of one net of a case
net_value() {
    run_case "$1" -net "$2" && figure net_wiring_ff
}

# The last run failed with status 1, no figures and one line of reason
failed_with() {
    local status=$1 pattern=$2
    [ "$status" -eq 1 ] && [ ! -s "$work/out" ] && [ "$(wc -l < "$work/err")" -eq 1 ] \
        && grep -q "^stage_wiring: .*$pattern" "$work/err"
}

wiring_1() {
    run_case past_limit && largest 2.5001 line1 && [ "$(figure stage_nets)" = 5 ] \
        && [ "$(figure stage_wiring_mean_ff)" = 1.2200 ]
}
check "wiring-1 a net just past 2.5 fF reads 2.5001 on line1" wiring_1

wiring_2() {
    run_case below_limit && largest 2.4999 xsp1_n1 && [ "$(figure stage_wiring_mean_ff)" = 1.4800 ]
}
check "wiring-2 a net just below 2.5 fF reads 2.4999 on xsp1_n1" wiring_2

wiring_3() {
    run_case larger_first && largest 2.1000 xu1_n1 && run_case larger_last && largest 2.1000 out
}
check "wiring-3 the largest net is found first or last in the file and the line" wiring_3

wiring_4() {
    [ "$(net_value coupling xu1_n1)" = 1.4000 ] && [ "$(net_value coupling line1)" = 1.2000 ] \
        && [ "$(net_value coupling line2)" = 1.3000 ] && [ "$(net_value coupling xsp1_n1)" = 0.5000 ] \
        && [ "$(net_value coupling out)" = 0.3000 ] && largest 1.4000 xu1_n1 \
        && [ "$(figure stage_wiring_mean_ff)" = 0.9400 ]
}
check "wiring-4 coupling counts on both nets, pieces with their net, caps between pieces not at all" wiring_4

wiring_5() {
    [ "$(net_value suffixes xu1_n1)" = 2.0000 ] && [ "$(net_value suffixes line1)" = 1.5000 ] \
        && [ "$(net_value suffixes line2)" = 1.2000 ] && [ "$(net_value suffixes xsp1_n1)" = 1.1000 ] \
        && [ "$(net_value suffixes out)" = 1.4000 ] && largest 2.0000 xu1_n1
}
check "wiring-5 values with SPICE scale suffixes in either case are read" wiring_5

wiring_6() {
    SIGNOFF_NETLIST=$cases/past_limit.spice run -sizes "$cases/sizes.tcl" && largest 2.5001 line1
}
check "wiring-6 the netlist named by SIGNOFF_NETLIST is read" wiring_6

wiring_7() {
    run_case no_stage_net
    failed_with $? "none of the 5 stage output nets .*, xu1_n1 to out, has a capacitor"
}
check "wiring-7 a netlist without any stage output net fails" wiring_7

wiring_8() {
    run_case missing_net
    failed_with $? "stage output net line2 of .* has no capacitor"
}
check "wiring-8 a netlist missing one stage output net fails and names it" wiring_8

wiring_9() {
    run_case empty
    failed_with $? "empty.spice is empty" || return 1
    run_case no_such_case
    failed_with $? "netlist .*no_such_case.spice is missing"
}
check "wiring-9 an empty or a missing netlist fails" wiring_9

wiring_10() {
    run_case garbled_value
    failed_with $? "line 8: capacitor Cw9 has the value 3.2x-18, which is not a number" || return 1
    run_case three_fields
    failed_with $? "line 8: capacitor 'Cw9 line1 vss' has 3 fields"
}
check "wiring-10 a garbled capacitor value or a capacitor with three fields fails" wiring_10

wiring_11() {
    run_case other_cell
    failed_with $? "holds no subcircuit delay_line"
}
check "wiring-11 a netlist without the subcircuit delay_line fails" wiring_11

wiring_12() {
    (unset SIGNOFF_NETLIST; run -sizes "$cases/sizes.tcl")
    failed_with $? "no -netlist given and SIGNOFF_NETLIST is not set" || return 1
    run_case past_limit -limit 2.5
    failed_with $? "unknown option -limit" || return 1
    run_case past_limit -net
    failed_with $? "option -net has no value"
}
check "wiring-12 a missing netlist name, an unknown option or one without value fails" wiring_12

wiring_13() {
    run -netlist "$cases/past_limit.spice" -sizes "$cases/no_such_sizes.tcl"
    failed_with $? "sizes file .*no_such_sizes.tcl is missing" || return 1
    run -netlist "$cases/past_limit.spice" -sizes "$cases/sizes_no_stages.tcl"
    failed_with $? "the sizes of single have no key stages" || return 1
    run -netlist "$cases/past_limit.spice" -sizes "$cases/sizes_no_order.tcl"
    failed_with $? "sets no diglap::line_order"
}
check "wiring-13 a missing sizes file or one lacking a key fails" wiring_13

wiring_14() {
    run_case past_limit -net xu9_n1
    failed_with $? "net xu9_n1 has no capacitor"
}
check "wiring-14 an asked net that is not in the netlist fails" wiring_14

wiring_15() {
    SIGNOFF_NETLIST=$fixture run -sizes "$cases/sizes_fixture.tcl" || return 1
    [ "$(figure stage_nets)" = 45 ] && largest 2.5837 line15 && [ "$(figure stage_wiring_mean_ff)" = 2.3798 ]
}
check "wiring-15 the extracted line has 45 stage output nets, the largest 2.5837 fF on line15" wiring_15

# Sum one net's capacitors in awk, apart from the script
hand_sum() {
    awk -v net="$1" 'toupper(substr($1, 1, 1)) == "C" && NF == 4 && tolower($2) != tolower($3) \
        && (tolower($2) == net || tolower($3) == net) { count++; sum += $4 }
        END { if (count) printf "%d %.6f\n", count, sum * 1e15 }' "$fixture"
}

wiring_16() {
    local hand count sum value
    hand=$(hand_sum xu2_n2)
    read -r count sum <<< "$hand"
    echo "hand sum of xu2_n2: ${count:-no} capacitors, ${sum:-none} fF"
    [ "$count" = 10 ] && [ "$sum" = 2.568740 ] || return 1
    run -netlist "$fixture" -sizes "$cases/sizes_fixture.tcl" -net xu2_n2 || return 1
    value=$(figure net_wiring_ff)
    echo "script value of xu2_n2: ${value:-none} fF"
    awk -v a="$sum" -v b="$value" 'BEGIN { d = a - b; exit !(b != "" && d < 0.0005 && d > -0.0005) }'
}
check "wiring-16 xu2_n2 of the extracted line matches the hand sum of 2.568740 fF" wiring_16

finish
