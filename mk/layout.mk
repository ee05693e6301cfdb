# =============================================================================
# layout.mk : sub-PA layouts from their Magic scripts, and their pictures
# =============================================================================

LAYOUT_BUILD := $(BUILD)/layout
LAYOUTS      := main_pa aux_pa
MAGICRC      := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LYP          := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

.PHONY: layout extracted layout-plots

layout: $(LAYOUTS:%=$(LAYOUT_BUILD)/%.gds)

extracted: $(LAYOUTS:%=$(BUILD)/merged/%.spice)

layout-plots: $(LAYOUTS:%=doc/%_layout.png)

# -----------------------------------------------------------------------------
# Layouts
# -----------------------------------------------------------------------------

# Magic keeps its console open after the script, so quit comes on stdin. A
# Tcl error stops the script before gds write, and the size test fails.
$(LAYOUT_BUILD)/%.gds: layout/%.tcl layout/draw.tcl layout/rows.tcl layout/switch.tcl | kit
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && echo "quit -noprompt" | magic -dnull -noconsole \
	    -rcfile $(MAGICRC) $(abspath $<) > $*.log 2>&1
	@test -s $@ || { cat $(LAYOUT_BUILD)/$*.log; exit 1; }

# -----------------------------------------------------------------------------
# Extracted netlists
# -----------------------------------------------------------------------------

# signoff extracts capacitance and matches the layout against the schematic.
# Its netlist holds one device a finger, and the merge writes each set of
# identical fingers once with m set to their count, so the whole-macro benches
# run at the schematic's speed on the same circuit.
$(BUILD)/merged/%.spice: $(LAYOUT_BUILD)/%.gds $(BUILD)/xschem/%.spice layout/merge_fingers.py
	signoff extract -D merged= signoff/$*.toml $*
	python3 layout/merge_fingers.py $(BUILD)/extracted/$*.spice $@

# -----------------------------------------------------------------------------
# Pictures
# -----------------------------------------------------------------------------

doc/%_layout.png: $(LAYOUT_BUILD)/%.gds layout/plot_layout.py | kit
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE must name a Python with klayout"; exit 1; }
	$(PYTHON_EXE) layout/plot_layout.py $< $@ $(LYP)

# -----------------------------------------------------------------------------
# Default build
# -----------------------------------------------------------------------------

all: layout extracted
