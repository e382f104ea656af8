#!/usr/bin/env python3
"""Writes benches/txdrv.sp: bench "txdrv", the GRS pre-driver and ping-pong driver.

The pattern, its timing and the measurement times are computed here from the segment table
(SEG) and the clock (T0, UI); the gate-oxide checks list every distinct gate-to-source and
gate-to-drain net pair of grs_predrv and grs_driver, read from the netlists that
gen_grs_predrv.py and gen_grs_driver.py write (so the bench follows them).

    python3 tools/gen/gen_txdrv_bench.py              rewrite benches/txdrv.sp in place
    python3 tools/gen/gen_txdrv_bench.py --out DIR    write DIR/benches/txdrv.sp
    python3 tools/gen/gen_txdrv_bench.py --stdout     print it
"""
from __future__ import annotations

import re
import sys

from genlib import main, note, under_title
from gen_grs_driver import grs_driver
from gen_grs_predrv import grs_predrv
from prbs import prbs7

OUT = "benches/txdrv.sp"

UI = 0.5e-9
T0 = 1.0e-9            # first ck1g rise at the clock source
EDGE = 40e-12          # data source edges
GATES = ["gtv_a", "gbg_a", "gtl_a", "gtg_a", "gbl_a", "gtv_b", "gbg_b", "gtl_b", "gtg_b", "gbl_b"]

# ---- the pattern: named segments of line UIs
SEG: dict[str, tuple[int, int]] = {}   # name -> (first UI, count)
BITS: list[int] = []


def _seg(name: str, b: list[int]) -> None:
    SEG[name] = (len(BITS), len(b))
    BITS.extend(b)


_seg("warm", [1, 0] * 4)
_seg("ones", [1] * 8)
_seg("zeros", [0] * 8)
_seg("alt", [1, 0] * 8)
_seg("prbs", prbs7(32 + 6)[6:])   # PRBS7 x^7 + x^6 + 1, seed all ones, from bit 0 of the register
N = len(BITS)
IDLE_UI = N                       # en falls here
TSTOP = T0 + (N + 6) * UI
EARLY_FROM = SEG["prbs"][0]       # from here on the bits change early in their window (hold side)


def src_rise(k: int) -> float:
    """Clock edge (at the source) that opens UI k."""
    return T0 + k * UI


def pwl(bitsel: list[int], init: int) -> str:
    """PWL points of one data source carrying the UIs bitsel. A bit is set in the UI before its
    own (its cap's charge half): late = settled 150 ps + buffer before the opening edge; early
    (the PRBS part) = 60 ps after the closing edge of the previous drive half."""
    pts = [(0.0, init)]
    cur = init
    for k in bitsel:
        v = BITS[k]
        if v == cur:
            continue
        t0 = src_rise(k) - 0.19e-9 if k < EARLY_FROM else src_rise(k) - UI + 60e-12
        pts.append((t0, cur))
        pts.append((t0 + EDGE, v))
        cur = v
    return " ".join(f"{t * 1e12:.0f}p {'{vdd}' if v else '0'}" for t, v in pts)


# ---- gate-oxide pairs from the two netlists

def devices(text: str) -> tuple[list[str], list[tuple[str, str, str, str]]]:
    """Ports of the subcircuit and (name, d, g, s) of its fets."""
    txt = text.replace("\n+", " ")
    m = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", txt, re.M)
    ports = m.group(2).split()
    out = []
    for line in txt.splitlines():
        f = line.split()
        if f and f[0][0] in "Xx" and len(f) > 5 and "fet" in f[5]:
            out.append((f[0], f[1], f[2], f[3]))
    return ports, out


def mapper(inst: str, ports: list[str], conn: list[str]):
    pm = dict(zip(ports, conn))

    def v(net: str) -> str:
        n = pm.get(net, f"{inst}.{net}")
        return "0" if n in ("vss", "0") else f"v({n})"
    return v


