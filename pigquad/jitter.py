"""Jitter bench: random jitter at 800 MHz by source, through the loop."""

import concurrent.futures
import csv
import math
import re
import resource
import time
from dataclasses import dataclass, replace

import numpy as np

from pigquad import blocks, bwcal, core, cosim, measure, phasenoise, pll
from pigquad.spice import ROOT, Bench, SimulationError, bench_main, progress, read_subcircuits

N_DIV = pll.N_DIV
F_REF = blocks.F_REF
F_OUT = N_DIV * F_REF
ICP_SPAN = 0.02                       # pump currents swept this far either side of the lock voltage
SOURCE_POINTS_PER_DECADE = 10         # analysis frequencies of the oscillator's and the blocks' noise runs
PLOT_POINTS = 121
NOISE_START_HZ = 10e3
BAND_STOP_HZ = 25e6
PUMP_NOISE_STOP_HZ = 2 * F_REF        # the gated pump folds its noise at f_ref and above
EDGE_NOISE_STOP_HZ = 100e9            # past every stage's own pole, so the folded variance is whole
EDGE_PERIOD = 4e-9
EDGE_STEP = 2e-12
TRIP_STEP = 0.001
WIDTH_STEP = 5e-12
OSCILLATOR_GROUPS = ("ring", "common bias")
LISTED_DEVICES = 6

# second split at the plan's bandwidth, by pump current alone
PLAN_BANDWIDTH_HZ = 2.55e6
PLAN_SUFFIX = "_2p55"
ICP_SEARCH_SPAN = 16.0                # the search looks this far either side of the measured Icp
ICP_SEARCH_STEPS = 60
BANDWIDTH_TOLERANCE = 1e-4

VTOI_SOURCE = "pq_vtoi and vmid"
PUMP_SOURCE = "pq_cp"
RESISTOR_SOURCE = "pq_lf resistor"

# Output stages whose edges set the detector's timing, with the nets they drive in pq_top and how
# many of their edges a reference cycle counts. Both edges of up and of dn set the pump's charge.
# pq_top has no reference buffer of its own (ref drives pq_pfd's flip-flops directly).
EDGE_STAGES = {
    "pq_pfd output stages": ("pq_pfd_half", "xdrv_t3_p", "xdrv_t3_n", "up", ("rise", "fall", "rise", "fall")),
    "pq_div output stage": ("pq_count", "xmp3b", "xmn3b", "fb", ("rise",)),
}

# The plan's shares at about 2.55 MHz (architecture, "Shares"), in ps, each with the bench's
# sources that it holds. Every source must fall in exactly one share.
PLAN_SHARES = {
    "ring": (10.0, (phasenoise.SWITCHING, phasenoise.TAILS)),
    "pq_vtoi": (3.3, (VTOI_SOURCE,)),
    "tune master": (3.0, (phasenoise.TUNE_MASTER,)),
    "replica half-cell": (3.0, (phasenoise.REPLICA,)),
    "replica amplifier, static line and swing reference": (
        2.3, (phasenoise.AMPLIFIER, phasenoise.STATIC, phasenoise.SWING)),
    "pump and filter resistor": (1.5, (PUMP_SOURCE, RESISTOR_SOURCE)),
    "detector, divider and reference": (0.5, tuple(EDGE_STAGES)),
}
PLAN_TOTAL_PS = 11.7
PLAN_FIGURES = {
    "ring": "ring",
    "pq_vtoi": "vtoi",
    "tune master": "tune_master",
    "replica half-cell": "replica_half_cell",
    "replica amplifier, static line and swing reference": "bias_lines",
    "pump and filter resistor": "pump_filter",
    "detector, divider and reference": "detector_divider_reference",
}


@dataclass
class OperatingPoint:
    """Band, lock voltage and the oscillator's gains at N_DIV on the corner's own transistors."""
    band: int
    vlock: float
    kvco: float
    kvci: float
    itune: float
    code: int


def tuning_point(bench):
    """Band search at vmid, two tuning points about the lock estimate, and itune at each, with no
    pump code yet."""
    vdd = bench.vdd
    found = pll.core_lock_voltage(bench, F_OUT, "tune")
    band = found.band
    volts, freqs, vlock, kvco = found.volts, found.freqs, found.vlock, found.slope

    # itune at the tuning points and at lock
    currents = blocks.itune_points(bench, vdd, volts + [vlock])
    kvci = (freqs[1] - freqs[0]) / (currents[1] - currents[0])
    if not kvci > 0:
        raise measure.MeasureError(f"itune does not rise with vctrl: {currents}")
    progress(f"operating point: band {band}, {freqs[0] / 1e6:.2f} MHz at {volts[0]:.3f} V, "
             f"{freqs[1] / 1e6:.2f} MHz at {volts[1]:.3f} V, lock at {vlock:.3f} V, itune {currents[2] * 1e6:.2f} uA, "
             f"Kvco {kvco / 1e6:.1f} MHz/V, Kvci {kvci / 1e12:.3f} MHz/uA")
    return OperatingPoint(band, vlock, kvco, kvci, currents[2], None)


