import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "sizing"))

import size  # noqa: E402
import sweep  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
SMALL = sweep.Grid(lengths=(0.15,), finger_widths=(1.0,), vsb_values=(0.0,), vgs_step=0.9, vgs_stop=1.8,
                   vds_step=0.9, vds_stop=1.8)


def case(*parts):
    return os.path.join(CASES, *parts)


# known answer
def test_width_at_a_table_point():
    curves = size.load(case("sizing", "known"), "nfet", ("tt",))
    result = size.size(curves, ("tt",), 0.15, 1.0, 0.5, 100e-6, 10.0)
    assert result["w"] == pytest.approx(10.0, rel=1e-9)
    assert result["nf"] == 10


def test_width_between_table_points():
    curves = size.load(case("sizing", "known"), "nfet", ("tt",))
    result = size.size(curves, ("tt",), 0.15, 1.0, 0.5, 100e-6, 12.5)
    assert result["w"] == pytest.approx(100e-6 / 7e-6, rel=1e-9)
    assert result["nf"] == 15


def test_gm_given_instead_of_gm_id():
    current, gm_id = size.design({"name": "M", "id": 2e-4, "gm": 3e-3})
    assert (current, gm_id) == (2e-4, pytest.approx(15.0))


def test_gm_id_off_the_table_is_refused():
    curves = size.load(case("sizing", "known"), "nfet", ("tt",))
    with pytest.raises(size.TableError):
        size.size(curves, ("tt",), 0.15, 1.0, 0.5, 100e-6, 40.0)


# worst corner, whichever order the corners come in
@pytest.mark.parametrize("corners", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_widest_corner_wins(corners):
    curves = size.load(case("sizing", "corners"), "nfet", corners)
    result = size.size(curves, corners, 0.15, 1.0, 0.5, 100e-6, 10.0)
    assert result["corner"] == "tt"
    assert result["w"] == pytest.approx(40.0)


@pytest.mark.parametrize("corners", [("tt", "ss_cold"), ("ss_cold", "tt")])
def test_lowest_ft_and_gain_win(corners):
    curves = size.load(case("sizing", "corners"), "nfet", corners)
    result = size.size(curves, corners, 0.15, 1.0, 0.5, 100e-6, 10.0)
    assert result["ft_min"] == pytest.approx(6e9)
    assert result["gm_gds_min"] == pytest.approx(8.0)


# broken tables
def test_missing_table_fails(tmp_path):
    with pytest.raises(size.TableError, match="missing"):
        size.load(str(tmp_path), "nfet", ("tt",))


def test_garbled_table_fails():
    with pytest.raises(size.TableError, match="unreadable"):
        size.load(case("sizing", "garbled"), "nfet", ("tt",))


def test_table_of_another_corner_fails(tmp_path):
    text = open(case("sizing", "known", "nfet_tt.csv")).read()
    (tmp_path / "nfet_ss_cold.csv").write_text(text)
    with pytest.raises(size.TableError, match="row is for"):
        size.load(str(tmp_path), "nfet", ("ss_cold",))


# ngspice sweep output
def test_sweep_output_known_values():
    rows = sweep.parse("nfet", "tt", case("sweep", "good.txt"), SMALL)
    assert len(rows) == 6
    middle = [r for r in rows if r["vgs"] == 0.9 and r["vds"] == 0.9][0]
    assert middle["gm_id"] == pytest.approx(10.0)
    assert middle["gm_gds"] == pytest.approx(100.0)
    assert middle["ft"] == pytest.approx(1e-4 / (2 * math.pi * 2e-15))
    assert middle["id_w"] == pytest.approx(1e-5)


def test_pfet_signs_are_folded():
    row = sweep.point("pfet", "tt", 0.15, 2.0, 0.0, -0.9, -0.9, id=-2e-5, gm=2e-4, gds=1e-6, cgg=2e-15)
    assert (row["vgs"], row["vds"]) == (0.9, 0.9)
    assert row["gm_id"] == pytest.approx(10.0)
    assert row["id_w"] == pytest.approx(1e-5)


@pytest.mark.parametrize("name, message", [
    ("absent.txt", "no output"),
    ("truncated.txt", "rows"),
    ("garbled.txt", "unreadable"),
    ("short_row.txt", "fields"),
])
def test_broken_sweep_output_fails(name, message):
    with pytest.raises(RuntimeError, match=message):
        sweep.parse("nfet", "tt", case("sweep", name), SMALL)


def test_sweep_deck_covers_the_grid():
    text = sweep.deck("nfet", "tt", "out.txt", SMALL)
    assert "dc vg 0 1.8 0.9 vd 0.9 1.8 0.9" in text
    assert "set num_threads=1" in text
    assert "dc vg 0 -1.8 -0.9 vd -0.9 -1.8 -0.9" in sweep.deck("pfet", "tt", "out.txt", SMALL)



def test_finger_width_not_swept_is_refused():
    curves = size.load(case("sizing", "known"), "nfet", ("tt",))
    with pytest.raises(size.TableError, match="finger width"):
        size.size(curves, ("tt",), 0.15, 2.0, 0.5, 100e-6, 10.0)


# bias currents follow iref, 70 % PTAT and 30 % constant
def test_current_follows_the_reference_law():
    assert size.corner_current(1e-3, "tt") == pytest.approx(1e-3)
    assert size.corner_current(1e-3, "ff_hot") == pytest.approx(1e-3 * (0.7 * 358.15 / 300.15 + 0.3))
    assert size.corner_current(1e-3, "ss_cold") == pytest.approx(1e-3 * (0.7 * 253.15 / 300.15 + 0.3))
    assert size.corner_current(1e-3, "ss_cold", follows_iref=False) == pytest.approx(1e-3)


def test_cold_corner_needs_less_width_at_its_lower_current():
    curves = size.load(case("sizing", "corners"), "nfet", ("ss_cold",))
    fixed = size.size(curves, ("ss_cold",), 0.15, 1.0, 0.5, 100e-6, 10.0, follows_iref=False)
    scaled = size.size(curves, ("ss_cold",), 0.15, 1.0, 0.5, 100e-6, 10.0)
    assert fixed["w"] == pytest.approx(10.0)
    assert scaled["w"] == pytest.approx(10.0 * (0.7 * 253.15 / 300.15 + 0.3))
