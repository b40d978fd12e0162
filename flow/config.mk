# krimo_pwm through the kit's stock OpenROAD flow (make flow)

KRIMO_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME = krimo_pwm
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(KRIMO_ROOT)/rtl/krimo_pwm.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(KRIMO_ROOT)/flow/krimo_pwm.sdc

# The flow unsets SDC_FILE before CTS, so the post-CTS hook finds the
# constraints under a name of our own.
export KRIMO_SDC_FILE = $(KRIMO_ROOT)/flow/krimo_pwm.sdc

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# both corners in every repair
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# clock tree
# Liberty's fanout limit of 8 applies to the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export PRE_CTS_TCL = $(KRIMO_ROOT)/flow/pre_cts.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(KRIMO_ROOT)/flow/post_cts.tcl

# routing grid
export MAKE_TRACKS = $(KRIMO_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(KRIMO_ROOT)/flow/fastroute.tcl

# plain fillers, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
