* ser4.sp -- bench "ser": the TX 8:2 serialiser, two ser4 trees on the TX dividers
* Even tree takes D0 D2 D4 D6 with ck1g on its ck1g port, odd tree D1 D3 D5 D7 with ck1gb.
* ck500 = div2(ck1g), ck250 = div2(ck500), both reset together while ck1g is low and released
* at 3.2 ns; the first ck1g rise after that (~3.55 ns) makes the first ck500 and ck250 rises
* (ck250 ~3.9 ns at tt). Eight data inputs from PWL sources through 1 kohm with 40 ps edges,
* PRBS7 (x^7+x^6+1, seed all ones) words of 8 bits, D0 first, that change 2 ns after each
* ck250 rise (5.9 + 4k ns). ev and od each drive a kit inverter of the predriver's input size
* (~10 fF). Figures:
*   order_errors   : line bits (ev sampled mid ck1g-high, od mid ck1g-low) that differ from
*                    D0 D1 ... D7 of the words sent, at the best whole-bit latency (0 when right)
*   bits_compared  : bits in that comparison; first_bit_ui: the UI that carries D0 of word 0
*   ev_setup_ps    : worst time from ev settled (within 10% of a rail) to the next ck1g rise
*   od_setup_ps    : worst time from od settled to the next ck1g fall (ck1gb rise)
*   ev_wrong_phase, od_wrong_phase : ev mid-swing crossings while ck1g is high (od: low), 0 when right
*   power_uw       : supply power of both ser4 and the TX dividers, averaged over 10 ck250 periods
*   ser_pj_per_bit : the two ser4 alone per line bit (2 Gb/s); budget 1.5 pJ/bit (architecture.md)

* supplies: DUT trees, TX dividers and bench parts apart so their currents are counted apart
Vdds vdds 0 {vdd}
Vddd vddd 0 {vdd}
Vddb vddb 0 {vdd}

* ck1g / ck1gb: 1 GHz complementary PULSE sources, 40 ps edges, 1 kohm into a bench buffer of
* two kit inverters (as a predriver clock buffer would drive the trees)
Vck cks 0 PULSE(0 {vdd} 0.5n 40p 40p 460p 1n)
Vckb cksb 0 PULSE({vdd} 0 0.5n 40p 40p 460p 1n)
Rck cks cki 1k
Rckb cksb ckbi 1k
XB1n cka cki 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB1p cka cki vddb vddb sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2n ck1g cka 0 0 sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB2p ck1g cka vddb vddb sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XB3n ckab ckbi 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB3p ckab ckbi vddb vddb sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB4n ck1gb ckab 0 0 sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB4p ck1gb ckab vddb vddb sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* reset of the TX dividers: high from t=0, released at 3.2 ns while ck1g is low, 40 ps edge
Vrst rsts 0 PWL(0 {vdd} 3.2n {vdd} 3.24n 0)
Rrst rsts rst 1k

* TX dividers: ck500 toggles on ck1g rise, ck250 on ck500 rise
Xdiv1 ck1g ck1gb rst ck500 ck500b vddd 0 div2
Xdiv2 ck500 ck500b rst ck250 ck250b vddd 0 div2

* the two trees
Xev dd0 dd2 dd4 dd6 ck250 ck500 ck1g ev vdds 0 ser4
Xod dd1 dd3 dd5 dd7 ck250 ck500 ck1gb od vdds 0 ser4

* loads: the predriver's inputs, a kit inverter of n 2 / p 4 um (~10 fF of gate) on each of ev
* and od, itself loaded by ~5 fF of wire
XLen evl ev 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLep evl ev vddb vddb sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLon odl od 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLop odl od vddb vddb sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cwevl evl 0 5f $ ~25 um of met1 at the predriver, 0.2 fF/um
Cwodl odl 0 5f $ ~25 um of met1 at the predriver, 0.2 fF/um

* data: word k (k = 0..17) holds bits 8k..8k+7 of the PRBS7 sequence, Dn = bit 8k+n: PWL sources
* VD0 .. VD7 in the bench data file benches/data/ser4_prbs7.spice (written by
* tools/gen/gen_prbs_pwl.py), each through 1 kohm
.include $ROOT/benches/data/ser4_prbs7.spice
RD0 dsrc0 dd0 1k
RD1 dsrc1 dd1 1k
RD2 dsrc2 dd2 1k
RD3 dsrc3 dd3 1k
RD4 dsrc4 dd4 1k
RD5 dsrc5 dd5 1k
RD6 dsrc6 dd6 1k
RD7 dsrc7 dd7 1k

.control
set num_threads=1
tran 10p 68n
let vd = mean(v(vdds))
let vm = 0.5*vd
let vhi = 0.9*vd
let vlo = 0.1*vd
* --- the bits sent: PRBS7 (x^7 + x^6 + 1, register sr seeded all ones, sr[6] oldest, emitted
*     before each shift), the first 144 bits, the sequence the data file was written with
let expd = vector(144)*0
let sr = vector(7)*0 + 1
let k = 0
while k < 144
  let expd[k] = sr[6]
  let nb = abs(sr[6] - sr[5])
  let i = 6
  while i > 0
    let sr[i] = sr[i-1]
    let i = i - 1
  end
  let sr[0] = nb
  let k = k + 1
