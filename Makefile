# Diglap build and sign-off

SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
.DELETE_ON_ERROR:

PDK_ROOT ?= /opt/pdk
KIT := $(PDK_ROOT)/ihp-sg13g2
export PDK_ROOT
export PDK := ihp-sg13g2

MAGIC := magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
XSCHEM := xschem -n -s -q -x --rcfile $(KIT)/libs.tech/xschem/xschemrc
# The project's cells come first, because xschem's own library has a delay_line too
XSCHEM_PATH := set XSCHEM_LIBRARY_PATH $(CURDIR)/cells:$$XSCHEM_LIBRARY_PATH
XSCHEM_CELL := $(XSCHEM) --tcl '$(XSCHEM_PATH); set top_is_subckt 1; set undo_type memory'
XSCHEM_BENCH := $(XSCHEM) --tcl '$(XSCHEM_PATH); set top_is_subckt 0; set undo_type memory'
export XSCHEM_USER_LIBRARY_PATH := $(CURDIR)/cells

DELAY_CELLS := delay_stage b1 b2 b4 b8 b16 unary spacer
LINE_CELLS := delay_line delay_line_loaded
TEST_CELLS := inverter_test switched_load_test substrate_ring_test nwell_ring_test \
	tap_strap_test matched_pair_test dummy_row_test nand2_test nor2_test latch_test \
	transmission_gate_test
CONTROL_CELLS := control_slice change_bit line_control
OUTPUT_CELLS := lo_output
CELLS := $(DELAY_CELLS) $(LINE_CELLS) $(CONTROL_CELLS) $(OUTPUT_CELLS) $(TEST_CELLS)
# iq_divider has a schematic only until the divider's layout is drawn;
# swap and lo_buffer are drawn within lo_output
DIVIDER_CELLS := swap lo_buffer iq_divider
DIVIDER_CANDIDATES := divider_static divider_tspc divider_cml
BENCHES := load_ratio endpoints code_sweep line_4g code_step control_codes control_strobe divider_toggle rotation
CONFIGS := primitives phase_shifter
PYTHON_EXE ?= python3

GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice) $(DIVIDER_CELLS:%=build/netlist/%.spice) \
	$(DIVIDER_CANDIDATES:%=build/netlist/%.spice)
