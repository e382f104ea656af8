* rst_sync.spice -- TX reset synchroniser: the TX reset ends on one ck1g edge for every divider.
* rst (active high, asynchronous, from the logic) raises rst_d at once: every flop is cleared, so
* the dividers reset with no clock running. Its release passes three flops on the ck1g rise (f1
* samples the asynchronous release and may go metastable; f2 and f3 each give it one more
* period), 2 to 3 ck1g periods after rst falls. Every div2 that rst_d resets (two a data bit,
* eight bits, and the logic's word-clock divider) then leaves reset one driver delay after a
* ck1g rise and first toggles on the next rise (div2: the first ck rise after release toggles),
* so every pair starts on the same ck1g edge. The release is launched on the rise, not the fall:
* the driver and the reset line put the far div2's rst at vdd/2 0.24-0.40 ns after f3's edge
* (ff_cold to ss_hot, bench txrst's rst_margin_min_ps, the far div2's rst at vdd/2 to the
* nearest ck1g rise), so from the fall it would land 0.26-0.10 ns before a rise (where a div2's
* NAND must have settled); from the rise it lands 0.24-0.40 ns after one and 0.60-0.76 ns before
* the next.
* Metastability: f1 settles through its master loop while ck1g is high and its slave loop
* after the fall; f2 samples it one period after f1's edge, so f1 has ~0.85 ns (one period less
* f2's setup and f1's slave delay, ~0.15 ns at ss_hot) to settle, and f2 as long again before f3
* samples. Against the loop time constant of these flops (tau ~45 ps at ss_hot, estimated from
* the divider's five-stage loop), ~19 tau each: a late f1 only moves the release by one ck1g
* period, which every divider sees alike.
* Flops as the dividers': TG master-slave, master open while its clock is low, the master's
* output a NAND with rstb (forces mb = 1), the slave's a NOR with rst (forces q = 0). Unit n 0.5 /
* p 1.0 um (p:n 2:1), series devices 2x, TGs n 0.5 / p 0.5, keepers minimum, L = 0.15 um.
* Junctions ad = as = 0.29 W, pd = ps = 2 (W + 0.29) (nf = 1).
* Load on rst_d: 17 div2 rst inputs (8 bits x 2 and the word-clock divider; each 3.76 um of gate,
* ~6.8 fF) ~115 fF, and ~500 um of met2 along the eight bits' TX and to the logic (~100 fF):
* ~215 fF.
.subckt rst_sync ck1g ck1gb rst rst_d vdd vss

* --- cells of this block (local to rst_sync) ---------------------------------------------------
* Sizes are numbers on the device lines (ngspice then keeps only the kit's matching model bin)
* inverters: unit n 0.5 / p 1; keeper 0.42 / 0.84; driver stages 1.5 / 3 and 5 / 10
.subckt rs_inv i o vdd vss
XMn o i vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp o i vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends rs_inv
.subckt rs_invk i o vdd vss
XMn o i vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp o i vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends rs_invk
.subckt rs_inv3 i o vdd vss
XMn o i vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp o i vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends rs_inv3
.subckt rs_inv10 i o vdd vss
XMn o i vss vss sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMp o i vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends rs_inv10
* transmission gate a-b, on while gn is high (gp its complement): unit n 0.5 / p 0.5; keeper
* 0.42 / 0.42
.subckt rs_tg a b gn gp vdd vss
XMn a gn b vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp a gp b vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends rs_tg
.subckt rs_tgk a b gn gp vdd vss
XMn a gn b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp a gp b vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends rs_tgk
* NAND2 o = !(a b): series nfets 2x unit (1.0 um, a next to the output), pfets 1.0 um
.subckt rs_nand2 a b o vdd vss
XMna o a x vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnb x b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpa o a vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpb o b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends rs_nand2
* NOR2 o = !(a + b): parallel nfets unit (0.5 um), series pfets 2x unit (2.0 um, a next to
* the output)
.subckt rs_nor2 a b o vdd vss
XMna o a vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMnb o b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpa o a x vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpb x b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends rs_nor2
* master-slave flop on the rise of ck (ckb its complement), non-inverting, asynchronous reset
* to q = 0; each keeper closes its loop while its input TG is off
.subckt rs_rdff d q ck ckb rst rstb vdd vss
Xm1 d m ckb ck vdd vss rs_tg
Xm2 m rstb mb vdd vss rs_nand2
Xm3 mb mk vdd vss rs_invk
Xm4 mk m ck ckb vdd vss rs_tgk
Xs1 mb s ck ckb vdd vss rs_tg
Xs2 s rst q vdd vss rs_nor2
Xs3 q sk vdd vss rs_invk
Xs4 sk s ckb ck vdd vss rs_tgk
.ends rs_rdff

* --- rstb = NOT(rst) for the three master NANDs (~6 um of gate, ~10 fF): unit, reset is static
XR1 rst rstb vdd vss rs_inv
* --- f1 takes vdd (the released level) on the ck1g rise after rst falls; f2 and f3 one and two
*     periods later: q3 rises ~2 gates after that rise. ck1g / ck1gb drive the TGs directly, as
*     in div2 (3.7 um of TG gate a phase, ~7 fF)
XF1 vdd q1 ck1g ck1gb rst rstb vdd vss rs_rdff
XF2 q1 q2 ck1g ck1gb rst rstb vdd vss rs_rdff
XF3 q2 q3 ck1g ck1gb rst rstb vdd vss rs_rdff
* --- driver: rst_d = NOT(q3), three stages tapered by ~3 into ~215 fF (above). The last stage
*     n 5 / p 10 um (~27 fF of gate): its nfet pulls rst_d down, the release edge; f3's edge to
*     rst_d at vdd/2 ~0.25 ns at tt (scratch run)
XD1 q3 d1 vdd vss rs_inv
XD2 d1 d2 vdd vss rs_inv3
XD3 d2 rst_d vdd vss rs_inv10
.ends rst_sync
