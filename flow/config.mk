# ebsc_ctrl through the stock OpenROAD-flow-scripts flow on IHP SG13G2 (read by flow/run.sh as DESIGN_CONFIG).
# Settings the kit needs (`signoff help closing`, ihp-sg13g2 and every kit):
#   both corners repaired in one run (CORNERS = slow fast with both Liberty sets) with a hold margin;
#   a clock-tree cluster of 8 sinks at most (Liberty's fanout limit of 8 binds the tree) and a buffer distance;
#   tracks on the cells' grid (flow/make_tracks.tcl) and a routing layer adjustment (flow/fastroute.tcl);
#   fill cells without decap cells (decap cells break rule M1.b).
EBSC_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
export EBSC_ROOT

export DESIGN_NAME     = ebsc_ctrl
export DESIGN_NICKNAME = ebsc_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(EBSC_ROOT)/rtl/ebsc_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(EBSC_ROOT)/flow/ebsc_ctrl.sdc

# Both corners in one OpenROAD run: timing repair sees slow (setup) and fast (hold) together.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan and placement: about 700 cells; the power ring wants a core of 100 um or more.
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60

# Clock tree: 8 sinks at most per leaf, buffers every 100 um from the root.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing: Metal1-Metal5 tracks at 0.48 um (x) and 0.42 um (y), layer adjustment 0.3.
export MAKE_TRACKS   = $(EBSC_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(EBSC_ROOT)/flow/fastroute.tcl

# Fill cells only (no sg13g2_decap_*).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Per-corner worst slacks written by the flow's own final report step (reports/.../6_corners.rpt).
export POST_FINAL_REPORT_TCL = $(EBSC_ROOT)/flow/corner_report.tcl
