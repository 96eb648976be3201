"""Logic bench: pq_ctrl through d_cosim, closed around the behavioural loop in ngspice."""

import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field

import numpy as np

from pigquad import measure
from pigquad.measure import MeasureError
from pigquad.spice import ROOT, SPICEINIT, SimulationError, bench_main, check_log, progress

F_REF = 50e6
PERIOD = 1.0 / F_REF
REF_DELAY = 5e-9
RESET_CYCLES = 3
MAX_STEP = 1e-9

VDD = 1.8
VMID = 0.9

# I/Q detector
TRIM_LSB_DEG = 0.31
DETECTOR_GAIN = 24e-3                 # V per degree
COMPARATOR_OFFSET = 24e-3

# pq_ctrl at its product settings
N_RESET = 13
CONTROLLER = {"BIAS_CYCLES": 128, "SETTLE_CYCLES": 16, "COUNT_TIMEOUT": 320, "LOCK_CYCLES": 32,
              "LOCK_TIMEOUT": 4096, "DECISION_CYCLES": 8}
ADDR_N, ADDR_CONTROL, ADDR_STATUS = 0, 1, 2
STATUS_N_ERROR, STATUS_CALIBRATING = 3, 5

# pass limits
LOCK_PHASE_DEG = 5.0
LOCK_FREQ_PCT = 0.1
LOCK_LIMIT_US = 8.0
LOCK_HOLD_CYCLES = 64
IQ_LIMIT_DEG = 1.5
FB8_WINDOW = 200e-12

# pq_ctrl's ports in declaration order, each vector MSB first, as d_cosim maps them
BUS_PINS = ["rst_n", "addr2", "addr1", "addr0"] + [f"wdata{bit}" for bit in range(7, -1, -1)] + ["we"]
CTRL_INPUTS = ["refd"] + BUS_PINS + ["fb8d", "lockwin", "refok", "iqcmp"]
RDATA = [f"rdata{bit}" for bit in range(7, -1, -1)]
BAND = ["band2", "band1", "band0"]
TRIMA = [f"ta{bit}" for bit in range(4, -1, -1)]
TRIMB = [f"tb{bit}" for bit in range(4, -1, -1)]
P_CODE = ["p3", "p2", "p1", "p0"]
CTRL_OUTPUTS = (RDATA + BAND + TRIMA + TRIMB + P_CODE
                + ["s", "div_rst", "cp_en", "vc_hold", "chop", "locked", "band_fail", "iq_fail"])
RECORDED = ["refd", "fbd", "fb8d", "up", "dn", "lockwin", "refok", "iqcmp"] + BUS_PINS + CTRL_OUTPUTS


@dataclass(frozen=True)
class LoopModel:
    """The analog loop's parameters. The defaults are typical-corner figures of the transistor
    benches; the model bench gives its own from the blocks at each corner."""
    centres: tuple = (437e6, 503e6, 571e6, 647e6, 736e6, 827e6, 932e6, 1052e6)   # band search at vmid
    tuning: float = 0.27                # relative frequency change per volt of vctrl
    tau: float = 1.4e-9                 # tuning lag
    icp: float = 90e-6
    r: float = 9e3
    c1: float = 60e-12
    c2: float = 1.5e-12

    def expected_band(self, n):
        """Band whose centre at vmid is nearest N f_ref."""
        target = n * F_REF
        return min(range(len(self.centres)), key=lambda band: abs(self.centres[band] - target))


def iq_error_deg(offset_deg, trima, trimb, lsb=TRIM_LSB_DEG):
    """I/Q phase error left by the trim codes; raising trima (trimb = 32 - trima) lowers it."""
    return offset_deg - lsb * ((trima - 16) + (16 - trimb)) / 2


def ref_edge(cycle):
    """Time of the reference's rising edge number `cycle`."""
    return REF_DELAY + cycle * PERIOD


# VCD from ngspice's eprvcd

