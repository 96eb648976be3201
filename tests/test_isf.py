"""Tests of the impulse sensitivity and phase-noise measurements."""

import math
import pathlib

import numpy as np
import pytest

from pigquad import measure, phasenoise

CASES = pathlib.Path(__file__).parent / "cases"
PERIOD = 1.25e-9


def shifted_schedule(count=None):
    """The bench's kicks, moved off the sine's crossings, where a jump would split a crossing."""
    schedule = phasenoise.kick_schedule(PERIOD)[:count]
    return [(kind, centre + 0.013 * PERIOD, charge) for kind, centre, charge in schedule]


def kicked_sine(isf_of_phase, schedule, period=PERIOD, steps=400, drift=0.0):
    """A sine whose phase jumps by h(phase) q at each kick, with the kicks' phases and jumps.

    drift is the relative change of frequency over the run.
    """
    stop = schedule[-1][1] + (phasenoise.SETTLE_CYCLES + phasenoise.FIT_CYCLES + 1) * period
    time = np.arange(0, stop, period / steps)
    phase = 2 * math.pi * (time + 0.5 * drift * time ** 2 / stop) / period
    phases, jumps = [], []
    for _, centre, charge in schedule:
        before = (2 * math.pi * (centre + 0.5 * drift * centre ** 2 / stop) / period + sum(jumps)) % (2 * math.pi)
        phases.append(before)
        jumps.append(isf_of_phase(before) * charge)
        phase = phase + np.where(time >= centre, jumps[-1], 0.0)
    return time, np.sin(phase), np.array(phases), np.array(jumps)


@pytest.mark.parametrize("drift", [0.0, 2e-5])
def test_kicks_give_back_a_known_isf(drift):
    def known(phase):
        return 4e12 * math.cos(phase) + 1e12

    schedule = shifted_schedule()
    time, value, phases, jumps = kicked_sine(known, schedule, drift=drift)
    edges = measure.rising_edges(time, value, 0.0)
    found_phases, steps = phasenoise.phase_steps(edges, [centre for _, centre, _ in schedule],
                                                 phasenoise.SETTLE_CYCLES * PERIOD)
    charges = np.array([charge for _, _, charge in schedule])
    assert np.angle(np.exp(1j * (found_phases - phases))) == pytest.approx(np.zeros(len(phases)), abs=1e-3)
    assert steps / charges == pytest.approx([known(phase) for phase in phases], abs=2e-3 * 4e12)


def test_a_positive_isf_moves_the_edges_earlier():
    schedule = shifted_schedule(6)
    time, value, _, _ = kicked_sine(lambda phase: 3e12, schedule)
    edges = measure.rising_edges(time, value, 0.0)
    _, steps = phasenoise.phase_steps(edges, [centre for _, centre, _ in schedule], phasenoise.SETTLE_CYCLES * PERIOD)
    assert steps == pytest.approx([3e12 * charge for _, _, charge in schedule], rel=1e-3)
    late = edges[edges > schedule[-1][1] + PERIOD]
    advance = sum(3e12 * charge for _, _, charge in schedule)
    assert (late[0] / PERIOD) % 1.0 == pytest.approx(1.0 - advance / (2 * math.pi), abs=1e-5)


def test_kicks_without_crossings_between_them_fail():
    edges = np.arange(40) * PERIOD
    with pytest.raises(measure.MeasureError):
        phasenoise.phase_steps(edges, [10.2 * PERIOD, 10.6 * PERIOD], phasenoise.SETTLE_CYCLES * PERIOD)
    with pytest.raises(measure.MeasureError):
        phasenoise.phase_steps(edges[:3], [1.5 * PERIOD], PERIOD)
    with pytest.raises(measure.MeasureError):
        phasenoise.phase_steps(edges, [12 * PERIOD, 11 * PERIOD], PERIOD)


