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


CORE = """* cells
.subckt pq_ringcore vdd vss itune ip in qp qn
X0 in ip taila vss sky130_fd_pr__nfet_01v8 w=82.08 l=0.18 nf=18
X2 taila vstat vss vss sky130_fd_pr__nfet_01v8 w=166.72 l=2 nf=16
X90 xcella_tt4 itune taila vss sky130_fd_pr__nfet_01v8 w=1.99 l=0.3
+ nf=1 ad=0.5771
X14 tailb itune xcellb_tt4 vss sky130_fd_pr__nfet_01v8 w=1.99 l=0.3 nf=1
X28 itune itune stm vss sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1
Cw1 taila itune 1f
.ends pq_ringcore
.subckt pq_buf vdd vss inp inn out outb
X1 out inp taila vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends pq_buf
"""


def test_metered_core_puts_a_meter_on_each_terminal_on_the_tail():
    text, meters = osc.metered_core(CORE)
    assert meters == {"tune": ["v.xring.vm_x90"], "leg": ["v.xring.vm_x2"], "pair": ["v.xring.vm_x0"]}
    lines = text.splitlines()
    assert "X0 in ip taila_vm_x0 vss sky130_fd_pr__nfet_01v8 w=82.08 l=0.18 nf=18" in lines
    assert "vm_x0 taila taila_vm_x0 0" in lines
    # a tune leg drawn with source and drain swapped, its continuation joined
    assert "X90 xcella_tt4 itune taila_vm_x90 vss sky130_fd_pr__nfet_01v8 w=1.99 l=0.3 nf=1 ad=0.5771" in lines
    assert "vm_x90 taila taila_vm_x90 0" in lines
    # cell b, the master, wire loads and other cells are left alone
    for line in ("X14 tailb itune xcellb_tt4 vss sky130_fd_pr__nfet_01v8 w=1.99 l=0.3 nf=1", "Cw1 taila itune 1f",
                 "X1 out inp taila vss sky130_fd_pr__nfet_01v8 w=1 l=0.15"):
        assert line in lines
    assert sum(line.startswith("vm_") for line in lines) == 3
    assert lines.index("vm_x0 taila taila_vm_x0 0") < lines.index(".ends pq_ringcore")


def test_metered_core_refuses_a_core_without_tune_legs_on_the_tail():
    with pytest.raises(measure.MeasureError):
        osc.metered_core(CORE.replace("X90 xcella_tt4 itune taila", "X90 xcella_tt4 itune tailb"))
    with pytest.raises(measure.MeasureError):
        osc.metered_core(CORE.replace("pq_ringcore", "pq_other"))
    with pytest.raises(measure.MeasureError):
        osc.metered_core(CORE.replace("X2 taila vstat vss", "X2 taila vstat taila"))


def test_tune_share_and_tail_slope():
    share = osc.tune_share(100e-6, 300e-6, -400e-6)
    assert share == pytest.approx(0.25)
    assert osc.tail_slope(0.2, share) == pytest.approx(0.8)


@pytest.mark.parametrize("currents", [(100e-6, 300e-6, -300e-6), (0.0, 300e-6, -300e-6), (100e-6, -300e-6, 200e-6)])
def test_tune_share_refuses_meters_that_do_not_add_up(currents):
    with pytest.raises(measure.MeasureError):
        osc.tune_share(*currents)


@pytest.mark.parametrize("share", [0.0, -0.2, 1.2])
def test_tail_slope_refuses_a_share_out_of_range(share):
    with pytest.raises(measure.MeasureError):
        osc.tail_slope(0.2, share)
