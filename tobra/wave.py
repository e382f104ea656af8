"""Waveforms from ngspice: read ``wrdata`` files, find crossings, sample, average power.

A waveform is a pair of 1-D arrays: ``t`` (seconds, strictly increasing) and a value (volts or
amperes). Between samples it is taken as linear, as ngspice's own interpolation of a transient is.
"""
from __future__ import annotations

import math
from pathlib import Path

import numpy as np


def read_wrdata(path) -> dict[str, np.ndarray]:
    """Read an ngspice ``wrdata`` file written with ``set wr_singlescale`` and ``set wr_vecnames``.

    Format (checked on ngspice 45, tests/cases/rc_step.sp): one header line of vector names
    separated by blanks, the first the scale ``time``; then one row of numbers a time point, as
    many fields as names. Names are returned lower-case, as written (``v(pad_rx)``, ``i(vin)``);
    a vector written as an expression with blanks in it can't be read back, so write it as a
    ``let`` vector with a plain name. Trailing blank lines are allowed, no others.

    Raises ValueError on: a missing, unreadable or empty file; no header (a first line of
    numbers, or a first name other than ``time``); a repeated name (the file was written
    without ``wr_singlescale``: a ``time`` column a vector); a non-numeric, NaN or infinite
    field; a row of the wrong length; fewer than 2 rows; a time column that is not strictly
    increasing (a repeat means too few digits: ``set numdgt=12`` before ``wrdata``).
    """
    p = Path(path)
    try:
        text = p.read_text()
    except (OSError, UnicodeDecodeError) as exc:
        raise ValueError(f"{p}: can't read wrdata file ({exc})") from exc
    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise ValueError(f"{p}: empty wrdata file")

    names = [n.lower() for n in lines[0].split()]
    if not names:
        raise ValueError(f"{p}: line 1 is blank, expected the header of vector names")
    if any(_is_number(n) for n in names):
        raise ValueError(f"{p}: no header (line 1 holds numbers; set wr_vecnames before wrdata)")
    if names[0] != "time":
        raise ValueError(f"{p}: first vector is {names[0]!r}, expected the scale 'time'")
    if len(set(names)) != len(names):
        dup = sorted({n for n in names if names.count(n) > 1})
        raise ValueError(f"{p}: repeated vector names {dup} (set wr_singlescale before wrdata)")
    if len(names) < 2:
        raise ValueError(f"{p}: only the scale 'time' was written")

    rows = []
    for lineno, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{p}:{lineno}: {len(fields)} fields, header names {len(names)}")
        try:
            row = [float(f) for f in fields]
        except ValueError as exc:
            raise ValueError(f"{p}:{lineno}: non-numeric field ({exc})") from exc
        if not all(math.isfinite(x) for x in row):
            raise ValueError(f"{p}:{lineno}: NaN or infinite field")
        rows.append(row)
    if len(rows) < 2:
        raise ValueError(f"{p}: {len(rows)} data row(s), need at least 2")

    data = np.array(rows, dtype=float)
    dt = np.diff(data[:, 0])
    if np.any(dt <= 0):
        k = int(np.argmax(dt <= 0)) + 3  # file line of the first offending row
        raise ValueError(f"{p}:{k}: time not strictly increasing")
    return {name: data[:, j].copy() for j, name in enumerate(names)}


def _is_number(s: str) -> bool:
    try:
        float(s)
    except ValueError:
        return False
    return True


