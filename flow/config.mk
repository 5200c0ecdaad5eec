flow_folder := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
project_root := $(abspath $(flow_folder)/..)

export DESIGN_NAME = controller
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(project_root)/rtl/controller.sv
export SDC_FILE = $(flow_folder)/controller.sdc
export SYNTH_HDL_FRONTEND = slang

# SDC_FILE is unset after clock tree synthesis, so the repair step reads it under its own name
export CONTROLLER_SDC = $(flow_folder)/controller.sdc

# No port buffers: they put 0.15 ns on the trial word's way to the column and
# on the decision's way in
export DONT_BUFFER_PORTS = 1

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# The clock tree is drawn in the RTL (clock gates and buffers); the flow keeps
# its cells and clock tree synthesis leaves its nets alone
export PRE_GLOBAL_PLACE_TCL = $(flow_folder)/clock_cells.tcl
export PRE_CTS_TCL = $(flow_folder)/pre_cts.tcl

# slow and fast corners repaired together
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# timing repair after the tree, with the constraints read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(flow_folder)/post_cts.tcl

# the Liberty fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

export MAKE_TRACKS = $(flow_folder)/tracks.tcl
export FASTROUTE_TCL = $(flow_folder)/fastroute.tcl

# filler only: decaps placed before detailed routing are not clean
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
