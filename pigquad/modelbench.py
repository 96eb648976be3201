"""Model bench: the blocks measured at the corner, the linear loop over every band and N, and a cold start."""

import copy
import math
from concurrent.futures import ThreadPoolExecutor
from types import SimpleNamespace

import numpy as np

from pigquad import bwcal, core, cosim, measure, quadrature
from pigquad.blocks import (CODE_NOMINAL, F_REF, dc_sweep, filter_values, hold_levels, path_step, pump_codes,
                            pump_delay, vtoi_noise)
from pigquad.pll import load_model
from pigquad.spice import Bench, SimulationError, bench_main, figures, progress, require

N_RANGE = range(10, 17)
N_NOMINAL = 13
N_NOISE = 16                          # random jitter is judged at 800 MHz
SWEEP_STEP = 0.01                     # vctrl step of the DC sweeps
BANDWIDTH_TARGET = 2.55e6             # the calibration's aim
N_CALIBRATION = cosim.N_RESET         # N from reset, at which the start-up calibration counts
N_ORDER = (10, 11, 12, 14, 15, 16)    # N written after the start-up lock, each after the one before locks
CAL_MARGIN = 1.1                      # the counts' estimated length is stretched by this
N_SPACING = 1500                      # reference cycles from one N write to the next


def sweep_points(vdd):
    """The tuning window in SWEEP_STEP steps."""
    low, _, high = core.window(vdd)
    count = int(round((high - low) / SWEEP_STEP)) + 1
    return list(np.linspace(low, high, count))


class BandLaw:
    """A band's frequency against itune: ln f = a + alpha ln I + beta (ln I)^2 through three points,
    or a power law (beta = 0) through two."""

    def __init__(self, currents, freqs):
        logs = np.log(np.asarray(currents, dtype=float))
        if len(logs) not in (2, 3) or np.any(np.diff(logs) <= 0):
            raise measure.MeasureError("a band needs two or three rising itune points")
        coefficients = np.linalg.solve(np.vander(logs, len(logs), increasing=True), np.log(freqs))
        self.a, self.alpha = coefficients[:2]
        self.beta = coefficients[2] if len(logs) == 3 else 0.0

    def frequency(self, current):
        log = np.log(current)
        return np.exp(self.a + self.alpha * log + self.beta * log * log)

    def log_slope(self, current):
        """d ln f / d ln itune."""
        return self.alpha + 2 * self.beta * np.log(current)


def pump_at(code, vctrl, volts, up, down, code_currents):
    """Icp at a code and vctrl: the code-32 sweep scaled by the code's current at vmid."""
    sweep = 0.5 * float(np.interp(vctrl, volts, up) + np.interp(vctrl, volts, down))
    return sweep * code_currents[code] / code_currents[CODE_NOMINAL]


def level_order():
    """The calibration's levels in count order."""
    return tuple(getattr(bwcal, "LEVEL_ORDER", ("mid", "high", "low", "mid")))


def level_offsets(loop):
    return {"mid": 0.0, "high": loop.dh, "low": -loop.dl}


def count_windows(loop, n=N_CALIBRATION):
    """(level, start, stop) of each start-up count in s after reset, estimated from pq_ctrl's settings.

    Counts follow the bias wait. Each level is held CAL_FIRST_WAIT reference cycles before the
    first count and CAL_WAIT before the others, and takes CAL_PERIODS + 1 fb8 periods with the
    one that aligns its start."""
    first_wait = cosim.CONTROLLER.get("CAL_FIRST_WAIT", cosim.CONTROLLER["CAL_WAIT"])
    moment = cosim.ref_edge(cosim.RESET_CYCLES + cosim.CONTROLLER["BIAS_CYCLES"])
    windows = []
    for index, level in enumerate(level_order()):
        fb8_period = 8 * n / loop.frequency(4, level_offsets(loop)[level])
        start = moment + (first_wait if index == 0 else cosim.CONTROLLER["CAL_WAIT"]) * cosim.PERIOD + fb8_period
        stop = start + bwcal.CAL_PERIODS * fb8_period
        windows.append((level, start, stop))
        moment = stop
    return windows


def calibration_cycles(loop):
    """Reference cycles from reset to the end of the start-up counts, stretched by CAL_MARGIN."""
    return int(CAL_MARGIN * count_windows(loop)[-1][2] / cosim.PERIOD)


