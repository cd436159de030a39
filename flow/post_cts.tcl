# Repair after the tree

# Read the constraints again with the tree built
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

# Repair setup and hold at both corners, then legalize
repair_timing_helper
detailed_placement
