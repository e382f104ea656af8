The logic through the stock OpenROAD flow
=========================================

``flow/run.sh`` runs ``tobra_logic`` (``rtl/``) through the ORFS flow of this machine
(``$FLOW_HOME``, its sky130hd platform, unchanged): Yosys with ``read_slang``, floorplan,
placement, clock tree, global and detailed routing, and the final report with OpenRCX extraction.
``flow/config.mk`` is the design's configuration and ``flow/constraint.sdc`` its constraints,
read again once the clock trees are built by ``flow/post_cts.tcl`` (the clock tree step's hook,
with the step's own timing repair skipped), which then repairs the timing, places, and writes
each corner's worst slack after the repair; ``flow/corners.tcl`` (run inside the flow's final report) writes each corner's worst setup and
hold slack, and ``flow/typical.tcl`` (a session of its own after the flow) the cells, their area
and the power at the typical corner. ``make flow`` runs it in ``build/flow/run`` and ``tobra/flow_report.py`` prints the figures.
The bench ``flow`` (the same command) is not in ``signoff/tobra.toml`` yet: the routed logic
misses setup and hold at the flow's corners and one run costs well over an hour of CPU (the
sections below, ``signoff/pending``), so CI runs neither. The flow runs with two threads
(``NUM_CORES=2``).

Synthesis maps without the platform's adder map (``ADDER_MAP_FILE`` empty): that map turns every
adder and counter into ripple chains of fa_1 and ha_1 cells, ~0.9 and ~0.45 ns a bit at the slow
corner, which ABC cannot restructure. Global placement is neither timing- nor routability-driven,
and the detailed router takes the pin access that global routing stored (``DETAILED_ROUTE_ARGS``
with ``-no_pin_access``) instead of computing it again.

Corners
-------

The flow times and repairs at two corners (``CORNERS = slow fast``), each beyond the
specification's range (1.71-1.89 V, -40 to 125 C) in supply: ``slow`` is the kit's
``sky130_fd_sc_hd__ss_100C_1v60`` and ``fast`` its ``ff_n40C_1v95``. The SDC derates every cell
and net delay by 5%, early and late (``set_timing_derate -early 0.95 -late 1.05``), and the flow
repairs setup and hold to a margin of 0.1 ns (``SETUP_SLACK_MARGIN``, ``HOLD_SLACK_MARGIN``).
The final timing is on the parasitics that OpenRCX extracts from the routed layout with the
platform's rules at their nominal corner. Area, cells and power are taken at the kit's
``tt_025C_1v80``; the power is OpenSTA's vectorless estimate (every input toggling at 0.1 a
clock), not a simulation.

Clocks
------

Every clock of the logic is a port: the dividers are analog (``div2`` and ``clk_div``, see
``interfaces.rst``), so the SDC makes no clock on an inner pin.

==========  =================  ==============================================================
clock       port               why
==========  =================  ==============================================================
tx_ck250    ``tx_ck250_i``     4 ns: bit 0's TX ck250 after a two-inverter buffer; tx_gear
                               launches ``tx_d_o`` on its fall for ser4's capture on its rise
tx_ck125    ``tx_ck125_i``     generated, tx_ck250 / 2: the TX word clock, a div2 of tx_ck250
                               outside the logic; its rise follows a tx_ck250 rise by 0.1-0.4 ns
                               (source latency)
rx_ck250    ``rx_ck250_i``     4 ns: clk_div's ck250, the deserialisers' load clock; ``rx_q_i``
                               changes 1.0-3.2 ns after its rise and is taken on the next
rx_ck125    ``rx_ck125_i``     generated, rx_ck250 / 2: clk_div's ck125 (toggles on the ck250
                               rise), the RX word clock; 0.1-0.4 ns after the rx_ck250 rise
==========  =================  ==============================================================

