# ------------------------------------------------------------------------------
# post_cts.tcl        Timing repair on the built clock tree
# ------------------------------------------------------------------------------

# ---- port delays from the mean clock arrival
set ::clock_tree_built 1
read_sdc $::env(LOGVANE_SDC)

# ---- repair and legalise
repair_timing_helper
detailed_placement
check_placement -verbose
