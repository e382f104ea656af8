* chan_lpad_50.spice -- known-answer case for tobra/channel.py: 50 ohm in series from port 1, then
* 50 ohm to ground at port 2. In 50 ohm: Zin1 = 50 + 50||50 = 75 -> S11 = +0.2;
* Zin2 = 50 || 100 = 33.3 -> S22 = -0.2; S21 = S12 = 0.4 (v1 = 0.6 of the EMF, v2 = v1 / 3).
.subckt lpad_50 in out gnd
Rser in out 50
Rsh out gnd 50
.ends lpad_50
