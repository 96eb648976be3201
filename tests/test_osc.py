"""Tests of the oscillator bench's figures."""

import math

import pytest

from pigquad import core, measure, osc


def test_overlap_known_answer():
    # bands 100-120 and 115-140: overlap 5 over the narrower span 20
    assert osc.overlap_pct([100.0, 115.0], [120.0, 140.0]) == pytest.approx(25.0)


def test_overlap_gap_is_negative():
    assert osc.overlap_pct([100.0, 125.0], [120.0, 145.0]) == pytest.approx(-25.0)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 2, 0)])
def test_overlap_picks_the_worst_pair(order):
    # pair overlaps of 50 %, 10 % and 30 %, each band 20 wide, placed in different orders
    pairs = [(10.0, 50.0), (2.0, 10.0), (6.0, 30.0)]
    low, high, start = [], [], 100.0
    low.append(start)
    high.append(start + 20.0)
    for index in order:
        overlap = pairs[index][0]
        start = high[-1] - overlap
        low.append(start)
        high.append(start + 20.0)
    assert osc.overlap_pct(low, high) == pytest.approx(10.0)


def test_overlap_rejects_a_band_that_does_not_tune():
    with pytest.raises(measure.MeasureError):
        osc.overlap_pct([100.0, 120.0], [100.0, 140.0])


def test_overlap_rejects_short_input():
    with pytest.raises(measure.MeasureError):
        osc.overlap_pct([100.0], [120.0])


def test_log_slope_of_a_linear_law():
    assert core.log_slope(95.0, 105.0, 0.95, 1.05) == pytest.approx(1.0)


def test_log_slope_of_a_square_root_law():
    f_low, f_high = math.sqrt(0.95), math.sqrt(1.05)
    assert core.log_slope(f_low, f_high, 0.95, 1.05) == pytest.approx(0.5)


def test_band_sources_bits():
    assert core.band_sources(5, 1.8) == [1.8, 0.0, 1.8]
    assert core.band_sources(2, 1.8) == [0.0, 1.8, 0.0]
