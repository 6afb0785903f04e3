FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = measeg_seq
export DESIGN_NICKNAME = measeg_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/measeg_seq.sv
export SDC_FILE = $(FLOW_DIR)/measeg_seq.sdc

# CORNERS
# The stock flow repairs one corner unless it is given both, so it times the
# kit's own slow and fast Liberty, the same views that the bench reads.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too, at the leaves and at the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cells' grid, which slows detailed routing.
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# RUN TIME
export NUM_CORES ?= 2
