# Design notes

## Delay cells

The cells of the delay line (b1, b2, b4, b8, b16, unary, the spacer of two unloaded inverters, and delay_stage, the 8 LSB stage alone) are drawn from the primitives by `diglap::delay_cell` in layout/cells.tcl, with the sizes of layout/sizes.tcl. Each cell puts all its NMOS devices in one substrate ring and all its PMOS devices in one n-well ring. The stages of a multi-stage cell sit side by side in the same rings, each output linked to the next input on Metal3 at the height of the NMOS gate contacts. Every loaded stage has its own control pin, `ctrl1` to `ctrlN` from the input end, on Metal2 at the bottom edge; the spacer has none. Their schematics and symbols, and the schematics of delay_line and delay_line_loaded, are written by cells/generate.tcl from the same sizes. doc/sizing.md gives the sizes, the order of the cells in the line and the study that chose them.

| Cell | Stages | Area |
|---|---|---|
| delay_stage | 1 | 54.9 µm² |
| b1 | 1 | 49.4 µm² |
| b2 | 2 | 88.6 µm² |
| b4 | 2 | 89.0 µm² |
| b8 | 2 | 91.5 µm² |
| b16 | 2 | 99.4 µm² |
| unary | 4 | 189.8 µm² |
| spacer | 2, unloaded | 48.9 µm² |

The areas are signoff's `CELL.area_um2` figures from `signoff run signoff/phase_shifter.toml`, which include the n-well beyond the abutment box. All eight cells pass DRC, LVS and extraction there, and so do delay_line and delay_line_loaded (below).

## Delay line layout

`diglap::delay_line` in layout/cells.tcl draws the line from the same sizes. Each cell of the line keeps its own core, the stages of one cell type side by side with their links and controls but no rings (`diglap::cell_core`). A row generator (`diglap::cell_row`) places the cores of several cells side by side inside one substrate ring and one n-well ring, links each core's output to the next core's input on Metal3, and lays a Metal3 strap over both outer ring sides, joined to each by a via stack over every capacitor. The delay cells b1 to unary and the spacer are the same generator with one core and no straps.

The line is one row of the 17 cells in line order, 224.5 µm by 11.0 µm, 2471.6 µm² in signoff's `delay_line.area_um2`, against 5000 µm² for the line in the architecture's budget. Its input is on Metal3 at the left edge, its output on Metal2 at the right edge, and its 37 controls on Metal2 at the bottom edge. Metal3 straps 1.5 µm wide outside the rings carry vss along the bottom edge and vdd along the top edge, with the pins in the middle of the row. The two-row form of the generator, which turned the second row by 180° above the first, is not used for the line any more, because the turn between the rows added some 0.7 fF of Metal3 to one stage output. The ports and the stage behind every control are in doc/delay_line.md, which cells/stage_table.tcl writes from the sizes and which refuses an order that puts two unary cells next to each other in thermometer order an even number of inversions apart.

With one row the supply straps are long, and their resistance matters once wire resistance is extracted. With the row's first straps, 0.36 µm of Metal3 over the ring sides and the pins at the right end, the extraction with resistance put about 6.4 Ω (vdd) and 7.0 Ω (vss) between a pin and the far end for a current spread along the row, some 65 mV of supply lost at the input end at 2LO 4 GHz, and line_4g at ss_cold lost its clock at line15. The wide straps and the pins in the middle remove that.

delay_line_loaded is the same line with the stand-in for the divider's clock input drawn after its output, two inverters of 2 µm and 4 µm at 0.13 µm in two fingers (`diglap::stand_in` in layout/sizes.tcl, drawn with the `-tail` option of `diglap::delay_line`). Its `out` pin is the line's output, labelled on the last drain bar. It is 229.1 µm by 11.0 µm, 2522.8 µm². Only line_4g holds it, extracted with wire resistance.

Both lines pass DRC, LVS with device sizes and extraction in `signoff run signoff/phase_shifter.toml`, and the guard-ring check (`make check-rings`). Their layout tests are line-1.1 to line-3.5 in tests/test_layout.tcl.

### Stage wiring

