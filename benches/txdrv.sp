txdrv bench -- GRS pre-driver and ping-pong driver into the lane's line: launch, droop, gate oxide, break-before-make, energy
* benches/txdrv.sp (bench "txdrv"). grs_predrv drives grs_driver; the driver's pad is loaded as in
* the lane (review D7): ~50 um of wire, pad_esd, chan_12mm, the far pad_esd, ~50 um of wire,
* rx_term and rx_ls (whose input conductance is part of the 50 ohm termination). The line is
* ~83 ohm at low frequency (R_dc of chan_12mm), so the launch here is what the lane's TX pad sees.
* Clocks: PULSE sources (40 ps edges) behind 50 ohm into a two-inverter bench buffer each, ck1gb a
* half period after ck1g. Data: PWL (40 ps edges) behind 200 ohm, at the contract of interfaces.rst:
* a bit settles 150 ps before its clock source edge (+ ~30 ps of bench buffer) in the first part,
* and changes 60 ps after the closing edge of its cap's previous drive half in the PRBS part.
* vdd: a bench source behind 0.2 ohm with 1 nF of decoupling (the pre-driver's energy is its
* charge). vgrs: a bench source behind 0.5 ohm with 1 nF; its current into the driver's pin is
* counted at 1.8 V. The bench buffers, the pad clamps (vddb) and rx_ls (vddr) run from their own
* supplies and are not counted.
* Pattern (line UIs of 500 ps from the first ck1g rise at ~1 ns):
*   warm   UI 0-7: 10101010
*   ones   UI 8-15: 11111111
*   zeros  UI 16-23: 00000000
*   alt    UI 24-39: 1010101010101010
*   prbs   UI 40-71: 10000001000001100001010001111001
*   idle   en falls at UI 72; the line must sit at ground through Rs
* Figures (each checked; a failed measurement quits with an error):
*   launch_mid_mv   TX pad at mid-UI in the 4th bit of the runs of 1s and of 0s, smaller magnitude
*   launch0_mv      TX pad 50 ps after the drive gate opens (t=0+), same bits, smaller magnitude
*   droop_mv        fall of the pad's magnitude from 50 ps to 450 ps into the UI, larger of 1s/0s
*   notch_mv        smallest |pad| over two UIs of a run (the dip where cap A hands the line to
*                   cap B), smaller of 1s/0s
*   launch_drift_mv how far the mid-UI level still moves: 6th bit of each run against its 4th,
*                   the larger (the figures above are taken at the 4th)
*   vgox_max_v      largest |Vgs| or |Vgd| over the run of every 1.8 V (thin-oxide) device of the
*                   TX and RX pad paths: grs_predrv, grs_driver, rx_ls's common-gate input device
*                   (both pad_esd hold thick-oxide devices only; rx_term is resistors)
*   vgox_thick_max_v the same over the thick-oxide (g5v0d10v5, 5.5 V oxide) clamps of both pads
*   vgox_switch_max_v  the same over grs_driver's ten switches alone
*   bbm_min_ps/bbm_max_ps  gaps at vdd/2 between a cap's charge gates falling and its drive gates
*                   rising, and back, for both caps sending 1 and 0
*   energy_1010_pj_per_bit, energy_prbs_pj_per_bit: (vdd Q_vdd + 1.8 V Q_vgrs) / bits; energy_pj_per_bit
*                   the larger of the two
*   qgrs_1010_pc_per_bit, qgrs_prbs_pc_per_bit: charge drawn from vgrs per bit (budget 1.25 pC)
*   charge_pct      cap A's voltage as its charge gate falls (before the 4th 1), % of vgrs
*   idle_line_mv    |pad| 2 ns after en falls
*   vddl_min_v/vddl_max_v  the pre-driver's lowered bl gate rail over the run
*   rx_pad_pp_mv    peak-to-peak of the far pad over the PRBS part (for reading against the lane)
* An overlap (a gap <= 0) of charge and drive gates fails the bench after printing. The bl gate
* swings to vddl (~1.4 V) but is timed at vdd/2 like the others.