def check_wave(t, v) -> tuple[np.ndarray, np.ndarray]:
    """(t, v) as float arrays; ValueError unless 1-D, finite, of equal length >= 2, t rising."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or len(t) != len(v):
        raise ValueError(f"t and v must be 1-D of equal length (got {t.shape}, {v.shape})")
    if len(t) < 2:
        raise ValueError("a waveform needs at least 2 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("t and v must be finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("t must be strictly increasing")
    return t, v


def crossings(t, v, level, rising=True) -> np.ndarray:
    """Times where v crosses ``level`` in the given direction, linearly interpolated (s).

    A sample is high when v >= level. A rising crossing is a low sample followed by a high one,
    a falling crossing the reverse, so rising and falling crossings alternate; the time is
    t_k + (level - v_k) (t_k+1 - t_k) / (v_k+1 - v_k). A waveform that touches the level from
    below and goes back makes one rising and one falling crossing, at the touch.
    """
    t, v = check_wave(t, v)
    level = float(level)
    if not math.isfinite(level):
        raise ValueError("level must be finite")
    high = v >= level
    if rising:
        k = np.nonzero(~high[:-1] & high[1:])[0]
    else:
        k = np.nonzero(high[:-1] & ~high[1:])[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def sample(t, v, times) -> np.ndarray:
    """v at ``times``, linearly interpolated between samples; same shape as ``times``.

    Raises ValueError if a time lies outside [t[0], t[-1]] (no extrapolation).
    """
    t, v = check_wave(t, v)
    times = np.asarray(times, dtype=float)
    if not np.all(np.isfinite(times)):
        raise ValueError("sample times must be finite")
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise ValueError(f"sample times [{times.min():.6g}, {times.max():.6g}] s outside the "
                         f"waveform [{t[0]:.6g}, {t[-1]:.6g}] s")
    return np.interp(times, t, v)


def mean_power_w(t, i_a, v_v, t0, t1) -> float:
    """Mean of p = v i over [t0, t1] (W): (1 / (t1 - t0)) * integral of p dt, by trapezoid.

    ``v_v`` is an array on ``t`` or a scalar (a supply). p is formed on the samples and
    interpolated linearly at t0 and t1 when they fall between samples. The sign is ngspice's:
    ``i(vsrc)`` flows into the source's + terminal, so a supply delivering power gives a
    negative mean; the caller prints the magnitude.
    """
    t, i_a = check_wave(t, i_a)
    if np.ndim(v_v) == 0:
        v_v = np.full_like(t, float(v_v))
    _, v_v = check_wave(t, v_v)
    t0, t1 = float(t0), float(t1)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise ValueError(f"window [{t0:.6g}, {t1:.6g}] s must lie in [{t[0]:.6g}, {t[-1]:.6g}] "
                         "s and have t0 < t1")
    p = v_v * i_a
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    pp = np.concatenate(([np.interp(t0, t, p)], p[inside], [np.interp(t1, t, p)]))
    return float(np.sum(0.5 * (pp[1:] + pp[:-1]) * np.diff(tt)) / (t1 - t0))


def clock_duty_pct(t, v, level, t_first) -> float:
    """Duty cycle of a clock after t_first (%): the mean over whole periods of
    (fall - rise) / (next rise - rise), each rise the level's rising crossing and each fall the
    falling crossing that follows it. Raises ValueError with fewer than two whole periods."""
    rise = crossings(t, v, level, rising=True)
    fall = crossings(t, v, level, rising=False)
    rise = rise[rise > float(t_first)]
    if len(rise) < 3:
        raise ValueError(f"fewer than two whole periods after {t_first:.6g} s")
    fall = fall[fall > rise[0]]
    n = min(len(rise) - 1, len(fall))
    if n < 2:
        raise ValueError(f"fewer than two whole periods after {t_first:.6g} s")
    high = fall[:n] - rise[:n]
    period = np.diff(rise[: n + 1])
    if np.any(high >= period):
        raise ValueError("a falling crossing is missing between two rising ones")
    return float(np.mean(high / period) * 100)


def edge_spacing_s(t, a, b, level, t_first) -> np.ndarray:
    """For each rising crossing of ``a`` after t_first, the delay to the next rising crossing
    of ``b`` (s): the CKd-rise to CKdb-rise spacing (review E4) when a is CKd and b CKdb.
    Raises ValueError when a has no rising crossing after t_first that b follows."""
    ra = crossings(t, a, level, rising=True)
    rb = crossings(t, b, level, rising=True)
    ra = ra[ra > float(t_first)]
    ra = ra[ra < (rb[-1] if len(rb) else -np.inf)]
    if len(ra) == 0:
        raise ValueError(f"no rising edge of a after {t_first:.6g} s with a rising edge of b "
                         "after it")
    nxt = rb[np.searchsorted(rb, ra, side="right")]
    return nxt - ra