def test_isf_statistics_of_a_shifted_cosine():
    grid = np.linspace(0, 2 * math.pi, 48, endpoint=False)
    sampled = phasenoise.periodic_isf(grid + 0.3, 2.0 * np.cos(grid) + 0.5)
    rms, mean = phasenoise.isf_statistics(sampled)
    assert mean == pytest.approx(0.5, rel=1e-3)
    assert rms == pytest.approx(math.sqrt(2.0 + 0.25), rel=1e-2)
    assert phasenoise.isf_at(sampled, 0.3) == pytest.approx(2.5, rel=1e-3)
    assert phasenoise.isf_at(sampled, 0.3 + 2 * math.pi) == pytest.approx(2.5, rel=1e-3)


def test_isf_needs_points():
    with pytest.raises(measure.MeasureError):
        phasenoise.periodic_isf([0.1, 0.2, 0.3], [1.0, 2.0, 3.0])
    with pytest.raises(measure.MeasureError):
        phasenoise.periodic_isf([0.1, 0.2, 0.3, 0.4], [1.0, 2.0, np.nan, 3.0])


def test_white_current_and_constant_isf_give_the_closed_form():
    f = np.array([1e5, 1e6])
    h, white = 2e12, 3e-12
    s_phi = phasenoise.white_phase_noise(f, np.full(16, h), np.full(16, white))
    assert s_phi == pytest.approx((h * white) ** 2 / (2 * math.pi * f) ** 2, rel=1e-12)


def test_white_noise_takes_the_mean_square_of_the_isf():
    f = np.array([1e6])
    grid = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    s_phi = phasenoise.white_phase_noise(f, 2e12 * np.cos(grid), np.full(16, 3e-12))
    assert s_phi == pytest.approx(0.5 * (2e12 * 3e-12) ** 2 / (2 * math.pi * f) ** 2, rel=1e-9)


def test_flicker_takes_the_square_of_the_mean():
    f = np.array([1e5, 1e6])
    grid = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    density = np.outer(np.ones(16), 1e-9 / np.sqrt(f))
    constant = phasenoise.flicker_phase_noise(f, np.full(16, 2e12), density)
    assert constant == pytest.approx((2e12 * 1e-9 / np.sqrt(f)) ** 2 / (2 * math.pi * f) ** 2, rel=1e-12)
    balanced = phasenoise.flicker_phase_noise(f, 2e12 * np.cos(grid), density)
    assert np.all(balanced < 1e-12 * constant)
    half = phasenoise.flicker_phase_noise(f, 2e12 * (grid < math.pi), density)
    assert half == pytest.approx(constant / 4, rel=1e-12)


def test_fm_noise_of_a_slow_node():
    s_phi = phasenoise.fm_phase_noise([1e5, 1e6], 2e9, np.array([1e-7, 1e-7]))
    assert s_phi == pytest.approx([(2e9 * 1e-7 / 1e5) ** 2, (2e9 * 1e-7 / 1e6) ** 2], rel=1e-12)


@pytest.mark.parametrize("call", [
    lambda: phasenoise.white_phase_noise([1e6], np.ones(16), np.ones(15)),
    lambda: phasenoise.white_phase_noise([1e6], np.ones(16), -np.ones(16)),
    lambda: phasenoise.white_phase_noise([0.0], np.ones(16), np.ones(16)),
    lambda: phasenoise.flicker_phase_noise([1e5, 1e6], np.ones(16), np.ones((16, 3))),
    lambda: phasenoise.flicker_phase_noise([1e6], np.ones(16), np.full((16, 1), np.nan)),
    lambda: phasenoise.fm_phase_noise([1e5, 1e6], 1e9, np.array([1e-7])),
    lambda: phasenoise.fm_phase_noise([1e6], float("nan"), np.array([1e-7])),
])
def test_bad_noise_inputs_fail(call):
    with pytest.raises(measure.MeasureError):
        call()


