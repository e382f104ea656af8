"""The 12 mm package channel: ladder design, S-parameters and pulse response from ngspice.

The channel ``chan_12mm`` (spice/pkg/chan_12mm.spice) is an RLGC ladder of ``N_SECTIONS``
symmetric pi sections. It stands for a stated trace (review finding D8): a fine-line copper
redistribution trace of thickness ``T_CU_M``, embedded in a build-up dielectric of relative
permittivity ``EPS_R`` and loss tangent ``TAN_D_1G``, over its ground plane; its width is what
``ladder_design`` solves for 4.0 dB at 1 GHz. Per unit length (totals over the 12 mm line):

    Z(f) = R_dc + j w L_ext + sum_n  R_n || j w L_n            (series: conductor)
    Y(f) = j w C_ext + sum_k  1 / (1/G_k + 1/(j w C_k))         (shunt: dielectric)

Conductor: the trace is a slab of thickness t carrying current in from both faces (edges and
the ground plane's pull on the current neglected). Its internal impedance is
Z_i = R_dc x coth(x), x^2 = j w tau, tau = mu0 (t/2)^2 / rho, R_dc = rho l / (w t); the
partial fractions x coth x = 1 + sum_n 2 x^2 / (x^2 + n^2 pi^2) make it exactly R_dc in series
with rungs R_n || L_n, R_n = 2 R_dc, corner f_n = n^2 pi / (2 tau) (``slab_rungs``). The
first corner is where the skin depth delta = sqrt(rho / (pi f mu0)) is t / (pi sqrt 2).
Dielectric: each shunt rung G_k in series with C_k has the corner f_k = G_k / (2 pi C_k);
together Re Y ~ G_1 * f / 1 GHz, a constant tan(delta) (``fit_rungs``).
L_ext and C_ext are set so that the line's inductance and capacitance at 1 GHz are
L = Z0 * T and C = T / Z0 (50 ohm, T = 75 ps).

Functions here:

* ``slab_rungs``, ``slab_impedance_ohm``, ``trace_r_dc_ohm``, ``skin_depth_m``: the conductor.
* ``fit_rungs`` / ``ladder_design``: the dielectric rungs and the trace width (run
  ``python3 -m tobra.channel design`` to print the per-section values typed into the netlist).
* ``ladder_sparams``: ABCD cascade of the ladder, for design (no simulator).
* ``sparams_ngspice``: a 50 ohm two-port .ac run of a kit-free subcircuit in ngspice, S from the
  port waves a = (V + Z0 I) / (2 sqrt Z0), b = (V - Z0 I) / (2 sqrt Z0) of two excitations:
  S = B A^-1. Returned as a scikit-rf Network.
* ``pulse_response_ifft``: v_out(t) for a trapezoid pulse of EMF amplitude 1 V behind 50 ohm,
  v_out(f) = S21(f) * V_emf(f) / 2, from an inverse FFT with the DC point and a raised-cosine
  window.
* ``pulse_response_tran``: the same pulse through the same subcircuit in an ngspice transient.
* ``plot_channel_loss``: doc/img/channel_loss.png.

The stress channel ``chan_stress`` (spice/pkg/chan_stress.spice, review F2) is a second ladder of
the same form, 50 ohm, 75 ps and 4.0 dB at 1 GHz, whose loss rises with frequency: the split of
the first ladder, a skin part of Re Z that grows as sqrt(f) (``STRESS_R_SKIN_1G_OHM`` at 1 GHz),
a dielectric of loss tangent ``STRESS_TAN_D_1G`` and R_dc the rest of the 4.0 dB. It stands for
no stated trace: it is a steeper line than the lane's, run by the model bench beside it.

* ``ladder_from_split`` / ``stress_design``: its rungs and R_dc (run ``python3 -m tobra.channel
  stress-design`` to print the per-section values typed into its netlist).
* ``plot_stress_loss``: doc/img/channel_stress_loss.png, both lines' loss from ngspice .ac.

Any ngspice failure, or an output file that is missing or does not parse, raises ChannelError.
"""
from __future__ import annotations

import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CHAN_SPICE = ROOT / "spice" / "pkg" / "chan_12mm.spice"
CHAN_SUBCKT = "chan_12mm"

Z0_OHM = 50.0             # reference and line impedance
DELAY_S = 75e-12          # 12 mm embedded in EPS_R 3.5: T = l sqrt(eps_r) / c = 74.9 ps
N_SECTIONS = 24           # 3.1 ps a section: pi-section cutoff 1/(pi t) ~ 100 GHz, 10x above 10 GHz
LOSS_1G_DB = 4.0          # specification: |S21| at 1 GHz in a 50 ohm system, no pads

# The stated trace (review D8). Copper at 25 C; plated redistribution copper is smooth
# (roughness well under the 2.1 um skin depth at 1 GHz), so no roughness factor is applied.
LENGTH_M = 12e-3          # line length
RHO_CU_OHM_M = 1.72e-8    # resistivity of copper, 25 C
MU0_H_M = 4e-7 * np.pi
T_CU_M = 2.0e-6           # trace thickness: a 2 um fine-line redistribution layer
EPS_R = 3.5               # build-up dielectric around the trace (embedded: eps_eff = eps_r)
TAN_D_1G = 0.01           # its loss tangent at 1 GHz; package build-up films lie at 0.004-0.02
N_SKIN_RUNGS = 4          # slab rungs kept: corners n^2 f_1, the 5th at 25 f_1 (~540 GHz)
FIT_BAND_HZ = (2e8, 1.2e10)   # the dielectric rungs follow f across this band

