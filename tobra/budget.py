"""Link budget of one Tobra bit: launch, droop, channel, pad reflections, offset and skew.

Prints the table of architecture.md "Budgets" with numbers computed here, beside the plan's and
beside the driver bench's measured droop and mid-UI launch (review R10):

    python3 -m tobra.budget --txdrv-log build/signoff/tobra.sim.txdrv/spec/txdrv/tt/run.log
    python3 -m tobra.budget --meas-droop-mv 40.1 --meas-launch-mv 113.2
    python3 -m tobra.budget --no-meas          (before the driver bench exists; says so)
    python3 -m tobra.budget --txdrv-log ... --lane-log build/.../lane/tt/command.log   (D5 line)

A measured input that is asked for and is missing or does not parse ends the run with exit 2.

The equations (each function's docstring has its own):

* launch at t = 0+:     V0 = vgrs Z0 / (Z0 + R_out)                   (R_out = Rs + switches)
* cap droop in one UI:  dV_cap = I UI / C_fly,  I = V0 / Z0           (linear, the plan's form)
* line droop:           dV_line = dV_cap Z0 / (Z0 + R_out)
* mid-UI launch:        V_mid = V0 - dV_line / 2
* pad reflection:       Gamma = (Z_L - Z0) / (Z_L + Z0),  Z_L = R_term || 1 / (j w C_pad)
* pulse response p(t):  the pad voltage for one UI of EMF vgrs e^(-t/tau), tau = (R_out + Z0) C_fly,
                        through R_out, the TX pad C, the ladder's ngspice S-parameters, the RX pad C
                        and R_term (ABCD cascade, IFFT as in tobra/channel.py)
* eye (peak distortion): EH(t) = 2 (p(t) - sum_{k != 0} |p(t + k UI)|), eye height = max EH,
                        eye width = the span of t with EH(t) > 0
* at the slicer:        EH_slicer = EH - 2 (|offset after trim| + |eye centre - quiet line|),
                        EW_slicer = EW - 2 (deskew step / 2) - duty-cycle error
"""
from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

UI_S = 500e-12
Z0_OHM = 50.0
EDGE_S = 30e-12              # launch edge (grs_predrv break-before-make and switch edges)


class BudgetError(RuntimeError):
    """A measured input is missing or garbled."""


@dataclass
class Corner:
    """The budget's corner: the plan's figures (architecture.md, review R9, R10)."""
    name: str
    vgrs_v: float            # 0.25 V +-5% with the supply
    r_out_ohm: float         # Rs + switches: 50 ohm at tt, 62 ohm at ss_hot (R9)
    c_fly_f: float           # 30 pF, cap corners +-11%
    r_term_ohm: float        # 50 ohm, spread +21/-17% (R9)
    c_pad_tx_f: float        # pad_esd 200 fF
    c_pad_rx_f: float        # total at the RX pad: 280 fF typ, <= 330 fF worst
    offset_mv: float         # pad-referred residual offset after trim: 2 / 4 mV
    deskew_step_ps: float    # 18 / 28 ps: residual skew is half a step
    duty_err_ps: float       # sampling-clock duty-cycle error 10 / 20 ps
    asym_mv: float = 0.0     # eye centre off the quiet-line trim point: send-1 / send-0
                             # asymmetry and rx_ls's bias into the termination, an offset after
                             # trim of its own (review D5): 10 / 15 mV


TYPICAL = Corner("typical", 0.25, 50.0, 30e-12, 50.0, 200e-15, 280e-15, 2.0, 18.0, 10.0, 10.0)
# worst: every item at its own worst at once (low vgrs, high R_out, low C_fly, low R_term, the
# largest RX pad C, the plan's worst offset, step and duty error): a bound, not one physical corner
WORST = Corner("worst", 0.25 * 0.95, 62.0, 30e-12 * 0.89, 50.0 * 0.83, 200e-15, 330e-15,
               4.0, 28.0, 20.0, 15.0)

PLAN = {  # architecture.md "Budgets": (typical, worst)
    "launch_mid_mv": (115, 95),
    "isi_mv": (30, 35),
    "eye_height_mv": (140, 100),
    "eye_width_ui": (0.80, 0.65),
    "offset_mv": (2, 4),
    "asym_mv": (10, 15),
    "droop_mv": (42, None),
}


