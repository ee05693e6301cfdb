# =============================================================================
# wake_sequencer.sdc : timing constraints of the wake sequencer
# =============================================================================

set period 31.25

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------

# gated_clk gets no clock of its own. clk propagates through the integrated
# gate (dlclkp_1), so the gated flops stay on clk and the gate's enable gets
# the cell's own setup and hold checks.
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------

set inputs  [get_ports {rst_n wake}]
set outputs [get_ports {en_ref en_main en_aux ready}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 $outputs

# The enables drive bias switches rather than registers and the inputs are
# asynchronous, so half a period only bounds their delay.
set_input_delay  -clock clk -max [expr {0.5 * $period}] $inputs
set_input_delay  -clock clk -min 0                      $inputs
set_output_delay -clock clk -max [expr {0.5 * $period}] $outputs
set_output_delay -clock clk -min 0                      $outputs

# Both inputs are asynchronous to clk. wake enters a two-flop synchroniser,
# and rst_n is released with none, as wake_sequencer.sv explains. Their hold
# and removal checks are dropped, and setup and recovery stay bounded.
set_false_path -hold -from $inputs

# -----------------------------------------------------------------------------
# Derate
# -----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
