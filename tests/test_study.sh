#!/usr/bin/env bash
# Sizing study tests
set -uo pipefail
source "$(dirname "$0")/lib.sh"
work_folder study
python=${PYTHON_EXE:-python3}
export STUDY_WORK=$work PYTHONDONTWRITEBYTECODE=1

echo "unit: sizing study"

run() {
    "$python" "$root/tests/test_study.py" "$1"
}

# The endpoints bench at tt, for the second simulation of the study's line
bench_range() {
    local folder=$work/bench
    mkdir -p "$folder"
    cp "$kit/libs.tech/ngspice/.spiceinit" "$folder/"
    { echo "* endpoints at tt"; echo ".lib cornerMOSlv.lib mos_tt"; echo ".param vdd=1.2"
      cat "$root/build/benches/endpoints.spice"; } > "$folder/deck.spice"
    (cd "$folder" && PDK=ihp-sg13g2 ngspice -b deck.spice > run.log 2>&1) || return 1
    (cd "$folder" && tclsh "$root/benches/delay_post.tcl" -bench endpoints -dir .) > "$folder/post.log" || return 1
    awk '$1 == "tuning_range_ps" {print $3}' "$folder/post.log" > "$work/bench_range.txt"
    [ -s "$work/bench_range.txt" ]
}

check "study-1 codes and states turn on the right cells" run codes_decode
check "study-2 unknown states fail" run bad_states_fail
check "study-3 the project's line has 37 controlled stages and two for each spacer" run project_line
check "study-4 an order that misses or repeats a cell fails" run bad_orders_fail
check "study-5 cells with different inverters fail" run mixed_inverters_fail
check "study-6 an ngspice error fails the run" run ngspice_error_fails
check "study-7 a missing ngspice fails the run" run missing_ngspice_fails
check "study-8 mean, sigma and worst against a hand calculation, in both orders" run spread_by_hand
check "study-9 the endpoints bench runs at tt" bench_range
check "study-10 the study's range is within 1% of the endpoints bench" run range_against_bench
check "study-11 the high time of a 40% input against a hand value" run high_time_by_hand
check "study-12 the corners, supply and crossing level come from the locked limits" run corners_from_limits
check "study-13 the extracted deck follows the port order of its netlist" run extracted_port_order
check "study-14 an extracted netlist with a missing or an unknown port fails" run extracted_bad_ports_fail
check "study-15 the project's 37 stage controls match the delay_line ports table" run project_controls
check "study-16 mean, sigma, worst and lost count of mc4g against a hand calculation" run mc4g_statistics_by_hand
check "study-17 a swallowed pulse or a missing crossing counts as a lost clock" run swallowed_pulse_is_lost

finish
