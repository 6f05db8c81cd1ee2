# Paths count from this file's folder, because the flow runs from $FLOW_HOME.
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PDK_ROOT ?= /opt/pdk
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = seq
export PLATFORM = sky130hd

# SYNTHESIS
export VERILOG_FILES = $(FLOW_DIR)/../rtl/seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/seq.sdc

# CORNERS
# The stock flow times and repairs one corner unless it is given both. These are the corners
# that the sign-off tool takes for sky130hd.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# FINAL REPORT
# The hook writes the worst setup and hold slack of each corner after the final extraction.
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/seq.tcl

# The flow's `make lvs` fails as installed, so the flow stops at the GDS and no LVS is run.
