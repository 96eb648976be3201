"""Ring phase noise by source."""

import concurrent.futures
import contextlib
import copy
import heapq
import itertools
import math
import re
import threading
import time

import numpy as np

from pigquad import core, measure
from pigquad.spice import progress, read_subcircuits

RING_NODES = ("ip", "in", "qp", "qn")

# Only ip and cell a's tail are kicked. The two cells and their loads are alike, so every ring node
# is given the ISF of ip against the rising zero crossing of its own differential, and each tail
# that of cell a's tail against its cell's positive output; layout mismatch is ignored.
REFERENCE = {"ip": ("ip", "in"), "in": ("in", "ip"), "qp": ("qp", "qn"), "qn": ("qn", "qp")}

# kick transient
STEPS = 200
START_CYCLES = 12
SETTLE_CYCLES = 2
FIT_CYCLES = 2
NODE_KICKS = 18
TAIL_KICKS = 6
CHECK_KICKS = 2
KICK_CHARGE = 1e-15
KICK_EDGE = 5e-12
KICK_FLAT = 10e-12
KICK_RUNS = 2

# cycle bias points
BIAS_POINTS = 16
NOISE_RUNS = 4

# ngspice runs at once, one folder each
WORKERS = 4
URGENT, ROUTINE = 0, 1

# slow nodes and their frequency runs, timed for a ring near 800 MHz
PERIOD_GUESS = 1 / 800e6
FREQUENCY_STEPS = 50
SHIFT_START = 10e-9
SHIFT_CYCLES = 6
SHIFT_VOLTS = 5e-3
# A 1 nA test moves the filtered lines by about 1 mV and sizes the shifts, whose runs measure
# their own moves.
TEST_CURRENT = 1e-9
NOISE_POINTS_PER_DECADE = 5

RING_GROUP = "ring"
BIAS_GROUP = "common bias"
SWITCHING = "ring switching devices and loads"
TAILS = "tail legs and trim units"
TUNE_MASTER = "tune master"
STATIC = "static master and line"
AMPLIFIER = "replica amplifier"
SWING = "swing reference"
REPLICA = "replica half-cell"

SOURCE_GROUPS = {SWITCHING: RING_GROUP, TAILS: RING_GROUP, TUNE_MASTER: BIAS_GROUP, STATIC: BIAS_GROUP,
                 AMPLIFIER: BIAS_GROUP, SWING: BIAS_GROUP, REPLICA: BIAS_GROUP}

# Slow nodes, and the source whose devices drive each through their channels. A bias device is
# converted at the node that its source acts through; the replica half-cell acts through vp.
SLOW_NODES = ("itune", "vstat", "vref", "vp")
LINE_SOURCES = {"itune": TUNE_MASTER, "vstat": STATIC, "vref": SWING, "vp": AMPLIFIER}
HOME = {TUNE_MASTER: "itune", STATIC: "vstat", SWING: "vref", AMPLIFIER: "vp", REPLICA: "vp"}

RAILS = {"vdd", "vss"}
CONTROL_PORT = re.compile(r"^(band\d|trim[ab]\d)$")


class Device:
    """One MOSFET or resistor of the core, named and wired as ngspice flattens it below xring."""

    def __init__(self, name, nodes, model, parameters):
        self.name = name
        self.nodes = nodes
        self.model = model
        self.parameters = parameters

    @property
    def is_mosfet(self):
        return "fet_" in self.model

    @property
    def gate(self):
        return self.nodes[1] if self.is_mosfet else None

    @property
    def channel(self):
        """The two nodes between which the device's noise current flows."""
        if self.is_mosfet:
            return self.nodes[0], self.nodes[2]
        return self.nodes[0], self.nodes[1]


class Network:
    """Devices joined by nodes of their own, which no other part of the core drives."""

    def __init__(self, source, devices, isf_nodes):
        self.source = source
        self.devices = devices
        self.isf_nodes = isf_nodes

    def outer_nodes(self, separators):
        return sorted({node for device in self.devices for node in device.nodes if node in separators})


