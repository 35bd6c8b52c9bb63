export DESIGN_NAME = sequencer
export PLATFORM    = ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# repair at both Liberty corners, not the typical one alone
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# sg13g2 Liberty limits fanout to 8, on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' 0.48 x 0.42 um grid, which the platform's tracks miss; global routing
# holds back 30% of each layer's capacity beside them (the platform's fastroute: 5%)
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