Each ck125 is generated from its ck250 so that the paths between the two (tx_gear and rx_gear
read ck125 as a level on the ck250 fall; rx_gear's pair register feeds the ck125 words) are timed
on their real edges. The TX and RX clocks are mesochronous (the RX pair comes from the partner's
forwarded clock): every path between them goes through ``sync_bit`` or ``sync_bundle``, so the
SDC bounds each crossing by one word (``set_max_delay 8 -ignore_clock_latency``) and takes no
hold check on it, in place of an asynchronous clock group that would leave the crossings
unbounded. All clocks carry 0.1 ns of setup and 0.05 ns of hold uncertainty for the forwarded
clock's jitter.

Ports
-----

``tx_d_o`` must be at ser4 1.0 ns before the tx_ck250 rise and held 1.0 ns after it (ser4's setup
and hold with the spread of the eight bits' ck250 against bit 0's). ``rx_q_i`` arrives 1.0-3.2 ns
after the rx_ck250 rise (review E1). Both count from the port clocks: ser4 takes ``tx_d_o`` on
its bit's own ck250 (its own divider pair), which reaches ``tx_ck250_i`` through a two-inverter
buffer and never passes this logic's tree, and the deserialisers launch ``rx_q_i`` on clk_div's
ck250 as it is at ``rx_ck250_i``; so the logic's trees count against ``tx_d_o`` and for
``rx_q_i``'s setup, as they do in the lane. The codes, settle and align to the analog blocks, the
words, status and register bus to and from the chiplet's logic are given half a word (4 ns) on
their ck125, counted from that clock's mean arrival at this logic's registers
(``at_mean_arrival`` of ``/opt/signoff/sdc.tcl``, ``signoff help timing``): their far ends sit on
the same word clock after a tree, not on the ideal port edge. The RX reset is timed as released
by the chiplet's reset synchroniser 0-0.5 ns after an rx_ck125 rise at that mean arrival; rx_gear's
ck250 registers take it through two ck250 flops of their own, so only those two see the port's
release. The TX reset has no recovery check (it is released with both TX clocks held low).
Inputs are driven by a buf_4 and outputs load 10 fF.

Before the trees, ``at_mean_arrival`` gives ``-clock CLOCK``; after them it names, as a
``-reference_pin``, the register nearest the mean at every corner, so the SDC is read again in
the clock tree step (``SKIP_CTS_REPAIR_TIMING = 1``, ``POST_CTS_TCL = flow/post_cts.tcl``) before
the timing repair; the later steps read the SDC that step writes, with the reference pins. On the
clock tree of cd8f4ec's run (``build/flow/try2``, its ``4_1_cts.odb``, both corners, placement
parasitics; a scratch OpenSTA session of f51cea4's SDC), the means were 3.57 ns (rx_ck125) and
3.16 ns (tx_ck125) at the slow corner, 1.54 and 1.39 ns at the fast, and ``dly_o``'s worst path
went from -3.65 ns to +0.16 ns.

OpenSTA warns that each generated ck125 has no path from its ck250 (STA-1062): the divider is
outside the logic, so the ck125 edges are ck250's divided by two with the stated source latency.

Cost
----

One run of the logic at cd8f4ec (its configuration with global placement neither timing- nor
routability-driven, the abc buffers removed at the floorplan, no last-gasp repair and no repair
after global routing; ``build/flow/try2``, two threads, the machine shared), CPU seconds (user +
system) by step: synthesis 112, floorplan 56, placement 278 (global placement 91, its
repair_design 118, detailed placement 67), clock tree with its timing repair 963 (repair_timing
406 s of wall at two threads, against 1,898 setup and 3,279 hold endpoints), global routing
1,918, of which 1,445 (24 CPU-minutes) in ``pin_access``: ~3,330 CPU s to the end of global
routing. The run was ended in the detailed router's own pin access. On that layout the detailed
router with ``-no_pin_access`` started routing at once and was stopped 30% into its first
iteration, after 4 min 45 s of wall at two threads. Global placement timing- and
routability-driven took 258 CPU s (cd8f4ec, ``build/flow/try1``). At ~24k cells after synthesis
(~27k placed with buffers, ~34k instances with the tap cells), pin access alone is twice the 12
CPU-minutes asked of a run in CI.

Where the routed logic misses
-----------------------------

Timing of that run after the clock tree and its repair, placement parasitics (not extracted),
both corners in one session: worst setup slack -3.65 ns at the slow corner (-0.20 at the fast),
worst hold slack -0.31 ns at the fast corner (-0.47 at the slow). With ideal clocks, no wires
and no buffering (OpenSTA on the synthesised netlist of cd8f4ec), every register-to-register path
meets the slow corner but tx_gear's (ck125 read as a level by 64 unbuffered muxes, -0.16 ns);
what misses comes with the clock trees, the buffering and the ports' budgets (slow corner unless
named):

