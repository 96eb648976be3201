"""Tests of the logic bench's parsing and measurements."""

import os
import sys
import threading
import time

import numpy as np
import pytest

from pigquad import cosim
from pigquad import logicbench as bench
from pigquad.measure import MeasureError

VCD = """$date today $end
$version ngspice 45 $end
$timescale 1 ps $end
$var wire 1 ! refd $end
$var wire 1 " b1 $end
$var wire 1 # b0 $end
$enddefinitions $end
$dumpvars
0!
0"
x#
$end
#1000
1!
1#
#2000
0!
1"
#3000
1!
0#
"""


def trace():
    return cosim.Trace(cosim.parse_vcd(VCD), 4e-9)


def test_vcd_known_answer():
    signals = cosim.parse_vcd(VCD)
    times, values = signals["refd"]
    assert np.allclose(times, [0.0, 1e-9, 2e-9, 3e-9])
    assert values.tolist() == [0, 1, 0, 1]
    assert signals["b0"][1].tolist() == [-1, 1, 0]


def test_vcd_timescale_in_femtoseconds():
    signals = cosim.parse_vcd(VCD.replace("1 ps", "1 fs"))
    assert signals["refd"][0][1] == pytest.approx(1e-12)


@pytest.mark.parametrize("text", [
    "",
    VCD.replace("$timescale 1 ps $end\n", ""),
    VCD.replace("$timescale 1 ps", "$timescale 3 furlongs"),
    VCD.replace("#2000", "#500"),
    VCD.replace("#3000", "#3k"),
    VCD.replace("1#\n#2000", "1%\n#2000"),
    VCD + "garbage here\n",
    VCD.replace('$var wire 1 " b1 $end', '$var wire 2 " b1 $end'),
    VCD.replace('0"\n', "").replace('1"\n', ""),
])
def test_vcd_garbled_or_missing_fails(text):
    with pytest.raises(MeasureError):
        cosim.parse_vcd(text)


def test_trace_values_edges_and_words():
    wires = trace()
    assert wires.at("refd", 1e-9) == 1
    assert wires.at("refd", 1.5e-9) == 1
    assert wires.rises("refd").tolist() == pytest.approx([1e-9, 3e-9])
    assert wires.falls("refd").tolist() == pytest.approx([2e-9])
    assert wires.word(["b1", "b0"], 1.5e-9) == 1
    assert wires.word(["b1", "b0"], 2.5e-9) == 3
    assert wires.word(["b0", "b1"], 2.5e-9) == 3
    assert wires.word(["b0", "b1"], 3.5e-9) == 1
    assert wires.high_between("refd", 2.1e-9, 3.5e-9)
    assert not wires.low_between("refd", 1.1e-9, 1.9e-9)


def test_trace_unknown_or_missing_fails():
    wires = trace()
    with pytest.raises(MeasureError):
        wires.word(["b1", "b0"], 0.5e-9)
    with pytest.raises(MeasureError):
        wires.at("locked", 1e-9)
    with pytest.raises(MeasureError):
        cosim.Trace({"refd": (np.array([1e-9]), np.array([1]))}, 2e-9).at("refd", 0.0)


def test_expected_bands():
    assert [cosim.LoopModel().expected_band(n) for n in (10, 13, 15, 16)] == [1, 4, 5, 6]


@pytest.mark.parametrize("bands, vdd", [(cosim.BANDS_TT, 1.8), (cosim.BANDS_SS, 1.71), (cosim.BANDS_FF, 1.89)])
def test_laws_pass_through_the_three_points(bands, vdd):
    laws = cosim.fit_laws(bands, vdd)
    model = cosim.LoopModel(laws=laws, vdd=vdd)
    half = vdd / 2 - cosim.WINDOW_EDGE
    for band, points in enumerate(bands):
        found = [model.frequency(band, offset) / 1e6 for offset in (-half, 0.0, half)]
        assert found == pytest.approx(points, rel=1e-12)
        assert 0.15 < laws[band][1] < 0.22 and -0.04 < laws[band][2] < -0.015


def test_law_sets_follow_their_supply():
    assert cosim.LOOP_SS.vdd == 1.71 and cosim.LOOP_FF.vdd == 1.89
    assert cosim.LOOP_SS.dh == pytest.approx(0.1109 * 1.71) and cosim.LOOP_FF.dl == pytest.approx(0.1389 * 1.89)
    assert cosim.LOOP_SS.icp_base + 32 * cosim.LOOP_SS.icp_step == pytest.approx(94.1e-6)
    typical = cosim.LoopModel()
    assert typical.icp_base + 32 * typical.icp_step == pytest.approx(116.3e-6)
    assert typical.icp_base == pytest.approx(28 * typical.icp_step)


def test_law_fit_garbled_fails():
    with pytest.raises(ValueError):
        cosim.fit_laws(((405.9, 0.0, 468.9),), 1.8)
    with pytest.raises(ValueError):
        cosim.LoopModel(laws=cosim.LoopModel().laws[:7])
    with pytest.raises(ValueError):
        cosim.LoopModel(centres=(437e6,) * 8)