# The stress channel (review F2): the first ladder's split. The skin part is held to 15 ohm at
# 1 GHz because its internal inductance (~R / w, 2.1 nH of the 3.75) comes out of Z0 T; the
# dielectric to tan(delta) 0.2 because its rungs' capacitance comes out of T / Z0. R_dc takes
# what is left of the 4.0 dB (ladder_from_split, stress_design).
STRESS_SPICE = ROOT / "spice" / "pkg" / "chan_stress.spice"
STRESS_SUBCKT = "chan_stress"
STRESS_R_SKIN_1G_OHM = 15.0
STRESS_TAN_D_1G = 0.2


class ChannelError(RuntimeError):
    """ngspice failed, or its output is missing or garbled."""


# --------------------------------------------------------------------------------------------
# Ladder design (no simulator)
# --------------------------------------------------------------------------------------------

def skin_depth_m(f_hz, rho_ohm_m=RHO_CU_OHM_M):
    """Skin depth delta = sqrt(rho / (pi f mu0)); copper at 1 GHz: 2.09 um."""
    return np.sqrt(rho_ohm_m / (np.pi * np.asarray(f_hz, dtype=float) * MU0_H_M))


def trace_r_dc_ohm(width_m, thickness_m=T_CU_M, length_m=LENGTH_M, rho_ohm_m=RHO_CU_OHM_M):
    """DC resistance of the trace, R_dc = rho l / (w t)."""
    return rho_ohm_m * length_m / (width_m * thickness_m)


def slab_tau_s(thickness_m=T_CU_M, rho_ohm_m=RHO_CU_OHM_M):
    """tau = mu0 (t/2)^2 / rho of a slab fed from both faces: x^2 = j w tau in Z_i = R_dc x coth x."""
    return MU0_H_M * (thickness_m / 2) ** 2 / rho_ohm_m


def slab_impedance_ohm(f_hz, r_dc, thickness_m=T_CU_M, rho_ohm_m=RHO_CU_OHM_M):
    """Internal impedance of the slab, exactly: Z_i = R_dc x coth x, x = sqrt(j w tau).

    DC: R_dc. When delta << t: Re Z_i -> R_dc t / (2 delta), the two faces' skin layers."""
    x = np.sqrt(1j * 2 * np.pi * np.asarray(f_hz, dtype=float) * slab_tau_s(thickness_m, rho_ohm_m))
    return r_dc * x / np.tanh(x)


def slab_rungs(r_dc, n_rungs=N_SKIN_RUNGS, thickness_m=T_CU_M, rho_ohm_m=RHO_CU_OHM_M):
    """The first n_rungs rungs R_n || L_n of Z_i = R_dc + sum_n R_n || j w L_n (partial fractions
    x coth x = 1 + sum_n 2 x^2 / (x^2 + n^2 pi^2)): R_n = 2 R_dc, corner f_n = n^2 pi / (2 tau),
    L_n = R_n / (2 pi f_n). Returns (R_n, L_n, f_n)."""
    n = np.arange(1, n_rungs + 1)
    f_n = n ** 2 * np.pi / (2 * slab_tau_s(thickness_m, rho_ohm_m))
    r_n = np.full(n_rungs, 2.0 * r_dc)
    return r_n, r_n / (2 * np.pi * f_n), f_n


def fit_rungs(exponent: float, n_rungs: int = 4, band_hz=FIT_BAND_HZ):
    """Fit sum_k g_k x_k^2 / (1 + x_k^2), x_k = f / f_k, to (f / 1 GHz)^exponent.

    Each term is the real part of a rung: G_k in series with C_k (its conductance rises as f^2
    below f_k = G_k / (2 pi C_k) and flattens to G_k above), or likewise R_k || j w L_k.
    Returns (g_k at unit target, f_k in Hz, worst relative error in the band).
    """
    from scipy.optimize import least_squares

    f = np.logspace(np.log10(band_hz[0]), np.log10(band_hz[1]), 200)
    target = (f / 1e9) ** exponent

    def model(q):
        g = np.exp(q[:n_rungs])
        fk = 10.0 ** q[n_rungs:]
        x = f[:, None] / fk[None, :]
        return (x ** 2 / (1 + x ** 2)) @ g

    fk0 = np.linspace(np.log10(band_hz[0]) + 0.3, np.log10(band_hz[1]) - 0.1, n_rungs)
    res = least_squares(lambda q: model(q) / target - 1, np.r_[np.zeros(n_rungs), fk0])
    g = np.exp(res.x[:n_rungs])
    fk = 10.0 ** res.x[n_rungs:]
    order = np.argsort(fk)
    return g[order], fk[order], float(np.max(np.abs(res.fun)))


@dataclass
class Ladder:
    """Totals over the whole line (divide by N_SECTIONS for one section)."""
    r_dc: float
    l_ext: float
    r_skin: np.ndarray     # R_n of the series R || L rungs
    l_skin: np.ndarray     # L_n = R_n / (2 pi f_n)
    c_ext: float
    g_diel: np.ndarray     # G_k of the shunt series G-C rungs (R = 1/G_k)
    c_diel: np.ndarray     # C_k = G_k / (2 pi f_k)
    width_m: float = float("nan")   # the trace width that gives r_dc (ladder_from_trace)

    def zy(self, f):
        """Series impedance Z(f) and shunt admittance Y(f) of the whole line."""
        w = 2 * np.pi * np.atleast_1d(f)[:, None]
        zr = (self.r_skin * 1j * w * self.l_skin / (self.r_skin + 1j * w * self.l_skin)).sum(1)
        yd = (1 / (1 / self.g_diel + 1 / (1j * w * self.c_diel))).sum(1)
        return self.r_dc + 1j * w[:, 0] * self.l_ext + zr, 1j * w[:, 0] * self.c_ext + yd


