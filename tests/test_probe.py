"""Tests of the offset probe's measurements: crossings to frequency, slopes, device search and noise."""

import math

import numpy as np
import pytest

from pigquad import measure, phasenoise, pll, probe

noise = pll.load_model("noise")

STEP = 25e-12
STOP = 95e-9


def waves(frequency, phase=0.3):
    """ip and in of a ring at frequency on the probe's fixed time grid."""
    times = np.arange(0.0, STOP, STEP)
    ip = 0.9 + 0.4 * np.sin(2 * math.pi * frequency * times + phase)
    inn = 0.9 - 0.4 * np.sin(2 * math.pi * frequency * times + phase)
    return times, ip, inn


def test_known_slope_from_synthetic_crossings():
    f0, slope = 800e6, 1.7e9
    found = {}
    for offset in (-probe.OFFSET, 0.0, probe.OFFSET):
        found[offset] = probe.crossing_frequency(*waves(f0 + slope * offset))
    assert found[0.0] == pytest.approx(f0, rel=1e-6)
    total, lower, upper = probe.slopes(found)
    assert total / 1e9 == pytest.approx(1.7, rel=1e-3)
    assert lower / 1e9 == pytest.approx(1.7, rel=1e-3)
    assert upper / 1e9 == pytest.approx(1.7, rel=1e-3)


def test_half_slopes_show_a_bend():
    total, lower, upper = probe.slopes({-0.01: 790e6, 0.0: 800e6, 0.01: 812e6})
    assert total == pytest.approx(1.1e9)
    assert lower == pytest.approx(1.0e9)
    assert upper == pytest.approx(1.2e9)


def test_sign_swap_caught():
    # the frequencies of -10 and +10 mV swapped give the opposite slope
    right = probe.slopes({-0.01: 783e6, 0.0: 800e6, 0.01: 817e6})[0]
    swapped = probe.slopes({-0.01: 817e6, 0.0: 800e6, 0.01: 783e6})[0]
    assert right > 0 > swapped
    assert swapped == pytest.approx(-right)
    # a gate source in the wrong sense shows in the operating point and stops the bench
    probe.check_offset(0.01, 0.0100000004, "input")
    with pytest.raises(measure.MeasureError, match="reversed"):
        probe.check_offset(0.01, -0.01, "input")
    with pytest.raises(measure.MeasureError):
        probe.check_offset(-0.01, 0.0, "latch")
    with pytest.raises(measure.MeasureError):
        probe.check_offset(0.01, float("nan"), "latch")


@pytest.mark.parametrize("garbled", [
    None,
    {},
    {-0.01: 790e6, 0.0: 800e6},
    {-0.01: 790e6, 0.0: 800e6, 0.02: 810e6},
    {-0.01: 790e6, 0.001: 800e6, 0.01: 810e6},
    {-0.01: 790e6, 0.0: float("nan"), 0.01: 810e6},
    {-0.01: 790e6, 0.0: -800e6, 0.01: 810e6},
    {-0.01: "790e6", 0.0: 800e6, 0.01: 810e6},
])
def test_slopes_refuse_garbled_input(garbled):
    with pytest.raises(measure.MeasureError):
        probe.slopes(garbled)


def test_crossings_refuse_a_short_or_garbled_run():
    times, ip, inn = waves(800e6)
    with pytest.raises(measure.MeasureError, match="crossings"):
        probe.crossing_frequency(times, ip, inn, cycles=200)
    with pytest.raises(measure.MeasureError):
        probe.crossing_frequency(times, np.full(len(times), 0.9), np.full(len(times), 0.9))
    bad = ip.copy()
    bad[100] = np.nan
    with pytest.raises(measure.MeasureError):
        probe.crossing_frequency(times, bad, inn)
    with pytest.raises(measure.MeasureError):
        probe.crossing_frequency(times[::-1], ip, inn)


