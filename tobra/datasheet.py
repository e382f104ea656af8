"""The datasheet's plots and figure tables from one signoff run folder.

    python -m tobra.datasheet --run RUN --label "clean-clone CI of e4a0fb5" \\
        --out doc/img --doc doc/datasheet.rst [--trace-run RUN2 --trace-label "..."]
    python -m tobra.datasheet --pattern-run build/energy --pattern-label "runs of <commit>" \\
        --doc doc/datasheet.rst

RUN is a signoff output folder (``build/signoff/tobra``, or its ``spec`` folder) holding
``<bench>/<corner>/``: the lane, model, txrl, rxrl, txdrv, deskew, slicer, clkamp and offset
benches at tt, ss_hot and ff_cold (offset at tt). The PNGs go to --out; the tables replace the
text between each ``.. generated: NAME`` and ``.. end generated: NAME`` pair in --doc. Every
plot title and table names --label, the bench and its tag (model, schematic or extracted).
The training trace (``trace`` lines of the model harness's train case) is read from
--trace-run when given, else from RUN. Anything missing or garbled ends the run with exit 2.

The energy of the costliest data pattern (section ``energy-pattern``) comes from runs outside CI,
written only when --pattern-run is given (with or without --run): PATTERN_RUN/<pattern>_<corner>/
holds the lane with that pattern (``make energy-pattern PATTERN=... CORNER=...``): prbs7 and
prbs15 at tt, ss_hot and ff_cold, and clock and sparse at all three or none.

What this module measures (each function's docstring has its equation):

* ISI and reflections at the RX pad:  ISI = main - EH / 2, main = (mean of the ones - mean of
  the zeros) / 2 at the eye's best phase, EH the inner eye height (peak distortion: EH / 2 =
  main - sum |cursors|, and PRBS7's ones and zeros each see every neighbour about equally often)
* the front end's output from the model's RX pad record: one pole, y' = (x - y) / tau, exact
  for a record linear between its points
* the bathtub:  BER(phi) = (1 / N) sum_k E_J[ Q(s_k v_k(phi + J) / sigma_n) ],  J ~ N(0, sigma_j),
  s_k the sign of bit k at the best phase (largest smallest |v|); the width at 1e-12 counts the
  grid phases around the best phase with BER <= 1e-12, as the model's margin does
* energy by supply domain of the lane: E = P / 2 Gb/s, the 0.25 V rails' current at 1.8 V
* the bits of a PRBS7 run inside its energy window: bit k at the RX pad on [t0 + k UI,
  t0 + (k+1) UI), t0 from the pad's eye (tobra.lane.eye_of), the window's bits those whose UI
  lies in the window (tobra.lane.window_bits)
"""
from __future__ import annotations

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from tobra import budget
from tobra.budget import BudgetError

CORNERS = ("tt", "ss_hot", "ff_cold")
# the data patterns of the energy-pattern section (tobra.lane.pattern): the bench of each (prbs7
# the CI bench, the others in benches/crossed/crossed.toml) and its name in the tables
PATTERNS = {"prbs7": ("lane", "PRBS7"), "prbs15": ("lane_prbs15", "PRBS15 stretch"),
            "clock": ("lane_clock", "1010 repeated"), "sparse": ("lane_sparse", "a 1, 15 zeros")}
UI_S = 500e-12
BIT_RATE = 2e9
N_BITS_LINK = 8
BER_TARGET = 1e-12
RAIL_COUNTED_V = 1.8              # the 0.25 V rails' current is counted at 1.8 V
STATES = ["IDLE", "SETTLE", "OFFSET", "DESKEW", "ALIGN", "SLIP", "MARKER", "TRAINED",
          "OFFSET_TIMEOUT", "LINE_ERROR", "DESKEW_TIMEOUT", "SLIP_TIMEOUT", "MARKER_TIMEOUT",
          "NO_CLOCK"]

# tags of each bench's figures (the front end, rx_term, rx_ls and the slicers, is drawn and
# simulated extracted in every bench that holds it)
TAG_LANE = "transistors, schematic, front end extracted"
TAG_MODEL = "model"
TAG = {"txrl": "transistors, schematic", "rxrl": "transistors, schematic, front end extracted",
       "txdrv": "transistors, schematic, front end extracted",
       "deskew": "transistors, schematic", "clkamp": "transistors, schematic",
       "slicer": "transistors, extracted", "offset": "transistors, extracted front end"}
# the budget's and the bathtub's row for sl_noise_v (characterise: .noise of vo - vr)
FE_NOISE_ROW = ("front-end noise at the slicer input, pad-referred (mV; the slicer's own noise "
                "not included)")


class DatasheetError(RuntimeError):
    """A run folder lacks a file or a figure, or a file is garbled."""


# --- reading a run folder -----------------------------------------------------------------

def spec_dir(run, bench="lane") -> Path:
    """The folder holding <bench>/<corner>/: RUN itself or RUN/spec."""
    p = Path(run)
    for d in (p / "spec", p):
        if (d / bench).is_dir():
            return d
    raise DatasheetError(f"{p}: no {bench}/ bench folder here or in {p / 'spec'}")


def figures(path, names) -> dict:
    """The ``name = number`` figures ``names`` of a bench log (tobra.budget.read_figures)."""
    try:
        return budget.read_figures(path, tuple(names), Path(path).parent.parent.name)
    except BudgetError as exc:
        raise DatasheetError(str(exc)) from exc


def _number(text, where):
    try:
        return budget.parse_number(where, text)
    except BudgetError as exc:
        raise DatasheetError(str(exc)) from exc


def _curve(f, y, where, n_min=10):
    f, y = np.asarray(f, float), np.asarray(y, float)
    if len(f) < n_min:
        raise DatasheetError(f"{where}: {len(f)} points, need at least {n_min}")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise DatasheetError(f"{where}: frequencies not positive and rising")
    return f, y


def _tagged_lines(p: Path, tag: str, n_fields: int, what: str):
    """(where, fields) of each line of file p that starts with the word tag; a line with other
    than n_fields fields, or a missing file, raises DatasheetError."""
    if not p.is_file():
        raise DatasheetError(f"{what} {p} not found")
    for n, ln in enumerate(p.read_text(errors="replace").splitlines(), 1):
        if not ln.startswith(tag + " "):
            continue
        parts = ln.split()
        if len(parts) != n_fields:
            raise DatasheetError(f"{p}:{n}: garbled {tag} line {ln[:60]!r}")
        yield f"{p}:{n}", parts


def txrl_curves(path) -> dict:
    """Bench txrl's ``curve <state> <Hz> <dB>`` lines: {state: (f_hz, rl_db)} for the four
    states running_high, running_low (the driver running, data held at 1 / 0) and
    frozen_high, frozen_low (.ac with the switches frozen, review R6)."""
    p = Path(path)
    rows: dict[str, list] = {}
    for where, parts in _tagged_lines(p, "curve", 4, "txrl log"):
        rows.setdefault(parts[1], []).append((_number(parts[2], where),
                                              _number(parts[3], where)))
    out = {}
    for s in ("running_high", "running_low", "frozen_high", "frozen_low"):
        if s not in rows:
            raise DatasheetError(f"{p}: no curve {s}")
        a = np.array(rows[s])
        out[s] = _curve(a[:, 0], a[:, 1], f"{p} curve {s}")
    return out


