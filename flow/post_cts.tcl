# ----------------------------------------------------------------------------
# post_cts.tcl  port delays against the tree, then timing repair
# ----------------------------------------------------------------------------
# The hook is sourced inside a proc, so the flag is set in the global
# namespace where the SDC helper looks for it.
set ::clock_tree_built 1
source $::env(TRIM_SAR_SDC)

# Loads set by the SDC count only after parasitics are estimated again
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
