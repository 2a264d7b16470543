#!/usr/bin/env bash
# Build script tests
set -uo pipefail
source "$(dirname "$0")/lib.sh"
work_folder build_tests

echo "unit: build scripts"

# A cell with no sizes must stop the layout build with an error and no GDS
unknown_cell() {
    (cd "$work" && DIGLAP_CELLS=no_such_cell DIGLAP_GDS="$work" \
        magic -dnull -noconsole -rcfile "$kit/libs.tech/magic/ihp-sg13g2.magicrc" \
        "$root/layout/build.tcl" < /dev/null > unknown.log 2>&1)
    local status=$?
    [ $status -ne 0 ] && grep -q "no sizes for cell no_such_cell" "$work/unknown.log" && [ ! -e "$work/no_such_cell.gds" ]
}
check "build-1 an unknown cell stops the layout build" unknown_cell

# A known cell is written
known_cell() {
    (cd "$work" && DIGLAP_CELLS=b1 DIGLAP_GDS="$work" \
        magic -dnull -noconsole -rcfile "$kit/libs.tech/magic/ihp-sg13g2.magicrc" \
        "$root/layout/build.tcl" < /dev/null > known.log 2>&1) && [ -s "$work/b1.gds" ]
}
check "build-2 a known cell is written" known_cell

# A schematic with a missing symbol must fail its netlist rule and leave no netlist
mkdir -p "$work/cells"
cp "$root/tests/cases/missing_symbol.sch" "$root/cells/delay_line.sch" "$root/cells/delay_line.sym" "$work/cells/"
for cell in b1 b2 b4 b8 b16 unary spacer; do
    cp "$root/cells/$cell.sch" "$root/cells/$cell.sym" "$work/cells/"
done
netlist() {
    make -s -f "$root/Makefile" -C "$work" "build/netlist/$1.spice" > "$work/$1.log" 2>&1
}
missing_symbol() {
    ! netlist missing_symbol && [ ! -e "$work/build/netlist/missing_symbol.spice" ]
}
check "build-3 a missing symbol fails the netlist" missing_symbol

# The same rule netlists a hierarchical cell whose symbols are present, with
# the project's delay_line ahead of the one in xschem's own library
present_symbol() {
    netlist delay_line && grep -q "^\.subckt delay_line in out vdd vss c1 c2 " "$work/build/netlist/delay_line.spice" \
        && grep -q "^xu1 in line1 vdd vss c1 c2 c3 c4 unary" "$work/build/netlist/delay_line.spice"
}
check "build-4 a cell with its symbols is netlisted" present_symbol

# The committed ports table is what its generator prints from the sizes
stage_table_current() {
    tclsh "$root/cells/stage_table.tcl" > "$work/delay_line.md" && cmp -s "$work/delay_line.md" "$root/doc/delay_line.md"
}
check "build-5 doc/delay_line.md is the generator's output" stage_table_current

# b1 and u2 exchanged put u1 and u2 an even number of inversions apart
even_order() {
    sed '/line_order\|{u1 /s/ b1 u2 / u2 b1 /' \
        "$root/layout/sizes.tcl" > "$work/sizes_even.tcl"
    ! cmp -s "$work/sizes_even.tcl" "$root/layout/sizes.tcl" \
        && ! tclsh "$root/cells/stage_table.tcl" "$work/sizes_even.tcl" > /dev/null 2> "$work/even.err" \
        && grep -q "u1 and u2 are 28 inversions apart, an even number" "$work/even.err"
}
check "build-6 unary cells an even number of inversions apart are refused" even_order

missing_sizes() {
    ! tclsh "$root/cells/stage_table.tcl" "$work/no_such_sizes.tcl" > /dev/null 2>&1
}
check "build-7 a missing sizes file fails the ports table" missing_sizes

garbled_sizes() {
    printf 'set diglap::line_order {u1\n' > "$work/garbled.tcl"
    ! tclsh "$root/cells/stage_table.tcl" "$work/garbled.tcl" > /dev/null 2> "$work/garbled.err" \
        && grep -q "stage_table: .*garbled.tcl" "$work/garbled.err"
}
check "build-8 a garbled sizes file fails the ports table" garbled_sizes

finish