Each stage output of the first extracted line carried 6.7 fF of wiring on average, up to 8.2 fF at the turn between the two rows. The stages are now drawn so that an output carries as little metal as the frame allows. The inverter's drains share the middle column of its two fingers (source, drain, source), each drain takes a via at the end of its contacts towards the band, and one Metal2 bar crosses from the NMOS drain to the PMOS drain. Its input is a Metal3 track from the NMOS gate row to the PMOS gate row. Only the first finger's gate is contacted, and a poly bar just past the diffusion joins the second finger to it. Source contacts cover only the half of each finger towards the rail, and each drain has one contact at its end towards the band, so that no drain contact lies beside a source contact. The capacitor's plate contacts sit at its rail end, away from its gate contact. A stage's output reaches its capacitor on Metal2 and the next stage's input on Metal3 at the height of the NMOS gate contacts, over the control and plate lines. The band between the rings shrank from 1.10 µm to the 0.48 µm that the n-well rules need. The benches' own post script sums the capacitors of every stage output in the netlist that signoff simulates (benches/stage_wiring.tcl), in the same way as the figures below.

| Step | Largest stage output | Where measured |
|---|---|---|
| first extracted line | 8.2 fF (line6), 6.7 fF on average | delay_line |
| drains in the middle column, one drain bar | 4.9 fF | an internal output of unary |
| links on Metal3 | 4.2 fF | unary |
| contacts on half of each finger, towards rail or band | 3.4 fF | unary |
| band of 0.48 µm, input track on Metal3, one gate contact, thin poly bar | 2.6 fF | unary |
| the same line, drains on contacts over half of each finger | 2.58 fF (line16), 2.35 fF on average over 47 outputs | delay_line |
| one drain contact, at the band end | 2.46 fF (line16), 2.24 fF on average over 47 outputs | delay_line |

The steps were measured with `signoff extract signoff/phase_shifter.toml unary` on the generator at each step, and the last two rows with `signoff run signoff/phase_shifter.toml`, row stage_wiring. In unary alone one drain contact took 0.12 fF off an internal output (2.55 to 2.43 fF), 0.10 fF of it from the NMOS drain. The contact puts 17 Ω, the typical figure of the kit's extraction rules, in series with a stage that drives its output through about 1 kΩ. The extraction with capacitance only leaves it out, so endpoints and code_sweep do not see that 1 to 2% of a stage's edge; the extraction with wire resistance, which line_4g runs, holds each contact as a resistor of 17.0 Ω (8.5 Ω for two side by side). Sources with two contacts instead of three on the PMOS took off only 0.014 fF more and were left at half of each finger. What is left is mostly each device's own poly outside the channel (about 0.6 fF by the extraction's area and edge figures, with the capacitor's gate head), the two crossings of the ring sides and the band that every output needs, one for its drains and one for the next input, with their vias, and about 0.5 fF of coupling to the stage's own input, its capacitor's plate and the controls nearby. Other placements were tried on the way: the input track 0.25 µm nearer the drain bar or further from it, the rows' band-side margin from 0.25 to 0.8 µm, a wider load, and the rings at their 0.30 µm minimum. None lowered the figure by more than 0.04 fF, the margin of 0.5 µm now drawn was the best, and the track 0.55 µm nearer the drain bar raised it by 0.2 fF. Later tries on unary alone gave the same picture: a stage pitch 0.45 µm shorter, the input track 0.25 µm nearer the gates or a Metal2 input track in place of the Metal3 track and its two Metal2 pads each raised an internal output by 0.01 to 0.06 fF, because a wire that comes nearer another conductor couples to it more than it saves in length. The row stage_wiring, 2.5 fF at tt, is met at its second attempt (doc/sizing.md).

### The extraction with capacitance only

signoff extracts delay_line with capacitance only (`parasitics = "c"` in signoff/phase_shifter.toml), because the extraction with wire resistance takes several times as long to simulate. At tt endpoints gave on the line as drawn now, in `signoff run signoff/phase_shifter.toml` with capacitance only and in `signoff sim signoff/phase_shifter.toml endpoints --corner tt` with delay_line set to `parasitics = "rc"` in a copy of the configuration, each beside other runs on the 8 cores:

| Netlist | Range | Core time of the two states |
|---|---|---|
| extracted, capacitance only | 328.40 ps | 28 s |
| extracted with resistance (`parasitics = "rc"` for delay_line) | 336.31 ps | 94 s |

