"""Offset probe: the ring's frequency against a DC offset on one device's gate, by device class (make probe).

At the jitter bench's operating point (its band search, lock voltage and loop), one device of each
class gets a DC source in series with its gate. Three short transients of the same deck on the same
time grid, at -10, 0 and +10 mV, give d f / d Vos from the crossings of ip - in over 60 cycles. The
device's gate-referred flicker from a .noise at the operating point then gives its phase noise,
(d f / d Vos)^2 S_vg(f) / f^2, which the jitter bench's loop shapes and integrates. The eight pair
devices (input and latch of both cells) take the measured input and latch device's figures by
symmetry. Vos is the rise of the device's gate above its net, so +10 mV turns an NMOS further on and
a PMOS further off.
"""

import math
import os
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from pigquad import core, jitter, measure, phasenoise, pll
from pigquad.spice import ROOT, Bench, SimulationError, bench_main, progress, read_subcircuits

CORE = "pq_ringcore"
PROBED_CORE = "pq_ringcore_probe"
SCHEMATICS = ("ip/pq_dcell.sp", "ip/pq_ringcore.sp")

OFFSET = 0.01                         # V, each way
START = 10e-9                         # crossings counted from here, after the ring's start-up
CYCLES = 60
STEPS_PER_CYCLE = 50                  # 50 steps a cycle for a frequency ("Known on this machine", ngspice)
WORKERS = 2                           # ngspice runs at once, one thread each
CHECK_TOLERANCE = 1e-6                # V, the gate's measured offset against the one asked for
NOISE_POINTS_PER_DECADE = 10

# One device of each class: (class, schematic instance below pq_ringcore or None, device, noise group).
CLASSES = (
    ("input", "xcella", "xmin1", "ring"),
    ("latch", "xcella", "xmlatch1", "ring"),
    ("load", "xcella", "xmloadp0", "ring"),
    ("static", "xcella", "xmstat0", "ring"),
    ("tune", "xcella", "xmtune0", "ring"),
    ("replica_static", None, "xmrstat0", "common bias"),
    ("replica_tune", None, "xmrtune0", "common bias"),
    ("replica_load", None, "xmrload0", "common bias"),
)

# The ring's pair devices: input and latch of both cells, each class's count.
PAIRS = {"input": 4, "latch": 4}


@dataclass
class Probed:
    """One probed device of the extracted core: its class, netlist name and fields, and terminals."""
    label: str
    name: str
    fields: list
    group: str

    @property
    def terminals(self):
        return self.fields[1:5]

    @property
    def gate(self):
        return self.fields[2]


def parameter(fields, key):
    for field in fields[6:]:
        name, _, value = field.partition("=")
        if name == key:
            return jitter.spice_value(value)
    raise measure.MeasureError(f"{fields[0]}: no {key}")


def schematic_device(schematics, instance, device):
    """Terminals (drain, gate, source, bulk) of a schematic device as pq_ringcore's level names
    them, with its fields. A net inside a cell instance is named as Magic names it in the flat
    extraction, the instance and the net joined by an underscore (xcella_st0)."""
    if CORE not in schematics:
        raise measure.MeasureError(f"the schematics have no {CORE}")
    lines = schematics[CORE][1]
    nets = {}
    if instance is not None:
        found = [fields for fields in lines if fields[0] == instance]
        if len(found) != 1:
            raise measure.MeasureError(f"{CORE}: instance {instance} found {len(found)} times")
        positional = [field for field in found[0] if "=" not in field]
        cell = positional[-1]
        if cell not in schematics:
            raise measure.MeasureError(f"{instance} is an instance of {cell}, which the schematics lack")
        ports = schematics[cell][0]
        if len(ports) != len(positional) - 2:
            raise measure.MeasureError(f"{instance} gives {cell} {len(positional) - 2} nodes for {len(ports)} ports")
        nets = dict(zip(ports, positional[1:-1]))
        lines = schematics[cell][1]
    found = [fields for fields in lines if fields[0] == device and jitter.is_mos(fields)]
    if len(found) != 1:
        raise measure.MeasureError(f"{instance or CORE}: transistor {device} found {len(found)} times")
    fields = found[0]
    terminals = [nets.get(node, node if instance is None else f"{instance}_{node}") for node in fields[1:5]]
    return terminals, fields


