"""Tests of the pq_vtoi noise deck and its reader."""

import numpy as np
import pytest

from pigquad import blocks, measure
from pigquad.spice import SimulationError

RING = """.subckt pq_ringcore vdd vss itune band0
Xmtune itune itune stm vss sky130_fd_pr__nfet_01v8 w=8.0 l=0.3 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ master
Xrtune stm vss vss sky130_fd_pr__res_high_po_0p69 l=11.7 $ its degeneration
Xmrtune0 reptail itune rst0 vss sky130_fd_pr__nfet_01v8 w=8.36 l=0.3
Xrrtune0 rst0 vss vss sky130_fd_pr__res_high_po_0p69 l=11.2
.ends pq_ringcore
"""


class FakeBench:
    def __init__(self, folder, vdd=1.8):
        self.folder = folder
        self.vdd = vdd
        self.netlist = folder / "cells.spice"
        self.netlist.write_text(RING)

    def deck_head(self, title, *includes):
        return title + "\n"


def write_table(path, rows):
    path.write_text("".join(f" {f:.12e}  {v:.12e} \n" for f, v in rows))


def test_reads_frequencies_and_noise(tmp_path):
    path = tmp_path / "vtoi_noise.txt"
    write_table(path, [(1e4, 2e-11), (1e5, 5e-12), (1e6, 2.5e-12)])
    freqs, current_noise = blocks.read_noise(path)
    assert freqs == pytest.approx([1e4, 1e5, 1e6])
    assert current_noise == pytest.approx([2e-11, 5e-12, 2.5e-12])


def test_refuses_negative_noise(tmp_path):
    path = tmp_path / "vtoi_noise.txt"
    write_table(path, [(1e4, 2e-11), (1e5, -5e-12)])
    with pytest.raises(measure.MeasureError):
        blocks.read_noise(path)


def test_refuses_falling_frequencies(tmp_path):
    path = tmp_path / "vtoi_noise.txt"
    write_table(path, [(1e5, 2e-11), (1e4, 5e-12)])
    with pytest.raises(measure.MeasureError):
        blocks.read_noise(path)


def test_refuses_a_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        blocks.read_noise(tmp_path / "vtoi_noise.txt")


def test_deck_loads_itune_with_the_ring_master(tmp_path):
    deck = blocks.noise_deck(FakeBench(tmp_path), 0.9)
    assert ("Xmaster0 itune_m itune itune_m_s 0 sky130_fd_pr__nfet_01v8 w=8.0 l=0.3 nf=2 ad=2.32 as=2.32 pd=17.16 "
            "ps=17.16\nXmaster_r0 itune_m_s 0 0 sky130_fd_pr__res_high_po_0p69 l=11.7\n") in deck
    assert "Vctrl vctrl 0 dc 0.9 ac 1" in deck
    assert "klu" not in deck.lower()
    stop = blocks.NOISE_START_HZ * 10 ** (np.floor(np.log10(blocks.NOISE_STOP_HZ / blocks.NOISE_START_HZ)
                                                   * blocks.NOISE_POINTS_PER_DECADE)
                                             / blocks.NOISE_POINTS_PER_DECADE)
    assert stop >= 25e6


def test_refuses_another_supply(tmp_path):
    with pytest.raises(ValueError):
        blocks.vtoi_noise(FakeBench(tmp_path, vdd=1.71), 1.8, 0.9)


EXTRACTED = """.subckt pq_ringcore vdd vss itune band0
X0 itune itune xm_s vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.3 ps=2 w=4 l=0.3
X1 itune itune xm_s vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.5 ps=3 w=4
+ l=0.3
X2 vp itune vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.5 ps=3 w=3.3 l=0.5
X3 vss xm_s vss sky130_fd_pr__res_high_po_0p69 l=11.7
X4 xm_s taila vss sky130_fd_pr__res_high_po_0p69 l=5
.ends
"""


def test_master_copies_the_extracted_fingers_and_its_resistor(tmp_path):
    bench = FakeBench(tmp_path)
    bench.netlist.write_text(EXTRACTED)
    assert blocks.ring_master(bench, "itune_m").splitlines() == [
        "Xmaster0 itune_m itune itune_m_s 0 sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.3 ps=2 w=4 l=0.3",
        "Xmaster1 itune_m itune itune_m_s 0 sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.5 ps=3 w=4 l=0.3",
        "Xmaster_r0 itune_m_s 0 0 sky130_fd_pr__res_high_po_0p69 l=11.7"]


