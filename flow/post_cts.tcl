# ---- fratail_seq: timing repair after the clock tree (ORFS POST_CTS_TCL) ----
# signoff help closing: SKIP_CTS_REPAIR_TIMING = 1, then here the SDC again with the tree built,
# repair and legalise.
set ::clock_tree_built 1
source $::env(FRATAIL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
