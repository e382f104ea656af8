* slicer.spice -- static preamplifier with the 6-bit offset trim, then a StrongARM core with a
* Nikolic SR latch behind two inverter stages.
* Evaluates when clk rises; q = 1 when vo > vr. Inputs vo, vr from rx_ls at 1.1-1.5 V.
* Why a preamp: the core decides from pp/pn, not from vo/vr, so its tail can be sized for speed
* with its kick reaching rx_ls only through the preamp's pair,
* and the preamp's gain comes before the core's regeneration. Why the trim is in the preamp: a trim pair (Ma1, Ma2, gates vta/vtb from two
* R-2R ladders) on its own tail adds its current difference to the input pair's on the same
* load resistors, so nothing of the trim sits on the core's integrating nodes io/ir (review D2)
* and its reach is bounded by its tail current whatever the gate voltages (a stronger trim
* pair or a wider ladder swing can't push a threshold past the input pair's full switching).
* Code direction as before (offset binary): higher codes raise vta, pn draws more, the
* threshold moves down; code 0 gives q = 0 and code 63 gives q = 1 at zero input.
* vta = vdd (0.5 + 0.5 code / 64) 0.90 to 1.79 V at tt, 14 mV a code; vtb the same from the
* complement (63 - code). With the core's kick on the preamp's equal loads instead of on vo
* (715 ohm) and vr (2.86 kohm, 450 fF), the code nearest zero offset is 32 at every corner
* (slicer bench) without the centring resistors the previous design needed for that kick.
* Drawn in layout/slicer.tcl; the benches simulate its extraction (capacitance only). Bench
* slicer, extracted, tt / ss_hot / ff_cold: decision of 6 mV at the slicer input (1.5 mV at
* the pad) 233.1 / 307.6 / 177.3 ps (signoff/pending: slicer_decision); trim range 52.5 /
* 46.1 / 51.1 mV and largest step 2.06 / 1.77 / 2.15 mV at the pad, monotonic, code 32
* nearest zero at all three; 945 / 753 / 1196 fJ a decision, mostly the preamp's static current.
.subckt slicer vo vr clk t0 t1 t2 t3 t4 t5 q qb vdd vss
* --- preamp: resistor-biased tail, input pair, trim pair on its own tail, resistor loads ----
* bias: ~20.9 kohm (60 squares of res_high_po plus its two heads) into a diode W = 1, L = 0.5,
* 37 uA at tt (vbp 1.03 V, op, schematic); both tails are W = 4 (3.93) copies of it. L = 0.5 for the
* tails' output resistance: their drains sit at 0.2-0.5 V
XRpb vdd vbp vss sky130_fd_pr__res_high_po w=0.35 l=21
XMpb vbp vbp vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* input pair's tail: W = 4, L = 0.5: 150 uA at tt (op, schematic; pt 0.51 V), 75 uA a side
* through the loads at balance
XMpt pt vbp vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair: W = 4, L = 0.15: sigma(Vt) ~ 5 mV.um / sqrt(0.6 um2) = 6.5 mV a device, 9.1 mV
* the pair = 2.3 mV pad-referred at gain 4, inside the 6 mV sigma the trim covers. gm ~1 mS
* (0.89 mS at mid code) into the 3.2 kohm loads: a DC gain (pp - pn) / (vo - vr) of 2.24 at
* tt (dc sweep, schematic). Drain pn falls when vo rises, so pp > pn when vo > vr
XMp_a pn vo pt vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp_b pp vr pt vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* trim pair's tail: W = 3.93, L = 0.5, a hair under the input pair's W = 4 so its current
* tracks the input pair's over corners: with the drawn loads (1.41 x 11.72) and no wire
* estimates W 4 gave a 2.56 mV step at ff_cold, W 3.93 2.40 mV and W 3.8 pulled the ff_cold
* range to 48 mV (schematic). At tt (op, schematic) 116 uA at mid code (ptt 0.21 V: the long
* trim pair needs more gate voltage) and 137 uA at codes 0 and 63 (ptt 0.31 V), under the
* input pair's 150 uA (pt 0.51 V). That margin is what gives the end codes a threshold at
* all: there the input pair must steer 137 of its 150 uA (a trim tail at or above the input
* pair's current leaves them with none)
XMtt ptt vbp vss vss sky130_fd_pr__nfet_01v8 W=3.93 L=0.5 nf=1 ad=1.14 as=1.14 pd=8.44 ps=8.44
* trim pair: W = 0.95, L = 0.35: vta - vtb runs from -0.88 to +0.88 V (28 mV a code). At the
* end codes the pair is fully switched (137 uA on one side, < 0.1 uA on the other, op at tt),
* so the range is set by the tails (above), and W and L set how the 64 codes spread over it:
* the largest step, 2.18 / 1.84 / 2.44 mV at the pad at tt / ss_hot / ff_cold (slicer bench),
* against the 2.5 mV limit
XMa1 pn vta ptt vss sky130_fd_pr__nfet_01v8 W=0.95 L=0.35 nf=1 ad=0.276 as=0.276 pd=2.48 ps=2.48
XMa2 pp vtb ptt vss sky130_fd_pr__nfet_01v8 W=0.95 L=0.35 nf=1 ad=0.276 as=0.276 pd=2.48 ps=2.48
* loads: res_high_po w = 1.41, l = 11.72 (the kit's generator draws no w = 1; 8.3 squares and
* two heads, ~3.0 kohm): 0.40 V of drop at
* mid code and zero input (both tails' 266 uA over the two), pp/pn 1.40 V at tt (op,
* schematic), about the 1.38 V common mode at which the core's input pair ran from rx_ls in
* the previous design. Same material as the bias resistor, so the drop holds over res
* corners
XRla vdd pn vss sky130_fd_pr__res_high_po w=1.41 l=11.72
XRlb vdd pp vss sky130_fd_pr__res_high_po w=1.41 l=11.72
* --- StrongARM core, driven by pp/pn -------------------------------------------------------
* tail: W = 8 (eight fingers of 1 drawn): with the four resets at W = 2 (below) clk carries
* 16 um of gate, the load dly_line's CKd / CKdb drivers are sized for; the core's kick lands on
* pp/pn, not on rx_ls
XMt tail clk vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* input pair: W = 3, gates pp (io side) and pn (ir side): io falls faster when pp > pn, as vo
* did in the previous design, so q keeps its polarity. W = 3 as there: its ~10.5 mV sigma
* (5 mV.um / sqrt(0.45 um2) a device) is divided by the preamp's gain of 2.24 when referred to
* vo - vr
XMi1 io pp tail vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMi2 ir pn tail vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* cross-coupled latch: N lvt W = 3, P W = 1 (the pfets' gate and drain load on xo / xr is the
* decision time's largest part once drawn wiring is on those nets: W 1 took a drawn slicer
* from 262 to 219 ps at tt, scratch decks on its extraction). The regeneration from the ~0.9 V metastable
* point sets most of the decision time: with standard-Vt nfets there the latch ran ~25 ps a
* time constant at tt; lvt gave 245 -> 221 ps at ss_hot (previous design, scratch runs,
* schematic)
XMn1 xo xr io vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn2 xr xo ir vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMp1 xo xr vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2 xr xo vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset: W = 2 on each of xo, xr, io, ir: with drawn wiring on xo / xr, W = 1 left them short
* of vdd at the clock's rise (5.5 mV of hysteresis at the slicer input at ss_hot, code 32,
* extracted; 1.5 mV with W 2)
XMr1 xo clk vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr2 xr clk vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr3 io clk vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr4 ir clk vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* (no wire estimates: layout/slicer.tcl draws every net and the benches simulate its extraction)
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
* bypass: 98 fF each (MIM 7 x 7 um) holds vta, vtb against the trim pair's gate kick (the
* bench's trim_drift_mv); with the ladders' 25 kohm (R || Ro) the time constant is ~2.5 ns,
* so a code change settles to 1/64 of a step in ~10 ns, inside the 32 decisions of a training
* step
XCa vta vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCb vtb vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* --- outputs: two inverter stages into a Nikolic SR latch -----------------------------------
* xo and xr each drive one small inverter, never the latch: a load that depends on the stored
* bit gives a threshold that depends on the previous decision (doc/failures.rst). The first
* inverter is skewed (P 3, N 1, trip above vdd/2) so that so/sr start as soon as xo/xr
* leave the ~0.9 V metastable point. N 1, not 0.42: with drawn wiring on so / sr, N 0.42 left
* them short of 0 V at the clock's rise and the slicer had no threshold at code 2 at ss_hot
* (extracted)
XB1 xo so vdd vss slicer_inv wn=1 wp=3
XB2 xr sr vdd vss slicer_inv wn=1 wp=3
* second inverter, skewed the other way (lvt N 1.5, P 0.42): sob/srb fall fast, rise in reset
XB3 so sob vdd vss slicer_invl wn=1.5 wp=0.42
XB4 sr srb vdd vss slicer_invl wn=1.5 wp=0.42
* latch: q pulled up by sob (vo > vr), down by sr (vo < vr); qb the mirror. In reset sob = srb
* = 1 and so = sr = 0: all four drivers off, the keepers hold q and qb until the next decision
* (deser4 takes q on the next rising edge); q drives a flop input. P W = 5, N W = 1.5 (4 and 2
* in the previous design) are S1's sizing from the second attempt's scratch runs toward equal
* rise and fall at q; the slicer bench's tdec is the worse of the two
XQp q sob vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XQn q sr vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XQbp qb srb vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XQbn qb so vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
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
* pair's common mode (vdd - 0.42 V): the trim tail keeps 0.21-0.31 V on its drain (op, tt).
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
