"""Loop bench: settling run with the behavioural oscillator, then the whole IP on transistors in lock."""

from dataclasses import dataclass

import numpy as np

from pigquad import blocks, core, measure, pll
from pigquad.blocks import F_REF, REF_DELAY
from pigquad.pll import (FIRST_COMPARE, HOLD_CYCLES, LOCK_START_DEG, LOOP_VECTORS, N_DIV, SETTLE_VECTORS, VCTRL_OFFSET,
                         compile_model, fit_oscillator, loop_deck, open_loop, preset, settle_deck)
from pigquad.spice import Bench, bench_main, progress

PHASE_LIMIT_DEG = 5.0
FREQ_LIMIT_PCT = 0.1
LOCK_CYCLES = 10                      # reference cycles of the whole IP started in lock
JUDGE_CYCLES = 5                      # the last ones, over which lock is judged
MODEL_START_LEAD = 0.2e-9             # vctrl read this long before the first compared reference edge
MODEL_ICP_SPAN = 0.02                 # pump current swept this far either side of the lock voltage


@dataclass
class Settling:
    """The settling run's phase error at each feedback edge and what it settled to."""
    time: float
    phases: np.ndarray
    vstart: float
    vctrl_settled: float


def settling_run(bench, found, fit):
    """From PHASE_START_DEG and VCTRL_OFFSET to lock."""
    vdd = bench.vdd
    osdi = compile_model(bench)
    vstart = found.vlock + VCTRL_OFFSET
    deck, enable = settle_deck(bench, vdd, fit, osdi, vstart, found.frequency(vstart))
    bench.run("settle", deck)
    time, vectors = measure.read_wrdata(bench.folder / "settle.txt", SETTLE_VECTORS)
    ref = measure.rising_edges(time, vectors["ref"], vdd / 2)
    fb = measure.rising_edges(time, vectors["fb"], vdd / 2)
    ref, fb = ref[ref > enable], fb[fb > enable]
    phase = measure.phase_errors_deg(ref, fb, 1.0 / F_REF)
    freq = 100.0 * np.abs(1.0 / (F_REF * np.diff(fb)) - 1.0)
    settled = measure.settle_time(fb[1:], np.abs(phase[1:]), freq, PHASE_LIMIT_DEG, FREQ_LIMIT_PCT, HOLD_CYCLES)
    held = time >= fb[-HOLD_CYCLES]
    at_start = float(np.interp(ref[0] - MODEL_START_LEAD, time, vectors["vctrl"]))
    return Settling(settled - enable, phase, at_start, float(np.mean(vectors["vctrl"][held])))


def model_agreement(bench, found, fit, settling):
    """model/loop.py's time-domain loop from the settling run's start, on the blocks' own figures.

    Icp at the lock voltage, the filter and the detector-to-pump delay come from block runs at this
    corner, Kvco from the whole IP's open-loop runs and the tuning pole from the ring's tuning delay.
    Returns the largest gap between the two phase-error trajectories in percent of the first error.
    """
    vdd = bench.vdd
    loop_model = pll.load_model("loop")
    volts = [found.vlock - MODEL_ICP_SPAN, found.vlock, found.vlock + MODEL_ICP_SPAN]
    _, up, down = blocks.dc_sweep(bench, vdd, volts)
    r, c1, c2 = blocks.filter_values(bench)
    delay = blocks.pump_delay(bench)
    loop = loop_model.Loop(icp=0.5 * float(up[1] + down[1]), r=r, c1=c1, c2=c2, kvco=found.slope, n=N_DIV,
                           f_ref=F_REF, pole_hz=1.0 / (2 * np.pi * fit.tau), delay=delay)
    progress(f"model: Icp {loop.icp * 1e6:.2f} uA, filter {r / 1e3:.3f} kohm {c1 * 1e12:.2f} pF "
             f"{c2 * 1e12:.3f} pF, pump delay {delay * 1e12:.0f} ps, start {settling.phases[0]:.2f} deg "
             f"and {(settling.vstart - found.vlock) * 1e3:.1f} mV")
    count = len(settling.phases)
    model = loop_model.settle(loop, settling.phases[0], settling.vstart - found.vlock, count + 2)
    if len(model) < count:
        raise measure.MeasureError(f"the model gave {len(model)} feedback edges against {count} in the settling run")
    gap = np.abs(model[:count] - settling.phases)
    worst = int(np.argmax(gap))
    progress(f"model against the settling run: largest gap {gap[worst]:.2f} deg at feedback edge {worst}")
    return 100.0 * float(gap[worst]) / abs(settling.phases[0])


