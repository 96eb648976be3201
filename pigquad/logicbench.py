"""Logic bench: pq_ctrl through d_cosim, closed around the behavioural loop in ngspice."""

import json
import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from functools import partial

import numpy as np

from pigquad import bwcal
from pigquad.bwcal import CODE_MAX
from pigquad.cosim import (ADDR_CONTROL, ADDR_N, ADDR_STATUS, BAND, CAL_WAIT, CONTROL_BANDWIDTH, CONTROLLER,
                           ICP_CODE, LEVEL, LOCK_HOLD_CYCLES, LOOP_FF, LOOP_SS, N_RESET, PERIOD, P_CODE, REF_DELAY,
                           RESET_CYCLES, STATUS_CALIBRATING, STATUS_N_ERROR, STATUS_SEARCHING, TRIMA, LoopModel, Run,
                           applied_code, build, bw_fail, calibrations, cold_start_lock, level_order, levels, lock_time,
                           offset_at, ref_edge, simulate, status_bit, status_valid)
from pigquad.measure import MeasureError
from pigquad.spice import ROOT, SimulationError, bench_main, progress

# pass limits
LOCK_LIMIT_US = 8.0
IQ_LIMIT_DEG = 1.5
FB8_WINDOW = 200e-12


# Measurements on a trace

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


def cycle_of(moment):
    return round((moment - REF_DELAY) / PERIOD)


def status_edges(trace, run, bit, rising, start=0.0):
    """Rises or falls of a STATUS bit after start, where rdata shows STATUS."""
    edges = (trace.rises if rising else trace.falls)(f"rdata{bit}", start + 1e-12)
    return [float(edge) for edge in edges if status_valid(run, edge)]


def search_span(trace, run, start=0.0):
    """(begin, end) of the first band search that begins after start; None for either that is missing."""
    begins = status_edges(trace, run, STATUS_SEARCHING, True, start)
    if not begins:
        return None, None
    ends = status_edges(trace, run, STATUS_SEARCHING, False, begins[0])
    return begins[0], (ends[0] if ends else None)


def timed_lock(trace, start):
    """Lock time after start and its note; inf when the loop did not lock."""
    try:
        settle = lock_time(trace.rises("refd"), trace.rises("fbd"), start, trace.stop, LOCK_HOLD_CYCLES)
    except MeasureError as error:
        return math.inf, f"no lock: {error}"
    progress(f"lock {settle * 1e6:.3f} us after the band search")
    return settle, f"lock {settle * 1e6:.2f} us after the band search"


def release(trace, begin):
    """The pump's first release after a band search began, or None."""
    releases = trace.falls("vc_hold", begin)
    return float(releases[0]) if len(releases) else None


def level_codes(order):
    """lev[1:0] of each count's level."""
    return [LEVEL_CODES[name] for name in order]


def order_of(order):
    """The lev[1:0] strings that counts in that order show, a level held over two counts shown once."""
    shown = []
    for code in level_codes(order):
        text = f"{code:02b}"
        if not shown or shown[-1] != text:
            shown.append(text)
    return " ".join(shown)


def count_spans(loop, n, start, order=None):
    """Estimated (begin, end) cycles of each count from a start of the counts at the first level's hold."""
    order = LEVEL_ORDER if order is None else order
    counts = loop.cal_counts(n)
    if len(counts) != len(order):
        raise SimulationError(f"{len(counts)} counts for a level order of {len(order)}")
    spans = []
    moment = start
    for index, count in enumerate(counts):
        begin = moment + (CAL_FIRST_WAIT if index == 0 else CAL_WAIT)
        moment = begin + math.ceil(count / 2)
        spans.append((begin, moment))
    return spans


def level_cycles(loop, n, order=None):
    """Estimated reference cycles of each count with its hold wait."""
    ends = [0] + [end for _, end in count_spans(loop, n, 0, order)]
    return [end - begin for begin, end in zip(ends, ends[1:])]


def calibrated(loop, n, start):
    """Estimated cycle by which counts begun at start have given a locked loop with I/Q trimmed."""
    return start + sum(level_cycles(loop, n)) + AFTER_COUNTS


