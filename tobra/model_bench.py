"""The `model` bench: the real-number model with the logic's RTL at one corner.

Run by ``signoff`` as the command bench ``model`` at each corner (``signoff sim
signoff/tobra.toml model --corner tt`` while designing). Steps:

1. tobra.characterise: short transistor runs of the lane's blocks at the corner (every deck
   includes ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``) give the model's parameters, written
   to ``$SIGNOFF_DIR/params_<corner>.txt`` (no cache: every run simulates).
2. The harness build/model/tb_link (Verilator, built by ``make model``: lane_model between two
   tobra_logic instances, model/tb_link.sv) with ``+params=`` that file, one run a case:
   ``train`` (train_time_us, mask_violations_trained, the codes found), ``skewed``
   (mask_violations_skewed: SKEWS_PS injected, judged before deskew), ``out_of_range``
   (out_of_range_timeouts: OFFSET_MV on one slicer, beyond the trim range), ``margin`` at the
   codes that ``train`` found (margin_ui_1e12, a stretch row, with the noise and jitter it
   assumes printed beside it). Each case prints the model's speed; the bench prints
   cpu_s_per_bit (the largest of the cases).

Every figure comes from the model (the parameters from the schematic). A missing harness, a case
that exits non-zero or a figure a case did not print ends the bench with a non-zero exit.
``lane_codes`` gives the lane bench bit 0's codes from the logic trained on the model and the
model's eye at the RX pad at those codes.

The stress channel (review F2, ``stress_channel``): the same .ac as the characterisation's front
end deck with spice/pkg/chan_stress.spice in place of chan_12mm (the corner's pads, driver output
resistance and RX input), fitted by the same vector-fit path and checked by the same pulse test;
the parameter file with that fit, and the pad's DC level from that deck's .op, trains the logic
(``train``) and gives the eye at the RX pad (``eye``): stress_eye_height_mv, stress_eye_width_ui,
stress_trained (1 when training reached TRAINED, 0 when it ended elsewhere), beside
lane_channel_eye_height_mv and lane_channel_eye_width_ui (the same eye case on chan_12mm's fit),
reported with no limit. A stress fit or run that fails ends the bench non-zero; a training that fails is a figure.
"""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from tobra.lane import BenchError, Corner, figures, note, say

ROOT = Path(__file__).resolve().parent.parent
HARNESS = ROOT / "build" / "model" / "tb_link"
CASE_TIMEOUT_S = 600
NB = 8
# skewed: a skew on each bit's CKd across one UI and more (review R3's eight skews, ps)
SKEWS_PS = (-250, -180, -110, -40, 40, 110, 180, 250)
# out_of_range: +80 mV pad-referred on bit 3's even slicer (the harness's stated default), the
# others 0. The trim is designed to reach +-40 mV at the pad at least (review R4) and the
# slicer's header states ~+-52 mV; the characterised reach on the quiet line was 57.6 mV at tt
# and 61.8 mV at ff_cold (model bench, schematic). The reach is printed beside the figure
# (trim_reach_pos_mv, trim_reach_neg_mv).
OFFSET_SLICER = 6                  # e0 o0 e1 o1 e2 o2 e3: bit 3's even slicer
OFFSET_MV = 80.0

# figures each case must print (model/tb_link.sv's header)
NEEDS = {
    "train": ["train_time_us", "mask_violations_trained", "trained_decisions", "state",
              "cpu_s_per_bit", "sim_bits"] + [f"{k}_{b}" for b in range(NB)
                                              for k in ("trim_e", "trim_o", "dly")],
    "skewed": ["mask_violations_skewed", "decisions_skewed", "cpu_s_per_bit", "sim_bits"],
    "out_of_range": ["out_of_range_timeouts", "cpu_s_per_bit", "sim_bits"],
    "margin": ["margin_ui_1e12", "margin_noise_mv", "margin_jitter_ps", "margin_bits",
               "cpu_s_per_bit", "sim_bits"],
    "eye": ["eye_points", "eye_bits", "cpu_s_per_bit", "sim_bits"],
}


class TrainingFailed(BenchError):
    """The harness ran, and the link's training ended in an error state (or did not end within
    the harness's count of words): a measured outcome, not a failed simulation. ``figures`` holds
    what the case printed before it stopped."""

    def __init__(self, msg: str, figs: dict[str, float]):
        super().__init__(msg)
        self.figures = figs


