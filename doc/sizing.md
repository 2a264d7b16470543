# Delay-line sizing

The delay line is 47 inverter stages at 1.2 V. Every stage has an NMOS of 2.0 µm and a PMOS of 4.1 µm, both at L = 0.13 µm in two fingers, and 37 of them carry a switched MOS load with its own control. The 8 LSB stages of the unary cells and b16 use a capacitor of about 1.2 µm × 0.85 µm, a 1.4 µm switch and a 0.3 µm plate tie. Five spacers of two unloaded inverters each sit between u5 and b8, between u7 and b16, between the unary cells after b1 and at the output. The study below was made on the line with the first three spacers, 43 stages: at tt its schematic spans 345 ps from all off to all on, an LSB of 1.35 ps, and draws 5.0 mA at 2LO 4 GHz with all cells on. The fourth spacer came with the first extracted line and the fifth with the redrawn stages (Cell order and interaction), and the binary loads were calibrated again on the extracted line with the redrawn stages (Binary loads after extraction).

The sizes live in layout/sizes.tcl, which the layout generator, the schematic generator (`make generate`) and the study scripts in analysis/ all read, so the three cannot drift apart.

| Cell | Stages | Load per stage | Capacitor W × L | Switch W | Plate tie W |
|---|---|---|---|---|---|
| b1 | 1 | 1 LSB | 0.3 µm × 0.49 µm | 0.3 µm | 0.3 µm |
| b2 | 2 | 1 LSB | 0.3 µm × 0.44 µm | 0.3 µm | 0.3 µm |
| b4 | 2 | 2 LSB | 0.6 µm × 0.47 µm | 0.35 µm | 0.3 µm |
| b8 | 2 | 4 LSB | 1.2 µm × 0.48 µm | 0.7 µm | 0.3 µm |
| b16 | 2 | 8 LSB | 1.2 µm × 0.82 µm | 1.4 µm | 0.3 µm |
| unary (7 instances) | 4 | 8 LSB | 1.2 µm × 0.85 µm | 1.4 µm | 0.3 µm |
| spacer (5 instances) | 2 | none | | | |

The cells follow each other in this order from the line input, with the stage controls c1 to c37 of delay_line in the same order:

| Position | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 | 17 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Cell | u1 | b2 | u3 | b4 | u5 | sp5 | b8 | u7 | sp4 | b16 | b1 | u2 | sp1 | u4 | sp2 | u6 | sp3 |
| Controls | c1–c4 | c5–c6 | c7–c10 | c11–c12 | c13–c16 | | c17–c18 | c19–c22 | | c23–c24 | c25 | c26–c29 | | c30–c33 | | c34–c37 | |

Here u1 to u7 are the unary cells in thermometer order, so code 32 turns on u1 and code 224 turns on u1 to u7. Consecutive unary cells sit on opposite sides of b1, the one odd stage of the line, and the line inverts.

## How the figures were made

Every figure below names the command that made it. The study scripts in analysis/ write one ngspice deck per run into build/study/, with the corners, supply and temperature of the locked limits, the kit's corner models and, for mismatch, mos_tt_mismatch with seeds 1 to 30. Their line is the schematic line of layout/sizes.tcl (or of a study point in JSON), driven from a source with 40 ps edges and loaded by two unloaded inverters. The benches endpoints and code_sweep hold the xschem schematic of delay_line and run through signoff. At tt the study's range and the endpoints bench agree within 1% (unit test study-10).

| Command | What it runs |
|---|---|
| `python3 analysis/sizing.py POINT` | off and on at tt, ss_cold and ff_hot, the 4 GHz all-on run at ss_cold and tt, and 30 mismatch samples of codes 31 and 32 at tt |
| `python3 analysis/toggle.py POINT '{"nom": {}}' --corners LIST` | the 4 GHz all-on run with variants of a point, printing the high time at every fourth stage |
| `python3 analysis/interaction.py POINT --corner C` | the interaction of each pair of neighbouring cells |
| `python3 analysis/line_runs.py POINT duty`, `converge`, `return` | the random and code-dependent duty error, the time-step convergence, the plate-tie return |
| `python3 analysis/calibrate.py POINT OUT.json` | the binary loads sized against the unary cell |
| `python3 analysis/points.py build/study/points` | writes the JSON points of the first table |

POINT is layout/sizes.tcl for the chosen line. Run the commands from the repository root.

## Hand analysis

The hand analysis fits the alpha-power model to DC sweeps of both devices at all nine corners (`make fit`) and evaluates equations 3.7, 3.11 to 3.13, 3.17 and 3.35 of High Resolution/Wideband on-Chip Phase-Shifting, Section 3.2, for the 8 LSB stage (`make hand`). analysis/README.md describes the fit. For the chosen stage it prints:

