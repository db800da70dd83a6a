# Port budgets against the built tree, then the timing repair that the CTS step skipped
set ::clock_tree_built 1
read_sdc $::env(PITAR_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
