# ------------------------------------------------------------------------------
# test_model_fit.py   Known answers for the block measurements
# ------------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path[:0] = [str(Path(__file__).resolve().parents[1] / folder) for folder in ("benches", "model")]
import model_fit  # noqa: E402
import waveform  # noqa: E402
from spicerun import BenchError  # noqa: E402
from waveform import MeasureError  # noqa: E402

VDD = 1.8


# ==============================================================================
# Loop filter
# ==============================================================================

def admittance(omega, r1, c1, c2):
    s = 1j * omega
    value = s * c2 + s * c1 / (1 + s * r1 * c1)
    return omega, value.real, value.imag


def test_filter_elements_of_a_known_network():
    low, high = admittance(2 * np.pi * 1e3, 7.5e3, 19e-12, 0.31e-12), admittance(2 * np.pi * 1e9, 7.5e3, 19e-12, 0.31e-12)
    r1, c1, c2 = model_fit.filter_elements(low, high)
    assert r1 == pytest.approx(7.5e3, rel=1e-3)
    assert c1 == pytest.approx(19e-12, rel=1e-3)
    assert c2 == pytest.approx(0.31e-12, rel=1e-3)


def test_filter_elements_follow_r1():
    low, high = admittance(2 * np.pi * 1e3, 15e3, 19e-12, 0.31e-12), admittance(2 * np.pi * 1e9, 15e3, 19e-12, 0.31e-12)
    assert model_fit.filter_elements(low, high)[0] == pytest.approx(15e3, rel=1e-3)


def test_filter_without_resistive_part_raises():
    with pytest.raises(MeasureError):
        model_fit.filter_elements((2 * np.pi * 1e3, 0.0, 1e-7), (2 * np.pi * 1e9, 0.0, 1e-2))


# ==============================================================================
# Edges and delays
# ==============================================================================

def square(time, period, start, low=0.0, high=VDD):
    return np.where(((time - start) % period) < period / 2, high, low)


def test_stage_delay_takes_the_latest_input_edge():
    inputs = np.arange(0, 20e-9, 0.125e-9)
    outputs = np.array([5.04e-9, 10.04e-9, 15.04e-9])
    assert model_fit.stage_delay(inputs, outputs) == pytest.approx(40e-12)
    with pytest.raises(MeasureError):
        model_fit.stage_delay(np.array([30e-9]), outputs)


def test_divider_delay_sums_the_stages():
    time = np.arange(0, 40e-9, 1e-12)
    tank = 0.25e-9
    delays = [30e-12, 50e-12, 100e-12, 120e-12, 110e-12, 130e-12]
    nodes = {"outp": VDD + 0.4 * np.sin(2 * np.pi * time / tank), "outn": VDD - 0.4 * np.sin(2 * np.pi * time / tank)}
    period, start = tank, 0.0
    levels = []
    for delay in delays:
        period, start = 2 * period, start + delay
        levels.append(square(time, period, start))
    nodes |= {"div2_p": levels[0], "div2_n": VDD - levels[0], "div4_p": levels[1], "div4_n": VDD - levels[1],
              "div4": levels[2], "div8": levels[3], "div16": levels[4], "fb": levels[5], "time": time}
    assert model_fit.divider_delay(nodes, VDD, 5e-9) == pytest.approx(sum(delays), abs=2e-12)


def test_pfd_overlap_of_known_pulses():
    time = np.arange(0, 40e-9, 1e-12)
    up = np.where(((time - 2e-9) % 8e-9) < 0.40e-9, VDD, 0.0)
    dn = np.where(((time - 2.05e-9) % 8e-9) < 0.40e-9, VDD, 0.0)
    table = {"time": time, "up": up, "dn": dn}
    assert model_fit.pfd_overlap(table, VDD) == pytest.approx(0.35e-9, abs=2e-12)
    swapped = {"time": time, "up": dn, "dn": up}
    assert model_fit.pfd_overlap(swapped, VDD) == pytest.approx(0.35e-9, abs=2e-12)


def test_pfd_overlap_needs_pulses():
    time = np.arange(0, 40e-9, 1e-12)
    with pytest.raises(MeasureError):
        model_fit.pfd_overlap({"time": time, "up": np.zeros_like(time), "dn": np.zeros_like(time)}, VDD)


def test_reference_delay():
    time = np.arange(0, 40e-9, 1e-12)
    table = {"time": time, "ref_in": square(time, 8e-9, 2e-9), "ref": square(time, 8e-9, 2.13e-9)}
    assert model_fit.ref_delay(table, VDD) == pytest.approx(0.13e-9, abs=2e-12)


