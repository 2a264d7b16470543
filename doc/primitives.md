# Layout primitives

The primitives are Magic Tcl procedures in `layout/diglap.tcl`, in the namespace `diglap`. Each one draws a new cell of the given name for IHP SG13G2, places its transistors with the kit's own device generators (`sg13g2::sg13_lv_nmos`, `sg13g2::sg13_lv_pmos`), wires them, labels its pins on metal and sets its abutment box. To use them, start Magic with the kit's magicrc and source the file:

```tcl
source layout/diglap.tcl
diglap::inverter inv_a -wn 1.2 -ratio 2 -l 0.13 -fingers 1
diglap::substrate_ring ring_a -width 3 -height 2
```

There are eleven primitives. The inverter and the switched load are the two halves of a delay stage and share a two-row frame, so that stages tile into rows under common rings. The two-input NAND (`nand2`), the two-input NOR (`nor2`) and the latch are the logic of the line's control, and the transmission gate (`transmission_gate`) is the switch of the LO swap. They use the same frame, so that they tile with the stages and with each other. The substrate ring, the n-well ring and the tap strap tie the substrate and the n-well. The matched pair and the dummy row are self-contained rows of equal devices inside their own ring, for the latches, input pairs and other devices that must match.

## Grid, units and errors

Every length is in µm and must lie on the 5 nm grid. Arguments are given as `-name value` pairs. A call that breaks a limit stops with an error that names the argument and the limit, and then no cell is written. Every procedure takes `-kit`, which defaults to Magic's loaded technology and must be `ihp-sg13g2`.

Each procedure returns a dictionary of the drawn sizes in internal units (5 nm), which the cell generators in `layout/cells.tcl` use for wiring. Its `width` and `height` are the abutment box, and its `pitch` is the distance between the origins of two instances placed side by side on the same supply (see Tiling).

Device widths have a lower limit of 0.30 µm, which is above the kit minimum of 0.15 µm. Below 0.30 µm a diffusion cannot hold a contact with its 0.07 µm enclosure, so the kit generator widens the diffusion at the contacts and the wiring here would not follow it. Channel lengths start at the kit minimum of 0.13 µm.

## Two-row frame

The inverter, the switched load, nand2, nor2 and the latch share one frame, so that they can sit side by side under common rings. The NMOS row starts at y = 0 and is `-nrow` high. Above it lies a gap of `-gap` µm for the top side of the substrate ring, a band and the bottom side of the n-well ring. The PMOS row of `-prow` µm ends the cell. NMOS gates are contacted on their top side and PMOS gates on their bottom side, facing the band, so that sources can run straight to the rails on Metal1. The inverter's devices and the switched load's capacitor sit against the band, with their gate contacts 0.65 µm from the row's band-side edge, because every wire of a stage output crosses from there. The switch and the plate tie stand 0.45 µm from the rail side, where the plate's vias to Metal2 lie.

When `-nrow` or `-prow` is left out, the primitive takes the height that its own devices need: 0.45 µm + finger width + 0.37 µm + 0.50 µm. The latch needs 0.46 µm more in each row for its wiring (see Logic gates and the latch). A cell that holds several primitives passes the largest of these to all of them. The default gap is 1.20 µm: two ring sides of 0.36 µm and a band of 0.48 µm, the n-well's 0.24 µm beyond the n-well ring (NW.e) and its 0.24 µm space to the substrate ring (NW.f).

The wiring between the rows is on Metal2 and Metal3, which cross the rings' Metal1, and the band holds no track. The inverter takes each drain by a via at the band end of its contacts onto one Metal2 bar from the NMOS drain to the PMOS drain, and its input by a Metal3 track from the NMOS gate row to the PMOS gate row. Its sources keep contacts only on the half of each finger towards the rail, and each drain has one contact at its band end, so that no drain contact lies beside a source contact. Only the first finger's gate has a contact, and a poly bar just past the diffusion joins the others to it. These measures keep the wiring on every stage output of the delay line under 2.5 fF (doc/notes.md, Stage wiring). A cell links a stage's drain bar to the next stage's input track on Metal3 at the height of the NMOS gate contacts, where it passes over the capacitor's top contact and crosses the control and plate lines on Metal2.

