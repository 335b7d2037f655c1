FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = sylis_seq
export PLATFORM    = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/sylis_seq.sv)
export SDC_FILE      = $(FLOW_DIR)/sylis_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# abc takes its delay target in ps, and the SDC is in ns
export ABC_CLOCK_PERIOD_IN_PS = 50000

# timed at both Liberty corners, not at the platform's typical one
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib

# about 20% utilisation, wide enough for one met4 and one met5 strap of the stock grid
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.4

# margin against the change from global-route estimates to extracted wires
export HOLD_SLACK_MARGIN = 0.1

export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
