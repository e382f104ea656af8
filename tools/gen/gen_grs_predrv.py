#!/usr/bin/env python3
"""Writes spice/tx/grs_predrv.spice: the GRS transmitter pre-driver (2:1 mux of the ping-pong driver).

The header and the comments beside the devices (the reasons for the sizes) are the templates
below. The gate chains are sized here: each of the ten switch gates of grs_driver is driven by
an AOI21 and three inverters, the last stage at fan-out 4 into its switch (SW), the first stage
S1MIN, and the second chosen so that the chains of the smaller switches add up to the fan-outs
of the 300 um chains (equal path delays, chain_sizes()).

    python3 tools/gen/gen_grs_predrv.py              rewrite spice/tx/grs_predrv.spice in place
    python3 tools/gen/gen_grs_predrv.py --out DIR    write DIR/spice/tx/grs_predrv.spice
    python3 tools/gen/gen_grs_predrv.py --stdout     print it
"""
from __future__ import annotations

import math
import sys

from genlib import main, note, under_title
from gen_grs_driver import SW   # switch widths of grs_driver (um): the chains are sized to them

OUT = "spice/tx/grs_predrv.spice"

MODEL = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8",
         "pl": "sky130_fd_pr__pfet_01v8_lvt"}

WQ2 = 2.0      # clock tap inverters (see the comments they print)
WQ3 = 1.0
S1MIN = 3.0    # first taper stage: its gate is most of the AOI21 output node, which holds the
               # coupling dip of a falling clock input to < 60 mV (gate oxide, see vgox_max)
XA = 0.42      # AOI21 drive (Wn of the equivalent inverter)
PA = 3.25      # AOI21 pfet ratio; with P1..P3 below: a switch gate falls as fast as it rises
P1, P2, P3 = 2.35, 2.65, 2.35  # pfet/nfet ratios of the three chain stages (FRF and RFR paths
               # equal: the charge gate closes as fast as the drive gate opens, and back)
PR = 2.5       # pfet/nfet width ratio for equal rise and fall at L = 0.15 (scratch .tran, tt)


def jn(w: float, nf: int = 1) -> str:
    """Junction geometry: nf = 1 -> ad = as = W*0.29, pd = ps = 2*(W+0.29); nf > 1 -> nf/2 drain
    strips and nf/2 + 1 source strips of W/nf each."""
    if nf == 1:
        a = w * 0.29
        p = 2 * (w + 0.29)
        return f"ad={a:.4g} as={a:.4g} pd={p:.4g} ps={p:.4g}"
    wf = w / nf
    nd = nf // 2
    ns = nf // 2 + 1
    ad = nd * wf * 0.29
    as_ = ns * wf * 0.29
    pd = nd * 2 * (wf + 0.29)
    ps = ns * 2 * (wf + 0.29)
    return f"ad={ad:.4g} as={as_:.4g} pd={pd:.4g} ps={ps:.4g}"


def fet(name: str, d: str, g: str, s: str, b: str, typ: str, w: float, l: float = 0.15, nf: int = 1) -> str:
    nfs = f" nf={nf}" if nf > 1 else ""
    return f"X{name} {d} {g} {s} {b} {MODEL[typ]} W={w:g} L={l:g}{nfs} {jn(w, nf)}"


def nf_for(w: float, wf: float = 5.0) -> int:
    """Fingers of ~5 um, an even number when more than one."""
    n = max(1, round(w / wf))
    if n > 1 and n % 2:
        n += 1
    return n


def inv(name: str, a: str, y: str, wn: float, wp: float, vp: str = "vdd", cmt: str | None = None) -> list[str]:
    out = []
    if cmt:
        out.append(f"* {cmt}")
    out.append(fet(f"Mp{name}", y, a, vp, "vdd", "p", wp, nf=nf_for(wp)))
    out.append(fet(f"Mn{name}", y, a, "vss", "vss", "n", wn, nf=nf_for(wn)))
    return out


