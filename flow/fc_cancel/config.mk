# ------------------------------------------------------------------------------
# config.mk    ORFS settings of fc_cancel on ihp-sg13g2
# ------------------------------------------------------------------------------

FC_DESIGN_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
FC_ROOT       := $(abspath $(FC_DESIGN_DIR)/../..)

# ==============================================================================
# Design
# ==============================================================================

export DESIGN_NAME            = fc_cancel
export DESIGN_NICKNAME        = fc_cancel
export PLATFORM               = ihp-sg13g2

export VERILOG_FILES          = $(FC_ROOT)/rtl/fc_cancel.sv
export SYNTH_HDL_FRONTEND     = slang
export SDC_FILE               = $(FC_DESIGN_DIR)/constraint.sdc

# The flow unsets SDC_FILE before clock tree synthesis, and post_cts.tcl must
# read the constraints again once the tree is built.
export FC_SDC_FILE            = $(FC_DESIGN_DIR)/constraint.sdc

# ==============================================================================
# Corners
# ==============================================================================

export CORNERS                = slow fast
export SLOW_LIB_FILES         = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES         = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ==============================================================================
# Floorplan
# ==============================================================================

# The ring of pdn.tcl lies outside the core and needs about 17 um of the margin
export DIE_AREA               = 0 0 140 140
export CORE_AREA              = 20 20 120 120

# ==============================================================================
# Clock tree and repair
# ==============================================================================

# Liberty limits every net to a fanout of 8, the clock tree included
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100

# Port budgets count from the built tree, so the repair after the tree is run
# by post_cts.tcl once the constraints have been read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FC_DESIGN_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export TNS_END_PERCENT        = 100

# ==============================================================================
# Route and finish
# ==============================================================================

# Decap cells are left out of the fill list
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED                = 1
export NUM_CORES              = 2
