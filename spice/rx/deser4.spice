* deser4.spice -- 1:4 deserialiser: shift register on ck rise and a parallel register loaded
* at a ck rise where ld is high. One per slicer (even and odd), both on CKd (R1).
* Shift: s0 <- q, s1 <- s0, s2 <- s1, s3 <- s2 on every ck rise. Load: at a ck rise with ld high,
* d0 <- s3 (oldest) .. d3 <- s0 (newest): the four bits taken at the four rises before it.
* Otherwise d0..d3 hold (the load mux feeds each output back to its own flop).
* Timing: q from a slicer changes ~150 ps after its clock edge (even: CKd rise, odd: CKd fall),
* so the shift flops see >= 350 ps of setup and ~100 ps of hold after the clock insertion.
* ld comes from a deser_ld flop on the same ck and two inverters: it changes ~150 ps after a
* rise at tt, later than the one-inverter clock insertion here (~25 ps), so its hold holds.
* Flops: transmission-gate master-slave, master open while ck low; unit n 0.5 / p 1.0 um
* (p:n 2:1 for equal edges), TGs n 0.5 / p 0.5 um, keepers minimum (0.42 / 0.84 um). Every
* internal node is < 5 fF, ~25 ps a stage at tt: clock-to-d ~120 ps at tt, far inside 1 ns.
* Outputs d0..d3 drive the RTL gear's input flop and ~50 um of wire (~15 fF): n 0.75 / p 1.5.
* L = 0.15 um throughout; junctions ad = as = 0.29 W, pd = ps = 2 (W + 0.29) (nf = 1).
.subckt deser4 q ck ld d0 d1 d2 d3 vdd vss

* --- cells of this block (local to deser4) ---------------------------------------------------
* Sizes are numbers on the device lines (ngspice then keeps only the kit's matching model bin)
* inverters: unit n 0.5 / p 1; keeper 0.42 / 0.84; clock 1 / 2; output 0.75 / 1.5
.subckt d4_inv i o vdd vss
XMn o i vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp o i vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends d4_inv
.subckt d4_invk i o vdd vss
XMn o i vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp o i vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends d4_invk
.subckt d4_invc i o vdd vss
XMn o i vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp o i vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends d4_invc
.subckt d4_invo i o vdd vss
XMn o i vss vss sky130_fd_pr__nfet_01v8 W=0.75 L=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMp o i vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends d4_invo
* transmission gate a-b, on while gn is high (gp its complement): unit n 0.5 / p 0.5; keeper
* 0.42 / 0.42
.subckt d4_tg a b gn gp vdd vss
XMn a gn b vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp a gp b vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends d4_tg
.subckt d4_tgk a b gn gp vdd vss
XMn a gn b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp a gp b vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends d4_tgk
* master-slave flop on the rise of ck (ckb its complement), non-inverting: the master TG is open
* while ck is low, the slave TG while ck is high; each stage has a minimum keeper that closes its
* loop while its input TG is off. d4_dff: unit output inverter; d4_dffo: the output size.
.subckt d4_dff d q ck ckb vdd vss
Xm1 d m ckb ck vdd vss d4_tg
Xm2 m mi vdd vss d4_inv
Xm3 mi mk vdd vss d4_invk
Xm4 mk m ck ckb vdd vss d4_tgk
Xs1 mi s ck ckb vdd vss d4_tg
Xs2 s q vdd vss d4_inv
Xs3 q sk vdd vss d4_invk
Xs4 sk s ckb ck vdd vss d4_tgk
.ends d4_dff
.subckt d4_dffo d q ck ckb vdd vss
Xm1 d m ckb ck vdd vss d4_tg
Xm2 m mi vdd vss d4_inv
Xm3 mi mk vdd vss d4_invk
Xm4 mk m ck ckb vdd vss d4_tgk
Xs1 mi s ck ckb vdd vss d4_tg
Xs2 s q vdd vss d4_invo
Xs3 q sk vdd vss d4_invk
Xs4 sk s ckb ck vdd vss d4_tgk
.ends d4_dffo

* --- local clock: the TGs take ck itself and ckb = NOT(ck), one 2x unit inverter for 16 TG
*     gates (~12 fF), ~25 ps at tt: one stage of clock insertion, not two, so the flops close
*     well inside the slicer's clock-to-q (hold) at every corner
XCK1 ck ckb vdd vss d4_invc
* --- ldb = NOT(ld) for the load muxes (4 TG pairs, ~4 fF): unit size
XLD1 ld ldb vdd vss d4_inv

* --- shift register on ck rise: s0..s3 (unit flops)
XS0 q  s0 ck ckb vdd vss d4_dff
XS1 s0 s1 ck ckb vdd vss d4_dff
XS2 s1 s2 ck ckb vdd vss d4_dff
XS3 s2 s3 ck ckb vdd vss d4_dff

* --- parallel register: dk <- ld ? s(3-k) : dk on ck rise. The load mux is a TG pair into the
*     master TG (two TGs in series, ~40 ps at tt, far inside the 1 ns period): the load TG is
*     unit, the hold TG (output fed back) minimum. Output inverters n 0.75 / p 1.5 for the gear.
* d0: load s3 (oldest bit of the four)
XP0l s3 p0d ld ldb vdd vss d4_tg
XP0h d0 p0d ldb ld vdd vss d4_tgk
XP0 p0d d0 ck ckb vdd vss d4_dffo
* d1: load s2 (second)
XP1l s2 p1d ld ldb vdd vss d4_tg
XP1h d1 p1d ldb ld vdd vss d4_tgk
XP1 p1d d1 ck ckb vdd vss d4_dffo
* d2: load s1 (third)
XP2l s1 p2d ld ldb vdd vss d4_tg
XP2h d2 p2d ldb ld vdd vss d4_tgk
XP2 p2d d2 ck ckb vdd vss d4_dffo
* d3: load s0 (newest)
XP3l s0 p3d ld ldb vdd vss d4_tg
XP3h d3 p3d ldb ld vdd vss d4_tgk
XP3 p3d d3 ck ckb vdd vss d4_dffo
.ends deser4