* The ports are timed from the ideal port clocks, and the logic's trees are long: rx_ck125
  reaches its registers 3.1-3.9 ns after its port, tx_ck125 2.3-3.2 ns, rx_ck250 1.5-1.8 ns and
  tx_ck250 0.7-0.8 ns (run at cd8f4ec, ``build/flow/try1``). The codes, settle and align, given 4
  ns after the rx_ck125 rise, miss by up to 3.65 ns (``dly_o``, through the override's mux);
  ``rx_state_o``, ``rx_trained_o``, ``rx_word_o`` and ``reg_rdata_o`` by 2.18, 2.15, 1.21 and
  0.92 ns (try2).
* ``tx_d_o`` has 0.9 ns at this corner, launched on the ck250 fall (2 ns less the 1.0 ns before
  the rise and 0.1 ns of uncertainty), for the tree, the flop, the wire and the port: a dfrtn_1
  driving the 10 fF port alone with an ideal clock takes 0.85 ns with the 5% derate (0.98 ns
  through a buf_4), which leaves 0.05 ns for the tree (0.7-0.8 ns here) and the wire. In the
  runs: -1.11 ns (try1), -1.54 ns (try2).

  No launch that the logic can make meets it at this corner. Launch cells with no tree, clocked
  straight from ``tx_ck250_i`` (driven by a buf_4), each driving its own 10 fF port, with no wire
  at all (a scratch OpenSTA session at the slow corner with the SDC's derate and uncertainty, not
  a committed bench), slack against the 0.9 ns:

  ================================  ========  ========  =========
  launch                            1 cell    8 cells   64 cells
  ================================  ========  ========  =========
  dfrtn_1                           +0.020    -0.031    -0.297
  clkinv_16 and dfxtp_4             +0.007    -0.010    -0.124
  clkinv_16 and dfrtp_1             -0.096    -0.114    -0.231
  dfrtn_1 and a buf_4 to the port                       -0.422
  dfbbn_2                                               -0.698
  ================================  ========  ========  =========

  The 64 flops that ``tx_d_o`` needs load the port net alone past the budget (its slew slows
  every clock-to-output); with a wire to each of the 64 ports and a clock net across them the
  misses only grow. Meeting it needs the interface to change: more than 0.9 ns at ss 1.60 V
  100 C between the ck250 fall and ser4's need (ser4's 1.0 ns of setup and spread, or taking
  ``tx_d_o`` half a period later), or a slow corner nearer the specification's 1.71 V.
* The ck125 and ck250 trees are built apart and differ by ~2.2 ns on the TX side: tx_gear takes
  the ck125 word on the ck250 fall 2 ns after it is launched, and misses by 2.2-2.7 ns.
* The RX reset, timed from the port 0-0.5 ns after a ck125 rise, reaches the ck250 registers
  after the hold repair's buffers: recovery misses by 1.5-2.5 ns.
* In train_seq, the start and the phase flags enable hundreds of registers each: after
  placement their buffer trees and the state machine's depth miss by up to 3.3 ns (``ws_q``,
  ``oacc_q``, ``code_q``).
* Hold at the fast corner: the register block's inputs (``reg_wdata_i``, min 0 ns from the port
  clock against ~1 ns of tree), -0.31 ns after the repair; at the slow corner ``rx_q_i`` into
  ``rx_gear``'s capture, -0.47 ns.

Attempt 4: budgets from the mean clock arrival
----------------------------------------------

The run of f51cea4 (``build/flow/try4``, two threads, the machine shared): the ports that face
the chiplet's logic counted from the mean clock arrival, the SDC read again after the trees
(``post_cts.tcl``), train_seq's start and run flag as registers set a word ahead, rx_gear's ck250
registers released through two ck250 flops of their own. 23,707 cells at synthesis.

CPU seconds (user + system) by step: synthesis 120, floorplan 56, placement 312 (global
placement 109, its repair_design 108, detailed placement 93), clock tree with ``post_cts.tcl``'s
repair 785 (repair_timing 305 s of wall), global routing 3,258 (30 min of wall: pin access 857 s
of wall, the flow's repair after global routing 518 s of wall (the stock flow's; try2 ran without it),
and the incremental global route 67 s): 4,531 CPU s (75 CPU-minutes) to the end of global
routing, at 35,041 instances. A whole run under 15 CPU-minutes (900 s) is a fifth of that before
detailed routing starts: at the same cost an instance (~0.13 CPU s to the end of global routing)
it needs a logic of ~7k instances, or the logic cut into blocks flowed apart, and repairs that
don't work against each other (the hold repair's buffers at rx_gear's pair against the setup
repair, above).

