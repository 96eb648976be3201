"""Bench run times from the benches' own clock lines."""

import importlib.util
import pathlib

import pytest

from pigquad.spice import bench_main

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("cost", ROOT / "scripts" / "cost.py")
cost = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cost)

LOG = """model bench: started 2026-12-23T09:00:00Z
model bench: band 4 ...
model bench: ended 2026-12-23T09:08:30Z, wall 510.2 s, CPU 480.5 s with its children
"""


def test_clock_of_a_log():
    start, end, wall, cpu = cost.bench_clock(LOG)
    assert (end - start).total_seconds() == 510
    assert wall == 510.2 and cpu == 480.5


def test_workers_clock_lines_are_left_out():
    worker = ("model bench worker: started 2026-12-23T09:01:00Z\n"
              "model bench worker: ended 2026-12-23T09:02:00Z, wall 60.0 s, CPU 59.0 s with its children\n")
    lines = LOG.splitlines(keepends=True)
    _, _, wall, cpu = cost.bench_clock(lines[0] + worker + "".join(lines[1:]))
    assert (wall, cpu) == (510.2, 480.5)


def test_bench_main_writes_lines_that_cost_reads(capsys):
    bench_main(lambda: print("inside"), "unit bench")
    _, _, wall, cpu = cost.bench_clock(capsys.readouterr().err)
    assert 0 <= wall < 5 and cpu >= 0


def test_failed_bench_still_ends_its_clock(capsys):
    def fail():
        raise cost.CostError("not a simulation error")
    with pytest.raises(cost.CostError):
        bench_main(fail, "unit bench")
    cost.bench_clock(capsys.readouterr().err)


@pytest.mark.parametrize("text", [
    LOG.splitlines()[0],
    "\n".join(LOG.splitlines()[1:]),
    LOG + LOG,
    LOG.replace("wall 510.2 s", "wall 51.0 s"),
    LOG.replace("09:08:30Z, wall", "09:08:30Z wall"),
    LOG.replace("09:08:30Z", "08:58:30Z"),
])
def test_missing_or_garbled_clock_fails(text):
    with pytest.raises(cost.CostError):
        cost.bench_clock(text)


def test_folders_in_start_order(tmp_path):
    for name, hour in (("spec/osc/tt", "10"), ("spec/model/ss", "09")):
        folder = tmp_path / name
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(LOG.replace("T09:", f"T{hour}:"))
    clocks = cost.run_clocks(tmp_path)
    assert sorted(clocks) == ["spec/model/ss", "spec/osc/tt"]
    assert cost.main(["cost.py", str(tmp_path)]) == 0


def test_empty_folder_fails(tmp_path):
    with pytest.raises(cost.CostError):
        cost.run_clocks(tmp_path)
    assert cost.main(["cost.py", str(tmp_path)]) == 1