def count_at(trace, moment, loop, n, order=None):
    """Index of the count under way at a moment of the first calibration, or None between counts.

    The level's start comes from the lev changes, so only the counts inside one level are estimated.
    """
    order = LEVEL_ORDER if order is None else order
    groups = []
    for index, code in enumerate(level_codes(order)):
        if groups and groups[-1][0] == code:
            groups[-1][1].append(index)
        else:
            groups.append((code, [index]))
    steps = levels(trace, 0.0, moment)
    if len(steps) > len(groups) or steps[-1][1] != groups[len(steps) - 1][0]:
        return None
    start = BIAS_END if len(steps) == 1 else cycle_of(steps[-1][0])
    spans = count_spans(loop, n, 0, order)
    indices = groups[len(steps) - 1][1]
    offset = spans[indices[0] - 1][1] if indices[0] > 0 else 0
    for index in indices:
        begin, end = (start + edge - offset for edge in spans[index])
        if ref_edge(begin) <= moment < ref_edge(end):
            return index
    return None


def scaled_law(loop, factor):
    """The loop with every band's slope and curvature scaled."""
    return replace(loop, laws=tuple((centre, factor * slope, factor * curve) for centre, slope, curve in loop.laws))


# Cases

IN_LOCK = 1100                        # cycle at which cases disturb the locked and calibrated loop
IQ_FAIL_OFFSET_DEG = 8.0
REF_STOP_CYCLES = 10
PHASE_STEP_DEG = 20.0
STEADY_CYCLES = 300
TRACKING_REQUESTS = 10
TRACKING_SPACING = 200

# calibration cases
BIAS_END = RESET_CYCLES + CONTROLLER["BIAS_CYCLES"]
AFTER_COUNTS = 1600                   # law, band search, code, lock and I/Q trim after the last count
LEVEL_CODES = {"mid": 0b00, "high": 0b01, "low": 0b10}
LEVEL_ORDER = getattr(bwcal, "LEVEL_ORDER", ("mid", "high", "low", "mid"))
CAL_FIRST_WAIT = CONTROLLER.get("CAL_FIRST_WAIT", CAL_WAIT)
CAL_ORDER = order_of(LEVEL_ORDER)
BYPASS_CODE = LoopModel().ideal_code(N_RESET)[0]
FORCED_CODE = 20
STEEP, SHALLOW = 3.0, 0.5             # law scales that put the code past 0 and past 63
N_WRITES = ((16, 10), (10, 16))       # N before and after the write into odd and even counts
RESTART_SHARE = 0.75                  # of the first count, least hold of the first level after a restart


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
    code = applied_code(trace, halt)
    order = level_order(levels(trace, halt))
    ok = (refok_low and trace.at("refok", stop) == 1 and trace.word(BAND, stop) == band
          and searches(trace, halt) == 0 and order == "00" and applied_code(trace, stop) == code
          and trace.at("locked", stop) == 1 and math.isfinite(relock))
    return ok, (f"refok fell {int(refok_low)}, band {band} to {trace.word(BAND, stop)}, "
                f"{searches(trace, halt)} searches, levels {order}, code {code} to {applied_code(trace, stop)}, "
                f"relocked {relock:.2f} us after ref resumed")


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


def calibration_figures(run, trace, start, n):
    """Order of levels, search span, code against bwcal and lock after the first calibration's search."""
    stop = trace.stop
    begin, end = search_span(trace, run, start)
    ideal, ideal_fail = run.loop.ideal_code(n)
    figures = {"order": level_order(levels(trace, start)), "begin": begin, "end": end, "ideal": ideal,
               "ideal_fail": ideal_fail, "code": applied_code(trace, stop), "fail": bw_fail(trace, run, stop),
               "band": trace.word(BAND, stop), "expected": run.loop.expected_band(n), "locked": trace.at("locked", stop)}
    released = release(trace, begin) if begin is not None else None
    figures["code_cycles"] = cycle_of(released) - cycle_of(end) if released and end else None
    figures["released"] = applied_code(trace, released) if released else None
    if end is None:
        figures.update(settle=math.inf, timing="the band search never ended")
    else:
        figures["settle"], figures["timing"] = timed_lock(trace, end)
    return figures