The diffusion of a two-row primitive lies only half the diffusion spacing (0.105 µm) inside the side of its abutment box where another primitive abuts. A ring placed beside such a side must stand at least 0.35 µm further out, as the test instances do. nand2, nor2 and the latch have their input and output tracks beside their devices, and their diffusions lie 0.90 µm inside both sides.

## Logic gates and the latch

nand2 and nor2 place two single-finger devices on one diffusion in each row, each device `-wn` wide in the NMOS row and `-wn` × `-ratio` wide in the PMOS row. In the row that holds the two devices in series, out is the end column next to gate a, the rail is the other end column next to gate b, and the node between the gates is bare diffusion without a contact. In the row that holds them in parallel, out is the middle column and the rails are the outer columns. nand2 has its NMOS in series and its PMOS in parallel, and nor2 the reverse.

Input a takes a Metal3 track 0.50 µm from the left edge, as the inverter's input does, and input b takes one 0.50 µm from the right edge. Both gate contacts of a row sit at one height, so b leaves to the right, where its Metal1 does not cross a's. The out bar crosses the band on Metal2 over the middle column. A short Metal2 step at the height of the drain via joins the series row's end column to it, and this step lies in the row, because the band holds no track. Sources keep the rail half of their contacts and out has one contact at its band end, as in the inverter. A Metal3 link from the left reaches a in the same way as an inverter's input, and you reach b from above or from the right.

The latch holds twelve devices of one finger, all `-wn` wide in the NMOS row and `-wn` × `-ratio` wide in the PMOS row. An enable inverter makes enb from en. An input clocked inverter drives the node x from d, an output inverter drives q from x, and a feedback clocked inverter drives x from q. While en is high, the input clocked inverter is on and q follows d. While en is low, the feedback clocked inverter is on and q holds. The table gives each series stack from its supply to x. A schematic must keep this order for LVS, because the devices of a stack do not swap.

| Part | PMOS from vdd | NMOS from vss |
|---|---|---|
| enable inverter | en to enb | en to enb |
| input clocked inverter | d, then enb, to x | d, then en, to x |
| output inverter | x to q | x to q |
| feedback clocked inverter | q, then en, to x | q, then enb, to x |

Each row of the latch is one diffusion with the enable inverter, the input clocked inverter, the feedback clocked inverter and the output inverter from left to right. Its columns are enb, the rail, a bare node, x, a bare node, the rail and q, and its gates are en, d, en, enb, q and x in the NMOS row, and en, d, enb, en, q and x in the PMOS row. Three Metal2 levels, 0.41 µm apart, lie between the gate contacts and the band, the first at the height of the gate contacts, where its vias sit on the contacts. d and x run on the first level, enb and q on the second and en on the third. en needs a level of its own, because the clocked inverters swap en and enb between the rows. Metal3 tracks take d (0.50 µm from the left edge), en (over the second gate), enb and x (each over its drain column) across the band. q crosses on a Metal2 bar 0.55 µm right of its drain column, 0.50 µm from the right edge, because a bar over the drain column would leave no room for x's level wire to the gate beside it. The two further levels and the Metal1 space from the third level's vias to the ring make each row 0.46 µm taller than the devices alone need, and the latch's gate contacts stand 1.11 µm from the row's band-side edge. A Metal3 link from the left reaches d at any height between the gate rows, en is reached from above, and q is linked onwards from its bar like an inverter's out.

## Transmission gate

`transmission_gate` holds one single-finger NMOS of `-wn` in the NMOS row and one PMOS of `-wn` × `-ratio` in the PMOS row, both from `a` in the left column to `out` in the right column. The NMOS gate is `on` and the PMOS gate `on_b`, so the gate conducts while `on` is high and `on_b` low. `a` keeps its contacts at the rail end of each row and crosses the band on Metal3, from a via stack at the rail end of the NMOS row to one at the rail end of the PMOS row. `out` keeps one contact at the band end, as a drain does, and crosses the band on a Metal2 bar. `on` takes a Metal3 track 0.50 µm from the left edge, from the NMOS gate row to the band, and `on_b` one 0.55 µm further right, from the band to the PMOS gate row. Neither gate wire passes a contact, and a cell can run Metal2 wires along the rows beyond the rail-end vias of `a`.

