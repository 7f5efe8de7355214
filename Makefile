# LISRF build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
PYTHON ?= python3
PYTHON_EXE ?= python3
BUILD ?= build
CORNER ?= typical
BENCH ?= array
CONFIG := signoff/lisrf.toml

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
CELL_NETLISTS := $(patsubst %,$(BUILD)/cells/%.spice,$(CELLS))

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all cells netlists layout picture generate array sim test signoff check crossings mismatch clean

all: cells netlists layout

# netlist each leaf schematic as a subcircuit
cells: $(CELL_NETLISTS)

$(BUILD)/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(BUILD)/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o $(abspath $(BUILD)/cells) -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# draw every leaf into build/layout, emptied first; each script writes its own cells there
LEAVES := column row_decoder write_driver input_latch clock_driver

layout:
	rm -rf build/layout
	mkdir -p build/layout
	@for leaf in $(LEAVES); do \
		echo "magic layout/$$leaf.tcl"; \
		magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$leaf.tcl </dev/null || exit 1; \
		test -s build/layout/$$leaf.gds || { echo "magic wrote no $$leaf layout"; exit 1; }; \
	done

# pictures of the drawn leaves for the documents, with KLayout's Python module
picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/column.gds doc/column_layout.png
	$(PYTHON_EXE) layout/picture.py --size 480 build/layout/write_driver.gds doc/write_driver_layout.png
	$(PYTHON_EXE) layout/picture.py --size 480 build/layout/input_latch.gds doc/input_latch_layout.png
	$(PYTHON_EXE) layout/picture.py --size 480 build/layout/clock_driver.gds doc/clock_driver_layout.png
	$(PYTHON_EXE) layout/picture.py --size 700 build/layout/row_decoder.gds doc/row_decoder_layout.png

# type out the row decoder schematic
cells/row_decoder.sch: scripts/make_row_decoder.py
	$(PYTHON) scripts/make_row_decoder.py

# copy the bitcell into the keeper-domino baseline's bitcell
cells/baseline_bitcell.sch cells/baseline_bitcell.sym &: scripts/make_baseline_bitcell.py cells/bitcell.sch cells/bitcell.sym
	$(PYTHON) scripts/make_baseline_bitcell.py

# type out the regular netlists and pattern benches
GENERATED_NETLISTS := netlist/loads.spice netlist/array.spice netlist/lisrf.spice netlist/critical.spice
GENERATED_BENCHES := bench/array.sp bench/address.sp bench/critical.sp bench/standby.sp

# the same for the two-read variant
GENERATED_NETLISTS2R := netlist/periphery2r.spice netlist/array2r.spice netlist/lisrf2r.spice
GENERATED_BENCHES2R := bench/dual_read2r.sp bench/array2r.sp

netlists: $(GENERATED_NETLISTS) $(GENERATED_BENCHES) $(GENERATED_NETLISTS2R) $(GENERATED_BENCHES2R)

$(GENERATED_NETLISTS) &: scripts/make_netlists.py
	$(PYTHON) scripts/make_netlists.py netlist

$(GENERATED_BENCHES) &: scripts/make_benches.py
	$(PYTHON) scripts/make_benches.py bench

$(GENERATED_NETLISTS2R) &: scripts/make_netlists2r.py scripts/make_netlists.py
	$(PYTHON) scripts/make_netlists2r.py netlist

$(GENERATED_BENCHES2R) &: scripts/make_benches2r.py scripts/make_benches.py scripts/make_netlists2r.py scripts/make_netlists.py
	$(PYTHON) scripts/make_benches2r.py bench

# rewrite every generated file from its script
generate:
	$(PYTHON) scripts/make_row_decoder.py
	$(PYTHON) scripts/make_baseline_bitcell.py
	$(PYTHON) scripts/make_netlists.py netlist
	$(PYTHON) scripts/make_benches.py bench
	$(PYTHON) scripts/make_netlists2r.py netlist
	$(PYTHON) scripts/make_benches2r.py bench

# full-array checkerboard at typical
array: BENCH = array
array: sim

# the variant's full 16 by 16 pattern at typical, outside CI
.PHONY: array2r
array2r: cells netlists
	signoff sim full_array/lisrf2r.toml array2r --corner typical -j 1 --out $(BUILD)/sim/array2r-typical

# one bench at one corner while working
sim: cells netlists layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out $(BUILD)/sim/$(BENCH)-$(CORNER)

# crossings of the specification's ranges, outside CI
JOBS ?= 2
CROSSINGS := crossings/lisrf.toml
CROSSING_CORNERS ?= slow_hot fast_cold fast_hot_low fs_hot sf_cold slow_cold_low_rc fast_hot_high_rc
CROSSING_BENCHES ?= access energy sense noise standby write latch decoder clock
CROSSING_SAMPLES ?= 3
CROSSING_LOGS := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),$(BUILD)/crossings/$(bench)-$(corner).log))

