#!/usr/bin/env bash
# Guard-ring check tests
set -uo pipefail
source "$(dirname "$0")/lib.sh"
work_folder rings
python=${PYTHON_EXE:-python3}
cases=$root/tests/cases/rings

echo "unit: guard-ring check"

# Draw a case into the work folder
draw() {
    "$python" "$cases/$1.py" "$work/$1.gds" > "$work/$1.draw.log" 2>&1 || { cat "$work/$1.draw.log"; return 1; }
}

# Run the check into a log named after the case
rings() {
    local name=$1
    shift
    "$python" "$root/checks/guard_rings.py" "$@" > "$work/$name.log" 2>&1
}

# Expect exit 0 and the closing line
passes() {
    local name=$1 closing=$2
    draw "$name" || return 1
    rings "$name" "$work/$name.gds" top || { cat "$work/$name.log"; return 1; }
    grep -qxF "$closing" "$work/$name.log" || { cat "$work/$name.log"; return 1; }
}

# Expect a non-zero exit with the given text in the log
fails_with() {
    local name=$1 text=$2
    shift 2
    if rings "$name" "$@"; then
        cat "$work/$name.log"
        return 1
    fi
    grep -qF "$text" "$work/$name.log" || { echo "no line with: $text"; cat "$work/$name.log"; return 1; }
}

# Expect a drawn case to fail naming the given text
drawn_fails() {
    local name=$1 text=$2
    draw "$name" && fails_with "$name" "$text" "$work/$name.gds" top
}

nmos_miss="rings: NMOS 0.13 x 1 um at (0, 0) um in top is not enclosed by a closed P+ substrate ring tied by contacts"
pmos_miss="rings: PMOS 0.13 x 1 um at (0, 0) um in top is not enclosed by a closed N+ ring in n-well tied by contacts"

check "rings-1 a ringed NMOS passes" passes nmos_ringed "rings: top: 1 transistor (1 NMOS, 0 PMOS), all enclosed"
check "rings-2 a ringed PMOS passes" passes pmos_ringed "rings: top: 1 transistor (0 NMOS, 1 PMOS), all enclosed"
check "rings-3 an NMOS with its ring deleted fails" drawn_fails nmos_no_ring "$nmos_miss"
check "rings-4 a ring with a gap fails" drawn_fails ring_gap "$nmos_miss"
check "rings-5 an NMOS in an N+ ring in n-well fails" drawn_fails nmos_in_n_ring "$nmos_miss"
check "rings-6 a PMOS in a P+ ring fails" drawn_fails pmos_in_p_ring "$pmos_miss"
check "rings-7 a ring without contacts fails" drawn_fails ring_no_contacts "$nmos_miss"
check "rings-8 a PMOS in a P+ ring inside the n-well fails" drawn_fails pmos_in_p_ring_in_well "$pmos_miss"
check "rings-9 an NMOS in an N+ ring without n-well fails" drawn_fails nmos_in_bare_ring "$nmos_miss"
check "rings-10 an NMOS in a P+ ring on an n-well band fails" drawn_fails nmos_in_p_ring_on_well "$nmos_miss"
check "rings-11 a PMOS in an N+ ring without n-well fails" drawn_fails pmos_in_bare_ring "$pmos_miss"

# Name the unringed device and never the ringed one, whichever is drawn first
one_ringed() {
    local name=$1 loose=$2 guarded=$3
    drawn_fails "$name" "rings: NMOS 0.13 x 1 um at ($loose) um in top/loose is not enclosed" || return 1
    grep -qF "rings: top: 1 of 2 transistors not enclosed" "$work/$name.log" || { cat "$work/$name.log"; return 1; }
    ! grep -qE "\($guarded\) um|guarded" "$work/$name.log" || { cat "$work/$name.log"; return 1; }
}
check "rings-12 of two NMOS the unringed one drawn first is named" one_ringed unringed_first "0, 0" "6, 0"
check "rings-13 of two NMOS the unringed one drawn last is named" one_ringed unringed_last "6, 0" "0, 0"

check "rings-14 a device in a subcell is named by its cell path" drawn_fails subcell \
    "rings: NMOS 0.13 x 1 um at (3, 3) um in top/stage/device is not enclosed"
check "rings-15 devices and rings in separate cells pass" passes split_cells \
    "rings: top: 2 transistors (1 NMOS, 1 PMOS), all enclosed"
check "rings-16 a gate across the n-well edge fails" drawn_fails well_edge \
    "rings: gate 0.13 x 1 um at (0, 0) um in top crosses the n-well edge"
check "rings-17 a layout without transistors passes" passes no_transistors "rings: top: no transistors"

# Input errors
check "rings-18 a missing GDS file fails" fails_with absent \
    "rings: GDS file $work/absent.gds not found" "$work/absent.gds" top

# Write a few bytes of text as a GDS file
printf 'not a layout\n' > "$work/garbled.gds"
check "rings-19 a garbled GDS file fails" fails_with garbled \
    "rings: cannot read $work/garbled.gds as GDS" "$work/garbled.gds" top

missing_top() {
    draw nmos_ringed && fails_with missing_top "rings: top cell absent_top is not in" "$work/nmos_ringed.gds" absent_top
}
check "rings-20 a missing top cell fails" missing_top

# Drop the whole pSD.drawing entry from a copy of the kit's layer file
awk '/<properties>/ {block = ""; inside = 1}
    inside {block = block $0 "\n"; if (/<\/properties>/) {inside = 0; if (block !~ /<name>pSD\.drawing<\/name>/) printf "%s", block}; next}
    {print}' "$kit/libs.tech/klayout/tech/sg13g2.lyp" > "$work/no_psd.lyp"
missing_layer() {
    grep -q "<name>Activ.drawing</name>" "$work/no_psd.lyp" && ! grep -q "pSD.drawing" "$work/no_psd.lyp" \
        || { echo "the layer file copy is not the kit's file less pSD.drawing"; return 1; }
    draw nmos_ringed && DIGLAP_LAYERS=$work/no_psd.lyp fails_with missing_layer \
        "rings: layer file $work/no_psd.lyp has no layer number for pSD.drawing" "$work/nmos_ringed.gds" top
}
check "rings-21 a layer file without pSD.drawing fails" missing_layer

missing_layer_file() {
    draw nmos_ringed && DIGLAP_LAYERS=$work/absent.lyp fails_with missing_layer_file \
        "rings: layer file $work/absent.lyp not found" "$work/nmos_ringed.gds" top
}
check "rings-22 a missing layer file fails" missing_layer_file

finish