def calibration_law(loop, n=N_CALIBRATION):
    """bwcal's law from the start-up counts of band 4 that the model oscillator gives, its
    start-up residue averaged over each count's estimated window."""
    counts = []
    for level, start, stop in count_windows(loop, n):
        f = loop.frequency(4, level_offsets(loop)[level]) * (1 + loop.residue_mean(start, stop))
        counts.append(int(2 * bwcal.CAL_PERIODS * 8 * n * F_REF / f))
    return bwcal.Law(*counts)


def golden_code(law, loop, band, n, slip=0):
    """bwcal's code for a band at N from the law, with the band's ideal count at vmid moved by slip."""
    count = bwcal.band_count(loop.frequency(band, 0.0), n, F_REF) + slip
    return bwcal.pump_code(law, count, band)


def code_difference(law, loop, band, n, chip_code, chip_failed):
    """Codes by which pq_ctrl's code lies outside bwcal's for band counts within one of the ideal.

    pq_ctrl's band count depends on where fb8's edges fall against ref, and one count moves the
    code by up to about one, so the reference gives a range. A bw_fail that differs counts as a
    difference past every code."""
    found = [golden_code(law, loop, band, n, slip) for slip in (-1, 0, 1)]
    if any(failed != chip_failed for _, failed in found):
        return bwcal.CODE_MAX + 1
    codes = [code for code, _ in found]
    return max(0, min(codes) - chip_code, chip_code - max(codes))


def slope_error(law, loop, band, n, vlock):
    """The calibration's d ln f / d vctrl at a band's lock point against the table's, in percent.

    bwcal's slope is in units of the step from vmid to vcalh, with the band's weight."""
    count = bwcal.band_count(loop.frequency(band, 0.0), n, F_REF)
    calibrated = bwcal.lock_slope(law, count, band) / bwcal.ONE / loop.dh
    return 100 * (calibrated / loop.tables[band].slope(vlock) - 1)


def search_end(trace, run, start, stop):
    """The last fall of STATUS's searching bit between start and stop, where rdata shows STATUS."""
    falls = [moment for moment in trace.falls(f"rdata{cosim.STATUS_SEARCHING}", start, stop)
             if cosim.status_valid(run, moment)]
    if not falls:
        raise measure.MeasureError(f"no band search ended between {start:.4e} and {stop:.4e} s")
    return float(falls[-1])


def calibration_run(loop, folder, osdi, vvp):
    """The start-up calibration at N_CALIBRATION, then each N of N_ORDER written in turn.

    Returns {N: (band, code, bw_fail, lock time after the band search)} read at the end of each
    N's stretch, and the time from reset to the first lock. The lock time runs from the end of the
    band search, so it holds the step that sets the code.
    """
    first = calibration_cycles(loop) + N_SPACING
    writes = [(first + k * N_SPACING, cosim.ADDR_N, n) for k, n in enumerate(N_ORDER)]
    run = cosim.Run("calibration", first + len(N_ORDER) * N_SPACING, n=N_CALIBRATION, loop=loop, writes=writes)
    trace, _ = cosim.simulate(run, folder, osdi, vvp)
    stretches = {N_CALIBRATION: (0, first)}
    stretches.update({n: (first + k * N_SPACING, first + (k + 1) * N_SPACING) for k, n in enumerate(N_ORDER)})
    found = {}
    for n, (begin, end) in stretches.items():
        moment = cosim.ref_edge(end - 2)
        if trace.at("locked", moment) != 1:
            raise measure.MeasureError(f"calibration run: not locked at N {n} by cycle {end - 2}")
        start = search_end(trace, run, cosim.ref_edge(begin), moment)
        settle = cosim.lock_time(trace.rises("refd"), trace.rises("fbd"), start, moment, cosim.LOCK_HOLD_CYCLES)
        found[n] = (trace.word(cosim.BAND, moment), trace.word(cosim.ICP_CODE, moment),
                    cosim.bw_fail(trace, run, moment), settle)
    locks = trace.rises("locked")
    if len(locks) == 0:
        raise measure.MeasureError("calibration run: never locked")
    return found, float(locks[0])


