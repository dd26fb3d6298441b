import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import crossings  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "crossings")


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_known_figures():
    found = crossings.figures(read_case("good.log"))
    assert found["gain_top_db"] == [pytest.approx(24.887)]
    assert found["gain_bottom_db"] == [pytest.approx(13.08)]
    assert "code" not in found


def test_a_name_printed_twice_keeps_both_in_order():
    assert crossings.figures(read_case("good.log"))["f_rise"] == [pytest.approx(1.9e6), pytest.approx(2.1e6)]


def test_garbled_value_fails():
    with pytest.raises(crossings.RunError, match="not a number"):
        crossings.figures(read_case("garbled.log"))


def test_run_without_figures_fails():
    with pytest.raises(crossings.RunError, match="no figure"):
        crossings.figures(read_case("empty.log"))


def test_unknown_crossing_is_refused():
    with pytest.raises(SystemExit):
        crossings.main(["--only", "nokit_corner"])


def test_deck_takes_the_crossing_models_and_absolute_includes(tmp_path):
    text = crossings.deck_text("ac", "tt_res_high_cap_low", str(tmp_path / "cells.spice"), None)
    assert text.splitlines()[0].startswith("mitvga")
    assert "rescap/res_high__cap_low.spice" in text
    assert f".include {os.path.join(ROOT, 'cells', 'mitvga.spice')}" in text
    assert "../cells" not in text
