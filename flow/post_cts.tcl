# the flow has dropped SDC_FILE by this step, so the SDC comes in under a name of its own
set ::clock_tree_built 1
source $::env(COUNTER_SDC)

repair_timing_helper
detailed_placement
