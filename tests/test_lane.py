"""The lane bench: its netlist tag (which cells signoff's netlist holds extracted), and its data
patterns (the PRBS7 deck unchanged, the PRBS15 stretch and its energy window)."""
from __future__ import annotations

import numpy as np
import pytest

from tobra import bits as tbits
from tobra import lane
from tobra.lane import BenchError, netlist_views


def test_views_names_the_extracted_cells(tmp_path):
    p = tmp_path / "cells.spice"
    p.write_text("* The cells of bench lane\n* rx_term, extracted by Magic\n.subckt rx_term a b\n"
                 ".ends rx_term\n* slicer, extracted by Magic\n* div2\n.subckt div2 a\n.ends div2\n")
    assert netlist_views(p) == "schematic; rx_term, slicer extracted"


def test_views_schematic_only(tmp_path):
    p = tmp_path / "cells.spice"
    p.write_text("* The cells of bench lane\n* div2\n.subckt div2 a\n.ends div2\n"
                 "* a comment that says extracted by hand\n")
    assert netlist_views(p) == "schematic"


def test_views_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError):
        netlist_views(tmp_path / "none.spice")


def test_model_err_both_sides_of_the_lane():
    from tobra.lane import model_err_pct
    assert model_err_pct(110.0, 100.0) == pytest.approx(10.0)
    assert model_err_pct(90.0, 100.0) == pytest.approx(10.0)
    # the lane's figure is the reference: model 100 against lane 50 is 100 %, not 50 %
    assert model_err_pct(100.0, 50.0) == pytest.approx(100.0)
    assert model_err_pct(50.0, 100.0) == pytest.approx(50.0)


def test_model_err_shut_eye_has_no_value():
    from tobra.lane import model_err_pct
    assert model_err_pct(143.7, -142.5) is None   # a shut eye: negative height
    assert model_err_pct(0.99, 0.0) is None       # and zero width
    assert model_err_pct(0.99, float("nan")) is None
# --- the data patterns: PRBS7 (the signed-off run, its deck unchanged) and the PRBS15 stretch

DECK_PRBS7 = lane.ROOT / "tests" / "cases" / "lane_deck_prbs7_tt.txt"


def _deck(tmp_path, pat=lane.PRBS7):
    """The lane's deck at tt as transistor_lane writes it (codes 29 / 28 / 35), with the project
    root and tmp_path replaced by ROOT and TMP."""
    (tmp_path / "NETLIST.spice").write_text("* The cells of bench lane\n* rx_term, extracted by "
                                            "Magic\n* slicer, extracted by Magic\n")
    c = lane.Corner("tt", 1.8, 0.25, str(tmp_path / "HEADER.spice"),
                    str(tmp_path / "NETLIST.spice"), tmp_path)
    t_end = lane.T_LEAD_S + lane.N_WORDS * lane.TWORD_S
    d = lane.lane_deck(c, 29, 28, 35, lane.N_WORDS + int(lane.T_LEAD_S / lane.TWORD_S) + 2,
                       t_end, "lane.txt", pat)
    return d.replace(str(lane.ROOT), "ROOT").replace(str(tmp_path), "TMP")


def test_prbs7_deck_text_unchanged(tmp_path):
    # tests/cases/lane_deck_prbs7_tt.txt: the deck as the bench wrote it at a2f8f59, before the
    # pattern option (CI runs this deck: any change to it is a change of the signed-off run)
    assert _deck(tmp_path) == DECK_PRBS7.read_text()
    assert _deck(tmp_path, lane.pattern("prbs7")) == DECK_PRBS7.read_text()


def test_prbs15_deck_differs_in_title_and_data_only(tmp_path):
    a = DECK_PRBS7.read_text().splitlines()
    b = _deck(tmp_path, lane.pattern("prbs15")).splitlines()
    assert len(a) == len(b)
    diff = [(x, y) for x, y in zip(a, b) if x != y]
    assert diff[0][1].startswith("* lane: a PRBS15 stretch (bits 32656 to 32855)")
    # every other line that differs is a data source (Vd0..Vd7), and all eight differ
    assert all(y.startswith("Vd") for _, y in diff[1:]) and len(diff) == 9


def test_prbs15_stretch_holds_the_runs_claimed():
    s = lane.pattern("prbs15").bits
    assert len(s) == lane.PRBS15_BITS == 200
    assert np.array_equal(s, tbits.prbs15(lane.PRBS15_START + 200)[lane.PRBS15_START:])
    k = lane.PRBS15_ONES_AT
    # exactly 15 ones, then exactly 14 zeros, then a one
    assert s[k - 1] == 0 and s[k:k + 15].tolist() == [1] * 15
    assert s[k + 15:k + 29].tolist() == [0] * 14 and s[k + 29] == 1
    assert tbits.longest_runs(s) == (15, 14)
    # the nominal window (bit 0 at the RX pad 4 to 6 ns into the run) holds both runs, >= 25
    # bits clear of either end
    t_end = lane.T_LEAD_S + lane.N_WORDS * lane.TWORD_S
    for t0 in (4e-9, 5e-9, 6e-9):
        w = lane.window_bits(s, t0, *lane.energy_window(t_end))
        assert w["window_longest_ones"] == 15 and w["window_longest_zeros"] == 14
        assert w["window_first_bit"] <= k - 25 and w["window_last_bit"] >= k + 29 + 25


