#!/usr/bin/env python3
"""Writes spice/clk/dly_line.spice: the per-bit clock delay line (inverter chain with 6-bit
switched MOS-capacitor loads).

The 63 unit cells and their placement on the 16 loaded nodes (PLACE) are regular and made
here; the rest, with the reasons for the sizes, is typed in below. Sizes are in P.

    python3 tools/gen/gen_dly_line.py              rewrite spice/clk/dly_line.spice in place
    python3 tools/gen/gen_dly_line.py --out DIR    write DIR/spice/clk/dly_line.spice
    python3 tools/gen/gen_dly_line.py --stdout     print it
"""
from __future__ import annotations

import sys

from genlib import main, note, under_title

OUT = "spice/clk/dly_line.spice"

# WN/WP chain inverters; WSW unit switch; WC/LC unit MOS cap; B2N/B2P outb driver; TGN outb pass
# gate nfet (pfet 2x); HB the LSB's half-cell cap width (um)
P = dict(WN=1.0, WP=2.0, WSW=0.84, WC=1.0, LC=1.0, B2N=0.8, B2P=1.8, TGN=1.0, HB=0.6)

# unit cells per loaded node d1..d16: b5 two on every node, b4 one on every node,
# b3 on 2 3 6 7 10 11 14 15, b2 on 4 5 12 13, b1 on 8 9, b0 as two half cells (W/2) on 1 (rising)
# and 16 (falling)
PLACE = {k: [5, 5, 4] for k in range(1, 17)}
for _k in (2, 3, 6, 7, 10, 11, 14, 15):
    PLACE[_k].append(3)
for _k in (4, 5, 12, 13):
    PLACE[_k].append(2)
for _k in (8, 9):
    PLACE[_k].append(1)
PLACE[1].append(0)
PLACE[16].append(0)
assert sum(len(v) for v in PLACE.values()) == 64

HEADER = """\
* dly_line.spice -- per-bit clock delay line: inverter chain with 6-bit switched MOS-capacitor loads.
* in: the CK1G spine from clk_amp. out (CKd) and outb (CKdb) follow in after a delay that grows by
* one step per code (c5..c0 binary, c0 the LSB, static 0/vdd levels); code 0 the shortest.
* Budget (architecture.md, R3): range >= 850 ps at ff_cold (~1100 ps at tt), step <= 28 ps at
* ss_hot (~18 ps at tt), monotonic; ~1.5 pJ/bit = 3 mW a bit at 2 Gb/s.
* Structure: a small input inverter (one of 8 on the spine), 16 identical loaded inverters L1..L16
* (nodes d1..d16), an unloaded stage L17, then out (2 inverters, tapered) and outb (a pass gate
* in place of one inverter, then 1 inverter), with weak cross-coupled inverters on out/outb.
* Unit cell: an nfet switch (gate = code bit) from a chain node to the gate of a pfet MOS capacitor
* whose source, drain and body sit at vdd. The nfet passes 0 to ~1.2 V, where the pfet stays in
* inversion (Vgs -1.8 to -0.6 V), so the unit is near Cox*W*L over the swing it sees.
* Because the switch stops near 1.2 V, a cell delays a rising node's vdd/2 crossing ~2-3x more
* than a falling node's. So every bit has as many cells on rising as on falling nodes (odd nodes
* rise when in rises): b5 two cells on every node, b4 one on every node, b3 on d2 d3 d6 d7 d10 d11
* d14 d15, b2 on d4 d5 d12 d13, b1 on d8 d9, and b0 is two half cells on d1 and d16 (see there). Each
* node carries 3 to 4 cells (equal load per stage, no slew build-up). The cells of b1..b5 are
* identical, so their binary weights hold in the schematic; b0's half cells are sized to the mean step.
* What the 64 codes cost: code 63 adds ~0.5 pF of switched load, ~1 mW at 1 GHz (deskew bench).
.subckt dly_line in c0 c1 c2 c3 c4 c5 out outb vdd vss
"""


def fet(name: str, d: str, g: str, s: str, b: str, kind: str, w: float, l: float, why: str = "") -> str:
    """One fet line (nf = 1, ad = as = W*0.29, pd = ps = 2*(W+0.29)), after its comment if any."""
    w = round(w, 3)
    ad = round(w * 0.29, 4)
    pd = round(2 * (w + 0.29), 3)
    line = (f"X{name} {d} {g} {s} {b} sky130_fd_pr__{kind}_01v8 W={w} L={l} nf=1 "
            f"ad={ad} as={ad} pd={pd} ps={pd}")
    return (f"* {why}\n" if why else "") + line + "\n"


