"""Device-line templates of the RX digital cells (deser4, deser_ld): inverters, transmission
gates, NAND2/NAND3/NOR2 and transmission-gate master-slave flops of sky130 1.8 V fets.

Each function returns a list of SPICE device lines (no comments). Every device is nf = 1 at
L = 0.15 um with junctions ad = as = W * 0.29 and pd = ps = 2 * (W + 0.29); bulk at vss (nfet) or
vdd (pfet). Unit sizes: n 0.5 / p 1.0 um (p:n 2:1 for equal edges), TGs n 0.5 / p 0.5 um,
keepers minimum (n 0.42 / p 0.84 um, keeper TGs 0.42 / 0.42 um).
Used by gen_deser4.py and gen_deser_ld.py.
"""
from __future__ import annotations

N = "sky130_fd_pr__nfet_01v8"
P = "sky130_fd_pr__pfet_01v8"


def junctions(w: float) -> str:
    a = round(w * 0.29, 3)
    p = round(2 * (w + 0.29), 2)
    return "ad=%g as=%g pd=%g ps=%g" % (a, a, p, p)


def dev(name: str, d: str, g: str, s: str, typ: str, w: float) -> str:
    """One fet line; typ 'n' or 'p'."""
    b = "vss" if typ == "n" else "vdd"
    m = N if typ == "n" else P
    return "%s %s %s %s %s %s W=%g L=0.15 nf=1 %s" % (name, d, g, s, b, m, w, junctions(w))


def inv(name: str, o: str, i: str, wn: float = 0.5, wp: float = 1.0) -> list[str]:
    return [dev(name + "n", o, i, "vss", "n", wn), dev(name + "p", o, i, "vdd", "p", wp)]


def tg(name: str, a: str, b: str, gn: str, gp: str, wn: float = 0.5, wp: float = 0.5) -> list[str]:
    """Transmission gate a-b, nfet gate gn, pfet gate gp."""
    return [dev(name + "n", a, gn, b, "n", wn), dev(name + "p", a, gp, b, "p", wp)]


def flop(pfx: str, d: str, q: str, ct: str, cb: str, wqn: float = 0.5, wqp: float = 1.0) -> list[str]:
    """Non-inverting TG master-slave flop on the rise of ct (cb its complement); the master is
    open while ct is low. wqn / wqp size the output inverter."""
    L = []
    L += tg("X%sm1" % pfx, d, pfx + "m", cb, ct)                          # master in, open while ck low
    L += inv("X%sm2" % pfx, pfx + "mi", pfx + "m")
    L += inv("X%sm3" % pfx, pfx + "mk", pfx + "mi", 0.42, 0.84)
    L += tg("X%sm4" % pfx, pfx + "mk", pfx + "m", ct, cb, 0.42, 0.42)     # keeper, open while ck high
    L += tg("X%ss1" % pfx, pfx + "mi", pfx + "s", ct, cb)                 # slave in, open while ck high
    L += inv("X%ss2" % pfx, q, pfx + "s", wqn, wqp)
    L += inv("X%ss3" % pfx, pfx + "sk", q, 0.42, 0.84)
    L += tg("X%ss4" % pfx, pfx + "sk", pfx + "s", cb, ct, 0.42, 0.42)     # keeper, open while ck low
    return L


def nand2(name: str, o: str, a: str, b: str, wn: float = 1.0, wp: float = 1.0) -> list[str]:
    """NAND2, series nfets 2x unit."""
    x = name.lower()[1:] + "x"
    return [dev(name + "na", o, a, x, "n", wn), dev(name + "nb", x, b, "vss", "n", wn),
            dev(name + "pa", o, a, "vdd", "p", wp), dev(name + "pb", o, b, "vdd", "p", wp)]


def nand3(name: str, o: str, a: str, b: str, c: str, wn: float = 1.5, wp: float = 1.0) -> list[str]:
    """NAND3, series nfets 3x unit."""
    x = name.lower()[1:] + "x"
    y = name.lower()[1:] + "y"
    return [dev(name + "na", o, a, x, "n", wn), dev(name + "nb", x, b, y, "n", wn),
            dev(name + "nc", y, c, "vss", "n", wn),
            dev(name + "pa", o, a, "vdd", "p", wp), dev(name + "pb", o, b, "vdd", "p", wp),
            dev(name + "pc", o, c, "vdd", "p", wp)]


def nor2(name: str, o: str, a: str, b: str, wn: float = 0.5, wp: float = 2.0) -> list[str]:
    """NOR2, parallel nfets unit, series pfets 2x unit."""
    x = name.lower()[1:] + "x"
    return [dev(name + "na", o, a, "vss", "n", wn), dev(name + "nb", o, b, "vss", "n", wn),
            dev(name + "pa", o, a, x, "p", wp), dev(name + "pb", x, b, "vdd", "p", wp)]


def rflop(pfx: str, d: str, q: str, ct: str, cb: str, rst: str = "rst", rstb: str = "rstb") -> list[str]:
    """Non-inverting TG master-slave flop on the rise of ct with asynchronous reset to q = 0:
    the master's output stage is a NAND with rstb (forces mb = 1), the slave's a NOR with rst
    (forces q = 0)."""
    L = []
    L += tg("X%sm1" % pfx, d, pfx + "m", cb, ct)
    L += nand2("X%sm2" % pfx, pfx + "mb", pfx + "m", rstb)
    L += inv("X%sm3" % pfx, pfx + "mk", pfx + "mb", 0.42, 0.84)
    L += tg("X%sm4" % pfx, pfx + "mk", pfx + "m", ct, cb, 0.42, 0.42)
    L += tg("X%ss1" % pfx, pfx + "mb", pfx + "s", ct, cb)
    L += nor2("X%ss2" % pfx, q, pfx + "s", rst)
    L += inv("X%ss3" % pfx, pfx + "sk", q, 0.42, 0.84)
    L += tg("X%ss4" % pfx, pfx + "sk", pfx + "s", cb, ct, 0.42, 0.42)
    return L