TIME_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def parse_vcd(text):
    """Value changes of every one-bit wire: {name: (times in s, values)}, with -1 for x and z."""
    scale = None
    names = {}
    changes = {}
    now = 0.0
    lines = iter(text.splitlines())
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0]
        if head == "$timescale":
            while "$end" not in words:
                words += next(lines, "$end").split()
            match = re.fullmatch(r"(1|10|100)\s*(s|ms|us|ns|ps|fs)", " ".join(words[1:words.index("$end")]))
            if not match:
                raise MeasureError(f"VCD: unreadable timescale {line.strip()!r}")
            scale = int(match.group(1)) * TIME_UNITS[match.group(2)]
        elif head == "$var":
            if len(words) < 6 or words[2] != "1":
                raise MeasureError(f"VCD: only one-bit wires are read, not {line.strip()!r}")
            names[words[3]] = words[4]
            changes[words[3]] = []
        elif head.startswith("$"):
            continue
        elif head.startswith("#"):
            if scale is None:
                raise MeasureError("VCD: time before the timescale")
            try:
                stamp = int(head[1:]) * scale
            except ValueError as error:
                raise MeasureError(f"VCD: bad time {head!r}") from error
            if stamp < now:
                raise MeasureError(f"VCD: time runs backwards at {head}")
            now = stamp
        elif head[0] in "01xXzZ" and head[1:] in changes:
            changes[head[1:]].append((now, {"0": 0, "1": 1}.get(head[0], -1)))
        else:
            raise MeasureError(f"VCD: unreadable line {line.strip()!r}")
    if scale is None or not names:
        raise MeasureError("VCD: no timescale or no wires")
    signals = {}
    for code, name in names.items():
        if not changes[code]:
            raise MeasureError(f"VCD: {name} has no value")
        times, values = zip(*changes[code])
        signals[name] = (np.array(times), np.array(values, dtype=int))
    return signals


class Trace:
    """Digital waveforms of one run, read at any time up to its stop."""

    def __init__(self, signals, stop):
        self.signals = signals
        self.stop = stop

    def _signal(self, name):
        if name not in self.signals:
            raise MeasureError(f"{name} was not recorded")
        return self.signals[name]

    def at(self, name, moment):
        """Value of a wire at `moment`, after any change at that time."""
        times, values = self._signal(name)
        index = np.searchsorted(times, moment, side="right") - 1
        if index < 0:
            raise MeasureError(f"{name} has no value at {moment:.4e} s")
        return int(values[index])

    def word(self, names, moment):
        """Unsigned value of wires given MSB first; fails on x or z."""
        value = 0
        for name in names:
            bit = self.at(name, moment)
            if bit < 0:
                raise MeasureError(f"{name} is unknown at {moment:.4e} s")
            value = 2 * value + bit
        return value

    def rises(self, name, start=0.0, stop=math.inf):
        times, values = self._signal(name)
        previous = np.concatenate([[0], values[:-1]])
        edges = times[(values == 1) & (previous != 1)]
        return edges[(edges >= start) & (edges <= stop)]

    def falls(self, name, start=0.0, stop=math.inf):
        times, values = self._signal(name)
        previous = np.concatenate([[0], values[:-1]])
        edges = times[(values == 0) & (previous == 1)]
        return edges[(edges >= start) & (edges <= stop)]

    def high_between(self, name, start, stop):
        return self.at(name, start) == 1 or len(self.rises(name, start, stop)) > 0

    def low_between(self, name, start, stop):
        return self.at(name, start) == 0 or len(self.falls(name, start, stop)) > 0


# Runs

@dataclass
class Run:
    """The loop from power-up, with register writes and changes of the stimulus at given cycles."""
    name: str
    cycles: int
    n: int = N_RESET
    writes: list = field(default_factory=list)                       # (cycle, address, value)
    iq_offset: list = field(default_factory=lambda: [(0, 0.0)])      # (cycle, degrees from then on)
    comparator_offset: float = COMPARATOR_OFFSET
    trim_lsb: float = TRIM_LSB_DEG                                   # degrees a code
    detector_gain: float = DETECTOR_GAIN                             # V per degree
    latency: int = 3
    scale: float = 1.0
    ref_stop: tuple = None                                           # (cycle, cycles without ref)
    ref_step_deg: tuple = None                                       # (cycle, degrees later from then on)
    loop: LoopModel = field(default_factory=LoopModel)

    def schedule(self):
        """Register writes in cycle order, with N written during the bias wait unless it is N_RESET."""
        writes = list(self.writes)
        if self.n != N_RESET:
            writes.append((RESET_CYCLES + 2, ADDR_N, self.n))
        writes.sort()
        if writes and writes[0][0] <= RESET_CYCLES:
            raise SimulationError(f"{self.name}: a write at cycle {writes[0][0]} falls inside reset")
        for first, second in zip(writes, writes[1:]):
            if second[0] - first[0] < 2:
                raise SimulationError(f"{self.name}: writes at cycles {first[0]} and {second[0]} overlap")
        return writes