def _pairs(p: Path, what: str) -> tuple[list, list]:
    """The two-number lines of file p and its '#' lines: (rows, notes). Blank lines are skipped;
    a line of other than two fields, a missing file or a value that is not a finite number
    raises DatasheetError."""
    if not p.is_file():
        raise DatasheetError(f"{what} {p} not found")
    rows, notes = [], []
    for n, ln in enumerate(p.read_text(errors="replace").splitlines(), 1):
        if ln.lstrip().startswith("#"):
            notes.append(ln)
            continue
        if not ln.strip():
            continue
        parts = ln.split()
        if len(parts) != 2:
            raise DatasheetError(f"{p}:{n}: {len(parts)} fields, expected two: {ln[:60]!r}")
        rows.append((_number(parts[0], f"{p}:{n}"), _number(parts[1], f"{p}:{n}")))
    return rows, notes


def rxrl_curve(path) -> tuple:
    """Bench rxrl's rxrl_curve.txt (ngspice wrdata of rl = -20 log10 |Gamma|): (f_hz, rl_db)."""
    p = Path(path)
    rows, _ = _pairs(p, "rxrl curve")
    if not rows:
        raise DatasheetError(f"{p}: empty")
    a = np.array(rows)
    return _curve(a[:, 0], a[:, 1], str(p))


def training_trace(path) -> dict:
    """The model harness's ``trace <us> <state> <trim_e> <trim_o> <dly>`` lines (train case):
    arrays t_us, state, trim_e, trim_o, dly. Needs two lines or more, time not falling, states
    0..13 and codes 0..63."""
    p = Path(path)
    rows = []
    for where, parts in _tagged_lines(p, "trace", 6, "model train log"):
        t = _number(parts[1], where)
        try:
            st, te, to, dl = (int(x) for x in parts[2:])
        except ValueError as exc:
            raise DatasheetError(f"{where}: garbled trace line {' '.join(parts)[:60]!r}") from exc
        if not 0 <= st < len(STATES) or not all(0 <= c <= 63 for c in (te, to, dl)):
            raise DatasheetError(f"{where}: state or code out of range in "
                                 f"{' '.join(parts)[:60]!r}")
        rows.append((t, st, te, to, dl))
    if len(rows) < 2:
        raise DatasheetError(f"{p}: {len(rows)} trace lines (a harness that prints them: "
                             "model/tb_link.sv, case train)")
    a = np.array(rows)
    if np.any(np.diff(a[:, 0]) < 0):
        raise DatasheetError(f"{p}: trace time falls")
    return {"t_us": a[:, 0], "state": a[:, 1].astype(int), "trim_e": a[:, 2].astype(int),
            "trim_o": a[:, 3].astype(int), "dly": a[:, 4].astype(int)}


def phase_starts(trace) -> dict:
    """{state name: first time (us) it is seen} in the order of the trace."""
    out = {}
    for t, s in zip(trace["t_us"], trace["state"]):
        out.setdefault(STATES[int(s)], float(t))
    return out


def model_params(path) -> dict:
    """A model parameter file (``name value`` lines, ``#`` comments) as {name: float}."""
    p = Path(path)
    if not p.is_file():
        raise DatasheetError(f"model parameters {p} not found")
    out = {}
    for n, ln in enumerate(p.read_text(errors="replace").splitlines(), 1):
        if not ln.strip() or ln.lstrip().startswith("#"):
            continue
        parts = ln.split()
        if len(parts) != 2:
            raise DatasheetError(f"{p}:{n}: garbled line {ln[:60]!r}")
        out[parts[0]] = _number(parts[1], f"{p}:{n}")
    for k in ("sl_noise_v", "ck_jitter_s", "fe_pole_hz"):
        if k not in out:
            raise DatasheetError(f"{p}: no {k}")
    return out


def model_eye_record(path) -> tuple:
    """The model harness's eye file (``t_s v_V`` lines, ``# ... N points a UI`` header):
    (t_s, v_V, points a UI)."""
    p = Path(path)
    rows, notes = _pairs(p, "model eye file")
    nph = None
    for ln in notes:
        m = re.search(r"(\d+) points a UI", ln)
        if m:
            nph = int(m.group(1))
    if nph is None or nph < 8:
        raise DatasheetError(f"{p}: no '# ... N points a UI' header")
    if len(rows) < 16 * nph:
        raise DatasheetError(f"{p}: {len(rows)} points, need at least 16 UI")
    a = np.array(rows)
    if np.any(np.diff(a[:, 0]) <= 0):
        raise DatasheetError(f"{p}: time not rising")
    return a[:, 0], a[:, 1], nph


# --- measurements -------------------------------------------------------------------------