def test_line_law_from_centres_and_icp():
    model = cosim.LoopModel(centres=tuple(1e8 * (band + 4) for band in range(8)), tuning=0.27, icp=90e-6)
    assert model.laws[2] == (6e8, 0.27, 0.0)
    assert model.icp_base + 32 * model.icp_step == pytest.approx(90e-6)


@pytest.mark.parametrize("loop", [cosim.LoopModel(), cosim.LOOP_SS, cosim.LOOP_FF])
def test_c1_settles_at_every_level_in_100_ns(loop):
    for resistance in (loop.rhold_mid, loop.rhold_high, loop.rhold_low):
        parallel = resistance * (loop.r + 4 * resistance) / (5 * resistance + loop.r)
        assert loop.c1 * parallel == pytest.approx(cosim.C1_SETTLE, rel=1e-6)


def test_ideal_codes():
    typical = cosim.LoopModel()
    assert typical.cal_counts(13) == [3978, 3843, 4165, 4165, 3843, 3978]
    assert typical.band_count(13) == 124
    assert typical.ideal_code(13) == (35, False)
    assert bench.BYPASS_CODE == 35
    assert bench.scaled_law(typical, bench.STEEP).ideal_code(13) == (0, True)
    assert bench.scaled_law(typical, bench.SHALLOW).ideal_code(13) == (63, True)
    assert bench.scaled_law(typical, 0.0).ideal_code(13) == (63, True)


def test_iq_error_sign():
    assert cosim.iq_error_deg(3.0, 16, 16) == pytest.approx(3.0)
    assert cosim.iq_error_deg(3.0, 26, 6) == pytest.approx(3.0 - 3.1)
    assert cosim.iq_error_deg(-3.0, 6, 26) == pytest.approx(-3.0 + 3.1)
    assert cosim.iq_error_deg(1.0, 17, 15) < cosim.iq_error_deg(1.0, 16, 16)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_lock_time_known_answer_either_sign(sign):
    # fb 1 ns off for 50 edges, then on ref: edge 50 still has a short period, edge 51 is settled
    ref = cosim.ref_edge(np.arange(300))
    fb = ref + np.where(np.arange(300) < 50, sign * 1e-9, 0.0)
    start = ref[0] - 1e-9
    assert cosim.lock_time(ref, fb, start, ref[-1], hold=64) == pytest.approx(ref[51] - start)


def test_lock_time_counts_frequency():
    # 40 ps longer periods (0.2 %) for five edges keep the phase within 5 deg
    ref = cosim.ref_edge(np.arange(300))
    fb = ref + 40e-12 * np.minimum(np.arange(300), 5)
    assert cosim.lock_time(ref, fb, 0.0, ref[-1], hold=64) == pytest.approx(fb[6])


def test_lock_time_without_lock_fails():
    ref = cosim.ref_edge(np.arange(300))
    with pytest.raises(MeasureError):
        cosim.lock_time(ref, ref + 1e-9, 0.0, ref[-1], hold=64)
    with pytest.raises(MeasureError):
        cosim.lock_time(ref, ref[:10], 0.0, ref[-1], hold=64)
    with pytest.raises(MeasureError):
        cosim.lock_time(ref, ref + np.where(np.arange(300) < 250, 1e-9, 0.0), 0.0, ref[-1], hold=64)


def test_nearest_offsets_sign():
    ref = cosim.ref_edge(np.arange(5))
    offsets = bench.nearest_offsets([ref[1] + 50e-12, ref[3] - 80e-12, ref[0] - 1e-9, ref[4] + 2e-9], ref)
    assert offsets == pytest.approx([50e-12, -80e-12, -1e-9, 2e-9])
    with pytest.raises(MeasureError):
        bench.nearest_offsets([1e-9], [])


def test_reset_x_line():
    assert bench.reset_x("run_reset: simulating\nreset_x = 0\n") == 0
    assert bench.reset_x("reset_x = 12\n") == 12
    for text in ("", "reset_x = \n", "reset_x = two\n", "reset_x = 0\nreset_x = 0\n"):
        with pytest.raises(MeasureError):
            bench.reset_x(text)


def test_reference_stop_and_step():
    stopped = cosim.ref_file(cosim.Run("stop", 20, ref_stop=(10, 3))).splitlines()
    assert len(stopped) == 2 + 2 * (21 - 3)
    rises = [float(line.split()[0]) for line in stopped[2:] if line.endswith("1s")]
    assert rises[10] == pytest.approx(cosim.ref_edge(13))
    stepped = cosim.ref_file(cosim.Run("step", 20, ref_step_deg=(10, 18.0))).splitlines()
    rises = [float(line.split()[0]) for line in stepped[2:] if line.endswith("1s")]
    assert rises[9] == pytest.approx(cosim.ref_edge(9))
    assert rises[10] == pytest.approx(cosim.ref_edge(10) + 1e-9)


