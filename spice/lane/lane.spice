* lane.spice -- the lane's top level: one data bit and the forwarded clock lane, as the product
* wires them. Levels above the leaf cells (a listed parent hides its children), .included by the
* benches that run the lane (tobra/lane.py, tobra/characterise.py); the benches add only sources,
* codes and control. Ports: inputs, controls, outputs, supplies. Each data bit has its own TX
* divider pair beside its ser4 trees (ser4 needs ck500 and ck250 one div2 delay after ck1g, which
* a spine shared by nine lanes would not keep: doc/failures.rst). rst_tx reaches every pair
* through rst_sync, so all of them leave reset on the same ck1g edge (review F3); the logic has
* no pair of its own: its TX word clocks are bit 0's ck250 and a div2 of it (ck125).
* Supplies, one a domain so that each one's energy is measured apart: vdd_txd (the data bit's
* TX), vdd_rxd (its RX), vdd_clk (the whole clock lane), vgrs_d / vgrs_c (the 0.25 V charge rails),
* vesd (the pads' ESD clamps and the other seven bits' loads on the spine: not this lane's energy).
* Needs spice/clk/clk_div.spice (a level, not a leaf) included before it.

* --- TX of one data bit: dividers and the two 4:1 trees (ev on ck1g high, od on ck1g low)
* rst is rst_sync's output (it falls 0.24-0.40 ns after a ck1g rise); ck250 / ck250b are the
* pair's own, for bit 0's word clocks to the logic
.subckt data_tx d0 d1 d2 d3 d4 d5 d6 d7 ck1g ck1gb rst ev od ck250 ck250b vdd vss
Xdiv1 ck1g ck1gb rst ck500 ck500b vdd vss div2
Xdiv2 ck500 ck500b rst ck250 ck250b vdd vss div2
Xser_e d0 d2 d4 d6 ck250 ck500 ck1g ev vdd vss ser4
Xser_o d1 d3 d5 d7 ck250 ck500 ck1gb od vdd vss ser4
.ends data_tx

* --- GRS transmitter to its pad: the 2:1 mux pre-driver, the flying-capacitor driver, the pad
.subckt grs_tx ev od ck1g ck1gb en pad vgrs vdd vesd vss
Xpre ev od ck1g ck1gb en gtv_a gbg_a gtl_a gtg_a gbl_a gtv_b gbg_b gtl_b gtg_b gbl_b vdd vss grs_predrv
Xdrv gtv_a gbg_a gtl_a gtg_a gbl_a gtv_b gbg_b gtl_b gtg_b gbl_b vgrs pad vss grs_driver
Cw_txw pad vss 10f $ driver to pad, ~50 um of met3 at 0.2 fF/um
Xpad pad vesd vss pad_esd
.ends grs_tx

* --- GRS receiver front end from its pad: pad, termination, level shifter (vo, vr)
.subckt grs_rx pad vo vr vdd vesd vss
Xpad pad vesd vss pad_esd
Cw_rxw pad vss 10f $ pad to front end, ~50 um of met3 at 0.2 fF/um
Xterm pad vss rx_term
Xls pad vo vr vdd vss rx_ls
.ends grs_rx

* --- clock-lane receiver after its front end: clk_amp, the spine to the eight bits, clk_div
.subckt clk_rx vo vr settle rst ck1g_rx ck500 ck250 ck125 vdd vesd vss
* clk_amp's fast-settle switch closes while the logic's SETTLE is high (settle_o)
Xamp vo vr settle ck1g_rx ck1g_rxb vdd vss clk_amp
Cw_spine ck1g_rx vss 80f $ clock spine to 8 bits, ~400 um of met2 at 0.2 fF/um
* the other seven bits' delay-line inputs: seven copies of dly_line's input inverter (0.5/1.0 um)
* on vesd, their outputs on ~50 um of met1 each (10 fF, estimate)
XSPn spl ck1g_rx vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=7
XSPp spl ck1g_rx vesd vesd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7
Cw_spl spl vss 70f $ seven inverter outputs, ~50 um of met1 each at 0.2 fF/um
Xcdiv ck1g_rx ck1g_rxb rst ck500 ck250 ck125 vdd vss clk_div
.ends clk_rx

* --- RX of one data bit: its delay line from the spine, two slicers, two 1:4 deserialisers and
* their shared load (R1, C1); e0 o0 .. e3 o3 go to the RTL gear, sampled on the ck250 rise
.subckt data_rx vo vr ck1g_rx c0 c1 c2 c3 c4 c5 te0 te1 te2 te3 te4 te5 to0 to1 to2 to3 to4 to5
+ ck250 rst align e0 o0 e1 o1 e2 o2 e3 o3 ckd ckdb qe qo vdd vss
* rx_ls's outputs to the two slicers, as layout/rx_fe.tcl draws them: vo ~109 um, vr ~72 um of
* met2 (trunk and a branch to each slicer) at 0.2 fF/um
Cw_vo vo vss 22f $ ~109 um of met2, rx_ls to both slicers (rx_fe.tcl: trunk 18.7, branches 44.9 / 45.8 um)
Cw_vr vr vss 14f $ ~72 um of met2, rx_ls to both slicers (rx_fe.tcl: trunk 18.8, branches 27.2 / 26.3 um)
Xdly ck1g_rx c0 c1 c2 c3 c4 c5 ckd ckdb vdd vss dly_line
Xsl_e vo vr ckd te0 te1 te2 te3 te4 te5 qe qeb vdd vss slicer
Xsl_o vo vr ckdb to0 to1 to2 to3 to4 to5 qo qob vdd vss slicer
Xdes_e qe ckd ld e0 e1 e2 e3 vdd vss deser4
Xdes_o qo ckd ld o0 o1 o2 o3 vdd vss deser4
Xld ckd ck250 rst align ld vdd vss deser_ld
Cw_rtl_e0 e0 vss 4f $ to the rx_gear flop, ~10 um of met1 and its D pin
Cw_rtl_o0 o0 vss 4f $ to the rx_gear flop, ~10 um of met1 and its D pin
Cw_rtl_e1 e1 vss 4f $ to the rx_gear flop, ~10 um of met1 and its D pin
Cw_rtl_o1 o1 vss 4f $ to the rx_gear flop, ~10 um of met1 and its D pin
Cw_rtl_e2 e2 vss 4f $ to the rx_gear flop, ~10 um of met1 and its D pin
Cw_rtl_o2 o2 vss 4f $ to the rx_gear flop, ~10 um of met1 and its D pin
Cw_rtl_e3 e3 vss 4f $ to the rx_gear flop, ~10 um of met1 and its D pin
Cw_rtl_o3 o3 vss 4f $ to the rx_gear flop, ~10 um of met1 and its D pin
.ends data_rx

* --- the lane: one data bit and the clock lane (ev = 1, od = 0: the line carries 1010...)
* Bench-facing nets: d0..d7 (tx_gear's outputs), ck1g/ck1gb (TX clock), rst_tx, en_tx (driver
* enable), rst_rx, align, settle (the RX logic's controls), te*/to* (slicer trims), dc* (delay
* code). Probes: pad_txd, pad_rxd, vo_d, vr_d, ckd, ckdb, ck1g_rx, ck250_rx, ck125_rx, e0..o3,
* rst_div (the synchronised TX reset), ck250_tx, ck125_tx (the TX word clocks at the logic).
.subckt lane d0 d1 d2 d3 d4 d5 d6 d7 ck1g ck1gb rst_tx en_tx rst_rx align settle
+ te0 te1 te2 te3 te4 te5 to0 to1 to2 to3 to4 to5 dc0 dc1 dc2 dc3 dc4 dc5
+ e0 o0 e1 o1 e2 o2 e3 o3 vdd_txd vdd_rxd vdd_clk vgrs_d vgrs_c vesd vss
* TX reset (F3): rst_tx through the synchroniser to every TX divider, on one ck1g edge
Xrsync ck1g ck1gb rst_tx rst_div vdd_txd vss rst_sync
Cw_rst rst_div vss 100f $ ~400 um of met2 along the eight bits' TX, ~100 um to the word-clock div2, 0.2 fF/um
* the other seven bits' divider resets: 14 div2 rst inputs (its reset inverter n 0.42 / p 0.84
* and its NOR's n 0.5 / p 2.0), on vesd like the spine's loads
XRLn rstl rst_div vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=14
XRLp rstl rst_div vesd vesd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=14
Cw_rstl rstl vss 28f $ fourteen rstb nodes (a div2's master NAND, ~2 fF each)
XNLn vss rst_div vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=14
XNLp vesd rst_div vesd vesd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=14
* data bit (bit 0: its pair gives the logic's TX word clocks)
Xtx_d d0 d1 d2 d3 d4 d5 d6 d7 ck1g ck1gb rst_div ev od ck250_t ck250b_t vdd_txd vss data_tx
* the logic's TX word clocks: ck125 = div2(ck250) on the same reset, so it starts with the
* pairs; each to the TX logic's clock root through a two-inverter buffer (first stage n 0.5 /
* p 1.0 um, ~3 fF on the divider; second n 2 / p 4 um) into ~100 um of met2 and the root's input
XWdiv ck250_t ck250b_t rst_div ck125_t ck125b_t vdd_txd vss div2
XW1n w250 ck250_t vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XW1p w250 ck250_t vdd_txd vdd_txd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW2n ck250_tx w250 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XW2p ck250_tx w250 vdd_txd vdd_txd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_tx250 ck250_tx vss 30f $ ~100 um of met2 to the TX logic's clock root (20 fF) + its input (10 fF)
XW3n w125 ck125_t vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XW3p w125 ck125_t vdd_txd vdd_txd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW4n ck125_tx w125 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XW4p ck125_tx w125 vdd_txd vdd_txd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_tx125 ck125_tx vss 30f $ ~100 um of met2 to the TX logic's clock root (20 fF) + its input (10 fF)
Xgtx_d ev od ck1g ck1gb en_tx pad_txd vgrs_d vdd_txd vesd vss grs_tx
Xch_d pad_txd pad_rxd vss chan_12mm
Xgrx_d pad_rxd vo_d vr_d vdd_rxd vesd vss grs_rx
Xrx_d vo_d vr_d ck1g_rx dc0 dc1 dc2 dc3 dc4 dc5 te0 te1 te2 te3 te4 te5 to0 to1 to2 to3 to4 to5
+ ck250_rx rst_rx align e0 o0 e1 o1 e2 o2 e3 o3 ckd ckdb qe qo vdd_rxd vss data_rx
* clock lane: its driver is enabled whenever the TX is up (en tied to its supply)
Xgtx_c vdd_clk vss ck1g ck1gb vdd_clk pad_txc vgrs_c vdd_clk vesd vss grs_tx
Xch_c pad_txc pad_rxc vss chan_12mm
Xgrx_c pad_rxc vo_c vr_c vdd_clk vesd vss grs_rx
Xclk vo_c vr_c settle rst_rx ck1g_rx ck500_rx ck250_rx ck125_rx vdd_clk vesd vss clk_rx
.ends lane