def find_device(core_lines, terminals, model, length, label):
    """The one extracted transistor with this gate, bulk and model and these drain and source (either
    way round, as Magic may swap them); its length must be the schematic's."""
    drain, gate, source, bulk = terminals
    found = [fields for fields in core_lines if jitter.is_mos(fields) and fields[5] == model and fields[2] == gate
             and fields[4] == bulk and sorted((fields[1], fields[3])) == sorted((drain, source))]
    if len(found) != 1:
        raise measure.MeasureError(f"class {label}: {len(found)} transistors of {model} with gate {gate}, bulk {bulk} "
                                   f"and channel {drain}, {source} in the extracted core, one expected")
    if not math.isclose(parameter(found[0], "l"), length, rel_tol=1e-6):
        raise measure.MeasureError(f"class {label}: {found[0][0]} has l = {parameter(found[0], 'l')}, "
                                   f"the schematic {length}")
    return found[0]


def find_probed(core_lines, schematics):
    """One extracted device of each class, by its schematic terminals."""
    probed = []
    for label, instance, device, group in CLASSES:
        terminals, fields = schematic_device(schematics, instance, device)
        found = find_device(core_lines, terminals, fields[5], parameter(fields, "l"), label)
        probed.append(Probed(label, found[0], found, group))
    names = [device.name for device in probed]
    if len(set(names)) != len(names):
        raise measure.MeasureError(f"two classes found the same device: {names}")
    return probed


def probed_core(subcircuits, probed):
    """pq_ringcore as PROBED_CORE, with each probed device's gate on a node of its own (probe_gK)."""
    ports, lines = subcircuits[CORE]
    names = {device.name: index for index, device in enumerate(probed)}
    out = [f".subckt {PROBED_CORE} {' '.join(ports)}"]
    seen = set()
    for fields in lines:
        if fields[0] in names:
            index = names[fields[0]]
            fields = fields[:2] + [f"probe_g{index}"] + fields[3:]
            seen.add(index)
        out.append(" ".join(fields))
    if len(seen) != len(probed):
        raise measure.MeasureError("a probed device is missing from the core's lines")
    return "\n".join(out + [f".ends {PROBED_CORE}"]) + "\n"


def probed_fixture(vdd):
    """The osc fixture with the probed core in place of pq_ringcore."""
    text = core.fixture(vdd)
    lines = text.splitlines()
    rings = [k for k, line in enumerate(lines) if line.lower().startswith("xring") and line.split()[-1] == CORE]
    if len(rings) != 1:
        raise measure.MeasureError(f"the osc fixture has {len(rings)} ring core instances, one expected")
    lines[rings[0]] = lines[rings[0]][:-len(CORE)] + PROBED_CORE
    return "\n".join(lines) + "\n"


