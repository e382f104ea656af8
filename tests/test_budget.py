"""Tests of tobra/budget.py: known answers, worst-picking in both orders, failing inputs."""
import numpy as np
import pytest

from tobra import budget as b


# --- known answers --------------------------------------------------------------------------

def test_droop_known_answer():
    # 2.5 mA x 500 ps / 30 pF = 41.7 mV (the plan's figure, review R10)
    assert b.droop_cap_v(2.5e-3, 500e-12, 30e-12) * 1e3 == pytest.approx(41.667, abs=0.01)


def test_launch_is_half_vgrs_when_matched():
    assert b.launch_v(0.25, 50.0) == pytest.approx(0.125, abs=1e-9)
    assert b.launch_v(0.25, 62.0) == pytest.approx(0.25 * 50 / 112, abs=1e-9)
    assert b.launch_v(0.25, 62.0) < b.launch_v(0.25, 50.0)


def test_launch_mid_ui_known_answer():
    vmid, dcap, v0 = b.launch_mid_v(0.25, 50.0, 30e-12)
    assert v0 == pytest.approx(0.125)
    assert dcap == pytest.approx(0.0416667, abs=1e-6)      # I = V0 / Z0 = 2.5 mA
    assert vmid == pytest.approx(0.125 - 0.0416667 / 2 / 2, abs=1e-6)   # 114.6 mV


def test_pad_gamma_signs():
    assert abs(b.pad_gamma(1e9, 0.0, 50.0)) == pytest.approx(0.0, abs=1e-12)
    assert b.pad_gamma(1e3, 0.0, 75.0).real == pytest.approx(0.2, abs=1e-9)
    assert b.pad_gamma(1e3, 0.0, 25.0).real == pytest.approx(-1 / 3, abs=1e-9)
    # 200 fF on a matched end at 1 GHz: |Gamma| = w C Z0 / sqrt(4 + (w C Z0)^2)
    x = 2 * np.pi * 1e9 * 200e-15 * 50
    assert abs(b.pad_gamma(1e9, 200e-15)) == pytest.approx(x / np.sqrt(4 + x * x), rel=1e-9)


def test_link_transfer_matched_through():
    f = np.array([1e6, 1e9])
    thru = np.tile(np.eye(2, dtype=complex), (2, 1, 1))
    c = b.Corner("k", 0.25, 50.0, 30e-12, 50.0, 0.0, 0.0, 0.0, 0.0, 0.0)
    assert np.allclose(b.link_transfer(thru, f, c), 0.5)
    c2 = b.Corner("k", 0.25, 50.0, 30e-12, 150.0, 0.0, 0.0, 0.0, 0.0, 0.0)
    assert np.allclose(b.link_transfer(thru, f, c2), 0.75)


def test_launch_spectrum_dc():
    tau = 3e-9
    v = b.launch_spectrum(np.array([0.0]), 0.25, tau)[0]
    assert v.real == pytest.approx(0.25 * tau * (1 - np.exp(-500e-12 / tau)), rel=1e-9)


def _cursor_pulse(cursors_mv, dt=1e-12, ui=500e-12, n_ui=64):
    """A pulse response with flat cursors: cursor k fills [k UI - UI/2, k UI + UI/2) around 5 UI."""
    nui = int(round(ui / dt))
    v = np.zeros(n_ui * nui)
    for k, c in cursors_mv.items():
        i0 = (5 + k) * nui - nui // 2
        v[i0:i0 + nui] = c * 1e-3
    return np.arange(len(v)) * dt, v


@pytest.mark.parametrize("cur, eh, isi", [
    ({0: 100, 1: 20, -1: -10}, 140.0, 30.0),
    ({0: 100, 1: -10, -1: 20}, 140.0, 30.0),
    ({0: 100, 1: 40, 2: 5}, 110.0, 45.0),
    ({0: 100, 1: 5, 2: 40}, 110.0, 45.0),
])
def test_eye_peak_distortion_known_answers(cur, eh, isi):
    t, v = _cursor_pulse(cur)
    e = b.eye_peak_distortion(t, v)
    assert e["eye_height_mv"] == pytest.approx(eh, abs=1e-6)
    assert e["isi_mv"] == pytest.approx(isi, abs=1e-6)
    assert e["main_mv"] == pytest.approx(100.0, abs=1e-6)


