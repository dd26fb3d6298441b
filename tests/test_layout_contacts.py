"""Contacts on poly in the drawn core: npc must enclose each by 0.1 um (the kit's licon.15).

The sign-off's KLayout deck holds no such rule, so this test stands in for it on the core that
layout/core.py draws from cells/in_stage.spice and cells/isb.spice.
"""
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import core  # noqa: E402

ENCLOSURE = 0.1
TOLERANCE = 1e-4   # well under the 5 nm grid


def shapes(cell, name):
    layer, datatype = core.LAYER[name]
    return [p for p in cell.polygons if (p.layer, p.datatype) == (layer, datatype)]


def poorly_enclosed(cell):
    """Area of poly contact grown by the enclosure (round corners, as a Euclidean rule) that
    falls outside npc, and the number of poly contacts looked at."""
    on_poly = gdstk.boolean(shapes(cell, "licon"), shapes(cell, "poly"), "and")
    grown = gdstk.offset(on_poly, ENCLOSURE - TOLERANCE, join="round", tolerance=1e-3)
    outside = gdstk.boolean(grown, shapes(cell, "npc"), "not")
    return sum(p.area() for p in outside), len(on_poly)


def test_every_poly_contact_of_the_core_sits_inside_npc_by_0p1_um():
    netlist = core.read_netlist([ROOT / "cells/in_stage.spice", ROOT / "cells/isb.spice"])
    cv, _ = core.build(netlist)
    area, count = poorly_enclosed(cv.cell)
    assert count > 0
    assert area == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("width, slots", [(0.35, 1), (0.69, 1), (1.41, 2)])
def test_resistor_heads_take_magics_slot_count_and_keep_them_on_the_poly(width, slots):
    cv = core.Canvas("head")
    core.resistor(cv, core.Ledger(), "r", 0.0, 0.0, width, 5.0)
    licon = shapes(cv.cell, "licon")
    assert len(licon) == 2 * slots
    off_poly = gdstk.boolean(licon, shapes(cv.cell, "poly"), "not")
    assert sum(p.area() for p in off_poly) == pytest.approx(0.0, abs=1e-9)
    assert poorly_enclosed(cv.cell)[0] == pytest.approx(0.0, abs=1e-6)