def test_an_undegenerated_master_is_copied_alone(tmp_path):
    bench = FakeBench(tmp_path)
    bench.netlist.write_text(".subckt pq_ringcore vdd vss itune\n"
                             "X0 itune itune vss vss sky130_fd_pr__nfet_01v8 w=3.9 l=0.5\n.ends\n")
    assert blocks.ring_master(bench, "m") == "Xmaster0 m itune 0 0 sky130_fd_pr__nfet_01v8 w=3.9 l=0.5"


@pytest.mark.parametrize("body", [
    "",
    "X0 itune itune stm vss sky130_fd_pr__nfet_01v8 w=8 l=0.3\n",
    "X0 itune itune stm vss sky130_fd_pr__nfet_01v8 w=4 l=0.3\nX1 itune itune vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.3\n"
    "X2 stm vss vss sky130_fd_pr__res_high_po_0p69 l=11.7\n",
])
def test_master_is_required_whole(tmp_path, body):
    bench = FakeBench(tmp_path)
    bench.netlist.write_text(".subckt pq_ringcore vdd vss itune\n" + body + ".ends\n")
    with pytest.raises(SimulationError):
        blocks.ring_master(bench, "itune_m")


DEGENERATED = """.subckt pq_ringcore vdd vss itune band0
Xmtune itune itune stm vss sky130_fd_pr__nfet_01v8 w=8.0 l=0.3 nf=2 $ tune master
Xrtune stm vss vss sky130_fd_pr__res_high_po_0p69 l=11.7 $ its degeneration
Xmleg tail itune st0 vss sky130_fd_pr__nfet_01v8 w=16.72 l=0.3 nf=2
Xrleg st0 vss vss sky130_fd_pr__res_high_po_0p69 l=5.1
.ends
"""


def test_degenerated_master_needs_its_resistor(tmp_path):
    bench = FakeBench(tmp_path)
    bench.netlist.write_text(DEGENERATED.replace("Xrtune stm vss", "Xrtune stm vdd"))
    with pytest.raises(SimulationError):
        blocks.ring_master(bench, "itune_m")


def test_master_fingers_on_different_sources_fail(tmp_path):
    bench = FakeBench(tmp_path)
    bench.netlist.write_text(DEGENERATED.replace(
        "Xmleg tail itune st0", "Xmtwo itune itune st0"))
    with pytest.raises(SimulationError):
        blocks.ring_master(bench, "itune_m")


CORE = """.subckt pq_dcell vdd vss tail itune
Xmtune0 tail itune st0 vss sky130_fd_pr__nfet_01v8 w=16.72 l=0.3
.ends pq_dcell
.subckt pq_ringcore vdd vss itune
Xcella vdd vss taila itune pq_dcell
Xmload rep vp vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15 $ vp is on this line
.ends pq_ringcore
.subckt pq_vtoi vdd vss vctrl itune
XMCT0 itune tune_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=1
.ends pq_vtoi
"""

FLAT_CORE = """.subckt pq_ringcore vdd vss itune
X0 vp a_12_34# vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.15
.ends
.subckt pq_vtoi vdd vss vctrl itune
XMCT0 itune tune_gate vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=1
.ends pq_vtoi
"""


def present(netlist):
    subckts = blocks.netlist_nodes(netlist)
    return {name for name, vector in blocks.PATH_PROBES.items() if blocks.probe_present(subckts, vector)}


def test_path_probes_follow_the_hierarchy():
    print("path probes: schematic core with its cells")
    assert present(CORE) == {"tune_gate", "itune", "itune_gate", "tune_leg", "vp"}


def test_path_probes_skip_nodes_that_an_extracted_core_renames():
    print("path probes: flat core without the cell instances")
    assert present(FLAT_CORE) == {"tune_gate", "itune", "itune_gate", "vp"}
    assert present(FLAT_CORE.replace("X0 vp", "X0 a_0_0#")) == {"tune_gate", "itune", "itune_gate"}
