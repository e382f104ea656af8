"""Tests of tobra.wave: the ngspice wrdata reader, crossings, sampling and mean power."""
from __future__ import annotations

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tobra import wave
from tobra.wave import crossings, mean_power_w, read_wrdata, sample

CASES = Path(__file__).resolve().parent / "cases"
RC_STEP = CASES / "rc_step.txt"  # written by ngspice 45 from cases/rc_step.sp


# ------------------------------------------------------------------------------------------
# read_wrdata on a real ngspice file

def test_read_real_rc_step():
    d = read_wrdata(RC_STEP)
    assert list(d) == ["time", "v(in)", "v(pad_rx)", "i(vin)"]
    assert all(len(x) == 65 for x in d.values())
    t = d["time"]
    assert t[0] == 0.0 and t[-1] == pytest.approx(400e-12, rel=1e-9)
    # the source steps 0 -> 1 V from 100 ps to 140 ps
    assert np.all(d["v(in)"][t <= 100e-12] == 0.0)
    assert np.all(d["v(in)"][t >= 140e-12] == pytest.approx(1.0))
    # column mapping and sign: i(vin) flows into the source's + node, i = -(v(in) - v(pad)) / 50
    # (8 printed digits: 1e-7 relative)
    i_r = (d["v(in)"] - d["v(pad_rx)"]) / 50.0
    assert np.allclose(d["i(vin)"], -i_r, rtol=1e-6, atol=1e-12)
    # known answer: a 40 ps ramp into tau = 50 ohm * 1 pF = 50 ps leaves the node at
    # 1 - (tau/tr)(1 - exp(-tr/tau)) = 0.3116 V at the ramp's end (140 ps); 260 ps later
    # 1 - v = 0.6884 exp(-5.2) = 3.80 mV, v(400 ps) = 0.99620 V (ngspice: 0.99624)
    vp = d["v(pad_rx)"]
    assert np.all(np.diff(vp) >= -1e-12)
    assert vp[-1] == pytest.approx(0.99620, abs=2e-4)


def test_read_upper_case_names_are_lowered(tmp_path):
    f = tmp_path / "u.txt"
    f.write_text(" TIME V(PAD_RX)\n 0 0.1\n 1e-12 0.2\n\n\n")  # trailing blank lines allowed
    d = read_wrdata(f)
    assert list(d) == ["time", "v(pad_rx)"]
    assert d["v(pad_rx)"].tolist() == [0.1, 0.2]


def test_format_still_matches_ngspice(tmp_path):
    """Rerun the case's deck: the file ngspice writes today reads to the stored one."""
    shutil.copy(CASES / "rc_step.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "rc_step.sp"], cwd=tmp_path, capture_output=True,
                   check=True, timeout=60)
    new, old = read_wrdata(tmp_path / "rc_step.txt"), read_wrdata(RC_STEP)
    assert list(new) == list(old)
    for k in old:
        assert np.allclose(new[k], old[k], rtol=1e-7, atol=1e-15)


GOOD_HEAD = " time            v(in)           v(pad_rx)      \n"
ROW = " {t:.8e}  1.00000000e+00  5.00000000e-01 \n"


def _rows(*ts):
    return "".join(ROW.format(t=t) for t in ts)


@pytest.mark.parametrize("text, why", [
    ("", "empty file"),
    ("\n\n  \n", "blank lines only"),
    (_rows(0, 1e-12, 2e-12), "no header: first line is numbers"),
    (" v(in) time v(pad_rx)\n" + _rows(0, 1e-12), "first name is not time"),
    (GOOD_HEAD, "header only, no rows"),
    (GOOD_HEAD + _rows(0), "one row"),
    (GOOD_HEAD + _rows(0) + " 1e-12 1.0\n", "short row"),
    (GOOD_HEAD + _rows(0) + " 1e-12 1.0 0.5 0.7\n", "long row"),
    (GOOD_HEAD + _rows(0) + " 1e-12 1.0 abc\n", "non-numeric field"),
    (GOOD_HEAD + _rows(0) + " 1e-12 nan 0.5\n", "NaN field"),
    (GOOD_HEAD + _rows(0) + " 1e-12 inf 0.5\n", "infinite field"),
    (GOOD_HEAD + _rows(0, 2e-12, 1e-12), "time decreasing"),
    (GOOD_HEAD + _rows(0, 1e-12, 1e-12), "time repeated"),
    (GOOD_HEAD + _rows(0) + "\n" + _rows(1e-12), "blank line inside the data"),
    (" time v(in) v(in)\n 0 1 1\n 1e-12 1 1\n", "repeated name"),
    (" time\n 0\n 1e-12\n", "scale only"),
])
def test_read_garbled_raises(tmp_path, text, why):
    f = tmp_path / "bad.txt"
    f.write_text(text)
    with pytest.raises(ValueError):
        read_wrdata(f)


def test_read_missing_raises(tmp_path):
    with pytest.raises(ValueError):
        read_wrdata(tmp_path / "no_such_file.txt")


def test_read_without_singlescale_raises():
    """A real ngspice file written without wr_singlescale: a 'time' column per vector."""
    with pytest.raises(ValueError, match="wr_singlescale"):
        read_wrdata(CASES / "rc_noscale.txt")


# ------------------------------------------------------------------------------------------
# crossings, sample, mean_power_w

def test_crossings_rising_and_falling_known():
    # triangle 0 -> 2 -> 0 -> 2 -> 0 V, one per second; level 0.5 V is a quarter of each ramp
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    assert crossings(t, v, 0.5, rising=True) == pytest.approx([0.25, 2.25], abs=1e-15)
    assert crossings(t, v, 0.5, rising=False) == pytest.approx([1.75, 3.75], abs=1e-15)
    # level 1.5: three quarters up each ramp
    assert crossings(t, v, 1.5) == pytest.approx([0.75, 2.75], abs=1e-15)
    assert crossings(t, v, 1.5, rising=False) == pytest.approx([1.25, 3.25], abs=1e-15)
    assert crossings(t, v, 3.0).size == 0