def test_bus_writes_and_status_window():
    run = cosim.Run("bus", 100, n=16, writes=[(50, cosim.ADDR_CONTROL, 0x01)])
    rows = cosim.bus_file(run).splitlines()[1:]
    assert [row.split()[1:] for row in rows[2:4]] == [
        ["1s", "0s", "0s", "0s", "0s", "0s", "0s", "1s", "0s", "0s", "0s", "0s", "1s"],
        ["1s", "0s", "1s", "0s", "0s", "0s", "0s", "0s", "0s", "0s", "0s", "0s", "0s"],
    ]
    assert float(rows[4].split()[0]) == pytest.approx(cosim.ref_edge(50) + cosim.PERIOD / 2)
    assert not cosim.status_valid(run, cosim.ref_edge(51) + 0.5e-9)
    assert cosim.status_valid(run, cosim.ref_edge(52) + 2e-9)
    with pytest.raises(bench.SimulationError):
        cosim.Run("overlap", 100, writes=[(50, 1, 1), (51, 1, 1)]).schedule()
    with pytest.raises(bench.SimulationError):
        cosim.Run("early", 100, writes=[(2, 1, 1)]).schedule()


# Deck, bypass write and calibration helpers

FILES = {"ref": "r.txt", "bus": "b.txt", "vcd": "v.vcd", "wave": "w.txt"}