def operating_point(bench):
    """The tuning point with the pump code that the calibration gives there."""
    point = tuning_point(bench)
    return replace(point, code=calibrated_code(bench, point.band))


def stepped(step, function, *args):
    """function(*args), its wall time logged as a step."""
    with phasenoise.timed(step):
        return function(*args)


def calibrated_code(bench, band):
    """The pump code that pq_ctrl's calibration gives at N_DIV in a band.

    Band 4's frequency at the three levels held on C1 through pq_hold gives the start-up counts at
    N = 13 (the reset value), and the band's frequency at the vmid level gives its band-search
    count, both without edge phase, as bwcal counts them.
    """
    vdd = bench.vdd
    held = blocks.hold_levels(bench, vdd)
    levels = [held[level][0] for level in ("mid", "high", "low")]
    deck, runs = core.tuning_deck(bench, vdd, [(4, volt) for volt in levels] + [(band, levels[0])])
    bench.run("calibration", deck)
    f_mid, f_high, f_low, f_band = [core.run_frequency(bench.folder / run, vdd) for _, _, run in runs]
    law = bwcal.Law(*bwcal.level_counts(f_mid, f_high, f_low, cosim.N_RESET, F_REF))
    code, failed = bwcal.pump_code(law, bwcal.band_count(f_band, N_DIV, F_REF), band)
    progress(f"calibration: band 4 at {f_low / 1e6:.2f}, {f_mid / 1e6:.2f} and {f_high / 1e6:.2f} MHz "
             f"at {levels[2]:.4f}, {levels[0]:.4f} and {levels[1]:.4f} V, band {band} at {f_band / 1e6:.2f} MHz, "
             f"code {code}" + (", bw_fail" if failed else ""))
    if failed:
        raise measure.MeasureError(f"the calibration fails at this corner (code {code})")
    return code


def loop_runs(pool, bench, band, vlock, code):
    """Futures of the loop's block runs, each in a folder of its own: the DC sweep about vlock at the
    pump code that the future code gives, the filter, the pump delay and the tuning path's delay."""
    vdd = bench.vdd
    volts = [vlock - ICP_SPAN, vlock, vlock + ICP_SPAN]
    worker = phasenoise.worker
    return [pool.submit(lambda: stepped("DC sweep", blocks.dc_sweep, worker(bench, "dc_sweep"), vdd, volts,
                                        code.result())),
            pool.submit(stepped, "filter", blocks.filter_values, worker(bench, "filter")),
            pool.submit(stepped, "pump delay", blocks.pump_delay, worker(bench, "pump_delay")),
            pool.submit(stepped, "tuning path delay", blocks.path_delay, worker(bench, "path_step"), vdd, band, vlock)]


def loop_from(loop_model, point, sweep, values, delay, tau):
    """model/loop.py's loop at N_DIV from the loop's block runs."""
    _, up, down = sweep
    r, c1, c2 = values
    loop = loop_model.Loop(icp=0.5 * float(up[1] + down[1]), r=r, c1=c1, c2=c2, kvco=point.kvco, n=N_DIV,
                           f_ref=F_REF, pole_hz=1.0 / (2 * math.pi * tau), delay=delay)
    progress(f"loop: Icp {loop.icp * 1e6:.2f} uA, filter {r / 1e3:.3f} kohm {c1 * 1e12:.2f} pF {c2 * 1e12:.3f} pF, "
             f"tuning pole {loop.pole_hz / 1e6:.1f} MHz, pump delay {delay * 1e12:.0f} ps, "
             f"bandwidth {loop_model.bandwidth_hz(loop) / 1e6:.2f} MHz, pm {loop_model.phase_margin_deg(loop):.1f} deg")
    return loop


def loop_at(bench, point, loop_model):
    """model/loop.py's loop at N_DIV from the block runs at this corner, run side by side."""
    code = concurrent.futures.Future()
    code.set_result(point.code)
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        runs = loop_runs(pool, bench, point.band, point.vlock, code)
    return loop_from(loop_model, point, *[run.result() for run in runs])


def source_freqs():
    """Log-spaced analysis points from 10 kHz to 25 MHz, both ends included."""
    decades = math.log10(BAND_STOP_HZ / NOISE_START_HZ)
    count = int(math.ceil(decades * SOURCE_POINTS_PER_DECADE)) + 1
    return np.logspace(math.log10(NOISE_START_HZ), math.log10(BAND_STOP_HZ), count)


