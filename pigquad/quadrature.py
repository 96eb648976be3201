"""I/Q error of the ring core and the I/Q detector's response."""

import math

import numpy as np

from pigquad import core, measure
from pigquad.measure import MeasureError
from pigquad.spice import progress

TARGET = 800e6
MID_CODE = 16
LINE_CODES = (8, 24)
PINS = ("i", "ib", "q", "qb")
PAIRS = {"qi": ("i", "q"), "qbib": ("ib", "qb")}
CODE_BITS = 5

# run lengths: a short first run for frequency, then runs whose pins have settled for phase
# The buffers' bias settles about 10 ns after the ring's start-up kick (see the buf bench). Before
# that the duty, and with it the fundamental's phase, still moves.
SHORT = core.SHORT
PERIODS = 6
FULL = {"startup": 10e-9, "periods": PERIODS + 1.2, "steps": 100, "least": PERIODS}

# the detector sweep: Q ramps through quadrature, once with chop low and once with chop high
F_REF = 50e6
RAMP_DEG = 3.3                  # each ramp runs from -RAMP_DEG to +RAMP_DEG
RAMP_STEP_DEG = 0.3             # change of the error over one comparator cycle
SKIP_CYCLES = 3                 # filter settling from its initial condition
SOURCE_OHMS = 300
SOURCE_DELAY = 1e-9
CLOCK_DELAY = 5e-9
PIN_LOAD = 30e-15
CMP_LOAD = 8e-15
EDGE = 50e-12
DETECTOR_STEP = 20e-12
SAMPLE_AHEAD = 0.2e-9           # difference read this long before the comparator's clock edge


# Measurements

def fundamental(time, value, start, stop, frequency):
    """Complex amplitude of value's component at frequency over [start, stop]."""
    time, value = measure._check_waveform(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4e} to {stop:.4e} s lies outside the waveform")
    count = max(64, int(round(256 * (stop - start) * frequency)))
    grid = start + (stop - start) * (np.arange(count) + 0.5) / count
    sampled = np.interp(grid, time, value)
    return complex(np.mean(sampled * np.exp(-2j * math.pi * frequency * grid)))


def quadrature_errors(time, vectors, threshold, start, periods):
    """Phase error of Q against I and of Qb against Ib, in degrees, and the frequency.

    The window holds exactly `periods` periods of I, from its first rising edge after start.
    Each error is how far the second pin's fundamental lags the first's beyond 90 degrees, so a
    positive error means Q is late.
    """
    missing = [pin for pin in PINS if pin not in vectors]
    if missing:
        raise MeasureError("no waveform for " + ", ".join(missing))
    edges = measure.rising_edges(time, vectors["i"], threshold)
    edges = edges[edges >= start]
    if len(edges) < periods + 1:
        raise MeasureError(f"only {len(edges)} rising edges of i after {start:.4g} s, {periods + 1} needed")
    begin, end = edges[0], edges[periods]
    frequency = periods / (end - begin)

    # every pin must carry a full-swing square wave at the frequency of I
    amplitude = {}
    for pin in PINS:
        amplitude[pin] = fundamental(time, vectors[pin], begin, end, frequency)
        if abs(amplitude[pin]) < 0.2 * threshold:
            raise MeasureError(f"{pin} has no fundamental at {frequency / 1e6:.1f} MHz")

    errors = {}
    for name, (first, second) in PAIRS.items():
        lag = math.degrees(np.angle(amplitude[first] * np.conj(amplitude[second])))
        error = (lag - 90.0 + 180.0) % 360.0 - 180.0
        if abs(error) > 45.0:
            raise MeasureError(f"{second} lags {first} by {lag:.1f} deg, not near 90 deg")
        errors[name] = error
    return errors, frequency


def worst_error(errors):
    """The pair with the larger error magnitude, and that magnitude."""
    if not errors:
        raise MeasureError("no errors")
    name = max(errors, key=lambda key: abs(errors[key]))
    return name, measure.worst_abs([errors[name]])


