"""Tests of tobra.eye (eye, align) and tobra.plots on known-answer NRZ waveforms.

The signal. Bits b_k, levels s_k = 2 b_k - 1, UI T = 500 ps, bit k in [t0 + kT, t0 + (k+1)T).
p(t) is NRZ with linear (trapezoid) edges of 0-100 % time tr = 200 ps centred on each bit
boundary: at the boundary into bit k, p goes from s_(k-1) to s_k over [-tr/2, +tr/2]. The
waveform has a one-UI post-cursor of weight c (the ISI term) and an offset d:

    v(t) = d + A (p(t) + c p(t - T)),  A = 100 mV, c = 0.25, d = 50 mV, r = tr / T = 0.4.

Hand computation (c >= 0, phase phi of bit k, f = fraction of the edge done). Flat part,
r/2 <= phi <= 1 - r/2: v = d + A (s_k + c s_(k-1)); the lowest one is A (1 - c) above d and
the highest zero as far below: height = 2 A (1 - c) = 150 mV, threshold d = 50 mV. The tied
phases 0.20 .. 0.80 centre on 0.50.
Just after the boundary into bit k (phi < r/2, f = 1/2 + phi/r): v - d = A [f s_k +
((1 - f) + c f) s_(k-1) + c (1 - f) s_(k-2)]; the lowest one (s_(k-1) = s_(k-2) = 0) is
A (2f - 1 - c), open for f > (1 + c)/2, i.e. phi > c r / 2 = 0.05 UI.
Just before the boundary out of bit k (phi > 1 - r/2, f = (phi - 1)/r + 1/2 < 1/2): the lowest
one is A (1 - c)(1 - 2f) > 0 up to phi = 1. So the eye is open on (0.05, 1.0): width 0.95 UI.
Both ends are linear in phi on the grid, so the interpolated width is exact.
"""
from __future__ import annotations

import subprocess

import numpy as np
import pytest

from tobra.bits import prbs7
from tobra.eye import align, eye
from tobra.plots import eye_png, trace_png
from tobra.wave import read_wrdata

UI = 500e-12
TR = 200e-12
A = 0.100
C = 0.25
D = 0.050
T0 = 1.0e-9


def nrz(bits, t0=T0, ui=UI, tr=TR, amp=A, c=C, d=D, pad_bits=2):
    """The test waveform v(t) = d + A (p(t) + c p(t - T)), exact as a piecewise-linear array.

    Returned on the union of p's and p(t - T)'s breakpoints and a 10 ps grid, so linear
    interpolation of it is the waveform itself.
    """
    s = 2.0 * np.asarray(bits, dtype=float) - 1.0
    n = len(s)
    bt = [t0 - pad_bits * ui]
    bv = [s[0]]
    for k in range(1, n):
        tb = t0 + k * ui
        bt += [tb - tr / 2, tb + tr / 2]
        bv += [s[k - 1], s[k]]
    t_end = t0 + n * ui  # ends with the last bit: later bits lie outside t
    bt, bv = np.array(bt), np.array(bv)
    grid = np.arange(bt[0], t_end, 10e-12)
    t = np.unique(np.round(np.concatenate((bt, bt + ui, grid, [t_end])) / 1e-15) * 1e-15)
    t = t[(t >= bt[0]) & (t <= t_end)]
    p = np.interp(t, bt, bv)
    p_late = np.interp(t - ui, bt, bv)  # holds s_0 before the start
    return t, d + amp * (p + c * p_late)


@pytest.fixture(scope="module")
def wave254():
    bits = prbs7(254)
    t, v = nrz(bits)
    return t, v, bits


# ------------------------------------------------------------------------------------------
# eye: known answers

def test_eye_known_answer(wave254):
    t, v, bits = wave254
    r = eye(t, v, bits, T0, UI)
    assert r["eye_height_v"] == pytest.approx(2 * A * (1 - C), abs=1e-9)   # 150 mV
    assert r["threshold_v"] == pytest.approx(D, abs=1e-9)                  # 50 mV
    assert r["best_phase_ui"] == pytest.approx(0.50, abs=1e-12)
    assert r["eye_width_ui"] == pytest.approx(1 - C * TR / UI / 2, abs=1e-6)  # 0.95 UI


