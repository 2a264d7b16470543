# Test cases

Inputs written in this project for the unit tests: Tcl or KLayout scripts that draw small layouts at test time, delay tables from which the post script's tests draw waveforms (delay_post/), sizes files, sweeps and limits for the hand analysis (analysis/) and the sizing study (study/), and small SPICE subcircuits that replace a cell of a bench.
