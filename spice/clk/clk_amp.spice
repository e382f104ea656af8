* clk_amp.spice -- clock-lane amplifier: AC-coupled, self-biased inverters, then CMOS buffers.
* Input: rx_ls outputs of the clock lane, vo and vr near 1.2-1.5 V, vo - vr a 1 GHz near-square
* of +-0.35 to +-0.5 V with slow edges. Output: clk (in phase with vo - vr) and clkb, full CMOS swing.
* Duty (R5): vo reaches the first inverter through a MIM capacitor only, so no DC offset of the
* front end moves its crossing. The first inverter is biased at its own switching point by a
* res_high_po from output to input; no DC current flows in that resistor, so the mean of the output
* equals the mean of the input, which holds the output's duty near 50% whatever the input's level.
* vr drives an identical coupling capacitor and self-biased inverter (output unloaded), so rx_ls sees
* the same load on vo and vr and its replica leg stays matched; the clock itself is taken from vo.
* Coupling corner: Rin = Rf/(1 + A0), A0 ~10 (ac at tt: 10.3 at 100 MHz), C = 2.0 pF: 1.9 MHz (ac at tt),
* so 1 us SETTLE is ~12 time constants.
* P/N width ratio 2 in S1..S4 puts each switching point near S1's self-bias (0.87 V at tt, op).
.subckt clk_amp vo vr clk clkb vdd vss
* coupling capacitor: 32 um x 32 um MIM, 2.0 pF; 1 GHz divides by ~1% onto the ~20 fF gate node
XCc vo x sky130_fd_pr__cap_mim_m3_1 W=32.0 L=32.0 mult=1
* feedback resistor: 0.35 um x 480 um res_high_po, ~446 kohm: Rin ~41 kohm with C -> ~1.9 MHz corner
XRf y1 x vss sky130_fd_pr__res_high_po W=0.35 L=480.0 mult=1
* first inverter: Wn=1.0: gain 4.1 at 1 GHz into S2 (ac at tt), so +-0.35 V in swings y1 nearly rail to rail; ~100 uA bias
XS1n y1 x vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1p y1 x vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vr side: the same capacitor, resistor and inverter, for equal loads on vo and vr
XCr vr xr sky130_fd_pr__cap_mim_m3_1 W=32.0 L=32.0 mult=1
XRr yr xr vss sky130_fd_pr__res_high_po W=0.35 L=480.0 mult=1
XSRn yr xr vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRp yr xr vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* S2: Wn=1.0, restores the edges of S1
XS2n y2 y1 vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2p y2 y1 vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* S3: Wn=2.0, fan-out 3 to S4
XS3n y3 y2 vss vss sky130_fd_pr__nfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS3p y3 y2 vdd vdd sky130_fd_pr__pfet_01v8 W=4.0 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* clk driver: Wn=6.0: spine ~80 fF plus 8 delay-line inputs (~25 fF) and clk_div (~10 fF), fan-out ~6
XS4n clk y3 vss vss sky130_fd_pr__nfet_01v8 W=6.0 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XS4p clk y3 vdd vdd sky130_fd_pr__pfet_01v8 W=12.0 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* clkb path: always-on pass gate in place of S3's delay
XTGn y2 vdd b1 vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTGp y2 vss b1 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* clkb driver: clk_div's ckb input and its wire (~20 fF); Wn=1.0/Wp=2.7 put clkb's crossings within 13 ps of clk's at tt, 23 ps at ss_hot (clkamp bench)
XSBn clkb b1 vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSBp clkb b1 vdd vdd sky130_fd_pr__pfet_01v8 W=2.7 L=0.15 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98
* weak cross-coupled pair: pulls the clk/clkb crossings together
XK1n clkb clk vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XK1p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK2n clk clkb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XK2p clk clkb vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends clk_amp
