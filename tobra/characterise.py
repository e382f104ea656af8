"""The real-number model's parameters at one corner, from short transistor runs of the lane.

Run inside the ``model`` and ``lane`` benches (signoff sets the corner: every deck includes
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, as tobra/lane.py does, and the lane's top level
spice/lane/lane.spice, so the model sees the lane's own wiring and loads). Both benches ask the same
question at a corner, so the first to ask simulates and leaves its answer in build/char/, under a
hash of every input (``inputs_key``); the other, waiting on its lock, reads it and says so. Three
decks, each on transistors (schematic) at the corner:

1. ``drv``: the data bit's grs_tx (pre-driver, flying-capacitor driver, TX pad) into chan_12mm and
   the RX front end (grs_rx and the wires to its slicers), ck1g running. The driver is idle (en = 0, line
   quiet) for the first ns: the RX pad's mean there is ``pad_quiet_v``. Then 20 UI of a fixed
   pattern (runs of 1 to 4 of both levels) on ev/od, into this load and, from a second grs_tx
   with the same inputs, into a kit resistor.
   The driver is taken as a Thevenin source behind R_out at its pad port: with the line current i
   (a 0 V probe between the TX pad and the line) and the pad voltage v, s(t) = v + R_out i. R_out
   comes from the two loads (``fit_rout``: the same source, discharged by each copy's own
   current); then in each UI k (from its clock edge plus the launch delay)
   s = V(b_k) exp(-(t - t_k) / tau), V(1) = V_1, V(0) = -V_0 (``fit_source``): ``drv_v1_v``,
   ``drv_v0_v``, ``drv_tau_s``, ``drv_rout_ohm``, ``drv_delay_s`` (TX ck1g 50% crossing to the
   source's 50% step).
2. ``fe``: the source behind R_out (a model element: the driver's switches have no .ac model,
   review R6), a TX pad as grs_tx has it (pad_esd and its 10 fF wire), chan_12mm, grs_rx, the
   data bit's two slicers on a bench clock pair. ``op``: ``pad_dc_v`` (rx_ls's bias current into
   the termination and the line). ``ac``: H = v(RX pad) / v(source), 25 MHz to 40 GHz, the channel
   fit's input (tobra.vfit: fitted to FIT_BAND_HZ, its pulse checked against the FFT of all);
   (vo - vr) / v(pad): ``fe_gain`` and ``fe_pole_hz`` (-3 dB). ``noise``
   (KLU off): the front end's noise at the slicer input over 1 MHz-40 GHz, pad-referred
   (``sl_noise_v``; a StrongARM's own sampled noise is not a .noise quantity and is not in it).
   Transients: the slicers' pad-referred thresholds at trim codes SL_CODES, by a search on pad
   levels set from the source (``threshold_search``); the sampling instant against the clock edge
   in pad time (``sl_tap_s``); the decision time against the overdrive, extrapolated to the
   metastability window ``sl_meta_v``.
3. ``ck``: the clock lane as the product starts it, in three runs. 3a: grs_tx with ev high and
   od low, chan_12mm, grs_rx, clk_rx (clk_amp, the spine with the other seven bits' loads,
   clk_div), and the data bit's first stages on the spine and on ck250 as its loads. SETTLE is
   high for T_SETTLE_S, then low (in the first runs clk_amp gave no clock at tt while it was
   high, so nothing is measured then). Then the delay code steps through CK_CODES, one slot
   each, and returns to code 0 for a final slot. 3b: dly_line alone on 3a's spine, played back
   from a low phase of the spine before the first slot on, its code stepped as in 3a: dly_line's
   table (``ck_dly_K``, rising edges, against code 0; a load on its outputs delays every code
   alike). 3c: one data bit's data_rx (dly_line with its two slicers, two deser4 and deser_ld)
   at code 0, its front end (grs_rx) on a quiet pad, on 3a's spine and ck250 over the final
   slot's last 3.3 to 4.5 ns (``settled_from``): the settled figures. ``ck_amp_s`` (TX ck1g
   rise to the next rise of clk_amp's clk: modulo the 1 ns period), ``ck_div_s`` (that rise to
   the RX ck250 rise after it), ``ck_path_s`` (ck_amp_s plus dly_line's code-0 delay with its
   loads, which may exceed a period), ``ck_spacing_s`` (CKd rise to CKdb rise), each but the
   last two with how far it moved since the first slot (the code-0 delay and the spacing on the
   bare line of 3b).

``ck_jitter_s`` is a stated assumption (CK_JITTER_S), not a measurement: ngspice's devices are
silent in transient.

A parameter that can't be measured fails the run (CharError, exit 1); nothing is printed from it.
Usage (signoff sets the environment): ``python -m tobra.characterise [--out FILE]``.
"""
from __future__ import annotations

import argparse
import fcntl
import hashlib
import json
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

from tobra import bits as tbits
from tobra import wave
from tobra.lane import (LANE_INCLUDES, ROOT, BenchError, Corner, Session, alter_code,
                        clock_pair, code_sources, figures, netlist_views, release, run_ngspice,
                        supplies, vgrs_rail)

UI_S = 500e-12
TCK_S = 1e-9
CK_RISE0_S = 0.5e-9            # first rising edge of every bench clock here
EDGE_S = 40e-12

# --- deck 1: driver ------------------------------------------------------------------------
T_EN_S = 1.1e-9                # driver leaves idle (en rises while ck1g is low)
T_DATA_S = 1.5e-9              # first data UI: the ck1g rise after en
LINE_BITS = (1, 1, 1, 0, 0, 0, 1, 1, 0, 1, 0, 1, 1, 1, 0, 0, 0, 0, 1, 0)
N_UI = len(LINE_BITS)          # runs of 1 to 4 of both levels: droop, ISI and transitions
QUIET_WIN_S = (0.3e-9, 1.0e-9) # RX pad mean with the driver idle (from the operating point)
FIT_START_S = 100e-12          # a UI's window opens this long after its step (switch edges and
                               # the TX pad's charging current, which the line probe does not see)
FIT_END_S = 80e-12             # and closes this long before the next (break-before-make starts)

# --- deck 2: front end ---------------------------------------------------------------------
AC_DF_HZ = 25e6
AC_N = 1600                    # 25 MHz .. 40 GHz, a uniform grid for the FFT check
SL_CODES = (0, 21, 42, 63)     # trim codes tabled (the model interpolates between them)
N_WARM = 1                     # decisions per slicer before the probed ones (kickback settles;
                               # with 2 the thresholds came within 0.003 mV and the tap 0.03 ps
                               # of these at tt, doc/failures.rst)
N_LEVELS = 12                  # step times of a tap pass
THR_SPAN0_V = 0.26             # first window for codes 0 and 63, about 0 V at the pad: the pads
                               # land ~7% wider than their targets
THR_SPAN1_V = 0.03             # first window for the middle codes, about their interpolation
                               # (code 21 lay 10 mV off the line at tt in the first run; 2.6 to
                               # 8.0 mV at the locked corners since)
THR_DONE_V = 3e-3              # the bracket of both slicers' decisions narrower than this ends
                               # the search: the threshold to +-1.5 mV, under a trim step (~2 mV
                               # at the pad)
THR_LEVELS_MAX = 16            # levels of a threshold pass over both slicers, at most: 16 take a
                               # 260 mV window to ~19 mV, and the next pass (10 levels) under
                               # THR_DONE_V: 15 decisions a slicer for codes 0 and 63 (12 + 4
                               # with 24, 7 + 6 with 14)
THR_STEP_V = 0.8 * THR_DONE_V  # a pass's levels this far apart when its window allows (the pads
                               # land up to ~7% wider than their targets)
THR_STAIR_V = 0.06             # a window wider than this is probed as a staircase from its low
                               # end, each decision one level above the one before: after a swing
                               # of ~160 mV the front end had not settled in the 400 ps lead (the
                               # even slicer at ff_cold decided 0 at +79.9 mV, 5 mV over its
                               # threshold, right after the odd slicer's -76 mV); narrower ones
                               # take alternate order (swings within the window, q toggling for
                               # the decision times)
THR_MAX_PASSES = 6             # passes that bracket, per code
THR_MAX_WIDEN = 4              # widenings a code: each moves a window that gave one
                               # decision past its edge at twice its width, so four take a
                               # middle code's 30 mV window 0.9 V out (0.26 V: 7.9 V), past any
                               # level the front end passes; a slicer that never flips there
                               # has no threshold
THR_MAX_OUTLIERS = 1           # decisions at a code (both slicers) that may disagree with the
                               # step fitting them best and be left out of the bracket, once
                               # its level is probed again and agrees: one level read wrong (a
                               # decision after a far level) no longer holds the bracket open;
                               # two or more are hysteresis or noise, and it holds them all
THR_TSTEP_S = 10e-12           # transient step of a threshold pass
THR_LEAD_S = 0.40e-9           # a level is set at the source this long before its decision and
                               # held to the other slicer's decision TCK_S / 2 later (the hold
                               # 100 ps at the source, ~170 ps at the pad, past the slicers'
                               # sampling instant). The front end settles a step with ~55 ps a
                               # time constant (vo - vr at tt, slicers extracted): with 250 ps
                               # (~170 ps at the pad) the even slicer, whose level follows the
                               # odd one's, decided a 730 mV step at its input 33 mV short
TAP_STEP_V = 0.010             # pad step either side of the threshold for the tap search
TAP_SPAN_S = (-250e-12, 100e-12)   # the first pass's span of the pad step against the clock:
                                     # at ss_hot with rx_ls extracted (3.1 GHz) the instant lies
                                     # before -120 ps, where the first span ended
TAP_LIMIT_S = (-600e-12, 250e-12)  # the farthest a step may go in pad time: earlier, it meets
                                     # the previous decision's return (330 ps after its clock);
                                     # later, its own hold (300 ps after the clock)
TAP_MAX_WIDEN = 2              # widenings of the tap span: each moves it past the edge that
                               # missed by its own width, so two from TAP_SPAN_S reach both
                               # limits of TAP_LIMIT_S; an instant beyond them is not a slicer's
TAP_MAX_PASSES = 3             # passes that bracket; each narrows the bracket ~10x
TAP_DONE_S = 4e-12             # a bracket narrower than this ends the tap search
TAP_TSTEP_S = 10e-12           # transient step of a tap pass, as the threshold passes': at tt
                               # sl_tap_s came 0.5 ps from its value at 5 ps (a bracket of
                               # TAP_DONE_S) in 62% of the CPU
