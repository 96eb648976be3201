"""Reference spur bench"""

import math

import numpy as np

from pigquad import blocks, measure, pll
from pigquad.spice import Bench, bench_main, progress

F_REF = blocks.F_REF
TARGET = pll.N_DIV * F_REF
HARMONICS = 5
START_DEG = 0.18                      # first compare at the detector, about where the pump settles at ss
AIM_RUNS = 2

# The fast loop settles within 10 cycles, but C1 still settles with the filter zero, so the 50 MHz
# line keeps falling by about 0.6 dB a window from 30 to 40 cycles at ss, and by 1.2 dB at 20.
# The figure errs high.
CYCLES = 30
WINDOW = 5                            # reference periods at the end of the run, and the window before
PERIODIC_DB = 1.0                     # largest change of the worst sideband from one window to the next
MAX_STEP = 25e-12

# The ripple is tens of microvolts on 0.7 V, well under the default reltol's 0.7 mV, so the runs
# tighten reltol. At 1e-3 the harmonics moved by a factor of 2 between 10 and 50 ps steps.
OPTIONS = "method=trap klu reltol=1e-5"
VECTORS = ["ref", "fb", "vctrl", "up", "dn"]


def ripple_harmonics(time, value, period, periods, harmonics=HARMONICS):
    """Peak amplitude of harmonics 1 to `harmonics` of 1/period over the last `periods` whole periods.

    The mean, a linear drift and the harmonics are fitted together by least squares, because a line
    fitted on its own would take part of each tone with it. Each sample is weighted by the time it
    stands for, so the short steps that the simulator takes at the pump pulses carry no extra weight.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise measure.MeasureError("the waveform needs two or more samples, with equal time and value lengths")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise measure.MeasureError("the waveform holds non-finite samples")
    if np.any(np.diff(time) <= 0):
        raise measure.MeasureError("time is not strictly increasing")
    if period <= 0 or periods < 1 or harmonics < 1:
        raise measure.MeasureError("period, periods and harmonics must be positive")

    # cut the window
    stop = time[-1]
    start = stop - periods * period
    if start < time[0]:
        raise measure.MeasureError(f"the waveform spans {(stop - time[0]) / period:.2f} periods, {periods} needed")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[np.interp(start, time, value)], value[inside], [value[-1]]])
    if len(t) < 4 * harmonics + 4:
        raise measure.MeasureError(f"only {len(t)} samples in the window for {harmonics} harmonics")

    # weight each sample by its share of the window
    steps = np.diff(t)
    weight = np.sqrt(0.5 * (np.concatenate([[0.0], steps]) + np.concatenate([steps, [0.0]])))

    # fit mean, drift and harmonics together
    angle = 2.0 * np.pi * (t - start) / period
    columns = [np.ones_like(t), (t - 0.5 * (start + stop)) / (stop - start)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * angle), np.sin(k * angle)]
    basis = np.stack(columns, axis=1)
    solution = np.linalg.lstsq(basis * weight[:, None], v * weight, rcond=None)[0]
    return np.hypot(solution[2::2], solution[3::2])


def sideband_dbc(amplitude, harmonic, kvco, f_ref=F_REF):
    """Narrow-band FM sideband of a tone of peak amplitude on vctrl at harmonic * f_ref.

    kvco is vctrl to output frequency through pq_vtoi. The tuning path's pole is not measured in
    this bench, so its attenuation at harmonic * f_ref is left out, which overstates the sideband.
    """
    if not (amplitude > 0 and kvco > 0 and harmonic >= 1 and f_ref > 0):
        raise measure.MeasureError(f"no sideband for amplitude {amplitude}, harmonic {harmonic}, Kvco {kvco}")
    return 20.0 * math.log10(kvco * amplitude / (2.0 * harmonic * f_ref))


def worst_sideband(amplitudes, kvco, f_ref=F_REF):
    """Harmonic number and level in dBc of the largest sideband; amplitudes start at the fundamental."""
    if len(amplitudes) == 0:
        raise measure.MeasureError("no harmonics")
    levels = [sideband_dbc(amplitude, k, kvco, f_ref) for k, amplitude in enumerate(amplitudes, start=1)]
    worst = int(np.argmax(levels))
    return worst + 1, levels[worst]


def ripple_windows(time, value, period=1.0 / F_REF, periods=WINDOW, harmonics=HARMONICS):
    """Harmonic amplitudes over the last `periods` whole periods and over the same span before them."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    last = ripple_harmonics(time, value, period, periods, harmonics)
    earlier = time <= time[-1] - periods * period
    return last, ripple_harmonics(time[earlier], value[earlier], period, periods, harmonics)


