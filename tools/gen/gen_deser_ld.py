#!/usr/bin/env python3
"""Writes spice/rx/deser_ld.spice: the load pulse of one bit's two deser4 (review finding R1).

The header comments and the section comments (the reasons for the sizes) are the templates
below; the device lines come from the cell templates of tgcells.py, plus the long-channel
inverters of the ck250 delay (dly() here).

    python3 tools/gen/gen_deser_ld.py              rewrite spice/rx/deser_ld.spice in place
    python3 tools/gen/gen_deser_ld.py --out DIR    write DIR/spice/rx/deser_ld.spice
    python3 tools/gen/gen_deser_ld.py --stdout     print it
"""
from __future__ import annotations

import sys

from genlib import main, note, under_title
from tgcells import dev, inv, nand3, nor2, rflop

OUT = "spice/rx/deser_ld.spice"

HEADER = """\
* deser_ld.spice -- load pulse for one bit's two deser4 (review finding R1).
* ld is high for one ck (CKd) period in four. A 2-flop Johnson counter (g1 g0: 00 01 11 10)
* counts ck rises; ld <- (g1 g0 = 01) is registered, so ld is a clean flop output.
* While align is high, a ck flop f1 samples ck250 (delayed, below), f2 gives it one more ck
* period (1 ns) to resolve, and f3 marks its rise: at the ck rise after f2 first sees ck250
* high (f2 & !f3 & align), the counter is loaded with 00. Then ld is high in the fourth period
* after f1's sampling edge t1 and the deser4 outputs change at t1 + 5 ns + t_cq, that is
* t1 + 1 ns + t_cq modulo the 4 ns word, for any phase of ck against ck250.
* While align is low the counter runs free and holds its phase: a drift of ck across the ck250
* edge after training moves the sampled edge of f1 but not ld.
* Word-change window (interfaces.rst: 1.0 to 3.2 ns after the ck250 rise): with t1 - T in
* (d, d + 1 ns], d the delay of ck250 to f1 plus f1's setup, the outputs change at
* T + (1 + d + t_cq, 2 + d + t_cq], t_cq ~0.15 ns (local ck to deser4 output) at tt. ck250 is
* delayed ~0.3 ns at tt (below) to centre that window in 1.0-3.2 ns with room for a +-150 ps
* drift of CKd after training at every corner. Bench deser (three phases and the drift):
* 1.76-2.52 ns at tt, 1.65-2.68 ns at ss_hot, 1.34-2.39 ns at ff_cold (the +-150 ps is the
* skew to win back a bit, architecture.md).
* rst (active high, asynchronous) clears every flop: g = 00, ld = 0, f1..f3 = 0.
* Flops: TG master-slave, master open while ck low; the master output is a NAND with rstb and
* the slave output a NOR with rst. Unit n 0.5 / p 1.0 um (p:n 2:1), series devices 2x, TGs
* n 0.5 / p 0.5, keepers minimum. L = 0.15 um except the delay. ad=as=W*0.29, pd=ps=2*(W+0.29).
.subckt deser_ld ck ck250 rst align ld vdd vss
*
* ===== local clock: ckb = NOT(ck), ckt = NOT(ckb); 6 flops, ~24 TG gates (~15 fF): 2x unit"""


def dly(name: str, o: str, i: str) -> list[str]:
    """Long-channel (L = 0.4 um) minimum inverter of the ck250 delay."""
    return [dev(name + "n", o, i, "vss", "n", 0.42).replace("L=0.15", "L=0.4"),
            dev(name + "p", o, i, "vdd", "p", 0.84).replace("L=0.15", "L=0.4")]


def deser_ld() -> str:
    o = [HEADER]
    o += inv("XCK1", "ckb", "ck", 1.0, 2.0)
    o += inv("XCK2", "ckt", "ckb", 1.0, 2.0)
    o.append("* ===== rstb = NOT(rst): static, unit size")
    o += inv("XR1", "rstb", "rst")
    o.append("* ===== ck250 delay: two long-channel inverters (n 0.42 / p 0.84, L 0.4 um, ~120 ps each at tt)")
    o.append("*       then two unit inverters that square the edge for f1 (a 170 ps slew at ss_hot gave f1")
    o.append("*       a > 140 ps setup); ~0.3 ns in all at tt. The first is this bit's ck250 spine load (~4.3 fF)")
    o += dly("XD1", "c25a", "ck250")
    o += dly("XD2", "c25b", "c25a")
    o += inv("XD3", "c25c", "c25b")
    o += inv("XD4", "c25d", "c25c")
    o.append("*\n* ===== f1: samples the delayed ck250 on ck rise (may go metastable); f2: one more ck period")
    o.append("*       to resolve (1 ns, many tens of the ~30 ps loop time constant); f3: f2 one period later")
    o += rflop("F1", "c25d", "f1", "ckt", "ckb")
    o += rflop("F2", "f1", "f2", "ckt", "ckb")
    o += rflop("F3", "f2", "f3", "ckt", "ckb")
    o.append("* ===== load = f2 & !f3 & align; loadb = NAND3(f2, f3b, align) (series n 1.5 um = 3x unit),")
    o.append("*       eload = NOT(loadb)")
    o += inv("XE1", "f3b", "f3")
    o += nand3("XE2", "loadb", "f2", "f3b", "align")
    o += inv("XE3", "eload", "loadb")
    o.append("*\n* ===== Johnson counter: g0 <- NOR(g1, eload), g1 <- NOR(g0b, eload); runs 00 01 11 10, and")
    o.append("*       eload sets 00. NOR2: parallel n unit, series p 2x unit (2.0 um)")
    o += inv("XG1", "g0b", "g0")
    o += nor2("XG2", "g0n", "g1", "eload")
    o += nor2("XG3", "g1n", "g0b", "eload")
    o += rflop("G0", "g0n", "g0", "ckt", "ckb")
    o += rflop("G1", "g1n", "g1", "ckt", "ckb")
    o.append("*\n* ===== ld <- (g1 g0 = 01) = NOR(g1, g0b), registered, then two inverters that drive the two")
    o.append("*       deser4 ld inputs (~10 fF each: 8 TG gates and an inverter) plus ~20 um of wire (~4 fF):")
    o.append("*       the second 3x unit, ~30 ps at tt; the ~60 ps they add also widens deser4's ld hold")
    o += nor2("XL1", "ldn", "g1", "g0b")
    o += rflop("L0", "ldn", "ldq", "ckt", "ckb")
    o += inv("XL2", "ldi", "ldq")
    o += inv("XL3", "ld", "ldi", 1.5, 3.0)
    o.append(".ends deser_ld")
    return under_title("\n".join(o) + "\n", note("gen_deser_ld.py"))


if __name__ == "__main__":
    sys.exit(main(__doc__.splitlines()[0], {OUT: deser_ld}))
