"""tobra.model_bench: running the model harness and reading what it prints. A stand-in harness
(a shell script in a temporary folder) prints known figures; a missing harness, a failing case
and a figure a case did not print must each end in BenchError. The model's eye is judged on a
PRBS7 waveform of known levels."""
import stat

import numpy as np
import pytest

from tobra import bits as tbits
from tobra import model_bench as mb
from tobra.lane import BenchError

TRAIN_OUT = "\n".join(
    ["state = 7", "train_time_us = 13.250", "trained_decisions = 4096",
     "mask_violations_trained = 0", "cpu_s_per_bit = 2.5e-05", "sim_bits = 20000"]
    + [f"{k}_{b} = {v + b}" for b in range(8) for k, v in (("trim_e", 30), ("trim_o", 20),
                                                           ("dly", 5))])


def fake_harness(tmp_path, text, code=0):
    h = tmp_path / "tb_link"
    h.write_text("#!/bin/sh\ncat <<'EOF'\n" + text + "\nEOF\n" + f"exit {code}\n")
    h.chmod(h.stat().st_mode | stat.S_IEXEC)
    return h


def test_train_case_read(tmp_path):
    h = fake_harness(tmp_path, TRAIN_OUT)
    f = mb.run_case(tmp_path / "p.txt", "train", tmp_path, harness=h)
    assert f["train_time_us"] == pytest.approx(13.25)
    assert mb.codes_of(f, 0) == (30, 20, 5)
    assert mb.codes_of(f, 7) == (37, 27, 12)
    assert mb.code_args(f)[0] == "+trim_e=30,31,32,33,34,35,36,37"
    assert (tmp_path / "model_train.log").read_text().startswith(str(h))


def test_missing_figure_fails(tmp_path):
    h = fake_harness(tmp_path, TRAIN_OUT.replace("mask_violations_trained = 0\n", ""))
    with pytest.raises(BenchError, match="mask_violations_trained"):
        mb.run_case(tmp_path / "p.txt", "train", tmp_path, harness=h)


def test_failing_case_fails(tmp_path):
    h = fake_harness(tmp_path, TRAIN_OUT, code=1)
    with pytest.raises(BenchError, match="exited with 1"):
        mb.run_case(tmp_path / "p.txt", "train", tmp_path, harness=h)


