# =============================================================================
# sta.tcl : routed timing of the wake sequencer at one corner
# =============================================================================

set corner $::env(TIMING_CORNER)
set report [open $::env(REPORTS_DIR)/timing_$corner.txt w]

# -----------------------------------------------------------------------------
# Design and constraints
# -----------------------------------------------------------------------------

# One corner to a session, so clock latencies are never mixed across corners
foreach lib $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# -----------------------------------------------------------------------------
# Structure
# -----------------------------------------------------------------------------

if { ![check_setup -verbose] } {
  error "check_setup found unconstrained or unclocked logic"
}

set gate [get_cells clock_gate]
if { ![string match sky130_fd_sc_hd__dlclkp_* [get_property $gate ref_name]] } {
  error "clock_gate is no longer an integrated clock gate"
}

# Every register, including those behind the gate, must see clk as a clock
set registers [llength [all_registers]]
set clocked   [llength [all_registers -clock clk]]
if { $registers == 0 || $clocked != $registers } {
  error "$clocked of $registers registers are clocked by clk"
}

# -----------------------------------------------------------------------------
# Slack
# -----------------------------------------------------------------------------

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_checks -to clock_gate/GATE -path_delay min_max -digits 4

puts $report "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts $report "hold_slack_ns = [format %.4f [worst_slack -min]]"
puts $report "registers = $registers"
close $report
