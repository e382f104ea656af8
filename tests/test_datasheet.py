"""Tests of tobra/datasheet.py: known answers, worst-picking in both orders, failing inputs."""
import math

import numpy as np
import pytest

from tobra import bits as tbits
from tobra import datasheet as ds


# --- ISI at the RX pad ----------------------------------------------------------------------

def _prbs_wave(a, c, periods=3, ui=500e-12, n=20):
    """NRZ PRBS7, flat bits: v_k = a s_k + c s_(k-1), s = +-1; n points a UI."""
    b = np.tile(tbits.prbs7(127), periods).astype(int)
    s = 2 * b - 1
    vk = a * s + c * np.r_[s[-1], s[:-1]]
    t = np.arange(len(b) * n) * ui / n
    return t, np.repeat(vk, n), b


def test_isi_known_answer():
    # 64 ones (32 after a 1) and 63 zeros (32 after a 1): main = a - c / 126, inner eye 2 (a - c)
    t, v, b = _prbs_wave(0.100, 0.010)
    main, isi = ds.main_and_isi_mv(t, v, b, 0.0, 0.5, 2 * (0.100 - 0.010), skip_bits=0)
    assert main == pytest.approx(100 - 10 / 126, abs=0.01)
    assert isi == pytest.approx(10 * (1 - 1 / 126), abs=0.01)


def test_isi_no_cursor_and_sign_of_cursor():
    t, v, b = _prbs_wave(0.100, 0.0)
    assert ds.main_and_isi_mv(t, v, b, 0.0, 0.5, 0.200, skip_bits=0)[1] == \
        pytest.approx(0, abs=1e-9)
    t, v, b = _prbs_wave(0.100, -0.020)
    # a negative cursor shuts the eye by as much: ISI is its magnitude
    assert ds.main_and_isi_mv(t, v, b, 0.0, 0.5, 2 * 0.080, skip_bits=0)[1] == \
        pytest.approx(20 * (1 + 1 / 126), abs=0.01)


def test_isi_needs_both_levels():
    t = np.linspace(0, 10e-9, 1000)
    with pytest.raises(ds.DatasheetError):
        ds.main_and_isi_mv(t, np.ones_like(t), np.ones(20, int), 0.0, 0.5, 0.1, skip_bits=0)


# --- the front end's pole ---------------------------------------------------------------------

def test_pole_filter_ramp_known_answer():
    # x = t from y(0) = 0: y = t - tau (1 - e^(-t/tau)), exact on a linear record
    f = 3e9
    tau = 1 / (2 * math.pi * f)
    dt = 7.8125e-12
    t = np.arange(200) * dt
    y = ds.pole_filter(t, dt, f, y0=0.0)
    assert np.allclose(y, t - tau * (1 - np.exp(-t / tau)), atol=1e-18)
    # half the pole (twice tau) lags twice as much once settled
    y2 = ds.pole_filter(t, dt, f / 2, y0=0.0)
    assert (t[-1] - y2[-1]) / (t[-1] - y[-1]) == pytest.approx(2.0, rel=1e-3)


def test_pole_filter_constant_and_bad_input():
    assert np.allclose(ds.pole_filter(np.full(50, 0.3), 1e-12, 1e9), 0.3)
    with pytest.raises(ds.DatasheetError):
        ds.pole_filter(np.zeros(5), 0.0, 1e9)
    with pytest.raises(ds.DatasheetError):
        ds.pole_filter(np.zeros(5), 1e-12, -1.0)


# --- the bathtub ------------------------------------------------------------------------------

def _triangle_eye(nbits=127, nph=64, amp=0.1, centre=0.5, seed=1):
    """|v| = amp (1 - |phi - centre| / 0.5) within each bit, sign the bit's; bit k's points
    phi = m / nph. Returns the flat record."""
    rng = np.random.default_rng(seed)
    s = np.where(rng.integers(0, 2, nbits) > 0, 1.0, -1.0)
    phi = np.arange(nph) / nph
    d = np.abs((phi - centre + 0.5) % 1.0 - 0.5)
    return (s[:, None] * amp * (1 - d / 0.5)[None, :]).ravel()


