"""Waveform measurements for the PLL benches."""

import math

import numpy as np


class MeasureError(Exception):
    """A waveform that cannot give the figure asked for."""


def read_wrdata(path, names):
    """Read an ngspice wrdata file: a time column before every vector.

    Returns the shared time axis and a dict of the named vectors.
    """
    try:
        table = np.loadtxt(path, ndmin=2, comments="*")
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if table.shape[0] < 2 or table.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: expected {2 * len(names)} columns of data, found shape {table.shape}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: non-finite values")
    time = table[:, 0]
    for k in range(1, len(names)):
        if not np.array_equal(table[:, 2 * k], time):
            raise MeasureError(f"{path}: time columns differ")

    # drop repeated time points, which ngspice writes at breakpoints
    keep = np.concatenate([np.diff(time) != 0, [True]])
    return time[keep], {name: table[keep, 2 * k + 1] for k, name in enumerate(names)}


def _check_waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("time and value must be one-dimensional and of equal length")
    if len(time) < 2:
        raise MeasureError("waveform has fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds non-finite samples")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not strictly increasing")
    return time, value


def rising_edges(time, value, threshold):
    """Times where value rises through threshold, linearly interpolated."""
    time, value = _check_waveform(time, value)
    below = value < threshold
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    v0, v1 = value[index], value[index + 1]
    fraction = (threshold - v0) / (v1 - v0)
    return time[index] + fraction * (time[index + 1] - time[index])


def falling_edges(time, value, threshold):
    """Times where value falls through threshold."""
    time, value = _check_waveform(time, value)
    return rising_edges(time, -value, -threshold)


def frequency(edges):
    """Mean frequency of a list of rising-edge times."""
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 2:
        raise MeasureError("fewer than two edges")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def phase_errors_deg(ref_edges, fb_edges, period):
    """Phase of each feedback edge against the nearest reference edge.

    Positive when the feedback edge comes after the reference edge, in degrees of the
    reference period.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if period <= 0:
        raise MeasureError("period must be positive")
    if len(ref_edges) == 0 or len(fb_edges) == 0:
        raise MeasureError("no edges to compare")
    nearest = np.searchsorted(ref_edges, fb_edges)
    errors = []
    for edge, k in zip(fb_edges, nearest):
        candidates = [ref_edges[j] for j in (k - 1, k) if 0 <= j < len(ref_edges)]
        partner = min(candidates, key=lambda ref: abs(edge - ref))
        offset = edge - partner
        if abs(offset) > period / 2:
            raise MeasureError(f"feedback edge at {edge:.4e} s has no reference edge within half a period")
        errors.append(360.0 * offset / period)
    return np.array(errors)


def worst_abs(values):
    """Largest magnitude in a list, whatever its sign or place."""
    values = np.asarray(values, dtype=float)
    if len(values) == 0:
        raise MeasureError("no values")
    if not np.all(np.isfinite(values)):
        raise MeasureError("non-finite value")
    return float(np.max(np.abs(values)))


def lock_figures(ref_edges, fb_edges, out_edges, n, f_ref, cycles=20):
    """Phase and frequency error over the last `cycles` reference cycles.

    Returns (largest |phase error| in degrees, |f_out / (N f_ref) - 1| in percent).
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    if len(ref_edges) < cycles + 1:
        raise MeasureError(f"only {len(ref_edges)} reference edges, {cycles + 1} needed")
    start = ref_edges[-cycles - 1] - 0.5 / f_ref
    stop = ref_edges[-1] + 0.5 / f_ref
    fb_window = [edge for edge in fb_edges if start <= edge <= stop]
    if len(fb_window) < cycles:
        raise MeasureError(f"only {len(fb_window)} feedback edges in the last {cycles} reference cycles")
    phase = worst_abs(phase_errors_deg(ref_edges, fb_window, 1.0 / f_ref))
    out_window = [edge for edge in out_edges if ref_edges[-cycles - 1] <= edge <= ref_edges[-1]]
    f_out = frequency(out_window)
    freq_error = abs(f_out / (n * f_ref) - 1.0) * 100.0
    return phase, freq_error


def format_figure(name, value):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return f"{name} = {value:.6g}"


def edge_line(edges, start, stop):
    """Least-squares line through (edge time, edge count) for the edges in [start, stop].

    Returns (frequency, count at t = 0) with the count numbered from the first edge of the list.
    """
    edges = np.asarray(edges, dtype=float)
    index = np.nonzero((edges >= start) & (edges <= stop))[0]
    if len(index) < 3:
        raise MeasureError(f"only {len(index)} edges between {start:.4g} and {stop:.4g} s, 3 needed")
    slope, intercept = np.polyfit(edges[index], index.astype(float), 1)
    return float(slope), float(intercept)


def group_delay(edges, step_time, before, after):
    """Delay of an oscillator's frequency step behind its input step, from the output edges.

    The edges in `before` (a (start, stop) window) and in `after` each lie on a line of edge count
    against time. A step of the frequency at step_time, with no lag, would join the two lines there;
    the lag shifts the later line, and the shift over the frequency step is the group delay (the sum
    of the path's time constants and delays).
    """
    f_before, count_before = edge_line(edges, *before)
    f_after, count_after = edge_line(edges, *after)
    if before[1] > step_time or after[0] < step_time:
        raise MeasureError("the windows must lie before and after the step")
    if abs(f_after - f_before) < 1e-4 * f_before:
        raise MeasureError("the frequency did not move with the step")
    return ((f_before - f_after) * step_time + count_before - count_after) / (f_after - f_before)


