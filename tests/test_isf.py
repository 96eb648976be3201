"""Tests of the impulse sensitivity and phase-noise measurements."""

import math
import pathlib
import re
import subprocess
import threading
import time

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


def test_reads_a_raw_noise_listing():
    raw = phasenoise.read_raw(CASES / "isf_noise_listing.txt")
    assert raw["frequency"] == pytest.approx([1e3, 1e6])
    devices = [phasenoise.Device("x3", ["a", "b", "c", "d"], "sky130_fd_pr__nfet_01v8", ""),
               phasenoise.Device("x9", ["a", "b", "c"], "sky130_fd_pr__res_high_po_0p35", "")]
    found = phasenoise.device_contributions(raw, devices)
    assert found["x3"] == pytest.approx([2e-8, 1e-9])
    assert found["x9"] == pytest.approx([5e-9, 5e-9])
    white, flicker = phasenoise.device_vectors({"onoise.m.xn4.msky130_fd_pr__nfet_01v8": np.array([5.0, 5.0]),
                                                "onoise.m.xn4.msky130_fd_pr__nfet_01v8.1overf": np.array([4.0, 0.0]),
                                                "onoise.m.xn4.msky130_fd_pr__nfet_01v8.id": np.array([3.0, 5.0]),
                                                "onoise.m.xn40.msky130_fd_pr__nfet_01v8": np.array([9.0, 9.0]),
                                                "onoise_r.xn4.x0.rbody": np.array([12.0, 12.0]),
                                                "onoise_r.xn4.x0.rbody_thermal": np.array([12.0, 12.0])}, "xn4")
    assert white == pytest.approx([np.hypot(3.0, 12.0), 13.0])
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


def test_kicks_leave_room_to_settle_and_fit():
    schedule = phasenoise.kick_schedule(PERIOD)
    times = np.array([centre for _, centre, _ in schedule])
    assert np.min(np.diff(times)) >= (phasenoise.SETTLE_CYCLES + phasenoise.FIT_CYCLES) * PERIOD * (1 - 1e-12)
    assert times[0] == pytest.approx(phasenoise.START_CYCLES * PERIOD)
    assert [kind for kind, _, _ in schedule].count("tail") == phasenoise.TAIL_KICKS


def test_reads_printed_values_and_refuses_missing_ones():
    text = "v(itune) = 7.93e-01\ntest_vp = 6.1e-01\nnote: done\n"
    assert phasenoise.printed_values(text, ["v(itune)", "test_vp"]) == pytest.approx([0.793, 0.61])
    with pytest.raises(measure.MeasureError):
        phasenoise.printed_values(text, ["v(vstat)"])


def sources_of(networks):
    return {device.name: network.source for network in networks for device in network.devices}


def test_sorts_the_core_into_networks_by_source():
    ports, devices = phasenoise.read_core(CASES / "isf_core.spice")
    assert ports[:3] == ["vdd", "vss", "itune"] and ports[-4:] == ["ip", "in", "qp", "qn"]
    assert "xcella.xmtune1" in {device.name for device in devices}
    assert "xtrima.xmbit0" in {device.name for device in devices}
    networks, tails, separators = phasenoise.classify(ports, devices)
    assert tails == {"taila": "ip", "tailb": "qp"}
    assert {"xtrima.trim0b", "t1", "t1b", "band0"} <= separators
    found = sources_of(networks)
    assert found["xcella.xmin1"] == phasenoise.SWITCHING
    assert found["xcella.xmlsp1"] == phasenoise.SWITCHING
    assert found["xcellb.xrtune1"] == phasenoise.TAILS
    assert found["xtrima.xmsw0"] == phasenoise.TAILS
    assert found["xrtune"] == found["xmtune"] == phasenoise.TUNE_MASTER
    assert found["xrfs1"] == found["xmbsp"] == phasenoise.STATIC
    assert found["xrt1"] == found["xmin2"] == phasenoise.STATIC
    assert found["xmbrn"] == found["xrbase"] == phasenoise.SWING
    assert found["xmotapm"] == found["xmotat"] == phasenoise.AMPLIFIER
    assert found["xmrload0"] == found["xrrtune0"] == phasenoise.REPLICA
    assert not {"xmcs1", "xmcvp", "xmcr1", "xtrima.xminv0n", "xdecode.xinv1n"} & set(found)

    # A degenerated tune leg is one network, entered at its tail.
    leg = next(network for network in networks if network.devices[0].name == "xcella.xmtune1")
    assert [device.name for device in leg.devices] == ["xcella.xmtune1", "xcella.xmts1", "xcella.xrtune1"]
    assert leg.isf_nodes == ("taila",)
    assert leg.outer_nodes(separators) == ["itune", "t1", "taila", "vss"]
    pair = next(network for network in networks if network.devices[0].name == "xcellb.xmin2")
    assert pair.isf_nodes == ("qp", "tailb")


