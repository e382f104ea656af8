* deser_ld.spice -- load pulse for one bit's two deser4 (review finding R1).
* ld is high for one ck (CKd) period in four. A 2-flop Johnson counter (g1 g0: 00 01 11 10)
* counts ck rises; ld <- (g1 g0 = 01) is registered, so ld is a clean flop output.
* While align is high, a ck flop f1 samples ck250 (delayed, below), f2 gives it one more ck
* period (1 ns) to resolve, and f3 marks its rise: at the ck rise after f2 first sees ck250
* high (f2 & !f3 & align), the counter is loaded with 00. Then ld is high in the fourth period
* after f1's sampling edge t1 and the deser4 outputs change at t1 + 5 ns + t_cq, that is
* t1 + 1 ns + t_cq modulo the 4 ns word, for any phase of ck against ck250.
* While align is low the counter runs free and holds its phase: a drift of ck across the ck250
* edge after training moves the sampled edge of f1 but not ld.
* Word-change window (interfaces.rst: 1.0 to 3.2 ns after the ck250 rise): with t1 - T in
* (d, d + 1 ns], d the delay of ck250 to f1 plus f1's setup, the outputs change at
* T + (1 + d + t_cq, 2 + d + t_cq], t_cq ~0.15 ns (local ck to deser4 output) at tt. ck250 is
* delayed ~0.3 ns at tt (below) to centre that window in 1.0-3.2 ns with room for a +-150 ps
* drift of CKd after training (the skew to win back a bit) at every corner.
* rst (active high, asynchronous) clears every flop: g = 00, ld = 0, f1..f3 = 0.
* Flops: TG master-slave, master open while ck low; the master output is a NAND with rstb and
* the slave output a NOR with rst. Unit n 0.5 / p 1.0 um (p:n 2:1), series devices 2x, TGs
* n 0.5 / p 0.5, keepers minimum. L = 0.15 um except the delay.
* Junctions ad = as = 0.29 W, pd = ps = 2 (W + 0.29) (nf = 1).
.subckt deser_ld ck ck250 rst align ld vdd vss

* --- cells of this block (local to deser_ld) -------------------------------------------------
* Sizes are numbers on the device lines (ngspice then keeps only the kit's matching model bin)
* inverters: unit n 0.5 / p 1; keeper 0.42 / 0.84; clock 1 / 2; delay 0.42 / 0.84 at L 0.4;
* ld driver 1.5 / 3
.subckt dl_inv i o vdd vss
XMn o i vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp o i vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dl_inv
.subckt dl_invk i o vdd vss
XMn o i vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp o i vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends dl_invk
.subckt dl_invc i o vdd vss
XMn o i vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp o i vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends dl_invc
.subckt dl_invd i o vdd vss
XMn o i vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp o i vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.4 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends dl_invd
.subckt dl_invo i o vdd vss
XMn o i vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp o i vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends dl_invo
* transmission gate a-b, on while gn is high (gp its complement): unit n 0.5 / p 0.5; keeper
* 0.42 / 0.42
.subckt dl_tg a b gn gp vdd vss
XMn a gn b vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp a gp b vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends dl_tg
.subckt dl_tgk a b gn gp vdd vss
XMn a gn b vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp a gp b vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends dl_tgk
* NAND2 o = !(a b): series nfets 2x unit (1.0 um, a next to the output), pfets 1.0 um
.subckt dl_nand2 a b o vdd vss
XMna o a x vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnb x b vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpa o a vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpb o b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dl_nand2
* NAND3 o = !(a b c): series nfets 3x unit (1.5 um), pfets 1.0 um
.subckt dl_nand3 a b c o vdd vss
XMna o a x vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMnb x b y vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMnc y c vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMpa o a vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpb o b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpc o c vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dl_nand3
* NOR2 o = !(a + b): parallel nfets unit (0.5 um), series pfets 2x unit (2.0 um, a next to
* the output)
.subckt dl_nor2 a b o vdd vss
XMna o a vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMnb o b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpa o a x vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpb x b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends dl_nor2
* master-slave flop on the rise of ck (ckb its complement), non-inverting, asynchronous reset
* to q = 0: the master's output stage is a NAND with rstb (forces mb = 1), the slave's a NOR
* with rst (forces q = 0). Input and slave TGs unit, keepers minimum (inverter 0.42 / 0.84,
* TG 0.42 / 0.42), each closing its loop while its input TG is off.
.subckt dl_rdff d q ck ckb rst rstb vdd vss
Xm1 d m ckb ck vdd vss dl_tg
Xm2 m rstb mb vdd vss dl_nand2
Xm3 mb mk vdd vss dl_invk
Xm4 mk m ck ckb vdd vss dl_tgk
Xs1 mb s ck ckb vdd vss dl_tg
Xs2 s rst q vdd vss dl_nor2
Xs3 q sk vdd vss dl_invk
Xs4 sk s ckb ck vdd vss dl_tgk
.ends dl_rdff

* --- local clock: ckb = NOT(ck), ckt = NOT(ckb); 6 flops, ~24 TG gates (~15 fF): 2x unit
XCK1 ck ckb vdd vss dl_invc
XCK2 ckb ckt vdd vss dl_invc
* --- rstb = NOT(rst): static, unit size
XR1 rst rstb vdd vss dl_inv
* --- ck250 delay: two long-channel inverters (n 0.42 / p 0.84, L 0.4 um, ~120 ps each at tt)
*     then two unit inverters that square the edge for f1 (a 170 ps slew at ss_hot gave f1 a
*     > 140 ps setup); ~0.3 ns in all at tt. The first is this bit's ck250 spine load (~4.3 fF)
XD1 ck250 c25a vdd vss dl_invd
XD2 c25a c25b vdd vss dl_invd
XD3 c25b c25c vdd vss dl_inv
XD4 c25c c25d vdd vss dl_inv

* --- f1: samples the delayed ck250 on ck rise (may go metastable); f2: one more ck period to
*     resolve (1 ns, many tens of the ~30 ps loop time constant); f3: f2 one period later
XF1 c25d f1 ckt ckb rst rstb vdd vss dl_rdff
XF2 f1 f2 ckt ckb rst rstb vdd vss dl_rdff
XF3 f2 f3 ckt ckb rst rstb vdd vss dl_rdff
* --- load = f2 & !f3 & align: loadb = NAND3(f2, f3b, align), eload = NOT(loadb)
XE1 f3 f3b vdd vss dl_inv
XE2 f2 f3b align loadb vdd vss dl_nand3
XE3 loadb eload vdd vss dl_inv

* --- Johnson counter: g0 <- NOR(g1, eload), g1 <- NOR(g0b, eload); runs 00 01 11 10, and
*     eload sets 00
XG1 g0 g0b vdd vss dl_inv
XG2 g1 eload g0n vdd vss dl_nor2
XG3 g0b eload g1n vdd vss dl_nor2
XG0f g0n g0 ckt ckb rst rstb vdd vss dl_rdff
XG1f g1n g1 ckt ckb rst rstb vdd vss dl_rdff

* --- ld <- (g1 g0 = 01) = NOR(g1, g0b), registered, then two inverters that drive the two
*     deser4 ld inputs (~10 fF each: 8 TG gates and an inverter) plus ~20 um of wire (~4 fF):
*     the second 3x unit, ~30 ps at tt; the ~60 ps they add also widens deser4's ld hold
XL1 g1 g0b ldn vdd vss dl_nor2
XL0 ldn ldq ckt ckb rst rstb vdd vss dl_rdff
XL2 ldq ldi vdd vss dl_inv
XL3 ldi ld vdd vss dl_invo
.ends deser_ld
