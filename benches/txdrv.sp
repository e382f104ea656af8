txdrv bench -- GRS pre-driver and ping-pong driver: launch, droop, gate oxide, break-before-make, energy
* benches/txdrv.sp (bench "txdrv"). grs_predrv drives grs_driver; the driver's pad goes through
* ~50 um of wire to a 200 fF pad estimate and a 50 ohm res_high_po load (chan_12mm is not in
* spice/pkg/ yet, so the line is its 50 ohm input impedance, without loss or far-end reflections).
* Clocks: PULSE sources (40 ps edges) behind 50 ohm into a two-inverter bench buffer each, ck1gb a
* half period after ck1g. Data: PWL (40 ps edges) behind 200 ohm, at the contract of interfaces.rst:
* a bit settles 150 ps before its clock source edge (+ ~30 ps of bench buffer) in the first part,
* and changes 60 ps after the closing edge of its cap's previous drive half in the PRBS part.
* vgrs: a bench source behind 0.5 ohm with 1 nF of decoupling; its current into the driver's pin
* is counted at 1.8 V. The bench buffers run from their own supply and are not counted.
* Pattern (line UIs of 500 ps from the first ck1g rise):
*   warm   UI 0-7: 10101010
*   ones   UI 8-15: 11111111
*   zeros  UI 16-23: 00000000
*   alt    UI 24-39: 1010101010101010
*   prbs   UI 40-71: 10000001000001100001010001111001
*   idle   en falls at UI 72; the line must sit at ground through Rs
* Figures (each checked; a failed measurement quits with an error):
*   launch_mid_mv   line at mid-UI in the 4th bit of the runs of 1s and of 0s, smaller magnitude
*   launch0_mv      line 50 ps after the drive gate opens (t=0+), same bits, smaller magnitude
*   droop_mv        fall of the line magnitude from 50 ps to 450 ps into the UI, larger of 1s/0s
*   notch_mv        smallest |line| over two UIs of a run (the dip where cap A hands the line to
*                   cap B), smaller of 1s/0s
*   vgox_max_v      largest |Vg-Vs| or |Vg-Vd| of every MOS in grs_predrv and grs_driver, whole run
*   vgox_switch_max_v  the same over grs_driver's switches alone
*   bbm_min_ps/bbm_max_ps  gaps at vdd/2 between a cap's charge gates falling and its drive gates
*                   rising, and back, for both caps sending 1 and 0
*   energy_1010_pj_per_bit, energy_prbs_pj_per_bit: (vdd Q_vdd + 1.8 V Q_vgrs) / bits; energy_pj_per_bit
*                   the larger of the two
*   qgrs_1010_pc_per_bit, qgrs_prbs_pc_per_bit: charge drawn from vgrs per bit (budget 1.25 pC)
*   charge_pct      cap A's voltage as its charge gate falls (before the 4th 1), % of vgrs
*   idle_line_mv    |line| 2 ns after en falls
*   vddl_min_v/vddl_max_v  the pre-driver's lowered bl gate rail over the run
* An overlap (a gap <= 0) of charge and drive gates fails the bench after printing. The bl gate
* swings to vddl (~1.4 V) but is timed at vdd/2 like the others. ~90 s of one CPU at tt.

* ---- supplies
Vdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}
Vgrs vgrs_src 0 {vgrs}
Rgrs vgrs_src vgrs 0.5 $ bench: supply and package impedance of the vgrs rail
Cgrs vgrs 0 1n $ bench: board and package decoupling of vgrs
Vqgrs vgrs vgrs_pin 0 $ ammeter: charge into the driver's vgrs pin
Ven en_src 0 PWL(0 {vdd} 36960p {vdd} 37000p 0)
Ren en_src en 200

