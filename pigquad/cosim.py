"""pq_ctrl in Icarus through d_cosim, around the behavioural loop."""

import math
import re
import subprocess
from dataclasses import InitVar, dataclass, field

import numpy as np

from pigquad import bwcal, measure
from pigquad.measure import MeasureError
from pigquad.spice import ROOT, SPICEINIT, SimulationError, check_log

F_REF = 50e6
PERIOD = 1.0 / F_REF
REF_DELAY = 5e-9
RESET_CYCLES = 3
MAX_STEP = 1e-9

VDD = 1.8

# I/Q detector
TRIM_LSB_DEG = 0.31
DETECTOR_GAIN = 24e-3                 # V per degree
COMPARATOR_OFFSET = 24e-3

# pq_ctrl at its product settings
N_RESET = 13
CONTROLLER = {"BIAS_CYCLES": 128, "SETTLE_CYCLES": 16, "COUNT_TIMEOUT": 320, "LOCK_CYCLES": 32,
              "LOCK_TIMEOUT": 4096, "DECISION_CYCLES": 8, "CAL_FIRST_WAIT": 5700, "CAL_WAIT": 32,
              "CAL_PERIODS": 256, "CAL_TIMEOUT": 8191}
ADDR_N, ADDR_CONTROL, ADDR_STATUS, ADDR_ICP = 0, 1, 2, 6
STATUS_SEARCHING, STATUS_N_ERROR, STATUS_CALIBRATING, STATUS_BW_FAIL = 4, 3, 5, 7
CONTROL_BANDWIDTH = 0x04
ICP_BYPASS = 0x80
CAL_WAIT = CONTROLLER["CAL_WAIT"]     # reference cycles at each level before its count

# lock as judged on fb
LOCK_PHASE_DEG = 5.0
LOCK_FREQ_PCT = 0.1
LOCK_HOLD_CYCLES = 64

# pq_ctrl's ports in declaration order, each vector MSB first, as d_cosim maps them
BUS_PINS = ["rst_n", "addr2", "addr1", "addr0"] + [f"wdata{bit}" for bit in range(7, -1, -1)] + ["we"]
CTRL_INPUTS = ["refd"] + BUS_PINS + ["fb8d", "lockwin", "refok", "iqcmp"]
RDATA = [f"rdata{bit}" for bit in range(7, -1, -1)]
BAND = ["band2", "band1", "band0"]
TRIMA = [f"ta{bit}" for bit in range(4, -1, -1)]
TRIMB = [f"tb{bit}" for bit in range(4, -1, -1)]
P_CODE = ["p3", "p2", "p1", "p0"]
ICP_CODE = [f"icp{bit}" for bit in range(5, -1, -1)]
LEVEL = ["lev1", "lev0"]
CTRL_OUTPUTS = (RDATA + BAND + TRIMA + TRIMB + P_CODE + ["s", "div_rst", "cp_en", "vc_hold", "chop"]
                + ICP_CODE + LEVEL + ["locked", "band_fail", "iq_fail"])
RECORDED = ["refd", "fbd", "fb8d", "up", "dn", "lockwin", "refok", "iqcmp"] + BUS_PINS + CTRL_OUTPUTS


# Tuning laws

WINDOW_EDGE = 0.45                    # V from either rail, the model bench's outer tuning points
CODE_UNITS = 60                       # units of pump current at code 32
LEVEL_HIGH, LEVEL_LOW = 0.1109, 0.1389   # vcalh above and vcall below vmid, over vdd
C1_SETTLE = 100e-9                    # C1's time constant at every hold level, as on the hold bench

# Model bench bands.csv (MHz at 0.45 V, vmid and vdd - 0.45 V), CI run of 5eea248
BANDS_TT = ((405.879, 438.000, 468.873), (447.666, 484.351, 519.246), (495.671, 537.471, 577.200),
            (550.937, 598.673, 644.003), (614.543, 669.211, 720.996), (687.798, 750.683, 810.146),
            (772.456, 844.997, 913.429), (869.778, 953.627, 1032.486))
BANDS_SS = ((339.016, 361.839, 383.920), (373.850, 399.610, 424.336), (413.889, 442.972, 471.033),
            (460.148, 493.141, 524.911), (513.527, 551.005, 587.067), (575.233, 617.908, 658.977),
            (646.528, 695.261, 742.153), (728.634, 784.400, 837.971))
