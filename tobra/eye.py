"""Eye of an NRZ waveform against the bits it carries: height, width, best phase, threshold.

Bit k of ``bits`` occupies [t0 + k ui, t0 + (k + 1) ui). A phase phi (in UI, 0 <= phi < 1)
samples every bit at t0 + (k + phi) ui. The eye is measured on the bits themselves (not on a
histogram): the inner eye at phi is min over ones of v minus max over zeros of v.
"""
from __future__ import annotations

import math

import numpy as np

from tobra.wave import check_wave

# Heights within this many volts of the best count as equal when the best phase is chosen
# (a flat-topped eye gives equal heights over a range of phases; the centre of the range is
# taken, not its first grid point). 1 nV is far below any eye and above rounding.
_TIE_V = 1e-9


def _runs_circular(mask: np.ndarray) -> list[tuple[int, int]]:
    """Runs of True in a circular mask as (start, length); a mask all True is one run (0, n)."""
    n = len(mask)
    if mask.all():
        return [(0, n)]
    if not mask.any():
        return []
    first_false = int(np.argmin(mask))
    runs, start, length = [], None, 0
    for step in range(1, n + 1):  # walk once round, starting after a False entry
        j = (first_false + step) % n
        if mask[j] and start is None:
            start, length = j, 0
        if mask[j]:
            length += 1
        elif start is not None:
            runs.append((start, length))
            start = None
    if start is not None:
        runs.append((start, length))
    return runs


def _sampled_bits(t, v, bits, t0, ui, n_phase, skip_bits):
    """v at t0 + (k + phi) ui for the bits k >= skip_bits whose UI lies inside t.

    Returns (samples[bit, phase], bit values) of the bits used; phase column j is at
    phi = j / n_phase, j = 0 .. n_phase (the last is the end of the UI).
    """
    t, v = check_wave(t, v)
    b = np.asarray(bits)
    if b.ndim != 1 or len(b) == 0:
        raise ValueError("bits must be a non-empty 1-D sequence")
    bi = b.astype(int)
    if not np.all((bi == b) & ((bi == 0) | (bi == 1))):
        raise ValueError("bits must be 0 or 1")
    ui, t0 = float(ui), float(t0)
    if not (math.isfinite(ui) and ui > 0 and math.isfinite(t0)):
        raise ValueError("ui must be a positive number and t0 finite")
    if int(n_phase) != n_phase or n_phase < 4:
        raise ValueError("n_phase must be an integer >= 4")
    if int(skip_bits) != skip_bits or skip_bits < 0:
        raise ValueError("skip_bits must be an integer >= 0")
    k = np.arange(int(skip_bits), len(bi))
    start = t0 + k * ui
    inside = (start >= t[0]) & (start + ui <= t[-1])
    k = k[inside]
    # phases j / n_phase for j = 0 .. n_phase: the grid and the end of the UI (phi = 1) of the
    # same bits, which lies inside t for every bit used
    phases = np.arange(int(n_phase) + 1) / int(n_phase)
    times = t0 + (k[:, None] + phases[None, :]) * ui
    return np.interp(times, t, v), bi[k]


def _open_width_ui(margin_x: np.ndarray, n: int) -> float:
    """Longest circular run of phases with margin > 0, in UI, on the grid phi = j / n
    (margin_x has n + 1 entries: the grid and phi = 1 of the same bits); each end is placed where
    margin, linearly interpolated between the last open and the first shut grid phase, is 0."""
    margin = margin_x[:n]
    runs = _runs_circular(margin > 0)
    if not runs:
        return 0.0
    if runs[0][1] == n:
        return 1.0
    widths = []
    for s, length in runs:
        e = (s + length - 1) % n  # last open phase
        # Open fraction of the grid step beyond each end: m_open / (m_open - m_shut), the
        # zero of margin interpolated to the next, shut, grid phase. Two ends of the UI are
        # different: a run that starts at phi = 0 without wrapping starts there (earlier
        # phases belong to the previous bit); one that ends at (n-1)/n without wrapping is
        # interpolated to phi = 1 of the same bits (phase 0, the next grid point round the
        # circle, belongs to the next bit: v is continuous in time, margin is not), and
        # reaches 1 if that is still open.
        if s == 0 and margin[n - 1] <= 0:
            ext_lo = 0.0
        else:
            ext_lo = margin[s] / (margin[s] - margin[(s - 1) % n])
        if e == n - 1 and margin[0] <= 0:
            m_end = margin_x[n]
            ext_hi = 1.0 if m_end > 0 else margin[e] / (margin[e] - m_end)
        else:
            ext_hi = margin[e] / (margin[e] - margin[(e + 1) % n])
        widths.append((length - 1 + ext_lo + ext_hi) / n)
    return float(max(widths))


