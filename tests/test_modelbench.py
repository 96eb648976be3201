"""Tests of the model bench's block figures."""

import math

import numpy as np
import pytest

from pigquad import blocks, bwcal, cosim, measure, modelbench

R, C1, C2 = 9e3, 60e-12, 1.5e-12


def admittance(f, r=R, c1=C1, c2=C2):
    w = 2 * math.pi * f
    return 1j * w * c2 + 1j * w * c1 / (1 + 1j * w * r * c1)


def test_filter_known_answer():
    found = blocks.filter_from_admittance(admittance(10e9), 10e9, admittance(1e6), 1e6)
    assert found == pytest.approx((R, C1, C2), rel=1e-3)


def test_filter_tells_c1_from_c2():
    found = blocks.filter_from_admittance(admittance(10e9, c1=C2 * 40, c2=C1 / 40), 10e9,
                                          admittance(1e6, c1=C2 * 40, c2=C1 / 40), 1e6)
    assert found[1] == pytest.approx(C2 * 40, rel=1e-3)
    assert found[2] == pytest.approx(C1 / 40, rel=1e-3)


def test_filter_rejects_a_negative_fit():
    with pytest.raises(measure.MeasureError):
        blocks.filter_from_admittance(-admittance(10e9), 10e9, admittance(1e6), 1e6)


def pump_waveform(delay, period=20e-9, peak=90e-6, rise=100e-12):
    time = np.linspace(0, 2 * period, 40001)
    ref = np.where((time % period) < period / 2, 1.8, 0.0)
    ref[time < 1e-9] = 0.0
    start = period + delay
    pump = peak * np.clip((time - start) / rise + 0.5, 0, 1) * (time < start + 3e-9)
    return time, ref, pump


@pytest.mark.parametrize("delay", [150e-12, 400e-12])
def test_pump_delay_known_answer(delay):
    time, ref, pump = pump_waveform(delay)
    assert blocks.delay_to_half(time, ref, pump, 1.8, 20e-9) == pytest.approx(delay, abs=3e-12)


def test_pump_delay_fails_without_current():
    time, ref, pump = pump_waveform(150e-12)
    with pytest.raises(measure.MeasureError):
        blocks.delay_to_half(time, ref, -pump, 1.8, 20e-9)


def test_band_law_through_a_power_law():
    currents = [30e-6, 40e-6, 50e-6]
    law = modelbench.BandLaw(currents, [800e6 * (i / 40e-6) ** 0.9 for i in currents])
    assert law.frequency(45e-6) == pytest.approx(800e6 * (45 / 40) ** 0.9, rel=1e-9)
    assert law.log_slope(45e-6) == pytest.approx(0.9, rel=1e-9)


def test_band_law_rejects_unordered_currents():
    with pytest.raises(measure.MeasureError):
        modelbench.BandLaw([40e-6, 30e-6, 50e-6], [1e9, 0.9e9, 1.1e9])


def test_band_law_through_two_points():
    currents = [30e-6, 50e-6]
    law = modelbench.BandLaw(currents, [800e6 * (i / 40e-6) ** 1.05 for i in currents])
    assert law.frequency(40e-6) == pytest.approx(800e6, rel=1e-9)
    assert law.log_slope(35e-6) == pytest.approx(1.05, rel=1e-9)


def test_icp_pins_follow_the_code():
    assert blocks.icp_pins(32) == "0 0 0 0 0 vdd"
    assert blocks.icp_pins(1) == "vdd 0 0 0 0 0"
    assert blocks.icp_pins(63) == " ".join(["vdd"] * 6)
    with pytest.raises(ValueError):
        blocks.icp_pins(64)


@pytest.mark.parametrize("step", [0.2, -0.25])
def test_level_settling_known_answer(step):
    tau, start, wait = 80e-9, 200e-9, 640e-9
    time = np.linspace(0, 2.2e-6, 22001)
    level = 0.9 + step
    c1 = np.where(time < start, 0.9, level - step * np.exp(-(time - start) / tau))
    found_level, found_tau, error = blocks.level_settling(time, c1, start, wait)
    assert found_level == pytest.approx(level, abs=1e-6)
    assert found_tau == pytest.approx(tau, rel=0.01)
    assert error == pytest.approx(-step * math.exp(-wait / tau), abs=1e-6)


def test_level_settling_tells_slow_from_fast():
    time = np.linspace(0, 2.2e-6, 22001)
    taus = []
    for tau in (40e-9, 120e-9):
        c1 = np.where(time < 200e-9, 0.9, 1.1 - 0.2 * np.exp(-(time - 200e-9) / tau))
        taus.append(blocks.level_settling(time, c1, 200e-9, 640e-9)[1])
    assert taus[1] / taus[0] == pytest.approx(3.0, rel=0.02)


