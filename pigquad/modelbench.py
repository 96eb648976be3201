"""Model bench: the blocks measured at the corner, the linear loop over every band and N, and a cold start."""

import math

import numpy as np

from pigquad import bwcal, core, cosim, measure, quadrature
from pigquad.blocks import (CODE_NOMINAL, F_REF, dc_sweep, filter_values, hold_levels, path_step, pump_codes,
                            pump_delay, vtoi_noise)
from pigquad.pll import load_model
from pigquad.spice import Bench, SimulationError, bench_main, progress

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


class TuningLaw:
    """A band's frequency against vctrl: ln f = ln f_mid + a x + c x^2, x = vctrl - centre, through
    three points. The behavioural oscillator of the logic run carries the same law."""

    def __init__(self, volts, freqs, centre):
        offsets = np.asarray(volts, dtype=float) - centre
        if len(offsets) != 3 or np.any(np.diff(offsets) <= 0):
            raise measure.MeasureError("a band needs three rising vctrl points")
        if np.any(np.asarray(freqs, dtype=float) <= 0):
            raise measure.MeasureError("a band's frequencies must be positive")
        self.log_mid, self.a, self.c = np.linalg.solve(np.vander(offsets, 3, increasing=True), np.log(freqs))
        self.centre = centre

    @property
    def f_mid(self):
        return float(np.exp(self.log_mid))

    def frequency(self, vctrl):
        x = np.asarray(vctrl, dtype=float) - self.centre
        return np.exp(self.log_mid + self.a * x + self.c * x * x)

    def slope(self, vctrl):
        """d ln f / d vctrl."""
        return self.a + 2 * self.c * (np.asarray(vctrl, dtype=float) - self.centre)

    def lock(self, target, window):
        """vctrl at which the band reaches target inside window (low, high), or None."""
        low, high = window
        if not (self.slope(low) > 0 and self.slope(high) > 0):
            return None
        if not self.frequency(low) <= target <= self.frequency(high):
            return None
        distance = math.log(target) - self.log_mid
        if abs(self.c) < 1e-12:
            x = distance / self.a
        else:
            x = (-self.a + math.sqrt(self.a * self.a + 4 * self.c * distance)) / (2 * self.c)
        return float(self.centre + x)


def pump_at(code, vctrl, volts, up, down, code_currents):
    """Icp at a code and vctrl: the code-32 sweep scaled by the code's current at vmid."""
    sweep = 0.5 * float(np.interp(vctrl, volts, up) + np.interp(vctrl, volts, down))
    return sweep * code_currents[code] / code_currents[CODE_NOMINAL]


def calibration_law(tuning, levels):
    """bwcal's law from ideal start-up counts of band 4 at the held levels."""
    return bwcal.Law(*bwcal.level_counts(*(float(tuning[4].frequency(levels[level])) for level in ("mid", "high", "low")),
                                         N_CALIBRATION, F_REF))


def golden_code(law, tuning, levels, band, n, slip=0):
    """bwcal's code for a band at N from the law, with the band's ideal count at vmid moved by slip."""
    count = bwcal.band_count(float(tuning[band].frequency(levels["mid"])), n, F_REF) + slip
    return bwcal.pump_code(law, count, band)


def code_difference(law, tuning, levels, band, n, chip_code, chip_failed):
    """Codes by which pq_ctrl's code lies outside bwcal's for band counts within one of the ideal.

    pq_ctrl's band count depends on where fb8's edges fall against ref, and one count moves the
    code by up to about one, so the reference gives a range. A bw_fail that differs counts as a
    difference past every code."""
    found = [golden_code(law, tuning, levels, band, n, slip) for slip in (-1, 0, 1)]
    if any(failed != chip_failed for _, failed in found):
        return bwcal.CODE_MAX + 1
    codes = [code for code, _ in found]
    return max(0, min(codes) - chip_code, chip_code - max(codes))


