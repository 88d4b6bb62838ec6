# ------------------------------------------------------------------------------
# test_loop.py   Known answers for the loop bench's start and response
# ------------------------------------------------------------------------------

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402
from spicerun import BenchError  # noqa: E402
from waveform import MeasureError  # noqa: E402

PERIOD = 8e-9


def decay(count, release, start=1e-9, tau=40e-9, before=0.0):
    """Edges every period and errors that decay from start at index release, with before ahead of it."""
    ref = PERIOD * np.arange(count) + 3e-9
    times = ref - ref[release]
    errors = np.where(np.arange(count) < release, before, start * np.exp(-np.clip(times, 0, None) / tau))
    return ref, errors


# ==============================================================================
# Settling and overshoot from the release
# ==============================================================================

def test_settling_is_counted_from_the_release():
    ref, errors = decay(60, 10)
    found = loop.response(ref, errors, 10)
    # 1 ns exp(-t / 40 ns) reaches 100 ps at 92.1 ns, so the next edge is 12 periods on
    assert found["settle"] == pytest.approx(12 * PERIOD, abs=1e-15)
    assert found["start_error"] == pytest.approx(1e-9)


def test_error_before_the_release_does_not_move_settling():
    quiet = loop.response(*decay(60, 10), 10)
    loud = loop.response(*decay(60, 10, before=3e-9), 10)
    assert loud["settle"] == quiet["settle"]
    assert loud["overshoot"] == quiet["overshoot"]


def test_slower_decay_settles_later():
    fast = loop.response(*decay(60, 5, tau=20e-9), 5)["settle"]
    slow = loop.response(*decay(60, 5, tau=40e-9), 5)["settle"]
    assert fast == pytest.approx(6 * PERIOD, abs=1e-15)
    assert slow == pytest.approx(12 * PERIOD, abs=1e-15)


def test_overshoot_is_the_swing_past_zero_for_either_start_sign():
    ref, errors = decay(40, 4)
    errors[12] = -300e-12
    errors[20] = 150e-12
    assert loop.response(ref, errors, 4)["overshoot"] == pytest.approx(300e-12)
    assert loop.response(ref, -errors, 4)["overshoot"] == pytest.approx(300e-12)


def test_no_overshoot_when_the_error_keeps_its_sign():
    ref, errors = decay(40, 4)
    errors[12] = 400e-12
    assert loop.response(ref, errors, 4)["overshoot"] == 0.0
    assert loop.response(ref, -errors, 4)["overshoot"] == 0.0


def test_error_still_outside_at_the_end_fails():
    ref, errors = decay(40, 4)
    errors[-1] = 150e-12
    with pytest.raises(MeasureError, match="still outside"):
        loop.response(ref, errors, 4)


def test_settling_inside_the_last_ten_cycles_fails():
    ref, errors = decay(40, 4)
    errors[-6] = -150e-12
    with pytest.raises(MeasureError, match="last 10 cycles"):
        loop.response(ref, errors, 4)


def test_missing_fb_edge_after_the_release_fails():
    ref, errors = decay(40, 4)
    errors[8] = np.nan
    with pytest.raises(MeasureError, match="no fb edge"):
        loop.response(ref, errors, 4)


def test_release_outside_the_record_fails():
    ref, errors = decay(40, 4)
    with pytest.raises(MeasureError):
        loop.response(ref, errors, 40)
    with pytest.raises(MeasureError):
        loop.response(ref, errors[:-1], 4)


# ==============================================================================
# Start checks
# ==============================================================================

def test_a_good_start_passes():
    loop.check_start(0.8340, 0.8300, 1.05e-9)
    loop.check_start(0.8260, 0.8300, 0.95e-9)


@pytest.mark.parametrize("vctrl", [0.8420, 0.8180, 0.27, float("nan")])
def test_vctrl_away_from_its_preset_fails(vctrl):
    with pytest.raises(MeasureError, match="preset"):
        loop.check_start(vctrl, 0.8300, 1e-9)


@pytest.mark.parametrize("error", [1.2e-9, 0.8e-9, -1e-9, 0.0, float("nan")])
def test_start_error_off_its_aim_fails(error):
    with pytest.raises(MeasureError, match="aimed"):
        loop.check_start(0.8300, 0.8300, error)