* ---- clocks: source, 50 ohm, two-inverter bench buffer at fan-out ~3 (a clock-tree leaf)
Vck ck_src 0 PULSE(0 {vdd} 980p 40p 40p 460p 1000p)
Vckb ckb_src 0 PULSE({vdd} 0 980p 40p 40p 460p 1000p)
Rck1g ck_src ck1g_r 50
XMbp1ck1g ck1g_i ck1g_r vbuf vbuf sky130_fd_pr__pfet_01v8 W=1.25 L=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XMbn1ck1g ck1g_i ck1g_r 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMbp2ck1g ck1g ck1g_i vbuf vbuf sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMbn2ck1g ck1g ck1g_i 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Rck1gb ckb_src ck1gb_r 50
XMbp1ck1gb ck1gb_i ck1gb_r vbuf vbuf sky130_fd_pr__pfet_01v8 W=1.25 L=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XMbn1ck1gb ck1gb_i ck1gb_r 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMbp2ck1gb ck1gb ck1gb_i vbuf vbuf sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMbn2ck1gb ck1gb ck1gb_i 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- data: PWL behind 200 ohm
Vev ev_src 0 PWL(0p {vdd} 8810p {vdd} 8850p 0 12810p 0 12850p {vdd} 21560p {vdd} 21600p 0 27560p 0 27600p {vdd} 28560p {vdd} 28600p 0 33560p 0 33600p {vdd} 35560p {vdd} 35600p 0)
Rev ev_src ev 200
Vod od_src 0 PWL(0p 0 5310p 0 5350p {vdd} 9310p {vdd} 9350p 0 24060p 0 24100p {vdd} 25060p {vdd} 25100p 0 27060p 0 27100p {vdd} 28060p {vdd} 28100p 0 30060p 0 30100p {vdd} 32060p {vdd} 32100p 0 33060p 0 33100p {vdd} 35060p {vdd} 35100p 0 36060p 0 36100p {vdd})
Rod od_src od 200

* ---- device under test
xpd ev od ck1g ck1gb en gtv_a gbg_a gtl_a gtg_a gbl_a gtv_b gbg_b gtl_b gtg_b gbl_b vdd 0 grs_predrv
xdrv gtv_a gbg_a gtl_a gtg_a gbl_a gtv_b gbg_b gtl_b gtg_b gbl_b vgrs_pin txo 0 grs_driver
Cw_txo txo 0 10f $ ~50 um of met3 from the driver to the pad at 0.2 fF/um
Rw_txo txo pad 0.5 $ ~50 um of wide met3/met4 route
* pad: the 200 fF Cw-style estimate of architecture.md (pad and ESD at 0 V). pad_esd is in
* spice/pkg/, but its Dn (diode_pw2nd_05v5, perim=76) stops ngspice's transient ('timestep too
* small') once the pad is 0.1 V below ground, i.e. on every 0 of the GRS line (scratch run, tt)
Cw_pad pad 0 200f $ pad metal and ESD diodes, 200 fF at 0 V (architecture.md budget)
* load: 50 ohm from 7 res_high_po 5.73 x 5.0 um segments in parallel (~51 ohm with heads),
* standing in for the line's characteristic impedance
XRl0 pad 0 0 sky130_fd_pr__res_high_po W=5.73 L=5.0
XRl1 pad 0 0 sky130_fd_pr__res_high_po W=5.73 L=5.0
XRl2 pad 0 0 sky130_fd_pr__res_high_po W=5.73 L=5.0
XRl3 pad 0 0 sky130_fd_pr__res_high_po W=5.73 L=5.0
XRl4 pad 0 0 sky130_fd_pr__res_high_po W=5.73 L=5.0
XRl5 pad 0 0 sky130_fd_pr__res_high_po W=5.73 L=5.0
XRl6 pad 0 0 sky130_fd_pr__res_high_po W=5.73 L=5.0

.control
set num_threads=1
tran 1p 40000p
let half = 0.5*v(vdd)[0]
let fail = 0
* ---- launch and droop
let ton1 = -999
meas tran ton1 WHEN v(gtl_b)=$&half RISE=1 TD=6250p
if ton1 eq -999
  echo "ERROR: measurement ton1 failed"
  quit 1
end
let tq = ton1 + 50p
let v0_1 = -999
meas tran v0_1 FIND v(pad) AT=$&tq
if v0_1 eq -999
  echo "ERROR: measurement v0_1 failed"
  quit 1
end
let tq = ton1 + 250p
let vm_1 = -999
meas tran vm_1 FIND v(pad) AT=$&tq
if vm_1 eq -999
  echo "ERROR: measurement vm_1 failed"
  quit 1
end
let tq = ton1 + 450p
let ve_1 = -999
meas tran ve_1 FIND v(pad) AT=$&tq
if ve_1 eq -999
  echo "ERROR: measurement ve_1 failed"
  quit 1
end
let tq = ton1 + 50p
let tq2 = ton1 + 1000p
let vn_1 = -999
meas tran vn_1 MIN v(pad) FROM=$&tq TO=$&tq2
if vn_1 eq -999
  echo "ERROR: measurement vn_1 failed"
  quit 1
end
let ton0 = -999
meas tran ton0 WHEN v(gtg_b)=$&half RISE=1 TD=10250p
if ton0 eq -999
  echo "ERROR: measurement ton0 failed"
  quit 1
