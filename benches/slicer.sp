* slicer.sp -- StrongARM slicer: decision time, offset trim range and step, energy per decision
* The slicer alone, driven as rx_ls drives it: vo through 715 ohm (rx_ls's RL), vr through
* 2.86 kohm (the replica's 4 x RL) with the replica's 450 fF to vdd; common mode vdd - 0.42 V
* (rx_ls's vo: 1.38 V at tt). clk is 1 GHz from a 30 ps-edge pulse behind 50 ohm; q and qb
* each drive a kit inverter (a flop input of deser4). Pad-referred figures divide the slicer
* input by the front end gain 4 (architecture.md; rx_ls is not in this bench).
* Threshold search: for each code, one short transient with a slow ramp on vo; the threshold is
* the ramp's value at the clk edge whose decision first gives q = 1 after 4.45 ns (the first
* time point with q > 0.9 V, found from the waveform so no measure can fail; q already high
* at 4.6 ns means the window started above the threshold and counts as a miss) (resolution:
* one ramp step a decision, 0.5 mV at the slicer input, 0.125 mV at the pad). Codes 0 and 63
* first with a coarse ramp; then every code in a +-3 mV window around the value extrapolated
* from the two codes before it (+-12 mV for codes 0 and 1), widened threefold when the flip
* falls outside it (three tries). A flip not found fails the bench (exit 1); no stale value is
* ever printed. The time step stays 10 ps: a 25 or 50 ps limit changed which decision flipped
* (a scratch run at code 13, tt).
* Decision time: at the code nearest zero offset, the input alternates threshold +6 mV / -6 mV
* (1.5 mV at the pad); tdec = clk rise (50%) to q within 10% of its final level, worst of the
* rising and falling decisions (four of each). Energy: the slicer's own supply (Vdds, including
* the trim ladders) and its clock input over eight decisions, per decision.
* Also printed: offset_mv (pad-referred threshold at offset_code), monotonic_errors (steps of
* the wrong sign), and how far the bench still drifts in the decision run: vr_drift_mv (vr's
* kick level) and trim_drift_mv (vta - vtb inside the slicer), each the change between two
* samples 4 ns apart just before clk rises, at the same input phase.
* Not printed: input-referred noise (no DC operating point of a StrongARM stands for its
* integration, and ngspice has no periodic noise analysis).
* CPU: about 3 minutes a corner (2 coarse, 64 fine and one decision transient).
Vdd vdd 0 {vdd}
Vdds vdds 0 {vdd}
* clock: 1 GHz, rises at 0.5 ns + k ns
Vck ck0 0 PULSE(0 {vdd} 0.5n 30p 30p 470p 1n)
Rck ck0 clk 50
* input: vo ramp (search) or alternating +-6 mV (decision time), set by parameters
.param vcm={vdd-0.42} va=-0.3 vb=0.3 tr=60n mode=0 vth=0
Vramp vos1 0 PWL(0 {va} 4n {va} {tr+4n} {vb})
Valt vos2 0 PULSE({vth-0.006} {vth+0.006} 1.25n 30p 30p 970p 2n)
Bvo vos 0 V={vcm} + (1-{mode})*v(vos1) + {mode}*v(vos2)
Rvo vos vo 715
Vvr vrs 0 {vcm}
Rvr vrs vr 2860
Cvr vr vdd 450f
* trim code, t5..t0 static logic levels
.param c0=0 c1=0 c2=0 c3=0 c4=0 c5=0
Vt0 t0 0 {c0*vdd}
Vt1 t1 0 {c1*vdd}
Vt2 t2 0 {c2*vdd}
Vt3 t3 0 {c3*vdd}
Vt4 t4 0 {c4*vdd}
Vt5 t5 0 {c5*vdd}
X1 vo vr clk t0 t1 t2 t3 t4 t5 q qb vdds 0 slicer
* loads: one kit inverter on each output
XLq1 ql q vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLq2 ql q 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XLb1 qbl qb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XLb2 qbl qb 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.control
set num_threads=1
* all state lives in one plot; each transient's plot is read and destroyed
setplot new
set sp = $curplot
let vddv = @vdd[dc]
set vddx = "$&vddv"
let th = vector(64)
let thc = vector(2)
* --- coarse: codes 0 and 63, ramp -400..+400 mV at 8 mV a decision ---
let cc = 0
while cc < 2
  let code = 63 * cc
  let b = code
  let i = 0
  while i < 6
    let bit = b % 2
    let b = floor(b / 2)
    alterparam c$&i = $&bit
    let i = i + 1
  end
  alterparam mode = 0
  alterparam va = -0.4
  alterparam vb = 0.4
  alterparam tr = 100e-9
  reset
  tran 10p 105n
  let hit = (v(q) gt 0.9) * (time gt 4.45e-9)
  let tflip = vecmin(time + (1 - hit))
  set tf = "$&tflip"
  set tp = $curplot
  setplot $sp
  destroy $tp
  if $tf gt 0.5 or $tf lt 4.6e-9
    echo "ERROR: coarse search found no flip at code $&code"
    quit 1
  end
  let k = floor(($tf - 0.5e-9) / 1e-9)
  let tk = 0.5e-9 + k * 1e-9
  let thc[$&cc] = -0.4 + 0.8 * (tk - 4e-9) / 100e-9 - 0.004
  let cc = cc + 1
end
echo "coarse thresholds at the slicer input, codes 0 and 63 (V): $&thc"
* --- fine: every code, 0.5 mV a decision; a window that misses is widened (3 tries) ---
let code = 0
while code < 64
  if code < 2
    let pred = thc[0] + (thc[1] - thc[0]) * code / 63
    let half = 0.012
  else
    let pred = 2 * th[code - 1] - th[code - 2]
    let half = 0.003
  end
  let b = code
  let i = 0
  while i < 6
    let bit = b % 2
    let b = floor(b / 2)
    alterparam c$&i = $&bit
    let i = i + 1
  end
  let found = 0
  let try = 0
  while try < 3
    let lo = pred - half
    let hi = pred + half
    let trv = 2 * half / 0.0005 * 1e-9
    let tstop = trv + 5e-9
    alterparam va = $&lo
    alterparam vb = $&hi
    alterparam tr = $&trv
    reset
    tran 10p $&tstop
    let hit = (v(q) gt 0.9) * (time gt 4.45e-9)
    let tflip = vecmin(time + (1 - hit))
    set tf = "$&tflip"
    set tp = $curplot
    setplot $sp
    destroy $tp
    if $tf gt 4.6e-9 and $tf lt 0.5
      let k = floor(($tf - 0.5e-9) / 1e-9)
      let tk = 0.5e-9 + k * 1e-9
      let th[$&code] = lo + (hi - lo) * (tk - 4e-9) / trv - 0.00025
      let found = 1
      let try = 3
    else
      let half = half * 3
      let try = try + 1
    end
  end
  if found < 1
    echo "ERROR: no flip in three windows at code $&code"
    quit 1
  end
  let thmv = th[code] * 1000
  echo "code $&code threshold at the slicer input $&thmv mV"
  let code = code + 1
end
* --- figures from the 64 thresholds (slicer input, V) ---
let steps = th[0,62] - th[1,63]
let nonmono = 0
let smax = 0
let j = 0
while j < 63
  if steps[j] <= 0
    let nonmono = nonmono + 1
  end
  if abs(steps[j]) > smax
    let smax = abs(steps[j])
  end
  let j = j + 1
end
let best = 0
let j = 1
while j < 64
  if abs(th[j]) < abs(th[best])
    let best = j
  end
  let j = j + 1
end
if th[0] < 0
  echo "ERROR: code 0 threshold not positive"
  quit 1
end
if th[63] > 0
  echo "ERROR: code 63 threshold not negative"
  quit 1
end
if abs(th[0]) < abs(th[63])
  let rng = abs(th[0])
else
  let rng = abs(th[63])
end
* --- decision time and energy at the code nearest zero ---
let b = best
let i = 0
while i < 6
  let bit = b % 2
  let b = floor(b / 2)
  alterparam c$&i = $&bit
  let i = i + 1
end
let vthb = th[best]
alterparam mode = 1
alterparam vth = $&vthb
reset
tran 2p 15.6n
* the input toggles each ns (at 1.25 + k ns): the decision at 6.5 ns sees -6 mV (q falls),
* 7.5 ns +6 mV (q rises), ... (the first six decisions let vr's kickback level settle)
let td = vector(8)
let tdok = 1
let n = 0
while n < 8
  let tclk = -1
  let tq = -1
  let kk = n + 7
  meas tran tclk when v(clk)=0.9 rise=$&kk
  if n % 2 = 0
    let vq = 0.1 * $vddx
    meas tran tq when v(q)=$&vq fall=1 from=$&tclk
  else
    let vq = 0.9 * $vddx
    meas tran tq when v(q)=$&vq rise=1 from=$&tclk
  end
  if tclk < 0
    let tdok = 0
  end
  if tq < 0
    let tdok = 0
  end
  let td[$&n] = tq - tclk
  if td[n] > 0.9e-9
    let tdok = 0
  end
  let n = n + 1
end
* drift: vr's kick level and the trim voltages, sampled just before clk rises, 4 ns apart
* (same input phase); a settled bench shows well under a step
let vr1 = -1
let vr2 = -1
let vt1 = -1
let vt2 = -1
meas tran vr1 find v(vr) at=11.45n
meas tran vr2 find v(vr) at=15.45n
let vtab = v(x1.vta) - v(x1.vtb)
meas tran vt1 find vtab at=11.45n
meas tran vt2 find vtab at=15.45n
let drok = 1
if vr1 < 0
  let drok = 0
end
if vr2 < 0
  let drok = 0
end
if abs(vt1 + 1) < 1e-9
  let drok = 0
end
if abs(vt2 + 1) < 1e-9
  let drok = 0
end
set drok = "$&drok"
let vrd = abs(vr2 - vr1) * 1000
let vtd = abs(vt2 - vt1) * 1000
set vrd = "$&vrd"
set vtd = "$&vtd"
* energy: slicer supply and its clock input over 8 decisions (7.5 ns .. 15.5 ns)
let psup = -v(vdds) * i(vdds)
let pclk = -v(ck0) * i(vck)
let esup = -1
let eclk = -1
meas tran esup integ psup from=7.5n to=15.5n
meas tran eclk integ pclk from=7.5n to=15.5n
if esup < 0
  let tdok = 0
end
if eclk < -1e-9
  let tdok = 0
end
set ok = "$&tdok"
let tdm = vecmax(td)
set tdm = "$&tdm"
let en = (esup + eclk) / 8
set en = "$&en"
set tp = $curplot
setplot $sp
destroy $tp
if $ok < 1
  echo "ERROR: a decision did not settle within the clock cycle, or the energy could not be measured"
  quit 1
end
if $drok < 1
  echo "ERROR: the drift samples of vr or of the trim voltages could not be measured"
  quit 1
end
let tdec_ps = $tdm * 1e12
let trim_range_mv = rng * 1000 / 4
let trim_step_max_mv = smax * 1000 / 4
let offset_code = best
let offset_mv = abs(th[best]) * 1000 / 4
let energy_fj = $en * 1e15
let monotonic_errors = nonmono
echo "tdec_ps = $&tdec_ps"
echo "trim_range_mv = $&trim_range_mv"
echo "trim_step_max_mv = $&trim_step_max_mv"
echo "offset_code = $&offset_code"
echo "offset_mv = $&offset_mv"
echo "energy_fj = $&energy_fj"
echo "monotonic_errors = $&monotonic_errors"
echo "vr_drift_mv = $vrd"
echo "trim_drift_mv = $vtd"
.endc
.end
