* grs_predrv.spice -- GRS transmitter pre-driver: the 2:1 mux of the ping-pong driver.
* Cap A carries ev while ck1g is high, cap B carries od while ck1gb is high; each cap recharges
* in the other half. One gate per switch of grs_driver, made from (bit, clock):
*   gtv  top plate to vgrs      charge, both bits
*   gbg  bottom plate to ground charge, and drive of a 1
*   gtl  top plate to line      drive of a 1
*   gtg  top plate to ground    drive of a 0
*   gbl  bottom plate to line   drive of a 0 (gate from vddl, see below)
* Break-before-make between a cap's charge and drive switches is one inverter of the clock
* delay chain (target 15-40 ps; txdrv bench: 38-66 ps at tt, 10-36 at ff_cold, 84-105 at ss_hot,
* bl's opening the longest). The drive windows of A and B abut (both at q2 of their clocks).
* Every gate path is one AOI21 and 3 inverters, sized so that the paths of a cap match.
* en = 0 idles: both caps charge, and cap A's bl with bg holds the line at ground through Rs
* (the data-mode DC load). en is a static control.
* Timing contract (interfaces.rst): ev changes only while ck1g is low and settles >= 150 ps before
* ck1g rises; od likewise against ck1gb.
* Gate oxide (review R11): bl's source is at about -0.25 V while it conducts, so its gate comes from
* vddl, a pfet_01v8_lvt diode drop below vdd (0.25-0.45 V with load, kept >= 0.3 V at ff_cold by a
* bleed) held by a MIM decoupling cap; 1.34-1.49 V at tt, 1.41-1.54 V at ff_cold in the bench.
* bg's drain is below ground only at the instant it closes after a 0, with the cap floating: the
* bottom plate follows its drain up within a few ps, while bg's gate is still low (the bench's
* vgox_switch_max checks it).
.subckt grs_predrv ev od ck1g ck1gb en gtv_a gbg_a gtl_a gtg_a gbl_a gtv_b gbg_b gtl_b gtg_b gbl_b
+ vdd vss
*
* ---- enable: en_i = en buffered (gates both clocks), ne = !en (cap A's idle line path)
XMpen1 ne en vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMnen1 ne en vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMpen2 en_i ne vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMnen2 en_i ne vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
*
* ---- vddl: lowered gate rail for the bl switches
* diode: pfet_01v8_lvt 400/0.35, body at its source; drop 0.32 V at 100 uA and 0.43 V at 0.5 mA
* (tt, scratch .op), 0.35 V at 100 uA at ff_cold: bl gate <= 1.89-0.35 = 1.54 V, +0.26 V source
* = 1.80 V < 1.95 V. The load is ~0.4 mA average (bl gates, 0.33 pC per 0 sent)
XMdl vddl vddl vdd vdd sky130_fd_pr__pfet_01v8_lvt W=400 L=0.35 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2
* bleed: ~100 uA keeps the drop >= 0.3 V when no 0 is sent (a long run of 1s)
* res_high_po 0.35 x 14.6 um: 683 ohm head + 325 ohm/sq x 14.85/0.35 = ~14.5 kohm
XRbl vddl vss vss sky130_fd_pr__res_high_po W=0.35 L=14.6
* decoupling: 10 x 30x30 um MIM = 18 pF; one bl turn-on (140 um, ~0.33 pC) dips vddl by ~18 mV
XCdl vddl vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=10
*
* ---- cap A: drives while ck1g is high (bit ev)
* clock taps: q1 = !(clock & en), q2 = !q1, q3 = !q2. The charge
* window is q1 & q3, the drive window q2: charge closes at q1, one inverter (~40 ps at tt)
* before drive opens at q2, and opens at q3, one inverter after drive closes. Every switch
* path is then the same: one AOI21 and three inverters, so the paths match and
* that inverter is the 15-40 ps break-before-make. en = 0 holds the clock low: both caps charge.
* q1: NAND2 into q2 and two AOI21s at fan-out ~1.5; pfets 7.5 um so that it rises as fast as
* it falls (nfets 6 um in series); sized so that ck1g's edge kicks q1 by < 60 mV
XMpack00 a_q1 ck1g vdd vdd sky130_fd_pr__pfet_01v8 W=7.5 L=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMpack01 a_q1 en_i vdd vdd sky130_fd_pr__pfet_01v8 W=7.5 L=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMnack00 a_q1 ck1g ack0_s0 vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMnack01 ack0_s0 en_i vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* q2: Wn 2 into three AOI21s and q3, fan-out ~1.5: 40 ps at tt, the opening gap
XMpack1 a_q2 a_q1 vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMnack1 a_q2 a_q1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* q3: Wn 1 into two AOI21s, fan-out ~1.3: 40 ps at tt, the closing gap. Fan-outs
* below 1 let the input edge kick a tap past the rails (Miller), see vgox_max
XMpack2 a_q3 a_q2 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMnack2 a_q3 a_q2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* data: d = bit after 2 inverters, db after 3. A bit that changes 25 ps after its clock falls
* reaches the AOIs after q2 has closed the drive side (hold); one settled 150 ps before the
* clock rises reaches them > 50 ps before q1 closes the charge side (setup)
XMpadt0 a_d1 ev vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMnadt0 a_d1 ev vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpadt1 a_d a_d1 vdd vdd sky130_fd_pr__pfet_01v8 W=3.75 L=0.15 ad=1.087 as=1.087 pd=8.08 ps=8.08
XMnadt1 a_d a_d1 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* complement of the bit
XMpadt2 a_db a_d vdd vdd sky130_fd_pr__pfet_01v8 W=3.75 L=0.15 ad=1.087 as=1.087 pd=8.08 ps=8.08
XMnadt2 a_db a_d vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* switch selects, active low, each an AOI21 !((a1 & a2) | b):
*   tv = q1 & q3            charge window       (b at vss)
*   bg = (q1 & q3) | bit    charge window, and a 1
*   tl = q2 & bit           drive window, a 1   (b at vss)
*   tg = q2 & !bit          drive window, a 0   (b at vss)
*   bl = (q2 & !bit) | !en   cap A grounds the idle line through Rs
* pfet/nfet ratios: 3.25 in the AOI21s, 2.35/2.65/2.35 in the three chain stages, so that a
* switch gate's fall (AOI rise, fall, rise, fall) takes as long as its rise at tt
* tv: 300 um switch <- Wn 21.5 <- 5.25 <- 3 <- AOI21 x0.42; last stage at fan-out 4,
*   S1 + S2 fan-outs as the 300 um chains' so that all paths match
XMnastva2 a_tvn a_q3 astv_sn vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnastva1 astv_sn a_q1 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnastvb a_tvn vss vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpastva1 astv_sp a_q1 vdd vdd sky130_fd_pr__pfet_01v8 W=2.73 L=0.15 ad=0.7917 as=0.7917 pd=6.04 ps=6.04
XMpastva2 astv_sp a_q3 vdd vdd sky130_fd_pr__pfet_01v8 W=2.73 L=0.15 ad=0.7917 as=0.7917 pd=6.04 ps=6.04
XMpastvb a_tvn vss astv_sp vdd sky130_fd_pr__pfet_01v8 W=2.73 L=0.15 ad=0.7917 as=0.7917 pd=6.04 ps=6.04
XMpatv1 a_tv1 a_tvn vdd vdd sky130_fd_pr__pfet_01v8 W=7.05 L=0.15 ad=2.045 as=2.045 pd=14.68 ps=14.68
XMnatv1 a_tv1 a_tvn vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMpatv2 a_tv2 a_tv1 vdd vdd sky130_fd_pr__pfet_01v8 W=13.9125 L=0.15 nf=4 ad=2.017 as=3.026 pd=15.07 ps=22.61
XMnatv2 a_tv2 a_tv1 vss vss sky130_fd_pr__nfet_01v8 W=5.25 L=0.15 ad=1.522 as=1.522 pd=11.08 ps=11.08
XMpatv3 gtv_a a_tv2 vdd vdd sky130_fd_pr__pfet_01v8 W=50.525 L=0.15 nf=10 ad=7.326 as=8.791 pd=53.43 ps=64.11
XMnatv3 gtv_a a_tv2 vss vss sky130_fd_pr__nfet_01v8 W=21.5 L=0.15 nf=4 ad=3.117 as=4.676 pd=22.66 ps=33.99
* bg: 300 um switch <- Wn 21.5 <- 5.25 <- 3 <- AOI21 x0.42; last stage at fan-out 4,
*   S1 + S2 fan-outs as the 300 um chains' so that all paths match
XMnasbga2 a_bgn a_q3 asbg_sn vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnasbga1 asbg_sn a_q1 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnasbgb a_bgn a_d vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpasbga1 asbg_sp a_q1 vdd vdd sky130_fd_pr__pfet_01v8 W=2.73 L=0.15 ad=0.7917 as=0.7917 pd=6.04 ps=6.04
XMpasbga2 asbg_sp a_q3 vdd vdd sky130_fd_pr__pfet_01v8 W=2.73 L=0.15 ad=0.7917 as=0.7917 pd=6.04 ps=6.04
XMpasbgb a_bgn a_d asbg_sp vdd sky130_fd_pr__pfet_01v8 W=2.73 L=0.15 ad=0.7917 as=0.7917 pd=6.04 ps=6.04
XMpabg1 a_bg1 a_bgn vdd vdd sky130_fd_pr__pfet_01v8 W=7.05 L=0.15 ad=2.045 as=2.045 pd=14.68 ps=14.68
XMnabg1 a_bg1 a_bgn vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMpabg2 a_bg2 a_bg1 vdd vdd sky130_fd_pr__pfet_01v8 W=13.9125 L=0.15 nf=4 ad=2.017 as=3.026 pd=15.07 ps=22.61
XMnabg2 a_bg2 a_bg1 vss vss sky130_fd_pr__nfet_01v8 W=5.25 L=0.15 ad=1.522 as=1.522 pd=11.08 ps=11.08
XMpabg3 gbg_a a_bg2 vdd vdd sky130_fd_pr__pfet_01v8 W=50.525 L=0.15 nf=10 ad=7.326 as=8.791 pd=53.43 ps=64.11
XMnabg3 gbg_a a_bg2 vss vss sky130_fd_pr__nfet_01v8 W=21.5 L=0.15 nf=4 ad=3.117 as=4.676 pd=22.66 ps=33.99
* tl: 110 um switch <- Wn 7.75 <- 1.47 <- 3 <- AOI21 x0.42; last stage at fan-out 4,
*   S1 + S2 fan-outs as the 300 um chains' so that all paths match
XMnastla2 a_tln a_d astl_sn vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnastla1 astl_sn a_q2 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnastlb a_tln vss vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpastla1 astl_sp a_q2 vdd vdd sky130_fd_pr__pfet_01v8 W=2.73 L=0.15 ad=0.7917 as=0.7917 pd=6.04 ps=6.04
XMpastla2 astl_sp a_d vdd vdd sky130_fd_pr__pfet_01v8 W=2.73 L=0.15 ad=0.7917 as=0.7917 pd=6.04 ps=6.04
XMpastlb a_tln vss astl_sp vdd sky130_fd_pr__pfet_01v8 W=2.73 L=0.15 ad=0.7917 as=0.7917 pd=6.04 ps=6.04
XMpatl1 a_tl1 a_tln vdd vdd sky130_fd_pr__pfet_01v8 W=7.05 L=0.15 ad=2.045 as=2.045 pd=14.68 ps=14.68
XMnatl1 a_tl1 a_tln vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMpatl2 a_tl2 a_tl1 vdd vdd sky130_fd_pr__pfet_01v8 W=3.8955 L=0.15 ad=1.13 as=1.13 pd=8.371 ps=8.371
XMnatl2 a_tl2 a_tl1 vss vss sky130_fd_pr__nfet_01v8 W=1.47 L=0.15 ad=0.4263 as=0.4263 pd=3.52 ps=3.52
XMpatl3 gtl_a a_tl2 vdd vdd sky130_fd_pr__pfet_01v8 W=18.2125 L=0.15 nf=4 ad=2.641 as=3.961 pd=19.37 ps=29.06
XMnatl3 gtl_a a_tl2 vss vss sky130_fd_pr__nfet_01v8 W=7.75 L=0.15 nf=2 ad=1.124 as=2.248 pd=8.33 ps=16.66
* tg: 200 um switch <- Wn 14.25 <- 3 <- 3 <- AOI21 x0.42; last stage at fan-out 4,
*   S1 + S2 fan-outs as the 300 um chains' so that all paths match
XMnastga2 a_tgn a_db astg_sn vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnastga1 astg_sn a_q2 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnastgb a_tgn vss vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpastga1 astg_sp a_q2 vdd vdd sky130_fd_pr__pfet_01v8 W=2.73 L=0.15 ad=0.7917 as=0.7917 pd=6.04 ps=6.04
XMpastga2 astg_sp a_db vdd vdd sky130_fd_pr__pfet_01v8 W=2.73 L=0.15 ad=0.7917 as=0.7917 pd=6.04 ps=6.04
XMpastgb a_tgn vss astg_sp vdd sky130_fd_pr__pfet_01v8 W=2.73 L=0.15 ad=0.7917 as=0.7917 pd=6.04 ps=6.04
XMpatg1 a_tg1 a_tgn vdd vdd sky130_fd_pr__pfet_01v8 W=7.05 L=0.15 ad=2.045 as=2.045 pd=14.68 ps=14.68
XMnatg1 a_tg1 a_tgn vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMpatg2 a_tg2 a_tg1 vdd vdd sky130_fd_pr__pfet_01v8 W=7.95 L=0.15 nf=2 ad=1.153 as=2.305 pd=8.53 ps=17.06
XMnatg2 a_tg2 a_tg1 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMpatg3 gtg_a a_tg2 vdd vdd sky130_fd_pr__pfet_01v8 W=33.4875 L=0.15 nf=8 ad=4.856 as=6.07 pd=35.81 ps=44.76
XMnatg3 gtg_a a_tg2 vss vss sky130_fd_pr__nfet_01v8 W=14.25 L=0.15 nf=4 ad=2.066 as=3.099 pd=15.41 ps=23.12
* bl: 140 um switch <- Wn 10 <- 6.5 <- 3 <- AOI21 x0.42; last stage at fan-out 4,
*   S1 + S2 fan-outs as the 300 um chains' so that all paths match;
*   last stage on vddl (bl's source sits at -0.25 V in a 0), its pfet tripled for the ~0.4 V
*   less gate drive it gets from vddl
XMnasbla2 a_bln a_db asbl_sn vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnasbla1 asbl_sn a_q2 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnasblb a_bln ne vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpasbla1 asbl_sp a_q2 vdd vdd sky130_fd_pr__pfet_01v8 W=2.73 L=0.15 ad=0.7917 as=0.7917 pd=6.04 ps=6.04
XMpasbla2 asbl_sp a_db vdd vdd sky130_fd_pr__pfet_01v8 W=2.73 L=0.15 ad=0.7917 as=0.7917 pd=6.04 ps=6.04
XMpasblb a_bln ne asbl_sp vdd sky130_fd_pr__pfet_01v8 W=2.73 L=0.15 ad=0.7917 as=0.7917 pd=6.04 ps=6.04
XMpabl1 a_bl1 a_bln vdd vdd sky130_fd_pr__pfet_01v8 W=7.05 L=0.15 ad=2.045 as=2.045 pd=14.68 ps=14.68
XMnabl1 a_bl1 a_bln vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMpabl2 a_bl2 a_bl1 vdd vdd sky130_fd_pr__pfet_01v8 W=17.225 L=0.15 nf=4 ad=2.498 as=3.746 pd=18.38 ps=27.58
XMnabl2 a_bl2 a_bl1 vss vss sky130_fd_pr__nfet_01v8 W=6.5 L=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
XMpabl3 gbl_a a_bl2 vddl vdd sky130_fd_pr__pfet_01v8 W=70.5 L=0.15 nf=14 ad=10.22 as=11.68 pd=74.56 ps=85.21
XMnabl3 gbl_a a_bl2 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
*
* ---- cap B: drives while ck1gb is high (bit od)
* clock taps: q1 = !(clock & en), q2 = !q1, q3 = !q2. The charge
* window is q1 & q3, the drive window q2: charge closes at q1, one inverter (~40 ps at tt)
* before drive opens at q2, and opens at q3, one inverter after drive closes. Every switch
* path is then the same: one AOI21 and three inverters, so the paths match and
* that inverter is the 15-40 ps break-before-make. en = 0 holds the clock low: both caps charge.
* q1: NAND2 into q2 and two AOI21s at fan-out ~1.5; pfets 7.5 um so that it rises as fast as
* it falls (nfets 6 um in series); sized so that ck1g's edge kicks q1 by < 60 mV
XMpbck00 b_q1 ck1gb vdd vdd sky130_fd_pr__pfet_01v8 W=7.5 L=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMpbck01 b_q1 en_i vdd vdd sky130_fd_pr__pfet_01v8 W=7.5 L=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMnbck00 b_q1 ck1gb bck0_s0 vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMnbck01 bck0_s0 en_i vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* q2: Wn 2 into three AOI21s and q3, fan-out ~1.5: 40 ps at tt, the opening gap
XMpbck1 b_q2 b_q1 vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMnbck1 b_q2 b_q1 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* q3: Wn 1 into two AOI21s, fan-out ~1.3: 40 ps at tt, the closing gap. Fan-outs
* below 1 let the input edge kick a tap past the rails (Miller), see vgox_max
XMpbck2 b_q3 b_q2 vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMnbck2 b_q3 b_q2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* data: d = bit after 2 inverters, db after 3. A bit that changes 25 ps after its clock falls
* reaches the AOIs after q2 has closed the drive side (hold); one settled 150 ps before the
* clock rises reaches them > 50 ps before q1 closes the charge side (setup)
XMpbdt0 b_d1 od vdd vdd sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMnbdt0 b_d1 od vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpbdt1 b_d b_d1 vdd vdd sky130_fd_pr__pfet_01v8 W=3.75 L=0.15 ad=1.087 as=1.087 pd=8.08 ps=8.08
XMnbdt1 b_d b_d1 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* complement of the bit
XMpbdt2 b_db b_d vdd vdd sky130_fd_pr__pfet_01v8 W=3.75 L=0.15 ad=1.087 as=1.087 pd=8.08 ps=8.08
XMnbdt2 b_db b_d vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* switch selects, active low, each an AOI21 !((a1 & a2) | b):
*   tv = q1 & q3            charge window       (b at vss)
*   bg = (q1 & q3) | bit    charge window, and a 1
*   tl = q2 & bit           drive window, a 1   (b at vss)
*   tg = q2 & !bit          drive window, a 0   (b at vss)
*   bl = (q2 & !bit) | 0     (b at vss): cap B leaves the idle line to cap A
* pfet/nfet ratios: 3.25 in the AOI21s, 2.35/2.65/2.35 in the three chain stages, so that a
* switch gate's fall (AOI rise, fall, rise, fall) takes as long as its rise at tt
* tv: 300 um switch <- Wn 21.5 <- 5.25 <- 3 <- AOI21 x0.42; last stage at fan-out 4,
*   S1 + S2 fan-outs as the 300 um chains' so that all paths match
XMnbstva2 b_tvn b_q3 bstv_sn vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnbstva1 bstv_sn b_q1 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnbstvb b_tvn vss vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpbstva1 bstv_sp b_q1 vdd vdd sky130_fd_pr__pfet_01v8 W=2.73 L=0.15 ad=0.7917 as=0.7917 pd=6.04 ps=6.04
XMpbstva2 bstv_sp b_q3 vdd vdd sky130_fd_pr__pfet_01v8 W=2.73 L=0.15 ad=0.7917 as=0.7917 pd=6.04 ps=6.04
XMpbstvb b_tvn vss bstv_sp vdd sky130_fd_pr__pfet_01v8 W=2.73 L=0.15 ad=0.7917 as=0.7917 pd=6.04 ps=6.04
XMpbtv1 b_tv1 b_tvn vdd vdd sky130_fd_pr__pfet_01v8 W=7.05 L=0.15 ad=2.045 as=2.045 pd=14.68 ps=14.68
XMnbtv1 b_tv1 b_tvn vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMpbtv2 b_tv2 b_tv1 vdd vdd sky130_fd_pr__pfet_01v8 W=13.9125 L=0.15 nf=4 ad=2.017 as=3.026 pd=15.07 ps=22.61
XMnbtv2 b_tv2 b_tv1 vss vss sky130_fd_pr__nfet_01v8 W=5.25 L=0.15 ad=1.522 as=1.522 pd=11.08 ps=11.08
XMpbtv3 gtv_b b_tv2 vdd vdd sky130_fd_pr__pfet_01v8 W=50.525 L=0.15 nf=10 ad=7.326 as=8.791 pd=53.43 ps=64.11
XMnbtv3 gtv_b b_tv2 vss vss sky130_fd_pr__nfet_01v8 W=21.5 L=0.15 nf=4 ad=3.117 as=4.676 pd=22.66 ps=33.99
* bg: 300 um switch <- Wn 21.5 <- 5.25 <- 3 <- AOI21 x0.42; last stage at fan-out 4,
*   S1 + S2 fan-outs as the 300 um chains' so that all paths match
XMnbsbga2 b_bgn b_q3 bsbg_sn vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnbsbga1 bsbg_sn b_q1 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnbsbgb b_bgn b_d vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpbsbga1 bsbg_sp b_q1 vdd vdd sky130_fd_pr__pfet_01v8 W=2.73 L=0.15 ad=0.7917 as=0.7917 pd=6.04 ps=6.04
XMpbsbga2 bsbg_sp b_q3 vdd vdd sky130_fd_pr__pfet_01v8 W=2.73 L=0.15 ad=0.7917 as=0.7917 pd=6.04 ps=6.04
XMpbsbgb b_bgn b_d bsbg_sp vdd sky130_fd_pr__pfet_01v8 W=2.73 L=0.15 ad=0.7917 as=0.7917 pd=6.04 ps=6.04
XMpbbg1 b_bg1 b_bgn vdd vdd sky130_fd_pr__pfet_01v8 W=7.05 L=0.15 ad=2.045 as=2.045 pd=14.68 ps=14.68
XMnbbg1 b_bg1 b_bgn vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMpbbg2 b_bg2 b_bg1 vdd vdd sky130_fd_pr__pfet_01v8 W=13.9125 L=0.15 nf=4 ad=2.017 as=3.026 pd=15.07 ps=22.61
XMnbbg2 b_bg2 b_bg1 vss vss sky130_fd_pr__nfet_01v8 W=5.25 L=0.15 ad=1.522 as=1.522 pd=11.08 ps=11.08
XMpbbg3 gbg_b b_bg2 vdd vdd sky130_fd_pr__pfet_01v8 W=50.525 L=0.15 nf=10 ad=7.326 as=8.791 pd=53.43 ps=64.11
XMnbbg3 gbg_b b_bg2 vss vss sky130_fd_pr__nfet_01v8 W=21.5 L=0.15 nf=4 ad=3.117 as=4.676 pd=22.66 ps=33.99
* tl: 110 um switch <- Wn 7.75 <- 1.47 <- 3 <- AOI21 x0.42; last stage at fan-out 4,
*   S1 + S2 fan-outs as the 300 um chains' so that all paths match
XMnbstla2 b_tln b_d bstl_sn vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnbstla1 bstl_sn b_q2 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnbstlb b_tln vss vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpbstla1 bstl_sp b_q2 vdd vdd sky130_fd_pr__pfet_01v8 W=2.73 L=0.15 ad=0.7917 as=0.7917 pd=6.04 ps=6.04
XMpbstla2 bstl_sp b_d vdd vdd sky130_fd_pr__pfet_01v8 W=2.73 L=0.15 ad=0.7917 as=0.7917 pd=6.04 ps=6.04
XMpbstlb b_tln vss bstl_sp vdd sky130_fd_pr__pfet_01v8 W=2.73 L=0.15 ad=0.7917 as=0.7917 pd=6.04 ps=6.04
XMpbtl1 b_tl1 b_tln vdd vdd sky130_fd_pr__pfet_01v8 W=7.05 L=0.15 ad=2.045 as=2.045 pd=14.68 ps=14.68
XMnbtl1 b_tl1 b_tln vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMpbtl2 b_tl2 b_tl1 vdd vdd sky130_fd_pr__pfet_01v8 W=3.8955 L=0.15 ad=1.13 as=1.13 pd=8.371 ps=8.371
XMnbtl2 b_tl2 b_tl1 vss vss sky130_fd_pr__nfet_01v8 W=1.47 L=0.15 ad=0.4263 as=0.4263 pd=3.52 ps=3.52
XMpbtl3 gtl_b b_tl2 vdd vdd sky130_fd_pr__pfet_01v8 W=18.2125 L=0.15 nf=4 ad=2.641 as=3.961 pd=19.37 ps=29.06
XMnbtl3 gtl_b b_tl2 vss vss sky130_fd_pr__nfet_01v8 W=7.75 L=0.15 nf=2 ad=1.124 as=2.248 pd=8.33 ps=16.66
* tg: 200 um switch <- Wn 14.25 <- 3 <- 3 <- AOI21 x0.42; last stage at fan-out 4,
*   S1 + S2 fan-outs as the 300 um chains' so that all paths match
XMnbstga2 b_tgn b_db bstg_sn vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnbstga1 bstg_sn b_q2 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnbstgb b_tgn vss vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpbstga1 bstg_sp b_q2 vdd vdd sky130_fd_pr__pfet_01v8 W=2.73 L=0.15 ad=0.7917 as=0.7917 pd=6.04 ps=6.04
XMpbstga2 bstg_sp b_db vdd vdd sky130_fd_pr__pfet_01v8 W=2.73 L=0.15 ad=0.7917 as=0.7917 pd=6.04 ps=6.04
XMpbstgb b_tgn vss bstg_sp vdd sky130_fd_pr__pfet_01v8 W=2.73 L=0.15 ad=0.7917 as=0.7917 pd=6.04 ps=6.04
XMpbtg1 b_tg1 b_tgn vdd vdd sky130_fd_pr__pfet_01v8 W=7.05 L=0.15 ad=2.045 as=2.045 pd=14.68 ps=14.68
XMnbtg1 b_tg1 b_tgn vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMpbtg2 b_tg2 b_tg1 vdd vdd sky130_fd_pr__pfet_01v8 W=7.95 L=0.15 nf=2 ad=1.153 as=2.305 pd=8.53 ps=17.06
XMnbtg2 b_tg2 b_tg1 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMpbtg3 gtg_b b_tg2 vdd vdd sky130_fd_pr__pfet_01v8 W=33.4875 L=0.15 nf=8 ad=4.856 as=6.07 pd=35.81 ps=44.76
XMnbtg3 gtg_b b_tg2 vss vss sky130_fd_pr__nfet_01v8 W=14.25 L=0.15 nf=4 ad=2.066 as=3.099 pd=15.41 ps=23.12
* bl: 140 um switch <- Wn 10 <- 6.5 <- 3 <- AOI21 x0.42; last stage at fan-out 4,
*   S1 + S2 fan-outs as the 300 um chains' so that all paths match;
*   last stage on vddl (bl's source sits at -0.25 V in a 0), its pfet tripled for the ~0.4 V
*   less gate drive it gets from vddl
XMnbsbla2 b_bln b_db bsbl_sn vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnbsbla1 bsbl_sn b_q2 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnbsblb b_bln vss vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpbsbla1 bsbl_sp b_q2 vdd vdd sky130_fd_pr__pfet_01v8 W=2.73 L=0.15 ad=0.7917 as=0.7917 pd=6.04 ps=6.04
XMpbsbla2 bsbl_sp b_db vdd vdd sky130_fd_pr__pfet_01v8 W=2.73 L=0.15 ad=0.7917 as=0.7917 pd=6.04 ps=6.04
XMpbsblb b_bln vss bsbl_sp vdd sky130_fd_pr__pfet_01v8 W=2.73 L=0.15 ad=0.7917 as=0.7917 pd=6.04 ps=6.04
XMpbbl1 b_bl1 b_bln vdd vdd sky130_fd_pr__pfet_01v8 W=7.05 L=0.15 ad=2.045 as=2.045 pd=14.68 ps=14.68
XMnbbl1 b_bl1 b_bln vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMpbbl2 b_bl2 b_bl1 vdd vdd sky130_fd_pr__pfet_01v8 W=17.225 L=0.15 nf=4 ad=2.498 as=3.746 pd=18.38 ps=27.58
XMnbbl2 b_bl2 b_bl1 vss vss sky130_fd_pr__nfet_01v8 W=6.5 L=0.15 ad=1.885 as=1.885 pd=13.58 ps=13.58
XMpbbl3 gbl_b b_bl2 vddl vdd sky130_fd_pr__pfet_01v8 W=70.5 L=0.15 nf=14 ad=10.22 as=11.68 pd=74.56 ps=85.21
XMnbbl3 gbl_b b_bl2 vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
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
