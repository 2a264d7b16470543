# Hand analysis of the delay stage

The hand analysis predicts the delay, the increment, the LSB and the supply current of a delay stage from the equations of High Resolution/Wideband on-Chip Phase-Shifting, Section 3.2, and checks each prediction against a transient of the same sizes. It fits the alpha-power model of Sakurai and Newton to ngspice DC sweeps of sg13_lv_nmos and sg13_lv_pmos at each corner, evaluates equations 3.7, 3.11 to 3.13, 3.17, 3.35 and 3.36 with those parameters, and prints each figure beside the transient result with their ratio. The sizes come from layout/sizes.tcl and the corners from signoff/phase_shifter.limits.toml, so the analysis always follows the layout.

## Commands

Run every command from the repository root. Each one uses at most three ngspice processes at a time (`--jobs`, 1 to 3) and one thread per process.

| Command | Prints | Time |
|---|---|---|
| `python3 analysis/fit.py` | the alpha-power fits of both devices at the nine corners, W = 1 µm, L = 0.13 µm (`--width`, `--length`, `--corners`) | 2 s |
| `python3 analysis/hand.py --cell delay_stage --corners tt,ss_cold,ff_hot` | the hand figures beside the transient, with their ratios | 9 s |
| `python3 analysis/thesis_example.py` | the example of thesis Section 5.3.1 | under 1 s |
| `bash tests/test_analysis.sh` | the unit tests | 25 s |
| `make divider-study` | the three divider candidates of doc/divider.md at the nine corners, through analysis/divider_study.py | about 30 min |

`hand.py` takes any cell of the sizes file (`--cell`, `--sizes`). The LSB is the increment of one stage divided by its load in LSB, which is 8 for delay_stage and unary and 1 for b1, as in the cell table of the architecture. A cell outside that table needs `--load-lsb`. For a cell of several stages, `hand.py` also prints the supply current of all its stages, and `--line N` prints it for N stages.

Every ngspice run gets its own folder under build/analysis/CORNER/, for example build/analysis/tt/delay_stage_delay/, which holds the deck, the kit's .spiceinit, the log and the data files. The folder is emptied before each run. A run fails with a message that names the folder when ngspice is missing, exits with an error, prints an error line, or leaves a figure out.

## Device fit

The sweeps hold each device at the width and length of the cell (the NMOS at wn, the PMOS at wn × ratio), with the fingers of the cell, in steps of 10 mV from 0 to VDD. Id against Vgs is taken at Vds = VDD and Id against Vds at Vgs = VDD. The PMOS is biased from a grounded source and read in magnitudes.

| Parameter | Source |
|---|---|
| I_D0 | the current at Vgs = Vds = VDD, the last point of the Vgs sweep |
| α and V_TH | least squares of log(Id / I_D0) against log((Vgs − V_TH) / (VDD − V_TH)) over the points with Id of at least 10% of I_D0, V_TH found by a grid and golden-section search |
| V_D0 | least squares of the Vds sweep from 0 to VDD against I_D0 (2 − x) x below V_D0 (x = Vds / V_D0) and a straight line above it, through I_D0 at VDD |
| output slope | the slope of that straight line, relative to the current at V_D0 |

The Vgs fit leaves out the points below 10% of I_D0 because there the current is exponential in Vgs, which the alpha-power law cannot follow, and because an inverter moves little of its charge there. The part above it is where the input edge sweeps the driving device during a transition. The Vds fit uses the whole curve because the lv devices have no flat saturation region. At tt the NMOS current still rises by 14% from Vds = 0.6 V to 1.2 V. Without the straight line above V_D0, the least squares would push V_D0 towards VDD to follow that rise.

The fit stops with a message when a curve has fewer than 5 points in its fitted region, a NaN or infinite value, a voltage that does not rise from point to point, a current that falls anywhere by more than 10⁻⁶ of its peak, or a last point other than VDD. It also stops when α falls outside 0.5 to 3 or the rms error of either curve exceeds 5% of I_D0. The rms errors printed by `fit.py` are 0.3 to 0.6% for the Vgs curve and 1.2 to 1.7% for the Vds curve at every corner, and α is 1.6 to 1.8 for both devices.

