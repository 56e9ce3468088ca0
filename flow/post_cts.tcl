# errand-bridge: after clock tree synthesis (ORFS POST_CTS_TCL). The port
# budgets count from the tree's mean arrival, so the SDC is read again with
# the tree built, then setup and hold are repaired at both corners and the
# repaired cells are legalised.
set ::clock_tree_built 1
source $::env(TRIM_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
