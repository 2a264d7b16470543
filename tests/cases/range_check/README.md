# Cases of benches/range_check.tcl

endpoints_tt.txt and code_sweep_tt.txt are the post script outputs of endpoints and code_sweep at tt on the extracted line with three spacers, from a sign-off run of this project (capacitance-only extraction of delay_line). The summed increments are 336.884 ps against a range of 337.126 ps, -0.183 LSB apart.

The other endpoints files change only tuning_range_ps:

| File | Range, ps | Summed increments against it |
|---|---|---|
| endpoints_plus_049.txt | 336.237719 | +0.49 LSB, inside 0.5 |
| endpoints_plus_051.txt | 336.211400 | +0.51 LSB, outside |
| endpoints_minus_049.txt | 337.532415 | -0.49 LSB, inside |
| endpoints_minus_051.txt | 337.558941 | -0.51 LSB, outside |
| endpoints_other_edge.txt | 338.565861 | the falling edge's range of the same run (twice the average less the master), -1.267 LSB |
| endpoints_halved.txt | 168.563023 | half the range |
| endpoints_doubled.txt | 674.252090 | twice the range |

The ranges solve (sum - range) / (range / 255) = d for each d. code_sweep_no_u4.txt lacks increment_u4_ps, code_sweep_garbled.txt holds a value that is not a number, and code_sweep_twice.txt prints increment_b1_ps twice.