## Hand equations

C_ox is taken from the kit's model parameters. It is EPSROXO ε0 / TOXO for each device type, with TOXO scaled by the oxide factor of the process corner. At tt this gives 15.4 fF/µm² for the NMOS and 17.5 fF/µm² for the PMOS. A measured gate capacitance was not used, because 3.13 already assumes the full oxide capacitance and the comparison with the transient is meant to show what that assumption costs.

| Figure | Equation | How it is evaluated |
|---|---|---|
| load capacitance | 3.13 | C_ox,n W_c L_c + 2/3 (C_ox,n W_n L_n + C_ox,p W_p L_p), the capacitor term only when the stage is on |
| all-off stage delay | 3.7 | C_L-off / (VDD k), with k = I_D0 / VDD² for each device and the two combined as in 3.6 |
| all-off stage delay | 3.11 | each output edge from the device that drives it, with t_T of 3.12 for the input edge from an equal off stage, then the mean of both edges (3.1) |
| increment of a stage | 3.17 | per edge, 0.5 ΔC VDD / I_D0 of the stage plus k_p of the next stage times the change of t_T that the stage hands on |
| increment of a stage | 3.7 | ΔC / (VDD k) |
| LSB | | the increment divided by the load of the stage in LSB |
| supply current per stage | 3.35 and 3.36 | (1 + k_dp) C_L-on VDD f at 2LO 4 GHz, divided by VDD, with k_dp the mean over both edges |

The choice of k for 3.7 gives the square-law current I_D0 at Vgs = VDD, as 3.7 neglects V_T. Keeping V_T as in 3.4 and 3.5 gives the same delay, C_L VDD / I_D0, so the long-channel figures depend on the fit only through I_D0.

Equation 3.18 prints ln(10 V_DD / e V_DD), a constant, where 3.12 and 3.24 have ln(10 V_D0 / e V_DD). The code uses the latter. The mobility ratio of 3.36 comes from 3.9 with θ = 10⁻⁷ / t_ox of 3.10, t_ox in cm, which gives θ of about 0.45 V⁻¹. When V_TH is at or above VDD / 2, k_dp is set to 0, because the device is then off at the midpoint of the transition and 3.36 has no real value. The alpha-power fit already contains the mobility degradation of 3.9, so the ratio counts part of it twice, which raises k_dp by about 25%.

## Transient of the same sizes

The same code writes a subcircuit of one stage from the sizes: the inverter, the NMOS capacitor with its gate on the output, the series switch to vss and the PMOS plate tie to vdd, the switch and the tie at L = 0.13 µm. Three runs are made for each corner.

The delay run holds two chains of five stages, driven from one source that rises at 100 ps and falls at 640 ps with 40 ps transitions from a quiet start. In one chain the third stage is on and in the other every stage is off. The all-off stage delay is measured from the input to the output of the third stage of the off chain at VDD / 2. The increment is the delay from the source to the end of the on chain less that of the off chain, for each edge, so it includes the slower input edge that the stage hands to the stages after it. Edges are named at the output of the stage under test. The time step is at most 1 ps. Halving it changed no increment by more than 0.02 ps.

The supply run holds eight stages, all on, driven at 2LO 4 GHz for 12 periods. The middle four stages have their own supply. Their mean current over the last 8 periods of the output of the last of them, from rising edge to rising edge, divided by four, is the current per stage. The run fails when that output has fewer than 9 rising edges, when its last edge comes more than 1.1 periods before the end, or when one of those periods differs from 250 ps by more than 10%, so a lost or distorted clock never reads as a low current.

The charge run ramps the switched load, once on and once off, and the input of one inverter with its output free, from 0 to VDD in 1 ns. The charge drawn from each ramp divided by VDD is printed beside the capacitances of 3.13, to show where the hand figures part from the transient.

## Results for delay_stage

These ratios of hand to transient come from `hand.py` with the sizes of delay_stage (inverter 1.2 / 2.4 µm, capacitor 0.85 × 0.8 µm, switch 1 µm, tie 0.3 µm).

