* rx_ls.spice -- GRS receiver level shifter: common-gate nfet_01v8_lvt with its source at the
* pad, res_high_po load, a matched zero-input replica leg for vr, and a constant-gm bias.
*   vo - vr = gain x v(pad), gain = (gm + gmb) x RL = about 4, set by a resistor ratio:
*   the beta multiplier makes gm(M1) ~ c / (Rs - Rx) (c between 1 and ln 4 from strong to weak
*   inversion) and the input devices are 20 copies of M1 at the same current density, so
*   gain ~ 20 c RL / (Rs - Rx): res_high_po over res_high_po, all built from one unit resistor.
* The line is ground-referenced: pad DC = I(Mcg) x (rx_term || line and TX Rs) ~ 16 mV.
* The replica leg is the main leg scaled by 1/4 (devices m=5 of 20, load 4 x RL, termination
* 4 x 29.6 ohm), so vr sits where vo sits at zero pad voltage (budget: offset before trim
* 6 mV sigma pad-referred, architecture.md).
* Unit devices (same W, L, nf everywhere, scaled by m, since the kit's Vth depends on total W):
*   Mu: nfet_01v8_lvt W=1 L=0.15 (ad=as=0.29 pd=ps=2.58)
*   Ru: res_high_po w=1.41 l=1.9, 715 ohm at tt (221 ohm head + 494 ohm body)
* benches/rx_ls.sp (two slicers on vo, vr with the ~18 / 16 fF of wiring rx_fe.tcl draws to them),
* rx_ls extracted from layout/rx_ls.tcl (signoff sim, bench rxls): gain 3.95 / 3.81 / 4.11,
* -3 dB 3.8 / 3.1 / 4.7 GHz (12.2 / 9.7 / 15.7 GHz on this schematic without the vo wiring: the
* drawn vo carries ~26 fF, doc/failures.rst), vo 1.42 / 1.28 / 1.49 V, pad resistance with
* rx_term 50.2 / 60.0 / 41.8 ohm, 1.28 / 1.16 / 1.61 mW at tt / ss_hot / ff_cold; systematic
* offset <= 1.4 mV pad-referred.
* Drawn in layout/rx_ls.tcl (kit devices only here, as LVS wants): the pad-to-front-end wire's
* estimate is the level above's (grs_rx's Cw_rxw; the 8 fF once here counted it twice); the
* layout's dummies (12 nfet units, 4 resistor units, every terminal on vss) are shorted and left
* out here. Units written as one instance with m = N get one unit's mismatch draw on this
* schematic (the kit divides by sqrt(w l mult), mult = 1); the extraction holds each unit apart.
.subckt rx_ls pad vo vr vdd vss
* --- main leg --------------------------------------------------------------------------
* Mcg: 20 units, 0.54 mA at tt; gm + gmb = 6.5 mS: input resistance ~180 ohm, which with
* rx_term's 69 ohm makes the 50 ohm termination; L = 0.15 for the least pad capacitance
* (Cgs + Csb ~ 30 fF, inside the 130 fF left after the 200 fF pad, 330 fF budget)
XMcg vo vb pad vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20
* RL: one unit, 715 ohm: gain (gm + gmb) x RL ~ 4 (R4); drop 0.4 V keeps vo >= 1.1 V at ss_hot
* (1.28 V); RL x ~20 fF (two slicers' inputs, drain, resistor) puts -3 dB near 10 GHz, far
* over the 2.5 GHz target (benches/rx_ls.sp)
XRl vdd vo vss sky130_fd_pr__res_high_po w=1.41 l=1.9
* --- replica leg: 1/4 of the main leg at zero input --------------------------------------
* Mrp: 5 units (1/4 of Mcg): 0.13 mA, a quarter of the main leg's current
XMrp vr vb sr vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=5
* replica load: 4 units in series = 4 x RL, so vr = vo at zero pad voltage
XRr1 vdd vr1 vss sky130_fd_pr__res_high_po w=1.41 l=1.9
XRr2 vr1 vr2 vss sky130_fd_pr__res_high_po w=1.41 l=1.9
XRr3 vr2 vr3 vss sky130_fd_pr__res_high_po w=1.41 l=1.9
XRr4 vr3 vr vss sky130_fd_pr__res_high_po w=1.41 l=1.9
* replica termination: 6 units in parallel = 119 ohm = 4 x (69 ohm rx_term || 52 ohm of TX Rs
* and line, the pad's DC load in data mode and in the TX's idle state)
XRrt sr vss vss sky130_fd_pr__res_high_po w=1.41 l=1.9 m=6
* vr is a DC reference: 450 fF to vdd holds it still against slicer kickback and makes it
* follow vdd the way vo does through RL (supply noise stays common mode)
XCr vr vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* --- constant-gm bias (beta multiplier, K = 4) ------------------------------------------
* M1: one unit at 18 uA: Mcg's units run 1.5x its density (their Vds is 1.4 V against
* M1's 0.75 V: DIBL), a ratio that moves the gain only -4/+4% over the corners; and
* vb = Vgs(M1) + I1 x Rx puts Mcg's source at the pad's DC level
XM1 vb vb s1 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Rx: 1.25 units (one, then four in parallel), 894 ohm: 18 uA x 894 ohm = 16 mV, the pad's
* DC level; it also trims the gain to 4.0 at tt (gm(M1) ~ c / (Rs - Rx), Rs - Rx = 4.75 units)
XRx s1 s1a vss sky130_fd_pr__res_high_po w=1.41 l=1.9
XRxp s1a vss vss sky130_fd_pr__res_high_po w=1.41 l=1.9 m=4
* M2: 4 units (K = 4)
XM2 pb vb s2 vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4
* Rs: 6 units in series, 4.3 kohm: gm(M1) ~ 1.2 / (Rs - Rx) = 0.35 mS; x 20 with gmb and
* DIBL -> gm + gmb = 6.5 mS in Mcg, so (gm + gmb) x RL ~ 4 with Mcg's output resistance
XRs1 s2 s2a vss sky130_fd_pr__res_high_po w=1.41 l=1.9
XRs2 s2a s2b vss sky130_fd_pr__res_high_po w=1.41 l=1.9
XRs3 s2b s2c vss sky130_fd_pr__res_high_po w=1.41 l=1.9
XRs4 s2c s2d vss sky130_fd_pr__res_high_po w=1.41 l=1.9
XRs5 s2d s2e vss sky130_fd_pr__res_high_po w=1.41 l=1.9
XRs6 s2e vss vss sky130_fd_pr__res_high_po w=1.41 l=1.9
* PMOS 1:1 mirror, L = 0.5 for output resistance: 20 uA at Vsg ~ 1.3 V
XM3 pb pb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 vb pb vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* start-up: Ms1 (~1 uA pull-up) holds x high while vb = 0, so Ms3 pulls pb down and vb up;
* once vb ~ 0.7 V, Ms2 (LVT, so it still wins at ff_cold, vb = 0.72 V) pulls x to ~10 mV
* and Ms3 is off (Vgs ~ -0.7 V)
XMs1 x vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs2 x vb vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs3 pb x vb vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vb bypass, 800 fF: the pad reaches vb through Cgs of Mcg (~20 fF), 2.5% at most; the gate
* must be an AC ground for the common-gate gain
XCb vb vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends rx_ls
