* lane.spice -- the lane's top level: one data bit and the forwarded clock lane, as the product
* wires them. Levels above the leaf cells (a listed parent hides its children), .included by the
* benches that run the lane (tobra/lane.py, tobra/characterise.py); the benches add only sources,
* codes and control. Ports: inputs, controls, outputs, supplies. Each data bit has its own TX
* divider pair beside its ser4 trees (ser4 needs ck500 and ck250 one div2 delay after ck1g, which
* a spine shared by nine lanes would not keep: doc/failures.rst).
* Supplies, one a domain so that each one's energy is measured apart: vdd_txd (the data bit's
* TX), vdd_rxd (its RX), vdd_clk (the whole clock lane), vgrs_d / vgrs_c (the 0.25 V charge rails),
* vesd (the pads' ESD clamps and the other seven bits' loads on the spine: not this lane's energy).
* Needs spice/clk/clk_div.spice (a level, not a leaf) included before it.

* --- TX of one data bit: dividers and the two 4:1 trees (ev on ck1g high, od on ck1g low)
.subckt data_tx d0 d1 d2 d3 d4 d5 d6 d7 ck1g ck1gb rst ev od vdd vss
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
* code). Probes: pad_txd, pad_rxd, vo_d, vr_d, ckd, ckdb, ck1g_rx, ck250_rx, ck125_rx, e0..o3.
.subckt lane d0 d1 d2 d3 d4 d5 d6 d7 ck1g ck1gb rst_tx en_tx rst_rx align settle
+ te0 te1 te2 te3 te4 te5 to0 to1 to2 to3 to4 to5 dc0 dc1 dc2 dc3 dc4 dc5
+ e0 o0 e1 o1 e2 o2 e3 o3 vdd_txd vdd_rxd vdd_clk vgrs_d vgrs_c vesd vss
* data bit
Xtx_d d0 d1 d2 d3 d4 d5 d6 d7 ck1g ck1gb rst_tx ev od vdd_txd vss data_tx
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
