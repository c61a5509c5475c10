# Post-CTS hook of cw_ctrl's flow: with the tree built, source the SDC again
# (port budgets move to the mean clock arrival), then repair timing at both
# corners and legalise.
set ::clock_tree_built 1
source $::env(CW_SDC_FILE)
repair_timing_helper
detailed_placement
check_placement -verbose