def mean_error(errors):
    """Error that the detector sees, taken as the mean of the two pairs because chop swaps I with Ib."""
    values = [errors[name] for name in PAIRS]
    if not all(math.isfinite(value) for value in values):
        raise MeasureError("non-finite error")
    return sum(values) / len(values)


def trim_line(codes, errors):
    """Least-squares line of error against trima code: (degrees a code, error at the mid code)."""
    codes = np.asarray(codes, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if codes.shape != errors.shape or len(set(codes.tolist())) < 2:
        raise MeasureError("need errors at two or more codes")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(errors))):
        raise MeasureError("non-finite code or error")
    slope, intercept = np.polyfit(codes, errors, 1)
    return float(slope), float(intercept + slope * MID_CODE)


def detector_fit(errors, differences, decisions):
    """Gain, offset, trip error and comparator threshold of one chop state.

    errors are the I/Q errors in degrees at each comparator clock, differences the filtered XOR
    difference read just before it, and decisions the comparator's outputs (0 or 1). The
    errors must ramp one way, and the decisions must change exactly once along the ramp.
    """
    errors = np.asarray(errors, dtype=float)
    differences = np.asarray(differences, dtype=float)
    decisions = np.asarray(decisions)
    if not len(errors) == len(differences) == len(decisions) or len(errors) < 4:
        raise MeasureError("need four or more equal-length samples")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(differences))):
        raise MeasureError("non-finite sample")
    if not np.all(np.isin(decisions, (0, 1))):
        raise MeasureError("decisions must be 0 or 1")
    steps = np.diff(errors)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasureError("the errors do not ramp one way")
    flips = np.nonzero(np.diff(decisions))[0]
    if len(flips) != 1:
        raise MeasureError(f"the comparator changed {len(flips)} times along the ramp, once expected")
    gain, offset = np.polyfit(errors, differences, 1)
    k = flips[0]
    trip = 0.5 * (errors[k] + errors[k + 1])
    threshold = 0.5 * (differences[k] + differences[k + 1])
    return {"gain": float(gain), "offset": float(offset), "trip": float(trip), "threshold": float(threshold)}


def model_detector(chop_low, chop_high, step):
    """The logic model's I/Q offset term, gain and comparator offset from both chop states.

    The model's error is the measured error with the sign that raising trima lowers, so
    step (degrees a trima code) fixes it. The model trips where its error equals minus and plus
    comparator offset / gain, and these two points are placed on the measured trips. The gain keeps its sign, so a detector that
    works against the trim makes the model's calibration run away as the circuit's would.
    """
    sign = 1.0 if step <= 0 else -1.0
    gain = sign * 0.5 * (chop_low["gain"] - chop_high["gain"])
    if gain == 0:
        raise MeasureError("the detector has no gain")
    trip_low, trip_high = sign * chop_low["trip"], sign * chop_high["trip"]
    return {"sign": sign, "lsb": -sign * step, "gain": gain, "centre": 0.5 * (trip_low + trip_high),
            "comparator_offset": gain * 0.5 * (trip_high - trip_low)}


# Ring, tuning path and buffers

def code_bits(code):
    if not 0 <= code < 2 ** CODE_BITS:
        raise MeasureError(f"trim code {code} out of range")
    return [(code >> bit) & 1 for bit in range(CODE_BITS)]


def fixture(vdd):
    """The buffer bench's ring, tuning path and loads, with every trim bit on its own source."""
    text = core.top_fixture(vdd)
    tied = "trima trima trima trima high trimb trimb trimb trimb high"
    if text.count(tied) != 1:
        raise MeasureError("the buffer bench's ring instance has changed")
    bits = " ".join(f"trima{bit}" for bit in range(CODE_BITS)) + " " + \
        " ".join(f"trimb{bit}" for bit in range(CODE_BITS))
    sources = "\n".join(f"V{side}{bit} {side}{bit} 0 0" for side in ("trima", "trimb") for bit in range(CODE_BITS))
    return text.replace(tied, bits) + "\n* trim bits\n" + sources + "\n"