@pytest.mark.parametrize("mask_v, width", [
    # mask of height m about the threshold d: open where the margin exceeds m / 2.
    # After the boundary the lowest one is A (2f - 1 - c), f = 1/2 + phi/r: > m/2 for
    # phi > r (1 + c + m/(2A) - 1) / 2 = r (c + m/(2A)) / 2. Before the boundary out of the bit
    # it is A (1 - c)(1 - 2f), f = (phi - 1)/r + 1/2: > m/2 for phi < 1 - r m / (4 A (1 - c)).
    (0.080, (1 - 0.4 * 0.08 / (4 * A * (1 - C))) - 0.4 * (C + 0.08 / (2 * A)) / 2),  # 0.7633
    (0.040, (1 - 0.4 * 0.04 / (4 * A * (1 - C))) - 0.4 * (C + 0.04 / (2 * A)) / 2),  # 0.8567
    (0.0, 1 - C * TR / UI / 2),                                                      # 0.95
    (0.160, 0.0),                                                                    # > 150 mV
])
def test_eye_mask_width_known_answer(wave254, mask_v, width):
    t, v, bits = wave254
    r = eye(t, v, bits, T0, UI, mask_v=mask_v)
    assert r["mask_width_ui"] == pytest.approx(width, abs=1e-6)
    assert r["eye_width_ui"] == pytest.approx(0.95, abs=1e-6)   # the mask leaves it alone


@pytest.mark.parametrize("bad", [-0.01, float("nan"), "80m", None])
def test_eye_mask_bad_raises(wave254, bad):
    t, v, bits = wave254
    with pytest.raises(ValueError):
        eye(t, v, bits, T0, UI, mask_v=bad)


def test_eye_isi_free_and_sharper_edges():
    # c = 0, tr = 100 ps: height 2 A = 200 mV, open on (0, 1): width 1.0 - 0 = 1.0 UI
    # (the margin is 0 exactly at the boundary and positive everywhere else on the grid,
    # so phase 0 is shut and the run 0.01 .. 0.99 interpolates to 0 and 1)
    bits = prbs7(200)
    t, v = nrz(bits, tr=100e-12, c=0.0, d=0.0)
    r = eye(t, v, bits, T0, UI)
    assert r["eye_height_v"] == pytest.approx(0.200, abs=1e-9)
    assert r["eye_width_ui"] == pytest.approx(1.0, abs=1e-6)
    assert r["best_phase_ui"] == pytest.approx(0.50, abs=1e-12)


@pytest.mark.parametrize("shift_ui, phase, width", [
    # t0 late by 0.1 UI: bit k's phase phi is the signal's phi + 0.1. The flat part 0.2 .. 0.8
    # moves to 0.1 .. 0.7 (best 0.4); the open part (0.05, 1.0) moves to (-0.05, 0.9), cut to
    # [0, 0.9) by the UI: width 0.90
    (+0.1, 0.40, 0.90),
    # t0 early by 0.1 UI: flat 0.3 .. 0.9 (best 0.6), open (0.15, 1.1) cut to (0.15, 1.0): 0.85
    (-0.1, 0.60, 0.85),
])
def test_eye_misplaced_t0_moves_phase_the_right_way(wave254, shift_ui, phase, width):
    t, v, bits = wave254
    r = eye(t, v, bits, T0 + shift_ui * UI, UI)
    assert r["eye_height_v"] == pytest.approx(0.150, abs=1e-9)
    assert r["best_phase_ui"] == pytest.approx(phase, abs=1e-9)
    assert r["eye_width_ui"] == pytest.approx(width, abs=1e-6)


def test_eye_swapped_sign_is_negative(wave254):
    # the bits inverted against the waveform: every 'one' is low: height -(2 A (1 + c)) at
    # best... at least it must be negative and the width 0
    t, v, bits = wave254
    r = eye(t, v, 1 - bits, T0, UI)
    assert r["eye_height_v"] < -0.1
    assert r["eye_width_ui"] == 0.0


