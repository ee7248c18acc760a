# The flow has dropped SDC_FILE by now, so the constraints come back under their own name and
# are read with the tree built, which propagates the clock.
set ::clock_tree_built 1
source $::env(MENCA_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