# Start-up residue
# The residue run is the corestart deck's circuit from its operating point at full supply, with the
# bypass timer part charged, so the bypass releases about half a microsecond in, on the timer's
# own curve. The run gives each filtered line's error from its operating point and the ring's
# frequency over RESIDUE_SPAN after the release, which is too short to see the lines' own decay.
# So each line's error is fitted with its own time constant and the timer's, both from an .ac of
# the same circuit (the timer's ramp couples into the lines), the frequency error is fitted as a
# sum of the lines' errors, and the model takes the residue as those three decaying terms.
RESIDUE_TIMER_START = 0.3             # the timer's charge at the start, over vdd
RESIDUE_SPAN = 1.2e-6                 # run time after the latest expected release
RESIDUE_RELEASE_LATEST = 1.3e-6       # release from RESIDUE_TIMER_START at the slowest corner
RESIDUE_SKIP = 0.2e-6                 # the release's own fast settling, left out of the fits
RESIDUE_CYCLES = 32                   # ring cycles a frequency window
RESIDUE_LEAST = 8                     # windows after the release that the fits need
RESIDUE_FIT_LIMIT = 2e-4              # rms misfit of the frequency error
RESIDUE_LINE_LIMIT = 0.02             # rms misfit of a line's decay over its largest error
RESIDUE_LINES = {"stat": ("xring.vstat", "xring.vsm"), "ref": ("xring.vref", "xring.vrefd")}   # line, source
RESIDUE_STEPS = 50                    # time steps a ring cycle
RESIDUE_GUESS = 1.2                   # band 4's highest frequency over its nominal, for the time step
AC_HZ = 100                           # well below every line's corner

RESIDUE_CIRCUIT = """
* supply, controller lines after reset (band 4, trim codes 16, vc_hold high)
Vdd vdd 0 dc {vdd} ac 1
Eband2 band2 0 vdd 0 1
Etrim4 trim4 0 vdd 0 1
Ehold hold 0 vdd 0 1
Vlow low 0 0

* tuning path held at pq_hold's level, the pump's bias diode on ibcp
Xvtoi vdd 0 vctrl itune vmid vcalh vcall 0 0 0 0 0 vdd ibcp pq_vtoi
Xhold vdd 0 vmid vcalh vcall 0 0 vhold pq_hold
Xlf vctrl 0 hold vhold vdd pq_lf
Xpump ibcp ibcp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cw_vctrl vctrl 0 5f $ estimated wire load, as in pq_top

* ring core with capacitors for the four buffers' inputs
Xring vdd 0 itune low low band2 low low low low trim4 low low low low trim4 ip in qp qn pq_ringcore
Cw_itune itune 0 3f $ estimated wire load, as in pq_top
Cip ip 0 20f
Cin in 0 20f
Cqp qp 0 20f
Cqn qn 0 20f
Cw_ip ip 0 4f $ estimated wire load, as in pq_top
Cw_in in 0 4f $ estimated wire load, as in pq_top
Cw_qp qp 0 4f $ estimated wire load, as in pq_top
Cw_qn qn 0 4f $ estimated wire load, as in pq_top
"""


def residue_deck(bench, vdd):
    """The corestart circuit: .ac time constants of the lines and the timer, operating point, and the
    transient through the bypass release."""
    step = 1.0 / (RESIDUE_STEPS * RESIDUE_GUESS * core.BAND_BASE * core.BAND_STEP ** 4)
    stop = RESIDUE_RELEASE_LATEST + RESIDUE_SPAN
    ratios = {name: f"v({line})/v({source})" for name, (line, source) in RESIDUE_LINES.items()}
    ratios["timer"] = "v(xring.settle)/v(vdd)"
    lines = [".control", "set num_threads=1", f"ac lin 1 {AC_HZ} {AC_HZ}"]
    for name, ratio in ratios.items():
        lines += [f"let ratio_{name} = {ratio}",
                  f"let tau_{name} = -imag(ratio_{name})/(2*pi*{AC_HZ}*real(ratio_{name}))",
                  f"echo \"tau_{name}_s = $&tau_{name}\""]
    lines += ["op"]
    for name, (line, _) in RESIDUE_LINES.items():
        lines += [f"let op_{name} = v({line})", f"echo \"op_{name}_v = $&op_{name}\""]
    probes = " ".join(f"v({line})" for line, _ in RESIDUE_LINES.values())
    lines += [f"tran {step:.4g} {stop:.4g} 0 {step:.4g}", f"wrdata residue.txt v(ip) v(in) v(xring.bypass) {probes}",
              ".endc", ".end"]
    return (bench.deck_head("PIGQUAD ring core start-up residue") + RESIDUE_CIRCUIT
            + f".ic v(ip)=0.2 v(xring.settle)={RESIDUE_TIMER_START * vdd:.4g}\n.option method=trap klu\n"
            + "\n".join(lines) + "\n")