Q12 = 7.034   # Q(7.034) = 1e-12


def test_bathtub_noise_known_answer():
    v = _triangle_eye()
    w = ds.bathtub(v, 64, 1e-3, 0.0)["width_ui"]
    assert w == pytest.approx(1 - Q12 * 1e-3 / 0.1, abs=1.5 / 64)          # 0.930
    w2 = ds.bathtub(v, 64, 2e-3, 0.0)["width_ui"]
    assert w2 == pytest.approx(1 - 2 * Q12 * 1e-3 / 0.1, abs=1.5 / 64)     # 0.859
    assert w2 < w


def test_bathtub_jitter_known_answer():
    # little noise: an error needs the phase moved past the bit's edge into a bit of the other
    # sign (half of them): 0.5 Q(x / sigma_j) = 1e-12 at x = 7.13 sigma_j from each edge
    v = _triangle_eye(nbits=508)
    w = ds.bathtub(v, 64, 1e-5, 0.02)["width_ui"]
    assert w == pytest.approx(1 - 2 * 7.13 * 0.02, abs=2 / 64)              # 0.715
    assert ds.bathtub(v, 64, 1e-5, 0.01)["width_ui"] > w + 0.1
    # cut at 4 sigma the jitter's tail stops at 3e-5: the walls stand only 4 sigma in
    assert ds.bathtub(v, 64, 1e-5, 0.02, 4.0, 17)["width_ui"] == \
        pytest.approx(1 - 2 * 4 * 0.02, abs=2 / 64)


def test_bathtub_best_phase_follows_the_eye():
    for centre in (0.25, 0.75):
        b = ds.bathtub(_triangle_eye(centre=centre), 64, 1e-3, 0.0)
        assert b["best_phase_ui"] == pytest.approx(centre, abs=1 / 64)
        assert b["centre_ui"] == pytest.approx(centre, abs=1 / 64)
        assert b["log10_ber"][int(centre * 64)] < -12
        assert b["log10_ber"][int((centre + 0.5) % 1 * 64)] > -1


def test_bathtub_width_of_an_eye_across_the_grid_edge():
    # an eye centred on the grid's phase 0 is as wide as one centred at 0.5
    w = ds.bathtub(_triangle_eye(centre=0.5), 64, 1e-3, 0.0)["width_ui"]
    b = ds.bathtub(_triangle_eye(centre=0.0), 64, 1e-3, 0.0)
    assert b["width_ui"] == pytest.approx(w, abs=1 / 64)
    assert min(b["centre_ui"], 1 - b["centre_ui"]) < 1.5 / 64


def test_bathtub_shut_eye_and_bad_input():
    assert ds.bathtub(_triangle_eye(amp=1e-3), 64, 1e-3, 0.0)["width_ui"] == 0.0
    with pytest.raises(ds.DatasheetError):
        ds.bathtub(np.zeros(64 * 5 + 3), 64, 1e-3, 0.0)
    with pytest.raises(ds.DatasheetError):
        ds.bathtub(np.zeros(64 * 5), 64, 0.0, 0.0)


# --- energy -----------------------------------------------------------------------------------

FIGS = {"i_vdd_txd": -10e-3, "i_vdd_rxd": -3e-3, "i_vdd_clk": -10e-3, "i_vgrs_d": -2e-3,
        "i_vgrs_c": -2e-3}


def test_energy_known_answer():
    e = ds.energy_split(FIGS, 1.8)
    assert e["tx_vdd_pj"] == pytest.approx(9.0)          # 18 mW / 2 Gb/s
    assert e["tx_rail_pj"] == pytest.approx(1.8)         # 2 mA counted at 1.8 V
    assert e["rx_vdd_pj"] == pytest.approx(2.7)
    assert e["data_pj"] == pytest.approx(13.5)
    assert e["clk_mw"] == pytest.approx(21.6)
    assert e["clk_pj_link_bit"] == pytest.approx(21.6e-3 / 16e9 * 1e12)
    # the rail stays counted at 1.8 V at another supply
    e2 = ds.energy_split(FIGS, 1.71)
    assert e2["tx_rail_pj"] == pytest.approx(1.8)
    assert e2["tx_vdd_pj"] == pytest.approx(10e-3 * 1.71 / 2e9 * 1e12)


