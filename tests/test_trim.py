import cmath
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "trim"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import tester  # noqa: E402
import trim  # noqa: E402
import trim_bench  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "trim")


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def flat(gains, s11=0j):
    return {code: (10 ** (g / 20) * (1 + s11), s11) for code, g in gains.items()}


# known gain from the two tester readings
def test_matched_input_gives_s21():
    assert trim.test_gain_db(10, 0) == pytest.approx(20.0)


@pytest.mark.parametrize("s11, expected", [(-0.2, 20 * math.log10(10 / 0.8)),
                                           (0.2, 20 * math.log10(10 / 1.2))])
def test_mismatched_input_is_corrected(s11, expected):
    # a 40 ohm input (S11 -0.11) would read 1 dB low if the tester took S21 alone
    assert trim.test_gain_db(cmath.rect(10, 0.7), s11) == pytest.approx(expected)


def test_forty_ohm_die():
    s11 = (40 - 50) / (40 + 50)
    s21 = 10 * (1 + s11)
    assert trim.test_gain_db(s21, s11) == pytest.approx(20.0)
    assert 20 * math.log10(abs(s21)) == pytest.approx(20.0 + 20 * math.log10(80 / 90))


def test_shorted_input_is_refused():
    with pytest.raises(trim.TrimError):
        trim.test_gain_db(1, -1)


# picking the code
def test_offset_is_subtracted():
    gains = {code: 10.0 + 0.5 * code for code in trim.CODES}
    code, predicted = trim.pick_code(flat(gains), offset_db=-3.0)
    # predicted normal gain is test gain + 3 dB, so 20 dB falls at test gain 17 dB
    assert code == 14
    assert predicted == pytest.approx(20.0)


@pytest.mark.parametrize("order", [1, -1])
def test_nearest_code_in_either_order(order):
    gains = {code: 12.0 + 0.37 * code for code in trim.CODES}
    readings = dict(sorted(flat(gains).items(), reverse=order < 0))
    code, predicted = trim.pick_code(readings, offset_db=0.0)
    assert code == 22
    assert predicted == pytest.approx(12.0 + 0.37 * 22)


@pytest.mark.parametrize("order", [1, -1])
def test_tie_takes_the_lower_code(order):
    gains = {code: 10.0 + 0.5 * code for code in trim.CODES}
    gains[19] = 19.75
    gains[20] = 20.25
    readings = dict(sorted(flat(gains).items(), reverse=order < 0))
    assert trim.pick_code(readings, offset_db=0.0)[0] == 19


def test_top_of_19_db_is_out_of_range():
    gains = {code: 8.0 + 11.0 * code / 31 for code in trim.CODES}
    with pytest.raises(trim.OutOfRange, match="outside"):
        trim.pick_code(flat(gains), offset_db=0.0)


def test_missing_code_is_refused():
    gains = {code: 10.0 + 0.5 * code for code in trim.CODES if code != 5}
    with pytest.raises(trim.TrimError, match="no reading"):
        trim.pick_code(flat(gains), offset_db=0.0)


# offset file
def test_offset_file_is_read(tmp_path):
    path = tmp_path / "offset.toml"
    path.write_text("offset_db = -3.25\n")
    assert trim.load_offset(str(path)) == -3.25


@pytest.mark.parametrize("text", ["", "offset_db = 'high'\n", "offset_db = \n"])
def test_bad_offset_file_fails(tmp_path, text):
    path = tmp_path / "offset.toml"
    path.write_text(text)
    with pytest.raises(trim.TrimError):
        trim.load_offset(str(path))


def test_missing_offset_file_fails(tmp_path):
    with pytest.raises(trim.TrimError):
        trim.load_offset(str(tmp_path / "absent.toml"))


# simulated tester output
def test_tester_log_known_values():
    readings, normal = tester.parse(read_case("good.log"))
    assert sorted(readings) == list(trim.CODES)
    assert trim.test_gain_db(*readings[31]) == pytest.approx(24.5 - 3.0, abs=1e-6)
    assert trim.test_gain_db(*readings[0]) == pytest.approx(12.5 - 3.0, abs=1e-6)
    assert normal[31] == pytest.approx(24.5)


