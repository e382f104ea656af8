# corners.tcl -- run by the flow's final report (POST_FINAL_REPORT_TCL), on the routed logic with
# its extracted parasitics: the worst setup and hold slack at each of the flow's corners, one
# line a corner in 6_corners.rpt, and each corner's worst paths in 6_corners_paths.rpt.
set rpt   $::env(REPORTS_DIR)/6_corners.rpt
set paths $::env(REPORTS_DIR)/6_corners_paths.rpt
set out [open $rpt w]
foreach corner $::env(CORNERS) {
  set setup [sta::worst_slack -max -corner $corner]
  set hold  [sta::worst_slack -min -corner $corner]
  puts $out [format "corner %s setup_slack_ns %.4f hold_slack_ns %.4f" $corner $setup $hold]
}
close $out
file delete $paths
foreach corner $::env(CORNERS) {
  report_checks -path_delay max -corner $corner -format full_clock_expanded >> $paths
  report_checks -path_delay min -corner $corner -format full_clock_expanded >> $paths
}
