"""The `flow` bench: the lane logic through the stock ORFS flow (flow/run.sh), and its figures.

``python -m tobra.flow_report --run WORK`` runs ``flow/run.sh WORK`` (synthesis to detailed
routing and the final report on sky130hd, at the slow and fast corners with a 5% derate), then
reads the flow's own reports and prints, one ``name = number`` a line:

* ``setup_slack_ns`` and ``hold_slack_ns``: the worst (least) slack over the flow's corners, from
  ``6_corners.rpt`` (flow/corners.tcl, in the final report's session on the extracted layout),
  with a line naming the corner that gave it and each corner's slack
  (``setup_slack_<corner>_ns``, ``hold_slack_<corner>_ns``);
* ``route_violations``: the detailed router's count after its last iteration (``5_2_route.log``);
* ``cells``, ``area_um2`` and ``power_mw`` at the typical corner (``6_typical.rpt``,
  flow/typical.tcl: cells with a signal pin, their area, OpenSTA's vectorless power);
* ``flow_cpu_s`` and ``flow_wall_s``: the flow's CPU (user + system of every process it ran)
  and wall time.

Without ``--run`` it reads a WORK folder that flow/run.sh has filled. A missing report, a line it
can't read, a corner missing or given twice, or a flow that stops makes the exit non-zero with no
figure printed.
"""
from __future__ import annotations

import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
SUBDIR = Path("sky130hd") / "tobra_logic" / "base"

# [INFO DRT-0199]   Number of violations = 12.
_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
_ROUTE_DONE = re.compile(r"\[INFO DRT-0198\] Complete detail routing\.")
_CORNER = re.compile(r"^corner (\S+) setup_slack_ns (\S+) hold_slack_ns (\S+)$")
_TYPICAL_KEYS = ("cells", "area_um2", "power_mw")


def _number(text: str, what: str) -> float:
    """A finite float, else ValueError naming what it is."""
    try:
        v = float(text)
    except ValueError:
        raise ValueError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(v) or abs(v) > 1e6:
        raise ValueError(f"{what}: {text} is not a finite time or figure (no constrained path?)")
    return v


def route_violations(log: str) -> int:
    """The detailed router's violations after its last iteration.

    The count is the last ``Number of violations = N`` line, which must come before the router's
    ``Complete detail routing`` line; a log with neither, or with no count, is not read.
    """
    lines = log.splitlines()
    done = [i for i, ln in enumerate(lines) if _ROUTE_DONE.search(ln)]
    if not done:
        raise ValueError("the detailed router's log has no 'Complete detail routing' line")
    counts = [(i, int(m.group(1))) for i, ln in enumerate(lines)
              if (m := _VIOLATIONS.search(ln))]
    counts = [(i, n) for i, n in counts if i < done[-1]]
    if not counts:
        raise ValueError("the detailed router's log has no 'Number of violations' line")
    return counts[-1][1]


def corner_slacks(report: str, corners=CORNERS) -> dict[str, dict[str, float]]:
    """Each corner's worst setup and hold slack (ns) from 6_corners.rpt.

    One line a corner, ``corner NAME setup_slack_ns S hold_slack_ns H``; every corner asked for
    must appear once, and no other line may appear.
    """
    out: dict[str, dict[str, float]] = {}
    for ln in report.splitlines():
        if not ln.strip():
            continue
        m = _CORNER.match(ln.strip())
        if not m:
            raise ValueError(f"6_corners.rpt: unread line '{ln.strip()}'")
        name = m.group(1)
        if name in out:
            raise ValueError(f"6_corners.rpt: corner {name} given twice")
        out[name] = {"setup": _number(m.group(2), f"{name} setup slack"),
                     "hold": _number(m.group(3), f"{name} hold slack")}
    missing = [c for c in corners if c not in out]
    if missing:
        raise ValueError(f"6_corners.rpt: no line for corner {', '.join(missing)}")
    extra = [c for c in out if c not in corners]
    if extra:
        raise ValueError(f"6_corners.rpt: corner {', '.join(extra)} is not one of the flow's")
    return out


