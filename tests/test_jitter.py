"""Tests of the jitter bench's measurements and split."""

import csv
import math

import numpy as np
import pytest

from pigquad import jitter, measure, pll

noise = pll.load_model("noise")
loop_model = pll.load_model("loop")

FREQS = jitter.source_freqs()


def stand_in_oscillator_noise(levels):
    """What phasenoise.oscillator_noise returns: flicker-shaped S_phi at the given 1 MHz levels, by source."""
    return {name: (group, level * (1e6 / FREQS) ** 3) for name, (group, level) in levels.items()}


def test_source_freqs_span_the_band():
    assert FREQS[0] == pytest.approx(10e3)
    assert FREQS[-1] == pytest.approx(25e6)
    assert np.all(np.diff(FREQS) > 0)


def test_lock_from_two_points():
    vlock, kvco = pll.lock_from_points([0.7, 0.8], [790e6, 810e6], 800e6, [0.45, 0.9, 1.35])
    assert vlock == pytest.approx(0.75)
    assert kvco == pytest.approx(200e6)


def test_lock_refuses_a_band_that_tunes_down_or_misses_the_window():
    with pytest.raises(measure.MeasureError):
        pll.lock_from_points([0.7, 0.8], [810e6, 790e6], 800e6, [0.45, 0.9, 1.35])
    with pytest.raises(measure.MeasureError):
        pll.lock_from_points([0.7, 0.8], [600e6, 610e6], 800e6, [0.45, 0.9, 1.35])


def test_oscillator_sources_keep_name_group_and_spectrum():
    found = stand_in_oscillator_noise({"tune master": ("common bias", 1e-9), "ring devices": ("ring", 1e-10)})
    sources = jitter.oscillator_sources(noise, found, FREQS)
    assert [(source.name, source.group, source.kind) for source in sources] == [
        ("tune master", "common bias", "oscillator"), ("ring devices", "ring", "oscillator")]
    assert sources[1].density == pytest.approx(found["ring devices"][1])


@pytest.mark.parametrize("garbled", [
    {},
    None,
    {"ring devices": np.ones(len(FREQS))},
    {"ring devices": ("oscillator", np.ones(len(FREQS)))},
    {"ring devices": ("ring", np.ones(len(FREQS) - 1))},
    {"ring devices": ("ring", np.full(len(FREQS), np.nan))},
    {"ring devices": ("ring", -np.ones(len(FREQS)))},
])
def test_oscillator_sources_refuse_garbled_results(garbled):
    with pytest.raises(measure.MeasureError):
        jitter.oscillator_sources(noise, garbled, FREQS)


def test_vtoi_source_is_kvci_times_current_over_f():
    source = jitter.vtoi_source(noise, [1e4, 1e6, 3e7], [4e-12, 2e-12, 1e-12], 2e13)
    assert source.group == "common bias"
    assert source.density[1] == pytest.approx((2e13 * 2e-12 / 1e6) ** 2)


def pulses(up_width, dn_width, period=20e-9, vdd=1.8):
    time = np.linspace(0, 2.5 * period, 250001)
    phase = time % period
    up = np.where((time > period / 2) & (phase > 5e-9) & (phase < 5e-9 + up_width), vdd, 0.0)
    dn = np.where((time > period / 2) & (phase > 5e-9) & (phase < 5e-9 + dn_width), vdd, 0.0)
    return time, up, dn


def test_pulse_widths_and_the_wider_one_in_either_order():
    period = 20e-9
    widths = jitter.pulse_widths(*pulses(200e-12, 260e-12), 1.8, period)
    assert widths == pytest.approx([200e-12, 260e-12], abs=1e-12)
    assert jitter.conduction_share(widths, period) == pytest.approx(0.013, rel=1e-2)
    swapped = jitter.pulse_widths(*pulses(260e-12, 200e-12), 1.8, period)
    assert jitter.conduction_share(swapped, period) == pytest.approx(0.013, rel=1e-2)


