"""Tests of the I/Q bench's phase, trim-line and detector measurements."""

import pathlib

import numpy as np
import pytest

from pigquad import measure, quadrature
from pigquad.measure import MeasureError

F = 800e6
VDD = 1.8
CASES = pathlib.Path(__file__).parent / "cases"


def square(time, delay, rise=40e-12):
    """Rail-to-rail 50 % square wave at F with finite edges, rising through VDD / 2 at delay."""
    period = 1.0 / F
    phase = ((time - delay) / period + 0.25) % 1.0 - 0.25
    up = np.clip(phase * period / rise + 0.5, 0.0, 1.0)
    down = np.clip((phase - 0.5) * period / rise + 0.5, 0.0, 1.0)
    return VDD * (up - down)


def four_phases(error_q, error_qb):
    """I, Ib, Q and Qb, with Q lagging I by 90 + error_q deg and Qb lagging Ib by 90 + error_qb deg."""
    time = np.arange(0.0, 20e-9, 2e-12)
    period = 1.0 / F
    start = 0.3e-9
    vectors = {
        "i": square(time, start),
        "ib": square(time, start + period / 2),
        "q": square(time, start + period * (90 + error_q) / 360),
        "qb": square(time, start + period / 2 + period * (90 + error_qb) / 360),
    }
    return time, vectors


def test_known_phase_offsets():
    time, vectors = four_phases(2.5, -1.0)
    errors, frequency = quadrature.quadrature_errors(time, vectors, VDD / 2, 5e-9, 6)
    assert frequency == pytest.approx(F, rel=1e-4)
    assert errors["qi"] == pytest.approx(2.5, abs=0.02)
    assert errors["qbib"] == pytest.approx(-1.0, abs=0.02)


def test_swapped_pins_change_the_sign():
    time, vectors = four_phases(2.5, 2.5)
    swapped = {"i": vectors["i"], "ib": vectors["ib"], "q": vectors["qb"], "qb": vectors["q"]}
    with pytest.raises(MeasureError):
        quadrature.quadrature_errors(time, swapped, VDD / 2, 5e-9, 6)
    early = {"i": vectors["q"], "ib": vectors["qb"], "q": vectors["i"], "qb": vectors["ib"]}
    with pytest.raises(MeasureError):
        quadrature.quadrature_errors(time, early, VDD / 2, 5e-9, 6)


@pytest.mark.parametrize("error_q, error_qb, worst, size", [(0.4, -1.2, "qbib", 1.2), (-1.2, 0.4, "qi", 1.2)])
def test_worst_pair_in_both_orders(error_q, error_qb, worst, size):
    time, vectors = four_phases(error_q, error_qb)
    errors, _ = quadrature.quadrature_errors(time, vectors, VDD / 2, 5e-9, 6)
    name, value = quadrature.worst_error(errors)
    assert name == worst
    assert value == pytest.approx(size, abs=0.02)
    assert quadrature.mean_error(errors) == pytest.approx((error_q + error_qb) / 2, abs=0.02)


def test_missing_waveform_is_refused():
    time, vectors = four_phases(0.0, 0.0)
    del vectors["qb"]
    with pytest.raises(MeasureError):
        quadrature.quadrature_errors(time, vectors, VDD / 2, 5e-9, 6)


def test_stopped_pin_is_refused():
    time, vectors = four_phases(0.0, 0.0)
    vectors["q"] = np.full_like(time, VDD)
    with pytest.raises(MeasureError):
        quadrature.quadrature_errors(time, vectors, VDD / 2, 5e-9, 6)


def test_too_short_a_run_is_refused():
    time, vectors = four_phases(0.0, 0.0)
    with pytest.raises(MeasureError):
        quadrature.quadrature_errors(time, vectors, VDD / 2, 15e-9, 6)


def test_garbled_waveform_file_is_refused():
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / "wrdata_garbled.txt", list(quadrature.PINS))


def test_trim_line_known_answer():
    codes = [16, 8, 24]
    errors = [0.5 - 0.3 * (code - 16) for code in codes]
    step, at_mid = quadrature.trim_line(codes, errors)
    assert step == pytest.approx(-0.3)
    assert at_mid == pytest.approx(0.5)
    assert quadrature.trim_line(codes[::-1], errors[::-1]) == pytest.approx((step, at_mid))


@pytest.mark.parametrize("codes, errors", [([16, 16], [0.1, 0.2]), ([16, 8], [0.1, float("nan")]), ([16], [0.1])])
def test_trim_line_refuses_bad_input(codes, errors):
    with pytest.raises(MeasureError):
        quadrature.trim_line(codes, errors)


def ramp_samples(gain, offset, threshold, rising=True):
    errors = np.linspace(-3.3, 3.3, 23)
    if not rising:
        errors = errors[::-1]
    differences = gain * errors + offset
    return errors, differences, (differences > threshold).astype(int)


