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
import pfd_cp  # noqa: E402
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
    text = loop.oscillator_lines(grid, values, 0.8e-12, 0.62e-9, 175e-12)
    assert "pwl(v(vctrl), 0.7, 126875000, 0.75, 126406250" in text
    assert "- 125000000" in text and "cosc     vctrl  0  8e-13" in text


def test_oscillator_block_delays_fb_by_the_divider_delay():
    grid, values = loop.falling_curve(FINE)
    text = loop.oscillator_lines(grid, values, 0.8e-12, 0.62e-9, 175e-12)
    assert "tdivider phase_tap   0  phase_late  0  z0=1000 td=6.2e-10" in text
    assert "rlate    phase_late  0  1000" in text
    assert "v(phase_late) + 125000000 * (time - 6.2e-10)" in text


@pytest.mark.parametrize("delay", [0.0, -0.3e-9, 4.5e-9, float("nan")])
def test_divider_delay_outside_half_a_period_fails(delay):
    grid, values = loop.falling_curve(FINE)
    with pytest.raises(BenchError, match="divider delay"):
        loop.oscillator_lines(grid, values, 0.8e-12, delay, 175e-12)


@pytest.mark.parametrize("delay", [0.3e-9, 0.9e-9])
def test_start_phase_puts_fb_at_the_edge_after_the_delay(delay):
    edge = 20.37e-9
    phase = loop.start_phase(edge, delay)

    def cycles(time):
        return (phase + loop.FREF * (time - delay)) % 1.0

    assert -1 < phase <= 0
    assert min(cycles(edge), 1 - cycles(edge)) == pytest.approx(0, abs=1e-9)
    assert min(cycles(edge + delay), 1 - cycles(edge + delay)) > 0.03
    assert min(cycles(edge - delay), 1 - cycles(edge - delay)) > 0.03


# ==============================================================================
# Whole measurements on synthetic runs
# ==============================================================================

def synthetic(vctrl_start=0.83, start_error=1e-9, cycles=40, release=6, jump=0.0, hertz=4.0e9, kick=0.0, tau=30e-9,
              static=0.0, drift=None):
    """A run whose fb decays from start_error toward static at edge release, vctrl kicked in the cycle before and
    stepped by jump there. With drift given, fb moves by drift a cycle from start_error instead."""
    time = np.arange(0, (cycles + 0.5) * PERIOD, 5e-12)
    ref_edges = PERIOD * np.arange(cycles + 1) + 2e-9
    after = np.clip(ref_edges - ref_edges[release], 0, None)
    if drift is None:
        moved = static + (start_error - static) * np.exp(-after / tau)
    else:
        moved = start_error + drift * np.round(after / PERIOD)
    errors = np.where(np.arange(ref_edges.size) < release, 0.3e-9, moved)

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


def test_settling_run_gives_its_measured_start_and_static_phase_error():
    # fb settles on 40 ps behind ref from a start of 0.96 ns
    table, ref_edges = synthetic(start_error=0.96e-9, static=40e-12)
    figures, record = loop.measure_settling(SimpleNamespace(vdd=1.8), table, 0.83, ref_edges[5] + 1e-9)
    assert record["start_error_s"] == pytest.approx(0.96e-9, abs=1e-12)
    assert figures["start_error_ps"] == pytest.approx(960, abs=1)
    last = 40e-12 + 0.92e-9 * np.exp(-PERIOD * np.arange(25, 35) / 30e-9)
    assert record["static_error_s"] == pytest.approx(np.mean(last), abs=0.2e-12)
    assert figures["static_error_ps"] == pytest.approx(np.mean(last) * 1e12, abs=0.2)


# ==============================================================================
# Static phase error and the mean vctrl step
# ==============================================================================

def test_static_error_is_the_mean_of_the_last_cycles():
    errors = np.concatenate([np.full(5, 300e-12), np.linspace(-30e-12, -50e-12, 10)])
    assert loop.static_error(errors) == pytest.approx(-40e-12)
    assert loop.static_error(errors[::-1][:12], 2) == pytest.approx(300e-12)


@pytest.mark.parametrize("errors", [np.zeros(9), np.append(np.zeros(12), np.nan), np.zeros((2, 10))])
def test_static_error_of_a_short_or_garbled_record_fails(errors):
    with pytest.raises(MeasureError):
        loop.static_error(errors)


@pytest.mark.parametrize("jump", [-0.02, 0.02])
def test_mean_step_is_the_magnitude_against_the_cycle_before_cp_en(jump):
    table, ref_edges = synthetic(jump=jump, kick=0.045)
    means = loop.cycle_means(table, ref_edges[4:9])
    # The kick sits in the cycle that holds cp_en, which the step skips
    assert loop.mean_step(means) == pytest.approx(0.02, abs=2e-4)


