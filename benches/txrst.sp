* txrst.sp -- bench "txrst": the TX reset released at every phase of ck1g (review F3)
* rst_tx goes through rst_sync to two data bits' data_tx (spice/lane/lane.spice): bit A next to
* the synchroniser (bit 0, whose pair clocks the logic: the word-clock div2 and the clock-root
* buffer on its ck250, as the lane has them) and bit B at the far end of the reset line (~400 um
* of min-width met2, 0.9 ohm/um and 0.2 fF/um, in two pi sections; ~100 um more to the word-clock
* div2 at A), with the other six bits' twelve div2 rst inputs half-way along. ck1g / ck1gb:
* 1 GHz PULSE pair, 40 ps edges, 20 ohm.
* tx_gear stands in as XSPICE digital parts clocked on the fall of the logic's ck250 (bit A's,
* after the clock-root buffer): a 2-bit counter (c1 c0: 00 01 10 11), cleared while rst_tx is
* high, whose bits and their XORs make each bit's eight data inputs; dac bridges (60 ps edges)
* and 500 ohm into ser4. Every XSPICE delay is set: bridges 1 ps in, gates 20 ps, the flop's
* clock to q 300 ps (tx_gear's register and its clock tree, estimate), so a word changes ~0.4 ns
* after the ck250 fall. ev / od each drive the predriver's input (kit inverter n 2 / p 4 um).
* One transient, N = 8 trials: rst_tx is raised 0.6 ns before release k and released at
* 0.54 ns + 2 ns + 11.125 k ns, that is 20 + 125 k ps after a ck1g rise (the rise's 50% point):
* eight steps across one ck1g period. A trial takes 11.125 ns: the release reaches the dividers
* 2-3 ck1g periods later (the first ck250 rise 3.5-4.4 ns after it), and word 0's last slot
* comes 5.75 ns after the ck1g rise that made that ck250 rise. The grid
* starts 20 ps after a rise: with rst_tx buffered straight onto the reset line (no rst_sync),
* its step at 770 ps lands at tt inside the ~30 ps window in which bit B starts a ck1g period
* after bit A (doc/failures.rst); rst_margin_min_ps finds such a design wherever its window lies,
* since one of eight steps puts the release within 62.5 ps of a rise.
* In each trial, with R the ck1g rise that made bit A's first
* ck250 rise, word 0 (counter state 0, held from the reset to the first ck250 fall) must sit on
* each bit's line slots d0..d7 = ev at R + (2 + j/2) ns + 250 ps (j even) and od 500 ps later
* (j odd): ser4's latency, two ck1g periods from the capturing edge. A pair that starts a ck1g
* period off the other captures the same word and puts it two slots off, which neither bit's
* word 0 survives (00011100 and 11000111 shifted by two slots either way). Figures:
*   words_out_of_place  : words (trial, bit) with any of their eight slots wrong (0 when right)
*   words_compared      : 2 bits x 1 word x 8 trials = 16
*   ck250_skew_max_ps   : largest |first ck250 rise of B - that of A| over the trials
*   rel_to_ck250_min_ns, rel_to_ck250_max_ns : rst_tx release to each bit's first ck250 rise
*   rst_margin_min_ps   : rst at the far bit (B) crossing vdd/2 to the nearest ck1g rise
*                         (before or after it), the smallest over the trials
* Each trial also prints a comment line (phase, release to ck250 of A and B, words out of place).
.include $ROOT/spice/lane/lane.spice

Vddt vddt 0 {vdd}
Vddb vddb 0 {vdd}

* --- ck1g / ck1gb: 1 GHz complementary, 40 ps edges, behind 20 ohm
Vck ck_s 0 PULSE(0 {vdd} 0.5n 40p 40p 460p 1n)
Vckb ckb_s 0 PULSE({vdd} 0 0.5n 40p 40p 460p 1n)
Rck ck_s ck1g 20
Rckb ckb_s ck1gb 20

* --- rst_tx: high from the start; trial k raised at tr_k - 0.6 ns, released at tr_k (50% point
*     of a 40 ps edge), tr_k = 2.54 + 11.125 k ns; behind 1 kohm
Vrst rst_s 0 PWL(0 {vdd} 2.52n {vdd} 2.56n 0
+ 13.065n 0 13.105n {vdd} 13.645n {vdd} 13.685n 0
+ 24.19n 0 24.23n {vdd} 24.77n {vdd} 24.81n 0
+ 35.315n 0 35.355n {vdd} 35.895n {vdd} 35.935n 0
+ 46.44n 0 46.48n {vdd} 47.02n {vdd} 47.06n 0
+ 57.565n 0 57.605n {vdd} 58.145n {vdd} 58.185n 0
+ 68.69n 0 68.73n {vdd} 69.27n {vdd} 69.31n 0
+ 79.815n 0 79.855n {vdd} 80.395n {vdd} 80.435n 0)
Rrst rst_s rst_tx 1k

* --- the synchroniser and the reset line: A at its output, B at the far end
Xsync ck1g ck1gb rst_tx rst_d vddt 0 rst_sync
Cw_r0 rst_d 0 20f $ ~100 um of met2 to the word-clock div2, 0.2 fF/um
Cw_r1 rst_d 0 20f $ first quarter of ~400 um of met2, 0.2 fF/um
Rw_r1 rst_d rst_m 180 $ ~200 um of min-width met2, 0.9 ohm/um
Cw_r2 rst_m 0 40f $ middle half of the line
Rw_r2 rst_m rst_f 180 $ ~200 um of min-width met2
Cw_r3 rst_f 0 20f $ last quarter of the line
* the other six bits' divider resets: 12 div2 rst inputs (reset inverter n 0.42 / p 0.84, NOR
* inputs n 0.5 / p 2.0), half-way along
XRLn rstl rst_m 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=12
XRLp rstl rst_m vddb vddb sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 m=12
Cw_rstl rstl 0 24f $ twelve rstb nodes (a div2's master NAND, ~2 fF each)
XNLn 0 rst_m 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=12
XNLp vddb rst_m vddb vddb sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=12

* --- the two bits
XA dA0 dA1 dA2 dA3 dA4 dA5 dA6 dA7 ck1g ck1gb rst_d evA odA cka250 cka250b vddt 0 data_tx
XB dB0 dB1 dB2 dB3 dB4 dB5 dB6 dB7 ck1g ck1gb rst_f evB odB ckb250 ckb250b vddt 0 data_tx
* bit A's pair clocks the logic, as in the lane: the word-clock div2 and the clock-root buffer
XWdiv cka250 cka250b rst_d ck125_t ck125b_t vddt 0 div2
XW1n w250 cka250 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XW1p w250 cka250 vddt vddt sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XW2n ck250_tx w250 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XW2p ck250_tx w250 vddt vddt sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_tx250 ck250_tx 0 30f $ ~100 um of met2 to the TX logic's clock root (20 fF) + its input (10 fF)
* loads: the predriver's inputs, a kit inverter n 2 / p 4 um on each of ev and od, ~5 fF of wire
XLan evAl evA 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLap evAl evA vddb vddb sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLbn odAl odA 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLbp odAl odA vddb vddb sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLcn evBl evB 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLcp evBl evB vddb vddb sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLdn odBl odB 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLdp odBl odB vddb vddb sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cwl1 evAl 0 5f $ ~25 um of met1 at the predriver, 0.2 fF/um
Cwl2 odAl 0 5f $ ~25 um of met1 at the predriver, 0.2 fF/um
Cwl3 evBl 0 5f $ ~25 um of met1 at the predriver, 0.2 fF/um
Cwl4 odBl 0 5f $ ~25 um of met1 at the predriver, 0.2 fF/um

* --- tx_gear's stand-in: a counter on the logic's ck250 fall, cleared by rst_tx
.model m_adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
.model m_inv d_inverter(rise_delay=20p fall_delay=20p)
.model m_xor d_xor(rise_delay=20p fall_delay=20p)
.model m_xnor d_xnor(rise_delay=20p fall_delay=20p)
.model m_dff d_dff(clk_delay=300p set_delay=300p reset_delay=300p ic=0 rise_delay=20p fall_delay=20p)
.model m_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1e-15 t_rise=60p t_fall=60p)
Aadc [ck250_tx rst_tx] [g_ck g_rst] m_adc
Ackn g_ck g_ckn m_inv
Aq0 g_c0n g_ckn NULL g_rst g_c0 g_c0n m_dff
Aq1 g_x g_ckn NULL g_rst g_c1 g_c1n m_dff
Ax [g_c0 g_c1] g_x m_xor
Axn [g_c0 g_c1] g_xn m_xnor
Adac [g_c0 g_c0n g_c1 g_c1n g_x g_xn] [a_c0 a_c0n a_c1 a_c1n a_x a_xn] m_dac
* bit A: d0..d7 = c0 c1 x c0n c1n xn c0 c1; words (state 0..3) 00011100 10101010 01110001 11000111
RA0 a_c0 dA0 500
RA1 a_c1 dA1 500
RA2 a_x dA2 500
RA3 a_c0n dA3 500
RA4 a_c1n dA4 500
RA5 a_xn dA5 500
RA6 a_c0 dA6 500
RA7 a_c1 dA7 500
* bit B: d0..d7 = xn c0n c1 x c0 c1n xn c0n; words 11000111 00011100 01110001 10101010
RB0 a_xn dB0 500
RB1 a_c0n dB1 500
RB2 a_c1 dB2 500
RB3 a_x dB3 500
RB4 a_c0 dB4 500
RB5 a_c1n dB5 500
RB6 a_xn dB6 500
RB7 a_c0n dB7 500

.control
set num_threads=1
option klu
* bypass: a device whose terminal voltages moved less than the tolerances keeps its last
* evaluation (fewer device evaluations a step on the idle halves of each divider and ser4)
option bypass=1
tran 50p 90.5n
let vd = mean(v(vddt))
let vm = 0.5*vd
* word 0 as sent, line order d0..d7 (the word compared each trial)
compose wa0 values 0 0 0 1 1 1 0 0
compose wb0 values 1 1 0 0 0 1 1 1
let ntr = 8
let nbad = 0
let ncmp = 0
let skewmax = 0
let relmin = 1
let relmax = 0
let margmin = 1
let k = 0
while k < ntr
  let tr = 2.54e-9 + k*11.125e-9
  let ph = 20 + k*125
  * first ck250 rise of each bit after the release
  let ra = -1
  let rb = -1
  meas tran ra when v(cka250)=$&vm rise=1 td=$&tr
  meas tran rb when v(ckb250)=$&vm rise=1 td=$&tr
  if ra < 0 or rb < 0
    echo "error: trial $&k: no ck250 rise after the release"
    quit 1
  end
  * R: the ck1g rise that made A's ck250 rise (ck250 follows it by two div2 delays, < 1 ns)
  let t0 = ra - 1e-9
  let rr = -1
  meas tran rr when v(ck1g)=$&vm rise=1 td=$&t0
  if rr < 0 or rr > ra
    echo "error: trial $&k: no ck1g rise before A's ck250 rise"
    quit 1
  end
  * the synchronised reset at the far bit: its fall after the release, and the next ck1g rise
  let tf = -1
  meas tran tf when v(rst_f)=$&vm fall=1 td=$&tr
  if tf < 0
    echo "error: trial $&k: rst at the far bit never falls"
    quit 1
  end
  * the nearest ck1g rise on either side of that fall
  let tn = -1
  let tp = -1
  let t0 = tf - 1e-9
  meas tran tn when v(ck1g)=$&vm rise=1 td=$&tf
  meas tran tp when v(ck1g)=$&vm rise=1 td=$&t0
  if tn < 0 or tp < 0 or tp > tf
    echo "error: trial $&k: no ck1g rise on both sides of the reset's fall"
    quit 1
  end
  let marg = tn - tf
  if tf - tp < marg
    let marg = tf - tp
  end
  if marg < margmin
    let margmin = marg
  end
  let sk = abs(rb - ra)
  if sk > skewmax
    let skewmax = sk
  end
  let rela = ra - tr
  let relb = rb - tr
  if rela < relmin
    let relmin = rela
  end
  if relb < relmin
    let relmin = relb
  end
  if rela > relmax
    let relmax = rela
  end
  if relb > relmax
    let relmax = relb
  end
  * slots of word 0 of both bits
  let badk = 0
  let ea = 0
  let eb = 0
  let j = 0
  while j < 8
    let n = 2 + floor(j/2)
    let ts = rr + n*1e-9 + 250e-12 + 500e-12*(j - 2*floor(j/2))
    let va = -100
    let vb = -100
    if j - 2*floor(j/2) = 0
      meas tran va find v(evA) at=$&ts
      meas tran vb find v(evB) at=$&ts
    else
      meas tran va find v(odA) at=$&ts
      meas tran vb find v(odB) at=$&ts
    end
    if va < -50 or vb < -50
      echo "error: trial $&k: slot sample failed"
      quit 1
    end
    let ba = va gt vm
    let bb = vb gt vm
    if ba ne wa0[j]
      let ea = ea + 1
    end
    if bb ne wb0[j]
      let eb = eb + 1
    end
    let j = j + 1
  end
  if ea > 0
    let badk = badk + 1
  end
  if eb > 0
    let badk = badk + 1
  end
  let ncmp = ncmp + 2
  let nbad = nbad + badk
  let rela_ns = rela*1e9
  let relb_ns = relb*1e9
  let marg_ps = marg*1e12
  echo "# trial $&k: release $&ph ps after a ck1g rise; to the first ck250 rise A $&rela_ns ns, B $&relb_ns ns; reset margin $&marg_ps ps; words out of place $&badk"
  let k = k + 1
end
if ncmp < 16
  echo "error: words compared $&ncmp of 16"
  quit 1
end
let ck250_skew_max_ps = skewmax*1e12
let rel_to_ck250_min_ns = relmin*1e9
let rel_to_ck250_max_ns = relmax*1e9
let rst_margin_min_ps = margmin*1e12
echo "words_out_of_place = $&nbad"
echo "words_compared = $&ncmp"
echo "ck250_skew_max_ps = $&ck250_skew_max_ps"
echo "rel_to_ck250_min_ns = $&rel_to_ck250_min_ns"
echo "rel_to_ck250_max_ns = $&rel_to_ck250_max_ns"
echo "rst_margin_min_ps = $&rst_margin_min_ps"
.endc
.end