T_META_S = 450e-12             # an odd decision must be in q 450 ps after CKdb's rise (the next
                               # CKd rise, less deser4's setup): the metastability deadline
NOISE_BAND_HZ = (1e6, 40e9)
FIT_BAND_HZ = 20e9             # the channel fit's band: to 40 GHz it needed 19-24 poles and
                               # still missed 3% at ff_cold (first runs); to 20 GHz 14 poles
                               # keep it within 1%. Above, the fit is not the line (it rises
                               # again past 30 GHz): the pulse check below covers that to 40 GHz
PULSE_MAX = 0.05               # the fit's closed-form pulse against the FFT of the samples, of
                               # its peak (the FFT's window alone put the bare ladder's pulse
                               # 2.3% off its ngspice transient in a scratch run to 40 GHz)

# --- deck 3: clock lane --------------------------------------------------------------------
CK_CODES = (0, 21, 42, 63)     # dly_line codes tabled
T_SETTLE_S = 6.0e-9            # SETTLE high from the start (clk_amp's fast-settle switch closed)
T_RST_RX_S = T_SETTLE_S + 0.25e-9   # clk_div and deser_ld reset released as SETTLE ends
T_SLOT0_S = T_SETTLE_S + 1.0e-9     # first code slot
T_SLOT_S = 3.5e-9              # a slot holds one code: its input edge is the first ck1g_rx rise
                               # whose fall before it comes 100 ps or more after the code switch
                               # (an edge half taken at the code before is ~16 ps off at ss_hot),
                               # so within 1.6 ns of the slot's start, and its answer up to
                               # 1.84 ns later for code 42 at ss_hot
T_SLOT63_S = 4.0e-9            # code 63's slot: its answer comes up to 2.3 ns later (ss_hot)
T_SLOT_END_S = 4.0e-9         # then code 0 again to the end: a slot of 4 ns holds a ck250 rise
T_CK_END_S = T_SLOT0_S + (len(CK_CODES) - 1) * T_SLOT_S + T_SLOT63_S + T_SLOT_END_S
CK_WIDEN_S = 1.0e-9            # a widening adds this to every code's slot: at ss_hot code
                               # 63's answer comes up to 2.3 ns after its input, itself up to
                               # 1.6 ns into the 4 ns slot, so each holds a code-63 delay 1 ns
                               # (~40%) longer
CK_MAX_WIDEN = 2               # two add 8 ns to the 25.5 ns deck (its CPU with it) and hold a
                               # line ~80% slower than ss_hot's: a line slower still is not the
                               # dly_line this table stands for (range <= 1.3 ns at 63 codes)
CK_WIN_S = 1.0e-9              # the figures: edges in the last window of the final code-0 slot
T_DATA_FROM_S = 4.6e-9         # the table's run (deck 3b) starts at the spine's first low
                               # phase after this, a code-0 delay or more before the first
                               # slot's input
CK_FIN_LEAD_S = 1.2e-9         # deck 3c starts 200 ps after the spine's last fall this long or
                               # more before the settled window, so that the line has run a
                               # whole period before the window's first input: at tt runs from
                               # 1.3, 2.3 and 4.3 ns before the window gave the settled code-0
                               # delay and spacing within 1 ps of each other and of the whole
                               # final slot's (scratch runs, doc/failures.rst)
CK_JITTER_S = 2e-12            # assumed, not measured: ~20 CMOS stages from clk_amp through
                               # dly_line at ~0.4 ps rms each, added in quadrature

CPU_BUDGET_S = 60.0            # R8: characterisation <= 1 CPU-min a corner (printed against)


class CharError(RuntimeError):
    """A parameter could not be measured: the run fails."""


class SlotError(CharError):
    """A delay code's answer came after its slot of the clock deck ended: the slots widen."""


def cpu_s() -> float:
    """CPU seconds so far of this process and its finished children (the ngspice runs)."""
    return sum(r.ru_utime + r.ru_stime for r in (resource.getrusage(resource.RUSAGE_CHILDREN),
                                                 resource.getrusage(resource.RUSAGE_SELF)))


def _header(c: Corner, title: str) -> str:
    return (f"* {title}\n* written by tobra/characterise.py at corner {c.name}; transistors "
            f"({netlist_views(c.netlist)}) with estimated wire loads\n.include {c.header}\n"
            f".include {c.netlist}\n"
            + LANE_INCLUDES)


CONTROL = """\
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
{options}
{body}
.endc
.end
"""

# RX side of the data bit: the front end and the wires to its two slicers; RX_SLICERS adds the
# slicers, their q outputs carrying deser4's input as in lane.py's trim deck.
RX_FRONT = """\
Xgrx pad_rx vo vr vdd_rx vesd 0 grs_rx
Cw_vo vo 0 22f $ ~109 um of met2, rx_ls to both slicers (rx_fe.tcl: trunk 18.7, branches 44.9 / 45.8 um; data_rx in lane.spice)
Cw_vr vr 0 14f $ ~72 um of met2, rx_ls to both slicers (rx_fe.tcl: trunk 18.8, branches 27.2 / 26.3 um; data_rx in lane.spice)"""
RX_SLICERS = RX_FRONT + """
Xsl_e vo vr ckd te0 te1 te2 te3 te4 te5 qe qeb vdd_rx 0 slicer
Xsl_o vo vr ckdb to0 to1 to2 to3 to4 to5 qo qob vdd_rx 0 slicer
Cw_qe qe 0 6f $ deser4 input and ~20 um of met1
Cw_qo qo 0 6f $ deser4 input and ~20 um of met1"""


# ============================================================================================
# Deck 1: the driver as a Thevenin source

def line_bits() -> np.ndarray:
    return np.array(LINE_BITS, dtype=int)


def ev_od_sources(b: np.ndarray) -> str:
    """ev and od from PWL sources behind 500 ohm (ser4's outputs), 40 ps edges. UI j starts at
    T_DATA_S + j UI on a ck1g rise (j even, ev) or fall (j odd, od); its level is set 400 ps
    before, while the other phase drives (ser4's contract: settled >= 150 ps before)."""
    out = []
    for name, par in (("ev", 0), ("od", 1)):
        pts = [(0.0, 0)]
        for j in range(par, len(b), 2):
            t = T_DATA_S + j * UI_S - 0.4e-9
            if b[j] != pts[-1][1]:
                pts += [(t, pts[-1][1]), (t + EDGE_S, int(b[j]))]
        txt = " ".join(f"{t:.5e} {'{vdd}' if v else '0'}" for t, v in pts)
        out.append(f"V{name} {name}_s 0 PWL({txt})\nR{name} {name}_s {name} 500")
    return "\n".join(out)


def driver_deck(c: Corner) -> str:
    t_end = T_DATA_S + N_UI * UI_S + 0.2e-9
    en = (f"Ven en_s 0 PWL(0 0 {T_EN_S:.4e} 0 {T_EN_S + EDGE_S:.4e} {{vdd}})\n"
          "Ren en_s en 1k")
    body = [f"tran 10p {t_end:.4e}",
            "wrdata drv.txt v(ck1g) v(pad_tx) i(vitx) v(padb) i(vitb) v(pad_rx)",
            f"meas tran quiet avg v(pad_rx) from={QUIET_WIN_S[0]:.4e} to={QUIET_WIN_S[1]:.4e}",
            'echo "pad_quiet = $&quiet"']
    return (_header(c, "characterise 1: grs_tx as a Thevenin source, the line quiet then data")
            + f"""
{supplies(("vdd_tx", "vdd_rx", "vesd"))}
{vgrs_rail("vgrs")}
{clock_pair("ck1g", TCK_S, CK_RISE0_S)}
{en}
{ev_od_sources(line_bits())}
Xgtx ev od ck1g ck1gb en pad_tx vgrs vdd_tx vesd 0 grs_tx
* 0 V probe: the line current, for the source's fit (s = v(pad_tx) + R_out i)
Vitx pad_tx pad_l 0
Xch pad_l pad_rx 0 chan_12mm
* a second driver with the same inputs into another load, a kit resistor of ~85 ohm (three
* segments as grs_driver's Rs is built): the two loads give R_out and the flying capacitance
XgtxB ev od ck1g ck1gb en padb vgrs vdd_tx vesd 0 grs_tx
VitB padb padb_l 0
XRlb padb_l 0 0 sky130_fd_pr__res_high_po W=5.73 L=3.2 m=3
* the RX side: the front end and its slicer wires (the two slicers, clocks held, were static
* loads there: without them v1, v0 and R_out within 0.05%, tau 0.2%, the quiet pad 0.003 mV
* at tt, and a third less CPU; doc/failures.rst)
{RX_FRONT}
""" + CONTROL.format(options="option klu method=gear", body="\n".join(body)))


def ui_windows(t, t_edge, n_ui, delay_s):
    """Sample indices of each UI's window (FIT_START_S after its step to FIT_END_S before the
    next) and the UI of each sample."""
    t0 = t_edge[:n_ui] + delay_s
    t1 = t_edge[1: n_ui + 1] + delay_s
    idx, k_of = [], []
    for k in range(n_ui):
        m = np.nonzero((t >= t0[k] + FIT_START_S) & (t <= t1[k] - FIT_END_S))[0]
        idx.append(m)
        k_of.append(np.full(len(m), k))
    idx, k_of = np.concatenate(idx), np.concatenate(k_of)
    if len(idx) < 10 * n_ui:
        raise CharError("too few samples in the UI windows (time step too coarse?)")
    return idx, k_of, t0


def charge(t, i) -> np.ndarray:
    """Charge delivered since t = 0 (trapezoid rule), C."""
    return np.concatenate([[0.0], np.cumsum(np.diff(t) * (i[1:] + i[:-1]) / 2)])


def launch_delay_guess(t, v, t_edge, b, ui_s=UI_S) -> float:
    """Launch delay from the pad's crossings of 0 V (the pad follows the source within a few
    ps): the delay d in [0, 1.6 UI), on a 1 ps grid, that puts every transition of the bits at
    t_edge[k] + d nearest a crossing of its own direction (the sum of the distances, each
    capped at UI/2, least). The pattern is not periodic, so one d fits all transitions (the
    launch took 360 ps at tt and ~500 ps at ss_hot in the first runs: either side of a UI)."""
    ups = wave.crossings(t, v, 0.0, rising=True)
    dns = wave.crossings(t, v, 0.0, rising=False)
    trans = [(t_edge[k], b[k] == 1) for k in range(1, len(b)) if b[k] != b[k - 1]]
    if not trans or not len(ups) or not len(dns):
        raise CharError("no launch transition found at the driver's pad")
    grid = np.arange(0.0, 1.6 * ui_s, 1e-12)
    score = np.zeros_like(grid)
    for te, rising in trans:
        x = ups if rising else dns
        dist = np.min(np.abs(x[None, :] - (te + grid)[:, None]), axis=1)
        score += np.minimum(dist, ui_s / 2)
    k = int(np.argmin(score))
    if score[k] / len(trans) > 0.1 * ui_s:
        raise CharError(f"no launch delay fits the pad's transitions (mean miss "
                        f"{score[k] / len(trans) * 1e12:.0f} ps)")
    return float(grid[k])