def test_mean_step_reads_an_enable_step_that_persists():
    assert loop.mean_step([0.830, 0.848, 0.848, 0.840]) == pytest.approx(0.018)
    assert loop.mean_step([0.848, 0.830, 0.830, 0.840]) == pytest.approx(0.018)


@pytest.mark.parametrize("means", [[0.83, 0.84], [0.83, 0.84, float("nan")], [float("nan"), 0.84, 0.83], []])
def test_mean_step_of_garbled_means_fails(means):
    with pytest.raises(MeasureError):
        loop.mean_step(means)


# ==============================================================================
# Start timing and the operating point check
# ==============================================================================

FREE = {"preset": 0.86, "fb": 3.1e-9 + PERIOD * np.arange(6), "buffer_delay": 0.4e-9}


@pytest.mark.parametrize("aim", [70e-12, -20e-12])
def test_start_timing_puts_the_compared_ref_edge_aim_ahead_of_fb(aim):
    ref_delay, cp_en_at, compared = loop.start_timing(FREE, aim)
    fb = FREE["fb"][FREE["fb"] > loop.EARLIEST][0]
    assert fb - compared == pytest.approx(aim, abs=1e-15)
    assert (ref_delay + FREE["buffer_delay"] - compared) / PERIOD == pytest.approx(
        round((ref_delay + FREE["buffer_delay"] - compared) / PERIOD), abs=1e-9)
    assert cp_en_at == pytest.approx(compared - PERIOD + loop.ENABLE_DELAY)


@pytest.mark.parametrize("aim", [float("nan"), None])
def test_start_timing_without_an_aim_or_edge_fails(aim):
    with pytest.raises((BenchError, TypeError)):
        loop.start_timing(FREE, aim)
    with pytest.raises(BenchError):
        loop.start_timing(FREE | {"fb": FREE["fb"][:3]}, 50e-12)


CLEAN_LOG = """Circuit: * closed loop from a preset lock point
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
Initial Transient Solution
"""


def test_a_converged_operating_point_passes():
    loop.check_operating_point(CLEAN_LOG, "settle", "settle.log")


@pytest.mark.parametrize("line", ["Warning: Dynamic gmin stepping failed\nWarning: source stepping failed",
                                  "Note: Transient op started", "note: transient OP started"])
def test_an_operating_point_that_fell_back_fails(line):
    with pytest.raises(BenchError, match="preset was dropped"):
        loop.check_operating_point(CLEAN_LOG + line + "\n", "settle", "settle.log")


@pytest.mark.parametrize("log", ["", "   \n", None])
def test_a_missing_log_fails(log):
    with pytest.raises(BenchError, match="log"):
        loop.check_operating_point(log, "settle", "settle.log")


# ==============================================================================
# Pump-off twin
# ==============================================================================

def test_a_working_pump_passes_the_twin():
    # From 50 ps behind a static phase of 10 ps, pump on ends at 13.5 ps, pump off stays at 60 ps
    margin = loop.check_twin(10e-12, 60e-12, 13.5e-12, 60e-12)
    assert margin == pytest.approx((50 - 3.5 - 12.5) * 1e-12)


def test_a_dead_pump_fails_the_twin():
    with pytest.raises(MeasureError, match="not the pump's"):
        loop.check_twin(10e-12, 60e-12, 20e-12, 20e-12)
    assert loop.twin_margin(10e-12, 60e-12, 20e-12, 20e-12) == pytest.approx(-12.5e-12)


def test_twin_in_both_orders():
    assert loop.twin_margin(0.0, 50e-12, 5e-12, 45e-12) == pytest.approx(27.5e-12)
    with pytest.raises(MeasureError):
        loop.check_twin(0.0, 50e-12, 45e-12, 5e-12)


def test_twin_measures_from_the_static_phase_on_either_side():
    # Static at -70 ps and start at -20 ps: pump on ends at -65 ps, pump off at -24 ps
    assert loop.check_twin(-70e-12, -20e-12, -65e-12, -24e-12) == pytest.approx((46 - 5 - 12.5) * 1e-12)
    # Measured from zero the same ends would read as a worse pump
    with pytest.raises(MeasureError):
        loop.check_twin(0.0, -20e-12, -65e-12, -24e-12)


def test_overshoot_past_the_static_phase_counts_by_distance():
    assert loop.twin_margin(0.0, 50e-12, -30e-12, 50e-12) == pytest.approx(7.5e-12)
    with pytest.raises(MeasureError):
        loop.check_twin(0.0, 50e-12, -40e-12, 50e-12)


@pytest.mark.parametrize("values", [(float("nan"), 50e-12, 5e-12, 45e-12), (0.0, 50e-12, None, 45e-12),
                                    (0.0, 50e-12, 5e-12, float("inf")), (20e-12, 20e-12, 5e-12, 45e-12)])
