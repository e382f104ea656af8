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
"""
from __future__ import annotations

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
    sim_errors = [ln for ln in text.splitlines() if "%Fatal" in ln or "%Error" in ln]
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
