# ------------------------------------------------------------------------------
# test_vco_measure.py   Known answers for the oscillator measurements
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import vco  # noqa: E402
import vco_measure  # noqa: E402
from waveform import MeasureError  # noqa: E402

VDD = 1.8


def drains(time, hertz, amplitude, growth=0.0):
    """Differential sine about vdd, with an optional exponential growth rate (1/s)."""
    swing = amplitude * np.exp(growth * (time - time[-1])) * np.sin(2 * np.pi * hertz * time)
    return VDD + swing, VDD - swing


# ==============================================================================
# One oscillator run
# ==============================================================================

def test_frequency_and_swing_of_a_sine():
    time = np.arange(0, 4e-9, 5e-12)
    outp, outn = drains(time, 3.9e9, 0.5)
    assert vco_measure.oscillation_frequency(time, outp, outn, 2e-9, 4e-9) == pytest.approx(3.9e9, rel=1e-4)
    assert vco_measure.swing(time, outp, 2e-9, 4e-9) == pytest.approx(0.5, rel=1e-3)


def test_frequency_ignores_which_drain_is_which():
    time = np.arange(0, 4e-9, 5e-12)
    outp, outn = drains(time, 4.4e9, 0.3)
    forward = vco_measure.oscillation_frequency(time, outp, outn, 2e-9, 4e-9)
    assert vco_measure.oscillation_frequency(time, outn, outp, 2e-9, 4e-9) == pytest.approx(forward, rel=1e-4)


def test_frequency_needs_enough_cycles():
    time = np.arange(0, 4e-9, 5e-12)
    outp, outn = drains(time, 4e9, 0.5)
    with pytest.raises(MeasureError):
        vco_measure.oscillation_frequency(time, outp, outn, 3.2e-9, 4e-9)
    with pytest.raises(MeasureError):
        vco_measure.oscillation_frequency(time, np.full_like(time, VDD), np.full_like(time, VDD), 2e-9, 4e-9)


def test_running_check():
    time = np.arange(0, 4e-9, 5e-12)
    vco_measure.check_running(time, *drains(time, 4e9, 0.5), 2e-9, 4e-9)
    vco_measure.check_running(time, *drains(time, 4e9, 0.5, growth=2e8), 2e-9, 4e-9)
    with pytest.raises(MeasureError, match="dying"):
        vco_measure.check_running(time, *drains(time, 4e9, 0.5, growth=-5e8), 2e-9, 4e-9)
    with pytest.raises(MeasureError, match="did not start"):
        vco_measure.check_running(time, *drains(time, 4e9, 0.01), 2e-9, 4e-9)


def test_window_outside_the_run_fails():
    time = np.arange(0, 4e-9, 5e-12)
    outp, outn = drains(time, 4e9, 0.5)
    with pytest.raises(MeasureError):
        vco_measure.swing(time, outp, 5e-9, 6e-9)
    with pytest.raises(MeasureError):
        vco_measure.swing(time, outp[:-3], 2e-9, 4e-9)


# ==============================================================================
# Tuning table
# ==============================================================================

def band(top, step=0.1e9):
    """Three points falling from top by step per 0.4 V."""
    return {0.45: top, 0.85: top - step, 1.25: top - 2 * step}


def test_overlap_with_and_without_a_gap():
    overlapping = {0: band(4.40e9), 1: band(4.30e9), 2: band(4.15e9)}
    assert vco_measure.overlap_min(overlapping) == pytest.approx(0.05e9)
    gapped = {0: band(4.40e9), 1: band(4.10e9), 2: band(3.95e9)}
    assert vco_measure.overlap_min(gapped) == pytest.approx(-0.10e9)


def test_overlap_takes_the_worst_pair_in_either_order():
    forward = {0: band(4.40e9), 1: band(4.25e9), 2: band(4.20e9)}
    backward = {2: band(4.20e9), 1: band(4.25e9), 0: band(4.40e9)}
    assert vco_measure.overlap_min(forward) == pytest.approx(0.05e9)
    assert vco_measure.overlap_min(backward) == pytest.approx(0.05e9)
    assert vco_measure.overlap_min({0: band(4.40e9), 1: band(4.35e9), 2: band(4.20e9)}) == pytest.approx(0.05e9)