def flatten(subcircuits, name, prefix, nets, path, depth=0):
    """Kit devices below one subcircuit instance; capacitors, which are silent, are left out."""
    if depth > 8:
        raise measure.MeasureError(f"{path}: subcircuits nest too deep below {name}")
    ports, lines = subcircuits[name]
    devices = []
    for fields in lines:
        head = fields[0]
        if head.startswith("c"):
            continue
        if not head.startswith("x"):
            raise measure.MeasureError(f"{path}: {name} holds '{' '.join(fields)}', which is no kit device")
        positional = [field for field in fields if "=" not in field]
        if len(positional) < 3:
            raise measure.MeasureError(f"{path}: '{' '.join(fields)}' has no nodes")
        model = positional[-1]
        nodes = [nets.get(node, prefix + node) for node in positional[1:-1]]
        parameters = " ".join(field for field in fields[len(positional):] if "=" in field)
        if model.startswith("sky130_fd_pr__cap"):
            continue
        if model.startswith("sky130_fd_pr__"):
            expected = 4 if "fet_" in model else 3
            if len(nodes) != expected or not ("fet_" in model or "res_" in model):
                raise measure.MeasureError(f"{path}: '{' '.join(fields)}' has {len(nodes)} nodes, {expected} expected")
            devices.append(Device(prefix + head, nodes, model, parameters))
        elif model in subcircuits:
            child_ports = subcircuits[model][0]
            if len(child_ports) != len(nodes):
                raise measure.MeasureError(f"{path}: {head} gives {model} {len(nodes)} nodes for "
                                           f"{len(child_ports)} ports")
            devices += flatten(subcircuits, model, f"{prefix}{head}.", dict(zip(child_ports, nodes)), path,
                               depth + 1)
        else:
            raise measure.MeasureError(f"{path}: {head} is an instance of {model}, which the netlist lacks")
    return devices


def read_core(path, name="pq_ringcore"):
    """Ports and noisy devices of the core, its sub-blocks flattened with ngspice's dotted names."""
    try:
        text = path.read_text()
    except OSError as error:
        raise measure.MeasureError(f"{path}: {error}") from error
    subcircuits = read_subcircuits(text)
    if name not in subcircuits:
        raise measure.MeasureError(f"{path}: no subcircuit {name}")
    ports = subcircuits[name][0]
    devices = flatten(subcircuits, name, "", {port: port for port in ports}, path)
    if not devices:
        raise measure.MeasureError(f"{path}: {name} holds no devices")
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


def channel_groups(devices, separators):
    """Devices joined through channel nodes outside separators, as lists in netlist order."""
    parent = list(range(len(devices)))

    def root(k):
        while parent[k] != k:
            parent[k] = parent[parent[k]]
            k = parent[k]
        return k

    owner = {}
    for k, device in enumerate(devices):
        for node in device.channel:
            if node in separators:
                continue
            if node in owner:
                parent[root(k)] = root(owner[node])
            else:
                owner[node] = k
    groups = {}
    for k, device in enumerate(devices):
        groups.setdefault(root(k), []).append(device)
    return list(groups.values())


def logic_nodes(ports, devices):
    """Nets of the band decoder and the trim inverters: every net that only devices gated from
    the band and trim inputs, or from other such nets, drive."""
    logic = {port for port in ports if CONTROL_PORT.match(port)}
    groups = channel_groups(devices, RAILS)
    changed = True
    while changed:
        changed = False
        for group in groups:
            nodes = {node for device in group for node in device.channel} - RAILS - logic
            if nodes and all(device.is_mosfet and device.gate in logic | RAILS for device in group):
                logic |= nodes
                changed = True
    return logic


def classify(ports, devices):
    """The core's noisy devices as networks, each named by its source, with the tails and the
    nodes that separate networks."""
    tails = tail_nodes(devices)
    missing = [node for node in SLOW_NODES if not any(node in device.nodes for device in devices)]
    if missing:
        raise measure.MeasureError("the core has no node " + ", ".join(missing))
    logic = logic_nodes(ports, devices)
    quiet = RAILS | logic
    noisy = [device for device in devices
             if not (device.is_mosfet and device.nodes[0] == device.nodes[2]) and not set(device.channel) <= quiet]
    separators = quiet | set(RING_NODES) | set(tails) | set(SLOW_NODES)
    networks = []
    for group in channel_groups(noisy, separators):
        touched = {node for device in group for node in device.channel}
        isf_nodes = tuple(sorted(touched & (set(RING_NODES) | set(tails))))
        lines = sorted(touched & set(SLOW_NODES))
        gates = {device.gate for device in group}
        if touched & set(RING_NODES):
            source = SWITCHING
        elif isf_nodes:
            source = TAILS
        elif len(lines) == 1:
            source = LINE_SOURCES[lines[0]]
        elif lines:
            raise measure.MeasureError(f"{group[0].name} and its network drive {lines} at once")
        elif "vp" in gates and gates & {"vstat", "itune"}:
            source = REPLICA
        else:
            source = None
        networks.append(Network(source, group, isf_nodes))
        if len(isf_nodes) > 1 and len(group) > 1:
            raise measure.MeasureError(f"{group[0].name} and its network reach {isf_nodes}; one node or one "
                                       f"device is expected")

    # Count the filters' start-up timer with the static line, because it drives the bypass switches'
    # gates directly or through its own stages.
    timer = {device.gate for network in networks if network.source in (STATIC, SWING)
             for device in network.devices if device.is_mosfet} - separators
    unnamed = [network for network in networks if network.source is None]
    while unnamed:
        reached = [network for network in unnamed
                   if {node for device in network.devices for node in device.channel} & timer]
        if not reached:
            raise measure.MeasureError(f"{unnamed[0].devices[0].name}: its network belongs to no known source")
        for network in reached:
            network.source = STATIC
            timer |= {device.gate for device in network.devices if device.is_mosfet} - separators
            unnamed.remove(network)
    absent = [name for name in SOURCE_GROUPS if not any(network.source == name for network in networks)]
    if absent:
        raise measure.MeasureError("the core has no " + ", ".join(absent))
    return networks, tails, separators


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


