"""Tests of the flow bench's report reading."""

import pathlib
import shutil

import pytest

from pigquad import flow, workload
from pigquad.flow import ReportError
from pigquad.spice import ROOT, SimulationError
from pigquad.workload import WorkloadError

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


# Workload VCD

def test_known_activity():
    activity = workload.vcd_activity(CASES / "workload_known.vcd", "pq_ctrl_workload/dut", ["ref_clk", "fb8"])
    assert activity["span_s"] == pytest.approx(200e-9)
    assert activity["ref_clk"]["transitions"] == 20
    assert activity["ref_clk"]["density"] == pytest.approx(1e8)
    assert activity["ref_clk"]["duty"] == pytest.approx(0.5)
    assert activity["fb8"]["transitions"] == 3
    assert activity["fb8"]["density"] == pytest.approx(1.5e7)
    assert activity["fb8"]["duty"] == pytest.approx(0.4)


def test_activity_of_the_named_scope_only():
    with pytest.raises(WorkloadError, match="no variable fb8"):
        workload.vcd_activity(CASES / "workload_known.vcd", "pq_ctrl_workload", ["ref_clk", "fb8"])


@pytest.mark.parametrize("name", ["workload_cut.vcd", "workload_header.vcd", "flow_absent.vcd"])
def test_cut_or_missing_vcd_fails(name):
    with pytest.raises(WorkloadError):
        workload.vcd_activity(CASES / name, "pq_ctrl_workload/dut", ["ref_clk"])


def test_vcd_must_span_the_window():
    activity = workload.vcd_activity(CASES / "workload_known.vcd", "pq_ctrl_workload/dut", ["ref_clk"])
    bench = {"window_start_ns": 1000.0, "window_end_ns": 1200.0}
    assert workload.check_window(activity, bench) == pytest.approx(200e-9)
    bench["window_end_ns"] = 1400.0
    with pytest.raises(WorkloadError, match="spans"):
        workload.check_window(activity, bench)


def test_vcd_clock_must_run_at_the_reference():
    activity = workload.vcd_activity(CASES / "workload_known.vcd", "pq_ctrl_workload/dut", ["ref_clk"])
    activity["ref_clk"]["transitions"] = 10
    with pytest.raises(WorkloadError, match="transitions"):
        workload.check_window(activity, {"window_start_ns": 0.5, "window_end_ns": 200.5})


def test_workload_log_must_reach_its_end():
    text = "\n".join(f"{name} = 5" for name in workload.BENCH_FIGURES)
    with pytest.raises(WorkloadError, match="end"):
        workload.bench_figures(text, "x.vcd")
    found = workload.bench_figures(text.replace("window_end_ns = 5", "window_end_ns = 9") + "\nworkload: done\n",
                                   "x.vcd")
    assert found["window_end_ns"] == 9
    with pytest.raises(SimulationError, match="iq_cycles"):
        workload.bench_figures("window_start_ns = 1\nwindow_end_ns = 2\nworkload: done\n", "x.vcd")


# Workload power

def test_power_in_lock_and_annotation():
    found = workload.power_results(text("workload_power.log"))
    workload.check_annotation(found)
    assert found["ctrl_power_lock_mw"] == pytest.approx(2.456238)
    assert found["ctrl_power_default_tt_mw"] == pytest.approx(2.747899)
    assert found["ctrl_power_lock_clock_mw"] == pytest.approx(1.284368)
    assert found["sequential_pins"] == found["sequential_pins_annotated"] == 4
    assert found["clock_pins"] == found["clock_pins_annotated"] == 4
    assert found["pins_vcd"] == 8


@pytest.mark.parametrize("name, kind", [("workload_power_partial.log", "sequential"),
                                        ("workload_power_clock_partial.log", "clock")])
def test_partly_annotated_fails(name, kind):
    found = workload.power_results(text(name))
    assert found[f"{kind}_pins_annotated"] == 3
    with pytest.raises(WorkloadError, match=f"3 of 4 {kind} pins"):
        workload.check_annotation(found)


@pytest.mark.parametrize("name, message", [("workload_power_cut.log", "sections"),
                                           ("workload_power_garbled.log", "not understood")])
def test_cut_or_garbled_power_log_fails(name, message):
    with pytest.raises(WorkloadError, match=message):
        workload.power_results(text(name))


def test_power_groups_must_add_to_the_total():
    report = text("workload_power.log").replace("Total                1.915094e-03 5.411257e-04 1.847583e-08 2.456238e-03",
                                                "Total                3.830188e-03 1.082251e-03 3.695166e-08 4.912476e-03")
    with pytest.raises(WorkloadError, match="add to"):
        workload.power_results(report)


def test_read_vcd_warning_fails():
    report = text("workload_power.log").replace(
        "Annotated 8 pin activities.",
        "[WARNING STA-1452] clock ref_clk vcd period 40.000 differs from SDC clock period 20.000\n"
        "Annotated 8 pin activities.")
    with pytest.raises(WorkloadError, match="read_vcd said"):
        workload.power_results(report)


def test_annotation_count_must_match_its_list():
    report = text("workload_power.log").replace("unannotated     0", "unannotated     2")
    with pytest.raises(WorkloadError, match="unannotated"):
        workload.power_results(report)


