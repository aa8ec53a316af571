# lo_fcount through the stock ORFS flow on sky130hd, timed at the slow and fast corners
export DESIGN_NAME = lo_fcount
export PLATFORM    = sky130hd

export COUNTER_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
export COUNTER_ROOT     := $(abspath $(COUNTER_FLOW_DIR)/..)

# SystemVerilog through Yosys's read_slang
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(COUNTER_ROOT)/rtl/lo_fcount.sv
export SDC_FILE      = $(COUNTER_FLOW_DIR)/lo_fcount.sdc

# slow and fast Liberty, so that repair sees both corners
SKY130HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# Repair to 0.1 ns of slack, a margin over what the flow's two-corner session reports.
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# tie-cell padding at every legalisation
export PRE_DETAIL_PLACE_TCL = $(COUNTER_FLOW_DIR)/tie_padding.tcl
export PRE_CTS_TCL          = $(COUNTER_FLOW_DIR)/tie_padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(COUNTER_FLOW_DIR)/tie_padding.tcl