def lock_run(bench, found):
    """LOCK_CYCLES reference cycles of the whole IP, from the lock voltage and LOCK_START_DEG behind.

    An open-loop run at the lock voltage gives the first divider edge and the reference edges, and
    the locked run shifts its reference so that the first compared edge lags by LOCK_START_DEG.
    Up to the pump's enable both runs are the same circuit from the same state.
    """
    vdd = bench.vdd
    period = 1.0 / F_REF
    f_lock, edges, release = open_loop(bench, vdd, found.band, found.vlock, "open_loop_lock")
    first_fb = edges["fb"][edges["fb"] > release][0]
    latency = (first_fb - release) * f_lock
    compared = first_fb + N_DIV / f_lock
    ref_edge = edges["ref"][0] + (FIRST_COMPARE + 1) * period
    ref_delay = REF_DELAY + compared - LOCK_START_DEG / 360.0 * period - ref_edge
    enable = first_fb + 2e-9
    stop = ref_delay + (FIRST_COMPARE + LOCK_CYCLES + 0.75) * period
    deck = loop_deck(bench, vdd, found.band, found.vlock, release, enable, stop, ref_delay=ref_delay, name="lock")
    bench.run("lock", deck)

    time, vectors = measure.read_wrdata(bench.folder / "lock.txt", LOOP_VECTORS)
    ref = measure.rising_edges(time, vectors["ref"], vdd / 2)
    fb = measure.rising_edges(time, vectors["fb"], vdd / 2)
    out = measure.rising_edges(time, vectors["i"], vdd / 2)
    ref, fb = ref[ref > enable], fb[fb > enable]
    ref = ref[ref < fb[-1] + period / 2]
    if len(fb) != LOCK_CYCLES or len(ref) != LOCK_CYCLES:
        raise measure.MeasureError(f"locked run: {len(fb)} feedback and {len(ref)} reference edges, "
                                   f"{LOCK_CYCLES} expected")
    counts = measure.edges_between(fb, out)
    if np.any(counts != N_DIV):
        raise measure.MeasureError(f"locked run: output edges between feedback edges {counts.tolist()}, not {N_DIV}")
    phase = measure.phase_errors_deg(ref, fb, period)
    before = float(np.interp(ref[0] - 1e-9, time, vectors["vctrl"]))
    after = float(np.interp(fb[0] + 1e-9, time, vectors["vctrl"]))
    if np.sign(after - before) != np.sign(phase[0]):
        raise measure.MeasureError(f"locked run: a {phase[0]:.2f} deg error moved vctrl by "
                                   f"{(after - before) * 1e3:.2f} mV, the wrong way")
    phase_err, freq_err = measure.lock_figures(ref, fb, out, N_DIV, F_REF, cycles=JUDGE_CYCLES)
    judged = out[(out >= ref[-JUDGE_CYCLES - 1]) & (out <= ref[-1])]
    periods = np.diff(judged)
    return {
        "phase_err_deg": phase_err,
        "freq_err_pct": freq_err,
        "lock_start_err_deg": phase[0],
        "first_correction_mv": (after - before) * 1e3,
        "dj_pp_ps": float(np.max(periods) - np.min(periods)) * 1e12,
        "divider_latency_cycles": latency,
        "f_open_lock_mhz": f_lock / 1e6,
    }


def main():
    bench = Bench()
    found = preset(bench)
    fit, currents = fit_oscillator(bench, found)
    settling = settling_run(bench, found, fit)
    step_err = model_agreement(bench, found, fit, settling)
    locked = lock_run(bench, found)

    lines = [measure.format_figure(name, value) for name, value in locked.items()]
    lines += [
        measure.format_figure("step_err_pct", step_err),
        measure.format_figure("settle_us", settling.time * 1e6),
        measure.format_figure("start_err_deg", settling.phases[0]),
        measure.format_figure("vctrl_settled_v", settling.vctrl_settled),
        measure.format_figure("band", found.band),
        measure.format_figure("vctrl_lock_v", found.vlock),
        measure.format_figure("kvco_mhz_per_v", found.slope / 1e6),
        measure.format_figure("dlnf_dlni", core.log_slope(found.freqs[0], found.freqs[1], currents[0], currents[1])),
        measure.format_figure("tuning_delay_ns", fit.tau * 1e9),
    ]
    print("\n".join(lines))


if __name__ == "__main__":
    bench_main(main, "loop bench")