# a simulator's error line: Verilator's %Fatal (also from a final block after $finish, with exit
# status 0) or %Error; the model and the logic benches fail a run that prints one
SIM_ERROR = re.compile(r"%(Fatal|Error)\b")
TRAINING_FAILED = ("tb_link: training ended in state", "tb_link: training did not end within")


def parse_case(text: str, case: str) -> dict[str, float]:
    """The `name = number` lines of a case's output; every figure NEEDS[case] names must be
    there, or BenchError."""
    figs = figures(text)
    missing = [k for k in NEEDS[case] if k not in figs]
    if missing:
        raise BenchError(f"model case {case}: no {', '.join(missing)} in its output")
    return figs


def run_case(params: Path, case: str, workdir: Path, extra=(), harness: Path = HARNESS) -> dict:
    """One run of the harness; its output kept in workdir/model_<case>.log."""
    if not Path(harness).is_file():
        raise BenchError(f"model harness {harness} is missing (make model builds it)")
    cmd = [str(harness), f"+params={params}", f"+case={case}", *extra]
    try:
        proc = subprocess.run(cmd, cwd=workdir, capture_output=True, text=True,
                              timeout=CASE_TIMEOUT_S)
    except subprocess.TimeoutExpired as exc:
        raise BenchError(f"model case {case}: no end within {CASE_TIMEOUT_S} s") from exc
    text = proc.stdout + proc.stderr
    (Path(workdir) / f"model_{case}.log").write_text(" ".join(cmd) + "\n" + text)
    if proc.returncode != 0:
        tail = "\n".join(text.splitlines()[-6:])
        if any(m in text for m in TRAINING_FAILED):
            raise TrainingFailed(f"model case {case}: training did not reach TRAINED:\n{tail}",
                                 figures(text))
        raise BenchError(f"model case {case} exited with {proc.returncode}:\n{tail}")
    # Verilator prints a $fatal of a final block (after $finish) as %Fatal and still exits 0
    sim_errors = [ln for ln in text.splitlines() if SIM_ERROR.search(ln)]
    if sim_errors:
        raise BenchError(f"model case {case} exited 0 but printed: {sim_errors[0].strip()}")
    return parse_case(text, case)


def codes_of(train: dict, bit: int = 0) -> tuple[int, int, int]:
    return (int(train[f"trim_e_{bit}"]), int(train[f"trim_o_{bit}"]), int(train[f"dly_{bit}"]))


def code_args(train: dict) -> list[str]:
    """+trim_e= +trim_o= +dly= with the eight bits' codes from a train run."""
    out = []
    for k in ("trim_e", "trim_o", "dly"):
        out.append(f"+{k}=" + ",".join(str(int(train[f"{k}_{b}"])) for b in range(NB)))
    return out


def model_eye(eye_file: Path, pad_quiet_v: float) -> dict:
    """Eye of the model's RX pad waveform (the harness's eye file: `t_s v_V` lines, PRBS7 on
    every bit), judged as the lane judges the transistors' (tobra.lane.eye_of): height, width
    and the centre against the quiet line (mV)."""
    from tobra import lane

    rows = []
    for ln in Path(eye_file).read_text().splitlines():
        if not ln.strip() or ln.lstrip().startswith("#"):
            continue
        try:
            t, v = (float(x) for x in ln.split())
        except ValueError as exc:
            raise BenchError(f"{eye_file}: garbled line {ln[:60]!r}") from exc
        rows.append((t, v))
    if len(rows) < 2 * 127 * 16:
        raise BenchError(f"{eye_file}: {len(rows)} points, too few for a PRBS7 eye")
    a = np.array(rows)
    t, v = a[:, 0], a[:, 1]
    # judged from 8 UI after the file's start, as the lane judges its own eye
    t_first = t[0] + 8 * lane.UI_S
    _, e = lane.eye_of(t, v, t_first)
    return {"eye_height_mv": e["eye_height_v"] * 1e3, "eye_width_ui": e["eye_width_ui"],
            "eye_centre_mv": (e["threshold_v"] - pad_quiet_v) * 1e3}