crossings: cells netlists layout
	rm -rf $(BUILD)/crossings
	@mkdir -p $(BUILD)/crossings
	@echo "commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- cells netlist bench measure signoff crossings || echo ', with local changes')" \
		| tee $(BUILD)/crossings/commit.txt
	-@$(MAKE) --no-print-directory -k -j$(JOBS) $(CROSSING_LOGS)
	@echo "crossing runs:"
	@cat $(BUILD)/crossings/commit.txt
	@failed=0; for log in $(CROSSING_LOGS); do \
		echo "$$(basename $$log .log): $$(tail -n 1 $$log 2>/dev/null || echo 'no log')"; \
		grep -qx 'exit 0' $$log 2>/dev/null || failed=$$((failed + 1)); \
	done; \
	if [ $$failed -gt 0 ]; then echo "$$failed crossing runs missed a row or failed, see $(BUILD)/crossings"; exit 1; fi

# one bench at one crossing corner, one thread
$(BUILD)/crossings/%.log:
	@mkdir -p $(@D)
	@name=$*; bench=$${name%%-*}; corner=$${name#*-}; samples=0; \
	if [ $$bench = sense ]; then samples=$(CROSSING_SAMPLES); fi; \
	command="signoff sim $(CROSSINGS) $$bench --corner $$corner --samples $$samples -j 1 --out $(BUILD)/crossings/$$name"; \
	echo "$$command"; \
	{ echo "$$command"; $$command 2>&1; echo "exit $$?"; } > $@.part; \
	mv $@.part $@; grep -v '^Not a sign-off' $@; tail -n 1 $@ | grep -q '^exit 0$$'

# read energy in parts on the schematic column, with the column wire estimates, outside CI
.PHONY: energy-parts
energy-parts: cells netlists
	signoff sim $(CROSSINGS) energy_parts --schematic --at column_wire_scale=1 --corner $(CORNER) --out $(BUILD)/sim/energy_parts-$(CORNER)

# access with 30 fixed-seed mismatch samples, one corner at a time
MISMATCH_CORNERS ?= slow_cold fs_cold
MISMATCH_SAMPLES ?= 30

mismatch: cells netlists layout
	@echo "commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- cells netlist bench measure signoff || echo ', with local changes')"
	@status=0; for corner in $(MISMATCH_CORNERS); do \
		command="signoff sim $(CROSSINGS) access --corner $$corner --samples $(MISMATCH_SAMPLES) -j $(JOBS) --out $(BUILD)/mismatch/access-$$corner"; \
		echo "$$command"; $$command || status=1; \
	done; exit $$status

test:
	$(PYTHON) -m pytest -v tests

signoff: cells netlists layout
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

# tests, then sign-off of every configuration
check: test signoff

clean:
	rm -rf $(BUILD)

# March C- controller bench and reset test in Icarus
.PHONY: march

march:
	signoff sim $(CONFIG) march --out $(BUILD)/sim/march

# Controller through the stock OpenROAD flow, and its picture
.PHONY: flow flow-picture

flow:
	$(PYTHON) flow/flow.py --out $(BUILD)/flow

flow-picture: flow
	$(PYTHON_EXE) layout/picture.py --layers routing --size 640 $(BUILD)/flow/results/sky130hd/march_controller/base/6_final.gds doc/controller_layout.png

# timed model against the access circuit at one corner
.PHONY: model
model: BENCH = model
model: sim

# the two-read variant's timed model against its access circuit at one corner
.PHONY: model2r
model2r: CONFIG = signoff/lisrf2r.toml
model2r: BENCH = model2r
model2r: sim

# datasheet tables and plots from the folders of sign-off runs of signoff/lisrf.toml and signoff/lisrf2r.toml
RUN ?= $(BUILD)/signoff/lisrf
RUN2R ?= $(BUILD)/signoff/lisrf2r
.PHONY: datasheet

datasheet:
	$(PYTHON) scripts/make_results_table.py $(RUN) doc/datasheet_rows.rst --corners doc/datasheet_corners.rst
	$(PYTHON) scripts/make_plots.py read $(RUN) doc/read_waveforms.png
	$(PYTHON) scripts/make_plots.py corners $(RUN) doc/corner_figures.png
	$(PYTHON_EXE) layout/picture.py --layers routing --size 640 $(RUN)/spec/flow/typical/results/sky130hd/march_controller/base/6_final.gds doc/controller_layout.png
	$(PYTHON) scripts/make_results_table.py $(RUN2R) doc/datasheet_rows2r.rst --two-read --corners doc/datasheet_corners2r.rst
	$(PYTHON) scripts/make_plots.py dual $(RUN2R) doc/dual_read_waveforms.png