BANDS_FF = ((477.221, 524.999, 569.946), (526.711, 580.560, 632.091), (583.063, 645.300, 703.844),
            (647.746, 719.030, 786.117), (722.674, 804.676, 881.456), (807.652, 902.007, 990.627),
            (905.792, 1015.343, 1117.941), (1017.892, 1145.252, 1264.404))


def fit_laws(bands, vdd):
    """(f at vmid, a, c) of each band, with ln f = ln f_mid + a x + c x^2 exactly through its three
    points at x = -h, 0 and h, h = vdd / 2 - WINDOW_EDGE."""
    half = vdd / 2 - WINDOW_EDGE
    laws = []
    for low, mid, high in bands:
        if min(low, mid, high) <= 0:
            raise ValueError(f"band frequencies {low}, {mid}, {high} MHz must be positive")
        ln_low, ln_mid, ln_high = (math.log(value * 1e6) for value in (low, mid, high))
        laws.append((mid * 1e6, (ln_high - ln_low) / (2 * half), (ln_high + ln_low - 2 * ln_mid) / (2 * half ** 2)))
    return tuple(laws)


TABLE_POINTS = 5                      # points of each band's table in model/pq_vco.va
TABLE_LEAST = 5                       # a measured law needs this many points over the tuning window
RESIDUE_TERMS = 3                     # decaying terms of the start-up residue in model/pq_vco.va


class TuningTable:
    """A band's ln f against vctrl through measured points, as model/pq_vco.va interpolates it.

    Between points ln f is a cubic Hermite, so its slope is continuous. Each point's slope comes from
    the parabola through it and its neighbours (one-sided at the ends), which makes a quadratic law
    exact, then is limited to three times the neighbouring secants so the curve cannot overshoot.
    Past either end ln f goes on straight at the end's slope.
    """

    def __init__(self, volts, freqs):
        volts = tuple(float(volt) for volt in volts)
        freqs = tuple(float(freq) for freq in freqs)
        if len(volts) != len(freqs):
            raise MeasureError(f"{len(volts)} vctrl points for {len(freqs)} frequencies")
        if len(volts) < TABLE_LEAST:
            raise MeasureError(f"a tuning table needs {TABLE_LEAST} points or more, not {len(volts)}")
        if not all(math.isfinite(value) for value in volts + freqs):
            raise MeasureError("a tuning table holds a value that is not a number")
        if any(second <= first for first, second in zip(volts, volts[1:])):
            raise MeasureError("a tuning table's vctrl points must rise")
        if min(freqs) <= 0:
            raise MeasureError("a tuning table's frequencies must be positive")
        if any(second <= first for first, second in zip(freqs, freqs[1:])):
            raise MeasureError("a tuning table's frequency must rise with vctrl at every point")
        self.volts = volts
        self.logs = tuple(math.log(freq) for freq in freqs)
        self.slopes = self._point_slopes()

    def _point_slopes(self):
        x, y = self.volts, self.logs
        widths = [right - left for left, right in zip(x, x[1:])]
        secants = [(y[k + 1] - y[k]) / widths[k] for k in range(len(widths))]
        slopes = [((2 * widths[0] + widths[1]) * secants[0] - widths[0] * secants[1]) / (widths[0] + widths[1])]
        for k in range(1, len(x) - 1):
            slopes.append((widths[k] * secants[k - 1] + widths[k - 1] * secants[k]) / (widths[k - 1] + widths[k]))
        slopes.append(((2 * widths[-1] + widths[-2]) * secants[-1] - widths[-1] * secants[-2])
                      / (widths[-1] + widths[-2]))
        limited = []
        for k, slope in enumerate(slopes):
            near = [secants[index] for index in (k - 1, k) if 0 <= index < len(secants)]
            limited.append(min(max(slope, 0.0), 3 * min(near)))
        return tuple(limited)

    def _segment(self, vctrl):
        """(ln f, d ln f / d vctrl) at one vctrl."""
        x, y, m = self.volts, self.logs, self.slopes
        if vctrl <= x[0]:
            return y[0] + m[0] * (vctrl - x[0]), m[0]
        if vctrl >= x[-1]:
            return y[-1] + m[-1] * (vctrl - x[-1]), m[-1]
        k = max(index for index in range(len(x) - 1) if x[index] <= vctrl)
        width = x[k + 1] - x[k]
        t = (vctrl - x[k]) / width
        value = ((2 * t ** 3 - 3 * t ** 2 + 1) * y[k] + (t ** 3 - 2 * t ** 2 + t) * width * m[k]
                 + (3 * t ** 2 - 2 * t ** 3) * y[k + 1] + (t ** 3 - t ** 2) * width * m[k + 1])
        slope = ((6 * t ** 2 - 6 * t) * (y[k] - y[k + 1]) / width + (3 * t ** 2 - 4 * t + 1) * m[k]
                 + (3 * t ** 2 - 2 * t) * m[k + 1])
        return value, slope

    def frequency(self, vctrl):
        if np.ndim(vctrl):
            return np.array([self.frequency(float(volt)) for volt in np.ravel(vctrl)]).reshape(np.shape(vctrl))
        return math.exp(self._segment(float(vctrl))[0])

    def slope(self, vctrl):
        """d ln f / d vctrl."""
        if np.ndim(vctrl):
            return np.array([self.slope(float(volt)) for volt in np.ravel(vctrl)]).reshape(np.shape(vctrl))
        return self._segment(float(vctrl))[1]

    def lock(self, target, window):
        """vctrl at which the band reaches target inside window (low, high), or None."""
        low, high = window
        if not self.frequency(low) <= target <= self.frequency(high):
            return None
        goal = math.log(target)
        for _ in range(200):
            middle = 0.5 * (low + high)
            if self._segment(middle)[0] < goal:
                low = middle
            else:
                high = middle
            if high - low < 1e-12:
                break
        return 0.5 * (low + high)