@pytest.mark.parametrize("gain, rising", [(0.025, True), (-0.025, False), (0.025, False)])
def test_detector_fit_known_answer(gain, rising):
    fit = quadrature.detector_fit(*ramp_samples(gain, 0.006, 0.009, rising))
    assert fit["gain"] == pytest.approx(gain)
    assert fit["offset"] == pytest.approx(0.006)
    assert fit["trip"] == pytest.approx((0.009 - 0.006) / gain, abs=0.15)
    assert fit["threshold"] == pytest.approx(0.009, abs=0.15 * abs(gain))


def test_detector_fit_refuses_no_trip_and_two_trips():
    errors, differences, decisions = ramp_samples(0.025, 0.006, 0.2)
    with pytest.raises(MeasureError):
        quadrature.detector_fit(errors, differences, decisions)
    errors, differences, decisions = ramp_samples(0.025, 0.006, 0.009)
    decisions[-1] = 0
    with pytest.raises(MeasureError):
        quadrature.detector_fit(errors, differences, decisions)


def test_detector_fit_refuses_garbled_samples():
    errors, differences, decisions = ramp_samples(0.025, 0.006, 0.009)
    errors[5] = errors[2]
    with pytest.raises(MeasureError):
        quadrature.detector_fit(errors, differences, decisions)
    errors, differences, decisions = ramp_samples(0.025, 0.006, 0.009)
    with pytest.raises(MeasureError):
        quadrature.detector_fit(errors[:-1], differences, decisions)
    decisions = decisions.copy()
    decisions[0] = 2
    with pytest.raises(MeasureError):
        quadrature.detector_fit(errors, differences, decisions)


@pytest.mark.parametrize("step", [-0.3, 0.28])
@pytest.mark.parametrize("gains", [(0.025, -0.024), (-0.025, 0.026)])
def test_model_decides_as_the_detector(step, gains):
    """The model's raise decisions, after the fit, match the circuit's in both chop states."""
    threshold = 0.011
    offsets = (0.006, -0.008)
    fits = [{"gain": gain, "offset": offset, "trip": (threshold - offset) / gain}
            for gain, offset in zip(gains, offsets)]
    model = quadrature.model_detector(fits[0], fits[1], step)
    assert model["lsb"] == pytest.approx(abs(step))
    at_mid = 0.7
    iq_offset = model["sign"] * at_mid - model["centre"]
    for code in range(0, 32):
        error = at_mid + step * (code - 16)
        model_error = iq_offset - model["lsb"] * (code - 16)
        if min(abs(error - fit["trip"]) for fit in fits) < 1e-6:
            continue

        # pq_ctrl raises trima on cmp xor chop
        circuit = [int(gains[0] * error + offsets[0] > threshold),
                   1 - int(gains[1] * error + offsets[1] > threshold)]
        signal = model["gain"] * model_error
        modelled = [int(signal + model["comparator_offset"] > 0),
                    1 - int(-signal + model["comparator_offset"] > 0)]
        assert modelled == circuit, code


@pytest.mark.parametrize("low, high", [(0, 1), (1, 0)])
def test_detector_figures_in_either_chop_order(low, high):
    states = [{"gain": 0.030, "offset": 0.002, "trip": 0.4, "threshold": 0.010},
              {"gain": -0.020, "offset": -0.001, "trip": -0.2, "threshold": -0.004}]
    found = quadrature.detector_figures(states[low], states[high])
    sign = 1 if low == 0 else -1
    assert found["det_gain_mv_per_deg"] == pytest.approx(25.0 * sign)
    assert found["det_offset_chop0_mv"] == pytest.approx(1e3 * states[low]["offset"])
    assert found["det_offset_chop1_mv"] == pytest.approx(1e3 * states[high]["offset"])
    assert found["cmp_offset_mv"] == pytest.approx(-3.0)
    assert found["det_offset_deg"] == pytest.approx(0.1)


def test_detector_figures_refuse_a_missing_state_figure():
    state = {"gain": 0.030, "offset": 0.002, "trip": 0.4}
    with pytest.raises(KeyError):
        quadrature.detector_figures(state, dict(state, gain=-0.02))


def test_trim_bits_and_mirror():
    assert quadrature.code_bits(16) == [0, 0, 0, 0, 1]
    assert quadrature.code_bits(5) == [1, 0, 1, 0, 0]
    assert quadrature.mirror(30) == 2
    assert quadrature.mirror(0) == 31
    with pytest.raises(MeasureError):
        quadrature.code_bits(32)


def test_fixture_gives_each_trim_bit_its_source():
    text = quadrature.fixture(VDD)
    ring = [line for line in text.splitlines() if line.startswith("Xring")]
    assert ring == ["Xring vdd 0 itune band0 band1 band2 trima0 trima1 trima2 trima3 trima4 "
                    "trimb0 trimb1 trimb2 trimb3 trimb4 ip in qp qn pq_ringcore"]
    for side in ("trima", "trimb"):
        for bit in range(5):
            assert f"V{side}{bit} {side}{bit} 0 0" in text
