# ---------------------------------------------------------------------------
# config.mk  ORFS settings of ppf_ctrl on IHP SG13G2
# ---------------------------------------------------------------------------

CONFIG_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(CONFIG_DIR)..)

export DESIGN_NAME     = ppf_ctrl
export DESIGN_NICKNAME = ppf_ctrl
export PLATFORM        = ihp-sg13g2

# ---------------------------------------------------------------------------
# Sources
# ---------------------------------------------------------------------------

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(PROJECT_DIR)/rtl/ppf_band.sv $(PROJECT_DIR)/rtl/ppf_ctrl.sv
export SDC_FILE           = $(CONFIG_DIR)constraint.sdc

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

# The Liberty lists of both corners are the platform's own (SLOW_LIB_FILES,
# FAST_LIB_FILES).
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.2

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------

# The power ring needs a core of 100 um or more, and its outer edge lies
# 16.5 um outside the core. Keep the margin at 21 um or more: at 17.3 um the
# ring's via stacks came within a Metal3 spacing of the pins at the die edge.
# The core corner sits on the routing grid and on the 3.78 um rows.
export DIE_AREA      = 0 0 150.24 150.36
export CORE_AREA     = 21.12 22.68 129.12 128.52
export PLACE_DENSITY = 0.35

# The platform's tracks miss the cells' grid. These pitches match it.
export MAKE_TRACKS   = $(CONFIG_DIR)make_tracks.tcl
export FASTROUTE_TCL = $(CONFIG_DIR)fastroute.tcl

# ---------------------------------------------------------------------------
# Clock tree
# ---------------------------------------------------------------------------

# The Liberty fanout limit of 8 holds on the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ---------------------------------------------------------------------------
# Route and finish
# ---------------------------------------------------------------------------

# The platform's filler list holds decap cells, which this kit's flow does
# not take as fill, so only the plain fillers are named.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