def run_plan(probed):
    """(class index or None, offset) of each transient, split into WORKERS decks; each deck starts with
    a run at no offset, and the first deck's also gives the operating point."""
    runs = [(index, sign * OFFSET) for index in range(len(probed)) for sign in (-1, 1)]
    plan = [[(None, 0.0)] for _ in range(WORKERS)]
    for k, run in enumerate(runs):
        plan[k * WORKERS // len(runs)].append(run)
    return plan


def transient_deck(bench, text, probed, ports_to_nets, band, vlock, runs, tag, terminals):
    """Short transients of the probed ring on one time grid, one for each (class, offset) run.

    Before each run an op prints the probed gate's offset from its net, so that a source in the wrong
    sense or on the wrong node is caught.
    """
    step, stop = run_times()
    deck = bench.deck_head("PIGQUAD offset probe")
    deck += text + probed_fixture(bench.vdd) + core.TUNING_PATH + "\n* gate offset sources\n"
    for index, device in enumerate(probed):
        deck += f"Vprobe{index} xring.probe_g{index} {phasenoise.node_net(device.gate, ports_to_nets)} dc 0\n"
    control = [".control", "set num_threads=1", "set numdgt=12", *core.band_lines(band, bench.vdd),
               f"alter vctrl dc = {vlock:.6f}"]
    for run, (index, offset) in enumerate(runs):
        if index is not None:
            control.append(f"alter vprobe{index} dc = {offset:.6g}")
        control.append("op")
        if index is not None:
            control += [f"let gate_{run} = v(xring.probe_g{index}) - {phasenoise.probe(probed[index].gate, ports_to_nets)}",
                        f"print gate_{run}"]
        if run == 0 and terminals:
            for key, node in terminals.items():
                control += [f"let {key} = {phasenoise.probe(node, ports_to_nets)}", f"print {key}"]
        control += [f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", f"wrdata probe_{tag}_{run}.txt v(ip) v(in)",
                    "destroy all"]
        if index is not None:
            control.append(f"alter vprobe{index} dc = 0")
    return deck + "\n".join(control + [".endc", ".end"]) + "\n"


def run_times():
    """Step and stop of each transient: CYCLES + 2 cycles after START at 0.9 of the target, and the stop
    half a step off the grid, because a stop on it can leave ngspice a last step too small to take."""
    step = 1.0 / (STEPS_PER_CYCLE * jitter.F_OUT)
    steps = math.ceil((START + (CYCLES + 2) * 1.1 / jitter.F_OUT) / step)
    return step, (steps + 0.5) * step


def terminal_keys(probed):
    """Names of the printed terminal voltages: {term_K_J: node}, J over drain, gate, source, bulk."""
    return {f"term_{index}_{k}": node for index, device in enumerate(probed) for k, node in enumerate(device.terminals)}


def check_offset(asked, measured, label, tolerance=CHECK_TOLERANCE):
    """The gate's offset from its net in the operating point must be the one asked for, sign and all."""
    if not (math.isfinite(measured) and abs(measured - asked) <= tolerance):
        raise measure.MeasureError(f"class {label}: gate offset {measured * 1e3:.4f} mV for {asked * 1e3:+.1f} mV "
                                   f"asked; the source is reversed or not on the gate")


def crossing_frequency(times, ip, inn, start=START, cycles=CYCLES):
    """Frequency from the first cycles + 1 rising crossings of ip - in after start."""
    edges = measure.rising_edges(times, np.asarray(ip, dtype=float) - np.asarray(inn, dtype=float), 0.0)
    edges = edges[edges >= start]
    if len(edges) < cycles + 1:
        raise measure.MeasureError(f"{len(edges)} crossings after {start * 1e9:.1f} ns, {cycles + 1} needed")
    return measure.frequency(edges[:cycles + 1])


def run_frequency(path):
    times, vectors = measure.read_wrdata(path, ["ip", "in"])
    return crossing_frequency(times, vectors["ip"], vectors["in"])


def slopes(frequencies):
    """d f / d Vos and its two half-slopes from {offset: frequency} at -d, 0 and +d.

    Returns (slope, lower half-slope from -d to 0, upper half-slope from 0 to +d), in Hz/V.
    """
    if not isinstance(frequencies, dict) or len(frequencies) != 3:
        raise measure.MeasureError(f"three offsets expected, got {frequencies!r}")
    offsets = sorted(frequencies)
    low, zero, high = offsets
    if not (zero == 0 and high > 0 and math.isclose(low, -high, rel_tol=1e-9)):
        raise measure.MeasureError(f"offsets {offsets} are not -d, 0 and +d")
    values = [frequencies[offset] for offset in offsets]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in values):
        raise measure.MeasureError(f"frequencies {values} are not finite and positive")
    f_low, f_zero, f_high = values
    return (f_high - f_low) / (2 * high), (f_zero - f_low) / high, (f_high - f_zero) / high


