# Post-CTS hook of the flow (POST_CTS_TCL in flow/config.mk): with the tree built, read the SDC
# again so that the port budgets count from the tree's mean arrival, then repair setup and hold
# at both corners and legalise (closing notes, "Every kit"; SKIP_CTS_REPAIR_TIMING = 1).
set ::clock_tree_built 1
source $::env(LLATUNE_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
