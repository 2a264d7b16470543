# Benches

The benches are xschem testbenches, netlisted into ngspice decks at build time. Each deck prints its figures as "name = value", and the delay-line benches hand their waveforms to a Tcl post script that works out the figures.

## Delay-line benches

endpoints and code_sweep hold delay_line with its 37 stage controls set from the bench, one source per cell (`Vctl_u1` and so on), and signoff runs them on the line's netlist extracted with capacitance only. line_4g holds delay_line_loaded with every control at vdd, the line with the stand-in inverters drawn after it, which signoff extracts with wire resistance. `signoff sim ... --schematic` runs any of them on the schematic. They are written by benches/generate.tcl from the line order and stage counts in layout/sizes.tcl, so run `make generate` after a change there.

Each state starts from its own DC operating point with its controls already set. lo2_p and lo2_n then give one period of 2LO at 2 GHz with 40 ps edges (rising at 100 ps, falling at 350 ps) and stay quiet, and the transient runs at a 2 ps step. The off state, which runs first, stops at 2.8 ns, past the last output edge of the slowest state, the extracted line all on at ss_hot; every later state stops once the off state's master edge plus 30% of its delay and 100 ps have passed, since all on the line's delay is 1.23 to 1.24 times the all-off delay at every corner. The deck prints that edge's time as off_master. The line input is driven from lo2_p, and its output drives two inverters of real devices (2 µm and 4 µm at 0.13 µm), which stand in for the divider's clock input until the divider exists. Each state writes its waveforms to `<state>.txt` in the run folder, and the deck ends with the core time of the run (`Total analysis time`).

| Bench | States | Figures |
|---|---|---|
| endpoints | off, on | tuning_range_ps, lsb_mean_ps |
| code_sweep | off, on, each cell alone, and the codes 15, 31, 63, 64, 95, 96, 127, 128, 159, 160, 191, 192, 223, 224 | dnl_min_lsb, dnl_abs_max_lsb, inl_abs_max_lsb |

The line inverts, and the master latch of the divider is taken to be clocked by the rising edge of the line output. Both are options of the post script, which signoff runs after each deck.

