#!/bin/sh
# run.sh -- the lane logic through the stock ORFS flow ($FLOW_HOME) on sky130hd, routed and
# reported: flow/run.sh [WORK]  (WORK defaults to build/flow/run; emptied first).
# Two threads (NUM_CORES=2): the machine is shared. Exits non-zero when a step fails.
# Reports read by tobra/flow_report.py, under WORK/reports/sky130hd/tobra_logic/base/:
# the detailed router's log (WORK/logs/.../5_2_route.log), 6_corners.rpt (corners.tcl, inside
# the flow's final report) and 6_typical.rpt (typical.tcl, a session of its own after the flow).
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow/run}
mkdir -p "$work"
work=$(cd "$work" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set (the ORFS flow folder)}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
rm -rf "$work"/*
orfs() {
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@"
}
# synthesis, floorplan, placement, clock tree, global and detailed routing, the final report
orfs synth floorplan place cts route
orfs "$work/logs/sky130hd/tobra_logic/base/6_report.log"
# the typical corner: cells, area and power
RESULTS_DIR="$work/results/sky130hd/tobra_logic/base" \
REPORTS_DIR="$work/reports/sky130hd/tobra_logic/base" \
TT_LIB="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib" \
  openroad -exit -no_init -threads 1 "$root/flow/typical.tcl" > "$work/typical.log" 2>&1 ||
  { tail -20 "$work/typical.log"; echo "run.sh: typical.tcl failed"; exit 1; }
