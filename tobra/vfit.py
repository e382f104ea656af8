"""The channel's s-domain fit for the real-number model: a vector fit with the delay taken out.

    H(s) = exp(-s T_d) (d + sum_i r_i / (s - p_i))

H is the transfer that ``tobra.characterise`` measures in an ngspice .ac at the corner: the
driver's Thevenin source behind its output resistance, the TX pad, chan_12mm, the RX pad,
rx_term and rx_ls's input, to the voltage at the RX pad. The delay T_d is taken out first
(``delay_estimate_s``, from the group delay at the top of the band), the rest is fitted by
scikit-rf's VectorFitting (Gustavsen's relocation of poles), and the fit is checked two ways:

* against the sampled response: the largest |H_fit - H| over the band, relative to max |H|;
* in time: the fit's closed-form response to a trapezoid pulse (``Fit.pulse``) against the
  inverse FFT of the sampled H (``tobra.channel.pulse_response_ifft``).

``spice_subckt`` writes the fit as an ngspice subcircuit (controlled sources for the rational
part, a lossless T line with rel=10 for the delay), the form that tests/test_vfit.py runs in
ngspice against the ladder itself.

Poles are listed with their conjugates apart (the model's parameter file, doc/interfaces.rst):
a complex pole p with residue r adds r / (s - p) + conj(r) / (s - conj(p)).
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

# Orders tried in turn (real poles, complex pairs): the first whose largest error is under
# GOOD_ERR is taken; none under MAX_ERR fails the fit.
ORDERS = ((1, 0), (1, 1), (2, 2), (2, 4), (2, 6), (3, 8))
GOOD_ERR = 0.01
MAX_ERR = 0.03


class VfitError(ValueError):
    """The input is missing or garbled, or no fit reached MAX_ERR."""


@dataclass
class Fit:
    td_s: float                     # delay taken out (s)
    d: float                        # direct term
    poles: np.ndarray               # rad/s, conjugates listed apart
    residues: np.ndarray            # rad/s, paired with poles
    max_err: float = float("nan")   # largest |H_fit - H| / max |H| over the fitted band
    order: tuple = field(default_factory=tuple)

    def rational(self, f_hz) -> np.ndarray:
        """d + sum_i r_i / (s - p_i) at s = j 2 pi f (the fit without its delay)."""
        s = 2j * np.pi * np.atleast_1d(np.asarray(f_hz, dtype=float))
        return self.d + (self.residues[None, :] / (s[:, None] - self.poles[None, :])).sum(1)

    def response(self, f_hz) -> np.ndarray:
        """H(j 2 pi f) with the delay."""
        f = np.atleast_1d(np.asarray(f_hz, dtype=float))
        return self.rational(f) * np.exp(-2j * np.pi * f * self.td_s)

    def dc_gain(self) -> float:
        """H(0) = d - sum_i r_i / p_i."""
        return float(np.real(self.d - (self.residues / self.poles).sum()))

    def ramp(self, t_s) -> np.ndarray:
        """Response to the unit ramp t u(t) (delay included): for t' = t - T_d >= 0,
        d t' + sum_i (r_i / p_i^2) (exp(p_i t') - 1 - p_i t')."""
        t = np.asarray(t_s, dtype=float) - self.td_s
        tp = np.clip(t, 0.0, None)[:, None]
        p, r = self.poles[None, :], self.residues[None, :]
        terms = (r / p ** 2) * (np.exp(p * tp) - 1 - p * tp)
        out = self.d * tp[:, 0] + np.real(terms.sum(1))
        return np.where(t >= 0, out, 0.0)

    def pulse(self, t_s, width_s=500e-12, edge_s=30e-12) -> np.ndarray:
        """Closed-form response to a 1 V trapezoid starting at t = 0: linear edges of edge_s,
        width_s between the 50% points (tobra.channel.trapezoid_spectrum's pulse), as the sum
        of four ramps: (R(t) - R(t - e) - R(t - w) + R(t - w - e)) / e."""
        t = np.asarray(t_s, dtype=float)
        w, e = width_s, edge_s
        return (self.ramp(t) - self.ramp(t - e) - self.ramp(t - w) + self.ramp(t - w - e)) / e

    def params(self) -> dict[str, float]:
        """The channel's lines of the model's parameter file (doc/interfaces.rst)."""
        out = {"ch_td_s": self.td_s, "ch_d": self.d, "ch_n": len(self.poles)}
        for k, (p, r) in enumerate(zip(self.poles, self.residues)):
            out[f"ch_p_re_{k}"] = float(p.real)
            out[f"ch_p_im_{k}"] = float(p.imag)
            out[f"ch_r_re_{k}"] = float(r.real)
            out[f"ch_r_im_{k}"] = float(r.imag)
        return out


