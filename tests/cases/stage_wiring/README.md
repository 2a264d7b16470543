# Cases of benches/stage_wiring.tcl

Each netlist is a short subcircuit delay_line of capacitors, read with sizes.tcl, a line of three instances (u1 with two stages, b1 with one and the spacer sp1 with two), whose stage output nets are xu1_n1, line1, line2, xsp1_n1 and out. Each figure below is the hand sum of the capacitors listed in the case, in fF. past_limit also holds a transistor, which the script skips.

| Case | xu1_n1 | line1 | line2 | xsp1_n1 | out | Largest | Mean |
|---|---|---|---|---|---|---|---|
| past_limit | 1.0 | 2.5001 | 1.2 | 0.9 | 0.5 | 2.5001 on line1 | 1.2200 |
| below_limit | 1.0 | 2.2 | 1.2 | 2.4999 | 0.5 | 2.4999 on xsp1_n1 | 1.4800 |
| larger_first | 2.1 | 1.2 | 1.3 | 1.4 | 1.9 | 2.1 on xu1_n1 | 1.5800 |
| larger_last | 1.9 | 1.2 | 1.3 | 1.4 | 2.1 | 2.1 on out | 1.5800 |
| coupling | 1.4 | 1.2 | 1.3 | 0.5 | 0.3 | 1.4 on xu1_n1 | 0.9400 |
| suffixes | 2.0 | 1.5 | 1.2 | 1.1 | 1.4 | 2.0 on xu1_n1 | 1.4400 |

In coupling, the 0.4 fF between line1 and xu1_n1 counts on both nets, and the pieces line2__2 and line2__a_10164_542n0 count with line2, the second named as in signoff's extraction with resistance. The capacitors between line2 and line2__3 and between pieces of xsp1_n1 count on neither net. The out capacitor is written in capitals. The suffixes case writes its values with the scale factors f, P, a, n, u, m, MEG and k.

The following cases must fail with one line of reason.

| Case | Reason |
|---|---|
| no_stage_net | no stage output net has a capacitor |
| missing_net | line2 has no capacitor |
| empty | the file is empty |
| garbled_value | the value 3.2x-18 is not a number |
| three_fields | a capacitor line has three fields |
| other_cell | only a subcircuit delay_stage, no delay_line |
| sizes_no_stages.tcl | the cell single has no key stages |
| sizes_no_order.tcl | the sizes set no line order |

## Extracted line

The fixture is read with sizes_fixture.tcl, a copy of the sizes taken with it. It has 45 stage output nets, the largest being 2.5837 fF on line15, and a mean of 2.3798 fF.

The hand comparison sums the capacitors of xu2_n2 with awk, apart from the script.

| Capacitor | Other net | Value, fF |
|---|---|---|
| Cw149 | c26 | 0.06965 |
| Cw156 | c27 | 0.11603 |
| Cw164 | c28 | 0.00171 |
| Cw423 | vdd | 0.72266 |
| Cw489 | vss | 1.10127 |
| Cw580 | xu2_n1 | 0.16183 |
| Cw583 | xu2_n3 | 0.16183 |
| Cw584 | xu2_plate1 | 0.00190 |
| Cw585 | xu2_plate2 | 0.22655 |
| Cw586 | xu2_plate3 | 0.00531 |
| Sum of 10 | | 2.56874 |

The script prints 2.5687 fF for xu2_n2, within 0.0005 fF of the hand sum.