# ==============================================================================
# Start, bias and window
# ==============================================================================

def test_start_time_of_a_growing_sine():
    time = np.arange(0, 30e-9, 2e-12)
    enabled, rate = 1e-9, 1.0e9
    envelope = np.where(time > enabled, np.minimum(1e-4 * np.exp(rate * (time - enabled)), 0.5), 0.0)
    outp = VDD + envelope * np.sin(2 * np.pi * 4e9 * time)
    found = model_fit.start_time(time, outp, 2 * VDD - outp, enabled)
    # 0.9 of 1 V differential is reached when 2e-4 exp(rt) = 0.9
    assert found == pytest.approx(np.log(0.9 / 2e-4) / rate, rel=0.05)


def test_start_time_of_a_dead_oscillator_raises():
    time = np.arange(0, 30e-9, 2e-12)
    with pytest.raises(MeasureError):
        model_fit.start_time(time, np.full_like(time, VDD), np.full_like(time, VDD), 1e-9)


def test_bias_time_constant():
    time = np.arange(0, 2e-6, 1e-9)
    vmid = np.where(time > 1.05e-9, 0.85 * (1 - np.exp(-(time - 1.05e-9) / 100e-9)), 0.0)
    table = {"time": time, "vmid": vmid, "vmid_s": np.full_like(time, 0.85)}
    tau, final = model_fit.bias_tau(table)
    assert tau == pytest.approx(100e-9, rel=0.01)
    assert final == pytest.approx(0.85)


def window_table(lag_from, lead_from):
    time = np.arange(0, model_fit.CLOCK_START + (model_fit.WINDOW_CYCLES + 1) * model_fit.WINDOW_PERIOD, 10e-12)
    samples = model_fit.CLOCK_START + (np.arange(model_fit.WINDOW_CYCLES) + 0.5) * model_fit.WINDOW_PERIOD
    table = {"time": time}
    for name, first in (("lag", lag_from), ("lead", lead_from)):
        level = np.zeros_like(time)
        for cycle, sample in enumerate(samples):
            if cycle >= first:
                level[np.abs(time - sample) < 1e-9] = VDD
        table[f"outside_{name}"] = level
    return table


@pytest.mark.parametrize("lag, lead, expected", [(5, 7, 0.50e-9), (7, 5, 0.50e-9), (3, 9, 0.40e-9)])
def test_window_threshold_is_the_least_side(lag, lead, expected):
    assert model_fit.window_threshold(window_table(lag, lead), VDD) == pytest.approx(expected)


@pytest.mark.parametrize("lag, lead", [(0, 5), (5, 99)])
def test_window_threshold_without_a_step_raises(lag, lead):
    with pytest.raises(MeasureError):
        model_fit.window_threshold(window_table(lag, lead), VDD)


def test_echoed_values_are_checked():
    log = "pump_sink 0 3.0e-04\npump_sink 1 3.7e-04\n"
    assert model_fit.echoed(log, "pump_sink", 2) == [[0.0, 3.0e-4], [1.0, 3.7e-4]]
    with pytest.raises(MeasureError):
        model_fit.echoed(log, "pump_sink", 8)
    with pytest.raises(MeasureError):
        model_fit.echoed("pump_source nan?\n", "pump_source", 1)


def test_tail_turn_on_time():
    time = np.arange(0, 1e-6, 1e-9)
    current = np.where(time > 1.05e-9, 4.5e-3 * (1 - np.exp(-(time - 1.05e-9) / 20e-9)), 0.0) + 0.1e-3
    table = {"time": time, "supply": -current}
    assert model_fit.tail_time(table, 1.05e-9) == pytest.approx(20e-9 * np.log(10), rel=0.02)
    with pytest.raises(MeasureError):
        model_fit.tail_time({"time": time, "supply": np.full_like(time, -0.1e-3)}, 1.05e-9)


# ==============================================================================
# Pump operating point
# ==============================================================================

PUMP_PRINT = """cp_en = 0.0000000000e+00
m.xcp.xm1.msky130_fd_pr__pfet_01v8#body = 1.8000000000e+00
xcp.replica = 4.4602513780e-01
xcp.vbn = 8.9618464527e-01
xcp.vbp = 5.0126996235e-01
xcp.xr3.t2 = 8.9852192926e-01
"""


def test_pump_nodes_keeps_only_the_pump():
    nodes = model_fit.pump_nodes(PUMP_PRINT)
    assert nodes == {"xcp.replica": 0.4460251378, "xcp.vbn": 0.89618464527, "xcp.vbp": 0.50126996235,
                     "xcp.xr3.t2": 0.89852192926}
    assert ".nodeset v(xcp.vbn)=0.8961846453\n" in model_fit.nodeset_lines(nodes)


