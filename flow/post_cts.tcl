# port delays against the built tree, then the repair skipped in CTS
set ::clock_tree_built 1
source $::env(SELFTEST_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
