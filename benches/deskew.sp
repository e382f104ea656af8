* deskew.sp -- dly_line: delay in-to-out at each of the 64 codes, range, step, monotonicity, out/outb
* skew, duty and even/odd spacing (CKd rise to CKdb rise), power
* The clock comes as clk_amp gives it: a 1 GHz pulse with 40 ps edges behind 50 ohm into a bench
* buffer of kit inverters (clk_amp's last stage) that drives the spine: ~400 um of wire (Cw_spine)
* and the inputs of the 7 other bits' delay lines (kit inverters of dly_line's input size).
* Loads: out drives the even slicer's clock, two deser4 and deser_ld plus ~50 um of wire; outb
* drives the odd slicer plus ~25 um (below).
* The line has its own supply (Vdl) so that its power is read alone.
* Each code is one short transient; code bits come from .params b0..b5 set by alterparam.
* The delay can exceed the 1 ns period, so edges are not matched by count: the delay is taken
* from the third rising edge of the spine (ck) through d5 and d11 of the line to out, each
* piece shorter than a period, taking the first rising crossing after the previous one.
* out/outb skew: outb's crossing next to each out crossing of that edge (worst over the codes 5.6 /
* 19.1 / 2.1 ps at tt / ss_hot / ff_cold, b6810f4); duty of out from the same pulse (high time
* over period); both worst over the 64 codes.
* Even/odd spacing (E4): the even slicer samples on out's (CKd's) rise, the odd one on outb's
* (CKdb's) rise: the time from out's rise to the next rise of outb, against half the measured
* period; its worst |spacing - period/2| over the 64 codes. (The bench's input is near 50%; the
* clock path's own spacing, with clk_amp's duty, is benches/ckpath.sp's.)
* Figures: range_ps (code 63 - code 0), step_max_ps, step_min_ps (printed only if >= 0),
* nonmonotonic_steps, delay0_ps, delay63_ps, skew_max_ps, duty_err_max_pct (|duty of out - 50|),
* spacing_err_max_ps (|CKd rise to CKdb rise - period/2|), spacing_min_ps and spacing_max_ps,
* power0_uw and power63_uw (the line's supply, with its output loads, at codes 0 and 63).
* (The line's first pulse after the operating point is slower than the rest, because the
* switched capacitors of high nodes start at vdd; only edges from the third on are used.)

.param b0=0 b1=0 b2=0 b3=0 b4=0 b5=0
Vdd vdd 0 {vdd}
Vdl vdl 0 {vdd}
Vc0 c0 0 {b0*vdd}
Vc1 c1 0 {b1*vdd}
Vc2 c2 0 {b2*vdd}
Vc3 c3 0 {b3*vdd}
Vc4 c4 0 {b4*vdd}
Vc5 c5 0 {b5*vdd}

* clock source: 1 GHz, 40 ps edges, 50 ohm, into the bench spine driver (2 kit inverters)
Vck ck_src 0 PULSE(0 {vdd} 100p 40p 40p 460p 1n)
Rck ck_src ck_s 50
XBa1n ck_a ck_s 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBa1p ck_a ck_s vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBa2n ck ck_a 0 0 sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XBa2p ck ck_a vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Cw_spine ck 0 80f $ 400 um clock spine, met2/met3 ~0.2 fF/um
* the 7 other bits' input inverters on the spine
XSpn sp7 ck 0 0 sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58
XSpp sp7 ck vdd vdd sky130_fd_pr__pfet_01v8 W=7 L=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58

XDUT ck c0 c1 c2 c3 c4 c5 out outb vdl 0 dly_line

* loads: the gates of the real next stages as kit inverters of the same gate width (L = 0.15):
* out (CKd) drives the even slicer's clock (10 um: tail 6, four reset pfets 1 each), two deser4
* (17.7 um each: their flops' clock gates and ckb inverter) and deser_ld (3 um): 48.4 um, here
* n 16 / p 32.4; outb (CKdb) the odd slicer's 10 um, here n 3.3 / p 6.7 (gate widths summed
* from the netlists of slicer, deser4, deser_ld). The blocks themselves load CKd/CKdb in
* benches/ckpath.sp (with them, 8 codes took 4.2 CPU-min at ss_hot: ~34 for the 64-code sweep).
XLon lo out 0 0 sky130_fd_pr__nfet_01v8 W=16 L=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XLop lo out vdd vdd sky130_fd_pr__pfet_01v8 W=32.4 L=0.15 nf=1 ad=9.4 as=9.4 pd=65.38 ps=65.38
Cw_out out 0 10f $ ~50 um from the delay line to the even slicer and deserialisers, 0.2 fF/um
XLbn lb outb 0 0 sky130_fd_pr__nfet_01v8 W=3.3 L=0.15 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XLbp lb outb vdd vdd sky130_fd_pr__pfet_01v8 W=6.7 L=0.15 nf=1 ad=1.943 as=1.943 pd=14.18 ps=14.18
Cw_outb outb 0 5f $ ~25 um to the odd slicer, 0.2 fF/um

.control
set num_threads=1
set ncodes = 64
let code = 0
set nbad = 0
set smax = -1
set smin = 1e6
set nnonmono = 0
set skmax = 0
set demax = 0
set spmax = 0
set spmin = 1e6
set spemax = 0
set prev = none
while code < 64
  let bb = code
  let k = 0
  while k < 6
    let bit = bb - 2*floor(bb/2)
    alterparam b{$&k} = $&bit
    let bb = floor(bb/2)
    let k = k + 1
  end
  reset
  * 10 ps steps: against 5 ps the range, the largest step and the spacing moved by 1.0, 0.13
  * and 0.13 ps at tt and ss_hot, at about half the CPU
  tran 10p 6n
  let vh = v(vdd)[0]/2
  let td = -1
  let sk1 = -1e-6
  let sk2 = -1e-6
  let dty = -1
  meas tran ta when v(ck)=$&vh rise=3
  meas tran tb when v(xdut.d5)=$&vh rise=1 td=$&ta
  meas tran tc when v(xdut.d11)=$&vh rise=1 td=$&tb
  meas tran tdd when v(out)=$&vh rise=1 td=$&tc
  let td = tdd - ta
  let tskr = tdd - 100e-12
  meas tran tobf when v(outb)=$&vh fall=1 td=$&tskr
  meas tran tof when v(out)=$&vh fall=1 td=$&tdd
  let tskf = tof - 100e-12
  meas tran tobr when v(outb)=$&vh rise=1 td=$&tskf
  meas tran tor2 when v(out)=$&vh rise=1 td=$&tof
  let sk1 = tobf - tdd
  let sk2 = tobr - tof
  let dty = (tof - tdd)/(tor2 - tdd)*100
  let spc = (tobr - tdd)*1e12
  let spe = abs(tobr - tdd - (tor2 - tdd)/2)*1e12
  if td <= 0
    echo "ERROR: delay not measured at code $&code"
    quit 1
  end
  if sk1 < -1e-7 | sk2 < -1e-7
    echo "ERROR: skew not measured at code $&code"
    quit 1
  end
  if dty <= 0 | dty >= 100
    echo "ERROR: duty not measured at code $&code"
    quit 1
  end
  let tdps = td*1e12
  let skps = max(abs(sk1), abs(sk2))*1e12
  let de = abs(dty - 50)
  if spc <= 0 | tobr > tor2
    echo "ERROR: even/odd spacing not measured at code $&code"
    quit 1
  end
  echo "code $&code delay_ps $&tdps skew_ps $&skps duty_pct $&dty spacing_ps $&spc"
  if spe > $spemax
    set spemax = $&spe
  end
  if spc > $spmax
    set spmax = $&spc
  end
  if spc < $spmin
    set spmin = $&spc
  end
  if skps > $skmax
    set skmax = $&skps
  end
  if de > $demax
    set demax = $&de
  end
  if code = 0
    set d0 = $&tdps
    meas tran iavg0 avg i(vdl) from=4n to=6n
    let p0 = abs(iavg0)*2*vh*1e6
    set pw0 = $&p0
  else
    let st = tdps - $prev
    if st > $smax
      set smax = $&st
    end
    if st < $smin
      set smin = $&st
    end
    if st < 0
      let nn = $nnonmono + 1
      set nnonmono = $&nn
    end
  end
  if code = 63
    set d63 = $&tdps
    meas tran iavg63 avg i(vdl) from=4n to=6n
    let p63 = abs(iavg63)*2*vh*1e6
    set pw63 = $&p63
  end
  set prev = $&tdps
  destroy all
  let code = code + 1
end
let rng = $d63 - $d0
let smx = $smax
let smn = $smin
echo "delay0_ps = $d0"
echo "delay63_ps = $d63"
echo "range_ps = $&rng"
echo "step_max_ps = $&smx"
if smn >= 0
  echo "step_min_ps = $&smn"
else
  echo "note: smallest step is negative: $&smn ps"
end
echo "nonmonotonic_steps = $nnonmono"
echo "skew_max_ps = $skmax"
echo "duty_err_max_pct = $demax"
echo "spacing_err_max_ps = $spemax"
echo "spacing_min_ps = $spmin"
echo "spacing_max_ps = $spmax"
echo "power0_uw = $pw0"
echo "power63_uw = $pw63"
.endc
.end