def test_eye_closed_when_isi_exceeds_main():
    t, v = _cursor_pulse({0: 100, 1: 60, 2: 50})
    e = b.eye_peak_distortion(t, v)
    assert e["eye_height_mv"] < 0
    assert e["eye_width_ui"] == 0.0


# --- measured inputs: present, missing, garbled ---------------------------------------------

def test_read_txdrv_log(tmp_path):
    p = tmp_path / "run.log"
    p.write_text("noise\ndroop_mv            =  4.012e+01\ndroop_mv = 40.5\nlaunch_mid_mv = 113.2\n")
    m = b.read_txdrv_log(p)
    assert m == {"droop_mv": 40.5, "launch_mid_mv": 113.2}


def test_txdrv_log_missing_file(tmp_path):
    with pytest.raises(b.BudgetError):
        b.read_txdrv_log(tmp_path / "absent.log")


def test_txdrv_log_missing_figure(tmp_path):
    p = tmp_path / "run.log"
    p.write_text("droop_mv = 40.5\n")
    with pytest.raises(b.BudgetError):
        b.read_txdrv_log(p)


@pytest.mark.parametrize("bad", ["abc", "nan", "inf", "4O.5"])
def test_txdrv_log_garbled_value(tmp_path, bad):
    p = tmp_path / "run.log"
    p.write_text(f"droop_mv = {bad}\nlaunch_mid_mv = 113.2\n")
    with pytest.raises(b.BudgetError):
        b.read_txdrv_log(p)


def test_main_fails_without_measurement(capsys):
    assert b.main([]) == 2


def test_main_fails_on_half_a_measurement():
    assert b.main(["--meas-droop-mv", "40"]) == 2


def test_main_fails_on_garbled_option():
    with pytest.raises(SystemExit) as exc:
        b.main(["--meas-droop-mv", "forty", "--meas-launch-mv", "113"])
    assert exc.value.code == 2
    assert b.main(["--meas-droop-mv", "nan", "--meas-launch-mv", "113"]) == 2


def test_main_fails_on_missing_log(tmp_path):
    assert b.main(["--txdrv-log", str(tmp_path / "absent.log")]) == 2


def test_main_prints_measured_beside_own(capsys):
    assert b.main(["--meas-droop-mv", "40.0", "--meas-launch-mv", "113.0"]) == 0
    out = capsys.readouterr().out
    assert "droop_mv: budget 41.7 mV, txdrv 40.0 mV" in out
    assert "launch_mid_mv: budget 114.6 mV, txdrv 113.0 mV" in out
    assert "eye_height_typ_mv = " in out


def test_read_lane_log_centre_magnitude(tmp_path):
    p = tmp_path / "lane.log"
    p.write_text("eye_height_mv = 143.7\neye_width_ui = 0.977\neye_centre_mv = -12.5\n")
    m = b.read_lane_log(p)
    assert m == {"eye_height_mv": 143.7, "eye_width_ui": 0.977, "asym_mv": 12.5}


@pytest.mark.parametrize("text", ["eye_height_mv = 143.7\neye_width_ui = 0.977\n",
                                  "eye_height_mv = 143.7\neye_width_ui = 0.977\neye_centre_mv = x\n"])
def test_read_lane_log_missing_or_garbled(tmp_path, text):
    p = tmp_path / "lane.log"
    p.write_text(text)
    with pytest.raises(b.BudgetError):
        b.read_lane_log(p)


def test_centre_offset_costs_twice_its_size():
    # the eye centre's offset comes off the slicer's eye on both sides, like the trim's residual
    chan = b.channel_abcd()
    c0 = b.Corner("k", 0.25, 50.0, 30e-12, 50.0, 200e-15, 280e-15, 2.0, 18.0, 10.0, 0.0)
    c1 = b.Corner("k", 0.25, 50.0, 30e-12, 50.0, 200e-15, 280e-15, 2.0, 18.0, 10.0, 10.0)
    r0, r1 = b.compute(c0, chan), b.compute(c1, chan)
    assert r0["eye_height_slicer_mv"] - r1["eye_height_slicer_mv"] == pytest.approx(20.0, abs=1e-9)
