# Timing repair once the tree of CLK exists, with the ready loops clocked
set ::clock_tree_built 1
source $::env(LOGIC_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