def test_a_core_with_a_source_missing_or_unknown_fails(tmp_path):
    text = (CASES / "isf_core.spice").read_text()
    for line in ("Xmtune ", "Xmrload0 ", "Xmotab ", "Xcella "):
        cut = tmp_path / "cut.spice"
        cut.write_text("\n".join(row for row in text.splitlines() if not row.startswith(line)))
        with pytest.raises(measure.MeasureError):
            phasenoise.classify(*phasenoise.read_core(cut))
    with pytest.raises(measure.MeasureError):
        phasenoise.read_core(tmp_path / "absent.spice")
    with pytest.raises(measure.MeasureError):
        phasenoise.read_core(CASES / "isf_core.spice", name="pq_other")
    for old, new in (("trima0 pq_trim\n", "trima0 pq_trimdac\n"), ("Xrt1 vdd settle vss", "Xrt1 vdd settle"),
                     ("Cw0 ip in 1e-15", "Rw0 ip in 1k")):
        garbled = tmp_path / "garbled.spice"
        garbled.write_text(text.replace(old, new, 1))
        with pytest.raises(measure.MeasureError):
            phasenoise.read_core(garbled)


def test_a_network_sees_the_isf_where_it_enters():
    found = {"period": 1.0, "times": np.array([0.0, 0.25, 0.5, 0.75]),
             "references": {"ip": 0.0, "in": 0.5, "qp": 0.25, "qn": 0.75},
             "node": phasenoise.periodic_isf([0.0, 1.5, 3.0, 4.5], [1.0, 2.0, 3.0, 4.0]),
             "tail": phasenoise.periodic_isf([0.0, 1.5, 3.0, 4.5], [10.0, 20.0, 30.0, 40.0])}
    tails = {"taila": "ip"}
    nfet = "sky130_fd_pr__nfet_01v8"
    leg = phasenoise.Network(phasenoise.TAILS, [phasenoise.Device("a", ["taila", "g", "s", "vss"], nfet, "")],
                             ("taila",))
    pair = phasenoise.Network(phasenoise.SWITCHING, [phasenoise.Device("b", ["ip", "g", "taila", "vss"], nfet, "")],
                              ("ip", "taila"))
    swapped = phasenoise.Network(phasenoise.SWITCHING, [phasenoise.Device("c", ["taila", "g", "ip", "vss"], nfet, "")],
                                 ("ip", "taila"))
    tail_isf = phasenoise.node_isf_samples("taila", found, tails)
    node_isf = phasenoise.node_isf_samples("ip", found, tails)
    assert phasenoise.network_isf(leg, found, tails) == pytest.approx(tail_isf)
    assert phasenoise.network_isf(pair, found, tails) == pytest.approx(node_isf - tail_isf)
    assert phasenoise.network_isf(swapped, found, tails) == pytest.approx(tail_isf - node_isf)
    assert not np.allclose(node_isf, tail_isf)


