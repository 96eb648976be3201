"""Oscillator phase noise by source."""

import math
import re
import time

import numpy as np

from pigquad import core, measure, phasenoise
from pigquad.spice import Bench, bench_main, progress

TARGET = 800e6
SEARCH_BANDS = (6, 7)
REPORT_FREQS = np.logspace(4, math.log10(25e6), 35)


def operating_point(bench):
    """Band whose mid-window frequency is nearest TARGET, and the vctrl that reaches it there."""
    volts = core.window(bench.vdd)
    deck, runs = core.tuning_deck(bench, bench.vdd, [(band, vctrl) for band in SEARCH_BANDS for vctrl in volts])
    bench.run("isf_tuning", deck)
    table = {}
    for band, vctrl, name in runs:
        table.setdefault(band, []).append(core.run_frequency(bench.folder / name, bench.vdd))
        progress(f"band {band} vctrl {vctrl:.3f} V: {table[band][-1] / 1e6:.1f} MHz")
    band = min(SEARCH_BANDS, key=lambda key: abs(table[key][1] - TARGET))
    if not table[band][0] <= TARGET <= table[band][2]:
        raise measure.MeasureError(f"band {band} does not reach {TARGET / 1e6:.0f} MHz inside the window")
    curve = np.polyfit(volts, table[band], 2)
    roots = [root.real for root in np.roots(curve - np.array([0, 0, TARGET]))
             if abs(root.imag) < 1e-12 and volts[0] <= root.real <= volts[2]]
    if len(roots) != 1:
        raise measure.MeasureError(f"band {band}: no single vctrl for {TARGET / 1e6:.0f} MHz in the window")
    return band, roots[0]


def main():
    bench = Bench()
    started = time.monotonic()
    band, vctrl = operating_point(bench)
    progress(f"operating point: band {band}, vctrl {vctrl:.4f} V")
    sources, details = phasenoise.measure_oscillator(bench, band, vctrl, REPORT_FREQS)

    lines = [measure.format_figure("band", band), measure.format_figure("vctrl_v", vctrl),
             measure.format_figure("f_mhz", details["frequency"] / 1e6)]
    for key in ("isf_rms", "isf_mean", "tail_isf_rms", "tail_isf_mean"):
        lines.append(measure.format_figure(f"{key}_rad_per_fc", details[key] * 1e-15))
    for node, value in details["sensitivity"].items():
        lines.append(measure.format_figure(f"dfdv_{node}_ghz_per_v", value / 1e9))
    total = np.zeros(len(REPORT_FREQS))
    for name, (_, s_phi) in sources.items():
        total += s_phi
        key = re.sub(r"\W+", "_", name).strip("_").lower()
        for label, frequency in (("100k", 1e5), ("1m", 1e6)):
            level = phasenoise.level_dbc(REPORT_FREQS, s_phi, frequency)
            lines.append(measure.format_figure(f"l_{key}_{label}_dbc", level))
    for label, frequency in (("100k", 1e5), ("1m", 1e6)):
        level = phasenoise.level_dbc(REPORT_FREQS, total, frequency)
        lines.append(measure.format_figure(f"l_total_{label}_dbc", level))
    with open(bench.folder / "isf_spectra.csv", "w") as table:
        names = list(sources)
        table.write("f_hz," + ",".join(f'"{name}"' for name in names) + "\n")
        for index, frequency in enumerate(REPORT_FREQS):
            table.write(f"{frequency:.6g}," + ",".join(f"{sources[name][1][index]:.6e}" for name in names) + "\n")
    lines.append(measure.format_figure("noise_minutes", details["minutes"]))
    lines.append(measure.format_figure("minutes", (time.monotonic() - started) / 60))
    print("\n".join(lines))


if __name__ == "__main__":
    bench_main(main, "isf bench")
