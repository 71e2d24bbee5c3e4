# =============================================================================
# post_cts.tcl  Timing repair once the clock tree is built (POST_CTS_TCL)
# =============================================================================
# The port budgets count from the built tree, so the SDC is read again here
# before the flow repairs setup and hold at the slow and fast corners.

set ::clock_tree_built 1
source $::env(MUDEX_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