def test_twin_with_garbled_input_fails(values):
    with pytest.raises(MeasureError):
        loop.twin_margin(*values)


def twin_pair(pump_on, pump_off, static=0.0):
    on, edges = locked_run(static=static, start_error=static + 50e-12, **pump_on)
    off, _ = locked_run(static=static, start_error=static + 50e-12, **pump_off)
    return on, off, edges


def judge_pair(on, off, edges, static=0.0):
    corner = SimpleNamespace(vdd=1.8)
    cp_en_at = edges[1] + 1e-9
    figures = loop.measure_locked(corner, on, 3, 0.83, cp_en_at, static)
    off_end = loop.measure_twin(corner, off, 0.83, cp_en_at, static)
    return loop.check_twin(static, figures["locked_start_ps"] * 1e-12, figures["locked_end_ps"] * 1e-12, off_end)


def test_synthetic_working_pump_passes_against_its_twin():
    on, off, edges = twin_pair({}, {"drift": 0.0, "jump": 0.0})
    assert judge_pair(on, off, edges) == pytest.approx((50 - 50 * np.exp(-10 * PERIOD / 30e-9) - 12.5) * 1e-12,
                                                       abs=0.5e-12)


def test_synthetic_dead_pump_passes_the_sign_check_and_fails_the_twin():
    # vctrl flat and fb gaining 4 ps a cycle in both runs
    on, off, edges = twin_pair({"drift": -4e-12, "jump": 0.0}, {"drift": -4e-12, "jump": 0.0})
    figures = loop.measure_locked(SimpleNamespace(vdd=1.8), on, 3, 0.83, edges[1] + 1e-9)
    assert figures["correction_ps"] == pytest.approx(-40, abs=0.5)
    with pytest.raises(MeasureError, match="not the pump's"):
        judge_pair(on, off, edges)


def test_synthetic_twin_around_a_negative_static_phase():
    on, off, edges = twin_pair({}, {"drift": 0.0, "jump": 0.0}, static=-70e-12)
    assert judge_pair(on, off, edges, -70e-12) > 30e-12
    with pytest.raises(MeasureError, match="aimed"):
        judge_pair(on, off, edges, 0.0)


def test_twin_off_the_locked_start_fails():
    on, _, edges = twin_pair({}, {})
    off, _ = locked_run(start_error=110e-12, drift=0.0, jump=0.0)
    with pytest.raises(MeasureError, match="aimed"):
        judge_pair(on, off, edges)


def test_locked_run_prints_its_mean_step():
    table, ref_edges = locked_run(jump=-0.02, kick=0.03)
    figures = loop.measure_locked(SimpleNamespace(vdd=1.8), table, 3, 0.83, ref_edges[1] + 1e-9)
    assert figures["first_step_mean_mv"] == pytest.approx(20, abs=0.2)
    assert figures["locked_end_ps"] == pytest.approx(50 * np.exp(-10 * PERIOD / 30e-9), abs=0.5)


def test_lagging_fb_must_move_toward_the_static_phase():
    assert loop.correction(-20e-12, -60e-12, -70e-12) == pytest.approx(-40e-12)
    with pytest.raises(MeasureError, match="does not move toward ref"):
        loop.correction(-20e-12, 10e-12, -70e-12)
    with pytest.raises(MeasureError):
        loop.correction(-20e-12, -60e-12, float("nan"))


# ==============================================================================
# Charge of each locked cycle
# ==============================================================================

C1     = 36.7e-12
C2     = 1.4e-12
R1     = 4.2e3
LINE   = {"zero": -25e-12, "lag": 840e-6, "lead": 1200e-6}
ERRORS = np.array([25, 12, 2, -6, -12, -16, -19, -21, -22, -23, -24, -24]) * 1e-12


def on_line(error, line=LINE):
    """Charge of an ideal two-sided pump at a phase error."""
    return -(line["lag"] if error > line["zero"] else line["lead"]) * (error - line["zero"])


def ideal(errors=ERRORS, count=5):
    """Charge of an ideal pump on the line at each phase error."""
    return [on_line(error) for error in errors[:count]]


