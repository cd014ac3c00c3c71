# ------------------------------------------------------------------------------
# Makefile    build, benches, tests and sign-off of the bbpll
# ------------------------------------------------------------------------------
SHELL      := /bin/bash
PYTHON     ?= python3
BUILD      := build
CORNER     ?= tt
XSCHEM     := xschem --rcfile design/xschemrc --tcl 'set top_is_subckt 1' -n -s -q -x

LEAF_CELLS := $(basename $(notdir $(wildcard design/*.sch)))
TOP_CELLS  := $(filter-out %_part,$(LEAF_CELLS))
NETLISTS   := $(foreach cell,$(LEAF_CELLS),$(BUILD)/netlist/$(cell).spice)

.PHONY: all netlists test signoff clean

all: netlists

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
# Tests and sign-off
# ==============================================================================

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists
	signoff run signoff/bbpll.toml

clean:
	rm -rf $(BUILD)