def fit_rout(t, v_a, i_a, v_b, i_b, t_edge, n_ui, delay_s) -> tuple[float, float]:
    """Output resistance and flying capacitance from two copies of the driver with the same
    inputs and different loads. Each UI's source is its capacitor, switched on with the same
    level in both copies and discharged by its own line current since: s = L_k - q_k / C, and
    v + R i = s. So v_a - v_b = -R (i_a - i_b) - (q_a - q_b) / C over the UIs' windows: a
    linear least-squares fit for R and 1/C. Returns (R ohm, C F); CharError when R or C is not
    positive."""
    t = np.asarray(t, dtype=float)
    idx, k_of, t0 = ui_windows(t, np.asarray(t_edge, dtype=float), n_ui, delay_s)
    qa, qb = charge(t, np.asarray(i_a)), charge(t, np.asarray(i_b))
    dq = (qa[idx] - np.interp(t0[k_of], t, qa)) - (qb[idx] - np.interp(t0[k_of], t, qb))
    di = np.asarray(i_a)[idx] - np.asarray(i_b)[idx]
    dv = np.asarray(v_a)[idx] - np.asarray(v_b)[idx]
    (r, inv_c), *_ = np.linalg.lstsq(np.column_stack([-di, -dq]), dv, rcond=None)
    if not (r > 0 and inv_c > 0):
        raise CharError(f"two-load fit: R = {r:.4g} ohm, 1/C = {inv_c:.4g} /F: not a driver")
    return float(r), float(1 / inv_c)


def fit_source(t, v, i, t_edge, b, r_out, ui_s=UI_S) -> dict:
    """The driver's source at its pad port, s = v + R_out i, as the model has it: in UI k,
    s = L_k exp(-(t - t_k) / tau), L_k = V_1 for a 1 and -V_0 for a 0, t_k = t_edge[k] + delay.

    For a given tau the levels are a linear least-squares fit over the UIs' windows; tau is a
    bounded scalar search. The delay is the mean time, after the clock crossing, at which s
    passes halfway from the previous UI's drooped level to the new one (transitions only), from
    v's zero crossing as the first guess; three rounds. Returns v1, v0, tau, delay, rms (V).
    Raises CharError when the result is not a driver (levels or tau out of range, a poor fit).
    """
    from scipy.optimize import minimize_scalar

    t, v, i = (np.asarray(x, dtype=float) for x in (t, v, i))
    t_edge = np.asarray(t_edge, dtype=float)
    b = np.asarray(b, dtype=int)
    if len(t_edge) < len(b) + 1:
        raise CharError(f"{len(t_edge)} clock edges for {len(b)} UI (need one more)")
    if not (np.any(b == 1) and np.any(b == 0)) or not np.any(np.diff(b) != 0):
        raise CharError("the bits need both levels and transitions")
    delay_s = launch_delay_guess(t, v, t_edge, b, ui_s)
    s_full = v + r_out * i
    res = {}
    for _ in range(3):
        idx, k_of, t0 = ui_windows(t, t_edge, len(b), delay_s)
        s, bb, age = s_full[idx], b[k_of], t[idx] - t0[k_of]

        def expo(log_tau):
            e = np.exp(-age / np.exp(log_tau))
            m = np.column_stack([bb * e, -(1 - bb) * e])
            x, *_ = np.linalg.lstsq(m, s, rcond=None)
            return x, float(np.sqrt(np.mean((m @ x - s) ** 2)))

        opt = minimize_scalar(lambda lt: expo(lt)[1], bounds=(np.log(50e-12), np.log(200e-9)),
                              method="bounded", options={"xatol": 1e-4})
        (v1, v0), rms = expo(opt.x)
        tau = float(np.exp(opt.x))
        res = {"v1": float(v1), "v0": float(v0), "tau": tau, "rms": rms}
        dl = []
        for k in range(1, len(b)):
            if b[k] == b[k - 1]:
                continue
            prev = (v1 if b[k - 1] else -v0) * np.exp(-ui_s / tau)
            new = v1 if b[k] else -v0
            xs = wave.crossings(t, s_full, (prev + new) / 2, rising=bool(b[k]))
            xs = xs[np.abs(xs - (t_edge[k] + delay_s)) < 0.3 * ui_s]
            if len(xs):
                dl.append(xs[0] - t_edge[k])
        if not dl:
            raise CharError("the reconstructed source has no step at any transition")
        delay_s = float(np.mean(dl))
    res["delay"] = delay_s
    if not (0.02 < res["v1"] < 0.5 and 0.02 < res["v0"] < 0.5):
        raise CharError(f"driver levels {res['v1']:.4g} / {res['v0']:.4g} V are not a GRS launch")
    if not 60e-12 < res["tau"] < 190e-9:
        raise CharError(f"droop time constant {res['tau']:.4g} s at its search bound")
    if res["rms"] > 0.1 * min(res["v1"], res["v0"]):
        raise CharError(f"source fit rms {res['rms'] * 1e3:.2f} mV: the source is not one")
    return res


def driver(c: Corner) -> dict:
    log = run_ngspice(driver_deck(c), c.workdir / "char_drv.sp")
    figs = figures(log)
    if "pad_quiet" not in figs:
        raise CharError("drv: the quiet pad level was not measured")
    w = wave.read_wrdata(c.workdir / "drv.txt")
    t = w["time"]
    ck = w["v(ck1g)"]
    up = wave.crossings(t, ck, c.vdd / 2, rising=True)
    dn = wave.crossings(t, ck, c.vdd / 2, rising=False)
    edges = np.sort(np.concatenate([up, dn]))
    edges = edges[edges > T_DATA_S - 0.2e-9]
    if len(edges) < N_UI + 1 or abs(edges[0] - T_DATA_S) > 0.1e-9:
        raise CharError("drv: the bench ck1g does not cross where the data UIs start")
    edges = edges[: N_UI + 1]
    d0 = launch_delay_guess(t, w["v(pad_tx)"], edges, line_bits())
    r_out, c_fly = fit_rout(t, w["v(pad_tx)"], w["i(vitx)"], w["v(padb)"], w["i(vitb)"], edges,
                            N_UI, d0)
    if not 5 < r_out < 500:
        raise CharError(f"driver output resistance {r_out:.4g} ohm out of range")
    fit = fit_source(t, w["v(pad_tx)"], w["i(vitx)"], edges, line_bits(), r_out)
    fit.update({"r_out": r_out, "c_fly": c_fly, "pad_quiet": figs["pad_quiet"]})
    return fit


# ============================================================================================
# Deck 2: front end (op, ac, noise, slicer thresholds)

def fe_deck(c: Corner, r_out: float) -> str:
    return (_header(c, "characterise 2: channel and RX front end: op, ac, noise, slicer thresholds")
            + f"""
{supplies(("vdd_rx", "vesd"))}
* the driver as the model has it: its Thevenin source behind its fitted output resistance
* (deck 1), a model element and not a device; the pad levels for the threshold search are set
* through it by alter
Vsrc src 0 dc 0 ac 1 PWL(0 0 1n 0)
Rout src pad_tx {r_out:.6g}
* the TX pad as grs_tx has it
Cw_txw pad_tx 0 10f $ driver to pad, ~50 um of met3 at 0.2 fF/um
Xpadt pad_tx vesd 0 pad_esd
Xch pad_tx pad_rx 0 chan_12mm
{clock_pair("ckd", TCK_S, CK_RISE0_S)}
{code_sources("te", 0)}
{code_sources("to", 63)}
{RX_SLICERS}
""" + CONTROL.format(options="", body="echo loaded"))


