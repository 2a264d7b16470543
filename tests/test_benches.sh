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

echo "unit: cell_increments bench"
run plain cell_increments > /dev/null

# Every figure is printed as a number
all_printed() {
    local name
    for name in stage b1 unary; do
        for suffix in increment_out_rise_ps increment_out_fall_ps increment_ps; do
            [ -n "$(figure plain ${name}_$suffix)" ] || { echo "no figure ${name}_$suffix"; return 1; }
        done
    done
}
check "increments-1 every figure is printed" all_printed

# Switching the load on must slow the cell: a swapped on/off reads negative
positive() {
    local name value
    for name in stage b1 unary; do
        value=$(figure plain ${name}_increment_ps)
        awk -v v="$value" 'BEGIN {exit !(v > 0)}' || { echo "${name}_increment_ps = $value"; return 1; }
    done
}
check "increments-2 each increment is positive" positive

# The NMOS capacitor is full only above its threshold, so a single stage adds
# more on its falling output edge; swapped edge labels read the other way
falling_larger() {
    local name rise fall
    for name in stage b1; do
        rise=$(figure plain ${name}_increment_out_rise_ps)
        fall=$(figure plain ${name}_increment_out_fall_ps)
        awk -v r="$rise" -v f="$fall" 'BEGIN {exit !(f > 1.1 * r)}' || { echo "$name rise $rise fall $fall"; return 1; }
    done
}
check "increments-3 a single stage adds more on its falling output edge" falling_larger

# Hand calculation: the sizing table gives 17.1 ps at tt for 1 um2 on a 1 um
# inverter, and the increment goes as load area over inverter width, so the
# 8 LSB stage (0.85 um x 0.8 um on 1.2 um) is near 17.1 * 0.68 / 1.2 = 9.69 ps
check "increments-4 the stage increment is within 0.7 to 1.4 of the hand value" \
    near plain stage_increment_ps 9.69 0.7 1.4

# A cell whose output never moves must leave its figures unprinted
no_figure_when_stuck() {
    run stuck cell_increments "$root/tests/cases/stuck_unary.spice" > /dev/null
    [ -z "$(figure stuck unary_increment_ps)" ] && [ -n "$(figure stuck stage_increment_ps)" ] \
        && grep -q "unary_on_rise.*failed" "$work/stuck/run.log"
}
check "increments-5 a stuck cell prints no increment" no_figure_when_stuck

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
