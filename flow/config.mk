# ==============================================================================
# config.mk    OpenROAD flow settings for sar_logic
# ==============================================================================

export DESIGN_NAME     = sar_logic
export DESIGN_NICKNAME = sar_logic
export PLATFORM        = ihp-sg13g2

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# ==============================================================================
# Sources
# ==============================================================================

export VERILOG_FILES      = $(ROOT_DIR)/rtl/sar_logic.sv
export SDC_FILE           = $(FLOW_DIR)sar_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# The cts step clears SDC_FILE before POST_CTS_TCL runs
export SAR_LOGIC_SDC      = $(FLOW_DIR)sar_logic.sdc

# ==============================================================================
# Liberty
# ==============================================================================

# The platform's copies predate the kit's libs.ref and differ in footprints,
# so every list points at the kit's files.
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES      = $(TYP_LIB_FILES)
export CORNERS        = slow fast

# sg13g2_lgcp_1 stays on the platform's dont-use list. The RTL instantiates
# it, and the list only keeps the resizer from choosing or resizing it.

# ==============================================================================
# Floorplan and placement
# ==============================================================================

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(FLOW_DIR)make_tracks.tcl

# Outputs are driven straight from their gates, because a port buffer costs
# 0.18 ns of the DAC controls' 0.9 ns and every load is a few fF on chip.
export BUFFER_PORTS_ARGS = -inputs

# Fillers without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# ==============================================================================
# Clock tree and repair
# ==============================================================================

# Liberty's fanout limit of 8 applies to the tree as well
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100

# No latency balancing: it put seven delay buffers ahead of the cmp_clk gate,
# which the comparator's timing pays for, and no path needs them. The larger
# buffers keep the DAC controls within their 0.9 ns.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -distance_between_buffers $(CTS_BUF_DISTANCE) \
  -sink_clustering_size $(CTS_CLUSTER_SIZE) -no_insertion_delay \
  -root_buf sg13g2_buf_8 -buf_list {sg13g2_buf_8 sg13g2_buf_16}

export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.05
export SETUP_SLACK_MARGIN     = 0.05

# ==============================================================================
# Routing
# ==============================================================================

export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl
