# ------------------------------------------------------------------------------
# config.mk           ORFS configuration of the search
# ------------------------------------------------------------------------------

LOGVANE_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NAME       = sar
export PLATFORM          = ihp-sg13g2
export VERILOG_FILES     = $(LOGVANE_ROOT)/rtl/sar.sv
export SDC_FILE          = $(LOGVANE_ROOT)/flow/constraint.sdc

# ---- corners
# The platform's SLOW_LIB_FILES (1.08 V, 125 C) and FAST_LIB_FILES (1.32 V,
# -40 C) are read for these, so every repair sees both ends of the supply.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# ---- synthesis
# The clock is 32.768 kHz, so ABC maps for area.
export ABC_AREA          = 1

# ---- floorplan and placement
export CORE_UTILIZATION  = 30
export PLACE_DENSITY     = 0.60

# The pins go on the north and south edges only. On the east and west edges
# the ring's via stacks down to every rail crowd the Metal3 pins, and one
# spacing error there held detailed routing for 25 iterations.
export PLACE_PINS_ARGS   = -exclude left:* -exclude right:*

# The platform's tracks miss the cell grid (0.48 um sites, 3.78 um rows), and
# detailed routing then takes three times as long.
export MAKE_TRACKS       = $(LOGVANE_ROOT)/flow/tracks.tcl

# The platform's FASTROUTE_TCL is cleared so that the stock floorplan applies
# this adjustment to Metal2 to Metal5.
export FASTROUTE_TCL     =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# ---- clock tree
# Liberty's fanout limit of 8 holds on the clock too, at the leaves and at
# the root.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# Timing is repaired after the tree in POST_CTS_TCL instead, once the SDC is
# read again and the port delays count from the mean clock arrival. SDC_FILE
# is erased by then, so the path goes under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL      = $(LOGVANE_ROOT)/flow/post_cts.tcl
export LOGVANE_SDC       = $(SDC_FILE)

# ---- route and finish
# The decap cells are left out of the fillers.
export FILL_CELLS        = sg13g2_fill_1 sg13g2_fill_2
export POST_FINAL_REPORT_TCL = $(LOGVANE_ROOT)/flow/final_timing.tcl
