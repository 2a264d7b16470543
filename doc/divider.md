# Divider, swap and iq_divider

iq_divider turns the delayed 2LO clock into the four LO phases and rotates them. It holds the divider, whose clock splitter makes the complementary clocks from the line's output, and lo_output, which holds the rotation decoder, the crossbar of transmission gates and one driver for each 50 fF output. The divider is divider_cml, the fastest of the three candidates of the study below. Its schematic is drawn by hand in `cells/divider_cml.sch`, and `cells/divider.tcl` writes the schematics of swap, lo_buffer, lo_output and iq_divider from `layout/sizes.tcl`.

lo_output is laid out (`diglap::output_row` in `layout/divider.tcl`) and passes DRC, LVS and extraction in `signoff run signoff/phase_shifter.toml`. The divider is not laid out yet. The benches therefore hold divider_cml's schematic and lo_output's netlist extracted with wire resistance, joined as in iq_divider, and signoff judges their rows on divider_cml's schematic. The rows stand in signoff/pending.

## Ports

| Port | Direction | Description |
|---|---|---|
| clk | input | the delayed clock from the line's `out`; it rests high while the line is quiet, and the master latch takes its rising edge |
| rst | input | active high: with clk resting high, the divider holds ip = 1, in = 0, qp = 0 and qn = 1 |
| rot0, rot1 | input | rotation, static, decoded inside |
| lo_ip, lo_qp, lo_in, lo_qn | output | the LO phases, each for a load of 50 fF |
| vdd, vss | supply | 1.2 V and ground |

The divider's outputs are the nets `div_ip`, `div_qp`, `div_in` and `div_qn` of iq_divider. The benches give the same names to the nets between divider_cml and lo_output.

| rot1 rot0 | lo_ip | lo_qp | lo_in | lo_qn |
|---|---|---|---|---|
| 00 | div_ip | div_qp | div_in | div_qn |
| 01 | div_qp | div_in | div_qn | div_ip |
| 10 | div_in | div_qn | div_ip | div_qp |
| 11 | div_qn | div_ip | div_qp | div_in |

Each output's driver inverts, so its transmission gate passes the complement of the phase in the table, the phase two places further on (`diglap::swap_source`). A buffer of two inverters after each gate made rotation 00 longer than the quarter LO period that the rotation bench allows.

## Divider study

The study compares three dividers, each drawn as an xschem schematic with the same ports: `divider_static` of static latches, `divider_tspc` of single-phase dynamic flip-flops, and `divider_cml` of current-mode latches with level shifters. `make divider-study` runs `analysis/divider_study.py` on each netlist at the nine corners. It clocks the candidate through two inverters of 2 µm and 4 µm from a source that rests high, as the quiet line does, releases rst 180 ps before the clock starts, and loads each output with an inverter of 1 µm and 2 µm. Each half period from 150 ps down to 30 ps in 5 ps steps runs for 12 clock periods at a 1 ps step. The last 8 periods must show every output crossing vdd/2 at least three times in each sense, once every two clock periods within 15%, with a swing to within 15% of both rails, and qp, in and qn following each rising ip by 0.25, 0.5 and 0.75 of the LO period within 0.12. The shortest half period is the last one before the first that fails.

The static and TSPC columns come from one run of `make divider-study` (18 minutes, 53 core-minutes). The CML column comes from a later run of the harness on divider_cml alone, with the output chain described below (`analysis/divider_study.py build/netlist/divider_cml.spice divider_cml --jobs 2`, 10 minutes, 20.5 core-minutes). The current is the candidate's mean supply current at a 125 ps half period (2LO 4 GHz).