def check_samples(f_hz, h) -> tuple[np.ndarray, np.ndarray]:
    """Frequencies rising from above 0, finite complex samples of equal length (>= 16), not all
    zero. Raises VfitError otherwise."""
    try:
        f = np.asarray(f_hz, dtype=float)
        hh = np.asarray(h, dtype=complex)
    except (TypeError, ValueError) as exc:
        raise VfitError(f"samples do not read as numbers: {exc}") from exc
    if f.ndim != 1 or hh.shape != f.shape:
        raise VfitError(f"frequency and response shapes differ: {f.shape} against {hh.shape}")
    if len(f) < 16:
        raise VfitError(f"{len(f)} samples: too few to fit")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(hh))):
        raise VfitError("non-finite samples")
    if f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise VfitError("frequencies must rise from above 0 Hz")
    if np.max(np.abs(hh)) <= 0:
        raise VfitError("the response is zero everywhere")
    return f, hh


def delay_estimate_s(f_hz, h, top=0.2) -> float:
    """Delay to take out: the least group delay -d(arg H)/d(omega) over the top fraction of the
    band. A rational, stable remainder has a group delay that falls towards 0 at high frequency,
    so the delay of the line is what is left there; the least value keeps the remainder causal
    (a one-pole transfer with 100 ps of delay gives 100.3 ps on a 40 GHz grid)."""
    f = np.asarray(f_hz, dtype=float)
    ph = np.unwrap(np.angle(np.asarray(h, dtype=complex)))
    tg = -np.gradient(ph, 2 * np.pi * f)
    n = max(4, int(len(f) * top))
    return float(max(0.0, np.min(tg[-n:])))


def _vector_fit(f, hr, n_real, n_cmplx, fit_constant):
    """scikit-rf's VectorFitting on a one-port holding hr; returns (d, poles, residues) with
    every pole listed (conjugates apart)."""
    import logging
    import warnings

    import skrf
    from skrf.vectorFitting import VectorFitting

    ntwk = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"),
                        s=hr.reshape(-1, 1, 1), z0=50)
    vf = VectorFitting(ntwk)
    logging.getLogger("skrf").setLevel(logging.ERROR)
    with warnings.catch_warnings():
        warnings.simplefilter("ignore")
        vf.vector_fit(n_poles_real=n_real, n_poles_cmplx=n_cmplx, init_pole_spacing="lin",
                      fit_constant=fit_constant, fit_proportional=False)
    poles, residues = [], []
    for p, r in zip(vf.poles, vf.residues[0]):
        if abs(p.imag) > 0:
            poles += [p, np.conj(p)]
            residues += [r, np.conj(r)]
        else:
            poles.append(complex(p.real, 0.0))
            residues.append(complex(r.real, 0.0))
    return float(np.real(vf.constant_coeff[0])), np.array(poles), np.array(residues)


