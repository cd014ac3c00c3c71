# ------------------------------------------------------------------------------
# logic/logic.mk    d_cosim build and bench of the logic
# ------------------------------------------------------------------------------
LOGIC_RTL   := $(addprefix logic/rtl/,bbpll_sync.sv bbpll_edge_count.sv bbpll_regs.sv bbpll_pi_filter.sv \
               bbpll_lock_detect.sv bbpll_ref_watch.sv bbpll_dco_tables.sv bbpll_band_model.sv bbpll_sequencer.sv \
               bbpll_monitor_ctrl.sv bbpll_ctrl.sv)
LOGIC_COSIM := $(BUILD)/logic/bbpll_ctrl_cosim.so

.PHONY: logic logic-cosim logic-bench

logic: logic-cosim

logic-cosim: $(LOGIC_COSIM)

# vlnggen names the library after the first .v file and builds in the
# current folder, so the wrapper is copied in as a .v file and parsed as SV.
# The "--" keeps ngspice from taking -sv as its own option.
$(LOGIC_COSIM): $(LOGIC_RTL) logic/rtl/bbpll_ctrl_cosim.sv logic/tb/check_cosim_ports.py
	@mkdir -p $(@D)
	rm -rf $(@D)/bbpll_ctrl_cosim_obj_dir $@
	cp logic/rtl/bbpll_ctrl_cosim.sv $(@D)/bbpll_ctrl_cosim.v
	cd $(@D) && ngspice -- vlnggen -sv -Wno-fatal --top-module bbpll_ctrl_cosim \
	  $(addprefix $(CURDIR)/,$(LOGIC_RTL)) bbpll_ctrl_cosim.v > vlnggen.log 2>&1
	@test -f $@ || { tail -20 $(@D)/vlnggen.log; echo "$@: vlnggen failed"; exit 1; }
	$(PYTHON) logic/tb/check_cosim_ports.py $(@D)/bbpll_ctrl_cosim_obj_dir/Vlng.h

logic-bench:
	$(PYTHON) benches/logic.py

# ==============================================================================
# Equivalence with a gold copy of the RTL
# ==============================================================================
# The gold defaults to the committed RTL. Point EQUIV_GOLD at another folder
# holding the same files to compare against it instead.

EQUIV_GOLD ?= $(BUILD)/equiv/gold

.PHONY: equiv

equiv:
	@mkdir -p $(BUILD)/equiv
	@if [ "$(EQUIV_GOLD)" = "$(BUILD)/equiv/gold" ]; then \
	  mkdir -p $(EQUIV_GOLD) && \
	  for file in $(LOGIC_RTL); do git show HEAD:$$file > $(EQUIV_GOLD)/$$(basename $$file) || exit 1; done; \
	fi
	yosys -q -l $(BUILD)/equiv/equiv.log -p "read_slang --top bbpll_ctrl \
	  $(addprefix $(EQUIV_GOLD)/,$(notdir $(LOGIC_RTL))); design -stash gold; \
	  read_slang --top bbpll_ctrl $(LOGIC_RTL); design -stash gate; script logic/equiv.ys"
	@grep -E 'Found [0-9]+ .equiv cells|Of those cells' $(BUILD)/equiv/equiv.log
