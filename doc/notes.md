# Design notes

## Delay cells

The cells of the delay line (b1, b2, b4, b8, b16, unary, the spacer of two unloaded inverters, and delay_stage, the 8 LSB stage alone) are drawn from the primitives by `diglap::delay_cell` in layout/cells.tcl, with the sizes of layout/sizes.tcl. Each cell puts all its NMOS devices in one substrate ring and all its PMOS devices in one n-well ring. The stages of a multi-stage cell sit side by side in the same rings, each output linked to the next input on Metal1 in the band between the rings. Every loaded stage has its own control pin, `ctrl1` to `ctrlN` from the input end, on Metal2 at the bottom edge; the spacer has none. Their schematics and symbols, and the schematic of delay_line, are written by cells/generate.tcl from the same sizes. doc/sizing.md gives the sizes, the order of the cells in the line and the study that chose them.

| Cell | Stages | Area |
|---|---|---|
| delay_stage | 1 | 55.3 µm² |
| b1 | 1 | 49.9 µm² |
| b2 | 2 | 89.3 µm² |
| b4 | 2 | 90.1 µm² |
| b8 | 2 | 91.6 µm² |
| b16 | 2 | 100.0 µm² |
| unary | 4 | 190.4 µm² |
| spacer | 2, unloaded | 47.8 µm² |

The areas are signoff's `CELL.area_um2` figures from `signoff run signoff/phase_shifter.toml`, which include the n-well beyond the abutment box. All eight cells pass DRC, LVS and extraction there, and so does delay_line (below).

## Delay line layout

`diglap::delay_line` in layout/cells.tcl draws the line from the same sizes. Each cell of the line keeps its own core, the stages of one cell type side by side with their links and controls but no rings (`diglap::cell_core`). A row generator (`diglap::cell_row`) places the cores of several cells side by side inside one substrate ring and one n-well ring, links each core's output to the next core's input on Metal1 in the band between the rings, and lays a Metal3 strap over both ring sides, joined to each by a via stack over every capacitor, where no Metal2 comes near the ring. The delay cells b1 to unary and the spacer are the same generator with one core and no straps.

The line has two rows, split after b8 (layout/sizes.tcl): u1 b2 u3 b4 u5 b8 in the first, 92.5 µm of cores, and u7 sp4 b16 b1 u2 sp1 u4 sp2 u6 sp3 in the second, 117.2 µm. The fourth spacer, sp4, came with the extracted line (doc/sizing.md, Cell order and interaction). The second row is turned by 180° above the first, so its n-well ring meets the first's in the middle on vdd, its controls leave at the top edge as the first row's leave at the bottom, and the first row's output turns up to the second row's input at the right end on Metal2, beyond every control line. Both rows end at the right, where the turn is short; in and out are on Metal2 at the left edge. The ports and the stage behind every control are in doc/delay_line.md, which cells/stage_table.tcl writes from the sizes and which refuses an order that puts two unary cells next to each other in thermometer order an even number of inversions apart.

The line is 120.5 µm by 17.1 µm, 2062.4 µm² in signoff's `delay_line.area_um2`, against 5000 µm² for the line in the architecture's budget. It passes DRC, LVS with device sizes and extraction in `signoff run signoff/phase_shifter.toml`, and the guard-ring check (`make check-rings`). Its layout tests are line-1.1 to line-2.2 in tests/test_layout.tcl.

### Wiring load and the extraction with capacitance only

The wiring adds about 7 fF to every stage output: 7.1 fF on the unary stage outputs xu2_n1 to xu2_n3 and 5.3 fF on a spacer's (the capacitors on each net summed from the extracted netlist of the endpoints run at tt). Most of it is the two drain columns of each inverter, which run on Metal2 over the whole height of the cell, and the input track. That is about one more inverter input on each node, and the all-off delay at tt grows from 1099 ps on the schematic to 1427 ps after extraction, by 30% (the line with three spacers).

signoff extracts delay_line with capacitance only (`parasitics = "c"` in signoff/phase_shifter.toml), because the extraction with wire resistance gives 2763 resistors and 2222 capacitors and takes 10 times as long to simulate. At tt `signoff sim signoff/phase_shifter.toml endpoints --corner tt` gave, on the line with three spacers and a 2.4 ns stop:

| Netlist | Range | First output edge, all off | Core time of the two states |
|---|---|---|---|
| schematic (`--schematic`) | 345.08 ps | 1099.5 ps | 17 s |
| extracted, capacitance only | 337.13 ps | 1427.2 ps | 18 s |
| extracted with resistance (`parasitics = "rc"`) | 345.10 ps | 1472.9 ps | 182 s |

code_sweep would take about 10 times its core time with resistance, past the CI limit. Capacitance only puts the range 2.3% below the extraction with resistance at tt, so tuning_range is judged on the smaller figure, and lsb_mean's upper limit, 2.5 ps against 1.64 ps, holds with room for the other 2.3%. The DNL rows take differences of delays in LSB of the same run, where a scale error of 2.3% moves a step by about 0.02 LSB. The resistance extraction is not run in CI.