def _close_ladder(r_k, l_k, tan_d_1g, delay_s, z0, what):
    """The dielectric rungs for tan(delta) at 1 GHz, and the external L and C that leave
    sqrt(L/C) = Z0 and sqrt(L C) = T at 1 GHz beside the skin rungs (r_k, l_k):
    L_ext = Z0 T - Im(Z_rungs(1 GHz)) / w1, C_ext = T / Z0 - Im(Y_rungs(1 GHz)) / w1.
    Returns (l_ext, c_ext, g_k, c_k); ChannelError when either is not positive."""
    gd, fd, _ = fit_rungs(1.0)
    g_k = tan_d_1g * 2 * np.pi * 1e9 * delay_s / z0 * gd
    c_k = g_k / (2 * np.pi * fd)
    w1 = 2 * np.pi * 1e9
    zr1 = (r_k * 1j * w1 * l_k / (r_k + 1j * w1 * l_k)).sum()
    yd1 = (1 / (1 / g_k + 1 / (1j * w1 * c_k))).sum()
    l_ext = z0 * delay_s - zr1.imag / w1
    c_ext = delay_s / z0 - yd1.imag / w1
    if l_ext <= 0 or c_ext <= 0:
        raise ChannelError(f"{what} leaves no external L or C: {l_ext:.3g} H, {c_ext:.3g} F")
    return l_ext, c_ext, g_k, c_k


def ladder_from_trace(width_m, tan_d_1g=TAN_D_1G, delay_s=DELAY_S, z0=Z0_OHM):
    """Ladder of the stated trace at width width_m: R_dc and the slab rungs of the conductor,
    dielectric rungs for G(1 GHz) = tan_d w1 C, C = T / Z0.

    L_ext = Z0 T - Im(Z_rungs(1 GHz)) / w1 and C_ext = T / Z0 - Im(Y_rungs(1 GHz)) / w1, so that
    sqrt(L/C) = Z0 and sqrt(L C) = T at 1 GHz.
    """
    r_dc = trace_r_dc_ohm(width_m)
    r_k, l_k, _ = slab_rungs(r_dc)
    l_ext, c_ext, g_k, c_k = _close_ladder(r_k, l_k, tan_d_1g, delay_s, z0, "trace")
    return Ladder(r_dc, l_ext, r_k, l_k, c_ext, g_k, c_k, float(width_m))


def _mul(m, n):
    a, b, c, d = m
    e, f, g, h = n
    return (a * e + b * g, a * f + b * h, c * e + d * g, c * f + d * h)


def ladder_sparams(ladder: Ladder, f, n_sections=N_SECTIONS, c_pad_f=0.0, z0=Z0_OHM):
    """S11, S21 of the pi ladder (optionally with c_pad_f shunt at both ends), by ABCD cascade.

    Section: shunt Y/2n, series Z/n, shunt Y/2n. S21 = 2 / (A + B/Z0 + C Z0 + D),
    S11 = (A + B/Z0 - C Z0 - D) / (A + B/Z0 + C Z0 + D).
    """
    f = np.atleast_1d(np.asarray(f, dtype=float))
    z, y = ladder.zy(f)
    z, y = z / n_sections, y / n_sections
    one, zero = np.ones_like(z), np.zeros_like(z)
    sec = _mul(_mul((one, zero, y / 2, one), (one, z, zero, one)), (one, zero, y / 2, one))
    yp = 1j * 2 * np.pi * f * c_pad_f
    m = (one, zero, yp, one)
    for _ in range(n_sections):
        m = _mul(m, sec)
    a, b, c, d = _mul(m, (one, zero, yp, one))
    den = a + b / z0 + c * z0 + d
    return (a + b / z0 - c * z0 - d) / den, 2 / den


def ladder_design(loss_1g_db=LOSS_1G_DB, tan_d_1g=TAN_D_1G):
    """Solve the trace width so that |S21(1 GHz)| = -loss_1g_db (ladder_from_trace).

    The loss falls as the width grows (R_dc = rho l / (w t)); the search runs over 0.7-50 um:
    below ~0.6 um the rungs' internal inductance (0.87 R_dc tau / 3 at 1 GHz for four rungs)
    would exceed Z0 T and leave no L_ext.
    Returns the Ladder.
    """
    from scipy.optimize import brentq

    def err(width_m):
        lad = ladder_from_trace(width_m, tan_d_1g)
        return -20 * np.log10(abs(ladder_sparams(lad, 1e9)[1][0])) - loss_1g_db

    return ladder_from_trace(brentq(err, 0.7e-6, 50e-6, xtol=1e-12), tan_d_1g)


