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
# DCO tables of the logic and its testbench (outside CI)
# ==============================================================================
# dco-table runs the transistor DCO at three fine codes of every band at tt,
# ss_hot and ff_cold for the testbench, about 9 CPU minutes on three cores.
# dco-tables writes the logic's band model tables from its tt rows.

.PHONY: dco-table dco-tables

dco-table: netlists
	$(PYTHON) logic/tb/dco_table.py

dco-tables:
	$(PYTHON) logic/dco_tables.py

# ==============================================================================
# Drift in lock at every N (outside CI)
# ==============================================================================
# The logic bench's drift case at N = 13 to 26 and three corners, about 26 CPU
# minutes, written to doc/drift_sweep.rst.

.PHONY: drift-sweep

drift-sweep:
	$(PYTHON) benches/logic.py --drift-sweep doc/drift_sweep.rst --jobs 3

# ==============================================================================
# Corner crossings (outside CI)
# ==============================================================================

.PHONY: crossings
crossings: netlists
	$(PYTHON) benches/crossings.py --jobs 2

# ==============================================================================
# DCO tuning plot (outside CI)
# ==============================================================================
# About 2.5 CPU minutes a corner; make -j3 runs the corners side by side.

.PHONY: dco-plot

DCO_PLOT_CORNERS := tt ss_hot ff_cold

dco-plot: $(foreach corner,$(DCO_PLOT_CORNERS),$(BUILD)/run/dco_plot_$(corner)/dco_points.json)
	$(PYTHON) benches/dco_plot.py

$(BUILD)/run/dco_plot_%/dco_points.json: netlists
	@mkdir -p $(@D)
	set -o pipefail; cd $(@D) && SIGNOFF_DIR=$(CURDIR)/$(@D) $(PYTHON) $(CURDIR)/benches/dco.py --corner $* | tee bench.out

# ==============================================================================
# Monitor over 30 mismatch seeds (outside CI)
# ==============================================================================
# About 50 to 65 CPU minutes a corner. Failed seeds are recorded, so
# the sweep goes on past a bench that exits non-zero.

.PHONY: monitor-seeds

MONITOR_SEED_CORNERS := tt ss_hot

monitor-seeds: netlists
	for corner in $(MONITOR_SEED_CORNERS); do \
	  SIGNOFF_DIR=$(CURDIR)/$(BUILD)/run/monitor_seeds_$$corner $(PYTHON) benches/monitor.py --corner $$corner \
	    --seeds 1-30 --jobs 3 --hold no --record $(BUILD)/run/monitor_seeds_$$corner.json; done
	$(PYTHON) benches/monitor.py --report $(foreach corner,$(MONITOR_SEED_CORNERS),$(BUILD)/run/monitor_seeds_$(corner).json)

# ==============================================================================
# Transient check of the DCO phase noise (outside CI)
# ==============================================================================
# The noise bench at tt, then the seeded transient check against its
# summary, about 22 CPU minutes. NOISE_CHECK_DIR holds both runs.

.PHONY: noise-check

NOISE_CHECK_DIR ?= $(CURDIR)/$(BUILD)/run/noise_check

noise-check: netlists
	@mkdir -p $(NOISE_CHECK_DIR)/noise_tt $(NOISE_CHECK_DIR)/check_tt
	set -o pipefail; SIGNOFF_DIR=$(NOISE_CHECK_DIR)/noise_tt $(PYTHON) benches/noise.py --corner tt \
	  | tee $(NOISE_CHECK_DIR)/noise_tt/bench.out
	set -o pipefail; SIGNOFF_DIR=$(NOISE_CHECK_DIR)/check_tt $(PYTHON) benches/noise_check.py --corner tt \
	  --noise-summary $(NOISE_CHECK_DIR)/noise_tt/noise_summary.json | tee $(NOISE_CHECK_DIR)/check_tt/bench.out

# ==============================================================================
# Loop with doubled wire loads (outside CI)
# ==============================================================================
# The loop bench with every wire load doubled at each corner, about 60 CPU
# minutes a corner; make -j3 runs the corners side by side. The window run
# is longer than CI's, because the limit cycle slows with the wire loads.

LOOP_WIRE2_CORNERS := tt ss_hot ff_cold
LOOP_WIRE2_WINDOW  ?= 36

.PHONY: loop-wire2 $(addprefix loop-wire2-,$(LOOP_WIRE2_CORNERS))

loop-wire2: $(addprefix loop-wire2-,$(LOOP_WIRE2_CORNERS))

$(addprefix loop-wire2-,$(LOOP_WIRE2_CORNERS)): loop-wire2-%: setup all
	@mkdir -p $(BUILD)/run/loop_wire2_$*
	set -o pipefail; cd $(BUILD)/run/loop_wire2_$* && SIGNOFF_DIR=$(CURDIR)/$(BUILD)/run/loop_wire2_$* SIGNOFF_WIRE=2 \
	  $(PYTHON) $(CURDIR)/benches/loop.py --corner $* --window $(LOOP_WIRE2_WINDOW) | tee bench.out

# ==============================================================================
# Transistor and fin counts of the analog blocks
# ==============================================================================

.PHONY: inventory

inventory: netlists
	$(PYTHON) -m bbpll.inventory --output doc/inventory.rst

# ==============================================================================
# Logic flow on ASAP7 (outside CI)
# ==============================================================================
# ORFS from synthesis to the routed GDS, under build/flow, 54 CPU minutes
# and 22 minutes of wall time on three threads (NUM_CORES=3, four when
# unset). The plot uses the klayout module of the flow's own Python.

.PHONY: flow flow-plot

FLOW_RESULTS := $(BUILD)/flow/results/asap7/bbpll_ctrl/base
FLOW_PYTHON  ?= $(or $(PYTHON_EXE),python3)

flow:
	@mkdir -p $(BUILD)/run/flow
	set -o pipefail; SIGNOFF_DIR=$(CURDIR)/$(BUILD)/run/flow $(PYTHON) benches/flow.py | tee $(BUILD)/run/flow/bench.out

flow-plot:
	$(FLOW_PYTHON) flow/plot.py $(FLOW_RESULTS)/6_final.gds doc/flow_layout.png