## Endpoints after extraction

`signoff run signoff/phase_shifter.toml` runs endpoints on the extracted line at nine corners. The figures below come from such a run of the final line with four spacers, on the 8-core CI machine with no other load. The off state runs to 2.8 ns, past the second output edge of the slowest state, all on at ss_hot, at about 2.7 ns. Every later state stops once the off state's master edge plus 30% of its delay and 100 ps have passed (benches/generate.tcl), since all on the line's delay is 1.23 to 1.24 times the all-off delay at every corner. At the 2.4 ns of the schematic benches the slow corners lost that edge.

| Corner | tuning_range_ps | lsb_mean_ps |
|---|---|---|
| tt | 337.02 | 1.322 |
| tt_cold | 328.64 | 1.289 |
| tt_hot | 354.14 | 1.389 |
| ff | 283.41 | 1.111 |
| ff_cold | 277.52 | 1.088 |
| ff_hot | 296.11 | 1.161 |
| ss | 394.07 | 1.545 |
| ss_cold | 378.61 | 1.485 |
| ss_hot | 417.92 | 1.639 |

Both rows hold at every corner: the least range is 277.5 ps at ff_cold, 6.7% over 260 ps, and the LSB stays between 1.088 and 1.639 ps. The fault msb_cap_halved, which halves W of the unary capacitors in the schematic and the layout sizes, takes the range down to 160 to 175 ps, and signoff's faults check catches it on tuning_range.

The second source for the range is `make range-check` (benches/range_check.tcl): code_sweep's twelve cell increments at tt sum to 336.883 ps, 0.100 LSB below the endpoints range of 337.016 ps, and the check fails past 0.5 LSB. In the first run of the extracted line (three spacers) the range of the other output edge, twice the average range less the master one, lay 1.267 LSB from the sum, and a halved or doubled range lies hundreds of LSB away, so the check tells both from the master edge (tests/test_checks.sh range-1 to range-8, whose cases come from that run).

## Code sweep after extraction

code_sweep runs on the extracted line at nine corners and 30 samples at tt in the same run. dnl_min holds at every corner, and dnl_min_mismatch does not:

| Corner | dnl_min_lsb (code) | dnl_abs_max_lsb | inl_abs_max_lsb | code255_error_lsb |
|---|---|---|---|---|
| tt | -0.230 (8) | 0.983 | 0.643 | -0.100 |
| tt_cold | -0.233 (8) | 0.894 | 0.649 | -0.094 |
| tt_hot | -0.196 (8) | 1.281 | 0.918 | -0.380 |
| ff | -0.279 (8) | 1.144 | 0.840 | -0.338 |
| ff_cold | -0.264 (8) | 1.013 | 0.797 | -0.292 |
| ff_hot | -0.270 (8) | 1.582 | 1.367 | -0.858 |
| ss | -0.136 (8) | 0.967 | 0.602 | -0.061 |
| ss_cold | -0.145 (8) | 0.897 | 0.596 | -0.053 |
| ss_hot | -0.100 (8) | 1.134 | 0.708 | -0.124 |

Over the 30 samples at tt the least DNL runs from -1.015 LSB (sample 26, seed 26, at code 64) to -0.162 LSB, and 3 samples miss -0.8 LSB: samples 26, 12 (-0.992 at code 16) and 13 (-0.881 at code 192).

The DNL at tt by hand, from the delays that the run prints (off_delay_ps 1484.892, on_delay_ps 1821.908, so an LSB of 336.016 / 255 = 1.32163 ps, and the twelve increment_<cell>_ps): the step at a binary carry 2^k is b(2^k) less the sum of the lower binary cells, and at a carry into u_k it is u_k less the sum of all five binary cells, each in LSB less 1.

| Code | Step | DNL |
|---|---|---|
| 1 | b1 = 1.304 ps | -0.013 |
| 2 | 2.574 - 1.304 = 1.270 ps | -0.039 |
| 4 | 5.350 - 3.878 = 1.472 ps | +0.114 |
| 8 | 10.246 - 9.228 = 1.018 ps | -0.230 |
| 16 | 20.850 - 19.474 = 1.375 ps | +0.040 |
| 32 | 42.714 - 40.324 = 2.390 ps | +0.808 |
| 64 | 41.738 - 40.324 = 1.413 ps | +0.069 |
| 96 | 42.910 - 40.324 = 2.585 ps | +0.956 |
| 128 | 41.692 - 40.324 = 1.367 ps | +0.034 |
| 160 | 42.925 - 40.324 = 2.600 ps | +0.968 |
| 192 | 41.633 - 40.324 = 1.309 ps | -0.010 |
| 224 | 42.946 - 40.324 = 2.621 ps | +0.983 |

