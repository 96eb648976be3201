"""Ring phase noise by source."""

import math
import re
import time

import numpy as np

from pigquad import core, measure
from pigquad.spice import progress

RING_NODES = ("ip", "in", "qp", "qn")

# Only ip and cell a's tail are kicked. The two cells and their loads are alike, so every ring node
# is given the ISF of ip against the rising zero crossing of its own differential, and each tail
# that of cell a's tail against its cell's positive output; layout mismatch is ignored.
REFERENCE = {"ip": ("ip", "in"), "in": ("in", "ip"), "qp": ("qp", "qn"), "qn": ("qn", "qp")}

# kick transient
STEPS = 200
START_CYCLES = 18
SETTLE_CYCLES = 2
FIT_CYCLES = 2
NODE_KICKS = 18
TAIL_KICKS = 6
CHECK_KICKS = 2
KICK_CHARGE = 1e-15
KICK_EDGE = 5e-12
KICK_FLAT = 10e-12

# cycle bias points
BIAS_POINTS = 16

# slow nodes and their frequency runs, timed for a ring near 800 MHz
PERIOD_GUESS = 1 / 800e6
FREQUENCY_STEPS = 50
SHIFT_START = 10e-9
SHIFT_CYCLES = 6
SHIFT_VOLTS = 5e-3
TEST_CURRENT = 1e-6
HOME_SHARE = 0.1
NOISE_POINTS_PER_DECADE = 5

RING_GROUP = "ring"
BIAS_GROUP = "common bias"
SWITCHING = "ring switching devices and loads"
TAILS = "tail legs and switches"
MASTER = "itune master"
REPLICA = "replica amplifier and swing reference"
UNIT_BIAS = "DAC unit bias"
TRIM_DACS = "trim DACs"

SOURCE_GROUPS = {SWITCHING: RING_GROUP, TAILS: RING_GROUP, MASTER: BIAS_GROUP, REPLICA: BIAS_GROUP,
                 UNIT_BIAS: BIAS_GROUP, TRIM_DACS: BIAS_GROUP}

REPLICA_NODES = {"rep", "reptail", "vpr", "otad", "otat", "vbc", "vref"}
UNIT_NODES = {"unitd", "vunit"}
RAILS = {"vdd", "vss"}
LOGIC_NODE = re.compile(r"^(band\d|trim[ab]\d|t\d+b?|xdecode_\w+|xtrim[ab]_trim\d+b)$")


class Device:
    """One MOSFET or resistor of the extracted core."""

    def __init__(self, name, nodes, model, parameters):
        self.name = name
        self.nodes = nodes
        self.model = model
        self.parameters = parameters

    @property
    def is_mosfet(self):
        return "fet_" in self.model

    @property
    def channel(self):
        """The two nodes between which the device's noise current flows."""
        if self.is_mosfet:
            return self.nodes[0], self.nodes[2]
        return self.nodes[0], self.nodes[1]


def read_core(path, name="pq_ringcore"):
    """Ports and noisy devices of one subcircuit of a netlist; capacitors are left out."""
    try:
        text = path.read_text()
    except OSError as error:
        raise measure.MeasureError(f"{path}: {error}") from error
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, devices, inside = None, [], False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name:
            ports, inside = [word.lower() for word in words[2:]], True
        elif head.startswith(".ends") and inside:
            break
        elif inside and head.startswith("x"):
            model_index = next((k for k, word in enumerate(words) if word.lower().startswith("sky130_fd_pr__")),
                               None)
            if model_index is None:
                raise measure.MeasureError(f"{path}: no device model in '{line.strip()}'")
            model = words[model_index].lower()
            if "cap_" in model:
                continue
            nodes = [word.lower() for word in words[1:model_index]]
            expected = 4 if "fet_" in model else 3
            if len(nodes) != expected:
                raise measure.MeasureError(f"{path}: '{line.strip()}' has {len(nodes)} nodes, {expected} expected")
            devices.append(Device(head, nodes, model, " ".join(words[model_index + 1:])))
    if ports is None or not devices:
        raise measure.MeasureError(f"{path}: no subcircuit {name} with devices")
    return ports, devices


def tail_nodes(devices):
    """Common source of each cell's input and cross-coupled pairs, with the cell's positive output
    (ip or qp), whose phase is the tail's phase zero."""
    outputs = {}
    for device in devices:
        if device.is_mosfet and device.nodes[1] in RING_NODES:
            first, second = device.channel
            for drain, source in ((first, second), (second, first)):
                if drain in RING_NODES and source not in RING_NODES:
                    outputs.setdefault(source, set()).add(drain)
    if len(outputs) != 2 or sorted(sorted(drains) for drains in outputs.values()) != [["in", "ip"], ["qn", "qp"]]:
        raise measure.MeasureError(f"expected two tails under ip, in and qp, qn, found {outputs}")
    return {tail: "ip" if "ip" in drains else "qp" for tail, drains in outputs.items()}