def test_pin_in_no_list_fails():
    report = text("workload_power.log").replace("  vcd iq.state[1]$_DFF_PN0_/Q\n", "").replace(
        "vcd             8", "vcd             7").replace("Annotated 8 pin", "Annotated 7 pin")
    with pytest.raises(WorkloadError, match="neither"):
        workload.power_results(report)


def test_power_script_reads_the_vcd_in_the_bench_scope():
    design = {"library": "tt.lib", "odb": "6_final.odb", "sdc": "6_final.sdc", "spef": "6_final.spef"}
    script = workload.power_script(design, "run/workload.vcd")
    assert "read_vcd -scope {pq_ctrl_workload/dut} {run/workload.vcd}" in script
    assert script.index("read_spef {6_final.spef}") < script.index("read_vcd")
    assert script.count("report_power") == 2


# Workload on a clock-gated pair of flip-flops, through Icarus and OpenROAD

@pytest.fixture(scope="module")
def gated_pair(tmp_path_factory):
    """The pair's design and its VCDs with the gate opening and with the gate shut."""
    folder = tmp_path_factory.mktemp("gated_pair")
    vcds = {}
    for name, plusargs in (("open", ()), ("closed", ("+closed",))):
        vcds[name] = folder / f"{name}.vcd"
        log = workload.gate_level(CASES / "workload_gate.v", CASES / "workload_gate_tb.sv", "workload_gate_tb",
                                  folder, vcds[name], plusargs)
        assert "workload: done" in log
    design = {"library": workload.tt_library(), "lefs": workload.platform_lefs(), "netlist": CASES / "workload_gate.v",
              "top": "workload_gate", "sdc": CASES / "workload_gate.sdc"}
    return folder, vcds, design


def test_gated_clock_activity(gated_pair):
    _, vcds, _ = gated_pair
    activity = workload.vcd_activity(vcds["open"], "workload_gate_tb/dut", ["ref_clk", "gclk", "en", "q"])
    assert activity["span_s"] == pytest.approx(64 * 20e-9)
    assert activity["ref_clk"]["density"] == pytest.approx(1e8)
    assert activity["gclk"]["density"] == pytest.approx(0.5e8)
    assert activity["gclk"]["duty"] == pytest.approx(0.25)
    assert activity["en"]["density"] == pytest.approx(0.125e8)
    assert activity["q"]["density"] == pytest.approx(0.5e8)
    shut = workload.vcd_activity(vcds["closed"], "workload_gate_tb/dut", ["gclk"])
    assert shut["gclk"]["transitions"] == 0


def test_gated_pair_fully_annotated(gated_pair):
    folder, vcds, design = gated_pair
    found = {}
    for name, vcd in vcds.items():
        found[name] = workload.report_power(design, vcd, folder / name, "workload_gate_tb/dut")
        workload.check_annotation(found[name])
        assert found[name]["sequential_pins"] == 9
        assert found[name]["clock_pins"] == 7
    assert found["open"]["ctrl_power_default_tt_mw"] == pytest.approx(found["closed"]["ctrl_power_default_tt_mw"])
    assert 0 < found["closed"]["ctrl_power_lock_mw"] < found["open"]["ctrl_power_lock_mw"]


def test_gated_pair_in_the_wrong_scope_fails(gated_pair):
    folder, vcds, design = gated_pair
    found = workload.report_power(design, vcds["open"], folder / "wrong_scope", "workload_gate_tb")
    assert found["sequential_pins_annotated"] == 0
    with pytest.raises(WorkloadError, match="annotates 0 of 9 sequential"):
        workload.check_annotation(found)


# Lock workload on the RTL

def test_lock_workload_on_the_rtl(tmp_path):
    vcd = tmp_path / "workload.vcd"
    sources = sorted((ROOT / "rtl").glob("pq_ctrl*.sv"))
    text = workload.gate_level(sources, workload.TESTBENCH, workload.TOP, tmp_path, vcd)
    bench = workload.bench_figures(text, vcd)
    assert bench["band"] == 3
    assert bench["bw_fail"] == 0 and bench["iq_fail"] == 0
    assert abs(bench["trima"] - 19) <= 2
    assert bench["iq_cycles"] > 0
    activity = workload.vcd_activity(vcd, workload.SCOPE, ["ref_clk", "fb8", "iqcmp", "lockwin", "locked"])
    window = workload.check_window(activity, bench)
    assert window >= 512 * workload.REF_PERIOD_S
    assert activity["fb8"]["density"] == pytest.approx(2 / (8 * workload.REF_PERIOD_S), rel=0.02)
    assert activity["iqcmp"]["transitions"] > 10
    assert activity["lockwin"]["transitions"] == 0 and activity["lockwin"]["duty"] == 0
    assert activity["locked"]["duty"] == 1


def test_routed_design_needs_every_result(tmp_path):
    for name in ("6_final.odb", "6_final.sdc", "6_final.v"):
        (tmp_path / name).write_text("")
    with pytest.raises(WorkloadError, match="6_final.spef"):
        workload.routed_design(tmp_path)


def test_warning_while_reading_the_design_fails():
    report = "[WARNING ORD-0001] net n1 in the SPEF file is not in the design\n" + text("workload_power.log")
    with pytest.raises(WorkloadError, match="before its reports"):
        workload.power_results(report)