def test_overlap_rejects_bad_tables():
    with pytest.raises(MeasureError):
        vco_measure.overlap_min({})
    with pytest.raises(MeasureError):
        vco_measure.overlap_min({0: band(4.4e9)})
    with pytest.raises(MeasureError):
        vco_measure.overlap_min({0: band(4.4e9), 2: band(4.2e9)})
    with pytest.raises(MeasureError):
        vco_measure.overlap_min({0: band(4.4e9), 1: {0.45: float("nan")}})


def test_coverage():
    table = {1: band(4.1e9), 0: band(4.4e9)}
    assert vco_measure.coverage(table) == pytest.approx((3.9e9, 4.4e9))


def test_gain_of_the_band_nearest_target():
    table = {0: band(4.40e9, 0.12e9), 1: band(4.10e9, 0.09e9), 2: band(3.80e9, 0.08e9)}
    code, gain = vco_measure.average_gain(table, 4.0e9, 0.85, 0.45, 1.25)
    assert code == 1
    assert gain == pytest.approx(-0.18e9 / 0.8)
    reverse = dict(reversed(list(table.items())))
    assert vco_measure.average_gain(reverse, 4.0e9, 0.85, 0.45, 1.25) == (code, pytest.approx(gain))
    assert vco_measure.average_gain(table, 4.3e9, 0.85, 0.45, 1.25)[0] == 0


# ==============================================================================
# Capacitance from a charge step
# ==============================================================================

def stepped(time, capacitance, charge, at=4.5e-9):
    """A node with ripple at 2f that takes charge / capacitance at a time."""
    ripple = 0.005 * np.sin(2 * np.pi * 8e9 * time)
    return 0.85 + ripple + np.where(time > at, charge / capacitance, 0.0)


def test_step_capacitance_known_answer():
    time = np.arange(1.5e-9, 8.5e-9, 5e-12)
    for capacitance in (0.6e-12, 1.2e-12):
        value = stepped(time, capacitance, 52.5e-15)
        found = vco_measure.step_capacitance(time, value, 52.5e-15, (3.5e-9, 4.5e-9), (6e-9, 8.5e-9))
        assert found == pytest.approx(capacitance, rel=0.02)


def test_step_capacitance_rejects_a_wrong_sign_or_windows():
    time = np.arange(1.5e-9, 8.5e-9, 5e-12)
    value = stepped(time, 1e-12, -52.5e-15)
    with pytest.raises(MeasureError):
        vco_measure.step_capacitance(time, value, 52.5e-15, (3.5e-9, 4.5e-9), (6e-9, 8.5e-9))
    with pytest.raises(MeasureError):
        vco_measure.step_capacitance(time, value, -52.5e-15, (6e-9, 8.5e-9), (3.5e-9, 4.5e-9))


# ==============================================================================
# Bench files
# ==============================================================================

def write_sweep(path, columns):
    time = columns[0]
    table = np.column_stack([array for column in columns[1:] for array in (time, column)])
    np.savetxt(path, table)


def test_sweep_point_from_a_file(tmp_path):
    time = np.arange(1.5e-9, 4e-9, 5e-12)
    outp, outn = drains(time, 4.2e9, 0.55)
    # A different level on each band pin, so that any other pairing of pin and switch gives another worst case
    gates = [np.zeros_like(time), np.full_like(time, VDD), np.full_like(time, 0.3)]
    switches = [np.full_like(time, 0.9), np.full_like(time, 0.9), np.full_like(time, 0.01), np.full_like(time, 0.01),
                0.9 + 0.95 * np.sin(2 * np.pi * 4.2e9 * time), np.full_like(time, 0.9)]
    supply = np.full_like(time, -5e-3)
    write_sweep(tmp_path / "sweep_2_4.txt", [time, outp, outn, *gates, *switches, supply])
    point = vco.sweep_point(tmp_path, 2, 4, VDD)
    assert point["hertz"] == pytest.approx(4.2e9, rel=1e-4)
    assert point["swings"] == pytest.approx([0.55, 0.55], rel=1e-3)
    assert point["peak"] == pytest.approx(0.55, rel=1e-3)
    assert point["switch_low"] == pytest.approx(-0.05, abs=2e-3)
    assert point["gate_drain"] == pytest.approx(1.79, abs=2e-3)
    assert point["drain_source"] == pytest.approx(1.85, abs=2e-3)
    assert point["power"] == pytest.approx(9e-3)