def test_eye_shut_by_isi_reports_negative_height():
    # c = 1.5: flat part height 2 A (1 - c) = -100 mV; before the boundary the lowest one is
    # A (1 - c)(1 - 2f) = A (1 - c) 2 delta / r at phi = 1 - delta, so the best grid phase is
    # 0.99: height 2 * 0.1 * (-0.5) * (2 * 0.01 / 0.4) = -5 mV, and nothing is open
    bits = prbs7(254)
    t, v = nrz(bits, c=1.5, d=0.0)
    r = eye(t, v, bits, T0, UI)
    assert r["eye_height_v"] == pytest.approx(-0.005, abs=1e-9)
    assert r["best_phase_ui"] == pytest.approx(0.99, abs=1e-12)
    assert r["eye_width_ui"] == 0.0


def test_eye_skips_bits_outside_t_and_early_bits(wave254):
    # more bits than the waveform carries: the extra ones lie outside t and are not used
    t, v, bits = wave254
    r = eye(t, v, np.concatenate((bits, np.ones(50, dtype=int))), T0, UI)
    assert r["eye_height_v"] == pytest.approx(0.150, abs=1e-9)
    # wrong bits in the first 8 are skipped by default, but not with skip_bits=0
    bad = bits.copy()
    bad[3] ^= 1
    assert eye(t, v, bad, T0, UI)["eye_height_v"] == pytest.approx(0.150, abs=1e-9)
    assert eye(t, v, bad, T0, UI, skip_bits=0)["eye_height_v"] < 0


def test_eye_bad_input_raises(wave254):
    t, v, bits = wave254
    with pytest.raises(ValueError):
        eye(t, v[:-1], bits, T0, UI)                       # lengths differ
    with pytest.raises(ValueError):
        eye(t, v, np.array([0, 1, 2]), T0, UI)             # not bits
    with pytest.raises(ValueError):
        eye(t, v, bits, T0, -UI)                           # negative UI
    with pytest.raises(ValueError):
        eye(t, v, np.ones(254, dtype=int), T0, UI)         # no zeros
    with pytest.raises(ValueError):
        eye(t, v, bits[:10], T0, UI)                       # two bits after skip_bits
    with pytest.raises(ValueError):
        eye(t, v, bits, T0 + 1e-6, UI)                     # no bit inside t


# ------------------------------------------------------------------------------------------
# align

@pytest.mark.parametrize("t0_true, first_bit", [(1.0e-9, 0), (1.0123e-9, 37)])
def test_align_finds_start(t0_true, first_bit):
    # the waveform carries the pattern from bit first_bit on: its bit 0 sits at
    # t0_true - first_bit * UI, modulo the pattern's period 127 UI = 63.5 ns
    pattern = prbs7(127)
    carried = np.roll(np.tile(pattern, 3), -first_bit)[:300]
    t, v = nrz(carried, t0=t0_true)
    t_first, t_last = 20e-9, 100e-9
    t0 = align(t, v, pattern, UI, t_first, t_last)
    # align puts the centre of the open eye at 1/2 UI: the eye is open on (0.05, 1.0) UI after
    # the source's bit edge (module docstring), centre 0.525, so t0 is the edge + 0.025 UI
    period = 127 * UI
    expect = t0_true - first_bit * UI + 0.025 * UI
    expect += np.floor((t_first - expect) / period) * period  # latest start <= t_first
    assert t0 == pytest.approx(expect, abs=1e-12)
    assert t0 <= t_first < t0 + period
    # and the eye measured from it is the known one, now open on (0.025, 0.975); the waveform
    # starts at bit first_bit of the tiled pattern and its first bits (held level before it,
    # the echo of that level) are skipped
    r = eye(t, v, np.tile(pattern, 4), t0, UI, skip_bits=first_bit + 8)
    assert r["eye_height_v"] == pytest.approx(0.150, abs=1e-9)
    assert r["eye_width_ui"] == pytest.approx(0.95, abs=1e-6)


