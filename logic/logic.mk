# ==============================================================================
# logic.mk   sequencer views for co-simulation and kit cells
# ==============================================================================

logic_default_goal := $(.DEFAULT_GOAL)

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

SEQUENCER_FLOOR ?= 5

IVERILOG ?= iverilog
YOSYS    ?= yosys
PYTHON   ?= python3

LOGIC_BUILD     := build/logic
SEQUENCER_RTL   := logic/wake_sequencer.sv
SEQUENCER_COSIM := $(LOGIC_BUILD)/wake_sequencer_cosim.vvp
SEQUENCER_MAP   := $(LOGIC_BUILD)/wake_sequencer_mapped.v
SEQUENCER_CELLS := $(LOGIC_BUILD)/wake_sequencer_cells.spice
SEQUENCER_STAMP := $(LOGIC_BUILD)/floor

logic_need = command -v $(1) >/dev/null 2>&1 || { echo "logic.mk: $(1) not found" >&2; exit 1; }
logic_kit  = test -n "$(PDK_ROOT)" || { echo "logic.mk: PDK_ROOT is not set" >&2; exit 1; }

# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------

.PHONY: cosim cells logic_floor sequencer-test

cosim: $(SEQUENCER_COSIM)

cells: $(SEQUENCER_CELLS)

# The stamp is rewritten only when the floor changes, so both views follow it.
$(SEQUENCER_STAMP): logic_floor
	@mkdir -p $(@D)
	@echo $(SEQUENCER_FLOOR) | cmp -s - $@ || echo $(SEQUENCER_FLOOR) > $@

$(SEQUENCER_COSIM): logic/wake_sequencer_cosim.sv $(SEQUENCER_RTL) $(SEQUENCER_STAMP)
	@$(call logic_need,$(IVERILOG))
	$(IVERILOG) -g2012 -Wall -P wake_sequencer_cosim.FLOOR=$(SEQUENCER_FLOOR) \
	    -s wake_sequencer_cosim -o $@ logic/wake_sequencer_cosim.sv $(SEQUENCER_RTL)

$(SEQUENCER_MAP): scripts/sequencer_synth.tcl $(SEQUENCER_RTL) $(SEQUENCER_STAMP)
	@$(call logic_need,$(YOSYS))
	@$(logic_kit)
	TMPDIR=/tmp SEQUENCER_FLOOR=$(SEQUENCER_FLOOR) SEQUENCER_NETLIST=$@ \
	    $(YOSYS) -q -l $(LOGIC_BUILD)/wake_sequencer_synth.log -c scripts/sequencer_synth.tcl

$(SEQUENCER_CELLS): scripts/stdcell_spice.py $(SEQUENCER_MAP)
	@$(call logic_need,$(PYTHON))
	@$(logic_kit)
	$(PYTHON) scripts/stdcell_spice.py $(SEQUENCER_MAP) $@

# The testbenches run at the default FLOOR, whatever SEQUENCER_FLOOR says.
sequencer-test:
	@$(call logic_need,$(PYTHON))
	$(PYTHON) benches/sequencer.py

# An included fragment must not take the default goal of the top Makefile.
.DEFAULT_GOAL := $(logic_default_goal)
