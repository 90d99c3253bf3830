# ot_search through the stock OpenROAD flow on sky130hd (run by flow/run.sh)

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export DESIGN_NAME     = ot_search
export DESIGN_NICKNAME = ot_search
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/ot_search.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# The SDC is in ns and names its period through a variable, which the flow's own
# period scan cannot read, so we give ABC the 1 MHz period in ps here.
export ABC_CLOCK_PERIOD_IN_PS = 1000000

# timing corners, bracketing 1.71 to 1.89 V and 0 to 85 C
PDK_ROOT             ?= /opt/pdk
CELL_LIBS             = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# floorplan
export CORE_UTILIZATION = 55
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2

# Timing repair after the tree runs from the hook, once the SDC has been read again
# against the built tree. The hold margin covers the gap between the flow's estimate
# and the final extraction.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(WORK_HOME)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1

# per-corner slack, written beside the flow's own final report
export POST_FINAL_REPORT_TCL = $(WORK_HOME)/corner_slack.tcl

export OR_SEED = 1
