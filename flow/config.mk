# ==============================================================================
# config.mk : OpenROAD flow settings for the controller
# ==============================================================================

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)..)

export DESIGN_NAME     = wisp_ctrl
export DESIGN_NICKNAME = wisp_ctrl
export PLATFORM        = ihp-sg13g2
export NUM_CORES       = 2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(ROOT_DIR)/rtl/wisp_clock_gate.sv $(ROOT_DIR)/rtl/wisp_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)wisp_ctrl.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
# Repair runs against both library corners, so the routed design is clean at
# slow and fast alike and not at the typical corner alone. The setup margin
# keeps the comparator inputs, which settle 0.6 ns ahead of CLKC, from ending
# within a few picoseconds of their limit.

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION = 60
export PLACE_DENSITY    = 0.75
export CORE_MARGIN      = 2
export PDN_TCL          = $(FLOW_DIR)pdn.tcl

# The comparators' kit buffers at the top already drive every input, and a
# port buffer on EN only adds delay after the flip-flop.
export DONT_BUFFER_PORTS = 1

# The platform's tracks miss the cell grid, which slows the router threefold.
export MAKE_TRACKS   = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# The kit's Liberty limits every output to a fanout of 8, the tree included.

export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)post_cts.tcl

# ------------------------------------------------------------------------------
# Fill
# ------------------------------------------------------------------------------
# Decap cells are left out because they break the router's rules when placed.

export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# ------------------------------------------------------------------------------
# Pins
# ------------------------------------------------------------------------------

export IO_CONSTRAINTS = $(FLOW_DIR)io.tcl
