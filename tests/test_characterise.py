"""tobra.characterise: the measurements that turn transistor waveforms into model parameters,
on signals with known answers (no simulator): the driver's Thevenin fit from two loads, its
levels, droop and launch delay; the clock path's delays and dly_line's table; the slicer's
threshold bracket and metastability fit; the parameter file. Garbled inputs must fail."""
import numpy as np
import pytest

from tobra import characterise as ch

DT = 1e-12
UI = 500e-12
T_EDGE0 = 1.5e-9
DELAY = 0.3e-9


def driver_waves(bits, v1, v0, r_out, c_fly, load, delay=DELAY):
    """Pad voltage and line current of a flying-capacitor source behind r_out into load(t)
    (ohm): in UI k the capacitor starts at V(b_k) (v1 or -v0) and discharges by the line
    current, ds/dt = -i / C, i = s / (r_out + load)."""
    n = len(bits)
    t = np.arange(0, T_EDGE0 + (n + 1) * UI, DT)
    edges = T_EDGE0 + UI * np.arange(n + 1)
    s = np.zeros_like(t)
    k_of = np.floor((t - T_EDGE0 - delay) / UI).astype(int)
    cur = 0.0
    for j in range(len(t)):
        k = k_of[j]
        if k >= n:
            k = n - 1
        if k >= 0 and (j == 0 or k_of[j - 1] != k_of[j]):
            cur = v1 if bits[k] else -v0
        elif k >= 0:
            cur -= cur / ((r_out + load(t[j])) * c_fly) * DT
        s[j] = cur if k >= 0 else 0.0
    i = s / (r_out + load(t))
    return t, s - r_out * i, i, edges


BITS = np.array([1, 1, 1, 0, 0, 0, 1, 1, 0, 1, 0, 1, 1, 1, 0, 0, 0, 0, 1, 0])


def line(t):
    """The line's input resistance, rising from 50 ohm with reflections every 170 ps."""
    return 75 + 25 * np.sin(2 * np.pi * t / 170e-12)


def resistor(t):
    return 85.0 + 0 * np.asarray(t, dtype=float)


def test_two_loads_give_rout_and_cap():
    t, va, ia, edges = driver_waves(BITS, 0.23, 0.22, 47.0, 30e-12, line)
    _, vb, ib, _ = driver_waves(BITS, 0.23, 0.22, 47.0, 30e-12, resistor)
    r, c = ch.fit_rout(t, va, ia, vb, ib, edges, len(BITS), DELAY)
    assert r == pytest.approx(47.0, rel=0.02)
    assert c == pytest.approx(30e-12, rel=0.05)
    # the loads the other way round give the same driver
    r2, c2 = ch.fit_rout(t, vb, ib, va, ia, edges, len(BITS), DELAY)
    assert r2 == pytest.approx(r, rel=1e-6) and c2 == pytest.approx(c, rel=1e-6)


def test_two_equal_loads_fail():
    t, va, ia, edges = driver_waves(BITS, 0.23, 0.22, 47.0, 30e-12, line)
    with pytest.raises(ch.CharError):
        ch.fit_rout(t, va, ia, va, ia, edges, len(BITS), DELAY)


@pytest.mark.parametrize("v1,v0", [(0.23, 0.18), (0.18, 0.23)])
def test_source_levels_droop_and_delay(v1, v0):
    """Unequal levels in both orders: a swapped sign or level would show."""
    t, v, i, edges = driver_waves(BITS, v1, v0, 47.0, 30e-12, resistor)
    res = ch.fit_source(t, v, i, edges, BITS, 47.0)
    assert res["v1"] == pytest.approx(v1, rel=0.01)
    assert res["v0"] == pytest.approx(v0, rel=0.01)
    assert res["tau"] == pytest.approx((47 + 85) * 30e-12, rel=0.02)
    assert res["delay"] == pytest.approx(DELAY, abs=3e-12)


def test_source_with_wrong_rout_fits_worse():
    """R_out is not free in fit_source: a factor of 2 off leaves a larger residual."""
    t, v, i, edges = driver_waves(BITS, 0.23, 0.22, 47.0, 30e-12, line)
    good = ch.fit_source(t, v, i, edges, BITS, 47.0)
    bad = ch.fit_source(t, v, i, edges, BITS, 94.0)
    assert good["rms"] < 0.3 * bad["rms"]


def test_source_needs_both_levels():
    t, v, i, edges = driver_waves(np.ones(20, int), 0.23, 0.22, 47.0, 30e-12, resistor)
    with pytest.raises(ch.CharError):
        ch.fit_source(t, v, i, edges, np.ones(20, int), 47.0)


def test_source_needs_edges():
    t, v, i, edges = driver_waves(BITS, 0.23, 0.22, 47.0, 30e-12, resistor)
    with pytest.raises(ch.CharError):
        ch.fit_source(t, v, i, edges[:5], BITS, 47.0)


# --------------------------------------------------------------------------------------------
# clock path

VDD = 1.8


def square(t, rises, high_s=0.5e-9, edge_s=20e-12):
    """0/VDD wave with the given rising edges (50% times), high for high_s, linear edges."""
    v = np.zeros_like(t)
    for r in rises:
        up = np.clip((t - (r - edge_s / 2)) / edge_s, 0, 1)
        dn = np.clip((t - (r + high_s - edge_s / 2)) / edge_s, 0, 1)
        v += VDD * (up - dn)
    return np.clip(v, 0, VDD)


def clock_waves(d0=1.25e-9, step=17e-12, amp=0.55e-9, div=0.3e-9, spacing=0.49e-9,
                amp_late=None, t_late=15e-9, sched=None):
    """The clock lane's waves on code_schedule(): TX ck1g rising every ns (high 500 ps), ck1g_rx
    amp later (high 450 ps), CKd d0 + step x code after each ck1g_rx rise, the code being the one
    at that rise (high 470 ps), CKdb spacing after CKd (high 510 ps), ck250 div after every fourth
    ck1g_rx rise (high 1.96 ns). The highs differ, so a measurement taken on a falling edge in place
    of a rising one misses the known answers by 20 ps or more. amp_late: ck1g_rx's delay from
    t_late on (a clock still drifting)."""
    sched = sched or ch.code_schedule()
    t_end = sched[-1][1]
    t = np.arange(0, t_end, 2e-12)
    tx = 0.5e-9 + 1e-9 * np.arange(int(t_end / 1e-9) + 1)
    rx = tx + np.where(tx < t_late, amp, amp if amp_late is None else amp_late)

    def code_at(x):
        c = 0
        for t0, _, code in sched:
            if x >= t0:
                c = code
        return c
    ckd = np.array([r + d0 + step * code_at(r) for r in rx])
    ck250 = rx[::4] + div
    return (t, square(t, tx), square(t, rx, 0.45e-9), square(t, ck250, 1.96e-9),
            square(t, ckd, 0.47e-9), square(t, ckd + spacing, 0.51e-9), sched)


def test_clock_path_known_delays():
    t, tx, rx, c250, ckd, ckdb, sched = clock_waves()
    r = ch.clock_params(t, tx, rx, c250, ckd, ckdb, VDD, sched)
    assert r["ck_amp"] == pytest.approx(0.55e-9, abs=1e-12)
    assert r["d0"] == pytest.approx(1.25e-9, abs=1e-12)       # beyond one period: its branch
    assert r["ck_path"] == pytest.approx(1.80e-9, abs=2e-12)
    assert r["ck_div"] == pytest.approx(0.3e-9, abs=1e-12)
    assert r["spacing"] == pytest.approx(0.49e-9, abs=1e-12)
    codes = [c for c, _ in r["table"]]
    assert codes == list(ch.CK_CODES)
    for code, d in r["table"]:
        assert d == pytest.approx(17e-12 * code, abs=1e-12)
    assert r["drift_amp"] < 1e-12 and r["drift_d0"] < 1e-12 and r["drift_spacing"] < 1e-12


def test_clock_path_drift_known_answer():
    """ck1g_rx 3 ps later from 15 ns on: the settled figures take the late value and the drift
    against the first slot is 3 ps; ck_path follows ck_amp."""
    t, tx, rx, c250, ckd, ckdb, sched = clock_waves(amp_late=0.553e-9)
    r = ch.clock_params(t, tx, rx, c250, ckd, ckdb, VDD, sched)
    assert r["ck_amp"] == pytest.approx(0.553e-9, abs=1e-12)
    assert r["drift_amp"] == pytest.approx(3e-12, abs=0.5e-12)
    assert r["ck_path"] == pytest.approx(1.803e-9, abs=2e-12)
    assert r["drift_d0"] < 1e-12


def test_clock_path_short_delay_branch():
    """A code-0 delay under one period stays on its own branch (not 1 ns more)."""
    t, tx, rx, c250, ckd, ckdb, sched = clock_waves(d0=0.4e-9, step=12e-12)
    r = ch.clock_params(t, tx, rx, c250, ckd, ckdb, VDD, sched)
    assert r["d0"] == pytest.approx(0.4e-9, abs=1e-12)
    assert r["table"][-1][1] == pytest.approx(63 * 12e-12, abs=1e-12)


def test_clock_path_swapped_outputs_fail():
    """CKd and CKdb swapped: each CKd answer comes the spacing later. With d0 = 1.25 ns code
    42's answer then falls after its slot; with d0 = 0.4 ns it measures, and misses the known
    answers by far more than the tolerance (the first CKdb rise after a CKd rise lies 1 ns -
    spacing on, and d0 grows by the spacing)."""
    t, tx, rx, c250, ckd, ckdb, sched = clock_waves()
    with pytest.raises(ch.CharError, match="after its slot ends"):
        ch.clock_params(t, tx, rx, c250, ckdb, ckd, VDD, sched)
    t, tx, rx, c250, ckd, ckdb, sched = clock_waves(d0=0.4e-9)
    r = ch.clock_params(t, tx, rx, c250, ckdb, ckd, VDD, sched)
    assert r["spacing"] == pytest.approx(1e-9 - 0.49e-9, abs=1e-12)
    assert r["d0"] == pytest.approx(0.4e-9 + 0.49e-9, abs=1e-12)


def test_clock_path_falling_table_fails():
    t, tx, rx, c250, ckd, ckdb, sched = clock_waves(step=-5e-12)
    with pytest.raises(ch.CharError):
        ch.clock_params(t, tx, rx, c250, ckd, ckdb, VDD, sched)


def test_clock_path_late_answer_fails():
    """Code 63's slot runs 17.5-21.5 ns; its input is the ck1g_rx rise at 19.05 ns (the one
    after the first fall 100 ps or more past the switch, 18.5 ns). At 20 ps a code its answer
    comes 2.51 ns later, 60 ps after the slot ends (the code changes under it): the table
    fails."""
    t, tx, rx, c250, ckd, ckdb, sched = clock_waves(step=20e-12)
    with pytest.raises(ch.CharError, match="after its slot ends"):
        ch.clock_params(t, tx, rx, c250, ckd, ckdb, VDD, sched)
    # 2 ps a code less and it lands 66 ps inside: the same waves measure
    t, tx, rx, c250, ckd, ckdb, sched = clock_waves(step=18e-12)
    r = ch.clock_params(t, tx, rx, c250, ckd, ckdb, VDD, sched)
    assert r["table"][-1][1] == pytest.approx(63 * 18e-12, abs=1e-12)


def test_clock_path_no_clock_fails():
    t, tx, rx, c250, ckd, ckdb, sched = clock_waves()
    with pytest.raises(ch.CharError):
        ch.clock_params(t, tx, np.zeros_like(t), c250, ckd, ckdb, VDD, sched)
    with pytest.raises(ch.CharError):          # no CKdb: no spacing
        ch.clock_params(t, tx, rx, c250, ckd, np.zeros_like(t), VDD, sched)
    with pytest.raises(ch.CharError):          # no ck250: no ck_div
        ch.clock_params(t, tx, rx, np.zeros_like(t), ckd, ckdb, VDD, sched)


def _settled(t, rx, d_late, spacing, t0):
    """Waves of a settled run from t0 on: CKd d_late after each ck1g_rx rise (code 0), CKdb
    spacing after it, with the highs of clock_waves."""
    m = t >= t0
    rises = np.array([r for r in 0.5e-9 + 1e-9 * np.arange(40) + 0.55e-9]) + d_late
    return {"time": t[m], "v(ckd)": square(t[m], rises, 0.47e-9),
            "v(ckdb)": square(t[m], rises + spacing, 0.51e-9)}


def test_clock_path_settled_run_gives_the_loaded_delay_and_spacing():
    """The table's line unloaded (code-0 delay 1.25 ns, spacing 490 ps) and the settled run of
    the loaded line 36 ps slower with a 521 ps spacing: d0, spacing and ck_path follow the
    settled run, the table and the drifts the table's line."""
    t, tx, rx, c250, ckd, ckdb, sched = clock_waves()
    t_end = sched[-1][1]
    st = _settled(t, rx, 1.25e-9 + 36e-12, 0.521e-9, ch.settled_from(t, rx, VDD, t_end))
    r = ch.clock_params(t, tx, rx, c250, ckd, ckdb, VDD, sched, settled=st)
    assert r["d0"] == pytest.approx(1.286e-9, abs=1e-12)
    assert r["spacing"] == pytest.approx(0.521e-9, abs=1e-12)
    assert r["ck_path"] == pytest.approx(0.55e-9 + 1.286e-9, abs=2e-12)
    assert r["ck_amp"] == pytest.approx(0.55e-9, abs=1e-12)
    for code, d in r["table"]:
        assert d == pytest.approx(17e-12 * code, abs=1e-12)
    assert r["drift_d0"] < 1e-12 and r["drift_spacing"] < 1e-12
    # the same with its CKd and CKdb swapped misses both by far more than a ps
    sw = {"time": st["time"], "v(ckd)": st["v(ckdb)"], "v(ckdb)": st["v(ckd)"]}
    r2 = ch.clock_params(t, tx, rx, c250, ckd, ckdb, VDD, sched, settled=sw)
    assert abs(r2["d0"] - 1.286e-9) > 100e-12 and abs(r2["spacing"] - 0.521e-9) > 20e-12


def test_clock_path_settled_run_short_or_dead_fails():
    t, tx, rx, c250, ckd, ckdb, sched = clock_waves()
    t_end = sched[-1][1]
    late = _settled(t, rx, 1.25e-9, 0.49e-9, t_end - 1.5e-9)      # starts inside the window
    with pytest.raises(ch.CharError, match="settled run spans"):
        ch.clock_params(t, tx, rx, c250, ckd, ckdb, VDD, sched, settled=late)
    st = _settled(t, rx, 1.25e-9, 0.49e-9, ch.settled_from(t, rx, VDD, t_end))
    short = {k: v[st["time"] < t_end - 0.5e-9] for k, v in st.items()}   # ends before t_end
    with pytest.raises(ch.CharError, match="settled run spans"):
        ch.clock_params(t, tx, rx, c250, ckd, ckdb, VDD, sched, settled=short)
    dead = {**st, "v(ckdb)": np.zeros_like(st["time"])}
    with pytest.raises(ch.CharError):
        ch.clock_params(t, tx, rx, c250, ckd, ckdb, VDD, sched, settled=dead)


def test_settled_run_starts_in_a_low_phase_before_the_window():
    """Deck 3c starts 200 ps after the spine's last fall 1.2 ns or more before the settled
    window: with rises at x.05 ns (falls at x.50) and the schedule's end at 25.5 ns (window
    23.4 .. 24.4 ns) the fall at 21.5 ns, so 21.7 ns, 1.7 ns before the window; a spine with no
    fall there fails; a rising edge in place of the fall would start it 450 ps earlier."""
    t, tx, rx, c250, ckd, ckdb, sched = clock_waves()
    t_end = sched[-1][1]
    assert t_end == pytest.approx(25.5e-9)
    t0 = ch.settled_from(t, rx, VDD, t_end)
    assert t0 == pytest.approx(21.7e-9, abs=1e-12)
    assert rx[np.searchsorted(t, t0)] == 0.0
    with pytest.raises(ch.CharError, match="does not fall"):
        ch.settled_from(t, np.zeros_like(t), VDD, t_end)


def test_clock_decks_hold_their_circuits(tmp_path):
    """Deck 3b holds dly_line alone (no data_rx, no slicer), its code stepped; deck 3c the whole
    data_rx at code 0 with its front end, over t_from .. t_end."""
    c = _shared_corner(tmp_path)
    sched = ch.code_schedule()
    tb = ch.table_deck(c, sched, 5.1e-9, tmp_path / "r.txt")
    assert "dly_line" in tb and "data_rx" not in tb and "slicer" not in tb
    assert "Vdc5 dc5_s 0 PWL(" in tb and f"tran 10p {sched[-1][1] - 5.1e-9:.4e}" in tb
    st = ch.settled_deck(c, sched[-1][1], 22.7e-9, tmp_path / "r.txt")
    assert " data_rx" in st and "grs_rx" in st and "PWL(" not in st.split("Vrst")[0]
    assert all(f"Vdc{b} dc{b}_s 0 0" in st for b in range(6))
    assert f"tran 10p {sched[-1][1] - 22.7e-9:.4e}" in st


# --------------------------------------------------------------------------------------------
# slicer

def test_bracket_both_orders_and_conflict():
    assert ch.bracket([0.01, 0.03, 0.02, 0.04], [0, 1, 0, 1]) == (0.02, 0.03)
    assert ch.bracket([0.04, 0.02, 0.03, 0.01], [1, 0, 1, 0]) == (0.02, 0.03)
    assert ch.bracket([0.01, 0.02], [0, 0]) == (0.02, None)
    assert ch.bracket([0.01, 0.02], [1, 1]) == (None, 0.01)
    # a 1 below a 0 (noise or hysteresis) widens the bracket to hold both
    assert ch.bracket([0.01, 0.02, 0.015, 0.03], [0, 0, 1, 1]) == (0.015, 0.02)


def test_alternate_about_the_middle():
    seq = ch.alternate(np.arange(12)[::-1])
    assert sorted(seq) == list(range(12))
    assert seq[:4] == [0, 11, 1, 10]
    side = [x >= 6 for x in seq]
    assert all(a != b for a, b in zip(side, side[1:]))


def test_meta_fit_known_answer():
    tau, a = 20e-12, 162e-12
    dv = np.array([2e-4, 5e-4, 1e-3, 3e-3, 1e-2, -4e-4, -2e-3])
    td = a - tau * np.log(np.abs(dv))
    meta, tau_f = ch.meta_fit([{"dv": dv, "td": td},
                               {"dv": np.array([0.05]), "td": np.array([np.nan])}])
    assert tau_f == pytest.approx(tau, rel=1e-6)
    assert meta == pytest.approx(np.exp((a - ch.T_META_S) / tau), rel=1e-6)


def test_meta_fit_needs_a_spread():
    with pytest.raises(ch.CharError):
        ch.meta_fit([{"dv": np.array([1e-3, 1.1e-3, 1.2e-3, 1.3e-3]),
                      "td": np.array([3e-10, 2.9e-10, 2.8e-10, 2.7e-10])}])
    with pytest.raises(ch.CharError):      # decision time growing with overdrive: not a latch
        dv = np.array([2e-4, 1e-3, 5e-3, 2e-2])
        ch.meta_fit([{"dv": dv, "td": 1e-10 + 2e-11 * np.log(dv)}])


# --------------------------------------------------------------------------------------------
# parameter file

def test_params_file_round_trip(tmp_path):
    p = {"drv_v1_v": 0.23, "ch_n": 2, "sl_ncodes": 4, "sl_code_0": 0, "sl_thr_0": 0.078,
         "ck_code_1": 21, "ck_dly_1": 3.5e-10}
    f = tmp_path / "p.txt"
    ch.write_params(f, p, "tt")
    lines = f.read_text().splitlines()
    assert lines[0].startswith("#") and "generated" in lines[0]
    body = dict(ln.split() for ln in lines if not ln.startswith("#"))
    assert body["ch_n"] == "2" and body["sl_code_0"] == "0" and body["ck_code_1"] == "21"
    assert float(body["ck_dly_1"]) == pytest.approx(3.5e-10)
    assert float(body["sl_thr_0"]) == pytest.approx(0.078)


def test_params_missing_value_fails():
    class F:
        def params(self):
            return {"ch_td_s": float("nan"), "ch_d": 0.0, "ch_n": 1}
    drv = {"v1": 0.2, "v0": 0.2, "tau": 4e-9, "r_out": 47, "delay": 3e-10, "pad_quiet": 0.02}
    fe = {"fit": F(), "ac": {"pad_dc": 0.02, "fe_gain": 4.0, "fe_pole_hz": 1.6e10},
          "thr": {c: 0.0 for c in ch.SL_CODES}, "noise_v": 3e-4, "meta_v": 1e-4, "tap": 5e-11}
    ck = {"ck_path": 1.8e-9, "table": [(0, 0.0), (21, 3e-10)], "spacing": 5e-10,
          "ck_amp": 5e-10, "ck_div": 3e-10}
    with pytest.raises(ch.CharError):
        ch.params_from(drv, fe, ck)


def test_level_schedule_puts_each_level_at_its_decision():
    """Even decision n at CK_RISE0_S + n ns sees lv_e[n], the odd one half a period later lv_o[n]
    (source = (pad - pad_dc) / H(0)), both orders of the two lists; each level stands from
    THR_LEAD_S (less its 30 ps ramp) before its decision, 400 ps, to 100 ps after it."""
    assert ch.THR_LEAD_S == pytest.approx(0.4e-9)
    lv_e, lv_o = [0.01, 0.03, -0.02], [0.05, -0.04, 0.0]
    for a, b in ((lv_e, lv_o), (lv_o, lv_e)):
        pts, t_end = ch.level_schedule(a, b, 0.5, 0.02, n_warm=0)
        t = np.array([p[0] for p in pts])
        x = np.array([p[1] for p in pts])
        assert np.all(np.diff(t) > 0)
        for n in range(3):
            te = ch.CK_RISE0_S + n * ch.TCK_S
            assert np.interp(te, t, x) == pytest.approx((a[n] - 0.02) / 0.5)
            assert np.interp(te + ch.TCK_S / 2, t, x) == pytest.approx((b[n] - 0.02) / 0.5)
            for dt in (-ch.THR_LEAD_S + 31e-12, 99e-12):
                assert np.interp(te + dt, t, x) == pytest.approx((a[n] - 0.02) / 0.5)
                assert np.interp(te + ch.TCK_S / 2 + dt, t, x) == pytest.approx((b[n] - 0.02) / 0.5)
        assert t_end > ch.CK_RISE0_S + 2.5 * ch.TCK_S + 0.9e-9     # the last odd q is read


def test_read_ac_garbled_fails(tmp_path):
    p = tmp_path / "ac.txt"
    p.write_text(" frequency hre him\n 1e9 0.5 -0.1\n 2e9 0.4 x\n")
    with pytest.raises(ch.CharError):
        ch.read_ac(p, None)
    p.write_text(" frequency hre him\n 1e9 0.5 -0.1\n")
    with pytest.raises(ch.CharError):
        ch.read_ac(p, 2)                      # fewer points than asked for
    with pytest.raises(ch.CharError):
        ch.read_ac(tmp_path / "none.txt", None)
    d = ch.read_ac(p, 1)
    assert d["hre"][0] == 0.5 and d["him"][0] == -0.1