After the clock tree and ``post_cts.tcl``'s repair (its ``4_cts_corners.rpt``, placement
parasitics, both corners in one session): worst setup slack -2.18 ns at the slow corner, +0.10
ns at the fast; worst hold slack -0.72 ns at the slow corner, -0.62 ns at the fast (try2: -3.65,
-0.20, -0.47, -0.31). The means of the word clocks on try2's tree were 3.57 ns (rx_ck125) and
3.16 ns (tx_ck125) at the slow corner. What misses, slow corner unless named (a scratch OpenSTA
session on the run's ``4_cts.odb`` and ``4_cts.sdc``, which gave -2.25 and -0.71 ns there):

* The RX outputs, from the mean: ``rx_trained_o`` -1.16 ns, ``trim_o_o`` -0.98, ``dly_o`` -0.74
  (-3.65 in try2). The TX side's ports meet (``reg_rdata_o`` +2.70, ``tx_en_o`` +2.79), and so
  does the hold of the register bus's inputs at the fast corner (+0.10).
* rx_gear's pair to the ck125 registers (``raw_o``, ``ones_o``). The pair is taken on the ck250
  rise in the middle of a ck125 period and held for two ck250 periods, so the ck125 rise that
  takes it has 4 ns of setup and 4 ns of hold; the SDC gives the timer no multicycle there, so it
  checks hold against the ck125 rise that is also a ck250 rise, with the ck125 tree ~2 ns later
  than the ck250 tree. The hold repair began at -1.83 ns (the worse corner's), put delay buffers
  into the pair's paths (on one bit's, two dlygate4sd3_1 are 2.65 ns at the slow corner) and
  ended at -0.72 ns, and those buffers make the setup miss: ``ones_o`` -2.18 ns, ``raw_o`` hold
  -0.72 (slow) and -0.62 (fast). A multicycle hold on the pair's paths (it changes only on every
  second ck250 rise), with its reason beside it, would state what the logic does; it is not in
  the SDC yet.
* tx_gear's ck125 word into the ck250 fall (2 ns), the two trees built apart: -2.18 ns; the
  repair began at -5.61.
* ``u_regs.rdata_o`` from ``reg_addr_i``: 4 ns of input budget and 5.1 ns of address decode and
  read mux at the slow corner, into a register 0.6 ns earlier than the mean: -1.81 ns.
* The RX reset at rx_gear's two ck250 reset flops: 0.5 ns after the rx_ck125 mean (3.86 ns)
  and 2.5 ns of the reset net's buffers, against the next ck250 rise 5.4 ns on: recovery -1.51
  ns. Every other register's recovery meets (+0.73 ns at ``ph_q``, +0.81 in train_seq).
* rx_gear's ``mid_q``, the pair's enable, reaches its 128 registers through a chain of
  clkbuf_1 and clkbuf_2 buffers (3.1 ns): -1.31 ns.
* ``tx_d_o``: -1.35 ns (the launch study above: no launch the logic can make meets it).

* train_seq: -1.77 ns (``oacc_q``, ``code_q``; -3.34 at ``ws_q`` in try2). Its start and run flag
  are registers of their own now; what is left is OFFSET's start, the flag ``f_off`` (``cnt1_q``
  compared for equality with the settle length and the guard), enabling the step's registers:
  4.5 ns from ``cnt1_q`` through the compare and the enable's buffers. Registering ``f_set`` and
  ``f_grd`` a word ahead (a count two words ahead compared instead) would leave one gate.

After global routing and the flow's repair there (global-routing parasitics; the step's
``5_global_route.rpt`` and metrics, the worst of both corners): worst setup slack -2.11 ns at
the slow corner (1,734 endpoints, -1,281 ns in all; ``ones_o`` -2.11, tx_gear -2.04, ``rdata_o``
-1.83, ``mid_q`` to the pair -1.43, the ck250 reset flops' recovery -1.41), worst hold slack
-0.38 ns at the fast corner (the pair to ``ones_o``; 93 endpoints) and -0.14 ns at the slow
(``rx_q_i`` into rx_gear's capture); no global-routing overflow, no antenna violation left.

The detailed router (``-no_pin_access``) took 16 min 58 s of wall and 2,018 CPU s for its
first iteration and left 19,521 violations there (12,679 shorts, 10,806 of them on met1; 3,612
metal spacing; 3,184 rechecks); the run was ended 30% into the next iteration (17,523 there)
for want of time, so neither the converged count nor the extracted timing was reached. The
whole run to there: 7,393 CPU s (123 CPU-minutes), 69 min of wall.

Every ck125-to-ck125 path also carries 0.3 ns from the generated clocks' source latency, taken
late (0.4 ns) at the launch and early (0.1 ns) at the capture of one edge: the SDC states the
div2's delay over the specification's corners, not its spread at one corner.
