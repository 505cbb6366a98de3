export DESIGN_NAME = sinc3
export DESIGN_NICKNAME = sinc3
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DECIMATOR_ROOT)/rtl/sinc3.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DECIMATOR_ROOT)/flow/constraint.sdc

# the flow unsets SDC_FILE before the tree is built, so the post-tree step reads it under this name
export DECIMATOR_SDC = $(DECIMATOR_ROOT)/flow/constraint.sdc

# area-led mapping, since the clock is slow
export ABC_AREA = 1

# floorplan
export CORE_UTILIZATION = 50

# repair against both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# liberty limits fanout to 8, clock tree included
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DECIMATOR_ROOT)/flow/post_cts.tcl

# the platform's tracks miss the cells' grid
export MAKE_TRACKS = $(DECIMATOR_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(DECIMATOR_ROOT)/flow/fastroute.tcl

# decap cells left out of the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