def test_each_device_counts_once_at_its_first_node_down_the_chain():
    order = ("itune", "vunit", "vbc", "vpa")
    master = {"itune": np.array([2.0, 1.0]), "vbc": np.array([5.0, 2.5]), "vpa": np.array([6.0, 3.0])}
    assert phasenoise.home_node(master, order) == "itune"
    unit = {"itune": np.array([1e-3, 1e-3]), "vunit": np.array([2.0, 1.0]), "vpa": np.array([9.0, 4.0])}
    assert phasenoise.home_node(unit, order) == "vunit"
    assert phasenoise.home_node(unit, order[::-1]) == "vpa"
    dac = {"itune": np.zeros(2), "vunit": np.zeros(2), "vbc": np.array([1e-4, 0.0]), "vpa": np.array([3.0, 1.0])}
    assert phasenoise.home_node(dac, order) == "vpa"
    with pytest.raises(measure.MeasureError):
        phasenoise.home_node({}, order)
    assert phasenoise.home_node({"itune": np.zeros(2), "vpa": np.zeros(2)}, order) is None
    with pytest.raises(measure.MeasureError):
        phasenoise.home_node({"vref": np.ones(2)}, order)
    with pytest.raises(measure.MeasureError):
        phasenoise.home_node({"itune": np.array([np.nan, 1.0])}, order)


def test_reads_a_raw_noise_listing():
    raw = phasenoise.read_raw(CASES / "isf_noise_listing.txt")
    assert raw["frequency"] == pytest.approx([1e3, 1e6])
    devices = [phasenoise.Device("x3", ["a", "b", "c", "d"], "sky130_fd_pr__nfet_01v8", ""),
               phasenoise.Device("x9", ["a", "b", "c"], "sky130_fd_pr__res_high_po_0p35", "")]
    found = phasenoise.device_contributions(raw, devices)
    assert found["x3"] == pytest.approx([2e-8, 1e-9])
    assert found["x9"] == pytest.approx([5e-9, 5e-9])
    white, flicker = phasenoise.device_vectors({"onoise.m.xn4.msky130_fd_pr__nfet_01v8": np.array([5.0, 5.0]),
                                         "onoise.m.xn4.msky130_fd_pr__nfet_01v8.1overf": np.array([4.0, 0.0])},
                                        "xn4")
    assert white == pytest.approx([3.0, 5.0])
    assert flicker == pytest.approx([4.0, 0.0])


def test_garbled_or_missing_raw_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        phasenoise.read_raw(tmp_path / "absent.raw")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text((CASES / "isf_noise_listing.txt").read_text().replace("1.000000e-09", "1.0e-0x"))
    with pytest.raises(measure.MeasureError):
        phasenoise.read_raw(garbled)
    short = tmp_path / "short.txt"
    short.write_text((CASES / "isf_noise_listing.txt").read_text().rsplit("\n", 3)[0])
    with pytest.raises(measure.MeasureError):
        phasenoise.read_raw(short)
    raw = phasenoise.read_raw(CASES / "isf_noise_listing.txt")
    with pytest.raises(measure.MeasureError):
        device = phasenoise.Device("x5", ["a", "b", "c", "d"], "sky130_fd_pr__nfet_01v8", "")
        phasenoise.device_contributions(raw, [device])
    with pytest.raises(measure.MeasureError):
        phasenoise.device_vectors(raw, "xn7")


def test_sorts_the_core_devices_into_sources():
    ports, devices = phasenoise.read_core(CASES / "isf_core.spice")
    assert ports[:3] == ["vdd", "vss", "itune"]
    sources, tails, gates, switches = phasenoise.classify(devices)
    assert tails == {"xcella_tail": "ip", "xcellb_tail": "qp"}
    assert gates == {"gn1", "xcella_gp1", "xcellb_gp1"}
    assert sources["x1"] == phasenoise.SWITCHING
    assert sources["x2"] == phasenoise.TAILS and "x2" not in switches
    assert sources["x5"] == phasenoise.TAILS and "x5" in switches
    assert sources["x6"] == phasenoise.MASTER
    assert sources["x7"] == phasenoise.TRIM_DACS
    assert sources["x8"] == phasenoise.REPLICA
    assert sources["x9"] == phasenoise.REPLICA
    assert sources["x10"] == phasenoise.UNIT_BIAS
    assert sources["x11"] is None
    assert sources["x16"] is None
    assert sources["x17"] == phasenoise.TAILS and "x17" in switches
    assert sources["x18"] == phasenoise.TAILS and "x18" in switches
    kicked = {device.name for device in phasenoise.kicked_devices(devices, sources, switches)}
    assert "x2" in kicked and "x5" not in kicked and "x6" not in kicked


