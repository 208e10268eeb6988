# ------------------------------------------------------------------------------
# config.mk : ORFS platform of the hardened row cells
# ------------------------------------------------------------------------------

# The Makefile's block rule fills PLATFORM_DIR with the kit platform's
# technology files and the library's views before the flow starts.

# ------------------------------------------------------------------------------
# Technology and library
# ------------------------------------------------------------------------------

export TECH_LEF                = $(PLATFORM_DIR)/lef/sg13g2_tech.lef
export SC_LEF                  = $(PLATFORM_DIR)/lef/bulqa.lef
export LIB_FILES               = $(PLATFORM_DIR)/lib/bulqa_typ_1p20V_25C.lib
export GDS_FILES               = $(sort $(wildcard $(PLATFORM_DIR)/gds/*.gds))
export KLAYOUT_TECH_FILE       = $(PLATFORM_DIR)/sg13g2.lyt
export RCX_RULES               = $(PLATFORM_DIR)/IHP_rcx_patterns.rules

# ------------------------------------------------------------------------------
# Rows, taps, grid and fill
# ------------------------------------------------------------------------------

export PLACE_SITE              = HardenedSite
export MAKE_TRACKS             = $(PLATFORM_DIR)/make_tracks.tcl
export TAPCELL_TCL             = $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL                 = $(PLATFORM_DIR)/pdn.tcl
export FILL_CELLS              = FILL

# ------------------------------------------------------------------------------
# Optimisation
# ------------------------------------------------------------------------------

# The library has no buffer, tie, clock buffer or diode cell yet. Every step
# that would insert one is switched off, and the resizer's remaining calls
# are replaced by the design's hooks.
export DONT_USE_CELLS          =
export DONT_BUFFER_PORTS       = 1
export SKIP_REPAIR_TIE_FANOUT  = 1
export REMOVE_ABC_BUFFERS      = 1
export GPL_TIMING_DRIVEN       = 0
export SKIP_CTS_REPAIR_TIMING  = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_ANTENNA_REPAIR     = 1

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

export IO_PLACER_V             = Metal2
export IO_PLACER_H             = Metal3
export MIN_ROUTING_LAYER       = Metal2
export MAX_ROUTING_LAYER       = Metal5
export FASTROUTE_TCL           = $(PLATFORM_DIR)/fastroute.tcl

# ------------------------------------------------------------------------------
# Supply
# ------------------------------------------------------------------------------

export PWR_NETS_VOLTAGES       = VDD 1.2
export GND_NETS_VOLTAGES       = VSS 0.0
export IR_DROP_LAYER           = Metal1
