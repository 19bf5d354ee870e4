FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sinc3
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/sinc3.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# ABC reads the period in ps, while the flow would pass the SDC's 500 ns as is
export ABC_CLOCK_PERIOD_IN_PS = 500000

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# TIMING REPAIR
# The port budgets count from the built clock tree, so the CTS stage repairs
# timing in its own hook once the SDC has been read again. ORFS unsets SDC_FILE
# by then, so the hook reads the path from SINC3_SDC.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export SINC3_SDC = $(SDC_FILE)