def test_pump_nodes_garbled_or_missing_raises():
    with pytest.raises(MeasureError):
        model_fit.pump_nodes(PUMP_PRINT.replace("5.0126996235e-01", "5.0126Note: gmin"))
    with pytest.raises(MeasureError):
        model_fit.pump_nodes(PUMP_PRINT.replace("xcp.vbp", "xcp.vbq"))
    with pytest.raises(MeasureError):
        model_fit.pump_nodes("")


def test_pump_presets_need_every_level_alike(tmp_path):
    (tmp_path / "pump_bias_0.txt").write_text(PUMP_PRINT)
    (tmp_path / "pump_bias_1.txt").write_text(PUMP_PRINT.replace("5.0126996235e-01", "4.9590386258e-01"))
    first, second = model_fit.pump_presets(tmp_path, 2)
    assert (first["xcp.vbp"], second["xcp.vbp"]) == (0.50126996235, 0.49590386258)
    with pytest.raises(MeasureError):
        model_fit.pump_presets(tmp_path, 3)
    (tmp_path / "pump_bias_1.txt").write_text(PUMP_PRINT.replace("xcp.xr3.t2", "xcp.xr3.t1"))
    with pytest.raises(MeasureError):
        model_fit.pump_presets(tmp_path, 2)


# ==============================================================================
# Pump charge runs
# ==============================================================================

class FakeCorner:
    vdd = 1.8

    def includes(self, *levels):
        return "* includes"


def pwl_points(text):
    """(time, level) pairs of a pwl() source as the decks write it."""
    text = text[text.index("pwl(") + 4:text.rindex(")")]
    numbers = [float(field) for field in text.replace("+", " ").split()]
    return np.array(numbers[0::2]), np.array(numbers[1::2])


def source_text(deck, name):
    """Text of a deck's source line with its continuation lines."""
    lines = deck.splitlines()
    first = next(index for index, line in enumerate(lines) if line.split()[:1] == [name])
    text = [lines[first]]
    for line in lines[first + 1:]:
        if not line.startswith("+"):
            break
        text.append(line)
    return "\n".join(text)


def test_pulse_plan_samples_every_cell_after_its_gap():
    pulses, samples, moves = model_fit.pulse_plan()
    widths, levels, gaps = model_fit.GRID
    cells = [(gap, level, width) for gap in range(gaps) for level in range(levels) for width in range(widths)]
    assert sorted(samples) == cells
    starts = [edge for edge, _ in pulses]
    assert np.all(np.diff(starts) >= model_fit.PULSE_GAPS[0] - 1e-15)
    for (gap, level, width), edge in samples.items():
        index = starts.index(edge)
        assert pulses[index][1] == model_fit.PULSE_WIDTHS[width]
        assert edge - starts[index - 1] == pytest.approx(model_fit.PULSE_GAPS[gap], abs=1e-15)
        if gap == 0:
            # The last of a train of its own width
            train = pulses[index - model_fit.PULSE_TRAIN + 1:index + 1]
            assert {pulse[1] for pulse in train} == {model_fit.PULSE_WIDTHS[width]}
            assert index + 1 == len(pulses) or pulses[index + 1][1] != model_fit.PULSE_WIDTHS[width] \
                or starts[index + 1] - edge > model_fit.PULSE_GAPS[0]
    # Each level is reached well before the quiet window of its off current
    for (time, level) in moves:
        last = samples[(1, level, widths - 1)]
        assert time > max(start for start in starts if start < time) + model_fit.PULSE_GAPS[0]
        assert time + model_fit.PULSE_SLEW < last - model_fit.PULSE_QUIET
        assert all(time < samples[(gap, level, width)] for gap in range(gaps) for width in range(widths))


def test_pulse_source_gives_each_width_between_half_supply_points():
    pulses = [(2e-9, 1.5e-9), (10e-9, 0.25e-9), (18e-9, 0.0), (26e-9, 0.03e-9)]
    time, level = pwl_points(model_fit.pulse_pwl(pulses, VDD))
    grid = np.arange(0, 30e-9, 0.1e-12)
    wave = np.interp(grid, time, level)
    rises = waveform.crossings(grid, wave, VDD / 2 - 1e-6, "rise")
    falls = waveform.crossings(grid, wave, VDD / 2 - 1e-6, "fall")
    assert rises.size == falls.size == 4
    assert rises == pytest.approx([edge for edge, _ in pulses], abs=0.2e-12)
    assert falls - rises == pytest.approx([width for _, width in pulses], abs=0.2e-12)
    assert np.max(wave[(grid > 17e-9) & (grid < 19e-9)]) == pytest.approx(VDD / 2)
    inverted_time, inverted = pwl_points(model_fit.pulse_pwl(pulses, VDD, inverted=True))
    assert np.array_equal(inverted_time, time) and inverted == pytest.approx(VDD - level)