def test_prbs15_words_send_the_stretch_once():
    p = lane.pattern("prbs15")
    n = lane.PRBS15_BITS // 8
    assert np.array_equal(lane.sent_bits(n, p), p.bits)
    assert lane.pattern_words(p, n)[12] == p.bits[96:104].tolist()
    with pytest.raises(BenchError):
        lane.pattern_words(p, n + 1)           # it would wrap
    with pytest.raises(BenchError):
        lane.pattern("prbs31")
    # the periodic patterns wrap, as PRBS7 does
    assert lane.sent_bits(2, lane.pattern("clock")).tolist() == [1, 0] * 8
    assert lane.sent_bits(4, lane.pattern("sparse")).tolist() == ([1] + [0] * 15) * 2


def test_energy_window_and_its_bits_known_answer():
    t_end = lane.T_LEAD_S + lane.N_WORDS * lane.TWORD_S
    t_a, t_b = lane.energy_window(t_end)
    assert (t_a, t_b) == pytest.approx((38.25e-9, 82.25e-9), abs=1e-15)
    bits = np.array([1, 0] * 100)
    # bit 0 at 5 ns: bits 67 (from 38.5 ns) to 153 (to 82.0 ns) lie whole inside the window
    w = lane.window_bits(bits, 5e-9, t_a, t_b)
    assert (w["window_first_bit"], w["window_last_bit"], w["window_bits"]) == (67, 153, 87)
    assert w["window_ones"] == 43 and w["window_transitions"] == 86
    assert (w["window_longest_ones"], w["window_longest_zeros"]) == (1, 1)
    with pytest.raises(BenchError):
        lane.window_bits(bits[:150], 5e-9, t_a, t_b)   # the window runs past the stretch
    with pytest.raises(BenchError):
        lane.window_bits(bits, 40e-9, t_a, t_b)        # before bit 0


def _nrz(bits, t0, amp=0.1, offset=0.0, tau=60e-12, t_end=92e-9, dt=5e-12):
    """bits[k] on [t0 + k UI, t0 + (k+1) UI), +-amp about offset, through one pole tau; before
    bit 0 the line sits at the first bit's level."""
    t = np.arange(0.0, t_end, dt)
    k = np.clip(np.floor((t - t0) / lane.UI_S).astype(int), 0, len(bits) - 1)
    x = offset + amp * (2.0 * np.asarray(bits)[k] - 1)
    y = np.empty_like(x)
    a = dt / (tau + dt)
    y[0] = x[0]
    for i in range(1, len(x)):
        y[i] = y[i - 1] + a * (x[i] - y[i - 1])
    return t, y


def test_stretch_eye_align_and_launch_known_answer():
    s = lane.pattern("prbs15").bits
    t0 = 5.123e-9
    t, v = _nrz(s, t0, amp=0.125, offset=0.02)
    t_first = lane.T_EN_S + 6e-9
    p = lane.pattern("prbs15")
    got, e = lane.eye_of(t, v, t_first, p)
    # the one-pole eye opens late in its UI, so align centres the open part: within 0.2 UI
    assert abs(got - t0) < 0.2 * lane.UI_S
    assert e["eye_height_v"] == pytest.approx(0.25, rel=0.05)
    assert e["threshold_v"] == pytest.approx(0.02, abs=0.005)
    assert lane.launch_mv(t, v, t_first, p) == pytest.approx(125, rel=0.02)
    # a misaligned stretch (the same bits one UI later) is found one UI later
    got2, _ = lane.eye_of(*_nrz(s, t0 + lane.UI_S, amp=0.125), t_first, p)
    assert got2 - got == pytest.approx(lane.UI_S, abs=0.05 * lane.UI_S)
    # a stretch that ends before the waveform does is refused
    short = lane.Pattern("short", "", "", s[:150], periodic=False)
    with pytest.raises(ValueError):
        lane.eye_of(t, v, t_first, short)


def test_stretch_compare_finds_latency_and_errors():
    p = lane.pattern("prbs15")
    sent = lane.sent_bits(25, p)
    lat = 61
    rx = sent[lat:lat + 128].astype(int)
    words = [rx[8 * m:8 * m + 8].tolist() for m in range(16)]
    r = tbits.compare_words(sent, words, min_bits=127)
    assert (r["errors"], r["compared"], r["latency_bits"]) == (0, 128, lat)
    words[9][3] ^= 1
    r = tbits.compare_words(sent, words, min_bits=127)
    assert (r["errors"], r["latency_bits"]) == (1, lat)


def test_periodic_patterns_eye_window_and_compare():
    # the clock and sparse patterns through the same one-pole line: aligned modulo their period,
    # their eye judged, the window's bits counted, the latency found modulo the period
    t_end = lane.T_LEAD_S + lane.N_WORDS * lane.TWORD_S
    for name, ones, trans in (("clock", (43, 44), (86,)), ("sparse", (5, 6), (10, 11, 12))):
        p = lane.pattern(name)
        t0 = 5.123e-9
        bits = lane.pattern_at(p, np.arange(400))
        t, v = _nrz(bits, t0, amp=0.125)
        got, e = lane.eye_of(t, v, lane.T_EN_S + 6e-9, p)
        n = len(p.bits)
        # t0 modulo the period, within 0.2 UI
        d = ((got - t0) / lane.UI_S + n / 2) % n - n / 2
        assert abs(d) < 0.2, name
        assert e["eye_height_v"] > 0.1, name
        assert lane.launch_mv(t, v, lane.T_EN_S + 6e-9, p) == pytest.approx(125, rel=0.05)
        w = lane.window_bits(lane.pattern_at(p, np.arange(600)), got, *lane.energy_window(t_end))
        assert w["window_bits"] == 87
        assert w["window_ones"] in ones and w["window_transitions"] in trans, (name, w)
        sent = lane.sent_bits(25, p)
        rx = sent[21:21 + 128].astype(int)
        r = tbits.compare_words(sent, [rx[8 * m:8 * m + 8].tolist() for m in range(16)], 127)
        assert r["errors"] == 0 and (r["latency_bits"] - 21) % n == 0, name