def hold_resistance(c1, r, settle=C1_SETTLE):
    """Resistance of C1's hold switch for a time constant, with vctrl's switch at four times it behind r."""
    target = settle / c1
    low, high = 1.0, 1e6
    for _ in range(100):
        middle = math.sqrt(low * high)
        parallel = middle * (r + 4 * middle) / (middle + r + 4 * middle)
        low, high = (middle, high) if parallel < target else (low, middle)
    return math.sqrt(low * high)


@dataclass(frozen=True)
class LoopModel:
    """The analog loop's parameters, by default the typical corner's figures of the model bench
    (CI run of 5eea248).

    A model built from centres and one relative slope (tuning, 1/V) gets that slope in every band
    and no curvature, and one built from icp gets it at code 32. One built from tables, as the
    model bench measures them, takes each band's law from its table: f at vmid, and the table's
    shape in place of a and c.
    """
    laws: tuple = fit_laws(BANDS_TT, VDD)      # (f at vmid, a, c) for each band
    vdd: float = VDD
    tau: float = 1.0 / (2 * math.pi * 62.7e6)  # tuning-path pole
    icp_base: float = bwcal.CODE_BASE * 116.3e-6 / CODE_UNITS
    icp_step: float = 116.3e-6 / CODE_UNITS
    r: float = 8.98e3
    c1: float = 60.1e-12
    c2: float = 1.52e-12
    dh: float = LEVEL_HIGH * VDD
    dl: float = LEVEL_LOW * VDD
    rhold_mid: float = hold_resistance(60.1e-12, 8.98e3)
    rhold_high: float = hold_resistance(60.1e-12, 8.98e3)
    rhold_low: float = hold_resistance(60.1e-12, 8.98e3)
    tables: tuple = None                       # a TuningTable for each band, in place of the laws
    residue: tuple = ()                        # (relative error at t = 0, time constant) terms
    centres: InitVar[tuple] = None
    tuning: InitVar[float] = None
    icp: InitVar[float] = None

    def __post_init__(self, centres, tuning, icp):
        if centres is not None:
            if tuning is None:
                raise ValueError("centres need a tuning slope")
            object.__setattr__(self, "laws", tuple((centre, tuning, 0.0) for centre in centres))
        if icp is not None:
            object.__setattr__(self, "icp_base", bwcal.CODE_BASE * icp / CODE_UNITS)
            object.__setattr__(self, "icp_step", icp / CODE_UNITS)
        if self.tables is not None:
            if len(self.tables) != 8 or any(table.volts != self.tables[0].volts for table in self.tables):
                raise ValueError("tables are eight TuningTables on the same vctrl points")
            if len(self.tables[0].volts) != TABLE_POINTS:
                raise ValueError(f"model/pq_vco.va takes tables of {TABLE_POINTS} points, "
                                 f"not {len(self.tables[0].volts)}")
            object.__setattr__(self, "laws", tuple((table.frequency(self.vmid), 0.0, 0.0) for table in self.tables))
        if len(self.laws) != 8 or any(len(law) != 3 or law[0] <= 0 for law in self.laws):
            raise ValueError("a law is (f at vmid, a, c) with f > 0, for each of eight bands")
        if len(self.residue) > RESIDUE_TERMS or any(len(term) != 2 or not term[1] > 0 for term in self.residue):
            raise ValueError(f"the residue is up to {RESIDUE_TERMS} terms (error at t = 0, time constant > 0)")

    @property
    def vmid(self):
        return self.vdd / 2

    def frequency(self, band, offset):
        """Settled oscillator frequency of a band at vctrl = vmid + offset."""
        if self.tables is not None:
            return self.tables[band].frequency(self.vmid + offset)
        centre, slope, curve = self.laws[band]
        return centre * math.exp(slope * offset + curve * offset ** 2)

    def residue_at(self, moment):
        """Relative frequency error of the start-up residue at a time after power-up."""
        return sum(error * math.exp(-moment / tau) for error, tau in self.residue)

    def residue_mean(self, start, stop):
        """The residue's mean from start to stop."""
        if not stop > start:
            raise ValueError("the span must end after it starts")
        total = sum(error * tau * (math.exp(-start / tau) - math.exp(-stop / tau)) for error, tau in self.residue)
        return total / (stop - start)

    def expected_band(self, n):
        """Band whose frequency at vmid is nearest N f_ref."""
        target = n * F_REF
        return min(range(len(self.laws)), key=lambda band: abs(self.laws[band][0] - target))

    def cal_counts(self, n):
        """Ideal counts of band 4 at vmid, vcalh, vcall and vmid, in half reference cycles."""
        return bwcal.level_counts(*(self.frequency(4, offset) for offset in (0.0, self.dh, -self.dl)), n, F_REF)

    def band_count(self, n):
        """Ideal count of the band that the search picks, over 16 fb8 periods at vmid."""
        return bwcal.band_count(self.laws[self.expected_band(n)][0], n, F_REF)

    def ideal_code(self, n):
        """(code, bw_fail) of pigquad.bwcal on the ideal counts at N."""
        return bwcal.pump_code(bwcal.Law(*self.cal_counts(n)), self.band_count(n), self.expected_band(n))