@pytest.mark.parametrize("half, pulsed, held", [("sink", "up", "dn"), ("source", "dn", "up")])
def test_pulse_deck_pulses_one_half_and_holds_the_output(half, pulsed, held):
    deck = model_fit.pulse_deck(FakeCorner(), half, 6)
    assert "\nxcp      up up_b dn dn_b en trim0 trim1 trim2 nbias out vdd 0  charge_pump\n" in deck
    assert f"\nv{held}      {held}       0  0\n" in deck and f"\nv{held}_b    {held}_b     0  {VDD}\n" in deck
    assert "\nven      en       0  1.8\n" in deck
    assert [float(line.split()[3]) for line in deck.splitlines() if line.startswith("vtrim")] == [0, VDD, VDD]
    _, drive = pwl_points(source_text(deck, f"v{pulsed}"))
    _, complement = pwl_points(source_text(deck, f"v{pulsed}_b"))
    assert drive[0] == 0 and complement == pytest.approx(VDD - drive)
    _, hold = pwl_points(source_text(deck, "vhold"))
    assert hold[0] == model_fit.MISMATCH_AT
    assert list(hold[2::2]) == model_fit.pulse_levels(VDD)
    assert f"wrdata pulse_{half}_6.txt i(vhold)" in deck
    train = model_fit.train_deck(FakeCorner(), half, 6)
    assert f"\nv{held}      {held}       0  0\n" in train and ".options method=trap reltol=1e-4" in train
    _, levels = pwl_points(source_text(train, "vhold"))
    assert levels[0] == model_fit.MISMATCH_AT and list(levels[2::2]) == model_fit.DENSE_LEVELS
    drive_time, drive = pwl_points(source_text(train, f"v{pulsed}"))
    assert drive_time[np.argmax(drive > 0)] == pytest.approx(model_fit.PULSE_FIRST + model_fit.PULSE_EDGE / 2)
    assert f"wrdata train_{half}_6.txt i(vhold)" in train
    with pytest.raises(BenchError):
        model_fit.train_deck(FakeCorner(), half, 7)
    with pytest.raises(BenchError):
        model_fit.pulse_deck(FakeCorner(), "both", 6)


def test_running_train_samples_each_width_after_its_own_pulses():
    after = 50e-6
    pulses, samples, moves, quiet = model_fit.dense_plan(after)
    assert sorted(samples) == [(level, width) for level in range(len(model_fit.DENSE_LEVELS))
                               for width in range(len(model_fit.DENSE_WIDTHS))]
    starts = [edge for edge, _ in pulses]
    assert starts[0] > after and np.all(np.diff(starts) >= model_fit.PULSE_GAPS[0] - 1e-15)
    for (level, width), edge in samples.items():
        index = starts.index(edge)
        repeated = pulses[index - model_fit.DENSE_REPEAT + 1:index + 1]
        assert {pulse[1] for pulse in repeated} == {model_fit.DENSE_WIDTHS[width]}
        assert edge - starts[index - 1] == pytest.approx(model_fit.PULSE_GAPS[0], abs=1e-15)
        # The level is held and its quiet window lies between the move and the train
        time, volts = moves[level]
        assert volts == model_fit.DENSE_LEVELS[level]
        assert time + model_fit.PULSE_SLEW < quiet[level][0] < quiet[level][1] < edge
    assert [volts for _, volts in moves] == model_fit.DENSE_LEVELS


def test_running_widths_are_whole_steps_that_read_back():
    widths = model_fit.dense_widths(0.26e-9, 0.3e-9)
    assert widths == [0.25e-9, 0.275e-9, 0.3e-9]
    assert all(float(f"{width:.9g}") == width for width in model_fit.DENSE_WIDTHS)
    assert model_fit.DENSE_WIDTHS[0] <= 0.28e-9 and model_fit.DENSE_WIDTHS[-1] >= 0.6e-9
    with pytest.raises(ValueError):
        model_fit.dense_widths(0.4e-9, 0.3e-9)


def dense_record(charge, half, after, off=1.5e-6):
    """A running train whose sample pulses move charge(level, width) and whose other pulses 40 fC."""
    pulses, samples, _, _ = model_fit.dense_plan(after)
    return train_record(pulses, samples, charge, half, off, 40e-15)


