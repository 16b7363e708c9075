# Timing repair after the clock tree

# Read the constraints again with the tree built, so that they see the propagated clock
set ::clock_tree_built 1
source $::env(KNIT_SEQUENCER_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