def window_errors(time, ip, inn, release, lines, cycles=RESIDUE_CYCLES):
    """(middle, relative frequency, mean error of each line) of consecutive windows of `cycles` ring
    cycles that begin RESIDUE_SKIP after the release."""
    edges = measure.rising_edges(time, np.asarray(ip) - np.asarray(inn), 0.0)
    edges = edges[edges >= release + RESIDUE_SKIP]
    found = []
    for first in range(0, len(edges) - cycles, cycles):
        start, stop = edges[first], edges[first + cycles]
        inside = (time >= start) & (time <= stop)
        found.append((0.5 * (start + stop), cycles / (stop - start),
                      {name: float(np.mean(values[inside])) for name, values in lines.items()}))
    if len(found) < RESIDUE_LEAST:
        raise measure.MeasureError(f"only {len(found)} frequency windows after the bypass release, "
                                   f"{RESIDUE_LEAST} needed")
    return found


def decay_fit(moments, values, taus):
    """Amplitudes of exp(-t / tau) for each tau that fit values at moments, and the rms misfit."""
    basis = np.array([np.exp(-np.asarray(moments) / tau) for tau in taus]).T
    amplitudes, *_ = np.linalg.lstsq(basis, np.asarray(values), rcond=None)
    return amplitudes, float(np.sqrt(np.mean((basis @ amplitudes - values) ** 2)))


def residue_terms(time, ip, inn, bypass, lines, taus, vdd):
    """The start-up residue as (relative frequency error at power-up, time constant) terms.

    lines holds each filtered line's error from its operating point, taus the lines' and the
    timer's time constants. Each line's error after the release is fitted with its own time
    constant and the timer's. The frequency error is a sum of the lines' errors with a constant,
    which the window before the release does not fix, and the residue is the sum without it. The
    run's time is moved by the time that the timer takes to reach its starting charge.
    """
    releases = measure.falling_edges(time, bypass, vdd / 2)
    if len(releases) == 0:
        raise measure.MeasureError("the bypass never released")
    release = float(releases[-1])
    windows = window_errors(time, ip, inn, release, lines)
    moments = np.array([middle for middle, _, _ in windows]) - release
    freqs = np.array([freq for _, freq, _ in windows])
    errors = {name: np.array([values[name] for _, _, values in windows]) for name in lines}
    basis = np.array([errors[name] for name in lines] + [np.ones(len(moments))]).T
    relative = freqs / np.mean(freqs) - 1
    weights, *_ = np.linalg.lstsq(basis, relative, rcond=None)
    misfit = float(np.sqrt(np.mean((basis @ weights - relative) ** 2)))
    if misfit > RESIDUE_FIT_LIMIT:
        raise measure.MeasureError(f"the lines' errors leave {100 * misfit:.4f} % of the frequency unexplained")
    released = release - taus["timer"] * math.log(1 - RESIDUE_TIMER_START)
    terms = {taus["timer"]: 0.0}
    for name, weight in zip(lines, weights):
        (own, timer), line_misfit = decay_fit(moments, errors[name], (taus[name], taus["timer"]))
        if line_misfit > RESIDUE_LINE_LIMIT * np.max(np.abs(errors[name])):
            raise measure.MeasureError(f"line {name}: the decay fit misses by {line_misfit * 1e3:.4f} mV")
        terms[taus[name]] = terms.get(taus[name], 0.0) + weight * own
        terms[taus["timer"]] += weight * timer
        progress(f"residue: line {name} {errors[name][0] * 1e3:+.3f} mV after the release, "
                 f"{weight / 1e3 * 100:+.4f} % a mV, time constant {taus[name] * 1e6:.2f} us")
    found = {"residue_release_us": released * 1e6, "residue_misfit_pct": 100 * misfit}
    return tuple((amplitude * math.exp(released / tau), tau) for tau, amplitude in terms.items()), found