## Device rows

`matched_pair` and `dummy_row` place their devices in one row of equal segments, 0.30 µm apart, inside a closed ring of the matching type: a substrate ring for NMOS and an n-well ring, with n-well under the whole cell, for PMOS. The ring is 0.45 µm from the outer diffusions at the sides. Drains and sources leave on Metal1 downwards to horizontal Metal2 straps below the row, one level for each net, 0.52 µm apart. Gates leave on Metal1 upwards to Metal2 straps above the row. A strap runs from the first to the last via of its net and is at least 0.5 µm long. The devices of the ring's net, the dummies, are tied on Metal1 to the ring: gate, drain and source. The ring is the pin `b`, which is the body of every device.

### matched_pair

Each device is split into two halves of `-fingers`/2 fingers, and the halves are placed as A B B A with a dummy half at each end. The right half of the row is the mirror image of the left half, so that each device carries current in both directions. Both devices therefore have their centroid at the middle of the cell. For the reference instance below (two NMOS of 2 µm and 0.5 µm in four fingers), Magic gives these segment positions.

| Segment | Device | From x (µm) | To x (µm) | Centre x (µm) |
|---|---|---|---|---|
| 1 | dummy | 0.81 | 2.87 | 1.84 |
| 2 | a | 3.17 | 5.23 | 4.20 |
| 3 | b | 5.53 | 7.59 | 6.56 |
| 4 | b | 7.89 | 9.95 | 8.92 |
| 5 | a | 10.25 | 12.31 | 11.28 |
| 6 | dummy | 12.61 | 14.67 | 13.64 |

The centroid of a is (4.20 + 11.28) / 2 = 7.74 µm and that of b is (6.56 + 8.92) / 2 = 7.74 µm, the middle of the 15.48 µm cell. The unit tests read the segment positions back and compare both centroids.

### dummy_row

The row holds `-count` equal devices with a dummy of the same size at each end, so that the outer devices see the same neighbours as the inner ones. Each device has its own pins, and the sources take the lower strap level and the drains the upper one.

## Arguments and limits

### inverter

| Argument | Meaning | Limit |
|---|---|---|
| `-wn` | total NMOS width, split equally into the fingers | each finger 0.30 µm or more, on the grid |
| `-ratio` | PMOS width over NMOS width | PMOS fingers 0.30 µm or more, on the grid |
| `-l` | channel length of both devices | 0.13 µm or more |
| `-fingers` | fingers of each device | integer from 1 to 16 |
| `-ntype`, `-ptype` | device types | `sg13_lv_nmos`, `sg13_lv_pmos` (the defaults) |
| `-nrow`, `-prow`, `-gap` | frame heights | at least what the devices need, gap 1.08 µm or more |

### switched_load

| Argument | Meaning | Limit |
|---|---|---|
| `-cap_w`, `-cap_l` | width and length of the NMOS capacitor | 0.30 µm and 0.13 µm or more |
| `-switch_w` | width of the NMOS switch, at minimum length | 0.30 µm or more |
| `-tie_w` | width of the PMOS plate tie, at minimum length | 0.30 µm or more |
| `-cap_type` | capacitor device type | `sg13_lv_nmos` (the default) |
| `-nrow`, `-prow`, `-gap` | frame heights | as for the inverter |

### nand2, nor2 and latch

All three take the same arguments, and every device has one finger.

| Argument | Meaning | Limit |
|---|---|---|
| `-wn` | width of each NMOS | 0.30 µm or more, on the grid |
| `-ratio` | width of each PMOS over `-wn` | PMOS 0.30 µm or more, on the grid |
| `-l` | channel length of every device | 0.13 µm or more |
| `-ntype`, `-ptype` | device types | `sg13_lv_nmos`, `sg13_lv_pmos` (the defaults) |
| `-nrow`, `-prow`, `-gap` | frame heights | as for the inverter, with the latch's 0.46 µm more in each row |

