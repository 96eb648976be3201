"""Tests of the spur bench's ripple measurement."""

import math
import pathlib

import numpy as np
import pytest

from pigquad import measure, spur

CASES = pathlib.Path(__file__).parent / "cases"
PERIOD = 20e-9
KVCO = 200e6


def uneven_time(periods, points=400, seed=1):
    """Strictly increasing time points with random spacing, as a variable-step run writes them."""
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, periods * points)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time * periods * PERIOD / time[-1]


def tones(time, amplitudes, phase=0.3):
    return 0.8 + sum(amplitude * np.sin(2 * np.pi * k * time / PERIOD + phase * k)
                     for k, amplitude in enumerate(amplitudes, start=1))


def test_known_tone_at_50_mhz():
    # 5 mV peak at 50 MHz and 200 MHz/V: 200e6 * 5e-3 / (2 * 50e6) = 0.01, -40 dBc
    time = uneven_time(12)
    amplitudes = spur.ripple_harmonics(time, tones(time, [5e-3]), PERIOD, 10)
    assert amplitudes[0] == pytest.approx(5e-3, rel=1e-3)
    assert np.all(amplitudes[1:] < 1e-6)
    assert spur.sideband_dbc(amplitudes[0], 1, KVCO) == pytest.approx(-40.0, abs=0.01)


def test_known_tone_at_100_mhz():
    # 5 mV peak at 100 MHz: 200e6 * 5e-3 / (2 * 100e6) = 0.005, -46.02 dBc
    time = uneven_time(12)
    amplitudes = spur.ripple_harmonics(time, tones(time, [0.0, 5e-3]), PERIOD, 10)
    assert amplitudes[1] == pytest.approx(5e-3, rel=1e-3)
    assert amplitudes[0] < 1e-6
    harmonic, level = spur.worst_sideband(amplitudes, KVCO)
    assert harmonic == 2
    assert level == pytest.approx(-46.02, abs=0.01)


# the third case has the larger tone at 100 MHz but the larger sideband at 50 MHz
@pytest.mark.parametrize("amplitudes, harmonic", [([1e-3, 3e-3, 5e-4], 2), ([3e-3, 1e-3, 5e-4], 1),
                                                  ([1e-3, 1.5e-3, 5e-4], 1), ([5e-4, 1e-3, 4e-3], 3)])
def test_worst_sideband_in_either_order(amplitudes, harmonic):
    found, level = spur.worst_sideband(amplitudes, KVCO)
    assert found == harmonic
    expected = 20 * math.log10(KVCO * amplitudes[harmonic - 1] / (2 * harmonic * 50e6))
    assert level == pytest.approx(expected)


def test_drift_is_removed():
    # a 20 mV ramp over the run would put about 0.5 mV at 50 MHz if it were left in
    time = uneven_time(12)
    ramp = 20e-3 * time / time[-1]
    amplitudes = spur.ripple_harmonics(time, tones(time, [2e-3, 1e-3]) + ramp, PERIOD, 10)
    assert amplitudes[:2] == pytest.approx([2e-3, 1e-3], rel=1e-3)


def test_window_is_the_last_periods():
    # the tone grows from 1 mV to 4 mV after 6 periods; the last 5 see only 4 mV
    time = uneven_time(12)
    value = np.where(time < 6 * PERIOD, tones(time, [1e-3]), tones(time, [4e-3]))
    assert spur.ripple_harmonics(time, value, PERIOD, 5)[0] == pytest.approx(4e-3, rel=1e-3)


def test_sawtooth_harmonics():
    # a 1 mV sawtooth has harmonics of 1 mV / (pi k); those above the fit must not bias the five below
    time = uneven_time(12)
    value = 1e-3 * ((time / PERIOD) % 1.0 - 0.5)
    expected = [1e-3 / (np.pi * k) for k in range(1, 6)]
    assert spur.ripple_harmonics(time, value, PERIOD, 10) == pytest.approx(expected, rel=5e-3)


def test_windows_of_a_settling_run():
    time, vectors = measure.read_wrdata(CASES / "spur_ripple.txt", spur.VECTORS)
    last, before = spur.ripple_windows(time, vectors["vctrl"])
    assert last[:2] == pytest.approx([3e-3, 1e-3], rel=2e-3)
    assert before[:2] == pytest.approx([3e-3, 1e-3], rel=2e-3)


def test_short_waveform_is_refused():
    # 12 periods hold one window of 10 but not two
    time = uneven_time(12)
    spur.ripple_harmonics(time, tones(time, [1e-3]), PERIOD, 10)
    with pytest.raises(measure.MeasureError):
        spur.ripple_harmonics(time, tones(time, [1e-3]), PERIOD, 13)
    with pytest.raises(measure.MeasureError):
        spur.ripple_windows(time, tones(time, [1e-3]), PERIOD, 10)


@pytest.mark.parametrize("name", ["spur_ripple_garbled.txt", "no_such_file.txt"])
def test_garbled_or_missing_file_is_refused(name):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / name, spur.VECTORS)


def test_bad_samples_are_refused():
    time = uneven_time(12)
    value = tones(time, [1e-3])
    value[100] = np.nan
    with pytest.raises(measure.MeasureError):
        spur.ripple_harmonics(time, value, PERIOD, 10)
    with pytest.raises(measure.MeasureError):
        spur.ripple_harmonics(time[::-1], value, PERIOD, 10)


def test_no_ripple_has_no_sideband():
    with pytest.raises(measure.MeasureError):
        spur.sideband_dbc(0.0, 1, KVCO)
    with pytest.raises(measure.MeasureError):
        spur.worst_sideband([], KVCO)


@pytest.mark.parametrize("lag", [30e-12, -30e-12])
def test_pump_skew_sign(lag):
    # up pulses of 250 ps at every reference edge, dn pulses the same but lag later
    time = np.arange(0.0, 100e-9, 1e-12)
    phase = time % PERIOD

    def pulse(start):
        return np.where((phase >= start) & (phase < start + 250e-12), 1.8, 0.0)

    vectors = {"up": pulse(1e-9), "dn": pulse(1e-9 + lag)}
    skew = spur.pump_skew(time, vectors, 1.8, 10e-9)
    assert len(skew) == 4
    assert skew == pytest.approx(np.full(4, lag * 360 / PERIOD), abs=0.04)
