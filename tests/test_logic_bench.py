"""Tests of the logic bench's reading of its runs (tobra/logic_bench.py)."""
from pathlib import Path

import pytest

from tobra import logic_bench as lb
from tobra.logic_bench import (CASE_NAMES, EYES_MV, cases, launch_scale, parse_case_output,
                                parse_reset_output, read_params, trim_reach_mv)

CASES_DIR = Path(__file__).parent / "cases"


def test_pass_case_reads_every_check():
    r = parse_case_output((CASES_DIR / "logic_case_pass.log").read_text(), "train")
    assert r.passed
    assert [c for c, _ in r.checks] == ["trained", "train_time_under_40us", "link_data", "link_mask"]
    assert all(ok for _, ok in r.checks)


def test_failed_check_fails_the_case_and_is_named():
    r = parse_case_output((CASES_DIR / "logic_case_fail.log").read_text(), "marker")
    assert not r.passed
    assert r.why == "failed: some_bits_delayed"


def test_fatal_line_fails_a_passing_case():
    # the model's cross-check printed by a final block after $finish (exit 0): the case fails
    text = (CASES_DIR / "logic_case_fatal.log").read_text()
    r = parse_case_output(text, "train")
    assert not r.passed
    assert "%Fatal" in r.why and "cover property" in r.why
    assert all(ok for _, ok in r.checks)


def test_error_line_fails_a_passing_case():
    text = (CASES_DIR / "logic_case_pass.log").read_text() + "%Error: tb_logic.sv:12: bad\n"
    r = parse_case_output(text, "train")
    assert not r.passed and "%Error" in r.why
    # and the same log without it passes
    assert parse_case_output((CASES_DIR / "logic_case_pass.log").read_text(), "train").passed


def test_missing_verdict_raises():
    text = (CASES_DIR / "logic_case_pass.log").read_text().replace("CASE train pass\n", "")
    with pytest.raises(ValueError, match="0 verdict lines"):
        parse_case_output(text, "train")


def test_verdict_of_another_case_raises():
    with pytest.raises(ValueError, match="names case train"):
        parse_case_output((CASES_DIR / "logic_case_pass.log").read_text(), "regs")


def test_pass_verdict_with_a_failed_check_raises():
    text = (CASES_DIR / "logic_case_fail.log").read_text().replace("CASE marker FAIL",
                                                                   "CASE marker pass")
    with pytest.raises(ValueError, match="1 failed"):
        parse_case_output(text, "marker")


def test_pass_verdict_with_no_check_raises():
    with pytest.raises(ValueError, match="0 checks"):
        parse_case_output("CASE train pass\n", "train")


def test_garbled_lines_raise():
    with pytest.raises(ValueError, match="unreadable check"):
        parse_case_output("check trained maybe\nCASE train pass\n", "train")
    with pytest.raises(ValueError, match="unreadable verdict"):
        parse_case_output("check trained pass\nCASE train passed\n", "train")


def test_two_verdicts_raise():
    with pytest.raises(ValueError, match="2 verdict lines"):
        parse_case_output("check a pass\nCASE train pass\nCASE train pass\n", "train")


def test_reset_count_read():
    assert parse_reset_output((CASES_DIR / "logic_reset.log").read_text()) == 3
    assert parse_reset_output("reset_unknown_bits = 0\n") == 0


def test_reset_count_missing_or_garbled_raises():
    with pytest.raises(ValueError):
        parse_reset_output("unknown while held = 0, after release = 0\n")
    with pytest.raises(ValueError):
        parse_reset_output("reset_unknown_bits = x\n")
    with pytest.raises(ValueError):
        parse_reset_output("reset_unknown_bits = 0\nreset_unknown_bits = 0\n")


def test_case_names_unique_and_cover_the_brief():
    names = CASE_NAMES
    assert len(names) == len(set(names))
    for need in ["train", "offset_high", "offset_low", "line_error", "skews", "slip", "marker",
                 "c3", "start_skew_plus", "start_skew_minus", "rst_ckd_high", "rst_ckd_low",
                 "prbs7", "prbs15", "regs", "eye_limit", "eye_too_small", "no_clock",
                 "clock_stops"]:
        assert need in names


def test_offset_plusarg_puts_the_offset_on_the_named_slicer():
    from tobra.logic_bench import _offsets
    arg = _offsets(6, 80.0)
    vals = [float(v) for v in arg.removeprefix("+offset_mv=").split(",")]
    assert len(vals) == 16
    assert vals[6] == 80.0 and sum(abs(v) for v in vals) == 80.0
    vals = [float(v) for v in _offsets(11, -80.0).removeprefix("+offset_mv=").split(",")]
    assert vals[11] == -80.0 and vals[10] == 0.0