def joined_lines(text):
    """SPICE lines with their + continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def test_deck_connects_every_loop_pin():
    library = joined_lines((cosim.ROOT / "model" / "pq_logic_loop.sp").read_text())
    subckt = next(line for line in library if line.startswith(".subckt pq_logic_loop")).split()
    pins = subckt[2:subckt.index("params:")]
    deck = joined_lines(cosim.deck(cosim.Run("deck", 100, loop=cosim.LOOP_SS), "v.osdi", "c.vvp", FILES))
    instance = next(line for line in deck if line.startswith("Xloop")).split()
    assert instance[1:len(pins) + 1] == pins
    assert instance[len(pins) + 1] == "pq_logic_loop"
    for name, pin in zip(cosim.ICP_CODE + cosim.LEVEL, [f"icp{bit}" for bit in range(5, -1, -1)] + ["lev1", "lev0"]):
        assert instance[1 + pins.index(pin)] == name
    assert "vdd=1.71" in instance and "vmid=0.855" in instance


def test_deck_carries_every_law():
    loop = cosim.LOOP_FF
    deck = joined_lines(cosim.deck(cosim.Run("deck", 100, loop=loop), "v.osdi", "c.vvp", FILES))
    card = next(line for line in deck if line.startswith(".model logic_vco pq_vco")).split()
    values = dict(word.split("=") for word in card[3:])
    for band, (centre, slope, curve) in enumerate(loop.laws):
        assert float(values[f"f{band}"]) == pytest.approx(centre, rel=1e-8)
        assert float(values[f"a{band}"]) == pytest.approx(slope, rel=1e-8)
        assert float(values[f"c{band}"]) == pytest.approx(curve, rel=1e-8)
    assert float(values["vmid"]) == pytest.approx(0.945) and "kv" not in values
    source = (cosim.ROOT / "model" / "pq_vco.va").read_text()
    for name in values:
        if name[0] in "fac" and name[1:].isdigit():
            assert f"parameter real {name} =" in source


def test_bypass_write_follows_the_n_write():
    run = cosim.Run("bypass", 100, n=16, bypass=20)
    assert run.schedule() == [(cosim.RESET_CYCLES + 2, cosim.ADDR_N, 16),
                              (cosim.RESET_CYCLES + 4, cosim.ADDR_ICP, 0x80 | 20)]
    rows = cosim.bus_file(run).splitlines()[1:]
    assert rows[4].split()[1:] == ["1s", "1s", "1s", "0s", "1s", "0s", "0s", "1s", "0s", "1s", "0s", "0s", "1s"]
    assert cosim.Run("plain", 100).schedule() == []
    assert cosim.Run("zero", 100, bypass=0).schedule() == [(cosim.RESET_CYCLES + 4, cosim.ADDR_ICP, 0x80)]
    for code in (-1, 64):
        with pytest.raises(bench.SimulationError):
            cosim.Run("range", 100, bypass=code).schedule()
    with pytest.raises(bench.SimulationError):
        cosim.Run("crowded", 100, bypass=20, writes=[(cosim.RESET_CYCLES + 5, 1, 1)]).schedule()


def vcd_of(waves, scale="1 ps"):
    """VCD text from {name: [(time in ps, value)]}."""
    codes = {name: chr(33 + index) for index, name in enumerate(waves)}
    lines = [f"$timescale {scale} $end"] + [f"$var wire 1 {codes[name]} {name} $end" for name in waves]
    lines.append("$enddefinitions $end")
    changes = sorted((moment, codes[name], value) for name, wave in waves.items() for moment, value in wave)
    now = None
    for moment, code, value in changes:
        if moment != now:
            lines.append(f"#{moment}")
            now = moment
        lines.append(f"{value}{code}")
    return "\n".join(lines) + "\n"


def calibration_trace():
    """A calibration from cycle 131: vmid, vcalh, vcall, vmid, then a search and code 35 with bw_fail low."""
    edge = [round(cosim.ref_edge(cycle) * 1e12) for cycle in range(0, 400)]
    waves = {"lev1": [(0, 0), (edge[200], 1), (edge[250], 0)], "lev0": [(0, 0), (edge[150], 1), (edge[200], 0)],
             "rdata7": [(0, 0)], "rdata4": [(0, 0), (edge[301], 1), (edge[340], 0)],
             "vc_hold": [(0, 1), (edge[360], 0)]}
    for bit in range(6):
        waves[f"icp{bit}"] = [(0, (32 >> bit) & 1), (edge[355], (35 >> bit) & 1)]
    return cosim.Trace(cosim.parse_vcd(vcd_of(waves)), cosim.ref_edge(399))


def test_levels_and_code_helpers():
    wires = calibration_trace()
    run = cosim.Run("cal", 399)
    steps = cosim.levels(wires)
    assert [value for _, value in steps] == [0, 1, 2, 0]
    assert steps[1][0] == pytest.approx(cosim.ref_edge(150))
    assert cosim.level_order(steps) == "00 01 10 00"
    assert cosim.level_order(cosim.levels(wires, cosim.ref_edge(210))) == "10 00"
    assert cosim.applied_code(wires, cosim.ref_edge(300)) == 32
    assert cosim.applied_code(wires, cosim.ref_edge(356)) == 35
    assert cosim.bw_fail(wires, run, cosim.ref_edge(390)) == 0
    assert bench.search_span(wires, run) == pytest.approx((cosim.ref_edge(301), cosim.ref_edge(340)))
    assert bench.search_span(wires, run, cosim.ref_edge(341)) == (None, None)
    assert bench.release(wires, cosim.ref_edge(301)) == pytest.approx(cosim.ref_edge(360))
    assert bench.release(wires, cosim.ref_edge(361)) is None


def test_level_change_at_the_window_start_is_not_counted_twice():
    wires = calibration_trace()
    steps = cosim.levels(wires, cosim.ref_edge(150))
    assert cosim.level_order(steps) == "01 10 00"


def test_calibration_helpers_fail_on_missing_or_unknown_wires():
    run = cosim.Run("cal", 399, writes=[(100, cosim.ADDR_CONTROL, 4)])
    edge = round(cosim.ref_edge(120) * 1e12)
    waves = {"lev1": [(0, 0), (edge, 1)], "lev0": [(0, 0), (edge, "x")], "rdata7": [(0, 0), (edge, "x")]}
    for bit in range(6):
        waves[f"icp{bit}"] = [(0, 0), (edge, "z" if bit == 3 else 1)]
    wires = cosim.Trace(cosim.parse_vcd(vcd_of(waves)), cosim.ref_edge(200))
    with pytest.raises(MeasureError):
        cosim.levels(wires)
    with pytest.raises(MeasureError):
        cosim.applied_code(wires, cosim.ref_edge(150))
    with pytest.raises(MeasureError):
        cosim.bw_fail(wires, run, cosim.ref_edge(150))
    with pytest.raises(MeasureError):
        cosim.bw_fail(wires, run, cosim.ref_edge(101) + 1e-9)
    del waves["lev1"]
    with pytest.raises(MeasureError):
        cosim.levels(cosim.Trace(cosim.parse_vcd(vcd_of(waves)), cosim.ref_edge(200)))


def test_calibration_cases_are_aimed():
    found = {case.name: case for case in bench.cases()}
    bypassed = [name for name, case in found.items() if case.run.bypass is not None]
    counts = len(bench.LEVEL_ORDER)
    calibrating = {"calibration_tt", "calibration_ss", "calibration_ff", "dead_tuning", "code_clamp_steep",
                   "code_clamp_shallow", "bandwidth_request", "n_after_cal", "ref_stop_calibrated"}
    calibrating |= {f"cal_ref_stop_count{index}" for index in range(1, counts + 1)}
    calibrating |= {f"cal_n_write_count{index}" for index in range(1, counts + 1)}
    assert set(found) - set(bypassed) == calibrating
    assert found["bypass"].run.bypass == found["bypass_n_write"].run.bypass == bench.FORCED_CODE != bench.BYPASS_CODE
    assert found["ref_stop_calibrated"].run.ref_stop[0] == bench.calibrated(cosim.LoopModel(), 13, bench.BIAS_END)


# Calibration order, count spans and disturbed counts

SIX = ("mid", "high", "low", "low", "high", "mid")


def test_level_order_strings():
    assert bench.order_of(("mid", "high", "low", "mid")) == "00 01 10 00"
    assert bench.order_of(SIX) == "00 01 10 01 00"
    assert bench.order_of(SIX * 2) == "00 01 10 01 00 01 10 01 00"
    assert bench.order_of(SIX[:4] + SIX) == "00 01 10 00 01 10 01 00"
    if not hasattr(bench.bwcal, "LEVEL_ORDER"):
        assert bench.LEVEL_ORDER == ("mid", "high", "low", "mid") and bench.CAL_ORDER == "00 01 10 00"
    with pytest.raises(KeyError):
        bench.order_of(("mid", "top"))


class SixCounts:
    """A loop whose counts follow the six-level order: 1000, 1200, 800, 800, 1200 and 1000 half cycles."""

    def cal_counts(self, n):
        return [1000, 1200, 800, 800, 1200, 1000]


class FourCounts:
    """A loop whose counts follow the earlier four-level order: 1000, 1200, 800 and 1000 half cycles."""

    def cal_counts(self, n):
        return [1000, 1200, 800, 1000]


def test_count_spans_take_the_first_hold(monkeypatch):
    monkeypatch.setattr(bench, "CAL_FIRST_WAIT", 200)
    spans = bench.count_spans(SixCounts(), 13, 100, SIX)
    assert spans[0] == (300, 800)
    assert spans[1] == (800 + bench.CAL_WAIT, 1400 + bench.CAL_WAIT)
    assert spans[-1][1] == 100 + 200 + 5 * bench.CAL_WAIT + 3000
    later = [bench.CAL_WAIT + half for half in (600, 400, 400, 600, 500)]
    assert bench.level_cycles(SixCounts(), 13, SIX) == [700] + later
    with pytest.raises(bench.SimulationError):
        bench.count_spans(SixCounts(), 13, 100, SIX[:4])


def level_trace(order, spans, stop_cycle, restart=None):
    """lev changing one cycle after each count ends, and back to vmid at a restart cycle."""
    codes = bench.level_codes(order)
    high, low = [(0, 0)], [(0, 0)]
    changes = [(end + 1, code) for (_, end), code in zip(spans, codes[1:] + [0])]
    if restart is not None:
        changes = [change for change in changes if change[0] < restart] + [(restart, 0)]
    for cycle, code in changes:
        moment = round(cosim.ref_edge(cycle) * 1e12)
        high.append((moment, code >> 1))
        low.append((moment, code & 1))
    return cosim.Trace(cosim.parse_vcd(vcd_of({"lev1": high, "lev0": low})), cosim.ref_edge(stop_cycle))


@pytest.mark.parametrize("order, loop", [(("mid", "high", "low", "mid"), FourCounts()), (SIX, SixCounts())])
def test_count_at_places_the_middle_of_every_count(order, loop):
    spans = bench.count_spans(loop, 13, bench.BIAS_END, order)
    wires = level_trace(order, spans, spans[-1][1] + 100)
    for index, (begin, end) in enumerate(spans):
        assert bench.count_at(wires, cosim.ref_edge((begin + end) // 2), loop, 13, order) == index
        assert bench.count_at(wires, cosim.ref_edge(begin - 2), loop, 13, order) is None
    assert bench.count_at(wires, cosim.ref_edge(bench.BIAS_END + 1), loop, 13, order) is None
    assert bench.count_at(wires, cosim.ref_edge(spans[-1][1] + 50), loop, 13, order) is None


class ShortSecondCount(SixCounts):
    def cal_counts(self, n):
        return [1000, 400, 800, 800, 1200, 1000]


def test_count_at_reads_the_level_from_the_trace():
    order, loop = SIX, SixCounts()
    estimate = bench.count_spans(loop, 13, bench.BIAS_END, order)
    actual = bench.count_spans(ShortSecondCount(), 13, bench.BIAS_END, order)
    wires = level_trace(order, actual, actual[-1][1] + 100)
    # every count after the short one lies where the trace puts its level, 300 cycles before the estimate
    for index in range(6):
        middle = (actual[index][0] + actual[index][1]) // 2
        assert bench.count_at(wires, cosim.ref_edge(middle), loop, 13, order) == index
        assert index < 2 or middle < estimate[index][0]


def test_restart_and_first_hold():
    order = ("mid", "high", "low", "mid")
    spans = [(200, 1200), (1232, 2200), (2232, 3200), (3232, 4200)]
    wires = level_trace(order, spans, 9000, restart=1700)
    inside = cosim.ref_edge(1700 - 10)
    assert bench.restart_of(wires, inside, 1695) == pytest.approx(cosim.ref_edge(1700))
    assert bench.first_hold(wires, cosim.ref_edge(1700)) is None
    # at vmid the restart is taken at the cycle given, as lev cannot show it
    plain = level_trace(order, spans, 9000)
    assert bench.restart_of(plain, cosim.ref_edge(700), 710) == pytest.approx(cosim.ref_edge(710))
    assert bench.first_hold(plain, cosim.ref_edge(710)) == 1201 - 710
    # a level that never goes back to vmid has no restart
    stuck = cosim.Trace(cosim.parse_vcd(vcd_of({"lev1": [(0, 0)], "lev0": [(0, 0), (1000, 1)]})), 1e-6)
    assert bench.restart_of(stuck, 5e-7, 30) is None


def test_reference_stop_and_n_write_land_in_their_counts():
    found = {case.name: case for case in bench.cases()}
    for index in range(len(bench.LEVEL_ORDER)):
        stop = found[f"cal_ref_stop_count{index + 1}"].run
        begin, end = bench.count_spans(stop.loop, stop.n, bench.BIAS_END)[index]
        assert begin + 100 < stop.ref_stop[0] < stop.ref_stop[0] + stop.ref_stop[1] < end - 100
        write = found[f"cal_n_write_count{index + 1}"].run
        (cycle, address, target), = write.writes
        begin, end = bench.count_spans(write.loop, write.n, bench.BIAS_END)[index]
        assert address == cosim.ADDR_N and begin + 100 < cycle < end - 100 and target != write.n
        assert write.cycles >= bench.calibrated(write.loop, target, cycle)
    targets = {found[f"cal_n_write_count{index}"].run.writes[0][2] for index in (1, 2)}
    assert targets == {10, 16}


def test_disturbed_count_judge_rejects_a_wrong_count_or_no_restart(monkeypatch):
    monkeypatch.setattr(bench, "LEVEL_ORDER", SIX)
    loop = SixCounts()
    spans = bench.count_spans(loop, 13, bench.BIAS_END, SIX)
    wires = level_trace(SIX, spans, spans[-1][1] + 100)
    halt = (spans[3][0] + spans[3][1]) // 2
    run = cosim.Run("stop", spans[-1][1] + 100, ref_stop=(halt, 10), loop=loop)
    ok, note = bench.restarted_counts(run, wires, 2, cosim.ref_edge(halt), halt + 10, 13)
    assert not ok and "in count 4, not in count 3" in note
    stuck = level_trace(SIX, spans[:3], spans[-1][1] + 100)
    ok, note = bench.restarted_counts(run, stuck, 3, cosim.ref_edge(halt), halt + 10, 13)
    assert not ok and "never restarted" in note


def word_waves(names, changes):
    """Waves of a word's wires, MSB first, from (cycle, value) changes."""
    waves = {name: [] for name in names}
    for cycle, value in changes:
        moment = round(cosim.ref_edge(cycle) * 1e12) + 1000
        for bit, name in enumerate(reversed(names)):
            waves[name].append((moment if cycle else 0, (value >> bit) & 1))
    return waves