def test_sweep_point_missing_or_garbled(tmp_path):
    with pytest.raises(MeasureError):
        vco.sweep_point(tmp_path, 0, 0, VDD)
    (tmp_path / "sweep_0_0.txt").write_text("ngspice stopped\n")
    with pytest.raises(MeasureError):
        vco.sweep_point(tmp_path, 0, 0, VDD)
    time = np.arange(1.5e-9, 4e-9, 5e-12)
    flat = np.full_like(time, VDD)
    write_sweep(tmp_path / "sweep_0_1.txt", [time] + [flat] * 12)
    with pytest.raises(MeasureError, match="band 0"):
        vco.sweep_point(tmp_path, 0, 1, VDD)


# ==============================================================================
# Lock point
# ==============================================================================

def test_lock_point_on_falling_segments():
    table = {
        3: {0.45: 4.10e9, 0.85: 4.05e9, 1.25: 3.95e9},
        4: {0.45: 4.05e9, 0.85: 3.97e9, 1.25: 3.90e9},
    }
    code, vctrl, slope = vco_measure.lock_point(table, 4.0e9, 0.85)
    assert code == 4
    assert vctrl == pytest.approx(0.70)
    assert slope == pytest.approx(-0.2e9)
    reordered = {4: table[4], 3: table[3]}
    assert vco_measure.lock_point(reordered, 4.0e9, 0.85)[:2] == (4, pytest.approx(0.70))
    code, vctrl, slope = vco_measure.lock_point(table, 4.02e9, 0.85)
    assert code == 3 and vctrl == pytest.approx(0.97)
    assert slope == pytest.approx(-0.25e9)


def test_lock_point_skips_rising_segments():
    table = {7: {0.45: 3.98e9, 0.65: 4.02e9, 0.85: 3.99e9, 1.25: 3.92e9}}
    code, vctrl, slope = vco_measure.lock_point(table, 4.0e9, 0.5)
    assert code == 7
    assert vctrl == pytest.approx(0.65 + 0.2 * 2 / 3)
    assert slope < 0


def test_lock_point_out_of_reach_fails():
    with pytest.raises(MeasureError):
        vco_measure.lock_point({0: {0.45: 4.2e9, 1.25: 4.1e9}}, 4.0e9, 0.85)
    with pytest.raises(MeasureError):
        vco_measure.lock_point({}, 4.0e9, 0.85)


# ==============================================================================
# Worst cases over the sweep
# ==============================================================================

# Each worst case lies in a different point and on a different drain, so a minimum taken for a
# maximum, one drain for both or one point for all gives another answer.
FIRST  = dict(swings=[0.45, 0.52], peak=0.41, switch_low=-0.02, gate_drain=1.80, drain_source=1.20)
SECOND = dict(swings=[0.50, 0.43], peak=0.47, switch_low=-0.04, gate_drain=1.75, drain_source=1.26)
WORST  = {"amp_min_v": 0.43, "amp_max_v": 0.52, "drain_over_vdd_v": 0.47, "switch_min_v": -0.04,
          "switch_vgd_max_v": 1.80, "switch_vds_max_v": 1.26}
PICKS  = [vco_measure.amplitude_least, vco_measure.amplitude_greatest, vco_measure.drain_over_vdd,
          vco_measure.switch_least, vco_measure.switch_gate_drain, vco_measure.switch_drain_source]


@pytest.mark.parametrize("order", [(FIRST, SECOND), (SECOND, FIRST)])
def test_worst_picks_in_either_order(order):
    found = [pick(list(order)) for pick in PICKS]
    assert found == pytest.approx(list(WORST.values()))
    points = {(3, index): point for index, point in enumerate(order)}
    assert vco.worst_cases(points) == pytest.approx(WORST)


@pytest.mark.parametrize("pick", PICKS)
def test_worst_picks_reject_empty_or_garbled_points(pick):
    key = {"amplitude_least": "swings", "amplitude_greatest": "swings", "drain_over_vdd": "peak",
           "switch_least": "switch_low", "switch_gate_drain": "gate_drain",
           "switch_drain_source": "drain_source"}[pick.__name__]
    with pytest.raises(MeasureError):
        pick([])
    missing = {name: value for name, value in SECOND.items() if name != key}
    garbled = [{**SECOND, key: value} for value in (float("nan"), [], [0.5, float("nan")], None, "0.5 V")]
    for bad in [missing] + garbled:
        for points in ([FIRST, bad], [bad, FIRST]):
            with pytest.raises(MeasureError):
                pick(points)
    with pytest.raises(MeasureError):
        vco.worst_cases({})
