# =============================================================================
# wake_sequencer.sdc : timing constraints of the wake sequencer
# =============================================================================

set period 31.25

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------

# The gated clock needs no clock of its own, because the clock propagates
# through the integrated gate and its enable gets the gate's setup and hold.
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

set_input_delay  -clock clk -max [expr {0.5 * $period}] $inputs
set_input_delay  -clock clk -min 0                      $inputs
set_output_delay -clock clk -max [expr {0.5 * $period}] $outputs
set_output_delay -clock clk -min 0                      $outputs

# wake is synchronised and rst_n is released while the gated flops get no
# edge, so neither has a hold or removal check.
set_false_path -hold -from $inputs

# -----------------------------------------------------------------------------
# Derate
# -----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
