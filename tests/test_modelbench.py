"""Tests of the model bench's block figures."""

import math

import numpy as np
import pytest

from pigquad import blocks, measure, modelbench

R, C1, C2 = 9e3, 60e-12, 1.5e-12


def admittance(f, r=R, c1=C1, c2=C2):
    w = 2 * math.pi * f
    return 1j * w * c2 + 1j * w * c1 / (1 + 1j * w * r * c1)


def test_filter_known_answer():
    found = blocks.filter_from_admittance(admittance(10e9), 10e9, admittance(1e6), 1e6)
    assert found == pytest.approx((R, C1, C2), rel=1e-3)


def test_filter_tells_c1_from_c2():
    found = blocks.filter_from_admittance(admittance(10e9, c1=C2 * 40, c2=C1 / 40), 10e9,
                                          admittance(1e6, c1=C2 * 40, c2=C1 / 40), 1e6)
    assert found[1] == pytest.approx(C2 * 40, rel=1e-3)
    assert found[2] == pytest.approx(C1 / 40, rel=1e-3)


def test_filter_rejects_a_negative_fit():
    with pytest.raises(measure.MeasureError):
        blocks.filter_from_admittance(-admittance(10e9), 10e9, admittance(1e6), 1e6)


def pump_waveform(delay, period=20e-9, peak=90e-6, rise=100e-12):
    time = np.linspace(0, 2 * period, 40001)
    ref = np.where((time % period) < period / 2, 1.8, 0.0)
    ref[time < 1e-9] = 0.0
    start = period + delay
    pump = peak * np.clip((time - start) / rise + 0.5, 0, 1) * (time < start + 3e-9)
    return time, ref, pump


@pytest.mark.parametrize("delay", [150e-12, 400e-12])
def test_pump_delay_known_answer(delay):
    time, ref, pump = pump_waveform(delay)
    assert blocks.delay_to_half(time, ref, pump, 1.8, 20e-9) == pytest.approx(delay, abs=3e-12)


def test_pump_delay_fails_without_current():
    time, ref, pump = pump_waveform(150e-12)
    with pytest.raises(measure.MeasureError):
        blocks.delay_to_half(time, ref, -pump, 1.8, 20e-9)


def test_band_law_through_a_power_law():
    currents = [30e-6, 40e-6, 50e-6]
    law = modelbench.BandLaw(currents, [800e6 * (i / 40e-6) ** 0.9 for i in currents])
    assert law.frequency(45e-6) == pytest.approx(800e6 * (45 / 40) ** 0.9, rel=1e-9)
    assert law.log_slope(45e-6) == pytest.approx(0.9, rel=1e-9)


def test_band_law_rejects_unordered_currents():
    with pytest.raises(measure.MeasureError):
        modelbench.BandLaw([40e-6, 30e-6, 50e-6], [1e9, 0.9e9, 1.1e9])


def test_band_law_through_two_points():
    currents = [30e-6, 50e-6]
    law = modelbench.BandLaw(currents, [800e6 * (i / 40e-6) ** 1.05 for i in currents])
    assert law.frequency(40e-6) == pytest.approx(800e6, rel=1e-9)
    assert law.log_slope(35e-6) == pytest.approx(1.05, rel=1e-9)


def test_icp_pins_follow_the_code():
    assert blocks.icp_pins(32) == "0 0 0 0 0 vdd"
    assert blocks.icp_pins(1) == "vdd 0 0 0 0 0"
    assert blocks.icp_pins(63) == " ".join(["vdd"] * 6)
    with pytest.raises(ValueError):
        blocks.icp_pins(64)


@pytest.mark.parametrize("step", [0.2, -0.25])
def test_level_settling_known_answer(step):
    tau, start, wait = 80e-9, 200e-9, 640e-9
    time = np.linspace(0, 2.2e-6, 22001)
    level = 0.9 + step
    c1 = np.where(time < start, 0.9, level - step * np.exp(-(time - start) / tau))
    found_level, found_tau, error = blocks.level_settling(time, c1, start, wait)
    assert found_level == pytest.approx(level, abs=1e-6)
    assert found_tau == pytest.approx(tau, rel=0.01)
    assert error == pytest.approx(-step * math.exp(-wait / tau), abs=1e-6)


def test_level_settling_tells_slow_from_fast():
    time = np.linspace(0, 2.2e-6, 22001)
    taus = []
    for tau in (40e-9, 120e-9):
        c1 = np.where(time < 200e-9, 0.9, 1.1 - 0.2 * np.exp(-(time - 200e-9) / tau))
        taus.append(blocks.level_settling(time, c1, 200e-9, 640e-9)[1])
    assert taus[1] / taus[0] == pytest.approx(3.0, rel=0.02)


def test_level_settling_fails_without_a_step_or_a_long_enough_run():
    time = np.linspace(0, 2.2e-6, 22001)
    with pytest.raises(measure.MeasureError):
        blocks.level_settling(time, np.full_like(time, 0.9), 200e-9, 640e-9)
    short = time[time < 0.8e-6]
    with pytest.raises(measure.MeasureError):
        blocks.level_settling(short, 0.9 + 0.2 * (short > 200e-9), 200e-9, 640e-9)


def quadratic_law(a=0.18, c=-0.03, f_mid=650e6, centre=0.9):
    volts = [0.45, 0.9, 1.35]
    freqs = [f_mid * math.exp(a * (v - centre) + c * (v - centre) ** 2) for v in volts]
    return modelbench.TuningLaw(volts, freqs, centre)


def test_tuning_law_through_three_points():
    law = quadratic_law()
    assert law.f_mid == pytest.approx(650e6, rel=1e-12)
    assert law.a == pytest.approx(0.18, rel=1e-9)
    assert law.c == pytest.approx(-0.03, rel=1e-9)
    assert law.slope(1.2) == pytest.approx(0.18 - 2 * 0.03 * 0.3, rel=1e-9)


@pytest.mark.parametrize("vctrl", [0.5, 0.9, 1.3])
def test_tuning_law_lock_point(vctrl):
    law = quadratic_law()
    assert law.lock(float(law.frequency(vctrl)), (0.45, 1.35)) == pytest.approx(vctrl, abs=1e-9)


def test_tuning_law_misses_outside_the_window():
    law = quadratic_law()
    assert law.lock(float(law.frequency(1.4)), (0.45, 1.35)) is None
    assert law.lock(float(law.frequency(0.4)), (0.45, 1.35)) is None


def test_tuning_law_refuses_garbled_points():
    with pytest.raises(measure.MeasureError):
        modelbench.TuningLaw([0.9, 0.45, 1.35], [650e6, 600e6, 700e6], 0.9)
    with pytest.raises(measure.MeasureError):
        modelbench.TuningLaw([0.45, 0.9, 1.35], [600e6, -1.0, 700e6], 0.9)
