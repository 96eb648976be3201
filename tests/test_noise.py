"""Tests of the noise budget."""

import importlib.util
import math
import pathlib

import numpy as np
import pytest

MODEL = pathlib.Path(__file__).resolve().parent.parent / "model"


def load(name):
    spec = importlib.util.spec_from_file_location(f"pigquad_{name}_model", MODEL / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


noise = load("noise")
loop = load("loop")

KVCI = 2e13
F_OUT = 800e6


class OpenLoop:
    """A loop that removes nothing: H = 0 everywhere."""

    def closed_loop(self, f):
        return np.zeros_like(np.asarray(f, dtype=float))


def test_flat_spectrum_matches_closed_form():
    level = 1e-12
    freqs = [1e3, 1e8]
    found = noise.jitter_ps(freqs, [level, level], KVCI, OpenLoop(), F_OUT)
    # 2 int (K i / f)^2 / 2 df from a to b is (K i)^2 (1/a - 1/b)
    variance = (KVCI * level) ** 2 * (1 / noise.F_LOW - 1 / noise.F_HIGH)
    expected = 1e12 * math.sqrt(variance) / (2 * math.pi * F_OUT)
    assert found == pytest.approx(expected, rel=1e-4)


def test_loop_removes_low_frequency_noise():
    freqs = [1e3, 1e8]
    open_loop = noise.jitter_ps(freqs, [1e-12, 1e-12], KVCI, OpenLoop(), F_OUT)
    closed = noise.jitter_ps(freqs, [1e-12, 1e-12], KVCI, loop.Loop(), F_OUT)
    assert 0 < closed < open_loop / 3


def test_zero_spectrum_gives_zero():
    assert noise.jitter_ps([1e3, 1e5, 1e8], [0.0, 0.0, 0.0], KVCI, loop.Loop(), F_OUT) == 0.0


def test_mismatched_grid_is_refused():
    with pytest.raises(ValueError):
        noise.jitter_ps([1e3, 1e5, 1e8], [1e-12, 1e-12], KVCI, loop.Loop(), F_OUT)


def test_grid_short_of_the_band_is_refused():
    with pytest.raises(ValueError):
        noise.jitter_ps([1e3, 1e7], [1e-12, 1e-12], KVCI, loop.Loop(), F_OUT)


def test_falling_frequencies_are_refused():
    with pytest.raises(ValueError):
        noise.jitter_ps([1e8, 1e3], [1e-12, 1e-12], KVCI, loop.Loop(), F_OUT)


def test_budget_adds_shares_as_rss():
    budget = noise.Budget()
    budget.add("ring devices", "ring", 6.0)
    budget.add("pq_vtoi and vmid", "common bias", 8.0)
    assert budget.total_ps() == pytest.approx(10.0)
    assert budget.over_allocation() == {"common bias": (8.0, 4.0)}


def test_budget_refuses_a_source_twice():
    budget = noise.Budget()
    budget.add("ring devices", "ring", 6.0)
    with pytest.raises(ValueError):
        budget.add("ring devices", "ring", 1.0)


def test_budget_refuses_a_negative_or_missing_share():
    for ps in (-1.0, math.nan):
        with pytest.raises(ValueError):
            noise.Budget().add("ring devices", "ring", ps)


def test_budget_sums_groups_as_rss():
    budget = noise.Budget()
    budget.add("ring devices", "ring", 3.0)
    budget.add("itune master", "common bias", 12.0)
    budget.add("pq_vtoi and vmid", "common bias", 5.0)
    budget.add("pq_cp", "pump and filter resistor", 1.0)
    groups = budget.group_ps()
    assert groups["ring"] == pytest.approx(3.0)
    assert groups["common bias"] == pytest.approx(13.0)
    assert groups["detector, divider and reference buffer"] == 0.0
    assert budget.total_ps() == pytest.approx(math.sqrt(9 + 169 + 1))
    assert budget.over_allocation() == {"common bias": (pytest.approx(13.0), 4.0)}


def test_over_allocation_follows_each_group_in_either_order():
    first, second = noise.Budget(), noise.Budget()
    first.add("a", "ring", 9.0)
    first.add("b", "pump and filter resistor", 1.0)
    second.add("b", "ring", 1.0)
    second.add("a", "pump and filter resistor", 9.0)
    assert set(first.over_allocation()) == {"ring"}
    assert set(second.over_allocation()) == {"pump and filter resistor"}


def test_allocation_is_the_review_split():
    assert noise.ALLOCATION_PS == {"ring": 8.0, "common bias": 4.0, "pump and filter resistor": 1.5,
                                   "detector, divider and reference buffer": 3.0}


def test_budget_refuses_an_unknown_group():
    with pytest.raises(ValueError):
        noise.Budget().add("pq_vtoi", "oscillator", 1.0)


def test_resistor_noise_is_4ktr():
    # 10 kohm at 300 K: 1.6568e-16 V^2/Hz, 12.87 nV/rtHz
    assert noise.resistor_noise(10e3, 26.85) == pytest.approx(1.65678e-16, rel=1e-4)
    with pytest.raises(ValueError):
        noise.resistor_noise(-1.0, 27)


def test_gated_white_noise_scales_by_duty():
    freqs = np.array([1e3, 1e6, 1e8])
    found = noise.gated_noise(freqs, np.full(3, 4e-22), 0.01, 50e6)
    assert found == pytest.approx(np.full(3, 4e-24), rel=1e-9)


def test_gated_flicker_keeps_duty_squared_near_its_own_frequency():
    freqs = np.logspace(3, 8, 51)
    flicker = 1e-15 / freqs
    duty = 0.02
    found = noise.gated_noise(freqs, flicker, duty, 50e6)
    expected = duty ** 2 * flicker + (duty - duty ** 2) * 1e-15 / 50e6
    assert found == pytest.approx(expected, rel=1e-6)


def test_gated_noise_refuses_a_bad_duty():
    for duty in (0.0, -0.1, 1.5):
        with pytest.raises(ValueError):
            noise.gated_noise([1e3, 1e8], [1.0, 1.0], duty, 50e6)


def test_density_on_follows_a_power_law():
    freqs = np.logspace(3, 8, 6)
    grid = np.logspace(4, 7, 31)
    assert noise.density_on(freqs, freqs ** -3.0, grid) == pytest.approx(grid ** -3.0, rel=1e-9)


def test_density_on_refuses_garbled_spectra():
    grid = noise.band_grid(points=10)
    with pytest.raises(ValueError):
        noise.density_on([1e3, 1e8], [1.0, np.nan], grid)
    with pytest.raises(ValueError):
        noise.density_on([1e3, 1e8], [1.0, -1.0], grid)
    with pytest.raises(ValueError):
        noise.density_on([1e5, 1e8], [1.0, 1.0], grid)


F_REF = 50e6


def test_edge_timing_noise_folds_the_white_tail():
    grid = noise.band_grid(points=50)
    freqs = np.logspace(3, 10, 71)
    level, slew = 1e-16, 2e10
    expected = (level + 2 * level * (1e10 - F_REF / 2) / F_REF) / slew ** 2
    one = noise.edge_timing_noise(freqs, np.full(71, level), [slew], F_REF, grid)
    assert one == pytest.approx(np.full(50, expected), rel=1e-3)
    two = noise.edge_timing_noise(freqs, np.full(71, level), [slew, 2 * slew], F_REF, grid)
    assert two == pytest.approx(one * 1.25, rel=1e-9)


def test_edge_timing_noise_refuses_bad_inputs():
    grid = noise.band_grid(points=50)
    freqs = np.logspace(3, 10, 71)
    with pytest.raises(ValueError):
        noise.edge_timing_noise(freqs, np.full(71, 1e-16), [0.0], F_REF, grid)
    with pytest.raises(ValueError):
        noise.edge_timing_noise(freqs, np.full(71, 1e-16), [], F_REF, grid)
    with pytest.raises(ValueError):
        noise.edge_timing_noise(freqs[:40], np.full(40, 1e-16), [1e10], F_REF, grid)
    with pytest.raises(ValueError):
        noise.edge_timing_noise(freqs, np.full(71, 1e-16), [1e10], F_REF, noise.band_grid(high=40e6))


class FirstOrder:
    """H = 1 / (1 + j f / fc) at a divide ratio n."""

    def __init__(self, fc, n):
        self.fc, self.n = fc, n

    def closed_loop(self, f):
        return 1.0 / (1.0 + 1j * np.asarray(f, dtype=float) / self.fc)


def test_white_reference_noise_through_n_h_matches_the_closed_form():
    fc, n, level = 2e6, 16, 1e-12
    grid = noise.band_grid()
    source = noise.Source("detector", "detector, divider and reference buffer", "reference",
                          np.array([1e3, 1e8]), np.array([level, level]))
    _, after = source.output(FirstOrder(fc, n), grid)
    found = noise.rms_jitter_ps(grid, after, 800e6)
    variance = n ** 2 * level * fc * (math.atan(noise.F_HIGH / fc) - math.atan(noise.F_LOW / fc))
    assert found == pytest.approx(1e12 * math.sqrt(variance) / (2 * math.pi * 800e6), rel=1e-4)


def test_oscillator_noise_is_removed_low_and_passed_high():
    nominal = loop.Loop()
    before, after = noise.oscillator_transfer(nominal, np.array([1e3, 200e6]))
    assert before == pytest.approx([1.0, 1.0])
    assert after[0] < 1e-10
    assert after[1] == pytest.approx(1.0, abs=0.01)


def test_pump_transfer_is_2_pi_n_over_icp_times_h():
    nominal = loop.Loop()
    f = np.logspace(3, 7.4, 20)
    before, after = noise.pump_transfer(nominal, f)
    scale = (2 * math.pi * nominal.n / nominal.icp) ** 2
    assert before == pytest.approx(np.full(20, scale), rel=1e-12)
    assert after == pytest.approx(scale * np.abs(nominal.closed_loop(f)) ** 2, rel=1e-9)


def test_resistor_transfer_at_both_ends():
    fast = loop.Loop(pole_hz=1e15, delay=0.0)
    _, low = noise.resistor_transfer(fast, np.array([1e3]))
    # inside the loop the resistor's noise is read as phase 2 pi N C1 s / Icp
    expected_low = 2 * math.pi * fast.n * fast.c1 * 2 * math.pi * 1e3 / fast.icp
    assert math.sqrt(low[0]) == pytest.approx(expected_low, rel=0.02)
    # far above the loop and the filter's pole, only C2 and Kvco remain
    high = 500e6
    _, after = noise.resistor_transfer(fast, np.array([high]))
    expected_high = fast.kvco / (2 * math.pi * high ** 2 * fast.r * fast.c2)
    assert math.sqrt(after[0]) == pytest.approx(expected_high, rel=0.02)


def test_source_refuses_unknown_group_or_kind():
    with pytest.raises(ValueError):
        noise.Source("x", "oscillator", "oscillator", np.array([1e3, 1e8]), np.array([1.0, 1.0]))
    with pytest.raises(ValueError):
        noise.Source("x", "ring", "tuning", np.array([1e3, 1e8]), np.array([1.0, 1.0]))