| Figure at tt | Equation | Hand | Transient | Ratio |
|---|---|---|---|---|
| all-off stage delay | 3.11 | 11.92 ps | 26.33 ps | 0.45 |
| increment of the 8 LSB stage | 3.17 | 21.06 ps | 10.44 ps | 2.02 |
| LSB | 3.17 | 2.63 ps | 1.31 ps | 2.02 |
| supply current per stage, 2LO 4 GHz | 3.35 | 130.8 µA | 125.7 µA | 1.04 |

At ss_cold and ff_hot the ratios are within 0.1 of these (increment 2.02 and 2.08, current 1.00 and 1.13). The equations take the capacitor at its full oxide capacitance, but an NMOS capacitor is depleted below its threshold, so the switched load is about half of equation 3.13's and the hand increment about twice the transient. Equation 3.13 also leaves out the drain junctions and overlaps, which dominate the all-off load, so the hand delay is less than half the transient. The two errors cancel in the supply current. The hand figures therefore serve for scaling over corners, where they agree within 4%, and not for absolute sizes. Unit test analysis-41 holds the increment ratio at tt, for a frozen copy of the first stage sizes (tests/cases/analysis/sizes_reference.tcl), within 0.7 to 1.4 of 2.02, which catches a factor of two in either code.

`make hand` also recomputes the example of thesis Section 5.3.1: 379 ps at 1.2 V gives C_L/k = 454.8 ps·V against the thesis's 455 ps·V, and a phase-shifter gain of -7.94 at 4 GHz against its -8. These figures are compared only and are not used here.

## Points studied

The first six rows keep the inverter ratio at 2, the cell order u1 b2 u3 b4 u5 b8 u7 b1 u2 b16 u4 u6 and load areas in proportion to the weight, so their binary cells are not calibrated (their mean step at the 31 to 32 carry is 1.3 to 3.7 LSB). The step σ is still a fair measure of the matching, because it comes from the spread of the increments and not from their mean. The stage increment is the tt range scaled to one fully loaded stage (range × load / 255). Current is the mean supply current of the line at 2LO 4 GHz, all on, tt.

| Point | NMOS / PMOS, L, fingers | Load per stage, stages per unary cell, line stages | Stage increment, tt | Range tt / ss_cold / ff_hot | Step σ, 31 to 32, master edge | 4 GHz all on, ss_cold: high time at stages 4, 8, 12, … | Current |
|---|---|---|---|---|---|---|---|
| w12_l13_s8 | 1.2 / 2.4 µm, 0.13 µm, 1 | 8 LSB, 4, 37 | 11.9 ps | 378 / 419 / 337 ps | 0.50 LSB | 133 134 132 138 141 148 167 ps, then lost | 3.0 mA |
| w24_l13_s8 | 2.4 / 4.8 µm, 0.13 µm, 1 | 8 LSB, 4, 37 | 11.6 ps | 370 / 410 / 333 ps | 0.40 LSB | 135 136 134 143 148 159 ps, then lost | 6.0 mA |
| w48_l13_s8 | 4.8 / 9.6 µm, 0.13 µm, 1 | 8 LSB, 4, 37 | 11.5 ps | 368 / 407 / 332 ps | 0.35 LSB | 136 138 136 146 152 165 ps, then lost | 12.0 mA |
| w12_l13_s4 | 1.2 / 2.4 µm, 0.13 µm, 1 | 4 LSB, 8, 67 | 5.2 ps | 331 / no result / 290 ps | 0.49 LSB | 130 130 131 131 131 132 … 147 152 159 ps, output lost | 4.8 mA |
| w24_l13_s4 | 2.4 / 4.8 µm, 0.13 µm, 1 | 4 LSB, 8, 67 | 5.2 ps | 333 / 372 / 294 ps | 0.38 LSB | 131 132 133 134 … 158 168 199 ps, then lost | 9.5 mA |
| w24_l26_s8 | 2.4 / 4.8 µm, 0.26 µm, 1 | 8 LSB, 4, 37 | | off delay 2411 ps at tt | | lost from stage 4 | 0.4 mA (no clock) |
| chosen | 2.0 / 4.1 µm, 0.13 µm, 2 | 8 LSB, 4, 43 | 10.8 ps | 345 / 389 / 302 ps | 0.52 LSB | 131 131 129 133 133 134 137 136 129 137 ps, output 122 ps | 5.0 mA |

The rows come from `python3 analysis/sizing.py build/study/points/NAME.json` after `python3 analysis/points.py build/study/points`, and the chosen row from `python3 analysis/sizing.py layout/sizes.tcl`. The ss_cold range of w12_l13_s4 is missing because its 67 stages outlast the 3 ns run. The step σ over 30 samples is itself uncertain by about 13% (one σ), so differences below about 0.1 LSB between rows are not resolved.

Four things follow from the table.