def corner_model(bands, vdd, icp, r, c1, c2, pole):
    """A corner's LoopModel from its bands.csv, supply, Icp at code 32, filter and tuning pole."""
    resistance = hold_resistance(c1, r)
    return LoopModel(laws=fit_laws(bands, vdd), vdd=vdd, tau=1.0 / (2 * math.pi * pole),
                     icp_base=bwcal.CODE_BASE * icp / CODE_UNITS, icp_step=icp / CODE_UNITS, r=r, c1=c1, c2=c2,
                     dh=LEVEL_HIGH * vdd, dl=LEVEL_LOW * vdd,
                     rhold_mid=resistance, rhold_high=resistance, rhold_low=resistance)


# Slow and fast corners: bands.csv, Icp at code 32, R, C1, C2 and the tuning pole of the model
# bench at ss and ff (CI run of 5eea248)
LOOP_SS = corner_model(BANDS_SS, 1.71, 94.1e-6, 10.75e3, 67.4e-12, 1.71e-12, 56.9e6)
LOOP_FF = corner_model(BANDS_FF, 1.89, 144.4e-6, 7.51e3, 53.1e-12, 1.35e-12, 58.5e6)


def iq_error_deg(offset_deg, trima, trimb, lsb=TRIM_LSB_DEG):
    """I/Q phase error left by the trim codes; raising trima (trimb = 32 - trima) lowers it."""
    return offset_deg - lsb * ((trima - 16) + (16 - trimb)) / 2


def ref_edge(cycle):
    """Time of the reference's rising edge number `cycle`."""
    return REF_DELAY + cycle * PERIOD


# VCD from ngspice's eprvcd

