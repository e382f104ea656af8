# post_cts.tcl -- run by the flow's clock tree step after the trees are built (POST_CTS_TCL, with
# SKIP_CTS_REPAIR_TIMING = 1): the SDC again, now that at_mean_arrival sees the trees, then the
# timing repair and detailed placement that the step would have run. TOBRA_SDC is the SDC's
# path (SDC_FILE is unset by then).
set ::clock_tree_built 1
source $::env(TOBRA_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
