import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import merge_fingers  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "merge_fingers")


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def devices(text):
    found = []
    for line in text.splitlines():
        if line.startswith("XM"):
            nets = line.split()[1:5]
            values = {k: float(v) for k, v in re.findall(r"(\w+)=([-+0-9.eE]+)", line)}
            found.append((nets, values))
    return found


# known answer
def test_two_fingers_become_one_device_of_twice_the_width():
    text, fingers, count = merge_fingers.merge(read_case("two_fingers.spice"))
    assert (fingers, count) == (6, 4)
    main = [v for nets, v in devices(text) if nets == ["d", "g", "s", "vss"] and v["l"] == 0.15]
    assert len(main) == 1
    values = main[0]
    assert values["w"] == pytest.approx(4.0)
    assert values["nf"] == 2


def test_a_flipped_finger_adds_its_source_area_to_the_drain():
    text, _, _ = merge_fingers.merge(read_case("two_fingers.spice"))
    values = [v for nets, v in devices(text) if nets == ["d", "g", "s", "vss"] and v["l"] == 0.15][0]
    assert values["ad"] == pytest.approx(0.3 + 0.1)
    assert values["as"] == pytest.approx(0.5 + 0.7)
    assert values["pd"] == pytest.approx(2.3 + 2.1)
    assert values["ps"] == pytest.approx(2.5 + 2.7)


def test_other_gate_or_length_stays_apart():
    text, _, _ = merge_fingers.merge(read_case("two_fingers.spice"))
    nets = [n for n, _ in devices(text)]
    assert ["d", "s", "vss", "vss"] in nets
    assert sum(1 for n, v in devices(text) if n == ["d", "g", "s", "vss"]) == 2


def test_dummies_shorted_whole_are_dropped_and_junction_loads_kept():
    text, _, _ = merge_fingers.merge(read_case("two_fingers.spice"))
    nets = [n for n, _ in devices(text)]
    assert ["vss", "vss", "vss", "vss"] not in nets
    assert ["d", "d", "d", "vss"] in nets


def test_passives_and_capacitances_pass_through():
    text, _, _ = merge_fingers.merge(read_case("two_fingers.spice"))
    assert "X6 g d vss sky130_fd_pr__res_high_po_0p35 l=5" in text
    assert "X7 d s sky130_fd_pr__cap_mim_m3_1 l=30 w=30" in text
    assert "Cw0 d vss 1.5e-15" in text
    assert text.splitlines()[-1] == ".ends core"


# missing or garbled input
def test_finger_without_width_fails():
    with pytest.raises(merge_fingers.MergeError, match="no w"):
        merge_fingers.merge(read_case("garbled.spice"))


def test_netlist_without_subckt_fails():
    with pytest.raises(merge_fingers.MergeError, match="subckt"):
        merge_fingers.merge(read_case("no_subckt.spice"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        merge_fingers.main([str(tmp_path / "missing.spice"), "--out", str(tmp_path / "out.spice")])
