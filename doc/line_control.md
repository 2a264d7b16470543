# line_control layout

line_control is the stage control of the delay line: the change detector of each code bit, the decoder of the unary lines and the detector's tree, a strobe chain of one control slice per stage, and in each slice the latch that holds the stage's control and the buffer and driver that take it out. `diglap::line_control` in `layout/control.tcl` draws it from the same inputs as the schematic that `cells/control.tcl` writes: the sizes `diglap::control`, the gate list `diglap::control_gates`, the source of each stage `diglap::control_sources` and the strobe order `diglap::strobe_order`, all in `layout/sizes.tcl`. `make build/gds/line_control.gds` builds it, and the build log gives its size (`layout: line_control 264.15 um by 30.8 um, strobe from c37`).

The cell holds three rows of ringed cells. Every cell of a row has its own closed substrate ring and n-well ring, because control_slice and change_bit are signed off on their own, and the cells of a row stand 0.1 µm apart with the gap between their rings filled with tap and Metal1 but no contact. The rings of a row therefore form one substrate ring and one n-well ring with a double wall between neighbours.

From the bottom edge up, you find:

- the vss strap, 1.5 µm of Metal3, with the code and rst pins crossing it on Metal2
- the logic row: change_bit for code0 to code7 from left to right, and the decoder (`line_control_decoder`) at the end nearer the slice that the strobe enters first
- a channel for the Metal5 tracks of the logic row
- the lower slice row, each slice turned over about the vertical axis
- the channel of the latch inputs and the strobe steps, 1.8 µm high
- the upper slice row, each slice turned by 180°
- the top vss strap and the control pins

## Ports

| Port | Direction | Layer and edge | Meaning |
|---|---|---|---|
| code0 to code7 | input | Metal2 at the bottom edge, each under the a input of its change_bit | code bits, code0 the LSB |
| rst | input | Metal2 at the bottom edge, under the decoder | while high, the strobe is high and every latch follows its source |
| c1 to c37 | output | Metal2 at the top edge, in order from left to right | stage controls in line order, high for on, to the controls of delay_line |
| vdd | supply | Metal3 strap down the left edge, pin at its middle | 1.2 V, joined to Metal3 straps over the n-well rings |
| vss | ground | Metal3 straps along the bottom and top edges and down the right edge, pin in the middle of the bottom strap | ground and substrate |

The top cell also names nets that are not ports, so that a bench can address them as `xctl.tap37` and so on. `strobe` is the decoder's output into the first slice, and `tapK` is the output of the strobe step of control cK, labelled on Metal2 on the step's output bar.

## Slices and the strobe

Control cK has slot K − 1, and slot k stands k × 6.875 µm right of slot 0, half the slice pitch of 13.75 µm for every slot. Even slots are in the upper row and odd slots in the lower row, so each row holds every other control at the full pitch, and the two rows are offset by half a pitch. The controls leave in order along the top edge, because the slots run in control order in both rows.

The strobe runs in the order of `diglap::strobe_order` only, and the same order goes into the schematic, so both follow a change of that procedure. Every step goes from one slice to the neighbouring control, which stands in the other row half a pitch away. A step leaves the slice's output bar on a via stack to Metal4, runs through the half row to a Metal3 jog in the channel between the rows, and continues on Metal4 to the next slice's input track near its PMOS gate row. Steps down jog 0.4 µm below the upper row and steps up 0.4 µm above the lower row, so that both directions have the same length, 14.31 µm for the backward strobe at the sizes of layout/sizes.tcl. The slices are turned over about the vertical axis because their input track then faces the direction of the backward strobe, which shortens the jog. A forward strobe draws and signs off too, with longer steps. The generator refuses an order in which a step skips a control.

The lower slices take their control on Metal2 down through their substrate ring, along the ring side on Metal3 to a Metal4 column, up past the upper row and down to Metal2 above the top strap. The upper slices take theirs straight up on Metal2. Each run of neighbouring stages on one source shares a Metal2 segment in the channel, which both rows reach on Metal2 stubs from their latch inputs. The lower slices' Metal4 columns and the Metal4 feeds of the segments stand midway between a step-down and a step-up column, so that they load both kinds of step alike.