def filter_run(charges=(), errors=ERRORS, drift=0.0, ripple=0.06, slide=False, cycles=14, release=3):
    """ref, fb, vctrl and zero of a filter that takes charges[k] at edge release + k.

    Each pulse lands on C2 and reaches C1 through R1, so vctrl and zero are still apart at the next
    edge. drift is a steady charge a cycle from the start. The ripple on vctrl runs at twice the
    oscillator frequency, in phase with ref, or in phase with fb where slide is set.
    """
    step = 5e-12
    time = np.arange(0, (cycles + 0.5) * PERIOD, step)
    ref_edges = PERIOD * np.arange(cycles + 1) + 2e-9
    lags = np.full(ref_edges.size, errors[0])
    lags[release:] = np.resize(errors, ref_edges.size - release)
    lags[release + len(errors):] = errors[-1]
    fb_edges = ref_edges + lags

    # Pump current and leakage
    current = np.full_like(time, drift / PERIOD)
    for index, charge in enumerate(charges):
        begin = min(ref_edges[release + index], fb_edges[release + index])
        current[(time >= begin) & (time < begin + 100e-12)] += charge / 100e-12

    # Filter
    total = (C1 + C2) * 0.85 + np.concatenate(([0.0], np.cumsum(current[:-1] * step)))
    apart = np.zeros_like(time)
    fade = np.exp(-step * (C1 + C2) / (R1 * C1 * C2))
    for index in range(1, time.size):
        apart[index] = apart[index - 1] * fade + current[index - 1] * step / C2
    zero = (total - C2 * apart) / (C1 + C2)
    vctrl = zero + apart

    latest = np.clip(np.searchsorted(ref_edges, time, "right") - 1, 0, None)
    shift = lags[latest] if slide else 0.0
    vctrl = vctrl + ripple * np.sin(4 * np.pi * loop.TARGET * (time - shift))

    def train(edges):
        value = np.zeros_like(time)
        for edge in edges:
            value += np.clip((time - edge) / 100e-12 + 0.5, 0, 1)
            value -= np.clip((time - edge - PERIOD / 2) / 100e-12 + 0.5, 0, 1)
        return 1.8 * value

    return {"time": time, "ref": train(ref_edges), "fb": train(fb_edges), "vctrl": vctrl, "zero": zero}, ref_edges


def charges_of(on, off, edges, line=LINE):
    return loop.measure_charges(SimpleNamespace(vdd=1.8), on, off, edges[2] + 1e-9, C1, C2, line)


def test_cycle_charges_are_the_known_steps_through_the_ripple():
    charges = [-42e-15, -30e-15, 12e-15, -20e-15, 7e-15]
    table, edges = filter_run(charges)
    found = loop.cycle_charges(table, edges[3:9], C1, C2)
    assert found * 1e15 == pytest.approx(np.array(charges) * 1e15, abs=0.05)
    # The ripple returns to the same value at each reading, and vctrl has not settled onto zero
    instants = np.interp(edges[3:9] - loop.READ_LEAD, table["time"], table["vctrl"] - table["zero"])
    assert abs(instants[1] - instants[0]) > 5e-3


def test_a_ripple_that_follows_fb_is_not_read():
    charges = ideal()
    table, edges = filter_run(charges, slide=True)
    found = loop.cycle_charges(table, edges[3:9], C1, C2)
    assert found * 1e15 == pytest.approx(np.array(charges) * 1e15, abs=0.05)
    # A sample at a fixed instant ahead of each edge would read some 40 fC of ripple
    ripple = np.interp(edges[3:9] - loop.READ_LEAD, table["time"], table["vctrl"] - table["zero"])
    quiet, _ = filter_run(charges, ripple=0.0)
    settled = np.interp(edges[3:9] - loop.READ_LEAD, quiet["time"], quiet["vctrl"] - quiet["zero"])
    assert np.max(np.abs(ripple - settled)) * C2 > 30e-15


def test_the_twin_drift_is_taken_off():
    charges = ideal()
    on, edges = filter_run(charges, drift=10e-15)
    off, _ = filter_run(drift=10e-15)
    figures = charges_of(on, off, edges)
    assert figures["twin_first_cycle_charge_fc"] == pytest.approx(10, abs=0.05)
    assert figures["first_cycle_charge_fc"] == pytest.approx(-42, abs=0.05)
    for number in range(2, 6):
        assert figures[f"cycle{number}_charge_fc"] == pytest.approx(charges[number - 1] * 1e15, abs=0.05)


def test_an_ideal_pump_passes():
    on, edges = filter_run(ideal(), slide=True)
    off, _ = filter_run()
    figures = charges_of(on, off, edges)
    assert figures["line_charge_fc"] == pytest.approx(-42, abs=0.05)
    assert figures["first_cycle_charge_fc"] == pytest.approx(-42, abs=0.05)
    assert figures["first_step_pct"] < 0.2


def test_a_first_cycle_30_percent_high_fails_the_row():
    charges = ideal()
    charges[0] *= 1.3
    on, edges = filter_run(charges, slide=True)
    off, _ = filter_run()
    figures = charges_of(on, off, edges)
    assert figures["first_step_pct"] == pytest.approx(30, abs=0.2)
    assert figures["first_step_pct"] > 10


