# SDC_FILE is unset at this step, so the path comes as RCTUNE_SDC.
set ::clock_tree_built 1
source $::env(RCTUNE_SDC)
repair_timing_helper
detailed_placement
