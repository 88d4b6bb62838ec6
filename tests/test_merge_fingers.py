# ------------------------------------------------------------------------------
# test_merge_fingers.py   Tests of the finger merge of an extraction
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import merge_fingers  # noqa: E402
from merge_fingers import NetlistError  # noqa: E402

NETLIST = """* core
.subckt core a b g s vss
X0 a g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=0.15
X1 s g a vss sky130_fd_pr__nfet_01v8 ad=2 pd=6 as=1 ps=4 w=5 l=0.15
X2 a g s vss sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=0 ps=0
+ w=5 l=0.15
X3 a g s vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=0.25
X4 b g s vss sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=0.15 m=2
X5 b g s vss sky130_fd_pr__pfet_01v8 ad=1.5k pd=4 as=2 ps=6 w=5 l=0.15 m=2
X6 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
C0 a vss 1.5f
.ends
"""


def test_parallel_fingers_become_one_instance():
    lines = merge_fingers.merged(NETLIST).splitlines()
    assert lines[:2] == ["* core", ".subckt core a b g s vss"]
    assert lines[2:4] == ["X6 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10", "C0 a vss 1.5f"]
    assert lines[4] == "XF0 a g s vss sky130_fd_pr__nfet_01v8 ad=2 as=1 pd=6 ps=3 l=0.15 w=5 m=2"
    assert lines[5] == "XF1 s g a vss sky130_fd_pr__nfet_01v8 ad=2 as=1 pd=6 ps=4 l=0.15 w=5 m=1"
    assert lines[6] == "XF2 a g s vss sky130_fd_pr__nfet_01v8 ad=1 as=2 pd=4 ps=6 l=0.25 w=5 m=1"
    assert lines[7] == "XF3 b g s vss sky130_fd_pr__pfet_01v8 ad=750.5 as=2 pd=4 ps=6 l=0.15 w=5 m=4"
    assert lines[8:] == [".ends"]


def test_garbled_netlists_fail():
    with pytest.raises(NetlistError):
        merge_fingers.merged(NETLIST.replace("X1 s g a vss", "X1 s g a"))
    with pytest.raises(NetlistError):
        merge_fingers.merged(NETLIST.replace("w=5 l=0.25", "w=5x l=0.25"))
    with pytest.raises(NetlistError):
        merge_fingers.merged(NETLIST.replace("ps=6 w=5 l=0.25", "ps=6 w=5 0.25"))
    with pytest.raises(NetlistError):
        merge_fingers.merged(NETLIST.replace(".ends\n", ""))
    with pytest.raises(NetlistError):
        merge_fingers.merged(NETLIST.replace(" w=5 l=0.25", " l=0.25"))