def test_energy_fails_on_missing_or_wrong_sign():
    f = dict(FIGS)
    del f["i_vgrs_c"]
    with pytest.raises(ds.DatasheetError):
        ds.energy_split(f, 1.8)
    with pytest.raises(ds.DatasheetError):
        ds.energy_split({**FIGS, "i_vdd_rxd": 3e-3}, 1.8)
    with pytest.raises(ds.DatasheetError):
        ds.energy_split(FIGS, 18.0)


def test_worst_both_orders():
    assert ds.worst({"tt": 20.9, "ss_hot": 12.1}) == ("ss_hot", 12.1)
    assert ds.worst({"ss_hot": 12.1, "tt": 20.9}) == ("ss_hot", 12.1)
    assert ds.worst({"tt": 1.0, "ff_cold": 3.0}, max) == ("ff_cold", 3.0)
    assert ds.worst({"ff_cold": 3.0, "tt": 1.0}, max) == ("ff_cold", 3.0)
    with pytest.raises(ds.DatasheetError):
        ds.worst({})


# --- reading a run folder ---------------------------------------------------------------------

def _txrl_text(states=("running_high", "running_low", "frozen_high", "frozen_low"), n=12):
    lines = ["rl_high_db = 20.9"]
    for k in range(n):
        f = 1e7 * 10 ** (k / 5)
        lines += [f"curve {s} {f:g} {10 + k}" for s in states]
    return "\n".join(lines) + "\n"


def test_txrl_curves(tmp_path):
    p = tmp_path / "run.log"
    p.write_text(_txrl_text())
    c = ds.txrl_curves(p)
    f, y = c["running_low"]
    assert len(f) == 12 and f[0] == pytest.approx(1e7) and y[-1] == 21
    p.write_text(_txrl_text(states=("running_high", "running_low", "frozen_high")))
    with pytest.raises(ds.DatasheetError, match="frozen_low"):
        ds.txrl_curves(p)
    p.write_text(_txrl_text() + "curve running_high 1e9\n")
    with pytest.raises(ds.DatasheetError, match="garbled"):
        ds.txrl_curves(p)
    p.write_text(_txrl_text() + "curve running_high 1e9 nan\n")
    with pytest.raises(ds.DatasheetError):
        ds.txrl_curves(p)
    with pytest.raises(ds.DatasheetError):
        ds.txrl_curves(tmp_path / "none.log")


def test_rxrl_curve(tmp_path):
    p = tmp_path / "rxrl_curve.txt"
    p.write_text("".join(f" {1e7 * 1.2 ** k:.6e}  {40 - k:.4e} \n" for k in range(20)))
    f, y = ds.rxrl_curve(p)
    assert len(f) == 20 and y[0] == 40
    p.write_text("".join(f"{1e7 * 1.2 ** k} {40 - k} 0\n" for k in range(20)))
    with pytest.raises(ds.DatasheetError, match="fields"):
        ds.rxrl_curve(p)
    p.write_text("".join(f"{1e7 / 1.2 ** k} {40 - k}\n" for k in range(20)))
    with pytest.raises(ds.DatasheetError, match="rising"):
        ds.rxrl_curve(p)
    p.write_text("")
    with pytest.raises(ds.DatasheetError):
        ds.rxrl_curve(p)


TRACE = """state = 7
trace 0.0215 0 32 32 0
trace 1.0535 2 0 0 0
trace 1.6935 3 29 29 0
trace 10.5575 4 29 29 34
trace 20.0615 7 29 29 34
train_time_us = 20.065
"""