| Figure | Transient at tt | Ratio at tt | Ratio at ss_cold | Ratio at ff_hot |
|---|---|---|---|---|
| all-off stage delay, 3.11 | 30.4 ps | 0.39 | 0.37 | 0.40 |
| all-off stage delay, 3.7 | 30.4 ps | 0.42 | 0.40 | 0.44 |
| increment, 3.17 | 11.6 ps | 2.02 | 2.05 | 2.04 |
| increment, 3.7 | 11.6 ps | 2.19 | 2.21 | 2.24 |
| LSB, 3.17 | 1.46 ps | 2.02 | 2.05 | 2.04 |
| supply current per stage, 3.35 | 83.2 µA | 1.01 | 0.98 | 1.08 |

The hand delay is about 0.4 of the transient because 3.13 counts only 2/3 of the gate oxide capacitance of the next stage. It leaves out the drain junctions of the inverter, the overlap and Miller charge, and the capacitor that is switched off but still holds some charge. The charge run at tt gives 1.8 fF for the off capacitor and 7.2 fF for the input of the next inverter with its output swinging, against 5.25 fF for the whole of C_L-off in 3.13.

The hand increment is about 2 times the transient because 3.13 takes the capacitor at C_ox W_c L_c over the whole swing. Its gate only inverts above V_TH, and below that it is depleted. The charge run gives 6.8 fF with the switch on and 1.8 fF off, a difference of 5.0 fF, where 3.13 gives 10.5 fF. The falling output crosses VDD / 2 while the capacitor is still inverted and the rising output while it is mostly depleted, so the falling edge is the closer of the two (ratio 1.7 against 2.4 at tt).

The two errors nearly cancel in the supply current, so 3.35 lands within 8% at the three corners. For b1, whose capacitor is small, the missing parasitics dominate and the hand current is 0.59 of the transient at tt.

Across corners the hand analysis follows the transient closely. The hand LSB at ss_cold and ff_hot is 1.14 and 0.87 times its value at tt, against 1.13 and 0.87 in the transient. The hand figures are therefore useful for corner ratios and for scaling, but not as absolute delays, and the sizing study must take its delays from transients.

## Thesis example

`thesis_example.py` recomputes thesis Section 5.3.1 with the same code. A delay of 379 ps at 1.2 V gives C_L/k = 379 ps × 1.2 V = 454.8 ps·V (thesis 455 ps·V), and k_psh = −2π (C_L/k) / (V² T) at 4 GHz, T = 250 ps, is −7.94 (thesis about −8). These figures are compared with the thesis only and are never used to size this design.

## Tests

`tests/test_analysis.sh` runs the tests of tests/test_analysis.py one at a time and prints a PASSED or FAILED line for each. They check that the fit recovers known α, V_TH, I_D0 and V_D0 from synthetic alpha-power curves to 1%, and that it fails on 4 points in its region, on a NaN, on a dip, on a sweep short of VDD, and just past its rms, α and noise limits. The supply reading is checked on synthetic clocks that run, stop, carry an extra edge or have one period 9% and 11% long. They check the sizes parser on an unknown cell, a missing key and a garbled value, and the corners reader on a missing file and an unknown process. Each equation is checked at one point against a value worked by hand in the test, and the thesis example against 454.8 ps·V and −7.94 to 0.5%. The last tests run the hand analysis and the transient of delay_stage at tt, with the sizes above held fixed in tests/cases/analysis/sizes_reference.tcl, and hold each ratio within 0.7 to 1.4 times its value in the table above, and the ramp load within 0.7 to 1.4 times 0.48 of the 3.13 load, which catches a factor of 2 in either the hand code or the benches. The cases are in tests/cases/analysis/.

## Sizing study

The sizing study simulates whole lines rather than one stage. line_deck.py writes the decks: a line of the cells of a study point in its cell order, each stage with its own control, driven from a source with 40 ps edges and loaded by two unloaded inverters. A point is either layout/sizes.tcl, the chosen line, or a JSON file with the inverter, the cell sizes (or a load table by LSB per stage) and the order. The other scripts run those decks, up to the number of ngspice processes that `--workers` gives, each on one thread, with one folder per run under build/study/.

