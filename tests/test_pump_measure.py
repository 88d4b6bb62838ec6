# ------------------------------------------------------------------------------
# test_pump_measure.py   Known answers for the pump measurements
# ------------------------------------------------------------------------------

import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pfd_cp  # noqa: E402
import pump_measure  # noqa: E402
from spicerun import BenchError  # noqa: E402
from waveform import MeasureError  # noqa: E402

FREF    = 125e6
PERIOD  = 1 / FREF
SINK    = 600e-6
SOURCE  = 630e-6


def pump_charge(offset, standing):
    """Net charge per cycle of a pump with unequal halves, fb lagging ref by offset.

    up (sink) is on for the offset longer than dn when fb lags, dn (source) longer when fb leads.
    """
    return standing - (SINK if offset > 0 else SOURCE) * offset


# ==============================================================================
# Charge and overlap
# ==============================================================================

def test_cycle_charges_of_known_pulses():
    time = np.linspace(0, 5 * PERIOD, 50001)
    edges = PERIOD * (0.5 + np.arange(5))
    current = np.zeros_like(time)
    for index, edge in enumerate(edges):
        current[(time >= edge) & (time < edge + 1e-9)] = 10e-6 * (index + 1)
    charges = pump_measure.cycle_charges(time, current, edges[1:4], PERIOD)
    assert charges == pytest.approx([20e-15, 30e-15, 40e-15], rel=1e-3)


def test_cycle_charges_needs_the_whole_cycle():
    time = np.linspace(0, 2 * PERIOD, 1001)
    with pytest.raises(MeasureError):
        pump_measure.cycle_charges(time, np.zeros_like(time), [0.25 * PERIOD], PERIOD)
    with pytest.raises(MeasureError):
        pump_measure.cycle_charges(time, np.full_like(time, np.nan), [PERIOD], PERIOD)


def test_overlap_of_known_pulses():
    time = np.linspace(0, PERIOD, 80001)
    up = 1.8 * ((time > 1.00e-9) & (time < 1.45e-9))
    dn = 1.8 * ((time > 1.05e-9) & (time < 1.40e-9))
    assert pump_measure.overlap(time, up, dn, 0.9, 0, PERIOD) == pytest.approx(0.35e-9, abs=1e-12)
    assert pump_measure.overlap(time, dn, up, 0.9, 0, PERIOD) == pytest.approx(0.35e-9, abs=1e-12)
    with pytest.raises(MeasureError):
        pump_measure.overlap(time, up, np.zeros_like(time), 0.9, 0, PERIOD)


# ==============================================================================
# Zero-charge phase
# ==============================================================================

def test_zero_between_two_offsets():
    offsets = [0.0, 50e-12]
    zero = pump_measure.zero_offset(offsets, [pump_charge(offset, 20e-15) for offset in offsets])
    assert zero == pytest.approx(20e-15 / SINK, rel=1e-9)


def test_zero_beyond_the_offsets_and_fb_leading():
    offsets = [0.0, 20e-12]
    zero = pump_measure.zero_offset(offsets, [pump_charge(offset, 24e-15) for offset in offsets])
    assert zero == pytest.approx(40e-12, rel=1e-9)
    offsets = [-50e-12, 0.0, 50e-12]
    zero = pump_measure.zero_offset(offsets, [pump_charge(offset, -15e-15) for offset in offsets])
    assert zero == pytest.approx(-15e-15 / SOURCE, rel=1e-9)


def test_zero_rejects_a_rising_charge_and_bad_points():
    with pytest.raises(MeasureError, match="does not fall"):
        pump_measure.zero_offset([0.0, 50e-12], [-10e-15, 20e-15])
    with pytest.raises(MeasureError):
        pump_measure.zero_offset([0.0], [1e-15])
    with pytest.raises(MeasureError):
        pump_measure.zero_offset([0.0, 0.0], [1e-15, -1e-15])
    with pytest.raises(MeasureError):
        pump_measure.zero_offset([0.0, 50e-12], [np.nan, -1e-15])
    with pytest.raises(MeasureError, match="too far"):
        pump_measure.zero_offset([0.0, 10e-12], [100e-15, 94e-15])


def test_search_finds_a_known_zero():
    runs = []

    def charge(aim):
        runs.append(aim)
        return aim, pump_charge(aim, 21e-15), len(runs)

    offset, residue, last = pump_measure.zero_charge_search(charge, 0.0, -400e-6, 0.05e-15, 6)
    assert offset == pytest.approx(35e-12, abs=0.1e-12)
    assert abs(residue) <= 0.05e-15
    assert last == len(runs) <= 4


def test_search_from_the_other_side_of_the_kink():
    def charge(aim):
        return aim, pump_charge(aim, -12e-15), None

    offset, _, _ = pump_measure.zero_charge_search(charge, 30e-12, -SINK, 0.01e-15, 6)
    assert offset == pytest.approx(-12e-15 / SOURCE, abs=0.05e-12)