def noise_deck(bench, probed, voltages, low, high):
    """Each probed device alone, its terminals held at the operating point; the drain current is read
    as v(outK) and a .noise from its gate source gives the gate-referred noise."""
    lines = [bench.deck_head("PIGQUAD offset probe: gate-referred noise at the operating point")]
    for index, device in enumerate(probed):
        drain, gate, source, bulk = (voltages[f"term_{index}_{k}"] for k in range(4))
        lines += [f"Vd{index} d{index} 0 dc {drain:.6f}",
                  f"Vg{index} g{index} 0 dc {gate:.6f} ac 1",
                  f"Vs{index} s{index} 0 dc {source:.6f}",
                  f"Vb{index} b{index} 0 dc {bulk:.6f}",
                  f"Xdev{index} d{index} g{index} s{index} b{index} {' '.join(device.fields[5:])}",
                  f"Hout{index} out{index} 0 Vd{index} 1"]
    control = [".control", "set num_threads=1", "set numdgt=12", "set filetype=ascii"]
    for index in range(len(probed)):
        control += [f"noise v(out{index}) vg{index} dec {NOISE_POINTS_PER_DECADE} {low:.6g} {high:.6g} 1",
                    f"setplot noise{2 * index + 1}", f"write probe_noise_{index}.raw"]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def gate_flicker(raw, key):
    """Gate-referred flicker (V/rtHz) of one instance in a .noise whose input is its gate: its flicker
    at the output over the gain, which is the output noise over the input-referred noise."""
    for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
        if name not in raw:
            raise measure.MeasureError(f"the noise run has no {name}")
    onoise, inoise = raw["onoise_spectrum"], raw["inoise_spectrum"]
    if np.any(onoise <= 0) or np.any(inoise <= 0):
        raise measure.MeasureError(f"{key}: noise that is not positive")
    _, flicker = phasenoise.device_vectors(raw, key)
    if not np.any(flicker > 0):
        raise measure.MeasureError(f"{key}: no flicker noise")
    return raw["frequency"], flicker * inoise / onoise


def phase_sources(noise_model, freqs, found):
    """Open-loop phase noise of each class's device and of the eight pair devices.

    found maps each class to (group, d f / d Vos in Hz/V, gate-referred flicker in V/rtHz at freqs).
    """
    sources, spectra = [], {}
    for label, (group, slope, flicker) in found.items():
        spectra[label] = phasenoise.fm_phase_noise(freqs, slope, flicker)
        sources.append(noise_model.Source(label, group, "oscillator", np.asarray(freqs, dtype=float), spectra[label]))
    missing = [label for label in PAIRS if label not in spectra]
    if missing:
        raise measure.MeasureError("no pair device measured for " + ", ".join(missing))
    pairs = sum(count * spectra[label] for label, count in PAIRS.items())
    sources.append(noise_model.Source("pairs", "ring", "oscillator", np.asarray(freqs, dtype=float), pairs))
    return sources


def sub_bench(bench, name):
    """A bench in a folder of its own below the bench's, so that runs at once keep their .spiceinit apart."""
    for path in (bench.header, bench.netlist):
        if not path.is_absolute():
            raise SimulationError(f"{path} is not an absolute path, which a sub-folder run needs")
    environ = dict(os.environ, SIGNOFF_DIR=str(bench.folder / name))
    return Bench(environ)


def measure_slopes(bench, probed, ports_to_nets, band, vlock, text):
    """Every class's slopes, and the terminal voltages of the probed devices at no offset."""
    plan = run_plan(probed)
    terminals = terminal_keys(probed)
    benches = [sub_bench(bench, f"probe_{tag}") for tag in range(len(plan))]
    decks = [transient_deck(bench, text, probed, ports_to_nets, band, vlock, runs, tag, terminals if tag == 0 else {})
             for tag, runs in enumerate(plan)]
    for worker, deck in zip(benches, decks):
        for path in worker.folder.glob("*.txt"):
            path.unlink()
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        logs = list(pool.map(lambda pair: pair[0].run(f"probe_{pair[1]}", pair[2]),
                             [(worker, tag, deck) for tag, (worker, deck) in enumerate(zip(benches, decks))]))

    frequencies = {index: {} for index in range(len(probed))}
    zero = []
    for tag, (worker, runs, log) in enumerate(zip(benches, plan, logs)):
        checks = [f"gate_{run}" for run, (index, _) in enumerate(runs) if index is not None]
        values = dict(zip(checks, phasenoise.printed_values(log, checks)))
        for run, (index, offset) in enumerate(runs):
            frequency = run_frequency(worker.folder / f"probe_{tag}_{run}.txt")
            if index is None:
                zero.append(frequency)
                continue
            check_offset(offset, values[f"gate_{run}"], probed[index].label)
            frequencies[index][offset] = frequency
    if max(zero) - min(zero) > 1e-6 * min(zero):
        raise measure.MeasureError(f"the runs at no offset differ between decks: {[f / 1e6 for f in zero]} MHz")
    for index in frequencies:
        frequencies[index][0.0] = zero[0]
    voltages = dict(zip(terminals, phasenoise.printed_values(logs[0], list(terminals))))
    return {index: slopes(found) for index, found in frequencies.items()}, zero[0], voltages


