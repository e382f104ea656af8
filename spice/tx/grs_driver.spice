* grs_driver.spice -- GRS ping-pong flying-capacitor driver, launches +-125 mV about ground.
* Two MIM caps, A and B (one subcircuit gd_cap each). While one drives the line the other
* recharges to vgrs (0.25 V):
*   charge:  top to vgrs (tv), bottom to ground (bg)
*   send 1:  top to line (tl), bottom to ground (bg)  -> line side at +vgrs
*   send 0:  bottom to line (bl), top to ground (tg)  -> line side at -vgrs
* The line side goes to the pad through Rs (res_high_po segments in parallel). Rs + switches = 50 ohm
* at tt, so the launch into a 50 ohm line is vgrs/2 = 125 mV. Every switch is an nfet: the plates
* and the line side reach -0.25 V. Gates come from grs_predrv (gbl from its lowered rail vddl).
* Switch Ron from scratch .op at tt (nfet_01v8, L = 0.15, 10 mV across): 760 ohm um with its gate at
* vdd and source at 0; 910 ohm um at source vgrs (tv); 825 ohm um at source +0.13 V (tl).
* Budget (architecture.md): charge path tv + bg <= 6 ohm at tt (<= 9.7 at ss_hot); droop
* 2.5 mA x 500 ps / 30 pF = 42 mV on the cap. Output impedance while running (review R6):
* Rs + Rsw + T/(2 C_fly) = 36 + 10 + 500 ps / 65 pF ~ 54 ohm at tt (benches/txrl.sp measures it).

* ---- one flying cap and its five switches. Junctions: nf fingers of 5 um, nf/2 drain strips and
* nf/2 + 1 source strips 0.29 um long (source strips on the supply side: vgrs, vss, or the cap
* plate for the two line switches)
.subckt gd_cap gtv gbg gtl gtg gbl vgrs drv vss
* C_fly: 18 x 30x30 um cap_mim_m3_1 = 18 x 1.82 pF = 32.7 pF (>= 30 pF; 29 pF at the low cap
* corner, -11%). c0 = top plate (capm), c1 = bottom plate (met3)
XC top bot sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=18
* tv: 300 um -> 3.0 ohm at tt (910 ohm um); with bg, 5.5 ohm charge path <= 6
XMtv top gtv vgrs vss sky130_fd_pr__nfet_01v8 W=300 L=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=328
* bg: 300 um -> 2.5 ohm at tt (760 ohm um); in the charge path and the send-1 path
XMbg bot gbg vss vss sky130_fd_pr__nfet_01v8 W=300 L=0.15 nf=60 ad=43.5 as=44.95 pd=317.4 ps=328
* tl: 110 um -> 7.5 ohm at tt (825 ohm um); tl + bg = 10 ohm
XMtl top gtl drv vss sky130_fd_pr__nfet_01v8 W=110 L=0.15 nf=22 ad=15.95 as=17.4 pd=116.4 ps=127
* tg: 200 um -> 3.8 ohm at tt; tg + bl = 10 ohm, as tl + bg
XMtg top gtg vss vss sky130_fd_pr__nfet_01v8 W=200 L=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2
* bl: 140 um -> ~6.2 ohm at tt: gate at vddl (~1.4 V), source at -0.2 V
XMbl bot gbl drv vss sky130_fd_pr__nfet_01v8 W=140 L=0.15 nf=28 ad=20.3 as=21.75 pd=148.1 ps=158.7
Cw_bot bot vss 250f $ met3 bottom plate, 16200 um2 over field at ~13 aF/um2 plus fringe
Cw_top top vss 60f $ met4 strap over the top plate and ~100 um to the switches
.ends gd_cap

.subckt grs_driver gtv_a gbg_a gtl_a gtg_a gbl_a gtv_b gbg_b gtl_b gtg_b gbl_b vgrs pad vss
Xa gtv_a gbg_a gtl_a gtg_a gbl_a vgrs drv vss gd_cap
Xb gtv_b gbg_b gtl_b gtg_b gbl_b vgrs drv vss gd_cap
*
* ---- Rs: 7 res_high_po segments 5.73 x 3.2 um in parallel = 36.3 ohm at tt (one segment
* 254 ohm by scratch .op; head ~59 ohm = 23%); 43.1 at ss_hot, 30.5 at ff_cold. The first lane's
* txdrv bench at tt (schematic) read 36.7 ohm here and 10.4 ohm of switches (tl 8.0 + bg 2.4
* mid-UI): 47 ohm, the other ~3 ohm left for the wiring of the switch array to the caps once it is
* drawn (estimate).
XRs drv pad vss sky130_fd_pr__res_high_po W=5.73 L=3.2 m=7
Cw_drv drv vss 40f $ line-side bus: four drive switches to Rs, ~200 um of met3 at 0.2 fF/um
.ends grs_driver
