"""Model bench: the blocks measured at the corner, the linear loop over every band and N, and a cold start."""

import math

import numpy as np

from pigquad import core, cosim, measure, quadrature
from pigquad.blocks import F_REF, dc_sweep, filter_values, path_step, pump_delay, vtoi_noise
from pigquad.pll import load_model
from pigquad.spice import Bench, SimulationError, bench_main, progress

N_RANGE = range(10, 17)
N_NOMINAL = 13
N_NOISE = 16                          # random jitter is judged at 800 MHz
N_COLD_START = (10, 13, 16)
COLD_START_CYCLES = 1100
SWEEP_STEP = 0.01                     # vctrl step of the DC sweeps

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


def lock_point(volts, itune, law, target):
    """vctrl at which a band reaches target, and Kvco there; None outside the tuning window."""
    freqs = law.frequency(itune)
    if np.any(np.diff(freqs) <= 0) or not freqs[0] <= target <= freqs[-1]:
        return None
    vlock = float(np.interp(target, freqs, volts))
    k = min(max(int(np.searchsorted(volts, vlock)), 1), len(volts) - 1)
    kvco = (freqs[k] - freqs[k - 1]) / (volts[k] - volts[k - 1])
    return vlock, float(kvco)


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
    mid_current = float(np.interp(window[1], volts, itune))

    # tuning path at N = 13's lock point in the band that the search picks
    centres = {band: float(laws[band].frequency(mid_current)) for band in core.BANDS}
    chosen = {n: min(core.BANDS, key=lambda band: abs(centres[band] - n * F_REF)) for n in N_RANGE}
    nominal = lock_point(volts, itune, laws[chosen[N_NOMINAL]], N_NOMINAL * F_REF)
    if nominal is None:
        raise SimulationError(f"band {chosen[N_NOMINAL]} does not reach {N_NOMINAL * F_REF / 1e6:.0f} MHz")
    tau, lags = path_step(bench, vdd, chosen[N_NOMINAL], nominal[0])
    pole_hz = 1.0 / (2 * math.pi * tau)
    progress(f"tuning path group delay {tau * 1e9:.3f} ns, pole {pole_hz / 1e6:.1f} MHz; lag behind the "
             "vctrl step: " + ", ".join(f"{name} {lag * 1e9:.3f} ns" for name, lag in lags.items()))

    # linear loop at every band and N that reaches its frequency
    margins, bandwidths, bw_nominal, noise_point = [], [], None, None
    for n in N_RANGE:
        for band in core.BANDS:
            point = lock_point(volts, itune, laws[band], n * F_REF)
            if point is None:
                continue
            vlock, kvco = point
            icp = 0.5 * float(np.interp(vlock, volts, up) + np.interp(vlock, volts, down))
            loop = loop_model.Loop(icp=icp, r=r, c1=c1, c2=c2, kvco=kvco, n=n, f_ref=F_REF,
                                   pole_hz=pole_hz, delay=delay)
            margin, bandwidth = loop_model.phase_margin_deg(loop), loop_model.bandwidth_hz(loop)
            margins.append(margin)
            bandwidths.append(bandwidth)
            progress(f"band {band} at N {n}: vctrl {vlock:.3f} V, Kvco {kvco / 1e6:.1f} MHz/V, "
                     f"Icp {icp * 1e6:.1f} uA, pm {margin:.1f} deg, bw {bandwidth / 1e6:.2f} MHz")
            if n == N_NOMINAL and band == chosen[n]:
                bw_nominal = bandwidth
            if n == N_NOISE and band == chosen[n]:
                noise_point = (vlock, loop)

    # An N that the searched band misses fails the bench at its end, after the other figures are
    # printed for the log, because every row needs every N.
    unreached = [f"N = {n}: band {chosen[n]}, which the search picks, does not reach {n * F_REF / 1e6:.0f} MHz "
                 "inside the window" for n in N_RANGE if lock_point(volts, itune, laws[chosen[n]], n * F_REF) is None]
    for reason in unreached:
        progress(reason)
    if noise_point is None:
        raise SimulationError(unreached[-1])

    # pq_vtoi's itune noise through the loop at N = 16
    vlock, loop = noise_point
    current = float(np.interp(vlock, volts, itune))
    f_out = N_NOISE * F_REF
    kvci = f_out * float(laws[chosen[N_NOISE]].log_slope(current)) / current
    freqs, current_noise = vtoi_noise(bench, vdd, vlock)
    vtoi_jitter = noise_model.jitter_ps(freqs, current_noise, kvci, loop, f_out)
    progress(f"pq_vtoi noise at N {N_NOISE}: {np.interp(1e6, freqs, current_noise) * 1e12:.2f} pA/rtHz "
             f"at 1 MHz, {kvci * 1e-12:.3g} MHz/uA, {vtoi_jitter:.2f} ps from 10 kHz to 25 MHz")

    # trim step and I/Q detector, near 800 MHz from N = 16's lock point
    band, vctrl, _, before = quadrature.tune(bench, start=(chosen[N_NOISE], noise_point[0]))
    step, at_mid = quadrature.trim_step(bench, band, vctrl, before)
    iq_model, detector = quadrature.fit_detector(bench, step, at_mid)

    # cold start of the behavioural loop with pq_ctrl, on this corner's figures
    icp_mid = 0.5 * float(np.interp(vdd / 2, volts, up + down))
    loop = cosim.LoopModel(centres=tuple(centres[band] for band in core.BANDS),
                           tuning=nominal[1] / (N_NOMINAL * F_REF), tau=tau, icp=icp_mid, r=r, c1=c1, c2=c2)
    # A cold start that never locks leaves lock_us unprinted, which fails its row, and the
    # bench still prints the linear loop's figures so that their rows are judged.
    osdi, vvp = cosim.build(bench.folder)
    lock_times = {}
    for n in N_COLD_START:
        run = cosim.Run(f"cold_start_n{n}", COLD_START_CYCLES, n=n, loop=loop, **quadrature.logic_settings(iq_model))
        trace, _ = cosim.simulate(run, bench.folder, osdi, vvp)
        try:
            lock_times[n] = cosim.cold_start_lock(trace)
        except measure.MeasureError as error:
            progress(f"cold start at N {n}: no lock ({error}), so lock_us is not printed")
            continue
        progress(f"cold start at N {n}: band {trace.word(cosim.BAND, trace.stop)}, "
                 f"lock {lock_times[n] * 1e6:.3f} us after the band search")

    lines = [
        measure.format_figure("pm_min_deg", min(margins)),
        measure.format_figure("bw_max_mhz", max(bandwidths) / 1e6),
        measure.format_figure("bw_nom_mhz", bw_nominal / 1e6),
        measure.format_figure("pole_mhz", pole_hz / 1e6),
        measure.format_figure("pump_delay_ps", delay * 1e12),
        measure.format_figure("r_kohm", r / 1e3),
        measure.format_figure("c1_pf", c1 * 1e12),
        measure.format_figure("c2_pf", c2 * 1e12),
        measure.format_figure("icp_mid_ua", icp_mid * 1e6),
        measure.format_figure("vtoi_jitter_ps", vtoi_jitter),
    ]
    for band in core.BANDS:
        lines.append(measure.format_figure(f"dlnf_dlni_b{band}", float(laws[band].log_slope(mid_current))))
    iq_figures = {"trim_step_deg": step, **detector, "iq_offset_deg": iq_model["offset"]}
    lines += [measure.format_figure(name, value) for name, value in iq_figures.items()]
    if len(lock_times) == len(N_COLD_START):
        lines.append(measure.format_figure("lock_us", max(lock_times.values()) * 1e6))
    print("\n".join(lines), flush=True)
    if unreached:
        raise SimulationError("; ".join(unreached))


if __name__ == "__main__":
    bench_main(main, "model bench")
