# ORFS POST_CTS_TCL of ugari_ctrl (flow/config.mk sets SKIP_CTS_REPAIR_TIMING = 1): with the
# clock tree built, read the SDC again so that clocks are propagated (constraint.sdc checks
# ::clock_tree_built), then repair setup and hold at both Liberty corners on the tree's real
# latency and skew, and legalise what the repair moved or added.
set ::clock_tree_built 1
source $::env(UGARI_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