def test_level_settling_fails_without_a_step_or_a_long_enough_run():
    time = np.linspace(0, 2.2e-6, 22001)
    with pytest.raises(measure.MeasureError):
        blocks.level_settling(time, np.full_like(time, 0.9), 200e-9, 640e-9)
    short = time[time < 0.8e-6]
    with pytest.raises(measure.MeasureError):
        blocks.level_settling(short, 0.9 + 0.2 * (short > 200e-9), 200e-9, 640e-9)


def quadratic_table(a=0.18, c=-0.03, f_mid=650e6, centre=0.9, volts=(0.45, 0.65, 0.9, 1.1, 1.35)):
    freqs = [f_mid * math.exp(a * (v - centre) + c * (v - centre) ** 2) for v in volts]
    return cosim.TuningTable(volts, freqs)


def test_table_is_exact_on_a_quadratic_law():
    table = quadratic_table()
    for vctrl in (0.45, 0.5, 0.77, 0.9, 1.2, 1.35):
        offset = vctrl - 0.9
        assert table.frequency(vctrl) == pytest.approx(650e6 * math.exp(0.18 * offset - 0.03 * offset ** 2), rel=1e-12)
        assert table.slope(vctrl) == pytest.approx(0.18 - 0.06 * (vctrl - 0.9), rel=1e-12)


def curved_table():
    volts = (0.45, 0.7, 0.9, 1.05, 1.35)
    freqs = [600e6 * math.exp(0.3 * v - 0.2 * v ** 2 + 0.08 * v ** 3) for v in volts]
    return volts, freqs, cosim.TuningTable(volts, freqs)


def test_table_passes_through_its_points():
    volts, freqs, table = curved_table()
    for volt, freq, slope in zip(volts, freqs, table.slopes):
        assert table.frequency(volt) == pytest.approx(freq, rel=1e-12)
        assert table.slope(volt) == pytest.approx(slope, rel=1e-12)


def test_table_slope_is_continuous_and_follows_the_law():
    volts, _, table = curved_table()
    for volt in volts:
        below, above = table.slope(volt - 1e-9), table.slope(volt + 1e-9)
        assert above == pytest.approx(below, rel=1e-6)
        step = 1e-6
        numeric = (math.log(table.frequency(volt + step)) - math.log(table.frequency(volt - step))) / (2 * step)
        assert numeric == pytest.approx(table.slope(volt), rel=1e-5)
    for volt in (0.5, 0.8, 1.2):
        exact = 0.3 - 0.4 * volt + 0.24 * volt ** 2
        assert table.slope(volt) == pytest.approx(exact, rel=0.04)


def test_table_goes_on_straight_past_its_ends():
    _, _, table = curved_table()
    assert table.slope(0.3) == pytest.approx(table.slope(0.45), rel=1e-12)
    assert math.log(table.frequency(1.5) / table.frequency(1.35)) == pytest.approx(0.15 * table.slope(1.35), rel=1e-12)


@pytest.mark.parametrize("target", [0.5, 0.9, 1.3])
def test_table_lock_point(target):
    _, _, table = curved_table()
    assert table.lock(table.frequency(target), (0.45, 1.35)) == pytest.approx(target, abs=1e-9)
    assert table.lock(table.frequency(1.4), (0.45, 1.35)) is None
    assert table.lock(table.frequency(0.4), (0.45, 1.35)) is None


@pytest.mark.parametrize("volts, freqs", [
    ((0.45, 0.65, 0.9, 1.1), (600e6, 620e6, 650e6, 670e6)),
    ((0.45, 0.65, 0.9, 1.1, 1.35), (600e6, 620e6, 650e6, 640e6, 700e6)),
    ((0.45, 0.9, 0.65, 1.1, 1.35), (600e6, 620e6, 650e6, 670e6, 700e6)),
    ((0.45, 0.65, 0.9, 1.1, 1.35), (600e6, 620e6, -650e6, 670e6, 700e6)),
    ((0.45, 0.65, 0.9, 1.1, 1.35), (600e6, 620e6, float("nan"), 670e6, 700e6)),
    ((0.45, 0.65, 0.9, 1.1, 1.35), (600e6, 620e6, 650e6, 670e6)),
    ((), ()),
])
def test_table_refuses_short_unordered_or_garbled_points(volts, freqs):
    with pytest.raises(measure.MeasureError):
        cosim.TuningTable(volts, freqs)


def table_model(residue=()):
    volts = (0.45, 0.65, 0.9, 1.1, 1.35)
    tables = tuple(quadratic_table(f_mid=400e6 * 1.125 ** band, volts=volts) for band in range(8))
    return cosim.LoopModel(tables=tables, residue=residue, dh=0.2, dl=0.25)


