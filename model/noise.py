"""Noise budget of the loop, from source spectra to rms jitter."""

import math
from dataclasses import dataclass, field

import numpy as np

F_LOW = 10e3                # integration band, Hz
F_HIGH = 25e6
POINTS = 4000
JITTER_LIMIT_PS = 12.0      # random jitter at 800 MHz, ss

BOLTZMANN = 1.380649e-23

# shares of the limit by group, ps (design review, U4)
ALLOCATION_PS = {
    "ring": 8.0,
    "common bias": 4.0,
    "pump and filter resistor": 1.5,
    "detector, divider and reference buffer": 3.0,
}


def _checked(freqs, values, grid, what):
    freqs = np.asarray(freqs, dtype=float)
    values = np.asarray(values, dtype=float)
    if freqs.ndim != 1 or freqs.shape != values.shape:
        raise ValueError("frequencies and noise must be one-dimensional and of equal length")
    if len(freqs) < 2 or np.any(np.diff(freqs) <= 0) or freqs[0] <= 0:
        raise ValueError("frequencies must be positive and rise")
    if np.any(values < 0) or not np.all(np.isfinite(values)):
        raise ValueError(f"{what} must be finite and not negative")
    if freqs[0] > grid[0] * (1 + 1e-9) or freqs[-1] < grid[-1] * (1 - 1e-9):
        raise ValueError(f"{what} given from {freqs[0]:.4g} to {freqs[-1]:.4g} Hz does not span "
                         f"{grid[0]:.4g} to {grid[-1]:.4g} Hz")
    return freqs, values


def spectrum_on(freqs, current_noise, grid):
    """i_n on grid, interpolated in power against log f; the given points must span the grid."""
    freqs, current_noise = _checked(freqs, current_noise, grid, "noise")
    power = np.interp(np.log(grid), np.log(freqs), current_noise ** 2)
    return np.sqrt(power)


def density_on(freqs, density, grid):
    """A power density on grid, interpolated in log against log f where it is positive, else in power."""
    freqs, density = _checked(freqs, density, grid, "density")
    if np.all(density > 0):
        return np.exp(np.interp(np.log(grid), np.log(freqs), np.log(density)))
    return np.interp(np.log(grid), np.log(freqs), density)


def phase_noise(f, current_noise, kvci, loop):
    """L(f) = (Kvci i_n / f)^2 / 2 |1 - H(f)|^2, in 1/Hz at the output."""
    f = np.asarray(f, dtype=float)
    open_loop = (kvci * np.asarray(current_noise, dtype=float) / f) ** 2 / 2
    return open_loop * np.abs(1 - loop.closed_loop(f)) ** 2


def integrate_log(f, values):
    """Trapezoidal integral of values df on a log-spaced grid, taken in ln f."""
    y = np.asarray(values, dtype=float) * f
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(np.log(f))))


def jitter_ps(freqs, current_noise, kvci, loop, f_out, low=F_LOW, high=F_HIGH, points=POINTS):
    """rms jitter at f_out from tuning-current noise: sqrt(2 int L df) / (2 pi f_out)."""
    grid = band_grid(low, high, points)
    noise = spectrum_on(freqs, current_noise, grid)
    phase_variance = 2 * integrate_log(grid, phase_noise(grid, noise, kvci, loop))
    return 1e12 * math.sqrt(phase_variance) / (2 * math.pi * f_out)


def band_grid(low=F_LOW, high=F_HIGH, points=POINTS):
    return np.logspace(math.log10(low), math.log10(high), points)


def rms_jitter_ps(grid, s_phi, f_out):
    """sqrt(int S_phi df) / (2 pi f_out), S_phi one-sided in rad^2/Hz at the output."""
    return 1e12 * math.sqrt(integrate_log(grid, s_phi)) / (2 * math.pi * f_out)


def resistor_noise(r, temp_c):
    """Thermal noise of a resistor, 4 k T R in V^2/Hz."""
    if not (r > 0 and temp_c > -273.15):
        raise ValueError(f"resistor {r} ohm at {temp_c} C")
    return 4 * BOLTZMANN * (temp_c + 273.15) * r


def gated_noise(freqs, density, duty, f_ref):
    """Noise of a current that flows for a share duty of each reference period, in lock.

    A gate w(t) of mean d and mean square d moves the density S(f) to d^2 S(f) near its own
    frequency and folds S(f - k f_ref), k != 0, onto it with the rest of the weight, d - d^2. Those
    folded terms are taken at S(f_ref), an upper bound for a density that falls above f_ref.
    """
    freqs = np.asarray(freqs, dtype=float)
    density = np.asarray(density, dtype=float)
    if not 0 < duty <= 1:
        raise ValueError(f"duty {duty} must lie in (0, 1]")
    floor = density_on(freqs, density, [f_ref])[0]
    return duty ** 2 * density + (duty - duty ** 2) * floor


