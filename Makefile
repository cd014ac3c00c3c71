# ------------------------------------------------------------------------------
# Makefile    build, benches, tests and sign-off of the bbpll
# ------------------------------------------------------------------------------
SHELL      := /bin/bash
PYTHON     ?= python3
BUILD      := build
CORNER     ?= tt
XSCHEM     := xschem --rcfile design/xschemrc --tcl 'set top_is_subckt 1' -n -s -q -x

LEAF_CELLS := $(basename $(notdir $(wildcard design/*.sch)))
NETLISTS   := $(foreach cell,$(LEAF_CELLS),$(BUILD)/netlist/$(cell).spice)

.PHONY: all setup netlists logic model loop test signoff clean

all: netlists logic model

# ==============================================================================
# Set-up
# ==============================================================================
# The EDA tools come with the machine; the Python packages are installed here.

TOOLS := ngspice xschem verilator iverilog openvaf signoff

setup:
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# ==============================================================================
# Netlists
# ==============================================================================

netlists: $(BUILD)/netlist/cells.spice

$(BUILD)/netlist/%.spice: design/%.sch $(wildcard design/asap7/*.sym) design/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "$@: no subcircuit $*"; rm -f $@; exit 1; }

$(BUILD)/netlist/cells.spice: $(NETLISTS)
	cat $^ > $@

# ==============================================================================
# Loop model and logic
# ==============================================================================

model: $(BUILD)/model/dco.osdi

$(BUILD)/model/dco.osdi: model/dco.va
	@mkdir -p $(@D)
	openvaf $< -o $@

-include logic/logic.mk

# ==============================================================================
# Cold starts of the loop model over N (outside CI)
# ==============================================================================
# About 40 CPU minutes a corner. The logic library must be built already.

.PHONY: cold-starts

COLD_START_CORNERS := tt ss_hot ff_cold

cold-starts: model
	@test -f $(BUILD)/logic/bbpll_ctrl_cosim.so || { echo "no logic library: run make logic"; exit 1; }
	for corner in $(COLD_START_CORNERS); do $(PYTHON) benches/model.py --sweep --corner $$corner || exit 1; done
	$(PYTHON) benches/model.py --report

# ==============================================================================
# Tests and sign-off
# ==============================================================================

test: setup netlists
	$(PYTHON) -m pytest -q tests

loop: setup all
	$(PYTHON) benches/loop.py --corner $(CORNER)

signoff: netlists
	signoff run signoff/bbpll.toml

clean:
	rm -rf $(BUILD)

# ==============================================================================
# Corner crossings (outside CI)
# ==============================================================================

.PHONY: crossings
crossings: netlists
	$(PYTHON) benches/crossings.py --jobs 2
