* dly_line.spice -- per-bit clock delay line: inverter chain with 6-bit switched MOS-capacitor loads.
* in: the CK1G spine from clk_amp. out (CKd) and outb (CKdb) follow in after a delay that grows by
* one step per code (c5..c0 binary, c0 the LSB, static 0/vdd levels); code 0 the shortest.
* Budget (architecture.md, R3): range >= 850 ps at ff_cold (~1100 ps at tt), step <= 28 ps at
* ss_hot (~18 ps at tt), monotonic; ~1.5 pJ/bit = 3 mW a bit at 2 Gb/s.
* Structure: a small input inverter (one of 8 on the spine), 16 identical loaded inverters L1..L16
* (nodes d1..d16), an unloaded stage L17, then out (2 inverters, tapered) and outb (a pass gate
* in place of one inverter, then 1 inverter), with weak cross-coupled inverters on out/outb.
* Unit cell: an nfet switch (gate = code bit) from a chain node to the gate of a pfet MOS capacitor
* whose source, drain and body sit at vdd. The nfet passes 0 to ~1.2 V, where the pfet stays in
* inversion (Vgs -1.8 to -0.6 V), so the unit is near Cox*W*L over the swing it sees.
* Because the switch stops near 1.2 V, a cell delays a rising node's vdd/2 crossing ~2-3x more
* than a falling node's. So every bit has as many cells on rising as on falling nodes (odd nodes
* rise when in rises): b5 two cells on every node, b4 one on every node, b3 on d2 d3 d6 d7 d10 d11
* d14 d15, b2 on d4 d5 d12 d13, b1 on d8 d9, and b0 is two half cells on d1 and d16 (see there). Each
* node carries 3 to 4 cells (equal load per stage, no slew build-up). The cells of b1..b5 are
* identical, so their binary weights hold in the schematic; b0's half cells are sized to the mean step.
* What the 64 codes cost: code 63 adds ~0.5 pF of switched load, ~1 mW at 1 GHz (deskew bench).
.subckt dly_line in c0 c1 c2 c3 c4 c5 out outb vdd vss
* input: smallest inverter, 8 of them hang on the clock spine (~3 fF each of the spine's load)
XI0n n0 in vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI0p n0 in vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* chain stage: Wn=1.0 Wp=2.0 (~2.5 kohm) so that a unit cell gives ~17 ps at tt (budget step ~18 ps)
XL1n d1 n0 vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL1p d1 n0 vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL2n d2 d1 vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL2p d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL3n d3 d2 vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL3p d3 d2 vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL4n d4 d3 vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL4p d4 d3 vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL5n d5 d4 vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL5p d5 d4 vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL6n d6 d5 vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL6p d6 d5 vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL7n d7 d6 vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL7p d7 d6 vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL8n d8 d7 vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL8p d8 d7 vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL9n d9 d8 vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL9p d9 d8 vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL10n d10 d9 vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL10p d10 d9 vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL11n d11 d10 vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL11p d11 d10 vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL12n d12 d11 vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL12p d12 d11 vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL13n d13 d12 vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL13p d13 d12 vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL14n d14 d13 vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL14p d14 d13 vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL15n d15 d14 vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL15p d15 d14 vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL16n d16 d15 vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL16p d16 d15 vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* L17: unloaded stage, isolates d16 from the output stages' gates so every loaded node is alike
XL17n d17 d16 vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XL17p d17 d16 vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- unit cells: X<bit>_<node>_<i>: switch nfet and pfet MOS cap
* switch W=0.84: on-resistance ~3.6 kohm; its RC with one unit (~30 ps) is short against the 500 ps half-period, so the cap is charged on every edge at every corner
* cap W=1.0 L=1.0: ~8.4 fF (Cox ~8.4 fF/um2): mean step ~16.6 ps at tt, so 63 steps give >= 850 ps at ff_cold and the largest step stays under 28 ps at ss_hot
XS5_1_0 d1 c5 u5_1_0 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC5_1_0 vdd u5_1_0 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5_1_1 d1 c5 u5_1_1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC5_1_1 vdd u5_1_1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4_1_2 d1 c4 u4_1_2 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC4_1_2 vdd u4_1_2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* b0 half cell: switch at W/2; cap W=0.6, not 0.5: with W/2 the LSB step was 0.84x the mean
* step at ss_hot (17 ps against 20; deskew bench); W=0.6 brings it near the mean
XS0_1_3 d1 c0 u0_1_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC0_1_3 vdd u0_1_3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.6 L=1.0 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XS5_2_0 d2 c5 u5_2_0 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC5_2_0 vdd u5_2_0 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5_2_1 d2 c5 u5_2_1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC5_2_1 vdd u5_2_1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4_2_2 d2 c4 u4_2_2 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC4_2_2 vdd u4_2_2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3_2_3 d2 c3 u3_2_3 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC3_2_3 vdd u3_2_3 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5_3_0 d3 c5 u5_3_0 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC5_3_0 vdd u5_3_0 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5_3_1 d3 c5 u5_3_1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC5_3_1 vdd u5_3_1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4_3_2 d3 c4 u4_3_2 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC4_3_2 vdd u4_3_2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3_3_3 d3 c3 u3_3_3 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC3_3_3 vdd u3_3_3 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5_4_0 d4 c5 u5_4_0 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC5_4_0 vdd u5_4_0 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5_4_1 d4 c5 u5_4_1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC5_4_1 vdd u5_4_1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4_4_2 d4 c4 u4_4_2 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC4_4_2 vdd u4_4_2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2_4_3 d4 c2 u2_4_3 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC2_4_3 vdd u2_4_3 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5_5_0 d5 c5 u5_5_0 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC5_5_0 vdd u5_5_0 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5_5_1 d5 c5 u5_5_1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC5_5_1 vdd u5_5_1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4_5_2 d5 c4 u4_5_2 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC4_5_2 vdd u4_5_2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2_5_3 d5 c2 u2_5_3 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC2_5_3 vdd u2_5_3 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5_6_0 d6 c5 u5_6_0 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC5_6_0 vdd u5_6_0 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5_6_1 d6 c5 u5_6_1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC5_6_1 vdd u5_6_1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4_6_2 d6 c4 u4_6_2 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC4_6_2 vdd u4_6_2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3_6_3 d6 c3 u3_6_3 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC3_6_3 vdd u3_6_3 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5_7_0 d7 c5 u5_7_0 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC5_7_0 vdd u5_7_0 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5_7_1 d7 c5 u5_7_1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC5_7_1 vdd u5_7_1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4_7_2 d7 c4 u4_7_2 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC4_7_2 vdd u4_7_2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3_7_3 d7 c3 u3_7_3 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC3_7_3 vdd u3_7_3 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5_8_0 d8 c5 u5_8_0 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC5_8_0 vdd u5_8_0 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5_8_1 d8 c5 u5_8_1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC5_8_1 vdd u5_8_1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4_8_2 d8 c4 u4_8_2 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC4_8_2 vdd u4_8_2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_8_3 d8 c1 u1_8_3 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC1_8_3 vdd u1_8_3 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5_9_0 d9 c5 u5_9_0 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC5_9_0 vdd u5_9_0 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5_9_1 d9 c5 u5_9_1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC5_9_1 vdd u5_9_1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4_9_2 d9 c4 u4_9_2 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC4_9_2 vdd u4_9_2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1_9_3 d9 c1 u1_9_3 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC1_9_3 vdd u1_9_3 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5_10_0 d10 c5 u5_10_0 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC5_10_0 vdd u5_10_0 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5_10_1 d10 c5 u5_10_1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC5_10_1 vdd u5_10_1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4_10_2 d10 c4 u4_10_2 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC4_10_2 vdd u4_10_2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3_10_3 d10 c3 u3_10_3 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC3_10_3 vdd u3_10_3 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5_11_0 d11 c5 u5_11_0 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC5_11_0 vdd u5_11_0 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5_11_1 d11 c5 u5_11_1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC5_11_1 vdd u5_11_1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4_11_2 d11 c4 u4_11_2 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC4_11_2 vdd u4_11_2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3_11_3 d11 c3 u3_11_3 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC3_11_3 vdd u3_11_3 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5_12_0 d12 c5 u5_12_0 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC5_12_0 vdd u5_12_0 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5_12_1 d12 c5 u5_12_1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC5_12_1 vdd u5_12_1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4_12_2 d12 c4 u4_12_2 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC4_12_2 vdd u4_12_2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2_12_3 d12 c2 u2_12_3 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC2_12_3 vdd u2_12_3 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5_13_0 d13 c5 u5_13_0 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC5_13_0 vdd u5_13_0 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5_13_1 d13 c5 u5_13_1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC5_13_1 vdd u5_13_1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4_13_2 d13 c4 u4_13_2 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC4_13_2 vdd u4_13_2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2_13_3 d13 c2 u2_13_3 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC2_13_3 vdd u2_13_3 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5_14_0 d14 c5 u5_14_0 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC5_14_0 vdd u5_14_0 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5_14_1 d14 c5 u5_14_1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC5_14_1 vdd u5_14_1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4_14_2 d14 c4 u4_14_2 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC4_14_2 vdd u4_14_2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3_14_3 d14 c3 u3_14_3 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC3_14_3 vdd u3_14_3 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5_15_0 d15 c5 u5_15_0 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC5_15_0 vdd u5_15_0 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5_15_1 d15 c5 u5_15_1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC5_15_1 vdd u5_15_1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4_15_2 d15 c4 u4_15_2 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC4_15_2 vdd u4_15_2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS3_15_3 d15 c3 u3_15_3 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC3_15_3 vdd u3_15_3 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5_16_0 d16 c5 u5_16_0 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC5_16_0 vdd u5_16_0 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS5_16_1 d16 c5 u5_16_1 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC5_16_1 vdd u5_16_1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS4_16_2 d16 c4 u4_16_2 vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC4_16_2 vdd u4_16_2 vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS0_16_3 d16 c0 u0_16_3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XC0_16_3 vdd u0_16_3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.6 L=1.0 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
* ---- outputs
* out path, first of two: drives A2 (~10 fF)
XA1n a1 d17 vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA1p a1 d17 vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* out driver: slicer_e clock, two deser4 and deser_ld (~30 fF) plus ~50 um of wire
XA2n out a1 vss vss sky130_fd_pr__nfet_01v8 W=3.0 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XA2p out a1 vdd vdd sky130_fd_pr__pfet_01v8 W=6.0 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* outb path: always-on pass gate standing in for A1's delay, so out and outb switch together
XTGn d17 vdd b1 vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTGp d17 vss b1 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* outb driver: odd slicer clock (~10 fF); Wn=0.8/Wp=1.8 sets out/outb skew within +-10 ps at all three corners
XB2n outb b1 vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XB2p outb b1 vdd vdd sky130_fd_pr__pfet_01v8 W=1.8 L=0.15 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
* weak cross-coupled pair: pulls the out/outb crossings together
XK1n outb out vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK1p outb out vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XK2n out outb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK2p out outb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends dly_line