* ---- supplies
Vdd vdd_s 0 {vdd}
Rdd vdd_s vdd 0.2 $ bench: supply and package impedance
Cdd vdd 0 1n $ bench: board and package decoupling
Vbuf vbuf 0 {vdd}
Vddb vddb_s 0 {vdd}
Rddb vddb_s vddb 0.2 $ bench: pad clamp supply (a source straight on the clamps stops at 125 C)
Cddb vddb 0 1n
Vddr vddr_s 0 {vdd}
Rddr vddr_s vddr 0.2 $ bench: rx_ls supply
Cddr vddr 0 1n
Vgrs vgrs_src 0 {vgrs}
Rgrs vgrs_src vgrs 0.5 $ bench: supply and package impedance of the vgrs rail
Cgrs vgrs 0 1n $ bench: board and package decoupling of vgrs
Vqgrs vgrs vgrs_pin 0 $ ammeter: charge into the driver's vgrs pin
Ven en_src 0 PWL(0 {vdd} 36960p {vdd} 37000p 0)
Ren en_src en 200

* ---- clocks: source, 50 ohm, two-inverter bench buffer at fan-out ~3 (a clock-tree leaf)
.subckt ckbuf in out vbuf
XMp1 mid in vbuf vbuf sky130_fd_pr__pfet_01v8 W=1.25 L=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XMn1 mid in 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp2 out mid vbuf vbuf sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMn2 out mid 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ckbuf
Vck ck_src 0 PULSE(0 {vdd} 980p 40p 40p 460p 1000p)
Vckb ckb_src 0 PULSE({vdd} 0 980p 40p 40p 460p 1000p)
Rck1g ck_src ck1g_r 50
Rck1gb ckb_src ck1gb_r 50
Xbck ck1g_r ck1g vbuf ckbuf
Xbckb ck1gb_r ck1gb vbuf ckbuf

* ---- data: PWL behind 200 ohm (the pattern above)
Vev ev_src 0 PWL(0p {vdd} 8810p {vdd} 8850p 0 12810p 0 12850p {vdd} 21560p {vdd} 21600p 0 27560p 0
+ 27600p {vdd} 28560p {vdd} 28600p 0 33560p 0 33600p {vdd} 35560p {vdd} 35600p 0)
Rev ev_src ev 200
Vod od_src 0 PWL(0p 0 5310p 0 5350p {vdd} 9310p {vdd} 9350p 0 24060p 0 24100p {vdd} 25060p {vdd}
+ 25100p 0 27060p 0 27100p {vdd} 28060p {vdd} 28100p 0 30060p 0 30100p {vdd} 32060p {vdd} 32100p 0
+ 33060p 0 33100p {vdd} 35060p {vdd} 35100p 0 36060p 0 36100p {vdd})
Rod od_src od 200

* ---- device under test
xpd ev od ck1g ck1gb en gtv_a gbg_a gtl_a gtg_a gbl_a gtv_b gbg_b gtl_b gtg_b gbl_b vdd 0 grs_predrv
xdrv gtv_a gbg_a gtl_a gtg_a gbl_a gtv_b gbg_b gtl_b gtg_b gbl_b vgrs_pin pad 0 grs_driver

* ---- its load, as in the lane: pad, line, far pad, termination and level shifter
Cw_txw pad 0 10f $ driver to pad, ~50 um of met3 at 0.2 fF/um
xpt pad vddb 0 pad_esd
xch pad padr 0 chan_12mm
xpr padr vddb 0 pad_esd
Cw_rxw padr 0 10f $ pad to front end, ~50 um of met3 at 0.2 fF/um
xterm padr 0 rx_term
xls padr vo vr vddr 0 rx_ls
Cw_vo vo 0 15f $ estimate: two slicer input gates (~8 fF) and ~30 um of met2 to them
Cw_vr vr 0 15f $ estimate: the same on the reference side