TIME_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def parse_vcd(text):
    """Value changes of every one-bit wire: {name: (times in s, values)}, with -1 for x and z."""
    scale = None
    names = {}
    changes = {}
    now = 0.0
    lines = iter(text.splitlines())
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0]
        if head == "$timescale":
            while "$end" not in words:
                words += next(lines, "$end").split()
            match = re.fullmatch(r"(1|10|100)\s*(s|ms|us|ns|ps|fs)", " ".join(words[1:words.index("$end")]))
            if not match:
                raise MeasureError(f"VCD: unreadable timescale {line.strip()!r}")
            scale = int(match.group(1)) * TIME_UNITS[match.group(2)]
        elif head == "$var":
            if len(words) < 6 or words[2] != "1":
                raise MeasureError(f"VCD: only one-bit wires are read, not {line.strip()!r}")
            names[words[3]] = words[4]
            changes[words[3]] = []
        elif head.startswith("$"):
            continue
        elif head.startswith("#"):
            if scale is None:
                raise MeasureError("VCD: time before the timescale")
            try:
                stamp = int(head[1:]) * scale
            except ValueError as error:
                raise MeasureError(f"VCD: bad time {head!r}") from error
            if stamp < now:
                raise MeasureError(f"VCD: time runs backwards at {head}")
            now = stamp
        elif head[0] in "01xXzZ" and head[1:] in changes:
            changes[head[1:]].append((now, {"0": 0, "1": 1}.get(head[0], -1)))
        else:
            raise MeasureError(f"VCD: unreadable line {line.strip()!r}")
    if scale is None or not names:
        raise MeasureError("VCD: no timescale or no wires")
    signals = {}
    for code, name in names.items():
        if not changes[code]:
            raise MeasureError(f"VCD: {name} has no value")
        times, values = zip(*changes[code])
        signals[name] = (np.array(times), np.array(values, dtype=int))
    return signals


class Trace:
    """Digital waveforms of one run, read at any time up to its stop."""

    def __init__(self, signals, stop):
        self.signals = signals
        self.stop = stop

    def _signal(self, name):
        if name not in self.signals:
            raise MeasureError(f"{name} was not recorded")
        return self.signals[name]

    def at(self, name, moment):
        """Value of a wire at `moment`, after any change at that time."""
        times, values = self._signal(name)
        index = np.searchsorted(times, moment, side="right") - 1
        if index < 0:
            raise MeasureError(f"{name} has no value at {moment:.4e} s")
        return int(values[index])

    def word(self, names, moment):
        """Unsigned value of wires given MSB first; fails on x or z."""
        value = 0
        for name in names:
            bit = self.at(name, moment)
            if bit < 0:
                raise MeasureError(f"{name} is unknown at {moment:.4e} s")
            value = 2 * value + bit
        return value

    def changes(self, name):
        """Times at which a wire took a value."""
        return self._signal(name)[0]

    def rises(self, name, start=0.0, stop=math.inf):
        times, values = self._signal(name)
        previous = np.concatenate([[0], values[:-1]])
        edges = times[(values == 1) & (previous != 1)]
        return edges[(edges >= start) & (edges <= stop)]

    def falls(self, name, start=0.0, stop=math.inf):
        times, values = self._signal(name)
        previous = np.concatenate([[0], values[:-1]])
        edges = times[(values == 0) & (previous == 1)]
        return edges[(edges >= start) & (edges <= stop)]

    def high_between(self, name, start, stop):
        return self.at(name, start) == 1 or len(self.rises(name, start, stop)) > 0

    def low_between(self, name, start, stop):
        return self.at(name, start) == 0 or len(self.falls(name, start, stop)) > 0


# Runs

@dataclass
class Run:
    """The loop from power-up, with register writes and changes of the stimulus at given cycles."""
    name: str
    cycles: int
    n: int = N_RESET
    writes: list = field(default_factory=list)                       # (cycle, address, value)
    iq_offset: list = field(default_factory=lambda: [(0, 0.0)])      # (cycle, degrees from then on)
    comparator_offset: float = COMPARATOR_OFFSET
    trim_lsb: float = TRIM_LSB_DEG                                   # degrees a code
    detector_gain: float = DETECTOR_GAIN                             # V per degree
    latency: int = 3
    scale: float = 1.0
    ref_stop: tuple = None                                           # (cycle, cycles without ref)
    ref_step_deg: tuple = None                                       # (cycle, degrees later from then on)
    bypass: int = None                                               # pump code forced from the bias wait
    loop: LoopModel = field(default_factory=LoopModel)

    def schedule(self):
        """Register writes in cycle order, with N and the bypass written during the bias wait."""
        writes = list(self.writes)
        if self.n != N_RESET:
            writes.append((RESET_CYCLES + 2, ADDR_N, self.n))
        if self.bypass is not None:
            if not 0 <= self.bypass <= bwcal.CODE_MAX:
                raise SimulationError(f"{self.name}: bypass code {self.bypass} outside 0 to {bwcal.CODE_MAX}")
            writes.append((RESET_CYCLES + 4, ADDR_ICP, ICP_BYPASS | self.bypass))
        writes.sort()
        if writes and writes[0][0] <= RESET_CYCLES:
            raise SimulationError(f"{self.name}: a write at cycle {writes[0][0]} falls inside reset")
        for first, second in zip(writes, writes[1:]):
            if second[0] - first[0] < 2:
                raise SimulationError(f"{self.name}: writes at cycles {first[0]} and {second[0]} overlap")
        return writes