def nand(name: str, ins: list[str], y: str, wn: float, wp: float) -> list[str]:
    out = []
    for i, a in enumerate(ins):
        out.append(fet(f"Mp{name}{i}", y, a, "vdd", "vdd", "p", wp))
    nodes = [y] + [f"{name}_s{i}" for i in range(len(ins) - 1)] + ["vss"]
    for i, a in enumerate(ins):
        out.append(fet(f"Mn{name}{i}", nodes[i], a, nodes[i + 1], "vss", "n", wn))
    return out


def aoi21(name: str, a1: str, a2: str, b: str, y: str, x: float) -> list[str]:
    """y = !((a1 & a2) | b), the drive of an inverter Wn = x, Wp = 2.5x.
    a1 (the clock tap that opens the path) is the nfet at vss, so that its fast fall couples
    into the stack node and not into y (a dip of y below ground stresses the next pfet's oxide)."""
    return [fet(f"Mn{name}a2", y, a2, f"{name}_sn", "vss", "n", 2 * x),
            fet(f"Mn{name}a1", f"{name}_sn", a1, "vss", "vss", "n", 2 * x),
            fet(f"Mn{name}b", y, b, "vss", "vss", "n", x),
            fet(f"Mp{name}a1", f"{name}_sp", a1, "vdd", "vdd", "p", 2 * PA * x),
            fet(f"Mp{name}a2", f"{name}_sp", a2, "vdd", "vdd", "p", 2 * PA * x),
            fet(f"Mp{name}b", y, b, f"{name}_sp", "vdd", "p", 2 * PA * x)]


def r2(v: float) -> float:
    """Widths above 2 um to 0.25 um, below to 0.01 um (not under 0.42)."""
    return round(v * 4) / 4 if v > 2 else max(0.42, round(v * 100) / 100)


def chain_sizes(sw: float, bl: bool = False) -> tuple[float, float, float, float]:
    """(AOI21 x, Wn of S1, S2, S3) of the chain into a switch of width sw: fan-out 4 a stage in
    total gate width (switch gate ~ nfet width; inverter Wn + 2.5 Wn); S2 so that the fan-outs of
    S1 and S2 add up to the 300 um chain's (5.85): equal path delays."""
    wn3 = sw / 4 / (1 + PR)
    wn1 = S1MIN
    w3in = wn3 * (1 + 3 * P3) / (1 + P3) if bl else wn3    # bl's last stage has a tripled pfet
    k = 5.85 * wn1
    wn2 = (k - math.sqrt(max(k * k - 4 * wn1 * w3in, 0))) / 2 if sw < 300 else wn3 / 4
    return XA, r2(wn1), r2(wn2), r2(wn3)


HEADER = """\
* grs_predrv.spice -- GRS transmitter pre-driver: the 2:1 mux of the ping-pong driver.
* Cap A carries ev while ck1g is high, cap B carries od while ck1gb is high; each cap recharges
* in the other half. One gate per switch of grs_driver, made from (bit, clock):
*   gtv  top plate to vgrs      charge, both bits
*   gbg  bottom plate to ground charge, and drive of a 1
*   gtl  top plate to line      drive of a 1
*   gtg  top plate to ground    drive of a 0
*   gbl  bottom plate to line   drive of a 0 (gate from vddl, see below)
* Break-before-make between a cap's charge and drive switches is one inverter of the clock
* delay chain (target 15-40 ps; txdrv bench: 38-66 ps at tt, 10-36 at ff_cold, 84-105 at ss_hot,
* bl's opening the longest). The drive windows of A and B abut (both at q2 of their clocks).
* Every gate path is one AOI21 and 3 inverters, sized so that the paths of a cap match.
* en = 0 idles: both caps charge, and cap A's bl with bg holds the line at ground through Rs
* (the data-mode DC load). en is a static control.
* Timing contract (interfaces.rst): ev changes only while ck1g is low and settles >= 150 ps before
* ck1g rises; od likewise against ck1gb.
* Gate oxide (review R11): bl's source is at about -0.25 V while it conducts, so its gate comes from
* vddl, a pfet_01v8_lvt diode drop below vdd (0.25-0.45 V with load, kept >= 0.3 V at ff_cold by a
* bleed) held by a MIM decoupling cap; 1.34-1.49 V at tt, 1.41-1.54 V at ff_cold in the bench.
* bg's drain is below ground only at the instant it closes after a 0, with the cap floating: the
* bottom plate follows its drain up within a few ps, while bg's gate is still low (the bench's
* vgox_switch_max checks it).
.subckt grs_predrv ev od ck1g ck1gb en gtv_a gbg_a gtl_a gtg_a gbl_a gtv_b gbg_b gtl_b gtg_b gbl_b
+ vdd vss"""


