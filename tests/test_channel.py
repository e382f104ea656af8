"""Tests of tobra/channel.py: the channel's figures, known answers and failing inputs.

Every test that needs S-parameters or a transient runs ngspice on a kit-free deck.
"""
from pathlib import Path

import numpy as np
import pytest

from tobra import channel as ch

CASES = Path(__file__).resolve().parent / "cases"
ATTEN = CASES / "chan_atten_6db.spice"
LPAD = CASES / "chan_lpad_50.spice"
F_AC = np.arange(1, 201) * 50e6          # 50 MHz .. 10 GHz
F_IFFT = np.arange(1, 2001) * 20e6       # 20 MHz .. 40 GHz: a 50 ns record


# --- the channel ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def chan_net():
    return ch.sparams_ngspice(F_AC)


def test_s21_at_1ghz_is_4db(chan_net):
    assert ch.loss_db_at(chan_net, 1e9) == pytest.approx(4.0, abs=0.2)


def test_loss_grows_with_frequency(chan_net):
    losses = [ch.loss_db_at(chan_net, f) for f in (0.5e9, 1e9, 2e9, 5e9, 10e9)]
    assert all(b > a for a, b in zip(losses, losses[1:]))


def test_netlist_matches_the_design(chan_net):
    """The typed-in netlist against the ABCD cascade of the design: within 0.05 dB to 10 GHz."""
    lad = ch.ladder_design()
    for f in (1e9, 2e9, 5e9, 10e9):
        s11, s21 = ch.ladder_sparams(lad, f)
        assert ch.loss_db_at(chan_net, f) == pytest.approx(-20 * np.log10(abs(s21[0])), abs=0.05)
        assert ch.loss_db_at(chan_net, f, 0, 0) == pytest.approx(-20 * np.log10(abs(s11[0])), abs=0.3)


def test_reciprocal_and_passive(chan_net):
    s = chan_net.s
    assert np.allclose(s[:, 1, 0], s[:, 0, 1], atol=1e-6)
    assert np.all(np.abs(s[:, 0, 0]) ** 2 + np.abs(s[:, 1, 0]) ** 2 <= 1 + 1e-9)


def test_pulse_responses_agree():
    """IFFT of S21 (with the DC point) against the ngspice transient of the same ladder."""
    net = ch.sparams_ngspice(F_IFFT)
    t1, v1 = ch.pulse_response_ifft(net.s[:, 1, 0], F_IFFT, ch.dc_gain_ngspice())
    t2, v2 = ch.pulse_response_tran(t_stop_s=6e-9)
    c = ch.compare_pulses(t1, v1, t2, v2)
    a, b = c["a"], c["b"]
    assert a["peak"] == pytest.approx(b["peak"], rel=0.02)
    assert abs(a["t_centre"] - b["t_centre"]) < 3e-12
    assert abs(a["t_rise50"] - b["t_rise50"]) < 3e-12
    assert c["rms_diff"] < 0.01 * b["peak"]
    # the line's own figures: main cursor of a 1 V EMF pulse, and a causal, decaying tail
    assert 0.30 < b["peak"] < 0.40
    assert np.max(np.abs(v1[t1 > 40e-9])) < 1e-3 * b["peak"]


# --- the stated trace (review D8) ------------------------------------------------------------

def test_skin_depth_of_copper():
    """delta = sqrt(rho / (pi f mu0)): 2.09 um at 1 GHz, 0.66 um at 10 GHz (not 2x: sqrt f)."""
    assert ch.skin_depth_m(1e9) == pytest.approx(2.087e-6, rel=2e-3)
    assert ch.skin_depth_m(1e10) == pytest.approx(2.087e-6 / np.sqrt(10), rel=2e-3)


def test_trace_dc_resistance():
    """1.72e-8 ohm m x 12 mm / (2 um x 2 um) = 51.6 ohm; twice as wide, half."""
    assert ch.trace_r_dc_ohm(2e-6, 2e-6) == pytest.approx(51.6, rel=1e-3)
    assert ch.trace_r_dc_ohm(4e-6, 2e-6) == pytest.approx(25.8, rel=1e-3)


def test_slab_impedance_limits():
    """DC: R_dc, reactance ~0. Far above the skin corner: both faces' skin layers,
    Re = Im = R_dc t / (2 delta)."""
    z = ch.slab_impedance_ohm(np.array([1e3, 1e13]), 10.0)
    assert z[0].real == pytest.approx(10.0, rel=1e-6)
    assert abs(z[0].imag) < 1e-3
    hf = 10.0 * ch.T_CU_M / 2 / ch.skin_depth_m(1e13)
    assert z[1].real == pytest.approx(hf, rel=1e-3)
    assert z[1].imag == pytest.approx(hf, rel=1e-3)


