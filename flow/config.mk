# ----------------------------------------------------------------------
# config.mk  ORFS settings of serpa_rz on sg13g2_stdcell
# ----------------------------------------------------------------------
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export DESIGN_NAME            = serpa_rz
export PLATFORM               = ihp-sg13g2
export VERILOG_FILES          = $(FLOW_DIR)/../rtl/serpa_rz.sv
export SYNTH_HDL_FRONTEND     = slang
export SDC_FILE               = $(FLOW_DIR)/serpa_rz.sdc

# ORFS unsets SDC_FILE after synthesis, and the tree step reads it again.
export RZ_SDC_FILE            = $(SDC_FILE)

# corners
export CORNERS                = slow fast
export HOLD_SLACK_MARGIN      = 0.1

# floorplan and placement
export CORE_UTILIZATION       = 40
export PLACE_DENSITY          = 0.65
export MAKE_TRACKS            = $(FLOW_DIR)/tracks.tcl

# clock tree, at most 8 sinks a buffer
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# routing and finish
export FASTROUTE_TCL          = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL   = $(FLOW_DIR)/fill.tcl
export POST_FINAL_REPORT_TCL  = $(FLOW_DIR)/slack.tcl
