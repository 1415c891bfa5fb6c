# ORFS configuration of the control logic on ihp-sg13g2, run by flow/run.sh

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export PLATFORM = ihp-sg13g2
export DESIGN_NAME = dahcorr_ctrl
export DESIGN_NICKNAME = dahcorr_ctrl
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/dahcorr_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Read again after the clock tree (post_cts.tcl), when the flow has unset SDC_FILE
export DAHCORR_SDC = $(FLOW_DIR)/constraint.sdc

# Timing at the slow and fast corners of the kit's cells
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan: about 480 cells (477 from Yosys) on 30% of the core, which routes cleanly
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Routing tracks on the cells' grid, and global routing with 30% of each layer's capacity held back
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Clock tree: the cells' fanout limit of 8 holds at the leaves and from the root
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The strobe gate (strobe_gate.tcl) keeps its function: the resizer swaps a cell only for one of
# the same footprint (also the platform's setting)
export MATCH_CELL_FOOTPRINT = 1

# Timing repair after the tree is built, with the port budgets read again (post_cts.tcl)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# Fillers without decaps, placed before detailed routing (pre_route.tcl)
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/pre_route.tcl

# Worst slack of each corner in its own report (final_slack.tcl)
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_slack.tcl
