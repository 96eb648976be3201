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
    budget.add("oscillator", 6.0)
    budget.add("pq_vtoi and vmid", 8.0)
    assert budget.total_ps() == pytest.approx(10.0)
    assert budget.over_allocation() == {"pq_vtoi and vmid": (8.0, 3.0)}


def test_budget_refuses_a_source_twice():
    budget = noise.Budget()
    budget.add("oscillator", 6.0)
    with pytest.raises(ValueError):
        budget.add("oscillator", 1.0)
