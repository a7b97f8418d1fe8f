# timing repair moved here from cts, so that the constraints see the built tree
set ::clock_tree_built 1
source $::env(BEDRO_SDC)
repair_timing_helper
detailed_placement
