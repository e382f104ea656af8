* div2.spice -- static CMOS toggle flip-flop (divide by two) with asynchronous reset.
* Transmission-gate master-slave; q toggles on the rising edge of ck (ckb is its complement).
* Master transparent while ck is low, slave while ck is high; the toggle input is the slave's
* own inverted output qbi. rst (active high) forces the master output mb to 1 (NAND with rstb)
* and the slave output qi to 0 (NOR with rst) in both clock phases, so the reset state is the
* only DC point: q=0, qb=1, and the first ck rising edge after rst falls gives q=1.
* Budget: toggles to 1.2 GHz at ss_hot (architecture.md, div2): the loop slave TG -> NOR ->
* INV -> master TG -> NAND is five ~30 ps stages at tt (~60 ps at ss_hot), well under a half
* period of 417 ps. Unit devices: n 0.5 um / p 1.0 um (p:n 2:1 for equal edges), L 0.15 um.
* Junctions: ad=as=W*0.29 um, pd=ps=2*(W+0.29) um (nf=1).
.subckt div2 ck ckb rst q qb vdd vss
* --- reset inverter: rstb for the master NAND; reset is static, unit size is enough
XRn rstb rst vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRp rstb rst vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
* --- master input TG (open while ck low): qbi -> m. n 0.5 / p 0.5: ~1 fF node, <20 ps at tt
XTm1n qbi ckb m vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTm1p qbi ck m vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* --- master gate mb = NAND(m, rstb): series n at 2x unit (1.0) for unit pull-down strength
XNm1n mb m xnm vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNm2n xnm rstb vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNm1p mb m vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNm2p mb rstb vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- master keeper mk = INV(mb) through a TG open while ck high: holds m only, minimum size
XIkmn mk mb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIkmp mk mb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XTm2n mk ck m vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTm2p mk ckb m vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* --- slave input TG (open while ck high): mb -> s; same size as the master TG
XTs1n mb ck s vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XTs1p mb ckb s vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* --- slave gate qi = NOR(s, rst): series p at 2x unit (2.0) for unit pull-up strength
XNs1n qi s vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNs2n qi rst vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNs1p qi s xnp vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNs2p xnp rst vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- qbi = INV(qi): the toggle input, the slave keeper and the q buffer; unit size
XIqn qbi qi vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XIqp qbi qi vdd vdd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* --- slave keeper: qbi back to s through a TG open while ck low; minimum size
XTs2n qbi ckb s vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTs2p qbi ck s vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* --- output buffers, 2x unit: each drives a next div2's clock pair (~6 fF) plus the two ser4
*     clock inverters or a spine buffer (~6 fF) and ~10 um of wire (~2 fF): ~15 fF, ~25 ps at tt.
*     qb is one gate earlier than q (~15 ps at tt); the next div2 tolerates that clock overlap,
*     which is far shorter than its five-stage loop.
XOqn q qbi vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOqp q qbi vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XOqbn qb qi vss vss sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOqbp qb qi vdd vdd sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends div2
