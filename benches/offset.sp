* offset.sp -- residual offset at the RX pad after the logic's trim search, over mismatch
* One data bit's receiver front end as the lane wires it (grs_rx and data_rx in
* spice/lane/lane.spice): pad_esd, rx_term, rx_ls with its replica, and both slicers on vo / vr,
* the even one on CKd's rise and the odd one on CKdb's rise. The line is quiet: the pad is held at
* the TX's idle level (0 V) through the quiet line's DC resistance. signoff runs it at tt with
* the kit's mismatch, one sample a run (samples = 30 on the row residual_offset), and keeps the
* sample's mismatch across every transient here: only sources are altered, never a parameter.
* All figures are against the quiet level: the pad's level with the line quiet, where the trim is
* taken (the eye's centre against it is the lane's figure, review D5).
*
* Sequence (the .control block); both slicers decide in the same transients, each on its code:
*  a. the logic's OFFSET phase (rtl/train_seq.sv) with the line quiet: NDEC decisions at code 0,
*     NDEC at code 63. Both ends alike (all ones or all zeros) is an offset beyond the trim range:
*     printed and counted (out_of_range), the residual then taken at the nearer end. Neither end
*     saturated means the line is not quiet: the bench can't measure (exit 1).
*  b. before trim: each slicer's pad-referred threshold at the mid code 32, by a bisection on the
*     pad level (below), whose first probe, at the quiet level with NDEC decisions, is also the
*     search's first step (trial 32). offset_pre_mv is the threshold less the quiet level, the
*     worse slicer's magnitude: the offset that the trim must take out.
*  c. the binary search, MSB first: a trial code is kept while its majority (as the logic's
*     maj32) is that of the code-0 side. The logic takes 32 decisions a step; ngspice's devices
*     are silent, so fewer decide the same: NDEC (3) at trial 32, NDEC_STEP (1) at trials 16 .. 1,
*     each from the operating point at its code as a bisection probe is. Seeds 1-6 run both
*     ways (3 at every step, and as here; signoff sim offset, tt, rx_term and rx_ls extracted):
*     the same codes, residuals within 0.002 mV.
*  d. the residual: the pad-referred threshold at the code each slicer chose, by the bisection,
*     less the quiet level; residual_mv is the worse slicer's magnitude.
* Bisection (b, d): each probe is a transient from the operating point at that pad level and code
* (so the trim ladders are settled, as the logic's wait after a code change settles them; no
* warm-up decision is needed, see NWARM), whose last decision is read. An end of the window
* that has not answered is probed first and, if it answers the wrong way, the window moves out
* by twice its span (NEXP times at most); then halving until the pad levels of the two verified
* ends lie within the resolution (0.6 mV in b, 0.25 mV in d); the threshold is their mean. In d
* the quiet level is the known end: at the chosen code it gave the code-0 side. A flip not found
* or not converged in NPROBE probes fails the bench (exit 1).
* Levels: each slicer has its own. The pad is at the even slicer's level from 230 ps before its
* CKd rise to 240 ps after, and at the odd one's for the other half period (a level source,
* switching with 30 ps edges, behind the quiet line's resistance); the level of a decision is the
* pad's voltage at that clock rise. The other slicer's level, half a period away, moves a
* threshold by ~0.7% of the difference of the two levels (a scratch run with the odd level 385 mV
* from the even one moved the even threshold by 2.8 mV): up to ~0.25 mV in b over the 30 seeds,
* under 0.03 mV in d.
* Clock: one 1 GHz PULSE with 40 ps edges behind 50 ohm into a bench buffer that is dly_line's
* output stage (CKd rises at 0.165 + k ns, CKdb at 0.675 + k ns at tt). CKd also drives what it
* drives in the lane (two deser4 and deser_ld clock inputs, ~48 um of gate: one kit inverter of
* that gate width). Each q drives one kit inverter (a deser4 flop input) and ~20 um of met1; q is
* read 0.35 ns after its clock rise. Trim bits are static levels behind 1 kohm, as the logic's
* flops hold them.
* Prints, one a line: residual_mv, offset_pre_mv, code_e, code_o, decisions (all decisions of
* both slicers simulated), out_of_range, the signed per-slicer figures (residual_e_mv,
* residual_o_mv, offset_pre_e_mv, offset_pre_o_mv), quiet_mv (the pad's quiet level) and
* drift_mv: how far the bench still drifts, the largest change of vo - vr (at the slicer input)
* from before the first to before the last CKd rise of a search transient (the line quiet, three
* decisions a slicer; a probe has one decision and no drift figure).
* Only ports are probed (pad, vo, vr, clocks, q), so the deck runs on the extracted front end.
* Mismatch on the schematic: rx_ls and rx_term write their units as one instance with m = N, and
* the kit draws a device's mismatch once, as AGAUSS / sqrt(w l mult) with mult = 1: such an
* instance gets one unit's mismatch, sqrt(N) too large. Their extracted netlists hold every unit
* apart, each with its own draw.
* Runs (signoff sim signoff/tobra.toml offset --corner tt, 30 seeds): with every block on its
* schematic, residual worst 5.06 mV (seed 9, where rx_ls's gain fell to 1.3), mean 1.44 mV;
* offset before trim sigma 14.3 mV (the shared rx_ls 14.2 mV, each slicer 3.7 mV, inflated as
* above), worst 28.7 mV; codes 15..44, none out of range. With rx_term and rx_ls extracted (their
* layout keys in signoff/tobra.toml) and the slicers on their schematic: residual worst 2.57 mV,
* before trim sigma 6.8 / 6.5 mV (even / odd slicer), worst 17.5 mV; codes 22..41.
* CPU: 10.7 CPU-s a sample at tt with rx_term and rx_ls extracted (ngspice on seed 1's deck; 17.1
* with 3 decisions at every search step); seed 1 takes 20 transients and 52 decisions.
* --- supplies: the data bit's RX (rx_ls, slicers, their loads), the pads' clamps, the bench's
* clock buffer; each a source behind 0.2 ohm with 1 nF of board decoupling, as in the lane
Vrx vrx_s 0 {vdd}
Rrx vrx_s vdd_rx 0.2
Crx vdd_rx 0 1n
Vesd vesd_s 0 {vdd}
Resd vesd_s vesd 0.2
Cesd vesd 0 1n
Vbuf vbuf_s 0 {vdd}
Rbuf vbuf_s vdd_b 0.2
Cbuf vdd_b 0 1n
* --- the quiet line: the TX idle (the line to ground through the driver's Rs) as a level source,
* 0 V for the quiet line and the bisection's levels for its probes, behind the quiet line's DC
* path: chan_12mm's R_dc, 56.6 ohm, plus the driver's idle output resistance, 44.3 ohm
* (drv_rout_ohm, the model's characterisation at tt, model/params_typ.txt). The pad then sits at
* 20.9 mV (nominal, tt), as in the lane (pad_quiet_v 21.0 mV). At the slicers' kick frequencies
* the line is 50 ohm, not 101: the little kick that reaches the pad through rx_ls is a little
* larger here. The level nets are not named le or lo, which ngspice reads as operators
Vle lev_e 0 0
Vlo lev_o 0 0
Vsq sq 0 PULSE(0 1 0.405n 30p 30p 470p 1n)
Bq q_s 0 V = v(lev_e) + (v(lev_o) - v(lev_e)) * v(sq)
Rq q_s pad 101
* --- the receiver front end of one bit: the lane's grs_rx (pad_esd, its wire to the front end,
* rx_term, rx_ls), and the slicers as data_rx wires them
.include $ROOT/spice/lane/lane.spice
Xgrx pad vo vr vdd_rx vesd 0 grs_rx
* rx_ls's outputs to the two slicers, as data_rx has them (spice/lane/lane.spice)
Cw_vo vo 0 22f $ ~109 um of met2, rx_ls to both slicers (rx_fe.tcl: trunk 18.7, branches 44.9 / 45.8 um; data_rx in lane.spice)
Cw_vr vr 0 14f $ ~72 um of met2, rx_ls to both slicers (rx_fe.tcl: trunk 18.8, branches 27.2 / 26.3 um; data_rx in lane.spice)
Xsl_e vo vr ckd te0 te1 te2 te3 te4 te5 qe qeb vdd_rx 0 slicer
Xsl_o vo vr ckdb to0 to1 to2 to3 to4 to5 qo qob vdd_rx 0 slicer
* q loads: a deser4 flop input (one kit inverter) and ~20 um of met1
XLe1 qel qe vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLe2 qel qe 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLo1 qol qo vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLo2 qol qo 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Cw_qe qe 0 4f $ ~20 um of met1 to deser4
Cw_qo qo 0 4f $ ~20 um of met1 to deser4
* --- trim codes: static levels behind 1 kohm (the logic's flops), altered between transients
Vte0 te0_s 0 0
Vte1 te1_s 0 0
Vte2 te2_s 0 0
Vte3 te3_s 0 0
Vte4 te4_s 0 0
Vte5 te5_s 0 0
Vto0 to0_s 0 0
Vto1 to1_s 0 0
Vto2 to2_s 0 0
Vto3 to3_s 0 0
Vto4 to4_s 0 0
Vto5 to5_s 0 0
Rte0 te0_s te0 1k
Rte1 te1_s te1 1k
Rte2 te2_s te2 1k
Rte3 te3_s te3 1k
Rte4 te4_s te4 1k
Rte5 te5_s te5 1k
Rto0 to0_s to0 1k
Rto1 to1_s to1 1k
Rto2 to2_s to2 1k
Rto3 to3_s to3 1k
Rto4 to4_s to4 1k
Rto5 to5_s to5 1k
* --- clock: 1 GHz, 40 ps edges, behind 50 ohm, into the bench buffer: dly_line's output stage
* (spice/clk/dly_line.spice, its d17 here ck_in), so that CKd's fall and CKdb's rise, and the
* even slicer's reset against the odd one's evaluation, come as in the lane: CKd through two
* inverters, CKdb through an always-on pass gate and one inverter, a weak cross-coupled pair
Vck ck_s 0 PULSE(0 {vdd} 0 40p 40p 460p 1n)
Rck ck_s ck_in 50
XA1n a1 ck_in 0 0 sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA1p a1 ck_in vdd_b vdd_b sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA2n ckd a1 0 0 sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XA2p ckd a1 vdd_b vdd_b sky130_fd_pr__pfet_01v8 W=6.0 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XTGn ck_in vdd_b b1 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTGp ck_in 0 b1 vdd_b sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB2n ckdb b1 0 0 sky130_fd_pr__nfet_01v8 W=0.8 L=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XB2p ckdb b1 vdd_b vdd_b sky130_fd_pr__pfet_01v8 W=1.8 L=0.15 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
XK1n ckdb ckd 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK1p ckdb ckd vdd_b vdd_b sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XK2n ckd ckdb 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XK2p ckd ckdb vdd_b vdd_b sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* CKd's other loads in the lane: the clock inputs of two deser4 and deser_ld, ~48 um of gate
* (dly_line.spice), as one kit inverter of that gate width
XLcn ckl ckd 0 0 sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XLcp ckl ckd vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 W=32 L=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
Cw_ckd ckd 0 10f $ ~50 um of met1 from dly_line to the slicer and deser4s
Cw_ckdb ckdb 0 5f $ ~25 um of met1 from dly_line to the odd slicer
.control
set num_threads=1
option noinit
* device bypass (a device whose terminal voltages moved less than the tolerances keeps its last
* evaluation): ~a third of the CPU; the trim codes found and the residual offsets as without it
option bypass=1
* every state vector lives in one plot; each transient's plot is read, then destroyed
setplot new
set sp = $curplot
let vddv = @vrx[dc]
let vhalf = vddv / 2
* NWARM decisions before the read ones: 0, since each transient starts from the operating point
* at its level and code. Scratch runs of this deck at tt (schematic), bisections to 0.02 mV:
* residuals with 0 and with 4 warm-up decisions within 0.015 mV (seeds 9 and 27), thresholds
* before trim within 0.4 mV (over a warm-up, the other slicer's level, half a period away, is
* pumped onto rx_ls's bias node); an earlier draw gave 0, 1, 2 and 6 within 0.003 mV
let nwarm = 0
* NDEC decisions at each trim end and at the search's first step (trial 32, the first probe of
* the bisection at code 32), a majority of 3 (the logic: 32); the drift figure is read over them.
* NDEC_STEP decisions at each later step (trials 16 .. 1): each transient starts from the
* operating point at its code, as a bisection probe does with its one decision (NWARM above),
* and ngspice's devices are silent, so one decides as three do
let ndec = 3
let ndec_step = 1
* time step 15 ps: with the bisections taken to 0.02 mV (scratch runs of this deck at tt, seed 9,
* schematic, before the vo / vr wire estimates were added) the residuals were 4.168 / 4.332 mV (even / odd) at 5 ps, 4.139 / 4.318 at 10 ps,
* 4.095 / 4.288 at 15 ps and 4.124 / 4.214 at 20 ps: the coarser 20 ps moves them by <= 0.074 mV
* from 15 ps, and 10 ps by <= 0.044 mV
let tstep = 15e-12
* bisection resolution at the pad: 0.6 mV for the threshold before trim (seven halvings of its
* window), 0.25 mV for the residual
let res1 = 0.6e-3
let res3 = 0.25e-3
let nprobe = 16
let nexp = 4
* windows at the source (the pad moves 0.33 V a volt of source, nominal at tt): b +-0.1 V (+-33 mV
* at the pad), d 0.01 V (3.3 mV at the pad, over the slicer bench's largest trim step, 2.18 mV)
let span1 = 0.1
let span3 = 0.01
* per-slicer state, index 0 = even, 1 = odd
let code = 0 * vector(2)
let lvl = 0 * vector(2)
let lo = 0 * vector(2)
let hi = 0 * vector(2)
let lo_ok = 0 * vector(2)
let hi_ok = 0 * vector(2)
let p_lo = 0 * vector(2)
let p_hi = 0 * vector(2)
let nx = 0 * vector(2)
let done = 0 * vector(2)
let thr32 = 0 * vector(2)
let thr = 0 * vector(2)
let n0 = 0 * vector(2)
let n63 = 0 * vector(2)
let dir = 0 * vector(2)
let cbest = 0 * vector(2)
let ones = 0 * vector(2)
let ones32 = 0 * vector(2)
let padv = 0 * vector(2)
let beyond = 0 * vector(2)
let decisions = 0
let quiet = 0
let drift = 0
* phases: 2 code 0, 3 code 63, 1 the bisection at code 32 (its first probe, at the quiet level
* with NDEC decisions, is also the search's first step, trial 32), 5..9 the binary steps of
* trials 16 .. 1, 10 the residual's bisection, 11 done
let phase = 2
let bstep = 0
let inc = 16
let probes = 0
let guard = 0
while phase < 11
  let guard = guard + 1
  if guard > 60
    echo "ERROR: the sequence did not end in 60 transients"
    quit 1
  end
  * --- this transient's levels (source volts) and decision count ---
  if phase = 1 or phase = 10
    let nd = nwarm + 1
    if phase = 1 and probes = 0
      let nd = nwarm + ndec
    end
    let s = 0
    while s < 2
      if done[s] > 0
        let lvl[$&s] = lo[s]
      else
        if lo_ok[s] < 1 and hi_ok[s] < 1
          let lvl[$&s] = 0
        else
          if hi_ok[s] < 1
            let lvl[$&s] = hi[s]
          else
            if lo_ok[s] < 1
              let lvl[$&s] = lo[s]
            else
              let lvl[$&s] = (lo[s] + hi[s]) / 2
            end
          end
        end
      end
      let s = s + 1
    end
  else
    let nd = nwarm + ndec
    if phase > 4
      let nd = nwarm + ndec_step
    end
    let lvl[0] = 0
    let lvl[1] = 0
  end
  let nread = nd - nwarm
  * --- sources: levels and both slicers' codes ---
  let x = lvl[0]
  alter vle dc = $&x
  let x = lvl[1]
  alter vlo dc = $&x
  let s = 0
  while s < 2
    let b = code[s]
    let i = 0
    while i < 6
      let bit = b % 2
      let b = floor(b / 2)
      let lev = bit * vddv
      if s = 0
        alter vte$&i dc = $&lev
      else
        alter vto$&i dc = $&lev
      end
      let i = i + 1
    end
    let s = s + 1
  end
  * --- one transient of nd decisions a slicer; the last nread are read. CKd rises at 0.165 + k
  * ns, CKdb at 0.675 + k ns (this buffer at tt); q is read 0.35 ns after its clock ---
  let tstop = nd * 1e-9 + 0.03e-9
  set s_nd = "$&nd"
  set s_nw = "$&nwarm"
  set s_vh = "$&vhalf"
  tran $&tstep $&tstop
  let qe_sum = 0
  let qo_sum = 0
  let k = $s_nw
  while k < $s_nd
    let te = 0.52e-9 + k * 1e-9
    let to = 1.02e-9 + k * 1e-9
    let qa = -10
    let qb = -10
    meas tran qa find v(qe) at=$&te
    meas tran qb find v(qo) at=$&to
    if qa = -10 or qb = -10
      echo "ERROR: a slicer output could not be read"
      quit 1
    end
    let qe_sum = qe_sum + (qa gt $s_vh)
    let qo_sum = qo_sum + (qb gt $s_vh)
    let k = k + 1
  end
  * the pad at the last decision of each slicer
  let pe = -10
  let po = -10
  let tpe = 0.17e-9 + ($s_nd - 1) * 1e-9
  let tpo = 0.675e-9 + ($s_nd - 1) * 1e-9
  meas tran pe find v(pad) at=$&tpe
  meas tran po find v(pad) at=$&tpo
  if pe = -10 or po = -10
    echo "ERROR: the pad level could not be read"
    quit 1
  end
  * drift: vo - vr just before the first and the last CKd rise (same pad level)
  let dd = 0
  if $s_nd > 1
    let d1 = -10
    let d2 = -10
    let vd = v(vo) - v(vr)
    let tq1 = 0.15e-9
    let tq2 = tpe - 0.02e-9
    meas tran d1 find vd at=$&tq1
    meas tran d2 find vd at=$&tq2
    if d1 = -10 or d2 = -10
      echo "ERROR: vo - vr could not be read"
      quit 1
    end
    let dd = abs(d2 - d1)
  end
  set r_qe = "$&qe_sum"
  set r_qo = "$&qo_sum"
  set r_pe = "$&pe"
  set r_po = "$&po"
  set r_dd = "$&dd"
  set tp = $curplot
  setplot $sp
  destroy $tp
  let ones[0] = $r_qe
  let ones[1] = $r_qo
  let padv[0] = $r_pe
  let padv[1] = $r_po
  if $r_dd > drift
    let drift = $r_dd
  end
  let decisions = decisions + 2 * nd
  let pmv = padv * 1000
  echo "phase $&phase codes $&code ones $&ones of $&nread, pad mV $&pmv"
  let upd = phase
  * --- the bisections (phase 1: code 32, phase 10: the chosen codes) ---
  if upd = 1 or upd = 10
    if upd = 1 and probes = 0
      let ones32 = ones
      let quiet = (padv[0] + padv[1]) / 2
    end
    let probes = probes + 1
    let s = 0
    while s < 2
      if done[s] < 1
        let q1 = ones[s] ge nread / 2
        if lo_ok[s] < 1 and hi_ok[s] < 1
          * first probe, at the quiet level
          if q1 > 0
            let hi[$&s] = 0
            let hi_ok[$&s] = 1
            let p_hi[$&s] = padv[s]
            let lo[$&s] = -span1
          else
            let lo[$&s] = 0
            let lo_ok[$&s] = 1
            let p_lo[$&s] = padv[s]
            let hi[$&s] = span1
          end
        else
          if hi_ok[s] < 1
            * the upper end answers: 1 verifies it, 0 moves the window up
            if q1 > 0
              let hi_ok[$&s] = 1
              let p_hi[$&s] = padv[s]
            else
              let w = hi[s] - lo[s]
              let lo[$&s] = hi[s]
              let p_lo[$&s] = padv[s]
              let hi[$&s] = hi[s] + 2 * w
              let nx[$&s] = nx[s] + 1
            end
          else
            if lo_ok[s] < 1
              * the lower end answers: 0 verifies it, 1 moves the window down
              if q1 < 1
                let lo_ok[$&s] = 1
                let p_lo[$&s] = padv[s]
              else
                let w = hi[s] - lo[s]
                let hi[$&s] = lo[s]
                let p_hi[$&s] = padv[s]
                let lo[$&s] = lo[s] - 2 * w
                let nx[$&s] = nx[s] + 1
              end
            else
              if q1 > 0
                let hi[$&s] = lvl[s]
                let p_hi[$&s] = padv[s]
              else
                let lo[$&s] = lvl[s]
                let p_lo[$&s] = padv[s]
              end
            end
          end
        end
        if nx[s] > nexp
          echo "ERROR: no flip found in the window moved out $&nexp times (slicer $&s, phase $&upd)"
          quit 1
        end
        if upd = 1
          let res = res1
        else
          let res = res3
        end
        if lo_ok[s] > 0 and hi_ok[s] > 0 and p_hi[s] - p_lo[s] <= res
          let done[$&s] = 1
          if upd = 1
            let thr32[$&s] = (p_lo[s] + p_hi[s]) / 2
          else
            let thr[$&s] = (p_lo[s] + p_hi[s]) / 2
          end
        end
      end
      let s = s + 1
    end
    if done[0] > 0 and done[1] > 0
      if upd = 1
        * on to the search, from its first step (trial 32 at the quiet level, read above)
        let ones = ones32
        let nread = ndec
        let phase = 4
      else
        let phase = 11
      end
    else
      if probes >= nprobe
        echo "ERROR: a threshold search did not converge in $&nprobe probes (phase $&upd)"
        quit 1
      end
    end
  end
  * --- the logic's OFFSET: both trim ends, NDEC decisions each, at the quiet level ---
  if upd > 1 and upd < 10
    let quiet = (padv[0] + padv[1]) / 2
  end
  if upd = 2
    let n0 = ones
    let code[0] = 63
    let code[1] = 63
    let phase = 3
  end
  if upd = 3
    let n63 = ones
    let s = 0
    while s < 2
      let sat0 = (n0[s] eq 0) or (n0[s] eq ndec)
      let sat63 = (n63[s] eq 0) or (n63[s] eq ndec)
      if sat0 < 1 and sat63 < 1
        echo "ERROR: neither trim end saturates: the line is not quiet (slicer $&s)"
        quit 1
      end
      if sat0 > 0 and sat63 > 0 and n0[s] = n63[s]
        * beyond the trim range: the logic stops in OFFSET_TIMEOUT; the residual is taken at the
        * end nearer the threshold (code 0 has the highest threshold, slicer.spice)
        let beyond[$&s] = 1
        if n0[s] > 0
          let cbest[$&s] = 0
        else
          let cbest[$&s] = 63
        end
      else
        if sat0 > 0
          let dir[$&s] = n0[s] eq 0
        else
          let dir[$&s] = n63[s] eq ndec
        end
        let cbest[$&s] = 0
      end
      let s = s + 1
    end
    * the threshold before trim, at code 32 (phase 1), then the search
    let code[0] = 32
    let code[1] = 32
    let probes = 0
    let phase = 1
  end
  * --- a binary step (trials 32 .. 1): the trial is kept while its majority is the code-0 side's
  if phase > 3 and phase < 10
    let s = 0
    while s < 2
      if beyond[s] < 1
        let maj = ones[s] ge nread / 2
        if maj ne dir[s]
          let cbest[$&s] = code[s]
        end
      end
      let s = s + 1
    end
    let bstep = bstep + 1
    if bstep < 6
      let s = 0
      while s < 2
        if beyond[s] < 1
          let code[$&s] = cbest[s] + inc
        else
          let code[$&s] = cbest[s]
        end
        let s = s + 1
      end
      let inc = inc / 2
      let phase = bstep + 4
    else
      * the residual's bisection: at the chosen code the quiet level gave the code-0 side (beyond
      * the range: what the nearer end gave), so that end of the window is known
      let s = 0
      while s < 2
        let code[$&s] = cbest[s]
        let done[$&s] = 0
        let nx[$&s] = 0
        if beyond[s] > 0
          let qq = n0[s] gt 0
        else
          let qq = 1 - dir[s]
        end
        if qq > 0
          let hi[$&s] = 0
          let hi_ok[$&s] = 1
          let p_hi[$&s] = quiet
          let lo[$&s] = -span3
          let lo_ok[$&s] = 0
        else
          let lo[$&s] = 0
          let lo_ok[$&s] = 1
          let p_lo[$&s] = quiet
          let hi[$&s] = span3
          let hi_ok[$&s] = 0
        end
        let s = s + 1
      end
      let probes = 0
      let phase = 10
    end
  end
end
* --- figures (pad-referred, against the quiet level) ---
let code_e = code[0]
let code_o = code[1]
let out_of_range = beyond[0] + beyond[1]
let residual_e_mv = (thr[0] - quiet) * 1000
let residual_o_mv = (thr[1] - quiet) * 1000
let offset_pre_e_mv = (thr32[0] - quiet) * 1000
let offset_pre_o_mv = (thr32[1] - quiet) * 1000
let residual_mv = abs(residual_e_mv)
if abs(residual_o_mv) > residual_mv
  let residual_mv = abs(residual_o_mv)
end
let offset_pre_mv = abs(offset_pre_e_mv)
if abs(offset_pre_o_mv) > offset_pre_mv
  let offset_pre_mv = abs(offset_pre_o_mv)
end
let quiet_mv = quiet * 1000
let drift_mv = drift * 1000
echo "residual_mv = $&residual_mv"
echo "offset_pre_mv = $&offset_pre_mv"
echo "code_e = $&code_e"
echo "code_o = $&code_o"
echo "decisions = $&decisions"
echo "out_of_range = $&out_of_range"
echo "residual_e_mv = $&residual_e_mv"
echo "residual_o_mv = $&residual_o_mv"
echo "offset_pre_e_mv = $&offset_pre_e_mv"
echo "offset_pre_o_mv = $&offset_pre_o_mv"
echo "quiet_mv = $&quiet_mv"
echo "drift_mv = $&drift_mv"
.endc
.end
