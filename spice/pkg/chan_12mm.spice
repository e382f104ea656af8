* chan_12mm.spice -- 12 mm package line between the two chiplets' pads: RLGC ladder with skin
* and dielectric loss. Ideal R, L, C only here: this is the package, not the IP.
* Targets (architecture.md): 50 ohm, ~75 ps, |S21| = 4.0 dB at 1 GHz in 50 ohm without pads.
* Line totals (tobra/channel.py, `python3 -m tobra.channel design`, which prints these values):
*   L = Z0 T = 3.75 nH and C = T / Z0 = 1.5 pF at 1 GHz (external part plus the rungs' share there)
*   series: R_dc 32.8 ohm + skin rungs giving Re Z - R_dc = 15 ohm x sqrt(f / 1 GHz), 0.2-12 GHz
*   shunt:  dielectric rungs giving G = 1.89 mS x f / 1 GHz (tan_d 0.2 at 1 GHz), 0.2-12 GHz
* A 75 ps line needs R(1 GHz) ~ 2 w L for 4 dB, so the line is resistive: R_dc is what is left of
* the 4 dB after the skin and dielectric parts (a fine-line trace, 2.7 ohm/mm). The skin part is
* held to 15 ohm because its internal inductance (~R / w) comes out of the 3.75 nH; the dielectric
* to tan_d 0.2 because its rungs' capacitance comes out of the 1.5 pF.
* ABCD of this ladder (design script): 4.00 dB at 1 GHz, 5.06 dB at 2 GHz, 11.3 dB at 10 GHz,
* 2.5 dB at DC; the ngspice figures are printed by benches/chan.sp.
.subckt chan_12mm in out gnd

* One pi section = 1/24 of the line: 3.1 ps, cutoff 1 / (pi 3.1 ps) ~ 100 GHz, 10x over 10 GHz;
* 24 sections keep the phase error at 10 GHz under 1%.
.subckt chan_sec a b gnd
* series: DC resistance, 1/24 of 32.8 ohm
Rdc a s1 1.366
* external inductance: 1/24 of (3.75 nH - the skin rungs' inductance at 1 GHz) = 70.1 pH
Lext s1 s2 70.13p
* skin rungs R || L, corners 0.098, 0.64, 2.5, 11.6 GHz: Re grows as sqrt(f) within 0.5%
Rsk1 s2 s3 0.3042
Lsk1 s2 s3 493.7p
Rsk2 s3 s4 0.3186
Lsk2 s3 s4 79.76p
Rsk3 s4 s5 0.6148
Lsk3 s4 s5 38.86p
Rsk4 s5 b 1.822
Lsk4 s5 b 25.09p
* shunt, half at each end of the section: 1/48 of C_ext 0.713 pF = 14.85 fF
Cea a gnd 14.85f
Ceb b gnd 14.85f
* dielectric rungs G-C in series, corners 0.15, 0.78, 3.1, 15.7 GHz: G grows as f within 0.6%
Rda1 a da1 1.137e5
Cda1 da1 gnd 9.131f
Rda2 a da2 3.686e4
Cda2 da2 gnd 5.529f
Rda3 a da3 9366
Cda3 da3 gnd 5.529f
Rda4 a da4 1113
Cda4 da4 gnd 9.131f
Rdb1 b db1 1.137e5
Cdb1 db1 gnd 9.131f
Rdb2 b db2 3.686e4
Cdb2 db2 gnd 5.529f
Rdb3 b db3 9366
Cdb3 db3 gnd 5.529f
Rdb4 b db4 1113
Cdb4 db4 gnd 9.131f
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
