"""The lane bench's netlist tag: which cells signoff's netlist holds extracted."""
from __future__ import annotations

import pytest

from tobra.lane import BenchError, netlist_views


def test_views_names_the_extracted_cells(tmp_path):
    p = tmp_path / "cells.spice"
    p.write_text("* The cells of bench lane\n* rx_term, extracted by Magic\n.subckt rx_term a b\n"
                 ".ends rx_term\n* slicer, extracted by Magic\n* div2\n.subckt div2 a\n.ends div2\n")
    assert netlist_views(p) == "schematic; rx_term, slicer extracted"


def test_views_schematic_only(tmp_path):
    p = tmp_path / "cells.spice"
    p.write_text("* The cells of bench lane\n* div2\n.subckt div2 a\n.ends div2\n"
                 "* a comment that says extracted by hand\n")
    assert netlist_views(p) == "schematic"


def test_views_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError):
        netlist_views(tmp_path / "none.spice")


def test_model_err_both_sides_of_the_lane():
    from tobra.lane import model_err_pct
    assert model_err_pct(110.0, 100.0) == pytest.approx(10.0)
    assert model_err_pct(90.0, 100.0) == pytest.approx(10.0)
    # the lane's figure is the reference: model 100 against lane 50 is 100 %, not 50 %
    assert model_err_pct(100.0, 50.0) == pytest.approx(100.0)
    assert model_err_pct(50.0, 100.0) == pytest.approx(50.0)


def test_model_err_shut_eye_has_no_value():
    from tobra.lane import model_err_pct
    assert model_err_pct(143.7, -142.5) is None   # a shut eye: negative height
    assert model_err_pct(0.99, 0.0) is None       # and zero width
    assert model_err_pct(0.99, float("nan")) is None