def oscillator_sources(noise_model, found, freqs):
    """Check what phasenoise.oscillator_noise returned and make each entry a source."""
    if not isinstance(found, dict) or not found:
        raise measure.MeasureError("the oscillator's noise came back empty")
    sources = []
    for name, entry in found.items():
        try:
            group, s_phi = entry
        except (TypeError, ValueError) as error:
            raise measure.MeasureError(f"oscillator source {name!r}: not a (group, spectrum) pair") from error
        s_phi = np.asarray(s_phi, dtype=float)
        if group not in OSCILLATOR_GROUPS:
            raise measure.MeasureError(f"oscillator source {name!r}: group {group!r} is neither ring nor common bias")
        if s_phi.shape != np.shape(freqs) or not np.all(np.isfinite(s_phi)) or np.any(s_phi < 0):
            raise measure.MeasureError(f"oscillator source {name!r}: spectrum is not {len(freqs)} finite, "
                                       f"non-negative values")
        sources.append(noise_model.Source(str(name), group, "oscillator", np.asarray(freqs, dtype=float), s_phi))
    return sources


def vtoi_source(noise_model, freqs, current_noise, kvci):
    """pq_vtoi's itune noise as open-loop phase noise, S_phi = (Kvci i_n / f)^2."""
    freqs = np.asarray(freqs, dtype=float)
    s_phi = (kvci * np.asarray(current_noise, dtype=float) / freqs) ** 2
    return noise_model.Source(VTOI_SOURCE, "common bias", "oscillator", freqs, s_phi)


def noise_lines(output, source, stop, path, analysis=1):
    """One .noise from 10 kHz with its output spectrum written to path; analysis counts from 1."""
    return [f"noise v({output}) {source} dec {SOURCE_POINTS_PER_DECADE} {NOISE_START_HZ} {stop}",
            f"setplot noise{2 * analysis - 1}", f"wrdata {path} onoise_spectrum"]


def biased_pump(bench, refok, code):
    """pq_cp biased by pq_vtoi at a pump code as in pq_top, its output on vctrl, with the ring's
    master on itune."""
    return [f"Xvtoi vdd 0 vctrl itune vmid vcalh vcall {blocks.icp_pins(code)} ibcp pq_vtoi",
            f"Xcp vdd 0 up upb dn dnb ibcp en {refok} vctrl pq_cp",
            "Vsense itune itune_m 0",
            blocks.ring_master(bench, "itune_m")]


def pump_noise_deck(bench, vctrl, code):
    """.noise of the pump's output current into a held vctrl with both up and down on."""
    lines = [bench.deck_head("PIGQUAD pump output noise in lock"),
             "Vdd vdd 0 {vdd}",
             f"Vctrl vctrl 0 dc {vctrl} ac 1",
             "Vup up 0 {vdd}", "Vupb upb 0 0", "Vdn dn 0 {vdd}", "Vdnb dnb 0 0", "Ven en 0 {vdd}"]
    lines += biased_pump(bench, "en", code)
    lines += ["* read the current into vctrl as a voltage",
              "Hsense noise_out 0 Vctrl 1",
              ".control", "set num_threads=1", "set numdgt=12", "op"]
    lines += noise_lines("noise_out", "Vctrl", PUMP_NOISE_STOP_HZ, "pump_noise.txt")
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def pump_noise(bench, vctrl, code):
    """The pump's output noise current (A^2/Hz) while it conducts, at vctrl."""
    path = bench.folder / "pump_noise.txt"
    bench.run("pump_noise", pump_noise_deck(bench, vctrl, code))
    freqs, vectors = measure.read_wrdata(path, ["i"])
    if np.any(vectors["i"] < 0):
        raise measure.MeasureError(f"{path}: negative noise density")
    return freqs, vectors["i"] ** 2


def pulse_widths(time, up, dn, vdd, period):
    """Widths of the up and dn pulses that follow the second rising edge of up, at vdd / 2."""
    widths = []
    for name, wave in (("up", up), ("dn", dn)):
        rises = measure.rising_edges(time, wave, vdd / 2)
        falls = measure.falling_edges(time, wave, vdd / 2)
        if len(rises) < 2:
            raise measure.MeasureError(f"{name}: fewer than two pulses")
        after = falls[falls > rises[1]]
        if len(after) == 0 or after[0] - rises[1] > period / 2:
            raise measure.MeasureError(f"{name}: the second pulse does not end within half a period")
        widths.append(float(after[0] - rises[1]))
    return widths


def pump_duty(bench, vctrl, code):
    """Share of the reference period in which the pump conducts in lock, at vctrl.

    ref and fb are the same net, so the detector sees equal edges and both outputs carry the reset
    pulse, the pump's whole conduction in lock. The wider of up and dn is taken.
    """
    period = 1.0 / F_REF
    lines = [bench.deck_head("PIGQUAD detector pulses at zero phase error"),
             "Vdd vdd 0 {vdd}",
             blocks.reference(blocks.REF_DELAY),
             f"Vctrl vctrl 0 {vctrl}",
             "Ven en 0 {vdd}",
             "Xpfd vdd 0 ref ref up upb dn dnb lockwin refok pq_pfd"]
    lines += biased_pump(bench, "refok", code)
    lines += [".options method=trap klu", ".control", "set num_threads=1", "set numdgt=12",
              f"tran {WIDTH_STEP} {blocks.REF_DELAY + 2.5 * period} 0 {WIDTH_STEP}",
              "wrdata pulses.txt v(up) v(dn)", ".endc", ".end"]
    bench.run("pulses", "\n".join(lines) + "\n")
    time, vectors = measure.read_wrdata(bench.folder / "pulses.txt", ["up", "dn"])
    widths = pulse_widths(time, vectors["up"], vectors["dn"], bench.vdd, period)
    progress(f"detector pulses at zero error: up {widths[0] * 1e12:.1f} ps, dn {widths[1] * 1e12:.1f} ps")
    return conduction_share(widths, period)


