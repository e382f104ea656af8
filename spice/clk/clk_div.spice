* clk_div.spice -- RX clock divider of the clock lane: /2 /4 /8 of the received 1 GHz clock.
* A level, not a leaf: three div2 (spice/tx/div2.spice, a listed cell) and the spine buffers.
* ck/ckb come from clk_amp (clk, clkb). ck500 toggles on ck rise, ck250 on ck500 rise, ck125
* (the RX word clock) on ck250 rise; rst (active high, asynchronous) clears all three to 0.
* ck250 drives the eight bits' deser_ld over a ~400 um spine, ck125 the RX logic's clock root.
.subckt clk_div ck ckb rst ck500 ck250 ck125 vdd vss
X1 ck ckb rst ck500 ck500b vdd vss div2
X2 ck500 ck500b rst c250 c250b vdd vss div2
X3 c250 c250b rst c125 c125b vdd vss div2
*
* --- ck250 spine buffer: two inverters (keeps the sense of div2's q). Load: ~400 um of met2
*     spine at ~0.2 fF/um (80 fF) plus eight deser_ld ck250 inputs (~4.3 fF each): ~115 fF. The
*     second stage n 3 / p 6 um gives ~45 ps at tt; the first (n 1 / p 2 um) is a ~3 fF load
*     on div2's q, so the div2 chain keeps its own timing.
XS1n s250 c250 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1p s250 c250 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS2n ck250 s250 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS2p ck250 s250 vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Cw_spine250 ck250 0 80f $ ~400 um of met2 clock spine to 8 bits, 0.2 fF/um
Cw_ld250 ck250 0 30f $ the 7 other bits' deser_ld ck250 inputs, ~4.3 fF each (this bit's is its own)
*
* --- ck125 buffer to the RX logic's clock root: ~100 um of met2 (20 fF) and the root buffer's
*     input (~10 fF): n 2 / p 4 um after a unit-ish first stage, ~35 ps at tt
XW1n s125 c125 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XW1p s125 c125 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW2n ck125 s125 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XW2p ck125 s125 vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_root125 ck125 0 30f $ ~100 um of met2 to the RX logic's clock root (20 fF) + its input (10 fF)
.ends clk_div