def main():
    bench = Bench()
    started = time.monotonic()
    noise_model = pll.load_model("noise")
    loop_model = pll.load_model("loop")
    for path in bench.folder.glob("*.txt"):
        path.unlink()

    # the extracted core's probed devices, found by their schematic terminals
    subcircuits = read_subcircuits(bench.netlist.read_text())
    if CORE not in subcircuits:
        raise SimulationError(f"{bench.netlist}: no subcircuit {CORE}")
    schematics = read_subcircuits(*((ROOT / name).read_text() for name in SCHEMATICS))
    probed = find_probed(subcircuits[CORE][1], schematics)
    progress("probed devices: " + ", ".join(f"{device.label} {device.name} ({' '.join(device.terminals)})"
                                            for device in probed))
    ports_to_nets = phasenoise.port_map(subcircuits[CORE][0])
    text = probed_core(subcircuits, probed)

    # the jitter bench's operating point and loop
    point = jitter.operating_point(bench)
    loop = jitter.loop_at(bench, point, loop_model)

    # frequency against each offset
    found, f_zero, voltages = measure_slopes(bench, probed, ports_to_nets, point.band, point.vlock, text)
    for index, (slope, lower, upper) in found.items():
        progress(f"{probed[index].label} ({probed[index].name}): {slope / 1e9:+.4f} GHz/V, half-slopes "
                 f"{lower / 1e9:+.4f} and {upper / 1e9:+.4f} GHz/V")

    # gate-referred flicker at the operating point, through the loop
    freqs = jitter.source_freqs()
    low, high = freqs.min() / 2, freqs.max() * 2
    for path in bench.folder.glob("probe_noise_*.raw"):
        path.unlink()
    bench.run("probe_noise", noise_deck(bench, probed, voltages, low, high))
    flicker = {}
    for index, device in enumerate(probed):
        raw = phasenoise.read_raw(bench.folder / f"probe_noise_{index}.raw")
        noise_freqs, density = gate_flicker(raw, f"xdev{index}")
        flicker[device.label] = phasenoise.on_grid(noise_freqs, density, freqs)
    spectra = {device.label: (device.group, found[index][0], flicker[device.label])
               for index, device in enumerate(probed)}
    sources = phase_sources(noise_model, freqs, spectra)
    grid = noise_model.band_grid()
    budget, _ = jitter.combine(noise_model, sources, loop, grid)

    lines = [measure.format_figure("band", point.band),
             measure.format_figure("vctrl_lock_v", point.vlock),
             measure.format_figure("f0_mhz", f_zero / 1e6),
             measure.format_figure("bw_mhz", loop_model.bandwidth_hz(loop) / 1e6)]
    for index, device in enumerate(probed):
        slope, lower, upper = found[index]
        lines += [measure.format_figure(f"dfdvos_{device.label}_ghz_per_v", slope / 1e9),
                  measure.format_figure(f"dfdvos_{device.label}_low_ghz_per_v", lower / 1e9),
                  measure.format_figure(f"dfdvos_{device.label}_high_ghz_per_v", upper / 1e9)]
    for device in probed:
        level = float(phasenoise.on_grid(freqs, flicker[device.label], [1e5])[0])
        lines.append(measure.format_figure(f"vg_flicker_{device.label}_100k_nv", level * 1e9))
    lines.append(measure.format_figure("rj_pairs_ps", budget.shares["pairs"]))
    lines += [measure.format_figure(f"rj_{device.label}_ps", budget.shares[device.label]) for device in probed]
    lines.append(measure.format_figure("minutes", (time.monotonic() - started) / 60))
    lines.append("rj_pairs_ps is the flicker of the eight pair devices through the loop, from one input and one latch "
                 "device's d f / d Vos and gate-referred flicker at the operating point")
    print("\n".join(lines))


if __name__ == "__main__":
    bench_main(main, "probe bench")