# runs side by side


class Slots:
    """A fixed number of places for ngspice runs, given to the waiting run of lowest priority first
    and to the earliest among equals."""

    def __init__(self, count):
        if count < 1:
            raise ValueError("a pool needs one place or more")
        self.free = count
        self.waiting = []
        self.arrivals = itertools.count()
        self.condition = threading.Condition()

    @contextlib.contextmanager
    def held(self, priority=ROUTINE):
        with self.condition:
            ticket = (priority, next(self.arrivals))
            heapq.heappush(self.waiting, ticket)
            self.condition.wait_for(lambda: self.free > 0 and self.waiting[0] == ticket)
            heapq.heappop(self.waiting)
            self.free -= 1
            self.condition.notify_all()
        try:
            yield
        finally:
            with self.condition:
                self.free += 1
                self.condition.notify_all()


SLOTS = Slots(WORKERS)


def worker(bench, name, priority=ROUTINE):
    """A copy of bench that runs ngspice in a folder of its own below the bench's, each run in one of
    SLOTS.

    Output files left from an earlier bench run are removed first, so that a run that writes none
    cannot pass an old one off as its own.
    """
    copied = copy.copy(bench)
    copied.folder = bench.folder / name
    copied.folder.mkdir(parents=True, exist_ok=True)
    for path in copied.folder.iterdir():
        if path.suffix in (".txt", ".raw", ".log"):
            path.unlink()
    plain = type(bench).run

    def run(run_name, deck):
        with SLOTS.held(priority):
            started = time.monotonic()
            text = plain(copied, run_name, deck)
        progress(f"{name}/{run_name}: {time.monotonic() - started:.1f} s")
        return text

    copied.run = run
    return copied


def side_by_side(*tasks):
    """The results of the callables, each run in a thread of its own, in order.

    Every task runs to its end before the first failure is raised.
    """
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, len(tasks))) as pool:
        futures = [pool.submit(task) for task in tasks]
    return [future.result() for future in futures]


@contextlib.contextmanager
def timed(step):
    """Log a step's wall time when it ends."""
    started = time.monotonic()
    yield
    progress(f"step {step}: {time.monotonic() - started:.1f} s")


# impulse sensitivity


def kick_list():
    """(node kind, offset in the cycle, charge) of every kick, in the order they are given.

    The node kicks step through one period and the tail kicks through half of one, so that, with
    the symmetry of the cells, each covers its own node's cycle.
    """
    offsets = [k / NODE_KICKS for k in range(NODE_KICKS)] + [k / (2 * TAIL_KICKS) for k in range(TAIL_KICKS)]
    offsets += [(k + 0.5) / CHECK_KICKS for k in range(CHECK_KICKS)]
    kinds = ["node"] * NODE_KICKS + ["tail"] * TAIL_KICKS + ["node"] * CHECK_KICKS
    charges = [KICK_CHARGE] * (NODE_KICKS + TAIL_KICKS) + [2 * KICK_CHARGE] * CHECK_KICKS
    return list(zip(kinds, offsets, charges))


def kick_schedule(period, kicks=None):
    """(node kind, time, charge) of kicks in one transient, every kick unless given a part of
    kick_list().

    The first kick comes after START_CYCLES, and each one at least SETTLE_CYCLES + FIT_CYCLES after
    the one before.
    """
    kicks = kick_list() if kicks is None else kicks
    schedule, cycles, last = [], START_CYCLES, 0.0
    for kind, offset, charge in kicks:
        cycles += (SETTLE_CYCLES + FIT_CYCLES if schedule else 0) + (1 if offset < last else 0)
        schedule.append((kind, (cycles + offset) * period, charge))
        last = offset
    return schedule


def kick_runs(period, runs=None):
    """The kicks in order, split into runs (by default KICK_RUNS) transients of nearly equal count,
    each from its own start."""
    kicks = kick_list()
    runs = KICK_RUNS if runs is None else runs
    if not 1 <= runs <= len(kicks):
        raise measure.MeasureError(f"{len(kicks)} kicks cannot be split into {runs} runs")
    bounds = [round(k * len(kicks) / runs) for k in range(runs + 1)]
    return [kick_schedule(period, kicks[start:stop]) for start, stop in zip(bounds, bounds[1:])]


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
    deck += "\n* charge kicks\n"
    for name, net, kind in (("Ikicknode", "ip", "node"), ("Ikicktail", node_net(tail, ports_to_nets), "tail")):
        kicks = [(centre, charge) for found, centre, charge in schedule if found == kind]
        if kicks:
            deck += pulse_source(name, net, kicks)

    # Save only the written vectors, because every node of the extracted core takes about 2.7 GB a run.
    control = [".control", "set num_threads=1", "set numdgt=12", *core.band_lines(band, bench.vdd),
               f"alter vctrl dc = {vctrl:.6f}", "save " + " ".join(saved),
               f"tran {step:.4g} {stop:.4g} 0 {step:.4g}", "wrdata isf_kicks.txt " + " ".join(saved), ".endc", ".end"]
    return deck + "\n".join(control) + "\n"