def bus_file(run):
    """d_source table for rst_n, addr, wdata and we, changed on the falling edge of ref.

    Between writes the address rests on STATUS, so that rdata shows the status bits.
    """
    def row(moment, rst_n, address, data, we):
        bits = ([rst_n] + [(address >> bit) & 1 for bit in (2, 1, 0)]
                + [(data >> bit) & 1 for bit in range(7, -1, -1)] + [we])
        return f"{moment:.9e} " + " ".join(f"{bit}s" for bit in bits)

    half = PERIOD / 2
    lines = ["* time rst_n addr[2:0] wdata[7:0] we", row(0.0, 0, ADDR_STATUS, 0, 0),
             row(ref_edge(RESET_CYCLES) + half, 1, ADDR_STATUS, 0, 0)]
    for cycle, address, value in run.schedule():
        lines.append(row(ref_edge(cycle) + half, 1, address, value, 1))
        lines.append(row(ref_edge(cycle + 1) + half, 1, ADDR_STATUS, 0, 0))
    return "\n".join(lines) + "\n"


def ref_file(run):
    """d_source table of the ideal reference, with its stop or phase step."""
    lines = ["* time ref", "0 0s"]
    for cycle in range(run.cycles + 1):
        if run.ref_stop and run.ref_stop[0] <= cycle < run.ref_stop[0] + run.ref_stop[1]:
            continue
        rise = ref_edge(cycle)
        if run.ref_step_deg and cycle >= run.ref_step_deg[0]:
            rise += run.ref_step_deg[1] / 360.0 * PERIOD
        lines += [f"{rise:.9e} 1s", f"{rise + PERIOD / 2:.9e} 0s"]
    return "\n".join(lines) + "\n"


def offset_source(run):
    """PWL of the I/Q offset, one volt a degree, stepped in the middle of a cycle."""
    points = [(0.0, run.iq_offset[0][1])]
    for cycle, value in run.iq_offset[1:]:
        moment = ref_edge(cycle) + PERIOD / 2
        points += [(moment, points[-1][1]), (moment + 10e-12, value)]
    return "PWL(" + " ".join(f"{moment:.9e} {value:g}" for moment, value in points) + ")"


def offset_at(run, moment):
    """I/Q offset in force at a time."""
    value = run.iq_offset[0][1]
    for cycle, change in run.iq_offset[1:]:
        if moment >= ref_edge(cycle) + PERIOD / 2:
            value = change
    return value


def oscillator_card(loop):
    """pq_vco's parameters for a loop model, as continuation lines: each band's law, its table of
    ln f over the law's f at vmid with the table's slopes, and the start-up residue."""
    lines = [" ".join(f"f{band}={centre:.9g} a{band}={slope:.9g} c{band}={curve:.9g}"
                      for band, (centre, slope, curve) in enumerate(loop.laws))]
    if loop.tables is not None:
        lines.append(" ".join(f"x{k}={volt - loop.vmid:.9g}" for k, volt in enumerate(loop.tables[0].volts)))
        for band, table in enumerate(loop.tables):
            base = math.log(loop.laws[band][0])
            lines.append(" ".join([f"g{band}_{k}={value - base:.9g}" for k, value in enumerate(table.logs)]
                                  + [f"s{band}_{k}={slope:.9g}" for k, slope in enumerate(table.slopes)]))
    if loop.residue:
        lines.append(" ".join(f"residue{index}={error:.9g} residue_tau{index}={tau:.9g}"
                              for index, (error, tau) in enumerate(loop.residue, start=1)))
    return "\n+ ".join(lines)