def test_first_step_against_the_line_in_both_orders():
    assert loop.first_step([-54.6e-15], -42e-15) == pytest.approx(30)
    assert loop.first_step([-42e-15], -54.6e-15) == pytest.approx(100 * 12.6 / 54.6)
    assert loop.first_step([54.6e-15], 42e-15) == pytest.approx(30)
    assert loop.first_step([-21e-15], -42e-15) == pytest.approx(50)
    assert loop.first_step([-84e-15], -42e-15) == pytest.approx(100)
    assert loop.first_step([42e-15], -42e-15) == pytest.approx(200)


def test_first_step_reads_the_first_cycle_and_not_the_worst():
    assert loop.first_step([-42e-15, -84e-15, -10e-15], -42e-15) == pytest.approx(0)
    assert loop.first_step([-84e-15, -42e-15, -42e-15], -42e-15) == pytest.approx(100)


@pytest.mark.parametrize("charges, reference", [([], -42e-15), ([float("nan")], -42e-15), ([-42e-15], 0.0),
                                                ([-42e-15], float("nan")), ([-42e-15], None)])
def test_first_step_of_garbled_charges_fails(charges, reference):
    with pytest.raises(MeasureError):
        loop.first_step(charges, reference)


def test_line_charge_takes_the_slope_of_the_side_of_the_error():
    # 50 ps of lag at 0.84 mA, and 20 ps of lead at 1.2 mA
    assert loop.line_charge(LINE, 25e-12) == pytest.approx(-42e-15)
    assert loop.line_charge(LINE, -45e-12) == pytest.approx(24e-15)
    swapped = LINE | {"lag": LINE["lead"], "lead": LINE["lag"]}
    assert loop.line_charge(swapped, 25e-12) == pytest.approx(-60e-15)
    assert loop.line_charge(swapped, -45e-12) == pytest.approx(16.8e-15)


@pytest.mark.parametrize("line", [LINE | {"lag": -840e-6}, LINE | {"lead": 0.0}, LINE | {"zero": float("nan")},
                                  {"zero": -25e-12, "slope": -840e-6}, {"zero": -25e-12, "lag": 840e-6}, None])
def test_a_garbled_line_fails(line):
    with pytest.raises(MeasureError):
        loop.line_charge(line, 25e-12)


def ladder(zero=-14e-12, lag=780e-6, lead=1050e-6, steps=(0, 15, 30, -15, -30), centre=0.0):
    """(pin offset, charge) of a two-sided pump on a ladder of steps (ps) about centre + zero."""
    line = {"zero": zero, "lag": lag, "lead": lead}
    return [(zero + centre + step * 1e-12, on_line(zero + centre + step * 1e-12, line)) for step in steps]


def test_charge_line_gives_the_zero_and_each_side_apart():
    line = loop.charge_line(ladder())
    assert line["zero"] == pytest.approx(-14e-12, abs=1e-16)
    assert line["lag"] == pytest.approx(780e-6)
    assert line["lead"] == pytest.approx(1050e-6)

    swapped = loop.charge_line(ladder(lag=1050e-6, lead=780e-6))
    assert (swapped["lag"], swapped["lead"]) == (pytest.approx(1050e-6), pytest.approx(780e-6))


def test_charge_line_interpolates_between_the_bracketing_points():
    # Centred 6 ps ahead of the zero, the points 6 ps ahead (6.3 fC) and 9 ps behind (-7.02 fC) bracket it
    points = ladder(lag=780e-6, lead=1050e-6, centre=-6e-12)
    line = loop.charge_line(points)
    assert line["zero"] == pytest.approx(-20e-12 + 15e-12 * 6.3 / (6.3 + 7.02), abs=1e-16)
    assert line["lag"] == pytest.approx(780e-6, rel=1e-9)
    assert line["lead"] == pytest.approx(1050e-6, rel=1e-9)


@pytest.mark.parametrize("steps", [(40, 55, 70, 85, 100), (-40, -55, -70, -85, -100)])
def test_a_ladder_on_one_side_of_the_zero_fails(steps):
    with pytest.raises(MeasureError, match="side of the zero"):
        loop.charge_line(ladder(steps=steps))


@pytest.mark.parametrize("steps", [(-10, 15, 30, 45), (-45, -30, -15, 10)])
def test_a_side_with_one_point_fails(steps):
    with pytest.raises(MeasureError, match="holds 1 point"):
        loop.charge_line(ladder(steps=steps))


@pytest.mark.parametrize("points", [[(offset, -charge) for offset, charge in ladder()],
                                    ladder()[:3],
                                    ladder()[:4] + [(ladder()[0][0], -30e-15)],
                                    ladder()[:4] + [(-44e-12, float("nan"))],
                                    ladder()[:4] + [None],
                                    None])
