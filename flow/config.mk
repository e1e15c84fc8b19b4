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

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The tree only has to balance a 2 MHz clock, and the smallest buffer takes a third off its
# power, which matters against the sequencer's current budget.
export CTS_BUF_LIST = sg13g2_buf_1

# tracks on the cells' grid
export MAKE_TRACKS = $(FLOW_DIR)tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
