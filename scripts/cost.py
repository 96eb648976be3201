#!/usr/bin/env python3
"""Bench run times of a signoff run, from each command bench's own clock lines."""

import pathlib
import re
import sys
from datetime import datetime

STARTED = re.compile(r"^(?P<name>.+): started (?P<stamp>\d{4}-\d\d-\d\dT\d\d:\d\d:\d\dZ)$")
ENDED = re.compile(r"^(?P<name>.+): ended (?P<stamp>\d{4}-\d\d-\d\dT\d\d:\d\d:\d\dZ), "
                   r"wall (?P<wall>[0-9.]+) s, CPU (?P<cpu>[0-9.]+) s with its children$")


class CostError(Exception):
    """A bench log whose clock lines are missing or cannot be read."""


def stamp(text):
    return datetime.strptime(text, "%Y-%m-%dT%H:%M:%SZ")


def bench_clock(text, source="log"):
    """(start, end, wall seconds, CPU seconds) from one bench's log.

    The bench is the one whose start line comes first; workers that it starts may log clock lines
    of their own under other names."""
    lines = text.splitlines()
    first = next((STARTED.match(line) for line in lines if ": started " in line), None)
    name = first["name"] if first else None
    starts = [STARTED.match(line) for line in lines if line.startswith(f"{name}: started ")]
    ends = [ENDED.match(line) for line in lines if line.startswith(f"{name}: ended ")]
    if len(starts) != 1 or len(ends) != 1:
        raise CostError(f"{source}: {len(starts)} start and {len(ends)} end lines, not one of each")
    if starts[0] is None or ends[0] is None:
        raise CostError(f"{source}: a clock line is not understood")
    start, end = stamp(starts[0]["stamp"]), stamp(ends[0]["stamp"])
    wall, cpu = float(ends[0]["wall"]), float(ends[0]["cpu"])
    if end < start or abs((end - start).total_seconds() - wall) > 2.0:
        raise CostError(f"{source}: wall {wall} s does not match {start} to {end}")
    return start, end, wall, cpu


def run_clocks(folder):
    """Every command bench log under a signoff output folder, by its path there."""
    folder = pathlib.Path(folder)
    logs = sorted(folder.rglob("command.log"))
    if not logs:
        raise CostError(f"{folder}: no command.log")
    return {str(log.parent.relative_to(folder)): bench_clock(log.read_text(), str(log)) for log in logs}


def main(argv):
    if len(argv) < 2:
        print("usage: cost.py SIGNOFF_OUT_FOLDER...", file=sys.stderr)
        return 2
    try:
        for folder in argv[1:]:
            clocks = run_clocks(folder)
            first = min(start for start, _, _, _ in clocks.values())
            last = max(end for _, end, _, _ in clocks.values())
            print(f"{folder}: {len(clocks)} bench runs, {(last - first).total_seconds() / 60:.1f} min from the first "
                  f"start to the last end, {sum(cpu for *_, cpu in clocks.values()) / 60:.1f} CPU-min")
            for name, (start, end, wall, cpu) in sorted(clocks.items(), key=lambda item: item[1][0]):
                print(f"  {name}: {start:%H:%M:%S} to {end:%H:%M:%S}, wall {wall / 60:.1f} min, CPU {cpu / 60:.1f} min")
    except (CostError, OSError) as error:
        print(f"cost: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