code_sweep would take about three times its core time with resistance, past the CI limit. Capacitance only puts the range 2.4% below the extraction with resistance at tt (1.7% with drain contacts over half of each finger, 328.60 against 334.42 ps, since the extraction with resistance holds each contact), so tuning_range is judged on the smaller figure, and lsb_mean's upper limit, 2.5 ps, holds with room for the difference. The DNL rows take differences of delays in LSB of the same run, where a scale error of that size moves a step by about 0.02 LSB. line_4g, where the few percent of wire resistance decide whether the clock passes at ss_cold, runs on delay_line_loaded extracted with resistance.

## Endpoints after extraction

`signoff run signoff/phase_shifter.toml` runs endpoints on the extracted line at nine corners. The figures below come from such a run of the line with five spacers and the redrawn stages with one drain contact, with the binary loads of doc/sizing.md (Binary loads after extraction), on the 8-core machine. The off state runs to 2.8 ns, past the second output edge of the slowest state. Every later state stops once the off state's master edge plus 30% of its delay and 100 ps have passed (benches/generate.tcl). All on, the line's delay is now 1.29 to 1.30 times the all-off delay at tt (1460.4 ps against 1132.0 ps on the master edge), up from 1.23 to 1.24 with the first wiring, so the 100 ps carry the margin. A state whose second output edge comes later fails the post script on its count of edges, which no state of the run did.

| Corner | tuning_range_ps | lsb_mean_ps |
|---|---|---|
| tt | 328.40 | 1.288 |
| tt_cold | 321.21 | 1.260 |
| tt_hot | 342.92 | 1.345 |
| ff | 274.44 | 1.076 |
| ff_cold | 269.98 | 1.059 |
| ff_hot | 284.41 | 1.115 |
| ss | 386.00 | 1.514 |
| ss_cold | 371.52 | 1.457 |
| ss_hot | 408.38 | 1.601 |

Both rows hold at every corner: the least range is 270.0 ps at ff_cold, 3.8% over 260 ps, and the LSB stays between 1.059 and 1.601 ps. The single drain contact moved the range at tt by only 0.2 ps (328.60 ps with drain contacts over half of each finger). The range at tt is 8.6 ps less than on the first extracted line (337.0 ps): the binary loads now sum to 1.8 ps less, and each unary cell adds 0.8 to 1.1 ps less with the lighter wiring. The fault msb_cap_halved, which halves W of the unary capacitors in the schematic and the layout sizes, takes the range far below 260 ps, and signoff's faults check catches it on tuning_range.

The second source for the range is `make range-check` (benches/range_check.tcl): code_sweep's twelve cell increments at tt sum to 328.081 ps, 0.246 LSB below the endpoints range of 328.398 ps, and the check fails past 0.5 LSB. In the first run of the extracted line (three spacers) the range of the other output edge, twice the average range less the master one, lay 1.267 LSB from the sum, and a halved or doubled range lies hundreds of LSB away, so the check tells both from the master edge (tests/test_checks.sh range-1 to range-8, whose cases come from that run).

## Code sweep after extraction

code_sweep runs on the extracted line at nine corners and 30 samples at tt in the same run. dnl_min holds at every corner, and dnl_min_mismatch holds too:

| Corner | dnl_min_lsb (code) | dnl_abs_max_lsb | inl_abs_max_lsb | code255_error_lsb |
|---|---|---|---|---|
| tt | -0.123 (4) | 1.842 | 1.177 | -0.246 |
| tt_cold | -0.098 (4) | 1.742 | 1.088 | -0.193 |
| tt_hot | -0.156 (4) | 2.095 | 1.503 | -0.525 |
| ff | -0.176 (4) | 1.953 | 1.359 | -0.491 |
| ff_cold | -0.147 (4) | 1.787 | 1.164 | -0.306 |
| ff_hot | -0.233 (4) | 2.239 | 1.791 | -0.898 |
| ss | -0.103 (2) | 1.829 | 1.179 | -0.102 |
| ss_cold | -0.115 (2) | 1.724 | 1.122 | -0.051 |
| ss_hot | -0.120 (1) | 2.004 | 1.379 | -0.258 |

Over the 30 samples at tt no sample comes below -0.8 LSB: the least DNL is -0.380 LSB (sample 14, seed 14, at code 128), then -0.266 (sample 24, code 128) and -0.259 (sample 28, code 16). The stretch row dnl_abs_max (0.5 LSB) is missed everywhere, since every carry now sits long on purpose, and inl_max (2 LSB) holds at every corner with 1.79 LSB at ff_hot. The summed code 255 lies 0.898 LSB from the simulated one at ff_hot, within the 1 LSB of the check with the fifth spacer (doc/sizing.md, Cell order and interaction).