def test_slab_rungs_follow_the_exact_impedance():
    """R_dc plus the four rungs against R_dc x coth x, real part within 0.5% to 10 GHz."""
    r_dc = 50.0
    r_n, l_n, f_n = ch.slab_rungs(r_dc)
    assert np.allclose(r_n, 2 * r_dc)
    assert f_n[1] / f_n[0] == pytest.approx(4.0)
    f = np.array([0.5e9, 1e9, 2e9, 5e9, 10e9])
    w = 2 * np.pi * f[:, None]
    z_r = r_dc + (r_n * 1j * w * l_n / (r_n + 1j * w * l_n)).sum(1)
    z_x = ch.slab_impedance_ohm(f, r_dc)
    assert np.allclose(z_r.real, z_x.real, rtol=5e-3)


def test_design_is_the_stated_trace():
    """The design: a trace under 3 um wide at 2 um thick; tan(delta) 0.01 at 1 GHz; the
    ladder's R_dc is that trace's; 50 ohm and 75 ps at 1 GHz."""
    lad = ch.ladder_design()
    assert 1.5e-6 < lad.width_m < 3e-6
    assert lad.r_dc == pytest.approx(ch.trace_r_dc_ohm(lad.width_m), rel=1e-9)
    w1 = 2 * np.pi * 1e9
    z, y = lad.zy(1e9)
    assert z[0].imag / w1 == pytest.approx(ch.Z0_OHM * ch.DELAY_S, rel=1e-6)
    assert y[0].imag / w1 == pytest.approx(ch.DELAY_S / ch.Z0_OHM, rel=1e-6)
    assert y[0].real / y[0].imag == pytest.approx(0.01, rel=0.01)


# --- known answers --------------------------------------------------------------------------

def test_known_attenuator_sparams():
    net = ch.sparams_ngspice(F_AC, ATTEN, "atten_6db")
    s = net.s
    assert np.allclose(s[:, 1, 0], 0.5, atol=1e-4)      # not 0.25 or 1.0, and not -0.5
    assert np.allclose(s[:, 0, 1], 0.5, atol=1e-4)
    assert np.allclose(s[:, 0, 0], 0.0, atol=1e-4)
    assert ch.loss_db_at(net, 1e9) == pytest.approx(6.0206, abs=1e-3)
    assert ch.dc_gain_ngspice(ATTEN, "atten_6db") == pytest.approx(0.5, abs=1e-6)


def test_known_unequal_ports():
    """S11 = +0.2 and S22 = -0.2 tell a swapped sign or swapped ports apart."""
    s = ch.sparams_ngspice(F_AC[:10], LPAD, "lpad_50").s
    assert np.allclose(s[:, 0, 0], 0.2, atol=1e-4)
    assert np.allclose(s[:, 1, 1], -0.2, atol=1e-4)
    assert np.allclose(s[:, 1, 0], 0.4, atol=1e-4)
    assert np.allclose(s[:, 0, 1], 0.4, atol=1e-4)
    assert ch.loss_db_at(ch.sparams_ngspice(F_AC[:10], LPAD, "lpad_50"), 0.2e9, 0, 0) == \
        pytest.approx(-20 * np.log10(0.2), abs=1e-3)


def test_known_attenuator_pulse_both_ways():
    """1 V EMF into a 6 dB pad: 0.25 V at the load, centred at (width + edge) / 2."""
    net = ch.sparams_ngspice(F_IFFT, ATTEN, "atten_6db")
    t1, v1 = ch.pulse_response_ifft(net.s[:, 1, 0], F_IFFT, 0.5)
    t2, v2 = ch.pulse_response_tran(ATTEN, "atten_6db", t_stop_s=2e-9)
    for t, v in ((t1, v1), (t2, v2)):
        p = ch.pulse_timing(t, v)
        assert p["peak"] == pytest.approx(0.25, rel=0.01)
        assert p["t_centre"] == pytest.approx(265e-12, abs=2e-12)
        assert p["t_fall50"] - p["t_rise50"] == pytest.approx(500e-12, abs=3e-12)


def test_pulse_timing_picks_the_larger_of_two_pulses_in_both_orders():
    t = np.arange(0, 4e-9, 1e-12)

    def tri(t0, h):
        return h * np.clip(1 - np.abs(t - t0) / 100e-12, 0, None)

    for first, second, want in ((0.3, 0.5, 3e-9), (0.5, 0.3, 1e-9)):
        v = tri(1e-9, first) + tri(3e-9, second)
        p = ch.pulse_timing(t, v)
        assert p["peak"] == pytest.approx(max(first, second))
        assert p["t_centre"] == pytest.approx(want, abs=1e-12)


def test_trapezoid_spectrum_area():
    assert ch.trapezoid_spectrum(np.array([0.0]), 500e-12, 30e-12)[0] == pytest.approx(500e-12)


# --- missing or garbled input must fail -----------------------------------------------------