def test_a_garbled_charge_line_fails(points):
    with pytest.raises(MeasureError):
        loop.charge_line(points)


def test_the_first_pass_centres_the_ladder_on_its_zero():
    # fb reaches the pins 110 ps ahead of its source, and the pump's zero lies 14 ps behind ref
    skew = -110e-12
    line = {"zero": 14e-12, "lag": 780e-6, "lead": 1050e-6}
    first = [(source + skew, on_line(source + skew, line)) for source in loop.LINE_FIND]
    sources, aims = loop.ladder_aims(first, loop.LINE_FIND)
    centre = aims[0]
    # The first pass interpolates across a 60 ps segment on both halves
    assert centre == pytest.approx(14e-12, abs=4e-12)
    assert np.array(aims) - centre == pytest.approx(np.array(loop.LINE_LADDER), abs=1e-18)
    assert np.array(sources) - np.array(aims) == pytest.approx(np.full(len(aims), -skew), abs=1e-18)

    # An fb edge off its place in the first pass
    first[2] = (first[2][0] + 8e-12, first[2][1])
    with pytest.raises(MeasureError):
        loop.ladder_aims(first, loop.LINE_FIND)


def test_settled_line_from_both_passes(monkeypatch):
    skew = -110e-12
    line = {"zero": 14e-12, "lag": 780e-6, "lead": 1050e-6}
    names = []

    def points(corner, trim, vctrl, fb_rise, sources, name):
        names.append(name)
        return [(source + skew, on_line(source + skew, line)) for source in sources]

    monkeypatch.setattr(loop, "line_points", points)
    found = loop.settled_line(None, 4, 0.85, 180e-12)
    assert names == ["line_find", "line"]
    assert found["zero"] == pytest.approx(14e-12, abs=0.5e-12)
    assert found["lag"] == pytest.approx(780e-6, rel=0.02)
    assert found["lead"] == pytest.approx(1050e-6, rel=0.02)


def test_settled_line_whose_second_pass_lies_on_one_side_fails(monkeypatch):
    # The second pass's zero has moved 50 ps from the first's
    def points(corner, trim, vctrl, fb_rise, sources, name):
        zero = 14e-12 if name == "line_find" else 64e-12
        line = {"zero": zero, "lag": 780e-6, "lead": 1050e-6}
        return [(source - 110e-12, on_line(source - 110e-12, line)) for source in sources]

    monkeypatch.setattr(loop, "line_points", points)
    with pytest.raises(MeasureError, match="trim 4.*side of the zero"):
        loop.settled_line(None, 4, 0.85, 180e-12)


# ==============================================================================
# Model's gain at lock against the line
# ==============================================================================

def test_gain_error_compares_each_half_with_its_own_side():
    line = {"zero": 10e-12, "lag": 750e-6, "lead": 1000e-6}
    assert loop.gain_error({"half": "sink", "slope_a": 900e-6}, line) == pytest.approx(20)
    assert loop.gain_error({"half": "source", "slope_a": 900e-6}, line) == pytest.approx(10)
    swapped = line | {"lag": 1000e-6, "lead": 750e-6}
    assert loop.gain_error({"half": "sink", "slope_a": 900e-6}, swapped) == pytest.approx(10)
    assert loop.gain_error({"half": "source", "slope_a": 900e-6}, swapped) == pytest.approx(20)
    assert loop.gain_error({"half": "sink", "slope_a": 1500e-6}, line) == pytest.approx(100)
    assert loop.gain_error({"half": "sink", "slope_a": 375e-6}, line) == pytest.approx(50)


def test_the_sink_is_read_where_up_is_lengthened():
    # A lag lengthens up, which makes the pump sink: the lag side's charge is the sink's
    line = loop.charge_line(ladder(lag=750e-6, lead=1000e-6))
    assert loop.line_charge(line, line["zero"] + 20e-12) < 0
    assert loop.gain_error({"half": "sink", "slope_a": 750e-6}, line) == pytest.approx(0, abs=1e-6)
    assert loop.gain_error({"half": "source", "slope_a": 1000e-6}, line) == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("gain, line", [({"half": "both", "slope_a": 900e-6}, LINE),
                                        ({"half": None, "slope_a": 900e-6}, LINE),
                                        ({"half": "sink"}, LINE),
                                        ({"half": "sink", "slope_a": -900e-6}, LINE),
                                        ({"half": "sink", "slope_a": float("nan")}, LINE),
                                        ({"half": "sink", "slope_a": 900e-6}, LINE | {"lag": 0.0}),
                                        ({"half": "source", "slope_a": 900e-6}, {"zero": 0.0, "lag": 840e-6}),
                                        (None, LINE)])
