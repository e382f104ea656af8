* ckpath.sp -- the clock path alone, started as the product starts it: duty and even/odd spacing
* of CKd against time, and the path's delays for the model (review D1, E4, D9)
* The clock lane of spice/lane/lane.spice: grs_tx with ev tied high and od low (the line carries
* 1010...), chan_12mm, grs_rx, clk_rx (clk_amp, the spine with the other seven bits' delay-line
* inputs, clk_div), and one data bit's data_rx, whose dly_line drives its real loads (two slicers,
* two deser4, deser_ld). The data bit's vo/vr are quiet levels from the bench through 1 kohm (rx_ls's
* load resistor): the slicers clock and load CKd/CKdb as in the lane.
* Start: the TX clock runs from 0.5 ns (the operating point has the line quiet at its send-0
* level); the logic's SETTLE is high from the start to tset, then low (40 ps edge, 1 kohm), as
* train_seq drives clk_amp's fast-settle switch; the RX reset is released at 10.25 ns and align at
* 22.25 ns, as in the lane bench. tset is the settle lead the lane bench needs: the clkamp bench's
* settle_min_ns at the worst corner with margin.
* Figures (windows of 10 ns; the settled state is the last window, tset + 50 to tset + 60 ns):
*   a table of the duty of ck1g_rx (clk_amp's output) and of CKd, the CKd-rise to CKdb-rise
*   spacing and the mean of vo, window by window from 10 ns (not judged);
*   ckd_duty_pct, ckd_spacing_ps, ck1g_rx_duty_pct: the last window's;
*   ckd_duty_drift_pct: the largest |CKd duty - last window's| over the windows after settle falls
*   (how far it still drifts);
*   vo_step_mv: vo at the operating point (clock lane quiet) less vo's running mean in the last
*   window (the rectification step that clk_amp's coupling capacitor sees when the clock starts);
*   ckd_first_edge_ns: the first CKd rise;
*   delays for the model, each piece shorter than a period, edge by edge in the last window:
*   t_tx_to_amp_ps, TX ck1g rise (grs_tx's ck1g, behind the bench's 20 ohm) to clk_amp's clk (ck1g_rx) rise, through
*   the TX pad's and RX pad's rising crossings of 0 V (t_tx_to_padrx_ps to the RX pad);
*   t_amp_to_ck250_ps, the ck1g_rx rise to the RX ck250 rise it causes; t_amp_to_ckd_ps, the
*   ck1g_rx rise to the CKd rise it causes at the code given (dly_line with the spine's loads),
*   through the line's nodes d5 and d11.
* tset and tstop are set in the control block
.param tset=30n b0=0 b1=0 b2=0 b3=0 b4=0 b5=0
.include $ROOT/spice/clk/clk_div.spice
.include $ROOT/spice/lane/lane.spice

* --- bench supplies: 0.2 ohm and 1 nF of board decoupling each, as the lane bench has them
Vclk vdd_clk_s 0 {vdd}
Rclk vdd_clk_s vdd_clk 0.2
Cclk vdd_clk 0 1n
Vrxd vdd_rxd_s 0 {vdd}
Rrxd vdd_rxd_s vdd_rxd 0.2
Crxd vdd_rxd 0 1n
Vesd vesd_s 0 {vdd}
Resd vesd_s vesd 0.2
Cesd vesd 0 1n
Vgrs vgrs_s 0 {vgrs}
Rgrs vgrs_s vgrs 0.5
Cgrs vgrs 0 1n

* --- TX clock pair: 1 GHz, 40 ps edges behind 20 ohm, first rise at 0.5 ns
Vck ck_s 0 PULSE(0 {vdd} 0.5n 40p 40p 460p 1n)
Rck ck_s ck1g 20
Vckb ckb_s 0 PULSE({vdd} 0 0.5n 40p 40p 460p 1n)
Rckb ckb_s ck1gb 20
* --- controls from the logic, each behind 1 kohm
Ven en_s 0 {vdd}
Ren en_s en 1k
Vset settle_s 0 PWL(0 {vdd} {tset} {vdd} {tset+40p} 0)
Rset settle_s settle 1k
Vrst rst_s 0 PWL(0 {vdd} 10.25n {vdd} 10.29n 0)
Rrst rst_s rst 1k
Val al_s 0 PWL(0 {vdd} 22.25n {vdd} 22.29n 0)
Ral al_s align 1k
* --- codes: delay code from b0..b5, slicer trims at mid-scale (32)
Vc0 c0 0 {b0*vdd}
Vc1 c1 0 {b1*vdd}
Vc2 c2 0 {b2*vdd}
Vc3 c3 0 {b3*vdd}
Vc4 c4 0 {b4*vdd}
Vc5 c5 0 {b5*vdd}
Vtlo tlo 0 0
Vthi thi 0 {vdd}
* --- the data bit's quiet front-end levels (rx_ls's quiet vo/vr near 1.3-1.4 V) through 1 kohm
Vvo vod_s 0 1.36
Rvo vod_s vod 1k
Vvr vrd_s 0 1.35
Rvr vrd_s vrd 1k

* --- the clock lane and one data bit's receiver clocking, as lane.spice wires them
Xgtx vdd_clk 0 ck1g ck1gb en pad_tx vgrs vdd_clk vesd 0 grs_tx
Xch pad_tx pad_rx 0 chan_12mm
Xgrx pad_rx vo vr vdd_clk vesd 0 grs_rx
Xclk vo vr settle rst ck1g_rx ck500 ck250 ck125 vdd_clk vesd 0 clk_rx
Xdrx vod vrd ck1g_rx c0 c1 c2 c3 c4 c5 tlo tlo tlo tlo tlo thi tlo tlo tlo tlo tlo thi
+ ck250 rst align e0 o0 e1 o1 e2 o2 e3 o3 ckd ckdb qe qo vdd_rxd 0 data_rx
Cw_e0 e0 0 4f $ to the rx_gear flop, ~10 um of met1 and its D pin
Cw_o0 o0 0 4f $ to the rx_gear flop, ~10 um of met1 and its D pin
Cw_e1 e1 0 4f $ to the rx_gear flop, ~10 um of met1 and its D pin
Cw_o1 o1 0 4f $ to the rx_gear flop, ~10 um of met1 and its D pin
Cw_e2 e2 0 4f $ to the rx_gear flop, ~10 um of met1 and its D pin
Cw_o2 o2 0 4f $ to the rx_gear flop, ~10 um of met1 and its D pin
Cw_e3 e3 0 4f $ to the rx_gear flop, ~10 um of met1 and its D pin
Cw_o3 o3 0 4f $ to the rx_gear flop, ~10 um of met1 and its D pin

.control
set num_threads=1
option klu method=gear
* the settle lead: SETTLE high for tset, then the run goes on 60 ns
let tset = 30e-9
let tstop = tset + 60e-9
alterparam tset = $&tset
reset
tran 10p $&tstop
let vh = v(vdd_clk)[0]/2
let vop = v(vo)[0]
let nwin = floor((tstop - 10e-9)/10e-9)
let tlast = tstop - 10e-9
echo "window_ns duty_ck1g_rx_pct duty_ckd_pct spacing_ps vo_mean_v"
let dmin = 1e3
let dmax = -1e3
let k = 0
while k < nwin
  let ta = 10e-9 + k*10e-9
  let tb = ta + 10e-9
  let r1 = -1
  let f1 = -1
  let r2 = -1
  let s1 = -1
  let s2 = -1
  let s3 = -1
  let g1 = -1
  meas tran r1 when v(ck1g_rx)=$&vh rise=1 td=$&ta
  meas tran f1 when v(ck1g_rx)=$&vh fall=1 td=$&r1
  meas tran r2 when v(ck1g_rx)=$&vh rise=1 td=$&f1
  meas tran s1 when v(ckd)=$&vh rise=1 td=$&ta
  meas tran s2 when v(ckd)=$&vh fall=1 td=$&s1
  meas tran s3 when v(ckd)=$&vh rise=1 td=$&s2
  meas tran g1 when v(ckdb)=$&vh rise=1 td=$&s1
  meas tran vom avg v(vo) from=$&ta to=$&tb
  if r1 < ta | r1 > ta + 2e-9 | f1 < r1 | r2 < f1 | s1 < ta | s1 > ta + 2e-9 | s2 < s1 | s3 < s2 | g1 < s1 | s3 > tstop
    echo "ERROR: no clock edges in the window from $&ta s"
    quit 1
  end
  let dck = (f1 - r1)/(r2 - r1)*100
  let dckd = (s2 - s1)/(s3 - s1)*100
  let spc = (g1 - s1)*1e12
  let tan = ta*1e9
  echo "$&tan $&dck $&dckd $&spc $&vom"
  if ta > tset
    if dckd < dmin
      let dmin = dckd
    end
    if dckd > dmax
      let dmax = dckd
    end
  end
  let k = k + 1
end
* the last window's figures
let drift = max(abs(dmax - dckd), abs(dmin - dckd))
let step = (vop - vom)*1e3
echo "ck1g_rx_duty_pct = $&dck"
echo "ckd_duty_pct = $&dckd"
echo "ckd_spacing_ps = $&spc"
echo "ckd_duty_drift_pct = $&drift"
echo "vo_step_mv = $&step"
let e1 = -1
meas tran e1 when v(ckd)=$&vh rise=1
if e1 <= 0
  echo "ERROR: no CKd edge"
  quit 1
end
let e1n = e1*1e9
echo "ckd_first_edge_ns = $&e1n"
* delays, edge by edge from a TX ck1g rise in the last window
let p0 = -1
let p1 = -1
let p2 = -1
let p3 = -1
let p4 = -1
let q1 = -1
let q2 = -1
let q3 = -1
let u1 = -1
let ui = -1
meas tran p0 when v(ck1g)=$&vh rise=1 td=$&tlast
meas tran p1 when v(pad_tx)=0 rise=1 td=$&p0
meas tran p2 when v(pad_rx)=0 rise=1 td=$&p1
meas tran p4 when v(ck1g_rx)=$&vh rise=1 td=$&p2
meas tran q1 when v(xdrx.xdly.d5)=$&vh rise=1 td=$&p4
meas tran q2 when v(xdrx.xdly.d11)=$&vh rise=1 td=$&q1
meas tran q3 when v(ckd)=$&vh rise=1 td=$&q2
meas tran u1 when v(ck250)=$&vh rise=1 td=$&tlast
let tui = u1 - 1e-9
meas tran ui when v(ck1g_rx)=$&vh rise=1 td=$&tui
if p0 < tlast | p1 < p0 | p2 < p1 | p4 < p2 | q1 < p4 | q2 < q1 | q3 < q2 | u1 < tlast | ui < tui | ui > u1
  echo "ERROR: a path delay was not measured"
  quit 1
end
if p1 - p0 > 1e-9 | p2 - p1 > 1e-9 | p4 - p2 > 1e-9
  echo "ERROR: a path piece is longer than a period: edges not matched"
  quit 1
end
let d1 = (p4 - p0)*1e12
let d2 = (p2 - p0)*1e12
let d3 = (u1 - ui)*1e12
let d4 = (q3 - p4)*1e12
echo "t_tx_to_amp_ps = $&d1"
echo "t_tx_to_padrx_ps = $&d2"
echo "t_amp_to_ck250_ps = $&d3"
echo "t_amp_to_ckd_ps = $&d4"
.endc
.end
