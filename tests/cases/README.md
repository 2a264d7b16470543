# Test cases

Inputs written in this project for the unit tests: Tcl or KLayout scripts that draw small layouts at test time (rings/), delay tables from which the post scripts' tests draw waveforms (delay_post/, duty_post/, step_post/), a sizes file for line_control's post script (control_post/), a case table and the writer of ideal iq_divider waveforms for the divider post script (divider_post/), post script outputs for the range check (range_check/), small netlists and sizes files for the stage wiring (stage_wiring/), sizes files, sweeps and limits for the hand analysis (analysis/) and the sizing study (study/), and small SPICE subcircuits that replace a cell of a bench.