# --- launch and droop ---------------------------------------------------------------------

def launch_v(vgrs_v, r_out_ohm, z0_ohm=Z0_OHM):
    """Line voltage at t = 0+: V0 = vgrs Z0 / (Z0 + R_out); vgrs / 2 when R_out = Z0."""
    return vgrs_v * z0_ohm / (z0_ohm + r_out_ohm)


def droop_cap_v(current_a, ui_s, c_fly_f):
    """Droop of the flying cap over one UI, linear: dV = I UI / C (2.5 mA x 500 ps / 30 pF = 41.7 mV)."""
    return current_a * ui_s / c_fly_f


def launch_mid_v(vgrs_v, r_out_ohm, c_fly_f, ui_s=UI_S, z0_ohm=Z0_OHM):
    """Mid-UI launch: V_mid = V0 - dV_line / 2, dV_line = dV_cap Z0 / (Z0 + R_out), I = V0 / Z0.

    Returns (V_mid, dV_cap, V0)."""
    v0 = launch_v(vgrs_v, r_out_ohm, z0_ohm)
    dcap = droop_cap_v(v0 / z0_ohm, ui_s, c_fly_f)
    return v0 - dcap * z0_ohm / (z0_ohm + r_out_ohm) / 2, dcap, v0


def pad_gamma(f_hz, c_pad_f, r_term_ohm=Z0_OHM, z0_ohm=Z0_OHM):
    """Reflection coefficient of R_term || C_pad seen from a Z0 line: (Z_L - Z0) / (Z_L + Z0)."""
    zl = 1 / (1 / r_term_ohm + 1j * 2 * np.pi * f_hz * c_pad_f)
    return (zl - z0_ohm) / (zl + z0_ohm)


# --- pulse response and eye ---------------------------------------------------------------

def launch_spectrum(f_hz, vgrs_v, tau_s, ui_s=UI_S, edge_s=EDGE_S):
    """Spectrum of one UI of EMF vgrs e^(-t/tau) (the flying cap discharging), edges of edge_s:
    V(f) = vgrs (1 - e^(-(1/tau + j w) UI)) / (1/tau + j w) x sinc(f edge) e^(-j pi f edge)."""
    f = np.asarray(f_hz, dtype=float)
    s = 1 / tau_s + 1j * 2 * np.pi * f
    return (vgrs_v * (1 - np.exp(-s * ui_s)) / s * np.sinc(f * edge_s)
            * np.exp(-1j * np.pi * f * edge_s))


def link_transfer(abcd_chan, f_hz, corner: Corner):
    """V_pad_rx / V_emf: R_out, TX pad C, channel ABCD, RX pad C, R_term.

    With the cascade's ABCD, V_L / V_S = Z_L / (A Z_L + B + C Z_S Z_L + D Z_S)."""
    f = np.asarray(f_hz, dtype=float)
    n = len(f)
    w = 2 * np.pi * f

    def shunt(c):
        m = np.zeros((n, 2, 2), complex)
        m[:, 0, 0] = m[:, 1, 1] = 1
        m[:, 1, 0] = 1j * w * c
        return m

    m = shunt(corner.c_pad_tx_f) @ abcd_chan @ shunt(corner.c_pad_rx_f)
    zs, zl = corner.r_out_ohm, corner.r_term_ohm
    a, b, c, d = m[:, 0, 0], m[:, 0, 1], m[:, 1, 0], m[:, 1, 1]
    return zl / (a * zl + b + c * zs * zl + d * zs)