def main_and_isi_mv(t, v, bits, t0, best_phase_ui, eye_height_v, ui=UI_S, skip_bits=8) -> tuple:
    """(main, ISI) in mV at the eye's best phase: main = (mean of the ones - mean of the zeros)
    / 2, ISI = main - EH / 2. ``bits`` are the bits from t0 (bit k in [t0 + k ui, t0 + (k+1)
    ui)), as tobra.eye.eye takes them."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    b = np.asarray(bits).astype(int)
    k = np.arange(skip_bits, len(b))
    ts = t0 + (k + best_phase_ui) * ui
    ok = (ts >= t[0]) & (ts <= t[-1])
    k, ts = k[ok], ts[ok]
    if np.sum(b[k] == 1) < 2 or np.sum(b[k] == 0) < 2:
        raise DatasheetError("main cursor: fewer than 2 ones or 2 zeros inside the record")
    vs = np.interp(ts, t, v)
    main = (vs[b[k] == 1].mean() - vs[b[k] == 0].mean()) / 2
    return float(main * 1e3), float((main - eye_height_v / 2) * 1e3)


def pole_filter(x, dt_s, f_pole_hz, y0=None) -> np.ndarray:
    """One pole, y' = (x - y) / tau with tau = 1 / (2 pi f_pole), on a record x sampled every
    dt_s and linear between its points (exact for such a record):
    y[n+1] = a y[n] + (1 - a) x[n] + (1 - tau (1 - a) / dt) (x[n+1] - x[n]),  a = e^(-dt/tau).
    y starts at y0 (x[0] if not given)."""
    x = np.asarray(x, float)
    if not (dt_s > 0 and f_pole_hz > 0):
        raise DatasheetError("pole_filter: dt and the pole must be positive")
    tau = 1 / (2 * math.pi * f_pole_hz)
    a = math.exp(-dt_s / tau)
    g = 1 - tau * (1 - a) / dt_s
    y = np.empty_like(x)
    y[0] = x[0] if y0 is None else y0
    for n in range(len(x) - 1):
        y[n + 1] = a * y[n] + (1 - a) * x[n] + g * (x[n + 1] - x[n])
    return y


def _q(x):
    """Gaussian tail Q(x) = erfc(x / sqrt 2) / 2."""
    from scipy.special import erfc
    return 0.5 * erfc(np.asarray(x, float) / math.sqrt(2))


def bathtub(v, nph, sigma_n_v, sigma_j_ui, jit_sigmas=8.0, n_jit=65) -> dict:
    """Bathtub of a record v (one value a grid phase, nph a UI, bit k at v[k nph .. k nph +
    nph - 1]) about a threshold at 0, with Gaussian noise sigma_n_v and jitter sigma_j_ui:
    BER(phi) = (1 / N) sum_k E_J[Q(s_k v_k(phi + J) / sigma_n)], J over +-jit_sigmas sigma_j in
    n_jit points (Gaussian weights; the tail past 8 sigma is under 1e-15, so 1e-12 is reached
    by the jitter alone, as lane_pkg::bathtub_ui, the model's margin, takes it too), v linear between grid points; s_k the sign of bit k at the best
    phase (the phase of the largest smallest |v| over the bits). Bits whose shifted sample
    leaves the record are left out. Returns log10_ber (nph), best_phase_ui, width_ui (the grid
    phases around the best phase with BER <= 1e-12, taken round the UI, over nph; 0 if the best
    one is above) and centre_ui (the middle of those phases)."""
    v = np.asarray(v, float)
    if nph < 4 or len(v) < 4 * nph or len(v) % nph:
        raise DatasheetError(f"bathtub: record of {len(v)} points is not whole UIs of {nph}")
    if not (sigma_n_v > 0 and sigma_j_ui >= 0):
        raise DatasheetError("bathtub: noise must be positive and jitter not negative")
    nb = len(v) // nph
    grid = v.reshape(nb, nph)
    best = int(np.argmax(np.abs(grid).min(axis=0)))
    sign = np.where(grid[:, best] >= 0, 1.0, -1.0)
    if sigma_j_ui > 0:
        z = np.linspace(-jit_sigmas, jit_sigmas, n_jit)
        w = np.exp(-0.5 * z * z)
        shifts = z * sigma_j_ui * nph
    else:
        w, shifts = np.ones(1), np.zeros(1)
    idx_bit = np.arange(nb)[:, None] * nph
    ber = np.zeros(nph)
    for m in range(nph):
        acc = 0.0
        for wj, sh in zip(w, shifts):
            ph = m + sh
            m0 = math.floor(ph)
            fr = ph - m0
            ia = idx_bit[:, 0] + m0
            ok = (ia >= 0) & (ia + 1 < len(v))
            va = v[ia[ok]] + (v[ia[ok] + 1] - v[ia[ok]]) * fr
            acc += wj * _q(sign[ok] * va / sigma_n_v).sum() / nb
        ber[m] = acc / w.sum()
    log_ber = np.log10(np.maximum(ber, 1e-300))
    width, centre = 0.0, best / nph
    if ber[best] <= BER_TARGET:
        # the open run about the best phase, taken round the UI (phase 1 is the next bit's 0)
        lo = hi = best
        while hi - lo + 1 < nph and ber[(lo - 1) % nph] <= BER_TARGET:
            lo -= 1
        while hi - lo + 1 < nph and ber[(hi + 1) % nph] <= BER_TARGET:
            hi += 1
        width, centre = (hi - lo + 1) / nph, ((lo + hi) / 2 / nph) % 1.0
    return {"log10_ber": log_ber, "best_phase_ui": best / nph, "width_ui": width,
            "centre_ui": centre}


def model_bathtub(eye_file, params_file, trim_code, jit_sigmas=8.0) -> dict:
    """The bathtub of the model's bit 0 from its RX pad record (the harness's eye case): the pad
    through the front end's pole (fe_pole_hz), less the even slicer's pad-referred threshold at
    its trim code (sl_code_K / sl_thr_K, interpolated as the model does), with the model's
    sl_noise_v and ck_jitter_s. The record's first 2 UI (the pole's start) are left out."""
    t, v, nph = model_eye_record(eye_file)
    p = model_params(params_file)
    codes = [p[f"sl_code_{k}"] for k in range(int(p.get("sl_ncodes", 0)))]
    thrs = [p[f"sl_thr_{k}"] for k in range(len(codes))]
    if len(codes) < 2:
        raise DatasheetError(f"{params_file}: no threshold table (sl_ncodes, sl_code_K, sl_thr_K)")
    thr = float(np.interp(trim_code, codes, thrs))
    dt = float(np.median(np.diff(t)))
    y = pole_filter(v, dt, p["fe_pole_hz"])
    n = (len(y) // nph) * nph
    rec = (y - thr)[2 * nph:n]
    out = bathtub(rec, nph, p["sl_noise_v"], p["ck_jitter_s"] / UI_S, jit_sigmas)
    out.update(noise_mv=p["sl_noise_v"] * 1e3, jitter_ps=p["ck_jitter_s"] * 1e12,
               bits=len(rec) // nph, threshold_mv=thr * 1e3)
    return out


def energy_split(lane_log_figs: dict, vdd_v: float) -> dict:
    """Energy of one data bit by supply domain (pJ/bit, E = P / 2 Gb/s) and the clock lane's
    power (mW) from the lane's mean supply currents (A, negative out of the source):
    TX vdd, the data bit's 0.25 V rail counted at 1.8 V, RX vdd; the clock lane's vdd and rail;
    and the clock lane shared over the link's eight bits (pJ/bit)."""
    need = ("i_vdd_txd", "i_vdd_rxd", "i_vdd_clk", "i_vgrs_d", "i_vgrs_c")
    missing = [k for k in need if k not in lane_log_figs]
    if missing:
        raise DatasheetError(f"lane log: no {', '.join(missing)}")
    if not 1.0 < vdd_v < 2.5:
        raise DatasheetError(f"vdd {vdd_v} V is not a supply of this lane")
    f = lane_log_figs
    e = lambda p_w: p_w / BIT_RATE * 1e12  # noqa: E731
    out = {"tx_vdd_pj": e(-f["i_vdd_txd"] * vdd_v),
           "tx_rail_pj": e(-f["i_vgrs_d"] * RAIL_COUNTED_V),
           "rx_vdd_pj": e(-f["i_vdd_rxd"] * vdd_v),
           "clk_vdd_mw": -f["i_vdd_clk"] * vdd_v * 1e3,
           "clk_rail_mw": -f["i_vgrs_c"] * RAIL_COUNTED_V * 1e3}
    out["data_pj"] = out["tx_vdd_pj"] + out["tx_rail_pj"] + out["rx_vdd_pj"]
    out["clk_mw"] = out["clk_vdd_mw"] + out["clk_rail_mw"]
    out["clk_pj_link_bit"] = out["clk_mw"] * 1e-3 / (N_BITS_LINK * BIT_RATE) * 1e12
    for k, x in out.items():
        if not x > 0:
            raise DatasheetError(f"energy {k} = {x}: a supply gives no power (sign or figure)")
    return out


def lane_energy(ld: Path) -> dict:
    """energy_split of one lane run folder (<bench>/<corner>/): the currents of its lane.log at
    the vdd that its command.log's first note states, checked against the data_pj_per_bit it
    printed (1%)."""
    pj = figures(ld / "command.log", ("data_pj_per_bit",))["data_pj_per_bit"]
    m = re.search(r"vdd ([0-9.]+) V", (ld / "command.log").read_text(errors="replace"))
    if not m:
        raise DatasheetError(f"{ld / 'command.log'}: no 'vdd X V' line")
    en = energy_split(figures(ld / "lane.log", ("i_vdd_txd", "i_vdd_rxd", "i_vdd_clk", "i_vgrs_d",
                                                "i_vgrs_c")), float(m.group(1)))
    if abs(en["data_pj"] - pj) > 0.01 * pj:
        raise DatasheetError(f"{ld}: the supply split ({en['data_pj']:.3f}) does not add up to "
                             f"the lane's data_pj_per_bit ({pj:.3f})")
    return en


