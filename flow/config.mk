# ORFS design configuration of the conversion control on ihp-sg13g2

export PLATFORM = ihp-sg13g2
export DESIGN_NAME = cerslope_ctrl
export DESIGN_NICKNAME = cerslope_ctrl

CTRL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export VERILOG_FILES = $(CTRL_ROOT)/rtl/cerslope_sync.sv $(CTRL_ROOT)/rtl/cerslope_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CTRL_ROOT)/flow/constraint.sdc

# own name for the SDC, because the flow unsets SDC_FILE before CTS
export CTRL_SDC = $(SDC_FILE)

# threads
export NUM_CORES = 2

# corners
# The platform's own slow and fast Liberty (revision 0.1.3) are kept on
# purpose. The kit's libs.ref copies are 0.1.4 and differ in footprint
# strings and pin capacitance ranges, which the flow's footprint matching reads.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(CTRL_ROOT)/flow/make_tracks.tcl

# clock tree
# Liberty's fanout limit of 8 binds the tree, so leaves get at most 8 sinks.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CTRL_ROOT)/flow/post_cts.tcl

# routing
export FASTROUTE_TCL = $(CTRL_ROOT)/flow/fastroute.tcl

# fill
# The platform's list also has decap_4 and decap_8, which are left out.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