def test_run_frequency_reads_wrdata_and_refuses_garbled_files(tmp_path):
    times, ip, inn = waves(800e6)
    path = tmp_path / "probe_0_0.txt"
    np.savetxt(path, np.column_stack([times, ip, times, inn]))
    assert probe.run_frequency(path) == pytest.approx(800e6, rel=1e-6)
    text = path.read_text().splitlines()
    text[50] = text[50].replace("e", "x", 1)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(measure.MeasureError):
        probe.run_frequency(path)
    np.savetxt(path, np.column_stack([times, ip]))
    with pytest.raises(measure.MeasureError):
        probe.run_frequency(path)
    with pytest.raises(measure.MeasureError):
        probe.run_frequency(tmp_path / "absent.txt")


CORE_LINES = [line.split() for line in [
    "x56 in qn taila vss sky130_fd_pr__nfet_01v8 w=82.08 l=0.18 nf=18",
    "x57 qp ip tailb vss sky130_fd_pr__nfet_01v8 w=82.08 l=0.18 nf=18",
    "x2 vss vstat taila vss sky130_fd_pr__nfet_01v8 w=166.72 l=2 nf=16",
    "c1 in 0 1f",
]]


def test_device_found_by_terminals_either_way_round():
    assert probe.find_device(CORE_LINES, ["in", "qn", "taila", "vss"], "sky130_fd_pr__nfet_01v8", 0.18, "input")[0] == "x56"
    assert probe.find_device(CORE_LINES, ["taila", "vstat", "vss", "vss"], "sky130_fd_pr__nfet_01v8", 2, "static")[0] == "x2"


def test_device_search_fails_unless_found_exactly_once():
    with pytest.raises(measure.MeasureError, match="0 transistors"):
        probe.find_device(CORE_LINES, ["in", "qp", "taila", "vss"], "sky130_fd_pr__nfet_01v8", 0.18, "input")
    twice = CORE_LINES + [CORE_LINES[0]]
    with pytest.raises(measure.MeasureError, match="2 transistors"):
        probe.find_device(twice, ["in", "qn", "taila", "vss"], "sky130_fd_pr__nfet_01v8", 0.18, "input")
    with pytest.raises(measure.MeasureError, match="l ="):
        probe.find_device(CORE_LINES, ["in", "qn", "taila", "vss"], "sky130_fd_pr__nfet_01v8", 0.15, "input")


def test_schematic_device_names_cell_nets_as_the_core_does():
    schematics = {
        "pq_ringcore": (["vdd", "vss", "ip", "in", "qp", "qn"],
                        [["xcella", "vdd", "vss", "qn", "qp", "ip", "in", "taila", "pq_dcell"],
                         ["xmrtune0", "reptail", "itune", "rst0", "vss", "sky130_fd_pr__nfet_01v8", "l=0.3"]]),
        "pq_dcell": (["vdd", "vss", "inp", "inn", "outp", "outn", "tail"],
                     [["xmin1", "outn", "inp", "tail", "vss", "sky130_fd_pr__nfet_01v8", "l=0.18"],
                      ["xmtune0", "tail", "itune", "st0", "vss", "sky130_fd_pr__nfet_01v8", "l=0.3"]]),
    }
    assert probe.schematic_device(schematics, "xcella", "xmin1")[0] == ["in", "qn", "taila", "vss"]
    assert probe.schematic_device(schematics, "xcella", "xmtune0")[0] == ["taila", "xcella_itune", "xcella_st0", "vss"]
    assert probe.schematic_device(schematics, None, "xmrtune0")[0] == ["reptail", "itune", "rst0", "vss"]
    with pytest.raises(measure.MeasureError):
        probe.schematic_device(schematics, "xcellb", "xmin1")
    with pytest.raises(measure.MeasureError):
        probe.schematic_device(schematics, "xcella", "xmlatch1")


