# PORT BUDGETS ON THE BUILT TREE
set ::clock_tree_built 1
source $::env(CAL_SDC)

# REPAIR AND LEGALISE
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