def _print_sections(lad, n, fs, fd, whole_diel):
    """Print a ladder's per-section values (n sections; skin and dielectric rung corners fs, fd)
    and its loss and return loss at 1, 2, 5 and 10 GHz and DC. Returns the ladder."""
    print(f"per section (n = {n}):")
    print(f"  R_dc  = {lad.r_dc/n:.5g} ohm")
    print(f"  L_ext = {lad.l_ext/n*1e12:.5g} pH")
    for r, l, fk in zip(lad.r_skin, lad.l_skin, fs):
        print(f"  skin rung  R = {r/n:.5g} ohm  L = {l/n*1e12:.5g} pH  (corner {fk/1e9:.4g} GHz)")
    print(f"  C_ext = {lad.c_ext/n*1e15:.5g} fF  (half-sections: {lad.c_ext/n/2*1e15:.5g} fF)")
    for g, c, fk in zip(lad.g_diel, lad.c_diel, fd):
        whole = f"R = {n/g:.5g} ohm  C = {c/n*1e15:.5g} fF  " if whole_diel else ""
        print(f"  diel rung  {whole}half: R = {2*n/g:.5g} ohm C = {c/n/2*1e15:.5g} fF  "
              f"(corner {fk/1e9:.4g} GHz)")
    for f in (1e9, 2e9, 5e9, 10e9):
        s11, s21 = ladder_sparams(lad, f)
        _, s21p = ladder_sparams(lad, f, c_pad_f=200e-15)
        print(f"  {f/1e9:4.1f} GHz: loss {-20*np.log10(abs(s21[0])):.3f} dB, RL {-20*np.log10(abs(s11[0])):.2f} dB,"
              f" with 200 fF pads {-20*np.log10(abs(s21p[0])):.3f} dB")
    s11, s21 = ladder_sparams(lad, 1e3)
    print(f"  DC: loss {-20*np.log10(abs(s21[0])):.3f} dB")
    return lad


def print_design(n_sections=N_SECTIONS):
    """Print the trace and the per-section element values typed into spice/pkg/chan_12mm.spice."""
    lad = ladder_design()
    gd, fd, ed = fit_rungs(1.0)
    _, _, fs = slab_rungs(lad.r_dc)
    n = n_sections
    w1 = 2 * np.pi * 1e9
    print(f"trace: w = {lad.width_m*1e6:.4g} um, t = {T_CU_M*1e6:g} um, copper {RHO_CU_OHM_M:.3g} ohm m,"
          f" l = {LENGTH_M*1e3:g} mm, eps_r {EPS_R:g}, tan_d {TAN_D_1G:g}")
    print(f"skin depth at 1 GHz {skin_depth_m(1e9)*1e6:.3f} um; slab tau = {slab_tau_s()*1e12:.2f} ps")
    zi = slab_impedance_ohm(np.array([1e9, 2e9, 5e9, 10e9]), lad.r_dc)
    zr = lad.r_dc + (lad.r_skin * 1j * 2 * np.pi * np.array([1e9, 2e9, 5e9, 10e9])[:, None] * lad.l_skin
                     / (lad.r_skin + 1j * 2 * np.pi * np.array([1e9, 2e9, 5e9, 10e9])[:, None] * lad.l_skin)).sum(1)
    for fg, a, b in zip((1, 2, 5, 10), zi, zr):
        print(f"  Re Z_i at {fg:2d} GHz: exact {a.real:.4g} ohm, {len(fs)} rungs {b.real:.4g} ohm")
    print(f"dielectric rungs fit f within {ed*100:.2f}%")
    g1 = sum((1 / (1 / lad.g_diel + 1 / (1j * w1 * lad.c_diel))).real)
    print(f"G(1 GHz) = {g1*1e6:.2f} uS, tan_d(1 GHz) = {g1/(w1*DELAY_S/Z0_OHM):.4f}")
    print(f"totals: R_dc = {lad.r_dc:.4g} ohm, L_ext = {lad.l_ext*1e9:.4g} nH, C_ext = {lad.c_ext*1e12:.4g} pF,"
          f" internal L at 1 GHz = {Z0_OHM*DELAY_S*1e9 - lad.l_ext*1e9:.4g} nH")
    return _print_sections(lad, n, fs, fd, whole_diel=True)


def ladder_from_split(r_dc, r_skin_1g, tan_d_1g, delay_s=DELAY_S, z0=Z0_OHM):
    """Ladder with R_dc, a skin part Re Z - R_dc = r_skin_1g sqrt(f / 1 GHz) and a dielectric of
    constant loss tangent tan_d_1g (G = tan_d w C, C = T / Z0), both from ``fit_rungs`` over
    FIT_BAND_HZ (exponents 1/2 and 1).

    L_ext = Z0 T - Im(Z_rungs(1 GHz)) / w1 and C_ext = T / Z0 - Im(Y_rungs(1 GHz)) / w1, so that
    sqrt(L/C) = Z0 and sqrt(L C) = T at 1 GHz; a split that leaves either non-positive raises
    ChannelError.
    """
    gs, fs, _ = fit_rungs(0.5)
    r_k = r_skin_1g * gs
    l_k = r_k / (2 * np.pi * fs)
    l_ext, c_ext, g_k, c_k = _close_ladder(r_k, l_k, tan_d_1g, delay_s, z0, "loss split")
    return Ladder(float(r_dc), l_ext, r_k, l_k, c_ext, g_k, c_k)