def test_a_garbled_gain_comparison_fails(gain, line):
    with pytest.raises(MeasureError):
        loop.gain_error(gain, line)


def tuning_params(band=3, frequencies=(4.2e9, 4.0e9, 3.8e9)):
    params = {"vco_points": 3, "vco_vctrl_0": 0.45, "vco_vctrl_1": 0.85, "vco_vctrl_2": 1.25}
    params |= {f"vco_freq_{band}_{index}": hertz for index, hertz in enumerate(frequencies)}
    return params


def test_model_gain_reads_the_locked_band_at_the_model_own_vctrl(monkeypatch):
    import loop_analysis

    calls = []

    def stand_in(params, point, trim):
        calls.append((point, trim))
        return {"half": "source", "slope_a": 910e-6, "width_s": 0.4e-9, "offset_s": -20e-12, "both": False}

    monkeypatch.setattr(loop_analysis, "gain_at_lock", stand_in)
    gain, point = loop.model_gain(tuning_params(), 3, 5, 123.75e6)
    assert gain["slope_a"] == 910e-6
    (seen, trim), = calls
    assert trim == 5 and seen is point
    # 3.96 GHz on a line of -500 MHz/V through 4.0 GHz at 0.85 V
    assert point["vctrl"] == pytest.approx(0.93, abs=1e-6)
    assert point["kvco"] == pytest.approx(-500e6, rel=1e-6)
    assert (point["band"], point["fref"]) == (3, 123.75e6)


def test_model_gain_of_a_band_that_misses_or_fails(monkeypatch):
    import loop_analysis

    monkeypatch.setattr(loop_analysis, "gain_at_lock", lambda params, point, trim: {"half": "sink"})
    with pytest.raises(BenchError, match="does not reach"):
        loop.model_gain(tuning_params(frequencies=(4.3e9, 4.2e9, 4.1e9)), 3, 4)
    with pytest.raises(BenchError):
        loop.model_gain(tuning_params(), 5, 4)

    def failing(params, point, trim):
        raise loop_analysis.LoopError("no running table")

    monkeypatch.setattr(loop_analysis, "gain_at_lock", failing)
    with pytest.raises(BenchError, match="no running table"):
        loop.model_gain(tuning_params(), 3, 4)


def test_a_missing_cycle_fails():
    table, edges = filter_run(ideal())
    with pytest.raises(MeasureError, match="missing"):
        loop.cycle_charges(table, np.delete(edges[3:9], 2), C1, C2)
    with pytest.raises(MeasureError):
        loop.cycle_charges(table, edges[:3] - 1.5e-9, C1, C2)


@pytest.mark.parametrize("change", [lambda table: table.pop("zero"),
                                    lambda table: table["zero"].__setitem__(900, np.nan),
                                    lambda table: table.__setitem__("zero", table["zero"][:-10]),
                                    lambda table: table.__setitem__("vctrl", None)])
def test_a_missing_or_garbled_vector_fails(change):
    table, edges = filter_run(ideal())
    change(table)
    with pytest.raises(MeasureError):
        loop.cycle_charges(table, edges[3:9], C1, C2)


@pytest.mark.parametrize("c1, c2", [(C1, float("nan")), (0.0, C2), (None, C2)])
def test_a_garbled_capacitance_fails(c1, c2):
    table, edges = filter_run(ideal())
    with pytest.raises(MeasureError):
        loop.cycle_charges(table, edges[3:9], c1, c2)


def test_a_short_twin_fails():
    on, edges = filter_run(ideal())
    off, _ = filter_run(cycles=9)
    with pytest.raises(MeasureError, match="ref edges"):
        charges_of(on, off, edges)


def test_fb_leading_into_the_reading_window_fails():
    errors = ERRORS.copy()
    errors[3] = -150e-12
    on, edges = filter_run(ideal(errors), errors=errors)
    off, _ = filter_run(errors=errors)
    with pytest.raises(MeasureError, match="reading window"):
        charges_of(on, off, edges)


def test_the_locked_decks_write_zero():
    corner = SimpleNamespace(vdd=1.8, includes=lambda *levels: "* no kit")
    deck = loop.loop_deck(corner, 3, 0.85, 1e-9, 100e-9, "twin", probes=[loop.ZERO_PROBE])
    assert "wrdata twin.txt v(xtop.xcore.ref) v(xtop.fb) v(xtop.vctrl) v(clk_p) v(clk_n) i(vdd) " \
           "v(xtop.xcore.xlf.zero)" in deck


