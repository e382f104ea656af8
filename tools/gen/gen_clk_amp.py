#!/usr/bin/env python3
"""Writes spice/clk/clk_amp.spice: the clock-lane amplifier (AC-coupled, self-biased inverters,
then CMOS buffers).

The sizes are in P; the comments beside the devices (the reasons for the sizes) are the
templates below, and the coupling capacitor's value and the feedback resistor's value and
corner frequency printed in them are computed from P.

    python3 tools/gen/gen_clk_amp.py              rewrite spice/clk/clk_amp.spice in place
    python3 tools/gen/gen_clk_amp.py --out DIR    write DIR/spice/clk/clk_amp.spice
    python3 tools/gen/gen_clk_amp.py --stdout     print it
"""
from __future__ import annotations

import sys

from genlib import main, note, under_title

OUT = "spice/clk/clk_amp.spice"

# C: MIM side (um); RL/RW: feedback res_high_po length/width (um); W1/L1: S1 and SR nfet (um);
# W2, W3, W4: S2, S3, S4 nfets; WB/WBP: clkb driver nfet/pfet; WT: clkb pass gate nfet (pfet 2x);
# WK: weak cross-coupled pair nfet. Pfets are 2x the nfet unless given.
P = dict(C=32.0, RL=480.0, RW=0.35, W1=1.0, L1=0.15, W2=1.0, W3=2.0, W4=6.0, WB=1.0, WT=1.0, WK=0.5, WBP=2.7)


def fet(name: str, d: str, g: str, s: str, b: str, kind: str, w: float, l: float) -> str:
    """One fet line (nf = 1, ad = as = W*0.29, pd = ps = 2*(W+0.29))."""
    w = round(w, 3)
    ad = round(w * 0.29, 4)
    pd = round(2 * (w + 0.29), 3)
    return (f"X{name} {d} {g} {s} {b} sky130_fd_pr__{kind}_01v8 W={w} L={l} nf=1 "
            f"ad={ad} as={ad} pd={pd} ps={pd}\n")


def inv(name: str, a: str, y: str, wn: float, l: float = 0.15, why: str = "", wp: float | None = None) -> str:
    return ((f"* {why}\n" if why else "") + fet(name + "n", y, a, "vss", "vss", "nfet", wn, l) +
            fet(name + "p", y, a, "vdd", "vdd", "pfet", wp if wp else 2 * wn, l))


def clk_amp() -> str:
    C = P["C"]
    cap_pf = 2e-3 * C * C                 # MIM ~2 fF/um2
    rsq = P["RL"] / P["RW"]
    rk = 325 * rsq / 1e3                  # res_high_po ~325 ohm/sq, kohm
    s = [f"""\
* clk_amp.spice -- clock-lane amplifier: AC-coupled, self-biased inverters, then CMOS buffers.
* Input: rx_ls outputs of the clock lane, vo and vr near 1.2-1.5 V, vo - vr a 1 GHz near-square
* of +-0.35 to +-0.5 V with slow edges. Output: clk (in phase with vo - vr) and clkb, full CMOS swing.
* Duty (R5): vo reaches the first inverter through a MIM capacitor only, so no DC offset of the
* front end moves its crossing. The first inverter is biased at its own switching point by a
* res_high_po from output to input; no DC current flows in that resistor, so the mean of the output
* equals the mean of the input, which holds the output's duty near 50% whatever the input's level.
* vr drives an identical coupling capacitor and self-biased inverter (output unloaded), so rx_ls sees
* the same load on vo and vr and its replica leg stays matched; the clock itself is taken from vo.
* Coupling corner: Rin = Rf/(1 + A0), A0 ~10 (ac at tt: 10.3 at 100 MHz), C = {cap_pf:.1f} pF: 1.9 MHz (ac at tt),
* so 1 us SETTLE is ~12 time constants.
* P/N width ratio 2 in S1..S4 puts each switching point near S1's self-bias (0.87 V at tt, op).
.subckt clk_amp vo vr clk clkb vdd vss
* coupling capacitor: {C:.0f} um x {C:.0f} um MIM, {cap_pf:.1f} pF; 1 GHz divides by ~1% onto the ~20 fF gate node
XCc vo x sky130_fd_pr__cap_mim_m3_1 W={C} L={C} mult=1
* feedback resistor: {P['RW']} um x {P['RL']:.0f} um res_high_po, ~{rk:.0f} kohm: Rin ~{rk / 11:.0f} kohm with C -> ~{1e3 / (6.283 * rk / 11 * cap_pf):.1f} MHz corner
XRf y1 x vss sky130_fd_pr__res_high_po W={P['RW']} L={P['RL']} mult=1
"""]
    s.append(inv("S1", "x", "y1", P["W1"], P["L1"],
                 f"first inverter: Wn={P['W1']}: gain 4.1 at 1 GHz into S2 (ac at tt), so +-0.35 V in swings y1 nearly rail to rail; ~100 uA bias"))
    s.append(f"""\
* vr side: the same capacitor, resistor and inverter, for equal loads on vo and vr
XCr vr xr sky130_fd_pr__cap_mim_m3_1 W={C} L={C} mult=1
XRr yr xr vss sky130_fd_pr__res_high_po W={P['RW']} L={P['RL']} mult=1
""")
    s.append(inv("SR", "xr", "yr", P["W1"], P["L1"]))
    s.append(inv("S2", "y1", "y2", P["W2"], 0.15, f"S2: Wn={P['W2']}, restores the edges of S1"))
    s.append(inv("S3", "y2", "y3", P["W3"], 0.15, f"S3: Wn={P['W3']}, fan-out 3 to S4"))
    s.append(inv("S4", "y3", "clk", P["W4"], 0.15,
                 f"clk driver: Wn={P['W4']}: spine ~80 fF plus 8 delay-line inputs (~25 fF) and clk_div (~10 fF), fan-out ~6"))
    s.append("* clkb path: always-on pass gate in place of S3's delay\n")
    s.append(fet("TGn", "y2", "vdd", "b1", "vss", "nfet", P["WT"], 0.15))
    s.append(fet("TGp", "y2", "vss", "b1", "vdd", "pfet", 2 * P["WT"], 0.15))
    s.append(inv("SB", "b1", "clkb", P["WB"], 0.15,
                 f"clkb driver: clk_div's ckb input and its wire (~20 fF); Wn={P['WB']}/Wp={P['WBP']} put clkb's crossings within 13 ps of clk's at tt, 23 ps at ss_hot (clkamp bench)",
                 P["WBP"]))
    s.append(inv("K1", "clk", "clkb", P["WK"], 0.15, "weak cross-coupled pair: pulls the clk/clkb crossings together"))
    s.append(inv("K2", "clkb", "clk", P["WK"], 0.15))
    s.append(".ends clk_amp\n")
    return under_title("".join(s), note("gen_clk_amp.py"))


if __name__ == "__main__":
    sys.exit(main(__doc__.splitlines()[0], {OUT: clk_amp}))