def stress_design(loss_1g_db=LOSS_1G_DB, r_skin_1g=STRESS_R_SKIN_1G_OHM, tan_d_1g=STRESS_TAN_D_1G):
    """Solve R_dc so that |S21(1 GHz)| = -loss_1g_db with the skin and dielectric parts fixed
    (``ladder_from_split``). The loss rises with R_dc; a split whose skin and dielectric alone
    exceed loss_1g_db has no R_dc >= 0 and raises ChannelError. Returns the Ladder."""
    from scipy.optimize import brentq

    def err(r_dc):
        lad = ladder_from_split(r_dc, r_skin_1g, tan_d_1g)
        return -20 * np.log10(abs(ladder_sparams(lad, 1e9)[1][0])) - loss_1g_db

    if err(0.0) >= 0:
        raise ChannelError(f"skin {r_skin_1g} ohm and tan_d {tan_d_1g} alone exceed "
                           f"{loss_1g_db} dB at 1 GHz")
    return ladder_from_split(brentq(err, 0.0, 10 * Z0_OHM, xtol=1e-9), r_skin_1g, tan_d_1g)


def print_stress_design(n_sections=N_SECTIONS):
    """Print the per-section element values typed into spice/pkg/chan_stress.spice."""
    lad = stress_design()
    gs, fs, es = fit_rungs(0.5)
    gd, fd, ed = fit_rungs(1.0)
    n = n_sections
    w1 = 2 * np.pi * 1e9
    print(f"stress split: skin {STRESS_R_SKIN_1G_OHM:g} ohm x sqrt(f / 1 GHz), tan_d "
          f"{STRESS_TAN_D_1G:g}, R_dc the rest of {LOSS_1G_DB:g} dB at 1 GHz")
    print(f"skin rungs fit sqrt(f) within {es*100:.2f}%, dielectric rungs fit f within {ed*100:.2f}%")
    zr1 = (lad.r_skin * 1j * w1 * lad.l_skin / (lad.r_skin + 1j * w1 * lad.l_skin)).sum()
    g1 = sum((1 / (1 / lad.g_diel + 1 / (1j * w1 * lad.c_diel))).real)
    print(f"at 1 GHz: Re Z = {lad.r_dc + zr1.real:.4g} ohm (R_dc {lad.r_dc:.4g}, skin {zr1.real:.4g}),"
          f" G = {g1*1e3:.4g} mS")
    print(f"totals: R_dc = {lad.r_dc:.4g} ohm, L_ext = {lad.l_ext*1e9:.4g} nH, C_ext = "
          f"{lad.c_ext*1e12:.4g} pF, skin rungs' L at 1 GHz = {zr1.imag/w1*1e9:.4g} nH")
    return _print_sections(lad, n, fs, fd, whole_diel=False)


# --------------------------------------------------------------------------------------------
# ngspice
# --------------------------------------------------------------------------------------------

def run_ngspice(deck: str, workdir: Path, outputs: list[str], timeout_s: float = 300.0):
    """Run ngspice in batch on deck text in workdir; return {name: array} of the wrdata outputs.

    Each output file is read as whitespace columns of floats. A non-zero exit, an error line in
    the log, a missing or empty file, or a value that does not parse raises ChannelError.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    for name in outputs:
        (workdir / name).unlink(missing_ok=True)
    (workdir / "deck.sp").write_text(deck)
    try:
        proc = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=workdir, capture_output=True,
                              text=True, timeout=timeout_s)
    except (OSError, subprocess.TimeoutExpired) as exc:
        raise ChannelError(f"ngspice did not run: {exc}") from exc
    log = proc.stdout + proc.stderr
    (workdir / "deck.log").write_text(log)
    if proc.returncode != 0:
        raise ChannelError(f"ngspice exit {proc.returncode} in {workdir}:\n{log[-2000:]}")
    for line in log.splitlines():
        low = line.lower()
        if low.startswith("error") or "could not find" in low or "unknown subckt" in low:
            raise ChannelError(f"ngspice error in {workdir}: {line}")
    return {name: read_columns(workdir / name) for name in outputs}


def read_columns(path: Path) -> np.ndarray:
    """Read a wrdata file: rows of floats, the same number in each row. Raises ChannelError."""
    path = Path(path)
    if not path.is_file():
        raise ChannelError(f"missing ngspice output {path}")
    rows = []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(x) for x in line.split()])
        except ValueError as exc:
            raise ChannelError(f"{path}:{n}: garbled line {line[:60]!r}") from exc
    if not rows:
        raise ChannelError(f"empty ngspice output {path}")
    if len({len(r) for r in rows}) != 1:
        raise ChannelError(f"{path}: rows of unequal length")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ChannelError(f"{path}: non-finite values")
    return data


def _two_port_deck(subckt_file: Path, subckt: str, body: str, title: str) -> str:
    return f"""* {title}
.include {Path(subckt_file).resolve()}
{body}
.end
"""


def sparams_ngspice(f_hz, subckt_file: Path = CHAN_SPICE, subckt: str = CHAN_SUBCKT,
                    workdir: Path | None = None, z0=Z0_OHM):
    """S-parameters of a kit-free 2-port subcircuit (ports: in out gnd) from ngspice .ac.

    Two copies of the subcircuit, excited from port 1 and from port 2 by a 1 V source behind
    Z0, the other port loaded by Z0. Port waves from the port voltage V and the current I into
    the port (0 V sense sources): a = (V + Z0 I) / (2 sqrt Z0), b = (V - Z0 I) / (2 sqrt Z0);
    S = [b(exc 1) b(exc 2)] [a(exc 1) a(exc 2)]^-1. f_hz must be a linear grid from f0 > 0 with
    step f0 (the .ac lin sweep). Returns a scikit-rf Network.
    """
    import skrf

    f_hz = np.asarray(f_hz, dtype=float)
    n = len(f_hz)
    if n < 2 or f_hz[0] <= 0 or not np.allclose(np.diff(f_hz), f_hz[0], rtol=1e-9):
        raise ValueError("f_hz must be f0, 2 f0, ... n f0")
    body = f"""V1 s1 0 dc 0 ac 1