end
let tq = ton0 + 50p
let v0_0 = -999
meas tran v0_0 FIND v(pad) AT=$&tq
if v0_0 eq -999
  echo "ERROR: measurement v0_0 failed"
  quit 1
end
let tq = ton0 + 250p
let vm_0 = -999
meas tran vm_0 FIND v(pad) AT=$&tq
if vm_0 eq -999
  echo "ERROR: measurement vm_0 failed"
  quit 1
end
let tq = ton0 + 450p
let ve_0 = -999
meas tran ve_0 FIND v(pad) AT=$&tq
if ve_0 eq -999
  echo "ERROR: measurement ve_0 failed"
  quit 1
end
let tq = ton0 + 50p
let tq2 = ton0 + 1000p
let vn_0 = -999
meas tran vn_0 MAX v(pad) FROM=$&tq TO=$&tq2
if vn_0 eq -999
  echo "ERROR: measurement vn_0 failed"
  quit 1
end
let m1 = abs(vm_1)
let m0 = abs(vm_0)
let launch_mid_mv = 1000*(m1 + (m0 - m1)*(m0 lt m1))
let l1 = abs(v0_1)
let l0 = abs(v0_0)
let launch0_mv = 1000*(l1 + (l0 - l1)*(l0 lt l1))
let d1 = abs(v0_1) - abs(ve_1)
let d0 = abs(v0_0) - abs(ve_0)
let droop_mv = 1000*abs(d1 + (d0 - d1)*(d0 gt d1))
let n1 = abs(vn_1)
let n0 = abs(vn_0)
let notch_mv = 1000*(n1 + (n0 - n1)*(n0 lt n1))
echo "launch_mid_mv = $&launch_mid_mv"
echo "notch_mv = $&notch_mv"
echo "launch0_mv = $&launch0_mv"
echo "droop_mv = $&droop_mv"

* ---- charge level of cap A as it stops charging (gtv falls) before the 4th bit of the 1s
let tchg = -999
meas tran tchg WHEN v(gtv_a)=$&half FALL=1 TD=5750p
if tchg eq -999
  echo "ERROR: measurement tchg failed"
  quit 1
end
let vca = -999
meas tran vca FIND v(xdrv.top_a) AT=$&tchg
if vca eq -999
  echo "ERROR: measurement vca failed"
  quit 1
end
let vcb = -999
meas tran vcb FIND v(xdrv.bot_a) AT=$&tchg
if vcb eq -999
  echo "ERROR: measurement vcb failed"
  quit 1
end
let charge_pct = 100*(vca - vcb)/v(vgrs_src)[0]
echo "charge_pct = $&charge_pct"
* ---- break-before-make at vdd/2, 4th bit of the runs, both caps
let bbm_min = 1
let bbm_max = 0
let bo1 = -999
meas tran bo1 TRIG v(gtv_a) VAL=$&half FALL=1 TD=5800p TARG v(gtl_a) VAL=$&half RISE=1 TD=5800p
if bo1 eq -999
  echo "ERROR: measurement bo1 failed"
  quit 1
end
let bbm_min = bbm_min + (bo1 - bbm_min)*(bo1 lt bbm_min)
let bbm_max = bbm_max + (bo1 - bbm_max)*(bo1 gt bbm_max)
let bc1 = -999
meas tran bc1 TRIG v(gtl_a) VAL=$&half FALL=1 TD=6300p TARG v(gtv_a) VAL=$&half RISE=1 TD=6300p
if bc1 eq -999
  echo "ERROR: measurement bc1 failed"
  quit 1
end
let bbm_min = bbm_min + (bc1 - bbm_min)*(bc1 lt bbm_min)
let bbm_max = bbm_max + (bc1 - bbm_max)*(bc1 gt bbm_max)
let bo2 = -999
meas tran bo2 TRIG v(gtv_b) VAL=$&half FALL=1 TD=6300p TARG v(gtl_b) VAL=$&half RISE=1 TD=6300p
if bo2 eq -999
  echo "ERROR: measurement bo2 failed"
  quit 1
end
let bbm_min = bbm_min + (bo2 - bbm_min)*(bo2 lt bbm_min)
let bbm_max = bbm_max + (bo2 - bbm_max)*(bo2 gt bbm_max)
let bc2 = -999
meas tran bc2 TRIG v(gtl_b) VAL=$&half FALL=1 TD=6800p TARG v(gtv_b) VAL=$&half RISE=1 TD=6800p
if bc2 eq -999
  echo "ERROR: measurement bc2 failed"
  quit 1