def kicked_run(bench, band, vctrl, schedule, ports_to_nets, tail, probes, period):
    """One kick transient in its own folder: its time axis and the probed vectors, by name."""
    names = sorted(probes)
    stop = schedule[-1][1] + (SETTLE_CYCLES + FIT_CYCLES + 1) * period
    step = period / STEPS
    deck = kick_deck(bench, band, vctrl, schedule, ports_to_nets, tail, [probes[name] for name in names], stop, step)
    bench.run("isf_kicks", deck)
    return measure.read_wrdata(bench.folder / "isf_kicks.txt", names)


def measure_isf(bench, band, vctrl, period, ports_to_nets, tails, bias_nodes):
    """ISF of ring node ip and of cell a's tail, and the ring's node voltages over one quiet cycle.

    period places the kicks. It comes from a run at fewer steps a cycle, whose frequency differs by a
    few tenths of a percent, so the kicks drift slowly through the cycle. The kicks are split into
    KICK_RUNS transients that run side by side, each from its own start, and the first of them also
    gives the quiet cycle before its first kick.
    """
    tail = next(node for node, output in tails.items() if output == "ip")
    runs = kick_runs(period)
    probes = {node: probe(node, ports_to_nets) for node in sorted(bias_nodes) if probe(node, ports_to_nets) != "0"}
    for node in RING_NODES:
        probes[node] = probe(node, ports_to_nets)
    edge_probes = {node: probes[node] for node in ("ip", "in")}
    waves = side_by_side(*[
        lambda index=index, schedule=schedule: kicked_run(
            worker(bench, f"kicks{index}", URGENT), band, vctrl, schedule, ports_to_nets, tail,
            probes if index == 0 else edge_probes, period)
        for index, schedule in enumerate(runs)])

    # Fit every kick against the crossings of ip - in in its own run.
    phases, steps = [], []
    for schedule, (times, vectors) in zip(runs, waves):
        edges = measure.rising_edges(times, vectors["ip"] - vectors["in"], 0.0)
        found_phases, found_steps = phase_steps(edges, [centre for _, centre, _ in schedule], SETTLE_CYCLES * period)
        phases.append(found_phases)
        steps.append(found_steps)
    phases, steps = np.concatenate(phases), np.concatenate(steps)
    schedule = [kick for run in runs for kick in run]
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
    times, vectors = waves[0]
    first_kick = runs[0][0][1]
    edges = measure.rising_edges(times, vectors["ip"] - vectors["in"], 0.0)
    quiet = edges[(edges > 0.6 * first_kick) & (edges < first_kick - period)]
    if len(quiet) < 3:
        raise measure.MeasureError(f"only {len(quiet)} crossings before the first kick, the ring did not start")
    period = float(np.mean(np.diff(quiet)))
    sample_times = quiet[-2] + period * np.arange(BIAS_POINTS) / BIAS_POINTS
    voltages = {name: np.interp(sample_times, times, vectors[name]) for name in probes}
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


def network_noise_deck(title, networks, separators, voltages, ports_to_nets, low, high, points=None):
    """Every ring network alone at each bias point (or at the points given), its outer nodes held and
    its own nodes free.

    The current into a held ring node or tail is the network's Norton noise there, so a leg's
    switch and resistor count through the leg, as a kick into that node would see them. A single
    device between two held nodes is sensed at its drain. Every sensed current is summed into one
    output, and the per-device listing splits it.
    """
    lines = [title, "Vnoisein noisein 0 dc 0 ac 1", "Rnoisein noisein 0 1k", "Rsum sum 0 1"]
    instances = []
    for network in networks:
        outer = network.outer_nodes(separators)
        sensed = network.isf_nodes[0] if len(network.isf_nodes) == 1 else network.devices[0].nodes[0]
        for point in range(BIAS_POINTS) if points is None else points:
            tag = f"xn{len(instances)}"
            nets = {}
            for index, node in enumerate(outer):
                nets[node] = f"{tag}h{index}"
                lines.append(f"V{tag}h{index} {tag}h{index} 0 {voltage_at(node, point, voltages, ports_to_nets):.6f}")
            keys = []
            for index, device in enumerate(network.devices):
                wires = [nets.setdefault(node, f"{tag}i{len(nets)}") for node in device.nodes]
                lines.append(f"{tag}d{index} {' '.join(wires)} {device.model} {device.parameters}")
                keys.append((device.name, f"{tag}d{index}"))
            lines.append(f"F{tag} 0 sum V{nets[sensed]} 1")
            instances.append((network, point, keys))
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


