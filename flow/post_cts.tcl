# the flow has unset SDC_FILE by now, so the constraints are read from a variable of their own
set ::clock_tree_built 1
source $::env(AGC_CTRL_SDC)

repair_timing_helper
detailed_placement