def worst_slack(slacks: dict[str, dict[str, float]], check: str) -> tuple[float, str]:
    """The least slack of one check ('setup' or 'hold') over the corners, and its corner."""
    corner = min(slacks, key=lambda c: slacks[c][check])
    return slacks[corner][check], corner


def typical_figures(report: str) -> dict[str, float]:
    """cells, area_um2 and power_mw from 6_typical.rpt, ``name value`` a line, each once."""
    out: dict[str, float] = {}
    for ln in report.splitlines():
        if not ln.strip():
            continue
        parts = ln.split()
        if len(parts) != 2 or parts[0] not in _TYPICAL_KEYS:
            raise ValueError(f"6_typical.rpt: unread line '{ln.strip()}'")
        if parts[0] in out:
            raise ValueError(f"6_typical.rpt: {parts[0]} given twice")
        out[parts[0]] = _number(parts[1], parts[0])
    missing = [k for k in _TYPICAL_KEYS if k not in out]
    if missing:
        raise ValueError(f"6_typical.rpt: no {', '.join(missing)}")
    if out["cells"] <= 0 or out["area_um2"] <= 0 or out["power_mw"] <= 0:
        raise ValueError("6_typical.rpt: cells, area and power must be positive")
    return out


def _read(path: Path) -> str:
    if not path.is_file():
        raise ValueError(f"missing report {path}")
    return path.read_text()


def figures(work: Path) -> list[str]:
    """The bench's lines from a WORK folder that flow/run.sh has filled."""
    logs = work / "logs" / SUBDIR
    reports = work / "reports" / SUBDIR
    viol = route_violations(_read(logs / "5_2_route.log"))
    slacks = corner_slacks(_read(reports / "6_corners.rpt"))
    typ = typical_figures(_read(reports / "6_typical.rpt"))
    lines = []
    for check in ("setup", "hold"):
        v, corner = worst_slack(slacks, check)
        lines.append(f"{check}_slack_ns = {v:.4f}")
        lines.append(f"worst {check} slack at the {corner} corner")
        for c in CORNERS:
            lines.append(f"{check}_slack_{c}_ns = {slacks[c][check]:.4f}")
    lines.append(f"route_violations = {viol}")
    lines.append(f"cells = {int(typ['cells'])}")
    lines.append(f"area_um2 = {typ['area_um2']:.1f}")
    lines.append(f"power_mw = {typ['power_mw']:.4f}")
    return lines


def run_flow(work: Path) -> tuple[float, float]:
    """flow/run.sh WORK; its CPU (user + system, s) and wall (s). CalledProcessError if it fails."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    t0 = time.monotonic()
    log = work.parent / f"{work.name}.log"
    work.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as f:
        subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], stdout=f,
                       stderr=subprocess.STDOUT, check=True, cwd=ROOT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return cpu, time.monotonic() - t0


def main(argv: list[str]) -> int:
    args = [a for a in argv if a != "--run"]
    if len(args) != 1:
        print("usage: python -m tobra.flow_report [--run] WORK", file=sys.stderr)
        return 2
    work = Path(args[0])
    if not work.is_absolute():
        work = ROOT / work
    cost = None
    if "--run" in argv:
        try:
            cost = run_flow(work)
        except (subprocess.CalledProcessError, OSError) as e:
            print(f"flow: flow/run.sh stopped ({e}); log {work.parent / (work.name + '.log')}",
                  file=sys.stderr)
            return 1
    try:
        lines = figures(work)
    except (ValueError, OSError) as e:
        print(f"flow: {e}", file=sys.stderr)
        return 1
    for ln in lines:
        print(ln)
    if cost is not None:
        print(f"flow_cpu_s = {cost[0]:.0f}")
        print(f"flow_wall_s = {cost[1]:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