def test_gate_flicker_is_the_output_flicker_over_the_gain():
    gain = 2e-3
    raw = {"frequency": np.array([1e4, 1e6]),
           "onoise_spectrum": np.array([5e-12, 1e-12]),
           "onoise.m.xdev0.msky130_fd_pr__nfet_01v8": np.array([5e-12, 1e-12]),
           "onoise.m.xdev0.msky130_fd_pr__nfet_01v8.1overf": np.array([4e-12, 0.6e-12])}
    raw["inoise_spectrum"] = raw["onoise_spectrum"] / gain
    freqs, flicker = probe.gate_flicker(raw, "xdev0")
    assert freqs == pytest.approx([1e4, 1e6])
    assert flicker == pytest.approx([2e-9, 0.3e-9])
    with pytest.raises(measure.MeasureError):
        probe.gate_flicker({key: value for key, value in raw.items() if key != "inoise_spectrum"}, "xdev0")
    with pytest.raises(measure.MeasureError):
        probe.gate_flicker(raw, "xdev1")


def test_phase_sources_square_the_slope_and_count_eight_pair_devices():
    freqs = np.logspace(4, 7.4, 20)
    flicker = 50e-9 * np.sqrt(1e5 / freqs)
    found = {"input": ("ring", 1.7e9, flicker), "latch": ("ring", -1.75e9, flicker),
             "load": ("ring", -0.44e9, flicker)}
    sources = {source.name: source for source in probe.phase_sources(noise, freqs, found)}
    assert sources["input"].density == pytest.approx((1.7e9 * flicker / freqs) ** 2)
    assert sources["pairs"].density == pytest.approx(4 * (1.7e9 ** 2 + 1.75e9 ** 2) * (flicker / freqs) ** 2)
    assert sources["pairs"].group == "ring" and sources["pairs"].kind == "oscillator"
    with pytest.raises(measure.MeasureError):
        probe.phase_sources(noise, freqs, {"input": ("ring", 1.7e9, flicker)})
    with pytest.raises(measure.MeasureError):
        probe.phase_sources(noise, freqs, {"input": ("ring", float("nan"), flicker), "latch": ("ring", 1e9, flicker)})


def test_run_plan_covers_every_class_both_ways_after_a_run_at_no_offset():
    plan = probe.run_plan(list(range(len(probe.CLASSES))))
    assert len(plan) == probe.WORKERS
    assert all(runs[0] == (None, 0.0) for runs in plan)
    runs = sorted(run for runs in plan for run in runs[1:])
    assert runs == sorted((index, sign * probe.OFFSET) for index in range(len(probe.CLASSES)) for sign in (-1, 1))


def test_transient_deck_puts_each_source_on_its_gate_and_checks_it(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* models\n")
    netlist.write_text("* cells\n")
    bench = probe.Bench({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                         "SIGNOFF_DIR": str(tmp_path / "run"), "SIGNOFF_VDD": "1.71", "SIGNOFF_CORNER": "ss",
                         "SIGNOFF_TEMP": "125"})
    devices = [probe.Probed("input", "x56", CORE_LINES[0], "ring"), probe.Probed("static", "x2", CORE_LINES[2], "ring")]
    ports = ["vdd", "vss", "itune", "band0", "band1", "band2", "trima0", "trima1", "trima2", "trima3", "trima4",
             "trimb0", "trimb1", "trimb2", "trimb3", "trimb4", "ip", "in", "qp", "qn"]
    ports_to_nets = phasenoise.port_map(ports)
    text = probe.probed_core({"pq_ringcore": (ports, CORE_LINES)}, devices)
    assert "x56 in probe_g0 taila vss" in text and "x2 vss probe_g1 taila vss" in text
    runs = [(None, 0.0), (0, -0.01), (1, 0.01)]
    deck = probe.transient_deck(bench, text, devices, ports_to_nets, 7, 0.98, runs, 0, {"term_0_1": "qn"})
    assert "Vprobe0 xring.probe_g0 qn dc 0" in deck
    assert "Vprobe1 xring.probe_g1 xring.vstat dc 0" in deck
    assert sum(line.startswith("Xring") and line.endswith(" pq_ringcore_probe") for line in deck.splitlines()) == 1
    assert "let gate_1 = v(xring.probe_g0) - v(qn)" in deck and "alter vprobe1 dc = 0.01" in deck
    assert deck.count("\ntran ") == 3 and deck.count("wrdata probe_0_") == 3
