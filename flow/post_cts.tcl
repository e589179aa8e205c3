# Repair after the clock tree

# Port budgets against the built tree
set ::clock_tree_built 1
source $::env(SEQ_SDC_FILE)

# Repair
repair_timing_helper
detailed_placement
check_placement -verbose
