# ------------------------------------------------------------------------------
# test_vco_noise.py   Known answers for the ISF and phase noise sums
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import vco_noise  # noqa: E402
import waveform  # noqa: E402
from waveform import MeasureError  # noqa: E402

HERTZ   = 4.0e9
STEP    = 1.25e-12
WIDTH   = 4e-12
CHARGE  = 20e-15
QMAX    = 1.0e-12


def kicked_sine(phases, charge=CHARGE, tail=0.0, decay_s=0.5e-9):
    """Differential sine kicked near the given phases, each step (charge / QMAX) cos(x) at its true phase x.

    A tail of the given share of each step follows and decays with decay_s, as amplitude converts to phase.
    Returns the crossings, the kick starts, the true phases and the settled shifts.
    """
    period = 1 / HERTZ
    starts = 1.0e-9 + np.arange(len(phases)) * 2.05 * period
    kicks = np.floor(starts / period) * period + np.asarray(phases) / (2 * np.pi) * period - WIDTH / 2
    time = np.arange(0.4e-9, kicks[-1] + 4 * period, STEP)
    phase = np.zeros_like(time)
    true_phases, shifts = [], []
    for kick in kicks:
        middle = kick + WIDTH / 2
        held = float(np.interp(middle, time, phase))
        true_phase = np.mod(2 * np.pi * HERTZ * middle + held, 2 * np.pi)
        shift = charge / QMAX * np.cos(true_phase)
        after = time > kick + WIDTH
        phase += np.where(after, shift * (1 + tail) - shift * tail * np.exp(-(time - kick - WIDTH) / decay_s), 0.0)
        true_phases.append(true_phase)
        shifts.append(shift * (1 + tail))
    difference = np.sin(2 * np.pi * HERTZ * time + phase)
    rise = waveform.crossings(time, difference, 0.0, "rise")
    fall = waveform.crossings(time, difference, 0.0, "fall")
    return rise, fall, kicks, np.array(true_phases), np.array(shifts)


# ==============================================================================
# ISF from kicks
# ==============================================================================

def test_shift_and_phase_of_a_kicked_sine():
    phases = 2 * np.pi * np.arange(20) / 20
    rise, fall, kicks, true_phases, shifts = kicked_sine(phases)
    found, measured, residual = vco_noise.isf_from_crossings(rise, fall, kicks, WIDTH)
    assert np.allclose(np.angle(np.exp(1j * (found - true_phases))), 0, atol=0.005)
    assert np.allclose(measured, shifts, atol=0.01 * CHARGE / QMAX)
    gamma = measured * QMAX / CHARGE
    assert np.allclose(gamma, np.cos(true_phases), atol=0.02)
    assert residual < 5e-15


def test_slow_settling_is_included_in_the_shift():
    phases = 2 * np.pi * np.arange(20) / 20
    rise, fall, kicks, _, shifts = kicked_sine(phases, tail=0.4, decay_s=0.25e-9)
    _, measured, _ = vco_noise.isf_from_crossings(rise, fall, kicks, WIDTH)
    assert np.allclose(measured, shifts, atol=0.03 * CHARGE / QMAX)


def test_sign_follows_the_charge():
    phases = np.array([0.0, 0.5, 1.0, np.pi, 4.0, 5.5])
    for charge in (CHARGE, -CHARGE, 2 * CHARGE):
        rise, fall, kicks, _, shifts = kicked_sine(phases, charge=charge)
        _, measured, _ = vco_noise.isf_from_crossings(rise, fall, kicks, WIDTH)
        assert np.allclose(measured, shifts, atol=0.005 * abs(charge) / QMAX)
        assert np.sign(measured[0]) == np.sign(charge) and np.sign(measured[3]) == -np.sign(charge)
        assert np.max(np.abs(measured)) == pytest.approx(abs(charge) / QMAX, rel=0.01)


