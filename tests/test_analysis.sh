#!/usr/bin/env bash
# Hand analysis tests
set -uo pipefail
source "$(dirname "$0")/lib.sh"
work_folder analysis
python=${PYTHON_EXE:-python3}
export ANALYSIS_WORK=$work PYTHONDONTWRITEBYTECODE=1

echo "unit: hand analysis"

# Run one test of tests/test_analysis.py
run() {
    "$python" "$root/tests/test_analysis.py" "$1"
}

check "analysis-1 the fit recovers an NMOS-like alpha-power curve to 1%" run fit_recovers_nmos_like
check "analysis-2 the fit recovers a PMOS-like alpha-power curve to 1%" run fit_recovers_pmos_like
check "analysis-3 the fit takes 5 points in strong inversion" run fit_takes_five_points
check "analysis-4 the fit fails on 4 points in strong inversion" run fit_fails_on_four_points
check "analysis-5 the fit fails on a NaN" run fit_fails_on_nan
check "analysis-6 the fit fails on a dip in the current" run fit_fails_on_a_dip
check "analysis-7 the fit fails on a sweep that stops short of VDD" run fit_fails_short_of_vdd
check "analysis-8 the fit fails just past its rms limit and passes just inside it" run fit_rms_limit
check "analysis-9 the fit fails just past alpha = 3 and passes just inside it" run fit_alpha_limit
check "analysis-10 the fit fails on a dip just past the noise allowance and passes one inside it" run fit_noise_limit
check "analysis-11 a garbled sweep file fails" run garbled_sweep_file
check "analysis-12 a missing sweep file fails" run missing_sweep_file
check "analysis-13 the reference sizes and the project's sizes file are read" run sizes_are_read
check "analysis-14 an unknown cell fails" run sizes_unknown_cell
check "analysis-15 a cell without tie_w fails" run sizes_missing_key
check "analysis-16 a garbled size fails" run sizes_garbled_value
check "analysis-17 the thesis example gives 454.8 ps V and -7.94" run thesis_example
check "analysis-18 equation 3.7 at one point" run equation_3_7
check "analysis-19 equation 3.12 at one point" run equation_3_12
check "analysis-20 equation 3.11 at one point" run equation_3_11
check "analysis-21 equation 3.13 at one point" run equation_3_13
check "analysis-22 equations 3.35 and 3.36 at one point" run equation_3_35
check "analysis-23 equation 3.36 gives no direct path with V_TH at VDD/2" run equation_3_36_below_threshold
check "analysis-24 equation 3.17 at one point" run equation_3_17
check "analysis-25 unequal devices in both orders give swapped edges" run unequal_devices_in_both_orders
check "analysis-26 C_ox is read from the kit at tt and ss" run kit_oxide
check "analysis-27 a made-up kit nokit fails" run wrong_kit
check "analysis-28 the project's nine corners are read" run corners_of_the_project
check "analysis-29 a missing limits file fails" run corners_missing_file
check "analysis-30 a corner with an unknown process fails" run corners_unknown_process
check "analysis-31 an unknown corner name fails" run unknown_corner_name
check "analysis-32 a missing ngspice fails" run missing_ngspice
check "analysis-33 a failed or missing measurement fails" run missing_measure
check "analysis-34 the supply current is read over a running clock" run supply_counts_the_clock
check "analysis-35 a lost clock fails the supply run" run supply_fails_on_a_lost_clock
check "analysis-36 a clock that stops before the end fails the supply run" run supply_fails_on_a_stopped_clock
check "analysis-37 an extra edge fails the supply run" run supply_fails_on_an_extra_edge
check "analysis-38 a period 11% long fails the supply run and one 9% long passes" run supply_period_limit
check "analysis-39 the DC sweeps at tt fit within 2% and 3% rms" run tt_sweep_fits
check "analysis-40 the hand analysis and transient of delay_stage run at tt" run hand_at_tt
check "analysis-41 the increment ratio at tt is within 0.7 to 1.4 of 2.02" run hand_increment_ratio
check "analysis-42 the delay ratio at tt is within 0.7 to 1.4 of 0.39" run hand_delay_ratio
check "analysis-43 the current ratio at tt is within 0.7 to 1.4 of 1.01" run hand_current_ratio
check "analysis-44 the ramp load over the 3.13 load at tt is within 0.7 to 1.4 of 0.48" run hand_load_ratio

finish
