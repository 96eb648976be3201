"""Ring bench: top band of the drawn core."""

from pigquad import core, measure
from pigquad.spice import Bench, bench_main, progress

# The neighbours' schematics are included from ip/ and not listed as cells of the bench, because
# signoff holds a row on the schematic while any cell of its bench has no layout, and only the core
# is drawn.
NEIGHBOURS = ("ip/pq_vtoi.sp", "ip/pq_cp.sp", "ip/pq_buf.sp")

BAND = core.BANDS[-1]
STEPS = 50
FASTEST = 1.5e9

# The run holds its cycles down to 400 MHz, half the row's minimum, because an extracted core can
# run at 0.45 of its schematic and should still give a figure rather than an error.
SLOWEST = 400e6


def run_times():
    """Stop time and largest step: start-up, then CYCLES + 2 cycles at the slowest frequency."""
    return core.STARTUP + (core.CYCLES + 2) / SLOWEST, 1.0 / (STEPS * FASTEST)


def top_deck(bench, vdd):
    vctrl = core.window(vdd)[-1]
    stop, step = run_times()
    deck = bench.deck_head("PIGQUAD ring core top band", *NEIGHBOURS)
    deck += core.fixture(vdd)
    deck += core.TUNING_PATH
    band_set = "\n".join(core.band_lines(BAND, vdd))
    deck += f"""
.control
set num_threads=1
set numdgt=12
{band_set}
alter vctrl dc = {vctrl:.6f}
tran {step:.4g} {stop:.4g} 0 {step:.4g}
wrdata ring_top.txt v(i)
.endc
.end
"""
    return deck, vctrl


def top_frequency(time, value, vdd):
    """Frequency over the last CYCLES periods of the I pin, all after start-up."""
    edges = measure.rising_edges(time, value, vdd / 2)
    edges = edges[edges >= core.STARTUP]
    if len(edges) < core.CYCLES + 1:
        raise measure.MeasureError(f"only {len(edges)} rising edges after start-up, {core.CYCLES + 1} needed")
    return measure.frequency(edges[-core.CYCLES - 1:])


def main():
    bench = Bench()
    vdd = bench.vdd
    (bench.folder / "ring_top.txt").unlink(missing_ok=True)

    # run the top band at the high end of the window
    deck, vctrl = top_deck(bench, vdd)
    bench.run("ring_top", deck)
    time, vectors = measure.read_wrdata(bench.folder / "ring_top.txt", ["i"])
    frequency = top_frequency(time, vectors["i"], vdd)
    progress(f"band {BAND} vctrl {vctrl:.3f} V: {frequency / 1e6:.1f} MHz")

    print(measure.format_figure("f_top_mhz", frequency / 1e6))


if __name__ == "__main__":
    bench_main(main, "ring bench")
