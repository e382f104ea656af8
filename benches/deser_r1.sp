* deser_r1.sp -- bench "deser": review finding R1, one bit's deser_ld and two deser4 on one CKd
* Generated in part by tools/gen/gen_prbs_pwl.py (python3 tools/gen/gen_prbs_pwl.py): the lines from "* CKd: PULSE" to "Ro o_v o_s 1k" and compose pe, compose po; edit the generator, not those lines.
* The RX divider (clk_div, with its ck250 spine load) runs from a 1 GHz bench clock pair (PULSE,
* 40 ps edges, 1 kohm into a bench buffer of two kit inverters, as clk_amp would drive it), reset
* until 2.2 ns. One bit (deser_ld, even and odd deser4, outputs loaded by the RX gear's input: a
* kit inverter and ~50 um of wire) gets CKd at phase ph to the bench clock, from a 1 GHz source
* through 1 kohm and a bench buffer, and slicer-like even and odd streams from PWL sources
* through 1 kohm: the even stream takes e[k] ~150 ps after CKd rise k, the odd o[k] ~150 ps
* after the fall that follows; e[k] o[k] are line bits 2k, 2k+1 of PRBS7 (x^7+x^6+1, seed all
* ones). Three runs (alterparam, reset) of one copy: one copy at a time keeps the CPU time linear:
*   run 1: ph = 0.10 ns, rst released mid CKd-high (4.85 ns), align low from 20 ns
*   run 2: ph = 0.60 ns, rst released mid CKd-low (4.85 ns), align low from 20 ns
*   run 3: CKd trained at the phase where its rise meets ck250 at deser_ld's f1 (measured in
*          run 1 at this corner) plus one inverter delay for f1's setup, rst released mid CKd-high, align low from 14 ns; then CKd and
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

