# After clock tree synthesis (POST_CTS_TCL): the port budgets now follow the built tree, so the SDC is read again
# and timing repaired against it (SKIP_CTS_REPAIR_TIMING = 1 skipped the flow's own repair, made before this).
set ::clock_tree_built 1
source $::env(CHOLA_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
