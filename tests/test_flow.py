"""Tests of the flow bench's report reading."""

import pathlib
import shutil

import pytest

from pigquad import flow
from pigquad.flow import ReportError

CASES = pathlib.Path(__file__).parent / "cases"


def metrics(name):
    return flow.read_metrics(CASES / name)


def text(name):
    return flow.read_text(CASES / name)


# Routing violations

def test_clean_route():
    assert flow.drc_violations(metrics("flow_route_clean.json"), text("flow_drc_clean.rpt")) == 0


def test_route_violations_add_antenna_nets():
    assert flow.count_drc(text("flow_drc_violations.rpt")) == 3
    assert flow.drc_violations(metrics("flow_route_violations.json"), text("flow_drc_violations.rpt")) == 5


def test_report_and_router_count_must_agree():
    with pytest.raises(ReportError, match="router counted"):
        flow.drc_violations(metrics("flow_route_clean.json"), text("flow_drc_violations.rpt"))
    with pytest.raises(ReportError, match="router counted"):
        flow.drc_violations(metrics("flow_route_violations.json"), text("flow_drc_clean.rpt"))


def test_cut_drc_report_fails():
    with pytest.raises(ReportError, match="boxes"):
        flow.count_drc(text("flow_drc_garbled.rpt"))


def test_foreign_drc_line_fails():
    with pytest.raises(ReportError, match="not understood"):
        flow.count_drc("violation type: Short\nDRC clean\n")


# Slack

def test_clean_slack_is_the_hold_slack():
    assert flow.worst_slack(metrics("flow_finish_clean.json")) == pytest.approx(0.102688)


@pytest.mark.parametrize("name, worst", [("flow_finish_setup_worst.json", -0.35),
                                         ("flow_finish_hold_worst.json", -0.21)])
def test_worst_of_setup_and_hold(name, worst):
    assert flow.worst_slack(metrics(name)) == pytest.approx(worst)


@pytest.mark.parametrize("name", ["flow_finish_no_hold.json", "flow_finish_not_number.json"])
def test_missing_or_bad_slack_fails(name):
    with pytest.raises(ReportError):
        flow.worst_slack(metrics(name))


@pytest.mark.parametrize("name", ["flow_finish_garbled.json", "flow_absent.json"])
def test_garbled_or_missing_metrics_fail(name):
    with pytest.raises(ReportError):
        metrics(name)


# Power and cells

def test_power_at_each_corner():
    power = flow.corner_power(text("flow_finish_power.rpt"))
    assert power == pytest.approx({"slow": 5.80e-4, "fast": 8.44e-4})


def test_power_corners_in_the_other_order():
    power = flow.corner_power(text("flow_finish_power_swapped.rpt"))
    assert power == pytest.approx({"fast": 5.80e-4, "slow": 8.44e-4})


@pytest.mark.parametrize("name", ["flow_finish_power_one_corner.rpt", "flow_finish_power_garbled.rpt",
                                  "flow_drc_violations.rpt"])
def test_incomplete_power_report_fails(name):
    with pytest.raises(ReportError):
        flow.corner_power(text(name))


def test_cells_leave_out_taps():
    cells = flow.cell_figures(metrics("flow_finish_clean.json"))
    assert cells["cells"] == 951
    assert cells["flip_flops"] == 157
    assert cells["area_um2"] == pytest.approx(10099.7 - 337.824)
    assert cells["die_area_um2"] == pytest.approx(21720.9)


# Whole run folder

def run_folder(tmp_path, route, drc, finish, power):
    logs = tmp_path / "logs" / flow.PLATFORM / flow.DESIGN / flow.VARIANT
    reports = tmp_path / "reports" / flow.PLATFORM / flow.DESIGN / flow.VARIANT
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / route, logs / "5_2_route.json")
    shutil.copy(CASES / finish, logs / "6_report.json")
    shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    shutil.copy(CASES / power, reports / "6_finish.rpt")
    return tmp_path


def test_results_of_a_run(tmp_path):
    folder = run_folder(tmp_path, "flow_route_violations.json", "flow_drc_violations.rpt",
                        "flow_finish_hold_worst.json", "flow_finish_power.rpt")
    found = flow.results(folder)
    assert found["drc_violations"] == 5
    assert found["slack_min_ns"] == pytest.approx(-0.21)
    assert found["power_mw"] == pytest.approx(0.844)
    assert found["power_slow_mw"] == pytest.approx(0.580)


def test_run_without_drc_report_fails(tmp_path):
    folder = run_folder(tmp_path, "flow_route_clean.json", "flow_drc_clean.rpt",
                        "flow_finish_clean.json", "flow_finish_power.rpt")
    (folder / "reports" / flow.PLATFORM / flow.DESIGN / flow.VARIANT / "5_route_drc.rpt").unlink()
    with pytest.raises(ReportError):
        flow.results(folder)