| Corner | static: shortest half period | TSPC | CML |
|---|---|---|---|
| tt | 100 ps | 110 ps | 80 ps |
| tt_cold | 95 ps | 105 ps | 85 ps |
| tt_hot | 105 ps | 120 ps | 85 ps |
| ff | 85 ps | 90 ps | 65 ps |
| ff_cold | 80 ps | 90 ps | 70 ps |
| ff_hot | 95 ps | 100 ps | 70 ps |
| ss | 120 ps | 130 ps | 105 ps |
| ss_cold | 115 ps | 125 ps | 110 ps |
| ss_hot | 125 ps | 140 ps | 105 ps |
| current at tt, 2LO 4 GHz | 1.232 mA | 0.279 mA | 1.300 mA |
| asynchronous reset | yes | yes | yes |
| divides at 2LO 2 GHz, ff_hot | yes | yes | yes |

No candidate divides at a 75 ps half period at every corner. The current-mode divider comes nearest at every corner, so it is chosen, and the row `divider_half_period` stands in signoff/pending with its figures. Its current, 1.30 mA with the output chain that drives lo_output, is above the 0.6 mA that a divider can take of the 1.3 mA for iq_divider, which the stretch row `divider_current` shows.

### Static latches

divider_static is a master and a slave latch, each a differential pair of clocked inverters (NMOS 2 µm, PMOS 5 µm) with always-on cross-coupled keepers (NMOS 0.3 µm, PMOS 0.75 µm). Every output is a latch node. The splitter makes ck through an inverter, an always-on transmission gate and a second inverter, and ckb through three inverters. One NMOS of 0.6 µm pulls qp low while rst is high, which holds while clk rests high. Clocked keepers let the loop settle in a state with both outputs of a latch low, and the always-on keepers that replace them draw current on every edge. Its latch takes about one fan-out-of-four delay of these models, so the 75 ps target is out of its reach.

### Single-phase dynamic flip-flops

divider_tspc holds four true single-phase-clock flip-flops on clk alone. A rising-edge flip-flop toggles ip and a falling-edge one toggles qp, and two followers, clocked on the same edges, give in and qn, so each complementary pair comes from two equal flip-flops. Seven devices of 0.3 µm set the reset state on nodes whose drivers are off while clk is high, so nothing fights. A ring of four flip-flops without a toggle loop fell into a state with ip and in both low within three clock periods. Because I and Q toggle in separate loops, only the reset holds their quadrature, and a lost edge in one loop would leave qp leading ip until the next reset. The clock carries about 18 µm of gate, and the falling-edge flip-flop's stacked PMOS limits its speed.

### Current-mode latches

divider_cml has two latches without a tail source: the clock device of 2 µm goes to vss, the data pair and the cross-coupled hold pair are 1 µm each, and the loads are rppd resistors of 0.5 µm by 10 µm, about 5.3 kΩ. The splitter drives the clock devices rail to rail: ck through two inverters, ckb through an always-on transmission gate and one inverter, with weak cross-coupled inverters between ck and ckb. Each output comes from one latch node through a high-threshold inverter (PMOS 2 µm, NMOS 0.3 µm) and three inverters of PMOS 2, 3 and 8 µm with NMOS half as wide. The last one drives the phase's four transmission gates, its Metal2 track and the selected output driver in lo_output. The first inverter stays small because its gate loads the latch node. in and qn come from the other side of each latch, not from inverting ip and qp, and weak cross-coupled inverters join the first stages of each pair. Two NMOS of 0.5 µm pull the slave's s_p and the master's m_n low while rst is high, which gives ip = 1, in = 0, qp = 0 and qn = 1.

Two earlier versions are recorded as attempts. The first turned clk into a differential clock with a pair against a fixed reference, which steered unevenly and at ff_hot too little to divide at all. The second, with this splitter and drivers of half the width, divided down to 75 ps at tt and 95 ps at ss in the same harness, but its outputs could not drive the swap: in iq_divider, `signoff sim signoff/phase_shifter.toml divider_toggle --corner tt --schematic` found lo_ip swinging only from 0.46 V to 1.21 V at 125 ps. The converters limit the speed, because their threshold must lie inside a latch swing that shrinks as the half period shortens.

## Benches

