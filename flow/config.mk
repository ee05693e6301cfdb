# =============================================================================
# config.mk : OpenROAD flow settings of the wake sequencer
# =============================================================================

FLOW_SOURCE := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME     = wake_sequencer
export DESIGN_NICKNAME = wake_sequencer
export PLATFORM        = sky130hd

export VERILOG_FILES = $(FLOW_SOURCE)/../rtl/wake_sequencer.sv
export SDC_FILE      = $(FLOW_SOURCE)/wake_sequencer.sdc

# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------

# vdd_bias runs from 1.62 to 1.98 V over -40 to 105 C. The slow view is ss at
# 1.60 V and -40 C, which times slower than ss at 100 C because the cells are
# in temperature inversion at this supply. The fast view is ff at 1.95 V and
# -40 C, the highest supply that the kit characterises.
HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# -----------------------------------------------------------------------------
# Floorplan and placement
# -----------------------------------------------------------------------------

export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.5

# buffer_ports otherwise picks the delay cell clkdlybuf4s15_1 for every port
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# -----------------------------------------------------------------------------
# Repair
# -----------------------------------------------------------------------------

export HOLD_SLACK_MARGIN = 0.1