@pytest.mark.parametrize("name, message", [
    ("missing_code.log", "missing for codes \\[7\\]"),
    ("garbled.log", "unreadable"),
    ("code_twice.log", "twice"),
    ("empty.log", "missing"),
])
def test_broken_tester_log_fails(name, message):
    with pytest.raises(trim.TrimError, match=message):
        tester.parse(read_case(name))


HEADER = """* ss_cold
.param MC_MM_SWITCH=1
.include models_fet.spice
.option seed=7
.temp -20
.param vdd=1.71
"""


def bench_env(monkeypatch, tmp_path, header=HEADER):
    path = tmp_path / "header.spice"
    path.write_text(header)
    monkeypatch.setenv("SIGNOFF_HEADER", str(path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(trim_bench, "load_offset", lambda: -3.0)
    return str(path)


def two_conditions(own_log):
    """A tester whose answer depends on the header it is given: 27 C, 1.8 V or the corner's."""
    def measure(header, *args):
        with open(header) as handle:
            text = handle.read()
        return tester.parse(read_case("tester_27c.log" if ".temp 27\n" in text else own_log))
    return measure


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines()}


# tester condition
def test_tester_header_changes_only_temperature_and_supply():
    changed = tester.at_condition(HEADER)
    assert changed.splitlines() == [
        "* ss_cold", ".param MC_MM_SWITCH=1", ".include models_fet.spice", ".option seed=7",
        ".temp 27", ".param vdd=1.8"]
    assert tester.at_condition(HEADER, temp_c=85, vdd=1.89).splitlines()[4:] == [".temp 85", ".param vdd=1.89"]


@pytest.mark.parametrize("header, message", [
    (HEADER.replace(".temp -20\n", ""), "0 temperature lines"),
    (HEADER + ".param vdd=1.89\n", "2 supply lines"),
    ("", "0 temperature lines"),
])
def test_header_without_one_temperature_and_supply_is_refused(header, message):
    with pytest.raises(trim.TrimError, match=message):
        tester.at_condition(header)


def test_bench_trims_at_the_tester_and_reads_at_the_corner(monkeypatch, tmp_path, capsys):
    bench_env(monkeypatch, tmp_path)
    monkeypatch.setattr(tester, "measure", two_conditions("own_cold.log"))
    trim_bench.main([])
    out = figures(capsys.readouterr().out)
    # Picked from the corner's own readings, the code would be 22 (predicted 19.9 dB there).
    assert out["trim_code"] == 20
    assert out["predicted_gain_db"] == pytest.approx(20.0, abs=1e-4)
    assert out["tester_trimmed_gain_db"] == pytest.approx(20.0, abs=1e-4)
    assert out["trimmed_gain_db"] == pytest.approx(19.3, abs=1e-4)
    assert out["untrimmed_gain_db"] == pytest.approx(12.0 + 0.4 * 16 - 0.7, abs=1e-4)
    assert out["offset_seen_db"] == pytest.approx(-3.0, abs=1e-4)
    assert out["offset_seen_own_db"] == pytest.approx(-3.2, abs=1e-4)
    assert out["test_span_low_db"] == pytest.approx(9.0, abs=1e-4)
    assert out["test_span_high_db"] == pytest.approx(12.0 + 0.4 * 31 - 3.0, abs=1e-4)


def test_bench_gives_the_tester_the_corner_at_27_c_and_1_8_v(monkeypatch, tmp_path):
    own = bench_env(monkeypatch, tmp_path)
    seen = []

    def measure(header, netlist, root, folder, shunt=None):
        with open(header) as handle:
            seen.append((header, handle.read(), folder))
        return tester.parse(read_case("tester_27c.log"))

    monkeypatch.setattr(tester, "measure", measure)
    trim_bench.main([])
    (first, first_text, first_folder), (second, second_text, second_folder) = seen
    assert first != own and first_text == tester.at_condition(HEADER)
    assert second == own and second_text == HEADER
    assert first_folder != second_folder


def test_bench_fails_on_a_garbled_reading_at_the_corner(monkeypatch, tmp_path):
    bench_env(monkeypatch, tmp_path)
    monkeypatch.setattr(tester, "measure", two_conditions("own_garbled.log"))
    with pytest.raises(SystemExit) as stop:
        trim_bench.main([])
    assert stop.value.code not in (0, None)
    assert "unreadable" in str(stop.value.code)


def test_bench_fails_on_a_missing_corner_log(monkeypatch, tmp_path):
    bench_env(monkeypatch, tmp_path)
    monkeypatch.setattr(tester, "measure", two_conditions("empty.log"))
    with pytest.raises(SystemExit) as stop:
        trim_bench.main([])
    assert "missing" in str(stop.value.code)


def test_bench_refuses_a_header_without_temperature(monkeypatch, tmp_path):
    bench_env(monkeypatch, tmp_path, HEADER.replace(".temp -20\n", ""))
    monkeypatch.setattr(tester, "measure", two_conditions("own_cold.log"))
    with pytest.raises(SystemExit) as stop:
        trim_bench.main([])
    assert "temperature" in str(stop.value.code)


@pytest.mark.parametrize("order", [1, -1])
def test_bench_reports_the_worst_s11_and_the_span_in_either_order(monkeypatch, tmp_path, capsys, order):
    bench_env(monkeypatch, tmp_path)
    gains = {code: 9.0 + 0.5 * code for code in trim.CODES}
    s11 = {code: -0.05 for code in trim.CODES}
    s11[3] = 0.2
    s11[27] = -0.1
    readings = {code: (10 ** (gains[code] / 20) * (1 + s11[code]), s11[code]) for code in trim.CODES}
    readings = dict(sorted(readings.items(), reverse=order < 0))
    normal = {code: gains[code] + 3.0 for code in trim.CODES}
    monkeypatch.setattr(tester, "measure", lambda *args, **kwargs: (readings, normal))
    trim_bench.main([])
    out = figures(capsys.readouterr().out)
    assert out["tester_s11_db"] == pytest.approx(20 * math.log10(0.2))
    assert out["test_span_low_db"] == pytest.approx(9.0)
    assert out["test_span_high_db"] == pytest.approx(9.0 + 0.5 * 31)


def test_bench_exits_non_zero_when_19_db_is_the_top(monkeypatch, tmp_path):
    log = read_case("top_19db.log")
    bench_env(monkeypatch, tmp_path)
    monkeypatch.setattr(trim_bench, "load_offset", lambda: 0.0)
    monkeypatch.setattr(tester, "measure", lambda *args: tester.parse(log))
    with pytest.raises(SystemExit) as stop:
        trim_bench.main([])
    assert stop.value.code not in (0, None)
    assert "outside" in str(stop.value.code)


def test_bench_fails_when_ngspice_fails(monkeypatch, tmp_path):
    # the header points at no models and the cells file is absent
    bench_env(monkeypatch, tmp_path)
    with pytest.raises(SystemExit) as stop:
        trim_bench.main([])
    assert stop.value.code not in (0, None)


def test_bench_fails_without_a_header(monkeypatch, tmp_path):
    bench_env(monkeypatch, tmp_path)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent_header.spice"))
    with pytest.raises(SystemExit) as stop:
        trim_bench.main([])
    assert "no model header" in str(stop.value.code)


def test_tester_deck_has_the_die_shunt_only_when_asked(tmp_path):
    cells = tmp_path / "c.spice"
    cells.write_text(".subckt in_stage rfin o1 fb ib_m2 ib_rep vdd vss\n.ends\n")
    plain = tester.deck("h.spice", str(cells), ROOT)
    shunted = tester.deck("h.spice", str(cells), ROOT, shunt=200)
    assert "rdie" not in plain
    assert "rdie rfin 0 200.0" in shunted
    assert "s21 = v(port2)/a1" in plain and "v1 + 50*i1" in plain


def test_tester_deck_takes_the_core_level_only_for_a_schematic_core(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt in_stage rfin o1 fb ib_m2 ib_rep vdd vss\n.ends\n")
    drawn = tmp_path / "drawn.spice"
    drawn.write_text("* core, extracted by Magic\n.subckt core rfin o1 fb b1 ib_m2 ib_rep ib_isb vdd vss\n.ends core\n")
    core_level = os.path.join(ROOT, "cells", "core.spice")
    assert core_level in tester.deck("h.spice", str(schematic), ROOT)
    assert core_level not in tester.deck("h.spice", str(drawn), ROOT)


def test_tester_deck_without_its_netlist_fails(tmp_path):
    with pytest.raises(trim.TrimError, match="no netlist"):
        tester.deck("h.spice", str(tmp_path / "missing.spice"), ROOT)