def run_name(label):
    return f"iq_{label}.txt"


def core_deck(bench, vdd, points):
    """One transient for each (label, band, vctrl, trima, trimb, length).

    Only the control part may differ between core decks. The kit draws each device's mismatch
    from the run's seed in netlist order, so the same netlist gives the same sample in every deck.
    """
    deck = bench.deck_head("PIGQUAD I/Q error of the ring core")
    deck += fixture(vdd)
    control = [".control", "set num_threads=1", "set numdgt=12"]
    for label, band, vctrl, trima, trimb, length in points:
        stop, step = core.target_run_times(TARGET, length)
        control += core.band_lines(band, vdd)
        for side, code in (("trima", trima), ("trimb", trimb)):
            control += [f"alter v{side}{bit} dc = {vdd * value}" for bit, value in enumerate(code_bits(code))]
        control += [f"alter vctrl dc = {vctrl:.6f}", f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                    f"wrdata {run_name(label)} " + " ".join(f"v({pin})" for pin in PINS), "destroy all"]
    control += [".endc", ".end"]
    return deck + "\n".join(control) + "\n"


def core_errors(bench, label, length):
    time, vectors = measure.read_wrdata(bench.folder / run_name(label), list(PINS))
    least = 2 if length is SHORT else PERIODS
    errors, frequency = quadrature_errors(time, vectors, bench.vdd / 2, length["startup"], least)
    return errors, frequency


def tune(bench, start=None):
    """Band and vctrl that put the core within 2 % of 800 MHz, and its errors at the mid code.

    The search begins at start (band, vctrl) when a bench knows a nearer point than the first guess.
    """
    vdd = bench.vdd
    history = []
    band, vctrl = core.first_point(TARGET, vdd) if start is None else start
    for attempt in range(core.RUNS):
        length = SHORT if attempt == 0 else FULL
        label = f"tune{attempt}"
        bench.run(f"iq_tune{attempt}", core_deck(bench, vdd, [(label, band, vctrl, MID_CODE, MID_CODE, length)]))
        errors, f = core_errors(bench, label, length)
        history.append((band, vctrl, f))
        progress(f"tuning: band {band}, vctrl {vctrl:.4f} V, {f / 1e6:.2f} MHz")
        if core.within(f, TARGET):
            if length is FULL:
                return band, vctrl, f, errors
        else:
            band, vctrl = core.next_point(history, TARGET, vdd)
    raise MeasureError(f"no band and vctrl within {100 * core.TOLERANCE:.0f} % of 800 MHz after {core.RUNS} runs")


def mirror(code):
    """trimb for a trima code, as pq_ctrl sets it."""
    return 31 if code == 0 else 32 - code


def trim_step(bench, band, vctrl, before):
    """Degrees a trima code and the mean error at the mid code, from runs at the line codes.

    before holds the errors at the mid code, from the tuning run.
    """
    points = [(f"code{code}", band, vctrl, code, mirror(code), FULL) for code in LINE_CODES]
    bench.run("iq_line", core_deck(bench, bench.vdd, points))
    codes, means = [MID_CODE], [mean_error(before)]
    for code in LINE_CODES:
        errors, _ = core_errors(bench, f"code{code}", FULL)
        progress(f"code {code}: Q/I {errors['qi']:+.3f} deg, Qb/Ib {errors['qbib']:+.3f} deg")
        codes.append(code)
        means.append(mean_error(errors))
    step, at_mid = trim_line(codes, means)
    progress(f"trim step {step:+.4f} deg a code")
    return step, at_mid


# I/Q detector