def test_training_trace(tmp_path):
    p = tmp_path / "model_train.log"
    p.write_text(TRACE)
    tr = ds.training_trace(p)
    assert list(tr["state"]) == [0, 2, 3, 4, 7] and tr["dly"][-1] == 34
    assert ds.phase_starts(tr) == {"IDLE": 0.0215, "OFFSET": 1.0535, "DESKEW": 1.6935,
                                   "ALIGN": 10.5575, "TRAINED": 20.0615}
    for bad in ("trace 2.0 3 29 29\n", "trace 2.0 3 29 29 x\n", "trace 2.0 14 29 29 0\n",
                "trace 2.0 3 64 29 0\n", "trace 0.5 3 29 29 0\n"):
        p.write_text(TRACE + bad)
        with pytest.raises(ds.DatasheetError):
            ds.training_trace(p)
    p.write_text("state = 7\ntrain_time_us = 20.065\n")
    with pytest.raises(ds.DatasheetError, match="trace lines"):
        ds.training_trace(p)


def test_model_eye_record(tmp_path):
    p = tmp_path / "eye.txt"
    body = "".join(f"{k * 7.8125e-12:.6e} {0.01 * (k % 64):.6e}\n" for k in range(64 * 20))
    p.write_text("# bit 0's RX pad\n# codes trim_e 29 trim_o 29 dly 34; 64 points a UI; t_s v_V\n"
                 + body)
    t, v, nph = ds.model_eye_record(p)
    assert nph == 64 and len(t) == 64 * 20
    p.write_text(body)
    with pytest.raises(ds.DatasheetError, match="points a UI"):
        ds.model_eye_record(p)
    p.write_text("# 64 points a UI\n" + body + "1.0 x\n")
    with pytest.raises(ds.DatasheetError):
        ds.model_eye_record(p)


def test_model_params(tmp_path):
    p = tmp_path / "params.txt"
    p.write_text("# c\nsl_noise_v 1.5e-4\nck_jitter_s 2e-12\nfe_pole_hz 3e9\n")
    assert ds.model_params(p)["ck_jitter_s"] == 2e-12
    p.write_text("sl_noise_v 1.5e-4\nfe_pole_hz 3e9\n")
    with pytest.raises(ds.DatasheetError, match="ck_jitter_s"):
        ds.model_params(p)
    p.write_text("sl_noise_v 1.5e-4 7\nck_jitter_s 2e-12\nfe_pole_hz 3e9\n")
    with pytest.raises(ds.DatasheetError):
        ds.model_params(p)


def test_figures_missing_or_garbled(tmp_path):
    p = tmp_path / "run.log"
    p.write_text("rl_2g_db = 21.5\nrl_3g_db = nan\n")
    assert ds.figures(p, ["rl_2g_db"]) == {"rl_2g_db": 21.5}
    with pytest.raises(ds.DatasheetError):
        ds.figures(p, ["rl_3g_db"])
    with pytest.raises(ds.DatasheetError):
        ds.figures(p, ["cpad_ff"])
    with pytest.raises(ds.DatasheetError):
        ds.spec_dir(tmp_path)


# --- the document -----------------------------------------------------------------------------

def test_replace_generated():
    doc = "a\n.. generated: x\nold\n.. end generated: x\nb"
    out = ds.replace_generated(doc, "x", "new 1\nnew 2")
    assert out == "a\n.. generated: x\n\nnew 1\nnew 2\n\n.. end generated: x\nb"
    assert ds.replace_generated(out, "x", "new 1\nnew 2") == out
    for bad in ("a\n.. generated: x\nb", "a\n.. end generated: x\n.. generated: x\n",
                "a\n.. generated: x\n.. end generated: x\n.. generated: x\n"):
        with pytest.raises(ds.DatasheetError):
            ds.replace_generated(bad, "x", "y")


def test_rst_table():
    t = ds.rst_table(["a", "bb"], [["1", "22"], ["333", ""]]).split("\n")
    assert t[0] == "+-----+----+" and t[2] == "+=====+====+"
    assert t[3] == "| 1   | 22 |" and len(t) == 7


def test_command_fails_on_a_run_folder_without_its_benches(tmp_path, capsys):
    doc = tmp_path / "d.rst"
    doc.write_text("x\n")
    (tmp_path / "run" / "lane" / "tt").mkdir(parents=True)
    assert ds.main(["--run", str(tmp_path / "run"), "--label", "test", "--out",
                    str(tmp_path / "img"), "--doc", str(doc)]) == 2
    assert "not found" in capsys.readouterr().err
    assert ds.main(["--run", str(tmp_path / "nothing"), "--label", "test", "--out",
                    str(tmp_path / "img"), "--doc", str(doc)]) == 2
    assert doc.read_text() == "x\n"


