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
     - No stage carries more than 8 LSB. The unary cell is four stages of 8 LSB, built now; b16 follows with the line.
     - The 4 GHz all-on transient of the sizing study, step 3 (``release2:study:sizing``), and the quadrature bench at code 255, step 5 (``phase_shifter:spec:iq_phase_error``).
   * - 2
     - Single-stage cells lengthen one half period each, so the duty cycle drifts until the output stops at 2 GHz, ss, -40 °C.
     - high
     - Multi-stage cells have an even number of equal stages. The unary cell has four; its increments on the two output edges are 45.8 and 47.8 ps at tt (doc/notes.md).
     - The all-on state of code_sweep at ss_cold with its 40 to 60% duty check, steps 3 and 4 (``phase_shifter:spec:dnl_min``).
   * - 3
     - Increments of neighbouring cells do not add; a loaded cell slows the next one.
     - high
     - Cell order chosen in the sizing study, and a run that fails when summed and simulated code 255 differ by more than 1 LSB. Seen already here: the unary cell adds 4.28 stage increments, not 4.
     - Transistor-level carry codes in code_sweep, steps 3 and 4 (``release2:bench:major_carry``), and ``make full-sweep``, step 6 (``release2:run:full_sweep``).
   * - 4
     - Rows named a cell that the bench did not hold, and edges paired across a wrapped period gave a negative range.
     - high
     - The locked rows name delay_line. Benches start from a quiet DC state and pair the first edges, as ``cell_increments`` does now.
     - The code_sweep post script and its tests, step 3 (``phase_shifter:spec:tuning_range``).
   * - 5
     - Random rise-to-fall skew gives an I/Q error of σ = 3.7°, so 30 samples almost never pass 3°.
     - high
     - The quadrature corrector trims the duty cycle ahead of the divider.
     - 30-sample quadrature run, steps 3 and 5 (``phase_shifter:spec:iq_phase_error_mismatch``), and ``make mc300``, step 6 (``release2:run:monte_carlo_300``).
   * - 6
     - A floating capacitor plate keeps its last voltage, so the all-off delay depends on history.
     - high
     - The switched_load primitive has a PMOS plate tie to vdd on the switch's control, built now; LVS of delay_stage, b1 and unary checks that it is drawn.
     - The return-to-code-0 run of the sizing study, step 3 (``release2:study:sizing``), and the settling bench's return check, step 5. The locked row ``settling`` is a stretch row, which signoff prints as not measured and which therefore has no pending row.
   * - 7
     - A step from code 255 to 0 squeezes edges in the line into half periods the divider can miss, leaving the phase wrong by 90°.
     - high
     - Slew-limited drivers spread a full-scale change over 3 ns or more.
     - The settling bench from 255 to 0, 0 to 255 and 128 to 127 at ss_cold, step 5, printed by the stretch row ``settling``; the drivers come with the line, step 4 (``phase_shifter:spec:tuning_range``).
   * - 8
     - The DNL step σ with the kit's full mismatch model is 0.42 LSB at the planned size.
     - high
     - The sizing study picks the smallest σ within 8 mA from one table.
     - 30-sample run of the chosen stage, step 3 (``release2:study:sizing``), and ``make mc300``, step 6.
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
     - The sizing study gates on the whole line with a duty error that shrinks from stage to stage.
     - 4 GHz all-on transient at ss_cold with the high time at every fourth stage, step 3 (``release2:study:sizing``).
   * - 13
     - The CI budget still did not hold: states waited for the control slew and the time step was too fine.
     - high
     - Static benches start each state from DC; the time step comes from a convergence run on increments.
     - The convergence run in doc/sizing.md, step 3 (``release2:study:sizing``), and timed extracted runs, step 4. ``cell_increments`` already starts from DC.
   * - 14
     - The corrector's operating-point search stopped on drift alone and could not set unlabelled nodes under a layout fault.
     - medium
     - Stop rule in phase (0.15 ps); integrator and filter nodes labelled in the top cell.
     - Quadrature at code 255 under the swap-short fault, step 5 (``release2:fault:swap_outputs_shorted_quadrature``), and ``make startup``, step 6 (``release2:run:corrector_startup``).
   * - 15
     - DNL on the average of both edges hides the master-clock edge, whose step σ is √2 larger.
     - medium
     - Delay, range, LSB and DNL on the master-clock edge, the average printed beside it. ``cell_increments`` prints both output edges now: b1 adds 1.13 ps on one and 1.42 ps on the other at tt.
     - code_sweep printing both, step 3 (``phase_shifter:spec:dnl_min``).
   * - 16
     - The line's duty error depends on the code, so after a code step lo_qp stays off until the corrector settles.
     - medium
     - Line designed for a code-independent duty error; loop bandwidth from the settling budget.
     - Code dependence of the duty error in the sizing study, step 3 (``release2:study:sizing``), and settling on all four outputs, step 5.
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