R1 s1 m1 {z0}
Vi1 m1 a1 0
XA a1 a2 0 {subckt}
Vi2 a2 m2 0
R2 m2 0 {z0}
V3 s3 0 dc 0 ac 1
R3 s3 m3 {z0}
Vi3 m3 b2 0
XB b1 b2 0 {subckt}
Vi4 b1 m4 0
R4 m4 0 {z0}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames=0
ac lin {n} {f_hz[0]} {f_hz[-1]}
wrdata ac.dat real(v(a1)) imag(v(a1)) real(i(vi1)) imag(i(vi1)) real(v(a2)) imag(v(a2)) real(i(vi2)) imag(i(vi2)) real(v(b1)) imag(v(b1)) real(i(vi4)) imag(i(vi4)) real(v(b2)) imag(v(b2)) real(i(vi3)) imag(i(vi3))
.endc"""
    deck = _two_port_deck(subckt_file, subckt, body, f"S-parameters of {subckt}, .ac in {z0:g} ohm")
    with tempfile.TemporaryDirectory(prefix="tobra_chan_") as tmp:
        d = run_ngspice(deck, Path(workdir) if workdir else Path(tmp), ["ac.dat"])["ac.dat"]
    if d.shape != (n, 17):
        raise ChannelError(f"ac.dat has shape {d.shape}, expected ({n}, 17)")
    if not np.allclose(d[:, 0], f_hz, rtol=1e-6):
        raise ChannelError("ac.dat frequencies differ from the sweep asked for")
    c = d[:, 1::2] + 1j * d[:, 2::2]
    # excitation 1: port 1 = a1, current into it = i(vi1); port 2 = a2, current into it = -i(vi2)
    v11, i11, v21, i21 = c[:, 0], c[:, 1], c[:, 2], -c[:, 3]
    # excitation 2: port 1 = b1, current into it = -i(vi4); port 2 = b2, current into it = i(vi3)
    v12, i12, v22, i22 = c[:, 4], -c[:, 5], c[:, 6], c[:, 7]
    k = 1 / (2 * np.sqrt(z0))
    a = np.empty((n, 2, 2), complex)
    b = np.empty((n, 2, 2), complex)
    for (port, exc), (v, i) in {(0, 0): (v11, i11), (1, 0): (v21, i21),
                                (0, 1): (v12, i12), (1, 1): (v22, i22)}.items():
        a[:, port, exc] = k * (v + z0 * i)
        b[:, port, exc] = k * (v - z0 * i)
    s = b @ np.linalg.inv(a)
    return skrf.Network(frequency=skrf.Frequency.from_f(f_hz, unit="hz"), s=s, z0=z0,
                        name=subckt)


def dc_gain_ngspice(subckt_file: Path = CHAN_SPICE, subckt: str = CHAN_SUBCKT,
                    workdir: Path | None = None, z0=Z0_OHM) -> float:
    """S21 at DC: 2 V(out) / V_emf with Z0 at both ends, from an ngspice .op."""
    body = f"""V1 s1 0 dc 1
R1 s1 a1 {z0}
XA a1 a2 0 {subckt}
R2 a2 0 {z0}
.control
set num_threads=1
set wr_vecnames=0
op
let s21 = 2*v(a2)
wrdata dc.dat s21
.endc"""
    deck = _two_port_deck(subckt_file, subckt, body, f"DC transmission of {subckt}")
    with tempfile.TemporaryDirectory(prefix="tobra_chan_") as tmp:
        d = run_ngspice(deck, Path(workdir) if workdir else Path(tmp), ["dc.dat"])["dc.dat"]
    if d.shape[0] != 1 or d.shape[1] < 2:
        raise ChannelError(f"dc.dat has shape {d.shape}")
    return float(d[0, -1])


# --------------------------------------------------------------------------------------------
# Pulse responses
# --------------------------------------------------------------------------------------------

def trapezoid_spectrum(f_hz, width_s, edge_s):
    """Spectrum of a 1 V trapezoid pulse starting at t = 0: linear edges of edge_s, width_s
    between the 50% points. It is rect(width_s) * rect(edge_s)/edge_s shifted to start at 0:
    V(f) = width_s sinc(f width_s) sinc(f edge_s) exp(-j pi f (width_s + edge_s))."""
    f = np.asarray(f_hz, dtype=float)
    return (width_s * np.sinc(f * width_s) * np.sinc(f * edge_s)
            * np.exp(-1j * np.pi * f * (width_s + edge_s)))


def pulse_response_ifft(s21, f_hz, s21_dc, width_s=500e-12, edge_s=30e-12, dt_s=1e-12):
    """Load voltage for a 1 V EMF trapezoid pulse behind Z0, from S21 by inverse FFT.

    v_out(f) = S21(f) V_emf(f) / 2 on the grid 0, df, 2 df, ... (S21 at DC from s21_dc),
    times a raised-cosine window w(f) = cos^2(pi f / (2 f_max)) against the truncation ripple,
    zero above f_max up to 1 / (2 dt). The record is 1 / df long; the line is causal and its
    response has died out well within it, so no wrap-around remains. Returns (t_s, v).
    """
    f_hz = np.asarray(f_hz, dtype=float)
    df = f_hz[0]
    if not np.allclose(np.diff(f_hz), df, rtol=1e-6):
        raise ValueError("f_hz must be df, 2 df, ...")
    n_fft = int(round(1 / (df * dt_s)))
    n_half = n_fft // 2 + 1
    if n_half <= len(f_hz):
        raise ValueError("dt_s too coarse for the frequency grid")
    f_all = np.arange(n_half) * df
    h = np.zeros(n_half, complex)
    h[0] = s21_dc
    h[1:len(f_hz) + 1] = s21
    win = np.zeros(n_half)
    win[: len(f_hz) + 1] = np.cos(np.pi * f_all[: len(f_hz) + 1] / (2 * f_hz[-1])) ** 2
    spec = h * win * trapezoid_spectrum(f_all, width_s, edge_s) / 2
    v = np.fft.irfft(spec, n=n_fft) / dt_s
    return np.arange(n_fft) * dt_s, v


def pulse_response_tran(subckt_file: Path = CHAN_SPICE, subckt: str = CHAN_SUBCKT,
                        width_s=500e-12, edge_s=30e-12, t_stop_s=4e-9, dt_s=1e-12,
                        workdir: Path | None = None, z0=Z0_OHM):
    """Load voltage for a 1 V EMF trapezoid pulse behind Z0, from an ngspice transient.

    The source is a PWL with linear edges of edge_s starting at t = 0 and width_s between 50%
    points (the spectrum of ``trapezoid_spectrum``); Z0 at both ends. The waveform is
    interpolated onto the dt_s grid (linearize). Returns (t_s, v).
    """
    t1 = edge_s
    t2 = width_s
    t3 = width_s + edge_s
    body = f"""V1 s1 0 pwl(0 0 {t1:.6g} 1 {t2:.6g} 1 {t3:.6g} 0)
