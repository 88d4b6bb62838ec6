# ------------------------------------------------------------------------------
# test_area_estimate.py   Known device areas and netlist reading
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import area_estimate  # noqa: E402
from area_estimate import AreaError  # noqa: E402

LEAF = """** sch_path: leaf.sch
**.subckt leaf a b vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 L=0.4 W=10 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' mult=1 m=1
XC1 a vss sky130_fd_pr__cap_mim_m3_1 W=9 L=4 MF=3 m=3
XR1 a b vss sky130_fd_pr__res_xhigh_po W=1 L=8 mult=1 m=1
x1 a b vss vss vss vss sky130_fd_sc_hd__inv_2
Cw1 a vss 10f m=1
**.ends
"""

LEVEL = """.subckt level a vss
xa a a vss leaf m=2
xb a a vss leaf
.ends level
"""

CELLS = {"sky130_fd_sc_hd__inv_2": 3.68 * 2.72}


def test_leaf_devices_have_known_areas():
    circuits = area_estimate.parse_subcircuits(LEAF, leaf_name="leaf")
    fet = 10 * (0.4 + 0.6)
    mim = 3 * (9 + 1) * (4 + 1)
    res = 1 * (8 + 2)
    assert area_estimate.block_area("leaf", circuits, CELLS) == pytest.approx(fet + mim + res + 3.68 * 2.72)


def test_level_counts_each_instance_and_its_multiplier():
    circuits = area_estimate.parse_subcircuits(LEAF, leaf_name="leaf")
    circuits.update(area_estimate.parse_subcircuits(LEVEL))
    leaf = area_estimate.block_area("leaf", circuits, CELLS)
    assert area_estimate.block_area("level", circuits, CELLS) == pytest.approx(3 * leaf)


def test_missing_size_unknown_device_or_netlist_fails():
    circuits = area_estimate.parse_subcircuits(LEAF.replace("W=9 ", ""), leaf_name="leaf")
    with pytest.raises(AreaError):
        area_estimate.block_area("leaf", circuits, CELLS)
    with pytest.raises(AreaError):
        area_estimate.device_area("sky130_fd_pr__esd_diode", {"W": "1", "L": "1"}, CELLS)
    with pytest.raises(AreaError):
        area_estimate.device_area("sky130_fd_sc_hd__dfrtp_1", {}, CELLS)
    with pytest.raises(AreaError):
        area_estimate.block_area("absent", {}, CELLS)
    with pytest.raises(AreaError):
        area_estimate.parse_subcircuits("* nothing\n", leaf_name="leaf")


def test_cell_sizes_from_lef():
    lef = "MACRO sky130_fd_sc_hd__inv_2\n  SIZE 1.380 BY 2.720 ;\nEND sky130_fd_sc_hd__inv_2\n"
    assert area_estimate.cell_sizes(lef) == {"sky130_fd_sc_hd__inv_2": pytest.approx(1.38 * 2.72)}


def test_top_counts_look_through_a_level_that_is_not_a_block():
    text = """.subckt limtank a vss
xcore a vss limtank_core
xvco a vss vco
.ends limtank
.subckt limtank_core a vss
xpfd a vss pfd
xcp1 a vss charge_pump
xcp2 a vss charge_pump
.ends limtank_core
"""
    circuits = area_estimate.parse_subcircuits(text)
    assert area_estimate.top_counts(circuits) == {"pfd": 1, "charge_pump": 2, "vco": 1}


def test_fixed_bipolar_takes_its_kit_footprint():
    params = {"m": "80"}
    assert area_estimate.device_area("sky130_fd_pr__pnp_05v5_W3p40L3p40", params, CELLS) == pytest.approx(80 * 6.7 * 6.7)
    with pytest.raises(AreaError):
        area_estimate.device_area("sky130_fd_pr__npn_05v5_W1p00L1p00", {}, CELLS)


def test_diode_takes_its_area_and_a_border():
    params = {"area": "0.2025", "perim": "1.8"}
    assert area_estimate.device_area("sky130_fd_pr__diode_pw2nd_05v5", params, CELLS) == pytest.approx(0.2025 + 0.9)
    with pytest.raises(AreaError):
        area_estimate.device_area("sky130_fd_pr__diode_pw2nd_05v5", {"area": "0.2025"}, CELLS)