def prbs7_window(ld: Path) -> dict:
    """The bits of a PRBS7 lane run inside its energy window (tobra.lane.window_bits), placed by
    the RX pad's eye in its lane.txt as the bench places them."""
    from tobra import bits as tbits
    from tobra import lane, wave

    try:
        raw = wave.read_wrdata(ld / "lane.txt")
    except (OSError, ValueError) as exc:
        raise DatasheetError(f"{ld / 'lane.txt'}: {exc}") from exc
    if "v(xlane.pad_rxd)" not in raw:
        raise DatasheetError(f"{ld / 'lane.txt'}: no v(xlane.pad_rxd)")
    t = raw["time"]
    try:
        t0, _ = lane.eye_of(t, raw["v(xlane.pad_rxd)"], lane.T_EN_S + 6e-9)
        # t0 is the latest start at or before the eye's first bit; three periods on cover the run
        return lane.window_bits(np.tile(tbits.prbs7(127), 4), t0, *lane.energy_window(t[-1]))
    except (ValueError, lane.BenchError) as exc:
        raise DatasheetError(f"{ld / 'lane.txt'}: {exc}") from exc


WINDOW_FIGS = ("window_first_bit", "window_last_bit", "window_bits", "window_ones",
               "window_transitions", "window_longest_ones", "window_longest_zeros")


def collect_pattern(run) -> dict:
    """{pattern: {corner: figures}} from a folder of pattern runs (see the module doc): each the
    lane's figures, its energy split (lane_energy) and its energy window's bits. prbs7 and prbs15
    must be there at every corner; another pattern at every corner or none."""
    run = Path(run)
    out = {}
    for name, (bench, _) in PATTERNS.items():
        found = [c for c in CORNERS if (run / f"{name}_{c}").is_dir()]
        if not found and name not in ("prbs7", "prbs15"):
            continue
        if len(found) != len(CORNERS):
            raise DatasheetError(f"{run}: pattern {name} at {', '.join(found) or 'no corner'}; "
                                 f"it needs {', '.join(CORNERS)}")
        out[name] = {}
        for c in CORNERS:
            ld = spec_dir(run / f"{name}_{c}", bench) / bench / c
            f = figures(ld / "command.log", ("data_pj_per_bit", "clock_lane_mw", "bit_errors",
                                             "bits_compared", "eye_height_mv", "eye_width_ui",
                                             *(WINDOW_FIGS if name != "prbs7" else ())))
            if name == "prbs15":
                f.update(figures(ld / "command.log", ("pattern_first_bit",)))
            win = prbs7_window(ld) if name == "prbs7" else {}
            out[name][c] = {**f, **lane_energy(ld), **win}
    return out


def pattern_table(r: dict, label: str) -> str:
    """The section energy-pattern: each pattern's data-bit energy, its split by supply, the
    clock lane, the bits in the energy window, the compare and the eye, at each corner; which
    pattern draws most, and whether the PRBS15 stretch draws more than PRBS7."""
    names = list(r)
    lab = {n: PATTERNS[n][1] for n in names}
    p7 = r["prbs7"]

    def table(head, cell):
        return rst_table([head, *CORNERS], [[lab[n], *[cell(r[n][c], p7[c]) for c in CORNERS]]
                                            for n in names])
    energy = table("data bit, TX + RX (pJ/bit; limit 20 at tt)",
                   lambda x, ref: f"{x['data_pj']:.2f}" + (
                       "" if x is ref else f" ({x['data_pj'] - ref['data_pj']:+.2f}, "
                                           f"{(x['data_pj'] / ref['data_pj'] - 1) * 100:+.1f}%)"))
    split = table("TX vdd / TX 0.25 V rail at 1.8 V / RX vdd (pJ/bit)",
                  lambda x, _: f"{x['tx_vdd_pj']:.2f} / {x['tx_rail_pj']:.2f} / "
                               f"{x['rx_vdd_pj']:.2f}")
    clk = table("clock lane power (mW; reported)", lambda x, _: f"{x['clk_mw']:.1f}")
    window = table("energy window at the RX pad: bits, ones, transitions, runs of 1 / 0",
                   lambda x, _: f"{x['window_bits']:.0f}, {x['window_ones']:.0f}, "
                                f"{x['window_transitions']:.0f}, {x['window_longest_ones']:.0f} / "
                                f"{x['window_longest_zeros']:.0f}")
    checks = table("bits compared, in error; eye height (mV) / width (UI) at the RX pad",
                   lambda x, _: f"{x['bits_compared']:.0f}, {x['bit_errors']:.0f}; "
                                f"{x['eye_height_mv']:.1f} / {x['eye_width_ui']:.3f}")
    first = {int(r["prbs15"][c]["pattern_first_bit"]) for c in CORNERS}
    if len(first) != 1:
        raise DatasheetError(f"the corners' stretches start at different bits ({sorted(first)})")
    less = [c for c in CORNERS if not r["prbs15"][c]["data_pj"] > p7[c]["data_pj"]]
    verdict = ("The PRBS15 stretch draws more than PRBS7 at every corner."
               if not less else
               "The PRBS15 stretch draws no more than PRBS7 at " + ", ".join(less) + ".")
    most = []
    for c in CORNERS:
        n = max(names, key=lambda k: r[k][c]["data_pj"])
        most.append(f"{lab[n]} at {c} ({r[n][c]['data_pj']:.2f} pJ/bit)")
    return (f"Bench lane with each pattern in place of PRBS7 (``tobra/lane.py --pattern``; PRBS7 "
            f"the CI bench, the others benches lane_PATTERN of ``benches/crossed/crossed.toml``, "
            f"outside CI), {TAG_LANE}, {label}: the same lead, codes and energy window (38.25 to "
            f"82.25 ns). The PRBS15 stretch is prbs_gen's PRBS15 from its reset state, bits "
            f"{first.pop()} on, its runs of 15 ones and 14 zeros inside the window. In brackets: "
            "against PRBS7 at the same corner (pJ/bit, %).\n\n"
            + energy + "\n\n" + split + "\n\n" + clk + "\n\n" + window + "\n\n" + checks
            + "\n\n" + verdict + " The costliest pattern run: " + "; ".join(most) + ".")


def write_pattern(args) -> None:
    doc = Path(args.doc)
    if not doc.is_file():
        raise DatasheetError(f"{doc} not found")
    body = pattern_table(collect_pattern(args.pattern_run), args.pattern_label)
    doc.write_text(replace_generated(doc.read_text(), "energy-pattern", body))


def worst(values: dict, pick=min) -> tuple:
    """(corner, value) of the worst of {corner: value} by ``pick`` (min or max)."""
    if not values:
        raise DatasheetError("no values to pick the worst from")
    c = pick(values, key=values.get)
    return c, values[c]


# --- plots --------------------------------------------------------------------------------

def _fig(w=5.0, h=3.2):
    from tobra import plots  # noqa: F401  (sets the Agg backend)
    import matplotlib.pyplot as plt
    return plt.subplots(figsize=(w, h), dpi=100)


def _finish(fig, ax, path, title):
    from tobra import plots
    ax.set_title(title, fontsize=7)
    ax.tick_params(labelsize=7)
    ax.grid(True, lw=0.3, which="both")
    fig.tight_layout()
    return plots._save(fig, path)


COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}