.control
set num_threads=1
* ---- the devices whose gate oxide is checked (full names, for @dev[vgs] and @dev[vds])
set nth = ( xpd.xen1.xmn xpd.xen2.xmn )
set pth = ( xpd.xen1.xmp xpd.xen2.xmp )
foreach h xa xb
  set nth = ( $nth xpd.{$h}.xmnck xpd.{$h}.xmnen )
  set pth = ( $pth xpd.{$h}.xmpck xpd.{$h}.xmpen )
  foreach s xq2 xq3 xd1 xd xdb
    set nth = ( $nth xpd.{$h}.{$s}.xmn )
    set pth = ( $pth xpd.{$h}.{$s}.xmp )
  end
  foreach p xtv xbg xtl xtg xbl
    set nth = ( $nth xpd.{$h}.{$p}.xaoi.xmna1 xpd.{$h}.{$p}.xaoi.xmna2 xpd.{$h}.{$p}.xaoi.xmnb )
    set pth = ( $pth xpd.{$h}.{$p}.xaoi.xmpa1 xpd.{$h}.{$p}.xaoi.xmpa2 xpd.{$h}.{$p}.xaoi.xmpb )
    foreach s xi1 xi2 xi3
      set nth = ( $nth xpd.{$h}.{$p}.{$s}.xmn )
      set pth = ( $pth xpd.{$h}.{$p}.{$s}.xmp )
    end
  end
end
set nsw = ( )
foreach c xa xb
  foreach s xmtv xmbg xmtl xmtg xmbl
    set nsw = ( $nsw xdrv.{$c}.$s )
  end
end
set nthk = ( xpt.xmn xpr.xmn )
set pthk = ( xpt.xmp xpr.xmp )
* vector names: @m.<device>.m<model>[vgs]
set sv = ( )
foreach d $nth $nsw
  set sv = ( $sv @m.{$d}.msky130_fd_pr__nfet_01v8[vgs] @m.{$d}.msky130_fd_pr__nfet_01v8[vds] )
end
foreach d $pth
  set sv = ( $sv @m.{$d}.msky130_fd_pr__pfet_01v8[vgs] @m.{$d}.msky130_fd_pr__pfet_01v8[vds] )
end
foreach d $nthk
  set sv = ( $sv @m.{$d}.msky130_fd_pr__nfet_g5v0d10v5[vgs] @m.{$d}.msky130_fd_pr__nfet_g5v0d10v5[vds] )
end
foreach d $pthk
  set sv = ( $sv @m.{$d}.msky130_fd_pr__pfet_g5v0d10v5[vgs] @m.{$d}.msky130_fd_pr__pfet_g5v0d10v5[vds] )
end
save all $sv
* 5 ps steps: against 1 ps at tt every figure moved under 0.2 ps, 0.04 mV and 0.7 mV of gate
* voltage, at a quarter of the CPU (137 to 30 CPU s)
tran 5p 40000p

let half = 0.5*v(vdd)[0]
* ---- launch and droop: 4th bit of the 1s (UI 11, cap B) and of the 0s (UI 19, cap B)
let ton1 = -999
meas tran ton1 WHEN v(gtl_b)=$&half RISE=1 TD=6250p
let ton0 = -999
meas tran ton0 WHEN v(gtg_b)=$&half RISE=1 TD=10250p
if (ton1 eq -999) | (ton0 eq -999)
  echo "ERROR: the drive gates of the 4th 1 or 0 were not found"
  quit 1
end
* levels 50, 250, 450 ps into each UI, and the 6th bit's mid-UI (1250 ps: two UIs later, same
* cap): lv[0..3] for the 1s, lv[4..7] for the 0s; notch as the extreme over two UIs
let lv = vector(8)
let vnotch = vector(2)
let i = 0
foreach b 1 0
  if $b eq 1
    let t0 = ton1
  else
    let t0 = ton0
  end
  foreach k 50 250 450 1250
    let tq = t0 + $k*1e-12
    let vq = -999
    meas tran vq FIND v(pad) AT=$&tq
    if vq eq -999
      echo "ERROR: pad level $k ps into bit $b not measured"
      quit 1
    end
    let lv[i] = vq
    let i = i + 1
  end
  let tq = t0 + 50p
  let tq2 = t0 + 1000p
  let vn = -999
  if $b eq 1
    meas tran vn MIN v(pad) FROM=$&tq TO=$&tq2
  else
    meas tran vn MAX v(pad) FROM=$&tq TO=$&tq2
  end
  if vn eq -999
    echo "ERROR: notch of bit $b not measured"
    quit 1
  end
  if $b eq 1
    let vnotch[0] = vn
  else
    let vnotch[1] = vn
  end
