Design review table
===================

This table follows each finding of the design review of the phase shifter plan (rows 1 to 16) and of the second review of the plan (rows 17 and 18) into this project. The step numbers refer to the order of work of the architecture. Where the test or run is a later step, its row in ``signoff/pending`` is named and stays there until that step lands.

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
     - Every state of code_sweep at every corner fails outside a 40 to 60% duty cycle (benches/delay_post.tcl, tests post-29 to 34); runs on the schematic now, on the extracted line in step 4 (``phase_shifter:spec:dnl_min``).
   * - 3
     - Increments of neighbouring cells do not add; a loaded cell slows the next one.
     - high
     - Cell order chosen in the sizing study from the measured interaction of every pair of neighbours, with unloaded spacers where the master edge leaves cells on its slow direction (doc/sizing.md). code_sweep fails when summed and simulated code 255 differ by more than 1 LSB.
     - Transistor-level carry codes in code_sweep on the schematic now and extracted in step 4 (``release2:bench:major_carry``), and ``make full-sweep``, step 6 (``release2:run:full_sweep``).
   * - 4
     - Rows named a cell that the bench did not hold, and edges paired across a wrapped period gave a negative range.
     - high
     - The locked rows name delay_line. Benches start each state from a quiet DC state, and benches/delay_post.tcl pairs edges by count and fails on an output edge before the first input edge, on unequal counts and on rise and fall delays more than a quarter period apart.
     - The post script's 63 tests (tests/test_post.sh), and endpoints and code_sweep at nine corners on the schematic (``phase_shifter:spec:tuning_range``).
   * - 5
     - Random rise-to-fall skew gives an I/Q error of σ = 3.7°, so 30 samples almost never pass 3°.
     - high
     - The quadrature corrector trims the duty cycle ahead of the divider.
     - 30-sample quadrature run, steps 3 and 5 (``phase_shifter:spec:iq_phase_error_mismatch``), and ``make mc300``, step 6 (``release2:run:monte_carlo_300``).
   * - 6
     - A floating capacitor plate keeps its last voltage, so the all-off delay depends on history.
     - high
     - The switched_load primitive has a PMOS plate tie to vdd on the switch's control, and LVS of the seven delay cells checks that it is drawn.
     - The return-to-code-0 run of the sizing study: code 0 returns within RETURN_LSB LSB after a visit to code 255 (doc/sizing.md). The settling bench's return check, step 5. The locked row ``settling`` is a stretch row, which signoff prints as not measured and which therefore has no pending row.
   * - 7
     - A step from code 255 to 0 squeezes edges in the line into half periods the divider can miss, leaving the phase wrong by 90°.
     - high
     - Slew-limited drivers spread a full-scale change over 3 ns or more.
     - The settling bench from 255 to 0, 0 to 255 and 128 to 127 at ss_cold, step 5, printed by the stretch row ``settling``; the drivers come with the line, step 4 (``phase_shifter:spec:tuning_range``).
   * - 8
     - The DNL step σ with the kit's full mismatch model is 0.42 LSB at the planned size.
     - high
     - The sizing study's table of points; the chosen line has a step σ of FINAL_SIGMA LSB, the best within 8 mA, against a budget of 0.2 LSB (doc/sizing.md).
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
     - ``make test`` prints the time of the unit tests, the build and each signoff run in CI now; per-bench times follow with the benches, step 4.
   * - 11
     - The locked pending row ``phase_shifter:*`` hid every item.
     - medium
     - Narrowed here: ``signoff/pending`` has one row for each failing item of phase_shifter.
     - Each ``signoff run`` in CI; a row under which nothing fails is reported.
   * - 12
     - The 37-stage line loses the clock at 2LO 4 GHz, all on, ss, -40 °C, as the duty error grows along the chain.
     - high
     - The sizing study gates on the whole line with a duty error that shrinks from stage to stage. No point studied meets it: the chosen line passes the clock at all nine corners but the duty error grows along it (doc/sizing.md).
     - 4 GHz all-on runs with the high time at every fourth stage at nine corners, and with a 5 ps input error (``release2:study:sizing``).
   * - 13
     - The CI budget still did not hold: states waited for the control slew and the time step was too fine.
     - high
     - Static benches start each state from DC; the time step comes from a convergence run on increments.
     - The convergence run in doc/sizing.md sets the step at 2 ps; timed extracted runs follow in step 4.
   * - 14
     - The corrector's operating-point search stopped on drift alone and could not set unlabelled nodes under a layout fault.
     - medium
     - Stop rule in phase (0.15 ps); integrator and filter nodes labelled in the top cell.
     - Quadrature at code 255 under the swap-short fault, step 5 (``release2:fault:swap_outputs_shorted_quadrature``), and ``make startup``, step 6 (``release2:run:corrector_startup``).
   * - 15
     - DNL on the average of both edges hides the master-clock edge, whose step σ is √2 larger.
     - medium
     - Delay, range, LSB and DNL on the master-clock edge, taken as the rising edge of the line output, with the average printed beside it. The binary loads are sized on the master edge; b1 adds 1.00 LSB there and 1.29 LSB on the other edge.
     - code_sweep printing both (``phase_shifter:spec:dnl_min``).
   * - 16
     - The line's duty error depends on the code, so after a code step lo_qp stays off until the corrector settles.
     - medium
     - Line designed for a code-independent duty error; loop bandwidth from the settling budget.
     - Code dependence of the duty error in the sizing study (doc/sizing.md), and settling on all four outputs, step 5.
   * - 17
     - No bench checks that the swap rotates, or that lo_in and lo_qn carry the right phases; a decoder that exchanges rotations passes every row.
     - high
     - Rule in doc/notes.md: the quadrature bench checks all four outputs against lo_ip and lo_ip against the divider's I+ in every rotation. Row ``rotation_order`` in signoff/phase_shifter.toml.
     - Quadrature bench, step 5 (``phase_shifter:spec:rotation_order``).
   * - 18
     - The divider powers up in either of two states, so two receivers with the same code and rotation can differ by 180°, and there is no reset.
     - high
     - Rule in doc/notes.md: a reset input stops the clock, sets both latches and restarts with a whole 2LO cycle. Row ``reset_phase`` in signoff/phase_shifter.toml.
     - Reset bench from both divider states, step 5 (``phase_shifter:spec:reset_phase``).