def plot_tx_rl(curves: dict, path, label):
    fig, ax = _fig()
    for c, cur in curves.items():
        for s, ls in (("running_high", "-"), ("running_low", "--")):
            f, y = cur[s]
            ax.semilogx(f, y, ls, color=COLOURS[c], lw=1, label=f"{c}, {s.split('_')[1]}")
    f, y = curves["tt"]["frozen_high"]
    ax.semilogx(f, y, ":", color="grey", lw=1,
                label="tt, switches frozen (.ac; not the running driver)")
    ax.hlines(10, 1e7, 1e9, color="k", lw=1.2, label="limit 10 dB to 1 GHz")
    ax.set_xlabel("frequency (Hz)", fontsize=7)
    ax.set_ylabel("return loss (dB)", fontsize=7)
    ax.set_ylim(0, 40)
    ax.legend(fontsize=5, ncol=2)
    return _finish(fig, ax, path, f"driver output return loss, running, data held at 1 (high) "
                   f"and 0 (low)\nbench txrl, {TAG['txrl']}; {label}")


def plot_rx_rl(curves: dict, path, label):
    fig, ax = _fig()
    for c, (f, y) in curves.items():
        ax.semilogx(f, y, color=COLOURS[c], lw=1, label=c)
    ax.hlines(14, 1e7, 2e9, color="k", lw=1.2, label="limit 14 dB to 2 GHz")
    ax.hlines(14, 2e9, 3e9, color="k", lw=1.2, ls=":", label="stretch 14 dB to 3 GHz")
    ax.set_xlabel("frequency (Hz)", fontsize=7)
    ax.set_ylabel("return loss (dB)", fontsize=7)
    ax.set_ylim(0, 60)
    ax.legend(fontsize=6)
    return _finish(fig, ax, path, f"RX pad return loss, 50 ohm reference\nbench rxrl, "
                   f"{TAG['rxrl']}; {label}")


def plot_bathtubs(tubs: dict, path, label):
    fig, ax = _fig()
    for c, b in tubs.items():
        nph = len(b["log10_ber"])
        ph = (np.arange(nph) / nph - b["centre_ui"] + 0.5) % 1.0 - 0.5
        o = np.argsort(ph)
        ax.plot(ph[o], np.maximum(b["log10_ber"][o], -30), color=COLOURS[c], lw=1,
                label=f"{c}: {b['width_ui']:.3f} UI at 1e-12 ({b['noise_mv']:.3f} mV, "
                f"{b['jitter_ps']:.0f} ps)")
    ax.axhline(-12, color="k", lw=1, ls="--")
    ax.set_xlabel("sampling phase from the centre of the open phases (UI)", fontsize=7)
    ax.set_ylabel("log10 BER (estimate)", fontsize=7)
    ax.set_ylim(-30, 0)
    ax.legend(fontsize=5.5, loc="lower right")
    return _finish(fig, ax, path, f"bathtub of bit 0's even slicer, model: noise sigma and "
                   f"jitter sigma as stated\nbench lane (model eye case), {label}")


def plot_trace(trace: dict, path, label):
    from tobra import plots
    import matplotlib.pyplot as plt
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(5.5, 4.0), dpi=100, sharex=True)
    t = np.r_[trace["t_us"], trace["t_us"][-1] + 1.0]
    st = np.r_[trace["state"], trace["state"][-1]]
    a1.step(t, st, where="post", lw=1)
    used = sorted(set(int(s) for s in st))
    a1.set_yticks(used)
    a1.set_yticklabels([STATES[s] for s in used], fontsize=6)
    for k, ls in (("trim_e", "-"), ("trim_o", "--"), ("dly", "-")):
        a2.step(t, np.r_[trace[k], trace[k][-1]], ls, where="post", lw=0.8,
                label={"trim_e": "trim, even slicer", "trim_o": "trim, odd slicer",
                       "dly": "delay code"}[k])
    a2.set_ylabel("code", fontsize=7)
    a2.set_xlabel("time from the RX reset release (us)", fontsize=7)
    a2.legend(fontsize=6)
    for a in (a1, a2):
        a.tick_params(labelsize=7)
        a.grid(True, lw=0.3)
    a1.set_title(f"training of bit 0, train_seq's state and codes, model with the logic's RTL"
                 f"\nbench model, case train, tt; {label}", fontsize=7)
    fig.tight_layout()
    return plots._save(fig, path)


# --- the generated tables -----------------------------------------------------------------

def replace_generated(text: str, name: str, body: str) -> str:
    """Text between the lines ``.. generated: NAME`` and ``.. end generated: NAME`` replaced by
    body (a blank line on each side). Both markers must be there, once each, in that order."""
    a, b = f".. generated: {name}", f".. end generated: {name}"
    lines = text.split("\n")
    ia = [i for i, ln in enumerate(lines) if ln.strip() == a]
    ib = [i for i, ln in enumerate(lines) if ln.strip() == b]
    if len(ia) != 1 or len(ib) != 1 or ib[0] < ia[0]:
        raise DatasheetError(f"the document needs one '{a}' and one '{b}' after it")
    return "\n".join(lines[: ia[0] + 1] + ["", *body.rstrip("\n").split("\n"), ""]
                     + lines[ib[0]:])


def rst_table(header, rows) -> str:
    """A grid table (every cell a string)."""
    cols = list(zip(header, *rows))
    w = [max(len(str(c)) for c in col) for col in cols]
    sep = "+" + "+".join("-" * (x + 2) for x in w) + "+"
    hsep = sep.replace("-", "=")

    def line(r):
        return "| " + " | ".join(str(c).ljust(x) for c, x in zip(r, w)) + " |"
    out = [sep, line(header), hsep]
    for r in rows:
        out += [line(r), sep]
    return "\n".join(out)


def _f(x, fmt="{:.1f}"):
    return "" if x is None else fmt.format(x)


def _per_corner(d: dict, fmt="{:.1f}"):
    return [_f(d.get(c), fmt) for c in CORNERS]


# --- the run --------------------------------------------------------------------------------

