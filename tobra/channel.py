"""The 12 mm package channel: ladder design, S-parameters and pulse response from ngspice.

The channel ``chan_12mm`` (spice/pkg/chan_12mm.spice) is an RLGC ladder of ``N_SECTIONS``
symmetric pi sections. Per unit length (totals over the 12 mm line):

    Z(f) = R_dc + j w L_ext + sum_k  R_k || j w L_k            (series: conductor)
    Y(f) = j w C_ext + sum_k  1 / (1/G_k + 1/(j w C_k))         (shunt: dielectric)

Each series rung R_k || L_k has the corner f_k = R_k / (2 pi L_k); together the rungs make
Re Z - R_dc ~ R_s * sqrt(f / 1 GHz) (skin effect) with its internal inductance. Each shunt
rung G_k in series with C_k has the corner f_k = G_k / (2 pi C_k); together
Re Y ~ G_1 * f / 1 GHz (dielectric loss). L_ext and C_ext are set so that the line's
inductance and capacitance at 1 GHz are L = Z0 * T and C = T / Z0 (50 ohm, T = 75 ps).

Functions here:

* ``fit_rungs`` / ``ladder_design``: the rung values and the loss split (run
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
DELAY_S = 75e-12          # 12 mm microstrip on an organic package, eps_eff ~3.5
N_SECTIONS = 24           # 3.1 ps a section: pi-section cutoff 1/(pi t) ~ 100 GHz, 10x above 10 GHz
LOSS_1G_DB = 4.0          # specification: |S21| at 1 GHz in a 50 ohm system, no pads
R_SKIN_1G_OHM = 15.0      # skin part of Re Z at 1 GHz; its internal inductance (~R/w) stays
                          # under half of Z0 T = 3.75 nH, so L_ext stays positive with margin
TAN_D_1G = 0.2            # dielectric G / (w C) at 1 GHz; its rungs' own capacitance stays
                          # under half of T / Z0 = 1.5 pF, so C_ext stays positive
# R_dc is what is left of the 4.0 dB at 1 GHz (ladder_design): ~33 ohm, a fine-line trace of
# 2.7 ohm/mm. A 75 ps line with 4 dB at 1 GHz needs R(1 GHz) ~ 2 w L: it is resistive.
FIT_BAND_HZ = (2e8, 1.2e10)   # the rungs follow sqrt(f) and f across this band


class ChannelError(RuntimeError):
    """ngspice failed, or its output is missing or garbled."""


# --------------------------------------------------------------------------------------------
# Ladder design (no simulator)
# --------------------------------------------------------------------------------------------

def fit_rungs(exponent: float, n_rungs: int = 4, band_hz=FIT_BAND_HZ):
    """Fit sum_k g_k x_k^2 / (1 + x_k^2), x_k = f / f_k, to (f / 1 GHz)^exponent.

    Each term is the real part of a rung: R_k || j w L_k (its resistance rises as f^2 below
    f_k = R_k / (2 pi L_k) and flattens to R_k above), or G_k in series with C_k (likewise for
    the conductance). Returns (g_k at unit target, f_k in Hz, worst relative error in the band).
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
    r_skin: np.ndarray     # R_k of the series R || L rungs
    l_skin: np.ndarray     # L_k = R_k / (2 pi f_k)
    c_ext: float
    g_diel: np.ndarray     # G_k of the shunt series G-C rungs (R = 1/G_k)
    c_diel: np.ndarray     # C_k = G_k / (2 pi f_k)

    def zy(self, f):
        """Series impedance Z(f) and shunt admittance Y(f) of the whole line."""
        w = 2 * np.pi * np.atleast_1d(f)[:, None]
        zr = (self.r_skin * 1j * w * self.l_skin / (self.r_skin + 1j * w * self.l_skin)).sum(1)
        yd = (1 / (1 / self.g_diel + 1 / (1j * w * self.c_diel))).sum(1)
        return self.r_dc + 1j * w[:, 0] * self.l_ext + zr, 1j * w[:, 0] * self.c_ext + yd