def oxide_pairs() -> tuple[list[tuple[str, str]], list[tuple[str, str]]]:
    """Distinct (gate, source/drain) vector pairs: all devices, and the driver's switches alone."""
    pd_ports, pd_dev = devices(grs_predrv())
    dr_ports, dr_dev = devices(grs_driver())
    pd_conn = ["ev", "od", "ck1g", "ck1gb", "en"] + GATES + ["vdd", "0"]
    dr_conn = GATES + ["vgrs_pin", "txo", "0"]
    pairs = set()
    for inst, ports, conn, devs in (("xpd", pd_ports, pd_conn, pd_dev), ("xdrv", dr_ports, dr_conn, dr_dev)):
        v = mapper(inst, ports, conn)
        for _name, d, g, s in devs:
            for x in (d, s):
                a, b = v(g), v(x)
                if a != b:
                    pairs.add(tuple(sorted((a, b))))
    pairs_drv = set()
    v = mapper("xdrv", dr_ports, dr_conn)
    for _name, d, g, s in dr_dev:
        for x in (d, s):
            if v(g) != v(x):
                pairs_drv.add(tuple(sorted((v(g), v(x)))))
    return sorted(pairs), sorted(pairs_drv)


HEADER = """\
txdrv bench -- GRS pre-driver and ping-pong driver: launch, droop, gate oxide, break-before-make, energy
* benches/txdrv.sp (bench "txdrv"). grs_predrv drives grs_driver; the driver's pad goes through
* ~50 um of wire to a 200 fF pad estimate and a 50 ohm res_high_po load (chan_12mm is not in
* spice/pkg/ yet, so the line is its 50 ohm input impedance, without loss or far-end reflections).
* Clocks: PULSE sources (40 ps edges) behind 50 ohm into a two-inverter bench buffer each, ck1gb a
* half period after ck1g. Data: PWL (40 ps edges) behind 200 ohm, at the contract of interfaces.rst:
* a bit settles 150 ps before its clock source edge (+ ~30 ps of bench buffer) in the first part,
* and changes 60 ps after the closing edge of its cap's previous drive half in the PRBS part.
* vgrs: a bench source behind 0.5 ohm with 1 nF of decoupling; its current into the driver's pin
* is counted at 1.8 V. The bench buffers run from their own supply and are not counted.
* Pattern (line UIs of 500 ps from the first ck1g rise):"""

FIGURES = """\
* Figures (each checked; a failed measurement quits with an error):
*   launch_mid_mv   line at mid-UI in the 4th bit of the runs of 1s and of 0s, smaller magnitude
*   launch0_mv      line 50 ps after the drive gate opens (t=0+), same bits, smaller magnitude
*   droop_mv        fall of the line magnitude from 50 ps to 450 ps into the UI, larger of 1s/0s
*   notch_mv        smallest |line| over two UIs of a run (the dip where cap A hands the line to
*                   cap B), smaller of 1s/0s
*   vgox_max_v      largest |Vg-Vs| or |Vg-Vd| of every MOS in grs_predrv and grs_driver, whole run
*   vgox_switch_max_v  the same over grs_driver's switches alone
*   bbm_min_ps/bbm_max_ps  gaps at vdd/2 between a cap's charge gates falling and its drive gates
*                   rising, and back, for both caps sending 1 and 0
*   energy_1010_pj_per_bit, energy_prbs_pj_per_bit: (vdd Q_vdd + 1.8 V Q_vgrs) / bits; energy_pj_per_bit
*                   the larger of the two
*   qgrs_1010_pc_per_bit, qgrs_prbs_pc_per_bit: charge drawn from vgrs per bit (budget 1.25 pC)
*   charge_pct      cap A's voltage as its charge gate falls (before the 4th 1), % of vgrs
*   idle_line_mv    |line| 2 ns after en falls
*   vddl_min_v/vddl_max_v  the pre-driver's lowered bl gate rail over the run
* An overlap (a gap <= 0) of charge and drive gates fails the bench after printing. The bl gate
* swings to vddl (~1.4 V) but is timed at vdd/2 like the others. ~90 s of one CPU at tt.
"""

NETLIST = """\
* ---- supplies
Vdd vdd 0 {vdd}
Vbuf vbuf 0 {vdd}
Vgrs vgrs_src 0 {vgrs}
Rgrs vgrs_src vgrs 0.5 $ bench: supply and package impedance of the vgrs rail
Cgrs vgrs 0 1n $ bench: board and package decoupling of vgrs
Vqgrs vgrs vgrs_pin 0 $ ammeter: charge into the driver's vgrs pin"""