def collect(spec: Path) -> dict:
    """Every figure the datasheet takes from the run folder ``spec``."""
    from tobra import bits as tbits
    from tobra import lane, wave

    r: dict = {"lane": {}, "energy": {}, "eye": {}, "txrl": {}, "rxrl": {}, "txdrv": {},
               "deskew": {}, "slicer": {}, "clkamp": {}, "model": {}, "tub": {}, "eyes": {}}
    for c in CORNERS:
        ld = spec / "lane" / c
        r["lane"][c] = figures(ld / "command.log", (
            "eye_height_mv", "eye_width_ui", "eye_mask_width_ui", "eye_centre_mv",
            "tx_launch_mv", "pad_quiet_mv", "bit_errors", "bits_compared", "ckd_duty_pct",
            "ckd_spacing_err_max_ps", "data_pj_per_bit", "clock_lane_mw", "model_eye_height_mv",
            "model_eye_width_ui", "model_eye_centre_mv", "model_height_err_pct",
            "model_width_err_pct", "trim_even_code", "trim_odd_code", "delay_code"))
        r["energy"][c] = lane_energy(ld)
        # the eyes: the transistors' RX pad (lane.txt) and the model's (model_eye.txt)
        try:
            raw = wave.read_wrdata(ld / "lane.txt")
        except ValueError as exc:
            raise DatasheetError(str(exc)) from exc
        if "v(xlane.pad_rxd)" not in raw:
            raise DatasheetError(f"{ld / 'lane.txt'}: no v(xlane.pad_rxd)")
        t, v = raw["time"], raw["v(xlane.pad_rxd)"]
        t_first = lane.T_EN_S + 6e-9
        t0, e = lane.eye_of(t, v, t_first)
        m = t >= t_first
        reps = int(np.ceil((t[-1] - t0) / UI_S / 127)) + 1
        main, isi = main_and_isi_mv(t[m], v[m], np.tile(tbits.prbs7(127), reps), t0,
                                    e["best_phase_ui"], e["eye_height_v"], skip_bits=0)
        tm, vm, nph = model_eye_record(ld / "model_eye.txt")
        t0m, em = lane.eye_of(tm, vm, tm[0] + 8 * UI_S)
        r["eyes"][c] = {"tr": (t[m], v[m], t0, e), "model": (tm, vm, t0m, em)}
        r["eye"][c] = {"main_mv": main, "isi_mv": isi}
        r["tub"][c] = model_bathtub(ld / "model_eye.txt", ld / f"params_{c}.txt",
                                    r["lane"][c]["trim_even_code"])
        r["model"][c] = figures(spec / "model" / c / "command.log", (
            "train_time_us", "mask_violations_trained", "mask_violations_skewed",
            "out_of_range_timeouts", "margin_ui_1e12", "margin_noise_mv", "margin_jitter_ps",
            "margin_bits", "trim_reach_pos_mv", "trim_reach_neg_mv", "stress_eye_height_mv",
            "stress_eye_width_ui", "stress_trained", "lane_channel_eye_height_mv",
            "lane_channel_eye_width_ui"))
        r["txrl"][c] = txrl_curves(spec / "txrl" / c / "run.log")
        r["txrl"][c]["figs"] = figures(spec / "txrl" / c / "run.log", (
            "rl_high_db", "rl_low_db", "rl_frozen_high_db", "rl_frozen_low_db",
            "zout_10m_high_ohm", "zout_10m_low_ohm"))
        r["rxrl"][c] = {"curve": rxrl_curve(spec / "rxrl" / c / "rxrl_curve.txt"),
                        "figs": figures(spec / "rxrl" / c / "run.log",
                                        ("rl_2g_db", "rl_3g_db", "rin_ohm", "cpad_ff"))}
        r["txdrv"][c] = figures(spec / "txdrv" / c / "run.log", (
            "launch_mid_mv", "launch0_mv", "droop_mv", "energy_1010_pj_per_bit",
            "energy_prbs_pj_per_bit"))
        r["deskew"][c] = figures(spec / "deskew" / c / "run.log", (
            "range_ps", "step_max_ps", "duty_err_max_pct", "spacing_err_max_ps", "power0_uw",
            "power63_uw"))
        r["slicer"][c] = figures(spec / "slicer" / c / "run.log", (
            "tdec_ps", "trim_range_mv", "trim_step_max_mv", "energy_fj"))
        r["clkamp"][c] = figures(spec / "clkamp" / c / "run.log", (
            "duty_err_pct", "settle_min_ns", "power_uw"))
    r["logic"] = figures(spec / "logic" / "tt" / "command.log",
                         ("failures", "listed_misses", "cases", "reset_unknown_bits"))
    samples = sorted((spec / "offset").glob("tt_sample_*"))
    if not samples:
        raise DatasheetError(f"{spec / 'offset'}: no tt_sample_* runs")
    r["offset"] = {d.name: figures(d / "run.log", ("residual_mv",))["residual_mv"]
                   for d in samples}
    return r


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m tobra.datasheet",
                                 description=__doc__.split("\n")[0])
    ap.add_argument("--run", help="signoff output folder (or its spec folder)")
    ap.add_argument("--label", help="the run's name in captions, e.g. "
                    "'clean-clone CI of e4a0fb5'")
    ap.add_argument("--out", default="doc/img", help="folder for the PNGs")
    ap.add_argument("--doc", default="doc/datasheet.rst", help="the datasheet whose generated "
                    "sections are rewritten")
    ap.add_argument("--trace-run", help="run folder with the model bench at tt whose train log "
                    "holds the training trace (default: --run)")
    ap.add_argument("--trace-label", help="that run's name (default: --label)")
    ap.add_argument("--pattern-run", help="folder of the pattern runs (build/energy: <corner>/ "
                    "bench lane_prbs15, prbs7_<corner>/ bench lane): writes section "
                    "energy-pattern")
    ap.add_argument("--pattern-label", help="those runs' name in the section")
    args = ap.parse_args(argv)
    if not (args.run or args.pattern_run):
        ap.error("give --run (the datasheet) or --pattern-run (its energy-pattern section), or both")
    if args.run and not args.label:
        ap.error("--run needs --label")
    if args.pattern_run and not args.pattern_label:
        ap.error("--pattern-run needs --pattern-label")
    try:
        if args.run:
            write(args)
        if args.pattern_run:
            write_pattern(args)
    except DatasheetError as exc:
        print(f"datasheet: {exc}", file=sys.stderr)
        return 2
    return 0


def write(args) -> None:
    from tobra import plots
    from tobra.lane import UI_S as LANE_UI

    spec = spec_dir(args.run)
    tspec = spec_dir(args.trace_run, "model") if args.trace_run else spec
    tlabel = args.trace_label or args.label
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    doc = Path(args.doc)
    if not doc.is_file():
        raise DatasheetError(f"{doc} not found")
    r = collect(spec)
    trace = training_trace(tspec / "model" / "tt" / "model_train.log")
    label = args.label

    # plots
    plot_tx_rl({c: r["txrl"][c] for c in CORNERS}, out / "ds_tx_return_loss.png", label)
    plot_rx_rl({c: r["rxrl"][c]["curve"] for c in CORNERS}, out / "ds_rx_return_loss.png", label)
    for c in CORNERS:
        t, v, t0, e = r["eyes"][c]["tr"]
        plots.eye_png(t, v, t0, LANE_UI, out / f"ds_eye_{c}_transistors.png",
                      f"RX pad eye, PRBS7, bench lane at {c}\n{TAG_LANE}\n{label}", e)
        t, v, t0, e = r["eyes"][c]["model"]
        plots.eye_png(t, v, t0, LANE_UI, out / f"ds_eye_{c}_model.png",
                      f"RX pad eye, PRBS7, bench lane at {c}\nmodel (its eye case, the same "
                      f"codes)\n{label}", e)
    plot_bathtubs({c: r["tub"][c] for c in CORNERS}, out / "ds_bathtub.png", label)
    plot_trace(trace, out / "ds_training_trace.png", tlabel)

    text = doc.read_text()
    for name, body in tables(r, trace, label, tlabel).items():
        text = replace_generated(text, name, body)
    doc.write_text(text)