def conduction_share(widths, period):
    """The wider pulse as a share of the period."""
    if len(widths) == 0 or min(widths) <= 0 or max(widths) >= period:
        raise measure.MeasureError(f"pulse widths {widths} do not fit a period of {period * 1e9:.1f} ns")
    return max(widths) / period


def pump_sources(noise_model, loop, temp, noise, duty):
    """The pump's gated output noise, from its noise while on and its duty, and the filter
    resistor's thermal noise."""
    freqs, density = noise
    resistor = np.full(2, noise_model.resistor_noise(loop.r, temp))
    progress(f"pump noise at 1 MHz {math.sqrt(np.interp(1e6, freqs, density)) * 1e12:.2f} pA/rtHz while on, "
             f"duty {100 * duty:.2f} %, filter resistor {math.sqrt(resistor[0]) * 1e9:.2f} nV/rtHz")
    gated = noise_model.gated_noise(freqs, density, duty, F_REF)
    return [
        noise_model.Source(PUMP_SOURCE, "pump and filter resistor", "pump", freqs, gated),
        noise_model.Source(RESISTOR_SOURCE, "pump and filter resistor", "resistor",
                           np.array([NOISE_START_HZ, BAND_STOP_HZ]), resistor),
    ]


def is_mos(fields):
    return len(fields) > 5 and fields[0].startswith("x") and re.match(r"sky130_fd_pr__[np]fet_", fields[5])


def net_loads(subcircuits, subcircuit, net):
    """Gates and capacitors on a net, through every instance it enters below subcircuit."""
    if subcircuit not in subcircuits:
        raise SimulationError(f"subcircuit {subcircuit} is not in the netlists")
    gates, caps = [], 0.0
    for fields in subcircuits[subcircuit][1]:
        if is_mos(fields):
            if fields[2] == net:
                gates.append((fields[5], [field for field in fields[6:] if "=" in field]))
        elif fields[0].startswith("c") and net in fields[1:3] and len(fields) > 3:
            caps += spice_value(fields[3])
        elif fields[0].startswith("x"):
            nodes = [field for field in fields[1:] if "=" not in field]
            child = nodes[-1]
            if child in subcircuits:
                ports = subcircuits[child][0]
                for port, node in zip(ports, nodes[:-1]):
                    if node == net:
                        more_gates, more_caps = net_loads(subcircuits, child, port)
                        gates += more_gates
                        caps += more_caps
    return gates, caps


