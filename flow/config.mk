export DESIGN_NAME = rx_ctrl
export PLATFORM    = ihp-sg13g2

FLOW_FOLDER := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export VERILOG_FILES      = $(sort $(wildcard $(FLOW_FOLDER)/../rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_FOLDER)/constraint.sdc
# SDC_FILE is unset by clock tree synthesis
export RX_CTRL_SDC        = $(SDC_FILE)

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.05

export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export PRE_CTS_TCL            = $(FLOW_FOLDER)/pre_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_FOLDER)/post_cts.tcl

# The repair after global routing is skipped, because its incremental reroute stopped with GRT-0116 at 14 %
# usage. The repair after the tree aims 0.2 ns above zero instead.
export SKIP_INCREMENTAL_REPAIR = 1
export SETUP_SLACK_MARGIN      = 0.2

export MAKE_TRACKS   = $(FLOW_FOLDER)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_FOLDER)/fastroute.tcl
export FILL_CELLS    = sg13g2_fill_1 sg13g2_fill_2
