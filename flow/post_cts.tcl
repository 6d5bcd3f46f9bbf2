# Timing repair after the tree

# Read the SDC again, so that the port budgets count from the built tree
set ::clock_tree_built 1
read_sdc $::env(FLECAL_SDC)
set_propagated_clock [all_clocks]

# Repair setup and hold at both corners
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