def edge_timing_noise(freqs, s_v, slews, f_ref, grid):
    """One-sided timing noise density (s^2/Hz) at the reference rate, on grid, of edges of a stage.

    Each edge samples the stage's output noise s_v (V^2/Hz, at its switching point) and turns it
    into time through its slew (V/s). Below f_ref / 2 the noise stays in place. Above it, it folds
    into the first Nyquist zone as white noise of the same variance, 2 sigma^2 / f_ref. The
    stationary noise at the switching point is an upper bound, because a real edge passes
    through that point in less than the stage's own time constant.
    """
    freqs = np.asarray(freqs, dtype=float)
    s_v = np.asarray(s_v, dtype=float)
    slews = np.asarray(slews, dtype=float)
    if slews.ndim != 1 or len(slews) == 0 or not np.all(slews > 0):
        raise ValueError("every edge needs a positive slew")
    nyquist = f_ref / 2
    if grid[-1] > nyquist * (1 + 1e-9):
        raise ValueError(f"the grid reaches {grid[-1]:.4g} Hz, past half the reference rate")
    if freqs[-1] < 4 * f_ref:
        raise ValueError(f"noise given up to {freqs[-1]:.4g} Hz only, too short to fold")
    in_band = density_on(freqs, s_v, grid)
    above = freqs >= nyquist
    tail = np.concatenate([[nyquist], freqs[above]])
    folded = integrate_log(tail, np.concatenate([density_on(freqs, s_v, [nyquist]), s_v[above]]))
    return (in_band + 2 * folded / f_ref) * float(np.sum(1.0 / slews ** 2))


def _loop_terms(loop, f):
    """s, the tuning pole P(s), the filter's R to vctrl divider T(s) and the open-loop gain L(s)."""
    s = 2j * math.pi * np.asarray(f, dtype=float)
    pole = 1.0 / (1.0 + s / (2 * math.pi * loop.pole_hz))
    divider = (loop.c1 / (loop.c1 + loop.c2)) / (1 + s * loop.r * loop.c1 * loop.c2 / (loop.c1 + loop.c2))
    return s, pole, divider, loop.open_loop(f)


def oscillator_transfer(loop, f):
    """Open-loop oscillator phase to output phase: before the loop 1, after it |1 - H|^2."""
    f = np.asarray(f, dtype=float)
    return np.ones_like(f), np.abs(1 - loop.closed_loop(f)) ** 2


def reference_transfer(loop, f):
    """Phase at the detector's input, in reference radians, to output phase: N^2 and N^2 |H|^2."""
    f = np.asarray(f, dtype=float)
    return np.full_like(f, loop.n ** 2), loop.n ** 2 * np.abs(loop.closed_loop(f)) ** 2


def pump_transfer(loop, f):
    """Pump noise current into vctrl to output phase, rad^2 / A^2.

    theta = Z(s) 2 pi Kvco P(s) / s / (1 + L(s)) i. Before the loop it is referred to the
    detector's input, 2 pi N / Icp.
    """
    s, pole, _, gain = _loop_terms(loop, f)
    after = loop.filter_impedance(s) * 2 * math.pi * loop.kvco * pole / s / (1 + gain)
    return np.full(np.shape(s), (2 * math.pi * loop.n / loop.icp) ** 2), np.abs(after) ** 2


def resistor_transfer(loop, f):
    """Noise voltage in series with the filter resistor to output phase, rad^2 / V^2.

    With the pump a current source, vctrl = T(s) v, T(s) = C1 / (C1 + C2) / (1 + s R C1 C2 / (C1 + C2)),
    and theta = 2 pi Kvco P(s) T(s) / s / (1 + L(s)) v. Before the loop the 1 + L(s) is left out.
    """
    s, pole, divider, gain = _loop_terms(loop, f)
    before = 2 * math.pi * loop.kvco * pole * divider / s
    return np.abs(before) ** 2, np.abs(before / (1 + gain)) ** 2


TRANSFERS = {
    "oscillator": oscillator_transfer,
    "reference": reference_transfer,
    "pump": pump_transfer,
    "resistor": resistor_transfer,
}


@dataclass
class Source:
    """A noise source: its density at freqs and how it reaches the output.

    kind "oscillator" is open-loop phase noise S_phi (rad^2/Hz), "reference" phase at the
    detector's input (rad^2/Hz), "pump" a current into vctrl (A^2/Hz) and "resistor" a voltage in
    series with the filter resistor (V^2/Hz).
    """
    name: str
    group: str
    kind: str
    freqs: np.ndarray
    density: np.ndarray

    def __post_init__(self):
        if self.group not in ALLOCATION_PS:
            raise ValueError(f"{self.name}: unknown group {self.group!r}")
        if self.kind not in TRANSFERS:
            raise ValueError(f"{self.name}: unknown kind {self.kind!r}")

    def output(self, loop, grid):
        """S_phi at the output on grid (rad^2/Hz), before and after the loop's shaping."""
        density = density_on(self.freqs, self.density, grid)
        before, after = TRANSFERS[self.kind](loop, grid)
        return density * before, density * after


@dataclass
class Budget:
    """Jitter shares by source and group, added as root sum of squares."""
    shares: dict = field(default_factory=dict)
    groups: dict = field(default_factory=dict)

    def add(self, source, group, ps):
        if group not in ALLOCATION_PS:
            raise ValueError(f"{source}: unknown group {group!r}")
        if not (math.isfinite(ps) and ps >= 0):
            raise ValueError(f"{source}: share {ps} ps is not a finite, non-negative number")
        if source in self.shares:
            raise ValueError(f"{source} is already in the budget")
        self.shares[source] = ps
        self.groups[source] = group

    def total_ps(self):
        return math.sqrt(sum(ps * ps for ps in self.shares.values()))

    def group_ps(self):
        """Every group's share, zero for a group with no source."""
        totals = dict.fromkeys(ALLOCATION_PS, 0.0)
        for source, ps in self.shares.items():
            totals[self.groups[source]] += ps * ps
        return {group: math.sqrt(value) for group, value in totals.items()}

    def over_allocation(self):
        """Groups whose share exceeds their allocation, with both figures."""
        return {group: (ps, ALLOCATION_PS[group]) for group, ps in self.group_ps().items()
                if ps > ALLOCATION_PS[group]}