def start_residue(bench, vdd):
    """The start-up residue terms and their figures, from a run in a folder of its own."""
    folder = bench.folder / "residue"
    folder.mkdir(exist_ok=True)
    (folder / "residue.txt").unlink(missing_ok=True)
    worker = copy.copy(bench)
    worker.folder = folder
    found = figures(worker.run("residue", residue_deck(worker, vdd)))
    names = list(RESIDUE_LINES)
    taus = dict(zip(names + ["timer"], require(found, *[f"tau_{name}_s" for name in names + ["timer"]])))
    if not all(tau > 0 for tau in taus.values()):
        raise measure.MeasureError("a line or the timer has no positive time constant: " + str(taus))
    operating = dict(zip(names, require(found, *[f"op_{name}_v" for name in names])))
    time, vectors = measure.read_wrdata(folder / "residue.txt", ["ip", "in", "bypass"] + names)
    lines = {name: vectors[name] - operating[name] for name in names}
    terms, residue_figures = residue_terms(time, vectors["ip"], vectors["in"], vectors["bypass"], lines, taus, vdd)
    progress("residue: " + ", ".join(f"{100 * error:+.4f} % at power-up with {tau * 1e6:.2f} us"
                                     for error, tau in terms))
    residue_figures.update({f"tau_{name}_us": tau * 1e6 for name, tau in taus.items()})
    return terms, residue_figures


def block_figures(bench, vdd):
    """pq_vtoi's and the pump's DC sweeps, the filter, the pump's delay and its current at every code."""
    volts = np.array(sweep_points(vdd))
    itune, up, down = dc_sweep(bench, vdd, list(volts))
    r, c1, c2 = filter_values(bench)
    delay = pump_delay(bench)
    progress(f"filter {r / 1e3:.3f} kohm, {c1 * 1e12:.2f} pF, {c2 * 1e12:.3f} pF; pump delay {delay * 1e12:.0f} ps")

    # pump current at every code, at vmid
    code_up, code_down = pump_codes(bench, vdd)
    code_currents = 0.5 * (code_up + code_down)
    icp_step, icp_base = np.polyfit(np.arange(len(code_currents)), code_currents, 1)
    residual = float(np.max(np.abs(icp_base + icp_step * np.arange(len(code_currents)) - code_currents)))
    progress(f"pump: {code_currents[0] * 1e6:.2f} uA at code 0, {code_currents[CODE_NOMINAL] * 1e6:.2f} uA at "
             f"code {CODE_NOMINAL}, {code_currents[-1] * 1e6:.2f} uA at code 63; straight line "
             f"{icp_base * 1e6:.2f} uA + {icp_step * 1e6:.3f} uA a code, worst {residual * 1e6:.3f} uA off")
    return SimpleNamespace(volts=volts, itune=itune, up=up, down=down, r=r, c1=c1, c2=c2, delay=delay,
                           code_currents=code_currents, icp_step=icp_step, icp_base=icp_base, residual=residual)


def calibration_levels(bench, vdd):
    """C1 at each calibration level through pq_hold: the measured figures and the levels in the model.

    The behavioural loop holds its mid level at vdd / 2, so the levels keep their steps from the
    held mid level and pq_hold's own offset at vmid (under a millivolt at tt) is left out."""
    held = hold_levels(bench, vdd)
    levels = {level: vdd / 2 + value - held["mid"][0] for level, (value, _, _) in held.items()}
    for level, (value, tau, error) in held.items():
        progress(f"level {level}: {value:.4f} V ({(value - vdd / 2) * 1e3:+.1f} mV from vdd/2), "
                 f"time constant {tau * 1e9:.1f} ns, {error * 1e3:+.3f} mV at the end of the hold wait")
    return held, levels


def table_points(vdd, levels):
    """The tuning window's ends and the three calibration levels, so that the model's counts fall on
    measured points."""
    low, middle, high = core.window(vdd)
    points = [low, levels["low"], middle, levels["high"], high]
    if any(second <= first for first, second in zip(points, points[1:])):
        raise measure.MeasureError("the calibration levels do not lie inside the tuning window: "
                                   + ", ".join(f"{point:.4f} V" for point in points))
    return points


