* clk_amp.spice -- clock-lane amplifier: AC-coupled, self-biased inverters, then CMOS buffers,
* with a fast-settle switch for the logic's SETTLE phase.
* Input: rx_ls outputs of the clock lane, vo and vr near 1.2-1.5 V, vo - vr a 1 GHz near-square
* of +-0.35 to +-0.5 V with slow edges. Output: clk (in phase with vo - vr) and clkb, full CMOS swing.
* settle (active high, from train_seq's settle_o): closes ~40 kohm across the feedback resistor.
* Duty (R5): vo reaches the first inverter through a MIM capacitor only, so no DC offset of the
* front end moves its crossing. The first inverter is biased at its own switching point by a
* res_high_po from output to input; no DC current flows in that resistor, so the mean of the output
* equals the mean of the input, which holds the output's duty near 50% whatever the input's level.
* Settling (D1): when the clock lane starts, rx_ls rectifies the swing and vo's mean drops by tens
* of mV; the coupling capacitor carries that step onto x, and the self-bias loop takes it out with
* a time constant of ~Rf Cc / (1 + A), A the first inverter's large-signal gain for the mean.
* Cc = 0.25 pF (a ~15 MHz corner, 65x below the clock; nothing but the 1 GHz tone comes down this
* lane) keeps that loop to tens of ns, and while settle is high the switch below brings x near its
* running level within 20 ns.
* vr drives the same coupling capacitor and resistor and a self-biased inverter (output unloaded) of
* nearly S1's input capacitance, so rx_ls sees nearly the same load on vo and vr and its replica leg
* stays matched; the clock itself is taken from vo.
* Low supply and cold (1.71 V, -40 C, slow devices): standard devices self-biased at their switching
* point carry ~2.5 uA there (Vtn + |Vtp| nears vdd) and give no gain at 1 GHz, so S1 is on lvt devices,
* sized so that its self-bias point tracks S2's switching point over the locked corners (a few tens
* of mV above it), and S2 has a small lvt inverter beside its standard one, which carries S2 where
* the standard pair is in weak inversion and takes its switching point towards S1's there.
* P/N width ratio 2 in the standard S2..S4 puts each switching point near S1's self-bias.
.subckt clk_amp vo vr settle clk clkb vdd vss
* coupling capacitor: 11.2 um x 11.2 um MIM, 0.25 pF; 1 GHz divides by ~10-15% onto x's ~30-45 fF
* (S1's gate with its Miller part, Rf's body, the switch; estimates)
XCc vo x sky130_fd_pr__cap_mim_m3_1 W=11.2 L=11.2 mult=1
* feedback resistor: 0.35 um x 480 um res_high_po, ~446 kohm: Rin ~41 kohm with Cc -> ~15 MHz corner
XRf y1 x vss sky130_fd_pr__res_high_po W=0.35 L=480.0 mult=1
* fast-settle resistor: 0.35 um x 41.6 um res_high_po, ~40 kohm (38.6 kohm body at 929 ohm/um plus
* two ~680 ohm heads), on the x side of its pass gate, so x carries no switch junction (leakage at
* 125 C) and the gate's charge goes mostly into y1 (< 1 fC: < 4 mV on x, taken out by the loop).
* It loads y1, so while settle is high x settles where y1's mean is with that load, not quite the
* running bias: the duty steps when settle falls, more the lower Rs. A bare pass gate stopped clk at
* tt while settle was high (with the first cut's 2 pF; ckpath), and 10 kohm left a +3 point step in
* the clock lane at tt and ss_hot (ckpath); 40 kohm leaves +0.5 at tt in the clock lane (ckpath),
* and clk runs while settle is high (clkamp bench: 49-50% duty then).
XRs x xs vss sky130_fd_pr__res_high_po W=0.35 L=41.6 mult=1
* pass gate: ~0.7 kohm at mid-rail (n 1 / p 2 um), small against Rs at every corner
XSWn xs settle y1 vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSWp xs settleb y1 vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* settle inverter for the pfet's gate: a ~2 fF load on the logic's settle net
XSIn settleb settle vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSIp settleb settle vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* first inverter, lvt: 55 uA at its self-bias at tt, 22 uA at ss, 1.71 V, -40 C (2.5 uA for the
* standard pair; op), so the lane's 0.43 V peak to peak at vo swings y1 0.31-1.36 V there; the pfet at
* the lvt pfet's shortest L 0.35, 2.0 um against the nfet's 0.8: a self-bias 16 mV over S2's switching
* point keeps clk's duty at the lane's swing at or under the standard pair's at the locked corners
XS1n y1 x vss vss sky130_fd_pr__nfet_01v8_lvt W=0.8 L=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XS1p y1 x vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.0 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vr side: the same capacitor and resistor, and a standard inverter whose input capacitance is
* within a few fF of S1's; vr carries no clock, so its load is matched and its gain is not: the
* standard pair draws 25 uA at tt where an lvt twin would draw 55 (clk_amp's power +11% at tt)
XCr vr xr sky130_fd_pr__cap_mim_m3_1 W=11.2 L=11.2 mult=1
XRr yr xr vss sky130_fd_pr__res_high_po W=0.35 L=480.0 mult=1
XSRn yr xr vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRp yr xr vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* S2: Wn=1.0, restores the edges of S1
XS2n y2 y1 vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2p y2 y1 vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* S2's lvt part: at 1.71 V, -40 C the standard pair's switching point (0.79 V) sits 74 mV under S1's
* self-bias, and clk ran at ~43% there with S1 on lvt alone (bench clkamp, the lane's swing); this
* pair, the lvt nfet's narrowest and a 0.9 um pfet, carries 9 uA there against the standard pair's
* 2.5 and lifts the switching point to 0.83 V; at the locked corners S2 carries 1.7-2.1 times the
* standard pair's current (op)
XS2ln y2 y1 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS2lp y2 y1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.9 L=0.35 nf=1 ad=0.261 as=0.261 pd=2.38 ps=2.38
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