def loop_trace(cycles, band=((0, 4),), n=((0, 13),), code=((0, 35),), lev=((0, 0),), locked=((0, 0), (300, 1)),
               refok=((0, 1),), hold=((0, 1), (200, 0)), searching=((0, 0),), stop=None):
    """A loop whose fb follows ref exactly, with its controller's outputs changed at given cycles."""
    waves = {"refd": [], "fbd": []}
    for cycle in range(cycles):
        moment = round(cosim.ref_edge(cycle) * 1e12)
        for name in ("refd", "fbd"):
            waves[name] += [(moment, 1), (moment + 10000, 0)]
    waves.update(word_waves(cosim.BAND, band))
    waves.update(word_waves(cosim.P_CODE + ["s"], n))
    waves.update(word_waves(cosim.ICP_CODE, code))
    waves.update(word_waves(cosim.LEVEL, lev))
    for name, changes in (("locked", locked), ("refok", refok), ("vc_hold", hold), ("rdata4", searching),
                          ("rdata5", ((0, 0),)), ("rdata7", ((0, 0),))):
        waves.update(word_waves([name], changes))
    return cosim.Trace(cosim.parse_vcd(vcd_of(waves)), cosim.ref_edge(stop or cycles - 1))


def test_n_code_wires():
    wires = loop_trace(20, n=((0, 13), (5, 16)))
    assert bench.n_now(wires, cosim.ref_edge(3)) == 13 and bench.n_now(wires, cosim.ref_edge(10)) == 16