def band_tables(bench, vdd, levels):
    """Every band's frequency at the table's points through pq_vtoi, written to bands.csv."""
    points = table_points(vdd, levels)
    deck, runs = core.tuning_deck(bench, vdd, [(band, volt) for band in core.BANDS for volt in points])
    bench.run("bands", deck)
    table = {(band, volt): core.run_frequency(bench.folder / name, vdd) for band, volt, name in runs}
    with open(bench.folder / "bands.csv", "w") as table_file:
        table_file.write("band,vctrl_v,f_mhz\n")
        for (band, volt), value in sorted(table.items()):
            table_file.write(f"{band},{volt:.4f},{value / 1e6:.3f}\n")
    return points, {band: cosim.TuningTable(points, [table[band, volt] for volt in points]) for band in core.BANDS}


def linear_loops(loop, law, calibrated, blocks, pole_hz, loop_model):
    """The linear loop at every band and N whose band reaches N f_ref inside the window, with the
    calibrated code: pq_ctrl's where it chose the band, bwcal's elsewhere.

    Returns the figures of every such point, each marked kept where band search can keep the band
    (its count within the search's tolerance of 128), and pq_ctrl's code differences."""
    points, differences = [], []
    window = core.window(loop.vdd)
    limits = (window[0], window[2])
    for n in N_RANGE:
        for band in core.BANDS:
            vlock = loop.tables[band].lock(n * F_REF, limits)
            if vlock is None:
                continue
            code, failed = golden_code(law, loop, band, n)
            source = "bwcal"
            if calibrated[n][0] == band:
                _, chip_code, chip_failed, _ = calibrated[n]
                differences.append(code_difference(law, loop, band, n, chip_code, chip_failed))
                code, failed, source = chip_code, chip_failed, f"pq_ctrl, bwcal {code}"
            if failed:
                progress(f"band {band} at N {n}: bw_fail with code {code}")
            kvco = n * F_REF * loop.tables[band].slope(vlock)
            icp = pump_at(code, vlock, blocks.volts, blocks.up, blocks.down, blocks.code_currents)
            loop_n = loop_model.Loop(icp=icp, r=blocks.r, c1=blocks.c1, c2=blocks.c2, kvco=kvco, n=n, f_ref=F_REF,
                                     pole_hz=pole_hz, delay=blocks.delay)
            offset = bwcal.band_count(loop.frequency(band, 0.0), n, F_REF) - bwcal.BAND_COUNT_TARGET
            point = SimpleNamespace(n=n, band=band, vlock=vlock, code=code, loop=loop_n,
                                    margin=loop_model.phase_margin_deg(loop_n),
                                    bandwidth=loop_model.bandwidth_hz(loop_n),
                                    slope_error=slope_error(law, loop, band, n, vlock),
                                    kept=abs(offset) <= bwcal.OFFSET_LIMIT)
            points.append(point)
            progress(f"band {band} at N {n}: vctrl {vlock:.3f} V, Kvco {kvco / 1e6:.1f} MHz/V, code {code} "
                     f"({source}), Icp {icp * 1e6:.1f} uA, pm {point.margin:.1f} deg, "
                     f"bw {point.bandwidth / 1e6:.2f} MHz, calibrated slope {point.slope_error:+.2f} %")
    if not differences:
        raise measure.MeasureError("no band that pq_ctrl chose reaches its N")
    return points, differences


def itune_laws(blocks, tables, volts):
    """Each band's frequency against itune through its table's values at three vctrl points."""
    currents = np.interp(volts, blocks.volts, blocks.itune)
    return {band: BandLaw(currents, [tables[band].frequency(volt) for volt in volts]) for band in core.BANDS}


def vtoi_jitter(bench, vdd, blocks, law, point, noise_model):
    """pq_vtoi's itune noise through the linear loop of one band and N, in ps."""
    current = float(np.interp(point.vlock, blocks.volts, blocks.itune))
    f_out = point.n * F_REF
    kvci = f_out * float(law.log_slope(current)) / current
    freqs, current_noise = vtoi_noise(bench, vdd, point.vlock)
    jitter = noise_model.jitter_ps(freqs, current_noise, kvci, point.loop, f_out)
    progress(f"pq_vtoi noise at N {point.n}: {np.interp(1e6, freqs, current_noise) * 1e12:.2f} pA/rtHz "
             f"at 1 MHz, {kvci * 1e-12:.3g} MHz/uA, {jitter:.2f} ps from 10 kHz to 25 MHz")
    return jitter