def test_crossings_uneven_steps_and_touch():
    # rising through 1 V between t = 1 and t = 4 (0 V -> 3 V): at 1 + 3 * (1/3) = 2
    assert crossings([0, 1, 4], [0, 0, 3], 1.0) == pytest.approx([2.0])
    # a touch of the level from below counts once each way, at the touch
    assert crossings([0, 1, 2], [0, 1, 0], 1.0).tolist() == [1.0]
    assert crossings([0, 1, 2], [0, 1, 0], 1.0, rising=False).tolist() == [1.0]
    # a touch from above is no crossing
    assert crossings([0, 1, 2], [2, 1, 2], 1.0).size == 0


def test_crossings_bad_input_raises():
    with pytest.raises(ValueError):
        crossings([0, 1, 2], [0, 1], 0.5)          # lengths differ
    with pytest.raises(ValueError):
        crossings([0, 2, 1], [0, 1, 0], 0.5)       # time not increasing
    with pytest.raises(ValueError):
        crossings([0, 1], [0, float("nan")], 0.5)  # NaN


def test_sample_known_and_outside_raises():
    t = np.array([0.0, 1.0, 3.0])
    v = np.array([0.0, 1.0, -1.0])
    assert sample(t, v, [0.0, 0.5, 2.0, 3.0]) == pytest.approx([0.0, 0.5, 0.0, -1.0])
    assert sample(t, v, 2.5) == pytest.approx(-0.5)
    with pytest.raises(ValueError):
        sample(t, v, [0.5, 3.0001])
    with pytest.raises(ValueError):
        sample(t, v, -1e-9)


def test_mean_power_known():
    t = np.linspace(0.0, 1.0, 11)
    # i = t A into a 2 V supply over [0.25, 0.75] (off the samples): mean i = 0.5 A, p = 1 W
    assert mean_power_w(t, t, 2.0, 0.25, 0.75) == pytest.approx(1.0, rel=1e-12)
    # sign kept: -1 V * 2 A = -2 W
    assert mean_power_w(t, np.full_like(t, 2.0), -1.0, 0.0, 1.0) == pytest.approx(-2.0)
    # v = i = t on a fine grid: mean of t^2 over [0, 1] = 1/3 (trapezoid error h^2 / 6)
    tf = np.linspace(0.0, 1.0, 1001)
    assert mean_power_w(tf, tf, tf, 0.0, 1.0) == pytest.approx(1 / 3, abs=2e-7)
    # a factor of 2 in the window would give 0.5 or 2: the window [0, 0.5] of p = 2 t gives 0.5
    assert mean_power_w(t, t, 2.0, 0.0, 0.5) == pytest.approx(0.5, rel=1e-12)


def test_mean_power_bad_window_raises():
    t = np.linspace(0.0, 1.0, 11)
    for t0, t1 in [(-0.1, 0.5), (0.5, 1.1), (0.6, 0.6), (0.7, 0.2)]:
        with pytest.raises(ValueError):
            mean_power_w(t, t, 1.0, t0, t1)


def _square(t, period, high, delay=0.0, tr=20e-12, vdd=1.8):
    """A clock of this period and high time, first rise (50%) at ``delay``, linear edges."""
    ph = np.mod(t - delay + tr / 2, period)
    v = np.clip(ph / tr, 0, 1) - np.clip((ph - high) / tr, 0, 1)
    return vdd * v


def test_clock_duty_known_answer():
    t = np.arange(0, 20e-9, 1e-12)
    for high, want in ((400e-12, 40.0), (600e-12, 60.0), (500e-12, 50.0)):
        v = _square(t, 1e-9, high, delay=0.3e-9)
        assert wave.clock_duty_pct(t, v, 0.9, 1e-9) == pytest.approx(want, abs=0.05)


def test_clock_duty_too_short_or_flat_fails():
    t = np.arange(0, 2.2e-9, 1e-12)
    with pytest.raises(ValueError):
        wave.clock_duty_pct(t, _square(t, 1e-9, 500e-12, 0.3e-9), 0.9, 1.5e-9)
    with pytest.raises(ValueError):
        wave.clock_duty_pct(t, np.zeros_like(t), 0.9, 0.0)


def test_edge_spacing_known_answer_and_order():
    t = np.arange(0, 20e-9, 1e-12)
    ckd = _square(t, 1e-9, 500e-12, delay=0.30e-9)
    ckdb = _square(t, 1e-9, 500e-12, delay=0.30e-9 + 520e-12)   # CKdb rises 520 ps after CKd
    s = wave.edge_spacing_s(t, ckd, ckdb, 0.9, 1e-9)
    assert np.allclose(s, 520e-12, atol=0.5e-12)
    # swapped: CKd rises 480 ps after CKdb (1000 - 520): the sign and the edge are not confused
    s2 = wave.edge_spacing_s(t, ckdb, ckd, 0.9, 1e-9)
    assert np.allclose(s2, 480e-12, atol=0.5e-12)


def test_edge_spacing_no_edges_fails():
    t = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(ValueError):
        wave.edge_spacing_s(t, np.zeros_like(t), _square(t, 1e-9, 500e-12), 0.9, 0.0)
    with pytest.raises(ValueError):
        wave.edge_spacing_s(t, _square(t, 1e-9, 500e-12), np.zeros_like(t), 0.9, 0.0)