The DNL at tt by hand, from the delays that the run prints (off_delay_ps 1132.029, on_delay_ps 1460.427, so an LSB of 328.398 / 255 = 1.28783 ps, and the twelve increment_<cell>_ps): the step at a binary carry 2^k is b(2^k) less the sum of the lower binary cells, and at a carry into u_k it is u_k less the sum of all five binary cells, 38.407 ps, each in LSB less 1.

| Code | Cell | Step | DNL |
|---|---|---|---|
| 1 | b1 | 1.190 ps | -0.076 |
| 2 | b2 | 2.377 - 1.190 = 1.187 ps | -0.078 |
| 4 | b4 | 4.697 - 3.567 = 1.130 ps | -0.123 |
| 8 | b8 | 10.010 - 8.264 = 1.746 ps | +0.355 |
| 16 | b16 | 20.133 - 18.274 = 1.859 ps | +0.444 |
| 32 | u1 | 41.869 - 38.407 = 3.462 ps | +1.689 |
| 64 | u2 | 40.602 - 38.407 = 2.195 ps | +0.704 |
| 96 | u3 | 42.053 - 38.407 = 3.647 ps | +1.832 |
| 128 | u4 | 40.553 - 38.407 = 2.146 ps | +0.667 |
| 160 | u5 | 42.036 - 38.407 = 3.629 ps | +1.818 |
| 192 | u6 | 40.494 - 38.407 = 2.087 ps | +0.620 |
| 224 | u7 | 42.067 - 38.407 = 3.660 ps | +1.842 |

The least, -0.123 at code 4, and the largest, +1.842 at code 224, are the run's dnl_min_lsb and dnl_abs_max_lsb. Every carry into a unary cell is long, by 0.6 to 0.7 LSB into u2, u4 and u6 and 1.7 to 1.8 LSB into the others, and codes 8 and 16 are long by 0.4 LSB.

## The line at 2LO 4 GHz after extraction

The bench line_4g clocks delay_line_loaded, the line with the stand-in inverters after it, extracted with wire resistance, at 2LO 4 GHz with every stage on from a quiet start (benches/README.md). Its post script follows every pulse from the first through each cell boundary and fails when one is missing, then prints the high time of the 20th pulse at every boundary. The row line_duty holds the growth of the duty error along the line to 0 at ss_cold, and the stretch row line_current holds the mean supply current to the line's budget of 5.0 mA at tt. These figures come from `signoff run signoff/phase_shifter.toml` on the line as drawn now, with one drain contact:

| Boundary | After | Stage | tt | ss_cold |
|---|---|---|---|---|
| line1 | u1 | 4 | 128.83 | 130.83 |
| line2 | b2 | 6 | 127.83 | 128.06 |
| line3 | u3 | 10 | 129.93 | 131.85 |
| line4 | b4 | 12 | 128.74 | 128.82 |
| line5 | u5 | 16 | 131.02 | 132.97 |
| line6 | sp5 | 18 | 130.08 | 129.88 |
| line7 | b8 | 20 | 130.75 | 131.30 |
| line8 | u7 | 24 | 133.06 | 135.17 |
| line9 | sp4 | 26 | 132.09 | 132.08 |
| line10 | b16 | 28 | 134.68 | 136.97 |
| line11 | b1 | 29 | 118.43 | 118.31 |
| line12 | u2 | 33 | 119.13 | 120.02 |
| line13 | sp1 | 35 | 118.28 | 117.40 |
| line14 | u4 | 39 | 118.56 | 117.60 |
| line15 | sp2 | 41 | 117.69 | 114.93 |
| line16 | u6 | 45 | 117.84 | 114.04 |
| out | sp3 | 47 | 117.19 | 111.64 |