def test_missing_or_garbled_kicks_fail():
    phases = 2 * np.pi * np.arange(6) / 6
    rise, fall, kicks, _, _ = kicked_sine(phases)
    with pytest.raises(MeasureError):
        vco_noise.isf_from_crossings(rise[:2], fall[:2], kicks, WIDTH)
    with pytest.raises(MeasureError):
        vco_noise.isf_from_crossings(rise, fall, [], WIDTH)
    with pytest.raises(MeasureError):
        vco_noise.isf_from_crossings(rise, fall, kicks[:2] * [1, np.nan], WIDTH)
    with pytest.raises(MeasureError, match="apart"):
        vco_noise.isf_from_crossings(rise, fall, [kicks[0], kicks[0] + 50e-12], WIDTH)
    with pytest.raises(MeasureError, match="after"):
        vco_noise.isf_from_crossings(rise, fall, [rise[-1] + 1e-12], WIDTH)
    with pytest.raises(MeasureError, match="steady"):
        vco_noise.isf_from_crossings(rise, np.sort(np.append(fall, fall[5] + 30e-12)), kicks, WIDTH)


def test_gamma_interpolation_is_periodic():
    phases = 2 * np.pi * np.arange(8) / 8
    gamma = np.cos(phases)
    assert vco_noise.gamma_at(phases, gamma, 2 * np.pi) == pytest.approx(1.0)
    assert vco_noise.gamma_at(phases, gamma, -np.pi / 8) == pytest.approx((1 + np.cos(np.pi / 4)) / 2)
    with pytest.raises(MeasureError):
        vco_noise.gamma_at(phases[:3], gamma[:3], 0.0)


def test_tank_charge():
    inductance = 0.75e-9
    capacitance = 1 / ((2 * np.pi * HERTZ) ** 2 * inductance)
    assert vco_noise.tank_charge(HERTZ, 0.5, inductance) == pytest.approx(capacitance * 0.5)
    with pytest.raises(MeasureError):
        vco_noise.tank_charge(HERTZ, 0.0)


# ==============================================================================
# Sums
# ==============================================================================

def test_tank_resistor_gives_the_textbook_level():
    # A parallel tank whose resistor alone is noisy: L = kT / (R C^2 A^2 dw^2)
    kelvin, resistance, capacitance, amplitude, offset = 300.0, 200.0, 2e-12, 0.5, 1e6
    density = 4 * vco_noise.BOLTZMANN * kelvin / resistance
    level = vco_noise.ssb_dbc(0.5 * density, capacitance * amplitude, offset)
    expected = vco_noise.BOLTZMANN * kelvin / (resistance * capacitance ** 2 * amplitude ** 2 * (2 * np.pi * offset) ** 2)
    assert level == pytest.approx(10 * np.log10(expected), abs=1e-9)
    assert vco_noise.ssb_dbc(density, capacitance * amplitude, offset) - level == pytest.approx(10 * np.log10(2))
    assert vco_noise.ssb_dbc(0.5 * density, capacitance * amplitude, 2 * offset) - level == pytest.approx(-20 * np.log10(2))


def test_sinusoidal_fm_sidebands():
    # Peak deviation 2 kHz at 1 MHz: each sideband is (beta / 2)^2 of the carrier
    peak, rate = 2e3, 1e6
    assert vco_noise.fm_dbc(peak ** 2 / 2, rate) == pytest.approx(20 * np.log10(peak / rate / 2))


def test_sums_reject_bad_input():
    with pytest.raises(MeasureError):
        vco_noise.ssb_dbc(-1.0, QMAX, 1e6)
    with pytest.raises(MeasureError):
        vco_noise.ssb_dbc(1e-24, 0.0, 1e6)
    with pytest.raises(MeasureError):
        vco_noise.fm_dbc(np.nan, 1e6)
    assert vco_noise.power_sum_dbc([-110.0, -110.0]) == pytest.approx(-110 + 10 * np.log10(2))


