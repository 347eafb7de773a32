# Timing repair after the clock tree

# Read the constraints again with the tree built, so that every port budget and crossing
# sees the propagated latencies, then repair and legalise.
set ::clock_tree_built 1
source $::env(YC_SDC_FILE)
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
