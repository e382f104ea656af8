* dly_line.spice -- per-bit clock delay line: inverter chain with 6-bit switched MOS-capacitor loads.
* in: the CK1G spine from clk_amp. out (CKd) and outb (CKdb) follow in after a delay that grows by
* one step per code (c5..c0 binary, c0 the LSB, static 0/vdd levels); code 0 the shortest.
* Budget (architecture.md, R3): range >= 850 ps at ff_cold (~1100 ps at tt), step <= 28 ps at
* ss_hot (~18 ps at tt), monotonic.
* Structure: a small input inverter (one of 8 on the spine), 16 identical loaded inverters L1..L16
* (nodes d1..d16, subcircuit dly_stage), an unloaded stage L17, then out (2 inverters, tapered) and
* outb (3 inverters, tapered), with weak cross-coupled inverters on out/outb.
* Unit cell (subcircuit dly_unit): an nfet switch (gate = code bit) from a chain node to the gate of
* a pfet MOS capacitor whose source, drain and body sit at vdd. The nfet passes 0 to ~1.2 V, where
* the pfet stays in inversion (Vgs -1.8 to -0.6 V), so the unit is near Cox*W*L over the swing it sees.
* Because the switch stops near 1.2 V, a cell delays a rising node's vdd/2 crossing ~2-3x more
* than a falling node's. So every bit has as many cells on rising as on falling nodes (odd nodes
* rise when in rises): b5 two cells on every node, b4 one on every node, b3 on d5 d6 d7 d8 d12 d13
* d14 d15, b2 on d3 d4 d10 d11, b1 on d2 and d9, and b0 is two half cells (dly_half) on d1 and d16.
* A cell also slows the next stage through its node's slope, so a cell pair on an even node then the
* next odd node slows CKd's rise more than its fall: with every pair in that order (the first cut:
* b3 on d2 d3 d6 d7 d10 d11 d14 d15, b2 on d4 d5 d12 d13, b1 on d8 d9) the duty fell ~0.15 points a
* pair at ss_hot (1.2 points at code 8, deskew bench). Now b3 and b2 have as many pairs in each
* order, and b1's two cells are apart. Each node carries 4 cells (equal load per stage, no slew
* build-up). The cells of b1..b5 are identical, so their binary weights hold in the schematic;
* b0's half cells are sized to the mean step.
* deskew bench (schematic, ss_hot / tt / ff_cold): range 1206 / 1040 / 903 ps, largest step 24.7 /
* 18.8 / 16.0 ps, monotonic; CKd rise to CKdb rise 488-513 / 498-510 / 496-503 ps over the 64 codes
* with a 50% input (the low end is ss_hot's codes 60-63, where every node is heavily loaded); power
* with its loads 0.96 / 1.02 / 1.10 mW at code 0 and 1.78 / 1.98 / 2.17 mW at code 63.

* chain stage: Wn=1.0 Wp=2.0 (~2.5 kohm) so that a unit cell gives ~17 ps at tt (budget step ~18 ps)
.subckt dly_stage a y vdd vss
XMn y a vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends dly_stage

* unit cell. switch W=0.84: on-resistance ~3.6 kohm; its RC with one unit (~30 ps) is short
* against the 500 ps half-period, so the cap is charged on every edge at every corner.
* cap W=1.0 L=1.0: ~8.4 fF (Cox ~8.4 fF/um2): mean step ~16.6 ps at tt, so 63 steps give >= 850 ps
* at ff_cold and the largest step stays under 28 ps at ss_hot
.subckt dly_unit d c vdd vss
XMs d c u vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMc vdd u vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dly_unit

* b0 half cell: switch at W/2; cap W=0.6, not 0.5: with W/2 the LSB step was 0.84x the mean
* step at ss_hot (17 ps against 20; deskew bench); W=0.6 brings it near the mean
.subckt dly_half d c vdd vss
XMs d c u vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMc vdd u vdd vdd sky130_fd_pr__pfet_01v8 W=0.6 L=1.0 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
.ends dly_half

.subckt dly_line in c0 c1 c2 c3 c4 c5 out outb vdd vss
* input: smallest inverter, 8 of them hang on the clock spine (~3 fF each of the spine's load)
XI0n n0 in vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI0p n0 in vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the 16 loaded stages and their unit cells, node by node (X<bit>_<node>_<i>)
XL1 n0 d1 vdd vss dly_stage
X5_1_0 d1 c5 vdd vss dly_unit
X5_1_1 d1 c5 vdd vss dly_unit
X4_1_2 d1 c4 vdd vss dly_unit
X0_1_3 d1 c0 vdd vss dly_half
XL2 d1 d2 vdd vss dly_stage
X5_2_0 d2 c5 vdd vss dly_unit
X5_2_1 d2 c5 vdd vss dly_unit
X4_2_2 d2 c4 vdd vss dly_unit
X1_2_3 d2 c1 vdd vss dly_unit
XL3 d2 d3 vdd vss dly_stage
X5_3_0 d3 c5 vdd vss dly_unit
X5_3_1 d3 c5 vdd vss dly_unit
X4_3_2 d3 c4 vdd vss dly_unit
X2_3_3 d3 c2 vdd vss dly_unit
XL4 d3 d4 vdd vss dly_stage
X5_4_0 d4 c5 vdd vss dly_unit
X5_4_1 d4 c5 vdd vss dly_unit
X4_4_2 d4 c4 vdd vss dly_unit
X2_4_3 d4 c2 vdd vss dly_unit
XL5 d4 d5 vdd vss dly_stage
X5_5_0 d5 c5 vdd vss dly_unit
X5_5_1 d5 c5 vdd vss dly_unit
X4_5_2 d5 c4 vdd vss dly_unit
X3_5_3 d5 c3 vdd vss dly_unit
XL6 d5 d6 vdd vss dly_stage
X5_6_0 d6 c5 vdd vss dly_unit
X5_6_1 d6 c5 vdd vss dly_unit
X4_6_2 d6 c4 vdd vss dly_unit
X3_6_3 d6 c3 vdd vss dly_unit
XL7 d6 d7 vdd vss dly_stage
X5_7_0 d7 c5 vdd vss dly_unit
X5_7_1 d7 c5 vdd vss dly_unit
X4_7_2 d7 c4 vdd vss dly_unit
X3_7_3 d7 c3 vdd vss dly_unit
XL8 d7 d8 vdd vss dly_stage
X5_8_0 d8 c5 vdd vss dly_unit
X5_8_1 d8 c5 vdd vss dly_unit
X4_8_2 d8 c4 vdd vss dly_unit
X3_8_3 d8 c3 vdd vss dly_unit
XL9 d8 d9 vdd vss dly_stage
X5_9_0 d9 c5 vdd vss dly_unit
X5_9_1 d9 c5 vdd vss dly_unit
X4_9_2 d9 c4 vdd vss dly_unit
X1_9_3 d9 c1 vdd vss dly_unit
XL10 d9 d10 vdd vss dly_stage
X5_10_0 d10 c5 vdd vss dly_unit
X5_10_1 d10 c5 vdd vss dly_unit
X4_10_2 d10 c4 vdd vss dly_unit
X2_10_3 d10 c2 vdd vss dly_unit
XL11 d10 d11 vdd vss dly_stage
X5_11_0 d11 c5 vdd vss dly_unit
X5_11_1 d11 c5 vdd vss dly_unit
X4_11_2 d11 c4 vdd vss dly_unit
X2_11_3 d11 c2 vdd vss dly_unit
XL12 d11 d12 vdd vss dly_stage
X5_12_0 d12 c5 vdd vss dly_unit
X5_12_1 d12 c5 vdd vss dly_unit
X4_12_2 d12 c4 vdd vss dly_unit
X3_12_3 d12 c3 vdd vss dly_unit
XL13 d12 d13 vdd vss dly_stage
X5_13_0 d13 c5 vdd vss dly_unit
X5_13_1 d13 c5 vdd vss dly_unit
X4_13_2 d13 c4 vdd vss dly_unit
X3_13_3 d13 c3 vdd vss dly_unit
XL14 d13 d14 vdd vss dly_stage
X5_14_0 d14 c5 vdd vss dly_unit
X5_14_1 d14 c5 vdd vss dly_unit
X4_14_2 d14 c4 vdd vss dly_unit
X3_14_3 d14 c3 vdd vss dly_unit
XL15 d14 d15 vdd vss dly_stage
X5_15_0 d15 c5 vdd vss dly_unit
X5_15_1 d15 c5 vdd vss dly_unit
X4_15_2 d15 c4 vdd vss dly_unit
X3_15_3 d15 c3 vdd vss dly_unit
XL16 d15 d16 vdd vss dly_stage
X5_16_0 d16 c5 vdd vss dly_unit
X5_16_1 d16 c5 vdd vss dly_unit
X4_16_2 d16 c4 vdd vss dly_unit
X0_16_3 d16 c0 vdd vss dly_half
* L17: unloaded stage, isolates d16 from the output stages' gates so every loaded node is alike
XL17 d16 d17 vdd vss dly_stage
* ---- outputs
* out path, first of two: drives A2 (~10 fF)
XA1n a1 d17 vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA1p a1 d17 vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* out driver: the even slicer's clock, two deser4 and deser_ld (48 um of gate, ~70 fF) plus ~50 um
* of wire. Its nfet is 2.5, not 3: CKd falls later, which puts back 1.0-1.5 points of the duty the
* loaded chain takes off (48.0-48.4% at ss_hot with 3, 49.5-49.9% with 2.5; deskew bench, codes
* 0/21/42), and through the cross-coupled pair moves CKdb's rise 5-7 ps later too
XA2n out a1 vss vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XA2p out a1 vdd vdd sky130_fd_pr__pfet_01v8 W=6.0 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* outb path: three inverters from d17, tapered, no pass gate. The odd slicer samples on CKdb's
* rise, the even one on CKd's rise, 500 +-15 ps apart (E4): CKdb rises on d17's fall, CKd falls on
* it through A1 and A2. B0 is the smallest inverter, so d17 carries next to nothing more than A1
* (a pass gate into B2 here took ~0.7 duty points off CKd at tt as B2 grew, scratch runs)
XB0n b0 d17 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XB0p b0 d17 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* B1: fan-out ~4 to B2; with B0 it sets when CKdb rises against CKd's fall
XB1n b1 b0 vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XB1p b1 b0 vdd vdd sky130_fd_pr__pfet_01v8 W=1.6 L=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
* outb driver: the odd slicer's clock, drawn: 16 um of gate and 8.9 fF of its own wiring. CKdb's
* delay grows by this driver's resistance times whatever load the deskew bench's inverter load
* leaves out, so it is sized up: with the drawn slicer in place of the bench's load CKdb rose
* ~23 ps later at n 0.8 / p 1.8 and ~7 ps later at n 3.2 / p 7.2 (tt, scratch runs)
XB2n outb b1 vss vss sky130_fd_pr__nfet_01v8 W=3.2 L=0.15 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
XB2p outb b1 vdd vdd sky130_fd_pr__pfet_01v8 W=7.2 L=0.15 nf=1 ad=2.088 as=2.088 pd=14.98 ps=14.98
* cross-coupled pair. K1 (CKd in, CKdb out) pulls CKdb up as CKd falls, so CKdb's rise leans on
* CKd's fall and less on its own load: at 4x K2 the deskew bench's worst spacing error is 0.2-1.0 ps
* lower at each corner than with K1 at K2's size. K2 stays weak: at n 0.84 / p 1.68 it held CKd's
* rise back and took ~0.6 points off CKd's duty (scratch runs)
XK1n outb out vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XK1p outb out vdd vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XK2n out outb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK2p out outb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends dly_line