def test_loop_model_takes_tables():
    model = table_model()
    assert model.laws[3] == (pytest.approx(400e6 * 1.125 ** 3, rel=1e-12), 0.0, 0.0)
    assert model.frequency(3, 0.2) == pytest.approx(model.tables[3].frequency(1.1), rel=1e-12)
    with pytest.raises(ValueError):
        cosim.LoopModel(tables=model.tables[:7])
    other = cosim.TuningTable((0.4, 0.65, 0.9, 1.1, 1.35), [1e9, 1.1e9, 1.2e9, 1.3e9, 1.4e9])
    with pytest.raises(ValueError):
        cosim.LoopModel(tables=model.tables[:7] + (other,))


def test_card_carries_the_tables_and_residue():
    model = table_model(residue=((0.01, 20e-6), (-0.004, 5e-6)))
    card = cosim.oscillator_card(model).replace("\n+", " ").split()
    values = {name: float(value) for name, value in (word.split("=") for word in card)}
    assert values["x0"] == pytest.approx(-0.45) and values["x4"] == pytest.approx(0.45)
    for band, table in enumerate(model.tables):
        assert values[f"f{band}"] == pytest.approx(table.frequency(0.9), rel=1e-8)
        assert values[f"a{band}"] == 0.0 and values[f"c{band}"] == 0.0
        assert values[f"g{band}_2"] == pytest.approx(0.0, abs=1e-12)
        assert values[f"g{band}_4"] == pytest.approx(math.log(table.frequency(1.35) / table.frequency(0.9)), rel=1e-8)
        assert values[f"s{band}_1"] == pytest.approx(table.slope(0.65), rel=1e-8)
    assert (values["residue1"], values["residue_tau1"], values["residue2"], values["residue_tau2"]) == \
        pytest.approx((0.01, 20e-6, -0.004, 5e-6))
    source = (cosim.ROOT / "model" / "pq_vco.va").read_text()
    for name in values:
        assert f"{name} = " in source


def test_residue_terms_and_their_mean():
    model = table_model(residue=((0.01, 20e-6), (-0.004, 5e-6)))
    assert model.residue_at(10e-6) == pytest.approx(0.01 * math.exp(-0.5) - 0.004 * math.exp(-2), rel=1e-12)
    moments = np.linspace(30e-6, 70e-6, 400001)
    numeric = np.mean([model.residue_at(moment) for moment in moments[::1000]])
    assert model.residue_mean(30e-6, 70e-6) == pytest.approx(numeric, rel=2e-3)
    assert table_model().residue_mean(30e-6, 70e-6) == 0.0
    with pytest.raises(ValueError):
        table_model(residue=((0.01, 0.0),))


def test_count_windows_follow_the_level_order():
    model = table_model()
    windows = modelbench.count_windows(model, 13)
    assert [level for level, _, _ in windows] == list(modelbench.level_order())
    first_wait = cosim.CONTROLLER.get("CAL_FIRST_WAIT", cosim.CONTROLLER["CAL_WAIT"])
    fb8 = 8 * 13 / model.frequency(4, 0.0)
    assert windows[0][1] == pytest.approx(cosim.ref_edge(cosim.RESET_CYCLES + cosim.CONTROLLER["BIAS_CYCLES"])
                                          + first_wait * cosim.PERIOD + fb8, rel=1e-12)
    high = next(window for window in windows if window[0] == "high")
    assert high[2] - high[1] == pytest.approx(256 * 8 * 13 / model.frequency(4, 0.2), rel=1e-12)
    assert all(second[1] > first[2] for first, second in zip(windows, windows[1:]))


def test_calibration_law_sees_the_residue():
    settled = modelbench.calibration_law(table_model(), 13)
    assert settled.u_high == bwcal.Law(*[int(2 * 256 * 8 * 13 * 50e6 / table_model().frequency(4, offset))
                                         for offset in [{"mid": 0.0, "high": 0.2, "low": -0.25}[level]
                                                        for level in modelbench.level_order()]]).u_high
    fast = modelbench.calibration_law(table_model(residue=((0.01, 200e-6),)), 13)
    assert fast.b != settled.b


def test_slope_error_on_a_quadratic_band_four():
    model = table_model()
    law = modelbench.calibration_law(model, 13)
    vlock = model.tables[4].lock(13 * 50e6, (0.45, 1.35))
    assert abs(modelbench.slope_error(law, model, 4, 13, vlock)) < 1.0
    steeper = tuple(quadratic_table(a=0.2, f_mid=400e6 * 1.125 ** band) for band in range(8))
    other = cosim.LoopModel(tables=steeper, dh=0.2, dl=0.25)
    vlock = other.tables[4].lock(13 * 50e6, (0.45, 1.35))
    error = modelbench.slope_error(law, other, 4, 13, vlock)
    assert error == pytest.approx(100 * (model.tables[4].slope(vlock) / other.tables[4].slope(vlock) - 1), abs=1.0)
    assert error < -8