# --- the energy of the costliest pattern (section energy-pattern) ----------------------------

def _lane_run(d, vdd, ma, figs, pad_wave=None):
    """A lane run folder: command.log (the note with vdd, the figures), lane.log (the supplies'
    mean currents, mA into the bench: tx, rx, clk, rail_d, rail_c), and lane.txt if given."""
    d.mkdir(parents=True)
    tx, rx, clk, rd, rc = ma
    pj = ((tx + rx) * vdd + rd * 1.8) / 1e3 / 2e9 * 1e12
    lines = [f"# transistor lane at x: vdd {vdd} V, vgrs 0.25 V (schematic)",
             f"data_pj_per_bit = {pj:.6g}", f"clock_lane_mw = {(clk * vdd + rc * 1.8):.6g}",
             *[f"{k} = {v}" for k, v in figs.items()]]
    (d / "command.log").write_text("\n".join(lines) + "\n")
    (d / "lane.log").write_text("".join(
        f"i_{k} = {-x / 1e3:.6e}\n" for k, x in zip(("vdd_txd", "vdd_rxd", "vdd_clk", "vgrs_d",
                                                     "vgrs_c"), ma)))
    if pad_wave is not None:
        t, v = pad_wave
        (d / "lane.txt").write_text("time v(xlane.pad_rxd)\n" + "".join(
            f"{a:.12e} {b:.6e}\n" for a, b in zip(t, v)))


def _pattern_runs(root, tx=None):
    """build/energy as make energy-pattern leaves it: the PRBS7 lane (TX 8 mA at every corner)
    and the patterns of tx, {pattern: TX mA at each corner}; rail 2 mA, RX 3 mA, clock lane
    10 + 3 mA."""
    from tobra import lane
    tx = tx or {"prbs15": (9.0, 7.0, 11.0)}
    t = np.arange(0.0, 92e-9, 10e-12)
    k = np.floor((t - 5e-9) / 500e-12).astype(int)
    v = 0.1 * (2.0 * np.tile(tbits.prbs7(127), 4)[k % 127] - 1)
    common = {"bit_errors": 0, "bits_compared": 128, "eye_height_mv": 150.0, "eye_width_ui": 0.8}
    for i, (c, vdd) in enumerate(zip(ds.CORNERS, (1.8, 1.71, 1.89))):
        _lane_run(root / f"prbs7_{c}" / "spec" / "lane" / c, vdd, (8.0, 3.0, 10.0, 2.0, 3.0),
                  common, (t, v))
        for name, ma in tx.items():
            bench = ds.PATTERNS[name][0]
            _lane_run(root / f"{name}_{c}" / "spec" / bench / c, vdd, (ma[i], 3.0, 10.0, 2.0, 3.0),
                      {**common, "pattern_first_bit": lane.PRBS15_START, "window_first_bit": 67,
                       "window_last_bit": 153, "window_bits": 87, "window_ones": 33,
                       "window_transitions": 28, "window_longest_ones": 15,
                       "window_longest_zeros": 14})