def lane_codes(c: Corner) -> dict:
    """For the lane bench: characterise at the corner, train on the model, and take bit 0's trim
    and delay codes; the model's eye at the RX pad at those codes."""
    from tobra import characterise

    params = c.workdir / f"params_{c.name}.txt"
    p = characterise.characterise(c, params, echo=lambda s: print(f"# {s}"))
    train = run_case(params, "train", c.workdir)
    if int(train["state"]) != 7:
        raise BenchError(f"model: training ended in state {int(train['state'])}, not TRAINED")
    eye_file = c.workdir / "model_eye.txt"
    run_case(params, "eye", c.workdir, [f"+eye_file={eye_file}", *code_args(train)])
    trim_e, trim_o, dly = codes_of(train)
    return {"trim_e": trim_e, "trim_o": trim_o, "dly": dly,
            "train_time_us": float(train["train_time_us"]),
            **model_eye(eye_file, p["pad_quiet_v"])}


# --------------------------------------------------------------------------------------------
# The stress channel (review F2): the model on a line of the same 4.0 dB at 1 GHz whose loss
# rises with frequency, beside the lane's channel

STRESS_LANE_LINE = "Xch pad_tx pad_rx 0 chan_12mm"     # the channel in characterise.fe_deck
STRESS_NEEDS = ("stress_eye_height_mv", "stress_eye_width_ui", "stress_trained")


def stress_fe_deck(c: Corner, r_out: float) -> str:
    """The characterisation's front-end deck (tobra.characterise.fe_deck: the source behind
    r_out, the TX pad, the RX front end with both slicers) with chan_stress in place of
    chan_12mm. The deck must hold the lane's channel line exactly once, or BenchError."""
    from tobra import channel, characterise

    deck = characterise.fe_deck(c, r_out)
    if deck.count(STRESS_LANE_LINE) != 1:
        raise BenchError(f"stress: the front-end deck holds {deck.count(STRESS_LANE_LINE)} lines "
                         f"'{STRESS_LANE_LINE}', not one")
    return deck.replace(STRESS_LANE_LINE, f".include {channel.STRESS_SPICE}\n"
                        f"Xch pad_tx pad_rx 0 {channel.STRESS_SUBCKT}")


def stress_params(text: str, fit_params: dict, pad_dc_v: float) -> str:
    """The parameter file's text with the channel's lines (ch_*) replaced by fit_params and the
    RX pad's DC levels moved to the stress line's: pad_dc_v as measured on it, pad_quiet_v by the
    same step (both are rx_ls's bias current into the termination in parallel with the line
    and the driver; the line's R_dc is what differs). Every other line is kept. A file without
    ch_n, pad_dc_v or pad_quiet_v, or a line that does not read `name value`, raises
    BenchError."""
    keep, old = [], {}
    for ln in text.splitlines():
        if not ln.strip() or ln.lstrip().startswith("#"):
            keep.append(ln)
            continue
        parts = ln.split()
        if len(parts) != 2:
            raise BenchError(f"stress: parameter line {ln[:60]!r} is not `name value`")
        try:
            val = float(parts[1])
        except ValueError as exc:
            raise BenchError(f"stress: parameter line {ln[:60]!r} is not `name value`") from exc
        old[parts[0]] = val
        if not parts[0].startswith("ch_") and parts[0] not in ("pad_dc_v", "pad_quiet_v"):
            keep.append(ln)
    missing = [k for k in ("ch_n", "pad_dc_v", "pad_quiet_v") if k not in old]
    if missing:
        raise BenchError(f"stress: the parameter file has no {', '.join(missing)}")
    step = pad_dc_v - old["pad_dc_v"]
    keep.append(f"pad_dc_v {pad_dc_v:.9g}")
    keep.append(f"pad_quiet_v {old['pad_quiet_v'] + step:.9g}")
    for k, v in fit_params.items():
        keep.append(f"{k} {int(v)}" if k == "ch_n" else f"{k} {v:.9g}")
    return "\n".join(keep) + "\n"