def classify(devices):
    """Source name of every noisy device, or None for static logic and idle dummies."""
    tails = set(tail_nodes(devices))
    tail_gates = {device.nodes[1] for device in devices
                  if device.is_mosfet and set(device.channel) & tails and not set(device.channel) & set(RING_NODES)}
    load_gates = {device.nodes[1] for device in devices
                  if device.is_mosfet and "pfet" in device.model and set(device.channel) & set(RING_NODES)}
    switched_gates = (tail_gates | load_gates) - {"itune", "vpa", "vpb"}
    sources = {}
    for device in devices:
        channel = set(device.channel)
        if device.is_mosfet and device.nodes[0] == device.nodes[2]:
            sources[device.name] = None
        elif all(node in RAILS or LOGIC_NODE.match(node) for node in channel):
            sources[device.name] = None
        elif channel & set(RING_NODES):
            sources[device.name] = SWITCHING
        elif channel & tails or channel & switched_gates:
            sources[device.name] = TAILS
        elif device.is_mosfet and device.nodes[0] == device.nodes[1] == "itune" or (
                device.is_mosfet and device.nodes[2] == device.nodes[1] == "itune"):
            sources[device.name] = MASTER
        elif any(node.startswith("xtrim") for node in channel) or channel & {"vpa", "vpb"}:
            sources[device.name] = TRIM_DACS
        elif channel & REPLICA_NODES or any(node.startswith("gpr") for node in channel):
            sources[device.name] = REPLICA
        elif channel & UNIT_NODES:
            sources[device.name] = UNIT_BIAS
        else:
            sources[device.name] = None
    if MASTER not in sources.values():
        raise measure.MeasureError("no diode-connected itune master in the core")
    switches = {device.name for device in devices
                if sources[device.name] == TAILS and set(device.channel) & switched_gates}
    return sources, tail_nodes(devices), switched_gates, switches


def kicked_devices(devices, sources, switches):
    """Devices whose noise enters the ring through a ring node or a tail."""
    return [device for device in devices if device.is_mosfet and device.name not in switches
            and sources[device.name] in (SWITCHING, TAILS)]


def port_map(ports):
    """Top-level net of each port of the core as the osc fixture connects it."""
    line = next((line for line in core.ring(1.8).splitlines() if line.lower().startswith("xring")), None)
    if line is None:
        raise measure.MeasureError("the osc fixture has no ring core instance")
    nets = line.lower().split()[1:-1]
    if len(nets) != len(ports):
        raise measure.MeasureError(f"the fixture connects {len(nets)} nets to {len(ports)} ports")
    return dict(zip(ports, nets))


def probe(node, ports_to_nets):
    """ngspice vector of a core node seen from the top level."""
    if node in ports_to_nets:
        net = ports_to_nets[node]
        return "0" if net == "0" else f"v({net})"
    return f"v(xring.{node})"


def node_net(node, ports_to_nets):
    """Top-level name of a core node, for sources placed from outside the core."""
    return ports_to_nets.get(node, f"xring.{node}")


def noise_fixture(vdd):
    """The osc fixture on the default sparse solver, because KLU breaks .noise."""
    text = core.fixture(vdd)
    if " klu" not in text:
        raise measure.MeasureError("the osc fixture no longer selects KLU where expected")
    return text.replace(" klu", "")


# impulse sensitivity


def kick_schedule(period):
    """(node kind, time, charge) of every kick.

    The node kicks step through one period and the tail kicks through half of one, so that, with
    the symmetry of the cells, each covers its own node's cycle. Each kick comes at least
    SETTLE_CYCLES + FIT_CYCLES after the one before.
    """
    offsets = [k / NODE_KICKS for k in range(NODE_KICKS)] + [k / (2 * TAIL_KICKS) for k in range(TAIL_KICKS)]
    offsets += [(k + 0.5) / CHECK_KICKS for k in range(CHECK_KICKS)]
    kinds = ["node"] * NODE_KICKS + ["tail"] * TAIL_KICKS + ["node"] * CHECK_KICKS
    charges = [KICK_CHARGE] * (NODE_KICKS + TAIL_KICKS) + [2 * KICK_CHARGE] * CHECK_KICKS
    schedule, cycles, last = [], START_CYCLES, 0.0
    for kind, offset, charge in zip(kinds, offsets, charges):
        cycles += (SETTLE_CYCLES + FIT_CYCLES if schedule else 0) + (1 if offset < last else 0)
        schedule.append((kind, (cycles + offset) * period, charge))
        last = offset
    return schedule


def pulse_source(name, net, kicks):
    """PWL current into net: a trapezoid of the given charge centred at each time."""
    points = ["0 0"]
    for centre, charge in kicks:
        current = charge / (KICK_FLAT + KICK_EDGE)
        start = centre - KICK_FLAT / 2 - KICK_EDGE
        points += [f"{start:.6e} 0", f"{start + KICK_EDGE:.6e} {current:.6e}",
                   f"{start + KICK_EDGE + KICK_FLAT:.6e} {current:.6e}",
                   f"{start + 2 * KICK_EDGE + KICK_FLAT:.6e} 0"]
    rows = [" ".join(points[k:k + 6]) for k in range(0, len(points), 6)]
    return f"{name} 0 {net} PWL(\n+ " + "\n+ ".join(rows) + ")\n"


