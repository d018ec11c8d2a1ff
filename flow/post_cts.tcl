# The port delays are taken again against the built tree before the repair.
set ::clock_tree_built 1
source $::env(SKALDER_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
