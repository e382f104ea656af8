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

# ---- REPORT ----------------------------------------------------------------------------------
# each corner's worst setup and hold slack after the repair (placement parasitics), as
# corners.tcl writes them for the routed logic, and each corner's worst endpoints
set out [open $::env(REPORTS_DIR)/4_cts_corners.rpt w]
foreach corner $::env(CORNERS) {
  set setup [sta::worst_slack -max -corner $corner]
  set hold  [sta::worst_slack -min -corner $corner]
  puts $out [format "corner %s setup_slack_ns %.4f hold_slack_ns %.4f" $corner $setup $hold]
}
close $out
set paths $::env(REPORTS_DIR)/4_cts_corners_paths.rpt
file delete $paths
foreach corner $::env(CORNERS) {
  report_checks -path_delay max -corner $corner -group_path_count 8 -format end >> $paths
  report_checks -path_delay min -corner $corner -group_path_count 8 -format end >> $paths
  report_checks -path_delay max -corner $corner -format full_clock_expanded >> $paths
}