def bus_file(run):
    """d_source table for rst_n, addr, wdata and we, changed on the falling edge of ref.

    Between writes the address rests on STATUS, so that rdata shows the status bits.
    """
    def row(moment, rst_n, address, data, we):
        bits = ([rst_n] + [(address >> bit) & 1 for bit in (2, 1, 0)]
                + [(data >> bit) & 1 for bit in range(7, -1, -1)] + [we])
        return f"{moment:.9e} " + " ".join(f"{bit}s" for bit in bits)

    half = PERIOD / 2
    lines = ["* time rst_n addr[2:0] wdata[7:0] we", row(0.0, 0, ADDR_STATUS, 0, 0),
             row(ref_edge(RESET_CYCLES) + half, 1, ADDR_STATUS, 0, 0)]
    for cycle, address, value in run.schedule():
        lines.append(row(ref_edge(cycle) + half, 1, address, value, 1))
        lines.append(row(ref_edge(cycle + 1) + half, 1, ADDR_STATUS, 0, 0))
    return "\n".join(lines) + "\n"


def ref_file(run):
    """d_source table of the ideal reference, with its stop or phase step."""
    lines = ["* time ref", "0 0s"]
    for cycle in range(run.cycles + 1):
        if run.ref_stop and run.ref_stop[0] <= cycle < run.ref_stop[0] + run.ref_stop[1]:
            continue
        rise = ref_edge(cycle)
        if run.ref_step_deg and cycle >= run.ref_step_deg[0]:
            rise += run.ref_step_deg[1] / 360.0 * PERIOD
        lines += [f"{rise:.9e} 1s", f"{rise + PERIOD / 2:.9e} 0s"]
    return "\n".join(lines) + "\n"


def offset_source(run):
    """PWL of the I/Q offset, one volt a degree, stepped in the middle of a cycle."""
    points = [(0.0, run.iq_offset[0][1])]
    for cycle, value in run.iq_offset[1:]:
        moment = ref_edge(cycle) + PERIOD / 2
        points += [(moment, points[-1][1]), (moment + 10e-12, value)]
    return "PWL(" + " ".join(f"{moment:.9e} {value:g}" for moment, value in points) + ")"


def offset_at(run, moment):
    """I/Q offset in force at a time."""
    value = run.iq_offset[0][1]
    for cycle, change in run.iq_offset[1:]:
        if moment >= ref_edge(cycle) + PERIOD / 2:
            value = change
    return value


def deck(run, osdi, vvp, files):
    loop = run.loop
    centres = " ".join(f"f{band}={centre:.9g}" for band, centre in enumerate(loop.centres))
    stages = []
    source = "cmpraw"
    for stage in range(1, run.latency + 1):
        target = "iqcmp" if stage == run.latency else f"iqlatency{stage}"
        stages.append(f"Alatency{stage} {source} refd zero zero {target} {target}b latency_flop")
        source = target
    pins = " ".join(BAND + TRIMA + TRIMB + P_CODE) + " s div_rst cp_en vc_hold chop"
    return f"""PIGQUAD logic bench, {run.name}
* pq_ctrl in Icarus through d_cosim, closed around model/pq_logic_loop.sp
.include {ROOT / "model" / "pq_logic_loop.sp"}

* ideal reference
Aref [refd] reference
.model reference d_source(input_file="{files['ref']}")

* loop and oscillator
Viq_offset iq_offset 0 {offset_source(run)}
Xloop refd iq_offset {pins}
+ fbd fb8d up dn lockwin refok cmpraw vctrl pq_logic_loop
+ lsb={run.trim_lsb:.6g} gain={run.detector_gain:.6g} comparator_offset={run.comparator_offset:.6g}
+ icp={loop.icp:.6g} rf={loop.r:.6g} c1={loop.c1:.6g} c2={loop.c2:.6g}
.model logic_vco pq_vco {centres}
+ kv={loop.tuning:.6g} vmid={VMID} tau={loop.tau:.6g} scale={run.scale} vdd={VDD}

* I/Q detector latency, clocked by ref
Azero zero pull_down
.model pull_down d_pulldown(load=0)
{chr(10).join(stages)}
.model latency_flop d_dff(clk_delay=100p set_delay=1p reset_delay=1p rise_delay=100p fall_delay=100p)

* register port
Abus [{" ".join(BUS_PINS)}] bus
.model bus d_source(input_file="{files['bus']}")

* controller
Actrl [{" ".join(CTRL_INPUTS)}]
+ [{" ".join(CTRL_OUTPUTS)}] controller
.model controller d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=100p

.control
pre_osdi {osdi}
set num_threads=1
tran 10n {ref_edge(run.cycles) + PERIOD / 2:.9e} 0 {MAX_STEP}
eprvcd {" ".join(RECORDED)} > {files['vcd']}
linearize vctrl
wrdata {files['wave']} vctrl
.endc
.end
"""


