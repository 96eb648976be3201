"""Buffer bench: pin duty at 500 and 800 MHz."""

import math

from pigquad import measure, osc
from pigquad.spice import Bench, bench_main, progress

TARGETS = (500e6, 800e6)
PINS = ("i", "ib", "q", "qb")
TOLERANCE = 0.02
CYCLES = osc.CYCLES
RUNS = 5

# run lengths: a short first run for frequency alone, then runs long enough for duty
# The bias resistors of pq_buf's first inverters settle with about 3 ns time constant after the
# ring's start-up kick. Duty is then off by up to 2.7 % at 3 ns and 0.1 % at 10 ns, so the full
# runs measure only after 10 ns.
SHORT = {"startup": 3e-9, "periods": 4, "steps": 50, "least": 2}
FULL = {"startup": 10e-9, "periods": CYCLES + 1.2, "steps": 100, "least": CYCLES}

# band 0 at the window centre, the band step and d ln f / d vctrl, for the first guesses only
BAND_BASE = 420e6
BAND_STEP = 1.14
TUNING_GAIN = 0.26
BANDS = range(8)


def fixture(vdd):
    """Ring, tuning path, buffers and their loads as pq_top wires them, with the pins loaded."""
    return osc.CONTROLS + """
* buffers: I/Q pins, divider tap and its dummy on Q
Xbufi vdd 0 ip in i ib pq_buf
Xbufq vdd 0 qp qn q qb pq_buf
Xbufd vdd 0 ip in divclk divclkb pq_buf
Xbufm vdd 0 qp qn dumclk dumclkb pq_buf

* divider clock input and its copies
* A copy of pq_div's clock inverter stands in for the divider on divclk, as pq_top's dummies do
* on the other three nets. It gives the same gate load and keeps the run short.
XMdivn divload divclk 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdivp divload divclk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdumn1 dumload1 dumclk 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdump1 dumload1 dumclk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdumn2 dumload2 dumclkb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdump2 dumload2 dumclkb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdumn3 dumload3 divclkb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdump3 dumload3 divclkb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pin loads: pin, I/Q detector input and wire
Cpin_i i 0 40f
Cpin_ib ib 0 40f
Cpin_q q 0 40f
Cpin_qb qb 0 40f

* wire loads as in pq_top
Cw_ip ip 0 4f
Cw_in in 0 4f
Cw_qp qp 0 4f
Cw_qn qn 0 4f
Cw_divclk divclk 0 5f
Cw_divclkb divclkb 0 5f
Cw_dumclk dumclk 0 5f
Cw_dumclkb dumclkb 0 5f
Cw_divload divload 0 2f
Cw_dumload1 dumload1 0 2f
Cw_dumload2 dumload2 0 2f
Cw_dumload3 dumload3 0 2f
Cw_vctrl vctrl 0 5f
Cw_itune itune 0 3f
""" + osc.ring(vdd) + osc.TUNING_PATH


def run_times(target, length):
    """Stop time and step: start-up, then the run's periods at 0.97 of the target."""
    return length["startup"] + length["periods"] / (0.97 * target), 1.0 / (length["steps"] * target)


def run_name(target, attempt):
    return f"buf_{target / 1e6:.0f}_{attempt}.txt"


def tuning_deck(bench, vdd, points, attempt, length):
    """One transient for each (target, band, vctrl) point."""
    deck = bench.deck_head("PIGQUAD buffer duty")
    deck += fixture(vdd)
    control = [".control", "set num_threads=1", "set numdgt=12"]
    for target, band, vctrl in points:
        bits = osc.band_sources(band, vdd)
        stop, step = run_times(target, length)
        control += [f"alter vb0 dc = {bits[0]}", f"alter vb1 dc = {bits[1]}", f"alter vb2 dc = {bits[2]}",
                    f"alter vctrl dc = {vctrl:.6f}", f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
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


def first_point(target, vdd):
    """Band whose nominal centre is nearest the target, at the window centre."""
    band = round(math.log(target / BAND_BASE) / math.log(BAND_STEP))
    return min(max(band, BANDS[0]), BANDS[-1]), vdd / 2


def next_point(history, target, vdd):
    """Band and vctrl for the next run from the (band, vctrl, frequency) runs so far.

    The band is kept while a secant step on vctrl stays inside the tuning window. Otherwise the
    ratio of target to measured frequency picks the band that needs vctrl nearest the centre.
    """
    band, vctrl, f = history[-1]
    low, centre, high = osc.window(vdd)
    error = math.log(target / f)

    # secant slope from the last other run in this band
    slope = TUNING_GAIN
    for other_band, other_vctrl, other_f in reversed(history[:-1]):
        if other_band == band and abs(other_vctrl - vctrl) > 1e-4:
            measured = math.log(f / other_f) / (vctrl - other_vctrl)
            slope = min(max(measured, 0.25 * TUNING_GAIN), 4.0 * TUNING_GAIN)
            break

    step = vctrl + error / slope
    if low <= step <= high:
        return band, step

    shift = round((error - slope * (centre - vctrl)) / math.log(BAND_STEP))
    new_band = min(max(band + shift, BANDS[0]), BANDS[-1])
    new_vctrl = vctrl + (error - (new_band - band) * math.log(BAND_STEP)) / slope
    return new_band, min(max(new_vctrl, low), high)


def within(f, target):
    return abs(f / target - 1.0) <= TOLERANCE


def main():
    bench = Bench()
    vdd = bench.vdd
    for path in bench.folder.glob("buf_*.txt"):
        path.unlink()

    # tune both frequencies side by side, one deck a round
    history = {target: [] for target in TARGETS}
    points = {target: (target,) + first_point(target, vdd) for target in TARGETS}
    final = {}
    for attempt in range(RUNS):
        pending = [points[target] for target in TARGETS if target not in final]
        if not pending:
            break
        length = SHORT if attempt == 0 else FULL
        bench.run(f"buf_round{attempt}", tuning_deck(bench, vdd, pending, attempt, length))
        for target, band, vctrl in pending:
            pins, skew = pin_figures(bench.folder / run_name(target, attempt), vdd, length)
            f = pins["i"][0]
            history[target].append((band, vctrl, f))
            progress(f"{target / 1e6:.0f} MHz target: band {band}, vctrl {vctrl:.4f} V, {f / 1e6:.2f} MHz")
            if length is FULL and within(f, target):
                frequencies = [pins[pin][0] for pin in PINS]
                if max(frequencies) > 1.005 * min(frequencies):
                    raise measure.MeasureError(f"{target / 1e6:.0f} MHz: the pins run at different frequencies")
                final[target] = (band, vctrl, pins, skew)
            elif not within(f, target):
                points[target] = (target,) + next_point(history[target], target, vdd)

    missed = [f"{target / 1e6:.0f} MHz" for target in TARGETS if target not in final]
    if missed:
        raise measure.MeasureError(f"no band and vctrl within {100 * TOLERANCE:.0f} % of {', '.join(missed)} "
                                   f"after {RUNS} runs")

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
