# ------------------------------------------------------------------------------
# test_logic.py   Figures read from the logic bench's output
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import logic  # noqa: E402

NAMES = ("failures", "cases")


def test_figures_read_from_their_lines():
    text = "case cold_start 121.900 MHz phase 0     pass  band 4\nfailures = 3\ncases = 190\n- Verilator: $finish\n"
    assert logic.figures(text, NAMES, "bench") == {"failures": 3.0, "cases": 190.0}


def test_figures_keep_names_apart_in_either_order():
    assert logic.figures("cases = 7\nfailures = 2\n", NAMES, "bench") == {"failures": 2.0, "cases": 7.0}
    assert logic.figures("failures = 7\ncases = 2\n", NAMES, "bench") == {"failures": 7.0, "cases": 2.0}


def test_missing_figure_raises():
    with pytest.raises(logic.BenchError, match="prints no cases"):
        logic.figures("failures = 0\n", NAMES, "bench")


def test_empty_output_raises():
    with pytest.raises(logic.BenchError):
        logic.figures("", NAMES, "bench")


def test_repeated_figure_raises():
    with pytest.raises(logic.BenchError, match="twice"):
        logic.figures("failures = 0\ncases = 5\nfailures = 1\n", NAMES, "bench")


def test_garbled_figure_raises():
    with pytest.raises(logic.BenchError, match="not a number"):
        logic.figures("failures = none\ncases = 5\n", NAMES, "bench")
