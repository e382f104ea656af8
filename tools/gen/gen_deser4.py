#!/usr/bin/env python3
"""Writes spice/rx/deser4.spice: the 1:4 deserialiser (shift register and parallel register).

The header comments and the section comments (the reasons for the sizes) are the templates
below; the device lines come from the cell templates of tgcells.py.

    python3 tools/gen/gen_deser4.py              rewrite spice/rx/deser4.spice in place
    python3 tools/gen/gen_deser4.py --out DIR    write DIR/spice/rx/deser4.spice
    python3 tools/gen/gen_deser4.py --stdout     print it
"""
from __future__ import annotations

import sys

from genlib import main, note, under_title
from tgcells import flop, inv, tg

OUT = "spice/rx/deser4.spice"

HEADER = """\
* deser4.spice -- 1:4 deserialiser: shift register on ck rise and a parallel register loaded
* at a ck rise where ld is high. One per slicer (even and odd), both on CKd (R1).
* Shift: s0 <- q, s1 <- s0, s2 <- s1, s3 <- s2 on every ck rise. Load: at a ck rise with ld high,
* d0 <- s3 (oldest) .. d3 <- s0 (newest): the four bits taken at the four rises before it.
* Otherwise d0..d3 hold (the load mux feeds each output back to its own flop).
* Timing: q from a slicer changes ~150 ps after its clock edge (even: CKd rise, odd: CKd fall),
* so the shift flops see >= 350 ps of setup and ~100 ps of hold after the clock insertion.
* ld comes from a deser_ld flop on the same ck and two inverters: it changes ~150 ps after a
* rise at tt, later than the one-inverter clock insertion here (~25 ps), so its hold holds.
* Flops: transmission-gate master-slave, master open while ck low; unit n 0.5 / p 1.0 um
* (p:n 2:1 for equal edges), TGs n 0.5 / p 0.5 um, keepers minimum (0.42 / 0.84 um). Every
* internal node is < 5 fF, ~25 ps a stage at tt: clock-to-d ~120 ps at tt, far inside 1 ns.
* Outputs d0..d3 drive the RTL gear's input flop and ~50 um of wire (~15 fF): n 0.75 / p 1.5.
* L = 0.15 um throughout; ad=as=W*0.29, pd=ps=2*(W+0.29) (nf=1).
.subckt deser4 q ck ld d0 d1 d2 d3 vdd vss
*
* ===== local clock: the TGs take ck itself and ckb = NOT(ck), one 2x unit inverter for 16 TG
*       gates (~12 fF), ~25 ps at tt: one stage of clock insertion, not two, so the flops
*       close well inside the slicer's clock-to-q (hold) at every corner"""


def deser4() -> str:
    o = [HEADER]
    o += inv("XCK1", "ckb", "ck", 1.0, 2.0)
    o.append("* ===== ldb = NOT(ld) for the load muxes (4 TG pairs, ~4 fF): unit size")
    o += inv("XLD1", "ldb", "ld")
    o.append("*\n* ===== shift register on ck rise: s0..s3 (unit flops)")
    for k, src in enumerate(("q", "s0", "s1", "s2")):
        o.append("* --- s%d <- %s" % (k, src))
        o += flop("S%d" % k, src, "s%d" % k, "ck", "ckb")
    o.append("*\n* ===== parallel register: dk <- ld ? s(3-k) : dk on ck rise; the load mux is a TG pair into")
    o.append("*       the master TG (two TGs in series, ~40 ps at tt, far inside the 1 ns period)")
    for k in range(4):
        src = "s%d" % (3 - k)
        o.append("* --- d%d: load %s (%s bit of the four)" % (k, src, ("oldest", "second", "third", "newest")[k]))
        o += tg("XP%dl" % k, src, "p%dd" % k, "ld", "ldb")
        o += tg("XP%dh" % k, "d%d" % k, "p%dd" % k, "ldb", "ld", 0.42, 0.42)
        o += flop("P%d" % k, "p%dd" % k, "d%d" % k, "ck", "ckb", 0.75, 1.5)
    o.append(".ends deser4")
    return under_title("\n".join(o) + "\n", note("gen_deser4.py"))


if __name__ == "__main__":
    sys.exit(main(__doc__.splitlines()[0], {OUT: deser4}))