High times are in ps against a 125 ps half period, of the 20th pulse. At tt the post script passes: the duty error grows from 3.8 ps at the first boundary to 9.7 ps at line10, a growth of 5.8 ps, and the output counts 25 pulses. At ss_cold it fails: the first pulse after the quiet start narrows along the line, to 105 ps at line10, 82 ps at line12 and 79 ps at line13, and u4 swallows it, so that line14's first crossing comes 410.5 ps after line13's. The later pulses pass, and the ss_cold column above is read from the run's waveforms at the 20th pulse, with the post script's definitions, outside the post script: a growth of 7.5 ps, 5.8 ps at the first boundary and 13.4 ps at the output. With drain contacts over half of each finger the same figures were 6.2 ps and 12.0 ps. The change took about 0.12 fF off each stage output, and in the extraction with wire resistance it put 17 Ω at each drain where two or three contacts side by side gave 8.5 or 5.7 Ω; these runs do not separate the two effects. The first pulse narrows because its leading edge starts from nodes settled at DC while its trailing edge follows 125 ps later through nodes that have not settled, which every later edge also meets. A pulse swallowed after rst can leave two receivers 180° apart, so line_duty stands in signoff/pending with these figures, and the corner stays.

Before the stages were redrawn, the same bench on the line extracted with capacitance only grew the error by 20.5 ps at ss_cold, with 98.5 ps at the output, and the review found that the line extracted with wire resistance lost the clock after about 16 stages. The wire resistance now costs about 2.4% of the range at tt (The extraction with capacitance only, above), and with the first, narrow supply straps the same bench lost the clock at ss_cold (Delay line layout).

The supply current at tt is 5.035 mA, the stand-in inverters included, against 5.070 mA with drain contacts over half of each finger, 6.17 mA before the stages were redrawn and 5.04 mA for the schematic line of the sizing study. The stretch row line_current misses 5.0 mA by 0.7%; the block's 8 mA leaves 3.0 mA for the clock input, the divider, the corrector, the swap and the four 50 fF loads.

### The line over mismatch at 2LO 4 GHz

`make line-4g-mc` runs the line extracted with capacitance only, with the stand-in of the benches, at 2LO 4 GHz from a quiet start, and reads the high time of the line's output at the 12th pulse: over 30 samples of the kit's mismatch models at tt (seeds 1 to 30) at codes 0, 128 and 255, nominal at ss_cold and ff_hot, and at ss_cold with the input's high time 5 ps short and 5 ps long. The duty error is the high time less 125 ps. The figures below come from that command on the line as drawn now, with one drain contact (`python3 analysis/line_runs.py layout/sizes.tcl mc4g --extracted build/extracted/delay_line.spice`), 34 runs and 57.1 core-minutes.

| Condition | Code | Samples | Mean | σ | Worst | Clock lost |
|---|---|---|---|---|---|---|
| tt, mismatch | 0 | 30 | +0.35 ps | 6.08 ps | -13.94 ps | 0 |
| tt, mismatch | 128 | 30 | -0.90 ps | 10.60 ps | -27.16 ps | 0 |
| tt, mismatch | 255 | 30, 29 with a clock | -6.25 ps | 22.02 ps | -96.52 ps | 1 |
| ss_cold | 0 | 1 | +0.60 ps | | | 0 |
| ss_cold | 128 | 1 | -1.98 ps | | | 0 |
| ss_cold | 255 | 1 | -8.34 ps | | | 0 |
| ff_hot | 0 | 1 | +2.69 ps | | | 0 |
| ff_hot | 128 | 1 | +3.04 ps | | | 0 |
| ff_hot | 255 | 1 | +3.69 ps | | | 0 |
| ss_cold, input high time 120 ps | 255 | 1 | +29.79 ps | | | 0 |
| ss_cold, input high time 130 ps | 255 | 1 | | | | 1 |

Between codes 0 and 255 the duty error of each sample changes by -7.09 ps on average with σ 17.41 ps, 61.0 ps at 3.5 σ, over the 29 samples that keep the clock at code 255. At code 255 sample 27 loses the clock, sample 7 keeps it 96.5 ps short and sample 23 49.0 ps short, and the other 27 lie within 23 ps; the σ of that code is set by those few samples. With drain contacts over half of each finger the same command gave σ 14.35 ps at code 255 over 28 samples, the worst 51.9 ps short and two samples without a clock, and a change from code 0 to 255 with σ 9.62 ps: the same samples sit at the edge of losing the clock, and one of them now keeps it by a few ps. So the line does not yet pass 2LO 4 GHz in every sample, which the architecture asks of it before a corrector can sense its output. The input duty error that the line tolerates at ss_cold is less than 5 ps: 5 ps of it come out 30 ps long in the line's inverted output, and 5 ps the other way lose the clock. These figures set the corrector's range and the input stage's duty budget.