def test_pattern_energy_known_answer(tmp_path):
    _pattern_runs(tmp_path)
    r = ds.collect_pattern(tmp_path)
    assert list(r) == ["prbs7", "prbs15"]
    # tt: PRBS7 (8 + 3) mA x 1.8 V + 2 mA x 1.8 V = 23.4 mW = 11.70 pJ/bit; the stretch's TX 9 mA
    # adds 0.9 pJ/bit: 12.60 (+7.7%)
    assert r["prbs7"]["tt"]["data_pj"] == pytest.approx(11.70, abs=1e-6)
    assert r["prbs15"]["tt"]["data_pj"] == pytest.approx(12.60, abs=1e-6)
    assert r["prbs15"]["tt"]["clk_mw"] == pytest.approx(10 * 1.8 + 3 * 1.8, abs=1e-6)
    # the PRBS7 window placed from its eye: bit 0 at 5 ns, bits 67 to 153
    w = r["prbs7"]["tt"]
    b = np.tile(tbits.prbs7(127), 2)[67:154].astype(int)
    assert (w["window_first_bit"], w["window_last_bit"]) == (67, 153)
    assert w["window_ones"] == b.sum() and w["window_transitions"] == np.count_nonzero(np.diff(b))
    text = ds.pattern_table(r, "test runs")
    assert "| 12.60 (+0.90, +7.7%)" in text and "| 11.70 " in text
    assert "| 7.20 / 1.80 / 2.70 " in text and "| 8.10 / 1.80 / 2.70 " in text
    assert f"| 87, 33, 28, 15 / 14 " in text
    assert f"| 87, {b.sum()}, {np.count_nonzero(np.diff(b))}, " in text
    # ss_hot's stretch at 7 mA draws less: said plainly; the most at ff_cold is its 11 mA
    assert "The PRBS15 stretch draws no more than PRBS7 at ss_hot." in text
    pj_ff = ((11.0 + 3.0) * 1.89 + 2.0 * 1.8) / 1e3 / 2e9 * 1e12
    assert f"PRBS15 stretch at ff_cold ({pj_ff:.2f} pJ/bit)" in text
    assert "PRBS7 at ss_hot" in text
    assert "bits 32656 on" in text and "test runs" in text


def test_pattern_energy_more_patterns_and_the_costliest(tmp_path):
    _pattern_runs(tmp_path, {"prbs15": (9.0, 9.0, 9.0), "clock": (8.5, 9.5, 12.0),
                             "sparse": (10.0, 9.2, 8.0)})
    r = ds.collect_pattern(tmp_path)
    assert list(r) == ["prbs7", "prbs15", "clock", "sparse"]
    text = ds.pattern_table(r, "t")
    assert "The PRBS15 stretch draws more than PRBS7 at every corner." in text
    assert "a 1, 15 zeros at tt" in text and "1010 repeated at ss_hot" in text
    assert "1010 repeated at ff_cold" in text
    # a pattern at some corners only can't be tabled
    import shutil
    shutil.rmtree(tmp_path / "clock_ss_hot")
    with pytest.raises(ds.DatasheetError):
        ds.collect_pattern(tmp_path)


def test_pattern_energy_writes_its_section_only(tmp_path):
    _pattern_runs(tmp_path / "energy", {"prbs15": (9.0, 9.0, 9.0)})
    doc = tmp_path / "d.rst"
    doc.write_text("A\n\n.. generated: energy\n\nkeep\n\n.. end generated: energy\n\n"
                   ".. generated: energy-pattern\n\nOLD TEXT\n\n.. end generated: energy-pattern\n")
    assert ds.main(["--pattern-run", str(tmp_path / "energy"), "--pattern-label", "t",
                    "--doc", str(doc)]) == 0
    text = doc.read_text()
    assert "keep" in text and "OLD TEXT" not in text
    assert "The PRBS15 stretch draws more than PRBS7 at every corner." in text


def test_pattern_energy_fails_on_missing_or_wrong_runs(tmp_path, capsys):
    _pattern_runs(tmp_path)
    (tmp_path / "prbs7_ss_hot" / "spec" / "lane" / "ss_hot" / "lane.txt").unlink()
    with pytest.raises(ds.DatasheetError):
        ds.collect_pattern(tmp_path)
    _pattern_runs(tmp_path / "b")
    log = tmp_path / "b" / "prbs15_ff_cold" / "spec" / "lane_prbs15" / "ff_cold" / "command.log"
    log.write_text(log.read_text().replace("data_pj_per_bit = ", "data_pj_per_bit = 2"))
    with pytest.raises(ds.DatasheetError):          # the split does not add up
        ds.collect_pattern(tmp_path / "b")
    with pytest.raises(ds.DatasheetError):
        ds.collect_pattern(tmp_path / "none")
    # the command needs one of its runs, and a label with it
    with pytest.raises(SystemExit):
        ds.main(["--doc", str(tmp_path / "d.rst")])
    with pytest.raises(SystemExit):
        ds.main(["--pattern-run", str(tmp_path), "--doc", str(tmp_path / "d.rst")])
