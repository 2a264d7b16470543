# Planted faults

Patches that a test applies to a copy of the project. The first lines of each say that it is a deliberate test bug.

| Patch | Fault in signoff/ | Must fail |
|---|---|---|
| well_spacing_cut.patch | primitives.toml | drc |
| guard_ring_deleted.patch | primitives.toml | the guard-ring check (`make check-rings`) |
| msb_cap_halved.patch | phase_shifter.toml | spec:tuning_range: the unary capacitors' W halved in cells/unary.sch and layout/sizes.tcl |
| strobe_forward.patch | phase_shifter.toml | spec:code_step_typical, code_step at tt and phase 0 alone: the strobe order in layout/sizes.tcl runs from c1 to c37, and the generated line_control schematic follows it; the layout draws the same order |
| lsb_switch_open.patch | phase_shifter.toml | lvs: the source of b1's switch left unconnected in the layout only; spec:dnl_min cannot see it, since signoff extracts no netlist from a layout that fails LVS (signoff/pending) |
| swap_outputs_shorted_lvs.patch | phase_shifter.toml | lvs: a Metal3 wire joins the tracks of lo_ip and lo_qp in the layout of lo_output |
| rotation_swapped.patch | phase_shifter.toml | spec:rotation_divider: the decoder table in layout/sizes.tcl and the generated swap schematic exchange rotations 01 and 11; the layout of lo_output follows the table; not listed in phase_shifter.toml while the row fails without it (signoff/pending) |