def run_network(tmp_path, network):
    """The bench's noise deck for one network, on the stand-in models, with the network's op."""
    voltages = {"tail": np.full(phasenoise.BIAS_POINTS, 1.0), "bias": np.full(phasenoise.BIAS_POINTS, 1.2)}
    title = f"leg noise test\n.include {CASES / 'leg_models.spice'}"
    deck, instances = phasenoise.network_noise_deck(title, [network], {"tail", "bias", "vss"}, voltages,
                                                    {"vss": "0"}, 1e5, 1e6)
    assert len(instances) == phasenoise.BIAS_POINTS
    probe = " ".join(f"@m.xn0d0.m1[{name}]" for name in ("gm", "gmbs", "gds"))
    deck = deck.replace("\nop\n", f"\nop\nprint {probe}\n") if network.devices[0].is_mosfet else deck
    (tmp_path / "leg.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "leg.sp"], cwd=tmp_path, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL)
    assert result.returncode == 0, result.stderr
    raw = phasenoise.read_raw(tmp_path / "isf_device_noise.raw")
    keys = [key for _, key in instances[0][2]]
    index = phasenoise.listing_index(raw, keys)
    power = sum(sum(vector ** 2 for vector in phasenoise.device_vectors(raw, key, index)) for key in keys)
    return np.sqrt(power), result.stdout


def test_a_degenerated_leg_is_one_norton_source_into_its_tail(tmp_path):
    """Leg with its gate held and its source on R: i^2 = (i_d^2 + (G R)^2 4kT/R) / (1 + G R)^2, with
    G = gm + gmbs + gds and i_d^2 = 8kT gm / 3 for the level 1 stand-in at 27 C."""
    network = phasenoise.Network(phasenoise.TAILS, [
        phasenoise.Device("leg", ["tail", "bias", "source", "vss"], "sky130_fd_pr__nfet_01v8", "w=10 l=1"),
        phasenoise.Device("resistor", ["source", "vss", "vss"], "sky130_fd_pr__res_high_po_0p69", "l=20")], ("tail",))
    current, log = run_network(tmp_path, network)
    gm, gmbs, gds = phasenoise.printed_values(log, [f"@m.xn0d0.m1[{name}]" for name in ("gm", "gmbs", "gds")])
    kt = 1.380649e-23 * 300.15
    r, g = 20e3, gm + gmbs + gds
    expected = math.sqrt(8 * kt * gm / 3 + (g * r) ** 2 * 4 * kt / r) / (1 + g * r)
    assert current == pytest.approx(np.full(len(current), expected), rel=1e-3)
    drain_alone = math.sqrt(8 * kt * gm / 3)
    assert abs(current[0] - drain_alone) > 0.2 * drain_alone


def test_a_resistor_chain_gives_four_kt_over_its_sum(tmp_path):
    network = phasenoise.Network(phasenoise.TAILS, [
        phasenoise.Device("upper", ["tail", "middle", "vss"], "sky130_fd_pr__res_high_po_0p69", "l=30"),
        phasenoise.Device("lower", ["middle", "vss", "vss"], "sky130_fd_pr__res_high_po_0p69", "l=10")], ("tail",))
    current, _ = run_network(tmp_path, network)
    assert current == pytest.approx(np.full(len(current), math.sqrt(4 * 1.380649e-23 * 300.15 / 40e3)), rel=1e-4)


def test_a_network_deck_needs_every_outer_voltage():
    network = phasenoise.Network(phasenoise.TAILS, [
        phasenoise.Device("leg", ["tail", "bias", "source", "vss"], "sky130_fd_pr__nfet_01v8", "w=10 l=1")], ("tail",))
    with pytest.raises(measure.MeasureError):
        phasenoise.network_noise_deck("title", [network], {"tail", "bias", "vss"},
                                      {"tail": np.ones(phasenoise.BIAS_POINTS)}, {"vss": "0"}, 1e5, 1e6)


def test_sensitivity_is_the_frequency_move_over_the_node_move():
    found = phasenoise.sensitivities(800e6, {"vp": 790e6, "vstat": 802e6}, {"vp": 0.70, "vstat": 0.80},
                                     {"vp": 0.705, "vstat": 0.796})
    assert found["vp"] == pytest.approx(-2e9)
    assert found["vstat"] == pytest.approx(-0.5e9)
    with pytest.raises(measure.MeasureError):
        phasenoise.sensitivities(800e6, {"vp": 790e6}, {"vp": 0.70}, {"vp": 0.7001})
    assert phasenoise.shift_currents({"vstat": 1e6})["vstat"] == pytest.approx(phasenoise.SHIFT_VOLTS / 1e6)
    for resistance in (0.0, -5e3, float("nan")):
        with pytest.raises(measure.MeasureError):
            phasenoise.shift_currents({"vp": resistance})


def ring_noise_case():
    """A tail leg of two devices and a load, with white noise alone at every bias point, as one noise
    run: (parts, found, tails, freqs)."""
    points = phasenoise.BIAS_POINTS
    grid = np.linspace(0, 2 * math.pi, points, endpoint=False)
    found = {"period": 2 * math.pi, "times": grid, "references": {"ip": 0.0},
             "node": phasenoise.periodic_isf(grid, 3e12 * np.ones(points)),
             "tail": phasenoise.periodic_isf(grid, 2e12 * np.cos(grid))}
    tails = {"taila": "ip"}
    nfet, resistor = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__res_high_po_0p69"
    leg = phasenoise.Network(phasenoise.TAILS, [phasenoise.Device("leg", ["taila", "g", "s", "vss"], nfet, ""),
                                                phasenoise.Device("r", ["s", "vss", "vss"], resistor, "")], ("taila",))
    load = phasenoise.Network(phasenoise.SWITCHING, [phasenoise.Device("load", ["ip", "g", "vdd", "vdd"], nfet, "")],
                              ("ip",))
    raw = {"frequency": np.array([1e4, 1e5, 1e6, 1e7])}
    instances = []
    for network, white in ((leg, (4e-12, 3e-12)), (load, (5e-12,))):
        for point in range(points):
            tag = f"xn{len(instances)}"
            keys = [(device.name, f"{tag}d{index}") for index, device in enumerate(network.devices)]
            for (_, key), level in zip(keys, white):
                raw[f"onoise.m.{key}.m1"] = np.full(4, level)
                raw[f"onoise.m.{key}.m1.1overf"] = np.zeros(4)
            instances.append((network, point, keys))
    return [(raw, instances)], found, tails, np.array([1e5, 1e6])


def test_ring_spectra_add_each_device_of_a_network_on_its_own():
    parts, found, tails, freqs = ring_noise_case()
    spectra = phasenoise.ring_spectra(parts, found, tails, freqs)
    assert set(spectra) == {"leg", "r", "load"}
    omega = 2 * math.pi * freqs
    assert spectra["load"][0] == phasenoise.SWITCHING
    assert spectra["load"][1] == pytest.approx((3e12 * 5e-12) ** 2 / omega ** 2, rel=1e-9)
    assert spectra["leg"][1] == pytest.approx(0.5 * (2e12 * 4e-12) ** 2 / omega ** 2, rel=1e-9)
    assert spectra["r"][1] == pytest.approx(0.5 * (2e12 * 3e-12) ** 2 / omega ** 2, rel=1e-9)
    (raw, instances), = parts
    with pytest.raises(measure.MeasureError):
        phasenoise.ring_spectra([(raw, instances[1:])], found, tails, freqs)
    del raw["onoise.m.xn0d1.m1"]
    with pytest.raises(measure.MeasureError):
        phasenoise.ring_spectra(parts, found, tails, freqs)


def test_ring_spectra_join_the_bias_points_of_several_runs():
    parts, found, tails, freqs = ring_noise_case()
    whole = phasenoise.ring_spectra(parts, found, tails, freqs)
    (raw, instances), = parts
    late = [row for row in instances if row[1] >= 5]
    early = [row for row in instances if row[1] < 5]
    for split in ([(raw, early), (raw, late)], [(raw, late), (raw, early)]):
        found_split = phasenoise.ring_spectra(split, found, tails, freqs)
        assert set(found_split) == set(whole)
        for name in whole:
            assert found_split[name][1] == pytest.approx(whole[name][1], rel=1e-12)
    with pytest.raises(measure.MeasureError):
        phasenoise.ring_spectra([(raw, early), (raw, instances)], found, tails, freqs)
    with pytest.raises(measure.MeasureError):
        phasenoise.ring_spectra([(raw, late)], found, tails, freqs)


def test_network_deck_holds_only_the_points_asked_for():
    network = phasenoise.Network(phasenoise.TAILS, [
        phasenoise.Device("leg", ["tail", "bias", "source", "vss"], "sky130_fd_pr__nfet_01v8", "w=10 l=1")], ("tail",))
    voltages = {"tail": np.arange(phasenoise.BIAS_POINTS) * 0.1, "bias": np.full(phasenoise.BIAS_POINTS, 1.2)}
    deck, instances = phasenoise.network_noise_deck("title", [network], {"tail", "bias", "vss"}, voltages,
                                                    {"vss": "0"}, 1e5, 1e6, [3, 7])
    assert [point for _, point, _ in instances] == [3, 7]
    assert "Vxn0h1 xn0h1 0 0.300000" in deck and "Vxn1h1 xn1h1 0 0.700000" in deck
    assert deck.count("sky130_fd_pr__nfet_01v8") == 2


def test_kick_runs_split_the_kicks_in_order_each_from_its_own_start():
    whole = phasenoise.kick_schedule(PERIOD)
    for runs in (1, 2, 3):
        split = phasenoise.kick_runs(PERIOD, runs)
        assert len(split) == runs
        assert [(kind, charge) for run in split for kind, _, charge in run] == [(kind, charge) for kind, _, charge in whole]
        offsets = [(centre / PERIOD) % 1.0 for run in split for _, centre, _ in run]
        assert offsets == pytest.approx([(centre / PERIOD) % 1.0 for _, centre, _ in whole], abs=1e-9)
        for run in split:
            times = np.array([centre for _, centre, _ in run])
            assert times[0] / PERIOD == pytest.approx(phasenoise.START_CYCLES + (times[0] / PERIOD) % 1.0)
            assert np.min(np.diff(times), initial=np.inf) >= \
                (phasenoise.SETTLE_CYCLES + phasenoise.FIT_CYCLES) * PERIOD * (1 - 1e-12)
        assert max(len(run) for run in split) - min(len(run) for run in split) <= 1
    with pytest.raises(measure.MeasureError):
        phasenoise.kick_runs(PERIOD, 0)


def test_slots_go_to_the_urgent_run_first_then_in_arrival_order():
    slots = phasenoise.Slots(1)
    order, started = [], []

    def wait(name, priority):
        started.append(name)
        with slots.held(priority):
            order.append(name)

    threads = []
    with slots.held():
        for name, priority in (("routine a", phasenoise.ROUTINE), ("urgent", phasenoise.URGENT),
                               ("routine b", phasenoise.ROUTINE)):
            thread = threading.Thread(target=wait, args=(name, priority))
            thread.start()
            threads.append(thread)
            while len(slots.waiting) < len(threads):
                time.sleep(0.001)
    for thread in threads:
        thread.join(5)
    assert order == ["urgent", "routine a", "routine b"]
    with pytest.raises(ValueError):
        phasenoise.Slots(0)


def test_slots_never_hold_more_runs_than_places():
    slots = phasenoise.Slots(2)
    lock, held, most = threading.Lock(), [0], [0]

    def run():
        with slots.held():
            with lock:
                held[0] += 1
                most[0] = max(most[0], held[0])
            time.sleep(0.01)
            with lock:
                held[0] -= 1

    threads = [threading.Thread(target=run) for _ in range(6)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join(5)
    assert most[0] == 2 and held[0] == 0


class FakeBench:
    """Writes each deck and an output file into its folder, as Bench.run would have ngspice do."""

    def __init__(self, folder):
        self.folder = folder

    def run(self, name, deck):
        (self.folder / f"{name}.sp").write_text(deck)
        (self.folder / f"{name}.txt").write_text(deck.upper())
        return deck


def test_workers_run_in_folders_of_their_own_and_clear_old_output(tmp_path):
    bench = FakeBench(tmp_path)
    stale = tmp_path / "kicks0" / "isf_kicks.txt"
    stale.parent.mkdir()
    stale.write_text("left from an earlier run")
    first, second = phasenoise.worker(bench, "kicks0"), phasenoise.worker(bench, "kicks1", phasenoise.URGENT)
    assert not stale.exists()
    results = phasenoise.side_by_side(lambda: first.run("isf_kicks", "one"), lambda: second.run("isf_kicks", "two"))
    assert results == ["one", "two"]
    assert (tmp_path / "kicks0" / "isf_kicks.txt").read_text() == "ONE"
    assert (tmp_path / "kicks1" / "isf_kicks.txt").read_text() == "TWO"
    assert bench.folder == tmp_path and not (tmp_path / "isf_kicks.sp").exists()
    nested = phasenoise.worker(first, "inner")
    assert nested.run("deck", "three") == "three" and (tmp_path / "kicks0" / "inner" / "deck.txt").exists()


def test_side_by_side_raises_a_failure_after_every_task_ends():
    finished = []

    def fails():
        raise measure.MeasureError("garbled")

    def slow():
        time.sleep(0.05)
        finished.append(True)

    with pytest.raises(measure.MeasureError):
        phasenoise.side_by_side(fails, slow)
    assert finished == [True]


class DeckBench:
    vdd = 1.8

    def deck_head(self, title):
        return title + "\n"


def test_kick_deck_drives_only_the_nodes_kicked_and_saves_what_it_writes():
    node_only, mixed = phasenoise.kick_runs(PERIOD, 2)
    assert {kind for kind, _, _ in node_only} == {"node"}
    saved = ["v(ip)", "v(in)"]
    deck = phasenoise.kick_deck(DeckBench(), 7, 0.9, node_only, {}, "taila", saved, 1e-7, PERIOD / 200)
    assert "Ikicknode 0 ip PWL(" in deck and "Ikicktail" not in deck
    assert "\nsave v(ip) v(in)\ntran " in deck and "\nwrdata isf_kicks.txt v(ip) v(in)\n" in deck
    deck = phasenoise.kick_deck(DeckBench(), 7, 0.9, mixed, {}, "taila", saved, 1e-7, PERIOD / 200)
    assert "Ikicknode 0 ip PWL(" in deck and "Ikicktail 0 xring.taila PWL(" in deck


def node_isf(phase):
    return 4e12 * math.cos(phase) + 1e12


def tail_isf(phase):
    return 2e12 * math.sin(2 * phase)


class KickedRing:
    """Writes the kick deck's vectors for a ring whose phase jumps by h(phase) q at each kick: ip - in
    is a sine, qp - qn lags it by a quarter period and cell a's tail follows twice its frequency."""

    vdd = 1.8
    start = 0.3

    def __init__(self, folder):
        self.folder = folder

    def deck_head(self, title):
        return title + "\n"

    def run(self, name, deck):
        step, stop = [float(value) for value in re.search(r"^tran (\S+) (\S+) ", deck, re.M).groups()]
        saved = re.search(r"^wrdata isf_kicks.txt (.*)$", deck, re.M).group(1).split()
        kicks = []
        for source, isf in (("Ikicknode", node_isf), ("Ikicktail", tail_isf)):
            match = re.search(source + r" \S+ \S+ PWL\(\n((?:\+ .*\n)+)", deck)
            if match:
                points = np.array(match.group(1).replace("+", " ").replace(")", " ").split(), dtype=float)
                starts, currents = points[2::8], points[5::8]
                centres = starts + phasenoise.KICK_EDGE + phasenoise.KICK_FLAT / 2
                kicks += [(centre, current * (phasenoise.KICK_FLAT + phasenoise.KICK_EDGE), isf)
                          for centre, current in zip(centres, currents)]
        time = np.arange(0, stop, step)
        phase = 2 * math.pi * time / PERIOD + self.start
        for centre, charge, isf in sorted(kicks, key=lambda kick: kick[0]):
            before = float(np.interp(centre, time, phase))
            phase = phase + np.where(time >= centre, isf(before) * charge, 0.0)
        waves = {"v(ip)": np.sin(phase), "v(in)": -np.sin(phase), "v(qp)": np.sin(phase - math.pi / 2),
                 "v(qn)": -np.sin(phase - math.pi / 2), "v(xring.taila)": 0.5 + 0.1 * np.cos(2 * phase)}
        columns = [column for vector in saved for column in (time, waves[vector])]
        np.savetxt(self.folder / "isf_kicks.txt", np.column_stack(columns))
        return ""


@pytest.mark.parametrize("runs", [1, 2, 3])
def test_kicks_in_several_runs_give_back_the_known_isfs(tmp_path, monkeypatch, runs):
    monkeypatch.setattr(phasenoise, "KICK_RUNS", runs)
    ports_to_nets = {"ip": "ip", "in": "in", "qp": "qp", "qn": "qn", "vss": "0"}
    found = phasenoise.measure_isf(KickedRing(tmp_path), 7, 0.9, PERIOD, ports_to_nets,
                                   {"taila": "ip", "tailb": "qp"}, {"taila", "vss"})
    assert found["kinds"] == [kind for kind, _, _ in phasenoise.kick_list()]
    for kind, isf, scale in (("node", node_isf, 4e12), ("tail", tail_isf, 2e12)):
        chosen = [k for k, found_kind in enumerate(found["kinds"]) if found_kind == kind]
        expected = [isf(phase) for phase in found["phases"][chosen]]
        assert found["sensitivity"][chosen] == pytest.approx(expected, abs=0.01 * scale)
    grid = np.linspace(0, 2 * math.pi, 73)
    assert phasenoise.isf_at(found["node"], grid) == pytest.approx([node_isf(phase) for phase in grid], abs=0.03 * 4e12)
    assert found["period"] == pytest.approx(PERIOD, rel=1e-4)
    sampled = 2 * math.pi * (found["times"] - found["references"]["ip"]) / PERIOD
    assert found["voltages"]["taila"] == pytest.approx(0.5 + 0.1 * np.cos(2 * sampled), abs=2e-3)
    assert sorted(path.name for path in tmp_path.iterdir()) == [f"kicks{index}" for index in range(runs)]


def test_kicks_that_miss_their_crossings_fail(tmp_path):
    class Silent(KickedRing):
        def run(self, name, deck):
            super().run(name, deck)
            table = np.loadtxt(self.folder / "isf_kicks.txt")
            table[:, 1::2] = 0.0
            np.savetxt(self.folder / "isf_kicks.txt", table)
            return ""

    ports_to_nets = {"ip": "ip", "in": "in", "qp": "qp", "qn": "qn"}
    with pytest.raises(measure.MeasureError):
        phasenoise.measure_isf(Silent(tmp_path), 7, 0.9, PERIOD, ports_to_nets, {"taila": "ip", "tailb": "qp"},
                               {"taila"})