R1 s1 a1 {z0}
XA a1 a2 0 {subckt}
R2 a2 0 {z0}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames=0
tran {dt_s/4:.4g} {t_stop_s:.6g} 0 {dt_s/4:.4g}
linearize v(a2)
wrdata tran.dat v(a2)
.endc"""
    deck = _two_port_deck(subckt_file, subckt, body, f"pulse response of {subckt}")
    # linearize uses the tran step: re-sample to dt_s below
    with tempfile.TemporaryDirectory(prefix="tobra_chan_") as tmp:
        d = run_ngspice(deck, Path(workdir) if workdir else Path(tmp), ["tran.dat"])["tran.dat"]
    if d.shape[1] != 2 or d.shape[0] < 10:
        raise ChannelError(f"tran.dat has shape {d.shape}")
    if d[-1, 0] < 0.99 * t_stop_s:
        raise ChannelError(f"transient stopped at {d[-1, 0]:.3g} s of {t_stop_s:.3g} s")
    t = np.arange(0, t_stop_s, dt_s)
    return t, np.interp(t, d[:, 0], d[:, 1])


def pulse_timing(t_s, v):
    """Peak (V) and times (s) of a pulse response: the peak, the 50%-of-peak crossings on the
    rising and falling edges (linear interpolation), and the centre between them. A flat-topped
    pulse moves its arg-max by tens of ps for a 0.1% ripple, so the centre is the timing to
    compare. Raises ChannelError if the pulse does not rise through and fall back below 50%."""
    t_s, v = np.asarray(t_s), np.asarray(v)
    i = int(np.argmax(v))
    peak = float(v[i])
    if peak <= 0:
        raise ChannelError("pulse response has no positive peak")
    half = peak / 2
    up = np.nonzero((v[:i] < half) & (v[1:i + 1] >= half))[0]
    dn = np.nonzero((v[i:-1] >= half) & (v[i + 1:] < half))[0]
    if len(up) == 0 or len(dn) == 0:
        raise ChannelError("pulse response does not cross 50% of its peak on both edges")

    def cross(k):
        return float(t_s[k] + (half - v[k]) * (t_s[k + 1] - t_s[k]) / (v[k + 1] - v[k]))

    t_up, t_dn = cross(up[-1]), cross(i + dn[0])
    return {"peak": peak, "t_peak": float(t_s[i]), "t_rise50": t_up, "t_fall50": t_dn,
            "t_centre": (t_up + t_dn) / 2}


def compare_pulses(t_a, v_a, t_b, v_b):
    """Timing of both pulses (``pulse_timing``) and the RMS difference of a against b on b's grid."""
    va = np.interp(t_b, t_a, v_a)
    return {"a": pulse_timing(t_b, va), "b": pulse_timing(t_b, v_b),
            "rms_diff": float(np.sqrt(np.mean((va - np.asarray(v_b)) ** 2)))}


# --------------------------------------------------------------------------------------------
# Figures used by the budget and the plot
# --------------------------------------------------------------------------------------------

def loss_db_at(ntwk, f_hz, m=1, n=0) -> float:
    """-20 log10 |S_mn| at f_hz, interpolated linearly in the network's grid (a positive loss)."""
    s = ntwk.s[:, m, n]
    mag = np.interp(f_hz, ntwk.f, np.abs(s))
    return float(-20 * np.log10(mag))


