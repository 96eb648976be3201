# pq_ctrl on sky130hd

FLOW_INPUTS := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_INPUTS)/..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = pq_ctrl
export PLATFORM = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_ROOT)/rtl/pq_ctrl*.sv))
export SDC_FILE = $(FLOW_INPUTS)/pq_ctrl.sdc

# Without -noabc the counters' adders are mapped to slow ripple chains on sky130hd.
export SYNTH_ARGS = -noabc

# Repair and time at both library corners. The slow one (1.60 V, 100 C) and the fast one (1.95 V,
# -40 C) lie outside the 1.71 to 1.89 V supply. The kit has no 125 C library for these cells.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.5
export OR_SEED = 1

# Map pq_ctrl_gate's OPENROAD_CLKGATE onto the kit's sky130_fd_sc_hd__dlclkp. Without the define the
# platform's map file makes it a plain wire.
export VERILOG_DEFINES = -D OPENROAD_CLKGATE

export FASTROUTE_TCL = $(FLOW_INPUTS)/fastroute.tcl

# Build the clock trees from the smaller clock buffers. The gated groups are small, and clkbuf_16
# drivers took about a twentieth of the cell area.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8