## Logic row

The change detectors and the decoder gates sit in the row of the same frame, as tall as the tallest gate needs. Each pin of the row stacks up to Metal4 at the row's band and reaches a Metal5 track in the channel above the row or over the row. The strobe and the nets that feed the latch inputs take the highest tracks, and their Metal4 rises from there through the lower slice row to the channel, where the segments lie. The other nets fill the tracks from the bottom up. A stage that follows t4 takes code7, as in the schematic.

## Cells

### control_slice

The slice holds the two strobe inverters, the latch, the buffer and the driver from left to right, with the driver turned over so that its input track stands at the ring. The first inverter drives the second on Metal3 at the NMOS gate height, the step's output reaches the latch's en across the band on Metal2, and q and the buffer's output reach the next input on Metal3 at the NMOS gate height.

| Pin | Layer | Place |
|---|---|---|
| `sin` | Metal3 | input track of the first strobe inverter, 0.5 µm from the left ring |
| `sout` | Metal2 | drain bar of the second strobe inverter |
| `d` | Metal2 | latch input, at the top edge |
| `c` | Metal2 | driver output, at the bottom edge |
| `vdd`, `vss` | Metal1 | n-well ring and substrate ring, labelled at the left end |

### change_bit

The cell holds the delay inverters from a to late and the four nand2 that form the XOR of a and late: x1 makes same_b, x2 a_only_b, x3 late_only_b and x4 x. The inverters are linked as in a delay cell. The other nets run on Metal2 tracks inside the rows, one below the NMOS drain vias and the rest above the PMOS drain vias, and reach their pins on Metal3.

| Pin | Layer | Place |
|---|---|---|
| `a` | Metal2 | first inverter's input, at the bottom edge |
| `x` | Metal2 | x4's output bar |
| `vdd`, `vss` | Metal1 | n-well ring and substrate ring, labelled at the left end |

## Arguments and limits

Every size is a dict of `wn`, `ratio` and `l` as in `diglap::control`, with `fingers` for the inverter parts and `stages` for the delay. A missing or unknown key stops the generator with an error that names the part and the key, and each primitive checks its own limits (doc/primitives.md).

| Procedure | Argument | Meaning | Limit |
|---|---|---|---|
| control_slice | `-strobe`, `-latch`, `-buffer`, `-driver` | sizes of the four parts | as the inverter and the latch |
| change_bit | `-delay` | size and `stages` of the delay inverters | stages even, from 2 to 16 |
| change_bit | `-gate` | size of the four nand2 | as nand2 |
| line_control | `-sizes` | `diglap::control` as a dict | strobe, latch, buffer, driver, gate and delay present |
| line_control | `-gates` | kind, name, inputs and output of each decoder gate | kinds inv, nand2 and nor2 |
| line_control | `-sources` | source of each stage in line order | code0 to code7 or a gate output, or t4 |
| line_control | `-order` | controls in strobe order | each of c1 to cN once, every step to a neighbour |
| line_control | `-slice`, `-change` | names of the two cells | control_slice and change_bit by default |

All three take `-kit` and `-ring` as the primitives do.

## Figures

These are the figures of the cell at the sizes in `layout/sizes.tcl` of commit fa8065a, whose CI run passed DRC, LVS and extraction. The sizes are the layouts' bounding boxes, and the tap wiring is the sum of the capacitors on each tap net in the extracted netlist of that run's control_strobe bench, coupling to other nets counted in full.

| Figure | Value |
|---|---|
| line_control | 264.15 µm × 30.8 µm, 8136 µm² |
| control_slice | 14.13 µm × 8.43 µm |
| change_bit | 21.62 µm × 9.03 µm |
| transistors | 1076 |
| strobe step | 14.31 µm, the same for every step (the generator's link lengths) |
| wiring on tap2 to tap37 | 6.30 to 6.47 fF |
| wiring on tap1, the last tap | 3.53 fF |

The slice rows set the width, which is 18% more than delay_line's 224.5 µm.
