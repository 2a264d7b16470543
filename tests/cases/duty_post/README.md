# Cases of benches/duty_post.tcl

cases.txt lists synthetic runs of line_4g, which tests/test_checks.sh writes as waveform files: each boundary a square wave between 0 and 1.2 V with 20 ps straight ramps centred on its crossings, so the high time at vdd/2 is exactly the one listed, which is the hand figure each test compares with. The 24th pulse is measured against half of a 250 ps period.

| Case | First error | Largest later error, boundary | Growth |
|---|---|---|---|
| shrinks | 6 | 3 (2) | -3 |
| grows | 1 | 10 (3) | 9 |
| worst_mid | 1 | 5 (2) | 4 |
| worst_last | 1 | 5 (3) | 4 |
| low_side | 2 | 10 (3) | 8 |
| barely | 5 | 5.01 (3) | 0.01 |
| lost | the clock is lost at line2 after 10 pulses, which must fail | | |