def test_missing_harness_fails(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        mb.run_case(tmp_path / "p.txt", "train", tmp_path, harness=tmp_path / "no_such")


def test_garbled_figure_is_missing(tmp_path):
    h = fake_harness(tmp_path, TRAIN_OUT.replace("train_time_us = 13.250", "train_time_us = x"))
    with pytest.raises(BenchError, match="train_time_us"):
        mb.run_case(tmp_path / "p.txt", "train", tmp_path, harness=h)


def eye_file(tmp_path, hi, lo, quiet, name="eye.txt"):
    """PRBS7 at 64 points a UI, levels hi / lo with raised-cosine transitions."""
    ui, n = 500e-12, 64
    b = np.tile(tbits.prbs7(127), 4)
    t = np.arange(len(b) * n) * ui / n
    lv = np.where(b == 1, hi, lo).astype(float)
    x = np.repeat(lv, n)
    prev = np.repeat(np.r_[lv[0], lv[:-1]], n)
    ph = np.tile(np.arange(n) / n, len(b))
    w = np.clip(ph / 0.3, 0, 1)
    v = prev + (x - prev) * (0.5 - 0.5 * np.cos(np.pi * w))
    p = tmp_path / name
    p.write_text("# model eye\n" + "\n".join(f"{a:.6e} {c:.6e}" for a, c in zip(t, v)) + "\n")
    return p


@pytest.mark.parametrize("hi,lo", [(0.10, -0.06), (0.06, -0.10)])
def test_model_eye_known_levels(tmp_path, hi, lo):
    """Unequal levels in both orders: the centre moves with them, the height does not."""
    e = mb.model_eye(eye_file(tmp_path, hi, lo, 0.02), 0.02)
    assert e["eye_height_mv"] == pytest.approx((hi - lo) * 1e3, rel=0.02)
    assert e["eye_centre_mv"] == pytest.approx(((hi + lo) / 2 - 0.02) * 1e3, abs=1.0)
    assert 0.5 < e["eye_width_ui"] <= 1.0


def test_model_eye_garbled_fails(tmp_path):
    p = tmp_path / "bad.txt"
    p.write_text("0 0.1\n1e-12 x\n")
    with pytest.raises(BenchError):
        mb.model_eye(p, 0.0)
    p.write_text("0 0.1\n1e-12 0.1\n")
    with pytest.raises(BenchError):
        mb.model_eye(p, 0.0)


def test_training_failure_is_a_measured_outcome(tmp_path):
    # the harness stops with $fatal when the link's training ends in an error state: that is a
    # result (the rows that need a trained link get no figure), not a failed simulation
    out = "state = 10\ndecisions_skewed = 500\nmask_violations_skewed = 42\n" \
          "%Fatal: tb_link.sv:250: tb_link: training ended in state 10\n"
    h = fake_harness(tmp_path, out, code=1)
    with pytest.raises(mb.TrainingFailed) as info:
        mb.run_case(tmp_path / "p.txt", "skewed", tmp_path, harness=h)
    assert info.value.figures["state"] == 10
    assert info.value.figures["mask_violations_skewed"] == 42


def test_other_harness_failure_is_not_a_training_outcome(tmp_path):
    h = fake_harness(tmp_path, "%Fatal: tb_link: +params=... cannot be read\n", code=1)
    with pytest.raises(mb.BenchError) as info:
        mb.run_case(tmp_path / "p.txt", "train", tmp_path, harness=h)
    assert not isinstance(info.value, mb.TrainingFailed)


def test_fatal_line_with_exit_0_fails(tmp_path):
    # lane_model's cross-checks run in a final block after $finish: Verilator prints %Fatal and
    # exits 0; the case must still fail
    fatal = ("[20022391000] %Fatal: lane_model.sv:129: Assertion failed in tb_link.u_model: "
             "lane_model: the cover property counted 0 trained decisions, the plain count 52608")
    h = fake_harness(tmp_path, TRAIN_OUT + "\n" + fatal, code=0)
    with pytest.raises(BenchError, match="cover property"):
        mb.run_case(tmp_path / "p.txt", "train", tmp_path, harness=h)
    h = fake_harness(tmp_path, TRAIN_OUT + "\n%Error: tb_link.sv:3: something", code=0)
    with pytest.raises(BenchError, match="%Error"):
        mb.run_case(tmp_path / "p.txt", "train", tmp_path, harness=h)


# --- the stress channel (review F2) ----------------------------------------------------------

PARAMS = """# a parameter file
drv_v1_v 0.23
ch_td_s 7.0e-11
ch_d 0
ch_n 2
ch_p_re_0 -1e11
ch_p_im_0 0
ch_r_re_0 2e10
ch_r_im_0 0
ch_p_re_1 -3e11
ch_p_im_1 0
ch_r_re_1 1e10
ch_r_im_1 0
pad_dc_v 0.0210
pad_quiet_v 0.0215
fe_gain 3.85
"""
FIT = {"ch_td_s": 4.0e-11, "ch_d": 0.0, "ch_n": 1, "ch_p_re_0": -2e11, "ch_p_im_0": 0.0,
       "ch_r_re_0": 8e10, "ch_r_im_0": 0.0}


def read_params(text):
    return {ln.split()[0]: float(ln.split()[1]) for ln in text.splitlines()
            if ln.strip() and not ln.startswith("#")}


def test_stress_params_replace_the_channel_and_move_the_pad():
    out = read_params(mb.stress_params(PARAMS, FIT, 0.0190))
    assert out["ch_td_s"] == pytest.approx(4.0e-11)
    assert out["ch_n"] == 1
    assert "ch_p_re_1" not in out                  # the lane fit's second pole is gone
    assert out["pad_dc_v"] == pytest.approx(0.0190)
    assert out["pad_quiet_v"] == pytest.approx(0.0195)   # moved by the same -2.0 mV step
    assert out["drv_v1_v"] == pytest.approx(0.23) and out["fe_gain"] == pytest.approx(3.85)


def test_stress_params_step_has_its_sign():
    out = read_params(mb.stress_params(PARAMS, FIT, 0.0230))
    assert out["pad_quiet_v"] == pytest.approx(0.0235)


@pytest.mark.parametrize("drop", ["ch_n 2\n", "pad_dc_v 0.0210\n", "pad_quiet_v 0.0215\n"])
def test_stress_params_missing_line_fails(drop):
    with pytest.raises(BenchError, match="no "):
        mb.stress_params(PARAMS.replace(drop, ""), FIT, 0.019)


def test_stress_params_garbled_line_fails():
    with pytest.raises(BenchError, match="name value"):
        mb.stress_params(PARAMS.replace("ch_d 0", "ch_d zero"), FIT, 0.019)
    with pytest.raises(BenchError, match="name value"):
        mb.stress_params(PARAMS.replace("ch_d 0", "ch_d 0 1"), FIT, 0.019)


def test_stress_figures_known_answers():
    eye = {"eye_height_mv": 120.5, "eye_width_ui": 0.91}
    f = mb.stress_figures({"state": 7}, eye)
    assert set(mb.STRESS_NEEDS) <= set(f)
    assert f["stress_trained"] == 1
    assert f["stress_eye_height_mv"] == pytest.approx(120.5)
    assert f["stress_eye_width_ui"] == pytest.approx(0.91)
    assert mb.stress_figures({"state": 10}, eye)["stress_trained"] == 0
    assert mb.stress_figures(None, eye)["stress_trained"] == 0


@pytest.mark.parametrize("drop", ["eye_height_mv", "eye_width_ui"])
def test_stress_figures_missing_eye_figure_fails(drop):
    eye = {"eye_height_mv": 120.5, "eye_width_ui": 0.91}
    del eye[drop]
    with pytest.raises(BenchError, match=drop):
        mb.stress_figures({"state": 7}, eye)
    with pytest.raises(BenchError, match="eye_height_mv"):
        mb.stress_figures({"state": 7}, {"eye_height_mv": float("nan"), "eye_width_ui": 0.9})


def case_harness(tmp_path, train_text, train_code, eyes):
    """A stand-in harness: +case=train prints train_text and exits train_code; +case=eye copies
    the eye file named for its +params= file (eyes: {params file name: eye file}) to +eye_file=
    and prints the eye case's figures."""
    lines = ["#!/bin/sh", 'case=""; params=""; out=""', 'for a in "$@"; do', '  case "$a" in',
             '    +case=*) case="${a#+case=}";;', '    +params=*) params="${a#+params=}";;',
             '    +eye_file=*) out="${a#+eye_file=}";;', "  esac", "done",
             'if [ "$case" = train ]; then', "cat <<'EOF'", train_text, "EOF",
             f"exit {train_code}", "fi"]
    for name, src in eyes.items():
        lines += [f'if [ "$(basename "$params")" = {name} ]; then cp {src} "$out"; fi']
    lines += ['[ -s "$out" ] || exit 3',
              'echo "eye_points = 32512"; echo "eye_bits = 508"',
              'echo "cpu_s_per_bit = 1e-05"; echo "sim_bits = 600"', "exit 0"]
    h = tmp_path / "tb_link"
    h.write_text("\n".join(lines) + "\n")
    h.chmod(h.stat().st_mode | stat.S_IEXEC)
    return h


def stress_setup(tmp_path):
    wd = tmp_path / "run"
    wd.mkdir()
    eyes = {"stress.txt": eye_file(tmp_path, 0.09, -0.05, 0.02, "eye_s.txt"),
            "lane.txt": eye_file(tmp_path, 0.10, -0.06, 0.02, "eye_l.txt")}
    return wd, eyes


def test_stress_run_trained(tmp_path, capsys):
    wd, eyes = stress_setup(tmp_path)
    h = case_harness(tmp_path, TRAIN_OUT, 0, eyes)
    f = mb.stress_run(tmp_path / "stress.txt", tmp_path / "lane.txt", wd, 0.02, harness=h)
    assert f["stress_trained"] == 1
    # each channel's own eye, not the other's: 140 and 160 mV
    assert f["stress_eye_height_mv"] == pytest.approx(140.0, rel=0.02)
    assert f["lane_channel_eye_height_mv"] == pytest.approx(160.0, rel=0.02)
    out = capsys.readouterr().out
    assert "stress_trained = 1" in out and "stress_train_time_us = 13.25" in out
    # the eye ran at the codes the stress training found
    assert "+trim_e=30,31" in (wd / "model_eye.log").read_text()


def test_stress_run_failed_training_is_a_figure(tmp_path, capsys):
    wd, eyes = stress_setup(tmp_path)
    out = "state = 10\n%Fatal: tb_link.sv:250: tb_link: training ended in state 10"
    h = case_harness(tmp_path, out, 1, eyes)
    f = mb.stress_run(tmp_path / "stress.txt", tmp_path / "lane.txt", wd, 0.02, harness=h)
    assert f["stress_trained"] == 0
    assert f["stress_eye_height_mv"] == pytest.approx(140.0, rel=0.02)
    assert "stress_trained = 0" in capsys.readouterr().out


def test_stress_run_other_harness_failure_fails(tmp_path):
    wd, eyes = stress_setup(tmp_path)
    h = case_harness(tmp_path, "%Fatal: tb_link: +params=... cannot be read", 1, eyes)
    with pytest.raises(BenchError):
        mb.stress_run(tmp_path / "stress.txt", tmp_path / "lane.txt", wd, 0.02, harness=h)


def test_stress_run_eye_without_its_file_fails(tmp_path):
    """The stress eye case exits non-zero (the stand-in wrote no eye file): the run fails."""
    wd, eyes = stress_setup(tmp_path)
    h = case_harness(tmp_path, TRAIN_OUT, 0, {"lane.txt": eyes["lane.txt"]})
    with pytest.raises(BenchError):
        mb.stress_run(tmp_path / "stress.txt", tmp_path / "lane.txt", wd, 0.02, harness=h)


def test_stress_deck_swaps_the_channel(tmp_path, monkeypatch):
    from tobra import characterise
    from tobra.lane import Corner

    (tmp_path / "n.spice").write_text("* The cells of bench model\n")
    c = Corner("tt", 1.8, 0.25, "h.spice", str(tmp_path / "n.spice"), tmp_path)
    d = mb.stress_fe_deck(c, 45.0)
    assert "Xch pad_tx pad_rx 0 chan_stress" in d
    assert "chan_stress.spice" in d
    assert " chan_12mm" not in d
    monkeypatch.setattr(characterise, "fe_deck", lambda c, r: "* no channel here\n")
    with pytest.raises(BenchError, match="not one"):
        mb.stress_fe_deck(c, 45.0)
