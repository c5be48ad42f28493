# ------------------------------------------------------------------------------
# post_cts.tcl    port budgets and timing repair on the built tree
# ------------------------------------------------------------------------------

# Read the constraints again so that the port delays take a reference pin
set ::clock_tree_built 1
source $::env(FC_SDC_FILE)
estimate_parasitics -placement

repair_timing_helper
detailed_placement
check_placement -verbose