def step_lag(time, value, step_time, before, after):
    """Lag of a node behind an input step at step_time: the area between its final level and its
    response from the step on, over the size of its move.

    The levels are the means over the `before` and `after` windows, and a ripple of amplitude a at
    angular frequency w leaves at most a / (w * move) in the lag. For a chain of first-order poles
    and delays the lag is the sum of their time constants and delays, as the ring's group delay is.
    """
    time, value = _check_waveform(time, value)
    if before[1] > step_time or after[0] < step_time or after[1] > time[-1] or before[0] < time[0]:
        raise MeasureError("the windows must lie inside the run, before and after the step")
    levels = []
    for start, stop in (before, after):
        inside = (time >= start) & (time <= stop)
        if np.count_nonzero(inside) < 3:
            raise MeasureError(f"fewer than 3 samples between {start:.4g} and {stop:.4g} s")
        levels.append(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))
    move = levels[1] - levels[0]
    if abs(move) <= 1e-9 * max(abs(levels[0]), abs(levels[1]), 1e-30):
        raise MeasureError("the node did not move with the step")

    # mean of the running area over the after window, which leaves less of the ripple in it
    span = (time >= step_time) & (time <= after[1])
    shortfall = (levels[1] - value[span]) / move
    area = np.concatenate([[0.0], np.cumsum(0.5 * (shortfall[1:] + shortfall[:-1]) * np.diff(time[span]))])
    settled = time[span] >= after[0]
    late = time[span][settled]
    return float(np.trapezoid(area[settled], late) / (late[-1] - late[0]))


def edges_between(marks, edges):
    """Number of edges in each interval [marks[k], marks[k + 1])."""
    marks = np.asarray(marks, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if len(marks) < 2:
        raise MeasureError("fewer than two marks")
    if np.any(np.diff(marks) <= 0):
        raise MeasureError("marks are not increasing")
    return np.diff(np.searchsorted(edges, marks, side="left"))


def settle_time(times, phase_abs, freq_abs, phase_limit, freq_limit, hold):
    """Time from which phase and frequency errors stay inside their limits to the end.

    times, phase_abs and freq_abs are one entry a reference cycle. The errors must stay inside
    for at least `hold` cycles, the last of the run.
    """
    times = np.asarray(times, dtype=float)
    phase_abs = np.asarray(phase_abs, dtype=float)
    freq_abs = np.asarray(freq_abs, dtype=float)
    if not len(times) == len(phase_abs) == len(freq_abs):
        raise MeasureError("times and errors differ in length")
    if not (np.all(np.isfinite(phase_abs)) and np.all(np.isfinite(freq_abs))):
        raise MeasureError("non-finite error")
    inside = (np.abs(phase_abs) < phase_limit) & (np.abs(freq_abs) < freq_limit)
    outside = np.nonzero(~inside)[0]
    first = 0 if len(outside) == 0 else outside[-1] + 1
    if len(times) - first < hold:
        raise MeasureError(f"errors stay inside their limits for only the last {len(times) - first} cycles, "
                           f"{hold} needed")
    return float(times[first])


def duty_cycle(time, value, threshold, start, cycles, least=3):
    """Frequency, mean high fraction and period count over the last `cycles` whole periods after start.

    A period runs from one rising edge to the next and must hold exactly one falling edge. Fewer
    than `least` whole periods are refused.
    """
    rise = rising_edges(time, value, threshold)
    fall = falling_edges(time, value, threshold)
    rise = rise[rise >= start]
    periods = min(cycles, len(rise) - 1)
    if periods < least:
        raise MeasureError(f"only {max(periods, 0)} whole periods after {start:.4g} s, {least} needed")
    rise = rise[-periods - 1:]
    highs = []
    for begin, end in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > begin) & (fall < end)]
        if len(inside) != 1:
            raise MeasureError(f"the period from {begin:.4e} s holds {len(inside)} falling edges")
        highs.append((inside[0] - begin) / (end - begin))
    return frequency(rise), float(np.mean(highs)), periods


def pair_skew(out_rise, outb_fall, start):
    """Largest distance from each out edge after start to the nearest opposite edge of outb.

    Only out edges between outb's first and last edges are paired, because an edge near either end
    of the run may have lost its partner and would pair with the one a period away.
    """
    out_rise = np.asarray(out_rise, dtype=float)
    outb_fall = np.asarray(outb_fall, dtype=float)
    if len(outb_fall) < 2:
        raise MeasureError("fewer than two edges to pair with")
    out_rise = out_rise[(out_rise >= start) & (out_rise >= outb_fall[0]) & (out_rise <= outb_fall[-1])]
    if len(out_rise) == 0:
        raise MeasureError("no edges to pair")
    nearest = np.abs(outb_fall[None, :] - out_rise[:, None]).min(axis=1)
    return float(nearest.max())
