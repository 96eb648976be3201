"""Logic bench: pq_ctrl through d_cosim, closed around the behavioural loop in ngspice."""

import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass

import numpy as np

from pigquad.cosim import (ADDR_CONTROL, ADDR_N, ADDR_STATUS, BAND, PERIOD, P_CODE, REF_DELAY, STATUS_CALIBRATING,
                           STATUS_N_ERROR, TRIMA, Run, build, calibrations, cold_start_lock, offset_at, ref_edge,
                           simulate, status_valid)
from pigquad.measure import MeasureError
from pigquad.spice import ROOT, SimulationError, bench_main, progress

# pass limits
LOCK_LIMIT_US = 8.0
IQ_LIMIT_DEG = 1.5
FB8_WINDOW = 200e-12


# Measurements on a trace

def status_bit(trace, run, bit, moment):
    if not status_valid(run, moment):
        raise MeasureError(f"rdata does not show STATUS at {moment:.4e} s")
    value = trace.at(f"rdata{bit}", moment)
    if value < 0:
        raise MeasureError(f"STATUS bit {bit} is unknown at {moment:.4e} s")
    return value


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
