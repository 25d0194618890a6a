# ------------------------------------------------------------------------------
#  post_cts.tcl   timing repair once the clock tree is built
# ------------------------------------------------------------------------------

# The port budgets follow the built tree, so the SDC is read again before
# repair. ORFS has cleared SDC_FILE by this step, so the path comes in
# BURST_CTRL_SDC.
set ::clock_tree_built 1
source $::env(BURST_CTRL_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
