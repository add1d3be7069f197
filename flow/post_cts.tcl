# TIMING REPAIR ON THE BUILT TREE
# The flow's own repair after the tree is skipped and done here instead, after the SDC is read again with
# the tree in place. SDC_FILE is no longer set at this stage, so the path comes in HUTQAL_SDC.
set ::clock_tree_built 1
source $::env(HUTQAL_SDC)
estimate_parasitics -placement

repair_timing_helper

source $::env(HUTQAL_FLOW_DIR)/tie_padding.tcl
detailed_placement
check_placement -verbose
