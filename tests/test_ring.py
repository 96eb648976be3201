"""Tests of the ring bench's run and figure."""

import re

import numpy as np
import pytest

from pigquad import core, measure, ring
from pigquad.spice import ROOT


class FakeBench:
    def deck_head(self, title, *includes):
        return "\n".join([title] + [f".include {name}" for name in includes]) + "\n"


def sine(time, frequency, delay=0.1e-9):
    return 0.9 + 0.9 * np.sin(2 * np.pi * frequency * (time - delay))


def test_frequency_of_a_known_square_wave():
    stop, step = ring.run_times()
    time = np.arange(0, stop, step / 4)
    assert ring.top_frequency(time, sine(time, 950e6), 1.8) == pytest.approx(950e6, rel=1e-4)


def test_start_up_edges_are_left_out():
    # 2 GHz during start-up, 900 MHz after
    stop, step = ring.run_times()
    time = np.arange(0, stop, step / 4)
    value = np.where(time < core.STARTUP, sine(time, 2e9), sine(time, 900e6, core.STARTUP))
    assert ring.top_frequency(time, value, 1.8) == pytest.approx(900e6, rel=1e-4)


def test_the_run_holds_enough_cycles_at_the_slowest_frequency():
    stop, step = ring.run_times()
    time = np.arange(0, stop, step)
    assert ring.top_frequency(time, sine(time, ring.SLOWEST), 1.8) == pytest.approx(ring.SLOWEST, rel=1e-3)


def test_a_slower_ring_is_refused():
    stop, step = ring.run_times()
    time = np.arange(0, stop, step)
    with pytest.raises(measure.MeasureError):
        ring.top_frequency(time, sine(time, 0.6 * ring.SLOWEST), 1.8)


def test_step_gives_fifty_steps_a_cycle_at_the_fastest_frequency():
    assert 1.0 / (ring.FASTEST * ring.run_times()[1]) == pytest.approx(ring.STEPS)
    assert ring.STEPS >= 50


@pytest.mark.parametrize("vdd", [1.71, 1.8, 1.89])
def test_deck_runs_the_top_band_at_the_top_of_the_window(vdd):
    deck, vctrl = ring.top_deck(FakeBench(), vdd)
    assert vctrl == pytest.approx(vdd - core.WINDOW_MARGIN)
    assert f"alter vctrl dc = {vctrl:.6f}" in deck
    for bit in range(3):
        assert f"alter vb{bit} dc = {vdd}" in deck
    assert "Xvtoi vdd 0 vctrl itune" in deck
    assert len(re.findall(r"(?m)^Xbuf\w+ .* pq_buf$", deck)) == 4


def test_neighbours_define_the_tuning_path_and_buffers():
    defined = set()
    for name in ring.NEIGHBOURS:
        defined |= set(re.findall(r"(?im)^\.subckt\s+(\S+)", (ROOT / name).read_text()))
    assert defined == {"pq_vtoi", "pq_cp", "pq_buf"}