def test_release_is_the_first_ref_edge_after_cp_en():
    ref = PERIOD * np.arange(10) + 2e-9
    assert loop.release_index(ref, 3e-9 + 3 * PERIOD) == 4
    assert loop.release_index(ref, 1e-9) == 0
    with pytest.raises(MeasureError):
        loop.release_index(ref, 100e-9)


# ==============================================================================
# Cycle slips
# ==============================================================================

def test_one_fb_edge_per_cycle_is_no_slip():
    ref = PERIOD * np.arange(20)
    assert loop.cycle_slips(ref, ref + 1e-9) == 0
    assert loop.cycle_slips(ref, ref - 3e-9) == 0


def test_a_lost_or_extra_fb_edge_is_a_slip():
    ref = PERIOD * np.arange(20)
    fb = ref + 0.5e-9
    assert loop.cycle_slips(ref, np.delete(fb, 7)) == 1
    assert loop.cycle_slips(ref, np.sort(np.append(fb, fb[7] + 3e-9))) == 1


# ==============================================================================
# Lock point and run length
# ==============================================================================

MIDDLE = {0: 4.45e9, 1: 4.30e9, 2: 4.16e9, 3: 4.03e9, 4: 3.95e9, 5: 3.82e9, 6: 3.70e9, 7: 3.58e9}


def test_nearest_two_bands_to_the_target():
    assert loop.nearest_bands(MIDDLE, 4.0e9) == [3, 4]
    assert loop.nearest_bands(MIDDLE, 3.85e9) == [4, 5]
    assert loop.nearest_bands(MIDDLE, 4.5e9) == [0, 1]


@pytest.mark.parametrize("table", [None, {}, {band: MIDDLE[band] for band in range(7)},
                                   MIDDLE | {3: float("nan")}, MIDDLE | {5: -1.0}])
def test_garbled_mid_table_fails(table):
    with pytest.raises(BenchError):
        loop.nearest_bands(table, 4.0e9)


def test_fine_sweep_is_centred_on_the_crossing_guess():
    # 30 MHz fast at mid window needs 0.1 V more with a gain of -300 MHz/V
    assert loop.fine_grid(4.03e9) == pytest.approx([0.75 + 0.05 * step for step in range(9)])
    assert loop.fine_grid(3.97e9) == pytest.approx([0.55 + 0.05 * step for step in range(9)])


def test_fine_sweep_stays_inside_the_window():
    assert loop.fine_grid(4.6e9) == pytest.approx([0.85 + 0.05 * step for step in range(9)])
    assert loop.fine_grid(3.4e9) == pytest.approx([0.45 + 0.05 * step for step in range(9)])


# ==============================================================================
# Correction sign and divide ratio
# ==============================================================================

def test_lagging_fb_must_move_toward_a_lead():
    assert loop.correction(50e-12, -40e-12) == pytest.approx(-90e-12)
    assert loop.correction(50e-12, 20e-12) == pytest.approx(-30e-12)
    with pytest.raises(MeasureError, match="does not move toward ref"):
        loop.correction(50e-12, 70e-12)


def test_leading_fb_must_move_toward_a_lag():
    assert loop.correction(-50e-12, 10e-12) == pytest.approx(60e-12)
    with pytest.raises(MeasureError, match="does not move toward ref"):
        loop.correction(-50e-12, -80e-12)


@pytest.mark.parametrize("values", [(50e-12, 50e-12), (0.0, -20e-12), (50e-12, float("nan")), (float("nan"), 0.0)])
def test_no_correction_or_garbled_input_fails(values):
    with pytest.raises(MeasureError):
        loop.correction(*values)


def ratio_signals(hertz, cycles=10):
    time = np.arange(0, cycles * PERIOD, 5e-12)
    return time, np.sin(2 * np.pi * hertz * time), PERIOD * np.arange(cycles + 1)