end
let bbm_min = bbm_min + (bc2 - bbm_min)*(bc2 lt bbm_min)
let bbm_max = bbm_max + (bc2 - bbm_max)*(bc2 gt bbm_max)
let bo3 = -999
meas tran bo3 TRIG v(gtv_a) VAL=$&half FALL=1 TD=9800p TARG v(gtg_a) VAL=$&half RISE=1 TD=9800p
if bo3 eq -999
  echo "ERROR: measurement bo3 failed"
  quit 1
end
let bbm_min = bbm_min + (bo3 - bbm_min)*(bo3 lt bbm_min)
let bbm_max = bbm_max + (bo3 - bbm_max)*(bo3 gt bbm_max)
let bc3 = -999
meas tran bc3 TRIG v(gtg_a) VAL=$&half FALL=1 TD=10300p TARG v(gtv_a) VAL=$&half RISE=1 TD=10300p
if bc3 eq -999
  echo "ERROR: measurement bc3 failed"
  quit 1
end
let bbm_min = bbm_min + (bc3 - bbm_min)*(bc3 lt bbm_min)
let bbm_max = bbm_max + (bc3 - bbm_max)*(bc3 gt bbm_max)
let bo4 = -999
meas tran bo4 TRIG v(gtv_a) VAL=$&half FALL=1 TD=9800p TARG v(gbl_a) VAL=$&half RISE=1 TD=9800p
if bo4 eq -999
  echo "ERROR: measurement bo4 failed"
  quit 1
end
let bbm_min = bbm_min + (bo4 - bbm_min)*(bo4 lt bbm_min)
let bbm_max = bbm_max + (bo4 - bbm_max)*(bo4 gt bbm_max)
let bc4 = -999
meas tran bc4 TRIG v(gbl_a) VAL=$&half FALL=1 TD=10300p TARG v(gtv_a) VAL=$&half RISE=1 TD=10300p
if bc4 eq -999
  echo "ERROR: measurement bc4 failed"
  quit 1
end
let bbm_min = bbm_min + (bc4 - bbm_min)*(bc4 lt bbm_min)
let bbm_max = bbm_max + (bc4 - bbm_max)*(bc4 gt bbm_max)
let bo5 = -999
meas tran bo5 TRIG v(gbg_a) VAL=$&half FALL=1 TD=9800p TARG v(gtg_a) VAL=$&half RISE=1 TD=9800p
if bo5 eq -999
  echo "ERROR: measurement bo5 failed"
  quit 1
end
let bbm_min = bbm_min + (bo5 - bbm_min)*(bo5 lt bbm_min)
let bbm_max = bbm_max + (bo5 - bbm_max)*(bo5 gt bbm_max)
let bc5 = -999
meas tran bc5 TRIG v(gtg_a) VAL=$&half FALL=1 TD=10300p TARG v(gbg_a) VAL=$&half RISE=1 TD=10300p
if bc5 eq -999
  echo "ERROR: measurement bc5 failed"
  quit 1
end
let bbm_min = bbm_min + (bc5 - bbm_min)*(bc5 lt bbm_min)
let bbm_max = bbm_max + (bc5 - bbm_max)*(bc5 gt bbm_max)
let bo6 = -999
meas tran bo6 TRIG v(gbg_a) VAL=$&half FALL=1 TD=9800p TARG v(gbl_a) VAL=$&half RISE=1 TD=9800p
if bo6 eq -999
  echo "ERROR: measurement bo6 failed"
  quit 1
end
let bbm_min = bbm_min + (bo6 - bbm_min)*(bo6 lt bbm_min)
let bbm_max = bbm_max + (bo6 - bbm_max)*(bo6 gt bbm_max)
let bc6 = -999
meas tran bc6 TRIG v(gbl_a) VAL=$&half FALL=1 TD=10300p TARG v(gbg_a) VAL=$&half RISE=1 TD=10300p
if bc6 eq -999
  echo "ERROR: measurement bc6 failed"
  quit 1
end
let bbm_min = bbm_min + (bc6 - bbm_min)*(bc6 lt bbm_min)
let bbm_max = bbm_max + (bc6 - bbm_max)*(bc6 gt bbm_max)
let bo7 = -999
meas tran bo7 TRIG v(gtv_b) VAL=$&half FALL=1 TD=10300p TARG v(gtg_b) VAL=$&half RISE=1 TD=10300p
if bo7 eq -999
  echo "ERROR: measurement bo7 failed"
  quit 1