def ramp(rising):
    """Q's delay and period, and the error ramp's start and slope, for one sweep.

    Q runs slightly slower (or faster) than I, so its error ramps by RAMP_STEP_DEG each
    comparator cycle and reaches the ramp's first value at the first clock edge that is read.
    The filter lags the ramp by a few nanoseconds, which shifts a trip by under 0.1 deg. The two
    chop states ramp opposite ways, so that the shift cancels in the mean of their trips.
    """
    period = 1.0 / TARGET
    slope = (1 if rising else -1) * RAMP_STEP_DEG * F_REF               # degrees a second
    first = -RAMP_DEG if rising else RAMP_DEG
    at_start = first - slope * (clock_edge(SKIP_CYCLES) - SAMPLE_AHEAD - SOURCE_DELAY)
    q_delay = SOURCE_DELAY + period * (90.0 + at_start) / 360.0
    q_period = period * (1.0 + slope * period / 360.0)
    return q_delay, q_period, at_start, slope


def clock_edge(cycle):
    return CLOCK_DELAY + cycle / F_REF


def sweep_cycles():
    return SKIP_CYCLES + int(round(2 * RAMP_DEG / RAMP_STEP_DEG)) + 1


def detector_deck(bench):
    """pq_iqdet with its pins loaded, one sweep with chop low and one with chop high."""
    vdd = bench.vdd
    period = 1.0 / TARGET
    q_delay, q_period, _, _ = ramp(True)
    stop = clock_edge(sweep_cycles()) + 0.5 / F_REF
    deck = bench.deck_head("PIGQUAD I/Q detector sweep")
    deck += f"""
.param qdelay={q_delay:.12e} qperiod={q_period:.15e} chopv=0
.options method=trap
Vdd vdd 0 {{vdd}}

* four phases with Q sliding through quadrature, each behind a source resistance
Vsi si 0 pulse(0 {{vdd}} {SOURCE_DELAY:.6e} {EDGE} {EDGE} {0.5 * period - EDGE:.9e} {period:.12e})
Vsib sib 0 pulse(0 {{vdd}} {SOURCE_DELAY + 0.5 * period:.9e} {EDGE} {EDGE} {0.5 * period - EDGE:.9e} {period:.12e})
Vsq sq 0 pulse(0 {{vdd}} {{qdelay}} {EDGE} {EDGE} {{qperiod/2-{EDGE}}} {{qperiod}})
Vsqb sqb 0 pulse(0 {{vdd}} {{qdelay+qperiod/2}} {EDGE} {EDGE} {{qperiod/2-{EDGE}}} {{qperiod}})
Ri si i {SOURCE_OHMS}
Rib sib ib {SOURCE_OHMS}
Rq sq q {SOURCE_OHMS}
Rqb sqb qb {SOURCE_OHMS}
Cpin_i i 0 {PIN_LOAD}
Cpin_ib ib 0 {PIN_LOAD}
Cpin_q q 0 {PIN_LOAD}
Cpin_qb qb 0 {PIN_LOAD}

* reference clock and chop
Vsclk sclk 0 pulse(0 {{vdd}} {CLOCK_DELAY} 100p 100p 9.9n 20n)
Rclk sclk clk {SOURCE_OHMS}
Cclk clk 0 {PIN_LOAD}
Vschop schop 0 {{chopv}}
Rchop schop chop {SOURCE_OHMS}

Xdet vdd 0 i q ib qb clk chop cmp pq_iqdet
Ccmp cmp 0 {CMP_LOAD}

* start the filters near their settled level
.ic v(xdet.fx1)={{vdd/2}} v(xdet.fx2)={{vdd/2}} v(xdet.fx3)={{vdd/2}} v(xdet.fx)={{vdd/2}}
.ic v(xdet.fn1)={{vdd/2}} v(xdet.fn2)={{vdd/2}} v(xdet.fn3)={{vdd/2}} v(xdet.fn)={{vdd/2}}
"""
    q_delay_down, q_period_down, _, _ = ramp(False)
    control = [".control", "set num_threads=1", "set numdgt=12",
               f"tran {DETECTOR_STEP} {stop:.6e} 0 {DETECTOR_STEP}",
               "wrdata iq_det_chop0.txt v(xdet.fx) v(xdet.fn) v(cmp)",
               f"alterparam qdelay = {q_delay_down:.12e}", f"alterparam qperiod = {q_period_down:.15e}",
               f"alterparam chopv = {vdd}", "reset",
               f"tran {DETECTOR_STEP} {stop:.6e} 0 {DETECTOR_STEP}",
               "wrdata iq_det_chop1.txt v(xdet.fx) v(xdet.fn) v(cmp)", ".endc", ".end"]
    return deck + "\n".join(control) + "\n"


