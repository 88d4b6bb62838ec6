# ------------------------------------------------------------------------------
# test_pll.py   Sweep records, lock time and step comparison
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pll  # noqa: E402
from pll import ModelError  # noqa: E402


def sweep_text(times, locks=None, summary=None):
    locks = locks or [1] * len(times)
    lines = [f"case fref={121.9e6 + index * 1e5:.1f} phase={index % 2} band=3 lock={lock} cal_fail=0 "
             f"lock_time_us={time} reach_mhz=90.5" for index, (time, lock) in enumerate(zip(times, locks))]
    failures = sum(1 - lock for lock in locks)
    worst = max(times)
    lines.append(summary if summary is not None else f"sweep cases={len(times)} failures={failures} worst_lock_time_us={worst}")
    return "\n".join(lines) + "\n"


# ==============================================================================
# Sweep records
# ==============================================================================

@pytest.mark.parametrize("order", [1, -1])
def test_lock_time_is_the_worst_case_in_both_orders(order):
    cases = pll.parse_sweep(sweep_text([6.1, 8.4, 7.2, 5.0][::order]), 2, 2)
    assert pll.lock_time(cases) == pytest.approx(8.4)


def test_a_case_that_never_locks_fails_the_figure():
    cases = pll.parse_sweep(sweep_text([6.1, 2.0, 7.2, 5.0], locks=[1, 0, 1, 1]), 2, 2)
    assert pll.lock_time(cases) == pll.NEVER_US


def test_calibration_failure_counts_as_never():
    text = sweep_text([6.1, 2.0]).replace("cal_fail=0", "cal_fail=1", 1).replace("failures=0", "failures=1")
    assert pll.lock_time(pll.parse_sweep(text, 2, 1)) == pll.NEVER_US


def test_short_reach_counts_as_a_model_failure():
    text = sweep_text([6.1, 7.0]).replace("reach_mhz=90.5", "reach_mhz=12.0", 1)
    with pytest.raises(ModelError):
        pll.parse_sweep(text, 2, 1)
    cases = pll.parse_sweep(text.replace("failures=0", "failures=1"), 2, 1)
    assert pll.lock_time(cases) == pytest.approx(7.0)
    assert [case["reach_mhz"] < pll.SPARE_MHZ for case in cases] == [True, False]


@pytest.mark.parametrize("text", [
    sweep_text([6.1, 8.4, 7.2]),
    sweep_text([6.1, 8.4, 7.2, 5.0]).replace("lock=1", "lock=yes", 1),
    sweep_text([6.1, 8.4, 7.2, 5.0], summary="sweep cases=4 failures=1 worst_lock_time_us=8.4"),
    sweep_text([6.1, 8.4, 7.2, 5.0], summary="sweep done"),
    sweep_text([6.1, 8.4, 7.2, 5.0], summary=""),
])
def test_garbled_or_short_sweep_raises(text):
    with pytest.raises(ModelError):
        pll.parse_sweep(text, 2, 2)


def test_empty_sweep_raises():
    with pytest.raises(ModelError):
        pll.lock_time([])


# ==============================================================================
# Step comparison
# ==============================================================================

def test_step_error_of_known_records():
    transistor = 1e-9 * np.exp(-np.arange(40) / 8.0)
    model = transistor.copy()
    model[12] += 0.15e-9
    assert pll.step_error(model, transistor, 1e-9) == pytest.approx(15.0)
    assert pll.step_error(transistor, model, -1e-9) == pytest.approx(15.0)


def test_step_error_compares_the_common_cycles():
    transistor = np.zeros(20)
    model = np.concatenate([np.zeros(20), [5e-9]])
    assert pll.step_error(model, transistor, 1e-9) == 0.0


def test_step_error_needs_records():
    with pytest.raises(ModelError):
        pll.step_error(np.zeros(5), np.zeros(5), 1e-9)
    with pytest.raises(ModelError):
        pll.step_error(np.zeros(20), np.full(20, np.nan), 1e-9)
    with pytest.raises(ModelError):
        pll.step_error(np.zeros(20), np.zeros(20), 0.0)


def test_step_error_divides_by_the_measured_start():
    transistor = 0.96e-9 * np.exp(-np.arange(40) / 8.0)
    model = transistor.copy()
    model[5] -= 0.12e-9
    assert pll.step_error(model, transistor, transistor[0]) == pytest.approx(12.5)
    assert pll.step_error(transistor, model, transistor[0]) == pytest.approx(12.5)


def test_step_response_starts_from_the_measured_start(tmp_path, monkeypatch):
    given = {}

    def simulate(folder, name, arguments):
        given["arguments"] = arguments
        rows = [f"{8e-9 * index:.6e} {0.96e-9 * np.exp(-index / 8):.6e} 0.85" for index in range(12)]
        (Path(folder) / "step.txt").write_text("# ref_edge_s phase_error_s vctrl_v\n" + "\n".join(rows) + "\n")
        return ""

    monkeypatch.setattr(pll, "simulate", simulate)
    record = {"fref": 125e6, "band": 3, "trim": 4, "start_error_s": 0.9612e-9}
    times, errors = pll.step_response(tmp_path, tmp_path / "params.txt", record, 0.85, 12)
    assert "+start_error=9.612e-10" in given["arguments"]
    assert times[0] == 0.0 and times[1] == pytest.approx(8e-9)
    assert errors[0] == pytest.approx(0.96e-9)


def test_step_response_of_a_short_record_fails(tmp_path, monkeypatch):
    def simulate(folder, name, arguments):
        (Path(folder) / "step.txt").write_text("0 1e-9 0.85\n8e-9 nan 0.85\n")
        return ""

    monkeypatch.setattr(pll, "simulate", simulate)
    record = {"fref": 125e6, "band": 3, "trim": 4, "start_error_s": 1e-9}
    with pytest.raises(ModelError):
        pll.step_response(tmp_path, tmp_path / "params.txt", record, 0.85, 12)
