# ------------------------------------------------------------------------------
# test_model_bench.py   Cold-start bands against the loop analysis
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import pytest

sys.path[:0] = [str(Path(__file__).resolve().parents[1] / folder) for folder in ("benches", "model")]
sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_fit  # noqa: E402
import pll  # noqa: E402
from pll import ModelError  # noqa: E402
from test_loop_analysis import full_parameters, parameters  # noqa: E402


def case(fref, band):
    return {"fref": fref, "phase": 0, "band": band, "lock": True, "cal_fail": False,
            "lock_time_us": 8.0, "reach_mhz": 60.0}


def test_bands_that_the_search_can_end_on_are_analysed():
    # At 125 MHz the straight-line table can end on band 3 or 4, at 126 MHz on band 3 alone
    params = parameters()
    cases = [case(125e6, 3), case(125e6, 4), case(126e6, 3)]
    assert pll.unanalysed(params, cases) == []


def test_a_band_the_analysis_never_visits_is_reported():
    params = parameters()
    cases = [case(126e6, 4), case(125e6, 3), case(125e6, 2)]
    missed = pll.unanalysed(params, cases)
    assert [(found["fref"], found["band"]) for found in missed] == [(126e6, 4), (125e6, 2)]


def test_no_case_raises():
    with pytest.raises(ModelError):
        pll.unanalysed(parameters(), [])


def test_fit_against_the_committed_set_of_its_corner(tmp_path):
    committed = full_parameters()
    model_fit.write_params(tmp_path / "ss.txt", committed, "test")
    fitted = dict(committed, pump_icp_5=1.04)
    assert pll.committed_difference(fitted, "ss", tmp_path) == pytest.approx(4.0, rel=1e-6)
    assert pll.committed_difference(committed, "ss", tmp_path) == 0


def test_missing_or_garbled_committed_set_fails(tmp_path):
    with pytest.raises(model_fit.ParameterError):
        pll.committed_difference(full_parameters(), "ff", tmp_path)
    model_fit.write_params(tmp_path / "ff.txt", full_parameters(), "test")
    path = tmp_path / "ff.txt"
    path.write_text(re.sub(r"(?m)^(filter_r1_ohm\s+)1", r"\1one", path.read_text()))
    with pytest.raises(model_fit.ParameterError):
        pll.committed_difference(full_parameters(), "ff", tmp_path)