def calibration_note(figures, start_cycle):
    counts = (f"search from cycle {cycle_of(figures['begin'])} ({cycle_of(figures['begin']) - start_cycle} after the "
              f"start)" if figures["begin"] is not None else "no search")
    return (f"levels {figures['order']}, {counts}, code step {figures['code_cycles']} cycles, code {figures['released']} "
            f"at the pump's release and {figures['code']} at the end "
            f"(bwcal {figures['ideal']}{' fail' if figures['ideal_fail'] else ''}), bw_fail {figures['fail']}, "
            f"band {figures['band']} (expected {figures['expected']}), locked {figures['locked']}, {figures['timing']}")


def calibrated_well(figures):
    return (not figures["ideal_fail"] and abs(figures["code"] - figures["ideal"]) <= 1 and figures["fail"] == 0
            and figures["band"] == figures["expected"] and figures["locked"] == 1
            and figures["settle"] <= LOCK_LIMIT_US * 1e-6)


def judge_calibration(run, trace, wave):
    figures = calibration_figures(run, trace, 0.0, run.n)
    ok = figures["order"] == CAL_ORDER and calibrated_well(figures)
    return ok, f"N {run.n}, " + calibration_note(figures, BIAS_END)


def judge_dead_tuning(run, trace, wave):
    figures = calibration_figures(run, trace, 0.0, run.n)
    releases = trace.falls("vc_hold")
    if len(releases) == 0:
        return False, "the pump was never released, " + calibration_note(figures, BIAS_END)
    settled = applied_code(trace, releases[0] + 1.5 * PERIOD)
    ok = (figures["order"] == CAL_ORDER and figures["ideal_fail"] and figures["ideal"] == CODE_MAX
          and settled == CODE_MAX and figures["code"] == CODE_MAX and figures["fail"] == 1)
    return ok, f"code {settled} a cycle after the pump's release, " + calibration_note(figures, BIAS_END)


def judge_code_clamp(run, trace, wave):
    figures = calibration_figures(run, trace, 0.0, run.n)
    ok = (figures["order"] == CAL_ORDER and figures["ideal_fail"] and figures["code"] == figures["ideal"]
          and figures["fail"] == 1 and figures["band"] == figures["expected"] and figures["locked"] == 1
          and figures["settle"] <= LOCK_LIMIT_US * 1e-6)
    return ok, f"law slope x{run.loop.laws[4][1] / LoopModel().laws[4][1]:g}, " + calibration_note(figures, BIAS_END)


def judge_bypass(run, trace, wave):
    stop = trace.stop
    order = level_order(levels(trace))
    applied = ref_edge(BIAS_END)
    codes = sorted({applied_code(trace, moment) for name in ICP_CODE for moment in trace.changes(name)
                    if applied <= moment <= stop} | {applied_code(trace, applied)})
    begin, end = search_span(trace, run)
    waited = cycle_of(begin) - BIAS_END if begin is not None else None
    settle, timing = timed_lock(trace, end) if end is not None else (math.inf, "the band search never ended")
    fail = bw_fail(trace, run, stop)
    ok = (order == "00" and codes == [run.bypass] and waited is not None and waited <= 4 and fail == 0
          and trace.at("locked", stop) == 1 and settle <= LOCK_LIMIT_US * 1e-6)
    return ok, (f"levels {order}, codes {codes} from the bias wait's end (forced {run.bypass}), search "
                f"{waited} cycles after the bias wait, bw_fail {fail}, locked {trace.at('locked', stop)}, {timing}")


def judge_bypass_n_write(run, trace, wave):
    (cycle, _, target), = run.writes
    moment = ref_edge(cycle)
    before = settled_in_lock(trace, run, cycle)
    if before:
        return False, before
    stop = trace.stop
    order = level_order(levels(trace))
    codes = sorted({applied_code(trace, change) for name in ICP_CODE for change in trace.changes(name)
                    if moment <= change <= stop} | {applied_code(trace, moment)})
    begin, end = search_span(trace, run, moment)
    waited = cycle_of(begin) - cycle if begin is not None else None
    settle, timing = timed_lock(trace, end) if end is not None else (math.inf, "the band search never ended")
    band, expected = trace.word(BAND, stop), run.loop.expected_band(target)
    fail = bw_fail(trace, run, stop)
    ok = (order == "00" and codes == [run.bypass] and waited is not None and waited <= 4
          and searches(trace, moment) == 1 and band == expected and n_now(trace, stop) == target and fail == 0
          and trace.at("locked", stop) == 1 and settle <= LOCK_LIMIT_US * 1e-6)
    return ok, (f"levels {order}, codes {codes} from the write (forced {run.bypass}), search {waited} cycles after "
                f"the write, band {band} (expected {expected}), N {n_now(trace, stop)}, bw_fail {fail}, "
                f"locked {trace.at('locked', stop)}, {timing}")


