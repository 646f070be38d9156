# ---------------------------------------------------------------------------
# config.mk : ORFS settings for the trim logic
# ---------------------------------------------------------------------------
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

# ---------------------------------------------------------------------------
# Design
# ---------------------------------------------------------------------------
export DESIGN_NAME        = trim_logic
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(abspath $(FLOW_DIR)/../rtl/trim_logic.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# The stage scripts drop SDC_FILE before CTS, so the timing repair after the tree reads it
# under a name of its own.
export TRIM_SDC           = $(FLOW_DIR)/constraint.sdc
export NUM_CORES          = 2

# Nothing in the stage metrics is judged, and they cost timing reports at every stage.
export SKIP_REPORT_METRICS    = 1

# ---------------------------------------------------------------------------
# Corners and repair
# ---------------------------------------------------------------------------
# The kit's Liberty (revision 0.1.4) replaces the platform's older copy, so that the flow repairs
# against the views that run.py times.
KIT_LIB                   = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES      = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# The repair aims past zero, because the routed design times up to 0.11 ns slower than placement
# and no second repair follows on the global route.
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN  = 0.05

# ---------------------------------------------------------------------------
# Floorplan and placement
# ---------------------------------------------------------------------------
export CORE_UTILIZATION       = 60
export PLACE_DENSITY          = 0.70
export MAKE_TRACKS            = $(FLOW_DIR)/make_tracks.tcl
export IO_CONSTRAINTS         = $(FLOW_DIR)/io_pins.tcl
export PRE_GLOBAL_PLACE_TCL   = $(FLOW_DIR)/pre_place.tcl

# ---------------------------------------------------------------------------
# Clock tree
# ---------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree too, so leaves hold 8 sinks at most.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100

# Only the main gate's net gets a tree. The pin gates drive their registers directly, and balancing
# them against the main tree would add back the latency they are there to avoid.
export CTS_ARGS               = -sink_clustering_enable -repair_clock_nets -clk_nets clock \
                                -distance_between_buffers $(CTS_BUF_DISTANCE) \
                                -sink_clustering_size $(CTS_CLUSTER_SIZE) -no_insertion_delay
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# ---------------------------------------------------------------------------
# Routing and fill
# ---------------------------------------------------------------------------
export FASTROUTE_TCL          = $(FLOW_DIR)/fastroute.tcl
export PRE_DETAIL_ROUTE_TCL   = $(FLOW_DIR)/route_pre.tcl
export POST_DETAIL_ROUTE_TCL  = $(FLOW_DIR)/route_post.tcl

# Timing is repaired once, on the built tree. A second repair on the global route would move cells
# beside the pin delay cells, which shifts the pins off their window.
export SKIP_INCREMENTAL_REPAIR = 1

export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
