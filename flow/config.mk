SEQ_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SEQ_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ludpulse_seq
export PLATFORM = sky130hd

# SOURCES
export VERILOG_FILES = $(SEQ_FLOW_DIR)/../rtl/ludpulse_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQ_FLOW_DIR)/constraint.sdc
# Area mapping keeps the leakage down in power-down, and the 26 ns period leaves room for it.
# The period is given in ps here, because the flow would take the SDC's figure in ns as ps.
export ABC_AREA = 1
export ABC_CLOCK_PERIOD_IN_PS = 26455

# TIMING CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SEQ_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The SDC is read again once the clock tree exists, so that the port delays count from the registers' mean clock arrival.
# SDC_FILE is unset by the CTS step, hence the second name.
export SEQ_SDC_FILE = $(SEQ_FLOW_DIR)/constraint.sdc
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SEQ_FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export DIE_AREA = 0 0 80 80
export CORE_AREA = 10.12 10.88 69.92 68.0
export PLACE_DENSITY = 0.45

# ROUTE
export OR_SEED = 7