def judge_request(run, trace, wave):
    (cycle, _, _), = run.writes
    moment = ref_edge(cycle)
    before = settled_in_lock(trace, run, cycle)
    if before:
        return False, before
    first = applied_code(trace, moment)
    figures = calibration_figures(run, trace, moment, run.n)
    dropped = len(trace.falls("locked", moment, moment + 4 * PERIOD)) == 1
    ok = (level_order(levels(trace)) == order_of(LEVEL_ORDER * 2) and figures["order"] == CAL_ORDER and dropped
          and searches(trace, moment) == 1 and calibrated_well(figures))
    return ok, (f"code {first} before the request, locked cleared {int(dropped)}, "
                f"{searches(trace, moment)} vc_hold rises, " + calibration_note(figures, cycle))


def restart_after(trace, moment):
    """First time at or after moment at which lev shows vmid, or None."""
    restarts = [step for step, value in levels(trace, moment) if value == 0]
    return restarts[0] if restarts else None


def restart_of(trace, moment, resume):
    """Time at which disturbed counts began again: vmid's return after a moment at another level, else
    the reference edge of cycle resume, because at vmid the restart does not show on lev; None if
    vmid never returned."""
    if trace.word(LEVEL, moment) == LEVEL_CODES["mid"]:
        return ref_edge(resume)
    return restart_after(trace, moment)


def first_hold(trace, restart):
    """Cycles from a restart to the next change of level, or None."""
    following = levels(trace, restart)[1:]
    return cycle_of(following[0][0]) - cycle_of(restart) if following else None


def restarted_counts(run, trace, index, moment, resume, n):
    """Whether counts disturbed at a moment inside count `index` began again when the disturbance
    ended (cycle resume) and ran to a code that bwcal gives at N, and a note."""
    found = count_at(trace, moment, run.loop, run.n)
    if found != index:
        where = "between counts" if found is None else f"in count {found + 1}"
        return False, f"disturbed {where}, not in count {index + 1}"
    level = trace.word(LEVEL, moment)
    restart = restart_of(trace, moment, resume)
    if restart is None:
        return False, f"lev {level:02b} in count {index + 1}, and the counts never restarted"
    late = cycle_of(restart) - resume
    seen = "not seen on lev" if level == LEVEL_CODES["mid"] else f"vmid again {late} cycles later"

    # Check that the first level was held for a whole count
    held = first_hold(trace, restart)
    held_enough = held is not None and held >= CAL_WAIT + RESTART_SHARE * math.ceil(run.loop.cal_counts(n)[0] / 2)

    figures = calibration_figures(run, trace, restart, n)
    order = level_order(levels(trace))
    expected = order_of(LEVEL_ORDER[:index + 1] + LEVEL_ORDER)
    ok = (0 <= late <= 4 and held_enough and order == expected and figures["order"] == CAL_ORDER
          and calibrated_well(figures))
    return ok, (f"lev {level:02b} in count {index + 1}, {seen}, first level held {held} cycles, whole order {order}, "
                f"after it " + calibration_note(figures, cycle_of(restart)))


def judge_count_ref_stop(index, run, trace, wave):
    cycle, count = run.ref_stop
    halt = ref_edge(cycle)
    refok_low = len(trace.falls("refok", halt, ref_edge(cycle + count))) > 0
    ok, note = restarted_counts(run, trace, index, halt, cycle + count, run.n)
    return ok and refok_low, f"refok fell {int(refok_low)}, " + note


def judge_count_n_write(index, run, trace, wave):
    (cycle, _, target), = run.writes
    ok, note = restarted_counts(run, trace, index, ref_edge(cycle), cycle, target)
    now = n_now(trace, trace.stop)
    return ok and now == target, f"N {run.n} to {now}, " + note


