# ==============================================================================
# post_cts.tcl -- timing repair once the clock tree is built
# ==============================================================================

# ORFS has unset SDC_FILE by this step, so the path comes under a name of our own
set ::clock_tree_built 1
source $::env(GODET_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
