"""Tests of the power bench's averaging."""

import numpy as np
import pytest

from pigquad import measure, power


def test_constant_current():
    time = np.linspace(0, 100e-9, 101)
    current = np.full_like(time, -1e-3)
    assert power.average_power(time, current, 1.8, 20e-9, 80e-9) == pytest.approx(1.8e-3)


def test_sign_follows_the_supply_convention():
    time = np.linspace(0, 100e-9, 101)
    current = np.full_like(time, 2e-3)
    assert power.average_power(time, current, 1.8, 0, 100e-9) == pytest.approx(-3.6e-3)


def test_square_wave_current_between_samples():
    # 2 mA for the first half of each 10 ns period, none in the second
    time = np.linspace(0, 100e-9, 100001)
    current = np.where((time % 10e-9) < 5e-9, -2e-3, 0.0)
    assert power.average_power(time, current, 1.0, 10e-9, 90e-9) == pytest.approx(1e-3, rel=1e-3)


@pytest.mark.parametrize("window", [(50e-9, 50e-9), (80e-9, 20e-9), (-1e-9, 50e-9), (50e-9, 101e-9)])
def test_bad_window_fails(window):
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(measure.MeasureError):
        power.average_power(time, np.zeros_like(time), 1.8, *window)