line_4g clocks the line with every stage on at 2LO 4 GHz (a 250 ps period from lo2_p with 40 ps edges and a 125 ps high time at half supply) from a quiet start to 8 ns, and writes v(vdd), v(lo2_p), the net after each cell instance (`xdut.line1` to `xdut.line16`) and v(out) to line_4g.txt. The deck prints line_current_ma, the mean supply current over the 18 periods from 3.5 ns, which includes the stand-in inverters. benches/duty_post.tcl first follows every pulse of lo2_p from the quiet start through each boundary in turn: the k-th crossing at a boundary must come less than a period after the k-th crossing at the boundary before it, with the same sense throughout, and every crossing more than a period before the end of the run must have its successor, so a pulse swallowed anywhere fails the run, the first one too. It then takes the high time of the 20th pulse (the bench's `-pulse 20`) at each boundary and prints high_time_<net>_ps, high_time_ps (the output), duty_error_first_ps, duty_error_max_ps with duty_error_max_boundary (1 for line1, 17 for out), duty_growth_ps, the largest error after the first boundary less the first boundary's, and output_pulses, the whole pulses counted at the output. The own row line_duty holds the growth to 0 at ss_cold, and the stretch row line_current holds the current to 5.0 mA at tt. The script also fails on a missing or garbled file.

## Stage-control benches

code_step, control_codes and control_strobe hold line_control, which signoff extracts with capacitance only, and benches/generate.tcl writes them with the others. Every deck starts from 0 V on every node with the supply ramping over 100 ps (`uic`), because the DC operating point of line_control's stacked gates did not converge at ss_cold. Each strobe tap (`xctl.tap1` to `xctl.tap37`) starts high, so every latch starts transparent and loads the code, and where rst falls at 330 ps the latches close in a wave from c37 to c1 that ends by about 3.4 ns at ss_cold.

code_step also holds delay_line, extracted with capacitance only, with the stand-in inverters after out, and clocks it at 2LO 4 GHz as line_4g does. The code is 255 until `step1` = 4 ns plus the row's parameter `phase` times the 250 ps period, 0 for 7 ns and 255 again, with 30 ps edges on all eight bits. The transient runs to 18.7 ns with a 5 ps largest step, and writes v(vdd), v(lo2_p), v(code7), the boundaries `xdut.line1` to `xdut.line16` and v(out) to code_step.txt. benches/step_post.tcl drops each boundary's crossings from before the first pulse reaches it (the line settling from 0 V), follows every pulse through the boundaries as duty_post.tcl does, and then takes each crossing of code7 as a step. The output must be steady in the 1 ns before each step and before the next step or the end, with high times, and low times, within 2 ps of each other, or the run fails. Each half period from the step to the next steady window is compared with the shorter of its kind's two steady values. It prints squeeze_ps, the largest shrink, squeeze_down_ps and squeeze_up_ps for the two steps, shortest_half_ps, steps and lost_pulses. A pulse lost at any boundary, or a half period longer than 1.5 times its steady value, is a half period that shrank to nothing: squeeze_ps is then 125 ps and shortest_half_ps 0, so the row fails, and the reason goes to post.log. The own row code_step holds squeeze_ps to 35 ps at phases 0 and 0.5 at tt, ss_cold and ff_hot, and `make code-step-phases` runs phases 0, 0.25, 0.5 and 0.75 at all nine corners.

control_codes keeps rst high, so that the strobe holds every latch transparent, and applies codes 0 to 255 in turn from 400 ps, each bit from its own PWL source. A code lasts 400 ps, or 1 ns at the codes 32, 64 and so on where code7..5 changes, because at ss_cold the decoded unary lines reach their latches' outputs up to 660 ps after the code and the binary controls within 250 ps. control_strobe steps the code from 31 to 224 at 4 ns, which turns every binary stage off and every unary stage on, and writes every tap and control. In both, each control is loaded by its own stage's switch and plate tie, as sized in layout/sizes.tcl, and by 5 fF for the route to the line. benches/control_post.tcl reads the controls' sources and the strobe order from layout/sizes.tcl.

| Bench | Figures | Row |
|---|---|---|
| control_codes | thermometer_errors, the controls at the wrong level 15 ps before the next code, summed over 256 codes | thermometer_errors, at most 0 |
| control_strobe | strobe_step_ps, the shortest time between successive taps in strobe order; strobe_span_ps; control_edge_ps, the slowest 10 to 90% control edge; control_delay_ps, the step to the last control's crossing of vdd/2 | strobe_step at least 40 ps, control_edge at most 50 ps |

control_post.tcl fails a run in which the code bits do not give the code that is due, a tap does not rise after the step, or a control is not at its old level at the step and its new one at the end.

## Stage wiring

The command bench stage_wiring runs benches/stage_wiring.tcl on the netlist that signoff simulates for delay_line (`$SIGNOFF_NETLIST`). It finds every stage output from the line order and stage counts of layout/sizes.tcl (`x<instance>_n<k>` inside a cell, `line<k>` after the k-th instance and `out`), sums every capacitor on each of them, coupling to other nets included in full, and prints stage_wiring_ff (the largest), stage_wiring_mean_ff and stage_nets, with the net of the largest on a line of its own. The own row stage_wiring holds the largest to 2.5 fF at tt. `-net NAME` prints net_wiring_ff for one net. It fails on a missing or empty netlist, a garbled capacitor line, a stage output without any capacitor and a sizes file that lacks a key.

## Divider benches

divider_toggle and rotation hold the chosen divider (divider_cml, instance xdivider) and lo_output (instance xoutput), joined as iq_divider joins them. The divider's phases are the top-level nets div_ip, div_qp, div_in and div_qn, and both cells are fed from vdd_dut, which Vsense ties to vdd so that i(vsense) is their supply current. signoff simulates divider_cml on its schematic until its layout is drawn, and lo_output as extracted, so the load that lo_output's wiring puts on the divider and on the outputs is in every run. The clock reaches clk through an inverter of 2 µm and 4 µm, as the line's last stage drives it, rst falls at 800 ps and each LO output is loaded by 50 fF. benches/divider.tcl writes both benches from benches/divider_timing.tcl, which the post script reads as well, so run `tclsh benches/divider.tcl` after a change there. Each deck writes v(clk), the four lo_* outputs, the four div_* phases and i(vsense) to `<bench>.txt` and ends with its core time.

divider_toggle steps the clock's half period down from 125 ps to 50 ps, 2.5 ps at a time from 80 ps. The first step lasts 16 clock periods, because the divider's phases settle to their period within about 2 ns of the first clock edge at ss_cold, and each later step lasts 6. benches/divider_post.tcl judges each step over four of its last five clock periods and the period after. A step divides when every LO output and divider phase crosses vdd/2 at least twice in each sense, each time again after two clock periods within 15%, every LO output swings to within 10% of both rails, and lo_qp, lo_in and lo_qn follow each rising lo_ip by a quarter, a half and three quarters of two clock periods within a tenth. A first step that does not divide fails the run.

rotation clocks the divider with the half period of the parameter half, in ps, which the rows set (125 ps for 2LO at 4 GHz, 250 ps for 2 GHz). The deck holds `.param half=125`, so a plain run works too. The clock starts at 1 ns and rotation 00 at 3 ns, once the divider has settled, and rot1 rot0 then step through 01, 10 and 11. Each rotation lasts 3 ns and is judged from 1.5 ns after its start to one LO period before its end, both times scaled by half/125, which leaves two LO periods to judge at every half period. The stop time follows from half as well (`.csparam stop`), and is 15 ns at 125 ps and 27 ns at 250 ps.

The post script prints swing_pct first. For every LO output and every whole LO period of each judged window it takes the highest and lowest voltage, and the reach is the smaller of high and vdd - low in percent of vdd. swing_pct is the least reach, so an output that swings from 0.12 V to 1.08 V at 1.2 V gives 90. It then scores lo_qp, lo_in and lo_qn against 90°, 180° and 270° after each rising lo_ip, and the delay from a rising div_ip to the next rising lo_ip against rotation 00's delay plus the rotation's added delay. Rotation 00's delay must lie between 0 and a quarter LO period, and its distance outside counts as error. It prints each rotation's delay and order_error_deg, the worst of these. When lo_ip does not rise twice in a window or does not repeat every two clock periods, a rising output is missing, or div_ip does not rise, the order cannot be scored. The script then prints the reason on a line starting with "no order figure:" in place of the delays and order_error_deg and still exits with status 0, so the row rotation_divider fails as not measured while divider_swing keeps its figure.

| Bench | Figure | Row |
|---|---|---|
| divider_toggle | min_half_period_ps, the shortest half period before the first step that fails | divider_half_period, at most 75 ps |
| divider_toggle | divider_current_ma, the mean supply current over four periods of the first step | divider_current, at most 1.3 mA at tt (stretch) |
| rotation | swing_pct | divider_swing, at least 90% at half periods of 125 and 250 ps |
| rotation | order_error_deg | rotation_divider, at most 3° at 125 ps |
| rotation | rotation0_delay_ps to rotation3_delay_ps | none |

signoff runs the script as `tclsh benches/divider_post.tcl -bench toggle` or `-bench rotation`, and you can run it on any run folder from the repository root:

```sh
tclsh benches/divider_post.tcl -bench rotation -dir build/work/rotation -half 250
```

| Option | Values | Default |
|---|---|---|
| -bench | toggle or rotation | none, must be given |
| -dir | run folder with the waveform file | $SIGNOFF_DIR |
| -vdd | supply in volts | $SIGNOFF_VDD, else 1.2 |
| -half | clock half period of rotation in ps | $SIGNOFF_HALF, else 125 |

The script prints no figures and exits with status 1 when the waveform file is missing or garbled, its header is not exactly the columns above, the run ends before the last rotation's window, -vdd or -half is not a positive number, the first toggle step does not divide, or the supply current is not positive. Its tests run with `bash tests/test_divider.sh`.

## Range check and run times

`make range-check` runs benches/range_check.tcl on the post script outputs of endpoints and code_sweep at tt from the last sign-off run. It sums the twelve cell increments of code_sweep and fails when the sum lies more than 0.5 LSB from the endpoints range, which catches a range on the wrong edge (1.267 LSB away at tt in the run that its test cases come from) and a factor of 2.

`make signoff` runs benches/run_times.tcl after each configuration. It prints the core time of every run (the `Total analysis time` that each deck's `rusage time` leaves in run.log), of the main run and of each fault that simulates a bench, the sum for each bench and for all, and fails when a run's log has no such line.

## Delay post script

benches/delay_post.tcl reads the waveforms of the endpoints and code_sweep benches and prints the range, LSB, DNL and INL of the delay line. Each state runs from its own DC operating point, and its deck writes `<state>.txt` into the run folder with wrdata, holding the columns time, v(vdd), v(lo2_p), v(lo2_n) and v(out) in any order. You run it from the repository root:

```sh
tclsh benches/delay_post.tcl -bench code_sweep -dir build/work/sweep
```

| Option | Values | Default |
|---|---|---|
| -bench | endpoints or code_sweep | none, must be given |
| -dir | run folder with the state files | $SIGNOFF_DIR |
| -period | 2LO period in seconds, a plain number | 500e-12 |
| -master | direction of the line-output edge that clocks the divider's master latch, rise or fall | rise |
| -polarity | inverting or noninverting, whether an output edge has the opposite direction of its input edge | inverting |

| State | Cells on |
|---|---|
| off, on | none, all (codes 0 and 255) |
| b1, b2, b4, b8, b16 | that binary cell alone |
| u1 to u7 | that unary cell alone |
| cN | the cells of code N, simulated at transistor level |

endpoints reads off and on. code_sweep also reads the twelve single cells and c15, c31, c63, c64, c95, c96, c127, c128, c159, c160, c191, c192, c223 and c224. Other state files in the folder are ignored.

An input crossing is where v(lo2_p) - v(lo2_n) crosses 0, and an output crossing is where v(out) crosses half of v(vdd) in the first row, both interpolated linearly. The k-th output crossing is paired with the k-th input crossing, and a delay is the time between them. The master delay of a state is that of its first output edge in the -master direction, and the average delay is the mean of its first rising and first falling edge delays.

Every figure is computed on the master delays and again, with the prefix average_, on the average delays. The LSB is the simulated range divided by 255. Summed code delays are the off delay plus the increments of the cells that the code turns on. DNL is taken over the summed delays, and at the carries 15 to 16, 31 to 32 and so on up to 223 to 224, and at 254 to 255, also over the simulated delays. INL is fitted through the simulated off and on states and also taken at every simulated code. Each figure keeps the worse of the summed and the simulated value.

| Figure | Bench | Meaning |
|---|---|---|
| tuning_range_ps | both | delay(on) - delay(off) |
| lsb_mean_ps | both | tuning range / 255 |
| dnl_min_lsb, dnl_min_code | code_sweep | least DNL and the lowest code that has it |
| dnl_abs_max_lsb | code_sweep | largest \|DNL\| |
| inl_abs_max_lsb | code_sweep | largest \|INL\| |
| code255_error_lsb | code_sweep | summed less simulated code 255, signed |
| off_delay_ps, on_delay_ps | code_sweep | master delays of the off and on states |
| increment_\<cell\>_ps | code_sweep | master increment of each of the twelve cells |

The script prints no figures and exits with status 1 when any of these fails, with one "delay_post:" line for each reason:

- a state file is missing, empty or unreadable, or its time does not increase
- a state has fewer than one rising and one falling input crossing, an output crossing before the first input crossing, or unequal numbers of input and output crossings
- an output edge has the wrong direction for the polarity
- the first rising and falling edge delays of a state differ by more than a quarter period
- the first output pulse lasts less than 40% or more than 60% of the period
- on code_sweep, the summed and simulated code 255 master delays differ by more than 1 LSB, or the range is not positive

The delay post script's tests run with `bash tests/test_post.sh`, those of the line_4g post script, the range check and the run-time report with `bash tests/test_checks.sh`, and those of the stage wiring with `bash tests/test_wiring.sh`.