end
let bbm_min = bbm_min + (bo7 - bbm_min)*(bo7 lt bbm_min)
let bbm_max = bbm_max + (bo7 - bbm_max)*(bo7 gt bbm_max)
let bc7 = -999
meas tran bc7 TRIG v(gtg_b) VAL=$&half FALL=1 TD=10800p TARG v(gtv_b) VAL=$&half RISE=1 TD=10800p
if bc7 eq -999
  echo "ERROR: measurement bc7 failed"
  quit 1
end
let bbm_min = bbm_min + (bc7 - bbm_min)*(bc7 lt bbm_min)
let bbm_max = bbm_max + (bc7 - bbm_max)*(bc7 gt bbm_max)
let bo8 = -999
meas tran bo8 TRIG v(gtv_b) VAL=$&half FALL=1 TD=10300p TARG v(gbl_b) VAL=$&half RISE=1 TD=10300p
if bo8 eq -999
  echo "ERROR: measurement bo8 failed"
  quit 1
end
let bbm_min = bbm_min + (bo8 - bbm_min)*(bo8 lt bbm_min)
let bbm_max = bbm_max + (bo8 - bbm_max)*(bo8 gt bbm_max)
let bc8 = -999
meas tran bc8 TRIG v(gbl_b) VAL=$&half FALL=1 TD=10800p TARG v(gtv_b) VAL=$&half RISE=1 TD=10800p
if bc8 eq -999
  echo "ERROR: measurement bc8 failed"
  quit 1
end
let bbm_min = bbm_min + (bc8 - bbm_min)*(bc8 lt bbm_min)
let bbm_max = bbm_max + (bc8 - bbm_max)*(bc8 gt bbm_max)
let bo9 = -999
meas tran bo9 TRIG v(gbg_b) VAL=$&half FALL=1 TD=10300p TARG v(gtg_b) VAL=$&half RISE=1 TD=10300p
if bo9 eq -999
  echo "ERROR: measurement bo9 failed"
  quit 1
end
let bbm_min = bbm_min + (bo9 - bbm_min)*(bo9 lt bbm_min)
let bbm_max = bbm_max + (bo9 - bbm_max)*(bo9 gt bbm_max)
let bc9 = -999
meas tran bc9 TRIG v(gtg_b) VAL=$&half FALL=1 TD=10800p TARG v(gbg_b) VAL=$&half RISE=1 TD=10800p
if bc9 eq -999
  echo "ERROR: measurement bc9 failed"
  quit 1
end
let bbm_min = bbm_min + (bc9 - bbm_min)*(bc9 lt bbm_min)
let bbm_max = bbm_max + (bc9 - bbm_max)*(bc9 gt bbm_max)
let bo10 = -999
meas tran bo10 TRIG v(gbg_b) VAL=$&half FALL=1 TD=10300p TARG v(gbl_b) VAL=$&half RISE=1 TD=10300p
if bo10 eq -999
  echo "ERROR: measurement bo10 failed"
  quit 1
end
let bbm_min = bbm_min + (bo10 - bbm_min)*(bo10 lt bbm_min)
let bbm_max = bbm_max + (bo10 - bbm_max)*(bo10 gt bbm_max)
let bc10 = -999
meas tran bc10 TRIG v(gbl_b) VAL=$&half FALL=1 TD=10800p TARG v(gbg_b) VAL=$&half RISE=1 TD=10800p
if bc10 eq -999
  echo "ERROR: measurement bc10 failed"
  quit 1
end
let bbm_min = bbm_min + (bc10 - bbm_min)*(bc10 lt bbm_min)
let bbm_max = bbm_max + (bc10 - bbm_max)*(bc10 gt bbm_max)
let bbm_min_ps = 1e12*bbm_min
let bbm_max_ps = 1e12*bbm_max
if bbm_min le 0
  echo "ERROR: charge and drive switches overlap (bbm_min_ps = $&bbm_min_ps)"
end
echo "bbm_min_ps = $&bbm_min_ps"
echo "bbm_max_ps = $&bbm_max_ps"
* ---- energy: (vdd Q_vdd + 1.8 V Q_vgrs) / bits over whole segments
let qdd_1010 = -999
meas tran qdd_1010 INTEG i(vdd) FROM=13000p TO=21000p
if qdd_1010 eq -999
  echo "ERROR: measurement qdd_1010 failed"
  quit 1
end
let qgr_1010 = -999
meas tran qgr_1010 INTEG i(vqgrs) FROM=13000p TO=21000p
if qgr_1010 eq -999
  echo "ERROR: measurement qgr_1010 failed"
  quit 1