| Script | Runs |
|---|---|
| sizing.py | range at tt, ss_cold and ff_hot, the 4 GHz all-on run at ss_cold and tt, and the 31 to 32 step over 30 mismatch samples |
| toggle.py | the 4 GHz all-on run of variants of a point, with the high time at every fourth stage |
| interaction.py | the interaction of each pair of neighbouring cells |
| line_runs.py | the duty error over mismatch and over the code, the time-step convergence and the plate-tie return, on the schematic or the extracted line |
| calibrate.py | the binary loads sized against the unary cell |
| spread.py | the mismatch spread of each cell's increment |
| points.py | writes the JSON points of the first study table |

A run that ngspice refuses stops the script with the run's folder, and a measurement that finds no edge (a lost clock) is reported as missing. doc/sizing.md holds the results and names the command of each figure. The study's tests run with `bash tests/test_study.sh`.

## Extracted line

With `--extracted NETLIST`, line_runs.py runs the extracted delay_line instead of the line that line_deck.py writes from the sizes. The point must then be layout/sizes.tcl, the file the layout was drawn from. The deck includes the netlist by its absolute path and instantiates its `.subckt delay_line` with the ports in the order of that line. The input is driven from lo2_p as on the schematic line, and the output is loaded by the benches' two inverters of 2 µm NMOS and 4 µm PMOS at L = 0.13 µm. The stage controls c1 to c37 follow the line order past the spacers, each loaded instance taking as many as its cell has stages, and each instance has one control source, so states and codes mean the same as on the schematic line. A port other than in, out, vdd, vss and c1 to cN, or a missing one, stops the script with its name. Only the line output can be measured, so the probes of toggle.py have no extracted form.

`signoff extract signoff/phase_shifter.toml delay_line` writes the netlist to build/extracted/delay_line.spice. The script copies it to build/study/sizes_extracted/ under a name taken from its content before the first run, so that an extraction during a study cannot mix two layouts. The kit's mismatch models apply to the extracted devices as to the schematic ones, since both instantiate sg13_lv_nmos and sg13_lv_pmos as subcircuits. Two seeds give different output delays, and a seed gives the same delay alone as after another seed in the same deck.

| Command | Prints | Time |
|---|---|---|
| `python3 analysis/line_runs.py layout/sizes.tcl mc4g --extracted build/extracted/delay_line.spice` | the duty error at the line output at 2LO 4 GHz, at codes 0, 128 and 255 over 30 mismatch samples at tt (seeds 1 to 30) and nominal at ss_cold and ff_hot, and at code 255 at ss_cold with an input high time of 120 and 130 ps, each as mean, sigma, worst and the count of samples that lose the clock, then the mean, sigma and 3.5 sigma of each sample's change from code 0 to code 255 | 16 min, 64 core-minutes |
| `python3 analysis/line_runs.py layout/sizes.tcl converge --extracted build/extracted/delay_line.spice --corner tt` | the master-edge increment of each cell against the off state from a quiet start at steps of 3 and 1.5 ps (`--steps`), their difference in ps and in LSB, the LSB being the summed increments at the finer step over 255, and the largest difference | 2 min, 7 core-minutes |

mc4g measures the high time of the 12th output pulse, as `duty` does, and the duty error is that high time less 125 ps. A run whose crossing is missing, or whose period before that pulse is more than 10% away from 250 ps, has lost the clock and is counted as such. Any other ngspice error stops the script. The line inverts, so an input high time of 120 ps alone gives +5 ps at the output, which the table shows beside the condition. mc4g uses 6 ngspice processes unless `--workers` says otherwise, with one run folder per sample and per corner. converge uses 4, with one run folder per state and step, and takes any corner of the locked limits. Both end with the core time, which is the processor time of the ngspice processes, beside the sum of their wall times and the elapsed time. ngspice prints no analysis time for runs started from a control section, and the wall time of a run grows when other work shares the machine. Without `--extracted`, mc4g runs the schematic line and converge keeps its steps of 4, 2 and 1 ps.
