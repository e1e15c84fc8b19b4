# peahold_seq on the stock ihp-sg13g2 flow

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)..)

export DESIGN_NAME = peahold_seq
export PLATFORM = ihp-sg13g2

# every RTL file, the d_cosim wrapper too, with the sequencer as top
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SDC_FILE = $(FLOW_DIR)peahold_seq.sdc

# slow and fast repaired together
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Clock tree on clk_control alone. clk and the count's gated clocks drive few enough sinks to go
# unbuffered, and a tree on clk would add delay buffers that run on every clock to match the
# gated latencies. The smallest buffer and clusters of 8 (Liberty's fanout limit) serve a
# 2 MHz clock.
export CTS_ARGS = -clk_nets clk_control -sink_clustering_enable -sink_clustering_size 8 \
  -distance_between_buffers 100 -buf_list sg13g2_buf_1 -repair_clock_nets -dont_use_dummy_load

# tracks on the cells' grid
export MAKE_TRACKS = $(FLOW_DIR)tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2


