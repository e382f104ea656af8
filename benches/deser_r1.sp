* deser_r1.sp -- bench "deser": review finding R1, one bit's deser_ld and two deser4 on one CKd
* The RX divider (clk_div, with its ck250 spine load) runs from a 1 GHz bench clock pair (PULSE,
* 40 ps edges, 1 kohm into a bench buffer of two kit inverters, as clk_amp would drive it), reset
* until 2.2 ns. One bit (deser_ld, even and odd deser4, outputs loaded by the RX gear's input: a
* kit inverter and ~50 um of wire) gets CKd at phase ph to the bench clock, from a 1 GHz source
* through 1 kohm and a bench buffer, and slicer-like even and odd streams from PWL sources
* through 1 kohm: the even stream takes e[k] ~150 ps after CKd rise k, the odd o[k] ~150 ps
* after the fall that follows; e[k] o[k] are line bits 2k, 2k+1 of PRBS7 (x^7+x^6+1, seed all
* ones). The PWL sources are bench data in benches/data/deser_r1_streams.spice, written by
* tools/gen/gen_prbs_pwl.py; the .control block computes the same PRBS7 to check the words.
* Three runs (alterparam, reset) of one copy: one copy at a time keeps the CPU time linear:
*   run 1: ph = 0.10 ns, rst released mid CKd-high (4.85 ns), align low from 20 ns
*   run 2: ph = 0.60 ns, rst released mid CKd-low (4.85 ns), align low from 20 ns
*   run 3: CKd trained at the phase where its rise meets ck250 at deser_ld's f1 (measured in
*          run 1 at this corner) plus one inverter delay for f1's setup, rst released mid
*          CKd-high, align low from 14 ns; then CKd and
*          its data drift +150 ps (16-21 ns) and on to -150 ps (23-33 ns): across the edge twice
* Words are the eight outputs sampled at ck250 rises 4..8 (runs 1, 2) or 4..10 (run 3), read as
* e0 o0 e1 o1 e2 o2 e3 o3 (d0 oldest). The even outputs fix the word's offset in the pattern
* (one offset a run: a fixed word rotation is allowed); then:
*   pair_errors_rst_high : bits of run 1 (even and odd) that differ at that offset, 0 when right
*   pair_errors_rst_low  : the same for run 2
*   drift_word_moves     : words of run 3 with any bit off its offset (0: the word never moved)
*   change_min_ns, change_max_ns : output change time after the ck250 rise before it, all runs
*   words_checked        : words compared in all runs
*   drift_edge_crossings : times f1's sampled CKd edge jumped a period in run 3 (the drift
*                          crossed the edge: 2 if the edge is on the + side, 1 if on the -);
*                          the bench fails at 0, which would have tested nothing
.include $ROOT/spice/clk/clk_div.spice
.param ph=0.1n trs=4.85n dr=0 tal=20n

Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}

* --- RX 1 GHz clock pair into clk_div
Vckr ckr_v 0 PULSE(0 {vdd} 0.5n 40p 40p 460p 1n)
Vckrb ckrb_v 0 PULSE({vdd} 0 0.5n 40p 40p 460p 1n)
Rckr ckr_v ckr_s 1k
Rckrb ckrb_v ckrb_s 1k
XBr1n ckr_a ckr_s 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBr1p ckr_a ckr_s vddb vddb sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBr2n ckr ckr_a 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBr2p ckr ckr_a vddb vddb sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBr3n ckrb_a ckrb_s 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBr3p ckrb_a ckrb_s vddb vddb sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBr4n ckrb ckrb_a 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBr4p ckrb ckrb_a vddb vddb sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vrstd rstd_v 0 PWL(0 {vdd} 2.2n {vdd} 2.24n 0)
Rrstd rstd_v rstd 1k
Xdiv ckr ckrb rstd ck500 ck250 ck125 vdd 0 clk_div

* --- the bit's reset (released at trs) and align (low from tal)
Vrst rst_v 0 PWL(0 {vdd} {trs} {vdd} {trs+40p} 0)
Rrst rst_v rst 1k
Valign align_v 0 PWL(0 {vdd} {tal} {vdd} {tal+40p} 0)
Ralign align_v align 1k

