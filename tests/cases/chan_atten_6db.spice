* chan_atten_6db.spice -- known-answer case for tobra/channel.py: matched pi attenuator in 50 ohm,
* K = 2: shunt Z0 (K+1)/(K-1) = 150 ohm, series Z0 (K^2-1)/(2K) = 37.5 ohm; S21 = S12 = +0.5,
* S11 = S22 = 0, DC transmission 0.5.
.subckt atten_6db in out gnd
Rsh1 in gnd 150
Rser in out 37.5
Rsh2 out gnd 150
.ends atten_6db