def half(L: list[str], X: str, p: str, d: str, nesel: str, title: str) -> None:
    """One cap's half: clock taps, data buffers and the five gate chains."""
    A = L.append
    A("*")
    A(f"* ---- cap {X.upper()}: {title}")
    A("* clock taps: q1 = !(clock & en), q2 = !q1, q3 = !q2. The charge")
    A("* window is q1 & q3, the drive window q2: charge closes at q1, one inverter (~40 ps at tt)")
    A("* before drive opens at q2, and opens at q3, one inverter after drive closes. Every switch")
    A("* path is then the same: one AOI21 and three inverters, so the paths match and")
    A("* that inverter is the 15-40 ps break-before-make. en = 0 holds the clock low: both caps charge.")
    A("* q1: NAND2 into q2 and two AOI21s at fan-out ~1.5; pfets 7.5 um so that it rises as fast as")
    A("* it falls (nfets 6 um in series); sized so that ck1g's edge kicks q1 by < 60 mV")
    L.extend(nand(f"{X}ck0", [p, "en_i"], f"{X}_q1", 6, 7.5))
    A(f"* q2: Wn {WQ2:g} into three AOI21s and q3, fan-out ~1.5: 40 ps at tt, the opening gap")
    L.extend(inv(f"{X}ck1", f"{X}_q1", f"{X}_q2", WQ2, WQ2 * PR))
    A(f"* q3: Wn {WQ3:g} into two AOI21s, fan-out ~1.3: 40 ps at tt, the closing gap. Fan-outs")
    A("* below 1 let the input edge kick a tap past the rails (Miller), see vgox_max")
    L.extend(inv(f"{X}ck2", f"{X}_q2", f"{X}_q3", WQ3, WQ3 * PR))
    A("* data: d = bit after 2 inverters, db after 3. A bit that changes 25 ps after its clock falls")
    A("* reaches the AOIs after q2 has closed the drive side (hold); one settled 150 ps before the")
    A("* clock rises reaches them > 50 ps before q1 closes the charge side (setup)")
    L.extend(inv(f"{X}dt0", d, f"{X}_d1", 1.0, 1.0 * PR))
    L.extend(inv(f"{X}dt1", f"{X}_d1", f"{X}_d", 1.5, 1.5 * PR))
    L.extend(inv(f"{X}dt2", f"{X}_d", f"{X}_db", 1.5, 1.5 * PR, cmt="complement of the bit"))
    A("* switch selects, active low, each an AOI21 !((a1 & a2) | b):")
    A("*   tv = q1 & q3            charge window       (b at vss)")
    A("*   bg = (q1 & q3) | bit    charge window, and a 1")
    A("*   tl = q2 & bit           drive window, a 1   (b at vss)")
    A("*   tg = q2 & !bit          drive window, a 0   (b at vss)")
    A("*   bl = (q2 & !bit) | " + ("!en   cap A grounds the idle line through Rs" if nesel != "vss"
                                  else "0     (b at vss): cap B leaves the idle line to cap A"))
    A("* pfet/nfet ratios: 3.25 in the AOI21s, 2.35/2.65/2.35 in the three chain stages, so that a")
    A("* switch gate's fall (AOI rise, fall, rise, fall) takes as long as its rise at tt")
    sel = {"tv": (f"{X}_q1", f"{X}_q3", "vss"), "bg": (f"{X}_q1", f"{X}_q3", f"{X}_d"),
           "tl": (f"{X}_q2", f"{X}_d", "vss"), "tg": (f"{X}_q2", f"{X}_db", "vss"),
           "bl": (f"{X}_q2", f"{X}_db", nesel)}
    for sw in ("tv", "bg", "tl", "tg", "bl"):
        x, w1, w2, w3 = chain_sizes(SW[sw], sw == "bl")
        n0, n1, n2, out = f"{X}_{sw}n", f"{X}_{sw}1", f"{X}_{sw}2", f"g{sw}_{X}"
        a1, a2, b = sel[sw]
        vp = "vddl" if sw == "bl" else "vdd"
        A(f"* {sw}: {SW[sw]} um switch <- Wn {w3:g} <- {w2:g} <- {w1:g} <- AOI21 x{x:g}; last stage at fan-out 4,"
          + "\n*   S1 + S2 fan-outs as the 300 um chains' so that all paths match"
          + (";\n*   last stage on vddl (bl's source sits at -0.25 V in a 0), its pfet tripled for the ~0.4 V"
             "\n*   less gate drive it gets from vddl" if sw == "bl" else ""))
        L.extend(aoi21(f"{X}s{sw}", a1, a2, b, n0, x))
        L.extend(inv(f"{X}{sw}1", n0, n1, w1, P1 * w1))
        L.extend(inv(f"{X}{sw}2", n1, n2, w2, P2 * w2))
        L.extend(inv(f"{X}{sw}3", n2, out, w3, (3 * P3 if sw == "bl" else P3) * w3, vp=vp))


