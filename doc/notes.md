# Design notes

## Delay cells

The cells of the delay line (b1, b2, b4, b8, b16, unary, and delay_stage, the 8 LSB stage alone) are drawn from the primitives by `diglap::delay_cell` in layout/cells.tcl, with the sizes of layout/sizes.tcl. Each cell puts all its NMOS devices in one substrate ring and all its PMOS devices in one n-well ring. The stages of a multi-stage cell sit side by side in the same rings, each output linked to the next input on Metal1 in the band between the rings. Every stage has its own control pin, `ctrl1` to `ctrlN` from the input end, on Metal2 at the bottom edge. Their schematics and symbols, and the schematic of delay_line, are written by cells/generate.tcl from the same sizes. doc/sizing.md gives the sizes, the order of the cells in the line and the study that chose them.

| Cell | Stages | Area |
|---|---|---|
| delay_stage | 1 | 55.3 µm² |
| b1 | 1 | 49.9 µm² |
| b2 | 2 | 89.3 µm² |
| b4 | 2 | 90.1 µm² |
| b8 | 2 | 91.6 µm² |
| b16 | 2 | 100.0 µm² |
| unary | 4 | 190.4 µm² |

The areas are signoff's `CELL.area_um2` figures from `signoff run signoff/phase_shifter.toml`, which include the n-well beyond the abutment box. All seven cells pass DRC, LVS and extraction there. delay_line itself and its three spacers have no layout yet.

## Rules for blocks not built yet

A second review of the plan found two cases in blocks that are not built yet. Their rules are recorded here, and each has a row in signoff/phase_shifter.toml that stays on the pending list until its bench exists.

The quadrature bench must check the order of all four outputs, not only the spacing of lo_ip and lo_qp. In every rotation, lo_qp, lo_in and lo_qn must follow lo_ip by 90°, 180° and 270°, and lo_ip must follow the divider's I+ by the added delay of the rotation table. A swap decoder that exchanges two rotations, or ignores one rotation bit, keeps lo_qp 90° after lo_ip and passes every other row, and an lo_qn that copies lo_qp leaves the Q mixer without a differential LO. The row `rotation_order` holds the worst deviation to 3°.

The phase shifter must have a reset input (`rst`, active high). While it is high, the clock is stopped at the line input and both divider latches are set to a known state. When it falls, the clock restarts with a whole 2LO cycle. Without it, the divider settles in either of its two states at power-up, so two receivers with the same code and rotation can differ by 180° until the next power-up, and a missed edge cannot be recovered. The reset bench starts once from each divider state, applies the reset and compares the phase of lo_ip against 2LO. The row `reset_phase` holds the difference to 3°.

## Switched load charge ratio

The test instance switched_load_test holds a 2 µm × 1 µm capacitor with a 1 µm switch and a 0.3 µm plate tie. The bench `load_ratio` (benches/load_ratio.sch) ramps the top terminals of two copies from 0 to 1.2 V in 2 ns, one with the control high and one low, and integrates the current of each source. These figures come from `signoff run signoff/primitives.toml` on the netlists that signoff extracts with wire resistance and capacitance.

| Corner | Charge, control high | Charge, control low | Ratio |
|---|---|---|---|
| tt | 23.95 fC | 6.08 fC | 3.94 |
| tt_cold | 23.59 fC | 6.06 fC | 3.89 |
| tt_hot | 24.78 fC | 6.14 fC | 4.04 |
| ff | 25.61 fC | 6.13 fC | 4.18 |
| ff_cold | 25.26 fC | 6.11 fC | 4.13 |
| ff_hot | 26.43 fC | 6.20 fC | 4.27 |
| ss | 22.36 fC | 6.02 fC | 3.72 |
| ss_cold | 22.01 fC | 5.99 fC | 3.67 |
| ss_hot | 23.20 fC | 6.08 fC | 3.82 |

The worst ratio, 3.67 at ss_cold, leaves a margin of 1.17 to the limit of 2.5. On the schematic, `signoff sim signoff/primitives.toml load_ratio --corner tt --schematic` gives 23.95 fC and 5.60 fC, a ratio of 4.28, which agrees with the 4.3 that the architecture quotes for the same sizes. Extraction adds about 0.5 fC to the charge with the control low, from the wiring of the top terminal, and so lowers the ratio by 8%.

The charge with the control high agrees with a hand calculation from the device area. In inversion the 2.24 nm gate oxide of the kit's model acts about 1 nm thicker, because of poly depletion and the depth of the channel charge, so the gate capacitance is 3.9 ε0 / 3.24 nm = 10.7 fF/µm², and a 1.2 V swing on 2 µm² draws 25.6 fC. The schematic run gives 23.9 fC, 0.94 of that. The unit test load-2 holds this ratio between 0.7 and 1.4, and load-3 holds the schematic ratio within 0.8 to 1.25 of the quoted 4.3. A switch left open (test case open_switch_load.spice) gives a ratio below 2.5, so the bench tells a working switch from a broken one.