def tables(r, trace, label, tlabel) -> dict:
    """The generated sections of the datasheet, by marker name."""
    bud_chan = budget.channel_abcd()
    bt, bw = budget.compute(budget.TYPICAL, bud_chan), budget.compute(budget.WORST, bud_chan)
    L, E = r["lane"], r["eye"]
    g = lambda bench, key: {c: r[bench][c][key] for c in CORNERS}  # noqa: E731
    lane_g = lambda key: {c: L[c][key] for c in CORNERS}  # noqa: E731
    _, res_off = worst(r["offset"], max)
    n_seeds = len(r["offset"])

    rows = []

    def row(item, btyp, bwst, sim: dict, fmt, source):
        rows.append([item, btyp, bwst, *_per_corner(sim, fmt), source])

    row("launch at the TX pad, mid-UI (mV)", f"{bt['launch_mid_mv']:.1f}",
        f"{bw['launch_mid_mv']:.1f}", g("txdrv", "launch_mid_mv"), "{:.1f}",
        f"txdrv, {TAG['txdrv']}; into the lane's line (D7)")
    row("the same in the lane (mV)", "", "", lane_g("tx_launch_mv"), "{:.1f}", f"lane, {TAG_LANE}")
    # the budget's droop is the cap's over one UI; at the pad it is Z0 / (Z0 + R_out) of that,
    # and the driver bench reads it from 50 to 450 ps into the UI (0.8 UI)
    pad_droop = {k: b["droop_mv"] * budget.Z0_OHM / (budget.Z0_OHM + cn.r_out_ohm) * 0.8
                 for k, b, cn in (("t", bt, budget.TYPICAL), ("w", bw, budget.WORST))}
    row("droop at the TX pad from 50 to 450 ps into the UI (mV)",
        f"{pad_droop['t']:.1f} (cap {bt['droop_mv']:.1f})",
        f"{pad_droop['w']:.1f} (cap {bw['droop_mv']:.1f})",
        g("txdrv", "droop_mv"), "{:.1f}", "txdrv, larger of the 1s and the 0s")
    row("main cursor at the RX pad (mV)", f"{bt['main_mv']:.1f}", f"{bw['main_mv']:.1f}",
        {c: E[c]["main_mv"] for c in CORNERS}, "{:.1f}",
        "lane: (mean 1 - mean 0) / 2 at the best phase")
    row("ISI of the line and reflections (mV)", f"{bt['isi_mv']:.1f} (plan 30)",
        f"{bw['isi_mv']:.1f} (plan 35)", {c: E[c]["isi_mv"] for c in CORNERS}, "{:.1f}",
        "lane: main - eye height / 2")
    row("eye height at the RX pad (mV; limit 80)", f"{bt['eye_height_mv']:.1f}",
        f"{bw['eye_height_mv']:.1f}", lane_g("eye_height_mv"), "{:.1f}", f"lane, {TAG_LANE}")
    row("eye width at the RX pad (UI; limit 0.55)", f"{bt['eye_width_ui']:.3f}",
        f"{bw['eye_width_ui']:.3f}", lane_g("eye_width_ui"), "{:.3f}", "lane")
    row("send-1 / send-0 asymmetry: eye centre against the quiet line (mV)",
        f"{bt['asym_mv']:.0f}", f"{bw['asym_mv']:.0f}",
        {c: abs(L[c]["eye_centre_mv"]) for c in CORNERS}, "{:.1f}", "lane (D5)")
    row("residual offset at the pad after trim, worse slicer (mV; limit 15)",
        f"{bt['offset_mv']:.0f}", f"{bw['offset_mv']:.0f}", {"tt": res_off}, "{:.2f}",
        f"offset, {n_seeds} seeds at tt, {TAG['offset']}")
    row("residual skew, half the largest deskew step (ps)", f"{bt['skew_resid_ps']:.0f}",
        f"{bw['skew_resid_ps']:.0f}", {c: r["deskew"][c]["step_max_ps"] / 2 for c in CORNERS},
        "{:.1f}", f"deskew, {TAG['deskew']}")
    row("deskew range, code 0 to 63 (ps; limit 500; skew to win back +-150 / +-250)", "1100",
        ">= 850", g("deskew", "range_ps"), "{:.0f}", "deskew")
    row("CKd duty cycle at the slicers (%; 50 +-1.5 / +-3)", "50 +-1.5", "50 +-3",
        lane_g("ckd_duty_pct"), "{:.1f}", "lane")
    row("CKd rise to CKdb rise, worst off 500 ps (ps; project row 15)", "", "15",
        lane_g("ckd_spacing_err_max_ps"), "{:.1f}", "lane (unmet, signoff/pending)")
    row("slicer decision for 1.5 mV at the pad (ps)", "150", "200", g("slicer", "tdec_ps"),
        "{:.0f}", f"slicer, {TAG['slicer']} (unmet at tt and ss_hot)")
    row(FE_NOISE_ROW, "", "",
        {c: r["tub"][c]["noise_mv"] for c in CORNERS}, "{:.3f}", "model parameter from .noise")
    row("eye height less 2 x (offset + centre) (mV)", f"{bt['eye_height_slicer_mv']:.1f}",
        f"{bw['eye_height_slicer_mv']:.1f}",
        {c: L[c]["eye_height_mv"] - 2 * (res_off + abs(L[c]["eye_centre_mv"])) for c in CORNERS},
        "{:.1f}", "lane, with the tt residual offset")
    row("width of an 80 mV mask at the RX pad (UI)", "", "", lane_g("eye_mask_width_ui"),
        "{:.3f}", "lane (D6)")
    budget_t = (f"Budget: ``tobra/budget.py`` (``make budget``), the plan's figures and the "
                f"ladder's .ac; simulated: {label}.\n\n"
                + rst_table(["line", "budget typ", "budget worst", *CORNERS, "simulated by"],
                            rows))

    eyes = [["eye height, transistors (mV)", *_per_corner(lane_g("eye_height_mv"))],
            ["eye height, model (mV)", *_per_corner(lane_g("model_eye_height_mv"))],
            ["model against transistors, height (%; limit 20)",
             *_per_corner(lane_g("model_height_err_pct"))],
            ["eye width, transistors (UI)", *_per_corner(lane_g("eye_width_ui"), "{:.3f}")],
            ["eye width, model (UI)", *_per_corner(lane_g("model_eye_width_ui"), "{:.3f}")],
            ["model against transistors, width (%; limit 20)",
             *_per_corner(lane_g("model_width_err_pct"))],
            ["eye centre against the quiet line, transistors (mV)",
             *_per_corner(lane_g("eye_centre_mv"), "{:+.1f}")],
            ["the same, model (mV)", *_per_corner(lane_g("model_eye_centre_mv"), "{:+.1f}")],
            ["stress channel, model: eye height (mV) / width (UI), trained (1)",
             *[f"{r['model'][c]['stress_eye_height_mv']:.1f} / "
               f"{r['model'][c]['stress_eye_width_ui']:.3f}, "
               f"{r['model'][c]['stress_trained']:.0f}" for c in CORNERS]],
            ["the lane's channel in the same model case: height (mV) / width (UI)",
             *[f"{r['model'][c]['lane_channel_eye_height_mv']:.1f} / "
               f"{r['model'][c]['lane_channel_eye_width_ui']:.3f}" for c in CORNERS]],
            ["PRBS7 bits compared / in error",
             *[f"{L[c]['bits_compared']:.0f} / {L[c]['bit_errors']:.0f}" for c in CORNERS]],
            ["codes: trim even / odd, delay (bit 0, from the logic on the model)",
             *[f"{L[c]['trim_even_code']:.0f} / {L[c]['trim_odd_code']:.0f}, "
               f"{L[c]['delay_code']:.0f}" for c in CORNERS]]]
    eyes_t = (f"Bench lane, {label}; the transistor rows {TAG_LANE.split(', ', 1)[1]}, the "
              "model rows the real-number model at the same codes; the stress-channel rows from "
              "bench model (its eye case at the codes trained on that channel).\n\n"
              + rst_table(["figure", *CORNERS], eyes))

    rl = [["driver, running, high / low: worst to 1 GHz (dB; limit 10)",
           *[f"{r['txrl'][c]['figs']['rl_high_db']:.1f} / {r['txrl'][c]['figs']['rl_low_db']:.1f}"
             for c in CORNERS]],
          ["driver, running, high / low: abs(Z) at 10 MHz (ohm)",
           *[f"{r['txrl'][c]['figs']['zout_10m_high_ohm']:.1f} / "
             f"{r['txrl'][c]['figs']['zout_10m_low_ohm']:.1f}" for c in CORNERS]],
          ["driver, switches frozen (.ac), high / low: worst to 1 GHz (dB; not the running "
           "driver)", *[f"{r['txrl'][c]['figs']['rl_frozen_high_db']:.2f} / "
                        f"{r['txrl'][c]['figs']['rl_frozen_low_db']:.2f}" for c in CORNERS]],
          ["RX pad, worst to 2 GHz (dB; limit 14)",
           *_per_corner({c: r["rxrl"][c]["figs"]["rl_2g_db"] for c in CORNERS})],
          ["RX pad, worst to 3 GHz (dB; stretch 14)",
           *_per_corner({c: r["rxrl"][c]["figs"]["rl_3g_db"] for c in CORNERS})],
          ["RX pad resistance at 10 MHz (ohm)",
           *_per_corner({c: r["rxrl"][c]["figs"]["rin_ohm"] for c in CORNERS})],
          ["RX pad capacitance at 1 GHz (fF; budget 330)",
           *_per_corner({c: r["rxrl"][c]["figs"]["cpad_ff"] for c in CORNERS}, "{:.0f}")]]
    rl_t = (f"Benches txrl ({TAG['txrl']}) and rxrl ({TAG['rxrl']}), {label}.\n\n"
            + rst_table(["figure", *CORNERS], rl))

    en = r["energy"]
    energy = [["TX: dividers, ser4, pre-driver, switches (vdd)",
               *_per_corner({c: en[c]["tx_vdd_pj"] for c in CORNERS}, "{:.2f}")],
              ["TX: the 0.25 V charge rail, counted at 1.8 V",
               *_per_corner({c: en[c]["tx_rail_pj"] for c in CORNERS}, "{:.2f}")],
              ["RX: front end, delay line, two slicers, deserialisers (vdd)",
               *_per_corner({c: en[c]["rx_vdd_pj"] for c in CORNERS}, "{:.2f}")],
              ["data bit, TX + RX (limit 20 at tt)",
               *_per_corner({c: en[c]["data_pj"] for c in CORNERS}, "{:.2f}")],
              ["clock lane shared over 8 bits",
               *_per_corner({c: en[c]["clk_pj_link_bit"] for c in CORNERS}, "{:.2f}")],
              ["a bit of the link, data and its share of the clock lane",
               *_per_corner({c: en[c]["data_pj"] + en[c]["clk_pj_link_bit"] for c in CORNERS},
                            "{:.2f}")]]
    clk = [["clock lane power (mW; reported)", *_per_corner({c: en[c]["clk_mw"] for c in CORNERS},
                                                             "{:.1f}")],
           ["of which the 0.25 V rail, counted at 1.8 V (mW)",
            *_per_corner({c: en[c]["clk_rail_mw"] for c in CORNERS}, "{:.1f}")]]
    blocks = [["slicer, one decision (fJ; bench slicer, " + TAG["slicer"] + ")",
               *_per_corner(g("slicer", "energy_fj"), "{:.0f}")],
              ["dly_line at code 0 / 63 (uW; bench deskew, schematic)",
               *[f"{r['deskew'][c]['power0_uw']:.0f} / {r['deskew'][c]['power63_uw']:.0f}"
                 for c in CORNERS]],
              ["clk_amp (uW; bench clkamp, schematic)", *_per_corner(g("clkamp", "power_uw"),
                                                                      "{:.0f}")],
              ["driver and pre-driver into the line, PRBS / 1010 (pJ/bit; bench txdrv)",
               *[f"{r['txdrv'][c]['energy_prbs_pj_per_bit']:.2f} / "
                 f"{r['txdrv'][c]['energy_1010_pj_per_bit']:.2f}" for c in CORNERS]]]
    energy_t = (f"Bench lane, PRBS7, {TAG_LANE}, {label}: mean supply currents over the PRBS7 "
                "stretch, E = P / 2 Gb/s (pJ/bit).\n\n"
                + rst_table(["pJ/bit, PRBS7", *CORNERS], energy) + "\n\n"
                + rst_table(["clock lane, PRBS7 run", *CORNERS], clk) + "\n\n"
                "Block benches (their own stimuli, not the lane's), for the split inside the "
                "domains:\n\n" + rst_table(["block", *CORNERS], blocks))

    tub = [["timing margin at 1e-12 (UI; stretch 0.2), the model's own row",
            *_per_corner({c: r["model"][c]["margin_ui_1e12"] for c in CORNERS}, "{:.3f}")],
           ["width at 1e-12 of the plotted bathtub, Gaussian jitter to 8 sigma (UI)",
            *_per_corner({c: r["tub"][c]["width_ui"] for c in CORNERS}, "{:.3f}")],
           [FE_NOISE_ROW,
            *_per_corner({c: r["model"][c]["margin_noise_mv"] for c in CORNERS}, "{:.3f}")],
           ["jitter sigma (ps)",
            *_per_corner({c: r["model"][c]["margin_jitter_ps"] for c in CORNERS}, "{:.1f}")],
           ["bits in the record", *_per_corner({c: r["model"][c]["margin_bits"]
                                                for c in CORNERS}, "{:.0f}")]]
    tub_t = (f"Model, {label}: the row from bench model (case margin); the plot from bench "
             "lane's model eye record at the same codes, through the front end's pole.\n\n"
             + rst_table(["figure", *CORNERS], tub))

    ps = phase_starts(trace)
    names = [s for s in STATES if s in ps]
    tr = [[s, f"{ps[s]:.2f}"] for s in names]
    tr_rows = rst_table(["state", "entered at (us from the RX reset release)"], tr)
    mod = [["reset to trained (us; limit 40)", *_per_corner({c: r["model"][c]["train_time_us"]
                                                             for c in CORNERS}, "{:.2f}")],
           ["mask violations after deskew (0)",
            *_per_corner({c: r["model"][c]["mask_violations_trained"] for c in CORNERS}, "{:.0f}")],
           ["mask violations at injected skews before deskew (>= 1)",
            *_per_corner({c: r["model"][c]["mask_violations_skewed"] for c in CORNERS}, "{:.0f}")],
           ["offset beyond trim ends in OFFSET_TIMEOUT (1)",
            *_per_corner({c: r["model"][c]["out_of_range_timeouts"] for c in CORNERS}, "{:.0f}")],
           ["trim reach on the quiet line, + / - (mV, pad)",
            *[f"{r['model'][c]['trim_reach_pos_mv']:.1f} / {r['model'][c]['trim_reach_neg_mv']:.1f}"
              for c in CORNERS]]]
    train_t = (f"Trace: bench model at tt, case train (model with the logic's RTL), {tlabel}."
               "\n\n"
               + tr_rows + f"\n\nBench model, {label}:\n\n" + rst_table(["figure", *CORNERS], mod))
    lg = r["logic"]
    logic_t = (f"Bench logic, {label} (the RTL around the model with stated typical parameters; "
               f"the reset test in Icarus): {lg['failures']:.0f} failures in {lg['cases']:.0f} "
               f"cases, listed misses {lg['listed_misses']:.0f}, "
               f"unknown output bits after reset {lg['reset_unknown_bits']:.0f}.")
    return {"logic": logic_t, "budget": budget_t, "eyes": eyes_t, "return-loss": rl_t,
            "energy": energy_t, "bathtub": tub_t, "training": train_t}


if __name__ == "__main__":
    sys.exit(main())