BYPASS_WRITE = {"band": ((0, 4), (1140, 6)), "n": ((0, 13), (1101, 16)), "code": ((0, 20),),
                "locked": ((0, 0), (300, 1), (1101, 0), (1200, 1)), "hold": ((0, 1), (200, 0), (1103, 1), (1145, 0)),
                "searching": ((0, 0), (1103, 1), (1140, 0))}


def test_bypass_n_write_judge_on_a_synthetic_loop():
    run = cosim.Run("bypass_n_write", 2000, writes=[(1100, cosim.ADDR_N, 16)], bypass=20)
    ok, note = bench.judge_bypass_n_write(run, loop_trace(2000, **BYPASS_WRITE), None)
    assert ok, note
    assert "codes [20]" in note and "band 6 (expected 6)" in note and "search 3 cycles after the write" in note
    for change, failing in (({"code": ((0, 20), (1150, 35))}, "codes [20, 35]"),
                            ({"lev": ((0, 0), (1110, 1), (1300, 0))}, "levels 00 01 00"),
                            ({"band": ((0, 4), (1140, 5))}, "band 5 (expected 6)"),
                            ({"n": ((0, 13), (1101, 15))}, "N 15"),
                            ({"locked": ((0, 0), (300, 1), (1101, 0))}, "locked 0")):
        ok, note = bench.judge_bypass_n_write(run, loop_trace(2000, **(BYPASS_WRITE | change)), None)
        assert not ok and failing in note, note
    ok, note = bench.judge_bypass_n_write(run, loop_trace(2000, **(BYPASS_WRITE | {"locked": ((0, 0),)})), None)
    assert not ok and note == "not locked at cycle 1100"