def judge_n_after_cal(run, trace, wave):
    (cycle, _, target), = run.writes
    moment = ref_edge(cycle)
    before = settled_in_lock(trace, run, cycle)
    if before:
        return False, before
    first, (first_ideal, _) = applied_code(trace, moment), run.loop.ideal_code(run.n)
    figures = calibration_figures(run, trace, moment, target)
    ok = (level_order(levels(trace)) == CAL_ORDER and figures["order"] == "00" and abs(first - first_ideal) <= 1
          and searches(trace, moment) == 1 and n_now(trace, trace.stop) == target and calibrated_well(figures))
    return ok, (f"code {first} at N {run.n} (bwcal {first_ideal}), {searches(trace, moment)} searches, "
                f"N {n_now(trace, trace.stop)}, " + calibration_note(figures, cycle))


def cases():
    found = [Case(f"cold_start_n{n}", Run(f"cold_start_n{n}", 1100, n=n, bypass=BYPASS_CODE), judge_cold_start)
             for n in (10, 13, 16)]
    found += [
        Case("iq_fail", Run("iq_fail", 1100, iq_offset=[(0, IQ_FAIL_OFFSET_DEG)], bypass=BYPASS_CODE), judge_iq_fail),
        Case("ref_stop", Run("ref_stop", IN_LOCK + 600, ref_stop=(IN_LOCK, REF_STOP_CYCLES), bypass=BYPASS_CODE),
             judge_ref_stop),
        Case("dead_ring", Run("dead_ring", 1200, scale=0.0, bypass=BYPASS_CODE), judge_dead_ring),
        Case("phase_step", Run("phase_step", IN_LOCK + 600, ref_step_deg=(IN_LOCK, PHASE_STEP_DEG), bypass=BYPASS_CODE),
             judge_phase_step),
        Case("steady_lock", Run("steady_lock", IN_LOCK + STEADY_CYCLES, bypass=BYPASS_CODE), judge_steady),
    ]
    for latency in (2, 3):
        for offset in (3.0, -3.0):
            name = f"iq_{'plus' if offset > 0 else 'minus'}3_latency{latency}"
            found.append(Case(name, Run(name, 1100, iq_offset=[(0, offset)], latency=latency, bypass=BYPASS_CODE),
                              judge_iq))
    tracking = [(IN_LOCK + k * TRACKING_SPACING, ADDR_CONTROL, 0x01) for k in range(TRACKING_REQUESTS)]
    refusals = [(IN_LOCK, ADDR_N, 9), (IN_LOCK + 10, ADDR_STATUS, 0x08), (IN_LOCK + 20, ADDR_N, 17)]
    found += [
        Case("iq_cmp_offset_large", Run("iq_cmp_offset_large", IN_LOCK + TRACKING_REQUESTS * TRACKING_SPACING,
                                        iq_offset=[(0, 0.5)], writes=tracking, bypass=BYPASS_CODE), judge_tracking),
        Case("n_15_to_16", Run("n_15_to_16", IN_LOCK + 1100, n=15, writes=[(IN_LOCK, ADDR_N, 16)], bypass=BYPASS_CODE),
             judge_n_change),
        Case("n_16_to_15", Run("n_16_to_15", IN_LOCK + 1100, n=16, writes=[(IN_LOCK, ADDR_N, 15)], bypass=BYPASS_CODE),
             judge_n_change),
        Case("n_refused", Run("n_refused", IN_LOCK + 200, writes=refusals, bypass=BYPASS_CODE), judge_n_refused),
        Case("bypass", Run("bypass", 1100, bypass=FORCED_CODE), judge_bypass),
    ]

    # Calibrate at each corner's laws, at an N that puts the lock point off vmid
    typical = LoopModel()
    for corner, loop, n in (("tt", typical, 13), ("ss", LOOP_SS, 16), ("ff", LOOP_FF, 10)):
        name = f"calibration_{corner}"
        found.append(Case(name, Run(name, calibrated(loop, n, BIAS_END), n=n, loop=loop), judge_calibration))

    # Fail the calibration on a dead tuning path and on laws past either end of the code
    dead = scaled_law(typical, 0.0)
    found.append(Case("dead_tuning", Run("dead_tuning", calibrated(dead, N_RESET, BIAS_END), loop=dead),
                      judge_dead_tuning))
    for label, factor in (("steep", STEEP), ("shallow", SHALLOW)):
        loop = scaled_law(typical, factor)
        name = f"code_clamp_{label}"
        found.append(Case(name, Run(name, calibrated(loop, N_RESET, BIAS_END), loop=loop), judge_code_clamp))

    # Repeat the counts on request, after a reference stop and after an N write
    in_lock = calibrated(typical, N_RESET, BIAS_END)
    found.append(Case("bandwidth_request", Run("bandwidth_request", calibrated(typical, N_RESET, in_lock),
                                               writes=[(in_lock, ADDR_CONTROL, CONTROL_BANDWIDTH)]), judge_request))
    for index in range(len(LEVEL_ORDER)):
        name = f"cal_ref_stop_count{index + 1}"
        begin, end = count_spans(typical, N_RESET, BIAS_END)[index]
        halt = (begin + end) // 2
        run = Run(name, calibrated(typical, N_RESET, halt + REF_STOP_CYCLES), ref_stop=(halt, REF_STOP_CYCLES))
        found.append(Case(name, run, partial(judge_count_ref_stop, index)))
    for index in range(len(LEVEL_ORDER)):
        name = f"cal_n_write_count{index + 1}"
        first, target = N_WRITES[index % 2]
        begin, end = count_spans(typical, first, BIAS_END)[index]
        written = (begin + end) // 2
        run = Run(name, calibrated(typical, target, written), n=first, writes=[(written, ADDR_N, target)])
        found.append(Case(name, run, partial(judge_count_n_write, index)))
    found.append(Case("n_after_cal", Run("n_after_cal", in_lock + AFTER_COUNTS, writes=[(in_lock, ADDR_N, 16)]),
                      judge_n_after_cal))

    # Keep the band and the code through a reference stop in lock, and search under bypass after an N write
    found.append(Case("ref_stop_calibrated", Run("ref_stop_calibrated", in_lock + 600,
                                                 ref_stop=(in_lock, REF_STOP_CYCLES)), judge_ref_stop))
    found.append(Case("bypass_n_write", Run("bypass_n_write", IN_LOCK + 1100, writes=[(IN_LOCK, ADDR_N, 16)],
                                            bypass=FORCED_CODE), judge_bypass_n_write))
    return found