def stress_figures(train: dict | None, eye: dict) -> dict:
    """The stress channel's figures from its train case (None when training did not reach
    TRAINED) and its eye (model_eye). stress_trained is 1 only for a train case that ended in
    TRAINED (state 7)."""
    for k in ("eye_height_mv", "eye_width_ui"):
        if k not in eye or not np.isfinite(eye[k]):
            raise BenchError(f"stress: the eye gave no {k}")
    trained = int(train is not None and int(train["state"]) == 7)
    return {"stress_eye_height_mv": float(eye["eye_height_mv"]),
            "stress_eye_width_ui": float(eye["eye_width_ui"]),
            "stress_trained": trained}


def stress_channel(c: Corner, params: Path, p: dict) -> dict:
    """Fit the stress channel at the corner and run the model on it (train, then the RX pad eye
    at the codes found); print and return its figures. Works in $SIGNOFF_DIR/stress."""
    import dataclasses

    from tobra import characterise
    from tobra.lane import Session

    cpu0 = characterise.cpu_s()
    wd = c.workdir / "stress"
    wd.mkdir(parents=True, exist_ok=True)
    cs = dataclasses.replace(c, workdir=wd)
    ng = Session(stress_fe_deck(c, p["drv_rout_ohm"]), wd / "stress_fe.sp")
    try:
        ac = characterise.front_end_ac(cs, ng)
    finally:
        ng.close()
    try:
        fit, chk = characterise.channel_fit(ac)
    except characterise.CharError as exc:
        raise BenchError(f"stress: {exc}") from exc
    sp = wd / f"params_stress_{c.name}.txt"
    sp.write_text(stress_params(Path(params).read_text(), fit.params(), ac["pad_dc"]))
    say("stress_ch_dc_gain", float(ac["h_dc"]))
    say("stress_ch_td_s", float(fit.td_s))
    say("stress_ch_n", len(fit.poles))
    say("stress_ch_fit_max_err", float(fit.max_err))
    say("stress_ch_pulse_err", float(chk["max_diff_rel"]))
    say("stress_pad_dc_mv", float(ac["pad_dc"]) * 1e3)
    figs = stress_run(sp, params, wd, p["pad_quiet_v"])
    say("stress_cpu_s", characterise.cpu_s() - cpu0)
    return figs


def stress_run(stress_params_file: Path, params: Path, wd: Path, pad_quiet_v: float,
               harness: Path = HARNESS) -> dict:
    """The model on the stress channel's parameter file: train (a training that ends in an error
    state is stress_trained = 0), then the RX pad eye at the codes found (the harness's default
    codes if training failed: the pad's eye does not depend on them), and the same eye case on
    the lane's parameter file. Prints and returns the figures; any other failure of the harness
    raises BenchError."""
    sp = stress_params_file
    train = None
    try:
        train = run_case(sp, "train", wd, harness=harness)
    except TrainingFailed as exc:
        note(f"stress channel: {exc}")
    if train is not None and int(train["state"]) == 7:
        codes = code_args(train)
        say("stress_train_time_us", float(train["train_time_us"]))
        say("stress_mask_violations_trained", int(train["mask_violations_trained"]))
        note("stress channel: bit 0 trim {}/{}, delay code {} (model)".format(*codes_of(train)))
    else:
        # the RX pad's eye does not depend on the RX codes; the harness's own codes are used
        codes = []
        note("stress channel: training did not reach TRAINED; the RX pad eye is taken at the "
             "harness's default codes")
    eye_file = Path(wd) / "model_eye_stress.txt"
    run_case(sp, "eye", wd, [f"+eye_file={eye_file}", *codes], harness=harness)
    eye = model_eye(eye_file, pad_quiet_v)
    figs = stress_figures(train, eye)
    # the lane's channel in the same harness and run, for the comparison (its eye at the RX pad
    # does not depend on the RX codes either)
    lwd = Path(wd) / "lane_channel"
    lwd.mkdir(parents=True, exist_ok=True)
    lane_file = lwd / "model_eye_lane_channel.txt"
    run_case(params, "eye", lwd, [f"+eye_file={lane_file}", *codes], harness=harness)
    lane_eye = model_eye(lane_file, pad_quiet_v)
    figs["lane_channel_eye_height_mv"] = float(lane_eye["eye_height_mv"])
    figs["lane_channel_eye_width_ui"] = float(lane_eye["eye_width_ui"])
    for k, v in figs.items():
        say(k, v)
    note("stress_* figures: the model on spice/pkg/chan_stress.spice (4.0 dB at 1 GHz, loss "
         "rising with frequency), lane_channel_* the model on chan_12mm at the same codes; "
         "reported with no limit; the lane's channel stays chan_12mm")
    return figs