NOISE_PART = re.compile(r"^(.+?)[._](1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs|thermal)$")


def listing_index(raw, keys):
    """Noise listing entries of the given instance paths: {path: {piece: [total, flicker]}}.

    BSIM MOSFETs are listed as onoise.m.PATH.MNAME, simpler ones as onoise_m.PATH.MNAME and
    resistor pieces as onoise_r.PATH.PIECE, each with its parts after a dot or an underscore.
    The 1overf part is the flicker, and the other parts are already in the total.
    """
    keys = set(keys)
    index = {}
    for name in raw:
        head = next((head for head in ("onoise.m.", "onoise_m.", "onoise_r.") if name.startswith(head)), None)
        if head is None:
            continue
        parts = name[len(head):].split(".")
        depth = next((k for k in range(1, len(parts)) if ".".join(parts[:k]) in keys), None)
        if depth is None:
            continue
        rest = ".".join(parts[depth:])
        match = NOISE_PART.match(rest)
        if match and match.group(2) != "1overf":
            continue
        piece, kind = (match.group(1), 1) if match else (rest, 0)
        index.setdefault(".".join(parts[:depth]), {}).setdefault(piece, [None, None])[kind] = name
    return index


def device_vectors(raw, key, index=None):
    """White and flicker noise of one instance at the output, each power-summed over its MOSFET
    and resistor pieces."""
    index = listing_index(raw, [key]) if index is None else index
    pieces = index.get(key)
    if not pieces or any(total is None for total, _ in pieces.values()):
        raise measure.MeasureError(f"the noise listing has no entry for {key}")
    white_squared, flicker_squared = 0.0, 0.0
    for total_name, flicker_name in pieces.values():
        total = raw[total_name]
        flicker = raw[flicker_name] if flicker_name else np.zeros_like(total)
        white = total ** 2 - flicker ** 2
        if np.any(white < -1e-6 * total ** 2):
            raise measure.MeasureError(f"{key}: flicker noise above the total")
        white_squared = white_squared + np.maximum(white, 0.0)
        flicker_squared = flicker_squared + flicker ** 2
    return np.sqrt(white_squared), np.sqrt(flicker_squared)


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


def network_isf(network, found, tails):
    """ISF seen by a network's noise current at each bias point, in rad/C."""
    if len(network.isf_nodes) == 1:
        return node_isf_samples(network.isf_nodes[0], found, tails)
    first, second = network.devices[0].channel
    return node_isf_samples(first, found, tails) - node_isf_samples(second, found, tails)


def ring_phase_noise(bench, networks, separators, found, tails, ports_to_nets, freqs, low, high):
    """S_phi of every ring device from its noise at the bias points and the ISF where it enters.

    The bias points are split into NOISE_RUNS decks that run side by side.
    """
    title = bench.deck_head("PIGQUAD ring device noise at the cycle's bias points")
    groups = [[int(point) for point in points] for points in np.array_split(np.arange(BIAS_POINTS), NOISE_RUNS)
              if len(points)]

    def noise_run(index):
        deck, instances = network_noise_deck(title, networks, separators, found["voltages"], ports_to_nets, low,
                                             high, groups[index])
        runner = worker(bench, f"ring_noise{index}", URGENT)
        runner.run("isf_device_noise", deck)
        raw = read_raw(runner.folder / "isf_device_noise.raw")
        if raw.get("frequency") is None:
            raise measure.MeasureError(f"{runner.folder / 'isf_device_noise.raw'}: no frequency vector")
        return raw, instances

    parts = side_by_side(*[lambda index=index: noise_run(index) for index in range(len(groups))])
    return ring_spectra(parts, found, tails, freqs)


def ring_spectra(parts, found, tails, freqs):
    """S_phi by device, {name: (source, s_phi, cycle rms of the noise current at 1 MHz)}.

    parts holds (raw, instances) pairs, one for each noise run, which together must hold every bias
    point of every network once.
    """
    rows = {}
    for raw, instances in parts:
        index = listing_index(raw, [key for _, _, keys in instances for _, key in keys])
        noise_freqs = raw["frequency"]
        for network, point, keys in instances:
            for name, key in keys:
                white, flicker = device_vectors(raw, key, index)
                total = np.sqrt(white ** 2 + flicker ** 2)
                rows.setdefault((id(network), name), (network, []))[1].append(
                    (point, white[-1], on_grid(noise_freqs, flicker, freqs),
                     float(on_grid(noise_freqs, total, [1e6])[0])))
    result = {}
    for network, points in rows.values():
        points.sort(key=lambda row: row[0])
        if [row[0] for row in points] != list(range(BIAS_POINTS)):
            raise measure.MeasureError(f"{network.devices[0].name}: bias points missing from the noise runs "
                                       f"or given twice")
    for (_, name), (network, points) in rows.items():
        isf = network_isf(network, found, tails)
        white = np.array([row[1] for row in points])
        flicker = np.array([row[2] for row in points])
        s_phi = white_phase_noise(freqs, isf, white) + flicker_phase_noise(freqs, isf, flicker)
        level = math.sqrt(np.mean(np.array([row[3] for row in points]) ** 2))
        result[name] = (network.source, s_phi, f"{level * 1e12:.3g} pA/rtHz at 1 MHz, cycle rms")
    return result


