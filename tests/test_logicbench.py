"""Tests of the logic bench's parsing and measurements."""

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
    assert [cosim.LoopModel().expected_band(n) for n in (10, 13, 15, 16)] == [1, 3, 4, 5]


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
