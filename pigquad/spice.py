"""Running ngspice from the command benches."""

import os
import pathlib
import re
import subprocess
import sys
import time

from pigquad.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=12
set ngbehavior=hsa
"""

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf|-inf)\s*$")


class SimulationError(Exception):
    """An ngspice run that did not finish cleanly."""


class Bench:
    """What signoff hands a command bench: models, cells, corner and run folder."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                                     "SIGNOFF_CORNER", "SIGNOFF_TEMP") if not environ.get(name)]
        if missing:
            raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
        self.header = pathlib.Path(environ["SIGNOFF_HEADER"])
        self.netlist = pathlib.Path(environ["SIGNOFF_NETLIST"])
        self.folder = pathlib.Path(environ["SIGNOFF_DIR"])
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        self.corner = environ["SIGNOFF_CORNER"]
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")
        self.folder.mkdir(parents=True, exist_ok=True)

    def deck_head(self, title, *includes):
        """Title line, models, cells and the project's own levels above them."""
        lines = [title, f".include {self.header}", f".include {self.netlist}"]
        lines += [f".include {ROOT / name}" for name in includes]
        lines += [f".param vdd={self.vdd}", f".temp {self.temp}"]
        return "\n".join(lines) + "\n"

    def run(self, name, deck):
        """Run one deck in the bench folder; return its standard output.

        Standard error goes to its own file, because ngspice's notes there can land in the middle
        of a printed line. Both are checked for errors.
        """
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        deck_path = self.folder / f"{name}.sp"
        log_path = self.folder / f"{name}.log"
        error_path = self.folder / f"{name}.err"
        deck_path.write_text(deck)
        progress(f"{self.corner}: ngspice {deck_path.name}")
        with open(log_path, "w") as log, open(error_path, "w") as errors:
            result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=self.folder,
                                    stdout=log, stderr=errors, stdin=subprocess.DEVNULL)
        text = log_path.read_text(errors="replace")
        check_log(text + "\n" + error_path.read_text(errors="replace"), result.returncode, log_path)
        return text


def check_log(text, returncode, where="ngspice"):
    """Fail on a non-zero exit or on any error that ngspice reports in its log."""
    if returncode != 0:
        raise SimulationError(f"{where}: ngspice exited with {returncode}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "timestep too small" in lowered or "singular matrix" in lowered:
            raise SimulationError(f"{where}: {line.strip()}")


def read_subcircuits(*texts):
    """Every subcircuit of the given netlists: name to (ports, instance lines as lowercase fields).

    Continuation lines are joined and $ comments dropped.
    """
    found, current = {}, None
    for text in texts:
        joined = []
        for line in text.splitlines():
            line = line.split("$")[0].rstrip()
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            elif line.strip() and not line.lstrip().startswith("*"):
                joined.append(line)
        for line in joined:
            fields = line.lower().split()
            if fields[0] == ".subckt" and len(fields) > 1:
                current = fields[1]
                found[current] = ([field for field in fields[2:] if "=" not in field], [])
            elif fields[0].startswith(".ends"):
                current = None
            elif current is not None and not fields[0].startswith("."):
                found[current][1].append(fields)
    return found


def figures(text):
    """The `name = number` lines of a log, in order; a name printed twice keeps its last value."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def require(found, *names):
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError("figures missing from the log: " + ", ".join(missing))
    return [found[name] for name in names]


def progress(message):
    # one write a line, so that lines of runs side by side never interleave
    sys.stderr.write(f"{message}\n")
    sys.stderr.flush()


def clock_stamp(moment):
    return time.strftime("%Y-%m-%dT%H:%M:%SZ", time.gmtime(moment))


def bench_main(main, name):
    """Run a bench's main; a failed simulation or measurement exits non-zero with its reason.

    The first and last lines of the log give the bench's own clock, which the README's cost table
    is read from (scripts/cost.py)."""
    started, before = time.time(), os.times()
    progress(f"{name}: started {clock_stamp(started)}")
    try:
        main()
    except (SimulationError, MeasureError) as error:
        progress(f"{name} failed: {error}")
        sys.exit(1)
    finally:
        ended, after = time.time(), os.times()
        cpu = sum(after[:4]) - sum(before[:4])
        progress(f"{name}: ended {clock_stamp(ended)}, wall {ended - started:.1f} s, "
                 f"CPU {cpu:.1f} s with its children")
