# Port budgets follow the built tree, so the constraints are read again here and timing is repaired
# after them. CTS has unset SDC_FILE by now, so the path comes under a name of our own.
set ::clock_tree_built 1
source $::env(SHUDLX_SDC)
repair_timing_helper
detailed_placement