def oscillator_gain(bench):
    """Band for TARGET, lock voltage and Kvco from two points on the extracted core, and the fit."""
    found = pll.core_lock_voltage(bench, TARGET, "two_point")
    progress(f"band {found.band}: lock at {found.vlock:.3f} V, Kvco {found.slope / 1e6:.1f} MHz/V")

    # fit the model without the ring's tuning lag, which this bench does not measure
    fit, _ = pll.fit_oscillator(bench, found, tau=0.0)
    return found, fit


def pump_skew(time, vectors, vdd, after):
    """dn pulse start against up pulse start at every compare after a given time, in degrees of the
    reference, positive when dn starts later."""
    up = measure.rising_edges(time, vectors["up"], vdd / 2)
    dn = measure.rising_edges(time, vectors["dn"], vdd / 2)
    return measure.phase_errors_deg(up[up > after], dn[dn > after], 1.0 / F_REF)


def run_loop(bench, fit, found, osdi, phase_deg, cycles, name):
    deck, enable = pll.settle_deck(bench, bench.vdd, fit, osdi, found.vlock, TARGET, phase_deg=phase_deg,
                                   cycles=cycles, max_step=MAX_STEP, name=name, vectors=VECTORS,
                                   options=OPTIONS)
    bench.run(name, deck)
    time, vectors = measure.read_wrdata(bench.folder / f"{name}.txt", VECTORS)
    return time, vectors, pump_skew(time, vectors, bench.vdd, enable)


def main():
    bench = Bench()
    vdd = bench.vdd
    for path in bench.folder.glob("*.txt"):
        path.unlink()

    found, fit = oscillator_gain(bench)
    osdi = pll.compile_model(bench)

    # Aim the first compare with one-cycle runs. A few picoseconds off where the pump settles
    # put a charge on C1 that leaves with the filter zero's time constant (0.7 us at ss), and
    # its ripple hides the pump's own. The second run corrects a shift of about 5 ps that the
    # first run's estimate leaves.
    phase = 0.0
    for attempt in range(AIM_RUNS):
        _, _, skews = run_loop(bench, fit, found, osdi, phase, 1, f"aim_{attempt}")
        phase += START_DEG - skews[0]
        progress(f"aim {attempt}: first compare {skews[0]:.3f} deg, divider release moved to {phase:.3f} deg")

    # run the loop in lock
    time, vectors, skews = run_loop(bench, fit, found, osdi, phase, CYCLES, "spur")
    progress(f"first compare {skews[0]:.3f} deg at the detector")

    # measure ripple and sidebands
    last, before = ripple_windows(time, vectors["vctrl"])
    harmonic, worst = worst_sideband(last, found.slope)
    change = worst - worst_sideband(before, found.slope)[1]
    for k, amplitude in enumerate(last, start=1):
        progress(f"harmonic {k}: {amplitude * 1e3:.4f} mV, {sideband_dbc(amplitude, k, found.slope):.2f} dBc")
    progress(f"worst sideband {worst:.2f} dBc at harmonic {harmonic}, {change:+.2f} dB on the window before")
    if abs(change) > PERIODIC_DB:
        raise measure.MeasureError(f"the worst sideband moved {change:+.2f} dB between the last two windows "
                                   f"of {WINDOW} cycles, so the ripple is not periodic yet")

    # time the pump pulses in the window
    window = time[-1] - WINDOW / F_REF
    widths = {}
    for name in ("up", "dn"):
        frequency, duty, _ = measure.duty_cycle(time, vectors[name], vdd / 2, window, WINDOW - 1)
        widths[name] = duty / frequency

    lines = [
        measure.format_figure("ref_spur_dbc", worst),
        measure.format_figure("ripple_mv", last[0] * 1e3),
        measure.format_figure("kvco_mhz_per_v", found.slope / 1e6),
        measure.format_figure("vlock", found.vlock),
        measure.format_figure("band", found.band),
        measure.format_figure("spur_harmonic", harmonic),
        measure.format_figure("spur_change_db", change),
        measure.format_figure("start_err_deg", skews[0]),
        measure.format_figure("pump_skew_ps", float(np.mean(skews[-WINDOW:])) / 360.0 / F_REF * 1e12),
        measure.format_figure("up_width_ps", widths["up"] * 1e12),
        measure.format_figure("dn_width_ps", widths["dn"] * 1e12),
    ]
    lines += [measure.format_figure(f"spur_h{k}_dbc", sideband_dbc(amplitude, k, found.slope))
              for k, amplitude in enumerate(last, start=1)]
    print("\n".join(lines))


if __name__ == "__main__":
    bench_main(main, "spur bench")
