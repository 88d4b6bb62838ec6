# ------------------------------------------------------------------------------
# post_cts.tcl   Port budgets on the built tree, then timing repair
# ------------------------------------------------------------------------------

set ::clock_tree_built 1
source $::env(PLL_CTRL_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