end
let energy_1010_pj_per_bit = 1e12*(abs(qdd_1010)*v(vdd)[0] + 1.8*abs(qgr_1010))/16
let qgrs_1010_pc_per_bit = 1e12*abs(qgr_1010)/16
echo "energy_1010_pj_per_bit = $&energy_1010_pj_per_bit"
echo "qgrs_1010_pc_per_bit = $&qgrs_1010_pc_per_bit"
let qdd_prbs = -999
meas tran qdd_prbs INTEG i(vdd) FROM=21000p TO=37000p
if qdd_prbs eq -999
  echo "ERROR: measurement qdd_prbs failed"
  quit 1
end
let qgr_prbs = -999
meas tran qgr_prbs INTEG i(vqgrs) FROM=21000p TO=37000p
if qgr_prbs eq -999
  echo "ERROR: measurement qgr_prbs failed"
  quit 1
end
let energy_prbs_pj_per_bit = 1e12*(abs(qdd_prbs)*v(vdd)[0] + 1.8*abs(qgr_prbs))/32
let qgrs_prbs_pc_per_bit = 1e12*abs(qgr_prbs)/32
echo "energy_prbs_pj_per_bit = $&energy_prbs_pj_per_bit"
echo "qgrs_prbs_pc_per_bit = $&qgrs_prbs_pc_per_bit"
let e1 = energy_1010_pj_per_bit
let e2 = energy_prbs_pj_per_bit
let energy_pj_per_bit = e1 + (e2 - e1)*(e2 gt e1)
echo "energy_pj_per_bit = $&energy_pj_per_bit"
* ---- idle
let vidle = -999
meas tran vidle FIND v(pad) AT=39000p
if vidle eq -999
  echo "ERROR: measurement vidle failed"
  quit 1