def test_a_core_without_its_master_or_subcircuit_fails(tmp_path):
    text = (CASES / "isf_core.spice").read_text()
    no_master = tmp_path / "no_master.spice"
    no_master.write_text("\n".join(line for line in text.splitlines() if not line.startswith("X6 ")))
    _, devices = phasenoise.read_core(no_master)
    with pytest.raises(measure.MeasureError):
        phasenoise.classify(devices)
    with pytest.raises(measure.MeasureError):
        phasenoise.read_core(tmp_path / "absent.spice")
    with pytest.raises(measure.MeasureError):
        phasenoise.read_core(CASES / "isf_core.spice", name="pq_other")


def test_frequency_interpolation_must_span():
    assert phasenoise.on_grid([1e3, 1e5], [2.0, 2.0], [1e4]) == pytest.approx([2.0])
    with pytest.raises(measure.MeasureError):
        phasenoise.on_grid([1e3, 1e5], [2.0, 2.0], [1e6])


def test_level_is_half_of_s_phi_in_dbc():
    freqs = np.array([1e4, 1e5, 1e6])
    s_phi = 2e-8 * (1e5 / freqs) ** 3
    assert phasenoise.level_dbc(freqs, s_phi, 1e5) == pytest.approx(-80.0, abs=1e-9)
    assert phasenoise.level_dbc(freqs, s_phi, 3e5) == pytest.approx(-80.0 - 30 * math.log10(3), abs=1e-9)
    with pytest.raises(measure.MeasureError):
        phasenoise.level_dbc(freqs, np.zeros(3), 1e5)


def test_widest_gap_wraps_around_the_cycle():
    assert phasenoise.widest_gap([0.1, 0.2, 6.0]) == pytest.approx(6.0 - 0.2)
    assert phasenoise.widest_gap([6.0, 0.1, 3.0]) == pytest.approx(6.0 - 3.0)
    assert phasenoise.widest_gap([0.5, 2.5], math.pi) == pytest.approx(2.0)
    with pytest.raises(measure.MeasureError):
        phasenoise.widest_gap([1.0])


def test_a_gate_is_measured_without_its_parent_move():
    moved = {"gn7": 5e-3, "itune": 1e-3}
    assert phasenoise.gate_sensitivity("gn7", 10e6, moved, "itune", 5e9) == pytest.approx(1.25e9, rel=1e-12)
    with pytest.raises(measure.MeasureError):
        phasenoise.gate_sensitivity("gn7", 10e6, {"gn7": 1.2e-3, "itune": 1e-3}, "itune", 5e9)


def test_kicks_leave_room_to_settle_and_fit():
    schedule = phasenoise.kick_schedule(PERIOD)
    times = np.array([centre for _, centre, _ in schedule])
    assert np.min(np.diff(times)) >= (phasenoise.SETTLE_CYCLES + phasenoise.FIT_CYCLES) * PERIOD * (1 - 1e-12)
    assert times[0] == pytest.approx(phasenoise.START_CYCLES * PERIOD)
    assert [kind for kind, _, _ in schedule].count("tail") == phasenoise.TAIL_KICKS


def test_reads_printed_values_and_refuses_missing_ones():
    text = "v(itune) = 7.93e-01\ntest_itune_vpa = 6.1e-01\nnote: done\n"
    assert phasenoise.printed_values(text, ["v(itune)", "test_itune_vpa"]) == pytest.approx([0.793, 0.61])
    with pytest.raises(measure.MeasureError):
        phasenoise.printed_values(text, ["v(vbc)"])
