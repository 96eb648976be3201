"""Ring core fixtures and tuning runs."""

import math

from pigquad import measure
from pigquad.spice import progress

BANDS = range(8)
WINDOW_MARGIN = 0.45          # tuning window is vctrl = 0.45 V .. vdd - 0.45 V
CYCLES = 4
STARTUP = 3e-9

# frequency search on the loaded pins
TOLERANCE = 0.02
RUNS = 5
SHORT = {"startup": 3e-9, "periods": 4, "steps": 50, "least": 2}   # first run, for frequency alone

# band 0 at the window centre, the band step and d ln f / d vctrl, for the first guesses only
BAND_BASE = 420e6
BAND_STEP = 1.14
TUNING_GAIN = 0.26

# itune step for the ring's tuning delay
RING_STEP = 0.04
RING_STEP_TIME = 25e-9
RING_STEP_STOP = 70e-9


def run_times(band):
    """Stop time and largest step for one transient: CYCLES + 2 cycles after start-up down to 0.6 of
    the band's nominal frequency, 50 steps a cycle up to 1.5 of it."""
    nominal = 420e6 * 1.14 ** band
    return STARTUP + (CYCLES + 2) / (0.6 * nominal), 1.0 / (50 * 1.5 * nominal)


def band_sources(band, vdd):
    return [vdd if (band >> bit) & 1 else 0.0 for bit in range(3)]


def band_lines(band, vdd):
    """Control lines that set the band inputs."""
    return [f"alter vb{bit} dc = {level}" for bit, level in enumerate(band_sources(band, vdd))]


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

BUFFERS = """
* buffers: I/Q pins, divider tap and its dummy on Q
Xbufi vdd 0 ip in i ib pq_buf
Xbufq vdd 0 qp qn q qb pq_buf
Xbufd vdd 0 ip in divclk divclkb pq_buf
Xbufm vdd 0 qp qn dumclk dumclkb pq_buf
"""


TUNING_PATH = """
* tuning path, the pump parked as ibcp's load
Vctrl vctrlsrc 0 0.9
Rctrl vctrlsrc vctrl 9k
Xvtoi vdd 0 vctrl itune vmid vcalh vcall 0 0 0 0 0 vdd ibcp pq_vtoi
Xcp vdd 0 0 vdd 0 vdd ibcp 0 0 vctrl pq_cp
"""


def fixture(vdd):
    """Pin loads and static controls shared by the oscillator decks."""
    return CONTROLS + BUFFERS + """
* pin and divider loads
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
        name = f"tune_{index}.txt"
        stop, step = run_times(band)
        control += band_lines(band, vdd)
        control += [f"alter vctrl dc = {vctrl}", f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                    f"wrdata {name} v(i)", "destroy all"]
        runs.append((band, vctrl, name))
    control += [".endc", ".end"]
    return deck + "\n".join(control) + "\n", runs


def step_delay(bench, vdd, band, stimulus, step_time, stop, name, probes=()):
    """Group delay of the ring's frequency behind a step at step_time in the stimulus lines,
    which feed itune or vctrl. Any probes (ngspice vectors) are written to NAME_probes.txt."""
    step = run_times(band)[1]
    probe_line = f"wrdata {name}_probes.txt {' '.join(probes)}" if probes else ""
    deck = bench.deck_head("PIGQUAD oscillator step response")
    deck += fixture(vdd)
    deck += stimulus
    band_set = "\n".join(band_lines(band, vdd))
    deck += f"""
.control
set num_threads=1
set numdgt=12
{band_set}
tran {step:.4g} {stop:.4g} 0 {step:.4g}
wrdata {name}.txt v(i)
{probe_line}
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


def log_slope(f_low, f_high, x_low, x_high):
    """d ln f / d ln x between two points."""
    return math.log(f_high / f_low) / math.log(x_high / x_low)


def band_search(bench, vdd, target):
    """Binary search and one neighbour comparison for the band whose vmid frequency is nearest the
    target, as the controller does; returns the band and the frequencies that were measured."""
    measured = {}

    def frequency_at(band):
        if band not in measured:
            deck, runs = tuning_deck(bench, vdd, [(band, vdd / 2)])
            bench.run(f"band_{band}", deck)
            measured[band] = run_frequency(bench.folder / runs[0][2], vdd)
            progress(f"band {band} at vmid: {measured[band] / 1e6:.1f} MHz")
        return measured[band]

    # find the lowest band at or above the target
    low, high = min(BANDS), max(BANDS)
    while low < high:
        middle = (low + high) // 2
        if frequency_at(middle) < target:
            low = middle + 1
        else:
            high = middle

    # compare with the band below
    candidates = [band for band in (low - 1, low) if band in BANDS]
    return min(candidates, key=lambda band: abs(frequency_at(band) - target)), measured


def ring_delay(bench, vdd, band, itune):
    """Group delay from the ring's itune to its frequency, from a small current step."""
    high = itune * (1 + RING_STEP)
    stimulus = f"""
* itune from a current source with its own compliance
Iitune vdd itune PWL(0 {itune} {RING_STEP_TIME - 50e-12} {itune} {RING_STEP_TIME + 50e-12} {high})
"""
    return step_delay(bench, vdd, band, stimulus, RING_STEP_TIME, RING_STEP_STOP, "ring_step")


def top_fixture(vdd):
    """Ring, tuning path, buffers and their loads as pq_top wires them, with the pins loaded."""
    return CONTROLS + BUFFERS + """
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
""" + ring(vdd) + TUNING_PATH


def target_run_times(target, length):
    """Stop time and step: start-up, then the run's periods at 0.97 of the target."""
    return length["startup"] + length["periods"] / (0.97 * target), 1.0 / (length["steps"] * target)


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
    low, centre, high = window(vdd)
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