* CKd: PULSE at the phase (amplitude vdd when dr = 0) in series with the drifting clock
* (amplitude vdd when dr = 1), both shifted by td = ph; 1 kohm into the bench buffer
Vck ck_p 0 PULSE(0 {vdd*(1-dr)} {0.5n+ph} 40p 40p 460p 1n)
Vckdr ck_v ck_p PWL(
+ 0.000n 0 0.480n 0 0.520n {vdd*dr} 0.980n {vdd*dr} 1.020n 0 1.480n 0
+ 1.520n {vdd*dr} 1.980n {vdd*dr} 2.020n 0 2.480n 0 2.520n {vdd*dr} 2.980n {vdd*dr}
+ 3.020n 0 3.480n 0 3.520n {vdd*dr} 3.980n {vdd*dr} 4.020n 0 4.480n 0
+ 4.520n {vdd*dr} 4.980n {vdd*dr} 5.020n 0 5.480n 0 5.520n {vdd*dr} 5.980n {vdd*dr}
+ 6.020n 0 6.480n 0 6.520n {vdd*dr} 6.980n {vdd*dr} 7.020n 0 7.480n 0
+ 7.520n {vdd*dr} 7.980n {vdd*dr} 8.020n 0 8.480n 0 8.520n {vdd*dr} 8.980n {vdd*dr}
+ 9.020n 0 9.480n 0 9.520n {vdd*dr} 9.980n {vdd*dr} 10.020n 0 10.480n 0
+ 10.520n {vdd*dr} 10.980n {vdd*dr} 11.020n 0 11.480n 0 11.520n {vdd*dr} 11.980n {vdd*dr}
+ 12.020n 0 12.480n 0 12.520n {vdd*dr} 12.980n {vdd*dr} 13.020n 0 13.480n 0
+ 13.520n {vdd*dr} 13.980n {vdd*dr} 14.020n 0 14.480n 0 14.520n {vdd*dr} 14.980n {vdd*dr}
+ 15.020n 0 15.480n 0 15.520n {vdd*dr} 15.980n {vdd*dr} 16.020n 0 16.495n 0
+ 16.535n {vdd*dr} 16.995n {vdd*dr} 17.035n 0 17.525n 0 17.565n {vdd*dr} 18.025n {vdd*dr}
+ 18.065n 0 18.555n 0 18.595n {vdd*dr} 19.055n {vdd*dr} 19.095n 0 19.585n 0
+ 19.625n {vdd*dr} 20.085n {vdd*dr} 20.125n 0 20.615n 0 20.655n {vdd*dr} 21.115n {vdd*dr}
+ 21.155n 0 21.630n 0 21.670n {vdd*dr} 22.130n {vdd*dr} 22.170n 0 22.630n 0
+ 22.670n {vdd*dr} 23.130n {vdd*dr} 23.170n 0 23.615n 0 23.655n {vdd*dr} 24.115n {vdd*dr}
+ 24.155n 0 24.585n 0 24.625n {vdd*dr} 25.085n {vdd*dr} 25.125n 0 25.555n 0
+ 25.595n {vdd*dr} 26.055n {vdd*dr} 26.095n 0 26.525n 0 26.565n {vdd*dr} 27.025n {vdd*dr}
+ 27.065n 0 27.495n 0 27.535n {vdd*dr} 27.995n {vdd*dr} 28.035n 0 28.465n 0
+ 28.505n {vdd*dr} 28.965n {vdd*dr} 29.005n 0 29.435n 0 29.475n {vdd*dr} 29.935n {vdd*dr}
+ 29.975n 0 30.405n 0 30.445n {vdd*dr} 30.905n {vdd*dr} 30.945n 0 31.375n 0
+ 31.415n {vdd*dr} 31.875n {vdd*dr} 31.915n 0 32.345n 0 32.385n {vdd*dr} 32.845n {vdd*dr}
+ 32.885n 0 33.330n 0 33.370n {vdd*dr} 33.830n {vdd*dr} 33.870n 0 34.330n 0
+ 34.370n {vdd*dr} 34.830n {vdd*dr} 34.870n 0 35.330n 0 35.370n {vdd*dr} 35.830n {vdd*dr}
+ 35.870n 0 36.330n 0 36.370n {vdd*dr} 36.830n {vdd*dr} 36.870n 0 37.330n 0
+ 37.370n {vdd*dr} 37.830n {vdd*dr} 37.870n 0 38.330n 0 38.370n {vdd*dr} 38.830n {vdd*dr}
+ 38.870n 0 39.330n 0 39.370n {vdd*dr} 39.830n {vdd*dr} 39.870n 0 40.330n 0
+ 40.370n {vdd*dr} 40.830n {vdd*dr} 40.870n 0 41.330n 0 41.370n {vdd*dr} 41.830n {vdd*dr}
+ 41.870n 0 42.330n 0 42.370n {vdd*dr} 42.830n {vdd*dr} 42.870n 0 43.330n 0
+ 43.370n {vdd*dr} 43.830n {vdd*dr} 43.870n 0
+ ) td={ph}
Rck ck_v ck_s 1k
* even stream: e[k] from ~150 ps after CKd rise k; still (dr = 0) in series with drifting (dr = 1)
Ves e_p 0 PWL(
+ 0.000n 0 0.670n 0 0.710n {vdd*(1-dr)} 4.670n {vdd*(1-dr)} 4.710n 0 10.670n 0
+ 10.710n {vdd*(1-dr)} 11.670n {vdd*(1-dr)} 11.710n 0 16.670n 0 16.710n {vdd*(1-dr)} 18.670n {vdd*(1-dr)}
+ 18.710n 0 22.670n 0 22.710n {vdd*(1-dr)} 23.670n {vdd*(1-dr)} 23.710n 0 24.670n 0
+ 24.710n {vdd*(1-dr)} 25.670n {vdd*(1-dr)} 25.710n 0 28.670n 0 28.710n {vdd*(1-dr)} 32.670n {vdd*(1-dr)}
+ 32.710n 0 34.670n 0 34.710n {vdd*(1-dr)} 35.670n {vdd*(1-dr)} 35.710n 0 38.670n 0
+ 38.710n {vdd*(1-dr)} 39.670n {vdd*(1-dr)} 39.710n 0 40.670n 0 40.710n {vdd*(1-dr)} 42.670n {vdd*(1-dr)}
+ 42.710n 0
+ ) td={ph}
Ved e_v e_p PWL(
+ 0.000n 0 0.670n 0 0.710n {vdd*dr} 4.670n {vdd*dr} 4.710n 0 10.670n 0
+ 10.710n {vdd*dr} 11.670n {vdd*dr} 11.710n 0 16.685n 0 16.725n {vdd*dr} 18.745n {vdd*dr}
+ 18.785n 0 22.820n 0 22.860n {vdd*dr} 23.805n {vdd*dr} 23.845n 0 24.775n 0
+ 24.815n {vdd*dr} 25.745n {vdd*dr} 25.785n 0 28.655n 0 28.695n {vdd*dr} 32.535n {vdd*dr}
+ 32.575n 0 34.520n 0 34.560n {vdd*dr} 35.520n {vdd*dr} 35.560n 0 38.520n 0
+ 38.560n {vdd*dr} 39.520n {vdd*dr} 39.560n 0 40.520n 0 40.560n {vdd*dr} 42.520n {vdd*dr}
+ 42.560n 0
+ ) td={ph}
Re e_v e_s 1k
* odd stream: o[k] from ~150 ps after CKd fall after rise k; still (dr = 0) in series with drifting (dr = 1)
Vos o_p 0 PWL(
+ 0.000n 0 1.170n 0 1.210n {vdd*(1-dr)} 4.170n {vdd*(1-dr)} 4.210n 0 7.170n 0
+ 7.210n {vdd*(1-dr)} 8.170n {vdd*(1-dr)} 8.210n 0 10.170n 0 10.210n {vdd*(1-dr)} 11.170n {vdd*(1-dr)}
+ 11.210n 0 13.170n 0 13.210n {vdd*(1-dr)} 15.170n {vdd*(1-dr)} 15.210n 0 16.170n 0
+ 16.210n {vdd*(1-dr)} 18.170n {vdd*(1-dr)} 18.210n 0 19.170n 0 19.210n {vdd*(1-dr)} 20.170n {vdd*(1-dr)}
+ 20.210n 0 21.170n 0 21.210n {vdd*(1-dr)} 23.170n {vdd*(1-dr)} 23.210n 0 24.170n 0
+ 24.210n {vdd*(1-dr)} 28.170n {vdd*(1-dr)} 28.210n 0 29.170n 0 29.210n {vdd*(1-dr)} 31.170n {vdd*(1-dr)}
+ 31.210n 0 34.170n 0 34.210n {vdd*(1-dr)} 36.170n {vdd*(1-dr)} 36.210n 0 37.170n 0
+ 37.210n {vdd*(1-dr)} 38.170n {vdd*(1-dr)} 38.210n 0 40.170n 0 40.210n {vdd*(1-dr)} 41.170n {vdd*(1-dr)}
+ 41.210n 0 42.170n 0 42.210n {vdd*(1-dr)}
+ ) td={ph}
Vod o_v o_p PWL(
+ 0.000n 0 1.170n 0 1.210n {vdd*dr} 4.170n {vdd*dr} 4.210n 0 7.170n 0
+ 7.210n {vdd*dr} 8.170n {vdd*dr} 8.210n 0 10.170n 0 10.210n {vdd*dr} 11.170n {vdd*dr}
+ 11.210n 0 13.170n 0 13.210n {vdd*dr} 15.170n {vdd*dr} 15.210n 0 16.170n 0
+ 16.210n {vdd*dr} 18.215n {vdd*dr} 18.255n 0 19.245n 0 19.285n {vdd*dr} 20.275n {vdd*dr}
+ 20.315n 0 21.305n 0 21.345n {vdd*dr} 23.320n {vdd*dr} 23.360n 0 24.305n 0
+ 24.345n {vdd*dr} 28.185n {vdd*dr} 28.225n 0 29.155n 0 29.195n {vdd*dr} 31.095n {vdd*dr}
+ 31.135n 0 34.020n 0 34.060n {vdd*dr} 36.020n {vdd*dr} 36.060n 0 37.020n 0
+ 37.060n {vdd*dr} 38.020n {vdd*dr} 38.060n 0 40.020n 0 40.060n {vdd*dr} 41.020n {vdd*dr}
+ 41.060n 0 42.020n 0 42.060n {vdd*dr}
+ ) td={ph}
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
  tran 10p $tend
  let vd = mean(v(vdd))
  let vm = 0.5*vd
  compose pe values 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0
  compose po values 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1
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
