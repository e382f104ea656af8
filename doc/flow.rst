The logic through the stock OpenROAD flow
=========================================

``flow/run.sh`` runs ``tobra_logic`` (``rtl/``) through the ORFS flow of this machine
(``$FLOW_HOME``, its sky130hd platform, unchanged): Yosys with ``read_slang``, floorplan,
placement, clock tree, global and detailed routing, and the final report with OpenRCX extraction.
``flow/config.mk`` is the design's configuration and ``flow/constraint.sdc`` its constraints;
``flow/corners.tcl`` (run inside the flow's final report) writes each corner's worst setup and
hold slack, and ``flow/typical.tcl`` (a session of its own after the flow) the cells, their area
and the power at the typical corner. ``make flow`` runs it in ``build/flow/run`` and ``tobra/flow_report.py`` prints the figures.
The bench ``flow`` (the same command) is not in ``signoff/tobra.toml`` yet: one run takes over
62 CPU-minutes and the logic misses setup (``signoff/pending``), so CI runs neither. The
flow runs with two threads (``NUM_CORES=2``).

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

One run at 9b11a4a (``flow/run.sh`` outside signoff, two threads, the machine shared), CPU
seconds (user + system) by step: synthesis 170, floorplan 60, placement 780 (global placement
533, in routability passes against ~1.05-1.18 congestion), clock tree with its timing repair 564,
global routing with its pin access and repair 2,159 and still repairing when the run was ended
(58 minutes of wall, ~3,730 CPU s in all); detailed routing and the final report were not
reached. The repair steps (274 s of repair_timing in the clock tree's step alone) work against
~2,500 setup endpoints that miss by up to 12.9 ns at the slow corner (``doc/failures.rst``); the
worst hold endpoints after the clock tree were inputs (``tx_word_i``), whose hold counts from the
ideal port clock against ~3 ns of tree latency.
