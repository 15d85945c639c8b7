# Sequencer timing repair after the clock tree

# Read the constraints again against the built tree
# The flow's own repair after the tree would keep the port budgets of the ideal clock, so it is
# skipped and done here once the ports count from the registers' clock arrival.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
estimate_parasitics -placement

# Repair setup and hold, then legalise
repair_timing_helper
detailed_placement
check_placement -verbose