def test_divide_ratio_of_32_passes():
    time, differential, fb = ratio_signals(4.0e9)
    ratio, output = loop.divide_ratio(time, differential, fb, 0.0, time[-1])
    assert ratio == pytest.approx(32, abs=0.01)
    assert output == pytest.approx(4.0e9, rel=1e-3)


@pytest.mark.parametrize("hertz", [31 * 125e6, 33 * 125e6, 16 * 125e6, 64 * 125e6])
def test_a_wrong_count_fails(hertz):
    time, differential, fb = ratio_signals(hertz)
    with pytest.raises(MeasureError, match="cycles a fb cycle"):
        loop.divide_ratio(time, differential, fb, 0.0, time[-1])


# ==============================================================================
# Behavioural oscillator curve
# ==============================================================================

FINE = {0.70: 4.06e9, 0.75: 4.045e9, 0.80: 4.03e9, 0.85: 4.012e9, 0.90: 3.995e9}


def test_curve_is_sorted_by_vctrl_whatever_the_order_given():
    grid, values = loop.falling_curve(dict(reversed(list(FINE.items()))))
    assert list(grid) == sorted(FINE)
    assert values[0] == 4.06e9 and values[-1] == 3.995e9


def test_vctrl_for_the_target_interpolates_linearly():
    grid, values = loop.falling_curve(FINE)
    assert loop.curve_vctrl(grid, values, 4.0e9) == pytest.approx(0.85 + 0.05 * 12 / 17)
    assert loop.curve_vctrl(grid, values, 4.045e9) == pytest.approx(0.75)


def test_target_outside_the_sweep_fails():
    grid, values = loop.falling_curve(FINE)
    with pytest.raises(BenchError):
        loop.curve_vctrl(grid, values, 4.1e9)
    with pytest.raises(BenchError):
        loop.curve_vctrl(grid, values, 3.9e9)


@pytest.mark.parametrize("points", [{0.8: 4.0e9}, FINE | {0.95: 4.1e9}, FINE | {0.95: float("nan")}, FINE | {0.95: -1.0}])
def test_curve_that_does_not_fall_or_is_garbled_fails(points):
    with pytest.raises(BenchError):
        loop.falling_curve(points)


def test_oscillator_block_holds_the_curve_divided_by_the_ratio():
    grid, values = loop.falling_curve(FINE)
    text = loop.oscillator_lines(grid, values, 0.8e-12)
    assert "pwl(v(vctrl), 0.7, 126875000, 0.75, 126406250" in text
    assert "- 125000000" in text and "cosc     vctrl  0  8e-13" in text


# ==============================================================================
# Whole measurements on synthetic runs
# ==============================================================================

def synthetic(vctrl_start=0.83, start_error=1e-9, cycles=40, release=6, jump=0.0, hertz=4.0e9, kick=0.0, tau=30e-9):
    """A run whose fb decays from start_error at edge release, vctrl kicked in the cycle before and stepped by jump there."""
    time = np.arange(0, (cycles + 0.5) * PERIOD, 5e-12)
    ref_edges = PERIOD * np.arange(cycles + 1) + 2e-9
    errors = np.where(np.arange(ref_edges.size) < release, 0.3e-9,
                      start_error * np.exp(-np.clip(ref_edges - ref_edges[release], 0, None) / tau))

    def train(edges):
        value = np.zeros_like(time)
        for edge in edges:
            value += np.clip((time - edge) / 100e-12 + 0.5, 0, 1) - np.clip((time - edge - PERIOD / 2) / 100e-12 + 0.5, 0, 1)
        return 1.8 * value

    return {
        "time": time,
        "ref": train(ref_edges),
        "fb": train(ref_edges + errors),
        "vctrl": (vctrl_start + jump * (time > ref_edges[release])
                  + kick * ((time > ref_edges[release - 1]) & (time <= ref_edges[release]))),
        "clk_p": 0.9 + 0.3 * np.sin(2 * np.pi * hertz * time),
        "clk_n": 0.9 - 0.3 * np.sin(2 * np.pi * hertz * time),
        "supply": np.full_like(time, -10e-3),
    }, ref_edges


