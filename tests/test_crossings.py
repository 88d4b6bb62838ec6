# ------------------------------------------------------------------------------
# test_crossings.py   Reading the crossing runs' kept logs
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "docgen"))
import crossings  # noqa: E402

MET    = "row ref_spur, met on the schematic: -45.4666 dBc (at most -40) at tt_rc_high"
MISSED = "row pump_mismatch_low, missed on the schematic: 4.26853 % (at most 4) at ss_cold"


def test_row_lines_give_status_and_figure():
    rows = crossings.parse_rows("pfd_cp tt_rc_high: overlap_ns=0.35\n" + MET + "\n" + MISSED + "\n")
    assert rows["ref_spur"] == ("met on the schematic", "-45.4666 dBc (at most -40)")
    assert rows["pump_mismatch_low"] == ("missed on the schematic", "4.26853 % (at most 4)")


def test_garbled_row_line_fails():
    with pytest.raises(ValueError):
        crossings.parse_rows("row ref_spur met -45 dBc\n")


def test_kept_log_with_exit_and_minutes(tmp_path):
    (tmp_path / "pfd_cp.ss_cold.log").write_text("exit 0 minutes 1.50 commit 0f98a1f\n" + MISSED + "\n")
    rows, problem, minutes, commit = crossings.read_one("pfd_cp", "ss_cold", tmp_path)
    assert problem is None and minutes == pytest.approx(1.5) and commit == "0f98a1f"
    assert rows["pump_mismatch_low"][0].startswith("missed")


def test_missing_garbled_or_failed_run_is_a_failure(tmp_path):
    assert crossings.read_one("vco", "ff_hot", tmp_path)[1] == "not run"

    (tmp_path / "vco.ff_hot.log").write_text("minutes 3\n" + MET + "\n")
    assert "garbled" in crossings.read_one("vco", "ff_hot", tmp_path)[1]

    (tmp_path / "vco.ss_cold.log").write_text("exit 1 minutes 2.00 commit 0f98a1f\nTraceback\nngspice crashed\n")
    rows, problem, _, _ = crossings.read_one("vco", "ss_cold", tmp_path)
    assert rows == {} and "exited 1" in problem and "ngspice crashed" in problem

    (tmp_path / "model.ss_cold.log").write_text(
        "exit 1 minutes 5.00 commit 0f98a1f\nrow lock_time, not measured: 1 of 1 runs gave no value: at ss_cold, bench failed\n")
    assert "no value" in crossings.read_one("model", "ss_cold", tmp_path)[1]


def test_missed_row_alone_is_no_run_failure(tmp_path):
    (tmp_path / "pfd_cp.ss_cold.log").write_text("exit 1 minutes 1.00 commit 0f98a1f\n" + MISSED + "\n")
    rows, problem, _, _ = crossings.read_one("pfd_cp", "ss_cold", tmp_path)
    assert problem is None and rows["pump_mismatch_low"][0].startswith("missed")
