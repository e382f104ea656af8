#!/usr/bin/env python3
"""Writes spice/tx/grs_driver.spice: the GRS ping-pong flying-capacitor driver.

The header and the comments beside the devices (the reasons for the sizes) are the templates
below. Switch widths are SW (gen_grs_predrv.py sizes its gate chains from the same table);
every switch is an nfet of ~5 um fingers (an even count), Rs is NSEG res_high_po segments.

    python3 tools/gen/gen_grs_driver.py              rewrite spice/tx/grs_driver.spice in place
    python3 tools/gen/gen_grs_driver.py --out DIR    write DIR/spice/tx/grs_driver.spice
    python3 tools/gen/gen_grs_driver.py --stdout     print it
"""
from __future__ import annotations

import sys

from genlib import main, note, under_title

OUT = "spice/tx/grs_driver.spice"

# switch widths (um) and the reasons for them (Ron per um from scratch .op at tt, see the header)
SW = {"tv": 300, "bg": 300, "tl": 110, "tg": 200, "bl": 140}
WHY = {
    "tv": "tv: 300 um -> 3.0 ohm at tt (910 ohm um); with bg, 5.5 ohm charge path <= 6",
    "bg": "bg: 300 um -> 2.5 ohm at tt (760 ohm um); in the charge path and the send-1 path",
    "tl": "tl: 110 um -> 7.5 ohm at tt (825 ohm um); tl + bg = 10 ohm",
    "tg": "tg: 200 um -> 3.8 ohm at tt; tg + bl = 10 ohm, as tl + bg",
    "bl": "bl: 140 um -> ~6.2 ohm at tt: gate at vddl (~1.4 V), source at -0.2 V",
}
NSEG, LSEG = 7, 3.2   # Rs: segments in parallel, length of a segment (um)

HEADER = """\
* grs_driver.spice -- GRS ping-pong flying-capacitor driver, launches +-125 mV about ground.
* Two MIM caps, A and B. While one drives the line the other recharges to vgrs (0.25 V):
*   charge:  top to vgrs (tv), bottom to ground (bg)
*   send 1:  top to line (tl), bottom to ground (bg)  -> line side at +vgrs
*   send 0:  bottom to line (bl), top to ground (tg)  -> line side at -vgrs
* The line side goes to the pad through Rs (res_high_po segments in parallel). Rs + switches = 50 ohm
* at tt, so the launch into a 50 ohm line is vgrs/2 = 125 mV. Every switch is an nfet: the plates
* and the line side reach -0.25 V. Gates come from grs_predrv (gbl from its lowered rail vddl).
* Switch Ron from scratch .op at tt (nfet_01v8, L = 0.15, 10 mV across): 760 ohm um with its gate at
* vdd and source at 0; 910 ohm um at source vgrs (tv); 825 ohm um at source +0.13 V (tl).
* Budget (architecture.md): charge path tv + bg <= 6 ohm at tt (<= 9.7 at ss_hot); droop
* 2.5 mA x 500 ps / 30 pF = 42 mV on the cap.
.subckt grs_driver gtv_a gbg_a gtl_a gtg_a gbl_a gtv_b gbg_b gtl_b gtg_b gbl_b vgrs pad vss"""


def jn(w: float, nf: int) -> str:
    """Junctions of nf fingers of W/nf: nf/2 drain strips, nf/2 + 1 source strips."""
    wf = w / nf
    nd = nf // 2
    ns = nf // 2 + 1
    return (f"ad={nd * wf * 0.29:.4g} as={ns * wf * 0.29:.4g} "
            f"pd={nd * 2 * (wf + 0.29):.4g} ps={ns * 2 * (wf + 0.29):.4g}")


def switch(name: str, d: str, g: str, s: str, w: float, why: str) -> list[str]:
    nf = round(w / 5.0)
    nf += nf % 2
    return [f"* {why}", f"X{name} {d} {g} {s} vss sky130_fd_pr__nfet_01v8 W={w:g} L=0.15 nf={nf} {jn(w, nf)}"]


def grs_driver() -> str:
    L = [HEADER]
    A = L.append
    for X in "ab":
        A("*")
        A(f"* ---- cap {X.upper()}")
        A("* C_fly: 18 x 30x30 um cap_mim_m3_1 = 18 x 1.82 pF = 32.7 pF (>= 30 pF; 29 pF at the low cap")
        A("* corner, -11%). c0 = top plate (capm), c1 = bottom plate (met3)")
        A(f"XC{X} top_{X} bot_{X} sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=18")
        L.extend(switch(f"Mtv{X}", f"top_{X}", f"gtv_{X}", "vgrs", SW["tv"], WHY["tv"]))
        L.extend(switch(f"Mbg{X}", f"bot_{X}", f"gbg_{X}", "vss", SW["bg"], WHY["bg"]))
        L.extend(switch(f"Mtl{X}", f"top_{X}", f"gtl_{X}", "drv", SW["tl"], WHY["tl"]))
        L.extend(switch(f"Mtg{X}", f"top_{X}", f"gtg_{X}", "vss", SW["tg"], WHY["tg"]))
        L.extend(switch(f"Mbl{X}", f"bot_{X}", f"gbl_{X}", "drv", SW["bl"], WHY["bl"]))
        A(f"Cw_bot_{X} bot_{X} vss 250f $ met3 bottom plate, 16200 um2 over field at ~13 aF/um2 plus fringe")
        A(f"Cw_top_{X} top_{X} vss 60f $ met4 strap over the top plate and ~100 um to the switches")
    A("*")
    A(f"* ---- Rs: {NSEG} res_high_po segments 5.73 x {LSEG} um in parallel = 36.3 ohm at tt (one segment")
    A("* 254 ohm by scratch .op; head ~59 ohm = 23%); 43.1 at ss_hot, 30.5 at ff_cold. The txdrv bench")
    A("* at tt reads 36.7 ohm here and 10.4 ohm of switches (tl 8.0 + bg 2.4 mid-UI): 47 ohm, the other")
    A("* ~3 ohm left for the wiring of the switch array to the caps once it is drawn (estimate).")
    for i in range(NSEG):
        A(f"XRs{i} drv pad vss sky130_fd_pr__res_high_po W=5.73 L={LSEG}")
    A("Cw_drv drv vss 40f $ line-side bus: four drive switches to Rs, ~200 um of met3 at 0.2 fF/um")
    A(".ends grs_driver")
    return under_title("\n".join(L) + "\n", note("gen_grs_driver.py"))


if __name__ == "__main__":
    sys.exit(main(__doc__.splitlines()[0], {OUT: grs_driver}))