end
let idle_line_mv = 1000*abs(vidle)
echo "idle_line_mv = $&idle_line_mv"
let vddl_min_v = vecmin(v(xpd.vddl))
let vddl_max_v = vecmax(v(xpd.vddl))
echo "vddl_min_v = $&vddl_min_v"
echo "vddl_max_v = $&vddl_max_v"
* ---- gate oxide: |Vg - Vs|, |Vg - Vd| of every MOS in grs_predrv and grs_driver (226 distinct
* gate/terminal net pairs, from the netlists), largest over the whole run
let vgox = 0
let t = vecmax(abs(0 - v(en)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(ev)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(gbg_a)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(gbg_b)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(gtg_a)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(gtg_b)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(od)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(xpd.a_bg1)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(xpd.a_bg2)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(xpd.a_bgn)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(xpd.a_bl1)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(xpd.a_bl2)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(xpd.a_bln)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(xpd.a_d)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(xpd.a_d1)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(xpd.a_q1)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(xpd.a_q2)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(xpd.a_tg1)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(xpd.a_tg2)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(xpd.a_tgn)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(xpd.a_tl1)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(xpd.a_tl2)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(xpd.a_tln)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(xpd.a_tv1)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(xpd.a_tv2)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(xpd.a_tvn)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(xpd.astg_sp)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(xpd.astl_sp)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(xpd.astv_sp)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(xpd.b_bg1)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(xpd.b_bg2)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(xpd.b_bgn)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(xpd.b_bl1)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(xpd.b_bl2)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(xpd.b_bln)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(xpd.b_d)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(xpd.b_d1)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(xpd.b_q1)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(xpd.b_q2)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(xpd.b_tg1)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(xpd.b_tg2)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(xpd.b_tgn)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(xpd.b_tl1)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(xpd.b_tl2)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(xpd.b_tln)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(xpd.b_tv1)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(xpd.b_tv2)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(xpd.b_tvn)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(xpd.bsbl_sp)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(xpd.bstg_sp)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(xpd.bstl_sp)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(xpd.bstv_sp)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(xpd.en_i)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(xpd.ne)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(ck1g) - v(vdd)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(ck1g) - v(xpd.a_q1)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(ck1g) - v(xpd.ack0_s0)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(ck1gb) - v(vdd)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(ck1gb) - v(xpd.b_q1)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(ck1gb) - v(xpd.bck0_s0)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(en) - v(vdd)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(en) - v(xpd.ne)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(ev) - v(vdd)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(ev) - v(xpd.a_d1)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(gbg_a) - v(xdrv.bot_a)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(gbg_a) - v(xpd.a_bg2)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(gbg_b) - v(xdrv.bot_b)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(gbg_b) - v(xpd.b_bg2)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(gbl_a) - v(xdrv.bot_a)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(gbl_a) - v(xdrv.drv)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(gbl_a) - v(xpd.a_bl2)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(gbl_b) - v(xdrv.bot_b)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(gbl_b) - v(xdrv.drv)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(gbl_b) - v(xpd.b_bl2)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(gtg_a) - v(xdrv.top_a)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(gtg_a) - v(xpd.a_tg2)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(gtg_b) - v(xdrv.top_b)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(gtg_b) - v(xpd.b_tg2)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(gtl_a) - v(xdrv.drv)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(gtl_a) - v(xdrv.top_a)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(gtl_a) - v(xpd.a_tl2)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(gtl_b) - v(xdrv.drv)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(gtl_b) - v(xdrv.top_b)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(gtl_b) - v(xpd.b_tl2)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(gtv_a) - v(vgrs_pin)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(gtv_a) - v(xdrv.top_a)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(gtv_a) - v(xpd.a_tv2)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(gtv_b) - v(vgrs_pin)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(gtv_b) - v(xdrv.top_b)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(gtv_b) - v(xpd.b_tv2)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(od) - v(vdd)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(od) - v(xpd.b_d1)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(vdd) - v(xpd.a_bg1)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(vdd) - v(xpd.a_bg2)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(vdd) - v(xpd.a_bgn)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(vdd) - v(xpd.a_bl1)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(vdd) - v(xpd.a_bln)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(vdd) - v(xpd.a_d)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(vdd) - v(xpd.a_d1)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(vdd) - v(xpd.a_db)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(vdd) - v(xpd.a_q1)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(vdd) - v(xpd.a_q2)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(vdd) - v(xpd.a_q3)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(vdd) - v(xpd.a_tg1)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(vdd) - v(xpd.a_tg2)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(vdd) - v(xpd.a_tgn)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(vdd) - v(xpd.a_tl1)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(vdd) - v(xpd.a_tl2)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(vdd) - v(xpd.a_tln)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(vdd) - v(xpd.a_tv1)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(vdd) - v(xpd.a_tv2)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(vdd) - v(xpd.a_tvn)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(vdd) - v(xpd.b_bg1)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(vdd) - v(xpd.b_bg2)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(vdd) - v(xpd.b_bgn)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(vdd) - v(xpd.b_bl1)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(vdd) - v(xpd.b_bln)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(vdd) - v(xpd.b_d)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(vdd) - v(xpd.b_d1)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(vdd) - v(xpd.b_db)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(vdd) - v(xpd.b_q1)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(vdd) - v(xpd.b_q2)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(vdd) - v(xpd.b_q3)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(vdd) - v(xpd.b_tg1)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(vdd) - v(xpd.b_tg2)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(vdd) - v(xpd.b_tgn)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(vdd) - v(xpd.b_tl1)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(vdd) - v(xpd.b_tl2)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(vdd) - v(xpd.b_tln)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(vdd) - v(xpd.b_tv1)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(vdd) - v(xpd.b_tv2)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(vdd) - v(xpd.b_tvn)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(vdd) - v(xpd.en_i)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(vdd) - v(xpd.ne)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(vdd) - v(xpd.vddl)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.a_bg1) - v(xpd.a_bg2)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.a_bg1) - v(xpd.a_bgn)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.a_bgn) - v(xpd.a_d)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.a_bgn) - v(xpd.a_q3)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.a_bl1) - v(xpd.a_bl2)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.a_bl1) - v(xpd.a_bln)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.a_bl2) - v(xpd.vddl)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.a_bln) - v(xpd.a_db)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.a_bln) - v(xpd.ne)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.a_d) - v(xpd.a_d1)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.a_d) - v(xpd.a_db)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.a_d) - v(xpd.a_tln)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.a_d) - v(xpd.asbg_sp)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.a_d) - v(xpd.astl_sn)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.a_d) - v(xpd.astl_sp)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.a_db) - v(xpd.a_tgn)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.a_db) - v(xpd.asbl_sn)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.a_db) - v(xpd.asbl_sp)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.a_db) - v(xpd.astg_sn)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.a_db) - v(xpd.astg_sp)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.a_q1) - v(xpd.a_q2)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.a_q1) - v(xpd.asbg_sn)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.a_q1) - v(xpd.asbg_sp)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.a_q1) - v(xpd.astv_sn)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.a_q1) - v(xpd.astv_sp)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.a_q1) - v(xpd.en_i)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.a_q2) - v(xpd.a_q3)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.a_q2) - v(xpd.asbl_sn)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.a_q2) - v(xpd.asbl_sp)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.a_q2) - v(xpd.astg_sn)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.a_q2) - v(xpd.astg_sp)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.a_q2) - v(xpd.astl_sn)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.a_q2) - v(xpd.astl_sp)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.a_q3) - v(xpd.a_tvn)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.a_q3) - v(xpd.asbg_sn)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.a_q3) - v(xpd.asbg_sp)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.a_q3) - v(xpd.astv_sn)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.a_q3) - v(xpd.astv_sp)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.a_tg1) - v(xpd.a_tg2)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.a_tg1) - v(xpd.a_tgn)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.a_tl1) - v(xpd.a_tl2)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.a_tl1) - v(xpd.a_tln)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.a_tv1) - v(xpd.a_tv2)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.a_tv1) - v(xpd.a_tvn)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.ack0_s0) - v(xpd.en_i)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.asbl_sp) - v(xpd.ne)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.b_bg1) - v(xpd.b_bg2)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.b_bg1) - v(xpd.b_bgn)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.b_bgn) - v(xpd.b_d)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.b_bgn) - v(xpd.b_q3)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.b_bl1) - v(xpd.b_bl2)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.b_bl1) - v(xpd.b_bln)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.b_bl2) - v(xpd.vddl)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.b_bln) - v(xpd.b_db)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.b_d) - v(xpd.b_d1)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.b_d) - v(xpd.b_db)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.b_d) - v(xpd.b_tln)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.b_d) - v(xpd.bsbg_sp)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.b_d) - v(xpd.bstl_sn)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.b_d) - v(xpd.bstl_sp)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.b_db) - v(xpd.b_tgn)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.b_db) - v(xpd.bsbl_sn)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.b_db) - v(xpd.bsbl_sp)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.b_db) - v(xpd.bstg_sn)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.b_db) - v(xpd.bstg_sp)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.b_q1) - v(xpd.b_q2)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.b_q1) - v(xpd.bsbg_sn)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.b_q1) - v(xpd.bsbg_sp)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.b_q1) - v(xpd.bstv_sn)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.b_q1) - v(xpd.bstv_sp)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.b_q1) - v(xpd.en_i)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.b_q2) - v(xpd.b_q3)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.b_q2) - v(xpd.bsbl_sn)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.b_q2) - v(xpd.bsbl_sp)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.b_q2) - v(xpd.bstg_sn)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.b_q2) - v(xpd.bstg_sp)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.b_q2) - v(xpd.bstl_sn)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.b_q2) - v(xpd.bstl_sp)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.b_q3) - v(xpd.b_tvn)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.b_q3) - v(xpd.bsbg_sn)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.b_q3) - v(xpd.bsbg_sp)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.b_q3) - v(xpd.bstv_sn)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.b_q3) - v(xpd.bstv_sp)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.b_tg1) - v(xpd.b_tg2)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.b_tg1) - v(xpd.b_tgn)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.b_tl1) - v(xpd.b_tl2)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.b_tl1) - v(xpd.b_tln)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.b_tv1) - v(xpd.b_tv2)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.b_tv1) - v(xpd.b_tvn)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.bck0_s0) - v(xpd.en_i)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(xpd.en_i) - v(xpd.ne)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let vgox_max_v = vgox
* the driver's switches alone (the R11 case: bl and bg with a plate below ground)
let vgox = 0
let t = vecmax(abs(0 - v(gbg_a)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(gbg_b)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(gtg_a)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(0 - v(gtg_b)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(gbg_a) - v(xdrv.bot_a)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(gbg_b) - v(xdrv.bot_b)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(gbl_a) - v(xdrv.bot_a)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(gbl_a) - v(xdrv.drv)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(gbl_b) - v(xdrv.bot_b)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(gbl_b) - v(xdrv.drv)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(gtg_a) - v(xdrv.top_a)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(gtg_b) - v(xdrv.top_b)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(gtl_a) - v(xdrv.drv)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(gtl_a) - v(xdrv.top_a)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(gtl_b) - v(xdrv.drv)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(gtl_b) - v(xdrv.top_b)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(gtv_a) - v(vgrs_pin)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(gtv_a) - v(xdrv.top_a)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(gtv_b) - v(vgrs_pin)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let t = vecmax(abs(v(gtv_b) - v(xdrv.top_b)))
let vgox = vgox + (t - vgox)*(t gt vgox)
let vgox_switch_max_v = vgox
echo "vgox_switch_max_v = $&vgox_switch_max_v"
echo "vgox_max_v = $&vgox_max_v"
if bbm_min le 0
  quit 1
end
.endc
.end