def test_pulse_widths_refuse_missing_pulses():
    time, up, dn = pulses(200e-12, 200e-12)
    with pytest.raises(measure.MeasureError):
        jitter.pulse_widths(time, up, np.zeros_like(dn), 1.8, 20e-9)
    with pytest.raises(measure.MeasureError):
        jitter.conduction_share([0.0, 1e-10], 20e-9)


def test_edge_slews_tell_rise_from_fall():
    time = np.linspace(0, 4e-9, 40001)
    value = np.interp(time, [0, 1e-9, 1.9e-9, 2e-9, 3e-9, 3.9e-9], [0, 0, 1.8, 1.8, 1.8, 0])
    slews = jitter.edge_slews(time, value, 1.8)
    assert slews["rise"] == pytest.approx(2e9, rel=1e-3)
    assert slews["fall"] == pytest.approx(2e9, rel=1e-3)
    value = np.interp(time, [0, 1e-9, 1.45e-9, 2e-9, 3e-9, 3.9e-9], [0, 0, 1.8, 1.8, 1.8, 0])
    slews = jitter.edge_slews(time, value, 1.8)
    assert slews["rise"] == pytest.approx(4e9, rel=1e-3)
    assert slews["fall"] == pytest.approx(2e9, rel=1e-3)


def test_edge_slews_refuse_a_flat_wave():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(measure.MeasureError):
        jitter.edge_slews(time, np.full(101, 1.8), 1.8)


def test_trip_point_is_the_single_crossing():
    volts = np.linspace(0, 1.8, 1801)
    out = 1.8 / (1 + np.exp((volts - 0.8) / 0.02))
    assert jitter.trip_point(volts, out, 1.8) == pytest.approx(0.8, abs=1e-3)
    with pytest.raises(measure.MeasureError):
        jitter.trip_point(volts, 1.8 - out, 1.8)


NETLIST = """* test cells
.subckt inner vdd vss clk out
xa out clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xb out clk vss vss sky130_fd_pr__nfet_01v8
+ w=2 l=0.15
Cw_clk clk vss 2f $ estimated wire load
.ends inner
.subckt outer vdd vss a b
x1 vdd vss a b inner
xc b a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw_a a vss 0.5f
.ends outer
"""


def test_net_loads_follow_the_hierarchy():
    subcircuits = jitter.read_subcircuits(NETLIST)
    gates, caps = jitter.net_loads(subcircuits, "outer", "a")
    assert sorted(model for model, _ in gates) == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8",
                                                   "sky130_fd_pr__pfet_01v8"]
    assert ["w=2", "l=0.15"] in [params for _, params in gates]
    assert caps == pytest.approx(2.5e-15)


def test_net_loads_refuse_an_unknown_subcircuit_and_values():
    with pytest.raises(Exception):
        jitter.net_loads(jitter.read_subcircuits(NETLIST), "missing", "a")
    with pytest.raises(Exception):
        jitter.spice_value("2ff")
    assert jitter.spice_value("3.5p") == pytest.approx(3.5e-12)