Both benches hold divider_cml and lo_output as iq_divider joins them, so that lo_output is simulated from its extraction with wire resistance, and load each LO output with 50 fF. They clock the divider through an inverter of 2 µm and 4 µm and run with a time step of at most 5 ps. At tt, a run of rotation at 2 ps gave an order error 0.13° larger and delays within 0.14 ps of the 5 ps run, at half the core time, and a run of divider_toggle at 2 ps gave the same 95 ps and 2.536 mA.

`divider_toggle` steps the clock's half period down from 125 ps to 50 ps (`benches/divider_timing.tcl`). The first step lasts 16 clock periods, because the divider's phases settle to their period within about 2 ns of the first clock edge at ss_cold, and each later step 6. `benches/divider_post.tcl` judges each step over four of its last five periods and the period after: every LO output and divider phase must cross vdd/2 at least twice in each sense, each time again after two clock periods within 15%, each LO output must swing to within 10% of both rails, and lo_qp, lo_in and lo_qn must follow each rising lo_ip by a quarter, a half and three quarters of two clock periods within a tenth. It prints `min_half_period_ps`, the shortest half period before the first step that fails, and `divider_current_ma`, the mean supply current of divider_cml and lo_output over four periods of the first step. A first step that does not divide fails the run.

`rotation` clocks the divider with the half period `half` that the row sets, 125 ps (2LO 4 GHz) or 250 ps (2LO 2 GHz), and steps rot1 rot0 through 00, 01, 10 and 11. At 125 ps each rotation holds for 3 ns and is judged from 1.5 ns after its start, and both times scale with the half period. Rotation 00 starts 2 ns after the clock, so that the divider settles. The post script first prints `swing_pct`, the least reach of an LO output towards either rail, min(high, vdd - low) in percent of vdd, over every whole LO period of every rotation's judged window. It then scores lo_qp, lo_in and lo_qn against 90°, 180° and 270° after each rising lo_ip, and the delay from a rising div_ip to the next rising lo_ip against rotation 00's delay plus the rotation's added delay. Rotation 00's delay must lie between 0 and a quarter LO period. `order_error_deg` is the worst of these. Where the outputs do not divide well enough to be scored, the script prints why in place of the order figure, and the swing is kept.

| Row | Figure | Limit | Corners |
|---|---|---|---|
| divider_half_period | divider_toggle.min_half_period_ps | at most 75 ps | nine |
| divider_current (stretch) | divider_toggle.divider_current_ma | at most 1.3 mA | tt |
| rotation_divider | rotation.order_error_deg at 2LO 4 GHz | at most 3° | nine |
| divider_swing | rotation.swing_pct at 2LO 4 and 2 GHz | at least 90% | nine |

The figures below come from `signoff run signoff/phase_shifter.toml` on the tree of ed74a81, and the CI run of 1c1a92e gave the same. The swing holds at every corner on divider_cml's schematic with lo_output extracted. The row stays open only because the divider is not laid out.

| Corner | min_half_period_ps | first step that fails | divider_current_ma | order_error_deg | rotation 00 | swing_pct, 2LO 4 GHz | swing_pct, 2LO 2 GHz |
|---|---|---|---|---|---|---|---|
| tt | 95 | 90 ps: lo_ip swings only from 0.17 V | 2.536 | 11.32 | 101.5 ps | 100.4 | 100.9 |
| tt_cold | 90 | 85 ps: lo_ip swings only from 0.21 V | 2.544 | 13.42 | 103.5 ps | 100.8 | 101.1 |
| tt_hot | 95 | 90 ps: lo_ip swings only from 0.23 V | 2.531 | 8.43 | 102.0 ps | 99.5 | 100.7 |
| ff | 85 | 80 ps: lo_ip swings only from 0.13 V | 2.663 | 9.09 | 83.2 ps | 100.7 | 100.8 |
| ff_cold | 77.5 | 75 ps: lo_ip swings only from 0.13 V | 2.663 | 9.63 | 82.4 ps | 100.9 | 100.9 |
| ff_hot | 90 | 85 ps: lo_ip swings only from 0.12 V | 2.676 | 7.78 | 85.5 ps | 100.4 | 100.7 |
| ss | 125 | 105 ps: lo_in follows lo_ip by 0.658 of the LO period | 2.390 | 18.61 | 139.6 ps | 98.0 | 101.1 |
| ss_cold | 125 | 105 ps: lo_qp rises only once in five clock periods | 2.412 | 21.61 | 145.0 ps | 99.9 | 101.3 |
| ss_hot | 125 | 105 ps: lo_qp falls again after 0.80 of two clock periods | 2.363 | 12.92 | 135.9 ps | 95.0 | 100.9 |

