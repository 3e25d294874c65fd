# OpenROAD-flow-scripts configuration of the bias sequencer pp_seq (flow/run.sh runs it).
# The flow's own `make lvs` fails as installed, so it is not run and gates nothing.

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PP_ROOT  := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME     = pp_seq
export DESIGN_NICKNAME = pp_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(PP_ROOT)/rtl/pp_seq.sv
export SDC_FILE      = $(FLOW_DIR)/pp_seq.sdc
# SDC_FILE is unset by the time POST_CTS_TCL runs, so the hooks read it under this name
export PP_SEQ_SDC    = $(FLOW_DIR)/pp_seq.sdc

# Both Liberty corners are repaired and reported, not only the typical one
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# 50 ps over-repair of hold, so that the routed wires and the derate leave it positive
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0

# About 14 cells (24 after repair): a 100 um core is what the TopMetal power ring around it wants
export DIE_AREA  = 0 0 140.64 139.86
export CORE_AREA = 20.16 18.9 120.48 120.96
export PLACE_DENSITY = 0.65

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100
# Timing is repaired in POST_CTS_TCL, once the SDC is read again on the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# The hand-made clock gate sg13g2_lgcp_1 stays in the platform's DONT_USE_CELLS: it is marked dont_touch instead
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep_clock_gate.tcl
# global_connect skips dont_touch instances, so the gate's supply pins are connected after the grid
export POST_PDN_TCL = $(FLOW_DIR)/connect_clock_gate.tcl

# The platform's tracks miss the cells' grid (0.48 um in x, 0.42 um in y)
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fillers without decaps, placed before detailed routing so the router sees them
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl

# Per-corner slack and checks of the routed design with its parasitics, for tools/flow_report.py
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_checks.tcl

# Two threads, and a fixed router seed so that every run repeats the same figures
export NUM_CORES = 2
export OR_SEED   = 7