## Stage control

line_control sets the line's 37 stage controls from the code, and doc/line_control.md gives its ports and layout. Each code bit has a change detector (change_bit), the XOR of the bit and a copy of it delayed by four inverters of 0.3 µm length, which gives a pulse of about 400 ps on every change of the bit. A tree of NOR and NAND gates joins the eight pulses and rst into `strobe`. The strobe then runs through one control slice per stage, from c37, the stage nearest the line's output, back to c1, two inverters a slice. While the output of a slice's second inverter (its tap, `tapK`) is high, the slice's latch follows the control's source, and a buffer and a driver of 2 µm and 4 µm in two fingers take the latch's output to the control. The sources are code0 to code4 for the binary cells and the decoded unary lines t1 to t7 (code7..5 >= k), of which t4 is code7 itself. While rst is high the strobe stays high, so every latch follows the code. The latch is the clocked-inverter latch of the primitives, so no device fights a write.

The sizes are in layout/sizes.tcl. Several of them came from runs that failed first:

- With the delayed copy made of four minimum inverters, a falling bit gave a runt that peaked at 0.46 V and died in the tree at tt, and the latches kept the old code. The long inverters give a strobe pulse of about 400 ps at tt.
- The latch's own output inverter drove the control with edges of about 100 ps at ss_cold, so a buffer and the driver follow it.
- Each tap carries 6.3 to 6.5 fF of wiring in the extracted cell. With strobe inverters of 0.8 µm a step took 66 ps at ff_hot and 98 ps at ss_cold on the extracted cell, and the wave of a code change then outlasted the code step's schedule at ss_cold, so the strobe inverters are 1.2 µm.
- Each unary line runs to four latches and carries about 85 fF of wiring (t3), so at ss_cold t3, t5 and t7 reach their controls 625 to 657 ps after code5 changes, against about 250 ps for a binary control. control_codes therefore gives each code from 32, 64 and so on 1 ns instead of 400 ps.

The DC operating point of line_control did not converge at ss_cold in ngspice, with gmin and source stepping, because of the floating nodes inside its series stacks, so its benches start from 0 V with the supply ramping and every tap set high (benches/README.md).

The table gives the own rows on the extracted cell, from the CI run of fa8065a (`signoff run signoff/phase_shifter.toml`). The edges are 10 to 90%, and each control is loaded by its stage's switch and plate tie and 5 fF.

| Corner | Strobe step | Strobe span, c37 to c1 | Slowest control edge | Code step to the last control | Thermometer errors over 256 codes |
|---|---|---|---|---|---|
| ff_hot | 47.55 ps | 1.98 ns | 35.39 ps | 2.36 ns | 0 |
| tt | 58.31 ps | 2.41 ns | 37.67 ps | 2.86 ns | 0 |
| ss_cold | 70.92 ps | 2.90 ns | 40.67 ps | 3.44 ns | 0 |

The rows strobe_step (at least 40 ps), control_edge (at most 50 ps) and thermometer_errors (none) hold at all three corners. The strobe step has its least margin at ff_hot, 7.6 ps, and the control edge at ss_cold, 9.3 ps. `make control-corners` runs both benches at all nine corners outside CI.

line_control is 264.15 µm by 29.6 µm, 8136 µm², more than three times the 2472 µm² of delay_line, because every slice and every change detector has its own rings. The block's area limit of 15000 µm² then leaves about 4400 µm² for the divider, the corrector, the swap and the clock input, which the top cell's layout must check (phase_shifter:spec:area). Slices stacked two rows high, or slices that share their rings, would shorten it.

### The code step

code_step holds the extracted line_control and delay_line and steps the code from 255 to 0 and back at 2LO 4 GHz (benches/README.md). Its post script compares every half period at the output after a step with the shorter of the two steady values of its kind, so that a change of the duty cycle between the codes is not counted, and counts a lost pulse as a half period that shrank to nothing.