PRM = """# a comment
sl_ncodes 3
sl_code_0 0
sl_thr_0 0.050   # code 0
sl_code_1 32
sl_thr_1 0.002
sl_code_2 63
sl_thr_2 -0.0445
pad_quiet_v 0.004
"""


def test_trim_reach_known_answer():
    prm = read_params(PRM)
    assert prm["sl_thr_2"] == -0.0445
    assert trim_reach_mv(prm) == pytest.approx(54.0)


def test_trim_reach_takes_the_farther_end_in_either_order():
    prm = read_params(PRM)
    prm["sl_thr_0"], prm["sl_thr_2"] = -0.0445, 0.050
    assert trim_reach_mv(prm) == pytest.approx(54.0)
    prm["sl_thr_0"], prm["sl_thr_2"] = 0.030, -0.060
    prm["pad_quiet_v"] = -0.004
    assert trim_reach_mv(prm) == pytest.approx(64.0)


def test_offset_cases_beyond_the_reach_on_each_side():
    table = dict(cases(read_params(PRM), 100.0))
    hi = [float(v) for v in table["offset_high"][0].removeprefix("+offset_mv=").split(",")]
    lo = [float(v) for v in table["offset_low"][0].removeprefix("+offset_mv=").split(",")]
    assert max(hi) == pytest.approx(81.0) and min(lo) == pytest.approx(-81.0)


def test_garbled_or_incomplete_parameters_raise():
    with pytest.raises(ValueError, match="not a number"):
        read_params("sl_thr_0 fifty\n")
    with pytest.raises(ValueError, match="name value"):
        read_params("sl_thr_0 0.05 0.06\n")
    with pytest.raises(ValueError, match="pad_quiet_v"):
        trim_reach_mv(read_params("sl_ncodes 2\nsl_thr_0 0.05\nsl_thr_1 -0.05\n"))
    with pytest.raises(ValueError, match="sl_thr_1"):
        trim_reach_mv(read_params("sl_ncodes 2\nsl_thr_0 0.05\npad_quiet_v 0\n"))


def test_launch_scale_known_answer():
    assert launch_scale(85.0, 145.86) == pytest.approx(0.58275, rel=1e-4)
    assert launch_scale(30.0, 60.0) == pytest.approx(0.5)
    # the target over the typical eye, not the other way round
    assert launch_scale(60.0, 30.0) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        launch_scale(85.0, 0.0)
    with pytest.raises(ValueError):
        launch_scale(85.0, float("nan"))


def test_eye_cases_take_their_scale_from_the_typical_eye():
    table = dict(cases(read_params(PRM), 120.0))
    for name, mv in EYES_MV.items():
        (arg,) = table[name]
        assert float(arg.removeprefix("+launch_scale=")) == pytest.approx(mv / 120.0, rel=1e-5)
    # the eye near the specification's 80 mV, one for the retry, one too small: in that order
    assert EYES_MV["eye_limit"] > 80.0 > EYES_MV["eye_retry"] > EYES_MV["eye_too_small"] > 0.0


# --- listed misses: a failed check that stays in the bench, printed and not counted --------

LISTED = {("c3", "link_mask"): "at the mask's edge by construction"}


def _case(name, checks, tail=""):
    lines = [f"check {c} {'pass' if ok else 'FAIL'}" for c, ok in checks]
    verdict = "pass" if all(ok for _, ok in checks) else "FAIL"
    return lb.parse_case_output("\n".join(lines + [tail, f"CASE {name} {verdict}"]), name)


def test_listed_miss_alone_is_listed():
    res = _case("c3", [("trained", True), ("link_mask", False)])
    assert not res.passed
    assert lb.listed_only(res, LISTED) == ["link_mask"]


def test_listed_miss_with_another_failed_check_counts():
    res = _case("c3", [("overlap_centre_bit0", False), ("link_mask", False)])
    assert lb.listed_only(res, LISTED) == []


def test_same_check_in_another_case_counts():
    res = _case("skews", [("trained", True), ("link_mask", False)])
    assert lb.listed_only(res, LISTED) == []


def test_listed_miss_with_a_simulator_error_counts():
    res = _case("c3", [("trained", True), ("link_mask", False)], tail="%Fatal: x.sv:1: boom")
    assert lb.listed_only(res, LISTED) == []


def test_passing_case_has_no_listed_miss():
    res = _case("c3", [("trained", True), ("link_mask", True)])
    assert res.passed and lb.listed_only(res, LISTED) == []