def test_eye_and_align_on_ngspice_rc(tmp_path):
    """PRBS7 of +-100 mV with 2 ps edges into R = 100 ohm, C = 1 pF (tau = 100 ps), in ngspice.

    Known answers (T = 500 ps, T / tau = 5). Judged on the source's bit edges (t0 = 1 ns): a one
    after a long run of zeros is A (1 - 2 exp(-phi T / tau)), the worst one; at the best grid
    phase 0.99, height = 2 A (1 - 2 exp(-4.95)) = 197.17 mV; it crosses 0 at
    phi = tau ln 2 / T = 0.1386, and the UI ends at 1: width 0.8614 UI.
    align: every edge crosses 0 about tau ln 2 = 69.3 ps after the source's edge (other
    patterns differ by ~2 exp(-5) tau), so the open eye runs from 0.1386 to 1.1386 UI and
    align puts t0 at the source edge + 69.3 ps; the eye there is ~1 UI wide (> 0.99).
    """
    ui, tau, amp, t0 = 500e-12, 100e-12, 0.1, 1e-9
    bits = prbs7(254).astype(int)
    pts = [(0.0, amp * (2 * bits[0] - 1))]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            tb = t0 + k * ui
            pts += [(tb - 1e-12, amp * (2 * bits[k - 1] - 1)),
                    (tb + 1e-12, amp * (2 * bits[k] - 1))]
    pwl = " ".join(f"{a:.6e} {b:.6e}" for a, b in pts)
    deck = f"""* rc_prbs.sp -- PRBS7 into a 100 ps RC (test_eye.py)
Vs src 0 PWL({pwl})
R1 src out 100
C1 out 0 1p
.control
set num_threads=1
tran 5p {t0 + len(bits) * ui:.6e} 0 5p
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata rc_prbs.txt v(out)
.endc
.end
"""
    (tmp_path / "rc_prbs.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "rc_prbs.sp"], cwd=tmp_path, capture_output=True,
                   check=True, timeout=120)
    d = read_wrdata(tmp_path / "rc_prbs.txt")
    t, v = d["time"], d["v(out)"]
    r = eye(t, v, bits, t0, ui)
    assert r["eye_height_v"] == pytest.approx(2 * amp * (1 - 2 * np.exp(-4.95)), abs=2e-5)
    assert r["eye_width_ui"] == pytest.approx(1 - tau * np.log(2) / ui, abs=1e-3)
    assert r["best_phase_ui"] == pytest.approx(0.99, abs=1e-12)
    ta = align(t, v, prbs7(127), ui, 20e-9, 120e-9)
    assert ta == pytest.approx(t0 + tau * np.log(2), abs=2e-12)
    ra = eye(t, v, bits, ta, ui)
    assert ra["eye_width_ui"] > 0.99
    assert ra["eye_height_v"] == pytest.approx(r["eye_height_v"], abs=1e-3)


def test_align_raises():
    pattern = prbs7(127)
    t, v = nrz(np.tile(pattern, 2))
    with pytest.raises(ValueError):
        align(t, v, pattern, UI, 20e-9, 25e-9)             # window under 11 UI
    with pytest.raises(ValueError):
        align(t, v, pattern, UI, -1e-9, 50e-9)             # window outside t
    with pytest.raises(ValueError):
        align(t, np.zeros_like(v), pattern, UI, 20e-9, 80e-9)  # no signal
    with pytest.raises(ValueError):
        align(t, v, np.tile([0, 1], 10), UI, 20e-9, 80e-9)     # period 2 in a 20-bit pattern


# ------------------------------------------------------------------------------------------
# plots

def test_eye_png_small(tmp_path, wave254):
    t, v, bits = wave254
    r = eye(t, v, bits, T0, UI)
    out = eye_png(t, v, T0, UI, tmp_path / "eye.png", "test eye", eye_result=r)
    assert out.exists() and 1000 < out.stat().st_size < 100_000
    out2 = trace_png(t, {"v": v}, tmp_path / "trace.png", "test trace")
    assert out2.stat().st_size < 100_000
