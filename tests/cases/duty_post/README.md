# Cases of benches/duty_post.tcl

cases.txt lists synthetic runs of line_4g, which tests/test_checks.sh writes as waveform files: each boundary a square wave between 0 and 1.2 V with 20 ps straight ramps centred on its crossings, so the high time at vdd/2 is exactly the one listed, which is the hand figure each test compares with. The 24th pulse is measured against half of a 250 ps period. A pulse count N-m leaves pulse m out, and a delay ending in i inverts the boundary.

| Case | First error | Largest later error, boundary | Growth |
|---|---|---|---|
| shrinks | 6 | 3 (2) | -3 |
| grows | 1 | 10 (3) | 9 |
| worst_mid | 1 | 5 (2) | 4 |
| worst_last | 1 | 5 (3) | 4 |
| low_side | 2 | 10 (3) | 8 |
| barely | 5 | 5.01 (3) | 0.01 |
| lost | the clock is lost at line2 after 10 pulses, which must fail | | |
| first_swallowed | line2 has no first pulse, its first crossing 450 ps after line1's, which must fail | | |
| middle_missing | the output lacks its 10th pulse, so its 19th crossing comes a period later than line2's 19th, which must fail | | |
| inverted, line1 starting high and falling first (its high time is 250 - 131 ps), output pulses 30 | 6 | 3 (2) | -3 |
| extra | the output has a 31st pulse that line2 never had, which must fail | | |
| slow_link | line2 follows line1 by 260 ps, 10 ps more than a period, which must fail | | |