### transmission_gate

`transmission_gate` takes the arguments of nand2, nor2 and the latch above, with the same limits.

### substrate_ring and nwell_ring

| Argument | Meaning | Limit |
|---|---|---|
| `-width`, `-height` | clear inner area | 0.56 µm or more each |
| `-ring` | width of the tap ring (default 0.36 µm) | 0.30 µm or more |

The 0.56 µm opening keeps the hole in the substrate ring's pSD at 0.25 µm² (rule pSD.l). The n-well ring puts n-well under its whole area and 0.24 µm beyond it.

### tap_strap

| Argument | Meaning | Limit |
|---|---|---|
| `-length`, `-width` | strap size along x and y (width default 0.36 µm) | 0.30 µm or more each, and the area below |
| `-type` | `p` for a substrate tap, `n` for an n-well tap | `p` or `n` |

A P+ strap needs a pSD area of 0.25 µm² (rule pSD.k), with the implant 0.03 µm beyond the diffusion, and an N+ strap needs a diffusion area of 0.122 µm² (rule Act.d). A vertical strap is drawn with a short length and a large width.

### matched_pair

| Argument | Meaning | Limit |
|---|---|---|
| `-type` | device type of both devices | `sg13_lv_nmos` or `sg13_lv_pmos` |
| `-w` | total width of each device | each finger 0.30 µm or more, on the grid |
| `-l` | channel length | 0.13 µm or more |
| `-fingers` | fingers of each device, split into two halves | even, from 2 to 16 |
| `-ring` | width of the ring (default 0.36 µm) | 0.30 µm or more |

### dummy_row

| Argument | Meaning | Limit |
|---|---|---|
| `-type` | device type of every device | `sg13_lv_nmos` or `sg13_lv_pmos` |
| `-w` | width of each device | each finger 0.30 µm or more, on the grid |
| `-l` | channel length | 0.13 µm or more |
| `-count` | devices between the two dummies | integer from 1 to 16 |
| `-fingers` | fingers of each device (default 1) | integer from 1 to 16 |
| `-ring` | width of the ring (default 0.36 µm) | 0.30 µm or more |

## Pins

| Procedure | Pin | Layer | Place |
|---|---|---|---|
| inverter | `in` | Metal3 | track 0.50 µm from the left edge, from gate row to gate row |
| inverter | `out` | Metal2 | over the first drain column, from the NMOS drain via to the PMOS drain via |
| inverter | `vss`, `vdd` | Metal1 | ends of the source columns at the bottom and top edges |
| switched_load | `top` | Metal2 | pad over the capacitor's gate contact, reaching left, at the NMOS gate row |
| switched_load | `control` | Metal2 | track over the switch source, from the bottom edge to the PMOS gate row |
| switched_load | `vss`, `vdd` | Metal1 | ends of the source columns at the bottom and top edges |
| nand2, nor2 | `a` | Metal3 | track 0.50 µm from the left edge, from gate row to gate row |
| nand2, nor2 | `b` | Metal3 | track 0.50 µm from the right edge, from gate row to gate row |
| nand2, nor2 | `out` | Metal2 | over the middle column, from the NMOS drain via to the PMOS drain via |
| nand2, nor2 | `vss`, `vdd` | Metal1 | ends of the source columns at the bottom and top edges |
| latch | `d` | Metal3 | track 0.50 µm from the left edge, from gate row to gate row |
| latch | `en` | Metal3 | track over the second gate, between the third levels of both rows |
| latch | `q` | Metal2 | bar 0.50 µm from the right edge, from the NMOS drain via to the PMOS drain via |
| latch | `vss`, `vdd` | Metal1 | ends of the source columns at the bottom and top edges |
| transmission_gate | `on` | Metal3 | track 0.50 µm from the left edge, from the NMOS gate row to the band |
| transmission_gate | `on_b` | Metal3 | track 1.05 µm from the left edge, from the band to the PMOS gate row |
| transmission_gate | `a` | Metal3 | over the left column, from the NMOS rail-end via to the PMOS rail-end via |
| transmission_gate | `out` | Metal2 | over the right column, from the NMOS drain via to the PMOS drain via |
| substrate_ring | `vss` | Metal1 | bottom side |
| nwell_ring | `vdd` | Metal1 | bottom side |
| tap_strap | `vss` (type p) or `vdd` (type n) | Metal1 | the whole strap |
| matched_pair | `da`, `sa`, `db`, `sb` | Metal2 | straps below the row, from the ring upwards `sa`, `sb`, `da`, `db` |
| matched_pair | `ga`, `gb` | Metal2 | straps above the row, `ga` nearer the row |
| matched_pair | `b` | Metal1 | bottom side of the ring |
| dummy_row | `d1` to `dN`, `s1` to `sN` | Metal2 | straps below each device, sources lower |
| dummy_row | `g1` to `gN` | Metal2 | strap above each device |
| dummy_row | `b` | Metal1 | bottom side of the ring |