def grs_predrv() -> str:
    L = [HEADER]
    A = L.append
    A("*")
    A("* ---- enable: en_i = en buffered (gates both clocks), ne = !en (cap A's idle line path)")
    L.extend(inv("en1", "en", "ne", 0.84, 1.68))
    L.extend(inv("en2", "ne", "en_i", 0.84, 1.68))
    A("*")
    A("* ---- vddl: lowered gate rail for the bl switches")
    A("* diode: pfet_01v8_lvt 400/0.35, body at its source; drop 0.32 V at 100 uA and 0.43 V at 0.5 mA")
    A("* (tt, scratch .op), 0.35 V at 100 uA at ff_cold: bl gate <= 1.89-0.35 = 1.54 V, +0.26 V source")
    A("* = 1.80 V < 1.95 V. The load is ~0.4 mA average (bl gates, 0.33 pC per 0 sent)")
    A(fet("Mdl", "vddl", "vddl", "vdd", "vdd", "pl", 400, l=0.35, nf=40))
    A("* bleed: ~100 uA keeps the drop >= 0.3 V when no 0 is sent (a long run of 1s)")
    A("* res_high_po 0.35 x 14.6 um: 683 ohm head + 325 ohm/sq x 14.85/0.35 = ~14.5 kohm")
    A("XRbl vddl vss vss sky130_fd_pr__res_high_po W=0.35 L=14.6")
    A("* decoupling: 10 x 30x30 um MIM = 18 pF; one bl turn-on (140 um, ~0.33 pC) dips vddl by ~18 mV")
    A("XCdl vddl vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=10")
    half(L, "a", "ck1g", "ev", "ne", "drives while ck1g is high (bit ev)")
    half(L, "b", "ck1gb", "od", "vss", "drives while ck1gb is high (bit od)")
    A("*")
    A("* ---- estimated wire loads: gate chains to the switch gates, ~150 um of met2 each at 0.2 fF/um")
    for X in "ab":
        for sw in ("tv", "bg", "tl", "tg", "bl"):
            A(f"Cw_{sw}_{X} g{sw}_{X} vss 30f $ ~150 um met2 to the switch array")
    A("Cw_ckin_a ck1g vss 10f $ ~50 um met2 from the clock spine tap")
    A("Cw_ckin_b ck1gb vss 10f $ ~50 um met2 from the clock spine tap")
    A(".ends grs_predrv")
    return under_title("\n".join(L) + "\n", note("gen_grs_predrv.py"))


if __name__ == "__main__":
    sys.exit(main(__doc__.splitlines()[0], {OUT: grs_predrv}))
