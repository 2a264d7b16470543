# Layout primitives

The primitives are Magic Tcl procedures in `layout/diglap.tcl`, in the namespace `diglap`. Each one draws a new cell of the given name for IHP SG13G2, places its transistors with the kit's own device generators (`sg13g2::sg13_lv_nmos`, `sg13g2::sg13_lv_pmos`), wires them, labels its pins on metal and sets its abutment box. To use them, start Magic with the kit's magicrc and source the file:

```tcl
source layout/diglap.tcl
diglap::inverter inv_a -wn 1.2 -ratio 2 -l 0.13 -fingers 1
diglap::substrate_ring ring_a -width 3 -height 2
```

Every length is in µm and must lie on the 5 nm grid. Arguments are given as `-name value` pairs. A call that breaks a limit stops with an error that names the argument and the limit, and then no cell is written. Each procedure returns a dictionary of the drawn widths and pin positions in internal units (5 nm), which the cell generators in `layout/cells.tcl` use for wiring.

## Two-row frame

The inverter and the switched load share one frame, so that they can sit side by side under common rings. The NMOS row starts at y = 0 and is `-nrow` high. Above it lies a gap of `-gap` µm for the top side of the substrate ring, a wiring band and the bottom side of the n-well ring. The PMOS row of `-prow` µm ends the cell. NMOS diffusion starts 0.45 µm above y = 0 and PMOS diffusion ends 0.45 µm below the top, which leaves room for the vias that take drains to Metal2. NMOS gates are contacted on their top side and PMOS gates on their bottom side, so that sources can run straight to the rails on Metal1.

When `-nrow` or `-prow` is left out, the primitive takes the height that its own devices need: 0.45 µm + finger width + 0.37 µm + 0.33 µm. A cell that holds several primitives passes the largest of these to all of them. The default gap is 1.82 µm: two ring sides of 0.36 µm and a band of 1.10 µm.

The wiring between the rows is on Metal2, which crosses the rings' Metal1. The band holds two Metal1 tracks, at 0.33 µm and 0.73 µm above its bottom edge, for the links between stages and for a shared control line.

## Arguments and limits

Device widths have a lower limit of 0.30 µm, which is above the kit minimum of 0.15 µm. Below 0.30 µm a diffusion cannot hold a contact with its 0.07 µm enclosure, so the kit generator widens the diffusion at the contacts and the wiring here would not follow it.

| Procedure | Argument | Meaning | Limit |
|---|---|---|---|
| inverter | `-wn` | total NMOS width, split equally into the fingers | each finger 0.30 µm or more, on the grid |
| inverter | `-ratio` | PMOS width over NMOS width | PMOS fingers 0.30 µm or more, on the grid |
| inverter | `-l` | channel length of both devices | 0.13 µm or more |
| inverter | `-fingers` | fingers of each device | integer from 1 to 16 |
| inverter | `-ntype`, `-ptype` | device types | `sg13_lv_nmos`, `sg13_lv_pmos` (the defaults) |
| switched_load | `-cap_w`, `-cap_l` | width and length of the NMOS capacitor | 0.30 µm and 0.13 µm or more |
| switched_load | `-switch_w` | width of the NMOS switch, at minimum length | 0.30 µm or more |
| switched_load | `-tie_w` | width of the PMOS plate tie, at minimum length | 0.30 µm or more |
| switched_load | `-cap_type` | capacitor device type | `sg13_lv_nmos` (the default) |
| inverter, switched_load | `-nrow`, `-prow`, `-gap` | frame heights | at least what the devices need, gap 1.70 µm or more |
| substrate_ring, nwell_ring | `-width`, `-height` | clear inner area | 0.56 µm or more each |
| substrate_ring, nwell_ring | `-ring` | width of the tap ring (default 0.36 µm) | 0.30 µm or more |
| tap_strap | `-length`, `-width` | strap size (width default 0.36 µm) | 0.30 µm or more each, and the area below |
| tap_strap | `-type` | `p` for a substrate tap, `n` for an n-well tap | `p` or `n` |
| all | `-kit` | process kit (default: Magic's loaded technology) | `ihp-sg13g2` |

A P+ strap needs a pSD area of 0.25 µm² (rule pSD.k), with the implant 0.03 µm beyond the diffusion, and an N+ strap needs a diffusion area of 0.122 µm² (rule Act.d). The 0.56 µm ring opening keeps the hole in the substrate ring's pSD at 0.25 µm² (rule pSD.l).

## Pins

| Procedure | Pin | Layer | Place |
|---|---|---|---|
| inverter | `in` | Metal2 | track 0.33 µm from the left edge, from gate row to gate row |
| inverter | `out` | Metal2 | over the first drain column, from the NMOS drain via to the PMOS drain via |
| inverter | `vss`, `vdd` | Metal1 | ends of the source columns at the bottom and top edges |
| switched_load | `top` | Metal2 | stub from the left edge to the capacitor gate, at the NMOS gate row |
| switched_load | `control` | Metal2 | track over the switch source, from the bottom edge to the PMOS gate row |
| switched_load | `vss`, `vdd` | Metal1 | ends of the source columns at the bottom and top edges |
| substrate_ring | `vss` | Metal1 | bottom side |
| nwell_ring | `vdd` | Metal1 | bottom side |
| tap_strap | `vss` (type p) or `vdd` (type n) | Metal1 | the whole strap |

## Tiling

The abutment box of each primitive runs from its origin to its width and height. An inverter and a switched load with the same frame abut directly: place the load at x equal to the inverter's width. Their diffusions are then 0.21 µm apart, and the cell connects `out` to `top` with a Metal2 bar at the height of `top`. Two stage cores, each an inverter and its load, abut in the same way with no further spacing.

A ring's origin is its outer lower-left corner. To enclose a row of stage cores, draw the substrate ring with an inner width equal to the row's width and an inner height equal to `-nrow`, place it at (0, 0), and place the first core at (ring, ring). The n-well ring takes `-prow` as its inner height and is placed at y = 2 × ring + nrow + band, so that its inner area starts where the PMOS row starts. The n-well of `nwell_ring` and of an n-type `tap_strap` reaches 0.24 µm beyond the abutment box on every side. Two cells with rings are not abutted ring to ring, because Magic refuses contact arrays of two subcells that overlap in part; enclose all their rows in one ring instead.

## Reference instances

The unit tests draw each of these and compare the abutment box and the pins that Magic reads back with this table.

| Primitive | Arguments | Width (µm) | Height (µm) | Pins |
|---|---|---|---|---|
| inverter | -wn 1.2 -ratio 2 -l 0.13 -fingers 1 | 1.645 | 7.72 | in metal2, out metal2, vdd metal1, vss metal1 |
| switched_load | -cap_w 0.85 -cap_l 0.8 -switch_w 1.0 -tie_w 0.3 | 3.055 | 5.42 | control metal2, top metal2, vdd metal1, vss metal1 |
| substrate_ring | -width 3 -height 2 -ring 0.36 | 3.72 | 2.72 | vss metal1 |
| nwell_ring | -width 3 -height 2 -ring 0.36 | 3.72 | 2.72 | vdd metal1 |
| tap_strap | -length 3 -type p | 3 | 0.36 | vss metal1 |
| tap_strap | -length 3 -type n | 3 | 0.36 | vdd metal1 |
