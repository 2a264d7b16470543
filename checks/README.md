# Checks

## Guard-ring presence

The guard-ring check reads a layout and makes sure that every transistor sits inside a closed guard ring of the right type. It finds each gate as the overlap of GatPoly and Activ. A gate outside the n-well is an NMOS and needs a P+ substrate ring around it, which is Activ under pSD outside the n-well. A gate inside the n-well is a PMOS and needs an N+ ring, which is Activ without pSD inside the n-well. A ring counts only when its merged shape is closed, so that it has a hole, and when it carries at least one contact. A transistor passes when its gate lies inside the hole of such a ring. A ring with a gap has no hole and encloses nothing, and a ring of the other type does not count.

The check reads the layer numbers by name from the kit's layer properties file, so a change of numbering in the kit reaches it without an edit.

## Running it

Run the check with the Python that carries the `klayout` module, giving the GDS file and its top cell.

```
make layouts
$PYTHON_EXE checks/guard_rings.py build/gds/delay_stage.gds delay_stage
```

The settings below change where it looks for the kit.

| Setting | Default | Use |
|---|---|---|
| `PDK_ROOT` | `/opt/pdk` | The folder that holds the ihp-sg13g2 kit |
| `DIGLAP_LAYERS` | `$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp` | Another layer properties file, for tests |

The unit tests in `tests/test_rings.sh` draw small layouts at test time and run the check on each. You run them with `bash tests/test_rings.sh`, and `make unit` runs them with the other suites.

## Reading the report

Every line the check prints begins with `rings:`. When all transistors are enclosed, it prints one closing line with the counts.

```
rings: delay_stage: 5 transistors (3 NMOS, 2 PMOS), all enclosed
```

Each transistor that fails gets a line of its own, followed by a closing line with the number of failures. This is the report on the delay stage with the Activ of its substrate ring deleted.

```
rings: NMOS 0.8 x 0.85 um at (2.85, 1.235) um in delay_stage/delay_stage_core/delay_stage_core_load/sg13_lv_nmos_2BNGHG is not enclosed by a closed P+ substrate ring tied by contacts
rings: NMOS 0.13 x 1 um at (4.205, 1.31) um in delay_stage/delay_stage_core/delay_stage_core_load/sg13_lv_nmos_TAFHAC is not enclosed by a closed P+ substrate ring tied by contacts
rings: NMOS 0.13 x 1.2 um at (1.495, 1.41) um in delay_stage/delay_stage_core/delay_stage_core_inv/sg13_lv_nmos_TA7VAC is not enclosed by a closed P+ substrate ring tied by contacts
rings: delay_stage: 3 of 5 transistors not enclosed
```

The size is the width by the height of the gate as drawn, and the position is the centre of the gate in top-cell coordinates. The path runs from the top cell down to the cell that holds the GatPoly shape of the gate, so you can open that cell and look for the device.

| Exit status | Meaning |
|---|---|
| 0 | Every transistor is enclosed, or the layout has none (`no transistors`) |
| 1 | A transistor is not enclosed, a gate crosses the n-well edge, or the check could not run |
| 2 | The check was called without a GDS file and a top cell |

The check could not run when the GDS file is missing or cannot be read, when the top cell is not in it, when the layer file is missing or lacks one of the five layer names, or when the script stops on any other error. In each case it prints one line that names the cause and exits with status 1, never 0.

## Limits

The check looks at shapes and not at connectivity. It makes sure that a ring of the right type surrounds each device and carries contacts. It does not make sure that the ring is wired to a supply, that it is contacted along its whole length, or that it meets the spacing and width rules, which remain the job of the kit's design rule check.

Each separate gate region counts as one transistor, so a device with two gate fingers counts twice. A gate that lies partly in the n-well is reported as a failure rather than classified. When GatPoly shapes from two cells overlap one gate, the report names the first cell that the layout walk reaches.

The check works on the flattened layout, so a ring may sit in any cell of the hierarchy. Shapes of one layer that touch are merged first, which means a ring drawn as four separate sides counts as closed.
