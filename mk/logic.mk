# =============================================================================
# logic.mk : wake sequencer synthesis, netlists and testbench
# =============================================================================

RTL_BUILD       := $(BUILD)/rtl
HD_REF          := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
HD_VERILOG      := $(HD_REF)/verilog/primitives.v $(HD_REF)/verilog/sky130_fd_sc_hd.v
HD_SPICE        := $(HD_REF)/spice/sky130_fd_sc_hd.spice
IVERILOG        := iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=
SEQUENCER_PORTS := clk rst_n wake en_ref en_main en_aux ready vdd_bias vss

.PHONY: rtl rtl-test rtl-test-gates

rtl: $(RTL_BUILD)/wake_sequencer.v $(RTL_BUILD)/wake_sequencer.spice \
     $(RTL_BUILD)/wake_sequencer.vvp

# -----------------------------------------------------------------------------
# Synthesis
# -----------------------------------------------------------------------------

# abc hangs with a long TMPDIR, so Yosys gets /tmp.
$(RTL_BUILD)/wake_sequencer.v $(RTL_BUILD)/wake_sequencer.json &: \
        rtl/wake_sequencer.sv rtl/synth.tcl | kit
	@mkdir -p $(RTL_BUILD)
	TMPDIR=/tmp PDK_ROOT=$(PDK_ROOT) RTL_BUILD=$(RTL_BUILD) \
	    yosys -q -l $(RTL_BUILD)/yosys.log -c rtl/synth.tcl

$(RTL_BUILD)/wake_sequencer.spice: $(RTL_BUILD)/wake_sequencer.json rtl/netlist_to_spice.py | kit
	python3 rtl/netlist_to_spice.py $< $(HD_SPICE) $@ \
	    --ports "$(SEQUENCER_PORTS)" --generated-by "make rtl"

# -----------------------------------------------------------------------------
# Icarus images
# -----------------------------------------------------------------------------

# d_cosim takes the first root module's ports, so the image has one root.
$(RTL_BUILD)/wake_sequencer.vvp: rtl/wake_sequencer.sv | kit
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -s wake_sequencer -o $@ $(HD_VERILOG) $<

$(RTL_BUILD)/wake_sequencer_tb.vvp: rtl/wake_sequencer.sv rtl/wake_sequencer_tb.sv | kit
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -s wake_sequencer_tb -o $@ $(HD_VERILOG) $^

$(RTL_BUILD)/wake_sequencer_gates_tb.vvp: $(RTL_BUILD)/wake_sequencer.v rtl/wake_sequencer_tb.sv | kit
	$(IVERILOG) -s wake_sequencer_tb -o $@ $(HD_VERILOG) $^

# -----------------------------------------------------------------------------
# Testbench
# -----------------------------------------------------------------------------

rtl-test: $(RTL_BUILD)/wake_sequencer_tb.vvp
	vvp -n $< | tee $(RTL_BUILD)/wake_sequencer_tb.log
	@grep -qx 'failures = 0' $(RTL_BUILD)/wake_sequencer_tb.log
	@grep -qx 'reset_unknowns = 0' $(RTL_BUILD)/wake_sequencer_tb.log

rtl-test-gates: $(RTL_BUILD)/wake_sequencer_gates_tb.vvp
	vvp -n $< | tee $(RTL_BUILD)/wake_sequencer_gates_tb.log
	@grep -qx 'failures = 0' $(RTL_BUILD)/wake_sequencer_gates_tb.log
	@grep -qx 'reset_unknowns = 0' $(RTL_BUILD)/wake_sequencer_gates_tb.log

# -----------------------------------------------------------------------------
# Default build
# -----------------------------------------------------------------------------

all: rtl