- The range hardly moves over corners once the load is light against the inverter. Every 0.13 µm point gives ss_cold at 1.11 and ff_hot at 0.88 to 0.89 of tt, so the LSB window of 1.0 to 2.5 ps has room on both sides. The least range is at ff_cold, not in the table (see the chosen point).
- Matching improves slowly with width. Four times the inverter (and the current) takes the step σ from 0.50 to 0.35 LSB, not to half, because the kit's 2 nm length variation moves the current of every 0.13 µm device by about 1.5% whatever its width. Splitting the unary cell into eight 4 LSB stages gains nothing measurable at the same inverter, and costs 60% more current.
- A longer channel cuts the length term but makes each stage so slow that the line no longer passes 4 GHz at all.
- No point within the 8 mA of the whole block comes near the budget of 0.2 LSB. The best figure within budget is about 0.4 to 0.5 LSB.

## Chosen point

The chosen point spends the line's budget of 5 mA on the inverter: 2.0 µm and 4.1 µm in two fingers, 5.04 mA at tt at 2LO 4 GHz with all cells on, 0.04 mA over the line's share and 2.96 mA below the block's 8 mA limit. Its step σ of 0.52 LSB (30 samples, mean step 1.54 LSB because the carry into u1 is a long one) is the best figure the line can have within 8 mA for the block. The budget of 0.2 LSB is out of reach, as the architecture feared, and the DNL row under mismatch stays open in signoff/pending with this figure.

The LSB is set at 1.35 ps at tt rather than 1.4 ps, because a lighter load per stage slows the 4 GHz edges less (see below). The endpoints bench on the schematic gives, in `signoff run signoff/phase_shifter.toml` (items tuning_range/schematic and lsb_mean/schematic):

| Corner | tt | tt_cold | tt_hot | ff | ff_cold | ff_hot | ss | ss_cold | ss_hot |
|---|---|---|---|---|---|---|---|---|---|
| Range | 345.1 ps | 337.0 ps | 361.7 ps | 289.7 ps | 284.2 ps | 301.7 ps | 404.4 ps | 388.9 ps | 428.5 ps |
| LSB | 1.353 ps | 1.322 ps | 1.418 ps | 1.136 ps | 1.115 ps | 1.183 ps | 1.586 ps | 1.525 ps | 1.680 ps |

The least range is at ff_cold, 9.3% above the 260 ps limit, and the LSB stays within 1.115 to 1.680 ps, inside the limits of 1.0 and 2.5 ps. An earlier try at an LSB of 1.24 ps (0.8 µm capacitors, before the third spacer, with the same bench) left only 0.3% at ff_cold, because the fast corner's range falls with temperature, where the architecture's table of one stage expected ff_hot to be the least.

The PMOS is 2.05 times the NMOS rather than 2. In the 4 GHz all-on run at ss_cold of the first study point (`python3 analysis/toggle.py build/study/points/w12_l13_s8.json '{"r2": {}, "r22": {"ratio": 2.2}, "r25": {"ratio": 2.5}}'`) the high time grows along the line at ratio 2 and shrinks at 2.5, in both cases until the clock is lost, and stays within 115 to 131 ps at every fourth stage at 2.2. For the chosen line (`python3 analysis/toggle.py layout/sizes.tcl '{"r200": {"ratio": 2.0}, "r210": {"ratio": 2.1}}' --corners ss,ss_hot`), ratio 2.0 lets the high time climb to 152 ps at stage 40 at ss, and 2.1 loses the clock at the output at ss_hot, while 2.05 passes all nine corners (next section). Since ss and ss_hot pull the ratio in opposite directions, no ratio removes the drift at every corner.

The binary loads are sized by `python3 analysis/calibrate.py layout/sizes.tcl OUT.json` against the mean of the seven unary cells in the line at tt, on the master edge, and rounded to 10 nm because the kit's generator draws a capacitor only on that grid. The unary cells differ by position: u1, u3, u5 and u7, before b1, add 43.75 to 44.03 ps on the master edge, and u2, u4 and u6, after it, 42.41 to 42.52 ps, 1.1 LSB less. A carry into u2, u4 or u6 (codes 64, 128 and 192) is therefore short and a carry into the others long. In the simulated carry codes the short ones lose another 0.25 LSB at tt to the interaction of the binary cells with their neighbours, so b16 is set 0.2 LSB light to centre the carries: `python3 analysis/calibrate.py layout/sizes.tcl OUT.json --steps 0` gives b1 1.00 LSB, b2 2.01, b4 4.03, b8 7.86 and b16 15.85 LSB on the master edge, 30.76 LSB together, with an LSB of 1.353 ps (the mean unary cell over 32). On the other edge b1 adds 1.29 LSB, because a single loaded stage slows its falling output more than its rising one.

## The 4 GHz all-on run

At 2LO 4 GHz with all cells on, the transitions of a loaded stage fill most of the 125 ps half period, and the duty error of the clock grows along the line. `python3 analysis/toggle.py layout/sizes.tcl '{"nom": {}}' --corners ...` gives the high time at every fourth stage and at the output, with a 50% input:

| Corner | 4 | 8 | 12 | 16 | 20 | 24 | 28 | 32 | 36 | 40 | Output (43) | Current |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 129 | 130 | 129 | 131 | 131 | 132 | 135 | 135 | 129 | 134 | 122 | 5.03 mA |
| tt_cold | 129 | 130 | 128 | 131 | 131 | 132 | 134 | 134 | 128 | 133 | 125 | 5.06 mA |
| tt_hot | 127 | 128 | 127 | 128 | 127 | 127 | 130 | 130 | 125 | 128 | 129 | 5.06 mA |
| ff | 127 | 127 | 127 | 127 | 127 | 128 | 130 | 130 | 125 | 128 | 128 | 5.35 mA |
| ff_cold | 127 | 128 | 127 | 128 | 128 | 128 | 131 | 130 | 125 | 129 | 128 | 5.35 mA |
| ff_hot | 126 | 125 | 125 | 125 | 125 | 124 | 127 | 126 | 122 | 126 | 131 | 5.42 mA |
| ss | 131 | 131 | 129 | 133 | 133 | 135 | 139 | 140 | 135 | 145 | 113 | 4.69 mA |
| ss_cold | 131 | 131 | 129 | 133 | 133 | 134 | 137 | 136 | 129 | 137 | 122 | 4.75 mA |
| ss_hot | 128 | 128 | 126 | 127 | 126 | 125 | 126 | 126 | 117 | 118 | 140 | 4.66 mA |

High times are in ps against a 125 ps half period. The output is the 43rd stage, after the last spacer, so its high time follows the low time of stage 42.

The clock passes the whole line at every corner, and the duty error at the output stays within 15 ps (ss_hot; 12 ps at ss, 6 ps or less at the other corners). Inside the line it reaches 20 ps at stage 40 at ss. It does not shrink from stage to stage, and at no point studied does it. With the input high time 5 ps off (`'{"d120": {"input_high_ps": 120}, "d130": {"input_high_ps": 130}}'`), the clock still passes at tt and ff_hot with an error of 22 to 33 ps at the output, but at ss it is lost after 32 (120 ps) and 24 stages (130 ps), at ss_hot after 16 and 20, and at ss_cold after 32 stages for 130 ps, while 120 ps arrives 59 ps off. The line therefore tolerates less than 5 ps of input duty error at the slow corners. Even 37 unloaded inverters of 1.2 µm and 2.4 µm (w12_l13_s8 with `"bare": true`) amplify a 10 ps input error by about 1.025 per stage at ss_cold, to 20 ps at the output, so the growth is a property of CMOS inverter chains at this speed. Loaded stages only add to it: w12_l13_s8 itself loses a 10 ps error after 12 stages, and w12_l13_s4, with half the load per stage, after 28 of its 67 stages.

The duty error therefore does not meet the architecture's gate. The best figure is that of the chosen line, and the miss stands in signoff/pending. A duty-restoring stage that fits the current budget and keeps the static benches' quiet start has not been found. The duty-adjust stage after the line and its corrector must cover what reaches the divider, and the input stage must hold the 2LO duty error within the tolerance above.

## Binary loads after extraction

The binary loads were first sized on the schematic against the mean unary cell (above). On the extracted line with the redrawn stages (doc/notes.md, Stage wiring), `signoff sim signoff/phase_shifter.toml code_sweep --corner tt --samples 0` on the line with four spacers gave the unary cells before b1 32.4 to 32.6 LSB on the master edge and those after it 31.4 to 31.5 LSB, and the five binary cells 30.3 LSB together. The carries into u1, u3, u5 and u7 were therefore 1.1 LSB long, those into u2, u4 and u6 0.1 LSB long, and code 8 was 0.3 LSB short.

dnl_min bounds only short steps and dnl_abs_max is a stretch row, so the binary loads are now set to make every carry long instead of centring it, which is the second attempt at dnl_min_mismatch (below). The five binary cells sum to about 29.8 LSB, 1.7 LSB less than a unary cell after b1, so that the carries into u2, u4 and u6 sit about 0.7 LSB long and the other four about 1.7 LSB long. b8 and b16 each add about 0.3 LSB more than the cells below them together, so that codes 8 and 16 sit long too, and b1, b2 and b4 come out at about 0.93 LSB for each LSB of their weight, a DNL of about -0.07 at every odd code. Each capacitor length was scaled by the target over the measured increment to the power 1.1, as analysis/calibrate.py does, and rounded to 10 nm, over three runs of the command above, the last one with the fifth spacer. The other way, a capacitor size of their own for the unary cells after b1 that centres all seven carries, was not taken, because the architecture keeps all seven unary cells as instances of one cell with one capacitor size.

| Cell | Capacitor before | Capacitor now | Increment at tt now | Target |
|---|---|---|---|---|
| b1 | 0.3 µm × 0.51 µm | 0.3 µm × 0.49 µm | 0.934 LSB | 0.93 LSB |
| b2 | 0.3 µm × 0.46 µm | 0.3 µm × 0.44 µm | 1.853 LSB | 1.85 LSB |
| b4 | 0.6 µm × 0.51 µm | 0.6 µm × 0.47 µm | 3.661 LSB | 3.70 LSB |
| b8 | 1.2 µm × 0.47 µm | 1.2 µm × 0.48 µm | 7.776 LSB | 7.78 LSB |
| b16 | 1.2 µm × 0.83 µm | 1.2 µm × 0.82 µm | 15.634 LSB | 15.55 LSB |