## Tiling

The abutment box of each primitive runs from its origin to its width and height, and the pitch in the reference table below is where the origin of the next instance to the right goes.

An inverter and a switched load with the same frame abut directly: place the load at x equal to the inverter's width. Their diffusions are then 0.21 µm apart, and the cell connects `out` to `top` with a Metal2 bar at the height of the capacitor's gate contact, which is that of the inverter's NMOS gate contact. Two stage cores, each an inverter and its load, abut in the same way with no further spacing, so the pitch of both primitives is their width. This holds inside an n-well ring, whose n-well fills the gap between the n-wells of neighbouring PMOS devices, and two bare inverters side by side break the n-well spacing (NW.b). nand2, nor2 and the latch abut with each other and with the stages in the same way, and their pitch is their width too. The unit tests place an inverter, a nand2, a nor2 and a latch side by side in one frame under common rings and check that Magic's DRC finds nothing.

A ring's origin is its outer lower-left corner. To enclose a row of stage cores, draw the substrate ring with an inner width equal to the row's width and an inner height equal to `-nrow`, place it at (0, 0), and place the first core at (ring, ring). The n-well ring takes `-prow` as its inner height and is placed at y = 2 × ring + nrow + band, so that its inner area starts where the PMOS row starts.

Rings, straps and device rows are never abutted, because Magic refuses contact arrays of two cells that touch or overlap in part. Two of them on the same supply keep a space between their boxes instead, and the pitch is the width plus this space:

| Tap type | Space between boxes | Rules |
|---|---|---|
| P+ (substrate ring, P+ strap, NMOS row) | 0.37 µm | pSD spacing of 0.31 µm (pSD.b) with 0.03 µm of pSD beyond each diffusion |
| N+ in n-well (n-well ring, N+ strap, PMOS row) | 1.10 µm | n-well spacing of one net of 0.62 µm (NW.b) with 0.24 µm of n-well beyond each box |

Two n-wells on different supplies need 1.80 µm between the wells (rule NW.b1), which the pitch does not give. Join two rings on Metal1 when they stand at this pitch, as the test instances do, so that the kit's rules see one net.

A tap strap that runs across a ring, between the devices of a row, stops 0.30 µm short of the ring's sides and joins them on Metal1 only, for the same reason.

## Reference instances

The unit tests draw each of these, compare the abutment box and the pins that Magic reads back, and the pitch that the procedure returns, with this table. They also place two instances at the pitch, the two-row primitives inside a substrate ring and an n-well ring, and check that Magic's DRC finds nothing.