def phase_steps(edges, kick_times, settle):
    """Phase of each kick within the cycle and the phase step it caused, both in radians.

    edges are the rising crossings of the reference differential. The crossings from `settle` after
    the previous kick up to this kick, and from `settle` after this kick up to the next, lie on two
    lines of one period. The step is the shift between them, positive when the edges come earlier.
    A fit over these two stretches alone follows the slow drift of the ring's period.
    """
    edges = np.asarray(edges, dtype=float)
    kick_times = np.asarray(kick_times, dtype=float)
    if edges.ndim != 1 or len(edges) < 4 or np.any(np.diff(edges) <= 0):
        raise measure.MeasureError("crossings must be rising times, at least four")
    if len(kick_times) == 0 or np.any(np.diff(kick_times) <= 0):
        raise measure.MeasureError("kick times must rise")
    gap = float(np.min(np.diff(kick_times))) if len(kick_times) > 1 else 2 * settle
    bounds = np.concatenate([[kick_times[0] - gap], kick_times, [kick_times[-1] + gap]])
    phases, steps = [], []
    for k, kick in enumerate(kick_times):
        before = np.nonzero((edges > bounds[k] + settle) & (edges < kick))[0]
        after = np.nonzero((edges > kick + settle) & (edges < bounds[k + 2]))[0]
        if len(before) < 2 or len(after) < 2:
            raise measure.MeasureError(f"kick at {kick:.4e} s has {len(before)} crossings before and "
                                       f"{len(after)} after it, two each needed")
        index = np.concatenate([before, after])
        design = np.column_stack([index.astype(float), np.r_[np.ones(len(before)), np.zeros(len(after))],
                                  np.r_[np.zeros(len(before)), np.ones(len(after))]])
        period, start_before, start_after = np.linalg.lstsq(design, edges[index], rcond=None)[0]
        if period <= 0:
            raise measure.MeasureError(f"kick at {kick:.4e} s: crossings give no period")
        phases.append(2 * math.pi * (((kick - start_before) / period) % 1.0))
        steps.append(-2 * math.pi * (start_after - start_before) / period)
    return np.array(phases), np.array(steps)


def periodic_isf(phases, values, period=2 * math.pi):
    """Sorted phases and values of an ISF, checked, for periodic interpolation."""
    phases = np.asarray(phases, dtype=float) % period
    values = np.asarray(values, dtype=float)
    if phases.ndim != 1 or phases.shape != values.shape or len(phases) < 4:
        raise measure.MeasureError("an ISF needs at least four points of phase and value")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise measure.MeasureError("ISF holds non-finite points")
    order = np.argsort(phases)
    return phases[order], values[order]


def widest_gap(phases, period=2 * math.pi):
    """Largest gap between neighbouring phases, around the cycle."""
    ordered = np.sort(np.asarray(phases, dtype=float) % period)
    if len(ordered) < 2:
        raise measure.MeasureError("need two phases or more")
    return float(np.max(np.diff(np.concatenate([ordered, [ordered[0] + period]]))))


def isf_at(isf, phase, period=2 * math.pi):
    """Linear periodic interpolation of an ISF given as sorted (phases, values)."""
    phases, values = isf
    return np.interp(np.asarray(phase, dtype=float) % period, phases, values, period=period)


def isf_statistics(isf, period=2 * math.pi, points=3600):
    """rms and mean of an ISF over its period."""
    grid = np.linspace(0, period, points, endpoint=False)
    values = isf_at(isf, grid, period)
    return float(np.sqrt(np.mean(values ** 2))), float(np.mean(values))


def kick_deck(bench, band, vctrl, schedule, ports_to_nets, tail, saved, stop, step):
    deck = bench.deck_head("PIGQUAD ring impulse sensitivity")
    deck += core.fixture(bench.vdd) + core.TUNING_PATH
    node_kicks = [(centre, charge) for kind, centre, charge in schedule if kind == "node"]
    tail_kicks = [(centre, charge) for kind, centre, charge in schedule if kind == "tail"]
    deck += "\n* charge kicks\n"
    deck += pulse_source("Ikicknode", "ip", node_kicks)
    deck += pulse_source("Ikicktail", node_net(tail, ports_to_nets), tail_kicks)
    control = [".control", "set num_threads=1", "set numdgt=12", *core.band_lines(band, bench.vdd),
               f"alter vctrl dc = {vctrl:.6f}", f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
               "wrdata isf_kicks.txt " + " ".join(saved), ".endc", ".end"]
    return deck + "\n".join(control) + "\n"