def ladder_from_split(r_dc, r_skin_1g, g_1g, delay_s=DELAY_S, z0=Z0_OHM):
    """Ladder with R_dc, skin resistance R_s at 1 GHz and dielectric conductance G at 1 GHz.

    L_ext = Z0 T - Im(Z_rungs(1 GHz)) / w1 and C_ext = T / Z0 - Im(Y_rungs(1 GHz)) / w1, so that
    sqrt(L/C) = Z0 and sqrt(L C) = T at 1 GHz.
    """
    gs, fs, _ = fit_rungs(0.5)
    gd, fd, _ = fit_rungs(1.0)
    r_k = r_skin_1g * gs
    l_k = r_k / (2 * np.pi * fs)
    g_k = g_1g * gd
    c_k = g_k / (2 * np.pi * fd)
    w1 = 2 * np.pi * 1e9
    zr1 = (r_k * 1j * w1 * l_k / (r_k + 1j * w1 * l_k)).sum()
    yd1 = (1 / (1 / g_k + 1 / (1j * w1 * c_k))).sum()
    l_ext = z0 * delay_s - zr1.imag / w1
    c_ext = delay_s / z0 - yd1.imag / w1
    if l_ext <= 0 or c_ext <= 0:
        raise ChannelError(f"loss split leaves no external L or C: {l_ext:.3g} H, {c_ext:.3g} F")
    return Ladder(r_dc, l_ext, r_k, l_k, c_ext, g_k, c_k)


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


def ladder_design(loss_1g_db=LOSS_1G_DB, r_skin_1g=R_SKIN_1G_OHM, tan_d_1g=TAN_D_1G):
    """Solve R_dc so that |S21(1 GHz)| = -loss_1g_db with the given skin R and tan_d at 1 GHz.

    G(1 GHz) = tan_d w1 C with C = T / Z0. Returns the Ladder.
    """
    from scipy.optimize import brentq

    g_1g = tan_d_1g * 2 * np.pi * 1e9 * DELAY_S / Z0_OHM

    def err(r_dc):
        lad = ladder_from_split(r_dc, r_skin_1g, g_1g)
        return -20 * np.log10(abs(ladder_sparams(lad, 1e9)[1][0])) - loss_1g_db

    return ladder_from_split(brentq(err, 0.0, 200.0), r_skin_1g, g_1g)


def print_design(n_sections=N_SECTIONS):
    """Print the per-section element values typed into spice/pkg/chan_12mm.spice."""
    lad = ladder_design()
    gs, fs, es = fit_rungs(0.5)
    gd, fd, ed = fit_rungs(1.0)
    n = n_sections
    w1 = 2 * np.pi * 1e9
    print(f"skin rungs fit sqrt(f) within {es*100:.2f}% over {FIT_BAND_HZ[0]/1e9:g}-{FIT_BAND_HZ[1]/1e9:g} GHz")
    print(f"dielectric rungs fit f within {ed*100:.2f}%")
    g1 = sum((1 / (1 / lad.g_diel + 1 / (1j * w1 * lad.c_diel))).real)
    print(f"G(1 GHz) = {g1*1e3:.3f} mS, tan_d(1 GHz) = {g1/(w1*DELAY_S/Z0_OHM):.3f}")
    print(f"totals: R_dc = {lad.r_dc:.4g} ohm, L_ext = {lad.l_ext*1e9:.4g} nH, C_ext = {lad.c_ext*1e12:.4g} pF")
    print(f"per section (n = {n}):")
    print(f"  R_dc  = {lad.r_dc/n:.5g} ohm")
    print(f"  L_ext = {lad.l_ext/n*1e12:.5g} pH")
    for r, l, fk in zip(lad.r_skin, lad.l_skin, fs):
        print(f"  skin rung  R = {r/n:.5g} ohm  L = {l/n*1e12:.5g} pH  (corner {fk/1e9:.4g} GHz)")
    print(f"  C_ext = {lad.c_ext/n*1e15:.5g} fF  (half-sections: {lad.c_ext/n/2*1e15:.5g} fF)")
    for g, c, fk in zip(lad.g_diel, lad.c_diel, fd):
        print(f"  diel rung  R = {n/g:.5g} ohm  C = {c/n*1e15:.5g} fF  half: R = {2*n/g:.5g} ohm C = "
              f"{c/n/2*1e15:.5g} fF  (corner {fk/1e9:.4g} GHz)")
    for f in (1e9, 2e9, 5e9, 10e9):
        s11, s21 = ladder_sparams(lad, f)
        _, s21p = ladder_sparams(lad, f, c_pad_f=200e-15)
        print(f"  {f/1e9:4.1f} GHz: loss {-20*np.log10(abs(s21[0])):.3f} dB, RL {-20*np.log10(abs(s11[0])):.2f} dB,"
              f" with 200 fF pads {-20*np.log10(abs(s21p[0])):.3f} dB")
    return lad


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


def channel_loss_1g_db() -> float:
    """|S21| at 1 GHz of spice/pkg/chan_12mm.spice in 50 ohm, from ngspice .ac (positive dB)."""
    f = np.arange(1, 41) * 50e6
    return loss_db_at(sparams_ngspice(f), 1e9)


def main(argv):
    if argv[:1] == ["design"]:
        print_design()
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