def channel_abcd(f_step_hz=20e6, n_points=2000):
    """ABCD of chan_12mm from ngspice: S-parameters (tobra.channel) on f_step .. n f_step and the
    DC point, where the ladder is its series resistance R_dc = 2 Z0 (1 / S21_dc - 1).
    Returns (f including 0, abcd (n+1, 2, 2), S21 at 1 GHz)."""
    from skrf.network import s2a
    from tobra import channel

    f = np.arange(1, n_points + 1) * f_step_hz
    net = channel.sparams_ngspice(f)
    s21_dc = channel.dc_gain_ngspice()
    if not 0 < s21_dc <= 1:
        raise BudgetError(f"channel DC gain {s21_dc} out of range")
    abcd = np.empty((n_points + 1, 2, 2), complex)
    abcd[0] = [[1, 2 * Z0_OHM * (1 / s21_dc - 1)], [0, 1]]
    abcd[1:] = s2a(net.s, Z0_OHM)
    return np.r_[0.0, f], abcd, net


def pulse_response(f_all, abcd, corner: Corner, dt_s=1e-12, with_pads=True):
    """RX pad voltage for one UI of +vgrs from the flying cap (IFFT; raised-cosine window to
    f_max as in tobra.channel.pulse_response_ifft). Returns (t_s, v)."""
    c = corner if with_pads else Corner(**{**corner.__dict__, "c_pad_tx_f": 0.0, "c_pad_rx_f": 0.0})
    df = f_all[1]
    n_fft = int(round(1 / (df * dt_s)))
    n_half = n_fft // 2 + 1
    tau = (corner.r_out_ohm + Z0_OHM) * corner.c_fly_f
    h = link_transfer(abcd, f_all, c) * launch_spectrum(f_all, corner.vgrs_v, tau)
    h *= np.cos(np.pi * f_all / (2 * f_all[-1])) ** 2
    spec = np.zeros(n_half, complex)
    spec[: len(f_all)] = h
    v = np.fft.irfft(spec, n=n_fft) / dt_s
    return np.arange(n_fft) * dt_s, v