def calibration_cycles(tuning, levels):
    """Reference cycles from reset to the end of the start-up counts, stretched by CAL_MARGIN."""
    cycles = cosim.CONTROLLER["BIAS_CYCLES"]
    for level in ("mid", "high", "low", "mid"):
        fb8_period = 8 * N_CALIBRATION / float(tuning[4].frequency(levels[level])) * F_REF
        cycles += cosim.CONTROLLER["CAL_WAIT"] + (bwcal.CAL_PERIODS + 1) * fb8_period
    return int(CAL_MARGIN * cycles)


def search_end(trace, run, start, stop):
    """The last fall of STATUS's searching bit between start and stop, where rdata shows STATUS."""
    falls = [moment for moment in trace.falls(f"rdata{cosim.STATUS_SEARCHING}", start, stop)
             if cosim.status_valid(run, moment)]
    if not falls:
        raise measure.MeasureError(f"no band search ended between {start:.4e} and {stop:.4e} s")
    return float(falls[-1])


def calibration_run(loop, tuning, levels, folder, osdi, vvp):
    """The start-up calibration at N_CALIBRATION, then each N of N_ORDER written in turn.

    Returns {N: (band, code, bw_fail, lock time after the band search)} read at the end of each
    N's stretch, and the time from reset to the first lock. The lock time runs from the end of the
    band search, so it holds the step that sets the code.
    """
    first = calibration_cycles(tuning, levels) + N_SPACING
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


