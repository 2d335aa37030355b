# OpenROAD flow report parsing

import shutil
from pathlib import Path

import pytest

from scripts import flow
from scripts.flow import FlowError, figures, read_corner_slacks, read_drc_count, read_metrics, read_power, worst_slack

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def corner_tables(values):
    """Per-corner slack tables as the flow writes them, one group each."""
    lines = []
    for (corner, check), slack in values.items():
        lines += ["", "=" * 74, f"finish corner {corner} {check}", "-" * 74,
                  "Group                                    Slack", "-" * 46, f"clk{slack:40.4f}"]
    return "\n".join(lines) + "\n"


def report_folders(tmp_path, **replaced):
    """A flow's reports and logs folders filled from the typed-in cases."""
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    files = {
        reports / "6_finish_corners.rpt": "flow_corners.rpt",
        reports / "6_finish.rpt": "flow_finish_power.rpt",
        reports / "6_drc_count.rpt": "flow_drc_count.rpt",
        logs / "5_2_route.json": "flow_route.json",
        logs / "6_report.json": "flow_report.json",
    }
    for target, source in files.items():
        if target.name in replaced:
            if replaced[target.name] is not None:
                target.write_text(replaced[target.name])
        else:
            shutil.copy(CASES / source, target)
    return reports, logs


# Known answers

def test_corner_tables_known_answer():
    slacks = read_corner_slacks(case("flow_corners.rpt"), "case")
    assert slacks == {
        ("slow", "setup"): pytest.approx(5.3676),
        ("slow", "hold"): pytest.approx(0.3330),
        ("fast", "setup"): pytest.approx(6.9917),
        ("fast", "hold"): pytest.approx(-0.0421),
    }


def test_power_known_answer():
    text = case("flow_finish_power.rpt")
    assert read_power(text, "fast", "case") == pytest.approx(3.15e-4)
    assert read_power(text, "slow", "case") == pytest.approx(2.16e-4)


def test_figures_known_answer(tmp_path):
    values = figures(*report_folders(tmp_path))
    # 3 routing DRC, 1 antenna net, 1 KLayout DRC, 2 slew violators
    assert values["violations"] == 7
    assert values["setup_slack_ns"] == pytest.approx(5.3676)
    assert values["hold_slack_ns"] == pytest.approx(-0.0421)
    assert values["power_mw"] == pytest.approx(0.315)
    assert values["area_um2"] == pytest.approx(2104.52)
    assert values["die_area_um2"] == pytest.approx(5442.01)


# Worst of the two corners, whichever it is

@pytest.mark.parametrize("slow, fast, worst, corner", [(-0.2, 0.3, -0.2, "slow"), (0.3, -0.2, -0.2, "fast")])
@pytest.mark.parametrize("check", ["setup", "hold"])
def test_worst_corner_either_order(check, slow, fast, worst, corner):
    values = {(name, kind): 1.0 for name in ("slow", "fast") for kind in ("setup", "hold")}
    values["slow", check] = slow
    values["fast", check] = fast
    slacks = read_corner_slacks(corner_tables(values), "case")
    assert worst_slack(slacks, check) == (pytest.approx(worst), corner)


def test_worst_group_in_a_table():
    text = case("flow_corners.rpt").replace("asynchronous                            5.6290",
                                            "asynchronous                            4.1000")
    assert read_corner_slacks(text, "case")["slow", "setup"] == pytest.approx(4.1)


# Missing or garbled reports

def test_missing_corner_table_fails():
    with pytest.raises(FlowError):
        read_corner_slacks(case("flow_corners_no_fast_hold.rpt"), "case")


@pytest.mark.parametrize("old, new", [("-0.0421", "n/a"), ("finish corner fast setup", "finish corner nokit setup"),
                                      ("0.3776", "0.3776 extra")])
def test_garbled_corner_table_fails(old, new):
    with pytest.raises(FlowError):
        read_corner_slacks(case("flow_corners.rpt").replace(old, new), "case")


def test_power_missing_corner_fails():
    with pytest.raises(FlowError, match="fast"):
        read_power(case("flow_finish_power.rpt").replace("Corner: fast", "Corner: nokit"), "fast", "case")


def test_power_garbled_total_fails():
    text = case("flow_finish_power.rpt").replace("2.52e-04   6.30e-05   3.62e-08   3.15e-04", "2.52e-04   6.30e-05   3.62e-08   ?")
    with pytest.raises(FlowError):
        read_power(text, "fast", "case")


@pytest.mark.parametrize("text", ["", "abc\n", "1\n2\n", "-1\n"])
def test_garbled_drc_count_fails(text):
    with pytest.raises(FlowError):
        read_drc_count(text, "case")


@pytest.mark.parametrize("text", ["", "[1, 2]", '{"a": 1'])
def test_garbled_metrics_fail(text):
    with pytest.raises(FlowError):
        read_metrics(text, "case")


@pytest.mark.parametrize("name", ["6_finish_corners.rpt", "6_finish.rpt", "6_drc_count.rpt", "5_2_route.json", "6_report.json"])
def test_missing_report_fails(tmp_path, name):
    with pytest.raises(FlowError, match=name):
        figures(*report_folders(tmp_path, **{name: None}))


@pytest.mark.parametrize("old, new", [('"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": "3"'),
                                      ('"detailedroute__antenna__violating__nets": 1', '"other": 1'),
                                      ('"detailedroute__route__drc_errors": 3', '"detailedroute__route__drc_errors": 2.5')])
def test_garbled_route_metric_fails(tmp_path, old, new):
    text = case("flow_route.json")
    assert old in text
    with pytest.raises(FlowError):
        figures(*report_folders(tmp_path, **{"5_2_route.json": text.replace(old, new)}))


# a corner table that disagrees with the flow's own worst slack is a misread
def test_slack_disagreeing_with_metric_fails(tmp_path):
    text = case("flow_report.json").replace('"finish__timing__setup__ws": 5.36759', '"finish__timing__setup__ws": 5.1')
    with pytest.raises(FlowError, match="setup"):
        figures(*report_folders(tmp_path, **{"6_report.json": text}))


# Flow steps

def fake_flow(tmp_path, recipe):
    home = tmp_path / "home"
    home.mkdir()
    (home / "Makefile").write_text(f"synth:\n\t{recipe}\n")
    work = tmp_path / "work"
    work.mkdir()
    return work, {"FLOW_HOME": str(home), "PATH": "/usr/bin:/bin"}


def test_failed_stage_fails(tmp_path, monkeypatch):
    work, environment = fake_flow(tmp_path, "@echo 'Error: no such cell'; exit 2")
    with pytest.raises(FlowError, match="no such cell"):
        flow.run_stage("synth", work, environment)


def test_hung_stage_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "STAGE_MINUTES", 0.01)
    work, environment = fake_flow(tmp_path, "sleep 30")
    with pytest.raises(FlowError, match="still running"):
        flow.run_stage("synth", work, environment)


def test_passed_stage_logs(tmp_path, monkeypatch):
    work, environment = fake_flow(tmp_path, "@echo stage ran")
    flow.run_stage("synth", work, environment)
    assert "stage ran" in (work / "flow_synth.log").read_text()


def test_work_folder_follows_signoff(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert flow.work_folder() == tmp_path / "orfs"
    monkeypatch.delenv("SIGNOFF_DIR")
    assert flow.work_folder() == flow.ROOT / "build" / "flow"


def test_missing_flow_home_fails(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(FlowError, match="FLOW_HOME"):
        flow.flow_environment()
