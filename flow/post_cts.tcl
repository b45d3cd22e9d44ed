# flow/post_cts.tcl: POST_CTS_TCL of the stock flow (flow/config.mk, SKIP_CTS_REPAIR_TIMING = 1).
# With the tree built, port budgets follow its latency (`signoff help closing`): re-read the
# SDC with a propagated clock, repair setup and hold at both corners, re-legalise.
set ::clock_tree_built 1
read_sdc $::env(SAR_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
