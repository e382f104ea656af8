# config.mk -- the lane logic (tobra_logic, rtl/) through the stock ORFS flow on sky130hd.
# Run by flow/run.sh (make -C $FLOW_HOME DESIGN_CONFIG=<this file>); the working folders are the
# caller's WORK_HOME under build/flow/.
TOBRA := $(abspath $(dir $(DESIGN_CONFIG))..)

export DESIGN_NAME     = tobra_logic
export DESIGN_NICKNAME = tobra_logic
export PLATFORM        = sky130hd

# The package first, then the modules: read_slang reads them all at once (SystemVerilog)
export VERILOG_FILES      = $(TOBRA)/rtl/tobra_pkg.sv \
                            $(filter-out $(TOBRA)/rtl/tobra_pkg.sv,$(sort $(wildcard $(TOBRA)/rtl/*.sv)))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(TOBRA)/flow/constraint.sdc
# ABC's delay target (ps, at the typical Liberty it maps with): the ck250 period. ORFS reads it
# from the SDC only where the period is a literal
export ABC_CLOCK_PERIOD_IN_PS = 4000
# No adder map: the platform's maps every adder and counter to ripple chains of fa_1 / ha_1
# cells (~0.9 / ~0.45 ns a bit at the slow corner), which ABC can't restructure; without it the
# adders reach ABC as logic
export ADDER_MAP_FILE =

# Slow and fast corners, each past the specification's supply range (1.71-1.89 V): the kit's
# ss at 1.60 V, 100 C and ff at 1.95 V, -40 C; the flow repairs setup and hold at both
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ~24k cells, 0.26 mm2 at synthesis: a square core at 40%, placed at 55% (at 45% and 60%
# global placement ran routability passes against ~1.1 congestion: 490 CPU s)
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY    = 0.55
# Global placement neither timing- nor routability-driven: 67 CPU s against 258 (doc/flow.rst);
# the timing is repaired after the clock tree and after global routing
export GPL_TIMING_DRIVEN      = 0
export GPL_ROUTABILITY_DRIVEN = 0
# The detailed router takes the pin access that global routing computed and stored (~24
# CPU-minutes at this size) instead of computing it again; the rest are the flow's defaults
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -drc_report_iter_step 5 -verbose 1

# Repair to a margin, so that the routed design keeps positive slack after extraction
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1
# every repair starts from the worst path; past it, 5% of the violating endpoints
export TNS_END_PERCENT    = 5

# The port budgets that count from the mean clock arrival (constraint.sdc) follow the trees only
# once the SDC is read again after them: the clock tree step's own timing repair is skipped, and
# post_cts.tcl reads the SDC (TOBRA_SDC: SDC_FILE is unset by then), repairs and places
export TOBRA_SDC              = $(TOBRA)/flow/constraint.sdc
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(TOBRA)/flow/post_cts.tcl

# The final report's session also writes each corner's worst setup and hold slack (corners.tcl)
export POST_FINAL_REPORT_TCL = $(TOBRA)/flow/corners.tcl