def test_settling_run_on_a_synthetic_run():
    table, ref_edges = synthetic()
    figures, record = loop.measure_settling(SimpleNamespace(vdd=1.8), table, 0.83, ref_edges[5] + 1e-9)
    assert figures["start_error_ps"] == pytest.approx(1000, abs=1)
    assert figures["settle_ns"] == pytest.approx(9 * PERIOD * 1e9, abs=1e-3)
    assert figures["overshoot_ps"] == 0.0
    assert record["ref_edge_s"][0] == 0.0
    assert record["phase_error_s"][0] == pytest.approx(1e-9, abs=1e-12)
    assert record["vctrl_v"].size == record["ref_edge_s"].size == ref_edges.size - 6


def test_settling_run_refuses_a_start_away_from_the_preset():
    table, ref_edges = synthetic(vctrl_start=0.27)
    with pytest.raises(MeasureError, match="preset"):
        loop.measure_settling(SimpleNamespace(vdd=1.8), table, 0.83, ref_edges[5] + 1e-9)


def test_enable_kick_in_the_cycle_before_the_release_is_not_read_as_the_start():
    table, ref_edges = synthetic(kick=0.015)
    figures, record = loop.measure_settling(SimpleNamespace(vdd=1.8), table, 0.83, ref_edges[5] + 1e-9)
    assert record["vctrl_v"][0] == pytest.approx(0.845, abs=1e-3)
    table, ref_edges = synthetic(vctrl_start=0.815, kick=0.015)
    with pytest.raises(MeasureError, match="preset"):
        loop.measure_settling(SimpleNamespace(vdd=1.8), table, 0.83, ref_edges[5] + 1e-9)


def test_settling_run_refuses_a_start_error_off_its_aim():
    table, ref_edges = synthetic(start_error=-2e-9)
    with pytest.raises(MeasureError, match="aimed"):
        loop.measure_settling(SimpleNamespace(vdd=1.8), table, 0.83, ref_edges[5] + 1e-9)


def locked_run(**changes):
    settings = dict(start_error=50e-12, cycles=13, release=2, jump=-0.02) | changes
    return synthetic(**settings)


def test_locked_run_on_a_synthetic_run():
    table, ref_edges = locked_run()
    figures = loop.measure_locked(SimpleNamespace(vdd=1.8), table, 3, 0.83, ref_edges[1] + 1e-9)
    assert figures["locked_start_ps"] == pytest.approx(50, abs=0.5)
    assert figures["lock_error_ps"] == pytest.approx(50 * np.exp(-PERIOD / 30e-9), abs=0.5)
    assert figures["correction_ps"] == pytest.approx(50 * (np.exp(-10 * PERIOD / 30e-9) - 1), abs=0.5)
    assert figures["divide_ratio"] == pytest.approx(32, abs=0.01)
    assert figures["power_mw"] == pytest.approx(18.0, rel=1e-3)
    assert figures["vctrl_v"] == pytest.approx(0.81, abs=1e-3)


def test_locked_run_with_a_correction_of_the_wrong_sign_fails():
    # The error grows from 50 ps to about 190 ps over the ten cycles
    table, ref_edges = locked_run(tau=-60e-9)
    with pytest.raises(MeasureError, match="does not move toward ref"):
        loop.measure_locked(SimpleNamespace(vdd=1.8), table, 3, 0.83, ref_edges[1] + 1e-9)


def test_locked_run_with_a_wrong_count_fails():
    table, ref_edges = locked_run(hertz=33 * 125e6)
    with pytest.raises(MeasureError, match="cycles a fb cycle"):
        loop.measure_locked(SimpleNamespace(vdd=1.8), table, 3, 0.83, ref_edges[1] + 1e-9)


def test_locked_run_off_its_aim_or_too_short_fails():
    table, ref_edges = locked_run(start_error=120e-12)
    with pytest.raises(MeasureError, match="aimed"):
        loop.measure_locked(SimpleNamespace(vdd=1.8), table, 3, 0.83, ref_edges[1] + 1e-9)
    table, ref_edges = locked_run(cycles=9)
    with pytest.raises(MeasureError, match="ref edges"):
        loop.measure_locked(SimpleNamespace(vdd=1.8), table, 3, 0.83, ref_edges[1] + 1e-9)
