# word_clk exists only once the tree is built, so the constraints are read
# again here and timing is repaired against them
set ::clock_tree_built 1
read_sdc $::env(NARVO_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
