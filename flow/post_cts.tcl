# PORT DELAYS FROM THE BUILT TREE
set ::clock_tree_built 1
source $::env(SEQ_SDC_FILE)

repair_timing_helper
detailed_placement
