Design review table
===================

This table follows each finding of the design review of the phase shifter plan (rows 1 to 16), of the second reading and the review of the reset (rows 17 to 23), of the review of the control wave, the divider target and the budgets (rows 24 to 28), of the review of the line after extraction, the corrector and the budgets (rows 29 to 35) and of findings on the built cells (rows 36 and on) into this project. The step numbers refer to the order of work of the architecture. Where the test or run is a later step, its row in ``signoff/pending`` is named and stays there until that step lands.

.. list-table::
   :header-rows: 1
   :widths: 4 28 7 28 33

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run here
   * - 1
     - A cell with all 32 LSB on one inverter switches too slowly at 2LO 4 GHz, and the clock dies two stages later with all cells on.
     - high
     - No stage carries more than 8 LSB. The unary cell is four stages of 8 LSB and b16 two (doc/sizing.md).
     - The 4 GHz all-on runs of the sizing study at all nine corners: the clock passes the 43-stage line everywhere (doc/sizing.md). The quadrature bench at code 255, step 5 (``phase_shifter:spec:iq_phase_error``).
   * - 2
     - Single-stage cells lengthen one half period each, so the duty cycle drifts until the output stops at 2 GHz, ss, -40 °C.
     - high
     - Multi-stage cells have an even number of equal stages; only b1 has one (doc/sizing.md).
     - Every state of code_sweep at every corner fails outside a 40 to 60% duty cycle (benches/delay_post.tcl, tests post-29 to 34); runs on the extracted line at nine corners and 30 samples; delay_line_loaded all on at 2LO 4 GHz, ss_cold, extracted with wire resistance, in the bench line_4g (``phase_shifter:spec:line_duty``).
   * - 3
     - Increments of neighbouring cells do not add; a loaded cell slows the next one.
     - high
     - Cell order chosen in the sizing study from the measured interaction of every pair of neighbours, with unloaded spacers where the master edge leaves cells on its slow direction, and a fourth spacer between u7 and b16 and a fifth between u5 and b8 for ff_hot on the extracted line (doc/sizing.md). code_sweep fails when summed and simulated code 255 differ by more than 1 LSB.
     - Transistor-level carry codes in code_sweep on the extracted line at nine corners and 30 samples, where dnl_min holds at every corner and the summed code 255 lies within 0.92 LSB of the simulated one (doc/notes.md), and ``make full-sweep``, step 6 (``release2:run:full_sweep``).
   * - 4
     - Rows named a cell that the bench did not hold, and edges paired across a wrapped period gave a negative range.
     - high
     - The locked rows name delay_line. Benches start each state from a quiet DC state, and benches/delay_post.tcl pairs edges by count and fails on an output edge before the first input edge, on unequal counts and on rise and fall delays more than a quarter period apart.
     - The post script's 63 tests (tests/test_post.sh), and endpoints and code_sweep at nine corners on the extracted line, where tuning_range and lsb_mean hold (doc/notes.md), with the fault msb_cap_halved and ``make range-check``.
   * - 5
     - Random rise-to-fall skew gives an I/Q error of σ = 3.7°, so 30 samples almost never pass 3°.
     - high
     - The quadrature corrector trims the duty cycle ahead of the divider.
     - 30-sample quadrature run, steps 3 and 5 (``phase_shifter:spec:iq_phase_error_mismatch``), and ``make mc300``, step 6 (``release2:run:monte_carlo_300``).
   * - 6
     - A floating capacitor plate keeps its last voltage, so the all-off delay depends on history.
     - high
     - The switched_load primitive has a PMOS plate tie to vdd on the switch's control, and LVS of the seven delay cells checks that it is drawn.
     - The return-to-code-0 run of the sizing study: code 0 returns within 0.009 LSB (0.012 ps) after a visit to code 255, on the schematic at tt (doc/sizing.md, Plate tie). The settling bench's return check, step 5. The locked row ``settling`` is a stretch row, which signoff prints as not measured and which therefore has no pending row.
   * - 7
     - A step from code 255 to 0 squeezes edges in the line into half periods the divider can miss, leaving the phase wrong by 90°.
     - high
     - Slew-limited drivers spread a full-scale change over 3 ns or more.
     - Superseded by row 19: the plan no longer has slew-limited drivers, and the code change runs as one backward strobe over the line (rows 19 and 25).
   * - 8
     - The DNL step σ with the kit's full mismatch model is 0.42 LSB at the planned size.
     - high
     - The sizing study's table of points; the chosen line has a master-edge step σ of 0.52 LSB at the 31 to 32 carry, the best within 8 mA, against a budget of 0.2 LSB (doc/sizing.md).
     - 30-sample runs of every point of the study, and code_sweep over 30 samples in CI (``phase_shifter:spec:dnl_min_mismatch``), and ``make mc300``, step 6.
   * - 9
     - A stopped line draws less current, so the supply bench would pass a dead design.
     - medium
     - The supply and quadrature benches count edges and check the LO period.
     - A supply run with the clock removed as a case that must fail, step 5 (``phase_shifter:spec:supply_current``).
   * - 10
     - The CI budget did not add up.
     - medium
     - Budget in core-minutes, each run timed.
     - ``make test`` prints the time of the unit tests, the build and each signoff run in CI, and benches/run_times.tcl the core time of every bench run and their sums (doc/notes.md).
   * - 11
     - The locked pending row ``phase_shifter:*`` hid every item.
     - medium
     - Narrowed here: ``signoff/pending`` has one row for each failing item of phase_shifter.
     - Each ``signoff run`` in CI; a row under which nothing fails is reported.
   * - 12
     - The 37-stage line loses the clock at 2LO 4 GHz, all on, ss, -40 °C, as the duty error grows along the chain.
     - high
     - The sizing study gates on the whole line with a duty error that shrinks from stage to stage. No point studied meets it: the chosen line passes the clock at all nine corners but the duty error grows along it (doc/sizing.md).
     - 4 GHz all-on runs of the schematic line with the high time at every fourth stage at nine corners, and with a 5 ps input error (``release2:study:sizing``); the bench line_4g on the line extracted with wire resistance at ss_cold, where the first pulse after the quiet start is swallowed and the later pulses pass with an error that grows along the line (doc/notes.md, ``phase_shifter:spec:line_duty``).
   * - 13
     - The CI budget still did not hold: states waited for the control slew and the time step was too fine.
     - high
     - Static benches start each state from DC; the time step comes from a convergence run on increments.
     - The convergence run in doc/sizing.md sets the step at 2 ps; the extracted runs are timed in every CI run (benches/run_times.tcl, doc/notes.md).
   * - 14
     - The corrector's operating-point search stopped on drift alone and could not set unlabelled nodes under a layout fault.
     - medium
     - Stop rule in phase (0.15 ps); integrator and filter nodes labelled in the top cell.
     - Quadrature at code 255 under the swap-short fault, step 5 (``release2:fault:swap_outputs_shorted_quadrature``), and ``make startup``, step 6 (``release2:run:corrector_startup``).
   * - 15
     - DNL on the average of both edges hides the master-clock edge, whose step σ is √2 larger.
     - medium
     - Delay, range, LSB and DNL on the master-clock edge, taken as the rising edge of the line output, with the average printed beside it. The binary loads are sized on the master edge; b1 adds 1.00 LSB there and 1.29 LSB on the other edge.
     - code_sweep printing both; dnl_min holds on the master edge at nine corners after extraction (doc/notes.md).
   * - 16
     - The line's duty error depends on the code, so after a code step lo_qp stays off until the corrector settles.
     - medium
     - Line designed for a code-independent duty error; loop bandwidth from the settling budget.
     - Code dependence of the duty error in the sizing study (doc/sizing.md), and settling on all four outputs, step 5.
   * - 17
     - No bench checks that the swap rotates, or that lo_in and lo_qn carry the right phases; a decoder that exchanges rotations passes every row.
     - high
     - Rule in doc/notes.md: the quadrature bench checks all four outputs against lo_ip and lo_ip against the divider's I+ in every rotation. Row ``rotation_order`` in signoff/phase_shifter.toml.
     - The rotation bench on iq_divider (doc/divider.md) checks lo_qp, lo_in and lo_qn against lo_ip and each rotation's added delay from div_ip in all four rotations, in the own row ``rotation_divider`` at nine corners. The row stands open on the schematic (``phase_shifter:spec:rotation_divider``), so the fault rotation_swapped, whose patch is written for it, is not run yet (``release2:fault:rotation_swapped``). The quadrature bench on the top cell is step 5 (``phase_shifter:spec:rotation_order``).
   * - 18
     - The divider powers up in either of two states, so two receivers with the same code and rotation can differ by 180°, and there is no reset.
     - high
     - Rule in doc/notes.md: a reset input stops the clock, sets both latches and restarts with a whole 2LO cycle. Row ``reset_phase`` in signoff/phase_shifter.toml.
     - Reset bench from both divider states, step 5 (``phase_shifter:spec:reset_phase``).
   * - 19
     - A 3 ns control ramp on a line of 32 stages of 8 LSB at 2LO 4 GHz stopped the output for 1.15 ns and lost five pulses; a control between the rails leaves the plate between the rails.
     - high
     - No slew-limited drivers. Each stage of delay_line has its own control input (doc/delay_line.md), driven from its own latch in line_control with an edge of at most 50 ps at ss_cold.
     - The own row control_edge (control_strobe on the extracted line_control at tt, ss_cold and ff_hot, each control loaded by its stage's switch and plate tie and 5 fF) and the own row code_step (code_step on the extracted line_control and delay_line), both in every CI run (doc/notes.md, Stage control). ``make code-step-phases`` is not run yet (``release2:run:code_step_phases``); the settling bench, step 5.
   * - 20
     - With lo2_p resting high through rst, a clock-gate latch that powered up enabled passes the high level, and that receiver ends 180° from another.
     - high
     - rst clears the gate latch asynchronously; the divider's reset state is stable at the quiet line's level.
     - Reset bench with lo2_p held high through rst, from each gate latch and divider state, step 5 (``phase_shifter:spec:reset_phase``, ``release2:fault:gate_latch_wrong_level``).
   * - 21
     - Each unary cell slows its falling edge about 2 ps more than its rising one, so a step from code 0 to 255 moves the I-to-Q spacing by about 14 ps.
     - medium
     - Unary cells next to each other in thermometer order sit an odd number of inversions apart (u1, u3, u5 and u7 before b1, u2, u4 and u6 after it, doc/sizing.md). cells/stage_table.tcl refuses an order that breaks the rule.
     - tests/test_build.sh build-6 (an order with b1 and u2 exchanged is refused), the code dependence of the duty error in doc/sizing.md, and the settling bench on lo_qp, step 5 (printed by the stretch row ``settling``).
   * - 22
     - rotation_order scored lo_ip against the divider's I+ to 3°, but the output path alone takes 23 to 43° at LO 2 GHz, so a correct swap failed.
     - medium
     - The delay from I+ to lo_ip is scored against rotation 00, whose own delay lies between 0 and a quarter LO period.
     - The rotation bench on iq_divider scores the delay from div_ip to lo_ip against rotation 00's and holds rotation 00's within a quarter LO period (benches/divider_post.tcl, tests divider-4 to divider-8). On the schematic, rotation 00 takes 94 ps at tt against the 125 ps allowed; the rows stand open for the divider's I-to-Q spacing (``phase_shifter:spec:rotation_divider``). The quadrature bench is step 5 (``phase_shifter:spec:rotation_order``, ``release2:fault:rotation_swapped``).
   * - 23
     - Two copies with the same rst edge read 0° whenever reset reaches the divider, so the reset bench saw neither a runt nor the setup and hold of rst.
     - medium
     - rst at three offsets within a 2LO period in CI, and ``make reset-sweep`` over a whole period at ss_cold and ff_hot.
     - Reset bench with the fault gate_latch_wrong_level, and ``make reset-sweep``, step 5 (``release2:fault:gate_latch_wrong_level``, ``release2:run:reset_sweep``).
   * - 24
     - A transmission-gate divider toggled down to 90 ps at tt but failed at 100 ps at ss_cold, no margin at 2LO 4 GHz.
     - high
     - The divider study compares static, single-phase dynamic and current-mode latches and picks one that toggles at 75 ps at every corner.
     - The divider study in doc/divider.md (``make divider-study``) compares the three kinds of latch at nine corners and chose divider_cml, the fastest; no candidate divides at 75 ps at every corner. divider_toggle on iq_divider at nine corners holds the own row ``divider_half_period``, which stands open with its best figures (``phase_shifter:spec:divider_half_period``).
   * - 25
     - Taps staggered within each cell move down the line with the edges and left half periods of 58 to 76 ps at 2LO 4 GHz, tt, with a lost pulse.
     - high
     - One backward strobe over the whole line, taps at least 40 ps apart at ff_hot, from line_control. delay_line takes one control per stage for it.
     - The own row code_step: code_step at phases 0 and 0.5 at tt, ss_cold and ff_hot in every CI run, with the fault strobe_forward on it, and the own row strobe_step on control_strobe (doc/notes.md, Stage control). ``make code-step-phases`` at four phases and nine corners is not run yet (``release2:run:code_step_phases``).
   * - 26
     - The 75 ps divider target left 31 ps for squeeze and duty error together, and for up to 2 µs after rst the line's whole duty error reaches the divider.
     - high
     - Shortest half period budgeted at about 92 ps; the divider must toggle at 75 ps at every corner; the code stays still for 2 µs after rst.
     - divider_toggle on iq_divider (row ``divider_half_period``, open) against code_step's shortest half period of 94.6 ps, steps 4 and 5. The line's own part: the line_4g bench on delay_line_loaded extracted with wire resistance at ss_cold (row ``line_duty``), where the first pulse after the quiet start is swallowed (doc/notes.md), so ``phase_shifter:spec:line_duty`` stands open, and ``make line-4g-mc`` for the line's duty error over 30 samples.
   * - 27
     - Per-stage control chains in every netlist that holds the line would have made code_sweep take about 490 core-minutes.
     - high
     - line_control is a cell of its own that the static benches leave out; every bench prints its core time; the sum of all simulation is held to 190 core-minutes.
     - endpoints and code_sweep hold delay_line alone and line_4g delay_line_loaded, with no control logic. Only code_step holds line_control with the line, and control_codes and control_strobe hold line_control alone. ``make signoff`` prints the core time of every run and bench with benches/run_times.tcl (tests/test_checks.sh times-1 to 9), and doc/notes.md sums them against the budget.
   * - 28
     - The output path after the divider is outside the corrector's loop, and two output paths gave an I-to-Q skew of σ = 1.84 ps.
     - medium
     - The XOR senses lo_ip and lo_qp at the outputs with dummy sense loads, and all terms together are held to σ ≤ 0.8°.
     - A 30-sample run of the output paths, then the quadrature rows in CI and ``make mc300``, step 5 and 6 (``phase_shifter:spec:iq_phase_error_mismatch``, ``release2:run:monte_carlo_300``).
   * - 29
     - The slow corrector leaves the line's duty error at the divider after a code step and at start-up: with the stage wiring at 30%, the duty error changed by σ 11.7 ps from code 0 to 255 over 30 samples, and a half period at the divider could fall to about 53 ps against a divider built for 75 ps.
     - high
     - The I-to-Q spacing at the divider must not follow the line's duty cycle; a corrector study compares a falling edge made from the rising one by a delay locked to half the 2LO period with the falling-edge loop alone.
     - The corrector study, step 5 (``release2:study:sizing`` holds the line's share). Its input from the line is ``make line-4g-mc`` on the redrawn line: the duty error changes by σ 17.4 ps from code 0 to 255 over the 29 samples that keep the clock, 61.0 ps at 3.5 σ, set by the two samples nearest to losing it (doc/notes.md).
   * - 30
     - Less wiring speeds the edges that hid the pair interaction at ff_hot, so the code 255 check there could pass 1 LSB, leave ff_hot without a DNL and fail the met row dnl_min.
     - high
     - The pair interaction was measured again on the redrawn line at ff_hot and a fifth spacer, sp5, put between u5 and b8.
     - code_sweep's code 255 check at ff_hot in every CI run: 0.898 LSB with sp5 and one drain contact, 1.25 LSB without sp5 (doc/sizing.md, Cell order and interaction), and dnl_min holds at all nine corners (doc/notes.md).
   * - 31
     - The CI budget held only on a quiet machine; a CI run was 1.3 times slower than a local one.
     - high
     - Every bench is budgeted on a quiet machine within 294 core-minutes in all, and a fault points at the cheapest row that catches it.
     - The run-time report of every CI run (benches/run_times.tcl, tests times-1 to 9), summed against the architecture's table in doc/notes.md (Run time against the budget). All simulation holds 294 core-minutes on a quiet machine, and code_sweep, over its own line of 190, stands in ``signoff/pending`` (``release2:study:run_time``).
   * - 32
     - The reset bench's 13 starts at three corners and their repeat under its fault cost about 39 core-minutes against 25.
     - medium
     - The reset bench and its fault are held to 18 core-minutes in CI, and ``make reset-corners`` runs every start at nine corners.
     - The reset bench, step 5 (``phase_shifter:spec:reset_phase``, ``release2:fault:gate_latch_wrong_level``).
   * - 33
     - Setting every carry 0.5 to 0.9 LSB long cannot be done with the binary loads, since the unary cells before b1 add about 0.9 LSB more than those after it and the binary loads move all seven carries together.
     - medium
     - The binary loads are calibrated on the extracted line with the carries into u2, u4 and u6 about 0.7 LSB long and the other four about 1.7 LSB long, codes 8 and 16 long too; all seven unary cells keep one capacitor size (doc/sizing.md, Binary loads after extraction).
     - code_sweep over 30 samples in CI, where dnl_min_mismatch now holds, the least sample at -0.380 LSB (doc/notes.md), and ``make mc300``, step 6 (``release2:run:monte_carlo_300``).
   * - 34
     - The extracted line carried 6.7 fF of wiring on each stage output, drew 6.17 mA at 2LO 4 GHz and lost the clock in 25 of 30 samples at code 255.
     - high
     - The stages are redrawn with their drains joined by one short bar across the band, the input on a Metal3 track, source contacts on half of each finger, one drain contact and one gate contact, and the line is one row; an own row holds the wiring to 2.5 fF.
     - The row stage_wiring on the netlist that signoff simulates (benches/stage_wiring.tcl, tests wiring-1 to 16): 2.46 fF at most and 2.24 fF on average, met; line_4g's line_current_ma at tt (stretch row line_current, 5.0 mA, missed with 5.04 mA); and ``make line-4g-mc``, which loses the clock in 1 of 30 samples at code 255 (doc/notes.md).
   * - 35
     - From a quiet start at 2LO 4 GHz and ss_cold the extracted line swallowed pulses, and with wire resistance it lost the clock, while the sign-off ran line_4g on the capacitance-only line and read only one late pulse.
     - high
     - line_4g holds delay_line_loaded, the line with its stand-in inverters, extracted with wire resistance, and its post script follows every pulse from the first through each cell boundary and fails on any one missing.
     - line_4g at ss_cold and tt in CI (benches/duty_post.tcl, tests duty-11 to 15), where the first pulse after the quiet start is still swallowed at ss_cold (``phase_shifter:spec:line_duty``); the reset bench, step 5 (``phase_shifter:spec:reset_phase``).
   * - 36
     - With lo_output extracted, the LO outputs swung 6.5% of vdd at 2LO 4 GHz, tt.
     - high
     - lo_output's tracks at twice the pitch; three tapered inverters after each divider output.
     - rotation, row ``divider_swing``, nine corners, 2LO 2 and 4 GHz.
   * - 37
     - The I/Q rows' pending reasons hid the built parts' miss of 3°, and no document named the supply of the figures.
     - medium
     - The reasons give the divider's and the line's figures, and the README names 1.2 V.
     - line_4g at 1.08 V (doc/notes.md, Supply).