def deck(run, osdi, vvp, files):
    loop = run.loop
    card = oscillator_card(loop)
    stages = []
    source = "cmpraw"
    for stage in range(1, run.latency + 1):
        target = "iqcmp" if stage == run.latency else f"iqlatency{stage}"
        stages.append(f"Alatency{stage} {source} refd zero zero {target} {target}b latency_flop")
        source = target
    pins = " ".join(BAND + TRIMA + TRIMB + P_CODE + ["s", "div_rst", "cp_en", "vc_hold", "chop"] + ICP_CODE + LEVEL)
    return f"""PIGQUAD logic bench, {run.name}
* pq_ctrl in Icarus through d_cosim, closed around model/pq_logic_loop.sp
.include {ROOT / "model" / "pq_logic_loop.sp"}

* ideal reference
Aref [refd] reference
.model reference d_source(input_file="{files['ref']}")

* loop and oscillator
Viq_offset iq_offset 0 {offset_source(run)}
Xloop refd iq_offset {pins}
+ fbd fb8d up dn lockwin refok cmpraw vctrl pq_logic_loop
+ lsb={run.trim_lsb:.6g} gain={run.detector_gain:.6g} comparator_offset={run.comparator_offset:.6g}
+ vdd={loop.vdd:.6g} vmid={loop.vmid:.6g} icp_base={loop.icp_base:.6g} icp_step={loop.icp_step:.6g}
+ rf={loop.r:.6g} c1={loop.c1:.6g} c2={loop.c2:.6g} dh={loop.dh:.6g} dl={loop.dl:.6g}
+ rhold_mid={loop.rhold_mid:.6g} rhold_high={loop.rhold_high:.6g} rhold_low={loop.rhold_low:.6g}
.model logic_vco pq_vco {card}
+ vmid={loop.vmid:.6g} tau={loop.tau:.6g} scale={run.scale} vdd={loop.vdd:.6g}

* I/Q detector latency, clocked by ref
Azero zero pull_down
.model pull_down d_pulldown(load=0)
{chr(10).join(stages)}
.model latency_flop d_dff(clk_delay=100p set_delay=1p reset_delay=1p rise_delay=100p fall_delay=100p)

* register port
Abus [{" ".join(BUS_PINS)}] bus
.model bus d_source(input_file="{files['bus']}")

* controller
Actrl [{" ".join(CTRL_INPUTS)}]
+ [{" ".join(CTRL_OUTPUTS)}] controller
.model controller d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=100p

.control
pre_osdi {osdi}
set num_threads=1
tran 10n {ref_edge(run.cycles) + PERIOD / 2:.9e} 0 {MAX_STEP}
eprvcd {" ".join(RECORDED)} > {files['vcd']}
linearize vctrl
wrdata {files['wave']} vctrl
.endc
.end
"""


# Tools

def tool(command, folder, what):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise SimulationError(f"{what}: {error}") from error
    if result.returncode != 0:
        raise SimulationError(f"{what} failed ({result.returncode}): {result.stdout}{result.stderr}")


def build(folder):
    """Compile pq_ctrl for d_cosim and the oscillator for OSDI into the run folder."""
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise SimulationError(f"no sources in {ROOT / 'rtl'}")
    vvp = folder / "pq_ctrl.vvp"
    osdi = folder / "pq_vco.osdi"
    for path in (vvp, osdi):
        path.unlink(missing_ok=True)
    settings = [f"-Ppq_ctrl.{name}={value}" for name, value in CONTROLLER.items()]
    tool(["iverilog", "-g2012", "-s", "pq_ctrl", *settings, "-o", str(vvp), *sources], folder, "iverilog")
    tool(["openvaf", str(ROOT / "model" / "pq_vco.va"), "-o", str(osdi)], folder, "openvaf")
    for path in (vvp, osdi):
        if not path.is_file():
            raise SimulationError(f"{path} was not built")
    return osdi, vvp


# d_cosim and the Icarus shim report these without failing the run
COSIM_TROUBLE = re.compile(r"mismatched XSPICE/co-simulator|impossible delay|output in the past|failed to load|"
                           r"Icarus shim failed|time reversal|queue overflow|no entry function", re.IGNORECASE)