The least, -0.230 at code 8, and the largest, +0.983 at code 224, are the run's dnl_min_lsb and dnl_abs_max_lsb. The carries into u1, u3, u5 and u7 are long by 0.8 to 1.0 LSB, because the unary cells before b1 add 0.9 LSB more than those after it (doc/sizing.md); the binary loads were calibrated on the schematic against the mean unary cell, so the carries into u2, u4 and u6 come out centred.

## The line at 2LO 4 GHz after extraction

The bench line_4g clocks the line at 2LO 4 GHz with every stage on and prints the high time of the 24th pulse at every cell boundary (benches/README.md). The row line_duty holds the growth of the duty error along the line to 0 at ss_cold. In the same sign-off run on the extracted line, and with `signoff sim signoff/phase_shifter.toml line_4g --corner ss_cold --schematic` on the schematic:

| Boundary | After | Stage | Schematic | Extracted |
|---|---|---|---|---|
| line1 | u1 | 4 | 131.05 | 130.94 |
| line2 | b2 | 6 | 128.16 | 127.83 |
| line3 | u3 | 10 | 131.95 | 130.83 |
| line4 | b4 | 12 | 128.62 | 128.00 |
| line5 | u5 | 16 | 132.54 | 130.73 |
| line6 | b8 | 18 | 130.07 | 128.88 |
| line7 | u7 | 22 | 133.44 | 131.03 |
| line8 | sp4 | 24 | 130.18 | 127.66 |
| line9 | b16 | 26 | 134.62 | 131.18 |
| line10 | b1 | 27 | 120.73 | 125.37 |
| line11 | u2 | 31 | 123.48 | 127.88 |
| line12 | sp1 | 33 | 120.81 | 123.97 |
| line13 | u4 | 37 | 122.58 | 123.33 |
| line14 | sp2 | 39 | 119.93 | 118.36 |
| line15 | u6 | 43 | 121.44 | 108.33 |
| out | sp3 | 45 | 119.05 | 98.55 |

High times are in ps against a 125 ps half period. The clock passes the extracted line, but its duty error grows along it: 5.9 ps at the first boundary and 26.5 ps at the output, a growth of 20.5 ps, where the schematic grows by 3.6 ps. Over the last four boundaries the error goes from 1.7 ps to 6.6, 16.7 and 26.5 ps, the mark of a chain whose transitions fill nearly the whole half period: the 7 fF of wiring on each node slows every edge at ss_cold. The line with three spacers did worse in the first run of the extracted line, 80.6 ps at the output and a growth of 38.5 ps, so the figure moves by tens of ps with the cell order. A 98.5 ps high time reaches the duty-adjust stage, which the corrector would have to widen by 26.5 ps, and the divider after it must toggle on it. The row line_duty stands in signoff/pending with this figure, and the corner stays. Less wiring in the inverter primitive (drains joined in the band instead of two full-height Metal2 columns) is the next lever; the sizing study's levers (doc/sizing.md) come after it.

## Run time against the budget

Every deck ends with `rusage time`, and `make signoff` prints the core time of each run, of each bench and of all runs with benches/run_times.tcl, in CI too. These figures come from the sign-off run above, on the 8-core CI machine with no other load:

| Bench | Runs | Core time per run | Core-minutes | Budget of the architecture |
|---|---|---|---|---|
| endpoints | 9 corners | 21 to 28 s | 3.7 | 9 core-minutes for 18 runs with msb_cap_halved |
| endpoints under msb_cap_halved | 9 corners | 23 to 30 s | 4.1 | (in the row above) |
| code_sweep | 9 corners and 30 samples at tt | 4.65 core-minutes on average | 181.5 | 144 core-minutes for 48 runs with lsb_switch_open |
| line_4g | ss_cold | 47 s | 0.8 | not in the table |
| all benches and faults | 58 | | 190.0 | 190 core-minutes for all simulation, 327 in the table's sum |

The whole run took 1575 s of wall time, 1503 s of it in the spec benches. endpoints with its fault stays within its 9 core-minutes. code_sweep takes 1.26 times its budget, and its runs cost 4.65 core-minutes against the table's 3: 8 runs at once each take longer than one alone (code_sweep at tt took 263 s alone and 284 s in the full run). lsb_switch_open adds no simulation, since LVS catches it (signoff/pending says why). The sum of all simulation meets the 190-minute target with nothing to spare in this run, but not in the CI run of the same line (the commit that brought the fourth spacer): there every run took about 1.3 times as long (code_sweep at tt 378 s against 284 s), code_sweep took 251.5 core-minutes and all simulation 262.5, in 2228 s of wall time for the whole sign-off and 2469 s for the whole .ci/run. The core time of a run on this machine moves by that much from one run to the next, so the target is not met with any margin, and the per-run figure of the table is missed in both.

The stop time of each state after the first is what brought code_sweep from 224.9 core-minutes (every state to 2.8 ns, in the CI run that brought the layout) to 181.5. The corners, states and samples are those of the architecture.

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
