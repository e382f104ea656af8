#!/usr/bin/env python3
"""Writes the PRBS7 data blocks of benches/ser4.sp and benches/deser_r1.sp.

Only these blocks of the two hand-written benches are generated; the rest is hand-written and
this generator copies it through unchanged. Each bench says so right under its title line.
  benches/ser4.sp      the data sources VD0 .. RD7 (one PWL source and 1 kohm per input D0..D7:
                       18 words of 8 bits, D0 first, changing 2 ns after each ck250 rise at
                       5.9 + 4k ns, 40 ps edges) and the line `compose expd` (the 144 bits sent)
  benches/deser_r1.sp  the CKd and slicer-stream sources, from "* CKd: PULSE" to "Ro o_v o_s 1k"
                       (still and drifting versions in series, selected by the parameter dr),
                       and the lines `compose pe` / `compose po` (the even and odd streams)

    python3 tools/gen/gen_prbs_pwl.py              rewrite those blocks of the two benches in place
    python3 tools/gen/gen_prbs_pwl.py --out DIR    write DIR/benches/ser4.sp and DIR/benches/deser_r1.sp
                                                   (the committed benches with the blocks regenerated)
    python3 tools/gen/gen_prbs_pwl.py --stdout     print the generated blocks only
"""
from __future__ import annotations

import sys

from genlib import ROOT, main, under_title
from prbs import prbs7

SER4 = "benches/ser4.sp"
DESER = "benches/deser_r1.sp"
SCRIPT = "gen_prbs_pwl.py"


def note_part(lines: str) -> str:
    return (f"* Generated in part by tools/gen/{SCRIPT} (python3 tools/gen/{SCRIPT}): {lines}; "
            "edit the generator, not those lines.")


# ------------------------------------------------------------------------------------------
# benches/ser4.sp: 8 data inputs, 18 words

SER_WORDS = 18   # words sent; word k holds bits 8k .. 8k+7 of the sequence, Dn = bit 8k+n
SER_T0 = 5.9     # first data change, ns: 2 ns after the first ck250 rise (~3.9 ns at tt)
SER_WORD = 4     # ns, one ck250 period


def ser_bits() -> list[int]:
    return prbs7(8 * SER_WORDS)


def ser_pwl(bits: list[int]) -> list[str]:
    """Continuation lines of one input's PWL: 40 ps edges centred 2 ns after the ck250 rise."""
    pts = [(0.0, bits[0])]
    for w in range(1, len(bits)):
        if bits[w] != bits[w - 1]:
            tc = SER_T0 + SER_WORD * (w - 1)
            pts.append((tc - 0.02, bits[w - 1]))
            pts.append((tc + 0.02, bits[w]))
    s = ["%gn %s" % (t, "{vdd}" if v else "0") for t, v in pts]
    return ["+ " + " ".join(s[i:i + 6]) for i in range(0, len(s), 6)]


def ser_sources() -> list[str]:
    b = ser_bits()
    out = []
    for k in range(8):
        out.append("VD%d dsrc%d 0 PWL(" % (k, k))
        out += ser_pwl([b[8 * w + k] for w in range(SER_WORDS)])
        out.append("+ )")
        out.append("RD%d dsrc%d dd%d 1k" % (k, k, k))
    return out


def ser_compose() -> list[str]:
    return ["compose expd values " + " ".join(map(str, ser_bits()))]


# ------------------------------------------------------------------------------------------
# benches/deser_r1.sp: CKd and the even / odd slicer streams, still and drifting

DES_RISES = 44   # CKd rises covered (run 3 ends at 39.5 ns)
DES_DLY = 0.19   # ns, CKd source edge to slicer output change: ~150 ps after the buffered CKd


def des_streams() -> tuple[list[int], list[int]]:
    """e[k], o[k]: line bits 2k and 2k+1 of the sequence."""
    b = prbs7(127)
    e = [b[(2 * k) % 127] for k in range(DES_RISES)]
    o = [b[(2 * k + 1) % 127] for k in range(DES_RISES)]
    return e, o


def des_fmt(pts: list[tuple[float, int]], hi: str) -> list[str]:
    s = ["%.3fn %s" % (t, hi if v else "0") for t, v in pts]
    return ["+ " + " ".join(s[i:i + 6]) for i in range(0, len(s), 6)]


def des_data_pts(edges: list[float], bits: list[int]) -> list[tuple[float, int]]:
    pts = [(0.0, 0)]
    prev = 0
    for t, v in zip(edges, bits):
        if v != prev:
            pts += [(t - 0.02, prev), (t + 0.02, v)]
            prev = v
    return pts


