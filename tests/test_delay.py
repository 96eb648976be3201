"""Tests of the tuning-path group delay."""

import math

import numpy as np
import pytest

from pigquad import measure

F1, F2, T_STEP = 800e6, 830e6, 25e-9


def lagged_edges(f1, f2, tau, delay=0.0, stop=80e-9, offset=0.3):
    """Edge times of an oscillator whose frequency follows a step through a delay and a first-order lag."""
    def count(t):
        late = t - T_STEP - delay
        lag = tau * (1 - math.exp(-late / tau)) if tau > 0 and late > 0 else 0.0
        return f1 * t + (f2 - f1) * (max(late, 0.0) - lag) + offset

    # bisect each whole count on a fine grid
    grid = np.linspace(0.0, stop, 40001)
    counts = np.array([count(t) for t in grid])
    edges = []
    for k in range(math.ceil(counts[0]), math.floor(counts[-1]) + 1):
        j = np.searchsorted(counts, k)
        low, high = grid[j - 1], grid[j]
        for _ in range(60):
            mid = 0.5 * (low + high)
            low, high = (mid, high) if count(mid) < k else (low, mid)
        edges.append(0.5 * (low + high))
    return np.array(edges)


@pytest.mark.parametrize("f1, f2", [(F1, F2), (F2, F1)])
def test_first_order_lag(f1, f2):
    edges = lagged_edges(f1, f2, tau=3e-9)
    tau = measure.group_delay(edges, T_STEP, (5e-9, T_STEP), (T_STEP + 45e-9, 80e-9))
    assert tau == pytest.approx(3e-9, rel=0.01)


def test_pure_delay_adds():
    edges = lagged_edges(F1, F2, tau=2e-9, delay=1e-9)
    tau = measure.group_delay(edges, T_STEP, (5e-9, T_STEP), (T_STEP + 45e-9, 80e-9))
    assert tau == pytest.approx(3e-9, rel=0.01)


def test_no_lag_reads_zero():
    edges = lagged_edges(F1, F2, tau=0.0)
    tau = measure.group_delay(edges, T_STEP, (5e-9, T_STEP), (T_STEP + 10e-9, 80e-9))
    assert abs(tau) < 2e-11


def test_no_frequency_step_fails():
    edges = lagged_edges(F1, F1, tau=3e-9)
    with pytest.raises(measure.MeasureError):
        measure.group_delay(edges, T_STEP, (5e-9, T_STEP), (T_STEP + 45e-9, 80e-9))


def test_too_few_edges_fail():
    edges = lagged_edges(F1, F2, tau=3e-9)
    with pytest.raises(measure.MeasureError):
        measure.group_delay(edges[:5], T_STEP, (5e-9, T_STEP), (T_STEP + 45e-9, 80e-9))


def node_step(low, high, tau, delay=0.0, ripple=0.0, stop=70e-9):
    """A node's response to the step: a delay, a first-order lag and a ripple at 650 MHz."""
    time = np.linspace(0.0, stop, 14001)
    late = np.clip(time - T_STEP - delay, 0.0, None)
    value = low + (high - low) * (1 - np.exp(-late / tau))
    return time, value + ripple * np.sin(2 * math.pi * 650e6 * time)


@pytest.mark.parametrize("low, high", [(0.6, 0.62), (0.62, 0.6)])
def test_node_lag_of_a_first_order_step(low, high):
    time, value = node_step(low, high, tau=2e-9)
    lag = measure.step_lag(time, value, T_STEP, (12e-9, T_STEP), (55e-9, 70e-9))
    assert lag == pytest.approx(2e-9, rel=0.01)


def test_node_lag_adds_the_delay_and_averages_the_ripple():
    time, value = node_step(30e-6, 31e-6, tau=1.5e-9, delay=0.5e-9, ripple=0.1e-6)
    lag = measure.step_lag(time, value, T_STEP, (12e-9, T_STEP), (55e-9, 70e-9))
    assert lag == pytest.approx(2e-9, rel=0.03)


def test_node_that_does_not_move_fails():
    time, value = node_step(0.6, 0.6, tau=2e-9)
    with pytest.raises(measure.MeasureError):
        measure.step_lag(time, value, T_STEP, (12e-9, T_STEP), (55e-9, 70e-9))


def test_node_windows_outside_the_run_fail():
    time, value = node_step(0.6, 0.62, tau=2e-9, stop=60e-9)
    with pytest.raises(measure.MeasureError):
        measure.step_lag(time, value, T_STEP, (12e-9, T_STEP), (55e-9, 70e-9))
    with pytest.raises(measure.MeasureError):
        measure.step_lag(time, value, T_STEP, (12e-9, T_STEP + 1e-9), (45e-9, 60e-9))


def test_garbled_node_waveform_fails():
    time, value = node_step(0.6, 0.62, tau=2e-9)
    value[100] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.step_lag(time, value, T_STEP, (12e-9, T_STEP), (55e-9, 70e-9))