def fit_transfer(f_hz, h, delay_s=None, orders=ORDERS, direct=False) -> Fit:
    """Vector fit of h (complex samples at f_hz) with the delay taken out.

    delay_s: the delay to take out; by default ``delay_estimate_s``. direct: fit the direct
    term d too; off by default, since a line's response falls to 0 at high frequency and a
    direct term passes a launched edge through at T_d with no rise (on the ladder at 40 GHz,
    d = 4.4 made the closed-form pulse 8% off at its leading edge). Orders are tried in turn;
    the first whose largest relative error is under GOOD_ERR is taken, else the best, which
    must be under MAX_ERR. Every pole must lie in the left half plane. Raises VfitError.
    """
    f, hh = check_samples(f_hz, h)
    if delay_s is None:
        delay_s = delay_estimate_s(f, hh)
    if not np.isfinite(delay_s) or delay_s < 0:
        raise VfitError(f"delay {delay_s} s is not a delay")
    hr = hh * np.exp(2j * np.pi * f * delay_s)
    scale = np.max(np.abs(hh))
    best = None
    for n_real, n_cmplx in orders:
        try:
            d, p, r = _vector_fit(f, hr, n_real, n_cmplx, direct)
        except Exception as exc:      # a fit that does not converge at this order: try the next
            last = exc
            continue
        if np.any(p.real >= 0):
            continue
        fit = Fit(float(delay_s), d, p, r, order=(n_real, n_cmplx))
        fit.max_err = float(np.max(np.abs(fit.response(f) - hh)) / scale)
        if best is None or fit.max_err < best.max_err:
            best = fit
        if fit.max_err < GOOD_ERR:
            break
    if best is None:
        raise VfitError(f"no stable fit at any order ({locals().get('last', 'unstable poles')})")
    if best.max_err > MAX_ERR:
        raise VfitError(f"best fit's largest error {best.max_err:.3f} of max |H| exceeds {MAX_ERR}")
    return best


def pulse_check(fit: Fit, f_hz, h, h_dc, width_s=500e-12, edge_s=60e-12) -> dict:
    """The fit's closed-form pulse response against the inverse FFT of the samples
    (tobra.channel.pulse_response_ifft, which takes S21 = 2 H for a source behind a matched
    port: v_out = S21 V_emf / 2 = H V_emf). Returns the peak of each, their timing (50% centre)
    and the largest difference relative to the sampled pulse's peak."""
    from tobra import channel

    f, hh = check_samples(f_hz, h)
    t, v_fft = channel.pulse_response_ifft(2 * hh, f, 2 * h_dc, width_s=width_s, edge_s=edge_s)
    keep = t < 0.5 / f[0]               # the first half of the record (no wrap-around)
    t, v_fft = t[keep], v_fft[keep]
    v_fit = fit.pulse(t, width_s, edge_s)
    a, b = channel.pulse_timing(t, v_fit), channel.pulse_timing(t, v_fft)
    return {"peak_fit": a["peak"], "peak_fft": b["peak"],
            "centre_fit_s": a["t_centre"], "centre_fft_s": b["t_centre"],
            "max_diff_rel": float(np.max(np.abs(v_fit - v_fft)) / b["peak"])}


def spice_subckt(fit: Fit, name: str = "chan_fit", z0: float = 50.0) -> str:
    """The fit as a kit-free ngspice subcircuit ``name in out gnd`` for a check against the
    ladder in a 50 ohm two-port (S21 = fit):

    in sees z0 to gnd (a matched port, so v(in) = V_emf / 2); a state x_i per real pole with
    C dx/dt = C (p x + |p| v(in)), so x = |p| v(in) / (s - p); a pair (x, y) per complex pole
    p = a + j b with C dx/dt = C (a x - b y + |p| v(in)), C dy/dt = C (b x + a y), so
    x + j y = |p| v(in) / (s - p); then e = 2 (d v(in) + sum Re(r_i x_i) / |p_i|) behind z0
    into a lossless T line of delay T_d (rel=10) to out. States carry volts (the |p| scaling);
    C = 1 pF.
    """
    c = 1e-12
    lines = [f".subckt {name} in out gnd", f"Rin in gnd {z0}"]
    terms = [f"{fit.d:.12g}*v(in)"]
    k = 0
    for p, r in zip(fit.poles, fit.residues):
        if p.imag < 0:                  # the conjugate of a pole written with its pair
            continue
        m = abs(p)
        if p.imag == 0:
            x = f"x{k}"
            lines += [f"C{x} {x} gnd {c}", f"G{x}a gnd {x} {x} gnd {c * p.real:.12g}",
                      f"G{x}b gnd {x} in gnd {c * m:.12g}"]
            terms.append(f"{r.real / m:.12g}*v({x})")
        else:
            x, y = f"x{k}", f"y{k}"
            lines += [f"C{x} {x} gnd {c}", f"C{y} {y} gnd {c}",
                      f"G{x}a gnd {x} {x} gnd {c * p.real:.12g}",
                      f"G{x}b gnd {x} {y} gnd {-c * p.imag:.12g}",
                      f"G{x}c gnd {x} in gnd {c * m:.12g}",
                      f"G{y}a gnd {y} {x} gnd {c * p.imag:.12g}",
                      f"G{y}b gnd {y} {y} gnd {c * p.real:.12g}"]
            # the pair's terms r/(s-p) + conj: 2 Re(r (x + j y)) / |p| = 2 (Re r x - Im r y) / |p|
            terms.append(f"{2 * r.real / m:.12g}*v({x})")
            terms.append(f"{-2 * r.imag / m:.12g}*v({y})")
        k += 1
    lines += [f"Be e gnd V = 2*({' + '.join(terms)})", f"Re e t {z0}",
              f"Tdl t gnd out gnd Z0={z0} TD={fit.td_s:.6g} rel=10", f".ends {name}"]
    return "\n".join(lines) + "\n"