The same bench on the divider's earlier output drivers (PMOS 2 µm, NMOS 1 µm) and lo_output's earlier tracks gave a swing of 6.5% at tt and 2LO 4 GHz and 65.2% at ss_cold and 2LO 2 GHz (`signoff sim signoff/phase_shifter.toml rotation` on a copy of the tree with both parts as they were).

The order error comes mostly from the divider. In the tt run at 2LO 4 GHz, div_qp, div_in and div_qn rise 113.7, 250.1 and 362.7 ps after div_ip, against 125, 250 and 375 ps, so the I-to-Q spacing is 11.3 ps short of the clock's 125 ps high time. At the ss corners rotation 00 also takes more than the quarter LO period of 125 ps. The divider's current, 2.54 mA at tt, is about twice the stretch row's 1.3 mA. With the extracted line's 5.04 mA it leaves 0.4 mA of the block's 8 mA for line_control, the clock input and the corrector, so the supply row is at risk.

The post script's tests (tests/test_divider.sh) write ideal waveforms from tests/cases/divider_post/ and check a divider that stops below 60 ps, one that stops from 60 to 55 ps and divides again, one that does not divide at 125 ps, lo_qp late or early by 4.5 ps (3.24°, past the row's 3°) and late by 4 ps (2.88°), lo_qn copying lo_qp, rotations 01 and 11 exchanged, every output inverted, and missing, garbled and short files. A skew of 4.5 ps of a 500 ps LO period is 3.24° by hand, which is what the script prints. Further cases check the swing just either side of 90%, the least of two outputs in both orders, an output that reaches 1.08 V and 0.12 V, which gives 90.00 by hand, the 2LO 2 GHz windows, and outputs that never cross, which print the swing and no order figure.

## Faults

| Fault | Patch | Caught by |
|---|---|---|
| swap_outputs_shorted_lvs | a Metal3 wire joins the tracks of lo_ip and lo_qp near the right edge of lo_output | lvs: the ports lo_ip and lo_qp are shorted |
| rotation_swapped | the decoder table of `layout/sizes.tcl` and the generated swap schematic exchange rotations 01 and 11 | the row rotation_divider; that row fails without it on the schematic, so the fault is not listed in signoff/phase_shifter.toml yet and stands in signoff/pending |

## Layout of lo_output

`diglap::output_row` draws lo_output as one row in one substrate ring and one n-well ring: the decoder's inverters of rot0 and rot1, then for each rotation its nor2, the inverter of its select line and the four transmission gates that it turns on, and last the four drivers. The row is 85.1 µm by 22.9 µm. Its nets run on eight Metal2 tracks below the NMOS devices and eight above the PMOS devices, 0.84 µm apart, twice the Metal2 pitch, and each pin reaches its track on Metal3. The wide pitch keeps each phase's long track away from its neighbours, above all from its complement, which swings the other way. In `signoff extract signoff/phase_shifter.toml lo_output`, ip carries 18.9 fF of wiring, 4.6 fF of it to in, where the tracks at the Metal2 pitch gave 37.1 fF and 14.6 fF. The phases, rot0 and rot1 enter on Metal2 at the left edge and lo_* leave on Metal2 at the right edge. The transmission gate is a primitive of its own (doc/primitives.md), whose input crosses the band on Metal3 so that the tracks can pass its rail ends.
