The logic through the stock OpenROAD flow
=========================================

``flow/run.sh`` runs ``tobra_logic`` (``rtl/``) through the ORFS flow of this machine
(``$FLOW_HOME``, its sky130hd platform, unchanged): Yosys with ``read_slang``, floorplan,
placement, clock tree, global and detailed routing, and the final report with OpenRCX extraction.
``flow/config.mk`` is the design's configuration and ``flow/constraint.sdc`` its constraints;
``flow/corners.tcl`` (run inside the flow's final report) writes each corner's worst setup and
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
after the rx_ck250 rise (review E1). The codes, settle and align to the analog blocks, the words,
status and register bus to and from the chiplet's logic are given half a word (4 ns) on their
ck125. The resets are timed as released by the chiplet's reset synchroniser 0-0.5 ns after a
ck125 rise. Inputs are driven by a buf_4 and outputs load 10 fF.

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
