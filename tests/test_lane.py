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
