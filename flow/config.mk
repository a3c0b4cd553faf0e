# ============================================================================
# config.mk
# Stock ORFS settings for the sequencer
# ============================================================================

HABOC_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
HABOC_ROOT := $(abspath $(HABOC_FLOW)/..)

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = haboc_seq
export PLATFORM           = ihp-sg13g2
export VERILOG_FILES      = $(HABOC_ROOT)/rtl/haboc_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(HABOC_FLOW)/haboc_seq.sdc

# ----------------------------------------------------------------------------
# Corners and repair
# ----------------------------------------------------------------------------

# Both Liberty sets come from the platform, so that repair sees both corners.
export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.60

# The platform's tracks miss the cell grid. On the site and row pitches the
# two routing steps of this block took 23 s of wall time against 52 s.
export MAKE_TRACKS        = $(HABOC_FLOW)/make_tracks.tcl

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the clock tree as well, leaves and root.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ----------------------------------------------------------------------------
# Routing and fill
# ----------------------------------------------------------------------------

export FASTROUTE_TCL      = $(HABOC_FLOW)/fastroute.tcl

# Filler goes in after detailed routing, so decap cells, which carry Metal1
# inside the row, are left out. fill_1 and fill_2 hold only the rails.
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2