def main() -> int:
    from tobra import characterise

    c = Corner.from_env()
    note(f"model bench at {c.name}: parameters from transistor runs (schematic), figures from the "
         "real-number model with the logic's RTL")
    if not HARNESS.is_file():
        raise BenchError(f"model harness {HARNESS} is missing (make model builds it)")
    params = c.workdir / f"params_{c.name}.txt"
    p = characterise.characterise(c, params)
    thr = [p[f"sl_thr_{k}"] for k in range(int(p["sl_ncodes"]))]
    # the largest positive and negative slicer offsets the trim absorbs on the quiet line
    say("trim_reach_pos_mv", (p["pad_quiet_v"] - min(thr)) * 1e3)
    say("trim_reach_neg_mv", (max(thr) - p["pad_quiet_v"]) * 1e3)
    note(f"out_of_range: {OFFSET_MV:g} mV on slicer {OFFSET_SLICER} (bit 3, even); skewed: "
         f"{', '.join(str(x) for x in SKEWS_PS)} ps on bits 0..7")
    offs = ["0"] * (2 * NB)
    offs[OFFSET_SLICER] = f"{OFFSET_MV:g}"
    out, failed = {}, {}
    for case, extra in (("train", []),
                        ("skewed", ["+skew_ps=" + ",".join(str(x) for x in SKEWS_PS)])):
        try:
            out[case] = run_case(params, case, c.workdir, extra)
        except TrainingFailed as exc:
            # the link did not train: the rows that need a trained link get no figure and fail
            # ("no line printed"); what the case measured before it stopped is still printed
            failed[case] = exc.figures
            note(f"{exc}")
    out["out_of_range"] = run_case(params, "out_of_range", c.workdir,
                                   ["+offset_mv=" + ",".join(offs)])
    stress_channel(c, params, p)
    if failed:
        for case, figs in failed.items():
            if "state" in figs:
                say(f"{case}_state", int(figs["state"]))
            if case == "skewed" and "mask_violations_skewed" in figs:
                say("mask_violations_skewed", int(figs["mask_violations_skewed"]))
        say("out_of_range_timeouts", int(out["out_of_range"]["out_of_range_timeouts"]))
        note("training did not reach TRAINED: train_time_us, the trained mask and the margin are "
             "not printed, so their rows fail")
        return 0
    if int(out["train"]["state"]) != 7:
        note(f"training ended in state {int(out['train']['state'])}, not TRAINED (7)")
    out["margin"] = run_case(params, "margin", c.workdir, code_args(out["train"]))
    say("train_time_us", float(out["train"]["train_time_us"]))
    say("train_state", int(out["train"]["state"]))
    say("mask_violations_trained", int(out["train"]["mask_violations_trained"]))
    say("trained_decisions", int(out["train"]["trained_decisions"]))
    say("mask_violations_skewed", int(out["skewed"]["mask_violations_skewed"]))
    say("decisions_skewed", int(out["skewed"]["decisions_skewed"]))
    say("out_of_range_timeouts", int(out["out_of_range"]["out_of_range_timeouts"]))
    say("margin_ui_1e12", float(out["margin"]["margin_ui_1e12"]))
    say("margin_noise_mv", float(out["margin"]["margin_noise_mv"]))
    say("margin_jitter_ps", float(out["margin"]["margin_jitter_ps"]))
    say("margin_bits", int(out["margin"]["margin_bits"]))
    for b in range(NB):
        note(f"bit {b}: trim {int(out['train'][f'trim_e_{b}'])}/{int(out['train'][f'trim_o_{b}'])}"
             f", delay code {int(out['train'][f'dly_{b}'])} (model)")
    say("cpu_s_per_bit", max(float(f["cpu_s_per_bit"]) for f in out.values()))
    say("model_bits", int(sum(f["sim_bits"] for f in out.values())))
    note("margin_ui_1e12 is a model estimate with the noise and jitter printed beside it; no error "
         "rate is proved by a run of this length")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError, RuntimeError) as exc:
        print(f"model: {exc}", file=sys.stderr)
        sys.exit(1)