DECKS := $(BENCHES:%=build/benches/%.spice)
LAYOUT_SOURCES := $(wildcard layout/*.tcl)
SYMBOLS := $(wildcard cells/*.sym)

.PHONY: all build layouts netlists decks signoff check-rings range-check test unit clean fit hand generate line-4g-mc code-step-phases control-corners divider-study

all: build signoff

build: layouts netlists decks

layouts: $(GDS)
netlists: $(NETLISTS)
decks: $(DECKS) build/benches/.spiceinit

# Draw one cell in its own Magic run and folder
build/gds/%.gds: $(LAYOUT_SOURCES)
	@mkdir -p build/gds build/work/layout_$*
	@echo "layout: $*"
	cd build/work/layout_$* && DIGLAP_CELLS=$* DIGLAP_GDS=$(CURDIR)/build/gds \
		$(MAGIC) $(CURDIR)/layout/build.tcl > layout.log 2>&1 || { cat layout.log; exit 1; }

# Netlist a cell schematic as a subcircuit; xschem exits non-zero on a missing symbol
build/netlist/%.spice: cells/%.sch $(SYMBOLS) | xschem-home
	@mkdir -p build/netlist
	@echo "netlist: $*"
	$(XSCHEM_CELL) -o build/netlist -N $*.spice $< > build/netlist/$*.log 2>&1

build/benches/%.spice: benches/%.sch $(SYMBOLS) $(wildcard cells/*.sch) | xschem-home
	@mkdir -p build/benches
	@echo "bench: $*"
	$(XSCHEM_BENCH) -o build/benches -N $*.spice $< > build/benches/$*.log 2>&1

# ngspice on this kit reads its model paths and OSDI modules from .spiceinit
build/benches/.spiceinit: $(KIT)/libs.tech/ngspice/.spiceinit
	@mkdir -p build/benches
	cp $< $@

.PHONY: xschem-home
xschem-home:
	@mkdir -p $(HOME)/.xschem

# Check that a ring of the right type encloses every transistor of every layout
check-rings: layouts
	@status=0; \
	for cell in $(CELLS); do \
		$(PYTHON_EXE) checks/guard_rings.py build/gds/$$cell.gds $$cell || status=1; \
	done; \
	exit $$status

# Run every configuration; the verdict is the last line of each run
signoff: build
	@status=0; \
	for config in $(CONFIGS); do \
		start=$$(date +%s); \
		echo "signoff: $$config"; \
		signoff run signoff/$$config.toml || status=1; \
		echo "time: signoff $$config $$(( $$(date +%s) - start )) s"; \
		tclsh benches/run_times.tcl build/signoff/$$config || status=1; \
	done; \
	exit $$status

# Second source for the range: code_sweep's cell increments summed against
# the endpoints range at tt, from the last sign-off run of phase_shifter
range-check:
	tclsh benches/range_check.tcl build/signoff/phase_shifter/spec/endpoints/tt/post.log \
		build/signoff/phase_shifter/spec/code_sweep/tt/post.log

# The extracted line at 2LO 4 GHz over 30 mismatch samples at tt at codes 0,
# 128 and 255, and at the corners, outside CI; its table is in doc/notes.md
line-4g-mc: layouts netlists
	signoff extract signoff/phase_shifter.toml delay_line
	$(PYTHON_EXE) analysis/line_runs.py layout/sizes.tcl mc4g --extracted build/extracted/delay_line.spice

# The code step at four phases of the 2LO period and all nine corners, on
# the extracted line_control and delay_line, outside CI. Its table is in
# doc/notes.md.
code-step-phases: build
	@status=0; \
	for corner in tt tt_cold tt_hot ff ff_cold ff_hot ss ss_cold ss_hot; do \
		signoff sim signoff/phase_shifter.toml code_step --corner $$corner --at phase=0,0.25,0.5,0.75 || status=1; \
	done; \
	exit $$status

# line_control's own rows at all nine corners, outside CI
control-corners: build
	@status=0; \
	for corner in tt tt_cold tt_hot ff ff_cold ff_hot ss ss_cold ss_hot; do \
		signoff sim signoff/phase_shifter.toml control_codes --corner $$corner || status=1; \
		signoff sim signoff/phase_shifter.toml control_strobe --corner $$corner || status=1; \
	done; \
	exit $$status

# The three divider candidates at all nine corners, on their schematics,
# outside CI; the table is in doc/divider.md
divider-study: $(DIVIDER_CANDIDATES:%=build/netlist/%.spice)
	@for candidate in $(DIVIDER_CANDIDATES); do \
		$(PYTHON_EXE) analysis/divider_study.py build/netlist/$$candidate.spice $$candidate || exit 1; \
	done

# Hand analysis: alpha-power fits at the nine corners, and the hand figures of the 8 LSB stage beside its transient
fit:
	$(PYTHON_EXE) analysis/fit.py

hand:
	$(PYTHON_EXE) analysis/hand.py --cell delay_stage --corners tt,ss_cold,ff_hot
	$(PYTHON_EXE) analysis/thesis_example.py

# Rewrite the delay-line schematics and benches after a change of layout/sizes.tcl
generate:
	tclsh cells/generate.tcl
	tclsh cells/control.tcl
	tclsh cells/divider.tcl
	tclsh cells/stage_table.tcl > doc/delay_line.md
	tclsh benches/generate.tcl
	tclsh benches/divider.tcl

unit:
	@start=$$(date +%s); \
	bash tests/run.sh; \
	echo "time: unit tests $$(( $$(date +%s) - start )) s"

test: unit
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory build; \
	echo "time: build $$(( $$(date +%s) - start )) s"
	@status=0; \
	$(MAKE) --no-print-directory check-rings || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory range-check || status=1; \
	exit $$status

clean:
	rm -rf build
