# Ports are budgeted against the built tree, so the SDC is read again here
# and timing is repaired in this step instead of the stock one.
set ::clock_tree_built 1
read_sdc $::env(FSM_SDC_FILE)

repair_timing_helper
detailed_placement
check_placement -verbose
