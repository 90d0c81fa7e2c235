# Repair after the tree
# The SDC is read again once the tree exists, so the port delays count from its mean arrival.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
