* pad_esd.spice -- die-to-die signal pad: dual ESD clamps and pad metal, 200 fF at 0 V.
* One per lane end (TX pad after grs_driver, RX pad before rx_term / rx_ls).
* Budget (architecture.md): pad and ESD 200 fF at 0 V bias, part of the 280 fF (<= 330 fF worst)
* at the RX pad. Die-to-die pads carry a reduced ESD target, so the clamps are sized by the
* capacitance budget; no ESD event is simulated here and no rating is claimed.
* Bench chan at tt (pad_c_0v_ff, pad_c_m250mv_ff), first lane with thin-oxide clamps of the same
* geometry: 192 fF at 0 V with Cw_pad's 62 fF, 261 fF at -0.25 V, where Mn's drain junction is
* forward biased. A scratch .ac at tt gave the same 130 fF of clamp junctions at 0 V for the thin
* (94 + 36 fF) and the thick-oxide devices (75 + 55 fF).
* The GRS line swings to -0.25 V: Mn's drain junction (N+/p-well) is then forward biased by
* 0.25 V and leaks from vss into the pad only while the pad is low; Mp's is reverse biased by
* >= 1.8 V.
* Gate oxide (review D3): Mp's gate is at vdd and its drain at the pad, so a pad at -0.25 V puts
* vdd + 0.25 V = 2.14 V across its gate-drain overlap at ff_cold, over the 1.95 V of the 1.8 V
* devices. Both clamps are therefore the kit's 5 V thick-oxide devices (g5v0d10v5, L >= 0.5),
* whose oxide holds 5.5 V; benches/txdrv.sp prints their largest gate voltage as vgox_thick_max_v.
.subckt pad_esd pad vdd vss
* The clamps are the kit's N+/p-well and P+/n-well junctions drawn as the drains of gate-off MOS
* devices (a grounded-gate nfet to vss, a gate-to-vdd pfet to vdd: the usual ggNMOS/gdPMOS pad
* clamp), so BSIM4's junction model carries them. The kit's diode cells diode_pw2nd_05v5 and
* diode_pd2nw_05v5 of the same area stop ngspice's transient in the lane deck ("timestep too
* small" at the pads within 2 ns, with trapezoidal or Gear, SPARSE or KLU, rshunt): see
* doc/failures.rst and the pending row pad_esd_kit_diodes.
* Mn: 16 fingers of 9 um, L = 0.5 (the thick-oxide minimum; ESD devices take a long channel),
* drain stripes 8 x 9 x 0.29 um: with Mp, 130 fF of the 200 fF budget at 0 V, Cw_pad the rest
XMn pad vss vss vss sky130_fd_pr__nfet_g5v0d10v5 W=144 L=0.5 nf=16 ad=20.88 as=23.49 pd=148.6 ps=167.2
* Mp: the same geometry to vdd, reverse biased by 1.8 V at a 0 V pad; equal stripes give equal
* current in either polarity of a discharge
XMp pad vdd vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=144 L=0.5 nf=16 ad=20.88 as=23.49 pd=148.6 ps=167.2
* pad metal: 60 x 60 um met5 pad over substrate, 3600 um2 x 6.32 aF/um2 + 240 um x 38.85 aF/um
* (the kit's magic tech file) = 32 fF, plus via stack and ~50 um met3 route to the clamps ~30 fF
Cw_pad pad vss 62f
.ends pad_esd
