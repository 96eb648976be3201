"""Noise budget of the loop, from source spectra to rms jitter."""

import math
from dataclasses import dataclass, field

import numpy as np

F_LOW = 10e3                # integration band, Hz
F_HIGH = 25e6
POINTS = 4000
JITTER_LIMIT_PS = 12.0      # random jitter at 800 MHz, ss

# shares of the limit by source, ps
ALLOCATION_PS = {
    "oscillator": 6.7,
    "pump and filter resistor": 5.0,
    "pq_vtoi and vmid": 3.0,
    "detector, divider and reference buffer": 3.0,
}


def spectrum_on(freqs, current_noise, grid):
    """i_n on grid, interpolated in power against log f; the given points must span the grid."""
    freqs = np.asarray(freqs, dtype=float)
    current_noise = np.asarray(current_noise, dtype=float)
    if freqs.ndim != 1 or freqs.shape != current_noise.shape:
        raise ValueError("frequencies and noise must be one-dimensional and of equal length")
    if len(freqs) < 2 or np.any(np.diff(freqs) <= 0) or freqs[0] <= 0:
        raise ValueError("frequencies must be positive and rise")
    if np.any(current_noise < 0) or not np.all(np.isfinite(current_noise)):
        raise ValueError("noise must be finite and not negative")
    if freqs[0] > grid[0] * (1 + 1e-9) or freqs[-1] < grid[-1] * (1 - 1e-9):
        raise ValueError(f"noise given from {freqs[0]:.4g} to {freqs[-1]:.4g} Hz does not span "
                         f"{grid[0]:.4g} to {grid[-1]:.4g} Hz")
    power = np.interp(np.log(grid), np.log(freqs), current_noise ** 2)
    return np.sqrt(power)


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
    grid = np.logspace(math.log10(low), math.log10(high), points)
    noise = spectrum_on(freqs, current_noise, grid)
    phase_variance = 2 * integrate_log(grid, phase_noise(grid, noise, kvci, loop))
    return 1e12 * math.sqrt(phase_variance) / (2 * math.pi * f_out)


@dataclass
class Budget:
    """Jitter shares by source, added as root sum of squares."""
    shares: dict = field(default_factory=dict)

    def add(self, source, ps):
        if not (math.isfinite(ps) and ps >= 0):
            raise ValueError(f"{source}: share {ps} ps is not a finite, non-negative number")
        if source in self.shares:
            raise ValueError(f"{source} is already in the budget")
        self.shares[source] = ps

    def total_ps(self):
        return math.sqrt(sum(ps * ps for ps in self.shares.values()))

    def over_allocation(self):
        """Sources whose share exceeds their allocation, with both figures."""
        return {source: (ps, ALLOCATION_PS[source]) for source, ps in self.shares.items()
                if source in ALLOCATION_PS and ps > ALLOCATION_PS[source]}
