TOMKEEP_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
TOMKEEP_RTL ?= $(abspath $(TOMKEEP_FLOW)/../rtl/tk_ctrl.sv)
export TOMKEEP_SDC = $(TOMKEEP_FLOW)/tk_ctrl.sdc

export DESIGN_NAME = tk_ctrl
export DESIGN_NICKNAME = tk_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(TOMKEEP_RTL)
export SDC_FILE = $(TOMKEEP_SDC)

# FLOORPLAN
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(TOMKEEP_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(TOMKEEP_FLOW)/fastroute.tcl

# CORNERS
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# PORTS
# Every output drives one of the macro's own drivers a few microns away, so
# the ports are left unbuffered, which saves power in every access.
export DONT_BUFFER_PORTS = 1

# CLOCK TREE
# The kit's Liberty limits fanout to 8, on the clock as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# The tree is not balanced against the clock gates' latency, and is built from
# the two smallest buffers. Balancing added delay buffers that switch in every
# cycle, while the skew that they remove only costs hold buffers on the
# calibration state, which rarely switches.
# Only the gated clock gets a tree. The free clock reaches just the first two
# RECAL stages and the clock gate, which the port drives straight, and a tree
# of three buffers on it drew 9.5 of the controller's 17.5 uW.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -distance_between_buffers $(CTS_BUF_DISTANCE) -sink_clustering_size $(CTS_CLUSTER_SIZE) \
  -sink_clustering_max_diameter 100 -no_insertion_delay -dont_use_dummy_load \
  -buf_list {sg13g2_buf_1 sg13g2_buf_2} -clk_nets cal_clk -clk_nets cal_clk

# Timing is repaired after the tree in post_cts.tcl, once the SDC has been
# read again with the clock propagated.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(TOMKEEP_FLOW)/post_cts.tcl
