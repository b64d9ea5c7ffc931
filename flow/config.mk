export DESIGN_NAME = qtrim_ctrl
export PLATFORM    = ihp-sg13g2

ROOT := $(realpath $(dir $(DESIGN_CONFIG))..)

export VERILOG_FILES = $(ROOT)/rtl/qtrim_clock_gate.sv $(ROOT)/rtl/qtrim_ctrl.sv
export SDC_FILE      = $(ROOT)/flow/constraint.sdc

# the flow unsets SDC_FILE before the post-tree step, so it also goes under a name of our own
export QTRIM_SDC = $(SDC_FILE)

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# timing at both Liberty corners in every session
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# liberty fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# the free-running part of the tree switches in idle, so its buffers are the smallest
export CTS_BUF_LIST = sg13g2_buf_1

# ports are budgeted from the built tree, so timing repair runs after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(ROOT)/flow/post_cts.tcl

# tracks on the cells' own grid; the global router is set up by ROUTING_LAYER_ADJUSTMENT instead of the platform's script
export MAKE_TRACKS = $(ROOT)/flow/tracks.tcl
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# decap cells left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED   = 42
export NUM_CORES = 2
