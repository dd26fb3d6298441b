import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "logic"))

import run_logic  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "logic")


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def test_counts_are_read():
    assert run_logic.summary(read_case("good.log")) == {"transactions": 4000, "failures": 3, "reset_unknown_outputs": 1}


@pytest.mark.parametrize("case, message", [
    ("garbled.log", "not a count"),
    ("missing.log", "no summary line for failures"),
    ("empty.log", "no summary line"),
    ("cut_short.log", "1200 transactions"),
    ("vvp_error.log", "simulator error"),
])
def test_bad_log_fails(case, message):
    with pytest.raises(run_logic.RunError, match=message):
        run_logic.summary(read_case(case))


def test_a_count_printed_twice_fails():
    with pytest.raises(run_logic.RunError, match="twice"):
        run_logic.summary(read_case("good.log") + "failures = 0\n")


def test_broken_source_exits_nonzero(tmp_path, capsys):
    tree = tmp_path / "tree"
    shutil.copytree(os.path.join(ROOT, "rtl"), tree / "rtl")
    shutil.copytree(os.path.join(ROOT, "benches", "logic"), tree / "benches" / "logic")
    source = tree / "rtl" / "mitvga_ctrl.sv"
    source.write_text(source.read_text().replace("endmodule", ""))
    assert run_logic.main(["--out", str(tmp_path / "out"), "--root", str(tree)]) == 1
    assert "failures =" not in capsys.readouterr().out


def test_relative_out_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    assert run_logic.main(["--out", "logic"]) == 0
    assert "transactions = 4000" in capsys.readouterr().out
