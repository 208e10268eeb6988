# ------------------------------------------------------------------------------
# config.mk : ORFS design of the routed block
# ------------------------------------------------------------------------------

export PLATFORM            = ihp-sg13g2
export DESIGN_NAME         = bulqa_block

# The block is written in row cells, so synthesis is skipped.
export SYNTH_NETLIST_FILES = $(DESIGN_DIR)/bulqa_block.v
export SDC_FILE            = $(DESIGN_DIR)/bulqa_block.sdc

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Six rows of 96 sites, in margins of ten sites and twelve Metal1 tracks
export DIE_AREA            = 0 0 55.68 40.32
export CORE_AREA           = 4.80 5.04 50.88 35.28
export PLACE_DENSITY       = 0.50

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

export OR_SEED             = 1

# ------------------------------------------------------------------------------
# Hooks
# ------------------------------------------------------------------------------

export PRE_FLOORPLAN_TCL   = $(DESIGN_DIR)/keep_instances.tcl
export PRE_RESIZE_TCL      = $(DESIGN_DIR)/no_buffers.tcl
export PRE_CTS_TCL         = $(DESIGN_DIR)/no_clock.tcl