TAUS = {"stat": 20e-6, "ref": 6e-6, "timer": 2e-6}
RELEASE = 1.0e-6
LINES = {"stat": (0.8e-3, -0.5e-3), "ref": (9e-3, -8.5e-3)}     # volts with their own and the timer's decay
WEIGHTS = {"stat": 6.0, "ref": 1.0}                            # relative frequency a volt


def start_waveforms(stop=4e-6, wobble=0.0, release=RELEASE):
    time = np.arange(0, stop, 0.1e-9)
    after = np.clip(time - release, 0, None)
    lines = {name: own * np.exp(-after / TAUS[name]) + timer * np.exp(-after / TAUS["timer"])
             for name, (own, timer) in LINES.items()}
    freq = 100e6 * (1 + sum(WEIGHTS[name] * lines[name] for name in lines) + wobble * np.sin(time / 0.3e-6))
    phase = 2 * np.pi * np.concatenate([[0], np.cumsum(0.5 * (freq[1:] + freq[:-1]) * np.diff(time))])
    bypass = np.where(time < release, 1.8, 0.0)
    return time, np.sin(phase), -np.sin(phase), bypass, lines


def test_residue_known_answer():
    terms, found = modelbench.residue_terms(*start_waveforms(), TAUS, 1.8)
    released = RELEASE - TAUS["timer"] * math.log(1 - modelbench.RESIDUE_TIMER_START)
    assert found["residue_release_us"] == pytest.approx(released * 1e6, rel=1e-3)
    expected = {TAUS["stat"]: WEIGHTS["stat"] * LINES["stat"][0], TAUS["ref"]: WEIGHTS["ref"] * LINES["ref"][0],
                TAUS["timer"]: sum(WEIGHTS[name] * LINES[name][1] for name in LINES)}
    assert sorted(tau for _, tau in terms) == sorted(expected)
    for error, tau in terms:
        assert error * math.exp(-released / tau) == pytest.approx(expected[tau], rel=0.02, abs=2e-5)


def test_residue_fails_without_a_release_or_enough_windows():
    time, ip, inn, bypass, lines = start_waveforms()
    with pytest.raises(measure.MeasureError):
        modelbench.residue_terms(time, ip, inn, np.full_like(time, 1.8), lines, TAUS, 1.8)
    short = start_waveforms(stop=RELEASE + 0.8e-6)
    with pytest.raises(measure.MeasureError):
        modelbench.residue_terms(*short, TAUS, 1.8)


def test_residue_fails_on_a_frequency_that_the_lines_do_not_explain():
    with pytest.raises(measure.MeasureError):
        modelbench.residue_terms(*start_waveforms(wobble=2e-3), TAUS, 1.8)


def test_table_points_hold_the_levels_inside_the_window():
    levels = {"low": 0.65, "mid": 0.9, "high": 1.1}
    assert modelbench.table_points(1.8, levels) == pytest.approx([0.45, 0.65, 0.9, 1.1, 1.35])
    with pytest.raises(measure.MeasureError):
        modelbench.table_points(1.8, {"low": 0.4, "mid": 0.9, "high": 1.1})
    with pytest.raises(measure.MeasureError):
        modelbench.table_points(1.8, {"low": 0.65, "mid": 0.9, "high": 1.4})


def test_count_windows_take_a_six_count_order_and_a_first_wait(monkeypatch):
    order = ("mid", "high", "low", "low", "high", "mid")
    monkeypatch.setattr(bwcal, "LEVEL_ORDER", order, raising=False)
    monkeypatch.setitem(cosim.CONTROLLER, "CAL_FIRST_WAIT", 2048)
    model = table_model()
    windows = modelbench.count_windows(model, 13)
    assert tuple(level for level, _, _ in windows) == order
    fb8 = 8 * 13 / model.frequency(4, 0.0)
    assert windows[0][1] == pytest.approx(cosim.ref_edge(cosim.RESET_CYCLES + cosim.CONTROLLER["BIAS_CYCLES"])
                                          + 2048 * cosim.PERIOD + fb8, rel=1e-12)
    low = 8 * 13 / model.frequency(4, -0.25)
    assert windows[3][1] - windows[2][2] == pytest.approx(cosim.CONTROLLER["CAL_WAIT"] * cosim.PERIOD + low, rel=1e-9)
    assert modelbench.calibration_cycles(model) > 1.1 * windows[-1][2] / cosim.PERIOD - 1