| Corner | Phase | Squeeze, 255 to 0 | Squeeze, 0 to 255 | Shortest half period |
|---|---|---|---|---|
| tt | 0 | 16.31 ps | 4.23 ps | 103.64 ps |
| tt | 0.5 | 15.03 ps | 7.28 ps | 104.93 ps |
| ss_cold | 0 | 12.66 ps | 19.52 ps | 96.89 ps |
| ss_cold | 0.5 | 21.06 ps | 21.81 ps | 94.60 ps |
| ff_hot | 0 | 14.26 ps | 1.48 ps | 107.09 ps |
| ff_hot | 0.5 | 16.15 ps | 2.57 ps | 105.20 ps |

These figures come from the same CI run, in which each run of code_step made both steps, 255 to 0 at the phase and 0 to 255 at the same phase 7 ns later, as the bench does now. A version that made one step a run (c268f00 and de3feff) gave the same squeezes within 0.1 ps in the CI run of de3feff. The row code_step holds the squeeze to 35 ps, and the largest, 21.8 ps at ss_cold, leaves 13.2 ps. No run lost a pulse. The shortest half period at the output, 94.6 ps, is the figure that the divider must take (Divider, corrector and swap in the architecture), before the duty error that the corrector has not yet removed.

The time step is 5 ps at most. At ss_cold, phase 0, the step from 0 to 255 gave a squeeze of 36.09 ps with 10 ps, 19.52 ps with 5 ps, 18.14 ps with 4 ps and 16.89 ps with 2.5 ps, on the run's own deck and netlist. So the figure at 5 ps is not converged to better than about 2.6 ps at ss_cold, but a coarser step overstates the squeeze, and a 2.5 ps step would make each run about 1.6 times as long (504 s against 306 s). At tt on the schematic, 2 ps and 5 ps gave half periods within 0.2 ps of each other after the line had settled.