end
let nbit = length(expd)
* --- sample ev mid ck1g-high and od mid ck1g-low for ck1g rises k0 .. k0+ncyc-1
let k0 = 10
let ncyc = 56
let nseq = 2*ncyc
let seq = vector(nseq)*0
let trise = vector(ncyc)*0
let tfall = vector(ncyc)*0
let j = 0
while j < ncyc
  let kk = k0 + j
  let tr = -1
  meas tran tr when v(ck1g)=$&vm rise=$&kk
  let tf = -1
  meas tran tf when v(ck1g)=$&vm fall=$&kk
  if tr < 0 or tf < tr
    echo "error: ck1g edge $&kk not found"
    quit 1
  end
  let trise[j] = tr
  let tfall[j] = tf
  let ts = tr + 250p
  let ve = -100
  meas tran ve find v(ev) at=$&ts
  let ts = tf + 250p
  let vo = -100
  meas tran vo find v(od) at=$&ts
  if ve < -50 or vo < -50
    echo "error: sample $&j failed"
    quit 1
  end
  let seq[2*j] = ve gt vm
  let seq[2*j+1] = vo gt vm
  let j = j + 1
end
* --- order: best whole-bit latency s, seq[j] against expd[j - s0 + s]
let smax = 24
let best = nseq
let bests = -1
let s = 0
while s <= smax
  let err = 0
  let j = 0
  while j < nseq
    let i = j + s
    let err = err + abs(seq[j] - expd[i])
    let j = j + 1
  end
  if err < best
    let best = err
    let bests = s
  end
  let s = s + 1
end
if bests < 0
  echo "error: no latency compared"
  quit 1
end
* UI (0-based, from the first ck1g rise at 0.5 ns) in which ev sends D0 of word 0
let first_bit_ui = 2*(k0-1) - bests
echo "order_errors = $&best"
echo "bits_compared = $&nseq"
echo "first_bit_ui = $&first_bit_ui"
* --- ev: for each change between samples j-1 and j, settle time and phase of the change
let evmin = 1
let evbad = 0
let evn = 0
let odmin = 1
let odbad = 0
let odn = 0
let j = 1
while j < ncyc
  let a = seq[2*j-2]
  let b = seq[2*j]
  if a ne b
    let t0 = trise[j-1] + 250p
    let tset = -1
    let tmid = -1
    if b > 0.5
      meas tran tset when v(ev)=$&vhi rise=1 td=$&t0
      meas tran tmid when v(ev)=$&vm rise=1 td=$&t0
    else
      meas tran tset when v(ev)=$&vlo fall=1 td=$&t0
      meas tran tmid when v(ev)=$&vm fall=1 td=$&t0
    end
    if tset < 0 or tmid < 0
      echo "error: ev change before sample $&j not found"
      quit 1
    end
    let su = trise[j] - tset
    if su < evmin
      let evmin = su
    end
    if tmid < tfall[j-1] or tmid > trise[j]
      let evbad = evbad + 1
    end
    let evn = evn + 1
  end
  let a = seq[2*j-1]
  let b = seq[2*j+1]
  if a ne b
    let t0 = tfall[j-1] + 250p
    let tset = -1
    let tmid = -1
    if b > 0.5
      meas tran tset when v(od)=$&vhi rise=1 td=$&t0
      meas tran tmid when v(od)=$&vm rise=1 td=$&t0
    else
      meas tran tset when v(od)=$&vlo fall=1 td=$&t0
      meas tran tmid when v(od)=$&vm fall=1 td=$&t0
    end
    if tset < 0 or tmid < 0
      echo "error: od change before sample $&j not found"
      quit 1
    end
    let su = tfall[j] - tset
    if su < odmin
      let odmin = su
    end
    if tmid < trise[j] or tmid > tfall[j]
      let odbad = odbad + 1
    end
    let odn = odn + 1
  end
  let j = j + 1
end
if evn < 10 or odn < 10
  echo "error: too few ev/od changes to judge setup"
  quit 1
end
let ev_setup_ps = evmin*1e12
let od_setup_ps = odmin*1e12
echo "ev_setup_ps = $&ev_setup_ps"
echo "od_setup_ps = $&od_setup_ps"
echo "ev_wrong_phase = $&evbad"
echo "od_wrong_phase = $&odbad"
* --- power over 10 ck250 periods
let is = 1
let id = 1
meas tran is avg i(vdds) from=20n to=60n
meas tran id avg i(vddd) from=20n to=60n
if is > 0 or id > 0
  echo "error: supply current not measured"
  quit 1
end
let power_uw = abs(is + id)*vd*1e6
let ser_pj_per_bit = abs(is)*vd/2e9*1e12
echo "power_uw = $&power_uw"
echo "ser_pj_per_bit = $&ser_pj_per_bit"
.endc
.end