* CKd: PULSE at the phase (amplitude vdd when dr = 0) in series with the drifting clock Vckdr
* (amplitude vdd when dr = 1, in the data file), both shifted by td = ph; 1 kohm into the bench
* buffer. The slicer streams come from the data file too (still and drifting, by dr), each
* through 1 kohm.
Vck ck_p 0 PULSE(0 {vdd*(1-dr)} {0.5n+ph} 40p 40p 460p 1n)
.include $ROOT/benches/data/deser_r1_streams.spice
Rck ck_v ck_s 1k
Re e_v e_s 1k
Ro o_v o_s 1k

* --- CKd bench buffer (two kit inverters) and ~50 um of wire
XB1n cka ck_s 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB1p cka ck_s vddb vddb sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2n ckd cka 0 0 sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XB2p ckd cka vddb vddb sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Cwckd ckd 0 10f $ ~50 um of met2 from the delay line to the bit's deserialisers, 0.2 fF/um

* --- the bit under test
Xld ckd ck250 rst align ld vdd 0 deser_ld
Xde e_s ckd ld e0 e1 e2 e3 vdd 0 deser4
Xdo o_s ckd ld o0 o1 o2 o3 vdd 0 deser4

* --- loads: the RX gear's input flop (a kit inverter n 0.5 / p 1 um) and wire on each output
XG0n g0 e0 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XG0p g0 e0 vddb vddb sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG1n g1 e1 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XG1p g1 e1 vddb vddb sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG2n g2 e2 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XG2p g2 e2 vddb vddb sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG3n g3 e3 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XG3p g3 e3 vddb vddb sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG4n g4 o0 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XG4p g4 o0 vddb vddb sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG5n g5 o1 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XG5p g5 o1 vddb vddb sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG6n g6 o2 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XG6p g6 o2 vddb vddb sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG7n g7 o3 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XG7p g7 o3 vddb vddb sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwe0 e0 0 10f $ ~50 um of met1/met2 to the RX gear, 0.2 fF/um
Cwe1 e1 0 10f $ ~50 um of met1/met2 to the RX gear, 0.2 fF/um
Cwe2 e2 0 10f $ ~50 um of met1/met2 to the RX gear, 0.2 fF/um
Cwe3 e3 0 10f $ ~50 um of met1/met2 to the RX gear, 0.2 fF/um
Cwo0 o0 0 10f $ ~50 um of met1/met2 to the RX gear, 0.2 fF/um
Cwo1 o1 0 10f $ ~50 um of met1/met2 to the RX gear, 0.2 fF/um
Cwo2 o2 0 10f $ ~50 um of met1/met2 to the RX gear, 0.2 fF/um
Cwo3 o3 0 10f $ ~50 um of met1/met2 to the RX gear, 0.2 fF/um