# slow common-bias nodes


def shift_deck(bench, band, vctrl, injections, ports_to_nets, runs):
    """Short transients at 50 steps a cycle, one for each set of injected currents, each after an
    operating point that gives the nodes' moves."""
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
        control += ["op"] + [f"let shift_{run}_{node} = {probe(node, ports_to_nets)}" for node in injections]
        control += ["print " + " ".join(f"shift_{run}_{node}" for node in injections)]
        control += [f"tran {step:.4g} {stop:.4g} 0 {step:.4g}", f"wrdata isf_shift_{run}.txt v(ip) v(in)",
                    "destroy all"]
    return deck + "\n".join(control + [".endc", ".end"]) + "\n"


def shifted_frequency(path):
    """Frequency over SHIFT_CYCLES after SHIFT_START."""
    times, vectors = measure.read_wrdata(path, ["ip", "in"])
    edges = measure.rising_edges(times, vectors["ip"] - vectors["in"], 0.0)
    edges = edges[edges >= SHIFT_START]
    if len(edges) < SHIFT_CYCLES + 1:
        raise measure.MeasureError(f"{path}: {len(edges)} crossings after start-up, {SHIFT_CYCLES + 1} needed")
    return measure.frequency(edges[:SHIFT_CYCLES + 1])


def bias_deck_head(bench, nodes, ports_to_nets):
    """Ring and tuning path on the default solver, with a test current source on each slow node."""
    deck = bench.deck_head("PIGQUAD ring bias node noise")
    deck += noise_fixture(bench.vdd) + core.TUNING_PATH + "\n* test currents\n"
    for node in nodes:
        deck += f"Itest_{node} 0 {node_net(node, ports_to_nets)} dc 0\n"
    return deck + "Vnoisein noisein 0 dc 0 ac 1\nRnoisein noisein 0 1k\n"


def bias_test_deck(bench, band, vctrl, nodes, ports_to_nets):
    """Each slow node at the operating point, and again with a small test current into it."""
    control = [".control", "set num_threads=1", "set numdgt=12", *core.band_lines(band, bench.vdd),
               f"alter vctrl dc = {vctrl:.6f}", "op"]
    control += [f"print {probe(node, ports_to_nets)}" for node in nodes]
    for node in nodes:
        control += [f"alter itest_{node} dc = {TEST_CURRENT:.3e}", "op",
                    f"let test_{node} = {probe(node, ports_to_nets)}", f"print test_{node}",
                    f"alter itest_{node} dc = 0"]
    return bias_deck_head(bench, nodes, ports_to_nets) + "\n".join(control + [".endc", ".end"]) + "\n"


def bias_noise_deck(bench, band, vctrl, nodes, node, ports_to_nets, low, high):
    """.noise of one slow node at the operating point, written to isf_bias.raw.

    Each node has a deck of its own, because a second .noise fails to converge from the first one's
    operating point.
    """
    control = [".control", "set num_threads=1", "set numdgt=12", "set filetype=ascii",
               *core.band_lines(band, bench.vdd), f"alter vctrl dc = {vctrl:.6f}",
               f"noise {probe(node, ports_to_nets)} vnoisein dec {NOISE_POINTS_PER_DECADE} {low:.6g} {high:.6g} 1",
               "setplot noise1", "write isf_bias.raw"]
    return bias_deck_head(bench, nodes, ports_to_nets) + "\n".join(control + [".endc", ".end"]) + "\n"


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
    """Noise density at the output from each core device, white and flicker together (V/rtHz)."""
    keys = {f"xring.{device.name}": device.name for device in devices}
    index = listing_index(raw, keys)
    found = {}
    for key, name in keys.items():
        white, flicker = device_vectors(raw, key, index)
        found[name] = np.sqrt(white ** 2 + flicker ** 2)
    return found


def shift_currents(resistance):
    """Test currents that move each node by about SHIFT_VOLTS."""
    currents = {}
    for node, value in resistance.items():
        if not (math.isfinite(value) and value > 0):
            raise measure.MeasureError(f"{node}: DC resistance {value:.4g} ohm, a test current cannot move it")
        currents[node] = SHIFT_VOLTS / value
    return currents


