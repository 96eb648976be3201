"""Tests of the crossings table."""

import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "crossings.py"

MODEL_LOG = """ss_cold: ngspice path_step.sp
tuning path group delay 3.412 ns, pole 46.6 MHz
pm_min_deg = 58.25
bw_max_mhz = 3.1
pole_mhz = 46.64
"""


def write_run(folder, bench, corner, log):
    run = folder / bench / "spec" / bench / corner
    run.mkdir(parents=True)
    (run / "command.log").write_text(log)
    (folder / bench / "commit").write_text("abc1234\n")


def table(folder):
    return subprocess.run([sys.executable, str(SCRIPT), str(folder), "benches/crossings.toml"],
                          capture_output=True, text=True, check=False)


def test_model_rows_hold_the_pole_and_margin(tmp_path):
    print("crossings: model at ss_cold beside a block bench at two corners")
    write_run(tmp_path, "model", "ss_cold", MODEL_LOG)
    write_run(tmp_path, "hold", "ss_cold", "hold_us = 0.31\n")
    write_run(tmp_path, "hold", "ff_hot_low", "hold_us = 0.22\n")
    result = table(tmp_path)
    assert result.returncode == 0, result.stderr
    model = result.stdout.split("## model")[1]
    assert "| figure | ss_cold |" in model
    assert "| pole_mhz | 46.64 |" in model
    assert "| pm_min_deg | 58.25 |" in model
    assert "bw_max_mhz" not in model
    assert "No run log" not in model
    hold = result.stdout.split("## hold")[1].split("## model")[0]
    assert "| hold_us | 0.22 | 0.31 |" in hold
    assert "No run log at ss_low_rc, ff_high_rc." in hold


@pytest.mark.parametrize("line, garbled, name", [
    ("pm_min_deg = 58.25\n", "", "pm_min_deg"),
    ("pole_mhz = 46.64", "pole_mhz = n/a", "pole_mhz"),
])
def test_model_without_a_figure_fails(tmp_path, line, garbled, name):
    print(f"crossings: model log with {name} missing or garbled")
    write_run(tmp_path, "model", "ss_cold", MODEL_LOG.replace(line, garbled))
    result = table(tmp_path)
    assert result.returncode != 0
    assert f"model.{name} at ss_cold" in result.stderr


def test_model_run_at_another_corner_only_fails(tmp_path):
    print("crossings: model run at ff_hot_low, not at ss_cold")
    write_run(tmp_path, "model", "ff_hot_low", MODEL_LOG)
    result = table(tmp_path)
    assert result.returncode != 0
    assert "No run log at ss_cold." in result.stdout


def test_no_runs_fail(tmp_path):
    print("crossings: empty folder")
    result = table(tmp_path)
    assert result.returncode != 0


def test_sim_log_keeps_its_row_lines_and_drops_the_figure_dump(tmp_path):
    print("crossings: signoff sim log with a row line holding '='")
    write_run(tmp_path, "model", "ss_cold", MODEL_LOG)
    (tmp_path / "model" / "sim.log").write_text(
        "model ss_cold: pm_min_deg=58.25, pole_mhz=46.64\n"
        "row lock_time, not measured: no line 'lock_us = number' was printed\n"
        "Not a sign-off. Schematic of pq_pfd\n")
    result = table(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "signoff sim: row lock_time, not measured: no line 'lock_us = number' was printed" in result.stdout
    assert "pm_min_deg=58.25" not in result.stdout
    assert "Not a sign-off" not in result.stdout
