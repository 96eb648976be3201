"""Flow bench: pq_ctrl through the stock OpenROAD flow."""

import json
import math
import os
import pathlib
import re
import shutil
import subprocess

from pigquad import workload
from pigquad.spice import ROOT, SimulationError, bench_main, progress

PLATFORM = "sky130hd"
DESIGN = "pq_ctrl"
VARIANT = "base"
CONFIG = ROOT / "flow" / "config.mk"
CORNERS = ("slow", "fast")
OUTPUTS = ("logs", "objects", "reports", "results")

STAGE = re.compile(r"^Running (\S+), stage (\S+)")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)")
TOTAL_ROW = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)")


class ReportError(SimulationError):
    """A flow report that is missing or cannot be read."""


# Reports

def read_text(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error}") from error


def read_metrics(path):
    """The flow's metrics for one stage, as a dict."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error})") from error
    if not isinstance(metrics, dict) or not metrics:
        raise ReportError(f"{path}: no metrics")
    return metrics


def metric(metrics, key):
    """One finite number from a metrics dict."""
    if key not in metrics:
        raise ReportError(f"metric {key} missing")
    try:
        value = float(metrics[key])
    except (TypeError, ValueError) as error:
        raise ReportError(f"metric {key} = {metrics[key]!r} is not a number") from error
    if not math.isfinite(value):
        raise ReportError(f"metric {key} = {value} is not finite")
    return value


def count_drc(text):
    """Violations in a detailed-route DRC report; an empty report is clean."""
    violations = 0
    places = 0
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        if line.startswith("violation type:"):
            violations += 1
        elif line.startswith("bbox =") and " on Layer " in line:
            places += 1
        elif not line.startswith("srcs:"):
            raise ReportError(f"DRC report line {number} not understood: {line[:80]}")
    if places != violations:
        raise ReportError(f"DRC report has {violations} violations but {places} boxes")
    return violations


def drc_violations(route_metrics, drc_text):
    """Routing violations after detailed routing, with the antenna violations added.

    The report and the router's own count must agree, so that a stale or cut report can't read as clean.
    """
    reported = count_drc(drc_text)
    counted = metric(route_metrics, "detailedroute__route__drc_errors")
    if counted != reported:
        raise ReportError(f"DRC report lists {reported} violations, the router counted {counted:g}")
    antenna = metric(route_metrics, "detailedroute__antenna__violating__nets")
    return reported + int(antenna)


def worst_slack(finish_metrics):
    """Worst setup or hold slack (ns) over every corner of the final timing."""
    setup = metric(finish_metrics, "finish__timing__setup__ws")
    hold = metric(finish_metrics, "finish__timing__hold__ws")
    return min(setup, hold)


def corner_power(report):
    """Total power (W) at each corner from the report_power part of the final report."""
    start = report.find("report_power")
    if start < 0:
        raise ReportError("final report has no report_power section")
    power = {}
    corner = None
    for line in report[start:].splitlines()[1:]:
        if line.startswith("=" * 10):
            break
        if line.startswith("Corner:"):
            corner = line.split(":", 1)[1].strip()
            continue
        match = TOTAL_ROW.match(line)
        if match and corner:
            try:
                power[corner] = float(match.group(4))
            except ValueError as error:
                raise ReportError(f"power total at {corner} not understood: {line.strip()}") from error
            corner = None
    missing = [name for name in CORNERS if name not in power]
    if missing:
        raise ReportError("final report has no power total at " + ", ".join(missing))
    for name, value in power.items():
        if not math.isfinite(value) or value <= 0:
            raise ReportError(f"power at {name} = {value}")
    return power


def cell_figures(finish_metrics):
    """Cell count, cell area and die area, well taps and fill left out."""
    prefix = "finish__design__instance__"
    cells = metric(finish_metrics, prefix + "count__stdcell")
    area = metric(finish_metrics, prefix + "area__stdcell")
    taps = metric(finish_metrics, prefix + "count__class:tap_cell")
    tap_area = metric(finish_metrics, prefix + "area__class:tap_cell")
    if cells - taps <= 0 or area - tap_area <= 0:
        raise ReportError(f"no logic cells ({cells:g} cells, {taps:g} taps)")
    return {
        "cells": cells - taps,
        "flip_flops": metric(finish_metrics, prefix + "count__class:sequential_cell"),
        "area_um2": area - tap_area,
        "die_area_um2": metric(finish_metrics, "finish__design__die__area"),
    }


def results(folder):
    """Every printed figure from the flow's reports in a run folder."""
    logs = folder / "logs" / PLATFORM / DESIGN / VARIANT
    reports = folder / "reports" / PLATFORM / DESIGN / VARIANT
    route = read_metrics(logs / "5_2_route.json")
    finish = read_metrics(logs / "6_report.json")
    power = corner_power(read_text(reports / "6_finish.rpt"))

    found = {
        "drc_violations": drc_violations(route, read_text(reports / "5_route_drc.rpt")),
        "slack_min_ns": worst_slack(finish),
        "setup_slack_ns": metric(finish, "finish__timing__setup__ws"),
        "hold_slack_ns": metric(finish, "finish__timing__hold__ws"),
    }
    found.update(cell_figures(finish))
    found["power_mw"] = max(power.values()) * 1e3
    for name in CORNERS:
        found[f"power_{name}_mw"] = power[name] * 1e3
    return found


# Flow run

def run_folder():
    """SIGNOFF_DIR, else build/flow."""
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    folder.mkdir(parents=True, exist_ok=True)
    return folder.resolve()


def flow_environment():
    environment = dict(os.environ)

    # Drop an outer make's flags: `make flow CORNER=tt` would otherwise pass CORNER into the flow's make.
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        environment.pop(name, None)

    # Yosys's abc can hang under a long TMPDIR.
    environment["TMPDIR"] = "/tmp"
    environment.setdefault("NUM_CORES", "2")
    return environment


def run_flow(folder):
    """Run the flow from RTL to GDS in the folder, streaming its stages; the log is flow.log."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (pathlib.Path(flow_home) / "Makefile").is_file():
        raise SimulationError(f"FLOW_HOME ({flow_home}) holds no flow Makefile")

    # Clear an earlier run, whose outputs make would otherwise take as up to date
    for name in OUTPUTS:
        shutil.rmtree(folder / name, ignore_errors=True)

    command = ["make", "-f", str(pathlib.Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}"]
    environment = flow_environment()
    progress(f"flow: {DESIGN} on {PLATFORM} in {folder}, {environment['NUM_CORES']} cores")
    log_path = folder / "flow.log"
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   errors="replace")
        for line in process.stdout:
            log.write(line)
            stage = STAGE.match(line)
            count = ROUTE_COUNT.search(line)
            if stage:
                progress(f"flow: {stage.group(2)} ({stage.group(1)})")
            elif count:
                progress(f"flow: detailed route pass, {count.group(1)} violations")
        returncode = process.wait()
    if returncode != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-15:]
        raise SimulationError(f"flow exited with {returncode}; end of {log_path}:\n" + "\n".join(tail))


def results_folder(folder):
    return folder / "results" / PLATFORM / DESIGN / VARIANT


def main():
    folder = run_folder()
    run_flow(folder)

    progress("flow: reading the reports")
    found = results(folder)
    for name, value in found.items():
        print(f"{name} = {value:.6g}", flush=True)

    # Power in lock from the routed netlist's own activity
    lock = workload.lock_power(results_folder(folder), folder / "workload")
    for name, value in lock.items():
        print(f"{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    bench_main(main, "flow bench")
