* chan_stress.spice -- stress channel for the model bench: a 12 mm, 50 ohm, ~75 ps package line
* of the same 4.0 dB at 1 GHz as chan_12mm whose loss rises with frequency. Ideal R, L, C only:
* it is the package, not the IP. The lane's channel stays chan_12mm; this line is run by the
* model bench beside it, and its figures are reported with no limit.
*
* Design followed: the first ladder's loss split, from `python3 -m tobra.channel stress-design`
* (tobra/channel.py: ladder_from_split, stress_design), values typed in below:
*   L = Z0 T = 3.75 nH and C = T / Z0 = 1.5 pF at 1 GHz (external part plus the rungs' share there)
*   skin:       rungs giving Re Z - R_dc = 15 ohm x sqrt(f / 1 GHz) within 0.43% over 0.2-12 GHz;
*               their inductance at 1 GHz, 2.07 nH, comes out of the 3.75 nH: L_ext = 1.683 nH
*   dielectric: rungs giving G = 1.89 mS x f / 1 GHz (tan(delta) 0.2) within 0.6%; their
*               capacitance at 1 GHz comes out of the 1.5 pF: C_ext = 0.713 pF
*   R_dc:       the rest of the 4.0 dB at 1 GHz, 32.79 ohm (2.7 ohm/mm)
* Skin is held to 15 ohm and tan(delta) to 0.2 so that L_ext and C_ext stay positive: a 75 ps
* line needs R(1 GHz) ~ 2 w L for 4 dB, and more skin would bring more internal inductance
* than Z0 T holds. It stands for no stated trace: a steeper line than the lane's, no more.
* Loss in 50 ohm, ngspice .ac and .op of this netlist (python3 -m tobra.channel stress):
*   2.46 dB at DC, 4.00 dB at 1 GHz, 5.06 dB at 2 GHz, 7.80 dB at 5 GHz, 11.34 dB at 10 GHz;
*   |S11| 11.5 dB at 1 GHz (chan_12mm: 3.89 dB at DC, 4.00 at 1 GHz, 4.23 at 2 GHz)
.subckt chan_stress in out gnd

* One pi section = 1/24 of the line: 3.1 ps, cutoff 1 / (pi 3.1 ps) ~ 100 GHz, 10x over 10 GHz
.subckt chan_stress_sec a b gnd
* series: DC resistance, 1/24 of 32.79 ohm
Rdc a s1 1.3662
* external inductance: 1/24 of 1.683 nH (3.75 nH less the skin rungs' 2.07 nH at 1 GHz)
Lext s1 s2 70.132p
* skin rungs R || L, corners 0.098, 0.64, 2.5, 11.6 GHz: Re grows as sqrt(f) within 0.43%
Rsk1 s2 s3 0.30419
Lsk1 s2 s3 493.68p
Rsk2 s3 s4 0.31855
Lsk2 s3 s4 79.756p
Rsk3 s4 s5 0.61483
Lsk3 s4 s5 38.857p
Rsk4 s5 b 1.8215
Lsk4 s5 b 25.085p
* shunt, half at each end of the section: 1/48 of C_ext 0.713 pF = 14.85 fF
Cea a gnd 14.852f
Ceb b gnd 14.852f
* dielectric rungs G-C in series, half at each end, corners 0.15, 0.78, 3.1, 15.7 GHz: G grows
* as f within 0.6%
Rda1 a da1 1.1368e5
Cda1 da1 gnd 9.1312f
Rda2 a da2 36858
Cda2 da2 gnd 5.5292f
Rda3 a da3 9366.2
Cda3 da3 gnd 5.5292f
Rda4 a da4 1113.4
Cda4 da4 gnd 9.1312f
Rdb1 b db1 1.1368e5
Cdb1 db1 gnd 9.1312f
Rdb2 b db2 36858
Cdb2 db2 gnd 5.5292f
Rdb3 b db3 9366.2
Cdb3 db3 gnd 5.5292f
Rdb4 b db4 1113.4
Cdb4 db4 gnd 9.1312f
.ends chan_stress_sec

X1 in n1 gnd chan_stress_sec
X2 n1 n2 gnd chan_stress_sec
X3 n2 n3 gnd chan_stress_sec
X4 n3 n4 gnd chan_stress_sec
X5 n4 n5 gnd chan_stress_sec
X6 n5 n6 gnd chan_stress_sec
X7 n6 n7 gnd chan_stress_sec
X8 n7 n8 gnd chan_stress_sec
X9 n8 n9 gnd chan_stress_sec
X10 n9 n10 gnd chan_stress_sec
X11 n10 n11 gnd chan_stress_sec
X12 n11 n12 gnd chan_stress_sec
X13 n12 n13 gnd chan_stress_sec
X14 n13 n14 gnd chan_stress_sec
X15 n14 n15 gnd chan_stress_sec
X16 n15 n16 gnd chan_stress_sec
X17 n16 n17 gnd chan_stress_sec
X18 n17 n18 gnd chan_stress_sec
X19 n18 n19 gnd chan_stress_sec
X20 n19 n20 gnd chan_stress_sec
X21 n20 n21 gnd chan_stress_sec
X22 n21 n22 gnd chan_stress_sec
X23 n22 n23 gnd chan_stress_sec
X24 n23 out gnd chan_stress_sec
.ends chan_stress