def plot_fit(fit: Fit, f_hz, h, path, title: str) -> None:
    """|H| and its phase with the delay taken out, samples against the fit, and their
    difference relative to max |H| (a PNG for the datasheet)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.asarray(f_hz, dtype=float)
    h = np.asarray(h, dtype=complex)
    hf = fit.response(f)
    g = f / 1e9
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 5.0), dpi=90, sharex=True)
    a1.plot(g, 20 * np.log10(np.abs(h)), "C0", label="ngspice .ac")
    a1.plot(g, 20 * np.log10(np.abs(hf)), "C1--", label=f"fit, {len(fit.poles)} poles")
    a1.set_ylabel("|H| (dB)")
    a1.grid(True, lw=0.4)
    a1.legend(fontsize=8)
    a1.set_title(title, fontsize=9)
    a2.plot(g, 100 * np.abs(hf - h) / np.max(np.abs(h)), "C2")
    a2.set_ylabel("|H_fit - H| (% of max |H|)")
    a2.set_xlabel("frequency (GHz)")
    a2.set_yscale("log")
    a2.grid(True, lw=0.4)
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def main(argv=None) -> int:
    """python -m tobra.vfit AC_FILE DC_FILE [--png OUT] [--band HZ]: fit the transfer that
    tobra.characterise wrote (fe_ac.txt, fe_ac_dc.txt in a model run's $SIGNOFF_DIR) and print
    the fit's figures; --png writes the plot."""
    import argparse

    from tobra import characterise

    ap = argparse.ArgumentParser(description=main.__doc__.splitlines()[0])
    ap.add_argument("ac")
    ap.add_argument("dc")
    ap.add_argument("--png")
    ap.add_argument("--band", type=float, default=None)
    ap.add_argument("--title", default="RX pad / source, fit with the delay taken out")
    a = ap.parse_args(argv)
    d = characterise.read_ac(a.ac, None)
    f, h = d["frequency"], d["hre"] + 1j * d["him"]
    h_dc = float(characterise.read_ac(a.dc, None)["hre"][0])
    band = f <= (a.band or characterise.FIT_BAND_HZ)
    fit = fit_transfer(f[band], h[band])
    chk = pulse_check(fit, f, h, h_dc)
    print(f"ch_td_s = {fit.td_s:.6g}")
    print(f"ch_n = {len(fit.poles)}")
    print(f"fit_max_err = {fit.max_err:.4g}")
    print(f"pulse_err = {chk['max_diff_rel']:.4g}")
    if a.png:
        plot_fit(fit, f, h, a.png, a.title)
    return 0


if __name__ == "__main__":
    import sys
    try:
        sys.exit(main())
    except (VfitError, RuntimeError) as exc:
        print(f"vfit: {exc}", file=sys.stderr)
        sys.exit(1)
