"""Tests of the flow bench's reading of the flow's reports (tobra/flow_report.py)."""
import shutil
from pathlib import Path

import pytest

from tobra import flow_report as fr

CASES_DIR = Path(__file__).parent / "cases"


def _case(name: str) -> str:
    return (CASES_DIR / name).read_text()


def test_route_violations_last_iteration():
    # 812, 97, then 0 at the last iteration: the last count, not the first or the largest
    assert fr.route_violations(_case("flow_route_clean.log")) == 0
    assert fr.route_violations(_case("flow_route_open.log")) == 3


def test_route_log_without_its_end_fails():
    with pytest.raises(ValueError, match="Complete detail routing"):
        fr.route_violations(_case("flow_route_stopped.log"))


def test_route_log_without_a_count_fails():
    with pytest.raises(ValueError, match="Number of violations"):
        fr.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_corner_slacks_read_with_their_signs():
    s = fr.corner_slacks(_case("flow_corners.rpt"))
    assert s["slow"] == {"setup": 0.215, "hold": 0.312}
    assert s["fast"] == {"setup": 1.48, "hold": -0.047}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_slack_picks_the_least_in_either_order(order):
    text = "\n".join(_case("flow_corners.rpt").splitlines()[::order])
    s = fr.corner_slacks(text)
    # setup is worst at slow (0.215 < 1.48), hold at fast (-0.047 < 0.312), whichever line is first
    assert fr.worst_slack(s, "setup") == (0.215, "slow")
    assert fr.worst_slack(s, "hold") == (-0.047, "fast")


def test_corner_report_garbled_or_incomplete_fails():
    with pytest.raises(ValueError, match="not a finite"):
        fr.corner_slacks(_case("flow_corners_garbled.rpt"))
    with pytest.raises(ValueError, match="no line for corner fast"):
        fr.corner_slacks(_case("flow_corners.rpt").splitlines()[0])
    with pytest.raises(ValueError, match="twice"):
        line = _case("flow_corners.rpt").splitlines()[0]
        fr.corner_slacks(_case("flow_corners.rpt") + line + "\n")
    with pytest.raises(ValueError, match="unread line"):
        fr.corner_slacks(_case("flow_corners.rpt") + "worst slack -0.1\n")
    with pytest.raises(ValueError, match="not one of"):
        fr.corner_slacks(_case("flow_corners.rpt") + "corner tt setup_slack_ns 1 hold_slack_ns 1\n")


def test_typical_figures():
    t = fr.typical_figures(_case("flow_typical.rpt"))
    assert t == {"cells": 27512, "area_um2": 301234.5, "power_mw": 12.34}
    with pytest.raises(ValueError, match="no power_mw"):
        fr.typical_figures("cells 27512\narea_um2 301234.5\n")
    with pytest.raises(ValueError, match="unread line"):
        fr.typical_figures(_case("flow_typical.rpt") + "leakage 1e-3\n")


def _work(tmp_path: Path, route: str = "flow_route_clean.log") -> Path:
    logs = tmp_path / "logs" / fr.SUBDIR
    reports = tmp_path / "reports" / fr.SUBDIR
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES_DIR / route, logs / "5_2_route.log")
    shutil.copy(CASES_DIR / "flow_corners.rpt", reports / "6_corners.rpt")
    shutil.copy(CASES_DIR / "flow_typical.rpt", reports / "6_typical.rpt")
    return tmp_path


def test_bench_lines(tmp_path, capsys):
    assert fr.main([str(_work(tmp_path))]) == 0
    out = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = 0.2150" in out
    assert "worst setup slack at the slow corner" in out
    assert "hold_slack_ns = -0.0470" in out
    assert "worst hold slack at the fast corner" in out
    assert "route_violations = 0" in out
    assert "cells = 27512" in out


def test_missing_report_fails_with_no_figure(tmp_path, capsys):
    work = _work(tmp_path)
    (work / "reports" / fr.SUBDIR / "6_corners.rpt").unlink()
    assert fr.main([str(work)]) == 1
    out = capsys.readouterr()
    assert out.out == ""
    assert "missing report" in out.err


def test_stopped_route_fails_with_no_figure(tmp_path, capsys):
    assert fr.main([str(_work(tmp_path, "flow_route_stopped.log"))]) == 1
    assert capsys.readouterr().out == ""