DUT_LOADS = """\
Cw_txo txo 0 10f $ ~50 um of met3 from the driver to the pad at 0.2 fF/um
Rw_txo txo pad 0.5 $ ~50 um of wide met3/met4 route
* pad: the 200 fF Cw-style estimate of architecture.md (pad and ESD at 0 V). pad_esd is in
* spice/pkg/, but its Dn (diode_pw2nd_05v5, perim=76) stops ngspice's transient ('timestep too
* small') once the pad is 0.1 V below ground, i.e. on every 0 of the GRS line (scratch run, tt)
Cw_pad pad 0 200f $ pad metal and ESD diodes, 200 fF at 0 V (architecture.md budget)
* load: 50 ohm from 7 res_high_po 5.73 x 5.0 um segments in parallel (~51 ohm with heads),
* standing in for the line's characteristic impedance"""


def txdrv() -> str:
    L: list[str] = []
    A = L.append

    def check(name: str) -> None:
        A(f"if {name} eq -999")
        A(f"  echo \"ERROR: measurement {name} failed\"")
        A("  quit 1")
        A("end")

    def meas(name: str, spec: str) -> None:
        A(f"let {name} = -999")
        A(f"meas tran {name} {spec}")
        check(name)

    def ps(t: float) -> str:
        return f"{t * 1e12:.0f}p"

    A(HEADER)
    for k, (a, n) in SEG.items():
        A(f"*   {k:6s} UI {a}-{a + n - 1}: {''.join(str(b) for b in BITS[a:a + n])}")
    A(f"*   idle   en falls at UI {IDLE_UI}; the line must sit at ground through Rs")
    A(FIGURES)
    A(NETLIST)
    A("Ven en_src 0 PWL(0 {vdd} %.0fp {vdd} %.0fp 0)" % (src_rise(IDLE_UI) * 1e12 - 40, src_rise(IDLE_UI) * 1e12))
    A("Ren en_src en 200")
    A("")
    A("* ---- clocks: source, 50 ohm, two-inverter bench buffer at fan-out ~3 (a clock-tree leaf)")
    A("Vck ck_src 0 PULSE(0 {vdd} %.0fp 40p 40p 460p 1000p)" % (T0 * 1e12 - 20))
    A("Vckb ckb_src 0 PULSE({vdd} 0 %.0fp 40p 40p 460p 1000p)" % (T0 * 1e12 - 20))
    for nm, src in (("ck1g", "ck_src"), ("ck1gb", "ckb_src")):
        A(f"R{nm} {src} {nm}_r 50")
        A(f"XMbp1{nm} {nm}_i {nm}_r vbuf vbuf sky130_fd_pr__pfet_01v8 W=1.25 L=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08")
        A(f"XMbn1{nm} {nm}_i {nm}_r 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58")
        A(f"XMbp2{nm} {nm} {nm}_i vbuf vbuf sky130_fd_pr__pfet_01v8 W=5 L=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58")
        A(f"XMbn2{nm} {nm} {nm}_i 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58")
    A("")
    A("* ---- data: PWL behind 200 ohm")
    A(f"Vev ev_src 0 PWL({pwl([k for k in range(N) if k % 2 == 0], BITS[0])})")
    A("Rev ev_src ev 200")
    A(f"Vod od_src 0 PWL({pwl([k for k in range(N) if k % 2 == 1], 0)})")
    A("Rod od_src od 200")
    A("")
    A("* ---- device under test")
    A("xpd ev od ck1g ck1gb en " + " ".join(GATES) + " vdd 0 grs_predrv")
    A("xdrv " + " ".join(GATES) + " vgrs_pin txo 0 grs_driver")
    A(DUT_LOADS)
    for i in range(7):
        A(f"XRl{i} pad 0 0 sky130_fd_pr__res_high_po W=5.73 L=5.0")
    A("")
    A(".control")
    A("set num_threads=1")
    A(f"tran 1p {ps(TSTOP)}")
    A("let half = 0.5*v(vdd)[0]")
    A("let fail = 0")

    # ---- launch and droop: 4th bit of the runs; the drive gate's rising vdd/2 crossing marks t=0
    A("* ---- launch and droop")
    for runname, gate_pre in (("ones", "gtl"), ("zeros", "gtg")):
        a, n = SEG[runname]
        k = a + 3
        cap = "a" if k % 2 == 0 else "b"
        td = src_rise(k) - 0.25e-9
        tag = "1" if runname == "ones" else "0"
        meas(f"ton{tag}", f"WHEN v({gate_pre}_{cap})=$&half RISE=1 TD={ps(td)}")
        A(f"let tq = ton{tag} + 50p")
        meas(f"v0_{tag}", "FIND v(pad) AT=$&tq")
        A(f"let tq = ton{tag} + 250p")
        meas(f"vm_{tag}", "FIND v(pad) AT=$&tq")
        A(f"let tq = ton{tag} + 450p")
        meas(f"ve_{tag}", "FIND v(pad) AT=$&tq")
        A(f"let tq = ton{tag} + 50p")
        A(f"let tq2 = ton{tag} + 1000p")
        meas(f"vn_{tag}", ("MIN" if tag == "1" else "MAX") + " v(pad) FROM=$&tq TO=$&tq2")
    A("let m1 = abs(vm_1)")
    A("let m0 = abs(vm_0)")
    A("let launch_mid_mv = 1000*(m1 + (m0 - m1)*(m0 lt m1))")
    A("let l1 = abs(v0_1)")
    A("let l0 = abs(v0_0)")
    A("let launch0_mv = 1000*(l1 + (l0 - l1)*(l0 lt l1))")
    A("let d1 = abs(v0_1) - abs(ve_1)")
    A("let d0 = abs(v0_0) - abs(ve_0)")
    A("let droop_mv = 1000*abs(d1 + (d0 - d1)*(d0 gt d1))")
    A("let n1 = abs(vn_1)")
    A("let n0 = abs(vn_0)")
    A("let notch_mv = 1000*(n1 + (n0 - n1)*(n0 lt n1))")
    A("echo \"launch_mid_mv = $&launch_mid_mv\"")
    A("echo \"notch_mv = $&notch_mv\"")
    A("echo \"launch0_mv = $&launch0_mv\"")
    A("echo \"droop_mv = $&droop_mv\"")
    A("")

    # ---- charge: cap A as its charge gate falls, before the 4th 1
    a, n = SEG["ones"]
    k = a + 2 if (a + 2) % 2 == 0 else a + 3
    A("* ---- charge level of cap A as it stops charging (gtv falls) before the 4th bit of the 1s")
    meas("tchg", f"WHEN v(gtv_a)=$&half FALL=1 TD={ps(src_rise(k) - 0.25e-9)}")
    meas("vca", "FIND v(xdrv.top_a) AT=$&tchg")
    meas("vcb", "FIND v(xdrv.bot_a) AT=$&tchg")
    A("let charge_pct = 100*(vca - vcb)/v(vgrs_src)[0]")
    A("echo \"charge_pct = $&charge_pct\"")

    # ---- break-before-make
    A("* ---- break-before-make at vdd/2, 4th bit of the runs, both caps")
    A("let bbm_min = 1")
    A("let bbm_max = 0")
    gi = 0
    for runname in ("ones", "zeros"):
        a, n = SEG[runname]
        for k in (a + 2, a + 3):
            cap = "a" if k % 2 == 0 else "b"
            if runname == "ones":
                charge, drive = ["gtv"], ["gtl"]
            else:
                charge, drive = ["gtv", "gbg"], ["gtg", "gbl"]
            t_open = ps(src_rise(k) - 0.2e-9)
            t_close = ps(src_rise(k) + 0.3e-9)
            for c in charge:
                for d in drive:
                    gi += 1
                    for nm, trig, targ, td in ((f"bo{gi}", f"v({c}_{cap}) VAL=$&half FALL=1",
                                                f"v({d}_{cap}) VAL=$&half RISE=1", t_open),
                                               (f"bc{gi}", f"v({d}_{cap}) VAL=$&half FALL=1",
                                                f"v({c}_{cap}) VAL=$&half RISE=1", t_close)):
                        meas(nm, f"TRIG {trig} TD={td} TARG {targ} TD={td}")
                        A(f"let bbm_min = bbm_min + ({nm} - bbm_min)*({nm} lt bbm_min)")
                        A(f"let bbm_max = bbm_max + ({nm} - bbm_max)*({nm} gt bbm_max)")
    A("let bbm_min_ps = 1e12*bbm_min")
    A("let bbm_max_ps = 1e12*bbm_max")
    A("if bbm_min le 0")
    A("  echo \"ERROR: charge and drive switches overlap (bbm_min_ps = $&bbm_min_ps)\"")
    A("end")
    A("echo \"bbm_min_ps = $&bbm_min_ps\"")
    A("echo \"bbm_max_ps = $&bbm_max_ps\"")

    # ---- energy
    A("* ---- energy: (vdd Q_vdd + 1.8 V Q_vgrs) / bits over whole segments")
    for sname, tag in (("alt", "1010"), ("prbs", "prbs")):
        a, n = SEG[sname]
        t1, t2 = ps(src_rise(a)), ps(src_rise(a + n))
        meas(f"qdd_{tag}", f"INTEG i(vdd) FROM={t1} TO={t2}")
        meas(f"qgr_{tag}", f"INTEG i(vqgrs) FROM={t1} TO={t2}")
        A(f"let energy_{tag}_pj_per_bit = 1e12*(abs(qdd_{tag})*v(vdd)[0] + 1.8*abs(qgr_{tag}))/{n}")
        A(f"let qgrs_{tag}_pc_per_bit = 1e12*abs(qgr_{tag})/{n}")
        A(f"echo \"energy_{tag}_pj_per_bit = $&energy_{tag}_pj_per_bit\"")
        A(f"echo \"qgrs_{tag}_pc_per_bit = $&qgrs_{tag}_pc_per_bit\"")
    A("let e1 = energy_1010_pj_per_bit")
    A("let e2 = energy_prbs_pj_per_bit")
    A("let energy_pj_per_bit = e1 + (e2 - e1)*(e2 gt e1)")
    A("echo \"energy_pj_per_bit = $&energy_pj_per_bit\"")

    # ---- idle
    A("* ---- idle")
    meas("vidle", f"FIND v(pad) AT={ps(src_rise(IDLE_UI) + 2e-9)}")
    A("let idle_line_mv = 1000*abs(vidle)")
    A("echo \"idle_line_mv = $&idle_line_mv\"")

    # ---- lowered rail
    A("let vddl_min_v = vecmin(v(xpd.vddl))")
    A("let vddl_max_v = vecmax(v(xpd.vddl))")
    A("echo \"vddl_min_v = $&vddl_min_v\"")
    A("echo \"vddl_max_v = $&vddl_max_v\"")

    # ---- gate oxide
    pairs, pairs_drv = oxide_pairs()
    A(f"* ---- gate oxide: |Vg - Vs|, |Vg - Vd| of every MOS in grs_predrv and grs_driver ({len(pairs)} distinct")
    A("* gate/terminal net pairs, from the netlists), largest over the whole run")
    A("let vgox = 0")
    for a_, b_ in pairs:
        A(f"let t = vecmax(abs({a_} - {b_}))")
        A("let vgox = vgox + (t - vgox)*(t gt vgox)")
    A("let vgox_max_v = vgox")
    A("* the driver's switches alone (the R11 case: bl and bg with a plate below ground)")
    A("let vgox = 0")
    for a_, b_ in pairs_drv:
        A(f"let t = vecmax(abs({a_} - {b_}))")
        A("let vgox = vgox + (t - vgox)*(t gt vgox)")
    A("let vgox_switch_max_v = vgox")
    A("echo \"vgox_switch_max_v = $&vgox_switch_max_v\"")
    A("echo \"vgox_max_v = $&vgox_max_v\"")
    A("if bbm_min le 0")
    A("  quit 1")
    A("end")
    A(".endc")
    A(".end")
    return under_title("\n".join(L) + "\n", note("gen_txdrv_bench.py"))


if __name__ == "__main__":
    sys.exit(main(__doc__.splitlines()[0], {OUT: txdrv}))