def measure_isf(bench, band, vctrl, period, ports_to_nets, tails, bias_nodes):
    """ISF of ring node ip and of cell a's tail, and the ring's node voltages over one quiet cycle.

    period places the kicks. It comes from a run at fewer steps a cycle, whose frequency differs by a
    few tenths of a percent, so the kicks drift slowly through the cycle.
    """
    tail = next(node for node, output in tails.items() if output == "ip")
    schedule = kick_schedule(period)
    step = period / STEPS
    stop = schedule[-1][1] + (SETTLE_CYCLES + FIT_CYCLES + 1) * period
    probes = {node: probe(node, ports_to_nets) for node in sorted(bias_nodes) if probe(node, ports_to_nets) != "0"}
    for node in RING_NODES:
        probes[node] = probe(node, ports_to_nets)
    names = sorted(probes)
    saved = [probes[name] for name in names]
    path = bench.folder / "isf_kicks.txt"
    path.unlink(missing_ok=True)
    bench.run("isf_kicks", kick_deck(bench, band, vctrl, schedule, ports_to_nets, tail, saved, stop, step))
    times, vectors = measure.read_wrdata(path, names)

    # Fit every kick against the crossings of ip - in.
    edges = measure.rising_edges(times, vectors["ip"] - vectors["in"], 0.0)
    kick_times = [centre for _, centre, _ in schedule]
    phases, steps = phase_steps(edges, kick_times, SETTLE_CYCLES * period)
    charges = np.array([charge for _, _, charge in schedule])
    kinds = [kind for kind, _, _ in schedule]
    sensitivity = steps / charges
    node_index = [k for k in range(NODE_KICKS)]
    tail_index = [k for k, kind in enumerate(kinds) if kind == "tail"]
    check_index = [k for k in range(NODE_KICKS + TAIL_KICKS, len(kinds))]
    node_isf = periodic_isf(phases[node_index], sensitivity[node_index])

    # Refuse a cycle that the kicks left half covered, because the kick run's period is not exactly
    # the one that placed them.
    for name, chosen, span in (("ip", node_index, 2 * math.pi), ("tail", tail_index, math.pi)):
        gap = widest_gap(phases[chosen], span)
        if gap > 2.5 * span / len(chosen):
            raise measure.MeasureError(f"the {name} kicks leave a gap of {math.degrees(gap):.0f} deg")

    # Cells are identical, so a tail repeats every half period.
    tail_isf = periodic_isf(np.concatenate([phases[tail_index], phases[tail_index] + math.pi]),
                            np.concatenate([sensitivity[tail_index], sensitivity[tail_index]]))
    rms, _ = isf_statistics(node_isf)
    for k in check_index:
        expected = isf_at(node_isf, phases[k])
        progress(f"linearity: {charges[k] * 1e15:.1f} fC kick at {math.degrees(phases[k]):.0f} deg gives "
                 f"{sensitivity[k]:.4g} rad/C against {expected:.4g} from {KICK_CHARGE * 1e15:.1f} fC kicks "
                 f"({100 * (sensitivity[k] - expected) / rms:+.1f} % of the rms)")

    # Sample the quiet cycles before the first kick.
    quiet = edges[(edges > 0.6 * kick_times[0]) & (edges < kick_times[0] - period)]
    if len(quiet) < 3:
        raise measure.MeasureError(f"only {len(quiet)} crossings before the first kick, the ring did not start")
    period = float(np.mean(np.diff(quiet)))
    sample_times = quiet[-2] + period * np.arange(BIAS_POINTS) / BIAS_POINTS
    voltages = {name: np.interp(sample_times, times, vectors[name]) for name in names}
    references = {}
    for node, (plus, minus) in REFERENCE.items():
        crossings = measure.rising_edges(times, vectors[plus] - vectors[minus], 0.0)
        crossings = crossings[crossings <= sample_times[0]]
        if len(crossings) == 0:
            raise measure.MeasureError(f"{plus} - {minus} never rose before the bias points")
        references[node] = crossings[-1]
    return {"node": node_isf, "tail": tail_isf, "period": period, "times": sample_times,
            "voltages": voltages, "references": references, "phases": phases, "sensitivity": sensitivity,
            "kinds": kinds}


def node_isf_samples(node, found, tails):
    """ISF of a core node at the bias points, in rad/C; zero on a node that kicks cannot move."""
    period = found["period"]
    if node in RING_NODES:
        phase = 2 * math.pi * (found["times"] - found["references"][node]) / period
        return isf_at(found["node"], phase)
    if node in tails:
        reference = found["references"][tails[node]]
        phase = 2 * math.pi * (found["times"] - reference) / period
        return isf_at(found["tail"], phase)
    return np.zeros(len(found["times"]))


# ring device noise


def read_raw(path):
    """Vectors of an ngspice ASCII raw file with one real plot."""
    try:
        text = path.read_text()
    except OSError as error:
        raise measure.MeasureError(f"{path}: {error}") from error
    head, separator, body = text.partition("Values:")
    if not separator:
        raise measure.MeasureError(f"{path}: no values")
    match_count = re.search(r"No\. Variables:\s*(\d+)", head)
    match_points = re.search(r"No\. Points:\s*(\d+)", head)
    if not match_count or not match_points or "Variables:" not in head:
        raise measure.MeasureError(f"{path}: not an ngspice raw file")
    count, points = int(match_count.group(1)), int(match_points.group(1))
    listing = head.split("Variables:")[-1].strip().splitlines()
    if len(listing) != count:
        raise measure.MeasureError(f"{path}: {len(listing)} variables listed, {count} declared")
    names = [line.split()[1].lower() for line in listing]
    try:
        numbers = np.array(body.split(), dtype=float)
    except ValueError as error:
        raise measure.MeasureError(f"{path}: {error}") from error
    if numbers.size != points * (count + 1) or points < 2:
        raise measure.MeasureError(f"{path}: {numbers.size} numbers for {points} points of {count} vectors")
    table = numbers.reshape(points, count + 1)[:, 1:]
    if not np.all(np.isfinite(table)):
        raise measure.MeasureError(f"{path}: non-finite values")
    return {name: table[:, k] for k, name in enumerate(names)}