@pytest.mark.parametrize("half", model_fit.HALVES)
def test_running_charges_of_a_known_record(half):
    def charge(level, width):
        return (20 + 2 * width + 5 * level) * 1e-15
    found = model_fit.dense_charges(dense_record(charge, half, 1e-6), half, 1e-6)
    expected = np.array([[charge(level, width) for width in range(len(model_fit.DENSE_WIDTHS))]
                         for level in range(len(model_fit.DENSE_LEVELS))])
    assert found == pytest.approx(expected, rel=1e-6, abs=1e-20)
    # The other half's sign reads as charge against the half's own way, which fails
    other = "source" if half == "sink" else "sink"
    with pytest.raises(MeasureError):
        model_fit.dense_charges(dense_record(charge, half, 1e-6), other, 1e-6)


def test_short_or_garbled_running_record_fails():
    record = dense_record(lambda level, width: (20 + width) * 1e-15, "sink", 1e-6)
    short = {name: values[:len(values) // 2] for name, values in record.items()}
    with pytest.raises(MeasureError):
        model_fit.dense_charges(short, "sink", 1e-6)
    with pytest.raises(MeasureError):
        model_fit.dense_charges(record, "both", 1e-6)
    tables = {(half, trim): np.ones((3, len(model_fit.DENSE_WIDTHS))) * 1e-14 for half in model_fit.HALVES
              for trim in model_fit.DENSE_TRIMS}
    assert len(model_fit.dense_params(tables)) == 2 + len(model_fit.DENSE_WIDTHS) + 3 + 2 * 5 * 3 * len(model_fit.DENSE_WIDTHS)
    with pytest.raises(MeasureError):
        model_fit.dense_params({key: table for key, table in tables.items() if key != ("sink", 4)})
    with pytest.raises(MeasureError):
        model_fit.dense_params(tables | {("sink", 4): np.ones((2, 5))})


def known_charge(gap, level, width):
    """Charges (C) all unlike, each rising with the width."""
    return (1 + gap) * (1 + 0.5 * level) * (10 + 3 * width + level) * 1e-15


def pulse_record(charge, half, off=2e-6, other=50e-15, levels=model_fit.GRID[1]):
    """A charge run whose sample pulses move charge(gap, level, width) and whose other pulses `other`."""
    pulses, samples, _ = model_fit.pulse_plan(levels)
    return train_record(pulses, samples, charge, half, off, other)


def train_record(pulses, samples, charge, half, off, other):
    """Time and output current of pulses whose samples move charge(*key) and the rest `other`,
    each in the half's own direction over 2 ns, over an off current."""
    sampled = {edge: key for key, edge in samples.items()}
    sign = -1.0 if half == "sink" else 1.0
    points = [(0.0, off)]
    for edge, _ in pulses:
        moved = charge(*sampled[edge]) if edge in sampled else other
        amps = sign * moved / 2e-9
        start, stop = edge + 0.1e-9, edge + 2.1e-9
        points += [(start, off), (start + 1e-12, off + amps), (stop, off + amps), (stop + 1e-12, off)]
    points.append((pulses[-1][0] + 10e-9, off))
    time, current = (np.array(column) for column in zip(*points))
    return {"time": time, "current": current}


@pytest.mark.parametrize("half", model_fit.HALVES)
def test_pulse_charges_of_a_known_record(half):
    levels = model_fit.pulse_levels(VDD)
    charges = model_fit.pulse_charges(pulse_record(known_charge, half), half, levels)
    expected = np.array([[[known_charge(gap, level, width) for width in range(5)] for level in range(7)]
                         for gap in range(2)])
    assert charges.shape == expected.shape
    assert np.max(np.abs(charges - expected)) < 1e-19


def test_pulse_charges_of_the_wrong_half_or_a_short_record_raise():
    levels = model_fit.pulse_levels(VDD)
    with pytest.raises(MeasureError):
        model_fit.pulse_charges(pulse_record(known_charge, "sink"), "source", levels)
    short = pulse_record(known_charge, "sink")
    keep = short["time"] < short["time"][-1] - 5e-9
    with pytest.raises(MeasureError):
        model_fit.pulse_charges({name: values[keep] for name, values in short.items()}, "sink", levels)
    with pytest.raises(MeasureError):
        model_fit.pulse_charges(pulse_record(known_charge, "sink"), "up", levels)


def test_missing_pulse_record_raises(tmp_path):
    with pytest.raises(MeasureError):
        model_fit.waveform.read_wrdata(tmp_path / "pulse_sink_0.txt", ["current"])


def test_charge_params_need_every_half_and_trim():
    tables = {(half, trim): np.ones((2, 7, 5)) * 1e-13 for half in model_fit.HALVES for trim in range(8)}
    params = model_fit.charge_params(VDD, tables)
    assert params["pump_level_6"] == VDD and params["pump_width_4"] == 1.5e-9 and params["pump_gap_1"] == 1e-6
    assert len([name for name in params if name.startswith("pump_charge_")]) == 2 * 8 * 2 * 7 * 5
    with pytest.raises(MeasureError):
        model_fit.charge_params(VDD, {key: table for key, table in tables.items() if key != ("source", 7)})
    with pytest.raises(MeasureError):
        model_fit.charge_params(VDD, tables | {("sink", 2): np.ones((2, 6, 5))})


# ==============================================================================
# Charge table look-up
# ==============================================================================

def random_table(seed=7):
    """A charge table of unlike values on the fit's grid, and its arrays by (half, trim)."""
    generator = np.random.default_rng(seed)
    tables = {(half, trim): generator.uniform(50e-15, 1500e-15, (2, 7, 5))
              for half in model_fit.HALVES for trim in range(8)}
    return model_fit.charge_params(VDD, tables), tables


def test_charge_look_up_is_exact_at_grid_points():
    params, tables = random_table()
    levels = model_fit.pulse_levels(VDD)
    for half, trim, gap, level, width in [("sink", 3, 0, 3, 2), ("source", 5, 1, 6, 4), ("sink", 0, 1, 0, 0)]:
        found = model_fit.pulse_charge(params, half, trim, model_fit.PULSE_WIDTHS[width], levels[level],
                                       model_fit.PULSE_GAPS[gap])
        assert found == pytest.approx(tables[(half, trim)][gap, level, width], rel=1e-12, abs=0)


def test_charge_look_up_is_linear_between_points_on_every_axis():
    # Shares of 0.25 in width, 0.5 in level and 0.75 in the logarithm of the gap, so a
    # swap of two axes gives another answer
    params, tables = random_table()
    table = tables[("source", 2)]
    width = 0.25e-9 + 0.25 * 0.25e-9
    volts = 0.9 + 0.5 * 0.3
    gap = 8e-9 * 125 ** 0.75
    expected = 0.0
    for gap_index, gap_weight in ((0, 0.25), (1, 0.75)):
        for level_index, level_weight in ((3, 0.5), (4, 0.5)):
            for width_index, width_weight in ((1, 0.75), (2, 0.25)):
                expected += gap_weight * level_weight * width_weight * table[gap_index, level_index, width_index]
    assert model_fit.pulse_charge(params, "source", 2, width, volts, gap) == pytest.approx(expected, rel=1e-12, abs=0)
    swapped = model_fit.pulse_charge(params, "source", 2, width, volts, 8e-9 * 125 ** 0.25)
    assert abs(swapped - expected) > 1e-3 * expected


def test_charge_look_up_beyond_the_table():
    # Widths extend along the last segment, levels and gaps are held at the table's ends
    params, tables = random_table()
    table = tables[("sink", 4)]
    last = table[0, 3, 4] + (table[0, 3, 4] - table[0, 3, 3]) * 3
    for width, volts, gap, expected in ((3e-9, 0.9, 8e-9, last), (1e-9, -0.2, 8e-9, table[0, 0, 3]),
                                        (1e-9, 2.5, 8e-9, table[0, 6, 3]), (1e-9, 0.9, 4e-9, table[0, 3, 3]),
                                        (1e-9, 0.9, 5e-6, table[1, 3, 3])):
        found = model_fit.pulse_charge(params, "sink", 4, width, volts, gap)
        assert found == pytest.approx(expected, rel=1e-12, abs=0)
    with pytest.raises(model_fit.ParameterError):
        model_fit.pulse_charge(params, "sink", 4, -1e-12, 0.9, 8e-9)
    with pytest.raises(model_fit.ParameterError):
        model_fit.pulse_charge(params, "sink", 4, 1e-9, 0.9, 0.0)


def test_charge_slope_of_the_segment_from_the_width():
    params, tables = random_table()
    table = tables[("source", 1)]
    assert model_fit.charge_slope(params, "source", 1, 0.5e-9, 0.6, 8e-9) == \
        pytest.approx((table[0, 2, 3] - table[0, 2, 2]) / 0.5e-9, rel=1e-12, abs=0)
    assert model_fit.charge_slope(params, "source", 1, 0.3e-9, 0.6, 8e-9) == \
        pytest.approx((table[0, 2, 2] - table[0, 2, 1]) / 0.25e-9, rel=1e-12, abs=0)
    assert model_fit.charge_slope(params, "source", 1, 4e-9, 0.6, 8e-9) == \
        pytest.approx((table[0, 2, 4] - table[0, 2, 3]) / 0.5e-9, rel=1e-12, abs=0)


@pytest.mark.parametrize("change", [
    lambda params: params.pop("pump_charge_sink_5_1_2_3"),
    lambda params: params.pop("pump_gap_points"),
    lambda params: params.update(pump_width_2=0.2e-9),
    lambda params: params.update(pump_charge_source_0_0_0_1=float("nan")),
])
def test_missing_or_garbled_charge_table_raises(change):
    params, _ = random_table()
    change(params)
    with pytest.raises(model_fit.ParameterError):
        for half in model_fit.HALVES:
            for trim in range(8):
                model_fit.pulse_charge(params, half, trim, 0.6e-9, 0.7, 8e-9)


# ==============================================================================
# Charge table in the model's pump
# ==============================================================================

PUMP_BENCH = """
module pump_bench;
  timeunit 1s;
  timeprecision 1fs;

  logic       tick = 1'b0, up = 1'b0, dn = 1'b0, en = 1'b1;
  logic [2:0] trim = 3'd0;
  real        vctrl = 0.9, charge, current, charge_time;

  charge_pump pump (.*);

  always #(25e-12) tick = !tick;

  // Plan lines: time, what (0 up, 1 dn, 2 vctrl, 3 trim, 4 print the charge into vctrl), value
  initial begin
    string plan;
    int    file, what;
    real   time_of, value;

    if (!$value$plusargs("plan=%s", plan)) $fatal(1, "no plan");
    file = $fopen(plan, "r");
    while ($fscanf(file, "%f %d %f", time_of, what, value) == 3) begin
      if (time_of > $realtime) #(time_of - $realtime);
      case (what)
        0: up    = value > 0.5;
        1: dn    = value > 0.5;
        2: vctrl = value;
        3: trim  = 3'(int'(value));
        4: $display("charge %.12e", charge + current * ($realtime - charge_time));
        default: $fatal(1, "plan line of kind %0d", what);
      endcase
    end
    $finish;
  end
endmodule
"""


@pytest.fixture(scope="module")
def pump_bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pump_bench")
    (folder / "pump_bench.sv").write_text(PUMP_BENCH)
    model = Path(__file__).resolve().parents[1] / "model"
    sources = [model / "limtank_params.sv", model / "charge_pump.sv", folder / "pump_bench.sv"]
    done = subprocess.run(["verilator", "--binary", "--timing", "-Wno-ZERODLY", "--top-module", "pump_bench",
                           "-Mdir", str(folder / "obj"), "-o", "../pump_bench", "-CFLAGS", "-O1"]
                          + [str(source) for source in sources],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert done.returncode == 0, done.stdout[-3000:]
    return folder / "pump_bench"


def write_pump_params(path, params):
    lines = [f"vdd {VDD}"] + [f"{name} {value!r}" for name, value in params.items()]
    path.write_text("\n".join(lines) + "\n")


def run_pump(simulator, folder, params, events):
    """The model's pump on a plan of (time, what, value) events; the charges it printed."""
    if params is not None:
        write_pump_params(folder / "params.txt", params)
    (folder / "plan.txt").write_text("".join(f"{time!r} {what} {value!r}\n" for time, what, value in sorted(events)))
    done = subprocess.run([str(simulator), f"+params={folder / 'params.txt'}", f"+plan={folder / 'plan.txt'}"],
                          cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    return done, np.array([float(line.split()[1]) for line in done.stdout.splitlines() if line.startswith("charge ")])


def pulse_events(pulses):
    """Events of (half, trim, start, width, vctrl) pulses, the charge printed before and 1 ns after each group
    of pulses that start together."""
    events = []
    for index, (half, trim, start, width, volts) in enumerate(pulses):
        events += [(start - 2e-12, 2, volts), (start - 2e-12, 3, trim), (start, half, 1), (start + width, half, 0)]
    for start in sorted({pulse[2] for pulse in pulses}):
        end = max(pulse[2] + pulse[3] for pulse in pulses if pulse[2] == start)
        events += [(start - 1e-12, 4, 0), (end + 1e-9, 4, 0)]
    return events


def test_model_pump_delivers_the_table_charge(pump_bench, tmp_path):
    params, _ = random_table(11)
    # (half, trim, start, width, vctrl): first pulses of both halves together, running gaps, gaps
    # under and over the table's, levels between points and beyond, a width beyond the widest
    pulses = [(0, 3, 2e-9, 0.5e-9, 0.9), (1, 3, 2e-9, 0.38e-9, 0.9),
              (0, 3, 10e-9, 0.38e-9, 0.75), (1, 3, 10e-9, 1.2e-9, 0.75),
              (0, 3, 14e-9, 1.2e-9, 1.31), (0, 6, 80e-9, 0.25e-9, 0.45), (1, 6, 400e-9, 1.5e-9, 1.7),
              (1, 6, 3e-6, 3e-9, 0.1), (0, 0, 3.01e-6, 0.7e-9, 0.1), (0, 7, 3.02e-6, 0.3e-9, 1.8)]
    last, expected = {}, {}
    for half, trim, start, width, volts in pulses:
        gap = start - last[half] if half in last else model_fit.PULSE_GAPS[-1]
        last[half] = start
        sign = -1.0 if half == 0 else 1.0
        moved = sign * model_fit.pulse_charge(params, model_fit.HALVES[half], trim, width, volts, gap)

        # Within 0.2 V of the rail that a half drives toward, its charge at the pulse's start falls
        # linearly to zero
        room = volts if half == 0 else VDD - volts
        if room < 0.2:
            moved -= sign * (1 - room / 0.2) * model_fit.pulse_charge(params, model_fit.HALVES[half], trim, 0.0, volts, gap)
        expected[start] = expected.get(start, 0.0) + moved
    done, printed = run_pump(pump_bench, tmp_path, params, pulse_events(pulses))
    assert done.returncode == 0, done.stdout[-2000:]
    assert printed.size == 2 * len(expected)
    moved = printed[1::2] - printed[0::2]
    assert moved == pytest.approx([expected[start] for start in sorted(expected)], rel=1e-5, abs=0)


def test_model_pump_stops_at_the_rail_it_drives_toward(pump_bench, tmp_path):
    # 1 mA at every level: vctrl reaches the rail halfway through a 1 ns pulse, and the charge
    # stops there within one 50 ps step; a move that stays off the rail changes nothing
    tables = {(half, trim): np.broadcast_to(np.array(model_fit.PULSE_WIDTHS) * 1e-3, (2, 7, 5))
              for half in model_fit.HALVES for trim in range(8)}
    params = model_fit.charge_params(VDD, tables)
    pulses = [(0, 4, 2.01e-9, 1e-9, 0.6), (1, 4, 20.01e-9, 1e-9, 1.2), (0, 4, 40.01e-9, 1e-9, 0.6)]
    events = pulse_events(pulses) + [(2.51e-9, 2, 0.0), (20.51e-9, 2, VDD), (40.51e-9, 2, 0.5)]
    done, printed = run_pump(pump_bench, tmp_path, params, events)
    assert done.returncode == 0, done.stdout[-2000:]
    sink, source, inside = printed[1::2] - printed[0::2]
    assert 0.5e-12 * (1 - 1e-6) <= -sink <= 0.55e-12
    assert 0.5e-12 * (1 - 1e-6) <= source <= 0.55e-12
    assert inside == pytest.approx(-1e-12, rel=1e-5, abs=0)


@pytest.mark.parametrize("change, message", [
    (lambda params: params.pop("pump_charge_source_6_1_4_2"), "gives no pump_charge_source_6_1_4_2"),
    (lambda params: params.update(pump_width_3=0.4e-9), "pump_width_3 does not ascend"),
    (lambda params: params.update(pump_gap_points=2.5), "pump_gap_points must be a whole number"),
])
def test_model_pump_fails_on_a_missing_or_garbled_table(pump_bench, tmp_path, change, message):
    params, _ = random_table()
    change(params)
    done, _ = run_pump(pump_bench, tmp_path, params, pulse_events([(0, 3, 2e-9, 0.5e-9, 0.9)]))
    assert done.returncode != 0
    assert message in done.stdout


def test_model_pump_fails_on_a_value_that_is_not_a_number(pump_bench, tmp_path):
    params, _ = random_table()
    write_pump_params(tmp_path / "params.txt", params)
    path = tmp_path / "params.txt"
    path.write_text(re.sub(r"(?m)^(pump_charge_sink_1_0_2_2) \S+", r"\1 1.2e-13x", path.read_text()))
    done, _ = run_pump(pump_bench, tmp_path, None, pulse_events([(0, 1, 2e-9, 0.5e-9, 0.9)]))
    assert done.returncode != 0 and "not a number" in done.stdout
