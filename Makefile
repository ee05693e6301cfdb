# =============================================================================
# Makefile : build and test targets of the unbalanced PA macro
# =============================================================================

SHELL    := bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := xschem/xschemrc
BUILD    := build

# xschemrc, Yosys and the flow read the kit from the environment.
export PDK_ROOT

# A reader piped into tee fails the recipe, and a target whose recipe fails
# is removed, so that a half-written netlist is not taken as built.
.SHELLFLAGS := -o pipefail -c
.DELETE_ON_ERROR:

CELLS := beta_reference tracking_bias main_pa aux_pa \
         main_match aux_match input_hybrid output_hybrid

SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_CORES   ?= 2

.PHONY: all netlists kit test signoff help clean

all: netlists rtl

# -----------------------------------------------------------------------------
# Kit
# -----------------------------------------------------------------------------

# Every target that reads the kit takes this as an order-only prerequisite.
kit:
	@test -d "$(PDK_ROOT)/sky130A" || { \
	    echo "PDK_ROOT is '$(PDK_ROOT)', which holds no sky130A;" \
	         "set PDK_ROOT to the folder of the SKY130 kit"; exit 1; }

# -----------------------------------------------------------------------------
# Schematic netlists
# -----------------------------------------------------------------------------

netlists: $(CELLS:%=$(BUILD)/xschem/%.spice)

# xschem exits 1 with no netlist where HOME has no .xschem folder.
$(BUILD)/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) | kit
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(@D) -N $(@F) $< > $(BUILD)/xschem/$*.log 2>&1
	@test -s $@ || { cat $(BUILD)/xschem/$*.log; exit 1; }

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

test:
	python3 -m pytest -q tests

# Each configuration is run even after one fails, as in CI.
signoff: all
	@test -n "$(SIGNOFF_CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
	    echo "=== signoff run $$config"; \
	    signoff run -j $(SIGNOFF_CORES) "$$config" || status=1; \
	done; \
	exit $$status

clean:
	rm -rf $(BUILD)

# -----------------------------------------------------------------------------
# Help
# -----------------------------------------------------------------------------

help:
	@printf '%-16s %s\n' \
	    all            "schematic netlists, sequencer, sub-PA layouts and extracted netlists" \
	    netlists       "schematic netlists from xschem" \
	    rtl            "sequencer synthesis, its transistor netlist and Icarus image" \
	    rtl-test       "sequencer testbench on the RTL" \
	    rtl-test-gates "sequencer testbench on the synthesised gates" \
	    layout         "sub-PA layouts from their Magic scripts" \
	    extracted      "extracted sub-PA netlists, identical fingers grouped" \
	    layout-plots   "layout pictures in doc/ (needs PYTHON_EXE with klayout)" \
	    flow           "sequencer through the OpenROAD flow" \
	    test           "tests of the project's own measurement code" \
	    signoff        "signoff run on every configuration in signoff/" \
	    records        "model bench at four corners, then the EVM and ACLR records" \
	    records-runs   "model bench runs alone, for records" \
	    datasheet      "characteristics tables from the last sign-off run" \
	    plots          "datasheet curves from fresh bench runs" \
	    plots-runs     "bench runs alone, for plots" \
	    clean          "remove build/" \
	    help           "this list"

-include mk/*.mk
