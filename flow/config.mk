# ----------------------------------------------------------------------------
# config.mk  ORFS settings of the trim controller on SG13G2
# ----------------------------------------------------------------------------
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

# ============================================================================
# Design
# ============================================================================
export DESIGN_NAME             = trim_sar
export DESIGN_NICKNAME         = trim_sar
export PLATFORM                = ihp-sg13g2

export VERILOG_FILES           = $(FLOW_DIR)/../rtl/trim_sar.sv
export SYNTH_HDL_FRONTEND      = slang
export SDC_FILE                = $(FLOW_DIR)/trim_sar.sdc

# The flow unsets SDC_FILE before clock tree synthesis, so post_cts.tcl
# reads the SDC under a name of its own.
export TRIM_SAR_SDC            = $(SDC_FILE)

# ============================================================================
# Corners
# ============================================================================
export CORNERS                 = slow fast
export HOLD_SLACK_MARGIN       = 0.1

# ============================================================================
# Floorplan and placement
# ============================================================================
export CORE_UTILIZATION        = 45
export PLACE_DENSITY           = 0.60
export MAKE_TRACKS             = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL           = $(FLOW_DIR)/fastroute.tcl

# ============================================================================
# Clock tree
# ============================================================================
# Liberty caps every pin at fanout 8, the tree's leaves and root included.
export CTS_CLUSTER_SIZE        = 8
export CTS_BUF_DISTANCE        = 100

# Timing is repaired in post_cts.tcl, once the port delays have been set
# against the built tree.
export SKIP_CTS_REPAIR_TIMING  = 1
export POST_CTS_TCL            = $(FLOW_DIR)/post_cts.tcl

# ============================================================================
# Route and fill
# ============================================================================
# The flow fills after detailed routing, where decap cells' Metal1 can meet
# the wires. Only fillers are placed.
export FILL_CELLS              = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