def _pad_wrapped_deck_file(tmpdir: Path, c_pad_f: float) -> Path:
    """A kit-free subcircuit: the channel with c_pad_f to ground at both ends (pad model for the
    plot; the kit pads with diodes are measured by benches/chan.sp)."""
    p = Path(tmpdir) / "chan_pads.spice"
    p.write_text(f""".include {CHAN_SPICE.resolve()}
.subckt chan_pads in out gnd
Cpi in gnd {c_pad_f}
X1 in out gnd {CHAN_SUBCKT}
Cpo out gnd {c_pad_f}
.ends chan_pads
""")
    return p


def plot_channel_loss(path: Path = ROOT / "doc" / "img" / "channel_loss.png", c_pad_f=200e-15):
    """|S21| and |S11| to 10 GHz, with and without 200 fF pads, from ngspice .ac.

    The pads here are 200 fF capacitors (the kit pad's capacitance at 0 V), so the deck stays
    kit-free; benches/chan.sp measures the line between two kit pad_esd cells."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.arange(1, 401) * 25e6
    bare = sparams_ngspice(f)
    with tempfile.TemporaryDirectory(prefix="tobra_chan_") as tmp:
        padded = sparams_ngspice(f, _pad_wrapped_deck_file(Path(tmp), c_pad_f), "chan_pads")
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=90)
    g = f / 1e9
    ax.plot(g, 20 * np.log10(np.abs(bare.s[:, 1, 0])), "C0", label="|S21|, no pads")
    ax.plot(g, 20 * np.log10(np.abs(padded.s[:, 1, 0])), "C0--", label="|S21|, 200 fF pad C each end")
    ax.plot(g, 20 * np.log10(np.abs(bare.s[:, 0, 0])), "C1", label="|S11|, no pads")
    ax.plot(g, 20 * np.log10(np.abs(padded.s[:, 0, 0])), "C1--", label="|S11|, 200 fF pad C each end")
    ax.axvline(1.0, color="0.6", lw=0.8)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("dB")
    ax.set_xlim(0, 10)
    ax.set_ylim(-30, 0)
    ax.grid(True, lw=0.4)
    ax.legend(fontsize=8, loc="lower left")
    ax.set_title("chan_12mm ladder, ngspice .ac, schematic", fontsize=10)
    fig.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return path


def plot_stress_loss(path: Path = ROOT / "doc" / "img" / "channel_stress_loss.png"):
    """|S21| to 10 GHz of the lane's line (chan_12mm) and the stress line (chan_stress), each in
    50 ohm with no pads, from ngspice .ac of the two netlists (``sparams_ngspice``)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.arange(1, 401) * 25e6
    g = f / 1e9
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=90)
    for spice, sub, style in ((CHAN_SPICE, CHAN_SUBCKT, "C0"), (STRESS_SPICE, STRESS_SUBCKT, "C3")):
        ntwk = sparams_ngspice(f, spice, sub)
        dc = -20 * np.log10(abs(dc_gain_ngspice(spice, sub)))
        lbl = (f"{sub}: {dc:.2f} / {loss_db_at(ntwk, 1e9):.2f} / {loss_db_at(ntwk, 2e9):.2f} dB"
               " at DC / 1 / 2 GHz")
        ax.plot(g, 20 * np.log10(np.abs(ntwk.s[:, 1, 0])), style, label=lbl)
    ax.axvline(1.0, color="0.6", lw=0.8)
    ax.axvline(2.0, color="0.8", lw=0.8)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("|S21| (dB), 50 ohm, no pads")
    ax.set_xlim(0, 10)
    ax.set_ylim(-14, 0)
    ax.grid(True, lw=0.4)
    ax.legend(fontsize=8, loc="lower left")
    ax.set_title("lane and stress channels, ngspice .ac of the ladders, schematic "
                 "(python3 -m tobra.channel stress-plot)", fontsize=8)
    fig.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=90)
    plt.close(fig)
    return path


def channel_loss_1g_db() -> float:
    """|S21| at 1 GHz of spice/pkg/chan_12mm.spice in 50 ohm, from ngspice .ac (positive dB)."""
    f = np.arange(1, 41) * 50e6
    return loss_db_at(sparams_ngspice(f), 1e9)


def main(argv):
    if argv[:1] == ["design"]:
        print_design()
    elif argv[:1] == ["stress-design"]:
        print_stress_design()
    elif argv[:1] == ["stress-plot"]:
        print(plot_stress_loss())
    elif argv[:1] == ["stress"]:
        f = np.arange(1, 201) * 50e6
        ntwk = sparams_ngspice(f, STRESS_SPICE, STRESS_SUBCKT)
        print(f"loss_dc_db = {-20 * np.log10(abs(dc_gain_ngspice(STRESS_SPICE, STRESS_SUBCKT))):.3f}")
        for fg in (1e9, 2e9, 5e9, 10e9):
            print(f"loss_{fg/1e9:g}g_db = {loss_db_at(ntwk, fg):.3f}")
        print(f"rl_1g_db = {loss_db_at(ntwk, 1e9, 0, 0):.3f}")
    elif argv[:1] == ["plot"]:
        print(plot_channel_loss())
    else:
        f = np.arange(1, 201) * 50e6
        ntwk = sparams_ngspice(f)
        for fg in (1e9, 2e9, 5e9, 10e9):
            print(f"loss_{fg/1e9:g}g_db = {loss_db_at(ntwk, fg):.3f}")
        print(f"rl_1g_db = {loss_db_at(ntwk, 1e9, 0, 0):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
