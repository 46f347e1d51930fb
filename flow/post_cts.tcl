# SDC_FILE is no longer set at this stage, so the path comes as HULVAR_SDC.
set ::clock_tree_built 1
source $::env(HULVAR_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
