"""Buffer bench: pin duty at 500 and 800 MHz."""

from pigquad import core, measure
from pigquad.spice import Bench, bench_main, progress

TARGETS = (500e6, 800e6)
PINS = ("i", "ib", "q", "qb")
CYCLES = core.CYCLES

# full runs, long enough for duty, after the search's short first run
# The bias resistors of pq_buf's first inverters settle with about 3 ns time constant after the
# ring's start-up kick. Duty is then off by up to 2.7 % at 3 ns and 0.1 % at 10 ns, so the full
# runs measure only after 10 ns.
FULL = {"startup": 10e-9, "periods": CYCLES + 1.2, "steps": 100, "least": CYCLES}


def run_name(target, attempt):
    return f"buf_{target / 1e6:.0f}_{attempt}.txt"


def tuning_deck(bench, vdd, points, attempt, length):
    """One transient for each (target, band, vctrl) point."""
    deck = bench.deck_head("PIGQUAD buffer duty")
    deck += core.top_fixture(vdd)
    control = [".control", "set num_threads=1", "set numdgt=12"]
    for target, band, vctrl in points:
        stop, step = core.target_run_times(target, length)
        control += core.band_lines(band, vdd)
        control += [f"alter vctrl dc = {vctrl:.6f}", f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                    f"wrdata {run_name(target, attempt)} " + " ".join(f"v({pin})" for pin in PINS),
                    "destroy all"]
    control += [".endc", ".end"]
    return deck + "\n".join(control) + "\n"


def pin_figures(path, vdd, length):
    """Frequency, duty and period count of each pin, and the worst out against outb skew."""
    time, vectors = measure.read_wrdata(path, list(PINS))
    start = length["startup"]
    result = {}
    for pin in PINS:
        result[pin] = measure.duty_cycle(time, vectors[pin], vdd / 2, start, CYCLES, length["least"])
    skew = 0.0
    for out, outb in (("i", "ib"), ("q", "qb")):
        for first, second in ((vectors[out], vectors[outb]), (vectors[outb], vectors[out])):
            rise = measure.rising_edges(time, first, vdd / 2)
            fall = measure.falling_edges(time, second, vdd / 2)
            skew = max(skew, measure.pair_skew(rise, fall, start))
    return result, skew


def main():
    bench = Bench()
    vdd = bench.vdd
    for path in bench.folder.glob("buf_*.txt"):
        path.unlink()

    # tune both frequencies side by side, one deck a round
    history = {target: [] for target in TARGETS}
    points = {target: (target,) + core.first_point(target, vdd) for target in TARGETS}
    final = {}
    for attempt in range(core.RUNS):
        pending = [points[target] for target in TARGETS if target not in final]
        if not pending:
            break
        length = core.SHORT if attempt == 0 else FULL
        bench.run(f"buf_round{attempt}", tuning_deck(bench, vdd, pending, attempt, length))
        for target, band, vctrl in pending:
            pins, skew = pin_figures(bench.folder / run_name(target, attempt), vdd, length)
            f = pins["i"][0]
            history[target].append((band, vctrl, f))
            progress(f"{target / 1e6:.0f} MHz target: band {band}, vctrl {vctrl:.4f} V, {f / 1e6:.2f} MHz")
            if length is FULL and core.within(f, target):
                frequencies = [pins[pin][0] for pin in PINS]
                if max(frequencies) > 1.005 * min(frequencies):
                    raise measure.MeasureError(f"{target / 1e6:.0f} MHz: the pins run at different frequencies")
                final[target] = (band, vctrl, pins, skew)
            elif not core.within(f, target):
                points[target] = (target,) + core.next_point(history[target], target, vdd)

    missed = [f"{target / 1e6:.0f} MHz" for target in TARGETS if target not in final]
    if missed:
        raise measure.MeasureError(f"no band and vctrl within {100 * core.TOLERANCE:.0f} % of {', '.join(missed)} "
                                   f"after {core.RUNS} runs")

    # report the worst pin of both frequencies
    lines = []
    worst = 0.0
    for target in TARGETS:
        band, vctrl, pins, skew = final[target]
        mhz = f"{target / 1e6:.0f}"
        for pin in PINS:
            duty = pins[pin][1]
            worst = max(worst, abs(100.0 * duty - 50.0))
            lines.append(measure.format_figure(f"duty_{pin}_{mhz}_pct", 100.0 * duty))
        lines += [
            measure.format_figure(f"f_{mhz}_mhz", pins["i"][0] / 1e6),
            measure.format_figure(f"band_{mhz}", band),
            measure.format_figure(f"vctrl_{mhz}_v", vctrl),
            measure.format_figure(f"skew_{mhz}_ps", skew * 1e12),
        ]
    print("\n".join([measure.format_figure("duty_err_pct", worst)] + lines))


if __name__ == "__main__":
    bench_main(main, "buf bench")
