* grs_predrv.spice -- GRS transmitter pre-driver: the 2:1 mux of the ping-pong driver.
* Cap A carries ev while ck1g is high, cap B carries od while ck1gb is high; each cap recharges
* in the other half. One gate per switch of grs_driver, made from (bit, clock):
*   gtv  top plate to vgrs      charge, both bits
*   gbg  bottom plate to ground charge, and drive of a 1
*   gtl  top plate to line      drive of a 1
*   gtg  top plate to ground    drive of a 0
*   gbl  bottom plate to line   drive of a 0 (gate from vddl, see below)
* Break-before-make between a cap's charge and drive switches is one inverter of the clock
* delay chain (target 15-40 ps; txdrv bench, schematic, into the lane's line: 31-69 ps at tt,
* 9-39 at ff_cold, 97-131 at ss_hot, 10-60 at ss 1.71 V -40 C, bl's opening and closing the
* longest; 38-66 / 10-36 / 84-105 before the logic moved to vq). The drive windows of A and B
* abut (both at q2 of their clocks).
* Every gate path is one AOI21 and 3 inverters (subcircuit gp_path), sized so that the paths of a
* cap match; one cap's half (clock taps, data, five paths) is the subcircuit gp_half.
* en = 0 idles: both caps charge, and cap A's bl with bg holds the line at ground through Rs
* (the data-mode DC load). en is a static control.
* Timing contract (interfaces.rst): ev changes only while ck1g is low and settles >= 150 ps before
* ck1g rises; od likewise against ck1gb.
* Gate oxide (review R11): bl's source is at about -0.25 V while it conducts, so its gate comes from
* vddl, a resistor divider at 0.85 vdd held by a MIM decoupling cap (see its lines): a fixed
* fraction of vdd over process and temperature, where a diode drop under vdd spans 0.1-0.6 V
* from hot to cold.
* bg's drain is below ground only at the instant it closes after a 0, with the cap floating: the
* bottom plate follows its drain up within a few ps, while bg's gate is still low.
* Gate oxide of the logic (review D3): logic nodes overshoot their rail when a fast input edge
* couples through the driving stage's gate-drain overlap (Miller), 60-145 mV at ff_cold, and a
* device whose drain is kicked up while its gate is kicked down saw up to 2.03 V with the logic on
* vdd (txdrv bench, schematic, ff_cold; the bg AOI21's nfet on q3). So the clock taps, the data
* inverters, the AOI21s and the first two inverters of each path run from vq, a rail held under vdd
* by a series resistor and a bleed (~0.1 V before the first edge and after idle, ~0.14 V on average
* while sending, txdrv bench at ff_cold, schematic); the last inverter of each path stays on vdd
* (vddl for bl), so the switch gates keep their full swing. The clock inputs reach the NAND
* through a small series resistor, and q3 is a smaller inverter (see their lines). txdrv bench
* (schematic), vgox_max_v: 1.858 V at tt, 1.764 V at ss_hot, 1.947 V at ff_cold (the NAND's ck
* nfet and pfet, their gate on the clock pin's overshoot; every other device under 1.93 V). The
* cost, same bench: energy_pj_per_bit 10.59 at tt (7.51 with the logic on vdd and vddl from a
* diode), 8.65 at ss_hot (6.55), 14.49 at ff_cold (9.36): vq's bleed ~2 mA, vddl's divider
* ~0.7 mA, and slower switch-gate falls (vgrs charge 1.25 pC/bit at tt against 1.10).
*
* Junction geometry of every device below: nf fingers of W/nf, floor(nf/2) drain strips (at least
* one) and floor(nf/2) + 1 source strips, 0.29 um long each.

* ---- an inverter: nfet wn (nfn fingers), pfet wp (nfp fingers); the pfet's source on vp
* (vq for the logic, vdd, or vddl for the bl gate), its n-well on the port vdd
.subckt gp_inv a y vp vdd vss wn=1 wp=2.5 nfn=1 nfp=1
XMn y a vss vss sky130_fd_pr__nfet_01v8 W={wn} L=0.15 nf={nfn}
+ ad={max(1,floor(nfn/2))*wn/nfn*0.29} as={(floor(nfn/2)+1)*wn/nfn*0.29}
+ pd={max(1,floor(nfn/2))*2*(wn/nfn+0.29)} ps={(floor(nfn/2)+1)*2*(wn/nfn+0.29)}
XMp y a vp vdd sky130_fd_pr__pfet_01v8 W={wp} L=0.15 nf={nfp}
+ ad={max(1,floor(nfp/2))*wp/nfp*0.29} as={(floor(nfp/2)+1)*wp/nfp*0.29}
+ pd={max(1,floor(nfp/2))*2*(wp/nfp+0.29)} ps={(floor(nfp/2)+1)*2*(wp/nfp+0.29)}
.ends gp_inv

* ---- the switch select, active low: y = !((a1 & a2) | b). Equivalent inverter Wn 0.42: nfets
* 0.84 in series (a2 at the output), b's nfet 0.42; pfets 2.73 (ratio 3.25, so that the AOI's
* rise matches the chain's falls)
.subckt gp_aoi21 a1 a2 b y vdd vss
XMna2 y a2 sn vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMna1 sn a1 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnb y b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpa1 sp a1 vdd vdd sky130_fd_pr__pfet_01v8 W=2.73 L=0.15 ad=0.7917 as=0.7917 pd=6.04 ps=6.04
XMpa2 sp a2 vdd vdd sky130_fd_pr__pfet_01v8 W=2.73 L=0.15 ad=0.7917 as=0.7917 pd=6.04 ps=6.04
XMpb y b sp vdd sky130_fd_pr__pfet_01v8 W=2.73 L=0.15 ad=0.7917 as=0.7917 pd=6.04 ps=6.04
.ends gp_aoi21

* ---- one switch gate: AOI21 and three inverters, g = (a1 & a2) | b. AOI21 and the first two
* inverters on the logic rail vq; the last inverter's pfet on vl (vdd, or vddl for bl), its n-well
* on vdd; its input swings to vq (0.1-0.18 V under vdd), which leaves its pfet off. Stage nfet
* widths w1, w2, w3; pfet/nfet ratios 2.35, 2.65 (r2), 2.35 (r3) (a switch gate's fall, AOI
* rise-fall-rise-fall, as fast as its rise at tt). The last stage drives its switch at fan-out 4
* (switch gate ~ nfet width, an inverter's input Wn + 2.5 Wn); S2 is chosen so that a small
* switch's chain adds up to the fan-outs of the 300 um chains, so that all paths of a cap match.
* S1 = 3: its gate is most of the AOI output node, which holds the coupling of a falling clock
* input to < 60 mV at tt.
.subckt gp_path a1 a2 b g vq vdd vl vss w2=5.25 w3=21.5 nf2p=4 nf3n=4 nf3p=10 r3=2.35 r2=2.65
Xaoi a1 a2 b s0 vq vss gp_aoi21
Xi1 s0 s1 vq vq vss gp_inv wn=3 wp=7.05
Xi2 s1 s2 vq vq vss gp_inv wn={w2} wp={r2*w2} nfp={nf2p}
Xi3 s2 g vl vdd vss gp_inv wn={w3} wp={r3*w3} nfn={nf3n} nfp={nf3p}
.ends gp_path

* ---- one cap's half: clock taps, the bit, five switch gates
* clock taps: q1 = !(ck & en), q2 = !q1, q3 = !q2. The charge window is q1 & q3, the drive
* window q2: charge closes at q1, one inverter (~40 ps at tt) before drive opens at q2, and opens
* at q3, one inverter after drive closes. That inverter is the 15-40 ps break-before-make.
* en = 0 holds the clock low: both caps charge. idle is b of the bl select: ne on cap A (it
* grounds the idle line through Rs), vss on cap B (it leaves the idle line to cap A).
.subckt gp_half ck bit en idle gtv gbg gtl gtg gbl vq vdd vddl vss
* q1: NAND2 into q2 and two AOI21s at fan-out ~1.5; pfets 7.5 um so that it rises as fast as it
* falls (nfets 6 um in series, ck at the output); ck's edge kicks q1 by < 60 mV at tt
XMpck q1 ck vq vq sky130_fd_pr__pfet_01v8 W=7.5 L=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMpen q1 en vq vq sky130_fd_pr__pfet_01v8 W=7.5 L=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMnck q1 ck q1s vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMnen q1s en vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* q2: Wn 2 into three AOI21s and q3, fan-out ~1.5: 40 ps at tt, the opening gap
Xq2 q1 q2 vq vq vss gp_inv wn=2 wp=5
* q3: Wn 0.7 into two AOI21s, fan-out ~2.9: the closing gap. Wn 1 (fan-out 2) overshot 145 mV at
* ff_cold and, with the logic on vq, let the drive gates close up to 6 ps after the charge gates
* opened (txdrv bench, ff_cold, schematic); Wn 0.7 gives a slower edge and a wider gap
Xq3 q2 q3 vq vq vss gp_inv wn=0.7 wp=1.75
* data: d = bit after 2 inverters, db after 3. A bit that changes 25 ps after its clock falls
* reaches the AOIs after q2 has closed the drive side (hold); one settled 150 ps before the clock
* rises reaches them > 50 ps before q1 closes the charge side (setup)
Xd1 bit d1 vq vq vss gp_inv wn=1 wp=2.5
Xd d1 d vq vq vss gp_inv wn=1.5 wp=3.75
Xdb d db vq vq vss gp_inv wn=1.5 wp=3.75
* tv = q1 & q3 (charge): 300 um switch <- Wn 21.5 <- 5.25 <- 3
Xtv q1 q3 vss gtv vq vdd vdd vss gp_path w2=5.25 w3=21.5 nf2p=4 nf3n=4 nf3p=10
* bg = (q1 & q3) | bit (charge, and a 1): 300 um switch, as tv
Xbg q1 q3 d gbg vq vdd vdd vss gp_path w2=5.25 w3=21.5 nf2p=4 nf3n=4 nf3p=10
* tl = q2 & bit (drive a 1): 110 um switch <- Wn 7.75 <- 1.47 <- 3
Xtl q2 d vss gtl vq vdd vdd vss gp_path w2=1.47 w3=7.75 nf2p=1 nf3n=2 nf3p=4
* tg = q2 & !bit (drive a 0): 200 um switch <- Wn 14.25 <- 3 <- 3
Xtg q2 db vss gtg vq vdd vdd vss gp_path w2=3 w3=14.25 nf2p=2 nf3n=4 nf3p=8
* bl = (q2 & !bit) | idle (drive a 0): 140 um switch <- Wn 10 <- 6 <- 3; last stage on vddl
* (bl's source sits at -0.25 V in a 0), its pfet 62 um (ratio 6.2) for the ~0.3 V less gate drive
* and ~0.3 V of back bias (n-well on vdd) it gets from vddl. These sizes hold the pad's 1010
* waveform, the clock lane's, where clk_amp's duty was set: bl's vdd/2 crossings within 10 ps
* and the pad's duty within 0.3 points at tt, ss_hot and ff_cold (doc/failures.rst); the second
* stage's nfet 6 with its pfet at 17.2 um (ratio 2.87) delays bl's opening and not its closing
Xbl q2 db idle gbl vq vdd vddl vss gp_path w2=6 w3=10 nf2p=4 nf3n=2 nf3p=14 r3=6.2 r2=2.87
.ends gp_half

.subckt grs_predrv ev od ck1g ck1gb en gtv_a gbg_a gtl_a gtg_a gbl_a gtv_b gbg_b gtl_b gtg_b gbl_b
+ vdd vss
* ---- enable: en_i = en buffered (gates both clocks), ne = !en (cap A's idle line path); on vq
* like the logic they feed (with en_i at vdd the NAND's en pfet saw 1.947 V at ff_cold: txdrv
* bench on a scratch copy with an 81 ohm rail, schematic)
Xen1 en ne vq vq vss gp_inv wn=0.84 wp=1.68
Xen2 ne en_i vq vq vss gp_inv wn=0.84 wp=1.68
*
* ---- vddl: lowered gate rail for the bl switches, a divider at 0.85 vdd
* The bl gate must keep its switch's oxide (source at -0.26 V in a 0) under 1.95 V at 1.89 V,
* and be high enough at 1.71 V and -40 C for its pfet to open bl within the drive window: a
* fixed fraction of vdd does both at every process and temperature (both resistors res_high_po
* of one width, so their ratio holds over res corners). Unloaded 0.85 vdd: 1.53 V at tt;
* Thevenin ~330 ohm, so the bl gates' ~0.3 mA (0.33 pC per 0 sent) take ~0.1 V off it, and on
* start it droops from 0.85 vdd over ~10 ns, as the clock lane's early duty needs where SETTLE
* is short (doc/failures.rst). txdrv bench (schematic): 1.38-1.56 V at tt, 1.30-1.48 V at ss_hot, 1.46-1.63 V at
* ff_cold, 1.31-1.48 V at ss 1.71 V -40 C, 1.45-1.64 V at ff 1.89 V 125 C; the switches'
* oxide 1.927 V at ff_cold, 1.923 V at ff 1.89 V 125 C. Cost: ~0.7 mA from vdd.
* top: res_high_po 2 x 2.76 um, 448 ohm + 2 x 160 ohm heads = ~768 ohm, m=2: ~384 ohm
XRdl vdd vddl vss sky130_fd_pr__res_high_po W=2 L=2.76 m=2
* bottom: res_high_po 2 x 11.42 um, 1856 ohm + 2 x 160 ohm heads = ~2.18 kohm
XRbl vddl vss vss sky130_fd_pr__res_high_po W=2 L=11.42
* decoupling: 10 x 30x30 um MIM = 18 pF; one bl turn-on (140 um, ~0.33 pC) dips vddl by ~18 mV
XCdl vddl vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=10
*
* ---- vq: the logic's rail, held under vdd at all times (gate oxide, review D3). A drop set by the
* logic's current alone is zero at start and after idle, when the first edges come: the bleed
* sets it. series: res_high_po 2 x 2 um, 325 ohm + 2 x 160 ohm heads = ~645 ohm, m=16: ~40 ohm
XRq vdd vq vss sky130_fd_pr__res_high_po W=2 L=2 m=16
* bleed: res_high_po 1 x 0.7 um, 228 ohm + 2 x 298 ohm heads = ~0.82 kohm: ~2.1 mA, a drop of
* ~4.6% of vdd with no logic current (both resistors move together over res corners), and the
* logic's current adds to it: vq 1.715-1.794 V at ff_cold (drop 0.10 V idle, 0.14 V mean, 0.18 V
* at most; txdrv bench on a scratch copy, schematic). An 81 ohm / 1.31 kohm pair (1.4 mA) dropped
* 0.11-0.24 V with activity and let the drive gates overlap the charge gates at ff_cold (same)
XRqb vq vss vss sky130_fd_pr__res_high_po W=1 L=0.7
* decoupling: 10 x 30x30 um MIM = 18 pF (estimate: a tap edge's ~0.1 pC moves vq by ~5 mV)
XCq vq vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=10
*
* ---- clock inputs through a series res_high_po 2 x 1 um (162 ohm + 2 x 160 ohm heads, ~480 ohm):
* with the NAND's ~25 fF of gate (~5 ps) it trims the clock source's own overshoot, which the NAND's
* ck nfet (source at ground) takes whole: 1.947 V across it at ff_cold with the resistor (txdrv
* bench, schematic; the pin peaks at 1.953 V), 1.952 V without it (the same bench on a scratch
* copy with an 81 ohm rail)
XRcka ck1g ckg_a vss sky130_fd_pr__res_high_po W=2 L=1
XRckb ck1gb ckg_b vss sky130_fd_pr__res_high_po W=2 L=1
*
* ---- the two halves: cap A on ck1g and ev, cap B on ck1gb and od
Xa ckg_a ev en_i ne gtv_a gbg_a gtl_a gtg_a gbl_a vq vdd vddl vss gp_half
Xb ckg_b od en_i vss gtv_b gbg_b gtl_b gtg_b gbl_b vq vdd vddl vss gp_half
*
* ---- estimated wire loads: gate chains to the switch gates, ~150 um of met2 each at 0.2 fF/um
Cw_tv_a gtv_a vss 30f $ ~150 um met2 to the switch array
Cw_bg_a gbg_a vss 30f $ ~150 um met2 to the switch array
Cw_tl_a gtl_a vss 30f $ ~150 um met2 to the switch array
Cw_tg_a gtg_a vss 30f $ ~150 um met2 to the switch array
Cw_bl_a gbl_a vss 30f $ ~150 um met2 to the switch array
Cw_tv_b gtv_b vss 30f $ ~150 um met2 to the switch array
Cw_bg_b gbg_b vss 30f $ ~150 um met2 to the switch array
Cw_tl_b gtl_b vss 30f $ ~150 um met2 to the switch array
Cw_tg_b gtg_b vss 30f $ ~150 um met2 to the switch array
Cw_bl_b gbl_b vss 30f $ ~150 um met2 to the switch array
Cw_ckin_a ck1g vss 10f $ ~50 um met2 from the clock spine tap
Cw_ckin_b ck1gb vss 10f $ ~50 um met2 from the clock spine tap
.ends grs_predrv
