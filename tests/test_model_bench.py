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