def test_split_adds_sources_and_groups_as_rss():
    nominal = loop_model.Loop()
    grid = noise.band_grid(points=400)
    found = stand_in_oscillator_noise({"ring devices": ("ring", 1e-10), "tune master": ("common bias", 4e-10)})
    sources = jitter.oscillator_sources(noise, found, FREQS)
    sources.append(noise.Source("pq_lf resistor", "pump and filter resistor", "resistor",
                                np.array([1e3, 1e8]), np.full(2, noise.resistor_noise(10e3, 125))))
    budget, spectra = jitter.combine(noise, sources, nominal, grid)
    shares = budget.shares
    assert shares["tune master"] == pytest.approx(2 * shares["ring devices"], rel=1e-9)
    assert budget.total_ps() == pytest.approx(math.sqrt(sum(ps ** 2 for ps in shares.values())))
    lines = dict(line.split(" = ") for line in jitter.figure_lines(budget))
    assert float(lines["rj_ps"]) == pytest.approx(budget.total_ps(), rel=1e-5)
    assert float(lines["share_common_bias_ps"]) == pytest.approx(shares["tune master"], rel=1e-5)
    assert float(lines["share_detector_divider_reference_ps"]) == 0.0
    assert float(lines["src_pq_lf_resistor_ps"]) == pytest.approx(shares["pq_lf resistor"], rel=1e-5)

    # the shares hold the loop's shaping: open loop the same ring source is larger
    group, before, after = spectra["ring devices"]
    assert group == "ring"
    assert noise.rms_jitter_ps(grid, before, jitter.F_OUT) > shares["ring devices"]
    assert after[0] < 1e-6 * before[0]
    assert after[-1] == pytest.approx(before[-1], rel=0.05)


def test_split_refuses_names_that_clash_as_figures():
    nominal = loop_model.Loop()
    grid = noise.band_grid(points=100)
    found = stand_in_oscillator_noise({"ring devices": ("ring", 1e-10), "ring-devices": ("ring", 1e-10)})
    with pytest.raises(measure.MeasureError):
        jitter.combine(noise, jitter.oscillator_sources(noise, found, FREQS), nominal, grid)
    with pytest.raises(measure.MeasureError):
        jitter.figure_name("!!")


def test_spectra_file_holds_every_source_and_the_total(tmp_path):
    nominal = loop_model.Loop()
    grid = noise.band_grid(points=20)
    found = stand_in_oscillator_noise({"ring devices": ("ring", 1e-10), "tune master": ("common bias", 1e-9)})
    _, spectra = jitter.combine(noise, jitter.oscillator_sources(noise, found, FREQS), nominal, grid)
    path = tmp_path / "spectra.csv"
    jitter.write_spectra(path, grid, spectra)
    with open(path) as table:
        rows = list(csv.DictReader(table))
    assert {row["source"] for row in rows} == {"ring devices", "tune master", "total"}
    at = {row["source"]: float(row["l_loop_dbc_hz"]) for row in rows if float(row["f_hz"]) == pytest.approx(grid[5])}
    total = 10 * math.log10(10 ** (at["ring devices"] / 10) + 10 ** (at["tune master"] / 10))
    assert at["total"] == pytest.approx(total, abs=0.01)
    # L(f) is half of S_phi
    open_loop = [float(row["l_source_dbc_hz"]) for row in rows if row["source"] == "ring devices"]
    assert open_loop[0] == pytest.approx(10 * math.log10(1e-10 * (1e6 / grid[0]) ** 3 / 2), abs=0.05)


def test_spectra_file_reads_back_with_the_total_last(tmp_path):
    nominal = loop_model.Loop()
    grid = noise.band_grid(points=12)
    found = stand_in_oscillator_noise({"ring devices": ("ring", 1e-10)})
    sources = jitter.oscillator_sources(noise, found, FREQS)
    sources.append(noise.Source("pq_div output stage", "detector, divider and reference buffer", "reference",
                                np.array([1e3, 1e8]), np.full(2, 1e-14)))
    _, spectra = jitter.combine(noise, sources, nominal, grid)
    path = tmp_path / "spectra.csv"
    jitter.write_spectra(path, grid, spectra)
    back = jitter.read_spectra(path)
    assert list(back) == ["ring devices", "pq_div output stage", "total"]
    freqs, levels = back["ring devices"]
    assert freqs == pytest.approx(list(grid), rel=1e-5)
    assert levels[-1] == pytest.approx(10 * math.log10(spectra["ring devices"][2][-1] / 2), abs=1e-3)


