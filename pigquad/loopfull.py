"""Whole transistor loop: every block on transistors, from a phase error to lock (make loop-full)."""

from pigquad import blocks, measure, pll
from pigquad.spice import Bench, bench_main


def main():
    bench = Bench()
    vdd = bench.vdd
    found = pll.preset(bench)
    band = found.band
    vstart = found.vlock + pll.VCTRL_OFFSET
    f_start = found.frequency(vstart)

    # run 100 reference cycles from the first compare
    release = pll.release_time(f_start, pll.PHASE_START_DEG)
    enable = release + pll.DIVIDER_LATENCY / f_start + 2e-9
    stop = blocks.REF_DELAY + (pll.FIRST_COMPARE + pll.SETTLE_CYCLES) / blocks.F_REF
    deck = pll.loop_deck(bench, vdd, band, vstart, release, enable, stop)
    bench.run("loop", deck)

    time, vectors = measure.read_wrdata(bench.folder / "loop.txt", pll.LOOP_VECTORS)
    ref = measure.rising_edges(time, vectors["ref"], vdd / 2)
    fb = measure.rising_edges(time, vectors["fb"], vdd / 2)
    out = measure.rising_edges(time, vectors["i"], vdd / 2)
    ref = ref[ref > enable]
    fb = fb[fb > enable]
    first = measure.phase_errors_deg(ref, fb[:1], 1.0 / blocks.F_REF)[0]
    phase, freq = measure.lock_figures(ref, fb, out, pll.N_DIV, blocks.F_REF, cycles=pll.HOLD_CYCLES)
    print("\n".join([
        measure.format_figure("phase_err_deg", phase),
        measure.format_figure("freq_err_pct", freq),
        measure.format_figure("start_err_deg", first),
        measure.format_figure("band", band),
        measure.format_figure("vctrl_start_v", vstart),
        measure.format_figure("vctrl_lock_v", float(vectors["vctrl"][-1])),
    ]))


if __name__ == "__main__":
    bench_main(main, "loop-full bench")