def sensitivities(base_frequency, frequencies, rest, moved):
    """df/dV of each node from its own shifted run, against the run with no shift."""
    found = {}
    for node, frequency in frequencies.items():
        dv = moved[node] - rest[node]
        if abs(dv) < 0.2 * SHIFT_VOLTS:
            raise measure.MeasureError(f"{node} moved only {dv * 1e3:.3f} mV in its shifted run")
        found[node] = (frequency - base_frequency) / dv
    return found


def base_shift(bench, band, vctrl, nodes, ports_to_nets):
    """The ring's frequency with no shift, and the slow nodes' levels at that run's operating point."""
    with timed("ring with no shift"):
        runner = worker(bench, "shift_none", URGENT)
        text = runner.run("isf_shift", shift_deck(bench, band, vctrl, nodes, ports_to_nets, [{}]))
        levels = dict(zip(nodes, printed_values(text, [f"shift_0_{node}" for node in nodes])))
        frequency = shifted_frequency(runner.folder / "isf_shift_0.txt")
    progress(f"ring at {frequency / 1e6:.2f} MHz with no shift")
    return frequency, levels


def node_slopes(bench, band, vctrl, nodes, ports_to_nets, base):
    """d f / d V and DC resistance of each slow node, from a test current and a run with the node
    shifted by about SHIFT_VOLTS; base is a future of base_shift's result."""
    with timed("bias node slopes"):
        runner = worker(bench, "bias_test")
        text = runner.run("isf_bias_test", bias_test_deck(bench, band, vctrl, nodes, ports_to_nets))
        rest = dict(zip(nodes, printed_values(text, [probe(node, ports_to_nets) for node in nodes])))
        tested = dict(zip(nodes, printed_values(text, [f"test_{node}" for node in nodes])))
        resistance = {node: (tested[node] - rest[node]) / TEST_CURRENT for node in nodes}
        currents = shift_currents(resistance)

        def shifted(node):
            runner = worker(bench, f"shift_{node}")
            text = runner.run("isf_shift", shift_deck(bench, band, vctrl, nodes, ports_to_nets,
                                                      [{node: currents[node]}]))
            return shifted_frequency(runner.folder / "isf_shift_0.txt"), printed_values(text, [f"shift_0_{node}"])[0]

        found = dict(zip(nodes, side_by_side(*[lambda node=node: shifted(node) for node in nodes])))
        base_frequency, levels = base.result()
        sensitivity = sensitivities(base_frequency, {node: found[node][0] for node in nodes}, levels,
                                    {node: found[node][1] for node in nodes})
    return sensitivity, resistance


def node_noise(bench, band, vctrl, nodes, ports_to_nets, low, high):
    """Each slow node's .noise at the operating point, {node: raw vectors}."""
    def noise_run(node):
        runner = worker(bench, f"bias_noise_{node}")
        runner.run("isf_bias", bias_noise_deck(bench, band, vctrl, nodes, node, ports_to_nets, low, high))
        path = runner.folder / "isf_bias.raw"
        raw = read_raw(path)
        if raw.get("frequency") is None or raw.get("onoise_spectrum") is None:
            raise measure.MeasureError(f"{path}: no frequency or output noise vector")
        return raw

    with timed("bias node noise"):
        return dict(zip(nodes, side_by_side(*[lambda node=node: noise_run(node) for node in nodes])))


def bias_phase_noise(networks, raws, sensitivity, resistance, freqs):
    """S_phi by common-bias device, each converted at its source's slow node from that node's
    .noise, {device: (source, s_phi, note)}."""
    sources = {device.name: network.source for network in networks for device in network.devices}
    result = {}
    for node, raw in raws.items():
        noise_freqs = raw["frequency"]
        total = raw["onoise_spectrum"]
        homed = [device for network in networks if network.source in HOME and HOME[network.source] == node
                 for device in network.devices]
        contributions = device_contributions(raw, homed)
        core_only = np.sqrt(sum(values ** 2 for values in contributions.values())) if homed else np.zeros(len(total))
        density = [float(on_grid(noise_freqs, values, [f])[0]) * 1e9
                   for values in (total, core_only) for f in (1e5, 1e6)]
        progress(f"{node}: df/dV {sensitivity[node] / 1e9:+.4g} GHz/V, DC resistance "
                 f"{resistance[node] / 1e3:.4g} kohm, noise {density[0]:.4g} nV/rtHz at 100 kHz and {density[1]:.4g} "
                 f"at 1 MHz in all, {density[2]:.4g} and {density[3]:.4g} from the devices converted here")
        for name, values in contributions.items():
            level = float(on_grid(noise_freqs, values, [1e6])[0])
            s_phi = fm_phase_noise(freqs, sensitivity[node], on_grid(noise_freqs, values, freqs))
            result[name] = (sources[name], s_phi, f"{level * 1e9:.3g} nV/rtHz on {node} at 1 MHz")
    return result


# interface