def test_search_that_cannot_reach_zero_raises():
    with pytest.raises(MeasureError, match="after 3 runs"):
        pump_measure.zero_charge_search(lambda aim: (aim, 5e-15, None), 0.0, -SINK, 0.1e-15, 3)
    with pytest.raises(MeasureError):
        pump_measure.zero_charge_search(lambda aim: (aim, np.nan, None), 0.0, -SINK, 0.1e-15, 3)
    with pytest.raises(MeasureError):
        pump_measure.zero_charge_search(lambda aim: (aim, 0.0, None), 0.0, SINK, 0.1e-15, 3)


@pytest.mark.parametrize("values", [[-30.0, 20.0], [20.0, -30.0], [30.0, -20.0], [-20.0, 30.0], [5.0, -30.0, 12.0]])
def test_worst_magnitude_in_any_order(values):
    assert pump_measure.worst_magnitude(values) == 30.0


def test_worst_magnitude_needs_values():
    with pytest.raises(MeasureError):
        pump_measure.worst_magnitude([])
    with pytest.raises(MeasureError):
        pump_measure.worst_magnitude([10.0, np.nan])


@pytest.mark.parametrize("order", [range(8), range(7, -1, -1)])
def test_worst_code_in_either_order(order):
    mismatch = {0: 0.9, 1: -0.8, 2: 0.7, 3: 1.1, 4: 0.6, 5: -2.8, 6: 5.8, 7: -9.3}
    values = {code: mismatch[code] for code in order}
    assert pump_measure.worst_code(values, order) == (7, 9.3)
    values[6] = 12.0
    assert pump_measure.worst_code(values, order) == (6, 12.0)


def test_worst_code_rejects_a_missing_or_garbled_set():
    codes = range(8)
    full = {code: float(code) for code in codes}
    with pytest.raises(MeasureError):
        pump_measure.worst_code({}, codes)
    with pytest.raises(MeasureError):
        pump_measure.worst_code(full, [])
    with pytest.raises(MeasureError, match="expected"):
        pump_measure.worst_code({code: full[code] for code in range(7)}, codes)
    with pytest.raises(MeasureError, match="expected"):
        pump_measure.worst_code(full | {8: 1.0}, codes)
    with pytest.raises(MeasureError, match="finite"):
        pump_measure.worst_code(full | {3: np.nan}, codes)
    with pytest.raises(MeasureError, match="not a number"):
        pump_measure.worst_code(full | {3: "1.2.3"}, codes)


# ==============================================================================
# Ripple and spur
# ==============================================================================

def ripple(amplitude, points=20001):
    """vctrl with a ripple at fref, its second harmonic, a slow drift and an uneven time axis."""
    time = np.sort(np.random.default_rng(7).uniform(0, 10 * PERIOD, points))
    value = (0.85 + 3e3 * time + amplitude * np.cos(2 * np.pi * FREF * time + 0.7)
             + 0.5 * amplitude * np.sin(4 * np.pi * FREF * time))
    return time, value


def test_fundamental_and_spur_of_a_known_ripple():
    time, value = ripple(1e-3)
    assert pump_measure.fundamental(time, value, FREF, 3) == pytest.approx(1e-3, rel=1e-4)
    assert pump_measure.fundamental(time, 0.85 + 3e3 * time, FREF, 3) < 1e-9
    assert pump_measure.spur_dbc(-250e6, 1e-3, FREF) == pytest.approx(20 * np.log10(250e6 * 1e-3 / 250e6), abs=1e-9)
    assert pump_measure.spur_dbc(-250e6, 1e-3, FREF) == pytest.approx(-60.0, abs=1e-9)


def test_twice_the_ripple_is_six_db_more():
    single = pump_measure.spur_dbc(-300e6, pump_measure.fundamental(*ripple(0.5e-3), FREF, 3), FREF)
    double = pump_measure.spur_dbc(-300e6, pump_measure.fundamental(*ripple(1e-3), FREF, 3), FREF)
    assert double - single == pytest.approx(20 * np.log10(2), abs=0.02)


def test_ripple_and_spur_reject_bad_data():
    time, value = ripple(1e-3)
    with pytest.raises(MeasureError):
        pump_measure.fundamental(time, value, FREF, 20)
    value[100] = np.nan
    with pytest.raises(MeasureError):
        pump_measure.fundamental(time, value, FREF, 3)
    with pytest.raises(MeasureError):
        pump_measure.fundamental(time[:10], value[:11], FREF, 3)
    with pytest.raises(MeasureError):
        pump_measure.spur_dbc(-300e6, 0.0, FREF)
    with pytest.raises(MeasureError):
        pump_measure.spur_dbc(np.nan, 1e-3, FREF)


# ==============================================================================
# Oscillator gain at the lock point
# ==============================================================================

BANK = [4.27e9, 4.21e9, 4.12e9, 4.06e9, 3.93e9, 3.88e9, 3.80e9, 3.68e9]


