* Stage wiring case other_cell
.subckt delay_stage in out vdd vss
Cw0 out vss 1.0e-15
.ends delay_stage
