"""Tests of the finger merge of an extracted netlist."""

import importlib.util
import pathlib

import pytest

SPEC = importlib.util.spec_from_file_location(
    "merge_fingers", pathlib.Path(__file__).resolve().parent.parent / "scripts" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)

NETLIST = """* extracted
.subckt cell vdd vss a b
X0 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.2 ps=1 w=2 l=0.15
X1 vss g a vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.4 ps=2.5 w=2 l=0.15
X2 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.2 ps=1 w=2 l=0.5
X3 vdd a vss sky130_fd_pr__res_high_po_0p35 l=10
C0 a b 1e-15
.ends cell
"""


def merged(text):
    return merge_fingers.merge(text.splitlines())


def test_parallel_fingers_become_one_device():
    lines, before, after, capacitors = merged(NETLIST)
    assert (before, after, capacitors) == (3, 2, 1)
    device = next(line for line in lines if line.startswith("X0"))
    assert "w=4 l=0.15 nf=2" in device
    assert "ad=0.9" in device and "as=0.5" in device


def test_other_lengths_and_elements_stay_apart():
    lines, _, _, _ = merged(NETLIST)
    assert any(line.startswith("X2 ") and "l=0.5" in line for line in lines)
    assert "X3 vdd a vss sky130_fd_pr__res_high_po_0p35 l=10" in lines
    assert "C0 a b 1e-15" in lines
    assert lines[-1] == ".ends cell"


def test_refuses_a_device_without_width():
    with pytest.raises(merge_fingers.NetlistError):
        merged(".subckt cell a\nX0 a g vss vss sky130_fd_pr__nfet_01v8 l=0.15\n.ends\n")


def test_refuses_a_missing_ends():
    with pytest.raises(merge_fingers.NetlistError):
        merged(".subckt cell a\nC0 a 0 1f\n")


def test_gate_capacitors_merge_with_scaled_junctions():
    text = (".subckt cell vss vstat\n"
            "X0 vss vstat vss vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=165.0303 ps=1.2031k w=10 l=20\n"
            "X1 vss vstat vss vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=20\n"
            "X2 vss vstat vss vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=20 l=10\n"
            ".ends\n")
    lines, before, after, _ = merged(text)
    assert (before, after) == (3, 2)
    device = next(line for line in lines if line.startswith("X0"))
    assert "w=20 l=20 nf=2" in device
    assert "ps=1223.68" in device and "as=167.93" in device


def test_refuses_a_garbled_number():
    with pytest.raises(merge_fingers.NetlistError):
        merged(".subckt cell a\nX0 a g vss vss sky130_fd_pr__nfet_01v8 w=2x l=0.15\n.ends\n")