def main():
    bench = Bench()
    vdd = bench.vdd
    loop_model = load_model("loop")
    noise_model = load_model("noise")
    for path in bench.folder.glob("*.txt"):
        path.unlink()

    # block figures at this corner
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

    # calibration levels on C1 through pq_hold
    # The behavioural loop holds its mid level at vdd / 2, so the levels keep their steps from the
    # held mid level and pq_hold's own offset at vmid (under a millivolt at tt) is left out.
    held = hold_levels(bench, vdd)
    levels = {level: vdd / 2 + value - held["mid"][0] for level, (value, _, _) in held.items()}
    for level, (value, tau, error) in held.items():
        progress(f"level {level}: {value:.4f} V ({(value - vdd / 2) * 1e3:+.1f} mV from vdd/2), "
                 f"time constant {tau * 1e9:.1f} ns, {error * 1e3:+.3f} mV at the end of the hold wait")

    # bands at the ends and the centre of the tuning window
    # Each band takes three points. itune is proportional to vctrl and tunes only part of the tail,
    # so f is nearly affine in itune over a 3:1 range. A power law through the two ends put Kvco
    # at tt and N = 13 about 24 % above the three points' secant on the schematic core.
    window = core.window(vdd)
    points = list(window)
    deck, runs = core.tuning_deck(bench, vdd, [(band, volt) for band in core.BANDS for volt in points])
    bench.run("bands", deck)
    table = {(band, volt): core.run_frequency(bench.folder / name, vdd) for band, volt, name in runs}
    with open(bench.folder / "bands.csv", "w") as table_file:
        table_file.write("band,vctrl_v,f_mhz\n")
        for (band, volt), value in sorted(table.items()):
            table_file.write(f"{band},{volt:.4f},{value / 1e6:.3f}\n")
    point_currents = np.interp(points, volts, itune)
    laws = {band: BandLaw(point_currents, [table[band, volt] for volt in points]) for band in core.BANDS}
    tuning = {band: TuningLaw(points, [table[band, volt] for volt in points], window[1]) for band in core.BANDS}
    mid_current = float(np.interp(window[1], volts, itune))
    limits = (window[0], window[2])

    # tuning path at N = 13's lock point in the band that the search picks
    centres = {band: tuning[band].f_mid for band in core.BANDS}
    chosen = {n: min(core.BANDS, key=lambda band: abs(centres[band] - n * F_REF)) for n in N_RANGE}
    nominal = tuning[chosen[N_NOMINAL]].lock(N_NOMINAL * F_REF, limits)
    if nominal is None:
        raise SimulationError(f"band {chosen[N_NOMINAL]} does not reach {N_NOMINAL * F_REF / 1e6:.0f} MHz")
    tau, lags = path_step(bench, vdd, chosen[N_NOMINAL], nominal)
    pole_hz = 1.0 / (2 * math.pi * tau)
    progress(f"tuning path group delay {tau * 1e9:.3f} ns, pole {pole_hz / 1e6:.1f} MHz; lag behind the "
             "vctrl step: " + ", ".join(f"{name} {lag * 1e9:.3f} ns" for name, lag in lags.items()))

    # start-up calibration and each N through pq_ctrl around the behavioural loop
    # The hold path settles C1, so its resistance is C1's time constant over C1.
    taus = {level: value for level, (_, value, _) in held.items()}
    loop = cosim.LoopModel(laws=tuple((tuning[band].f_mid, tuning[band].a, tuning[band].c) for band in core.BANDS),
                           vdd=vdd, tau=tau, icp_base=icp_base, icp_step=icp_step, r=r, c1=c1, c2=c2,
                           dh=levels["high"] - vdd / 2, dl=vdd / 2 - levels["low"],
                           **{f"rhold_{level}": cosim.hold_resistance(c1, r, taus[level]) for level in taus})
    osdi, vvp = cosim.build(bench.folder)
    calibrated, first_lock = calibration_run(loop, tuning, levels, bench.folder, osdi, vvp)
    progress(f"start-up: locked {first_lock * 1e6:.2f} us after reset at N {N_CALIBRATION}")

    # linear loop at every band and N that reaches its frequency, with the calibrated code
    margins, bandwidths, bw_nominal, noise_point = [], [], None, None
    codes, differences = {}, []
    law = calibration_law(tuning, levels)
    kept = []                         # bandwidths where band search can keep the band
    for n in N_RANGE:
        for band in core.BANDS:
            vlock = tuning[band].lock(n * F_REF, limits)
            if vlock is None:
                continue
            code, failed = golden_code(law, tuning, levels, band, n)
            source = "bwcal"
            if calibrated[n][0] == band:
                _, chip_code, chip_failed, _ = calibrated[n]
                differences.append(code_difference(law, tuning, levels, band, n, chip_code, chip_failed))
                code, failed, source = chip_code, chip_failed, f"pq_ctrl, bwcal {code}"
            if failed:
                progress(f"band {band} at N {n}: bw_fail with code {code}")
            codes[band, n] = code
            kvco = n * F_REF * float(tuning[band].slope(vlock))
            icp = pump_at(code, vlock, volts, up, down, code_currents)
            loop_n = loop_model.Loop(icp=icp, r=r, c1=c1, c2=c2, kvco=kvco, n=n, f_ref=F_REF,
                                     pole_hz=pole_hz, delay=delay)
            margin, bandwidth = loop_model.phase_margin_deg(loop_n), loop_model.bandwidth_hz(loop_n)
            margins.append(margin)
            bandwidths.append(bandwidth)
            offset = bwcal.band_count(tuning[band].frequency(levels["mid"]), n, F_REF) - bwcal.BAND_COUNT_TARGET
            if abs(offset) <= bwcal.OFFSET_LIMIT:
                kept.append(bandwidth)
            progress(f"band {band} at N {n}: vctrl {vlock:.3f} V, Kvco {kvco / 1e6:.1f} MHz/V, code {code} "
                     f"({source}), Icp {icp * 1e6:.1f} uA, pm {margin:.1f} deg, bw {bandwidth / 1e6:.2f} MHz")
            if n == N_NOMINAL and band == chosen[n]:
                bw_nominal = bandwidth
            if n == N_NOISE and band == chosen[n]:
                noise_point = (vlock, loop_n)

    if not differences:
        raise measure.MeasureError("no band that pq_ctrl chose reaches its N")

    # An N that the searched band misses fails the bench at its end, after the other figures are
    # printed for the log, because every row needs every N.
    unreached = [f"N = {n}: band {chosen[n]}, which the search picks, does not reach {n * F_REF / 1e6:.0f} MHz "
                 "inside the window" for n in N_RANGE if tuning[chosen[n]].lock(n * F_REF, limits) is None]
    for reason in unreached:
        progress(reason)
    if noise_point is None:
        raise SimulationError(unreached[-1])

    # pq_vtoi's itune noise through the loop at N = 16
    vlock, noise_loop = noise_point
    current = float(np.interp(vlock, volts, itune))
    f_out = N_NOISE * F_REF
    kvci = f_out * float(laws[chosen[N_NOISE]].log_slope(current)) / current
    freqs, current_noise = vtoi_noise(bench, vdd, vlock)
    vtoi_jitter = noise_model.jitter_ps(freqs, current_noise, kvci, noise_loop, f_out)
    progress(f"pq_vtoi noise at N {N_NOISE}: {np.interp(1e6, freqs, current_noise) * 1e12:.2f} pA/rtHz "
             f"at 1 MHz, {kvci * 1e-12:.3g} MHz/uA, {vtoi_jitter:.2f} ps from 10 kHz to 25 MHz")

    # trim step and I/Q detector, near 800 MHz from N = 16's lock point
    band, vctrl, _, before = quadrature.tune(bench, start=(chosen[N_NOISE], noise_point[0]))
    step, at_mid = quadrature.trim_step(bench, band, vctrl, before)
    iq_model, detector = quadrature.fit_detector(bench, step, at_mid)

    # The calibration is judged where band search can keep a band: its count within the search's
    # tolerance of 128 at vmid. Every band that reaches an N is in the margin and bandwidth rows.
    errors = [100 * (bandwidth / BANDWIDTH_TARGET - 1) for bandwidth in kept]
    lines = [
        measure.format_figure("pm_min_deg", min(margins)),
        measure.format_figure("bw_max_mhz", max(bandwidths) / 1e6),
        measure.format_figure("bw_min_mhz", min(bandwidths) / 1e6),
        measure.format_figure("bw_nom_mhz", bw_nominal / 1e6),
        measure.format_figure("bw_cal_err_pct", max(abs(error) for error in errors)),
        measure.format_figure("bw_cal_low_pct", min(errors)),
        measure.format_figure("bw_cal_high_pct", max(errors)),
        measure.format_figure("cal_code_diff", max(differences)),
        measure.format_figure("code_min", min(codes.values())),
        measure.format_figure("code_max", max(codes.values())),
        measure.format_figure("startup_us", first_lock * 1e6),
        measure.format_figure("pole_mhz", pole_hz / 1e6),
        measure.format_figure("pump_delay_ps", delay * 1e12),
        measure.format_figure("r_kohm", r / 1e3),
        measure.format_figure("c1_pf", c1 * 1e12),
        measure.format_figure("c2_pf", c2 * 1e12),
        measure.format_figure("icp_code0_ua", code_currents[0] * 1e6),
        measure.format_figure("icp_mid_ua", code_currents[CODE_NOMINAL] * 1e6),
        measure.format_figure("icp_code63_ua", code_currents[-1] * 1e6),
        measure.format_figure("icp_line_err_ua", residual * 1e6),
        measure.format_figure("vtoi_jitter_ps", vtoi_jitter),
    ]
    for level, (value, tau_level, error) in held.items():
        lines += [measure.format_figure(f"level_{level}_mv", (value - vdd / 2) * 1e3),
                  measure.format_figure(f"hold_tau_{level}_ns", tau_level * 1e9),
                  measure.format_figure(f"hold_err_{level}_mv", error * 1e3)]
    for n, (band, code, failed, settle) in sorted(calibrated.items()):
        lines.append(measure.format_figure(f"code_n{n}", code))
        progress(f"N {n}: band {band}, code {code}, bw_fail {failed}, lock {settle * 1e6:.3f} us after the band search")
    for band in core.BANDS:
        lines.append(measure.format_figure(f"dlnf_dlni_b{band}", float(laws[band].log_slope(mid_current))))
        lines.append(measure.format_figure(f"dlnf_dv_b{band}", float(tuning[band].a)))
    iq_figures = {"trim_step_deg": step, **detector, "iq_offset_deg": iq_model["offset"]}
    lines += [measure.format_figure(name, value) for name, value in iq_figures.items()]
    lines.append(measure.format_figure("lock_us", max(settle for _, _, _, settle in calibrated.values()) * 1e6))
    print("\n".join(lines), flush=True)
    if unreached:
        raise SimulationError("; ".join(unreached))


if __name__ == "__main__":
    bench_main(main, "model bench")