# Tools

def tool(command, folder, what):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise SimulationError(f"{what}: {error}") from error
    if result.returncode != 0:
        raise SimulationError(f"{what} failed ({result.returncode}): {result.stdout}{result.stderr}")


def build(folder):
    """Compile pq_ctrl for d_cosim and the oscillator for OSDI into the run folder."""
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise SimulationError(f"no sources in {ROOT / 'rtl'}")
    vvp = folder / "pq_ctrl.vvp"
    osdi = folder / "pq_vco.osdi"
    for path in (vvp, osdi):
        path.unlink(missing_ok=True)
    settings = [f"-Ppq_ctrl.{name}={value}" for name, value in CONTROLLER.items()]
    tool(["iverilog", "-g2012", "-s", "pq_ctrl", *settings, "-o", str(vvp), *sources], folder, "iverilog")
    tool(["openvaf", str(ROOT / "model" / "pq_vco.va"), "-o", str(osdi)], folder, "openvaf")
    for path in (vvp, osdi):
        if not path.is_file():
            raise SimulationError(f"{path} was not built")
    return osdi, vvp


# d_cosim and the Icarus shim report these without failing the run
COSIM_TROUBLE = re.compile(r"mismatched XSPICE/co-simulator|impossible delay|output in the past|failed to load|"
                           r"Icarus shim failed|time reversal|queue overflow|no entry function", re.IGNORECASE)


