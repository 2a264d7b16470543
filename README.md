# Diglap

Diglap is a set of parameterised layout primitives for IHP SG13G2 and an LO phase shifter built from them. The phase shifter takes a 2LO clock of 2 to 4 GHz, delays it in a switched-load inverter line set by an 8-bit code, divides it into quadrature LO phases and rotates them in 90° steps, all from a 1.2 V supply. Every figure holds at 1.2 V. With the supply 10% low, the line loses a 2LO 4 GHz clock at the slow corners (doc/notes.md, Supply). It is laid out once, to be placed unchanged on several receiver chips.

The repository holds eleven primitives (inverter, switched load, two-input NAND and NOR, latch, transmission gate, substrate ring, n-well ring, tap strap, matched pair and dummy row) and the cells of the delay line built from them: the binary cells `b1` to `b16`, the unary cell, the `spacer` of two unloaded inverters, and `delay_stage`, one 8 LSB stage alone. Each primitive has a test instance, named after it with the suffix `_test`, which `signoff/primitives.toml` signs off on its own. The line itself, `delay_line`, holds these cells in one row drawn by the row generator of layout/cells.tcl. signoff runs the benches `endpoints` and `code_sweep` on its netlist extracted with capacitance only, `stage_wiring` reads the wiring on every stage output from the same netlist, and `line_4g` runs on `delay_line_loaded`, the line with the stand-in for the divider's clock input drawn after it, extracted with wire resistance. line_control, the decoder, change detector, backward strobe and one latch and driver per stage that set the line's 37 stage controls from the code, is a cell of its own beside the line. signoff runs `control_codes` and `control_strobe` on it and `code_step` on it together with delay_line, all extracted with capacitance only. iq_divider is the divide-by-two with its reset, divider_cml, followed by `lo_output`, the swap and the output drivers. lo_output is drawn and passes DRC, LVS and extraction. The divider is not drawn yet, so `divider_toggle` and `rotation` hold divider_cml's schematic with lo_output's extracted netlist. The divider was chosen by the study in doc/divider.md, which also gives iq_divider's ports. How to draw and tile the primitives is in doc/primitives.md, how the line was sized is in doc/sizing.md, its ports and stage controls are in doc/delay_line.md, line_control's ports and layout are in doc/line_control.md, and the cells' other figures are in doc/notes.md.

Release 1 (the primitives, their test instances, the guard-ring check and its two planted faults) was cut from a commit whose CI run gave SIGNOFF PASS for `signoff/primitives.toml` with no release1 row left in signoff/pending. doc/releases.md records each release with its commit and the CI run that passed, since the repository carries no tags.

## Set-up

Run these from the repository root:

```sh
make              # draw every layout, netlist every schematic and bench, run sign-off
make test         # unit tests first, then the same build, the guard-ring check and sign-off
make check-rings  # the guard-ring check on every layout that sign-off judges
make fit hand     # the alpha-power fits and the hand analysis of the 8 LSB stage
make generate     # rewrite the delay-line and line_control schematics, benches and ports table after a change of layout/sizes.tcl
make range-check  # code_sweep's summed increments against the endpoints range at tt, after a sign-off run
make line-4g-mc   # the extracted line at 2LO 4 GHz over 30 mismatch samples and at the corners, outside CI
make code-step-phases  # the code step at four phases and all nine corners, outside CI
make control-corners   # line_control's own rows at all nine corners, outside CI
make divider-study     # the three divider candidates at all nine corners, outside CI
```

`make` leaves everything in build/, which is never committed:

| Folder | Contents |
|---|---|
| build/gds | one GDS per cell, written by Magic from layout/ |
| build/netlist | cell netlists written by xschem from cells/ |
| build/benches | testbench decks written by xschem from benches/, with the kit's .spiceinit |
| build/signoff | each configuration's report.json, tool logs and extracted netlists |
| build/work | one folder per Magic run, and the unit test logs |

## Tools

The project needs these tools on the PATH, and the IHP SG13G2 kit in `$PDK_ROOT` (default /opt/pdk):

| Tool | Used for |
|---|---|
| signoff | the project's sign-off: DRC, LVS, extraction and the specification benches |
| Magic | drawing the layouts from Tcl, and the unit tests |
| xschem | netlisting schematics and testbenches |
| ngspice | simulation, through signoff |
| netgen, KLayout | LVS and DRC, through signoff |
| Python with the `klayout` module and NumPy (`$PYTHON_EXE`) | the guard-ring check in checks/, and the hand analysis and sizing study in analysis/ |
| GNU make, bash, Tcl 8.6 with tcltest | the build and the tests |

The last line of every `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending with its reason. That list holds every limit not yet met and every cell, bench and fault not yet built, and CI prints it.

## Repository

| Folder | Contents |
|---|---|
| cells | xschem schematics and symbols of the cells, the divider candidates, the generators of the delay-line, control and divider cells and the generator of the ports table |
| layout | Magic Tcl primitives (diglap.tcl), cell generators (cells.tcl, control.tcl, divider.tcl), test instances of the primitives (instances.tcl), sizes and the build script |
| benches | xschem testbenches, their generator, the post scripts, the range check and the run-time report |
| analysis | alpha-power fit, hand analysis, the sizing study and the divider study |
| checks | the guard-ring presence check |
| signoff | configurations, the locked limits and the pending list |
| tests | unit tests; cases/ for inputs written here, fixtures/ for files from elsewhere, faults/ for planted patches |
| doc | primitives guide, design notes, sizing study, the delay line's ports and the design review table |

The locked limits in signoff/*.limits.toml are copies of the specification and are never edited here.
