"""Linear loop of the charge-pump PLL."""

import math
from dataclasses import dataclass, replace

import numpy as np


@dataclass(frozen=True)
class Loop:
    icp: float = 90e-6          # A
    r: float = 9e3              # ohm
    c1: float = 60e-12          # F
    c2: float = 1.5e-12         # F
    kvco: float = 200e6         # Hz/V at the output
    n: int = 16
    f_ref: float = 50e6         # Hz
    pole_hz: float = 40e6       # tuning path, vctrl to frequency
    delay: float = 2e-9         # loop delay beyond the detector's sampling, s

    def filter_impedance(self, s):
        """Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R Cs)), Cs = C1 C2 / (C1 + C2)."""
        c_series = self.c1 * self.c2 / (self.c1 + self.c2)
        return (1 + s * self.r * self.c1) / (s * (self.c1 + self.c2) * (1 + s * self.r * c_series))

    def open_loop(self, f):
        """L(s) = Icp/(2 pi) Z(s) 2 pi Kvco / (N s) e^(-s (T/2 + td)) / (1 + s/wp)."""
        s = 2j * math.pi * np.asarray(f, dtype=float)
        sampling = np.exp(-s * (0.5 / self.f_ref + self.delay))
        tuning_pole = 1.0 / (1.0 + s / (2 * math.pi * self.pole_hz))
        return self.icp * self.filter_impedance(s) * self.kvco / (self.n * s) * sampling * tuning_pole

    def closed_loop(self, f):
        """Output phase over N times reference phase: L / (1 + L)."""
        gain = self.open_loop(f)
        return gain / (1 + gain)


def frequency_grid(low=1e3, high=200e6, points=4000):
    return np.logspace(math.log10(low), math.log10(high), points)


def phase_margin_deg(loop, f=None):
    """180 deg plus the open-loop phase where |L| first falls through 1."""
    f = frequency_grid() if f is None else f
    gain = loop.open_loop(f)
    magnitude = np.abs(gain)
    below = np.nonzero(magnitude < 1.0)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("open-loop gain does not cross unity inside the grid")
    k = below[0]
    fraction = (math.log(magnitude[k - 1])) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    phase = np.unwrap(np.angle(gain))
    crossing = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return 180.0 + math.degrees(crossing)


def bandwidth_hz(loop, f=None):
    """Closed-loop -3 dB frequency: the last fall of |H| through 1/sqrt(2)."""
    f = frequency_grid() if f is None else f
    magnitude = np.abs(loop.closed_loop(f))
    above = np.nonzero(magnitude >= 1.0 / math.sqrt(2))[0]
    if len(above) == 0 or above[-1] == len(f) - 1:
        raise ValueError("closed-loop response does not fall through -3 dB inside the grid")
    k = above[-1]
    level = 20 * math.log10(1.0 / math.sqrt(2))
    low, high = 20 * math.log10(magnitude[k]), 20 * math.log10(magnitude[k + 1])
    fraction = (low - level) / (low - high)
    return 10 ** (math.log10(f[k]) + fraction * (math.log10(f[k + 1]) - math.log10(f[k])))


def spread(loop, r=0.2, c=0.11, kvco=0.25):
    """Loops at the corners of R, C and Kvco/N spread."""
    for r_scale in (1 - r, 1 + r):
        for c_scale in (1 - c, 1 + c):
            for k_scale in (1 - kvco, 1 + kvco):
                yield replace(loop, r=loop.r * r_scale, c1=loop.c1 * c_scale,
                              c2=loop.c2 * c_scale, kvco=loop.kvco * k_scale)


def settle(loop, phase_deg, vctrl_offset, cycles, steps=400):
    """Phase error at each feedback edge, in degrees, from a start phase_deg behind the reference
    with vctrl vctrl_offset above its lock voltage.

    A tri-state detector drives the pump, delayed by loop.delay, into R, C1 and C2, and the
    output frequency follows vctrl through the tuning pole at kvco. Voltages are offsets from lock.
    The run starts half a period before the first reference edge. The divider's phase theta, in
    reference cycles, gives a feedback edge each time it passes an integer.
    """
    if abs(phase_deg) >= 180:
        raise ValueError("the start phase must lie within half a period")
    period = 1.0 / loop.f_ref
    dt = period / steps
    lag = 1.0 - math.exp(-dt * 2 * math.pi * loop.pole_hz)
    vctrl = vc1 = vtune = vctrl_offset
    rate = loop.f_ref + loop.kvco * vtune / loop.n
    theta = 1.0 - (0.5 + phase_deg / 360.0) * rate / loop.f_ref
    pulses = []                             # [start, end, sign] of each pump pulse, before the delay
    state, errors = 0, []                   # 1 up, -1 down, 0 idle

    def edge(time, sign):
        nonlocal state
        if state == -sign:
            pulses[-1][1] = time
            state = 0
        else:
            pulses.append([time, None, sign])
            state = sign

    for step in range(cycles * steps):
        start = step * dt

        # reference edge at the step's start, feedback edge inside it
        if step % steps == steps // 2:
            edge(start, 1)
        rate = loop.f_ref + loop.kvco * vtune / loop.n
        if math.floor(theta + rate * dt) > math.floor(theta):
            time = start + (math.floor(theta) + 1 - theta) / rate
            edge(time, -1)
            errors.append(360.0 * (time / period - 0.5 - round(time / period - 0.5)))
        theta += rate * dt

        # pump charge over the step, delayed
        low, high = start - loop.delay, start + dt - loop.delay
        charge = 0.0
        for begin, end, sign in pulses:
            end = high if end is None else end
            charge += sign * max(0.0, min(end, high) - max(begin, low))
        current = loop.icp * charge / dt
        pulses = [pulse for pulse in pulses if pulse[1] is None or pulse[1] > low]

        # filter and tuning path
        through_r = (vctrl - vc1) / loop.r
        vctrl += (current - through_r) * dt / loop.c2
        vc1 += through_r * dt / loop.c1
        vtune += (vctrl - vtune) * lag
    return np.array(errors)


def main():
    nominal = Loop()
    print(f"nominal: pm = {phase_margin_deg(nominal):.1f} deg, bw = {bandwidth_hz(nominal) / 1e6:.2f} MHz")
    worst_pm = min(phase_margin_deg(loop) for loop in spread(nominal))
    worst_bw = max(bandwidth_hz(loop) for loop in spread(nominal))
    print(f"spread: pm_min = {worst_pm:.1f} deg, bw_max = {worst_bw / 1e6:.2f} MHz")


if __name__ == "__main__":
    main()
