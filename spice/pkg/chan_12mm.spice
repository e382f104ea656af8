* chan_12mm.spice -- 12 mm package line between the two chiplets' pads: RLGC ladder with skin
* and dielectric loss. Ideal R, L, C only here: this is the package, not the IP.
* Targets (architecture.md): 50 ohm, ~75 ps, |S21| = 4.0 dB at 1 GHz in 50 ohm without pads.
*
* The trace it stands for (review D8): a fine-line copper redistribution trace, 1.82 um wide and
* 2.0 um thick, 12 mm long, embedded in a build-up dielectric of eps_r 3.5 and tan(delta) 0.01
* at 1 GHz (package build-up films: 0.004-0.02), over its ground plane. Plated copper, no
* roughness factor: its roughness lies well under the skin depth. Arithmetic:
*   delay: embedded, eps_eff = eps_r = 3.5: T = l sqrt(eps_r) / c = 12 mm x 1.871 / 0.2998 mm/ps
*          = 74.9 ps; L = Z0 T = 3.75 nH, C = T / Z0 = 1.5 pF at 1 GHz (50 ohm lossless)
*   height: 50 ohm = 60 / sqrt(eps_r) x ln(5.98 h / (0.8 w + t)) (IPC-2141 embedded microstrip,
*          rough for a trace as thick as it is wide) puts the plane h = 2.75 um below it
*   R_dc = rho l / (w t) = 1.72e-8 ohm m x 12 mm / (1.824 um x 2.0 um) = 56.6 ohm (4.7 ohm/mm):
*          for 4 dB at 1 GHz a 75 ps line needs R(1 GHz) ~ 2-2.5 w L, and a 2 um trace meets it
*          only this narrow; the width is what tobra/channel.py solves for 4.00 dB
*   skin:  the trace as a slab fed from both faces (edges neglected): Z_i = R_dc x coth x,
*          x^2 = j w tau, tau = mu0 (t/2)^2 / rho = 73.1 ps. Exactly R_dc in series with rungs
*          R_n || L_n, R_n = 2 R_dc, corners f_n = n^2 pi / (2 tau) = 21.5, 86, 194, 344 GHz
*          (four kept). The skin depth at 1 GHz, sqrt(rho / (pi f mu0)) = 2.09 um, exceeds
*          t/2, so Re Z_i is 56.8 ohm at 1 GHz, 62.9 at 5 GHz, 78.7 at 10 GHz: the loss is
*          nearly flat (3.89 dB at DC). The four rungs' inductance at 1 GHz, 1.19 nH (of the
*          slab's internal R_dc tau / 3 = 1.38 nH; the rest stays in L_ext), comes out of the
*          3.75 nH: L_ext = 2.56 nH.
*   dielectric: G(1 GHz) = tan(delta) w C = 0.01 x 2 pi 1 GHz x 1.5 pF = 94.4 uS, G growing as
*          f (rungs G-C, corners 0.15, 0.78, 3.1, 15.7 GHz, within 0.6% over 0.2-12 GHz): 0.03 dB
*          at 1 GHz; their capacitance comes out of the 1.5 pF: C_ext = 1.461 pF.
* Values from `python3 -m tobra.channel design` (tobra/channel.py), typed in below. Its ABCD
* cascade: 4.00 dB at 1 GHz, 4.23 dB at 2 GHz, 5.26 dB at 5 GHz, 6.99 dB at 10 GHz, 3.89 dB at
* DC. Bench chan at tt (ngspice .ac of this netlist): 4.00 dB at 1 GHz, 4.23 dB at 2 GHz, group
* delay 79.1 ps and |S11| 9.2 dB at 1 GHz (R(1 GHz) = 2.4 w L: the line is far from its lossless
* 50 ohm), 4.09 dB at 1 GHz between two pad_esd.
.subckt chan_12mm in out gnd

* One pi section = 1/24 of the line: 3.1 ps, cutoff 1 / (pi 3.1 ps) ~ 100 GHz, 10x over 10 GHz;
* 24 sections keep the phase error at 10 GHz under 1%.
.subckt chan_sec a b gnd
* series: DC resistance, 1/24 of 56.57 ohm
Rdc a s1 2.357
* external inductance: 1/24 of 2.560 nH (3.75 nH less the slab's internal inductance)
Lext s1 s2 106.65p
* skin rungs R || L of the slab: R = 2 R_dc / 24 each, L = R / (2 pi f_n), corners 21.5, 86,
* 193.5, 344 GHz
Rsk1 s2 s3 4.714
Lsk1 s2 s3 34.896p
Rsk2 s3 s4 4.714
Lsk2 s3 s4 8.7239p
Rsk3 s4 s5 4.714
Lsk3 s4 s5 3.8773p
Rsk4 s5 b 4.714
Lsk4 s5 b 2.181p
* shunt, half at each end of the section: 1/48 of C_ext 1.461 pF = 30.43 fF
Cea a gnd 30.43f
Ceb b gnd 30.43f
* dielectric rungs G-C in series, half at each end, corners 0.15, 0.78, 3.1, 15.7 GHz: G grows
* as f within 0.6%
Rda1 a da1 2.2737e6
Cda1 da1 gnd 0.45656f
Rda2 a da2 7.3716e5
Cda2 da2 gnd 0.27646f
Rda3 a da3 1.8732e5
Cda3 da3 gnd 0.27646f
Rda4 a da4 22269
Cda4 da4 gnd 0.45656f
Rdb1 b db1 2.2737e6
Cdb1 db1 gnd 0.45656f
Rdb2 b db2 7.3716e5
Cdb2 db2 gnd 0.27646f
Rdb3 b db3 1.8732e5
Cdb3 db3 gnd 0.27646f
Rdb4 b db4 22269
Cdb4 db4 gnd 0.45656f
.ends chan_sec

X1 in n1 gnd chan_sec
X2 n1 n2 gnd chan_sec
X3 n2 n3 gnd chan_sec
X4 n3 n4 gnd chan_sec
X5 n4 n5 gnd chan_sec
X6 n5 n6 gnd chan_sec
X7 n6 n7 gnd chan_sec
X8 n7 n8 gnd chan_sec
X9 n8 n9 gnd chan_sec
X10 n9 n10 gnd chan_sec
X11 n10 n11 gnd chan_sec
X12 n11 n12 gnd chan_sec
X13 n12 n13 gnd chan_sec
X14 n13 n14 gnd chan_sec
X15 n14 n15 gnd chan_sec
X16 n15 n16 gnd chan_sec
X17 n16 n17 gnd chan_sec
X18 n17 n18 gnd chan_sec
X19 n18 n19 gnd chan_sec
X20 n19 n20 gnd chan_sec
X21 n20 n21 gnd chan_sec
X22 n21 n22 gnd chan_sec
X23 n22 n23 gnd chan_sec
X24 n23 out gnd chan_sec
.ends chan_12mm
