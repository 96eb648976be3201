"""Oscillator bench: band ends of ring core, V-to-I and buffers."""

import math

from pigquad import measure
from pigquad.spice import Bench, bench_main, progress

BANDS = range(8)
WINDOW_MARGIN = 0.45          # tuning window is vctrl = 0.45 V .. vdd - 0.45 V
CYCLES = 4
STARTUP = 3e-9


def run_times(band):
    """Stop time and largest step for one transient: CYCLES + 2 cycles after start-up down to 0.6 of
    the band's nominal frequency, 50 steps a cycle up to 1.5 of it."""
    nominal = 420e6 * 1.14 ** band
    return STARTUP + (CYCLES + 2) / (0.6 * nominal), 1.0 / (50 * 1.5 * nominal)


def band_sources(band, vdd):
    return [vdd if (band >> bit) & 1 else 0.0 for bit in range(3)]


CONTROLS = """
Vdd vdd 0 {vdd}
Vb0 band0 0 0
Vb1 band1 0 0
Vb2 band2 0 0
Vta trima 0 0
Vtb trimb 0 0
Vhigh high 0 {vdd}
"""


def ring(vdd):
    return f"""
* ring core, trim at mid code 16
Xring vdd 0 itune band0 band1 band2 trima trima trima trima high trimb trimb trimb trimb high ip in qp qn pq_ringcore
.ic v(ip)={vdd} v(in)={vdd - 0.6}
.options method=trap klu
"""


TUNING_PATH = """
* tuning path, the pump parked as ibcp's load
Vctrl vctrlsrc 0 0.9
Rctrl vctrlsrc vctrl 9k
Xvtoi vdd 0 vctrl itune vmid ibcp pq_vtoi
Xcp vdd 0 0 vdd 0 vdd ibcp 0 0 vctrl pq_cp
"""


def fixture(vdd):
    """Pin loads and static controls shared by the oscillator decks."""
    return CONTROLS + """
* buffers: I/Q pins, divider tap and its dummy
Xbufi vdd 0 ip in i ib pq_buf
Xbufq vdd 0 qp qn q qb pq_buf
Xbufd vdd 0 ip in divclk divclkb pq_buf
Xbufm vdd 0 qp qn dumclk dumclkb pq_buf
Cpin_i i 0 35f
Cpin_ib ib 0 35f
Cpin_q q 0 35f
Cpin_qb qb 0 35f
Cdiv divclk 0 15f
Cdivb divclkb 0 15f
Cdum dumclk 0 15f
Cdumb dumclkb 0 15f

* wire loads as in pq_top
Cw_ip ip 0 4f
Cw_in in 0 4f
Cw_qp qp 0 4f
Cw_qn qn 0 4f
Cw_itune itune 0 3f
""" + ring(vdd)


def window(vdd):
    return [WINDOW_MARGIN, vdd / 2, vdd - WINDOW_MARGIN]


def tuning_deck(bench, vdd, points):
    """Ring driven by pq_vtoi at each (band, vctrl) point."""
    deck = bench.deck_head("PIGQUAD oscillator tuning curves")
    deck += fixture(vdd)
    deck += TUNING_PATH
    control = [".control", "set num_threads=1", "set numdgt=12"]
    runs = []
    for index, (band, vctrl) in enumerate(points):
        bits = band_sources(band, vdd)
        name = f"tune_{index}.txt"
        stop, step = run_times(band)
        control += [f"alter vb0 dc = {bits[0]}", f"alter vb1 dc = {bits[1]}", f"alter vb2 dc = {bits[2]}",
                    f"alter vctrl dc = {vctrl}", f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                    f"wrdata {name} v(i)", "destroy all"]
        runs.append((band, vctrl, name))
    control += [".endc", ".end"]
    return deck + "\n".join(control) + "\n", runs


def step_delay(bench, vdd, band, stimulus, step_time, stop, name):
    """Group delay of the ring's frequency behind a step at step_time in the stimulus lines,
    which feed itune or vctrl."""
    bits = band_sources(band, vdd)
    step = run_times(band)[1]
    deck = bench.deck_head("PIGQUAD oscillator step response")
    deck += fixture(vdd)
    deck += stimulus
    deck += f"""
.control
set num_threads=1
set numdgt=12
alter vb0 dc = {bits[0]}
alter vb1 dc = {bits[1]}
alter vb2 dc = {bits[2]}
tran {step:.4g} {stop:.4g} 0 {step:.4g}
wrdata {name}.txt v(i)
.endc
.end
"""
    bench.run(name, deck)
    time, vectors = measure.read_wrdata(bench.folder / f"{name}.txt", ["i"])
    edges = measure.rising_edges(time, vectors["i"], vdd / 2)
    return measure.group_delay(edges, step_time, (step_time - 13e-9, step_time), (step_time + 25e-9, stop))


def run_frequency(path, vdd):
    """Output frequency from the last CYCLES rising edges of the I pin."""
    time, vectors = measure.read_wrdata(path, ["i"])
    edges = measure.rising_edges(time, vectors["i"], vdd / 2)
    if len(edges) < CYCLES + 2:
        raise measure.MeasureError(f"{path}: only {len(edges)} edges, the ring did not run")
    return measure.frequency(edges[-CYCLES - 1:])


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


def log_slope(f_low, f_high, x_low, x_high):
    """d ln f / d ln x between two points."""
    return math.log(f_high / f_low) / math.log(x_high / x_low)


def main():
    bench = Bench()
    vdd = bench.vdd
    for path in bench.folder.glob("*.txt"):
        path.unlink()

    v_low, _, v_high = window(vdd)
    deck, runs = tuning_deck(bench, vdd, [(band, vctrl) for band in BANDS for vctrl in (v_low, v_high)])
    bench.run("osc_tuning", deck)
    table = {}
    for band, vctrl, name in runs:
        table[band, vctrl] = run_frequency(bench.folder / name, vdd)
        progress(f"band {band} vctrl {vctrl:.3f} V: {table[band, vctrl] / 1e6:.1f} MHz")

    with open(bench.folder / "tuning.csv", "w") as table_file:
        table_file.write("band,vctrl_v,f_mhz\n")
        for (band, vctrl), value in sorted(table.items()):
            table_file.write(f"{band},{vctrl:.4f},{value / 1e6:.3f}\n")

    low = [table[band, v_low] for band in BANDS]
    high = [table[band, v_high] for band in BANDS]
    lines = [
        measure.format_figure("f_lo_mhz", min(low) / 1e6),
        measure.format_figure("f_hi_mhz", max(high) / 1e6),
        measure.format_figure("overlap_min_pct", overlap_pct(low, high)),
    ]
    for band in BANDS:
        lines += [
            measure.format_figure(f"f_lo_b{band}_mhz", low[band] / 1e6),
            measure.format_figure(f"f_hi_b{band}_mhz", high[band] / 1e6),
        ]
    print("\n".join(lines))


if __name__ == "__main__":
    bench_main(main, "osc bench")
