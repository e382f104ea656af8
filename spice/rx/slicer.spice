* slicer.spice -- StrongARM slicer, Nikolic SR latch behind two inverter stages, 6-bit offset
* trim by an auxiliary input pair whose gates two R-2R ladders drive with static voltages.
* Evaluates when clk rises; q = 1 when vo > vr. Inputs vo, vr from rx_ls at 1.1-1.5 V.
* Trim (review D2: nothing of it on io/ir but one small drain each): Ma1 (drain io, gate vta)
* and Ma2 (drain ir, gate vtb) share the tail with the input pair; vta and vtb are static,
* from res_high_po R-2R ladders driven by the code and by its complement (offset binary:
* higher codes raise vta, so io draws more and the threshold moves down: code 0 gives q = 0 and
* code 63 gives q = 1 at zero input, as before). The threshold moves by about a quarter of
* vta - vtb (W_a / W_i = 0.32, less for the trim pair's lower overdrive): both pairs are the
* same device near the same gate common mode, so the ratio holds over corners.
* vta = vdd (0.5 + 0.5 code / 64), 0.90 to 1.79 V at tt, 14 mV a code;
* vtb = (8/9) vdd (0.5 + 0.5 (63 - code) / 64), 1.59 to 0.80 V (8/9 centres the trim: XRg).
* Why no current trim on io/ir: the first design put 63 unit drains and W = 3 reset devices
* on each of io and ir (475 / 658 / 349 ps for 6 mV at tt / ss_hot / ff_cold). Its header
* blamed the trim's common-mode current, but the review's short runs (D2) found the opposite
* (turning that current off made it slower): the cost was the 63 unit drains on each of io and
* ir with the W = 3 reset devices they needed, the W = 1 tail and the NOR latch.
* benches/slicer.sp, schematic, tt / ss_hot / ff_cold (signoff sim): decision of 6 mV at the
* slicer input (1.5 mV at the pad) 173 / 220 / 122 ps; trim range 53.9 / 44.0 / 44.4 mV and
* largest step 2.09 / 1.81 / 2.34 mV at the pad, monotonic, code 35 / 32 / 38 nearest zero;
* 316 / 263 / 374 fJ a decision (clock input and trim ladders included). Misses: the 200 ps
* decision at ss_hot and the 150 ps budget at tt (doc/failures.rst). Hysteresis at code 31
* (a 1.2 mV-a-decision ramp up, then down; scratch runs): 4-5 mV at the slicer input at
* ss_hot, 2-3 mV at tt (about 1 mV and 0.6 mV at the pad).
.subckt slicer vo vr clk t0 t1 t2 t3 t4 t5 q qb vdd vss
* --- StrongARM core ---------------------------------------------------------------------
* tail: W = 6, twice the input pair: io and ir cross vdd/2 ~30 ps after clk at ss_hot. A
* larger tail shortens the integration and with it the gain before the latch: with a W = 2
* pair, W = 8 regenerated no sooner than W = 4 at tt (scratch runs, schematic)
XMt tail clk vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* input pair: W = 3: sigma(Vt) ~ 5 mV.um / sqrt(0.45 um2) = 7.5 mV a device, 10.5 mV the pair
* = 2.6 mV pad-referred at gain 4, inside the 6 mV sigma before trim. Larger pairs kick vo
* (715 ohm) harder than vr (450 fF): the common-mode kick of the tail node through Cgs dips vo
* during the integration, an offset of ~+45 mV at W = 2 and ~+70 mV at W = 3 at the slicer
* input at tt (threshold at code 31, scratch runs), which the trim must absorb
XMi1 io vo tail vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMi2 ir vr tail vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* trim pair: W = 0.95 each (about a third of the input pair): the swing of vta and vtb moves
* the threshold +-0.2 V about its centre at the slicer input (+-50 mV at the pad). Equal
* widths keep the trim near linear: with square-law devices at a common source, Ia - Ib is
* proportional to (vta - vtb)(vta + vtb - 2 Vs - 2 Vt), and vta + vtb hardly moves with the
* code (unequal widths, tried first to centre the trim, made the step grow 2.7-fold). The
* step still grows ~2-fold across the codes (the input pair's own gm falls as vo moves below
* vr), which sets W: 1.05 put the largest step at 2.50 mV at the pad at tt and ff_cold. Each
* drain adds ~1 fF to io or ir. Gates static: no clock or code edge reaches io/ir
XMa1 io vta tail vss sky130_fd_pr__nfet_01v8 W=0.95 L=0.15 nf=1 ad=0.276 as=0.276 pd=2.48 ps=2.48
XMa2 ir vtb tail vss sky130_fd_pr__nfet_01v8 W=0.95 L=0.15 nf=1 ad=0.276 as=0.276 pd=2.48 ps=2.48
* cross-coupled latch: N lvt W = 3, P W = 2. The regeneration from the ~0.9 V metastable
* point sets most of the decision time: with standard-Vt nfets there the latch ran ~25 ps a
* time constant at tt; lvt gave 245 -> 221 ps at ss_hot (scratch runs, schematic)
XMn1 xo xr io vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn2 xr xo ir vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMp1 xo xr vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp2 xr xo vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reset: W = 1 on each of xo, xr, io, ir: with no trim drains on io/ir they are back at vdd
* well inside the 500 ps low half of clk
XMr1 xo clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr2 xr clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr3 io clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr4 ir clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wires inside the core, estimates until the block is drawn
Cw_xo xo vss 0.8f $ ~5 um of met1 from the latch to the reset device and the first inverter
Cw_xr xr vss 0.8f $ ~5 um of met1, as xo
Cw_io io vss 0.5f $ ~3 um of met1 between the pair's drains and the latch's source
Cw_ir ir vss 0.5f $ ~3 um of met1, as io
* --- offset trim: bit drivers, two R-2R ladders, bypass ------------------------------------
* each bit through two inverters (N 1, P 2, a few kohm on, a few % of a 100 kohm 2R leg, the
* same for every bit): tb drives the complement ladder, ta (= t) the code ladder
Xd0 t0 tb0 ta0 vdd vss slicer_tdrv
Xd1 t1 tb1 ta1 vdd vss slicer_tdrv
Xd2 t2 tb2 ta2 vdd vss slicer_tdrv
Xd3 t3 tb3 ta3 vdd vss slicer_tdrv
Xd4 t4 tb4 ta4 vdd vss slicer_tdrv
Xd5 t5 tb5 ta5 vdd vss slicer_tdrv
XLa ta0 ta1 ta2 ta3 ta4 ta5 vta vdd vss slicer_r2r
XLb tb0 tb1 tb2 tb3 tb4 tb5 vtb vdd vss slicer_r2r
* trim centre: the kick above puts the threshold at +71 / +42 mV at code 31 (tt / ss_hot,
* benches/slicer.sp with equal 0.75 um trim devices and no centring), more at ff_cold. Four
* units from vtb to ground (200 kohm against the ladder's 25 kohm) scale vtb by 8/9, ~150 mV
* lower at mid code, and move the trim's centre down, so that both ends keep 40 mV at the pad
* at every corner (6 uA static)
XRg0 vtb g1 vss sky130_fd_pr__res_high_po w=0.35 l=52
XRg1 g1 g2 vss sky130_fd_pr__res_high_po w=0.35 l=52
XRg2 g2 g3 vss sky130_fd_pr__res_high_po w=0.35 l=52
XRg3 g3 vss vss sky130_fd_pr__res_high_po w=0.35 l=52
* bypass: 98 fF each (MIM 7 x 7 um) holds vta, vtb against the trim pair's gate kick (the
* bench's trim_drift_mv: < 0.06 mV); with the ladders' 25 kohm (R || Ro) the time constant is
* ~2.5 ns, so a code change settles to 1/64 of a step in ~10 ns, inside the 32 decisions of
* a training step
XCa vta vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCb vtb vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* --- outputs: two inverter stages into a Nikolic SR latch -----------------------------------
* xo and xr each drive one small inverter, never the latch: a load that depends on the stored
* bit gives a threshold that depends on the previous decision (doc/failures.rst). The first
* inverter is skewed (P 2, N 0.42, trip above vdd/2) so that so/sr start as soon as xo/xr
* leave the ~0.9 V metastable point; the loser's output rises a little and falls back (0.38 V
* at ss_hot in a scratch run); P 1 or 1.5 made the decision slower (scratch runs)
XB1 xo so vdd vss slicer_inv wn=0.42 wp=2
XB2 xr sr vdd vss slicer_inv wn=0.42 wp=2
* second inverter, skewed the other way (lvt N 1.5, P 0.42): sob/srb fall fast, rise in reset
XB3 so sob vdd vss slicer_invl wn=1.5 wp=0.42
XB4 sr srb vdd vss slicer_invl wn=1.5 wp=0.42
* latch: q pulled up by sob (vo > vr), down by sr (vo < vr); qb the mirror. In reset sob = srb
* = 1 and so = sr = 0: all four drivers off, the keepers hold q and qb until the next decision
* (deser4 takes q on the next rising edge). P W = 4, N W = 2: q drives a flop input
XQp q sob vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQn q sr vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQbp qb srb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQbn qb so vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* keepers: weak (W 0.42, L 0.3), overridden by the drivers
XK1p q qb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK1n q qb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK2p qb q vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XK2n qb q vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends slicer

* R-2R ladder: out = vdd / 2 + (vdd / 2) x (bits / 64), Thevenin R / 2. Unit R: res_high_po
* w = 0.35 l = 52, ~50 kohm at tt (head 2 x 0.68 kohm + 149 squares); 2R = two units in
* series, so the ratio holds over res corners. d5 is the MSB; 2R termination at the LSB end.
* Ro (one unit from out to vdd) halves the span and centres it at ~0.75 vdd, near the input
* pair's common mode (vdd - 0.42 V), so both pairs run at about the same overdrive.
.subckt slicer_r2r d0 d1 d2 d3 d4 d5 out vdd vss
XRt0 n0 m0 vss sky130_fd_pr__res_high_po w=0.35 l=52
XRt1 m0 vss vss sky130_fd_pr__res_high_po w=0.35 l=52
XRa0 d0 a0 vss sky130_fd_pr__res_high_po w=0.35 l=52
XRb0 a0 n0 vss sky130_fd_pr__res_high_po w=0.35 l=52
XRs1 n0 n1 vss sky130_fd_pr__res_high_po w=0.35 l=52
XRa1 d1 a1 vss sky130_fd_pr__res_high_po w=0.35 l=52
XRb1 a1 n1 vss sky130_fd_pr__res_high_po w=0.35 l=52
XRs2 n1 n2 vss sky130_fd_pr__res_high_po w=0.35 l=52
XRa2 d2 a2 vss sky130_fd_pr__res_high_po w=0.35 l=52
XRb2 a2 n2 vss sky130_fd_pr__res_high_po w=0.35 l=52
XRs3 n2 n3 vss sky130_fd_pr__res_high_po w=0.35 l=52
XRa3 d3 a3 vss sky130_fd_pr__res_high_po w=0.35 l=52
XRb3 a3 n3 vss sky130_fd_pr__res_high_po w=0.35 l=52
XRs4 n3 n4 vss sky130_fd_pr__res_high_po w=0.35 l=52
XRa4 d4 a4 vss sky130_fd_pr__res_high_po w=0.35 l=52
XRb4 a4 n4 vss sky130_fd_pr__res_high_po w=0.35 l=52
XRs5 n4 out vss sky130_fd_pr__res_high_po w=0.35 l=52
XRa5 d5 a5 vss sky130_fd_pr__res_high_po w=0.35 l=52
XRb5 a5 out vss sky130_fd_pr__res_high_po w=0.35 l=52
XRo vdd out vss sky130_fd_pr__res_high_po w=0.35 l=52
.ends slicer_r2r

* trim bit driver: tb = not t, ta = t, equal inverters so both ladders see the same drive
.subckt slicer_tdrv t tb ta vdd vss
XI1 t tb vdd vss slicer_inv wn=1 wp=2
XI2 tb ta vdd vss slicer_inv wn=1 wp=2
.ends slicer_tdrv

* inverter (standard-Vt) and inverter with an lvt pull-down
.subckt slicer_inv a y vdd vss wn=1 wp=2
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XN y a vss vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends slicer_inv
.subckt slicer_invl a y vdd vss wn=1 wp=2
XP y a vdd vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
XN y a vss vss sky130_fd_pr__nfet_01v8_lvt W={wn} L=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
.ends slicer_invl