def read_ac(path: Path, n: int | None) -> dict:
    """An ac wrdata file of real/imag pairs written with wr_vecnames: frequency and complex
    columns by name."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as exc:
        raise CharError(f"{path}: no ac data ({exc})") from exc
    names = lines[0].split()
    rows = [ln.split() for ln in lines[1:] if ln.strip()]
    try:
        data = np.array(rows, dtype=float)
    except ValueError as exc:
        raise CharError(f"{path}: garbled ac data ({exc})") from exc
    if data.ndim != 2 or data.shape[1] != len(names) or (n and data.shape[0] != n) or not len(data):
        raise CharError(f"{path}: {data.shape} values for {len(names)} names, {n} points")
    if not np.all(np.isfinite(data)):
        raise CharError(f"{path}: non-finite ac values")
    return {nm: data[:, k] for k, nm in enumerate(names)}


def front_end_ac(c: Corner, ng: Session) -> dict:
    """op: pad_dc_v. ac: H(f) = v(pad_rx) / v(src) and G(f) = (vo - vr) / v(pad_rx)."""
    out = ng.cmd("op\nlet pdc = v(pad_rx)\necho \"pad_dc = $&pdc\"")
    figs = figures(out)
    if "pad_dc" not in figs:
        raise CharError("fe: op gave no pad level")
    f_top = AC_DF_HZ * AC_N
    acf = c.workdir / "fe_ac.txt"
    ng.cmd(f"ac lin {AC_N} {AC_DF_HZ:.6g} {f_top:.6g}\n"
           "let hre = real(v(pad_rx))\nlet him = imag(v(pad_rx))\n"
           "let gd = v(vo) - v(vr)\nlet gre = real(gd)\nlet gim = imag(gd)\n"
           f"wrdata {acf} hre him gre gim")
    d = read_ac(acf, AC_N)
    f = d["frequency"] if "frequency" in d else None
    if f is None:
        raise CharError(f"{acf}: no frequency scale")
    if not np.allclose(f, AC_DF_HZ * np.arange(1, AC_N + 1), rtol=1e-6):
        raise CharError("fe: the ac grid is not the one asked for")
    h = d["hre"] + 1j * d["him"]
    g = (d["gre"] + 1j * d["gim"]) / h
    acd = c.workdir / "fe_ac_dc.txt"
    ng.cmd(f"ac lin 1 1e3 1e3\nlet hre = real(v(pad_rx))\nlet him = imag(v(pad_rx))\n"
           f"wrdata {acd} hre him")
    dd = read_ac(acd, None)
    h_dc = float(dd["hre"][0])
    g0 = abs(g[0])
    below = np.nonzero(np.abs(g) < g0 / np.sqrt(2))[0]
    if g[0].real <= 0 or not len(below):
        raise CharError("fe: rx_ls gain not positive, or no -3 dB point below 40 GHz")
    k = below[0]
    # interpolate the -3 dB crossing on |G| in dB
    a, b = 20 * np.log10(abs(g[k - 1])), 20 * np.log10(abs(g[k]))
    lim = 20 * np.log10(g0 / np.sqrt(2))
    f3 = f[k - 1] + (lim - a) / (b - a) * (f[k] - f[k - 1])
    return {"f": f, "h": h, "h_dc": h_dc, "pad_dc": figs["pad_dc"], "fe_gain": float(g0),
            "fe_pole_hz": float(f3)}


def front_end_noise(c: Corner, ng: Session, fe_gain: float) -> float:
    """rms noise at the slicer input (vo - vr) over NOISE_BAND_HZ, referred to the pad (V)."""
    out = ng.cmd(f"noise v(vo,vr) vsrc dec 20 {NOISE_BAND_HZ[0]:.4g} {NOISE_BAND_HZ[1]:.4g}\n"
                 "let on = onoise_total\necho \"onoise = $&on\"")
    figs = figures(out)
    if "onoise" not in figs or not figs["onoise"] > 0:
        raise CharError("fe: .noise gave no output noise")
    return figs["onoise"] / fe_gain


def _pwl(points) -> str:
    return " ".join(f"{t:.5e} {v:.6g}" for t, v in points)


def level_schedule(lv_e, lv_o, h_dc, pad_dc, n_warm=N_WARM):
    """Source PWL points that put the pad at lv_e[n] for the even slicer's decision n (at
    CK_RISE0_S + n ns) and at lv_o[n] for the odd one's (half a period later): each level is set
    THR_LEAD_S before its decision and held to TCK_S / 2 - THR_LEAD_S after it, when the next
    level is set. The first n_warm decisions of each see their list's first level. Source =
    (pad - pad_dc) / H(0)."""
    n = len(lv_e)
    seq_e = [lv_e[0]] * n_warm + list(lv_e)
    seq_o = [lv_o[0]] * n_warm + list(lv_o)
    pts = []
    for k in range(n + n_warm):
        for j, lvl in ((0, seq_e[k]), (1, seq_o[k])):
            ts = CK_RISE0_S + k * TCK_S + j * TCK_S / 2 - THR_LEAD_S
            x = (lvl - pad_dc) / h_dc
            if not pts:
                pts.append((0.0, x))
            pts += [(max(ts, pts[-1][0] + 1e-12), pts[-1][1]), (ts + 30e-12, x)]
    t_end = CK_RISE0_S + (n + n_warm) * TCK_S + 0.45e-9   # the last odd q is read 0.9 ns on
    pts.append((t_end + 1e-9, pts[-1][1]))
    return pts, t_end


def alternate(levels) -> list:
    """Levels sorted, then taken from both ends in turn (lo, hi, lo+1, hi-1, ...), so that a
    slicer's successive levels lie on alternate sides of its window's middle and its q toggles
    (for the decision times)."""
    s = sorted(levels)
    out = []
    while s:
        out.append(s.pop(0))
        if s:
            out.append(s.pop())
    return out


def bracket(levels, ones):
    """Threshold bracket from decisions (pad level, q). Returns (lo, hi): the highest level that
    gave 0 below the lowest that gave 1; None for a side with no such decision. A 1 below a 0
    (non-monotonic: noise or hysteresis) widens the bracket to hold both."""
    lv = np.asarray(levels, dtype=float)
    q = np.asarray(ones, dtype=int)
    zeros, ones_ = lv[q == 0], lv[q == 1]
    lo = float(zeros.max()) if len(zeros) else None
    hi = float(ones_.min()) if len(ones_) else None
    if lo is not None and hi is not None and hi < lo:
        lo, hi = hi, lo
    return lo, hi


def step_outliers(levels, ones, max_outliers=THR_MAX_OUTLIERS) -> np.ndarray:
    """The decisions (pad level, q) that disagree with the step fitting them best, when there
    are at most max_outliers of them; else none. The step is the cut between two adjacent
    distinct levels (or beyond either end) with the fewest disagreeing decisions (a 1 below it,
    a 0 above it); when two cuts with different disagreeing sets tie, the decisions are
    ambiguous and none is returned. Returns a boolean mask over the decisions given."""
    lv = np.asarray(levels, dtype=float)
    q = np.asarray(ones, dtype=int)
    none = np.zeros(len(lv), dtype=bool)
    if len(lv) == 0 or q.min() == q.max():
        return none
    cuts = np.concatenate([[-np.inf], (np.unique(lv)[:-1] + np.unique(lv)[1:]) / 2, [np.inf]])
    wrong = [((lv < x) & (q == 1)) | ((lv > x) & (q == 0)) for x in cuts]
    counts = np.array([w.sum() for w in wrong])
    best = [w for w, n in zip(wrong, counts) if n == counts.min()]
    if counts.min() > max_outliers or any(not np.array_equal(w, best[0]) for w in best[1:]):
        return none
    return best[0]


def decisions(c: Corner, w: dict, n: int, n_warm: int, tap_s: float) -> dict:
    """From a threshold-search transient: for each probed decision of each slicer, the pad level
    at the sampling instant (clock's 50% crossing plus tap_s), q read 0.9 ns after the clock
    (before its next decision), and the time from the clock crossing to q's crossing of vdd/2 when
    q changed (nan otherwise)."""
    t = w["time"]
    out = {}
    for name, ck, q in (("e", "v(ckd)", "v(qe)"), ("o", "v(ckdb)", "v(qo)")):
        edges = wave.crossings(t, w[ck], c.vdd / 2, rising=True)
        if len(edges) < n + n_warm:
            raise CharError(f"fe: {len(edges)} clock edges, expected {n + n_warm}")
        edges = edges[n_warm - 1: n + n_warm]        # the last warm-up decision and the probed
        pad = wave.sample(t, w["v(pad_rx)"], edges + tap_s)
        qv = tbits.to_logic(wave.sample(t, w[q], edges + 0.9e-9), c.vdd)
        tq = np.full(len(edges), np.nan)
        qx = np.sort(np.concatenate([wave.crossings(t, w[q], c.vdd / 2, rising=True),
                                     wave.crossings(t, w[q], c.vdd / 2, rising=False)]))
        for k in range(1, len(edges)):
            if qv[k] != qv[k - 1] and qv[k] >= 0 and qv[k - 1] >= 0:
                m = qx[(qx > edges[k]) & (qx < edges[k] + 0.95e-9)]
                if len(m):
                    tq[k] = m[0] - edges[k]
        out[name] = {"pad": pad[1:], "q": qv[1:], "td": tq[1:]}
    return out


def threshold_search(c: Corner, ng: Session, ac: dict) -> tuple[dict, list]:
    """Pad-referred thresholds at SL_CODES on the front-end deck: ``threshold_core`` with a
    probe that runs one transient a pass (the pad levels through the source, both slicers at
    the code) and reads the decisions. Returns {code: threshold (V)} and the decision records."""
    h_dc, pad_dc = ac["h_dc"], ac["pad_dc"]
    npass = [0]

    def probe(code, lv_e, lv_o):
        pts, t_end = level_schedule(lv_e, lv_o, h_dc, pad_dc, n_warm=0)
        npass[0] += 1
        out = c.workdir / f"thr_{npass[0]}.txt"
        ng.cmd("\n".join([
            f"alter @vsrc[pwl] = [ {_pwl(pts)} ]",
            alter_code("te", code, c.vdd),
            alter_code("to", code, c.vdd),
            f"tran {THR_TSTEP_S:.3g} {t_end:.4e}",
            f"wrdata {out} v(pad_rx) v(ckd) v(ckdb) v(qe) v(qo)",
            "destroy all"]))
        return decisions(c, wave.read_wrdata(out), len(lv_e) - N_WARM, N_WARM, 0.0)

    return threshold_core(probe)


def pass_levels(span_v: float) -> int:
    """Levels of a threshold pass over both slicers for a window span_v wide: THR_STEP_V apart
    or closer, an even number from 4 to THR_LEVELS_MAX."""
    n = int(np.ceil(span_v / THR_STEP_V - 1e-9)) + 1
    n += n % 2
    return int(min(max(n, 4), THR_LEVELS_MAX))


def threshold_core(probe, codes=SL_CODES) -> tuple[dict, list]:
    """The threshold search, apart from the simulator. Both slicers (the same cell) take the
    same code and one window: a pass asks ``probe(code, levels_e, levels_o)`` for N_WARM
    decisions and then ``pass_levels`` targets across the window, the even slicer taking every
    other one and the odd slicer the rest. A window wider than THR_STAIR_V is probed as a
    staircase (both slicers' levels rising one target a decision, the warm-up decisions at each
    slicer's first level), a narrower one in ``alternate`` order with the warm-up decisions at
    its middle (q toggles, for the decision times); the probe returns, per slicer ("e", "o"),
    the measured pad level, q and decision time of each probed decision. The bracket is taken
    over both slicers' decisions at that code so far (``bracket``; their brackets taken apart,
    each slicer with the same levels, differed by 0.4 mV or less at the locked corners, and by
    3.4 mV where one decision followed a far level, doc/failures.rst) and is the next window,
    until it is narrower than THR_DONE_V. A decision that disagrees with the step fitting all
    of them best, when it is the only one (``step_outliers``,
    THR_MAX_OUTLIERS), is left out of the bracket and its level probed again by its slicer in
    the next pass (the other slicer then probes the window's middle once more); the search does
    not end before that re-probe. A re-probe that agrees with the step leaves the one decision
    out: a level read wrong once (after a far level) does not hold the bracket open. A
    re-probe that disagrees again makes two, and the bracket holds every decision: hysteresis
    keeps it open and the search fails. The threshold is the bracket's centre. Each next pass's
    targets are corrected, per slicer, by the median of (measured - target) of that slicer.
    Codes 0 and 63 start from a THR_SPAN0_V window about 0 V, the others from THR_SPAN1_V about
    the line between them. A window whose levels all gave the same decision does not bracket:
    it is widened (moved past its edge, twice as wide), at most THR_MAX_WIDEN times a code,
    after which the search fails; THR_MAX_PASSES passes that bracket must bring it under
    THR_DONE_V. Returns {code: threshold (V)} and the decision records (code, pad level, q,
    decision time) for the metastability fit."""
    codes = list(codes)
    order = [codes[0], codes[-1]] + codes[1:-1]
    thr, records = {}, []
    for code in order:
        if code in (codes[0], codes[-1]):
            win = [-THR_SPAN0_V / 2, THR_SPAN0_V / 2]
        else:
            x0, x1 = thr[codes[0]], thr[codes[-1]]
            p = x0 + (x1 - x0) * (code - codes[0]) / (codes[-1] - codes[0])
            win = [p - THR_SPAN1_V / 2, p + THR_SPAN1_V / 2]
        pads, qs, who = [], [], []            # both slicers' decisions at this code, pooled
        offset = {"e": 0.0, "o": 0.0}
        widened = 0
        br = (None, None)
        pending = None                        # a left-out decision's (index, slicer, level)
        reprobed = set()
        refine = 0
        while refine < THR_MAX_PASSES:
            tg = np.linspace(win[0], win[1], pass_levels(win[1] - win[0]))
            tgs = {"e": list(tg[0::2]), "o": list(tg[1::2])}
            if pending is not None:
                k, sd, lvl = pending
                tgs[sd].append(lvl)
                tgs["o" if sd == "e" else "e"].append((win[0] + win[1]) / 2)
                reprobed.add(k)
                pending = None
            if win[1] - win[0] > THR_STAIR_V:
                lv = {sd: list(np.asarray(tgs[sd]) - offset[sd]) for sd in ("e", "o")}
                warm = {sd: lv[sd][0] for sd in ("e", "o")}
            else:
                lv = {sd: alternate(np.asarray(tgs[sd]) - offset[sd]) for sd in ("e", "o")}
                warm = {sd: (win[0] + win[1]) / 2 - offset[sd] for sd in ("e", "o")}
            dec = probe(code, [warm["e"]] * N_WARM + lv["e"], [warm["o"]] * N_WARM + lv["o"])
            for sd in ("e", "o"):
                d = dec[sd]
                if len(d["q"]) != len(lv[sd]):
                    raise CharError(f"fe: {len(d['q'])} decisions of a pass, expected "
                                    f"{len(lv[sd])}")
                if np.any(np.asarray(d["q"]) < 0):
                    raise CharError(f"fe: a slicer output was between the logic levels "
                                    f"(code {code})")
                records.append({"code": code, **d})
                pads += list(d["pad"])
                qs += list(d["q"])
                who += [sd] * len(d["q"])
                offset[sd] += float(np.median(np.asarray(d["pad"])
                                              - (np.asarray(lv[sd]) + offset[sd])))
            out = step_outliers(pads, qs)
            for k in np.nonzero(out)[0]:
                if k not in reprobed:
                    pending = (int(k), who[k], pads[k])
            br = bracket(np.asarray(pads)[~out], np.asarray(qs)[~out])
            lo, hi = br
            span = win[1] - win[0]
            if lo is None or hi is None:
                if widened == THR_MAX_WIDEN:
                    raise CharError(
                        f"fe: the slicers at code {code} gave only {'ones' if lo is None else 'zeros'}"
                        f" over {min(pads) * 1e3:.1f} .. {max(pads) * 1e3:.1f} mV at the pad "
                        f"after {THR_MAX_WIDEN} widenings: no threshold bracketed")
                widened += 1
                if lo is None:                # all ones: the threshold lies below the window
                    win = [win[0] - 2 * span, win[0]]
                else:                         # all zeros: above it
                    win = [win[1], win[1] + 2 * span]
                continue
            if hi - lo < THR_DONE_V and pending is None:
                thr[code] = float((lo + hi) / 2)
                break
            if hi - lo >= THR_DONE_V:
                win = [lo - 0.05 * (hi - lo), hi + 0.05 * (hi - lo)]
            refine += 1
        if code not in thr:
            raise CharError(f"fe: threshold search at code {code} did not converge in "
                            f"{THR_MAX_PASSES} passes")
    return thr, records


def meta_fit(records, t_meta_s=T_META_S) -> tuple[float, float]:
    """Metastability window from decision times: td = a - tau ln|dv|, dv the pad level less the
    threshold, over decisions that changed q with 0.1 mV < |dv| < 30 mV. Returns (|dv| at which
    td reaches t_meta_s, tau). Raises CharError with fewer than 4 points or a span of |dv| under
    5x, or a tau that is not positive."""
    dv = np.concatenate([r["dv"] for r in records])
    td = np.concatenate([r["td"] for r in records])
    m = np.isfinite(td) & (np.abs(dv) > 1e-4) & (np.abs(dv) < 0.03)
    dv, td = np.abs(dv[m]), td[m]
    if len(dv) < 4 or dv.max() / dv.min() < 5:
        raise CharError(f"metastability fit: {len(dv)} decision times over too narrow an "
                        "overdrive range")
    a = np.column_stack([np.ones_like(dv), -np.log(dv)])
    (a0, tau), *_ = np.linalg.lstsq(a, td, rcond=None)
    if not tau > 0:
        raise CharError(f"metastability fit: regeneration time constant {tau:.3g} s")
    return float(np.exp((a0 - t_meta_s) / tau)), float(tau)


def tap_search(c: Corner, ng: Session, ac: dict, thr_e: float, code_e: int) -> float:
    """The instant the even slicer samples, against its clock's 50% crossing, in pad time:
    ``tap_core`` with a probe that runs one transient a pass. In it the pad sits TAP_STEP_V
    below the threshold and steps above it at the source times asked (against each clock
    rise), held to 300 ps after the clock; a decision of 1 means the pad crossed the threshold
    before the sampling instant."""
    h_dc, pad_dc = ac["h_dc"], ac["pad_dc"]
    lo_v, hi_v = thr_e - TAP_STEP_V, thr_e + TAP_STEP_V
    lead = float(ac.get("td_s", 0.0))   # the source leads the pad by about the line's delay
    x_lo, x_hi = (lo_v - pad_dc) / h_dc, (hi_v - pad_dc) / h_dc
    npass = [0]

    def probe(offs):
        pts = [(0.0, x_lo)]
        n = len(offs) + N_WARM
        for k in range(N_WARM, n):        # warm-up decisions: the pad stays low
            tc = CK_RISE0_S + k * TCK_S
            ts = tc + offs[k - N_WARM]
            pts += [(max(ts, pts[-1][0] + 1e-12), x_lo), (ts + 30e-12, x_hi),
                    (max(tc + 0.3e-9 - lead, ts + 31e-12), x_hi),
                    (max(tc + 0.33e-9 - lead, ts + 32e-12), x_lo)]
        t_end = CK_RISE0_S + n * TCK_S + 0.1e-9
        pts.append((t_end + 1e-9, x_lo))
        out = c.workdir / f"tap_{npass[0]}.txt"
        npass[0] += 1
        ng.cmd("\n".join([
            f"alter @vsrc[pwl] = [ {_pwl(pts)} ]",
            alter_code("te", code_e, c.vdd),
            f"tran {TAP_TSTEP_S:.3g} {t_end:.4e}",
            f"wrdata {out} v(pad_rx) v(ckd) v(qe)",
            "destroy all"]))
        w = wave.read_wrdata(out)
        t = w["time"]
        edges = wave.crossings(t, w["v(ckd)"], c.vdd / 2, rising=True)[N_WARM: n]
        if len(edges) != len(offs):
            raise CharError(f"tap: {len(edges)} clock edges, expected {len(offs)}")
        ups = wave.crossings(t, w["v(pad_rx)"], thr_e, rising=True)
        q = tbits.to_logic(wave.sample(t, w["v(qe)"], edges + 0.9e-9), c.vdd)
        rel = []
        for e in edges:
            # the pad rises once between the previous decision's return (0.33 ns after its
            # clock) and this one's (0.3 ns after)
            u = ups[(ups > e - 0.66e-9) & (ups < e + 0.32e-9)]
            if len(u) != 1:
                raise CharError("tap: the pad step did not cross the threshold once")
            rel.append(u[0] - e)
        if np.any(q < 0):
            raise CharError("tap: a slicer output was between the logic levels")
        return np.array(rel), np.asarray(q)

    return tap_core(probe, lead)


def tap_core(probe, lead_s: float, span_s=TAP_SPAN_S) -> float:
    """The tap search, apart from the simulator. ``probe(offs)`` steps the pad at source times
    offs against successive clock rises and returns each step's pad crossing against its clock
    (rel, s) and the decision (q: 1 when the crossing came before the sampling instant). The
    first pass spans span_s in pad time (the source leads by lead_s); each next pass spans the
    bracket of the passes before (the latest crossing that gave 1 and the earliest that gave 0)
    with the measured source-to-pad lag, until the bracket is under TAP_DONE_S or
    TAP_MAX_PASSES passes have bracketed (each pass narrows it ~10x). A pass whose decisions are all 1 (the instant lies later than the
    span) or all 0 (earlier) does not bracket: the span moves past its edge by its own width
    (within TAP_LIMIT_S, where a step would meet the decision before or the hold after), at
    most TAP_MAX_WIDEN times, after which the search fails. Returns the bracket's middle (s)."""
    lo, hi = span_s
    lag = lead_s
    offs = np.linspace(lo, hi, N_LEVELS) - lag
    rel_all, q_all = np.zeros(0), np.zeros(0, dtype=int)
    widened, refine = 0, 0
    while True:
        rel, q = probe(offs)
        rel, q = np.asarray(rel, dtype=float), np.asarray(q, dtype=int)
        lag = float(np.median(rel - offs))        # source step to the pad's crossing
        rel_all, q_all = np.concatenate([rel_all, rel]), np.concatenate([q_all, q])
        early, late = rel_all[q_all == 1], rel_all[q_all == 0]
        if not len(early) or not len(late):
            if widened == TAP_MAX_WIDEN:
                raise CharError(f"tap: the sampling instant is outside the stepped span "
                                f"({rel_all.min() * 1e12:.0f} .. {rel_all.max() * 1e12:.0f} ps "
                                f"in pad time) after {TAP_MAX_WIDEN} widenings")
            widened += 1
            w = hi - lo
            if not len(early):      # all 0: every crossing after the instant: earlier
                lo, hi = max(lo - w, TAP_LIMIT_S[0]), lo + 0.1 * w
            else:                   # all 1: later
                lo, hi = hi - 0.1 * w, min(hi + w, TAP_LIMIT_S[1])
            if hi - lo < 0.2 * w:
                raise CharError(f"tap: the sampling instant lies beyond the pad-time limit "
                                f"{TAP_LIMIT_S[0] * 1e12:.0f} .. {TAP_LIMIT_S[1] * 1e12:.0f} ps")
            offs = np.linspace(lo, hi, N_LEVELS) - lag
            continue
        a, b = early.max(), late.min()
        if a > b:
            a, b = b, a               # a 1 after a 0: the bracket holds both
        refine += 1
        if b - a < TAP_DONE_S or refine == TAP_MAX_PASSES:
            return float((a + b) / 2)
        lo, hi = a - 2e-12, b + 2e-12
        offs = np.linspace(lo, hi, N_LEVELS) - lag


def channel_fit(ac: dict):
    """The vector fit of the pad-to-pad response H(f) of ``front_end_ac`` to FIT_BAND_HZ and its
    pulse check against the FFT of the samples (``vfit.pulse_check``): (fit, check). A pulse
    that differs by more than PULSE_MAX of its peak raises CharError."""
    from tobra import vfit

    band = ac["f"] <= FIT_BAND_HZ
    fit = vfit.fit_transfer(ac["f"][band], ac["h"][band])
    chk = vfit.pulse_check(fit, ac["f"], ac["h"], ac["h_dc"])
    if chk["max_diff_rel"] > PULSE_MAX:
        raise CharError(f"channel fit: its pulse differs from the FFT's by "
                        f"{chk['max_diff_rel']:.3f} of the peak (> {PULSE_MAX})")
    return fit, chk


def front_end(c: Corner, r_out: float) -> dict:
    ng = Session(fe_deck(c, r_out), c.workdir / "char_fe.sp")
    try:
        ac = front_end_ac(c, ng)
        noise_v = front_end_noise(c, ng, ac["fe_gain"])
        # the threshold and tap transients with ngspice's device bypass (a device whose terminal
        # voltages moved less than the tolerances keeps its last evaluation): 15-20 CPU s less
        # a corner, thresholds within 0.1 mV of the runs without it (model bench at tt and
        # ff_cold, doc/failures.rst); the driver and clock decks keep every evaluation
        ng.cmd("option klu method=gear bypass=1")
        fit, chk = channel_fit(ac)
        ac["td_s"] = fit.td_s
        thr, records = threshold_search(c, ng, ac)
        tap = tap_search(c, ng, ac, thr[SL_CODES[1]], SL_CODES[1])
    finally:
        ng.close()
    # each decision's overdrive against the threshold found for its code
    meta_v, tau_r = meta_fit([{"dv": r["pad"] - thr[r["code"]], "td": r["td"]} for r in records])
    return {"ac": ac, "fit": fit, "noise_v": noise_v, "thr": thr, "tap": tap, "meta_v": meta_v,
            "tau_regen": tau_r, "pulse": chk}


# ============================================================================================
# Deck 3: the clock lane

def code_schedule(widen: int = 0) -> list[tuple[float, float, int]]:
    """(start, end, code) slots after the SETTLE lead: CK_CODES one slot each, then code 0 to
    the end (the settled figures, and how far they moved since the first slot). widen: the
    number of widenings so far, each CK_WIDEN_S more on every code's slot."""
    out = []
    t = T_SLOT0_S
    for code in CK_CODES:
        slot = (T_SLOT63_S if code == 63 else T_SLOT_S) + widen * CK_WIDEN_S
        out.append((t, t + slot, code))
        t += slot
    out.append((t, t + T_SLOT_END_S, CK_CODES[0]))
    return out


def delay_code_sources(sched, t_from: float = 0.0) -> str:
    """dc0..dc5 as PWL levels behind 1 kohm following the code schedule (code 0 before the
    first slot); each change a 40 ps edge. t_from: the lane's time at the deck's t = 0 (every
    code change comes after it)."""
    if t_from >= sched[0][0]:
        raise CharError("clock: the data bit's run starts after the first code slot")
    lines = []
    for b in range(6):
        pts = [(0.0, 0)]
        for t0, _, code in sched:
            lvl = (code >> b) & 1
            if lvl != pts[-1][1]:
                pts += [(t0 - t_from, pts[-1][1]), (t0 - t_from + EDGE_S, lvl)]
        txt = " ".join(f"{t:.5e} {'{vdd}' if v else '0'}" for t, v in pts)
        lines.append(f"Vdc{b} dc{b}_s 0 PWL({txt})\nRdc{b} dc{b}_s dc{b} 1k")
    return "\n".join(lines)


# The data bit's loads on the clock lane, for the clock lane's own run (deck 3a): the first two
# stages that data_rx hangs on the spine (dly_line's input inverter into its first loaded stage)
# and on ck250 (deser_ld's first long-channel delay inverter into its second), at their sizes
# in spice/clk/dly_line.spice and spice/rx/deser_ld.spice
DATA_RX_LOADS = """\
XSIn sp0 ck1g_rx 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XSIp sp0 ck1g_rx vdd_rxd vdd_rxd sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSL1 sp0 sp1 vdd_rxd 0 dly_stage
XSDn sc25a ck250 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSDp sc25a ck250 vdd_rxd vdd_rxd sky130_fd_pr__pfet_01v8 W=0.84 L=0.4 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSD2n sc25b sc25a 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSD2p sc25b sc25a vdd_rxd vdd_rxd sky130_fd_pr__pfet_01v8 W=0.84 L=0.4 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26"""


def clock_deck(c: Corner, sched) -> str:
    """Deck 3a: the clock lane alone as lane.spice wires it, with the data bit's loads on the
    spine and on ck250 (DATA_RX_LOADS), SETTLE and the RX reset as the logic drives them."""
    body = [f"tran 10p {sched[-1][1]:.4e}", "wrdata ck_lane.txt v(ck1g) v(ck1g_rx) v(ck250)"]
    return (_header(c, "characterise 3a: the clock lane after its SETTLE lead")
            + f"""
{supplies(("vdd_clk", "vdd_rxd", "vesd"))}
{vgrs_rail("vgrs_c")}
{clock_pair("ck1g", TCK_S, CK_RISE0_S)}
* the RX logic's controls: SETTLE high for the lead, the RX reset released inside it
{release("settle", T_SETTLE_S)}
{release("rst", T_RST_RX_S)}
* the clock lane as lane.spice wires it (its driver enabled, ev high, od low)
Xgtx vdd_clk 0 ck1g ck1gb vdd_clk pad_tx vgrs_c vdd_clk vesd 0 grs_tx
Xch pad_tx pad_rx 0 chan_12mm
Xgrx pad_rx vo vr vdd_clk vesd 0 grs_rx
Xclk vo vr settle rst ck1g_rx ck500 ck250 ck125 vdd_clk vesd 0 clk_rx
* the data bit's loads on the spine and on ck250 (its data_rx runs in deck 3b)
{DATA_RX_LOADS}
""" + CONTROL.format(options="option klu method=gear", body="\n".join(body)))


def table_deck(c: Corner, sched, t_from: float, replay: Path) -> str:
    """Deck 3b: dly_line alone, from the lane's time t_from on, on deck 3a's spine played back
    from the file replay (time from t_from, the spine and ck250) by an XSPICE file source,
    which sets no breakpoints; the delay code as deck 3a's run has it, shifted by t_from. Its
    outputs carry no load: a load delays every code by the same (the table's delays against
    code 0 within 0.5 ps at tt and 2 ps at ff_cold of those with data_rx's loads, scratch
    runs), and deck 3c measures the loaded code-0 delay."""
    body = [f"tran 10p {sched[-1][1] - t_from:.4e}", "wrdata ck_table.txt v(ckd) v(ckdb)"]
    return (_header(c, "characterise 3b: dly_line on the clock lane's spine, its table")
            + f"""
{supplies(("vdd_rxd",))}
* the spine and ck250 as the clock lane's run (deck 3a) gave them, from {t_from * 1e9:.4f} ns on
Aspine %vd([ck1g_rx 0 ck250 0]) spine_rec
.model spine_rec filesource (file="{replay}" amploffset=[0 0] amplscale=[1 1] timeoffset=0
+ timescale=1 timerelative=false amplstep=false)
{delay_code_sources(sched, t_from)}
* the data bit's delay line, its outputs open
Xdly ck1g_rx dc0 dc1 dc2 dc3 dc4 dc5 ckd ckdb vdd_rxd 0 dly_line
""" + CONTROL.format(options="option klu method=gear", body="\n".join(body)))


def settled_deck(c: Corner, t_end: float, t_from: float, replay: Path) -> str:
    """Deck 3c: one data bit's receiver clocking (data_rx: dly_line, its two slicers, two
    deser4 and deser_ld) at delay code 0, its front end on a quiet pad, from the lane's time
    t_from to t_end on deck 3a's spine and ck250 played back from the file replay; the RX reset
    released 250 ps in, align low (deser_ld's counter runs free, as after training)."""
    body = [f"tran 10p {t_end - t_from:.4e}", "wrdata ck_data.txt v(ckd) v(ckdb)"]
    return (_header(c, "characterise 3c: one data bit's clocking on the clock lane's spine, "
                       "the settled code-0 delay and spacing")
            + f"""
{supplies(("vdd_rxd", "vesd"))}
* the spine and ck250 as the clock lane's run (deck 3a) gave them, from {t_from * 1e9:.4f} ns on
Aspine %vd([ck1g_rx 0 ck250 0]) spine_rec
.model spine_rec filesource (file="{replay}" amploffset=[0 0] amplscale=[1 1] timeoffset=0
+ timescale=1 timerelative=false amplstep=false)
* the RX logic's controls: the RX reset released, align low
{release("rst", 0.25e-9)}
Valign align 0 0
{code_sources("dc", 0)}
{code_sources("te", 32)}
{code_sources("to", 32)}
* one data bit's receiver clocking (data_rx holds its wires to the RTL gear), its front end
* on a quiet pad (rx_term alone)
Xgrxd padd vod vrd vdd_rxd vesd 0 grs_rx
Xrx vod vrd ck1g_rx dc0 dc1 dc2 dc3 dc4 dc5 te0 te1 te2 te3 te4 te5 to0 to1 to2 to3 to4 to5
+ ck250 rst align e0 o0 e1 o1 e2 o2 e3 o3 ckd ckdb qe qo vdd_rxd 0 data_rx
""" + CONTROL.format(options="option klu method=gear", body="\n".join(body)))


def write_replay(a: dict, t_from: float, path: Path) -> None:
    """Deck 3a's spine and ck250 from t_from on, as the file source reads them (time from
    t_from, both voltages; the first row interpolated at t_from)."""
    ta = np.asarray(a["time"], dtype=float)
    keep = ta > t_from
    rec = np.column_stack([np.concatenate([[0.0], ta[keep] - t_from])]
                          + [np.concatenate([[np.interp(t_from, ta, a[k])], a[k][keep]])
                             for k in ("v(ck1g_rx)", "v(ck250)")])
    np.savetxt(path, rec, fmt="%.12e")


def settled_from(t, ck1g_rx, vdd, t_end: float) -> float:
    """The lane's time at which deck 3c starts: 200 ps after the spine's last fall at or before
    CK_FIN_LEAD_S ahead of the settled window (which ends 1.1 ns before t_end), so 1.0 to
    2.2 ns before the window. CharError when the spine does not fall in the 1.2 ns before that."""
    lim = t_end - 1.1e-9 - CK_WIN_S - CK_FIN_LEAD_S
    f = wave.crossings(t, ck1g_rx, vdd / 2, rising=False)
    f = f[(f <= lim) & (f > lim - 1.2e-9)]
    if not len(f):
        raise CharError(f"clock: the spine does not fall in the 1.2 ns before {lim * 1e9:.3f} ns")
    return float(f[-1] + 0.2e-9)


def replay_start(t, ck1g_rx, vdd, t_after=T_DATA_FROM_S) -> float:
    """The lane's time at which deck 3b starts: 200 ps after the first fall of ck1g_rx after
    t_after (the spine low, so the run's first input is a whole rise), or t_after itself when
    the spine does not fall within the next 1.2 ns."""
    f = wave.crossings(t, ck1g_rx, vdd / 2, rising=False)
    f = f[(f > t_after) & (f <= t_after + 1.2e-9)]
    return float(f[0] + 0.2e-9) if len(f) else float(t_after)


def merge_clock_runs(a: dict, b: dict, t_from: float) -> dict:
    """The clock lane's run a (time, v(ck1g), v(ck1g_rx), v(ck250)) and the data bit's run b
    (time from t_from, v(ckd), v(ckdb)) on one grid: the union of both runs' time points from
    t_from on, each wave linear between its own run's points (a point added on a straight
    segment moves no crossing). Returns the waves that clock_params reads."""
    tb = np.asarray(b["time"], dtype=float) + t_from
    ta = np.asarray(a["time"], dtype=float)
    if ta[-1] < tb[-1] - 1e-12:
        raise CharError("clock: the clock lane's run ends before the data bit's")
    t = np.union1d(ta[ta >= t_from], tb)
    out = {"time": t}
    for k in ("v(ck1g)", "v(ck1g_rx)", "v(ck250)"):
        out[k] = np.interp(t, ta, np.asarray(a[k], dtype=float))
    for k in ("v(ckd)", "v(ckdb)"):
        out[k] = np.interp(t, tb, np.asarray(b[k], dtype=float))
    return out


def next_after(x: np.ndarray, t: float, within: float) -> float:
    m = x[(x > t) & (x <= t + within)]
    if not len(m):
        raise CharError(f"clock: no edge within {within * 1e12:.0f} ps after {t * 1e9:.3f} ns")
    return float(m[0])


def clock_params(t, ck1g, ck1g_rx, ck250, ckd, ckdb, vdd, sched=None, t_end=T_CK_END_S,
                 settled=None) -> dict:
    """The clock path's figures from one clock-lane transient (waveforms on the time grid t).

    dly_line table: in each code slot, the first ck1g_rx rise whose fall before it comes 100 ps
    or more after the slot starts (so the whole period goes through the line at the slot's
    code), and its answer: the first CKd rise from 100 ps before a plus the code before's delay
    (for the first code, 300 ps before a plus the delay of the run's first CKd rise after its
    first ck1g_rx rise); the answers to earlier inputs come 900 ps or more before that, so
    delays over one period are told apart. Each answer must come before its slot ends; the
    delays must rise with the code, or CharError.
    Settled, from the edges of the last CK_WIN_S of the final code-0 slot whose answers lie in
    the run: ck_amp (TX ck1g rise to the next ck1g_rx rise), d0 (ck1g_rx rise to the first CKd
    rise from 500 ps before the table's code-0 delay on), spacing (CKd rise to the next CKdb
    rise); ck_div (ck1g_rx rise to the ck250 rise after it) over the final slot; and how far
    ck_amp, d0 and spacing moved since the first slot (code 0 too, four slots earlier).
    settled: waves (time, v(ckd), v(ckdb)) of a run of the line with its loads over the settled
    window (deck 3c), on the spine of ck1g_rx: d0, spacing and ck_path from them in that window
    (the drifts stay those of ckd and ckdb).
    """
    sched = sched or code_schedule()
    h = vdd / 2
    r_tx = wave.crossings(t, ck1g, h, rising=True)
    r_in = wave.crossings(t, ck1g_rx, h, rising=True)
    r_d = wave.crossings(t, ckd, h, rising=True)
    r_db = wave.crossings(t, ckdb, h, rising=True)
    r_250 = wave.crossings(t, ck250, h, rising=True)
    if len(r_in) < 4 or len(r_d) < 4:
        raise CharError("clock: clk_amp or dly_line gave no clock")
    first = float(r_d[0] - r_in[0])
    if not 0 < first < 3.5e-9:
        raise CharError(f"clock: first CKd rise {first * 1e12:.0f} ps after the first ck1g_rx rise")
    f_in = wave.crossings(t, ck1g_rx, h, rising=False)
    table, prev = [], first - 0.2e-9
    for t0, t1, code in sched[:-1]:
        # the input: the first rise whose fall before it comes 100 ps or more after the switch
        # (the whole period then goes through the line at this code)
        a = next_after(r_in, next_after(f_in, t0 + 0.1e-9, 1.1e-9), 0.6e-9)
        # the answer to a: the first CKd rise from 100 ps before the last code's delay on
        # (the answers to earlier inputs come at least 900 ps before that)
        d = next_after(r_d, a + prev - 0.1e-9, 1.0e-9) - a
        if a + d > t1:
            raise SlotError(f"clock: code {code}'s answer at {(a + d) * 1e9:.3f} ns falls after "
                            f"its slot ends at {t1 * 1e9:.3f} ns")
        table.append((code, float(d)))
        prev = d
    ds = np.array([d for _, d in table])
    if np.any(np.diff(ds) <= 0):
        raise CharError(f"clock: dly_line delays not rising with code: {ds * 1e12} ps")

    def window(ta, tb, d_ref, rd, rdb):
        amp, d0, spc = [], [], []
        for a in r_tx[(r_tx >= ta) & (r_tx < tb)]:
            amp.append(next_after(r_in, a, 1.0e-9) - a)
        for a in r_in[(r_in >= ta) & (r_in < tb)]:
            d0.append(next_after(rd, a + d_ref - 0.5e-9, 1.0e-9) - a)
        for a in rd[(rd >= ta) & (rd < tb)]:
            spc.append(next_after(rdb, a, 1.0e-9) - a)
        if not (amp and d0 and spc):
            raise CharError(f"clock: no edges between {ta * 1e9:.2f} and {tb * 1e9:.2f} ns")
        return {"amp": float(np.mean(amp)), "d0": float(np.mean(d0)),
                "spacing": float(np.mean(spc))}

    # settled: the last window of the final code-0 slot whose answers lie inside the run;
    # against the first slot (code 0 too), 4 slots earlier
    t_b = t_end - 1.1e-9
    w_end = window(t_b - CK_WIN_S, t_b, ds[0], r_d, r_db)
    s0 = sched[0]
    w_first = window(s0[0] + 0.1e-9, s0[1] - ds[0] - 0.1e-9, ds[0], r_d, r_db)
    w_set = w_end
    if settled is not None:
        ts = np.asarray(settled["time"], dtype=float)
        if ts[0] > t_b - CK_WIN_S - 1e-9 or ts[-1] < t_end - 20e-12:
            raise CharError(f"clock: the settled run spans {ts[0] * 1e9:.3f} .. "
                            f"{ts[-1] * 1e9:.3f} ns, not the settled window's inputs and answers")
        s_d = wave.crossings(ts, settled["v(ckd)"], h, rising=True)
        s_db = wave.crossings(ts, settled["v(ckdb)"], h, rising=True)
        if len(s_d) < 2 or len(s_db) < 2:
            raise CharError("clock: the settled run gave no CKd or CKdb clock")
        w_set = window(t_b - CK_WIN_S, t_b, ds[0], s_d, s_db)
    divs = [a - r_in[r_in < a][-1] for a in r_250[r_250 > sched[-1][0]]]
    if not divs:
        raise CharError("clock: no RX ck250 rise in the final slot")
    div = float(np.mean(divs))
    if not 0 < div < 1e-9:
        raise CharError(f"clock: ck250 rises {div * 1e12:.0f} ps after ck1g_rx")
    return {"table": [(code, d - ds[0]) for code, d in table], "table_abs": table,
            "ck_amp": w_end["amp"], "d0": w_set["d0"], "spacing": w_set["spacing"],
            "ck_div": div, "ck_path": w_end["amp"] + w_set["d0"],
            "drift_amp": abs(w_end["amp"] - w_first["amp"]),
            "drift_d0": abs(w_end["d0"] - w_first["d0"]),
            "drift_spacing": abs(w_end["spacing"] - w_first["spacing"])}


def clock_path(c: Corner, simulate=None) -> dict:
    """The clock decks at corner c and their figures (``clock_params``). A code whose answer
    comes after its slot ends (a slower line than the slots were sized for) widens every
    code's slot by CK_WIDEN_S and runs the decks again, at most CK_MAX_WIDEN times, after
    which the run fails. simulate(sched) -> waves (time, v(ck1g), v(ck1g_rx), v(ck250),
    v(ckd), v(ckdb), and optionally "settled": the settled run's time, v(ckd), v(ckdb)) runs
    them; the default is ngspice at corner c: deck 3a, then deck 3b from ``replay_start`` and
    deck 3c from ``settled_from`` on its spine and ck250, each on one grid with 3a's
    (``merge_clock_runs``)."""
    def run(sched):
        run_ngspice(clock_deck(c, sched), c.workdir / "char_ck.sp")
        a = wave.read_wrdata(c.workdir / "ck_lane.txt")
        t_end = sched[-1][1]
        t_from = replay_start(a["time"], a["v(ck1g_rx)"], c.vdd)
        write_replay(a, t_from, c.workdir / "ck_spine.txt")
        run_ngspice(table_deck(c, sched, t_from, c.workdir / "ck_spine.txt"),
                    c.workdir / "char_ck_table.sp")
        t_fin = settled_from(a["time"], a["v(ck1g_rx)"], c.vdd, t_end)
        write_replay(a, t_fin, c.workdir / "ck_spine_fin.txt")
        run_ngspice(settled_deck(c, t_end, t_fin, c.workdir / "ck_spine_fin.txt"),
                    c.workdir / "char_ck_data.sp")
        w = merge_clock_runs(a, wave.read_wrdata(c.workdir / "ck_table.txt"), t_from)
        w["settled"] = merge_clock_runs(a, wave.read_wrdata(c.workdir / "ck_data.txt"), t_fin)
        return w
    simulate = simulate or run
    for widen in range(CK_MAX_WIDEN + 1):
        sched = code_schedule(widen)
        w = simulate(sched)
        try:
            r = clock_params(w["time"], w["v(ck1g)"], w["v(ck1g_rx)"], w["v(ck250)"],
                             w["v(ckd)"], w["v(ckdb)"], c.vdd, sched, t_end=sched[-1][1],
                             settled=w.get("settled"))
        except SlotError as exc:
            if widen == CK_MAX_WIDEN:
                raise CharError(f"{exc} (after {CK_MAX_WIDEN} widenings of the slots)") from exc
            continue
        r["widenings"] = widen
        return r
    raise AssertionError("unreachable")


# ============================================================================================
# The parameter file

def params_from(drv: dict, fe: dict, ck: dict) -> dict:
    p = {"drv_v1_v": drv["v1"], "drv_v0_v": drv["v0"], "drv_tau_s": drv["tau"],
         "drv_rout_ohm": drv["r_out"], "drv_delay_s": drv["delay"]}
    p.update(fe["fit"].params())
    p.update({"pad_dc_v": fe["ac"]["pad_dc"], "pad_quiet_v": drv["pad_quiet"],
              "fe_gain": fe["ac"]["fe_gain"], "fe_pole_hz": fe["ac"]["fe_pole_hz"],
              "sl_ncodes": len(SL_CODES)})
    for k, code in enumerate(SL_CODES):
        p[f"sl_code_{k}"] = code
        p[f"sl_thr_{k}"] = fe["thr"][code]
    p.update({"sl_noise_v": fe["noise_v"], "sl_meta_v": fe["meta_v"], "sl_tap_s": fe["tap"],
              "ck_path_s": ck["ck_path"], "ck_ncodes": len(ck["table"])})
    for k, (code, d) in enumerate(ck["table"]):
        p[f"ck_code_{k}"] = code
        p[f"ck_dly_{k}"] = d
    p.update({"ck_spacing_s": ck["spacing"], "ck_jitter_s": CK_JITTER_S,
              "ck_amp_s": ck["ck_amp"], "ck_div_s": ck["ck_div"]})
    bad = [k for k, v in p.items() if not np.isfinite(v)]
    if bad:
        raise CharError(f"parameters not measured: {', '.join(bad)}")
    return p


def write_params(path: Path, p: dict, corner: str) -> None:
    lines = [
        f"# Real-number model parameters at corner {corner}: a generated file, do not edit.",
        "# Written by tobra.characterise (python -m tobra.characterise, run by the model bench:",
        f"# signoff sim signoff/tobra.toml model --corner {corner}) from transistor (schematic)",
        "# runs of the lane's blocks; names and units in doc/interfaces.rst. ck_jitter_s is an",
        "# assumption of the margin estimate, not a measurement. model/params_typ.txt is this file",
        "# at tt, copied from that run's $SIGNOFF_DIR/params_tt.txt (make params-typ).",
    ]
    for k, v in p.items():
        lines.append(f"{k} {int(v)}" if k in ("ch_n", "sl_ncodes", "ck_ncodes") or
                     k.startswith(("sl_code_", "ck_code_")) else f"{k} {v:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


MAIN = ("drv_v1_v", "drv_v0_v", "drv_tau_s", "drv_rout_ohm", "drv_delay_s", "ch_td_s", "ch_n",
        "pad_dc_v", "pad_quiet_v", "fe_gain", "fe_pole_hz", "sl_noise_v", "sl_meta_v",
        "sl_tap_s", "ck_path_s", "ck_amp_s", "ck_div_s", "ck_spacing_s", "ck_jitter_s")


SHARED_DIR = ROOT / "build" / "char"


def inputs_key(c: Corner, root: Path = ROOT) -> str:
    """sha256 over the project's inputs to the characterisation: the corner (name, supplies),
    its header (the kit's model files by path, options, temperature), its netlist (the first
    line, which names the bench, left out: the model and lane benches get the same cells), and
    every file under spice/ and tobra/. The kit's model files and ngspice itself are not hashed:
    a change of kit or simulator does not void an entry in build/char/ (CI's clean clone starts
    with none). A missing header or netlist raises CharError."""
    h = hashlib.sha256(f"{c.name} {c.vdd!r} {c.vgrs!r}\n".encode())
    try:
        h.update(Path(c.header).read_bytes())
        net = Path(c.netlist).read_text()
    except OSError as exc:
        raise CharError(f"inputs: {exc}") from exc
    first, _, rest = net.partition("\n")
    h.update((rest if first.startswith("* The cells of bench") else net).encode())
    for f in sorted(root.glob("spice/**/*.spice")) + sorted(root.glob("tobra/*.py")):
        h.update(str(f.relative_to(root)).encode() + b"\0" + f.read_bytes())
    return h.hexdigest()


def characterise(c: Corner, out: Path | None = None, echo=print, shared: Path = SHARED_DIR,
                 run=None) -> dict:
    """The parameters at corner c (``simulate``), shared between the benches of one run: under
    a lock on ``inputs_key``, the first caller simulates and stores the parameters and its
    printed lines in shared/<key>/; a later caller with the same inputs copies them, writes the
    parameter file and prints the same lines after a note that says whose they are. A failed
    run stores nothing (the next caller simulates again); a stored entry that can't be read
    fails. run: the simulation (default ``simulate``), for tests."""
    run = run or simulate
    out = Path(out) if out else c.workdir / f"params_{c.name}.txt"
    key = inputs_key(c)
    store = Path(shared) / key
    store.parent.mkdir(parents=True, exist_ok=True)
    with open(store.parent / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if store.is_dir():
            try:
                p = json.loads((store / "params.json").read_text())
                lines = (store / "lines.txt").read_text().splitlines()
                done_by = (store / "by.txt").read_text().strip()
            except (OSError, ValueError) as exc:
                raise CharError(f"the stored characterisation {store} can't be read ({exc})") from exc
            write_params(out, p, c.name)
            echo(f"# model parameters at {c.name} written to {out}: the characterisation of "
                 f"the run in {done_by}, on the same inputs (build/char/{key[:12]}, "
                 "inputs_key), not simulated again; its lines:")
            for ln in lines:
                echo(ln)
            return p
        lines = []
        p = run(c, out, echo=lambda s: (lines.append(s), echo(s)))
        tmp = Path(shared) / f".{key}.{os.getpid()}"
        tmp.mkdir()
        (tmp / "params.json").write_text(json.dumps(
            {k: int(v) if isinstance(v, (int, np.integer)) else float(v) for k, v in p.items()}))
        (tmp / "lines.txt").write_text("\n".join(
            ln for ln in lines if not ln.startswith("# model parameters at")) + "\n")
        (tmp / "by.txt").write_text(f"{c.workdir}\n")
        tmp.rename(store)
        return p


def simulate(c: Corner, out: Path | None = None, echo=print) -> dict:
    """Run the three decks at corner c, write the parameter file (default
    $SIGNOFF_DIR/params_<corner>.txt) and print the main parameters and the checks as
    `name = number`. Returns the parameters."""
    cpu0, wall0 = cpu_s(), time.time()
    drv = driver(c)
    cpu1 = cpu_s()
    fe = front_end(c, drv["r_out"])
    cpu2 = cpu_s()
    ck = clock_path(c)
    cpu3 = cpu_s()
    p = params_from(drv, fe, ck)
    out = Path(out) if out else c.workdir / f"params_{c.name}.txt"
    write_params(out, p, c.name)
    echo(f"# model parameters at {c.name} written to {out} (transistor runs, "
         f"{netlist_views(c.netlist)})")
    for k in MAIN:
        echo(f"{k} = {p[k]:.6g}")
    for k in range(len(SL_CODES)):
        echo(f"sl_thr_{SL_CODES[k]}_mv = {p[f'sl_thr_{k}'] * 1e3:.4g}")
    for code, d in ck["table"]:
        echo(f"ck_dly_{code}_ps = {d * 1e12:.4g}")
    echo(f"drv_fit_rms_mv = {drv['rms'] * 1e3:.4g}")
    echo(f"ch_fit_max_err = {fe['fit'].max_err:.4g}")
    echo(f"ch_fit_order_real = {fe['fit'].order[0]}")
    echo(f"ch_fit_order_cmplx = {fe['fit'].order[1]}")
    echo(f"ch_pulse_err = {fe['pulse']['max_diff_rel']:.4g}")
    echo(f"ch_dc_gain = {fe['ac']['h_dc']:.6g}")
    echo(f"sl_regen_tau_s = {fe['tau_regen']:.4g}")
    echo(f"ck_amp_drift_ps = {ck['drift_amp'] * 1e12:.3g}")
    echo(f"ck_d0_drift_ps = {ck['drift_d0'] * 1e12:.3g}")
    echo(f"ck_spacing_drift_ps = {ck['drift_spacing'] * 1e12:.3g}")
    echo(f"char_cpu_drv_s = {cpu1 - cpu0:.3g}")
    echo(f"char_cpu_fe_s = {cpu2 - cpu1:.3g}")
    echo(f"char_cpu_ck_s = {cpu3 - cpu2:.3g}")
    echo(f"char_cpu_s = {cpu3 - cpu0:.4g}")
    echo(f"# characterisation: {cpu3 - cpu0:.1f} CPU s, ngspice and Python "
         f"({time.time() - wall0:.1f} s wall); the budget (R8) is {CPU_BUDGET_S:.0f} CPU s a "
         "corner")
    return p


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", help="parameter file (default $SIGNOFF_DIR/params_<corner>.txt)")
    args = ap.parse_args(argv)
    c = Corner.from_env()
    characterise(c, Path(args.out) if args.out else None)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CharError, BenchError, ValueError) as exc:
        print(f"characterise: {exc}", file=sys.stderr)
        sys.exit(1)