def test_groups():
    assert vco_noise.group_of("m.xvco.xcore.xm1.msky130_fd_pr__nfet_01v8.id") == "pair"
    assert vco_noise.group_of("r.xvco.xcore.xrg2.rend1_thermal") == "pair"
    assert vco_noise.group_of("r.xvco.xcore.xrv1.rend1_thermal") == "varactor"
    assert vco_noise.group_of("r.xvco.xbias.rv_thermal") == "varactor"
    assert vco_noise.group_of("m.xvco.xcore.xms2p.msky130_fd_pr__nfet_01v8.id") == "bank"
    assert vco_noise.group_of("r.xvco.xcoil.r_p_thermal") == "coil"
    assert vco_noise.group_of("m.xvco.xbias.xmt1.msky130_fd_pr__nfet_01v8.1overf") == "tail"
    assert vco_noise.group_of("m.xcgm.xm2.msky130_fd_pr__nfet_01v8.id") == "tail"
    assert vco_noise.group_of("m.xdiv.xdiv2.xm1.msky130_fd_pr__nfet_01v8.id") == "load"
    assert vco_noise.group_of("r.xrhold.rend1_thermal") == "bench"
    with pytest.raises(MeasureError):
        vco_noise.group_of("m.xvco.xcore.xnew.msky130_fd_pr__nfet_01v8.id")


def test_device_parts_add_up():
    vectors = {"frequency": np.array([1e6]), "onoise_spectrum": np.array([5.0]),
               "onoise.m.xvco.xcore.xm1.msky130_fd_pr__nfet_01v8": np.array([5.0]),
               "onoise.m.xvco.xcore.xm1.msky130_fd_pr__nfet_01v8.id": np.array([3.0]),
               "onoise.m.xvco.xcore.xm1.msky130_fd_pr__nfet_01v8.1overf": np.array([4.0])}
    parts = vco_noise.device_powers(vectors)
    assert sorted(parts) == ["m.xvco.xcore.xm1.msky130_fd_pr__nfet_01v8.1overf", "m.xvco.xcore.xm1.msky130_fd_pr__nfet_01v8.id"]
    assert parts["m.xvco.xcore.xm1.msky130_fd_pr__nfet_01v8.1overf"][0] == pytest.approx(16.0)
    vectors["onoise_spectrum"] = np.array([6.0])
    with pytest.raises(MeasureError):
        vco_noise.device_powers(vectors)
    with pytest.raises(MeasureError):
        vco_noise.device_powers({"frequency": np.array([1e6])})


def test_raw_file(tmp_path):
    text = ("Title: noise\nDate: x\nPlotname: Noise Spectral Density Curves\nFlags: real\nNo. Variables: 2\n"
            "No. Points: 2\nVariables:\n\t0\tfrequency\tfrequency\n\t1\tonoise_spectrum\tvoltage\nValues:\n"
            " 0\t1.0e6\n\t2.0e-9\n 1\t4.0e9\n\t3.0e-9\n")
    path = tmp_path / "good.raw"
    path.write_text(text)
    vectors = vco_noise.noise_vectors(path)
    assert np.allclose(vectors["frequency"], [1e6, 4e9]) and np.allclose(vectors["onoise_spectrum"], [2e-9, 3e-9])
    (tmp_path / "short.raw").write_text(text[:-12])
    with pytest.raises(MeasureError):
        vco_noise.noise_vectors(tmp_path / "short.raw")
    (tmp_path / "word.raw").write_text(text.replace("3.0e-9", "nan?"))
    with pytest.raises(MeasureError):
        vco_noise.noise_vectors(tmp_path / "word.raw")
    with pytest.raises(MeasureError):
        vco_noise.noise_vectors(tmp_path / "absent.raw")


# ==============================================================================
# One band
# ==============================================================================

PAIR_P  = "m.xvco.xcore.xm1.msky130_fd_pr__nfet_01v8.1overf"
COIL    = "r.xvco.xcoil.r_p_thermal"


def test_white_sources_average_over_the_cycle():
    points = [{COIL: (0.0, 1e-24)}, {COIL: (0.0, 3e-24)}, {COIL: (0.0, 1e-24)}, {COIL: (0.0, 3e-24)}]
    levels = vco_noise.band_estimate(points, [1, 1, 1, 1], {}, QMAX)
    expected = vco_noise.ssb_dbc(2e-24, QMAX, vco_noise.OFFSETS)
    assert np.allclose(levels["coil"], expected)
    assert np.allclose(levels["total"], expected, atol=1e-6)


