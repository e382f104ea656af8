# typical.tcl -- the routed logic at the typical corner (the kit's tt, 1.80 V, 25 C), after the
# flow: its cells (every instance with a signal pin: no fill, tap or decap), their area, and its
# power from OpenSTA's default activity (vectorless: inputs toggle at 0.1 a clock) on the
# flow's extracted parasitics. openroad -exit typical.tcl with RESULTS_DIR, TT_LIB, REPORTS_DIR.
read_db      $::env(RESULTS_DIR)/6_final.odb
read_liberty $::env(TT_LIB)
read_sdc     $::env(RESULTS_DIR)/6_final.sdc
read_spef    $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

set block [ord::get_db_block]
set dbu   [$block getDbUnitsPerMicron]
set cells 0
set area  0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set signal 0
  foreach mterm [$master getMTerms] {
    if {[$mterm getSigType] in {SIGNAL CLOCK}} { set signal 1 }
  }
  if {$signal} {
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
  }
}
array set keys {}
lassign [sta::design_power [sta::parse_scene keys]] internal switching leakage total

set out [open $::env(REPORTS_DIR)/6_typical.rpt w]
puts $out [format "cells %d" $cells]
puts $out [format "area_um2 %.1f" $area]
puts $out [format "power_mw %.4f" [expr {$total * 1e3}]]
close $out
report_power > $::env(REPORTS_DIR)/6_typical_power.rpt