end
let v50_1 = lv[0]
let v250_1 = lv[1]
let v450_1 = lv[2]
let v1250_1 = lv[3]
let v50_0 = lv[4]
let v250_0 = lv[5]
let v450_0 = lv[6]
let v1250_0 = lv[7]
let vn_1 = vnotch[0]
let vn_0 = vnotch[1]
let m1 = abs(v250_1)
let m0 = abs(v250_0)
let launch_mid_mv = 1000*(m1 + (m0 - m1)*(m0 lt m1))
let l1 = abs(v50_1)
let l0 = abs(v50_0)
let launch0_mv = 1000*(l1 + (l0 - l1)*(l0 lt l1))
let d1 = abs(v50_1) - abs(v450_1)
let d0 = abs(v50_0) - abs(v450_0)
let droop_mv = 1000*abs(d1 + (d0 - d1)*(d0 gt d1))
let n1 = abs(vn_1)
let n0 = abs(vn_0)
let notch_mv = 1000*(n1 + (n0 - n1)*(n0 lt n1))
let r1 = abs(v1250_1 - v250_1)
let r0 = abs(v1250_0 - v250_0)
let launch_drift_mv = 1000*(r1 + (r0 - r1)*(r0 gt r1))
echo "launch_mid_mv = $&launch_mid_mv"
echo "notch_mv = $&notch_mv"
echo "launch0_mv = $&launch0_mv"
echo "droop_mv = $&droop_mv"
echo "launch_drift_mv = $&launch_drift_mv"

* ---- charge level of cap A as it stops charging (gtv falls) before the 4th bit of the 1s
let tchg = -999
meas tran tchg WHEN v(gtv_a)=$&half FALL=1 TD=5750p
let vca = -999
meas tran vca FIND v(xdrv.xa.top) AT=$&tchg
let vcb = -999
meas tran vcb FIND v(xdrv.xa.bot) AT=$&tchg
if (tchg eq -999) | (vca eq -999) | (vcb eq -999)
  echo "ERROR: cap A's charge level not measured"
  quit 1
end
let charge_pct = 100*(vca - vcb)/v(vgrs_src)[0]
echo "charge_pct = $&charge_pct"

* ---- break-before-make at vdd/2: a cap's charge gate (tv, bg) against its drive gates, 4th bit
* of the runs; cap A drives UI 10 (a 1) and UI 18 (a 0), cap B 500 ps later
let bbm_min = 1
let bbm_max = 0
let kc = 0
foreach c a b
  let to1 = 5800e-12 + 500e-12*kc
  let tc1 = 6300e-12 + 500e-12*kc
  let to0 = 9800e-12 + 500e-12*kc
  let tc0 = 10300e-12 + 500e-12*kc
  * 1: tv against tl (send 1; bg stays on); 2-5: tv and bg against tg and bl (send 0)
  foreach pr 1 2 3 4 5
    let bo = -999
    let bc = -999
    if $pr eq 1
      meas tran bo TRIG v(gtv_$c) VAL=$&half FALL=1 TD=$&to1 TARG v(gtl_$c) VAL=$&half RISE=1 TD=$&to1
      meas tran bc TRIG v(gtl_$c) VAL=$&half FALL=1 TD=$&tc1 TARG v(gtv_$c) VAL=$&half RISE=1 TD=$&tc1
    end
    if $pr eq 2
      meas tran bo TRIG v(gtv_$c) VAL=$&half FALL=1 TD=$&to0 TARG v(gtg_$c) VAL=$&half RISE=1 TD=$&to0
      meas tran bc TRIG v(gtg_$c) VAL=$&half FALL=1 TD=$&tc0 TARG v(gtv_$c) VAL=$&half RISE=1 TD=$&tc0
    end
    if $pr eq 3
      meas tran bo TRIG v(gtv_$c) VAL=$&half FALL=1 TD=$&to0 TARG v(gbl_$c) VAL=$&half RISE=1 TD=$&to0
      meas tran bc TRIG v(gbl_$c) VAL=$&half FALL=1 TD=$&tc0 TARG v(gtv_$c) VAL=$&half RISE=1 TD=$&tc0
    end
    if $pr eq 4
      meas tran bo TRIG v(gbg_$c) VAL=$&half FALL=1 TD=$&to0 TARG v(gtg_$c) VAL=$&half RISE=1 TD=$&to0
      meas tran bc TRIG v(gtg_$c) VAL=$&half FALL=1 TD=$&tc0 TARG v(gbg_$c) VAL=$&half RISE=1 TD=$&tc0
    end
    if $pr eq 5
      meas tran bo TRIG v(gbg_$c) VAL=$&half FALL=1 TD=$&to0 TARG v(gbl_$c) VAL=$&half RISE=1 TD=$&to0
      meas tran bc TRIG v(gbl_$c) VAL=$&half FALL=1 TD=$&tc0 TARG v(gbg_$c) VAL=$&half RISE=1 TD=$&tc0
    end
    if (bo eq -999) | (bc eq -999)
      echo "ERROR: break-before-make $pr of cap $c not measured"
      quit 1
    end
    let bbm_min = bbm_min + (bo - bbm_min)*(bo lt bbm_min)
    let bbm_max = bbm_max + (bo - bbm_max)*(bo gt bbm_max)
    let bbm_min = bbm_min + (bc - bbm_min)*(bc lt bbm_min)
    let bbm_max = bbm_max + (bc - bbm_max)*(bc gt bbm_max)
  end
  let kc = kc + 1