# --------------------------------------------------------------------------------------------
# searches that widen until they bracket their answer (an operating point off the corners)

class _C:
    """The corner fields clock_path reads when given its own simulate."""
    vdd = VDD


def _clock_sim(calls, **kw):
    def simulate(sched):
        calls.append(sched)
        t, tx, rx, c250, ckd, ckdb, _ = clock_waves(sched=sched, **kw)
        return {"time": t, "v(ck1g)": tx, "v(ck1g_rx)": rx, "v(ck250)": c250, "v(ckd)": ckd,
                "v(ckdb)": ckdb}
    return simulate


def test_clock_slots_widen_once_and_measure():
    """At 20 ps a code, code 63's answer falls after its slot (test above): the slots widen
    once and the same line measures, its table the known one."""
    calls = []
    r = ch.clock_path(_C(), simulate=_clock_sim(calls, step=20e-12))
    assert r["widenings"] == 1 and len(calls) == 2
    assert calls[1][0][1] - calls[1][0][0] == pytest.approx(ch.T_SLOT_S + ch.CK_WIDEN_S)
    for code, d in r["table"]:
        assert d == pytest.approx(20e-12 * code, abs=1e-12)
    # a line that fits needs none
    calls = []
    r = ch.clock_path(_C(), simulate=_clock_sim(calls))
    assert r["widenings"] == 0 and len(calls) == 1


def test_clock_slots_fail_after_the_stated_widenings():
    """A code-0 delay of 2.5 ns and 40 ps a code (5.0 ns at code 63): no widening holds code
    63's answer; the run fails after CK_MAX_WIDEN widenings, having run the deck once more
    each."""
    calls = []
    with pytest.raises(ch.CharError, match=f"after {ch.CK_MAX_WIDEN} widenings"):
        ch.clock_path(_C(), simulate=_clock_sim(calls, d0=2.5e-9, step=40e-12))
    assert len(calls) == ch.CK_MAX_WIDEN + 1


def _fake_slicer(thr_of_code, flips=True):
    """A probe for threshold_core: the pad lands 2 mV above each target, q = 1 above the
    code's threshold (every decision 1 when flips is False), decision time from the overdrive."""
    calls = []

    def probe(code, lv_e, lv_o):
        calls.append(code)
        out = {}
        for sd, lv, ofs in (("e", lv_e, 0.0004), ("o", lv_o, -0.0004)):
            pad = np.asarray(lv[ch.N_WARM:], dtype=float) + 0.002
            q = (pad > thr_of_code(code) + ofs).astype(int) if flips else np.ones(len(pad), int)
            td = 1.2e-10 - 1.5e-11 * np.log(np.abs(pad - thr_of_code(code)) + 1e-6)
            out[sd] = {"pad": pad, "q": q, "td": td}
        return out
    return probe, calls


