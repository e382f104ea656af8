"""tobra.vfit: the channel's vector fit with the delay taken out.

Known answers: a one-pole and a two-pole transfer with a delay, whose poles, DC gain and delay
the fit must recover; garbled samples, which must fail; and the check that known-here.md asks
for: the fit of the ladder (chan_12mm, ngspice .ac) written as a subcircuit with a lossless T line
(rel=10) for its delay, run in an ngspice transient against the ladder itself.
"""
import shutil
import tempfile
from pathlib import Path

import numpy as np
import pytest

from tobra import channel, vfit

F = np.arange(1, 1601) * 25e6          # the characterisation's grid: 25 MHz .. 40 GHz


def one_pole(f, k=0.5, tau=50e-12, td=100e-12):
    return k / (1 + 2j * np.pi * f * tau) * np.exp(-2j * np.pi * f * td)


def two_pole(f, k=0.4, f1=2e9, f2=8e9, td=60e-12):
    s = 2j * np.pi * f
    w1, w2 = 2 * np.pi * f1, 2 * np.pi * f2
    return k * w1 * w2 / ((s + w1) * (s + w2)) * np.exp(-s * td)


def test_one_pole_recovered():
    fit = vfit.fit_transfer(F, one_pole(F))
    assert fit.order == (1, 0)
    assert fit.td_s == pytest.approx(100e-12, abs=2e-12)
    assert len(fit.poles) == 1
    assert fit.poles[0].real == pytest.approx(-1 / 50e-12, rel=0.02)
    assert fit.dc_gain() == pytest.approx(0.5, rel=0.01)
    assert fit.max_err < 0.01
    # the closed-form pulse against the FFT of the samples
    chk = vfit.pulse_check(fit, F, one_pole(F), 0.5)
    assert chk["max_diff_rel"] < 0.02
    assert chk["centre_fit_s"] == pytest.approx(chk["centre_fft_s"], abs=2e-12)


def test_one_pole_sign_and_scale():
    """A factor of 2 and a sign show in the fit's DC gain and in its pulse."""
    fit = vfit.fit_transfer(F, -2 * one_pole(F))
    assert fit.dc_gain() == pytest.approx(-1.0, rel=0.01)
    t = np.arange(0, 1e-9, 1e-12)
    assert np.min(fit.pulse(t)) == pytest.approx(-1.0, rel=0.03)


def test_two_poles_recovered():
    fit = vfit.fit_transfer(F, two_pole(F))
    assert fit.max_err < 0.01
    assert fit.td_s == pytest.approx(60e-12, abs=3e-12)
    assert fit.dc_gain() == pytest.approx(0.4, rel=0.005)
    # the two poles that carry the response (an extra pole the fit may add far above the band
    # carries under 1% of the DC gain, r / p)
    main = [p for p, r in zip(fit.poles, fit.residues) if abs(r / p) > 0.01 * 0.4]
    w = np.sort(-np.real(main))
    assert len(w) == 2, fit.poles
    assert w[0] == pytest.approx(2 * np.pi * 2e9, rel=0.03)
    assert w[1] == pytest.approx(2 * np.pi * 8e9, rel=0.03)


def test_delay_estimate_either_order_of_delays():
    """The delay follows the transfer: 40 ps and 120 ps, in both orders."""
    for td in (40e-12, 120e-12):
        assert vfit.delay_estimate_s(F, one_pole(F, td=td)) == pytest.approx(td, abs=2e-12)
    for td in (120e-12, 40e-12):
        assert vfit.delay_estimate_s(F, one_pole(F, td=td)) == pytest.approx(td, abs=2e-12)


def test_params_list_conjugates_apart():
    h = two_pole(F) * (1 + 0.3 / (1 + 2j * F / 5e9))
    fit = vfit.fit_transfer(F, h, orders=((0, 2),))
    p = fit.params()
    assert p["ch_n"] == 4
    ims = sorted(p[f"ch_p_im_{k}"] for k in range(4))
    assert ims[0] == pytest.approx(-ims[3]) and ims[1] == pytest.approx(-ims[2])
    assert np.isfinite(list(p.values())).all()


@pytest.mark.parametrize("bad", [
    lambda: vfit.fit_transfer(F[:10], one_pole(F[:10])),                 # too few points
    lambda: vfit.fit_transfer(F, one_pole(F)[:-1]),                       # lengths differ
    lambda: vfit.fit_transfer(F[::-1], one_pole(F)),                      # frequencies fall
    lambda: vfit.fit_transfer(np.r_[0.0, F[1:]], one_pole(F)),            # a 0 Hz point
    lambda: vfit.fit_transfer(F, np.where(F > 1e9, np.nan, one_pole(F))), # NaN
    lambda: vfit.fit_transfer(F, np.zeros(len(F))),                       # no response
    lambda: vfit.fit_transfer(F, ["x"] * len(F)),                         # not numbers
    lambda: vfit.fit_transfer(F, one_pole(F), delay_s=-1e-12),            # negative delay
])
def test_garbled_input_fails(bad):
    with pytest.raises(vfit.VfitError):
        bad()


def test_noise_is_not_a_fit():
    """Samples that no low-order rational function follows must fail, not pass a poor fit."""
    rng = np.random.default_rng(1)
    h = rng.normal(size=len(F)) + 1j * rng.normal(size=len(F))
    with pytest.raises(vfit.VfitError):
        vfit.fit_transfer(F, h, delay_s=0.0, orders=((1, 1),))


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_ladder_fit_as_t_line_in_ngspice():
    """The fit of chan_12mm's S21 (ngspice .ac, 50 MHz .. 20 GHz) as a subcircuit (controlled
    sources and a T line with rel=10), driven by the same 500 ps pulse as the ladder in an
    ngspice transient: the pulses agree within 3% of the peak and 3 ps in timing."""
    f = np.arange(1, 401) * 50e6
    s21 = channel.sparams_ngspice(f).s[:, 1, 0]
    fit = vfit.fit_transfer(f, s21)
    assert fit.max_err < vfit.MAX_ERR
    with tempfile.TemporaryDirectory() as tmp:
        sub = Path(tmp) / "chan_fit.spice"
        sub.write_text(vfit.spice_subckt(fit, "chan_fit"))
        t, v_fit = channel.pulse_response_tran(sub, "chan_fit", edge_s=60e-12, t_stop_s=3e-9,
                                               workdir=Path(tmp) / "fit")
        t2, v_lad = channel.pulse_response_tran(edge_s=60e-12, t_stop_s=3e-9,
                                                workdir=Path(tmp) / "lad")
    cmp = channel.compare_pulses(t, v_fit, t2, v_lad)
    assert cmp["a"]["peak"] == pytest.approx(cmp["b"]["peak"], rel=0.03)
    assert cmp["a"]["t_centre"] == pytest.approx(cmp["b"]["t_centre"], abs=3e-12)
    assert np.max(np.abs(np.interp(t2, t, v_fit) - v_lad)) < 0.03 * cmp["b"]["peak"]
    # and the closed form the model uses agrees with the subcircuit
    closed = fit.pulse(t, 500e-12, 60e-12)            # S21 times the EMF: twice the load's
    assert np.max(np.abs(closed - 2 * v_fit)) < 0.03 * 2 * cmp["a"]["peak"]
