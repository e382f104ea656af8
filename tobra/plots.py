"""Small PNG plots for the datasheet: an eye overlay and a few traces."""
from __future__ import annotations

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.collections import LineCollection  # noqa: E402

from tobra.wave import check_wave  # noqa: E402

_MAX_PNG_BYTES = 100_000


def eye_png(t, v, t0, ui, path, title, eye_result=None) -> Path:
    """Eye overlay over 2 UI: v in mV against (t - t0) / ui - k, from -0.5 to 1.5 UI.

    Trace k is v over [t0 + (k - 1/2) ui, t0 + (k + 3/2) ui], so bit k's UI lies at 0..1 and
    the eye centre near 0.5. ``eye_result`` (a dict from tobra.eye.eye) adds the threshold and
    the inner eye's height at the best phase. Raises ValueError if the PNG is 100 kB or more.
    """
    t, v = check_wave(t, v)
    t0, ui = float(t0), float(ui)
    if not ui > 0:
        raise ValueError("ui must be positive")
    k_first = int(np.ceil((t[0] - t0) / ui + 0.5))
    k_last = int(np.floor((t[-1] - t0) / ui - 1.5))
    if k_last < k_first:
        raise ValueError("waveform shorter than 2 UI")
    segs = []
    for k in range(k_first, k_last + 1):
        a, b = t0 + (k - 0.5) * ui, t0 + (k + 1.5) * ui
        inside = (t > a) & (t < b)
        tt = np.concatenate(([a], t[inside], [b]))
        vv = np.interp(tt, t, v)
        segs.append(np.column_stack(((tt - t0) / ui - k, vv * 1e3)))

    fig, ax = plt.subplots(figsize=(4.0, 3.0), dpi=100)
    ax.add_collection(LineCollection(segs, colors="tab:blue", linewidths=0.5, alpha=0.25))
    vmin, vmax = 1e3 * v.min(), 1e3 * v.max()
    pad = 0.05 * (vmax - vmin or 1.0)
    ax.set_xlim(-0.5, 1.5)
    ax.set_ylim(vmin - pad, vmax + pad)
    if eye_result is not None:
        thr_mv = 1e3 * eye_result["threshold_v"]
        h_mv = 1e3 * eye_result["eye_height_v"]
        ph = eye_result["best_phase_ui"]
        ax.axhline(thr_mv, color="k", lw=0.6, ls="--")
        ax.plot([ph, ph], [thr_mv - h_mv / 2, thr_mv + h_mv / 2], color="tab:red", lw=1.5)
        ax.text(0.02, 0.02, f"height {h_mv:.0f} mV, width {eye_result['eye_width_ui']:.2f} UI",
                transform=ax.transAxes, fontsize=7)
    ax.set_xlabel("time (UI)")
    ax.set_ylabel("mV")
    ax.set_title(title, fontsize=8)
    ax.tick_params(labelsize=7)
    ax.grid(True, lw=0.3)
    fig.tight_layout()
    return _save(fig, path)


def trace_png(t, traces: dict, path, title, t_unit_s=1e-9, v_unit_v=1.0, ylabel="V") -> Path:
    """Time traces, one line each: ``traces`` maps a label to an array on t.

    x in units of t_unit_s (ns by default), y in units of v_unit_v (``ylabel`` names it).
    """
    t = np.asarray(t, dtype=float)
    fig, ax = plt.subplots(figsize=(5.0, 3.0), dpi=100)
    for label, y in traces.items():
        _, y = check_wave(t, y)
        ax.plot(t / t_unit_s, y / v_unit_v, lw=0.8, label=label)
    ax.set_xlabel({1e-9: "time (ns)", 1e-12: "time (ps)", 1e-6: "time (us)"}.get(
        t_unit_s, f"time (x {t_unit_s:g} s)"))
    ax.set_ylabel(ylabel)
    ax.set_title(title, fontsize=8)
    ax.tick_params(labelsize=7)
    ax.grid(True, lw=0.3)
    if len(traces) > 1:
        ax.legend(fontsize=6)
    fig.tight_layout()
    return _save(fig, path)


def _save(fig, path) -> Path:
    path = Path(path)
    fig.savefig(path, dpi=100)
    plt.close(fig)
    size = path.stat().st_size
    if size >= _MAX_PNG_BYTES:
        raise ValueError(f"{path}: PNG is {size} bytes, the limit is {_MAX_PNG_BYTES}")
    return path
