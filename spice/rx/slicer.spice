* slicer.spice -- StrongARM slicer with SR latch and 6-bit offset trim.
* Evaluates when clk rises; q = 1 when vo > vr. Inputs vo, vr from rx_ls at 1.1-1.5 V.
* Trim: a 6-bit current DAC on the integrating nodes io (vo side) and ir (vr side): code k puts
* k unit currents on io and 63 - k on ir (t5..t0 offset binary, bit n is 2^n units), so the
* threshold moves monotonically with the code; higher codes draw more current from io and move
* the threshold down: code 0 gives q = 0 and code 63 gives q = 1 at zero input.
* Budget R4: +-40 mV range and <= 2.5 mV step pad-referred = +-160 mV / 10 mV at this input.
* benches/slicer.sp (pad-referred at gain 4): range 53.9 / 62.6 / 46.4 mV, largest step
* 2.47 / 5.25 / 1.89 mV, code 32 / 32 / 33 nearest zero, monotonic; decision of 6 mV 475 /
* 658 / 349 ps; 411 / 344 / 465 fJ a decision at tt / ss_hot / ff_cold. Misses (doc/failures.rst):
* the step at ss_hot (the input pair compresses at the negative end, where vo sits 0.3 V below
* vr at a 1.29 V common mode) and the 200 ps decision at every corner (the trim's common-mode
* current and its 63 unit drains on each of io and ir slow the integration).
.subckt slicer vo vr clk t0 t1 t2 t3 t4 t5 q qb vdd vss
* --- StrongARM core ---------------------------------------------------------------------
* tail: W = 1. Range = trim current / input gm: with a W = 4 tail and W = 4 inputs the pair's
* gm (~10 mS) would need a 1.6 mA trim DAC for +-160 mV; at W = 1 / 1.5 a DAC of 63 units of
* ~20 uA reaches +216 / -250 mV at tt
XMt tail clk vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* input pair: W = 1.5: sigma(Vt) ~ 5 mV.um / sqrt(0.225 um2) = 10.5 mV a device, 15 mV for
* the pair = 3.7 mV pad-referred, inside the 6 mV sigma before trim; Cgs ~ 2 fF on vo and vr.
* Small inputs also keep the kickback small: vo (715 ohm) and vr (2.9 kohm with 450 fF) are not
* the same impedance, and a W = 4 pair showed an 84 mV threshold shift from it at this input
XMi1 io vo tail vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMi2 ir vr tail vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* cross-coupled latch: N W = 2, P W = 2 (W = 3 and 4 were tried: < 10% faster, more energy)
XMn1 xo xr io vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMn2 xr xo ir vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp1 xo xr vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMp2 xr xo vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reset: W = 1 on xo, xr; W = 3 on io, ir, which carry the trim units' drains: W = 1 left io
* and ir 0.16 V apart at the next rising edge (doc/failures.rst), W = 3 settles them in 300 ps
XMr1 xo clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr2 xr clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr3 io clk vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMr4 ir clk vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* --- offset trim ------------------------------------------------------------------------
* A binary-weighted current DAC on the integrating nodes: each side has 63 unit current
* sources (gate at vbt) from io (or ir) to its bit's switch; bit n enables 2^n units on io when
* it is 1 and 2^n units on ir when it is 0, so io and ir always draw 63 units between them and
* the differential trim current is i_u x (2 code - 63). The switches sit at the bottom (source
* near ground, full gate drive); the saturated units keep io and ir apart, and every unit's
* drain stays on its node whatever the code, so the code does not move capacitance between
* io and ir (doc/failures.rst: a shared split tail shorted io to ir; top switches starved the
* current and left only a capacitive imbalance of the wrong sign).
* Each unit has its own unit switch (m equal to the unit count), so every unit sees the same
* source degeneration: a first cut with one minimum switch under 2, 4, 8 units starved the
* larger bits (bit 1 weighed 1.7 LSB, doc/failures.rst).
* trim tail: W = 2, clocked like the main tail; pulls tt near ground at once, so the units'
* gate voltage sets their current (63 units of ~20 uA, 1.3 mA at most)
XMtt tt clk vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit bias: the trim must follow the input pair, whose strength rises with its common mode
* (vdd - 0.42 V from rx_ls) and with the fast corner: a fixed PMOS source gave 34 mV of range
* at ff_cold and 65 mV at ss_hot (doc/failures.rst). Ms senses vr (the pair's own common mode)
* with an nfet; its current, mirrored 1:1 by Mpd/Mpm, is Iref ~ 20 uA at tt (17 uA in a
* scratch .op at W = 0.42, scaled to W = 0.5) into one
* diode-connected unit, so i_u ~ Iref. Static: 2 x Iref x vdd ~ 70 uW at tt. Ms is static,
* so it puts only its gate capacitance (~0.3 fF) on vr
XMs pm vr vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpd pm pm vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMpm vbt pm vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMbd vbt vbt vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* vbt bypass 50 fF against the units' Cgs kick (the same for every code: it moves the trim's
* scale, never its balance)
XCbt vbt vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* bit 0: 1 unit(s) a side, each with its own unit switch
XCo0 io vbt no0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1
XSo0 no0 tbb0 tt vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1
XCr0 ir vbt nr0 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1
XSr0 nr0 tb0 tt vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=1
* bit 1: 2 unit(s) a side, each with its own unit switch
XCo1 io vbt no1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2
XSo1 no1 tbb1 tt vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2
XCr1 ir vbt nr1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2
XSr1 nr1 tb1 tt vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=2
* bit 2: 4 unit(s) a side, each with its own unit switch
XCo2 io vbt no2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4
XSo2 no2 tbb2 tt vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4
XCr2 ir vbt nr2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4
XSr2 nr2 tb2 tt vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=4
* bit 3: 8 unit(s) a side, each with its own unit switch
XCo3 io vbt no3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8
XSo3 no3 tbb3 tt vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8
XCr3 ir vbt nr3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8
XSr3 nr3 tb3 tt vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=8
* bit 4: 16 unit(s) a side, each with its own unit switch
XCo4 io vbt no4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16
XSo4 no4 tbb4 tt vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16
XCr4 ir vbt nr4 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16
XSr4 nr4 tb4 tt vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=16
* bit 5: 32 unit(s) a side, each with its own unit switch
XCo5 io vbt no5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=32
XSo5 no5 tbb5 tt vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=32
XCr5 ir vbt nr5 vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=32
XSr5 nr5 tb5 tt vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 m=32
* each trim bit through two equal inverters: tb drives the ir-side switches and tbb (= t) the
* io-side ones, so both sides' switch gates have the same driver and the same bounce when tt
* and the units' sources move; with io's gates on the bit inputs directly and ir's on an
* inverter, bits 3 and 4 weighed 0.35 and 0.65 LSB too much (doc/failures.rst)
XIp0 tb0 t0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIn0 tb0 t0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIp1 tb1 t1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIn1 tb1 t1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIp2 tb2 t2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIn2 tb2 t2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIp3 tb3 t3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIn3 tb3 t3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIp4 tb4 t4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIn4 tb4 t4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIp5 tb5 t5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIn5 tb5 t5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XJp0 tbb0 tb0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XJn0 tbb0 tb0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XJp1 tbb1 tb1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XJn1 tbb1 tb1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XJp2 tbb2 tb2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XJn2 tbb2 tb2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XJp3 tbb3 tb3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XJn3 tbb3 tb3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XJp4 tbb4 tb4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XJn4 tbb4 tb4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XJp5 tbb5 tb5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XJn5 tbb5 tb5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* --- output buffers and SR latch -----------------------------------------------------------
* xo and xr each drive one equal minimum inverter, never the latch itself: a NAND latch on
* xo/xr loads them with a capacitance that depends on the stored bit (Miller on the gate whose
* output is about to switch), which gave a threshold that depended on the previous decision
* (doc/failures.rst). The inverters' load depends only on the present decision, on both sides alike.
XBop so xo vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XBon so xo vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBrp sr xr vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XBrn sr xr vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* NOR latch: so = 1 (vo > vr) sets q; both low in reset hold it. N W = 1, series P W = 2
* (two in series at half the mobility): ~40 ps into a flop input
XA1n qb so vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA2n qb q vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XA1p na so vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XA2p qb q na vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB1n q sr vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB2n q qb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XB1p nb sr vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB2p q qb nb vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends slicer