def test_the_line_deck_holds_the_output_at_the_locked_vctrl_and_trim():
    corner = SimpleNamespace(vdd=1.8, includes=lambda *levels: "* no kit")
    deck = loop.line_deck(corner, 5, 0.8874, 200e-12, [100e-12, 130e-12, 70e-12], "line")
    assert "vhold   vctrl     0  0.88740" in deck
    for line in ("vtrim0  trim0     0  {vdd}", "vtrim1  trim1     0  0", "vtrim2  trim2     0  {vdd}"):
        assert line in deck
    assert "wrdata line.txt" in deck
    assert f".options {pfd_cp.FINE_OPTIONS}" in deck

    # fb straight from its source with the divider's edge, 200 ps from 10 to 90%
    assert "xfbb" not in deck and "rfb     fb_src    fb      500" in deck
    source = next(line for line in deck.splitlines() if line.startswith("vfb"))
    times = [float(word) for word in source[source.index("(") + 1:-1].split()[0::2]]
    assert times[2] - times[1] == pytest.approx(250e-12, abs=1e-15)
    assert (times[1] + times[2]) / 2 == pytest.approx(pfd_cp.FIRST + pfd_cp.EDGE / 2 + 100e-12, abs=1e-15)

    # Settling cycles at the first offset, then each of the others for its steps
    starts = np.array(times[1::4])
    rises = starts + 125e-12 - pfd_cp.EDGE / 2 - pfd_cp.FIRST - pfd_cp.PERIOD * np.arange(starts.size)
    expected = [100e-12] * pfd_cp.SETTLE + [130e-12] * pfd_cp.STEPS + [70e-12] * pfd_cp.STEPS
    assert rises == pytest.approx(expected, abs=1e-15)


@pytest.mark.parametrize("rise", [100e-12, 250e-12])
def test_fb_rises_reads_the_ten_to_ninety_percent_edge(rise):
    # Linear ramps from 0 to vdd over rise / 0.8, every period, after a first edge that is skipped
    vdd, ramp = 1.8, rise / 0.8
    points = [(0.0, 0.0)]
    for start in np.arange(3) * loop.PERIOD + 1e-9:
        points += [(start, 0.0), (start + ramp, vdd), (start + loop.PERIOD / 2, vdd), (start + loop.PERIOD / 2 + ramp, 0.0)]
    time, fb = (np.array(values) for values in zip(*points))
    rises = loop.fb_rises(time, fb, vdd, 2e-9)
    assert rises == pytest.approx([rise, rise], rel=1e-9)


def test_fb_rises_without_an_edge_fails():
    time = np.linspace(0, 20e-9, 100)
    with pytest.raises(loop.MeasureError):
        loop.fb_rises(time, np.zeros_like(time), 1.8, 0.0)


# ==============================================================================
# Capacitance attached to vctrl
# ==============================================================================

class StandInCorner:
    """A corner whose cells are stand-ins: a pump with 50 fF on its output, and no kit."""

    def __init__(self, folder):
        self.folder = folder
        self.vdd = 1.8
        self.header = folder / "header.spice"
        self.netlist = folder / "cells.spice"
        self.header.write_text("* no kit\n")
        self.netlist.write_text(
            ".subckt bias_cgm en nbias pbias vdd vss\nrn nbias vss 10k\nrp pbias vss 10k\n.ends\n"
            ".subckt charge_pump up up_b dn dn_b en trim0 trim1 trim2 nbias out vdd vss\n"
            "cout out vss 50f\nrleak out vss 1g\n.ends\n")

    def includes(self, *levels):
        return f'.include "{self.header}"\n.include "{self.netlist}"'


def test_attached_capacitance_is_the_pump_and_the_wire(tmp_path):
    # 50 fF of the stand-in pump and the top level's 20 fF wire load on vctrl
    farads = loop.attached_capacitance(StandInCorner(tmp_path), 0.85)
    assert farads == pytest.approx(70e-15, rel=0.02)


def test_attached_capacitance_fails_without_a_value(tmp_path, monkeypatch):
    monkeypatch.setattr(loop.spicerun, "run", lambda folder, name, deck: "no value printed\n")
    with pytest.raises(BenchError):
        loop.attached_capacitance(StandInCorner(tmp_path), 0.85)


def test_fb_slope_gives_the_source_edge_less_the_drive():
    # tanh(g sin(2 pi f t)) crosses 10 and 90% at g sin = -+atanh(0.8)
    slope = loop.fb_slope(175e-12)
    source = 2 * np.arcsin(np.arctanh(0.8) / slope) / (2 * np.pi * loop.FREF)
    assert source == pytest.approx(175e-12 - loop.FB_EXTRA, rel=1e-3)
    assert loop.fb_slope(100e-12) > 2 * loop.fb_slope(250e-12)


@pytest.mark.parametrize("rise", [10e-12, np.nan, 2e-9])
def test_fb_slope_of_an_impossible_edge_fails(rise):
    with pytest.raises(BenchError):
        loop.fb_slope(rise)