| Primitive | Arguments | Width (µm) | Height (µm) | Pitch (µm) | Pins |
|---|---|---|---|---|---|
| inverter | -wn 1.2 -ratio 2 -l 0.13 -fingers 1 | 1.815 | 7.44 | 1.815 | in metal3, out metal2, vdd metal1, vss metal1 |
| switched_load | -cap_w 0.85 -cap_l 0.8 -switch_w 1.0 -tie_w 0.3 | 3.055 | 5.14 | 3.055 | control metal2, top metal2, vdd metal1, vss metal1 |
| substrate_ring | -width 3 -height 2 -ring 0.36 | 3.72 | 2.72 | 4.09 | vss metal1 |
| nwell_ring | -width 3 -height 2 -ring 0.36 | 3.72 | 2.72 | 4.82 | vdd metal1 |
| tap_strap | -length 3 -type p | 3 | 0.36 | 3.37 | vss metal1 |
| tap_strap | -length 3 -type n | 3 | 0.36 | 4.1 | vdd metal1 |
| matched_pair | -type sg13_lv_nmos -w 2.0 -l 0.5 -fingers 4 | 15.48 | 5.22 | 15.85 | b metal1, da metal2, db metal2, ga metal2, gb metal2, sa metal2, sb metal2 |
| matched_pair | -type sg13_lv_pmos -w 1.0 -l 0.13 -fingers 2 | 7.98 | 5.22 | 9.08 | b metal1, da metal2, db metal2, ga metal2, gb metal2, sa metal2, sb metal2 |
| dummy_row | -type sg13_lv_pmos -w 1.0 -l 0.13 -count 3 | 6.87 | 4.16 | 7.97 | b metal1, d1 metal2, d2 metal2, d3 metal2, g1 metal2, g2 metal2, g3 metal2, s1 metal2, s2 metal2, s3 metal2 |
| dummy_row | -type sg13_lv_nmos -w 1.0 -l 0.13 -count 2 | 5.76 | 4.16 | 6.13 | b metal1, d1 metal2, d2 metal2, g1 metal2, g2 metal2, s1 metal2, s2 metal2 |
| nand2 | -wn 0.5 -ratio 2 -l 0.13 | 3.12 | 5.34 | 3.12 | a metal3, b metal3, out metal2, vdd metal1, vss metal1 |
| nor2 | -wn 0.5 -ratio 2 -l 0.13 | 3.12 | 5.34 | 3.12 | a metal3, b metal3, out metal2, vdd metal1, vss metal1 |
| latch | -wn 0.5 -ratio 2 -l 0.13 | 5.16 | 6.26 | 5.16 | d metal3, en metal3, q metal2, vdd metal1, vss metal1 |
| transmission_gate | -wn 0.5 -ratio 2 -l 0.13 | 3.21 | 5.34 | 3.21 | a metal3, on metal3, on_b metal3, out metal2 |

## Test instances

Each primitive has a test instance with fixed sizes, named after it with the suffix `_test`, drawn by `layout/instances.tcl` and signed off on its own by `signoff run signoff/primitives.toml`: DRC on the kit's KLayout deck, LVS with device sizes against its schematic in `cells/`, and extraction. Because a cell without devices has nothing for LVS to match, the rings and the strap are signed off around the devices whose bodies they tie.

| Test instance | Holds |
|---|---|
| inverter_test | an inverter of 1.2 µm and 2.4 µm in two fingers, inside a substrate ring and an n-well ring |
| switched_load_test | a 2 µm × 1 µm capacitor with a 1 µm switch and a 0.3 µm plate tie, inside both rings |
| substrate_ring_test | two substrate rings at their pitch, each around one NMOS of 1 µm, joined on Metal1 |
| nwell_ring_test | two n-well rings at their pitch, each around one PMOS of 1 µm, joined on Metal1 |
| tap_strap_test | a P+ strap between two NMOS in a substrate ring, beside an N+ strap between two PMOS in an n-well ring |
| matched_pair_test | the NMOS reference pair above |
| dummy_row_test | the PMOS reference row above |
| nand2_test | the reference nand2 above, NMOS of 0.5 µm and PMOS of 1 µm, inside both rings |
| nor2_test | the reference nor2 above, inside both rings |
| latch_test | the reference latch above, inside both rings |
| transmission_gate_test | a transmission gate of 1 µm NMOS and 2 µm PMOS, inside both rings |

The bench `load_ratio` holds switched_load_test and prints `on_off_ratio`, the charge that the capacitor's top terminal draws over a 0 to 1.2 V ramp with the control high, divided by the same with the control low. The locked row `load_ratio` holds it to at least 2.5 at every corner after extraction.