# Bench

WORKERS_VARIABLE = "PIGQUAD_LOGIC_WORKERS"


@dataclass
class Outcome:
    ok: bool
    detail: str
    broken: bool
    cpu: float
    log: str = ""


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


def worker_count(jobs, environ=os.environ):
    """Workers for a number of jobs: the machine's cores, or the override, and never more than the jobs."""
    text = environ.get(WORKERS_VARIABLE)
    if text is None:
        count = os.cpu_count() or 1
    else:
        try:
            count = int(text)
        except ValueError:
            raise SimulationError(f"{WORKERS_VARIABLE} = {text!r} is not a whole number") from None
        if count < 1:
            raise SimulationError(f"{WORKERS_VARIABLE} = {count} must be at least 1")
    return max(1, min(count, jobs))


def own_cpu():
    usage = os.times()
    return usage.user + usage.system + usage.children_user + usage.children_system


def run_case(case, folder, osdi, vvp):
    """Simulate and judge one case in its own folder, then write its result there."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "result.json").unlink(missing_ok=True)

    # Share the compiled controller, which the deck names without a path
    link = folder / vvp.name
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(vvp)

    progress(f"case {case.name}: {case.run.cycles} reference cycles")
    started = own_cpu()
    broken = False
    try:
        trace, wave = simulate(case.run, folder, osdi, link)
        ok, detail = case.judge(case.run, trace, wave)
    except (SimulationError, MeasureError) as error:
        broken = True
        ok, detail = False, f"not judged: {error}"
    spent = own_cpu() - started
    progress(f"case {case.name}: {spent:.1f} CPU-s")
    result = {"name": case.name, "ok": bool(ok), "detail": detail, "broken": broken, "cpu": spent}
    (folder / "result.json").write_text(json.dumps(result) + "\n")


def worker_command(case, folder, osdi, vvp):
    return [sys.executable, "-m", "pigquad.logicbench", "--case", case.name, str(folder), str(osdi), str(vvp)]


def read_result(case, folder):
    """The result that a worker left, or None with the reason."""
    path = folder / "result.json"
    if not path.is_file():
        return None, "no result"
    try:
        result = json.loads(path.read_text())
        ok, detail, broken, cpu = result["ok"], result["detail"], result["broken"], float(result["cpu"])
    except (ValueError, KeyError, TypeError) as error:
        return None, f"unreadable result ({error})"
    if result.get("name") != case.name or not isinstance(ok, bool) or not isinstance(broken, bool):
        return None, "a result that is not this case's"
    return Outcome(ok, str(detail), broken, cpu), None


def launch_case(case, folder, osdi, vvp):
    """Run one case in a worker process; a worker that fails or leaves no result fails its case."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "result.json").unlink(missing_ok=True)

    # Log to the case's folder, where a long run can be followed, and replay it in case order later
    try:
        with open(folder / "worker.log", "w") as stream:
            result = subprocess.run(worker_command(case, folder, osdi, vvp), cwd=ROOT, stdout=stream,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    except OSError as error:
        return Outcome(False, f"not judged: the worker did not start ({error})", True, 0.0)
    log = (folder / "worker.log").read_text(errors="replace")
    outcome, reason = read_result(case, folder)
    if result.returncode != 0:
        last = log.strip().splitlines()[-1:] or ["no output"]
        return Outcome(False, f"not judged: the worker exited with {result.returncode} ({last[0]})", True, 0.0, log)
    if outcome is None:
        return Outcome(False, f"not judged: the worker left {reason}", True, 0.0, log)
    outcome.log = log
    return outcome


def run_cases(found, folder, osdi, vvp, workers, launch=launch_case):
    """Run cases side by side, longest first, and yield (case, outcome) in case order as each is known."""
    order = sorted(range(len(found)), key=lambda index: -found[index].run.cycles)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {index: pool.submit(launch, found[index], folder / found[index].name, osdi, vvp) for index in order}
        for index, case in enumerate(found):
            try:
                outcome = futures[index].result()
            except Exception as error:
                outcome = Outcome(False, f"not judged: the worker failed ({error})", True, 0.0)
            if not isinstance(outcome, Outcome):
                outcome = Outcome(False, "not judged: the worker returned nothing", True, 0.0)
            yield case, outcome


def main():
    folder = run_folder()
    progress(f"logic bench in {folder}")
    osdi, vvp = build(folder)
    found = cases()
    workers = worker_count(len(found))
    progress(f"{len(found)} cases on {workers} workers")

    # Run every case, judging what can be judged
    failures = 0
    broken = []
    spent = 0.0
    for case, outcome in run_cases(found, folder, osdi, vvp, workers):
        sys.stderr.write(outcome.log)
        sys.stderr.flush()
        spent += outcome.cpu
        failures += not outcome.ok
        if outcome.broken:
            broken.append(case.name)
        print(f"case {case.name}: {'pass' if outcome.ok else 'FAIL'} ({outcome.detail})", flush=True)

    # Run the reset test in Icarus
    progress("reset test")
    started = child_cpu()
    result = subprocess.run(["bash", str(ROOT / "tests" / "logic" / "run_reset.sh"), str(folder / "reset")],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise SimulationError(f"run_reset.sh failed ({result.returncode}): {result.stderr.strip()}")
    unknown = reset_x(result.stdout)
    spent += child_cpu() - started

    progress(f"logic bench: {spent:.0f} CPU-s")
    print(f"failures = {failures}")
    print(f"reset_x = {unknown}")
    if broken:
        raise SimulationError("not judged: " + ", ".join(broken))


def child_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


def worker_main(arguments):
    """One case in a worker process: --case NAME FOLDER OSDI VVP."""
    if len(arguments) != 5 or arguments[0] != "--case":
        raise SimulationError(f"a worker takes --case NAME FOLDER OSDI VVP, not {' '.join(arguments)}")
    name, folder, osdi, vvp = arguments[1], *(pathlib.Path(argument) for argument in arguments[2:])
    found = [case for case in cases() if case.name == name]
    if len(found) != 1:
        raise SimulationError(f"no case {name}")
    run_case(found[0], folder, osdi, vvp)


if __name__ == "__main__":
    if sys.argv[1:2] == ["--case"]:
        bench_main(lambda: worker_main(sys.argv[1:]), "logic bench worker")
    else:
        bench_main(main, "logic bench")