def test_pair_flicker_follows_the_dc_term():
    steady = [{PAIR_P: (4e-24, 0.0)} for _ in range(4)]
    same = vco_noise.band_estimate(steady, [1, 1, 1, 1], {}, QMAX)
    opposed = vco_noise.band_estimate(steady, [1, -1, 1, -1], {}, QMAX)
    at = list(vco_noise.OFFSETS).index(1e6)
    assert same["pair"][at] == pytest.approx(float(vco_noise.ssb_dbc(4e-24, QMAX, 1e6)))
    assert opposed["pair"][at] < -250
    assert same["pair"][at - 4] - same["pair"][at] == pytest.approx(30.0, abs=1e-6)


def test_fm_sources_add_to_their_group():
    points = [{COIL: (0.0, 1e-30)}] * 4
    tail = "m.xvco.xbias.xmt1.msky130_fd_pr__nfet_01v8.id"
    levels = vco_noise.band_estimate(points, [1] * 4, {tail: np.full(vco_noise.OFFSETS.size, 2e3 ** 2 / 2)}, QMAX)
    at = list(vco_noise.OFFSETS).index(1e6)
    assert levels["tail"][at] == pytest.approx(20 * np.log10(2e3 / 1e6 / 2), abs=1e-6)
    with pytest.raises(MeasureError):
        vco_noise.band_estimate(points[:3], [1] * 3, {}, QMAX)


def test_worst_band_in_both_orders():
    quiet, loud = {"levels": {"total": np.full(17, -115.0)}}, {"levels": {"total": np.full(17, -110.0)}}
    assert vco_noise.worst_band({2: quiet, 3: loud}) == 3
    assert vco_noise.worst_band({2: loud, 3: quiet}) == 2
    with pytest.raises(MeasureError):
        vco_noise.worst_band({})


def test_divider_is_taken_out_of_the_bias_point_decks():
    circuit = "xvco a b\nxdiv outp outn fb fb_count nbias vdd 0  divider\ncfb     fb       0  20f\nccount  fb_count 0  5f\nxbuf c d\n"
    assert vco_noise.without_divider(circuit) == "xvco a b\nxbuf c d\n"
    with pytest.raises(MeasureError):
        vco_noise.without_divider("xvco a b\nxbuf c d\n")


def test_xhigh_bodies_are_found_and_filed(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vco_core a b vss\nXRV1 a b vss sky130_fd_pr__res_xhigh_po w=0.69 l=1.3 mult=1 m=2\n"
                       "XRH a b vss sky130_fd_pr__res_high_po w=1 l=2\n.ends\n.subckt other a\nXR a 0 0 sky130_fd_pr__res_xhigh_po w=1 l=1\n.ends\n")
    found = vco_noise.xhigh_instances(netlist, {"vco_core": "xvco.xcore"})
    assert found == [("xvco.xcore.xrv1", 0.69, 1.3, 2.0)]
    lines, names = vco_noise.body_noise(found)
    assert names == {"rbody0": "xvco.xcore.xrv1"} and lines[-1] == "fbody0 xvco.xcore.xrv1.t1 xvco.xcore.xrv1.t2 vbody0 1"
    parts = vco_noise.renamed({"rbody0_thermal": np.ones(2), "r.xvco.xcoil.r_p_thermal": np.ones(2)}, names)
    assert vco_noise.group_of(next(name for name in parts if "body" in name)) == "varactor"
    with pytest.raises(MeasureError):
        vco_noise.renamed({"rbody7_thermal": np.ones(2)}, names)
    with pytest.raises(MeasureError):
        vco_noise.xhigh_instances(netlist, {"vco_bias": "xvco.xbias"})
    netlist.write_text(".subckt vco_core a b vss\nXRV1 a b vss sky130_fd_pr__res_xhigh_po l=1.3\n.ends\n")
    with pytest.raises(MeasureError):
        vco_noise.xhigh_instances(netlist, {"vco_core": "xvco.xcore"})