@pytest.mark.parametrize("text", [
    "",
    "source,f_hz\nring,1e4\n",
    "source,group,f_hz,l_source_dbc_hz,l_loop_dbc_hz\nring,ring,1e4,-80,-90\n",
    "source,group,f_hz,l_source_dbc_hz,l_loop_dbc_hz\nring,ring,1e4,-80,x\ntotal,total,1e4,,-90\n",
])
def test_spectra_file_refuses_garbled_text(tmp_path, text):
    path = tmp_path / "spectra.csv"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        jitter.read_spectra(path)


def test_device_listing_puts_the_largest_first_in_either_order():
    loop = loop_model.Loop(icp=74e-6, r=10.7e3, c1=67e-12, c2=1.7e-12, kvco=160e6, n=16, f_ref=50e6,
                           pole_hz=20e6, delay=475e-12)
    grid = noise.band_grid()
    small = ("tail legs and trim units", 1e-10 * (1e6 / FREQS) ** 3, "small")
    large = ("static master and line", 4e-10 * (1e6 / FREQS) ** 3, "large")
    for devices in ({"a": small, "b": large}, {"b": large, "a": small}):
        listing = jitter.device_listing(noise, devices, FREQS, loop, grid)
        assert [row[0] for row in listing] == ["b", "a"]
        assert listing[0][2] == pytest.approx(2 * listing[1][2], rel=1e-9)
        assert listing[0][3] == "large"
    with pytest.raises(measure.MeasureError):
        jitter.device_listing(noise, {}, FREQS, loop, grid)
    with pytest.raises((KeyError, ValueError)):
        jitter.device_listing(noise, {"a": ("no such source", small[1], "")}, FREQS, loop, grid)


SS_LOOP = dict(icp=58.8e-6, r=10.75e3, c1=67.4e-12, c2=1.71e-12, kvco=206.2e6, n=16, f_ref=50e6,
               pole_hz=44.6e6, delay=479e-12)


def bench_source_names():
    """Every source name that the bench's run puts in its budget."""
    return (list(jitter.phasenoise.SOURCE_GROUPS) + [jitter.VTOI_SOURCE, jitter.PUMP_SOURCE, jitter.RESISTOR_SOURCE]
            + list(jitter.EDGE_STAGES))


def budget_of(names, ps=1.0):
    budget = noise.Budget()
    for name in names:
        group = jitter.phasenoise.SOURCE_GROUPS.get(name, "common bias")
        if name in (jitter.PUMP_SOURCE, jitter.RESISTOR_SOURCE):
            group = "pump and filter resistor"
        elif name in jitter.EDGE_STAGES:
            group = "detector, divider and reference buffer"
        budget.add(name, group, ps)
    return budget


def test_pump_for_bandwidth_changes_icp_alone():
    loop = loop_model.Loop(**SS_LOOP)
    assert loop_model.bandwidth_hz(loop) == pytest.approx(1.98e6, rel=0.01)
    scaled = jitter.pump_for_bandwidth(loop_model, loop)
    assert loop_model.bandwidth_hz(scaled) == pytest.approx(2.55e6, rel=1e-4)
    assert scaled.icp > loop.icp
    assert dict(vars(scaled), icp=loop.icp) == vars(loop)


def test_pump_for_bandwidth_finds_a_lower_target_too():
    loop = loop_model.Loop(**SS_LOOP)
    scaled = jitter.pump_for_bandwidth(loop_model, loop, target=1.5e6)
    assert scaled.icp < loop.icp
    assert loop_model.bandwidth_hz(scaled) == pytest.approx(1.5e6, rel=1e-4)


def test_pump_for_bandwidth_refuses_a_target_out_of_reach():
    with pytest.raises(measure.MeasureError):
        jitter.pump_for_bandwidth(loop_model, loop_model.Loop(**SS_LOOP), target=80e6)