def inv(name: str, a: str, y: str, wn: float, wp: float, why: str = "") -> str:
    return (fet(name + "n", y, a, "vss", "vss", "nfet", wn, 0.15, why) +
            fet(name + "p", y, a, "vdd", "vdd", "pfet", wp, 0.15))


def dly_line() -> str:
    s = [HEADER]
    s.append(inv("I0", "in", "n0", 0.5, 1.0,
                 "input: smallest inverter, 8 of them hang on the clock spine (~3 fF each of the spine's load)"))
    prev = "n0"
    for k in range(1, 18):
        why = ""
        if k == 1:
            why = (f"chain stage: Wn={P['WN']} Wp={P['WP']} (~{2.5 / P['WN']:.1f} kohm) so that a unit cell "
                   "gives ~17 ps at tt (budget step ~18 ps)")
        if k == 17:
            why = "L17: unloaded stage, isolates d16 from the output stages' gates so every loaded node is alike"
        s.append(inv(f"L{k}", prev, f"d{k}", P["WN"], P["WP"], why))
        prev = f"d{k}"
    s.append("* ---- unit cells: X<bit>_<node>_<i>: switch nfet and pfet MOS cap\n")
    s.append(f"* switch W={P['WSW']}: on-resistance ~{2.5 / P['WSW'] * 1.2:.1f} kohm; its RC with one unit (~30 ps) is "
             "short against the 500 ps half-period, so the cap is charged on every edge at every corner\n")
    s.append(f"* cap W={P['WC']} L={P['LC']}: ~{8.4 * P['WC'] * P['LC']:.1f} fF (Cox ~8.4 fF/um2): mean step ~16.6 ps at tt, "
             "so 63 steps give >= 850 ps at ff_cold and the largest step stays under 28 ps at ss_hot\n")
    for k in range(1, 17):
        for i, b in enumerate(sorted(PLACE[k], reverse=True)):
            nm = f"{b}_{k}_{i}"
            h = 1.0 if b else 0.5
            if b == 0 and k == 1:
                s.append(f"* b0 half cell: switch at W/2; cap W={P['HB']}, not {P['WC'] / 2}: with W/2 the LSB step was 0.84x the mean\n"
                         f"* step at ss_hot (17 ps against 20; deskew bench); W={P['HB']} brings it near the mean\n")
            s.append(fet(f"S{nm}", f"d{k}", f"c{b}", f"u{nm}", "vss", "nfet", P["WSW"] * h, 0.15))
            s.append(fet(f"C{nm}", "vdd", f"u{nm}", "vdd", "vdd", "pfet", P["WC"] * (1.0 if b else P["HB"]), P["LC"]))
    s.append("* ---- outputs\n")
    s.append(inv("A1", "d17", "a1", 1.0, 2.0, "out path, first of two: drives A2 (~10 fF)"))
    s.append(inv("A2", "a1", "out", 3.0, 6.0,
                 "out driver: slicer_e clock, two deser4 and deser_ld (~30 fF) plus ~50 um of wire"))
    s.append(fet("TGn", "d17", "vdd", "b1", "vss", "nfet", P["TGN"], 0.15,
                 "outb path: always-on pass gate standing in for A1's delay, so out and outb switch together"))
    s.append(fet("TGp", "d17", "vss", "b1", "vdd", "pfet", 2 * P["TGN"], 0.15))
    s.append(inv("B2", "b1", "outb", P["B2N"], P["B2P"],
                 f"outb driver: odd slicer clock (~10 fF); Wn={P['B2N']}/Wp={P['B2P']} sets out/outb skew within +-10 ps at all three corners"))
    s.append(inv("K1", "out", "outb", 0.42, 0.84, "weak cross-coupled pair: pulls the out/outb crossings together"))
    s.append(inv("K2", "outb", "out", 0.42, 0.84))
    s.append(".ends dly_line\n")
    return under_title("".join(s), note("gen_dly_line.py"))


if __name__ == "__main__":
    sys.exit(main(__doc__.splitlines()[0], {OUT: dly_line}))