def eye(t, v, bits, t0, ui, n_phase=100, skip_bits=8, mask_v=0.0) -> dict:
    """Eye height (V), width (UI), best phase (UI) and threshold (V) of v carrying ``bits``.

    On a grid of n_phase phases phi_j = j / n_phase, for the bits k >= skip_bits whose UI
    [t0 + k ui, t0 + (k + 1) ui) lies inside t:
      lo1(phi) = min over ones of v(t0 + (k + phi) ui),  hi0(phi) = max over zeros of the same,
      height(phi) = lo1(phi) - hi0(phi).
    eye_height_v = max over phi of height (negative when the eye is shut: reported as is).
    best_phase_ui = the phase of that maximum (the centre of the run of phases within 1 nV of
    it). threshold_v = (lo1 + hi0) / 2 at the best phase.
    eye_width_ui = the longest circular run of phases where lo1 > threshold > hi0, i.e. where
    margin(phi) = min(lo1 - threshold, threshold - hi0) > 0, in UI; each end is placed where
    margin, linearly interpolated between the last open and the first shut grid phase, is 0
    (a run is cut at the ends of the UI, 0 and 1, unless it wraps: see the code). 1.0 if every
    phase is open, 0.0 if none is. mask_width_ui is the same for a mask mask_v high centred on
    the threshold (review D6): the run where margin(phi) > mask_v / 2 (equal to eye_width_ui at
    mask_v = 0). t0 must put each bit's eye inside its UI (align() does): a misplaced t0 judges part of the UI against the neighbouring bit and the width shrinks.

    Raises ValueError on bad lengths or values, or fewer than 2 ones or 2 zeros in the bits used.
    """
    if not (isinstance(mask_v, (int, float)) and math.isfinite(mask_v) and mask_v >= 0):
        raise ValueError("mask_v must be a number >= 0")
    samp, b = _sampled_bits(t, v, bits, t0, ui, n_phase, skip_bits)
    n_ones, n_zeros = int(np.sum(b == 1)), int(np.sum(b == 0))
    if n_ones < 2 or n_zeros < 2:
        raise ValueError(f"eye needs >= 2 ones and >= 2 zeros inside t after bit {skip_bits}"
                         f" (got {n_ones} ones, {n_zeros} zeros)")
    n = int(n_phase)
    lo1_x = samp[b == 1].min(axis=0)  # at phi = 0 .. 1 (n + 1 phases)
    hi0_x = samp[b == 0].max(axis=0)
    lo1, hi0 = lo1_x[:n], hi0_x[:n]  # the grid, phi = 0 .. (n-1)/n
    height = lo1 - hi0

    h_best = float(height.max())
    ties = _runs_circular(height >= h_best - _TIE_V)
    start, length = max(ties, key=lambda r: r[1])
    j_best = (start + (length - 1) // 2) % n
    thr = float((lo1[j_best] + hi0[j_best]) / 2)

    margin_x = np.minimum(lo1_x - thr, thr - hi0_x)
    width = _open_width_ui(margin_x, n)
    mask_width = _open_width_ui(margin_x - mask_v / 2, n)
    return {"eye_height_v": h_best, "eye_width_ui": width, "mask_width_ui": mask_width,
            "best_phase_ui": float(j_best / n), "threshold_v": thr}


def align(t, v, bits, ui, t_first, t_last, n_phase=64) -> float:
    """Start time t0 (s) of bit 0 such that bits[k mod N] occupies [t0 + k ui, t0 + (k+1) ui).

    ``bits`` (N = len(bits)) is taken as periodic with period N: pass whole periods of the
    pattern (e.g. prbs7(127)); a longer non-periodic stream also works while the data in the
    window comes from its first N bits without wrapping.

    Method. The data in [t_first, t_last] are sampled once a UI, M samples at
    t_first + (1 + phi + m + 1/2) ui (m = 0..M-1, M = whole UIs in the window minus 3, so that
    phi may range over -1..2) for each phase phi on a grid of n_phase over one UI, with their
    mean removed: x_m(phi). For each integer offset o in 0..N-1 the correlation is
    C(o, phi) = sum_m x_m(phi) (2 b[(m + o) mod N] - 1). The largest C gives (o*, phi*): bit o*
    starts at t_first + (1 + phi*) ui. The phase is refined in two steps. (1) C is evaluated at
    o* for phi* - 1 .. phi* + 1 UI and the centre of the run of phases around the maximum with
    C >= 0.98 max is taken (a flat-topped eye gives equal C over its open phases). (2) Each bit
    is then judged over -1/2 .. 3/2 UI around that start, as eye() judges it over one UI, and
    the start is moved to put the centre of the open eye (its run of margin > 0 through the
    phase of greatest height) at 1/2 UI, so that eye() at the returned t0 sees the whole eye: an
    RC-like eye, open from 0.14 to 1 UI after the bit's edge, correlates best near its end. If
    the eye is shut, step (1)'s phase stands. t0 = t_first + (1 + phi - o*) ui + that move is
    returned as the latest equivalent start with t0 <= t_first (t0 is defined modulo N ui).

    Raises ValueError on a window outside t or shorter than 11 UI, or when the best correlation
    is not positive or not unique over the offsets (no data, or a pattern shorter than N).
    """
    t, v = check_wave(t, v)
    b = np.asarray(bits)
    bi = b.astype(int) if b.ndim == 1 else None
    if bi is None or len(bi) < 2 or not np.all((bi == b) & ((bi == 0) | (bi == 1))):
        raise ValueError("bits must be a 1-D sequence of 0 and 1, at least 2 long")
    ui, t_first, t_last = float(ui), float(t_first), float(t_last)
    if not (ui > 0 and t[0] <= t_first < t_last <= t[-1]):
        raise ValueError("need ui > 0 and t[0] <= t_first < t_last <= t[-1]")
    n_bits = len(bi)
    m_count = int(math.floor((t_last - t_first) / ui)) - 3
    if m_count < 8:
        raise ValueError("the alignment window must hold at least 11 UI")
    sign = 2.0 * bi - 1.0
    phases = np.arange(n_phase) / n_phase
    m = np.arange(m_count)
    pattern = sign[(m[None, :] + np.arange(n_bits)[:, None]) % n_bits]  # [offset, m]

    def samples(phi):
        # mid-UI of the m-th UI after t_first + (1 + phi) ui; inside the window for -1 <= phi <= 2
        x = np.interp(t_first + (1.0 + phi + m + 0.5) * ui, t, v)
        return x - x.mean()

    corr = np.array([pattern @ samples(phi) for phi in phases])  # [phase, offset]
    j, o = np.unravel_index(int(np.argmax(corr)), corr.shape)
    c_best = corr[j, o]
    if not c_best > 0:
        raise ValueError("no positive correlation between the waveform and the bits")
    others = np.delete(corr[j], o)
    if others.size and np.max(others) >= c_best * (1 - 1e-9):
        raise ValueError("alignment ambiguous: two bit offsets correlate equally")

    # Refine the phase at offset o over phi* - 1 .. phi* + 1 UI: the whole plateau of a flat
    # eye (under 1 UI wide) lies in it wherever on the plateau the coarse maximum fell.
    fine = phases[j] + (np.arange(2 * n_phase + 1) - n_phase) / n_phase
    c_fine = np.array([pattern[o] @ samples(phi) for phi in fine])
    good = c_fine >= 0.98 * c_fine.max()
    k_max = int(np.argmax(c_fine))
    lo = k_max
    while lo > 0 and good[lo - 1]:
        lo -= 1
    hi = k_max
    while hi < len(fine) - 1 and good[hi + 1]:
        hi += 1
    phi = 0.5 * (fine[lo] + fine[hi])
    t0 = t_first + (1.0 + phi - o) * ui
    centre = _open_centre(t, v, bi, t0, ui, t_first, t_last, n_phase)
    if centre is not None:
        t0 += (centre - 0.5) * ui
    period = n_bits * ui
    t0 += math.floor((t_first - t0) / period) * period  # latest equivalent start <= t_first
    return float(t0)


def _open_centre(t, v, bi, t0c, ui, t_first, t_last, n_phase):
    """Centre (UI from t0c) of the open eye, its bits judged over -1/2 .. 3/2 UI; None if shut.

    Bit k = bits[k mod N] is sampled at t0c + (k + psi) ui, psi from -1/2 to 3/2, for the bits
    whose 2-UI span lies in [t_first, t_last]. As in eye(): lo1, hi0, the threshold at the
    phase of greatest height, margin = min(lo1 - thr, thr - hi0); the open run of margin > 0
    through that phase, its ends interpolated to margin = 0, and the run's centre returned.
    """
    n_bits = len(bi)
    k = np.arange(math.ceil((t_first - t0c) / ui + 0.5),
                  math.floor((t_last - t0c) / ui - 1.5) + 1)
    psi = np.arange(-(n_phase // 2), 3 * n_phase // 2 + 1) / n_phase
    if k.size == 0:
        return None
    samp = np.interp(t0c + (k[:, None] + psi[None, :]) * ui, t, v)
    bk = bi[k % n_bits]
    if np.sum(bk == 1) < 2 or np.sum(bk == 0) < 2:
        return None
    lo1 = samp[bk == 1].min(axis=0)
    hi0 = samp[bk == 0].max(axis=0)
    jb = int(np.argmax(lo1 - hi0))
    if not lo1[jb] - hi0[jb] > 0:
        return None
    thr = 0.5 * (lo1[jb] + hi0[jb])
    margin = np.minimum(lo1 - thr, thr - hi0)
    a = jb
    while a > 0 and margin[a - 1] > 0:
        a -= 1
    b = jb
    while b < len(psi) - 1 and margin[b + 1] > 0:
        b += 1
    step = 1.0 / n_phase
    lo = psi[a] - (step * margin[a] / (margin[a] - margin[a - 1]) if a > 0 else 0.0)
    hi = psi[b] + (step * margin[b] / (margin[b] - margin[b + 1]) if b < len(psi) - 1 else 0.0)
    return 0.5 * (lo + hi)


def crossing_phase(t, v, edges, ui, threshold=0.0, step=2e-12) -> float:
    """Phase (s) of the data's threshold crossings against a sampling clock's edges.

    For each offset d on a grid of ``step`` over (-ui/2, ui/2]:
      m(d) = min over the edges e_k of |v(e_k + d) - threshold|,
    which falls to ~0 where the data's transitions pass the threshold and is largest in the
    open eye. The returned d* = argmin m(d) is where the crossings sit after each edge (the eye's
    centre is then at d* + ui/2, wrapped). Edges whose window e_k + (-ui/2, ui/2] leaves t are
    not used.

    Raises ValueError on bad input, fewer than 4 usable edges, or data that never comes near
    the threshold (m never falls below a tenth of its largest value: no transitions).
    """
    t, v = check_wave(t, v)
    ui, step = float(ui), float(step)
    if not (ui > 0 and 0 < step < ui / 4):
        raise ValueError("ui must be positive and step under ui/4")
    e = np.asarray(edges, dtype=float)
    if e.ndim != 1:
        raise ValueError("edges must be 1-D")
    e = e[(e - ui / 2 >= t[0]) & (e + ui / 2 <= t[-1])]
    if len(e) < 4:
        raise ValueError("fewer than 4 edges inside the waveform")
    d = np.arange(-ui / 2 + step, ui / 2 + step / 2, step)
    m = np.array([np.min(np.abs(np.interp(e + x, t, v) - threshold)) for x in d])
    if m.min() > 0.1 * m.max():
        raise ValueError("the data never crosses the threshold near these edges")
    return float(d[int(np.argmin(m))])


def centre_shift(crossing_s: float, ui: float) -> float:
    """Delay (s) to add to the sampling clock to put its edge on the eye's centre: the crossing
    phase plus half a UI, wrapped to (-ui/2, ui/2]."""
    x = (crossing_s + ui / 2) % ui
    return float(x - ui if x > ui / 2 else x)