def des_delta(t: float) -> float:
    """CKd phase drift of run 3, ns: 0 to 16 ns, +150 ps at 21 ns, held to 23, -150 ps at 33."""
    if t < 16:
        return 0.0
    if t < 21:
        return 0.15 * (t - 16) / 5
    if t < 23:
        return 0.15
    if t < 33:
        return 0.15 - 0.30 * (t - 23) / 10
    return -0.15


def des_sources() -> list[str]:
    e, o = des_streams()
    still = [0.5 + k for k in range(DES_RISES)]
    drift = [t + des_delta(t) for t in still]
    L = ["* CKd: PULSE at the phase (amplitude vdd when dr = 0) in series with the drifting clock",
         "* (amplitude vdd when dr = 1), both shifted by td = ph; 1 kohm into the bench buffer",
         "Vck ck_p 0 PULSE(0 {vdd*(1-dr)} {0.5n+ph} 40p 40p 460p 1n)",
         "Vckdr ck_v ck_p PWL("]
    ck = [(0.0, 0)]
    for t in drift:
        ck += [(t - 0.02, 0), (t + 0.02, 1), (t + 0.48, 1), (t + 0.52, 0)]
    L += des_fmt(ck, "{vdd*dr}")
    L.append("+ ) td={ph}")
    L.append("Rck ck_v ck_s 1k")
    for name, off, bits, which, edge in (("e", 0.0, e, "even", "rise"),
                                         ("o", 0.5, o, "odd", "fall after rise")):
        L.append("* %s stream: %s[k] from ~150 ps after CKd %s k; still (dr = 0) in series with drifting (dr = 1)"
                 % (which, name, edge))
        L.append("V%ss %s_p 0 PWL(" % (name, name))
        L += des_fmt(des_data_pts([t + off + DES_DLY for t in still], bits), "{vdd*(1-dr)}")
        L.append("+ ) td={ph}")
        L.append("V%sd %s_v %s_p PWL(" % (name, name, name))
        L += des_fmt(des_data_pts([t + off + DES_DLY for t in drift], bits), "{vdd*dr}")
        L.append("+ ) td={ph}")
        L.append("R%s %s_v %s_s 1k" % (name, name, name))
    return L


def des_compose() -> list[str]:
    e, o = des_streams()
    return ["  compose pe values " + " ".join(map(str, e)),
            "  compose po values " + " ".join(map(str, o))]


# ------------------------------------------------------------------------------------------
# splicing into the hand-written benches

def splice(lines: list[str], block: list[str], path: str) -> list[str]:
    """Replace the lines from block[0] to block[-1] (found as whole lines, once) with block."""
    starts = [i for i, s in enumerate(lines) if s == block[0]]
    if len(starts) != 1:
        raise SystemExit(f"{path}: the line {block[0]!r} is there {len(starts)} times, not once")
    a = starts[0]
    ends = [i for i in range(a, len(lines)) if lines[i] == block[-1]]
    if not ends:
        raise SystemExit(f"{path}: no line {block[-1]!r} after {block[0]!r}")
    return lines[:a] + block + lines[ends[0] + 1:]


def splice_prefix(lines: list[str], line: str, path: str) -> list[str]:
    """Replace the one line that starts like line up to its values with line."""
    key = line.split(" values ")[0] + " values "
    hits = [i for i, s in enumerate(lines) if s.startswith(key)]
    if len(hits) != 1:
        raise SystemExit(f"{path}: the line {key!r}... is there {len(hits)} times, not once")
    return lines[:hits[0]] + [line] + lines[hits[0] + 1:]


def bench(path: str, blocks: list[list[str]], composes: list[str], what: str) -> str:
    lines = (ROOT / path).read_text(encoding="utf-8").split("\n")
    for block in blocks:
        lines = splice(lines, block, path)
    for c in composes:
        lines = splice_prefix(lines, c, path)
    return under_title("\n".join(lines), note_part(what))


def ser4() -> str:
    return bench(SER4, [ser_sources()], ser_compose(), "the data sources VD0 .. RD7 and compose expd")


def deser_r1() -> str:
    return bench(DESER, [des_sources()], des_compose(),
                 "the lines from \"* CKd: PULSE\" to \"Ro o_v o_s 1k\" and compose pe, compose po")


def blocks_only() -> str:
    out = [f"* ---- {SER4}"] + ser_sources() + ser_compose()
    out += [f"* ---- {DESER}"] + des_sources() + des_compose()
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    sys.exit(main(__doc__.splitlines()[0], {SER4: ser4, DESER: deser_r1}, stdout_text=blocks_only))