REF_STOP = {"code": ((0, 34),), "locked": ((0, 0), (300, 1), (1105, 0), (1150, 1)), "refok": ((0, 1), (1102, 0),
            (1112, 1))}


def test_ref_stop_judge_keeps_band_levels_and_code():
    run = cosim.Run("ref_stop_calibrated", 1700, ref_stop=(1100, 10))
    ok, note = bench.judge_ref_stop(run, loop_trace(1700, **REF_STOP), None)
    assert ok, note
    assert "levels 00, code 34 to 34" in note and "relocked 0.80 us" in note
    for change, failing in (({"code": ((0, 34), (1120, 35))}, "code 34 to 35"),
                            ({"lev": ((0, 0), (1115, 1), (1400, 0))}, "levels 00 01 00"),
                            ({"hold": ((0, 1), (200, 0), (1115, 1), (1160, 0))}, "1 searches"),
                            ({"band": ((0, 4), (1130, 5))}, "band 4 to 5"),
                            ({"refok": ((0, 1),)}, "refok fell 0")):
        ok, note = bench.judge_ref_stop(run, loop_trace(1700, **(REF_STOP | change)), None)
        assert not ok and failing in note, note


FOUR = ("mid", "high", "low", "mid")


class FourCounts:
    """A loop of today's four counts at N = 13, whose calibration gives code 35 in band 4."""

    def cal_counts(self, n):
        return [3978, 3843, 4165, 3978]

    def ideal_code(self, n):
        return 35, False

    def expected_band(self, n):
        return 4


def disturbed_calibration(index, late=3, restarted=True, code=35):
    """A calibration stopped for 10 cycles in the middle of a count and begun again after it."""
    loop = FourCounts()
    spans = bench.count_spans(loop, 13, bench.BIAS_END, FOUR)
    halt = (spans[index][0] + spans[index][1]) // 2
    restart = halt + 10 + late if index in (1, 2) else halt + 10
    again = bench.count_spans(loop, 13, restart, FOUR) if restarted else spans
    codes = bench.level_codes(FOUR)
    lev = [(0, 0)]
    if restarted:
        lev += [(end + 1, code) for (_, end), code in zip(spans[:index], codes[1:])] + [(restart, 0)]
    lev += [(end + 1, code) for (_, end), code in zip(again, codes[1:])]
    finish = again[-1][1]
    trace = loop_trace(finish + 1000, lev=lev, code=((0, 32), (finish + 355, code)),
                       locked=((0, 0), (finish + 450, 1)), refok=((0, 1), (halt + 2, 0), (halt + 12, 1)),
                       hold=((0, 1), (finish + 360, 0)), searching=((0, 0), (finish + 300, 1), (finish + 340, 0)))
    return cosim.Run("disturbed", finish + 999, ref_stop=(halt, 10), loop=loop), trace


@pytest.mark.parametrize("index", [0, 1, 2, 3])
def test_count_ref_stop_judge_on_a_synthetic_calibration(index, monkeypatch):
    monkeypatch.setattr(bench, "LEVEL_ORDER", FOUR)
    monkeypatch.setattr(bench, "CAL_ORDER", "00 01 10 00")
    run, trace = disturbed_calibration(index)
    ok, note = bench.judge_count_ref_stop(index, run, trace, None)
    assert ok, note
    assert f"in count {index + 1}," in note and "code 35 at the pump's release" in note
    ok, note = bench.judge_count_ref_stop((index + 1) % 4, run, trace, None)
    assert not ok and f"not in count {(index + 1) % 4 + 1}" in note
    run, trace = disturbed_calibration(index, code=37)
    assert not bench.judge_count_ref_stop(index, run, trace, None)[0]
    run, trace = disturbed_calibration(index, restarted=False)
    ok, note = bench.judge_count_ref_stop(index, run, trace, None)
    assert not ok and ("whole order 00 01 10 00," in note or "never restarted" in note), note


def test_count_ref_stop_judge_wants_the_restart_at_once(monkeypatch):
    monkeypatch.setattr(bench, "LEVEL_ORDER", FOUR)
    monkeypatch.setattr(bench, "CAL_ORDER", "00 01 10 00")
    run, trace = disturbed_calibration(1, late=4)
    assert bench.judge_count_ref_stop(1, run, trace, None)[0]
    run, trace = disturbed_calibration(1, late=5)
    ok, note = bench.judge_count_ref_stop(1, run, trace, None)
    assert not ok and "vmid again 5 cycles later" in note