def main():
    bench = Bench()
    vdd = bench.vdd
    loop_model = load_model("loop")
    noise_model = load_model("noise")
    for path in bench.folder.glob("*.txt"):
        path.unlink()

    # start-up residue beside the other runs
    with ThreadPoolExecutor(max_workers=1) as worker:
        residue_job = worker.submit(start_residue, bench, vdd)

        # block figures, calibration levels and band tables at this corner
        blocks = block_figures(bench, vdd)
        held, levels = calibration_levels(bench, vdd)
        points, tables = band_tables(bench, vdd, levels)
        window = core.window(vdd)
        limits = (window[0], window[2])

        # tuning path at N = 13's lock point in the band that the search picks
        chosen = {n: min(core.BANDS, key=lambda band: abs(tables[band].frequency(window[1]) - n * F_REF))
                  for n in N_RANGE}
        nominal = tables[chosen[N_NOMINAL]].lock(N_NOMINAL * F_REF, limits)
        if nominal is None:
            raise SimulationError(f"band {chosen[N_NOMINAL]} does not reach {N_NOMINAL * F_REF / 1e6:.0f} MHz")
        tau, lags = path_step(bench, vdd, chosen[N_NOMINAL], nominal)
        pole_hz = 1.0 / (2 * math.pi * tau)
        progress(f"tuning path group delay {tau * 1e9:.3f} ns, pole {pole_hz / 1e6:.1f} MHz; lag behind the "
                 "vctrl step: " + ", ".join(f"{name} {lag * 1e9:.3f} ns" for name, lag in lags.items()))
        residue, residue_figures = residue_job.result()

    # start-up calibration and each N through pq_ctrl around the behavioural loop
    # The hold path settles C1, so its resistance is C1's time constant over C1.
    taus = {level: value for level, (_, value, _) in held.items()}
    loop = cosim.LoopModel(tables=tuple(tables[band] for band in core.BANDS), residue=residue, vdd=vdd, tau=tau,
                           icp_base=blocks.icp_base, icp_step=blocks.icp_step, r=blocks.r, c1=blocks.c1,
                           c2=blocks.c2, dh=levels["high"] - vdd / 2, dl=vdd / 2 - levels["low"],
                           **{f"rhold_{level}": cosim.hold_resistance(blocks.c1, blocks.r, taus[level])
                              for level in taus})
    for level, start, stop in count_windows(loop):
        progress(f"count at {level}: {start * 1e6:.2f} to {stop * 1e6:.2f} us after reset, start-up residue "
                 f"{100 * loop.residue_mean(start, stop):+.4f} % on average")
    osdi, vvp = cosim.build(bench.folder)
    calibrated, first_lock = calibration_run(loop, bench.folder, osdi, vvp)
    progress(f"start-up: locked {first_lock * 1e6:.2f} us after reset at N {N_CALIBRATION}")

    # linear loop at every band and N that reaches its frequency, with the calibrated code
    law = calibration_law(loop)
    found, differences = linear_loops(loop, law, calibrated, blocks, pole_hz, loop_model)
    nominal_point = next((point for point in found if point.n == N_NOMINAL and point.band == chosen[N_NOMINAL]), None)
    noise_point = next((point for point in found if point.n == N_NOISE and point.band == chosen[N_NOISE]), None)

    # An N that the searched band misses fails the bench at its end, after the other figures are
    # printed for the log, because every row needs every N.
    unreached = [f"N = {n}: band {chosen[n]}, which the search picks, does not reach {n * F_REF / 1e6:.0f} MHz "
                 "inside the window" for n in N_RANGE if tables[chosen[n]].lock(n * F_REF, limits) is None]
    for reason in unreached:
        progress(reason)
    if noise_point is None or nominal_point is None:
        raise SimulationError(unreached[-1])

    # pq_vtoi's itune noise through the loop at N = 16
    laws = itune_laws(blocks, tables, (points[0], window[1], points[-1]))
    jitter = vtoi_jitter(bench, vdd, blocks, laws[chosen[N_NOISE]], noise_point, noise_model)

    # trim step and I/Q detector, near 800 MHz from N = 16's lock point
    band, vctrl, _, before = quadrature.tune(bench, start=(chosen[N_NOISE], noise_point.vlock))
    step, at_mid = quadrature.trim_step(bench, band, vctrl, before)
    iq_model, detector = quadrature.fit_detector(bench, step, at_mid)

    # The calibration is judged where band search can keep a band: its count within the search's
    # tolerance of 128 at vmid. Every band that reaches an N is in the margin and bandwidth rows.
    kept = [point for point in found if point.kept]
    if not kept:
        raise measure.MeasureError("band search keeps no band at any N")
    errors = [100 * (point.bandwidth / BANDWIDTH_TARGET - 1) for point in kept]
    worst_slope = max(kept, key=lambda point: abs(point.slope_error))
    progress(f"calibrated slope against the table: worst {worst_slope.slope_error:+.2f} % in band "
             f"{worst_slope.band} at N {worst_slope.n}, vctrl {worst_slope.vlock:.3f} V")
    mid_current = float(np.interp(window[1], blocks.volts, blocks.itune))
    lines = [
        measure.format_figure("pm_min_deg", min(point.margin for point in found)),
        measure.format_figure("bw_max_mhz", max(point.bandwidth for point in found) / 1e6),
        measure.format_figure("bw_min_mhz", min(point.bandwidth for point in found) / 1e6),
        measure.format_figure("bw_nom_mhz", nominal_point.bandwidth / 1e6),
        measure.format_figure("bw_cal_err_pct", max(abs(error) for error in errors)),
        measure.format_figure("bw_cal_low_pct", min(errors)),
        measure.format_figure("bw_cal_high_pct", max(errors)),
        measure.format_figure("cal_slope_err_pct", worst_slope.slope_error),
        measure.format_figure("cal_code_diff", max(differences)),
        measure.format_figure("code_min", min(point.code for point in found)),
        measure.format_figure("code_max", max(point.code for point in found)),
        measure.format_figure("startup_us", first_lock * 1e6),
        measure.format_figure("pole_mhz", pole_hz / 1e6),
        measure.format_figure("pump_delay_ps", blocks.delay * 1e12),
        measure.format_figure("r_kohm", blocks.r / 1e3),
        measure.format_figure("c1_pf", blocks.c1 * 1e12),
        measure.format_figure("c2_pf", blocks.c2 * 1e12),
        measure.format_figure("icp_code0_ua", blocks.code_currents[0] * 1e6),
        measure.format_figure("icp_mid_ua", blocks.code_currents[CODE_NOMINAL] * 1e6),
        measure.format_figure("icp_code63_ua", blocks.code_currents[-1] * 1e6),
        measure.format_figure("icp_line_err_ua", blocks.residual * 1e6),
        measure.format_figure("vtoi_jitter_ps", jitter),
    ]
    lines += [measure.format_figure(name, value) for name, value in residue_figures.items()]
    lines.append(measure.format_figure("residue_first_pct", 100 * loop.residue_mean(*count_windows(loop)[0][1:])))
    for level, (value, tau_level, error) in held.items():
        lines += [measure.format_figure(f"level_{level}_mv", (value - vdd / 2) * 1e3),
                  measure.format_figure(f"hold_tau_{level}_ns", tau_level * 1e9),
                  measure.format_figure(f"hold_err_{level}_mv", error * 1e3)]
    for n, (band, code, failed, settle) in sorted(calibrated.items()):
        lines.append(measure.format_figure(f"code_n{n}", code))
        progress(f"N {n}: band {band}, code {code}, bw_fail {failed}, lock {settle * 1e6:.3f} us after the band search")
    for band in core.BANDS:
        lines.append(measure.format_figure(f"dlnf_dlni_b{band}", float(laws[band].log_slope(mid_current))))
        lines.append(measure.format_figure(f"dlnf_dv_b{band}", tables[band].slope(window[1])))
    iq_figures = {"trim_step_deg": step, **detector, "iq_offset_deg": iq_model["offset"]}
    lines += [measure.format_figure(name, value) for name, value in iq_figures.items()]
    lines.append(measure.format_figure("lock_us", max(settle for _, _, _, settle in calibrated.values()) * 1e6))
    print("\n".join(lines), flush=True)
    if unreached:
        raise SimulationError("; ".join(unreached))


if __name__ == "__main__":
    bench_main(main, "model bench")
