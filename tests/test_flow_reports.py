import json
import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))

import run_flow  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "flow")


@pytest.fixture
def work(tmp_path):
    for folder, names in (("logs", ["6_report.json", "5_2_route.json", "6_report.log"]),
                          ("results", ["6_final.sdc"])):
        target = tmp_path / folder / run_flow.STAGE
        target.mkdir(parents=True)
        for name in names:
            shutil.copy(os.path.join(CASES, name), target / name)
    reports = tmp_path / "reports" / run_flow.STAGE
    reports.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text("")
    return tmp_path


def edit_json(path, **values):
    data = json.loads(path.read_text())
    data.update(values)
    path.write_text(json.dumps(data))


def test_figures_are_read(work):
    assert run_flow.figures(str(work)) == {
        "setup_slack_ns": pytest.approx(12.1791),
        "hold_slack_ns": pytest.approx(0.1747),
        "route_violations": 3,
        "area_um2": pytest.approx(1552.74),
        "cell_count": 148,
    }


def test_negative_slack_passes_through(work):
    edit_json(work / "logs" / run_flow.STAGE / "6_report.json", finish__timing__hold__ws=-0.25)
    assert run_flow.figures(str(work))["hold_slack_ns"] == pytest.approx(-0.25)


@pytest.mark.parametrize("name", ["6_report.json", "5_2_route.json", "6_report.log"])
def test_missing_report_fails(work, name):
    (work / "logs" / run_flow.STAGE / name).unlink()
    with pytest.raises(run_flow.FlowError):
        run_flow.figures(str(work))


def test_missing_violation_report_fails(work):
    (work / "reports" / run_flow.STAGE / "5_route_drc.rpt").unlink()
    with pytest.raises(run_flow.FlowError, match="violation report"):
        run_flow.figures(str(work))


def test_garbled_json_fails(work):
    (work / "logs" / run_flow.STAGE / "6_report.json").write_text('{"finish__timing__setup__ws": 1.2,')
    with pytest.raises(run_flow.FlowError, match="cannot read"):
        run_flow.figures(str(work))


def test_slack_as_text_fails(work):
    edit_json(work / "logs" / run_flow.STAGE / "6_report.json", finish__timing__setup__ws="12.2")
    with pytest.raises(run_flow.FlowError, match="setup__ws"):
        run_flow.figures(str(work))


def test_missing_route_count_fails(work):
    (work / "logs" / run_flow.STAGE / "5_2_route.json").write_text("{}")
    with pytest.raises(run_flow.FlowError, match="drc_errors"):
        run_flow.figures(str(work))


def test_one_corner_only_fails(work):
    (work / "logs" / run_flow.STAGE / "6_report.log").write_text("read_liberty -corner slow /pdk/ss.lib\n")
    with pytest.raises(run_flow.FlowError, match="fast corner"):
        run_flow.figures(str(work))


def test_missing_derate_fails(work):
    (work / "results" / run_flow.STAGE / "6_final.sdc").write_text("set_timing_derate -early 0.9500\n")
    with pytest.raises(run_flow.FlowError, match="late derate"):
        run_flow.figures(str(work))


def test_logged_errors_fail(work):
    edit_json(work / "logs" / run_flow.STAGE / "6_report.json", finish__flow__errors__count=2)
    with pytest.raises(run_flow.FlowError, match="errors"):
        run_flow.figures(str(work))


def test_failed_step_exits_nonzero(tmp_path, monkeypatch, capsys):
    flow_home = tmp_path / "nokit_flow"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("finish:\n\tfalse\n")
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert run_flow.main(["--out", str(tmp_path / "work")]) == 1
    assert "slack" not in capsys.readouterr().out


def test_work_folder_inside_the_flow_is_refused(tmp_path, monkeypatch):
    flow_home = tmp_path / "nokit_flow"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("finish:\n\ttrue\n")
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert run_flow.main(["--out", str(flow_home / "work")]) == 1
