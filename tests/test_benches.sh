#!/usr/bin/env bash
# Bench tests on schematic netlists at tt
set -uo pipefail
source "$(dirname "$0")/lib.sh"
work_folder benches

# Build a plain ngspice deck from a bench at tt; a cell from tests/cases replaces the drawn one of its name when asked
deck() {
    local bench=$1 replace=${2:-} cell
    echo "* $bench at tt for the unit tests"
    echo ".lib cornerMOSlv.lib mos_tt"
    echo ".param vdd=1.2"
    if [ -n "$replace" ]; then
        cell=$(awk '/^\.subckt /{print $2; exit}' "$replace")
        awk -v cell="$cell" '$1 == ".subckt" && $2 == cell {skip=1} !skip{print} /^\.ends/{skip=0}' \
            "$root/build/benches/$bench.spice" | grep -v '^\.end$'
        cat "$replace"
        echo ".end"
    else
        cat "$root/build/benches/$bench.spice"
    fi
}

run() {
    local folder=$work/$1
    mkdir -p "$folder"
    cp "$kit/libs.tech/ngspice/.spiceinit" "$folder/"
    deck "${@:2}" > "$folder/deck.spice"
    (cd "$folder" && PDK=ihp-sg13g2 ngspice -b deck.spice > run.log 2>&1)
    cat "$folder/run.log"
}

figure() {
    awk -v name="$2" '$1 == name && $2 == "=" && $3 ~ /^-?[0-9.]+(e[-+]?[0-9]+)?$/ {print $3}' "$work/$1/run.log"
}

# A figure of a run must lie between low and high times a reference value
near() {
    local run=$1 name=$2 reference=$3 low=$4 high=$5 value
    value=$(figure "$run" "$name")
    awk -v v="$value" -v x="$reference" -v lo="$low" -v hi="$high" 'BEGIN {r = v / x; exit !(v != "" && r > lo && r < hi)}' \
        || { echo "$name = $value against $reference"; return 1; }
}

echo "unit: endpoints bench"
run ends endpoints > /dev/null

# Run the post script on a bench run's state files
post() {
    (cd "$work/$1" && tclsh "$root/benches/delay_post.tcl" -bench endpoints -dir .) > "$work/$1/post.log" 2>&1
}

post_figure() {
    awk -v name="$2" '$1 == name && $2 == "=" {print $3}' "$work/$1/post.log"
}

# Both states are written and every figure is printed
ends_printed() {
    local name
    post ends || { cat "$work/ends/post.log"; return 1; }
    for name in tuning_range_ps lsb_mean_ps average_tuning_range_ps average_lsb_mean_ps; do
        [ -n "$(post_figure ends $name)" ] || { echo "no figure $name"; return 1; }
    done
}
check "ends-1 both states are written and every figure is printed" ends_printed

# The sizing study's binary loads are calibrated to an LSB of 1.34 ps at tt,
# 342 ps over 255 codes (doc/sizing.md); a line that lost a cell or doubled
# one falls outside 5%
check_range() {
    awk -v v="$(post_figure ends tuning_range_ps)" 'BEGIN {exit !(v > 325 && v < 359)}' \
        || { echo "tuning_range_ps = $(post_figure ends tuning_range_ps)"; return 1; }
}
check "ends-2 the range at tt is within 5% of 342 ps" check_range

# A unary cell whose output never moves loses every edge after it, which the pairing check must catch
stuck_fails() {
    run stuck endpoints "$root/tests/cases/stuck_unary.spice" > /dev/null
    ! post stuck && grep -q "crossing" "$work/stuck/post.log"
}
check "ends-3 a stuck unary cell fails the pairing check" stuck_fails

echo "unit: load_ratio bench"
run load load_ratio > /dev/null

# Every figure is printed as a number
load_printed() {
    local name
    for name in charge_on_fc charge_off_fc on_off_ratio; do
        [ -n "$(figure load $name)" ] || { echo "no figure $name"; return 1; }
    done
}
check "load-1 every figure is printed" load_printed

# Hand calculation from the device area: in inversion the gate oxide of
# 2.24 nm acts about 1 nm thicker (poly depletion and the depth of the
# channel charge), so C = 3.9 * 8.854e-12 / 3.24e-9 = 10.7 fF/um2, and a
# 0 to 1.2 V swing on 2 um x 1 um draws 10.7 * 2 * 1.2 = 25.6 fC
check "load-2 the charge with the control on is within 0.7 to 1.4 of the hand value" \
    near load charge_on_fc 25.6 0.7 1.4

# Second simulation: the architecture quotes a ratio of 4.3 at tt from a
# schematic run of the same sizes, 2 um x 1 um with a 1 um switch and a 0.3 um tie
check "load-3 the ratio is within 0.8 to 1.25 of the quoted schematic run" \
    near load on_off_ratio 4.3 0.8 1.25

# A switch left open leaves the plate floating with the control on, so the ratio falls below the row's 2.5
open_switch_fails() {
    local value
    run open load_ratio "$root/tests/cases/open_switch_load.spice" > /dev/null
    value=$(figure open on_off_ratio)
    [ -n "$value" ] && awk -v v="$value" 'BEGIN {exit !(v < 2.5)}' || { echo "on_off_ratio = $value with the switch open"; return 1; }
}
check "load-4 an open switch gives a ratio below 2.5" open_switch_fails

finish