The increments are those of `signoff run signoff/phase_shifter.toml` on the line with five spacers, at tt, with an LSB of 1.2886 ps. The five cells sum to 29.858 LSB. The steps follow from them and from the unary cells of the same run: -0.066 LSB at every odd code, -0.081 at code 2, -0.126 at code 4, +0.328 at code 8 and +0.410 at code 16, +1.65 to +1.80 at the carries into u1, u3, u5 and u7 and +0.60 to +0.68 at those into u2, u4 and u6, each before the interaction that the simulated carry codes add (up to +0.19 LSB at tt).

## Cell order and interaction

A loaded stage slows its output edge, which slows the next stage, so an increment measured with one cell on is not exactly what that cell adds when its neighbour is on too. `python3 analysis/interaction.py` measures, for each pair of neighbouring cells, the delay with both on less each alone plus all off, on the master edge. The sum over all pairs is what the summed code 255 misses against the simulated one.

The interaction depends on the direction of the master edge through the pair. Before b1 the master edge leaves each cell on its fast direction and pairs interact by 0.03 ps or less, even two unary cells next to each other. After b1 it leaves each cell on its slow direction, and every pair there interacted by 0.1 to 0.85 ps. In the first cell order, with the line's earlier loads (0.8 µm capacitors), the three pairs after b1 (u2 b16, b16 u4, u4 u6) added 2.6 ps at tt, 2.1 LSB, and code_sweep failed its code 255 check by 2.3 LSB. Moving b16 before b1 and splitting the unary cells after it with the two spacers gives:

| Corner | Sum over the 11 pairs | In LSB of that corner | Largest pair |
|---|---|---|---|
| tt | +0.30 ps | 0.22 LSB | b1 u2, +0.14 ps |
| ss_cold | -0.01 ps | 0.01 LSB | b1 u2, +0.11 ps |
| ff_hot | +1.88 ps | 1.58 LSB | u7 b16, +0.47 ps |

At ff_hot the direction that interacts is the other one. The pairs before b1 interact by up to 0.47 ps, growing with the loads on both sides, while the spacers keep the pairs after b1 small. The summed code 255 therefore misses the simulated one by 1.66 LSB at ff_hot in code_sweep, which fails its code 255 check there. Spacers between the heavy pairs before b1 as well (u7 b16 and u5 b8) would bring ff_hot under 1 LSB at the cost of two to four more stages.

On the extracted line (doc/notes.md) the code 255 check still failed at ff_hot, by 1.13 LSB in the CI run that brought the layout. The carry codes of that run show where: the simulated carry codes exceed their sums by 0.13 LSB at code 63, 0.38 at 127, 0.67 at 191 and 1.13 at 255, each step where one more unary cell before b1 joins its binary neighbours, while the unary-only codes 64 to 224 differ by 0.03 LSB at most. u7 added 0.45 LSB with b8 and b16 beside it, and u5 0.29 LSB. A fourth spacer, sp4, between u7 and b16 brings the miss to 0.86 LSB at ff_hot (`signoff sim signoff/phase_shifter.toml code_sweep --corner ff_hot --samples 0`): code 223 to 255 now adds 0.16 LSB. It costs two stages, 58 ps of all-off delay at tt on the extracted line, and by the study's figure for the first two spacers about 0.15 mA. A spacer between u5 and b8 as well would take another 0.2 LSB off, and is the next step if the check gets close again.

With the redrawn stages (doc/notes.md, Stage wiring) the wiring no longer hides the interaction at ff_hot. On the line with four spacers, `signoff sim signoff/phase_shifter.toml code_sweep --corner ff_hot --samples 0` gave a summed code 255 1.25 LSB short of the simulated one, so code_sweep failed its check there, and the carry codes put 0.43 LSB of it on u5 between b4 and b8, 0.23 on u3 between b2 and b4, 0.24 on u7 and 0.10 on u1. A fifth spacer, sp5, between u5 and b8 takes u5's share to 0.13 LSB and the check to 0.93 LSB in the same run, within the 1 LSB of the check (sign-off figures in doc/notes.md, Code sweep after extraction). It costs two stages and, by the study's figure for the first two spacers, about 0.15 mA. A spacer between u3 and b4 as well would take about 0.2 LSB more off, and is the next step if the check gets close again.

The rule that consecutive unary cells sit on opposite sides of b1 puts three unary cells after it whatever the order, so the spacers are what keeps the summed code 255 within 1 LSB of the simulated one at tt and ss_cold. The first two add 4 stages, about 100 ps of all-off delay and 0.3 mA. The third spacer ends the line, so that the last unary cell also sees an unloaded stage after it. Without it, code_sweep measured a DNL of -5.5 LSB at the carry into u6, because every other cell's increment includes the slowing of the stage after it.

