# ==============================================================================
# config.mk           OpenROAD flow setup of rhoquad_ctrl
# ==============================================================================
# flow.py sets FLOW_DESIGN_DIR (the run folder's copy of flow/ and rtl/) and
# CTRL_FILES (the CTRL_RTL list of the Makefile, without its folder).

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
export PLATFORM           = asap7
export DESIGN_NAME        = rhoquad_ctrl
export DESIGN_NICKNAME    = rhoquad_ctrl

export VERILOG_FILES      = $(foreach file,$(CTRL_FILES),$(FLOW_DESIGN_DIR)/rtl/$(file))
export SDC_FILE           = $(FLOW_DESIGN_DIR)/flow/constraint.sdc

# The medium port is an escaped identifier and the sources use packed enums
# and always_ff, so synthesis reads them with slang.
export SYNTH_HDL_FRONTEND = slang

# ------------------------------------------------------------------------------
# Cells and corners
# ------------------------------------------------------------------------------
# The whole IP is on low-threshold devices at 0.7 V, so the logic is too.
export ASAP7_USE_VT       = LVT

# Synthesis maps at the slow corner. Placement, tree and routing repair
# against both Liberty sets at once.
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------
export CORE_UTILIZATION   = 40
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.60

# ------------------------------------------------------------------------------
# Repair
# ------------------------------------------------------------------------------
# Hold is repaired 20 ps past zero because the final timing is taken on the
# extracted parasitics, which the repair before routing only estimates.
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 0