# Side-by-side runs

def test_worker_count_from_the_machine_or_the_override():
    assert bench.worker_count(35, {}) == min(35, os.cpu_count())
    assert bench.worker_count(35, {bench.WORKERS_VARIABLE: "3"}) == 3
    assert bench.worker_count(2, {bench.WORKERS_VARIABLE: "8"}) == 2
    for text in ("", "two", "0", "-1", "2.5"):
        with pytest.raises(bench.SimulationError):
            bench.worker_count(35, {bench.WORKERS_VARIABLE: text})


def fake_cases(cycles):
    return [bench.Case(f"case{index}", cosim.Run(f"case{index}", count), None) for index, count in enumerate(cycles)]


def test_pool_keeps_case_order_and_starts_the_longest_first(tmp_path):
    started = []
    lock = threading.Lock()

    def launch(case, folder, osdi, vvp):
        with lock:
            started.append(case.name)
        time.sleep(case.run.cycles / 20000)
        return bench.Outcome(case.run.cycles != 300, f"{case.run.cycles} cycles", False, case.run.cycles / 100,
                             f"log of {case.name}\n")

    found = fake_cases([100, 2000, 300, 1000])
    for workers in (1, 2, 4):
        started.clear()
        results = list(bench.run_cases(found, tmp_path, "v.osdi", "c.vvp", workers, launch))
        assert [case.name for case, _ in results] == ["case0", "case1", "case2", "case3"]
        assert [outcome.ok for _, outcome in results] == [True, True, False, True]
        assert [outcome.log for _, outcome in results] == [f"log of case{index}\n" for index in range(4)]
        assert started[0] == "case1"
    assert started == ["case1", "case3", "case2", "case0"]


def test_pool_fails_a_case_whose_worker_fails(tmp_path):
    def launch(case, folder, osdi, vvp):
        if case.name == "case1":
            raise RuntimeError("worker lost")
        if case.name == "case2":
            return None
        return bench.Outcome(True, "fine", False, 1.0)

    results = list(bench.run_cases(fake_cases([100, 200, 300, 400]), tmp_path, "v.osdi", "c.vvp", 2, launch))
    assert [outcome.ok for _, outcome in results] == [True, False, False, True]
    assert [outcome.broken for _, outcome in results] == [False, True, True, False]
    assert "worker lost" in results[1][1].detail and "returned nothing" in results[2][1].detail


WORKER = {
    "crash": "import sys; print('case case0: 10 reference cycles', file=sys.stderr); sys.exit(3)",
    "silent": "pass",
    "killed": "import os, signal; os.kill(os.getpid(), signal.SIGKILL)",
    "garbled": "import pathlib, sys; pathlib.Path(sys.argv[1], 'result.json').write_text('{\"ok\": tru')",
    "stranger": ("import json, pathlib, sys; pathlib.Path(sys.argv[1], 'result.json').write_text(json.dumps("
                 "{'name': 'other', 'ok': True, 'detail': 'x', 'broken': False, 'cpu': 1.0}))"),
    "failed_after_result": ("import json, pathlib, sys; pathlib.Path(sys.argv[1], 'result.json').write_text(json.dumps("
                            "{'name': 'case0', 'ok': True, 'detail': 'x', 'broken': False, 'cpu': 1.0})); sys.exit(1)"),
    "good": ("import json, pathlib, sys; print('case case0: 2.0 CPU-s', file=sys.stderr); "
             "pathlib.Path(sys.argv[1], 'result.json').write_text(json.dumps("
             "{'name': 'case0', 'ok': True, 'detail': 'fine', 'broken': False, 'cpu': 2.0}))"),
}


@pytest.mark.parametrize("kind", sorted(WORKER))
def test_worker_without_a_good_result_fails_its_case(kind, tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "worker_command",
                        lambda case, folder, osdi, vvp: [sys.executable, "-c", WORKER[kind], str(folder)])
    folder = tmp_path / "case0"
    folder.mkdir()
    # a result left by an earlier run must not count
    (folder / "result.json").write_text('{"name": "case0", "ok": true, "detail": "old", "broken": false, "cpu": 1}')
    outcome = bench.launch_case(fake_cases([10])[0], folder, "v.osdi", "c.vvp")
    if kind == "good":
        assert outcome.ok and not outcome.broken and outcome.cpu == 2.0 and "2.0 CPU-s" in outcome.log
    else:
        assert not outcome.ok and outcome.broken and outcome.detail.startswith("not judged")
    if kind == "crash":
        assert "exited with 3" in outcome.detail and "reference cycles" in outcome.log


def test_worker_refuses_an_unknown_case(tmp_path):
    with pytest.raises(bench.SimulationError):
        bench.worker_main(["--case", "no_such_case", str(tmp_path), "v.osdi", "c.vvp"])
    with pytest.raises(bench.SimulationError):
        bench.worker_main(["--case", "bypass"])