def test_missing_output_raises(tmp_path):
    with pytest.raises(ch.ChannelError):
        ch.read_columns(tmp_path / "nothing.dat")


def test_garbled_output_raises(tmp_path):
    p = tmp_path / "ac.dat"
    p.write_text("1e9 0.5 0.0\n2e9 garbage 0.1\n")
    with pytest.raises(ch.ChannelError):
        ch.read_columns(p)
    p.write_text("1e9 0.5 0.0\n2e9 0.4\n")
    with pytest.raises(ch.ChannelError):
        ch.read_columns(p)
    p.write_text("")
    with pytest.raises(ch.ChannelError):
        ch.read_columns(p)


def test_too_narrow_a_trace_raises():
    """At 0.5 um the slab's internal inductance exceeds Z0 T: no external L is left."""
    with pytest.raises(ch.ChannelError):
        ch.ladder_from_trace(0.5e-6)


def test_missing_subckt_raises():
    with pytest.raises(ch.ChannelError):
        ch.sparams_ngspice(F_AC[:5], ATTEN, "no_such_subckt")


def test_missing_netlist_raises(tmp_path):
    with pytest.raises(ch.ChannelError):
        ch.sparams_ngspice(F_AC[:5], tmp_path / "absent.spice", "atten_6db")


def test_deck_without_output_raises(tmp_path):
    deck = "* writes nothing\nR1 a 0 1\nV1 a 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(ch.ChannelError):
        ch.run_ngspice(deck, tmp_path, ["out.dat"])


def test_pulse_without_edges_raises():
    t = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(ch.ChannelError):
        ch.pulse_timing(t, np.zeros_like(t))


# --- the stress channel (review F2) ----------------------------------------------------------

# the stress line must lose at least this much more at 2 GHz than at 1 GHz; the lane's line
# loses 0.23 dB more there, the stress line's design 1.06 dB
STRESS_RISE_1G_2G_DB = 0.8


@pytest.fixture(scope="module")
def stress_net():
    return ch.sparams_ngspice(F_AC, ch.STRESS_SPICE, ch.STRESS_SUBCKT)


def test_stress_s21_at_1ghz_is_4db(stress_net):
    assert ch.loss_db_at(stress_net, 1e9) == pytest.approx(4.0, abs=0.1)


def test_stress_loss_rises_from_1_to_2ghz(stress_net):
    rise = ch.loss_db_at(stress_net, 2e9) - ch.loss_db_at(stress_net, 1e9)
    assert rise >= STRESS_RISE_1G_2G_DB


def test_lane_line_is_too_flat_for_the_stress_test(chan_net):
    """The rise test tells the two lines apart: the lane's line fails it."""
    rise = ch.loss_db_at(chan_net, 2e9) - ch.loss_db_at(chan_net, 1e9)
    assert rise < STRESS_RISE_1G_2G_DB / 2


def test_stress_dc_loss_is_r_dc_alone():
    """Rising loss: at DC the line loses its R_dc's 2.46 dB, 1.54 dB under its loss at 1 GHz."""
    dc = -20 * np.log10(ch.dc_gain_ngspice(ch.STRESS_SPICE, ch.STRESS_SUBCKT))
    assert dc == pytest.approx(2.46, abs=0.05)


def test_stress_netlist_matches_its_design(stress_net):
    """The typed-in netlist against the ABCD cascade of stress_design: within 0.05 dB to 10 GHz."""
    lad = ch.stress_design()
    for f in (1e9, 2e9, 5e9, 10e9):
        s11, s21 = ch.ladder_sparams(lad, f)
        assert ch.loss_db_at(stress_net, f) == pytest.approx(-20 * np.log10(abs(s21[0])), abs=0.05)


def test_stress_design_is_the_first_split():
    """15 ohm of skin and tan(delta) 0.2 leave R_dc 32.8 ohm and positive external L and C; the
    line is 50 ohm and 75 ps at 1 GHz."""
    lad = ch.stress_design()
    assert lad.r_dc == pytest.approx(32.79, abs=0.05)
    assert lad.l_ext > 0 and lad.c_ext > 0
    z, y = lad.zy(1e9)
    w = 2 * np.pi * 1e9
    l_tot, c_tot = z[0].imag / w, y[0].imag / w
    assert np.sqrt(l_tot / c_tot) == pytest.approx(50.0, rel=1e-6)
    assert np.sqrt(l_tot * c_tot) == pytest.approx(75e-12, rel=1e-6)


def test_split_with_too_much_skin_raises():
    """Skin resistance brings its own internal inductance: 40 ohm at 1 GHz exceeds Z0 T."""
    with pytest.raises(ch.ChannelError, match="no external L or C"):
        ch.ladder_from_split(10.0, 40.0, 0.2)


def test_split_that_alone_exceeds_the_loss_raises():
    with pytest.raises(ch.ChannelError, match="alone exceed"):
        ch.stress_design(loss_1g_db=1.0)
