# ------------------------------------------------------------------------------
# test_waveform.py   Known answers for the loop measurements
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import waveform  # noqa: E402
from waveform import MeasureError  # noqa: E402

PERIOD = 8e-9


def square(time, period, delay, vdd=1.8, edge=150e-12):
    """A square wave with linear edges, rising at delay + k period."""
    phase = np.mod(time - delay, period)
    high = np.clip(phase / edge, 0, 1) - np.clip((phase - period / 2) / edge, 0, 1)
    return vdd * high


# ==============================================================================
# Edges
# ==============================================================================

def test_rising_and_falling_edges_of_a_square():
    time = np.arange(0, 40e-9, 5e-12)
    rises = waveform.crossings(time, square(time, PERIOD, 1e-9), 0.9, "rise")
    falls = waveform.crossings(time, square(time, PERIOD, 1e-9), 0.9, "fall")
    assert rises == pytest.approx(1e-9 + 75e-12 + PERIOD * np.arange(5), abs=1e-13)
    assert falls == pytest.approx(1e-9 + 4e-9 + 75e-12 + PERIOD * np.arange(5), abs=1e-13)


def test_crossing_interpolates_between_samples():
    time = np.array([0.0, 1.0, 2.0])
    assert waveform.crossings(time, [0.0, 0.4, 2.0], 1.0) == pytest.approx([1.375])


def test_frequency_of_a_sine():
    time = np.arange(0, 20e-9, 2e-12)
    edges = waveform.crossings(time, np.sin(2 * np.pi * 4.0e9 * time + 0.3), 0.0)
    assert waveform.frequency(edges) == pytest.approx(4.0e9, rel=1e-5)


# ==============================================================================
# Phase error
# ==============================================================================

def test_phase_error_sign_when_fb_lags_and_leads():
    time = np.arange(0, 80e-9, 5e-12)
    ref = waveform.crossings(time, square(time, PERIOD, 2e-9), 0.9)
    lag = waveform.crossings(time, square(time, PERIOD, 2.3e-9), 0.9)
    lead = waveform.crossings(time, square(time, PERIOD, 1.2e-9), 0.9)
    assert waveform.phase_errors(ref, lag) == pytest.approx(np.full(ref.size, 0.3e-9), abs=1e-13)
    assert waveform.phase_errors(ref, lead) == pytest.approx(np.full(ref.size, -0.8e-9), abs=1e-13)


def test_worst_of_last_cycles_either_order():
    settled = [2e-9, 0.1e-9, -0.5e-9, 0.2e-9]
    assert waveform.worst_last(settled, 3) == pytest.approx(0.5e-9)
    assert waveform.worst_last([2e-9, 0.2e-9, -0.5e-9, 0.1e-9], 3) == pytest.approx(0.5e-9)
    assert waveform.worst_last([2e-9, 0.7e-9, -0.1e-9], 2) == pytest.approx(0.7e-9)
    assert waveform.worst_last([2e-9, -0.1e-9, 0.7e-9], 2) == pytest.approx(0.7e-9)
    assert waveform.worst_last(settled, 4) == pytest.approx(2e-9)


def test_missing_feedback_edge_fails_in_the_window():
    ref = np.arange(10) * PERIOD
    fb = np.concatenate((ref[:6] + 0.1e-9, ref[8:] + 0.1e-9))
    errors = waveform.phase_errors(ref, fb)
    with pytest.raises(MeasureError):
        waveform.worst_last(errors, 5)
    assert waveform.worst_last(errors, 2) == pytest.approx(0.1e-9)


def test_too_few_edges_fail():
    with pytest.raises(MeasureError):
        waveform.phase_errors([1e-9], [1e-9, 9e-9])
    with pytest.raises(MeasureError):
        waveform.worst_last([1e-10, 2e-10], 10)
    with pytest.raises(MeasureError):
        waveform.frequency([1e-9])


def test_settle_time():
    times = np.arange(6) * PERIOD
    assert waveform.settle_time(times, [1e-9, -3e-10, 5e-11, -2e-10, 5e-11, 1e-11], 1e-10) == pytest.approx(4 * PERIOD)
    assert waveform.settle_time(times, [0, 0, 0, 0, 0, 2e-10], 1e-10) is None
    assert waveform.settle_time(times, np.zeros(6), 1e-10) == 0.0


def test_interval_means_remove_ripple():
    time = np.arange(0, 40e-9, 1e-12)
    value = 0.85 + 0.05 * np.sin(2 * np.pi * 8e9 * time) + 1e6 * time
    edges = np.arange(1, 5) * PERIOD
    means = waveform.interval_means(time, value, edges)
    assert means == pytest.approx(0.85 + 1e6 * (edges[:-1] + PERIOD / 2), abs=2e-4)
    assert waveform.interval_means(time, 2 * value, edges) == pytest.approx(2 * means)
    with pytest.raises(MeasureError):
        waveform.interval_means(time, value, [PERIOD])
    with pytest.raises(MeasureError):
        waveform.interval_means(time, value, [2 * PERIOD, PERIOD])
    with pytest.raises(MeasureError):
        waveform.interval_means(time, value, [PERIOD, 50e-9])


# ==============================================================================
# Power
# ==============================================================================

def test_power_of_a_known_current():
    time = np.linspace(0, 100e-9, 1001)
    current = 10e-3 + 2e-3 * np.sin(2 * np.pi * time / 20e-9)
    assert waveform.average_power(time, current, 1.8, 20e-9, 80e-9) == pytest.approx(18e-3, rel=1e-4)
    assert waveform.average_power(time, 2 * current, 1.8, 20e-9, 80e-9) == pytest.approx(36e-3, rel=1e-4)


def test_power_window_outside_the_run_fails():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        waveform.average_power(time, np.ones(11), 1.8, 5e-9, 20e-9)


# ==============================================================================
# Garbled input
# ==============================================================================

def test_garbled_signals_fail():
    time = np.arange(5.0)
    with pytest.raises(MeasureError):
        waveform.crossings(time, [0, 1, np.nan, 1, 0], 0.5)
    with pytest.raises(MeasureError):
        waveform.crossings(time, [0, 1, 0], 0.5)
    with pytest.raises(MeasureError):
        waveform.crossings([0, 2, 1, 3, 4], [0, 1, 0, 1, 0], 0.5)
    with pytest.raises(MeasureError):
        waveform.crossings(time, [0, 1, 0, 1, 0], 0.5, "both")


def test_wrdata_tables(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 1 0 5\n1e-9 2 1e-9 6\n2e-9 3 2e-9 7\n")
    columns = waveform.read_wrdata(good, ["a", "b"])
    assert columns["time"] == pytest.approx([0, 1e-9, 2e-9])
    assert columns["b"] == pytest.approx([5, 6, 7])
    cases = {"missing.txt": None, "short.txt": "0 1 0\n1 2 1\n", "text.txt": "0 1 0 x\n1 2 1 3\n",
             "skewed.txt": "0 1 0 5\n1 2 2 6\n", "empty.txt": ""}
    for name, text in cases.items():
        if text is not None:
            (tmp_path / name).write_text(text)
        with pytest.raises(MeasureError):
            waveform.read_wrdata(tmp_path / name, ["a", "b"])