def sweep_samples(path, vdd, rising):
    """Error, filtered difference and decision at each comparator clock of one sweep."""
    time, vectors = measure.read_wrdata(path, ["fx", "fn", "cmp"])
    _, _, at_start, slope = ramp(rising)
    edges = np.array([clock_edge(cycle) for cycle in range(SKIP_CYCLES, sweep_cycles())])
    if edges[-1] + 0.5 / F_REF > time[-1]:
        raise MeasureError(f"{path}: the sweep stops before its last decision")
    moments = edges - SAMPLE_AHEAD
    errors = at_start + slope * (moments - SOURCE_DELAY)
    differences = np.interp(moments, time, vectors["fx"] - vectors["fn"])
    decisions = (np.interp(edges + 0.5 / F_REF, time, vectors["cmp"]) > vdd / 2).astype(int)
    return errors, differences, decisions


def detector_figures(chop_low, chop_high):
    """Gain, offsets and comparator offset of the detector, as the benches print them."""
    return {
        "det_gain_mv_per_deg": 1e3 * 0.5 * (chop_low["gain"] - chop_high["gain"]),
        "det_offset_chop0_mv": 1e3 * chop_low["offset"],
        "det_offset_chop1_mv": 1e3 * chop_high["offset"],
        "cmp_offset_mv": 1e3 * (-0.5 * (chop_low["threshold"] + chop_high["threshold"])),
        "det_offset_deg": 0.5 * (chop_low["trip"] + chop_high["trip"]),
    }


def measure_detector(bench):
    bench.run("iq_detector", detector_deck(bench))
    fits = []
    for chop, rising in ((0, True), (1, False)):
        fit = detector_fit(*sweep_samples(bench.folder / f"iq_det_chop{chop}.txt", bench.vdd, rising))
        progress(f"detector, chop {chop}: {1e3 * fit['gain']:.2f} mV/deg, offset {1e3 * fit['offset']:.2f} mV, "
                 f"trips at {fit['trip']:+.2f} deg")
        fits.append(fit)
    return fits


def fit_detector(bench, step, at_mid):
    """Sweep the detector in both chop states and fit the logic model to it.

    Returns the model, with the I/Q offset that it starts from under "offset", and the detector's
    printed figures. step and at_mid come from trim_step.
    """
    chop_low, chop_high = measure_detector(bench)
    model = model_detector(chop_low, chop_high, step)
    model["offset"] = model["sign"] * at_mid - model["centre"]
    progress(f"model: offset {model['offset']:+.3f} deg, lsb {model['lsb']:.4f} deg, "
             f"gain {1e3 * model['gain']:.2f} mV/deg, comparator offset {1e3 * model['comparator_offset']:.2f} mV")
    return model, detector_figures(chop_low, chop_high)


def logic_settings(model):
    """The logic run's detector settings from a fitted model."""
    return {"iq_offset": [(0, model["offset"])], "comparator_offset": model["comparator_offset"],
            "trim_lsb": model["lsb"], "detector_gain": model["gain"]}
