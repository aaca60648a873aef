# ------------------------------------------------------------------------------
# post_cts.tcl  Port budgets on the built tree, then timing repair
# ------------------------------------------------------------------------------

# The stock step repairs before the port delays know the tree, so its own
# repair is skipped and done here once the SDC is read again.
set ::clock_tree_built 1
source $::env(TULIP_SDC)
repair_timing_helper
detailed_placement