@pytest.mark.parametrize("target", [4.30e9, 4.25e9, 4.23e9, 4.10e9, 4.08e9, 3.95e9, 3.90e9, 3.70e9, 3.60e9])
def test_nearest_band_by_bisection(target):
    runs = []

    def frequency(code):
        runs.append(code)
        return BANK[code]

    expected = int(np.argmin(np.abs(np.array(BANK) - target)))
    assert pump_measure.nearest_band(frequency, 8, target) == expected
    assert len(runs) <= 4


def test_nearest_band_rejects_a_bank_that_speeds_up():
    with pytest.raises(MeasureError, match="does not slow"):
        pump_measure.nearest_band(lambda code: BANK[::-1][code], 8, 4.0e9)
    with pytest.raises(MeasureError):
        pump_measure.nearest_band(lambda code: np.nan, 8, 4.0e9)


def test_local_gain_and_lock_point():
    vctrl, gain = pump_measure.local_gain([(0.9, 3.98e9), (0.8, 4.02e9)], 4.0e9)
    assert gain == pytest.approx(-400e6, rel=1e-9)
    assert vctrl == pytest.approx(0.85, abs=1e-9)
    with pytest.raises(MeasureError, match="speeds up"):
        pump_measure.local_gain([(0.8, 3.98e9), (0.9, 4.02e9)], 4.0e9)
    with pytest.raises(MeasureError):
        pump_measure.local_gain([(0.8, 3.98e9), (0.8, 4.02e9)], 4.0e9)
    with pytest.raises(MeasureError):
        pump_measure.local_gain([(0.8, 3.98e9)], 4.0e9)


# ==============================================================================
# Pump bench: trims and the filter's own R1
# ==============================================================================

FILTER = """* loop filter for the R1 test
.subckt loop_filter vctrl vmid preset vdd vss
r1   zero vctrl  {r1}
c1   zero vss    19p
c2   vctrl vss   1p
rsw  vmid zero   150
.ends loop_filter
"""


class FakeCorner:
    def includes(self):
        return ".include filter.spice"


def filter_r1(tmp_path, r1):
    (tmp_path / "filter.spice").write_text(FILTER.format(r1=r1))
    return pfd_cp.filter_r1(tmp_path, FakeCorner().includes())


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_icp_r1_follows_the_filter_netlist(tmp_path):
    nominal = filter_r1(tmp_path, 7500)
    assert nominal == pytest.approx(7500, rel=1e-6)
    raised = filter_r1(tmp_path, 15000)
    assert raised == pytest.approx(15000, rel=1e-6)
    assert pfd_cp.icp_r1(600e-6, nominal) == pytest.approx(4.5, rel=1e-6)
    assert pfd_cp.icp_r1(600e-6, raised) == pytest.approx(9.0, rel=1e-6)


def test_icp_r1_rejects_bad_inputs():
    for icp, r1 in ((0.0, 7500.0), (600e-6, -1.0), (np.nan, 7500.0), (600e-6, np.inf)):
        with pytest.raises(MeasureError):
            pfd_cp.icp_r1(icp, r1)


def test_icp_r1_referred_to_27c():
    assert pfd_cp.referred_to_27c(3.5, 27.0) == pytest.approx(3.5, rel=1e-9)
    assert pfd_cp.referred_to_27c(4.6422, 125.0) == pytest.approx(3.5, rel=1e-3)
    assert pfd_cp.referred_to_27c(2.7187, -40.0) == pytest.approx(3.5, rel=1e-3)
    for value, temp in ((np.nan, 27.0), (3.5, np.inf), (3.5, -300.0)):
        with pytest.raises(MeasureError):
            pfd_cp.referred_to_27c(value, temp)


def test_corner_temperature_from_signoff():
    assert pfd_cp.corner_temperature({"SIGNOFF_TEMP": "-40"}) == -40.0
    assert pfd_cp.corner_temperature({"SIGNOFF_TEMP": "125"}) == 125.0
    for environ in ({}, {"SIGNOFF_TEMP": "hot"}):
        with pytest.raises(BenchError):
            pfd_cp.corner_temperature(environ)


def test_currents_deck_sets_every_trim_code():
    deck = pfd_cp.currents_deck(type("Corner", (), {"includes": lambda self: "* models"})())
    blocks = deck.split("alter vtrim0")[1:]
    assert len(blocks) == 8
    for trim, block in enumerate(blocks):
        block = "alter vtrim0" + block
        bits = re.findall(r"alter vtrim(\d) dc=(\S+)", block)
        assert bits == [(str(bit), "level" if trim >> bit & 1 else "0") for bit in range(3)]
        for level in (45, 125):
            assert f"let updn_mismatch_{level:03d}_trim{trim}_pct" in block
    assert "loop_filter" in deck and "xlf.zero" in deck


def test_printed_figures_must_be_there_once_and_finite():
    log = "a = 1.5\nb = 2e-3\n"
    assert pfd_cp.printed(log, ["a", "b"]) == {"a": 1.5, "b": 2e-3}
    for garbled in ("a = 1.5\n", "a = 1.5\nb = 2\nb = 3\n", "a = 1.5\nb = nan\n", "a = 1.5\nb = x\n"):
        with pytest.raises(BenchError):
            pfd_cp.printed(garbled, ["a", "b"])