def simulate(run, folder, osdi, vvp):
    """Run one deck; return its trace and vctrl on a 10 ns grid."""
    files = {key: f"{run.name}{suffix}" for key, suffix in
             (("deck", ".sp"), ("log", ".log"), ("ref", "_ref.txt"), ("bus", "_bus.txt"), ("vcd", ".vcd"),
              ("wave", "_vctrl.txt"))}
    for name in files.values():
        (folder / name).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / files["ref"]).write_text(ref_file(run))
    (folder / files["bus"]).write_text(bus_file(run))
    (folder / files["deck"]).write_text(deck(run, osdi, vvp.name, files))
    with open(folder / files["log"], "w") as log:
        result = subprocess.run(["ngspice", "-b", files["deck"]], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = (folder / files["log"]).read_text(errors="replace")
    check_log(text, result.returncode, folder / files["log"])
    for line in text.splitlines():
        if COSIM_TROUBLE.search(line):
            raise SimulationError(f"{files['log']}: {line.strip()}")

    vcd = folder / files["vcd"]
    if not vcd.is_file():
        raise SimulationError(f"{vcd} is missing")
    trace = Trace(parse_vcd(vcd.read_text()), ref_edge(run.cycles))
    missing = [name for name in RECORDED if name not in trace.signals]
    if missing:
        raise SimulationError(f"{vcd.name} lacks " + ", ".join(missing))
    time_axis, vectors = measure.read_wrdata(folder / files["wave"], ["vctrl"])
    return trace, (time_axis, vectors["vctrl"])


# Measurements on a trace

def status_valid(run, moment):
    """rdata shows STATUS except in the cycle after each write."""
    return not any(ref_edge(cycle + 1) <= moment <= ref_edge(cycle + 2) + 1e-9 for cycle, _, _ in run.schedule())


def status_bit(trace, run, bit, moment):
    if not status_valid(run, moment):
        raise MeasureError(f"rdata does not show STATUS at {moment:.4e} s")
    value = trace.at(f"rdata{bit}", moment)
    if value < 0:
        raise MeasureError(f"STATUS bit {bit} is unknown at {moment:.4e} s")
    return value


def bw_fail(trace, run, moment):
    return status_bit(trace, run, STATUS_BW_FAIL, moment)


def applied_code(trace, moment):
    """Pump code on the icp pins."""
    return trace.word(ICP_CODE, moment)


def levels(trace, start=0.0, stop=math.inf):
    """(time, lev) at start and at every change of the hold level up to stop; fails on x or z."""
    moments = sorted({float(moment) for name in LEVEL for moment in trace.changes(name) if start < moment <= stop})
    found = [(start, trace.word(LEVEL, start))]
    for moment in moments:
        value = trace.word(LEVEL, moment)
        if value != found[-1][1]:
            found.append((moment, value))
    return found


def level_order(steps):
    """The hold levels visited, as binary strings of lev[1:0]."""
    return " ".join(f"{value:02b}" for _, value in steps)


def calibrations(trace, run):
    """(end, trima, trimb, I/Q error in degrees) for every calibration that ran to its end."""
    found = []
    for end in trace.falls(f"rdata{STATUS_CALIBRATING}"):
        if status_valid(run, end):
            trima, trimb = trace.word(TRIMA, end), trace.word(TRIMB, end)
            found.append((end, trima, trimb, iq_error_deg(offset_at(run, end), trima, trimb, run.trim_lsb)))
    return found


def lock_time(ref_edges, fb_edges, start, stop, hold):
    """Time from start until fb stays within LOCK_PHASE_DEG and LOCK_FREQ_PCT of ref up to stop.

    Each fb edge is compared with its nearest ref edge, and each fb period with the ref period.
    """
    fb_edges = np.asarray(fb_edges, dtype=float)
    fb_edges = fb_edges[(fb_edges > start) & (fb_edges <= stop)]
    if len(fb_edges) < hold + 1:
        raise MeasureError(f"only {len(fb_edges)} fb edges between {start:.4e} and {stop:.4e} s")
    phase = measure.phase_errors_deg(ref_edges, fb_edges, PERIOD)
    freq = 100.0 * np.abs(1.0 / (F_REF * np.diff(fb_edges)) - 1.0)
    settled = measure.settle_time(fb_edges[1:], np.abs(phase[1:]), freq, LOCK_PHASE_DEG, LOCK_FREQ_PCT, hold)
    return settled - start


def cold_start_lock(trace):
    """Time from the end of the first band search to lock."""
    ends = trace.falls("vc_hold")
    if len(ends) == 0:
        raise MeasureError("the band search never ended")
    return lock_time(trace.rises("refd"), trace.rises("fbd"), ends[0], trace.stop, LOCK_HOLD_CYCLES)