def test_threshold_widens_to_a_threshold_outside_the_first_window():
    """Code 0's threshold at +240 mV, outside the first +-130 mV window: the window widens
    upwards and finds it; code 63's at -220 mV the other way; the middle codes from the line
    between them in one pass each. Each threshold to within THR_DONE_V / 2."""
    true = {0: 0.240, 21: 0.090, 42: -0.060, 63: -0.220}
    probe, calls = _fake_slicer(lambda code: true[code])
    thr, records = ch.threshold_core(probe)
    for code, v in true.items():
        assert thr[code] == pytest.approx(v, abs=ch.THR_DONE_V / 2)
    assert calls.count(0) >= 2 and calls.count(63) >= 2
    # a middle code's 30 mV window in one pass of 14 levels, 7 a slicer
    assert calls.count(21) == 1 and calls.count(42) == 1
    assert [len(r["q"]) for r in records if r["code"] == 21] == [7, 7]
    # the first pass of an end code: THR_LEVELS_MAX levels, half a slicer, interleaved (the odd
    # slicer's targets between the even slicer's), and every pass's slicers the same number
    first = [r for r in records if r["code"] == 0][:2]
    assert [len(r["q"]) for r in first] == [ch.THR_LEVELS_MAX // 2] * 2
    e, o = np.sort(first[0]["pad"]), np.sort(first[1]["pad"])
    assert np.all(e[:-1] < o[:-1]) and np.all(o[:-1] < e[1:])


def _swing_slicer(thr, k_v_per_v=0.04):
    """A probe for threshold_core: both slicers at threshold thr, each decision's level taken
    against the level the pad held half a period before (the other slicer's, the even slicer's
    first against its own warm-up), short by k_v_per_v of the swing: a front end that has not
    settled from a large step (a 156 mV swing leaves 6.2 mV). Records the levels in time order."""
    seen = []

    def probe(code, lv_e, lv_o):
        order = [x for pair in zip(lv_e, lv_o) for x in pair]
        seen.append(order)
        prev = [order[0]] + order[:-1]
        q = [int(x - k_v_per_v * (x - p) > thr) for x, p in zip(order, prev)]
        out = {}
        for j, sd in enumerate(("e", "o")):
            pad = np.asarray(order[j::2][ch.N_WARM:], dtype=float)
            out[sd] = {"pad": pad, "q": np.asarray(q[j::2][ch.N_WARM:]),
                       "td": 1.2e-10 - 1.5e-11 * np.log(np.abs(pad - thr) + 1e-6)}
        return out
    return probe, seen


def test_threshold_wide_window_as_a_staircase():
    """A front end that carries 4% of each swing into the next decision: the first pass's
    levels rise one target a decision over both slicers (no swing over one level, 17 mV), so
    the threshold (+74.5 mV, as code 0 at ff_cold) is found to within THR_DONE_V / 2 plus the
    bias of that one level (0.7 mV); the narrower passes after it take alternate order."""
    probe, seen = _swing_slicer(0.0745)
    thr, _ = ch.threshold_core(probe, codes=(0, 63))
    assert thr[0] == pytest.approx(0.0745, abs=ch.THR_DONE_V / 2 + 0.0007)
    first = seen[0][2 * ch.N_WARM:]
    assert np.all(np.diff(first) > 0) and np.max(np.diff(first)) < 0.018
    fine = seen[1][2 * ch.N_WARM:]
    assert not np.all(np.diff(fine) > 0)


def test_threshold_probe_short_or_garbled_fails():
    """A probe that returns one decision fewer than it was given levels, or a q between the
    logic levels (-1), ends the search."""
    base, _ = _fake_slicer(lambda code: 0.02)

    def short(code, lv_e, lv_o):
        out = base(code, lv_e, lv_o)
        out["o"] = {k: v[:-1] for k, v in out["o"].items()}
        return out
    with pytest.raises(ch.CharError, match="decisions of a pass"):
        ch.threshold_core(short)

    def mid(code, lv_e, lv_o):
        out = base(code, lv_e, lv_o)
        q = out["e"]["q"].copy()
        q[0] = -1
        out["e"] = {**out["e"], "q": q}
        return out
    with pytest.raises(ch.CharError, match="between the logic levels"):
        ch.threshold_core(mid)


def test_pass_levels_known_answers():
    """A pass's levels over both slicers: 16 for a 260 mV window (capped), 14 for 30 mV (2.3 mV
    apart), 10 for the ~20 mV window after a 16-level pass, 4 at least."""
    assert ch.pass_levels(0.26) == 16
    assert ch.pass_levels(0.03) == 14
    assert ch.pass_levels(0.0204) == 10
    assert ch.pass_levels(0.001) == 4
    for span in (0.26, 0.03, 0.0204):
        n = ch.pass_levels(span)
        assert n % 2 == 0 and (span / (n - 1) <= ch.THR_STEP_V or n == ch.THR_LEVELS_MAX)


def test_threshold_that_never_brackets_fails_after_the_stated_widenings():
    probe, calls = _fake_slicer(lambda code: 0.0, flips=False)
    with pytest.raises(ch.CharError, match=f"after {ch.THR_MAX_WIDEN} widenings"):
        ch.threshold_core(probe)
    assert calls == [0] * (ch.THR_MAX_WIDEN + 1)


def test_step_outliers_lone_and_ambiguous():
    lv = [0.00, 0.01, 0.02, 0.03, 0.04, 0.05]
    # a lone 0 above the step: it alone is left out, in either order of the decisions
    assert list(ch.step_outliers(lv, [0, 0, 1, 1, 0, 1])) == [False] * 4 + [True, False]
    assert list(ch.step_outliers(lv[::-1], [1, 0, 1, 1, 0, 0])) == [False, True] + [False] * 4
    # a lone 1 below it, likewise
    assert list(ch.step_outliers(lv, [1, 0, 0, 1, 1, 1])) == [True] + [False] * 5
    # two against the step (hysteresis or noise): none left out
    assert not ch.step_outliers(lv, [1, 0, 0, 1, 0, 1]).any()
    # two cuts fit equally with different decisions against them: ambiguous, none left out
    assert not ch.step_outliers(lv, [0, 0, 1, 0, 1, 1]).any()
    # one decision only, or every decision alike: nothing to fit
    assert not ch.step_outliers([0.01], [1]).any()
    assert not ch.step_outliers(lv, [0] * 6).any()


def _one_wrong(true, level):
    """_fake_slicer at thresholds ``true``, but in the first pass the even slicer reads 0 at its
    first level above ``level`` (a decision after a far level, as the extracted slicer did)."""
    base, _ = _fake_slicer(lambda code: true[code])
    seen = []

    def probe(code, lv_e, lv_o):
        out = base(code, lv_e, lv_o)
        seen.append(code)
        if seen == [0]:
            pad, q = out["e"]["pad"], out["e"]["q"].copy()
            k = int(np.argmin(np.where(pad > level, pad, np.inf)))
            assert q[k] == 1
            q[k] = 0
            out["e"] = {**out["e"], "q": q}
        return out
    return probe, seen


def test_threshold_with_one_far_level_read_wrong_converges(monkeypatch):
    """Code 0's threshold at +60 mV, the first pass's levels 17.3 mV apart over both slicers:
    the even slicer reads 0 at +80.0 mV, above the odd slicer's 1 at +62.7 mV. That decision is
    left out, its level probed again (1) and every threshold is found to within THR_DONE_V / 2;
    without the rule the bracket holds 63..80 mV open and the search fails."""
    true = {0: 0.060, 21: 0.020, 42: -0.020, 63: -0.060}
    probe, seen = _one_wrong(true, 0.070)
    thr, _ = ch.threshold_core(probe)
    for code, v in true.items():
        assert thr[code] == pytest.approx(v, abs=ch.THR_DONE_V / 2)
    monkeypatch.setattr(ch, "step_outliers", lambda lv, q: np.zeros(len(lv), dtype=bool))
    probe, seen = _one_wrong(true, 0.070)
    with pytest.raises(ch.CharError, match="at code 0 did not converge"):
        ch.threshold_core(probe)


def test_threshold_with_a_wrong_level_read_wrong_again_fails():
    """The same wrong 0 at the even slicer's first level above +70 mV, read again when its
    level is probed again (a slicer whose decision there is 0 every time): two decisions
    against the step, the bracket holds them and the search fails."""
    base, _ = _fake_slicer(lambda code: 0.060)
    wrong = []

    def probe(code, lv_e, lv_o):
        out = base(code, lv_e, lv_o)
        pad, q = out["e"]["pad"], out["e"]["q"].copy()
        if not wrong:
            wrong.append(float(np.min(pad[pad > 0.070])))
        q[np.abs(pad - wrong[0]) < 0.0005] = 0
        out["e"] = {**out["e"], "q": q}
        return out
    with pytest.raises(ch.CharError, match="at code 0 did not converge"):
        ch.threshold_core(probe)


def _band_slicer(thr, band, seed=1):
    """A probe for threshold_core: q = 1 above thr + band / 2, 0 below thr - band / 2, and
    either, by a seeded draw, in between: a slicer whose decision there is set by a state the
    levels do not set (hysteresis on an unseen history)."""
    rng = np.random.default_rng(seed)

    def probe(code, lv_e, lv_o):
        out = {}
        for sd, lv in (("e", lv_e), ("o", lv_o)):
            pad = np.asarray(lv[ch.N_WARM:], dtype=float)
            q = np.where(pad > thr + band / 2, 1,
                         np.where(pad < thr - band / 2, 0, rng.integers(0, 2, len(pad))))
            out[sd] = {"pad": pad, "q": q, "td": np.full(len(pad), 1.5e-10)}
        return out
    return probe


def test_threshold_with_a_band_of_hysteresis_still_fails():
    """Decisions that go either way over 8 mV (over THR_DONE_V): several disagree with any
    step, the bracket holds them all and the search fails after THR_MAX_PASSES (as it did
    before a lone decision could be left out); over 1 mV it converges, to within THR_DONE_V / 2
    and the band's half width."""
    with pytest.raises(ch.CharError, match="did not converge"):
        ch.threshold_core(_band_slicer(0.02, 0.008))
    thr, _ = ch.threshold_core(_band_slicer(0.02, 0.001))
    assert thr[0] == pytest.approx(0.02, abs=ch.THR_DONE_V / 2 + 0.0005)


def _fake_tap(instant_s, lag_s=70e-12, always=None):
    """A probe for tap_core: each step reaches the pad lag_s after its source time; q = 1 when
    that crossing came before the sampling instant (always: every q that value)."""
    calls = []

    def probe(offs):
        calls.append(np.array(offs))
        rel = np.asarray(offs) + lag_s
        q = (rel < instant_s).astype(int) if always is None else np.full(len(rel), always)
        return rel, q
    return probe, calls


@pytest.mark.parametrize("instant", [-420e-12, 170e-12])
def test_tap_widens_to_an_instant_outside_the_first_span(instant):
    """An instant before the first span (-250 .. 100 ps) and one after it: one widening each
    way, then the bracket closes on the known instant."""
    probe, calls = _fake_tap(instant)
    got = ch.tap_core(probe, lead_s=60e-12)
    assert got == pytest.approx(instant, abs=ch.TAP_DONE_S)
    rel0 = calls[0] + 70e-12
    assert not rel0.min() < instant < rel0.max()       # the first span missed it
    # and one inside the first span needs no widening
    probe, calls = _fake_tap(-40e-12)
    assert ch.tap_core(probe, lead_s=60e-12) == pytest.approx(-40e-12, abs=ch.TAP_DONE_S)
    assert len(calls) <= ch.TAP_MAX_PASSES


@pytest.mark.parametrize("always", [0, 1])
def test_tap_that_never_brackets_fails_after_the_stated_widenings(always):
    probe, calls = _fake_tap(0.0, always=always)
    with pytest.raises(ch.CharError, match="outside the stepped span|beyond the pad-time limit"):
        ch.tap_core(probe, lead_s=60e-12)
    assert len(calls) <= ch.TAP_MAX_WIDEN + 1


def test_replay_start_in_the_spines_low_phase():
    """The data bit's run starts 200 ps after the spine's first fall after T_DATA_FROM_S (its
    rises at x.05 ns, high 450 ps: falls at x.50 ns), and at T_DATA_FROM_S itself with no fall
    there; a rising edge in place of the fall would start it 450 ps earlier."""
    t, tx, rx, c250, ckd, ckdb, sched = clock_waves()
    t0 = ch.replay_start(t, rx, VDD)
    assert t0 == pytest.approx(5.5e-9 + 0.2e-9, abs=1e-12)
    assert rx[np.searchsorted(t, t0)] == 0.0
    assert ch.replay_start(t, np.zeros_like(t), VDD) == ch.T_DATA_FROM_S


def _runs_of(t_from, dt_a=3e-12, dt_b=7e-12, d0=1.25e-9, step=17e-12, spacing=0.49e-9):
    """clock_waves sampled as the two clock decks write them: the lane's run on one grid from
    0, the data bit's on another from t_from (its time from 0), its delay line answering only
    the spine's rises after t_from (it starts from its operating point)."""
    full = clock_waves(d0=d0, step=step, spacing=spacing)
    t, tx, rx, c250, _, _, sched = full
    rises = ch.wave.crossings(t, rx, VDD / 2, rising=True)
    rises = rises[rises > t_from]
    code = [([0] + [cd for t0, _, cd in sched if r >= t0])[-1] for r in rises]
    d_rise = rises + d0 + step * np.array(code)
    ckd, ckdb = square(t, d_rise, 0.47e-9), square(t, d_rise + spacing, 0.51e-9)
    ta = np.arange(0, t[-1], dt_a)
    tb = np.arange(0, t[-1] - t_from, dt_b)
    a = {"time": ta, "v(ck1g)": np.interp(ta, t, tx), "v(ck1g_rx)": np.interp(ta, t, rx),
         "v(ck250)": np.interp(ta, t, c250)}
    b = {"time": tb, "v(ckd)": np.interp(tb + t_from, t, ckd),
         "v(ckdb)": np.interp(tb + t_from, t, ckdb)}
    return a, b, full


def test_merged_clock_runs_keep_every_crossing():
    """The two runs on their own grids (3 and 7 ps, the second 5.2 ns late) merge onto one grid
    whose crossings are each run's own, and clock_params reads the known answers from it."""
    t_from = 5.2e-9
    a, b, full = _runs_of(t_from)
    w = ch.merge_clock_runs(a, b, t_from)
    assert w["time"][0] >= t_from and np.all(np.diff(w["time"]) > 0)
    for k, src_t, src in (("v(ck1g_rx)", a["time"], a["v(ck1g_rx)"]),
                          ("v(ckd)", b["time"] + t_from, b["v(ckd)"])):
        got = ch.wave.crossings(w["time"], w[k], VDD / 2, rising=True)
        ref = ch.wave.crossings(src_t, src, VDD / 2, rising=True)
        ref = ref[ref > w["time"][0]]
        assert np.allclose(got, ref, atol=1e-15)
    _, _, _, _, _, _, sched = full
    r = ch.clock_params(w["time"], w["v(ck1g)"], w["v(ck1g_rx)"], w["v(ck250)"], w["v(ckd)"],
                        w["v(ckdb)"], VDD, sched)
    assert r["ck_amp"] == pytest.approx(0.55e-9, abs=1e-12)
    assert r["d0"] == pytest.approx(1.25e-9, abs=1e-12)
    assert r["spacing"] == pytest.approx(0.49e-9, abs=1e-12)
    for code, d in r["table"]:
        assert d == pytest.approx(17e-12 * code, abs=1e-12)


def test_merged_clock_runs_fail_when_the_lane_run_is_short():
    a, b, _ = _runs_of(5.2e-9)
    short = {k: v[: len(v) // 2] for k, v in a.items()}
    with pytest.raises(ch.CharError, match="ends before"):
        ch.merge_clock_runs(short, b, 5.2e-9)


def test_delay_code_sources_shifted():
    """The code schedule's first change (code 21 at the second slot, bit 0 rising) lands at its
    lane time less t_from; a run that starts after the first slot fails."""
    sched = ch.code_schedule()
    txt = ch.delay_code_sources(sched, 5.0e-9)
    first = txt.splitlines()[0]
    t1 = sched[1][0] - 5.0e-9
    assert f"{t1:.5e} 0 {t1 + ch.EDGE_S:.5e} {{vdd}}" in first
    with pytest.raises(ch.CharError, match="after the first code slot"):
        ch.delay_code_sources(sched, sched[0][0])


# --- the characterisation shared between the benches of one run --------------------------------

def _shared_corner(tmp_path, name="bench_a", cells="* The cells of bench lane\n.subckt x a\n.ends x\n"):
    from tobra.lane import Corner
    wd = tmp_path / name
    wd.mkdir()
    (tmp_path / "h.spice").write_text(".temp 27\n")
    (wd / "cells.spice").write_text(cells)
    return Corner("tt", 1.8, 0.25, str(tmp_path / "h.spice"), str(wd / "cells.spice"), wd)


def _fake_run(calls, fail=False):
    def run(c, out, echo=print):
        calls.append(c.workdir)
        if fail:
            raise ch.CharError("no threshold bracketed")
        echo(f"# model parameters at {c.name} written to {out} (transistor runs)")
        echo("drv_v1_v = 0.123")
        p = {"drv_v1_v": 0.123456789012345, "sl_ncodes": 4, "ch_n": np.int64(3)}
        ch.write_params(out, p, c.name)
        return p
    return run


def test_shared_second_bench_reads_the_first(tmp_path):
    calls, said = [], []
    a = _shared_corner(tmp_path, "a")
    b = _shared_corner(tmp_path, "b", "* The cells of bench model\n.subckt x a\n.ends x\n")
    pa = ch.characterise(a, echo=said.append, shared=tmp_path / "char", run=_fake_run(calls))
    pb = ch.characterise(b, echo=said.append, shared=tmp_path / "char", run=_fake_run(calls))
    assert calls == [a.workdir]                    # simulated once
    assert pb["drv_v1_v"] == pa["drv_v1_v"] == 0.123456789012345
    assert pb["ch_n"] == 3 and isinstance(pb["ch_n"], int)
    assert (b.workdir / "params_tt.txt").read_text() == (a.workdir / "params_tt.txt").read_text()
    assert "drv_v1_v = 0.123" in said[-1]         # the same lines, after a note naming the run
    assert "not simulated again" in said[-2] and str(a.workdir) in said[-2]


def test_shared_other_inputs_simulate_again(tmp_path):
    calls = []
    a = _shared_corner(tmp_path, "a")
    b = _shared_corner(tmp_path, "b", "* The cells of bench lane\n.subckt x a b\n.ends x\n")
    c = _shared_corner(tmp_path, "c")
    c.vdd = 1.71
    for k in (a, b, c):
        ch.characterise(k, echo=lambda s: None, shared=tmp_path / "char", run=_fake_run(calls))
    assert calls == [a.workdir, b.workdir, c.workdir]
    assert len({ch.inputs_key(k) for k in (a, b, c)}) == 3


def test_shared_failed_run_stores_nothing(tmp_path):
    calls = []
    a = _shared_corner(tmp_path, "a")
    with pytest.raises(ch.CharError):
        ch.characterise(a, echo=lambda s: None, shared=tmp_path / "char",
                        run=_fake_run(calls, fail=True))
    ch.characterise(a, echo=lambda s: None, shared=tmp_path / "char", run=_fake_run(calls))
    assert calls == [a.workdir, a.workdir]


def test_shared_garbled_entry_fails(tmp_path):
    a = _shared_corner(tmp_path, "a")
    ch.characterise(a, echo=lambda s: None, shared=tmp_path / "char", run=_fake_run([]))
    (tmp_path / "char" / ch.inputs_key(a) / "params.json").write_text("{garbled")
    with pytest.raises(ch.CharError):
        ch.characterise(a, echo=lambda s: None, shared=tmp_path / "char", run=_fake_run([]))


def test_inputs_key_missing_netlist_fails(tmp_path):
    a = _shared_corner(tmp_path, "a")
    a.netlist = str(tmp_path / "none.spice")
    with pytest.raises(ch.CharError):
        ch.inputs_key(a)