def test_scaled_pump_sources_scale_the_pump_alone():
    pump = noise.Source(jitter.PUMP_SOURCE, "pump and filter resistor", "pump", np.array([1e3, 1e8]), np.full(2, 4e-24))
    resistor = noise.Source(jitter.RESISTOR_SOURCE, "pump and filter resistor", "resistor", np.array([1e3, 1e8]),
                            np.full(2, 1e-16))
    scaled = jitter.scaled_pump_sources(noise, [pump, resistor], 1.25)
    assert [source.name for source in scaled] == [jitter.PUMP_SOURCE, jitter.RESISTOR_SOURCE]
    assert scaled[0].density == pytest.approx(1.25 * pump.density)
    assert scaled[1] is resistor
    assert pump.density == pytest.approx(np.full(2, 4e-24))
    with pytest.raises(measure.MeasureError):
        jitter.scaled_pump_sources(noise, [resistor], 1.25)
    with pytest.raises(measure.MeasureError):
        jitter.scaled_pump_sources(noise, [pump], -1.0)


def test_plan_shares_hold_every_bench_source_once():
    placed = [name for _, names in jitter.PLAN_SHARES.values() for name in names]
    assert sorted(placed) == sorted(bench_source_names())
    assert len(set(placed)) == len(placed)
    assert set(jitter.PLAN_FIGURES) == set(jitter.PLAN_SHARES)
    total = math.sqrt(sum(ps ** 2 for ps, _ in jitter.PLAN_SHARES.values()))
    assert round(total, 1) == jitter.PLAN_TOTAL_PS


def test_plan_split_adds_each_share_as_rss():
    budget = budget_of(bench_source_names(), ps=2.0)
    split = jitter.plan_split(budget)
    assert split["ring"] == pytest.approx((10.0, 2.0 * math.sqrt(2)))
    assert split["replica amplifier, static line and swing reference"] == pytest.approx((2.3, 2.0 * math.sqrt(3)))
    assert split["pq_vtoi"] == pytest.approx((3.3, 2.0))
    assert math.sqrt(sum(ps ** 2 for _, ps in split.values())) == pytest.approx(budget.total_ps())


@pytest.mark.parametrize("dropped", bench_source_names())
def test_plan_split_fails_on_a_missing_source(dropped):
    with pytest.raises(measure.MeasureError, match="not measured"):
        jitter.plan_split(budget_of([name for name in bench_source_names() if name != dropped]))


def test_plan_split_fails_on_a_source_in_no_share():
    with pytest.raises(measure.MeasureError, match="in no share"):
        jitter.plan_split(budget_of(bench_source_names() + ["pq_hold"]))


def test_plan_lines_and_table_at_both_bandwidths():
    today, plan = budget_of(bench_source_names(), 2.0), budget_of(bench_source_names(), 1.0)
    lines = dict(line.split(" = ") for line in jitter.plan_lines([("", today), ("_2p55", plan)]))
    assert float(lines["plan_ring_ps"]) == 10.0
    assert float(lines["plan_total_ps"]) == 11.7
    assert float(lines["rj_ring_ps"]) == pytest.approx(2 * math.sqrt(2), rel=1e-5)
    assert float(lines["rj_ring_2p55_ps"]) == pytest.approx(math.sqrt(2), rel=1e-5)
    assert len(lines) == 1 + 3 * len(jitter.PLAN_SHARES)
    table = jitter.plan_table([("1.98 MHz", today), ("2.55 MHz", plan)]).splitlines()
    assert len(table) == len(jitter.PLAN_SHARES) + 2
    assert table[-1].split()[:2] == ["total", "11.7"]


def test_figure_lines_take_a_suffix_before_the_unit():
    lines = dict(line.split(" = ") for line in jitter.figure_lines(budget_of(bench_source_names()), "_2p55"))
    assert {"rj_2p55_ps", "share_ring_2p55_ps", "src_pq_cp_2p55_ps"} <= set(lines)
    assert all(name.endswith("_2p55_ps") for name in lines)