The schematic line lost a pulse at ss_cold on both steps in the same bench (the output's high time fell to about 102 ps while the wave passed, and a narrower pulse inside the line did not reach the output), while the extracted line kept every pulse. The wave of a code change takes about 3.4 ns at ss_cold from the code edge to the last control, and the output settles about 5.8 ns after the edge, so the bench leaves 7 ns after each step. The architecture asks the datasheet for a code that stays still for 2 ns after a change; at ss_cold it must stay still for about 3.5 ns.

## Supply

Every corner of the project, and so every figure here, is at 1.2 V. The line does not keep a 2LO 4 GHz clock with the supply 10% low. With every stage on and vdd at 1.08 V, `signoff sim signoff/phase_shifter.toml line_4g --corner ss_cold --at vdd=1.08` lost the first pulse after the quiet start at line3, and the same at ss_hot lost it at line2. In both runs the post script stopped at the lost pulse, so they give no duty figure. No other bench has been run below 1.2 V.

## Run time against the budget

Every deck ends with `rusage time`, and `make signoff` prints the core time of each run, of each bench and of all runs with benches/run_times.tcl, in CI too. The table gives the figures of `make signoff` on the tree of 2dd77bc, run on the 8-core machine with nothing else running (1984 s of wall time for signoff/phase_shifter.toml, 43 s for signoff/primitives.toml), beside the budget of the architecture's table.

| Bench | Runs | Core time per run | Core-minutes | Budget |
|---|---|---|---|---|
| endpoints | 9 corners | 24.7 to 30.4 s | 4.1 | 9 core-minutes, with msb_cap_halved |
| endpoints under msb_cap_halved | 9 corners | 17.5 to 21.6 s | 2.9 | (in the row above) |
| code_sweep | 9 corners and 30 samples at tt | 288 to 428 s | 214.7 | 190 core-minutes |
| line_4g, with wire resistance | tt and ss_cold | 320.8 s and 244.0 s | 9.4 | 12 core-minutes |
| stage_wiring | tt | no simulation | | |
| all benches and faults | 59 | | 231.1 | 294 core-minutes on a quiet machine |

endpoints with its fault and line_4g stay within their lines. code_sweep takes 214.7 core-minutes against 190, so it stands in signoff/pending (release2:study:run_time). Its runs took 5.5 core-minutes on average, against 4.65 on the four-spacer line, and a state already stops after the master edge of its last period. The time step is the lever left, and 2 ps is the longest of the steps tried (2, 2.5 and 3 ps) that meets the convergence rule on this line (doc/sizing.md). All simulation together, 231.1 core-minutes, is within the 294 of a quiet machine.

The CI run of the same commit (.ci/run on a clean clone, 2741 s in all, 2469 s of it in signoff/phase_shifter.toml) shared the machine with two or three other simulations, so its runs were slower than a CI run alone. There code_sweep took 281.3 core-minutes (365.2 s a run at ff_hot, 414.1 s at tt, 460.3 s at ss_cold), line_4g 11.6 (504.6 s at tt), endpoints 5.7 and its fault 3.3, and all simulation 301.8 core-minutes, within the 382 of a CI run 1.3 times slower.

The CI run of fa8065a, which brought line_control, took 3211 s in all, 2949 s of them in signoff/phase_shifter.toml and 1022 s of those in the faults. Its line_control benches took 52.5 core-minutes (code_step 32.1 in 6 runs of 306 to 334 s, control_codes 16.7 in 3 runs of 316 to 365 s, control_strobe 3.7 in 3 runs of 72 to 75 s) and the fault strobe_forward 32.5 more, 85.0 core-minutes against the 15 of the table's line for code_step, strobe_forward and line_control's rows. code_sweep took 165.7 core-minutes in that run, and all simulation 264.5. signoff runs a fault's corners one after another, each corner's runs at once, so strobe_forward's three corners of about 5.5 minutes each made most of the faults' 1022 s. A version of code_step that made one step a run, 11.2 ns against 18.7 ns, so that a corner's four runs could go at once, made the CI run of de3feff take longer, not shorter: signoff ran most of the fault's runs two at a time there, its faults took 1394 s against 1022 s, and the whole .ci/run took 3908 s, over the 60 minutes that CI allows. strobe_forward was caught there, every run giving a squeeze over 35 ps or a lost pulse. The bench makes both steps in a run again, as in fa8065a. The line_control benches stand over their line in signoff/pending (release2:study:run_time). The control logic is why: a run holds the line's 299 devices and line_control's 1076, and the time step that the line's edges need applies to both.

strobe_forward now re-simulates the own row code_step_typical, code_step at tt and phase 0 alone, where the fault loses a pulse (`signoff sim` of the patched copy gave a squeeze of 125 ps, a lost pulse). The CI run of 93ea77e (.ci/run on a clean clone, nothing else running) took 2590 s in all, 2263 s of them in signoff/phase_shifter.toml, 1898 s in its specification rows and 364 s in its faults, against 1022 s of faults before. This table gives its run times.

| Bench | Runs | Core-minutes | Budget |
|---|---|---|---|
| endpoints, and msb_cap_halved | 9 and 9 | 2.8 and 3.3 | 9 core-minutes |
| code_sweep | 39 | 164.9 | 190 core-minutes |
| line_4g, with wire resistance | 2 | 7.7 | 12 core-minutes |
| code_step, control_codes, control_strobe and strobe_forward | 6, 3, 3 and 1 | 29.3, 15.3, 3.6 and 5.3 | 15 core-minutes |
| divider_toggle and rotation, on the schematic of iq_divider | 9 and 9 | 4.7 and 3.9 | 8 core-minutes, with their fault |
| all benches and faults | 90 | 240.8 | 294 core-minutes on a quiet machine |

The row code_step_typical shares code_step's run at tt and phase 0, so code_step still makes 6 runs. The line_control benches and strobe_forward take 53.5 core-minutes against their 15, which stays in signoff/pending (release2:study:run_time). divider_toggle and rotation take 8.6 core-minutes on the schematic, already over their 8 before extraction adds the parasitics and before the fault rotation_swapped runs: a run of divider_toggle took 28.6 to 35.2 s and one of rotation 23.0 to 29.1 s. That too is in release2:study:run_time.

The divider benches hold lo_output extracted with wire resistance since the commit that added the row divider_swing, and rotation runs at 2LO 2 GHz as well as 4 GHz, each at a time step of at most 5 ps. In `signoff run signoff/phase_shifter.toml` on the tree of ed74a81, with one other simulation running beside it at times, divider_toggle took 8.9 core-minutes in 9 runs of 51 to 71 s and rotation 15.9 core-minutes in 18 runs of 34 to 82 s, 24.8 core-minutes against the 8 of their line. All benches and faults took 278.6 core-minutes in 99 runs, code_sweep 190.0 of them, and the specification rows 2114 s and the faults 287 s of wall time. The divider benches stay in release2:study:run_time.

lsb_switch_open and swap_outputs_shorted_lvs add no simulation, since LVS catches them.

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