def eye_peak_distortion(t_s, v, ui_s=UI_S, n_post=40, n_pre=2):
    """Worst-case eye of a pulse response p(t) (symmetric NRZ, threshold 0).

    EH(t) = 2 (p(t) - sum_{k != 0} |p(t + k UI)|) over one UI of sampling phases around the
    peak; eye height = max EH (mV), eye width = the span of phases with EH > 0 (UI), ISI = the
    sum at the best phase (mV), main cursor (mV). The record is taken as periodic (an IFFT's)."""
    dt = t_s[1] - t_s[0]
    nui = int(round(ui_s / dt))
    ipk = int(np.argmax(v))
    phases = np.arange(ipk - nui // 2, ipk + nui // 2) % len(v)
    if (n_pre + n_post + 2) * nui >= len(v):
        raise BudgetError("pulse response record too short for the cursors asked for")
    ks = np.array([k for k in range(-n_pre, n_post + 1) if k != 0])
    # the IFFT record is periodic: a pre-cursor before t = 0 is at the end of the record
    isi = np.array([np.abs(np.take(v, i + ks * nui, mode="wrap")).sum() for i in phases])
    eh = 2 * (v[phases] - isi)
    best = int(np.argmax(eh))
    open_ = eh > 0
    width = open_.sum() * dt / ui_s if open_.any() else 0.0
    return {"eye_height_mv": float(eh[best] * 1e3), "eye_width_ui": float(width),
            "isi_mv": float(isi[best] * 1e3), "main_mv": float(v[phases][best] * 1e3)}


# --- measured inputs ----------------------------------------------------------------------

def parse_number(name, text):
    try:
        x = float(text)
    except ValueError as exc:
        raise BudgetError(f"{name}: {text!r} is not a number") from exc
    if not math.isfinite(x):
        raise BudgetError(f"{name}: {text!r} is not finite")
    return x


def read_figures(path, names, what):
    """The figures ``names`` from a bench's run log (lines 'name = value'; the last wins).

    A missing file, a missing figure or a value that is not a finite number raises BudgetError."""
    p = Path(path)
    if not p.is_file():
        raise BudgetError(f"{what} log {p} not found")
    found = {}
    pat = re.compile(r"^\s*(" + "|".join(map(re.escape, names)) + r")\s*=\s*(\S+)\s*$")
    for line in p.read_text(errors="replace").splitlines():
        m = pat.match(line)
        if m:
            found[m.group(1)] = parse_number(m.group(1), m.group(2))
    for name in names:
        if name not in found:
            raise BudgetError(f"{p}: no '{name} = ...' line")
    return found


def read_txdrv_log(path):
    """droop_mv and launch_mid_mv from a txdrv run log."""
    return read_figures(path, ("droop_mv", "launch_mid_mv"), "txdrv")


def read_lane_log(path):
    """From a lane run log: the eye at the RX pad and its centre against the quiet line (D5).
    asym_mv is the centre's magnitude: an offset after trim whichever its sign."""
    f = read_figures(path, ("eye_height_mv", "eye_width_ui", "eye_centre_mv"), "lane")
    return {"eye_height_mv": f["eye_height_mv"], "eye_width_ui": f["eye_width_ui"],
            "asym_mv": abs(f["eye_centre_mv"])}


# --- the table ----------------------------------------------------------------------------

def compute(corner: Corner, chan):
    """All budget figures at one corner; chan = channel_abcd()."""
    f_all, abcd, net = chan
    vmid, dcap, v0 = launch_mid_v(corner.vgrs_v, corner.r_out_ohm, corner.c_fly_f)
    t, v = pulse_response(f_all, abcd, corner)
    eye = eye_peak_distortion(t, v)
    t0, v0p = pulse_response(f_all, abcd, corner, with_pads=False)
    eye0 = eye_peak_distortion(t0, v0p)
    from tobra import channel
    return {
        "launch_0_mv": v0 * 1e3,
        "droop_mv": dcap * 1e3,
        "launch_mid_mv": vmid * 1e3,
        "loss_1g_db": channel.loss_db_at(net, 1e9),
        "gamma_tx_1g": float(abs(pad_gamma(1e9, corner.c_pad_tx_f, corner.r_out_ohm))),
        "gamma_rx_1g": float(abs(pad_gamma(1e9, corner.c_pad_rx_f, corner.r_term_ohm))),
        "gamma_rx_2g": float(abs(pad_gamma(2e9, corner.c_pad_rx_f, corner.r_term_ohm))),
        "rl_rx_2g_db": float(-20 * np.log10(abs(pad_gamma(2e9, corner.c_pad_rx_f, corner.r_term_ohm)))),
        "isi_mv": eye["isi_mv"],
        "isi_pads_mv": eye["isi_mv"] - eye0["isi_mv"],
        "main_mv": eye["main_mv"],
        "eye_height_mv": eye["eye_height_mv"],
        "eye_width_ui": eye["eye_width_ui"],
        "offset_mv": corner.offset_mv,
        "asym_mv": corner.asym_mv,
        "skew_resid_ps": corner.deskew_step_ps / 2,
        "eye_height_slicer_mv": eye["eye_height_mv"] - 2 * (corner.offset_mv + corner.asym_mv),
        "eye_width_slicer_ui": eye["eye_width_ui"]
        - (corner.deskew_step_ps + corner.duty_err_ps) * 1e-12 / UI_S,
    }


ROWS = [  # key, label, format
    ("launch_0_mv", "launch at t=0+ (mV)", "{:.1f}"),
    ("droop_mv", "cap droop, I x UI / C_fly (mV)", "{:.1f}"),
    ("launch_mid_mv", "launch amplitude, mid-UI (mV)", "{:.1f}"),
    ("loss_1g_db", "channel loss at 1 GHz, ladder (dB)", "{:.2f}"),
    ("gamma_tx_1g", "TX pad reflection magnitude at 1 GHz (R_out, 200 fF)", "{:.3f}"),
    ("gamma_rx_1g", "RX pad reflection magnitude at 1 GHz (R_term, pad C)", "{:.3f}"),
    ("rl_rx_2g_db", "RX pad return loss at 2 GHz, R_term and pad C (dB)", "{:.1f}"),
    ("main_mv", "main cursor at RX pad (mV)", "{:.1f}"),
    ("isi_mv", "ISI of the line + reflections (mV)", "{:.1f}"),
    ("isi_pads_mv", "ISI change from the pad C (mV)", "{:.1f}"),
    ("eye_height_mv", "eye height at RX pad (mV)", "{:.1f}"),
    ("eye_width_ui", "eye width at RX pad (UI)", "{:.3f}"),
    ("offset_mv", "residual offset after trim (mV)", "{:.1f}"),
    ("asym_mv", "eye centre off the quiet-line trim point, an offset after trim (mV, D5)", "{:.1f}"),
    ("skew_resid_ps", "residual skew, half a deskew step (ps)", "{:.1f}"),
    ("eye_height_slicer_mv", "eye height less 2 x (offset + centre) (mV)", "{:.1f}"),
    ("eye_width_slicer_ui", "eye width less skew and duty (UI)", "{:.3f}"),
]


def format_table(typ, worst, meas=None, lane=None):
    """Markdown table: computed typical and worst, the plan's, the driver bench's and the
    lane's (both measured at tt, schematic)."""
    lines = ["| item | typical | worst | plan typical | plan worst | txdrv measured (tt) "
             "| lane measured (tt) |",
             "|---|---|---|---|---|---|---|"]
    for key, label, fmt in ROWS:
        plan = PLAN.get(key, (None, None))
        cells = []
        for src in (meas, lane):
            m = None if src is None else src.get(key)
            cells.append("" if m is None else fmt.format(m))
        pt = "" if plan[0] is None else str(plan[0])
        pw = "" if plan[1] is None else str(plan[1])
        lines.append(f"| {label} | {fmt.format(typ[key])} | {fmt.format(worst[key])} | {pt} | {pw} "
                     f"| {cells[0]} | {cells[1]} |")
    return "\n".join(lines)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m tobra.budget", description=__doc__.split("\n")[0])
    ap.add_argument("--txdrv-log", help="signoff run log of bench txdrv (tt)")
    ap.add_argument("--meas-droop-mv", type=float, help="driver bench: cap droop over a UI (mV)")
    ap.add_argument("--meas-launch-mv", type=float, help="driver bench: mid-UI launch (mV)")
    ap.add_argument("--lane-log", help="signoff run log of bench lane (tt): the eye at the pad and "
                    "its centre against the quiet line (review D5)")
    ap.add_argument("--no-meas", action="store_true",
                    help="print without the driver bench's figures (says so)")
    args = ap.parse_args(argv)
    try:
        meas = None
        if args.txdrv_log:
            if args.meas_droop_mv is not None or args.meas_launch_mv is not None:
                raise BudgetError("give either --txdrv-log or the --meas-* options, not both")
            meas = read_txdrv_log(args.txdrv_log)
        elif args.meas_droop_mv is not None or args.meas_launch_mv is not None:
            if args.meas_droop_mv is None or args.meas_launch_mv is None:
                raise BudgetError("--meas-droop-mv and --meas-launch-mv go together")
            meas = {"droop_mv": parse_number("droop_mv", repr(args.meas_droop_mv)),
                    "launch_mid_mv": parse_number("launch_mid_mv", repr(args.meas_launch_mv))}
        elif not args.no_meas:
            raise BudgetError("no driver bench figures: give --txdrv-log, the --meas-* options "
                              "or --no-meas")
        lane = read_lane_log(args.lane_log) if args.lane_log else None
        chan = channel_abcd()
        typ, worst = compute(TYPICAL, chan), compute(WORST, chan)
    except BudgetError as exc:
        print(f"budget: {exc}", file=sys.stderr)
        return 2
    print("Tobra link budget (tobra/budget.py): channel from ngspice .ac of spice/pkg/chan_12mm.spice"
          " (schematic); the rest computed from the plan's figures.")
    print(format_table(typ, worst, meas, lane))
    if lane is None:
        print("lane measured: not given (no --lane-log)")
    if meas is None:
        print("txdrv measured: not given (--no-meas)")
    else:
        for k in ("droop_mv", "launch_mid_mv"):
            print(f"{k}: budget {typ[k]:.1f} mV, txdrv {meas[k]:.1f} mV, "
                  f"difference {meas[k] - typ[k]:+.1f} mV")
    for tag, r in (("typ", typ), ("worst", worst)):
        print(f"eye_height_{tag}_mv = {r['eye_height_mv']:.2f}")
        print(f"eye_width_{tag}_ui = {r['eye_width_ui']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