def simulate(run, folder, osdi, vvp):
    """Run one deck; return its trace and vctrl on a 10 ns grid."""
    files = {key: f"{run.name}{suffix}" for key, suffix in
             (("deck", ".sp"), ("log", ".log"), ("ref", "_ref.txt"), ("bus", "_bus.txt"), ("vcd", ".vcd"),
              ("wave", "_vctrl.txt"))}
    for name in files.values():
        (folder / name).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / files["ref"]).write_text(ref_file(run))
    (folder / files["bus"]).write_text(bus_file(run))
    (folder / files["deck"]).write_text(deck(run, osdi, vvp.name, files))
    with open(folder / files["log"], "w") as log:
        result = subprocess.run(["ngspice", "-b", files["deck"]], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = (folder / files["log"]).read_text(errors="replace")
    check_log(text, result.returncode, folder / files["log"])
    for line in text.splitlines():
        if COSIM_TROUBLE.search(line):
            raise SimulationError(f"{files['log']}: {line.strip()}")

    vcd = folder / files["vcd"]
    if not vcd.is_file():
        raise SimulationError(f"{vcd} is missing")
    trace = Trace(parse_vcd(vcd.read_text()), ref_edge(run.cycles))
    missing = [name for name in RECORDED if name not in trace.signals]
    if missing:
        raise SimulationError(f"{vcd.name} lacks " + ", ".join(missing))
    time_axis, vectors = measure.read_wrdata(folder / files["wave"], ["vctrl"])
    return trace, (time_axis, vectors["vctrl"])


# Measurements on a trace

def status_valid(run, moment):
    """rdata shows STATUS except in the cycle after each write."""
    return not any(ref_edge(cycle + 1) <= moment <= ref_edge(cycle + 2) + 1e-9 for cycle, _, _ in run.schedule())


def status_bit(trace, run, bit, moment):
    if not status_valid(run, moment):
        raise MeasureError(f"rdata does not show STATUS at {moment:.4e} s")
    value = trace.at(f"rdata{bit}", moment)
    if value < 0:
        raise MeasureError(f"STATUS bit {bit} is unknown at {moment:.4e} s")
    return value


def calibrations(trace, run):
    """(end, trima, trimb, I/Q error in degrees) for every calibration that ran to its end."""
    found = []
    for end in trace.falls(f"rdata{STATUS_CALIBRATING}"):
        if status_valid(run, end):
            trima, trimb = trace.word(TRIMA, end), trace.word(TRIMB, end)
            found.append((end, trima, trimb, iq_error_deg(offset_at(run, end), trima, trimb, run.trim_lsb)))
    return found


def lock_time(ref_edges, fb_edges, start, stop, hold):
    """Time from start until fb stays within LOCK_PHASE_DEG and LOCK_FREQ_PCT of ref up to stop.

    Each fb edge is compared with its nearest ref edge, and each fb period with the ref period.
    """
    fb_edges = np.asarray(fb_edges, dtype=float)
    fb_edges = fb_edges[(fb_edges > start) & (fb_edges <= stop)]
    if len(fb_edges) < hold + 1:
        raise MeasureError(f"only {len(fb_edges)} fb edges between {start:.4e} and {stop:.4e} s")
    phase = measure.phase_errors_deg(ref_edges, fb_edges, PERIOD)
    freq = 100.0 * np.abs(1.0 / (F_REF * np.diff(fb_edges)) - 1.0)
    settled = measure.settle_time(fb_edges[1:], np.abs(phase[1:]), freq, LOCK_PHASE_DEG, LOCK_FREQ_PCT, hold)
    return settled - start


def nearest_offsets(edges, ref_edges):
    """Signed time from each edge to its nearest ref edge."""
    edges = np.asarray(edges, dtype=float)
    ref_edges = np.asarray(ref_edges, dtype=float)
    if len(ref_edges) == 0:
        raise MeasureError("no ref edges")
    after = np.clip(np.searchsorted(ref_edges, edges), 0, len(ref_edges) - 1)
    before = np.clip(after - 1, 0, len(ref_edges) - 1)
    to_before = edges - ref_edges[before]
    to_after = edges - ref_edges[after]
    return np.where(np.abs(to_before) <= np.abs(to_after), to_before, to_after)


def reset_x(text):
    """The reset test's count of unknown output bits: exactly one `reset_x = N` line."""
    found = re.findall(r"^reset_x = (\d+)$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"expected one reset_x line from the reset test, found {len(found)}")
    return int(found[0])


def n_now(trace, moment):
    return 2 * trace.word(P_CODE, moment) + trace.at("s", moment)


def searches(trace, start):
    """Band searches begun after start; vc_hold rises again only for a new search."""
    return len(trace.rises("vc_hold", start + 1e-12))


def settled_in_lock(trace, run, cycle):
    """None if the loop is locked at a cycle with its first calibration over, else the reason."""
    moment = ref_edge(cycle)
    if trace.at("locked", moment) != 1:
        return f"not locked at cycle {cycle}"
    if status_bit(trace, run, STATUS_CALIBRATING, moment - PERIOD):
        return f"still calibrating at cycle {cycle}"
    return None


# Cases

IN_LOCK = 1100                        # cycle at which cases disturb the locked and calibrated loop
IQ_FAIL_OFFSET_DEG = 8.0
REF_STOP_CYCLES = 10
PHASE_STEP_DEG = 20.0
STEADY_CYCLES = 300
TRACKING_REQUESTS = 10
TRACKING_SPACING = 200


@dataclass
class Case:
    name: str
    run: Run
    judge: object


def cold_start_lock(trace):
    """Time from the end of the first band search to lock."""
    ends = trace.falls("vc_hold")
    if len(ends) == 0:
        raise MeasureError("the band search never ended")
    return lock_time(trace.rises("refd"), trace.rises("fbd"), ends[0], trace.stop, LOCK_HOLD_CYCLES)


def judge_cold_start(run, trace, wave):
    stop = trace.stop
    ends = trace.falls("vc_hold")
    if len(ends) == 0:
        return False, "the band search never ended"
    end = ends[0]
    band, expected = trace.word(BAND, stop), run.loop.expected_band(run.n)
    locks = trace.rises("locked", end)
    drops = len(trace.falls("locked", locks[0])) if len(locks) else 0
    try:
        settle = cold_start_lock(trace)
        progress(f"N {run.n}: lock {settle * 1e6:.3f} us after the band search")
        timing = f"lock {settle * 1e6:.2f} us after the band search"
    except MeasureError as error:
        settle = math.inf
        timing = f"no lock: {error}"
    ok = (band == expected and trace.at("band_fail", stop) == 0 and trace.at("locked", stop) == 1
          and len(locks) > 0 and drops == 0 and searches(trace, end) == 0 and n_now(trace, stop) == run.n
          and settle <= LOCK_LIMIT_US * 1e-6)
    return ok, (f"band {band} (expected {expected}), locked {trace.at('locked', stop)}, {drops} lock drops, "
                f"{timing}, vctrl {float(wave[1][-1]):.3f} V")


def judge_iq_fail(run, trace, wave):
    stop = trace.stop
    locks = trace.rises("locked")
    if len(locks) == 0:
        return False, "never locked"
    ends = calibrations(trace, run)
    drops = len(trace.falls("locked", locks[0]))
    ok = (len(ends) > 0 and trace.at("iq_fail", stop) == 1 and trace.at("locked", stop) == 1 and drops == 0
          and searches(trace, locks[0]) == 0)
    return ok, (f"offset {offset_at(run, stop):g} deg, {len(ends)} calibrations, trima {trace.word(TRIMA, stop)}, "
                f"iq_fail {trace.at('iq_fail', stop)}, locked {trace.at('locked', stop)}, {drops} lock drops")


def judge_ref_stop(run, trace, wave):
    stop = trace.stop
    cycle, count = run.ref_stop
    halt, resume = ref_edge(cycle), ref_edge(cycle + count)
    before = settled_in_lock(trace, run, cycle - 1)
    if before:
        return False, before
    band = trace.word(BAND, halt)
    refok_low = len(trace.falls("refok", halt, resume)) > 0
    relocks = trace.rises("locked", resume)
    if len(relocks):
        relock = (relocks[0] - resume) * 1e6
    else:
        relock = math.inf if trace.low_between("locked", halt, stop) else 0.0
    ok = (refok_low and trace.at("refok", stop) == 1 and trace.word(BAND, stop) == band
          and searches(trace, halt) == 0 and trace.at("locked", stop) == 1 and math.isfinite(relock))
    return ok, (f"refok fell {int(refok_low)}, band {band} to {trace.word(BAND, stop)}, "
                f"{searches(trace, halt)} searches, relocked {relock:.2f} us after ref resumed")


def judge_dead_ring(run, trace, wave):
    stop = trace.stop
    fails = trace.rises("band_fail")
    fb8 = len(trace.rises("fb8d"))
    ok = (trace.at("band_fail", stop) == 1 and trace.at("locked", stop) == 0 and trace.at("cp_en", stop) == 0
          and trace.at("vc_hold", stop) == 1 and fb8 == 0)
    when = f"at cycle {round((fails[0] - REF_DELAY) / PERIOD)}" if len(fails) else "never"
    return ok, (f"band_fail {when}, band {trace.word(BAND, stop)}, cp_en {trace.at('cp_en', stop)}, "
                f"vc_hold {trace.at('vc_hold', stop)}, {fb8} fb8 edges")


def judge_phase_step(run, trace, wave):
    stop = trace.stop
    cycle, degrees = run.ref_step_deg
    moment = ref_edge(cycle)
    before = settled_in_lock(trace, run, cycle - 1)
    if before:
        return False, before
    band = trace.word(BAND, moment)
    drops = len(trace.falls("locked", moment))
    relocks = trace.rises("locked", moment)
    recovery = f", relocked {(relocks[-1] - moment) * 1e6:.2f} us after the step" if drops and len(relocks) else ""
    ok = trace.word(BAND, stop) == band and searches(trace, moment) == 0 and trace.at("locked", stop) == 1
    return ok, (f"{degrees:g} deg, band {band} to {trace.word(BAND, stop)}, {searches(trace, moment)} searches, "
                f"{drops} lock drops{recovery}")


def judge_steady(run, trace, wave):
    start, stop = ref_edge(IN_LOCK), trace.stop
    before = settled_in_lock(trace, run, IN_LOCK)
    if before:
        return False, before
    cycles = round((stop - start) / PERIOD)
    fb8 = trace.rises("fb8d", start, stop)
    if len(fb8) == 0:
        return False, "no fb8 edges"
    worst = float(np.max(np.abs(nearest_offsets(fb8, trace.rises("refd")))))
    held = not trace.low_between("locked", start, stop)
    lockwin = trace.high_between("lockwin", start + PERIOD, stop)
    ok = held and not lockwin and worst <= FB8_WINDOW and cycles >= 200 and searches(trace, start) == 0
    return ok, (f"locked over {cycles} cycles {int(held)}, lockwin high {int(lockwin)}, "
                f"{len(fb8)} fb8 edges within {worst * 1e12:.0f} ps of ref, {searches(trace, start)} searches")


def judge_iq(run, trace, wave):
    found = calibrations(trace, run)
    if not found:
        return False, "no calibration ended"
    end, trima, trimb, error = found[0]
    ok = abs(error) <= IQ_LIMIT_DEG and trace.at("iq_fail", trace.stop) == 0 and trace.at("locked", trace.stop) == 1
    return ok, (f"offset {offset_at(run, end):+g} deg, latency {run.latency}, trima {trima}, trimb {trimb}, "
                f"error {error:+.2f} deg")


def judge_tracking(run, trace, wave):
    found = calibrations(trace, run)
    expected = 1 + TRACKING_REQUESTS
    locks = trace.rises("locked")
    drops = len(trace.falls("locked", locks[0])) if len(locks) else 0
    worst = max((abs(error) for _, _, _, error in found), default=math.inf)
    ok = (len(found) == expected and worst <= IQ_LIMIT_DEG and len(locks) > 0 and drops == 0
          and trace.at("iq_fail", trace.stop) == 0)
    codes = sorted({trima for _, trima, _, _ in found})
    return ok, (f"{len(found)} of {expected} calibrations, worst error {worst:.2f} deg, trima {codes}, "
                f"{drops} lock drops")


def judge_n_change(run, trace, wave):
    (cycle, _, target), = run.writes
    moment = ref_edge(cycle)
    before = settled_in_lock(trace, run, cycle)
    if before:
        return False, before
    stop = trace.stop
    start_band = trace.word(BAND, moment)
    started = len(trace.rises("vc_hold", moment, moment + 4 * PERIOD)) == 1
    band, expected = trace.word(BAND, stop), run.loop.expected_band(target)
    ok = (started and searches(trace, moment) == 1 and band == expected and n_now(trace, stop) == target
          and trace.at("locked", stop) == 1)
    return ok, (f"search started {int(started)}, band {start_band} to {band} (expected {expected}), "
                f"N {n_now(trace, stop)}, locked {trace.at('locked', stop)}")


def judge_n_refused(run, trace, wave):
    start = ref_edge(IN_LOCK)
    before = settled_in_lock(trace, run, IN_LOCK)
    if before:
        return False, before
    held = True
    notes = []
    for cycle, address, value in run.writes:
        after = ref_edge(cycle + 4)
        if address == ADDR_N:
            error, n = status_bit(trace, run, STATUS_N_ERROR, after), n_now(trace, after)
            held = held and error == 1 and n == run.n
            notes.append(f"N = {value}: n_error {error}, N {n}")
        else:
            error = status_bit(trace, run, STATUS_N_ERROR, after)
            held = held and error == 0
            notes.append(f"cleared {int(error == 0)}")
    locked = not trace.low_between("locked", start, trace.stop)
    ok = held and locked and searches(trace, start) == 0
    return ok, ", ".join(notes) + f", locked throughout {int(locked)}, {searches(trace, start)} searches"


def cases():
    found = [Case(f"cold_start_n{n}", Run(f"cold_start_n{n}", 1100, n=n), judge_cold_start) for n in (10, 13, 16)]
    found += [
        Case("iq_fail", Run("iq_fail", 1100, iq_offset=[(0, IQ_FAIL_OFFSET_DEG)]), judge_iq_fail),
        Case("ref_stop", Run("ref_stop", IN_LOCK + 600, ref_stop=(IN_LOCK, REF_STOP_CYCLES)), judge_ref_stop),
        Case("dead_ring", Run("dead_ring", 1200, scale=0.0), judge_dead_ring),
        Case("phase_step", Run("phase_step", IN_LOCK + 600, ref_step_deg=(IN_LOCK, PHASE_STEP_DEG)),
             judge_phase_step),
        Case("steady_lock", Run("steady_lock", IN_LOCK + STEADY_CYCLES), judge_steady),
    ]
    for latency in (2, 3):
        for offset in (3.0, -3.0):
            name = f"iq_{'plus' if offset > 0 else 'minus'}3_latency{latency}"
            found.append(Case(name, Run(name, 1100, iq_offset=[(0, offset)], latency=latency), judge_iq))
    tracking = [(IN_LOCK + k * TRACKING_SPACING, ADDR_CONTROL, 0x01) for k in range(TRACKING_REQUESTS)]
    refusals = [(IN_LOCK, ADDR_N, 9), (IN_LOCK + 10, ADDR_STATUS, 0x08), (IN_LOCK + 20, ADDR_N, 17)]
    found += [
        Case("iq_cmp_offset_large", Run("iq_cmp_offset_large", IN_LOCK + TRACKING_REQUESTS * TRACKING_SPACING,
                                        iq_offset=[(0, 0.5)], writes=tracking), judge_tracking),
        Case("n_15_to_16", Run("n_15_to_16", IN_LOCK + 1100, n=15, writes=[(IN_LOCK, ADDR_N, 16)]), judge_n_change),
        Case("n_16_to_15", Run("n_16_to_15", IN_LOCK + 1100, n=16, writes=[(IN_LOCK, ADDR_N, 15)]), judge_n_change),
        Case("n_refused", Run("n_refused", IN_LOCK + 200, writes=refusals), judge_n_refused),
    ]
    return found


# Bench

def run_folder():
    """SIGNOFF_DIR, else the first argument, else a new temporary folder."""
    if os.environ.get("SIGNOFF_DIR"):
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    elif len(sys.argv) > 1:
        folder = pathlib.Path(sys.argv[1])
    else:
        folder = pathlib.Path(tempfile.mkdtemp(prefix="logicbench_"))
    folder.mkdir(parents=True, exist_ok=True)
    return folder.resolve()


def child_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


def main():
    folder = run_folder()
    progress(f"logic bench in {folder}")
    osdi, vvp = build(folder)

    # Run every case, judging what can be judged
    failures = 0
    broken = []
    for case in cases():
        progress(f"case {case.name}: {case.run.cycles} reference cycles")
        started = child_cpu()
        try:
            trace, wave = simulate(case.run, folder, osdi, vvp)
            ok, detail = case.judge(case.run, trace, wave)
        except (SimulationError, MeasureError) as error:
            broken.append(case.name)
            ok, detail = False, f"not judged: {error}"
        progress(f"case {case.name}: {child_cpu() - started:.1f} CPU-s")
        failures += not ok
        print(f"case {case.name}: {'pass' if ok else 'FAIL'} ({detail})", flush=True)

    # Run the reset test in Icarus
    progress("reset test")
    result = subprocess.run(["bash", str(ROOT / "tests" / "logic" / "run_reset.sh"), str(folder / "reset")],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise SimulationError(f"run_reset.sh failed ({result.returncode}): {result.stderr.strip()}")
    unknown = reset_x(result.stdout)

    progress(f"logic bench: {child_cpu():.0f} CPU-s")
    print(f"failures = {failures}")
    print(f"reset_x = {unknown}")
    if broken:
        raise SimulationError("not judged: " + ", ".join(broken))


if __name__ == "__main__":
    bench_main(main, "logic bench")
