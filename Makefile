# LISRF build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON ?= python3
BUILD ?= build
CORNER ?= typical
BENCH ?= array
CONFIG := signoff/lisrf.toml

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
CELL_NETLISTS := $(patsubst %,$(BUILD)/cells/%.spice,$(CELLS))

.PHONY: all cells netlists sim test signoff clean

all: cells netlists

# netlist each leaf schematic as a subcircuit
cells: $(CELL_NETLISTS)

$(BUILD)/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(BUILD)/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o $(abspath $(BUILD)/cells) -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# type out the regular part of the array
netlists: netlist/array.spice

netlist/array.spice: scripts/make_array.py
	$(PYTHON) scripts/make_array.py > $@

# one bench at one corner while working
sim: cells netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out $(BUILD)/sim/$(BENCH)-$(CORNER)

test:
	$(PYTHON) -m pytest -v tests

signoff: cells netlists
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
