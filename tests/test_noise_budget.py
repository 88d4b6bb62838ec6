# ------------------------------------------------------------------------------
# test_noise_budget.py   Known answers for the jitter budget
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path[:0] = [str(Path(__file__).resolve().parents[1] / folder) for folder in ("benches", "model")]
import noise_budget  # noqa: E402
from waveform import MeasureError  # noqa: E402

LOOP = dict(fref=125e6, n=32, icp=600e-6, r1=7.5e3, c1=19e-12, c2=1.4e-12, kvco=-300e6, band=3, vctrl=0.85, trim=4,
            divider_delay_s=1e-9, pfd_reset_s=0.31e-9)
GRID = noise_budget.GRID
CARRIER = 32 * 125e6


def quiet():
    return np.zeros_like(GRID)


# ==============================================================================
# Integration
# ==============================================================================

def test_flat_density_integrates_to_the_hand_value():
    density = np.full_like(GRID, 1e-12)
    variance = noise_budget.integrate(GRID, density)
    assert variance == pytest.approx(1e-12 * (40e6 - 10e3), rel=1e-9)
    flat = {name: quiet() for name in noise_budget.SOURCES} | {"vco": density}
    result = noise_budget.summary(GRID, flat, CARRIER)
    assert result["jitter_ps"] == pytest.approx(np.sqrt(1e-12 * (40e6 - 10e3)) / (2 * np.pi * CARRIER) * 1e12, rel=1e-9)
    assert result["share_vco_pct"] == pytest.approx(100.0)


def test_doubling_a_source_moves_the_total_by_its_own_variance():
    densities = {name: np.full_like(GRID, 1e-13 * (index + 1)) for index, name in enumerate(noise_budget.SOURCES)}
    before = noise_budget.summary(GRID, densities, CARRIER)
    densities["pump"] = 2 * densities["pump"]
    after = noise_budget.summary(GRID, densities, CARRIER)
    added = before["variance_pump_rad2"]
    total = sum(before[f"variance_{name}_rad2"] for name in noise_budget.SOURCES)
    assert (after["jitter_ps"] / before["jitter_ps"]) ** 2 == pytest.approx((total + added) / total, rel=1e-9)
    assert sum(after[f"share_{name}_pct"] for name in noise_budget.SOURCES) == pytest.approx(100.0)
    assert after["share_pump_pct"] == pytest.approx(100 * 2 * added / (total + added), rel=1e-9)


def test_integration_rejects_bad_input():
    with pytest.raises(MeasureError):
        noise_budget.integrate(GRID, -np.ones_like(GRID))
    with pytest.raises(MeasureError):
        noise_budget.integrate(GRID[:50], np.ones(50))
    with pytest.raises(MeasureError):
        noise_budget.integrate(GRID[::-1], np.ones_like(GRID))
    with pytest.raises(MeasureError):
        noise_budget.summary(GRID, {name: quiet() for name in noise_budget.SOURCES}, CARRIER)


# ==============================================================================
# Loop shaping
# ==============================================================================

def test_open_loop_gain_by_hand():
    frequency = 5e6
    s = 2j * np.pi * frequency
    c1, c2, r1 = LOOP["c1"], LOOP["c2"], LOOP["r1"]
    impedance = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))
    expected = 600e-6 / (2 * np.pi) * impedance * 2 * np.pi * 300e6 / s / 32 * np.exp(-s * 5e-9)
    assert noise_budget.open_loop(frequency, LOOP) == pytest.approx(expected, rel=1e-12)
    assert abs(noise_budget.open_loop(1e4, LOOP)) > 1e3
    assert abs(noise_budget.open_loop(1e9, LOOP)) < 1e-2


def test_sources_are_shaped_the_right_way():
    ones = np.ones_like(GRID)
    densities = noise_budget.output_densities(GRID, LOOP, quiet(), quiet(), ones, 1e-12, 0.0, 0.5e-9)
    assert densities["vco"][0] < 1e-3 and densities["vco"][-1] == pytest.approx(1.0, rel=0.2)
    reference = noise_budget.sampled_density(1e-12, 125e6)
    assert densities["ref"][0] == pytest.approx(32 ** 2 * reference, rel=1e-3)
    assert densities["ref"][-1] < 0.05 * 32 ** 2 * reference
    assert np.all(densities["divider"] == 0)


def test_edge_jitter_density():
    # White jitter of 1 ps sampled at 125 MHz: (2 pi fref sigma)^2 spread over fref / 2
    assert noise_budget.sampled_density(1e-12, 125e6) == pytest.approx((2 * np.pi * 125e6 * 1e-12) ** 2 / 62.5e6)
    with pytest.raises(MeasureError):
        noise_budget.sampled_density(-1e-12, 125e6)


def test_pump_noise_scales_with_its_duty():
    white = np.full_like(GRID, 1e-22)
    short = noise_budget.output_densities(GRID, LOOP, white, quiet(), quiet(), 0.0, 0.0, 0.25e-9)["pump"]
    long = noise_budget.output_densities(GRID, LOOP, white, quiet(), quiet(), 0.0, 0.0, 0.5e-9)["pump"]
    assert np.allclose(long, 2 * short)
    with pytest.raises(MeasureError):
        noise_budget.output_densities(GRID, LOOP, white, quiet(), quiet(), 0.0, 0.0, 9e-9)


def test_loop_must_be_complete():
    with pytest.raises(MeasureError):
        noise_budget.check_loop({key: value for key, value in LOOP.items() if key != "kvco"})
    with pytest.raises(MeasureError):
        noise_budget.check_loop(LOOP | {"c2": -1e-12})
    noise_budget.check_loop(LOOP)


# ==============================================================================
# Edges and thresholds
# ==============================================================================

def test_threshold_and_slope():
    sweep = np.linspace(0, 1.8, 181)
    output = 1.8 / (1 + np.exp((sweep - 0.8) / 0.02))
    assert noise_budget.threshold(sweep, output, 0.9) == pytest.approx(0.8, abs=1e-3)
    with pytest.raises(MeasureError):
        noise_budget.threshold(sweep, np.full_like(sweep, 0.2), 0.9)
    time = np.arange(0, 4e-9, 1e-12)
    ramp = 1.8 * np.clip(np.mod(time, 2e-9) / 150e-12, 0, 1)
    assert noise_budget.crossing_slope(time, ramp, 0.9) == pytest.approx(1.8 / 150e-12, rel=1e-6)
    with pytest.raises(MeasureError):
        noise_budget.crossing_slope(time, np.zeros_like(time), 0.9)
