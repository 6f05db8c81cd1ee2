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

# OUTPUT TIMING
# b, trk_req and cmp_en must reach their pins 2 ns after the clock at the slow corner, and the
# clock tree takes 0.72 ns of that. Ports are not buffered, because the flow's port buffer is a
# delay cell (clkdlybuf4s15_1, 0.55 ns). Set flip-flops are barred, so Yosys maps b[7] and the
# synchroniser to reset flip-flops that hold the inverted value, which is 0.33 ns faster than
# dfstp_2 at the slow corner. The clock tree uses clkbuf_16 only.
export DONT_BUFFER_PORTS = 1
export DONT_USE_CELLS = sky130_fd_sc_hd__dfstp_1 sky130_fd_sc_hd__dfstp_2 sky130_fd_sc_hd__dfstp_4 \
    sky130_fd_sc_hd__dfsbp_1 sky130_fd_sc_hd__dfsbp_2 sky130_fd_sc_hd__dfbbp_1 \
    sky130_fd_sc_hd__dfbbn_1 sky130_fd_sc_hd__dfbbn_2
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_16

# FINAL REPORT
# After the final extraction the hook writes the worst setup and hold slack of each corner and
# the arrival at each analog output.
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/seq.tcl

# The flow's `make lvs` fails as installed, so the flow stops at the GDS and no LVS is run.
