"""Oscillator bench: band ends of ring core, V-to-I and buffers."""

import math

from pigquad import core, measure
from pigquad.spice import Bench, bench_main, progress


def overlap_pct(low, high):
    """Least overlap of adjacent bands, as a share of the narrower band's span.

    low[k] and high[k] are band k's frequencies at the ends of the tuning window.
    """
    if len(low) != len(high) or len(low) < 2:
        raise measure.MeasureError("need the ends of at least two bands")
    worst = math.inf
    for k in range(len(low) - 1):
        span = min(high[k] - low[k], high[k + 1] - low[k + 1])
        if span <= 0:
            raise measure.MeasureError(f"band {k} or {k + 1} does not tune upward")
        worst = min(worst, 100.0 * (high[k] - low[k + 1]) / span)
    return worst


def main():
    bench = Bench()
    vdd = bench.vdd
    for path in bench.folder.glob("*.txt"):
        path.unlink()

    v_low, _, v_high = core.window(vdd)
    deck, runs = core.tuning_deck(bench, vdd, [(band, vctrl) for band in core.BANDS for vctrl in (v_low, v_high)])
    bench.run("osc_tuning", deck)
    table = {}
    for band, vctrl, name in runs:
        table[band, vctrl] = core.run_frequency(bench.folder / name, vdd)
        progress(f"band {band} vctrl {vctrl:.3f} V: {table[band, vctrl] / 1e6:.1f} MHz")

    with open(bench.folder / "tuning.csv", "w") as table_file:
        table_file.write("band,vctrl_v,f_mhz\n")
        for (band, vctrl), value in sorted(table.items()):
            table_file.write(f"{band},{vctrl:.4f},{value / 1e6:.3f}\n")

    low = [table[band, v_low] for band in core.BANDS]
    high = [table[band, v_high] for band in core.BANDS]
    lines = [
        measure.format_figure("f_lo_mhz", min(low) / 1e6),
        measure.format_figure("f_hi_mhz", max(high) / 1e6),
        measure.format_figure("overlap_min_pct", overlap_pct(low, high)),
    ]
    for band in core.BANDS:
        lines += [
            measure.format_figure(f"f_lo_b{band}_mhz", low[band] / 1e6),
            measure.format_figure(f"f_hi_b{band}_mhz", high[band] / 1e6),
        ]
    print("\n".join(lines))


if __name__ == "__main__":
    bench_main(main, "osc bench")
