"""Power bench: the whole IP started in lock at N = 16."""

import numpy as np

from pigquad import blocks, measure, pll
from pigquad.spice import Bench, bench_main

CYCLES = 5
AVERAGE_CYCLES = 3


def average_power(time, current, vdd, start, stop):
    """Mean supply power over [start, stop], from the current out of the supply's positive node."""
    if stop <= start:
        raise measure.MeasureError("empty averaging window")
    if time[0] > start or time[-1] < stop:
        raise measure.MeasureError("averaging window lies outside the run")
    inside = (time >= start) & (time <= stop)
    t = np.concatenate([[start], time[inside], [stop]])
    i = np.concatenate([[np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]])
    return -vdd * float(np.trapezoid(i, t)) / (stop - start)


def main():
    bench = Bench()
    found = pll.preset(bench)
    f_lock = pll.N_DIV * blocks.F_REF
    release = pll.release_time(f_lock, 0.0)
    enable = release + pll.DIVIDER_LATENCY / f_lock + 2e-9
    stop = blocks.REF_DELAY + (pll.FIRST_COMPARE + CYCLES) / blocks.F_REF
    deck = pll.loop_deck(bench, bench.vdd, found.band, found.vlock, release, enable, stop)
    bench.run("power", deck)
    time, vectors = measure.read_wrdata(bench.folder / "loop.txt", pll.LOOP_VECTORS)
    ref = measure.rising_edges(time, vectors["ref"], bench.vdd / 2)
    if len(ref) < AVERAGE_CYCLES + 1:
        raise measure.MeasureError("too few reference cycles")
    power = average_power(time, vectors["idd"], bench.vdd, ref[-AVERAGE_CYCLES - 1], ref[-1])
    print(measure.format_figure("p_mw", power * 1e3))


if __name__ == "__main__":
    bench_main(main, "power bench")