## Mismatch

`signoff run signoff/phase_shifter.toml` runs code_sweep on the schematic at the nine corners and over 30 mismatch samples at tt (seeds of signoff's own). At the corners the least DNL of the master edge is:

| Corner | tt | tt_cold | tt_hot | ff | ff_cold | ff_hot | ss | ss_cold | ss_hot |
|---|---|---|---|---|---|---|---|---|---|
| dnl_min_lsb | -0.60 | -0.65 | -0.38 | -0.57 | -0.70 | fails the code 255 check | -0.39 | -0.42 | -0.24 |

The least DNL falls at code 192, the carry into u6, at all eight corners that give a figure, as the position of the unary cells predicts. ff_hot gives no figure, because its summed code 255 is 1.66 LSB from the simulated one (see the interaction above).

Over the 30 samples, 20 miss -0.8 LSB, and the least DNL runs from -1.59 to -0.35 LSB. The spread agrees with the step σ of 0.52 LSB from `python3 analysis/sizing.py layout/sizes.tcl` (30 samples of codes 31 and 32 at tt): each of the seven carries into a unary cell has a σ of about 0.5 LSB, and those into u2, u4 and u6 start 0.35 to 0.6 LSB short. The row dnl_min_mismatch therefore fails by a wide margin. At the architecture's budget of 0.2 LSB, 30 samples would pass only with the carries centred, which the position split of the unary cells prevents here. The best figure within 8 mA is about 0.4 LSB (w24_l13_s8 at 6.0 mA for the line alone, which leaves 2.0 mA for the divider, corrector, swap and loads), and even there most sets of 30 samples would fail.

### Attempts at dnl_min_mismatch

The row dnl_min_mismatch could stand as out of reach only after analysis and three recorded attempts. The second attempt met it.

| Attempt | Line | Run | Samples below -0.8 LSB | Worst sample |
|---|---|---|---|---|
| 1 | the chosen line of this study with a fourth spacer, extracted with capacitance only | `signoff run signoff/phase_shifter.toml`, before the stages were redrawn | 3 of 30 | -1.015 LSB, sample 26 (seed 26), code 64 |
| 2 | the redrawn stages, a fifth spacer, and the binary loads calibrated on the extracted line with every carry long (Binary loads after extraction) | `signoff run signoff/phase_shifter.toml` with drain contacts over half of each finger | 0 of 30 | -0.377 LSB, sample 14 (seed 14), code 128 |
| 2 | the same, with one drain contact | `signoff run signoff/phase_shifter.toml`, the run of doc/notes.md (Code sweep after extraction) | 0 of 30 | -0.380 LSB, sample 14 (seed 14), code 128 |

In the first attempt the unary cells before b1 added 0.9 LSB more than those after it, so the carries into u2, u4 and u6 (codes 64, 128, 192) were centred and those into u1, u3, u5 and u7 long by 0.8 to 1.0 LSB, and the three failing samples failed at codes 64, 16 and 192. The schematic line, whose short carries were the ones into u2, u4 and u6, had 20 of 30 below -0.8 LSB.

The second attempt moves the nominal DNL of every carry away from the failing side: the carries into u2, u4 and u6 sit 0.6 to 0.7 LSB long, the other four 1.7 to 1.8 LSB long, and codes 8 and 16 0.4 LSB long (doc/notes.md, the DNL at tt by hand). No sample of 30 comes near -0.8 LSB, and the row has left signoff/pending. The step σ is not smaller than before, so a set of 300 samples may still find a carry into u2, u4 or u6 below -0.8 LSB, about 3 σ from its nominal step; `make mc300` will tell. The third attempt, kept in hand, is the larger inverter of w24_l13_s8 (step σ 0.40 LSB at 6.0 mA for the line), which spends the rest of the block's current.

## Duty error over mismatch and over the code

`python3 analysis/line_runs.py layout/sizes.tcl duty` runs 2LO at 4 GHz and measures the high time of the line output in steady state (the 12th pulse), so the duty error is the high time less 125 ps. With the kit's mismatch models at tt over 30 samples (seeds 1 to 30):

| Code | Mean | σ | Worst sample |
|---|---|---|---|
| 0 | -0.5 ps | 4.9 ps | -15.6 ps |
| 255 | -4.0 ps (29 samples) | 16.5 ps | -39.9 ps, and one sample loses the clock |

At code 0 the random skew is close to the 4.8 ps σ that the architecture quotes for 14 plain inverters. At code 255 the loaded line amplifies every stage's skew on its way to the output, as the 4 GHz section shows, so the σ is 3.4 times larger and one sample in 30 loses the clock inside the line at tt. The corrector's range of ±30 ps covers the code 0 spread with margin, but at code 255 it covers only 1.8 σ. This is the range that the quadrature corrector must cover, and it does not fit the ±30 ps of the plan. The miss stands in signoff/pending.

The duty error of the nominal line depends on the code as follows (high time less 125 ps, in ps, same command):

| Corner | 0 | 32 | 64 | 96 | 128 | 160 | 192 | 224 | 255 |
|---|---|---|---|---|---|---|---|---|---|
| tt | +0.4 | -1.0 | -0.4 | -2.2 | -1.8 | -4.2 | -4.1 | -7.4 | -2.6 |
| ss_cold | -0.1 | -2.2 | -1.8 | -3.9 | -3.9 | -6.0 | -6.5 | -8.9 | -2.8 |
| ff_hot | +2.6 | +2.4 | +2.9 | +2.7 | +3.2 | +3.1 | +3.6 | +3.4 | +6.1 |

Consecutive unary cells alternate in sign as the cell order intends, but each pair leaves a drift of about 2 ps, so the code dependence spans 7.8 ps at tt, 8.8 ps at ss_cold and 3.7 ps at ff_hot. That is what the corrector must re-settle after a code change, 6.3° of LO at 2 GHz at worst.

## Plate tie

Starting every state from DC hides any memory of earlier codes, so the plate tie is tried where the code changes while the clock runs. `python3 analysis/line_runs.py layout/sizes.tcl return` runs 2LO at 2 GHz at tt, turns every cell on at 3 ns and off again at 6 ns, each with a 20 ps control edge, and measures the master-edge delay of the first 14 output edges.

| Step | Code 0 before (edges 1 to 4) | Code 255 (edges 7 to 9) | Code 0 after (edge 13, edge 14) | Largest difference of code 0 |
|---|---|---|---|---|
| 2 ps | 1098.327 ps | 1443.40 ps | 1098.316 ps, 1098.327 ps | 0.011 ps, 0.008 LSB |
| 1 ps | 1098.052 ps | 1443.20 ps | 1098.040 ps, 1098.052 ps | 0.012 ps, 0.009 LSB |

Edge 13 is the first to enter the line after the controls fall back, 0.37 ns later. The delay of code 0 after the visit to code 255 is within 0.012 ps of its delay before, well inside the 0.05 LSB (0.07 ps) that the settling bench will hold, so the plate tie returns every bottom plate to vdd within one 2LO period.

## Time step

Errors of the time step are largely common to all states, so the step is chosen on increments. `python3 analysis/line_runs.py layout/sizes.tcl converge` measures the master-edge increment of each of the twelve cells at tt at steps of 4, 2 and 1 ps (the step is also the largest internal step of ngspice).

| Step against half of it | Largest change of an increment |
|---|---|
| 4 ps against 2 ps | 0.084 ps, 0.062 LSB |
| 2 ps against 1 ps | 0.017 ps, 0.013 LSB |

Halving 2 ps changes no increment by more than the 0.02 LSB that the architecture allows, and halving 4 ps does, so the benches run at 2 ps. The run's LSB is the sum of the increments at 1 ps over 255, 1.352 ps.

The redrawn line was checked again at three corners, since a review run of the first extracted line found 3 ps good enough at tt and a longer step is the one lever left on code_sweep. `python3 analysis/line_runs.py layout/sizes.tcl converge --extracted build/extracted/delay_line.spice --corner C --steps S,S/2` runs the twelve single-cell states of code_sweep on the line extracted with capacitance only (47 stages, the sizes of this study). On the line with drain contacts over half of each finger:

| Corner | 3 against 1.5 ps | 2.5 against 1.25 ps | 2 against 1 ps | 1.5 against 0.75 ps |
|---|---|---|---|---|
| tt | 0.038 LSB (u6) | 0.010 LSB (b1) | 0.009 LSB (b4) | |
| ss_cold | | 0.010 LSB (b1) | 0.008 LSB (u4) | |
| ff_hot | | 0.021 LSB (u6) | 0.021 LSB (u6) | 0.022 LSB (u6) |

The table gives the largest change of an increment and its cell. 3 ps fails the rule at tt. At ff_hot no step meets it: u6, the last unary cell, moves by 0.021 to 0.022 LSB whatever the step, 35.519 ps at 2 ps, 35.534 ps at 1.5 ps and 35.558 ps at 0.75 ps, where a time-step error would shrink by four at each halving. This is a floor of the simulator's tolerances at about 0.02 ps, not an error of the step, and it lies 0.001 LSB past the rule at 2 ps and 2.5 ps alike. On the line as drawn now, with one drain contact, the same command gave:

| Corner | 3 against 1.5 ps | 2.5 against 1.25 ps | 2 against 1 ps | 1.5 against 0.75 ps |
|---|---|---|---|---|
| tt | 0.035 LSB (u2) | 0.021 LSB (u1) | 0.015 LSB (u2) | |
| ss_cold | | 0.014 LSB (u4) | 0.006 LSB (u4) | |
| ff_hot | | 0.023 LSB (u6) | 0.017 LSB (u3) | 0.021 LSB (u6) |

2 ps now meets the rule at all three corners, and 2.5 ps misses it at tt and ff_hot, so 2 ps is the longest step that meets it and the benches stay there. The floor at ff_hot is still there (u6 moves by 0.021 LSB between 1.5 and 0.75 ps), so a figure within about 0.02 LSB of the rule at that corner says little about the step. The eight runs took 6.5 to 10.3 core-minutes each.

## Run time and the CI budget

One state of the chosen line at the 2 ps step to 2.4 ns takes 8.6 s of one core at tt and 5.3 s at ss_cold, measured alone on the CI machine with the endpoints deck (`Total analysis time` of 17.2 s and 10.6 s for its two states).

| Bench | States | Runs in CI | Core time per run | Core-minutes | Budget of the architecture |
|---|---|---|---|---|---|
| endpoints | 2 | 9 corners | 11 to 17 s | 2.2 | 9 core-minutes for 18 runs with msb_cap_halved |
| code_sweep | 28 | 9 corners and 30 samples at tt | 2.5 to 4.0 core-minutes | about 150 | 144 core-minutes for 48 runs with lsb_switch_open |

code_sweep alone already takes the budget of its row before its fault is added, and a run at tt takes 4.0 core-minutes against the 3 of the table. The whole `signoff run signoff/phase_shifter.toml` took 1166 s of wall time on 8 cores in the CI run of the commit that brought the study, 1164 s of it in the spec benches, and the whole .ci/run 1364 s. Extraction will add to each run. The levers are shorter states (the last output edge of the slowest state comes at about 2.1 ns) and states that no row reads, such as the single unary cells u2 to u7, whose increments only the summed DNL uses. The 2 ps step itself stays, since the convergence run rules out 4 ps. The runs on the extracted line, with a stop time of 2.8 ns, are timed in doc/notes.md (Run time against the budget).

## Attempts at stage_wiring and line_duty

Two rows of the project's own stood open on the extracted line. Each could stand as out of reach only after analysis and three recorded attempts. stage_wiring is met at its second attempt; line_duty stays open.

| Row | Attempt | Change | Run | Figure | Limit |
|---|---|---|---|---|---|
| stage_wiring | 1 | the stages redrawn for little wiring, the line in one row (doc/notes.md, Stage wiring) | `signoff run signoff/phase_shifter.toml`, row stage_wiring | 2.58 fF on line16, 2.35 fF on average over 47 stage outputs, from 8.2 fF and 6.7 fF | 2.5 fF at tt |
| stage_wiring | 2 | one drain contact at the band end of each inverter | the same row | 2.46 fF on line16, 2.24 fF on average: met | 2.5 fF at tt |
| line_duty | 1 | the same redrawn stages, the fifth spacer, wide supply straps, and the bench on the line extracted with wire resistance, counting every pulse from the first | `signoff sim signoff/phase_shifter.toml line_4g` (doc/notes.md, The line at 2LO 4 GHz after extraction) | the first pulse after the quiet start swallowed in u4 at ss_cold; the later pulses pass with a growth of 6.2 ps and 113.0 ps at the output, against a growth of 20.5 ps and 98.5 ps before | growth 0 at ss_cold, no pulse lost |

For stage_wiring the second attempt leaves 0.04 fF of margin on the largest output. What is left is mostly the devices' own poly outside the channel and the two crossings of the band that every output needs (doc/notes.md). The single drain contact, made for stage_wiring, was not aimed at line_duty and is not counted as its attempt: with it the later pulses grow by 7.5 ps with 111.6 ps at the output, and the first pulse is still swallowed in u4 (doc/notes.md). For line_duty the duty error of the chain still grows along the line at every point of the study (The 4 GHz all-on run), and the first pulse after a quiet start narrows by a few ps in every cell at ss_cold, faster towards its end (from 99 ps to 82 ps across u2). The next levers are a duty-restoring stage, a stronger inverter for the loaded stages, which the line's current does not leave room for, and a start of the clock that lets the line's nodes settle, which belongs to the clock gate of the reset.

## What stays open

These misses of the chosen line stand in signoff/pending with their best figures, or are figures of runs outside CI.

| Item | Best figure | Budget or limit |
|---|---|---|
| duty error along the line, 2LO 4 GHz, all on, ss_cold, line extracted with wire resistance | first pulse after the quiet start swallowed in u4; later pulses grow by 7.5 ps | shrinking from stage to stage, no pulse lost |
| input duty error that the line passes at ss_cold | less than 5 ps | the input stage's and gate's own error |
| random duty skew at the output, code 255, 2LO 4 GHz, tt, extracted line | σ of 22.0 ps over 29 samples, worst -96.5 ps, and the clock lost in 1 of 30 (`make line-4g-mc`) | no lost clock, and within the corrector's range |
| master-edge step σ at the 31 to 32 carry | 0.52 LSB on the schematic | 0.2 LSB; the carries are now set long instead, and dnl_min_mismatch holds over 30 samples |
| supply current of the line, 2LO 4 GHz, all on, tt | 5.04 mA after extraction with wire resistance, the stand-in included | 5.0 mA of the block's 8 mA |
