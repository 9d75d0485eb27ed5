# The constraints are read again once the tree is built, so that timing repair sees propagated
# clocks. SDC_FILE is no longer set at this stage, hence FINDER_SDC.
set ::clock_tree_built 1
read_sdc $::env(FINDER_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
