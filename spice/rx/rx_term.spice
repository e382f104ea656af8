* rx_term.spice -- receiver termination: res_high_po from the pad to ground.
* The pad sees this in parallel with rx_ls's common-gate input (about 1/(gm+gmb) = 180 ohm at
* tt, scratch .op): 69 ohm || 180 ohm = 50 ohm at tt (benches/rx_ls.sp prints rxls.rin_ohm).
* Eight parallel segments, not one short resistor: each res_high_po has a head of about
* 346 ohm.um / (w + 0.16) (115 ohm at w = 2.85 um), so a single 69 ohm resistor would be mostly
* head. Each segment is 552 ohm (115 ohm head + 437 ohm body), and the body (325 ohm/sq) is the
* larger part, so the spread is mostly the body's, which rx_ls's constant-gm bias also follows.
* Parasitic: the kit's poly-to-substrate capacitance of the eight segments, ~6 fF at the pad end.
.subckt rx_term pad vss
* 8 x 552 ohm = 69 ohm; w = 2.85 um (a standard res_high_po width), l = 3.59 um of body
XRt pad vss vss sky130_fd_pr__res_high_po w=2.85 l=3.59 m=8
.ends rx_term
