# Port budgets count from the built tree, so the constraints are read again
# before repair. SDC_FILE is no longer set here, so CONSTRAINTS carries the path.
set ::clock_tree_built 1
read_sdc $::env(CONSTRAINTS)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