end
let bbm_min_ps = 1e12*bbm_min
let bbm_max_ps = 1e12*bbm_max
echo "bbm_min_ps = $&bbm_min_ps"
echo "bbm_max_ps = $&bbm_max_ps"

* ---- energy: (vdd Q_vdd + 1.8 V Q_vgrs) / bits over whole segments: alt (UI 24-39, 16 bits)
* and prbs (UI 40-71, 32 bits)
let qdd_1010 = -999
let qgr_1010 = -999
let qdd_prbs = -999
let qgr_prbs = -999
meas tran qdd_1010 INTEG i(vdd) FROM=13000p TO=21000p
meas tran qgr_1010 INTEG i(vqgrs) FROM=13000p TO=21000p
meas tran qdd_prbs INTEG i(vdd) FROM=21000p TO=37000p
meas tran qgr_prbs INTEG i(vqgrs) FROM=21000p TO=37000p
if (qdd_1010 eq -999) | (qgr_1010 eq -999) | (qdd_prbs eq -999) | (qgr_prbs eq -999)
  echo "ERROR: supply charge not measured"
  quit 1
end
let energy_1010_pj_per_bit = 1e12*(abs(qdd_1010)*v(vdd_s)[0] + 1.8*abs(qgr_1010))/16
let energy_prbs_pj_per_bit = 1e12*(abs(qdd_prbs)*v(vdd_s)[0] + 1.8*abs(qgr_prbs))/32
let qgrs_1010_pc_per_bit = 1e12*abs(qgr_1010)/16
let qgrs_prbs_pc_per_bit = 1e12*abs(qgr_prbs)/32
let e1 = energy_1010_pj_per_bit
let e2 = energy_prbs_pj_per_bit
let energy_pj_per_bit = e1 + (e2 - e1)*(e2 gt e1)
echo "energy_1010_pj_per_bit = $&energy_1010_pj_per_bit"
echo "qgrs_1010_pc_per_bit = $&qgrs_1010_pc_per_bit"
echo "energy_prbs_pj_per_bit = $&energy_prbs_pj_per_bit"
echo "qgrs_prbs_pc_per_bit = $&qgrs_prbs_pc_per_bit"
echo "energy_pj_per_bit = $&energy_pj_per_bit"

* ---- idle, rails, far pad
let vidle = -999
meas tran vidle FIND v(pad) AT=39000p
let vrx_hi = -999
let vrx_lo = -999
meas tran vrx_hi MAX v(padr) FROM=21000p TO=37000p
meas tran vrx_lo MIN v(padr) FROM=21000p TO=37000p
if (vidle eq -999) | (vrx_hi eq -999) | (vrx_lo eq -999)
  echo "ERROR: idle line or far pad not measured"
  quit 1
end
let idle_line_mv = 1000*abs(vidle)
let rx_pad_pp_mv = 1000*(vrx_hi - vrx_lo)
echo "idle_line_mv = $&idle_line_mv"
echo "rx_pad_pp_mv = $&rx_pad_pp_mv"
let vddl_min_v = vecmin(v(xpd.vddl))
let vddl_max_v = vecmax(v(xpd.vddl))
echo "vddl_min_v = $&vddl_min_v"
echo "vddl_max_v = $&vddl_max_v"

