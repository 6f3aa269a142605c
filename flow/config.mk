# Offset-trim logic on sky130hd
TRIM_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = offset_trim
export PLATFORM    = sky130hd

export VERILOG_FILES = $(TRIM_FLOW_DIR)/../rtl/offset_trim.sv
export SDC_FILE      = $(TRIM_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.55

# repair at both sign-off corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The port delays count from the registers' mean clock arrival, which exists only once the tree is built,
# so the stock repair after the tree is skipped and flow/post_cts.tcl reads the SDC again and repairs.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TRIM_FLOW_DIR)/post_cts.tcl
export OFFSET_TRIM_SDC = $(SDC_FILE)