def device_noise_deck(bench, devices, voltages, ports_to_nets, low, high):
    """Each device alone with its terminals held at a bias point; every drain current is summed
    into one output, and the per-device listing splits it.

    With every terminal held, a device's drain current noise is its own Norton source, which is
    what a kick into its drain node stands for.
    """
    lines = [bench.deck_head("PIGQUAD ring device noise at the cycle's bias points"),
             "Vnoisein noisein 0 dc 0 ac 1", "Rnoisein noisein 0 1k", "Rsum sum 0 1"]
    instances = []
    for device in devices:
        for point in range(BIAS_POINTS):
            tag = f"xn{len(instances)}"
            nets = []
            for terminal, node in zip("dgsb", device.nodes):
                net = f"{tag}{terminal}"
                lines.append(f"V{net} {net} 0 {voltage_at(node, point, voltages, ports_to_nets):.6f}")
                nets.append(net)
            lines.append(f"{tag} {' '.join(nets)} {device.model} {device.parameters}")
            lines.append(f"F{tag} 0 sum V{tag}d 1")
            instances.append((device.name, point, tag))
    lines += [".control", "set num_threads=1", "set numdgt=12", "set filetype=ascii", "op",
              f"noise v(sum) Vnoisein dec {NOISE_POINTS_PER_DECADE} {low:.6g} {high:.6g} 1",
              "setplot noise1", "write isf_device_noise.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n", instances


def voltage_at(node, point, voltages, ports_to_nets):
    if node in ports_to_nets and ports_to_nets[node] == "0":
        return 0.0
    if node in voltages:
        return float(voltages[node][point])
    raise measure.MeasureError(f"no bias point voltage for node {node}")


def device_vectors(raw, tag):
    """Total and flicker drain-current noise of one instance of the device deck, in A/rtHz."""
    prefix = f"onoise.m.{tag}."
    totals = [name for name in raw if name.startswith(prefix) and name.count(".") == 3]
    flickers = [name for name in raw if name.startswith(prefix) and name.endswith(".1overf")]
    if len(totals) != 1 or len(flickers) != 1:
        raise measure.MeasureError(f"the noise listing has no single entry for {tag}")
    total, flicker = raw[totals[0]], raw[flickers[0]]
    white_squared = total ** 2 - flicker ** 2
    if np.any(white_squared < -1e-6 * total ** 2):
        raise measure.MeasureError(f"{tag}: flicker noise above the total")
    return np.sqrt(np.maximum(white_squared, 0.0)), flicker


def white_phase_noise(f, isf, white):
    """S_phi(f) of a white, cycle-modulated current: mean(h^2 i_w^2) / (2 pi f)^2, one-sided.

    isf (rad/C) and white (A/rtHz, one-sided) are given at equally spaced points of one cycle.
    """
    isf, white = check_cycle(isf, white)
    f = check_frequencies(f)
    return float(np.mean(isf ** 2 * white ** 2)) / (2 * math.pi * f) ** 2


def flicker_phase_noise(f, isf, flicker):
    """S_phi(f) of a slow current modulated over the cycle: mean(h i_f(f))^2 / (2 pi f)^2, one-sided.

    flicker holds the density (A/rtHz) at each cycle point (rows) and each frequency (columns).
    """
    f = check_frequencies(f)
    isf = np.asarray(isf, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if flicker.shape != (len(isf), len(f)):
        raise measure.MeasureError(f"flicker density of shape {flicker.shape}, {(len(isf), len(f))} expected")
    check_cycle(isf, flicker[:, 0])
    if np.any(flicker < 0) or not np.all(np.isfinite(flicker)):
        raise measure.MeasureError("flicker density must be finite and not negative")
    return np.mean(isf[:, None] * flicker, axis=0) ** 2 / (2 * math.pi * f) ** 2


def fm_phase_noise(f, sensitivity, voltage_noise):
    """S_phi(f) = (df/dV)^2 v_n(f)^2 / f^2 of a slow node, one-sided, v_n in V/rtHz (one-sided)."""
    f = check_frequencies(f)
    voltage_noise = np.asarray(voltage_noise, dtype=float)
    if voltage_noise.shape != f.shape or np.any(voltage_noise < 0) or not np.all(np.isfinite(voltage_noise)):
        raise measure.MeasureError("node noise must be finite, not negative and one value a frequency")
    if not math.isfinite(sensitivity):
        raise measure.MeasureError("df/dV is not finite")
    return (sensitivity * voltage_noise / f) ** 2


def check_cycle(isf, density):
    isf = np.asarray(isf, dtype=float)
    density = np.asarray(density, dtype=float)
    if isf.ndim != 1 or isf.shape != density.shape or len(isf) < 2:
        raise measure.MeasureError("ISF and density must be given at the same cycle points, two or more")
    if not (np.all(np.isfinite(isf)) and np.all(np.isfinite(density))) or np.any(density < 0):
        raise measure.MeasureError("ISF and density must be finite, the density not negative")
    return isf, density


def check_frequencies(f):
    f = np.atleast_1d(np.asarray(f, dtype=float))
    if f.ndim != 1 or len(f) == 0 or np.any(f <= 0) or not np.all(np.isfinite(f)):
        raise measure.MeasureError("frequencies must be positive and finite")
    return f


def on_grid(freqs, values, grid):
    """Density at grid from values at freqs, interpolated in power against log f."""
    freqs = np.asarray(freqs, dtype=float)
    grid = check_frequencies(grid)
    if freqs[0] > grid.min() * (1 + 1e-9) or freqs[-1] < grid.max() * (1 - 1e-9):
        raise measure.MeasureError(f"noise from {freqs[0]:.4g} to {freqs[-1]:.4g} Hz does not span the "
                                   f"frequencies asked for")
    return np.sqrt(np.interp(np.log(grid), np.log(freqs), np.asarray(values, dtype=float) ** 2))


def ring_phase_noise(bench, ring_devices, sources, found, tails, ports_to_nets, freqs, low, high):
    """S_phi by ring source from the devices' noise at the bias points and the ISF."""
    deck, instances = device_noise_deck(bench, ring_devices, found["voltages"], ports_to_nets, low, high)
    path = bench.folder / "isf_device_noise.raw"
    path.unlink(missing_ok=True)
    bench.run("isf_device_noise", deck)
    raw = read_raw(path)
    noise_freqs = raw.get("frequency")
    if noise_freqs is None:
        raise measure.MeasureError(f"{path}: no frequency vector")
    result = {SWITCHING: np.zeros(len(freqs)), TAILS: np.zeros(len(freqs))}
    by_device = {}
    for name, point, tag in instances:
        white, flicker = device_vectors(raw, tag)
        by_device.setdefault(name, []).append((point, white[-1], on_grid(noise_freqs, flicker, freqs)))
    for device in ring_devices:
        rows = sorted(by_device[device.name])
        white = np.array([row[1] for row in rows])
        flicker = np.array([row[2] for row in rows])
        first, second = device.channel
        isf = node_isf_samples(first, found, tails) - node_isf_samples(second, found, tails)
        s_phi = white_phase_noise(freqs, isf, white) + flicker_phase_noise(freqs, isf, flicker)
        result[sources[device.name]] += s_phi
    return result


# slow common-bias nodes


def shift_deck(bench, band, vctrl, injections, ports_to_nets, runs):
    """Short transients at 50 steps a cycle, one for each set of injected currents."""
    step = PERIOD_GUESS / FREQUENCY_STEPS
    stop = SHIFT_START + (SHIFT_CYCLES + 1.5) * PERIOD_GUESS * 1.1
    deck = bench.deck_head("PIGQUAD ring frequency against its bias nodes")
    deck += core.fixture(bench.vdd) + core.TUNING_PATH + "\n* bias node shifts\n"
    for node in injections:
        deck += f"Ishift_{node} 0 {node_net(node, ports_to_nets)} dc 0\n"
    control = [".control", "set num_threads=1", "set numdgt=12", *core.band_lines(band, bench.vdd),
               f"alter vctrl dc = {vctrl:.6f}"]
    for run, currents in enumerate(runs):
        control += [f"alter ishift_{node} dc = {currents.get(node, 0.0):.6e}" for node in injections]
        control += [f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
                    f"wrdata isf_shift_{run}.txt v(ip) v(in)", "destroy all"]
    return deck + "\n".join(control + [".endc", ".end"]) + "\n"


def shifted_frequency(path):
    """Frequency over SHIFT_CYCLES after SHIFT_START."""
    times, vectors = measure.read_wrdata(path, ["ip", "in"])
    edges = measure.rising_edges(times, vectors["ip"] - vectors["in"], 0.0)
    edges = edges[edges >= SHIFT_START]
    if len(edges) < SHIFT_CYCLES + 1:
        raise measure.MeasureError(f"{path}: {len(edges)} crossings after start-up, {SHIFT_CYCLES + 1} needed")
    return measure.frequency(edges[:SHIFT_CYCLES + 1])


def bias_noise_deck(bench, band, vctrl, nodes, ports_to_nets, low, high):
    """Operating point, .noise of each slow node, and each node's DC resistance from a test current."""
    deck = bench.deck_head("PIGQUAD ring bias node noise")
    deck += noise_fixture(bench.vdd) + core.TUNING_PATH + "\n* test currents\n"
    for node in nodes:
        deck += f"Itest_{node} 0 {node_net(node, ports_to_nets)} dc 0\n"
    deck += "Vnoisein noisein 0 dc 0 ac 1\nRnoisein noisein 0 1k\n"
    setup = [*core.band_lines(band, bench.vdd), f"alter vctrl dc = {vctrl:.6f}"]
    control = [".control", "set num_threads=1", "set numdgt=12", "set filetype=ascii", *setup, "op"]
    control += [f"print {probe(node, ports_to_nets)}" for node in nodes]

    # Reset before each .noise, because its operating point fails to converge from the last one's.
    for index, node in enumerate(nodes):
        control += ["reset", *setup,
                    f"noise {probe(node, ports_to_nets)} vnoisein dec {NOISE_POINTS_PER_DECADE} {low:.6g} {high:.6g} 1",
                    f"setplot noise{2 * index + 1}", f"write isf_bias_{index}.raw"]
    for node in nodes:
        control += [f"alter itest_{node} dc = {TEST_CURRENT:.3e}", "op"]
        control += [f"let test_{node}_{other} = {probe(other, ports_to_nets)}" for other in nodes]
        control += ["print " + " ".join(f"test_{node}_{other}" for other in nodes), f"alter itest_{node} dc = 0"]
    return deck + "\n".join(control + [".endc", ".end"]) + "\n"


def printed_values(text, names):
    """`name = value` lines that ngspice's print wrote, by name."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise measure.MeasureError("values missing from the log: " + ", ".join(missing))
    return [found[name.lower()] for name in names]


def device_contributions(raw, devices):
    """Noise density at the output of each core device, by device name (V/rtHz).

    A MOSFET is listed as onoise.m.xring.NAME.MODEL, a resistor by the pieces of its own
    subcircuit (onoise_r.xring.NAME.x0.rbody, ...), which are added in power.
    """
    found = {}
    for name, values in raw.items():
        match = (re.match(r"^onoise\.m\.xring\.(x\w+)\.[^.]+$", name)
                 or re.match(r"^onoise_r\.xring\.(x\w+)\.x\w+\.r(?:body|head)$", name))
        if match:
            key = match.group(1)
            found[key] = np.sqrt(found.get(key, 0.0) ** 2 + values ** 2)
    missing = [device.name for device in devices if device.name not in found]
    if missing:
        raise measure.MeasureError(f"the noise listing misses {len(missing)} devices, {missing[0]} first")
    return found


SLOW_NODES = ("itune", "vunit", "vbc", "vpa", "vpb")

# A leg gate hangs from this node through its switch, so a shift injected at the gate moves it too.
GATE_PARENTS = {"gn": "itune", "xcella_gp": "vpa", "xcellb_gp": "vpb"}


def gate_kind(node):
    return next((kind for kind in GATE_PARENTS if node.startswith(kind)), None)


def bias_phase_noise(bench, band, vctrl, devices, sources, switched_gates, switches, ports_to_nets, freqs,
                     low, high):
    """S_phi by common-bias source, with the switches of the band legs under the tail legs' name.

    Each kind of leg gate is measured at its widest active leg. Every active leg hangs from an equal
    switch, so its gate carries the same noise voltage, and its df/dV scales with the leg's width.
    """
    widths = leg_widths(devices)
    widest = {}
    for node in sorted(switched_gates):
        kind = gate_kind(node)
        if kind and active_gate(node, band) and (kind not in widest or widths[node] > widths[widest[kind]]):
            widest[kind] = node
    nodes = list(SLOW_NODES) + sorted(widest.values())
    for path in bench.folder.glob("isf_bias_*.raw"):
        path.unlink()
    text = bench.run("isf_bias", bias_noise_deck(bench, band, vctrl, nodes, ports_to_nets, low, high))
    rest = printed_values(text, [probe(node, ports_to_nets) for node in nodes])
    response = {}
    for node in nodes:
        tested = printed_values(text, [f"test_{node}_{other}" for other in nodes])
        response[node] = {other: (after - before) / TEST_CURRENT for other, before, after in zip(nodes, rest, tested)}

    # Shift every measured node by about SHIFT_VOLTS, one run each after a run with none.
    currents = {node: SHIFT_VOLTS / abs(response[node][node]) for node in nodes}
    for path in bench.folder.glob("isf_shift_*.txt"):
        path.unlink()
    bench.run("isf_shift", shift_deck(bench, band, vctrl, nodes, ports_to_nets,
                                      [{}] + [{node: currents[node]} for node in nodes]))
    base_frequency = shifted_frequency(bench.folder / "isf_shift_0.txt")
    progress(f"ring at {base_frequency / 1e6:.2f} MHz with no shift")

    # Take each node's move from the operating point, which the .noise runs share; the oscillating
    # ring's ripple on these nodes would swamp a few millivolts in the transients.
    sensitivity = {}
    for run, node in enumerate(nodes, start=1):
        df = shifted_frequency(bench.folder / f"isf_shift_{run}.txt") - base_frequency
        moved = {other: currents[node] * response[node][other] for other in nodes}
        if node in SLOW_NODES:
            sensitivity[node] = df / moved[node]
        else:
            parent = GATE_PARENTS[gate_kind(node)]
            sensitivity[node] = gate_sensitivity(node, df, moved, parent, sensitivity[parent])
    scale = {node: sum((widths[other] / widths[node]) ** 2 for other in switched_gates
                       if gate_kind(other) == gate_kind(node) and active_gate(other, band))
             for node in widest.values()}

    # Read every device's noise on every node.
    counted = [device for device in devices if sources[device.name] in (MASTER, REPLICA, UNIT_BIAS, TRIM_DACS)]
    gate_switches = {node: [device for device in devices if device.name in switches and node in device.channel]
                     for node in widest.values()}
    on_nodes, best = {}, {}
    for index, node in enumerate(nodes):
        raw = read_raw(bench.folder / f"isf_bias_{index}.raw")
        noise_freqs = raw.get("frequency")
        total = raw.get("onoise_spectrum")
        if noise_freqs is None or total is None:
            raise measure.MeasureError(f"isf_bias_{index}.raw: no frequency or output noise vector")
        contributions = device_contributions(raw, counted + gate_switches.get(node, []))
        levels = [float(on_grid(noise_freqs, total, [f])[0]) * 1e9 for f in (1e5, 1e6)]
        progress(f"{node}: df/dV {sensitivity[node] / 1e9:+.4g} GHz/V, DC resistance {response[node][node] / 1e3:.3g} "
                 f"kohm, noise {levels[0]:.4g} nV/rtHz at 100 kHz and {levels[1]:.4g} at 1 MHz with pq_vtoi's")
        for device in counted:
            on_nodes.setdefault(device.name, {})[node] = on_grid(noise_freqs, contributions[device.name], freqs)
        for device in gate_switches.get(node, []):
            best[device.name] = scale[node] * fm_phase_noise(
                freqs, sensitivity[node], on_grid(noise_freqs, contributions[device.name], freqs))

    # Count each device once, at the first node down the bias chain that it reaches. That node's
    # df/dV holds every path beyond it, some of which cancel (the DAC unit bias moves the replica and
    # the DACs alike), so a node further down would overstate the device.
    for device in counted:
        home = home_node(on_nodes[device.name], SLOW_NODES)
        if home:
            best[device.name] = fm_phase_noise(freqs, sensitivity[home], on_nodes[device.name][home])
    result = {name: np.zeros(len(freqs)) for name in (MASTER, REPLICA, UNIT_BIAS, TRIM_DACS, TAILS)}
    for name, s_phi in best.items():
        result[sources[name]] += s_phi
    return result, sensitivity, base_frequency


def home_node(noise_by_node, order, share=HOME_SHARE):
    """First node in order whose noise from a device reaches `share` of the device's largest, in rms.

    A device that is silent on every node has none.
    """
    power = {node: float(np.sum(np.asarray(noise) ** 2)) for node, noise in noise_by_node.items()}
    if not power or not all(math.isfinite(value) for value in power.values()):
        raise measure.MeasureError("no finite noise to place the device by")
    largest = max(power.values())
    if largest == 0:
        return None
    for node in order:
        if node in power and power[node] >= share ** 2 * largest:
            return node
    raise measure.MeasureError("the device's noise reaches none of the nodes in order")


def gate_sensitivity(node, df, dv, parent, parent_sensitivity):
    """df/dV of a leg gate alone: the parent's move, which carries every leg gate with it, is taken out."""
    own = dv[node] - dv[parent]
    if abs(own) < 0.2 * SHIFT_VOLTS:
        raise measure.MeasureError(f"{node} moved only {own * 1e3:.3f} mV against {parent}")
    return (df - parent_sensitivity * dv[parent]) / own


def active_gate(node, band):
    """A leg gate of a band leg that the band switches on."""
    match = re.search(r"(\d+)$", node)
    return bool(match) and int(match.group(1)) <= band


def leg_widths(devices):
    """Summed width of the legs on each leg gate node."""
    widths = {}
    for device in devices:
        if device.is_mosfet:
            match = re.search(r"\bw=([0-9.eE+-]+)", device.parameters)
            if match:
                widths[device.nodes[1]] = widths.get(device.nodes[1], 0.0) + float(match.group(1))
    return widths


# interface


def oscillator_noise(bench, band, vctrl, freqs):
    """Free-running phase noise of the I output by source, at the ring's operating point.

    The extracted ring core runs from pq_vtoi at vctrl, with the four pq_buf loaded as on the osc
    bench. Returns {source name: (group, s_phi)}, with group "ring" or "common bias" and s_phi the
    one-sided S_phi(f) in rad^2/Hz at each of freqs, of the oscillator alone. L(f) is S_phi / 2.
    Every density here is one-sided, as ngspice's .noise gives it.

    Ring sources: the ISF h (rad/C) of ip and of a tail comes from charge kicks in one transient,
    and each ring device's drain-current noise from .noise with its terminals held at BIAS_POINTS
    points of the cycle. White noise i_w diffuses the phase at mean(h^2 i_w^2) / 2 rad^2/s, which
    gives S_phi = mean(h^2 i_w^2) / (2 pi f)^2. Flicker i_f(f) gives mean(h i_f)^2 / (2 pi f)^2.
    h is the ISF of the drain node less that of the source node.

    Common-bias sources: .noise of each slow node at the operating point, split by device, and the
    node's d f / d V from two short transients give S_phi = (df/dV)^2 v_n^2 / f^2. pq_vtoi feeds
    itune as in the ring, and its own devices' entries are left out of the split, because that
    source is counted with the loop's. The switches of the band legs are counted with the tail legs.
    """
    return measure_oscillator(bench, band, vctrl, freqs)[0]


def measure_oscillator(bench, band, vctrl, freqs):
    """oscillator_noise's sources, and a dict of the figures found on the way."""
    freqs = check_frequencies(freqs)
    started = time.monotonic()
    low, high = freqs.min() / 2, freqs.max() * 2
    ports, devices = read_core(bench.netlist)
    ports_to_nets = port_map(ports)
    sources, tails, switched_gates, switches = classify(devices)
    ring_devices = kicked_devices(devices, sources, switches)
    bias_nodes = {node for device in ring_devices for node in device.nodes}

    # Run the slow nodes first, because their run with no shift gives the period for the kicks.
    bias, sensitivity, frequency = bias_phase_noise(bench, band, vctrl, devices, sources, switched_gates, switches,
                                                    ports_to_nets, freqs, low, high)
    found = measure_isf(bench, band, vctrl, 1 / frequency, ports_to_nets, tails, bias_nodes)
    rms, mean = isf_statistics(found["node"])
    tail_rms, tail_mean = isf_statistics(found["tail"])
    progress(f"ISF of ip: rms {rms * 1e-15:.4g} rad/fC, mean {mean * 1e-15:.4g} rad/fC; of a tail: rms "
             f"{tail_rms * 1e-15:.4g} rad/fC, mean {tail_mean * 1e-15:.4g} rad/fC; period "
             f"{found['period'] * 1e12:.1f} ps")
    result = ring_phase_noise(bench, ring_devices, sources, found, tails, ports_to_nets, freqs, low, high)
    for name, s_phi in bias.items():
        result[name] = result.get(name, 0.0) + s_phi
    output = {name: (SOURCE_GROUPS[name], s_phi) for name, s_phi in result.items()}
    for name, (group, s_phi) in output.items():
        progress(f"{name} ({group}): L = {level_dbc(freqs, s_phi, 1e5):.1f} dBc/Hz at 100 kHz, "
                 f"{level_dbc(freqs, s_phi, 1e6):.1f} at 1 MHz")
    minutes = (time.monotonic() - started) / 60
    progress(f"oscillator noise took {minutes:.1f} min")
    details = {"isf_rms": rms, "isf_mean": mean, "tail_isf_rms": tail_rms, "tail_isf_mean": tail_mean,
               "frequency": frequency, "sensitivity": sensitivity, "minutes": minutes}
    return output, details


def level_dbc(freqs, s_phi, frequency):
    """L = S_phi / 2 at one frequency in dBc/Hz, interpolated on log scales."""
    if np.any(np.asarray(s_phi) <= 0):
        raise measure.MeasureError("a phase-noise spectrum holds a value that is not positive")
    return 10 * math.log10(np.exp(np.interp(math.log(frequency), np.log(freqs), np.log(s_phi))) / 2)