def oscillator_noise(bench, band, vctrl, freqs):
    """Free-running phase noise of the I output by source, at the ring's operating point.

    The ring core runs from pq_vtoi at vctrl, with the four pq_buf loaded as on the osc bench.
    Returns {source name: (group, s_phi)}, with group "ring" or "common bias" and s_phi the
    one-sided S_phi(f) in rad^2/Hz at each of freqs, of the oscillator alone. L(f) is S_phi / 2.
    Every density here is one-sided, as ngspice's .noise gives it.

    Ring sources: the ISF h (rad/C) of ip and of a tail comes from charge kicks in one transient.
    Every network of ring devices (a device alone, or a leg with its switch and resistor) is held
    at its outer nodes at BIAS_POINTS points of the cycle, and .noise gives each device's share of
    the current into the ring node or tail where the network enters. White noise i_w diffuses the
    phase at mean(h^2 i_w^2) / 2 rad^2/s, which gives S_phi = mean(h^2 i_w^2) / (2 pi f)^2.
    Flicker i_f(f) gives mean(h i_f)^2 / (2 pi f)^2.

    Common-bias sources: .noise of each slow node at the operating point, split by device, and the
    node's d f / d V from two short transients give S_phi = (df/dV)^2 v_n^2 / f^2. pq_vtoi feeds
    itune as in the ring, and its own devices' entries are left out of the split, because that
    source is counted with the loop's.
    """
    return measure_oscillator(bench, band, vctrl, freqs)[0]


def measure_oscillator(bench, band, vctrl, freqs):
    """oscillator_noise's sources, and a dict of the figures found on the way, with every
    device's own S_phi under "devices"."""
    freqs = check_frequencies(freqs)
    started = time.monotonic()
    low, high = freqs.min() / 2, freqs.max() * 2
    ports, devices = read_core(bench.netlist)
    ports_to_nets = port_map(ports)
    networks, tails, separators = classify(ports, devices)
    ring_networks = [network for network in networks if SOURCE_GROUPS[network.source] == RING_GROUP]
    bias_nodes = {node for network in ring_networks for node in network.outer_nodes(separators)}
    progress(f"core: {len(devices)} devices, {len(ring_networks)} ring networks, "
             f"{len(networks) - len(ring_networks)} bias networks")

    # Start the run with no shift first, because its period places the kicks, and run the slow
    # nodes' other runs beside the kicks.
    nodes = list(SLOW_NODES)
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        base = pool.submit(base_shift, bench, band, vctrl, nodes, ports_to_nets)
        slopes = pool.submit(node_slopes, bench, band, vctrl, nodes, ports_to_nets, base)
        raws = pool.submit(node_noise, bench, band, vctrl, nodes, ports_to_nets, low, high)
        frequency, _ = base.result()
        with timed("charge kicks"):
            found = measure_isf(bench, band, vctrl, 1 / frequency, ports_to_nets, tails, bias_nodes)
        rms, mean = isf_statistics(found["node"])
        tail_rms, tail_mean = isf_statistics(found["tail"])
        progress(f"ISF of ip: rms {rms * 1e-15:.4g} rad/fC, mean {mean * 1e-15:.4g} rad/fC; of a tail: rms "
                 f"{tail_rms * 1e-15:.4g} rad/fC, mean {tail_mean * 1e-15:.4g} rad/fC; period "
                 f"{found['period'] * 1e12:.1f} ps")
        with timed("ring device noise"):
            ring = ring_phase_noise(bench, ring_networks, separators, found, tails, ports_to_nets, freqs, low, high)
        sensitivity, resistance = slopes.result()
        by_device = bias_phase_noise(networks, raws.result(), sensitivity, resistance, freqs)
    by_device.update(ring)
    result = {name: np.zeros(len(freqs)) for name in SOURCE_GROUPS}
    for source, s_phi, _ in by_device.values():
        result[source] = result[source] + s_phi
    output = {name: (SOURCE_GROUPS[name], s_phi) for name, s_phi in result.items()}
    for name, (group, s_phi) in output.items():
        progress(f"{name} ({group}): L = {level_dbc(freqs, s_phi, 1e5):.1f} dBc/Hz at 100 kHz, "
                 f"{level_dbc(freqs, s_phi, 1e6):.1f} at 1 MHz")
    minutes = (time.monotonic() - started) / 60
    progress(f"oscillator noise took {minutes:.1f} min")
    details = {"isf_rms": rms, "isf_mean": mean, "tail_isf_rms": tail_rms, "tail_isf_mean": tail_mean,
               "frequency": frequency, "sensitivity": sensitivity, "minutes": minutes, "devices": by_device}
    return output, details


def level_dbc(freqs, s_phi, frequency):
    """L = S_phi / 2 at one frequency in dBc/Hz, interpolated on log scales."""
    if np.any(np.asarray(s_phi) <= 0):
        raise measure.MeasureError("a phase-noise spectrum holds a value that is not positive")
    return 10 * math.log10(np.exp(np.interp(math.log(frequency), np.log(freqs), np.log(s_phi))) / 2)