.control
set num_threads=1
set acc_hi = 0
set acc_lo = 0
set acc_mv = 0
set acc_min = 1
set acc_max = 0
set acc_nchg = 0
set acc_words = 0
set ph0 = 0
foreach r 1 2 3
  if $r = 1
    alterparam ph = 0.1n
    alterparam trs = 4.85n
    alterparam dr = 0
    alterparam tal = 20n
    set tend = 31.5n
    set nwr = 5
  end
  if $r = 2
    alterparam ph = 0.6n
    alterparam trs = 4.85n
    alterparam dr = 0
    alterparam tal = 20n
    set tend = 31.5n
    set nwr = 5
  end
  if $r = 3
    alterparam ph = $ph0
    let trs3 = 4.75n + $ph0
    alterparam trs = $&trs3
    alterparam dr = 1
    alterparam tal = 14n
    set tend = 39.5n
    set nwr = 7
  end
  reset
  * 20 ps steps: against 10 ps (tt, schematic, the three runs) the same words, edge crossings and
  * errors, change_min_ns / change_max_ns within 3.2 / 0.9 ps, and 19% less CPU
  tran 20p $tend
  let vd = mean(v(vdd))
  let vm = 0.5*vd
  * -- the streams' bits: e[k] = pe[k], o[k] = po[k] = line bits 2k, 2k+1 of PRBS7 (x^7 + x^6 + 1,
  *    register sr seeded all ones, sr[6] oldest, emitted before each shift), the sequence that
  *    tools/gen/gen_prbs_pwl.py wrote into the data file
  let pe = vector(44)*0
  let po = vector(44)*0
  let sr = vector(7)*0 + 1
  let k = 0
  while k < 88
    let bo = sr[6]
    let nb = abs(sr[6] - sr[5])
    let i = 6
    while i > 0
      let sr[i] = sr[i-1]
      let i = i - 1
    end
    let sr[0] = nb
    let h = floor(k/2)
    if k = 2*h
      let pe[h] = bo
    else
      let po[h] = bo
    end
    let k = k + 1
  end
  * -- ck250 rises n0 .. n0+nw-1 (rise 1 is the first after clk_div's reset)
  let n0 = 4
  let nw = $nwr
  let tw = vector(nw)*0
  let j = 0
  while j < nw
    let n = n0 + j
    let tr = -1
    meas tran tr when v(ck250)=$&vm rise=$&n
    if tr < 0
      echo "error: run $r ck250 rise $&n not found"
      quit 1
    end
    let tw[j] = tr
    let j = j + 1
  end
  * -- run 1: where CKd meets ck250 at f1 (local ck rise against the delayed ck250 rise)
  if $r = 1
    let tl = -1
    let tc = -1
    meas tran tl when v(xld.ckt)=$&vm rise=1 td=20n
    meas tran tc when v(xld.c25d)=$&vm rise=1 td=20n
    if tl < 0 or tc < 0
      echo "error: run 1 f1 clock or delayed ck250 not found"
      quit 1
    end
    let bl = (tl - 0.6n) - floor((tl - 0.6n)*1e9)*1e-9
    let dc = (tc - 0.5n) - floor((tc - 0.5n)*1e9)*1e-9
    * f1's setup (0 to ~150 ps) is not known here: train one inverter delay (a quarter of the
    * four from the CKd source to f1's clock) past the 50% meeting, so +-150 ps reaches it
    let pm = dc - bl + 0.25*bl
    let p0 = pm - floor(pm*1e9)*1e-9
    set ph0 = "$&p0"
    echo "run 1: CKd meets ck250 at f1 (with its setup) for ph = $&p0 s"
  end
  * -- run 3: f1's sampling edge must cross ck250 during the drift, or the run tested nothing:
  *    f1's rise after each ck250 rise jumps by a CKd period (the drift moves it <= 0.15 ns)
  if $r = 3
    let ncross = 0
    let kprev = -1
    let j = 0
    while j < nw - 1
      let t = tw[j]
      let tf1 = -1
      meas tran tf1 when v(xld.f1)=$&vm rise=1 td=$&t
      if tf1 < t
        echo "error: run 3 f1 rise after ck250 rise $&j not found"
        quit 1
      end
      let kf = (tf1 - t)*1e9
      if j > 0 and abs(kf - kprev) > 0.5
        let ncross = ncross + 1
      end
      let kprev = kf
      let j = j + 1
    end
    echo "drift_edge_crossings = $&ncross"
    if ncross < 1
      echo "error: run 3 drift did not cross the ck250 edge"
      quit 1
    end
  end
  * -- sample the eight outputs at each ck250 rise
  let se = vector(4*nw)*0
  let so = vector(4*nw)*0
  let j = 0
  while j < nw
    let t = tw[j]
    let w0 = -100
    let w1 = -100
    let w2 = -100
    let w3 = -100
    let w4 = -100
    let w5 = -100
    let w6 = -100
    let w7 = -100
    meas tran w0 find v(e0) at=$&t
    meas tran w1 find v(e1) at=$&t
    meas tran w2 find v(e2) at=$&t
    meas tran w3 find v(e3) at=$&t
    meas tran w4 find v(o0) at=$&t
    meas tran w5 find v(o1) at=$&t
    meas tran w6 find v(o2) at=$&t
    meas tran w7 find v(o3) at=$&t
    if w0 < -50 or w1 < -50 or w2 < -50 or w3 < -50 or w4 < -50 or w5 < -50 or w6 < -50 or w7 < -50
      echo "error: run $r word $&j not sampled"
      quit 1
    end
    let se[4*j] = w0 gt vm
    let se[4*j+1] = w1 gt vm
    let se[4*j+2] = w2 gt vm
    let se[4*j+3] = w3 gt vm
    let so[4*j] = w4 gt vm
    let so[4*j+1] = w5 gt vm
    let so[4*j+2] = w6 gt vm
    let so[4*j+3] = w7 gt vm
    let j = j + 1
  end
  * -- the word's offset in the pattern from the even outputs: e_i of word j = pe[4*(n0+j) + s + i]
  let beste = 4*nw + 1
  let bests = 0
  let s = -16
  while s < 0
    let err = 0
    let m = 0
    while m < 4*nw
      let k = 4*n0 + m + s
      let err = err + abs(se[m] - pe[k])
      let m = m + 1
    end
    if err < beste
      let beste = err
      let bests = s
    end
    let s = s + 1
  end
  * -- at that offset: bit errors (even and odd) and words with any error
  let errs = 0
  let badw = 0
  let j = 0
  while j < nw
    let we = 0
    let i = 0
    while i < 4
      let m = 4*j + i
      let k = 4*n0 + m + bests
      let we = we + abs(se[m] - pe[k]) + abs(so[m] - po[k])
      let i = i + 1
    end
    let errs = errs + we
    if we > 0
      let badw = badw + 1
    end
    let j = j + 1
  end
  echo "run $r: offset $&bests, bit errors $&errs, words off $&badw of $&nw"
  if $r = 1
    let a = $acc_hi + errs
    set acc_hi = "$&a"
  end
  if $r = 2
    let a = $acc_lo + errs
    set acc_lo = "$&a"
  end
  if $r = 3
    let a = $acc_mv + badw
    set acc_mv = "$&a"
  end
  let a = $acc_words + nw
  set acc_words = "$&a"
  * -- change time: the first output that differs between words j and j+1, after ck250 rise j
  let cmin = $acc_min
  let cmax = $acc_max
  let nchg = $acc_nchg
  let j = 0
  while j < nw - 1
    let t = tw[j]
    let m = 4*j
    let tc = -1
    if se[m] ne se[m+4]
      meas tran tc when v(e0)=$&vm cross=1 td=$&t
    else
      if se[m+1] ne se[m+5]
        meas tran tc when v(e1)=$&vm cross=1 td=$&t
      else
        if se[m+2] ne se[m+6]
          meas tran tc when v(e2)=$&vm cross=1 td=$&t
        else
          if se[m+3] ne se[m+7]
            meas tran tc when v(e3)=$&vm cross=1 td=$&t
          else
            if so[m] ne so[m+4]
              meas tran tc when v(o0)=$&vm cross=1 td=$&t
            else
              if so[m+1] ne so[m+5]
                meas tran tc when v(o1)=$&vm cross=1 td=$&t
              else
                if so[m+2] ne so[m+6]
                  meas tran tc when v(o2)=$&vm cross=1 td=$&t
                else
                  if so[m+3] ne so[m+7]
                    meas tran tc when v(o3)=$&vm cross=1 td=$&t
                  else
                    let tc = -2
                  end
                end
              end
            end
          end
        end
      end
    end
    if tc > -1.5
      if tc < 0
        echo "error: run $r output change after word $&j not found"
        quit 1
      end
      let dt = tc - t
      if dt < cmin
        let cmin = dt
      end
      if dt > cmax
        let cmax = dt
      end
      let nchg = nchg + 1
    end
    let j = j + 1
  end
  set acc_min = "$&cmin"
  set acc_max = "$&cmax"
  set acc_nchg = "$&nchg"
end
let nchg = $acc_nchg
if nchg < 10
  echo "error: too few output changes to time"
  quit 1
end
let change_min_ns = $acc_min*1e9
let change_max_ns = $acc_max*1e9
let pe_hi = $acc_hi
let pe_lo = $acc_lo
let moves = $acc_mv
let nwords = $acc_words
echo "pair_errors_rst_high = $&pe_hi"
echo "pair_errors_rst_low = $&pe_lo"
echo "drift_word_moves = $&moves"
echo "change_min_ns = $&change_min_ns"
echo "change_max_ns = $&change_max_ns"
echo "words_checked = $&nwords"
.endc
.end
