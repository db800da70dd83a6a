# Settings shared by every block. A block's config.mk sets its name, SDC and floorplan, then includes this file.
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR := $(abspath $(FLOW_DIR)/../rtl)

export PLATFORM = ihp-sg13g2
export DESIGN_NICKNAME ?= $(DESIGN_NAME)
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(RTL_DIR)/*.sv))

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# The port budgets count from the mean clock arrival, which exists only once the tree is
# built, so timing is repaired after the SDC is read again in post_cts.tcl.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export PITAR_SDC := $(SDC_FILE)

# The Liberty fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The platform's tracks miss the cells' grid, which triples the routing time, so the tracks are
# made at the layers' own pitches.
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# no decaps, so the fill is clean before detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export TNS_END_PERCENT = 100