def test_extracted_wrapper_resistors_are_found(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt vco_core a b vss\nX7 a b vss sky130_fd_pr__res_xhigh_po_0p69 l=1.3\n"
                       "X8 a b vss sky130_fd_pr__res_xhigh_po_0p35 l=20 m=2\n.ends\n")
    found = vco_noise.xhigh_instances(netlist, {"vco_core": "xvco.xcore"})
    assert found == [("xvco.xcore.x7.x0", 0.69, 1.3, 1.0), ("xvco.xcore.x8.x0", 0.35, 20.0, 2.0)]
    assert vco_noise.body_noise(found)[0][-1] == "fbody1 xvco.xcore.x8.x0.t1 xvco.xcore.x8.x0.t2 vbody1 1"
    netlist.write_text(".subckt vco_core a b vss\nX7 a b vss sky130_fd_pr__res_xhigh_po_wide l=1.3\n.ends\n")
    with pytest.raises(MeasureError):
        vco_noise.xhigh_instances(netlist, {"vco_core": "xvco.xcore"})


CORE = """.subckt vco_core outp outn tail vctrl vvar vgate band0 band1 band2 vdd vss
X0 tail gate_p outp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
X1 outn gate_n tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
X2 vss band1 bank1_n vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
X3 vctrl var_n vctrl vctrl sky130_fd_pr__pfet_01v8 w=5 l=0.25
X4 vss bank2_p vss sky130_fd_pr__res_xhigh_po_0p35 l=20
X5 bank2_p vdd vss sky130_fd_pr__res_xhigh_po_0p35 l=20
X6 bank0_mid_n bank0_n vss sky130_fd_pr__res_xhigh_po_0p35 l=10
X7 gate_n vgate vss sky130_fd_pr__res_xhigh_po_0p35 l=8
X8 outp var_p sky130_fd_pr__cap_mim_m3_1 w=40 l=40
.ends
"""


def test_extracted_core_devices_get_their_schematic_names(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CORE)
    roles = vco_noise.core_roles(netlist)
    assert roles == {"x0": "xm1", "x1": "xm2", "x2": "xms1n", "x3": "xmv2", "x4": "xrd2p", "x5": "xrt2p",
                     "x6": "xrm0n", "x7": "xrg2"}
    parts = vco_noise.renamed({"m.xvco.xcore.x0.msky130_fd_pr__nfet_01v8.id": 1.0,
                               "m.xvco.xcore.x1.msky130_fd_pr__nfet_01v8.id": 2.0, "rbody0_thermal": 3.0},
                              {"rbody0": "xvco.xcore.x4.x0"}, roles)
    assert parts == {"m.xvco.xcore.xm1.x0.msky130_fd_pr__nfet_01v8.id": 1.0,
                     "m.xvco.xcore.xm2.x1.msky130_fd_pr__nfet_01v8.id": 2.0, "xvco.xcore.xrd2p.x4.x0.body_thermal": 3.0}
    assert [vco_noise.group_of(source) for source in parts] == ["pair", "pair", "bank"]
    assert vco_noise.PAIR_P_SIDE.search("m.xvco.xcore.xm1.x0.msky130_fd_pr__nfet_01v8.id")
    assert not vco_noise.PAIR_P_SIDE.search("m.xvco.xcore.xm2.x1.msky130_fd_pr__nfet_01v8.id")


def test_extracted_core_device_of_no_role_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CORE.replace("X7 gate_n vgate", "X7 gate_n tail"))
    with pytest.raises(MeasureError):
        vco_noise.core_roles(netlist)
    netlist.write_text(CORE.replace("X2 vss band1 bank1_n vss sky130_fd_pr__nfet_01v8", "X2 vss band1 bank1_n vss sky130_fd_pr__nfet_03v3_nvt"))
    with pytest.raises(MeasureError):
        vco_noise.core_roles(netlist)
    netlist.write_text(".subckt other a\n.ends\n")
    with pytest.raises(MeasureError):
        vco_noise.core_roles(netlist)