* ---- gate oxide: largest |Vgs| and |Vgd| = |Vgs - Vds| of each device over the whole run
let vgox_max_v = 0
let vgox_thick_max_v = 0
let vgox_switch_max_v = 0
foreach d $nth $nsw
  let vg = @m.{$d}.msky130_fd_pr__nfet_01v8[vgs]
  let t = vecmax(abs(vg)) + (vecmax(abs(vg - @m.{$d}.msky130_fd_pr__nfet_01v8[vds])) - vecmax(abs(vg)))*(vecmax(abs(vg - @m.{$d}.msky130_fd_pr__nfet_01v8[vds])) gt vecmax(abs(vg)))
  let vgox_max_v = vgox_max_v + (t - vgox_max_v)*(t gt vgox_max_v)
  if t gt 1.95
    echo "gate oxide over 1.95 V: $d $&t"
  end
end
foreach d $nsw
  let vg = @m.{$d}.msky130_fd_pr__nfet_01v8[vgs]
  let t = vecmax(abs(vg)) + (vecmax(abs(vg - @m.{$d}.msky130_fd_pr__nfet_01v8[vds])) - vecmax(abs(vg)))*(vecmax(abs(vg - @m.{$d}.msky130_fd_pr__nfet_01v8[vds])) gt vecmax(abs(vg)))
  let vgox_switch_max_v = vgox_switch_max_v + (t - vgox_switch_max_v)*(t gt vgox_switch_max_v)
end
foreach d $pth
  let vg = @m.{$d}.msky130_fd_pr__pfet_01v8[vgs]
  let t = vecmax(abs(vg)) + (vecmax(abs(vg - @m.{$d}.msky130_fd_pr__pfet_01v8[vds])) - vecmax(abs(vg)))*(vecmax(abs(vg - @m.{$d}.msky130_fd_pr__pfet_01v8[vds])) gt vecmax(abs(vg)))
  let vgox_max_v = vgox_max_v + (t - vgox_max_v)*(t gt vgox_max_v)
  if t gt 1.95
    echo "gate oxide over 1.95 V: $d $&t"
  end
end
* rx_ls's common-gate input device (nfet_01v8_lvt): rx_ls's common-gate input (Mcg: gate vb, source the pad, drain vo) from its nets, which its
* extracted netlist keeps (its devices are renumbered there)
let vg = v(xls.vb) - v(padr)
let vd = v(vo) - v(padr)
let t = vecmax(abs(vg)) + (vecmax(abs(vg - vd)) - vecmax(abs(vg)))*(vecmax(abs(vg - vd)) gt vecmax(abs(vg)))
let vgox_max_v = vgox_max_v + (t - vgox_max_v)*(t gt vgox_max_v)
foreach d $nthk
  let vg = @m.{$d}.msky130_fd_pr__nfet_g5v0d10v5[vgs]
  let vd = @m.{$d}.msky130_fd_pr__nfet_g5v0d10v5[vds]
  let t = vecmax(abs(vg)) + (vecmax(abs(vg - vd)) - vecmax(abs(vg)))*(vecmax(abs(vg - vd)) gt vecmax(abs(vg)))
  let vgox_thick_max_v = vgox_thick_max_v + (t - vgox_thick_max_v)*(t gt vgox_thick_max_v)
end
foreach d $pthk
  let vg = @m.{$d}.msky130_fd_pr__pfet_g5v0d10v5[vgs]
  let vd = @m.{$d}.msky130_fd_pr__pfet_g5v0d10v5[vds]
  let t = vecmax(abs(vg)) + (vecmax(abs(vg - vd)) - vecmax(abs(vg)))*(vecmax(abs(vg - vd)) gt vecmax(abs(vg)))
  let vgox_thick_max_v = vgox_thick_max_v + (t - vgox_thick_max_v)*(t gt vgox_thick_max_v)
end
* a device list that reached no vector would leave a figure at 0: the gate rails alone are 1.7 V
if (vgox_max_v lt 1) | (vgox_switch_max_v lt 1) | (vgox_thick_max_v lt 1)
  echo "ERROR: gate-oxide vectors missing"
  quit 1
end
echo "vgox_switch_max_v = $&vgox_switch_max_v"
echo "vgox_thick_max_v = $&vgox_thick_max_v"
echo "vgox_max_v = $&vgox_max_v"
if bbm_min le 0
  echo "ERROR: charge and drive gates overlap"
  quit 1
end
.endc
.end
