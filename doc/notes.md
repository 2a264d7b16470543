# Design notes

## Delay cells

The first three cells of the delay line are drawn from the primitives by `diglap::delay_cell` in layout/cells.tcl, with the sizes in layout/sizes.tcl. Each cell puts all its NMOS devices in one substrate ring and all its PMOS devices in one n-well ring. The stages of a multi-stage cell sit side by side in the same rings, each output linked to the next input on Metal1 in the band between the rings, and their controls are joined there too. The control pin `ctrl` leaves the bottom edge on Metal2.

| Cell | Stages | Inverter NMOS / PMOS | Capacitor W × L | Switch W | Plate tie W | Area |
|---|---|---|---|---|---|---|
| delay_stage | 1 | 1.2 µm / 2.4 µm | 0.85 µm × 0.8 µm | 1.0 µm | 0.3 µm | 51.4 µm² |
| b1 | 1 | 1.2 µm / 2.4 µm | 0.3 µm × 0.3 µm | 0.5 µm | 0.3 µm | 47.0 µm² |
| unary | 4 | 1.2 µm / 2.4 µm | 0.85 µm × 0.8 µm | 1.0 µm | 0.3 µm | 174.2 µm² |

Every channel is 0.13 µm long except the capacitors'. The areas are signoff's `CELL.area_um2` figures, which include the n-well beyond the abutment box. The load sizes were picked from schematic sweeps of one stage between equal stages, for about 11 ps (8 LSB of 1.4 ps) and 1.4 ps at tt. They are starting values, and the sizing study replaces them.

## Increments at three corners

The bench `cell_increments` (benches/cell_increments.sch) drives each cell from an 8 LSB stage with its control low and loads it with two more such stages. Two copies run side by side, one with the cell's control high and one low, from a CMOS square wave of 2 GHz with 40 ps transitions. Each run starts from its DC operating point and measures the first rising and first falling edges from a quiet start. The increment is the delay from the source to the output of the stage after the cell, with the control high less with it low. It is measured up to the next stage because a loaded stage's slower edge also delays that stage.

These figures come from `signoff sim signoff/phase_shifter.toml cell_increments --corner CORNER` on the netlists that signoff extracts with wire resistance and capacitance (`parasitics = "rc"`), and with `--schematic` for the schematic column. The whole `signoff run` prints the stage increment at all nine corners as the stretch row `stage_increment`.

| Corner | 8 LSB stage, extracted: rising / falling / mean | Schematic mean | Expected from the sizing table | Extracted over expected |
|---|---|---|---|---|
| tt | 9.27 / 12.59 / 10.93 ps | 11.15 ps | 9.69 ps | 1.13 |
| ss_cold | 10.62 / 14.07 / 12.35 ps | 12.61 ps | 12.60 ps | 0.98 |
| ff_hot | 7.70 / 10.94 / 9.32 ps | 9.46 ps | 7.85 ps | 1.19 |

Rising and falling refer to the edge at the cell's output. The expected value scales the architecture's sizing table, which gives 17.1 ps at tt for a 1 µm² load on an inverter of 1 µm and 2 µm, by the load area and by the inverter current, since the increment goes as ΔC·VDD/(2·I): 17.1 ps × 0.68 µm² / 1.2 = 9.69 ps. The other two corners take the table's ratios of 1.30 and 0.81.

The corner spread is smaller than the table's. From ss_cold to ff_hot the extracted increment changes by a factor of 1.33, where the table gives 1.60, and ff_hot gives 0.85 of tt where the table gives 0.81. The table does not state its switch size, and the switch resistance in series with the capacitor, which tracks the inverter over corners, is a likely part of the difference. The sizing study repeats these runs with the chosen switch.

| Corner | b1, extracted: rising / falling / mean | unary, extracted: rising / falling / mean |
|---|---|---|
| tt | 1.13 / 1.42 / 1.28 ps | 45.80 / 47.82 / 46.81 ps |
| ss_cold | 1.23 / 1.52 / 1.38 ps | 50.94 / 53.20 / 52.07 ps |
| ff_hot | 1.00 / 1.35 / 1.17 ps | 41.27 / 41.87 / 41.57 ps |

Two results matter for the sizing study. First, the unary cell adds 4.28 stage increments at tt, not 4, because each loaded stage slows the input edge of the next loaded stage. Against b1 it weighs 36.7 LSB instead of 32. The cells must therefore be sized against each other in the line, as finding 3 of the design review expects. Second, a single stage adds more on its falling output edge than on its rising one (12.59 ps against 9.27 ps at tt), because the NMOS capacitor holds its full capacitance only above its threshold. The four stages of the unary cell cancel most of this (45.80 ps against 47.82 ps), but b1, with one stage, adds 1.13 ps on one edge and 1.42 ps on the other. The DNL on the master-clock edge sees only one of them.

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
