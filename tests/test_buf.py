"""Tests of the buffer bench's duty and tuning."""

import math

import numpy as np
import pytest

from pigquad import core, measure


def square(time, frequency, delay, duty):
    phase = ((time - delay) * frequency) % 1.0
    return np.where(phase < duty, 1.8, 0.0)


@pytest.mark.parametrize("duty", [0.5, 0.47, 0.531])
def test_duty_of_a_known_square_wave(duty):
    time = np.arange(0, 30e-9, 0.5e-12)
    value = square(time, 500e6, 0.3e-9, duty)
    f, measured, periods = measure.duty_cycle(time, value, 0.9, 12e-9, 5)
    assert f == pytest.approx(500e6, rel=1e-4)
    assert measured == pytest.approx(duty, abs=1e-3)
    assert periods == 5


def test_duty_ignores_start_up():
    # 30 % duty for the first 10 ns, 50 % after
    time = np.arange(0, 30e-9, 0.5e-12)
    value = np.where(time < 10e-9, square(time, 500e6, 0.0, 0.3), square(time, 500e6, 0.0, 0.5))
    assert measure.duty_cycle(time, value, 0.9, 12e-9, 5)[1] == pytest.approx(0.5, abs=1e-3)


def test_too_few_edges_are_refused():
    time = np.arange(0, 16e-9, 0.5e-12)
    value = square(time, 500e6, 0.3e-9, 0.5)
    with pytest.raises(measure.MeasureError):
        measure.duty_cycle(time, value, 0.9, 12e-9, 5)


def test_a_stopped_pin_is_refused():
    time = np.arange(0, 30e-9, 0.5e-12)
    with pytest.raises(measure.MeasureError):
        measure.duty_cycle(time, np.full_like(time, 1.8), 0.9, 12e-9, 5, least=2)


def test_pair_skew_of_shifted_edges():
    rise = np.arange(10) * 2e-9
    assert measure.pair_skew(rise, rise + 3e-12, 0.0) == pytest.approx(3e-12)


def test_pair_skew_skips_an_edge_whose_partner_is_past_the_end():
    # the last out edge at 18 ns has its outb edge after the run
    rise = np.arange(10) * 2e-9
    assert measure.pair_skew(rise, rise[:-1] + 3e-12, 0.0) == pytest.approx(3e-12)


def made_up_ring(band, vctrl):
    # bands 13 % apart, 0.3 per volt of ln f, band 1 at 470 MHz in the window centre
    return 470e6 * 1.13 ** (band - 1) * math.exp(0.3 * (vctrl - 0.9))


def tune(target, ring, runs=5):
    band, vctrl = core.first_point(target, 1.8)
    history = []
    for _ in range(runs):
        history.append((band, vctrl, ring(band, vctrl)))
        if core.within(history[-1][2], target):
            return history
        band, vctrl = core.next_point(history, target, 1.8)
    return history


@pytest.mark.parametrize("target", [500e6, 800e6])
def test_tuning_reaches_the_target(target):
    history = tune(target, made_up_ring)
    band, vctrl, f = history[-1]
    assert core.within(f, target)
    assert len(history) <= 4
    assert 0.45 <= vctrl <= 1.35


def test_first_guess_bands():
    assert core.first_point(500e6, 1.8) == (1, 0.9)
    assert core.first_point(800e6, 1.8) == (5, 0.9)
    assert core.first_point(5e9, 1.8)[0] == 7


def test_band_moves_with_the_frequency_ratio():
    # band 5 runs at 613 MHz, 0.766 of 800 MHz, which is two band steps of 1.14 below
    slow = lambda band, vctrl: 0.8 * made_up_ring(band, vctrl)
    history = [(5, 0.9, slow(5, 0.9))]
    band, vctrl = core.next_point(history, 800e6, 1.8)
    assert band == 7
    assert vctrl == pytest.approx(0.9, abs=0.05)
    assert core.within(tune(800e6, slow)[-1][2], 800e6)


def test_vctrl_moves_within_the_band():
    history = [(5, 0.9, made_up_ring(5, 0.9))]
    band, vctrl = core.next_point(history, 800e6, 1.8)
    assert band == 5
    assert vctrl < 0.9 if made_up_ring(5, 0.9) > 800e6 else vctrl > 0.9


def test_secant_uses_the_measured_slope():
    # two runs in one band give the slope, so the third lands on the target
    history = [(3, 0.9, made_up_ring(3, 0.9)), (3, 1.1, made_up_ring(3, 1.1))]
    band, vctrl = core.next_point(history, 650e6, 1.8)
    assert band == 3
    assert made_up_ring(band, vctrl) == pytest.approx(650e6, rel=1e-6)