def spice_value(text):
    match = re.fullmatch(r"([-+0-9.e]+)(meg|[fpnumk])?", text.lower())
    if not match:
        raise SimulationError(f"cannot read the value {text}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, None: 1.0}
    return float(match.group(1)) * scale[match.group(2)]


def stage_lines(subcircuits, name, prefix, edges):
    """One output stage and the loads on the net it drives in pq_top, as top-level lines.

    The stage is a copy of its two devices from the netlist, loaded by the real gates on its net
    with their sources and bulks on their rails. For edges, its input is driven through a second
    copy from a pulse with 100 ps edges behind 50 ohm. Otherwise a DC source sets its input.
    """
    subcircuit, pfet, nfet, net, _ = EDGE_STAGES[name]
    devices = {}
    for fields in subcircuits.get(subcircuit, ([], []))[1]:
        if is_mos(fields) and fields[0] in (pfet, nfet):
            devices[fields[0]] = (fields[5], [field for field in fields[6:] if "=" in field])
    if set(devices) != {pfet, nfet}:
        raise SimulationError(f"{subcircuit}: output stage {pfet}, {nfet} not found")
    gates, caps = net_loads(subcircuits, "pq_top", net)
    if not gates:
        raise SimulationError(f"pq_top: no gates on {net}")
    inp, out = f"{prefix}_in", f"{prefix}_out"

    def inverter(label, source, sink):
        p_model, p_params = devices[pfet]
        n_model, n_params = devices[nfet]
        return [f"X{label}p {sink} {source} vdd vdd {p_model} {' '.join(p_params)}",
                f"X{label}n {sink} {source} 0 0 {n_model} {' '.join(n_params)}"]

    lines = [f"* {name}: copy of {subcircuit} {pfet} and {nfet}, loaded as {net} in pq_top"]
    if edges:
        lines += [f"V{prefix}src {prefix}_src 0 PULSE(0 {{vdd}} {EDGE_PERIOD / 4} 100p 100p "
                  f"{EDGE_PERIOD / 2 - 100e-12} {EDGE_PERIOD})",
                  f"R{prefix}src {prefix}_src {prefix}_drive 50"]
        lines += inverter(f"{prefix}_pre", f"{prefix}_drive", inp)
    else:
        lines.append(f"V{prefix}src {inp} 0 dc 0 ac 1")
    lines += inverter(f"{prefix}_stage", inp, out)
    for index, (model, params) in enumerate(gates):
        rail = "vdd" if "pfet" in model else "0"
        lines.append(f"X{prefix}_load{index} {rail} {out} {rail} {rail} {model} {' '.join(params)}")
    lines.append(f"C{prefix}_wire {out} 0 {caps:.6g}")
    return lines


def edge_slews(time, value, vdd):
    """dv/dt at vdd / 2 of the last rising and the last falling edge, V/s."""
    slopes = np.gradient(value, time)
    found = {}
    for edge, edges in (("rise", measure.rising_edges(time, value, vdd / 2)),
                        ("fall", measure.falling_edges(time, value, vdd / 2))):
        if len(edges) == 0:
            raise measure.MeasureError(f"no {edge} edge through {vdd / 2:.2f} V")
        found[edge] = abs(float(np.interp(edges[-1], time, slopes)))
        if not found[edge] > 0:
            raise measure.MeasureError(f"the {edge} edge has no slope")
    return found


def trip_point(volts, out, vdd):
    """Input at which the stage's output crosses vdd / 2 in a DC sweep."""
    falls = measure.falling_edges(volts, out, vdd / 2)
    if len(falls) != 1:
        raise measure.MeasureError(f"the stage's output crosses {vdd / 2:.2f} V {len(falls)} times, not once")
    return float(falls[0])


def edge_sources(noise_model, bench, grid):
    """Timing noise of the detector's and divider's output stages, as phase at the detector's input."""
    vdd = bench.vdd
    subcircuits = read_subcircuits(bench.netlist.read_text(), (ROOT / "ip" / "pq_top.sp").read_text())
    edge_prefixes = {name: f"e{index}" for index, name in enumerate(EDGE_STAGES)}
    bias_prefixes = {name: f"b{index}" for index, name in enumerate(EDGE_STAGES)}
    bias_body = ["Vdd vdd 0 {vdd}"]
    for name, prefix in bias_prefixes.items():
        bias_body += stage_lines(subcircuits, name, prefix, edges=False)

    # edges behind a driver copy, and each biased copy's DC transfer
    lines = [bench.deck_head("PIGQUAD detector and divider edges")] + bias_body
    for name, prefix in edge_prefixes.items():
        lines += stage_lines(subcircuits, name, prefix, edges=True)
    lines += [".options method=trap", ".control", "set num_threads=1", "set numdgt=12",
              f"tran {EDGE_STEP} {2 * EDGE_PERIOD} 0 {EDGE_STEP}",
              "wrdata edges.txt " + " ".join(f"v({prefix}_out)" for prefix in edge_prefixes.values())]
    for prefix in bias_prefixes.values():
        lines += [f"dc V{prefix}src 0 {vdd} {TRIP_STEP}", f"wrdata trip_{prefix}.txt v({prefix}_out)"]
    bench.run("edges", "\n".join(lines + [".endc", ".end"]) + "\n")
    time, waves = measure.read_wrdata(bench.folder / "edges.txt", list(edge_prefixes.values()))
    trips, slews = {}, {}
    for name in EDGE_STAGES:
        volts, trip = measure.read_wrdata(bench.folder / f"trip_{bias_prefixes[name]}.txt", ["out"])
        trips[name] = trip_point(volts, trip["out"], vdd)
        slews[name] = edge_slews(time, waves[edge_prefixes[name]], vdd)

    # noise of each stage with its input at the switching point
    lines = [bench.deck_head("PIGQUAD detector and divider noise at the switching point")] + bias_body
    lines += [".control", "set num_threads=1", "set numdgt=12"]
    for index, (name, prefix) in enumerate(bias_prefixes.items()):
        lines.append(f"alter V{prefix}src dc = {trips[name]:.6f}")
        lines += noise_lines(f"{prefix}_out", f"V{prefix}src", EDGE_NOISE_STOP_HZ, f"edge_noise_{prefix}.txt", index + 1)
    bench.run("edge_noise", "\n".join(lines + [".endc", ".end"]) + "\n")

    sources = []
    for name, prefix in bias_prefixes.items():
        freqs, vectors = measure.read_wrdata(bench.folder / f"edge_noise_{prefix}.txt", ["v"])
        density = vectors["v"] ** 2
        edges = EDGE_STAGES[name][4]
        timing = noise_model.edge_timing_noise(freqs, density, [slews[name][edge] for edge in edges], F_REF, grid)
        progress(f"{name}: trip {trips[name]:.3f} V, slew {slews[name]['rise'] / 1e9:.2f} V/ns rising and "
                 f"{slews[name]['fall'] / 1e9:.2f} V/ns falling, {math.sqrt(np.interp(1e6, freqs, density)) * 1e9:.2f} "
                 f"nV/rtHz at 1 MHz, {len(edges)} edges a cycle, "
                 f"{math.sqrt(np.interp(1e6, grid, timing)) * 1e18:.3g} as/rtHz at 1 MHz")
        sources.append(noise_model.Source(name, "detector, divider and reference buffer", "reference",
                                          grid, (2 * math.pi * F_REF) ** 2 * timing))
    return sources


def figure_name(name):
    slug = re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_")
    if not slug:
        raise measure.MeasureError(f"source {name!r} gives no figure name")
    return f"src_{slug}_ps"


GROUP_FIGURES = {
    "ring": "share_ring_ps",
    "common bias": "share_common_bias_ps",
    "pump and filter resistor": "share_pump_filter_ps",
    "detector, divider and reference buffer": "share_detector_divider_reference_ps",
}


def combine(noise_model, sources, loop, grid, f_out=F_OUT):
    """Each source shaped by the loop and integrated over grid; the budget and the spectra."""
    budget = noise_model.Budget()
    spectra = {}
    for source in sources:
        before, after = source.output(loop, grid)
        budget.add(source.name, source.group, noise_model.rms_jitter_ps(grid, after, f_out))
        spectra[source.name] = (source.group, before, after)
    names = [figure_name(name) for name in budget.shares]
    if len(set(names)) != len(names):
        raise measure.MeasureError(f"two sources share a figure name: {names}")
    return budget, spectra


def suffixed(name, suffix):
    """A figure name in ps with suffix put before its unit."""
    if not name.endswith("_ps"):
        raise measure.MeasureError(f"{name} is not a figure in ps")
    return name[:-3] + suffix + "_ps"


def figure_lines(budget, suffix=""):
    lines = [measure.format_figure(suffixed("rj_ps", suffix), budget.total_ps())]
    lines += [measure.format_figure(suffixed(GROUP_FIGURES[group], suffix), ps) for group, ps in budget.group_ps().items()]
    lines += [measure.format_figure(suffixed(figure_name(name), suffix), ps) for name, ps in budget.shares.items()]
    return lines


def pump_for_bandwidth(loop_model, loop, target=PLAN_BANDWIDTH_HZ):
    """The loop with only its pump current changed so that its bandwidth is target.

    Bisects on log Icp within ICP_SEARCH_SPAN of the measured current, a fixed number of steps.
    """
    def bandwidth(icp):
        try:
            return loop_model.bandwidth_hz(replace(loop, icp=icp))
        except ValueError as error:
            raise measure.MeasureError(f"no bandwidth at Icp {icp * 1e6:.3g} uA: {error}") from error

    low, high = math.log(loop.icp / ICP_SEARCH_SPAN), math.log(loop.icp * ICP_SEARCH_SPAN)
    if not bandwidth(math.exp(low)) < target < bandwidth(math.exp(high)):
        raise measure.MeasureError(f"{target / 1e6:.3g} MHz is not reached within {ICP_SEARCH_SPAN:g} times "
                                   f"Icp {loop.icp * 1e6:.3g} uA either way")
    for _ in range(ICP_SEARCH_STEPS):
        middle = 0.5 * (low + high)
        if bandwidth(math.exp(middle)) < target:
            low = middle
        else:
            high = middle
    scaled = replace(loop, icp=math.exp(0.5 * (low + high)))
    if abs(bandwidth(scaled.icp) / target - 1) > BANDWIDTH_TOLERANCE:
        raise measure.MeasureError(f"the bandwidth does not settle on {target / 1e6:.3g} MHz as Icp moves")
    return scaled


def scaled_pump_sources(noise_model, sources, ratio):
    """The sources with the pump's current noise at ratio times its current.

    The pump is taken as scaled in width at the same current density, so every device's thermal and
    flicker noise power, and so the output's density, goes as its current (ratio, not ratio squared).
    """
    if not (math.isfinite(ratio) and ratio > 0):
        raise measure.MeasureError(f"pump current ratio {ratio} is not a positive number")
    pumps = [source for source in sources if source.kind == "pump"]
    if len(pumps) != 1:
        raise measure.MeasureError(f"{len(pumps)} pump sources, one expected")
    return [noise_model.Source(source.name, source.group, source.kind, source.freqs, source.density * ratio)
            if source.kind == "pump" else source for source in sources]


def plan_split(budget):
    """Each of the plan's shares with the root sum of squares of its sources in the budget.

    Fails when a source is in no share or in two, or when a share's source is not in the budget.
    """
    placed = [name for _, names in PLAN_SHARES.values() for name in names]
    twice = sorted({name for name in placed if placed.count(name) > 1})
    unplaced = [name for name in budget.shares if name not in placed]
    missing = [name for name in placed if name not in budget.shares]
    if twice or unplaced or missing:
        raise measure.MeasureError("the plan's shares do not match the sources: "
                                   + "; ".join(f"{what} {', '.join(names)}" for what, names in
                                               (("in two shares:", twice), ("in no share:", unplaced),
                                                ("not measured:", missing)) if names))
    return {share: (plan_ps, math.sqrt(sum(budget.shares[name] ** 2 for name in names)))
            for share, (plan_ps, names) in PLAN_SHARES.items()}


def plan_lines(budgets):
    """The plan's shares against their figures, one set of lines for each (suffix, budget)."""
    lines = [measure.format_figure(f"plan_{figure}_ps", PLAN_SHARES[share][0]) for share, figure in PLAN_FIGURES.items()]
    lines.append(measure.format_figure("plan_total_ps", PLAN_TOTAL_PS))
    for suffix, budget in budgets:
        split = plan_split(budget)
        lines += [measure.format_figure(f"rj_{PLAN_FIGURES[share]}{suffix}_ps", ps) for share, (_, ps) in split.items()]
    return lines


def plan_table(budgets):
    """Text table of the plan's shares against each budget, for the progress log.

    budgets holds (heading, budget) pairs.
    """
    width = max(len(share) for share in PLAN_SHARES) + 2
    header = "plan share".ljust(width) + "plan ps".rjust(9) + "".join(heading.rjust(14) for heading, _ in budgets)
    rows = [header]
    splits = [plan_split(budget) for _, budget in budgets]
    for share, (plan_ps, _) in PLAN_SHARES.items():
        cells = "".join(f"{split[share][1]:10.2f}{' over' if split[share][1] > plan_ps else '     '}" for split in splits)
        rows.append(share.ljust(width) + f"{plan_ps:9.1f}" + cells)
    cells = "".join(f"{budget.total_ps():10.2f}{' over' if budget.total_ps() > PLAN_TOTAL_PS else '     '}"
                    for _, budget in budgets)
    rows.append("total".ljust(width) + f"{PLAN_TOTAL_PS:9.1f}" + cells)
    return "\n".join(rows)


def device_listing(noise_model, devices, freqs, loop, grid, f_out=F_OUT):
    """Every oscillator device's own jitter through the loop: (name, source, ps, note), largest first."""
    if not devices:
        raise measure.MeasureError("the oscillator's noise came back without its devices")
    listing = []
    for name, (source, s_phi, note) in devices.items():
        group = phasenoise.SOURCE_GROUPS[source]
        entry = noise_model.Source(name, group, "oscillator", np.asarray(freqs, dtype=float), s_phi)
        _, after = entry.output(loop, grid)
        listing.append((name, source, noise_model.rms_jitter_ps(grid, after, f_out), note))
    return sorted(listing, key=lambda row: -row[2])


def write_listing(path, listing):
    with open(path, "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["device", "source", "jitter_ps", "noise"])
        for name, source, ps, note in listing:
            writer.writerow([name, source, f"{ps:.6g}", note])


def write_spectra(path, grid, spectra):
    """L(f) by source in dBc/Hz, before and after the loop, and the total after it."""
    total = sum(after for _, _, after in spectra.values())
    floor = 1e-30

    def level(values, k):
        return f"{10 * math.log10(max(values[k] / 2, floor)):.3f}"

    with open(path, "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["source", "group", "f_hz", "l_source_dbc_hz", "l_loop_dbc_hz"])
        for name, (group, before, after) in list(spectra.items()) + [("total", ("total", None, total))]:
            for k, f in enumerate(grid):
                writer.writerow([name, group, f"{f:.6g}", "" if before is None else level(before, k), level(after, k)])


def read_spectra(path):
    """L(f) after the loop by source from a spectra file: {source: (f_hz, dBc/Hz)}, the total last."""
    spectra = {}
    with open(path) as table:
        reader = csv.DictReader(table)
        if reader.fieldnames is None or not {"source", "f_hz", "l_loop_dbc_hz"} <= set(reader.fieldnames):
            raise measure.MeasureError(f"{path}: not a jitter spectra file")
        for row in reader:
            try:
                point = (float(row["f_hz"]), float(row["l_loop_dbc_hz"]))
            except (TypeError, ValueError) as error:
                raise measure.MeasureError(f"{path}: unreadable row {row}") from error
            spectra.setdefault(row["source"], []).append(point)
    if "total" not in spectra or len(spectra) < 2:
        raise measure.MeasureError(f"{path}: no sources or no total")
    spectra["total"] = spectra.pop("total")
    return {source: tuple(map(list, zip(*sorted(points)))) for source, points in spectra.items()}


def main():
    started = time.monotonic()
    bench = Bench()
    noise_model = pll.load_model("noise")
    loop_model = pll.load_model("loop")
    for path in bench.folder.glob("*.txt"):
        path.unlink()

    # find the operating point at this corner
    with phasenoise.timed("operating point"):
        tuning = tuning_point(bench)
    band, vlock = tuning.band, tuning.vlock
    freqs = source_freqs()
    grid = noise_model.band_grid()

    # run the calibration, the loop's blocks and every noise source side by side
    worker = phasenoise.worker
    with concurrent.futures.ThreadPoolExecutor(max_workers=12) as pool:
        oscillator = pool.submit(stepped, "oscillator", phasenoise.measure_oscillator, bench, band, vlock, freqs)
        code = pool.submit(stepped, "calibration", calibrated_code, worker(bench, "calibration"), band)
        loop_parts = loop_runs(pool, bench, band, vlock, code)
        pump = pool.submit(lambda: stepped("pump noise", pump_noise, worker(bench, "pump_noise"), vlock,
                                           code.result()))
        duty = pool.submit(lambda: stepped("pump duty", pump_duty, worker(bench, "pulses"), vlock, code.result()))
        vtoi = pool.submit(stepped, "pq_vtoi noise", blocks.vtoi_noise, worker(bench, "vtoi_noise"), bench.vdd, vlock)
        edges = pool.submit(stepped, "detector and divider stages", edge_sources, noise_model,
                            worker(bench, "edges"), grid)
    point = replace(tuning, code=code.result())
    loop = loop_from(loop_model, point, *[part.result() for part in loop_parts])

    # collect the ring and common bias, pq_vtoi, pump, filter resistor, detector and divider
    found, details = oscillator.result()
    sources = oscillator_sources(noise_model, found, freqs)
    vtoi_freqs, current_noise = vtoi.result()
    sources.append(vtoi_source(noise_model, vtoi_freqs, current_noise, point.kvci))
    duty = duty.result()
    sources += pump_sources(noise_model, loop, bench.temp, pump.result(), duty)
    sources += edges.result()

    # shape, integrate and split
    budget, spectra = combine(noise_model, sources, loop, grid)
    bandwidth = loop_model.bandwidth_hz(loop)
    for name, ps in budget.shares.items():
        progress(f"{name} ({budget.groups[name]}): {ps:.3f} ps")
    listing = device_listing(noise_model, details["devices"], freqs, loop, grid)
    write_listing(bench.folder / "jitter_devices.csv", listing)
    for source in sorted({row[1] for row in listing}):
        rows = [row for row in listing if row[1] == source][:LISTED_DEVICES]
        progress(f"{source}, largest devices: " + "; ".join(f"{name} {ps:.3g} ps ({note})" for name, _, ps, note in rows))
    plot_grid = noise_model.band_grid(points=PLOT_POINTS)
    _, plot_spectra = combine(noise_model, sources, loop, plot_grid)
    write_spectra(bench.folder / "jitter_spectra.csv", plot_grid, plot_spectra)

    # the same split with the pump current set for the plan's bandwidth
    plan_loop = pump_for_bandwidth(loop_model, loop)
    plan_bandwidth = loop_model.bandwidth_hz(plan_loop)
    plan_budget, _ = combine(noise_model, scaled_pump_sources(noise_model, sources, plan_loop.icp / loop.icp),
                             plan_loop, grid)
    progress(f"loop at {plan_bandwidth / 1e6:.3f} MHz: Icp {plan_loop.icp * 1e6:.2f} uA "
             f"({plan_loop.icp / loop.icp:.3f} times), pm {loop_model.phase_margin_deg(plan_loop):.1f} deg, "
             f"rj {plan_budget.total_ps():.2f} ps")
    progress("plan's shares against the split, ps\n"
             + plan_table([(f"{bandwidth / 1e6:.2f} MHz", budget), (f"{plan_bandwidth / 1e6:.2f} MHz", plan_budget)]))

    lines = figure_lines(budget)
    lines += figure_lines(plan_budget, PLAN_SUFFIX)
    lines += plan_lines([("", budget), (PLAN_SUFFIX, plan_budget)])
    lines += [
        measure.format_figure("band", point.band),
        measure.format_figure("vctrl_lock_v", point.vlock),
        measure.format_figure("kvco_mhz_per_v", point.kvco / 1e6),
        measure.format_figure("kvci_mhz_per_ua", point.kvci / 1e12),
        measure.format_figure("icp_ua", loop.icp * 1e6),
        measure.format_figure("code", point.code),
        measure.format_figure("pole_mhz", loop.pole_hz / 1e6),
        measure.format_figure("bw_mhz", bandwidth / 1e6),
        measure.format_figure(f"bw{PLAN_SUFFIX}_mhz", plan_bandwidth / 1e6),
        measure.format_figure(f"icp{PLAN_SUFFIX}_ua", plan_loop.icp * 1e6),
        measure.format_figure("pump_duty_pct", 100 * duty),
    ]
    lines += [measure.format_figure(f"dfdv_{node}_ghz_per_v", value / 1e9)
              for node, value in details["sensitivity"].items()]
    lines.append("rj_ps is an estimate from simulated sensitivities and device noise: ngspice has no periodic "
                 "noise analysis and its devices are silent in transient")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    progress(f"jitter bench: {time.monotonic() - started:.0f} s wall, {used.ru_utime + used.ru_stime:.0f} s of "
             f"ngspice CPU")
    print("\n".join(lines))


if __name__ == "__main__":
    bench_main(main, "jitter bench")
