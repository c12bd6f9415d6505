FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = decoder
export DESIGN_NICKNAME = decoder
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_DIR)../rtl/decoder.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)decoder.sdc

# the sdc is sourced again once the tree is built, and the flow has unset SDC_FILE by then
export DECODER_SDC = $(FLOW_DIR)decoder.sdc

export DIE_AREA = 0 0 80 80
export CORE_AREA = 10 10 70 70

# slow: 1.60 V at 100 C, fast: 1.95 V at -40 C, the library corners nearest the supply and temperature range
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)post_cts.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)corner_slack.tcl
