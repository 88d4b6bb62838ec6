# ------------------------------------------------------------------------------
# test_model_fit.py   Known answers for the block measurements
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path[:0] = [str(Path(__file__).resolve().parents[1] / folder) for folder in ("benches", "model")]
import model_fit  # noqa: E402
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
    time = np.arange(0, 80e-9, 10e-12)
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
# Pump charge gain
# ==============================================================================

def gain_record(charges, offsets=model_fit.GAIN_OFFSETS, period=8e-9, first=1e-9):
    """ref, fb and a pump current whose pulse after each ref edge carries the given charge."""
    time = np.arange(0.0, first + (len(offsets) + 0.5) * period, 1e-12)
    ref, fb, current = np.zeros_like(time), np.zeros_like(time), np.zeros_like(time)
    for index, (offset, charge) in enumerate(zip(offsets, charges)):
        edge = first + index * period
        ref[(time >= edge) & (time < edge + period / 2)] = VDD
        fb[(time >= edge + offset) & (time < edge + offset + period / 2)] = VDD
        current[(time >= edge + 0.2e-9) & (time < edge + 0.7e-9)] = charge / 0.5e-9
    return {"time": time, "ref": ref, "fb": fb, "current": current}


def test_charge_gains_of_known_pulses():
    # 600 uA: the lag cycle draws 0.8 x 60 fC more than the cycle before it, the lead gives 0.75 x 60 fC
    base = -15e-15
    charges = [base] * 8
    charges[3] = base - 0.8 * 600e-6 * 100e-12
    charges[6] = base + 0.75 * 600e-6 * 100e-12
    sink, source = model_fit.charge_gains(gain_record(charges), VDD, 600e-6)
    assert sink == pytest.approx(0.8, rel=1e-2)
    assert source == pytest.approx(0.75, rel=1e-2)


def test_charge_gains_follow_the_current():
    charges = [0.0] * 8
    charges[3], charges[6] = -60e-15, 60e-15
    # The same charge from twice the current is half the gain
    assert model_fit.charge_gains(gain_record(charges), VDD, 1200e-6) == pytest.approx((0.5, 0.5), rel=1e-2)
    assert model_fit.charge_gains(gain_record(charges), VDD, 600e-6) == pytest.approx((1.0, 1.0), rel=1e-2)


def test_charge_of_the_wrong_sign_raises():
    charges = [0.0] * 8
    charges[3], charges[6] = 48e-15, -45e-15
    with pytest.raises(MeasureError):
        model_fit.charge_gains(gain_record(charges), VDD, 600e-6)


def test_charge_gains_need_the_aimed_offsets():
    charges = [0.0] * 8
    charges[3], charges[6] = -48e-15, 45e-15
    shifted = list(model_fit.GAIN_OFFSETS)
    shifted[3] = 2 * shifted[3]
    with pytest.raises(MeasureError):
        model_fit.charge_gains(gain_record(charges, shifted), VDD, 600e-6)
    short = {name: values[: values.size // 2] for name, values in gain_record(charges).items()}
    with pytest.raises(MeasureError):
        model_fit.charge_gains(short, VDD, 600e-6)
    with pytest.raises(MeasureError):
        model_fit.charge_gains(gain_record(charges), VDD, 0.0)


def test_missing_gain_record_raises(tmp_path):
    with pytest.raises(MeasureError):
        model_fit.waveform.read_wrdata(tmp_path / "gain_0.txt", ["ref", "fb", "current"])
