* clk_amp.sp -- clock-lane amplifier: duty against front-end offset (R5), the shortest safe SETTLE,
* and the duty against time after SETTLE (review D1)
* Input as rx_ls gives it when the clock lane starts: vo = 1.35 V + offset + a 1 GHz trapezoid of
* +-0.4 V with 150 ps edges once running, through 1 kohm (rx_ls's load resistor); vr = 1.35 V
* through 1 kohm. At the operating point (clock lane quiet) vo sits 70 mV above that running mean:
* the common-gate stage rectifies the swing, and vo's mean drops 62-66 mV at ss_hot and 64-68 mV at
* tt within the first 10-20 ns of the clock lane (benches/ckpath.sp, schematic). Vst steps the 70 mV
* down with the first edge, so the coupling capacitor starts 70 mV off its running level, as in
* the lane.
* The offset (+-24 mV at the pad times rx_ls gain 4) is on vo alone.
* The clock lane's own swing (run 4): at ss, 1.71 V, -40 C the clock lane gives vo 1.21-1.64 V,
* 0.43 V peak to peak (ckpath there, schematic, the driver of adb8c70), half the trapezoid's; the
* channel and rx_ls leave little but the 1 GHz tone, so a sine of 0.43 V peak to peak on the same
* mean and start step stands for it (lane = 1 swaps it in for the trapezoid).
* settle (the logic's SETTLE, active high) is high from the start to tset, then falls (40 ps edge,
* 1 kohm).
* Loads of clk: ~400 um spine (Cw_spine), 8 delay-line input inverters (Wn=0.5/Wp=1 each, one
* kit inverter of 4/8 here) and clk_div's clock input (a kit inverter Wn=2/Wp=4); of clkb: clk_div's
* ckb input and ~50 um of wire. The amplifier has its own supply (Vamp) so that its power is read alone.
* Duty: high time over period of clk at vdd/2, one period from the window's first rise.
* The trapezoid is not the clock lane's own waveform: the step that settle leaves is larger in the
* clock lane (benches/ckpath.sp: +0.5 / +1.8 points at tt / ss_hot against 0.15 / 1.10 here).
* Runs and figures:
*  1. One long run, offset 0, settle falling at 80 ns, out to 600 ns: past 5 time constants of the
*     slow loop at ss_hot (~70 ns there). Printed: duty_in_settle_pct (clk must run while settle is
*     high: clk_div makes the RX word clock that counts SETTLE); the duty every 25 ns from settle's
*     fall (table); duty_settled_pct, the duty at 580 ns (the running value); duty_end_drift_pct,
*     how far it still moved in the last 100 ns; settle_step_pct, |duty just after settle falls -
*     running value|: what settle leaves for the slow loop.
*  2. SETTLE sweep, offset 0: tset = 40, 20, 10, 5 ns, each run to 3 ns after settle falls, the duty
*     of the first period after settle falls. settle_min_ns: the shortest tset from which on every
*     longer one leaves the duty within 0.25 points of where 80 ns leaves it (settle has done all
*     it can). Printed per tset (table).
*  3. Offset +96 mV and -96 mV (+-24 mV at the pad), tset = 80 ns, duty at 120 ns:
*     duty_pos_pct, duty_neg_pct, duty_err_pct (worse |duty - 50|, row clk_duty), delay_ps (vo's
*     mean crossing to clk's rise), skew_clkb_ps, power_uw (at +96 mV).
*  4. The clock lane's own swing (a 0.43 V peak-to-peak sine at vo), offset 0, tset = 20 ns, to
*     45 ns: clk must run while settle is high and after it falls (the bench stops otherwise);
*     duty_lane_settle_pct (15-18 ns) and duty_lane_pct (40 ns on), reported.

.param off=0 tset=80n lane=0
Vdd vdd 0 {vdd}
Vamp vamp 0 {vdd}
Vcm  n1 0 {1.42+off}
Vst  n1s n1 PULSE(0 -0.07 1n 150p 150p 10u 20u)
Vsa  n2 n1s PULSE(0 {0.4*(1-lane)} 1n 150p 150p 350p 1n)
Vsb  n3 n2 PULSE(0 {-0.4*(1-lane)} 1.5n 150p 150p 350p 1n)
Vsl  n4 n3 SIN(0 {0.215*lane} 1G 1n)
Rso  n4 vo 1k
Vcr  nr 0 1.35
Rsr  nr vr 1k
Vset settle_s 0 PWL(0 {vdd} {tset} {vdd} {tset+40p} 0)
Rset settle_s settle 1k

XDUT vo vr settle clk clkb vamp 0 clk_amp

Cw_spine clk 0 80f $ 400 um clock spine, met2/met3 ~0.2 fF/um
XDln dl clk 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDlp dl clk vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDvn dv clk 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDvp dv clk vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDbn db clkb 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDbp db clkb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_clkb clkb 0 10f $ ~50 um to clk_div, 0.2 fF/um

.control
set num_threads=1
* ---- run 1: the long run gives the running value (shell variables carry figures across runs)
alterparam off = 0
alterparam tset = 80n
reset
tran 5p 600n
let vh = v(vdd)[0]/2
let r1 = -1
let f1 = -1
let r2 = -1
meas tran r1 when v(clk)=$&vh rise=1 td=580n
meas tran f1 when v(clk)=$&vh fall=1 td=$&r1
meas tran r2 when v(clk)=$&vh rise=1 td=$&f1
if r1 < 580e-9 | f1 < r1 | r2 < f1 | r2 > 600e-9
  echo "ERROR: no clk edges at the end of the long run"
  quit 1
end
let dfin = (f1 - r1)/(r2 - r1)*100
* clk must run while settle is high (clk_div makes the RX word clock that counts SETTLE)
let r1 = -1
let f1 = -1
let r2 = -1
meas tran r1 when v(clk)=$&vh rise=1 td=76n
meas tran f1 when v(clk)=$&vh fall=1 td=$&r1
meas tran r2 when v(clk)=$&vh rise=1 td=$&f1
if r1 < 76e-9 | f1 < r1 | r2 < f1 | r2 > 79e-9
  echo "ERROR: clk does not run while settle is high"
  quit 1
end
let dset = (f1 - r1)/(r2 - r1)*100
echo "duty_in_settle_pct = $&dset"
echo "duty against time after settle falls at 80 ns (window_ns duty_pct)"
let k = 0
let dfirst = -1
let dlast = -1
while k < 21
  let ta = 80.5e-9 + k*25e-9
  let r1 = -1
  let f1 = -1
  let r2 = -1
  meas tran r1 when v(clk)=$&vh rise=1 td=$&ta
  meas tran f1 when v(clk)=$&vh fall=1 td=$&r1
  meas tran r2 when v(clk)=$&vh rise=1 td=$&f1
  if r1 < ta | r1 > ta + 2e-9 | f1 < r1 | r2 < f1
    echo "ERROR: no clk edges after $&ta s in the long run"
    quit 1
  end
  let d = (f1 - r1)/(r2 - r1)*100
  let tan = ta*1e9
  echo "$&tan $&d"
  if k = 0
    let dfirst = d
  end
  if k = 16
    let dlast = d
  end
  let k = k + 1
end
let stp = abs(dfirst - dfin)
let edr = abs(dfin - dlast)
echo "duty_settled_pct = $&dfin"
echo "duty_end_drift_pct = $&edr"
echo "settle_step_pct = $&stp"
set dref = $&dfirst
destroy all
* ---- run 2: the SETTLE sweep, longest first
set smin = 80
set sok = 1
echo "SETTLE sweep (tset_ns duty_pct of the first period after settle falls)"
foreach tsn 40 20 10 5
  let tsv = $tsn*1e-9
  alterparam tset = $&tsv
  reset
  let tst = ($tsn + 3)*1e-9
  tran 5p $&tst
  let vh = v(vdd)[0]/2
  let ta = ($tsn + 0.5)*1e-9
  let r1 = -1
  let f1 = -1
  let r2 = -1
  meas tran r1 when v(clk)=$&vh rise=1 td=$&ta
  meas tran f1 when v(clk)=$&vh fall=1 td=$&r1
  meas tran r2 when v(clk)=$&vh rise=1 td=$&f1
  if r1 < ta | r1 > ta + 2e-9 | f1 < r1 | r2 < f1
    echo "ERROR: no clk edges after $&ta s at tset $tsn ns"
    quit 1
  end
  let d = (f1 - r1)/(r2 - r1)*100
  echo "$tsn $&d"
  if abs(d - $dref) > 0.25
    set sok = 0
  end
  if $sok > 0
    set smin = $tsn
  end
  destroy all
end
echo "settle_min_ns = $smin"
* ---- run 3: offset +-96 mV at vo, tset = 80 ns
alterparam tset = 80n
foreach o 0.096 -0.096
  alterparam off = $o
  reset
  tran 5p 125n
  let vh = v(vdd)[0]/2
  let vm = 1.35 + $o
  let tr1 = -1
  let tf1 = -1
  let tr2 = -1
  let tin = -1
  let tck = -1
  let skr = -1
  let skf = -1
  meas tran tr1 when v(clk)=$&vh rise=1 td=120n
  meas tran tf1 when v(clk)=$&vh fall=1 td=$&tr1
  meas tran tr2 when v(clk)=$&vh rise=1 td=$&tf1
  meas tran tin when v(vo)=$&vm rise=1 td=119.5n
  meas tran tck when v(clk)=$&vh rise=1 td=$&tin
  meas tran ia avg i(vamp) from=$&tr1 to=$&tr2
  let t0 = tr1 - 200e-12
  let t1 = tf1 - 200e-12
  meas tran skr when v(clkb)=$&vh fall=1 td=$&t0
  meas tran skf when v(clkb)=$&vh rise=1 td=$&t1
  if tr1 < 120e-9 | tf1 < tr1 | tr2 < tf1 | tin < 119e-9 | tck < tin | skr < t0 | skf < t1
    echo "ERROR: measurement failed at offset $o"
    quit 1
  end
  let dut = (tf1 - tr1)/(tr2 - tr1)*100
  let tdl = (tck - tin)*1e12
  let skew = max(abs(skr - tr1), abs(skf - tf1))*1e12
  let pw = abs(ia)*2*vh*1e6
  let per = (tr2 - tr1)*1e12
  if per < 990 | per > 1010
    echo "ERROR: clk period $&per ps at offset $o"
    quit 1
  end
  if $o > 0
    echo "duty_pos_pct = $&dut"
    set dpos = $&dut
    echo "delay_ps = $&tdl"
    echo "skew_clkb_ps = $&skew"
    echo "power_uw = $&pw"
  else
    echo "duty_neg_pct = $&dut"
    let err = max(abs($dpos - 50), abs(dut - 50))
    echo "duty_err_pct = $&err"
  end
  destroy all
end
* ---- run 4: the clock lane's own swing at vo, tset = 20 ns
alterparam off = 0
alterparam lane = 1
alterparam tset = 20n
reset
tran 5p 45n
let vh = v(vdd)[0]/2
let r1 = -1
let f1 = -1
let r2 = -1
meas tran r1 when v(clk)=$&vh rise=1 td=15n
meas tran f1 when v(clk)=$&vh fall=1 td=$&r1
meas tran r2 when v(clk)=$&vh rise=1 td=$&f1
if r1 < 15e-9 | f1 < r1 | r2 < f1 | r2 > 18e-9
  echo "ERROR: clk does not run at the clock lane's swing while settle is high"
  quit 1
end
let dls = (f1 - r1)/(r2 - r1)*100
let r1 = -1
let f1 = -1
let r2 = -1
meas tran r1 when v(clk)=$&vh rise=1 td=40n
meas tran f1 when v(clk)=$&vh fall=1 td=$&r1
meas tran r2 when v(clk)=$&vh rise=1 td=$&f1
if r1 < 40e-9 | f1 < r1 | r2 < f1 | r2 > 43e-9
  echo "ERROR: clk does not run at the clock lane's swing after settle falls"
  quit 1
end
let dl = (f1 - r1)/(r2 - r1)*100
echo "duty_lane_settle_pct = $&dls"
echo "duty_lane_pct = $&dl"
.endc
.end
