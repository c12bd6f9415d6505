# ports are timed against the built tree, so the sdc is read again before timing is repaired
set ::clock_tree_built 1
source $::env(DECODER_SDC)
repair_timing_helper
detailed_placement
