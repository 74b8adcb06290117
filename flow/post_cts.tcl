# Timing repair after the clock tree

# Read the SDC again, now with the clock propagated
set ::clock_tree_built 1
source $::env(HUNPEAK_SDC)

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
