# ------------------------------------------------------------------------------
# test_model_bench.py   Cold-start bands against the loop analysis
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import pytest

sys.path[:0] = [str(Path(__file__).resolve().parents[1] / folder) for folder in ("benches", "model")]
sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_analysis  # noqa: E402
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
    assert pll.committed_difference(fitted, "ss", tmp_path) == (pytest.approx(4.0, rel=1e-6), None)
    assert pll.committed_difference(committed, "ss", tmp_path) == (0, None)


@pytest.mark.parametrize("first, second", [(1.03, 1.01), (1.01, 1.03)])
def test_fit_that_differs_in_one_charge_in_either_order(tmp_path, first, second):
    committed = full_parameters()
    model_fit.write_params(tmp_path / "tt.txt", committed, "test")
    # Each charge against the largest of its own table, at width 0.65 and 0.4 ns of 0.65 ns
    fitted = dict(committed)
    fitted["pump_dense_charge_sink_3_1_16"] *= first
    fitted["pump_dense_charge_source_5_2_6"] *= second
    expected = max(100 * (first - 1), 100 * (second - 1) * 0.4 / 0.65)
    assert pll.committed_difference(fitted, "tt", tmp_path)[0] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("change, said", [({"vdd": 1.89}, "1.89 V"), ({"temp_c": -40.0}, "-40 C"),
                                          ({"vdd": 1.71, "temp_c": 125.0}, "1.71 V and 125 C")])
def test_fit_at_another_supply_or_temperature_is_not_comparable(tmp_path, change, said):
    model_fit.write_params(tmp_path / "tt.txt", full_parameters(), "test")
    # The charge table's top level is the supply, so the grids differ too
    fitted = full_parameters() | change | {"pump_level_6": change.get("vdd", 1.8)}
    difference, reason = pll.committed_difference(fitted, "tt", tmp_path)
    assert difference is None and said in reason and "1.8 V and 27 C" in reason


def test_fit_with_no_committed_set_is_not_comparable(tmp_path):
    difference, reason = pll.committed_difference(full_parameters(), "ff", tmp_path)
    assert difference is None and "no committed set" in reason


def test_garbled_committed_set_fails(tmp_path):
    model_fit.write_params(tmp_path / "ff.txt", full_parameters(), "test")
    path = tmp_path / "ff.txt"
    path.write_text(re.sub(r"(?m)^(filter_r1_ohm\s+)1", r"\1one", path.read_text()))
    with pytest.raises(model_fit.ParameterError):
        pll.committed_difference(full_parameters(), "ff", tmp_path)


class BoxCorner:
    name = "ss"

    def __init__(self, folder):
        self.folder = folder

    def temperature(self):
        return -40.0


@pytest.mark.parametrize("vdd, compared", [(1.89, False), (1.8, True)])
def test_model_bench_prints_every_figure_off_its_committed_point(tmp_path, monkeypatch, capsys, vdd, compared):
    import noise_budget

    committed = tmp_path / "committed"
    committed.mkdir()
    model_fit.write_params(committed / "ss.txt", full_parameters() | {"temp_c": -40.0}, "test")
    params = full_parameters() | {"vdd": vdd, "temp_c": -40.0, "pump_level_6": vdd}
    figures = pll.Figures(pm_min_deg=55.0, bw_min_mhz=3.5, bw_max_mhz=6.5)
    case = {"fref": 125e6, "band": 3, "lock": True, "cal_fail": False, "lock_time_us": 8.0, "reach_mhz": 40.0}
    monkeypatch.setattr(pll, "COMMITTED", committed)
    monkeypatch.setattr(pll, "fitted", lambda corner: (params, tmp_path / "params.txt", [4] * 8, [], figures))
    monkeypatch.setattr(pll, "nominal_loop", lambda params, trims: {})
    monkeypatch.setattr(pll, "build_simulator", lambda: None)
    monkeypatch.setattr(pll, "cold_start", lambda folder, path: [case])
    monkeypatch.setattr(pll, "unanalysed", lambda params, cases: [])
    monkeypatch.setattr(pll, "warmup", lambda corner, params, trims: {"warmup_bw_min_mhz": 3.2})
    monkeypatch.setattr(noise_budget, "budget", lambda corner, loop: {"jitter_ps": 0.5, "share_pump": 0.6})
    found = pll.model_bench(BoxCorner(tmp_path))
    printed = capsys.readouterr().out
    for name in ("pm_min_deg", "bw_min_mhz", "lock_time_us", "jitter_ps", "warmup_bw_min_mhz"):
        assert name in found
    assert ("set_difference_pct" in found) == compared
    if compared:
        assert found["set_difference_pct"] == 0
    else:
        assert "set_difference_pct: not comparable" in printed and "1.89 V" in printed
        assert not re.search(r"(?m)^set_difference_pct\s*=", printed)


# ==============================================================================
# Warm-up after lock
# ==============================================================================

def test_far_end_of_the_temperature_range():
    assert pll.far_end(-40.0) == 125.0
    assert pll.far_end(125.0) == -40.0
    assert pll.far_end(27.0) is None and pll.far_end(0.0) is None
    with pytest.raises(ModelError):
        pll.far_end(150.0)


def analysis_log(temp):
    return f"Circuit: deck\nDoing analysis at TEMP = {temp:.6f} and TNOM = 27.000000\n"


def test_far_end_logs_must_run_at_its_temperature(tmp_path):
    (tmp_path / "pump.log").write_text(analysis_log(-40) * 3)
    (tmp_path / "start.log").write_text(analysis_log(-40))
    pll.check_temperature(tmp_path, -40.0)
    with pytest.raises(ModelError):
        pll.check_temperature(tmp_path, 125.0)
    (tmp_path / "window.log").write_text(analysis_log(125))
    with pytest.raises(ModelError, match="window.log"):
        pll.check_temperature(tmp_path, -40.0)


def test_far_end_without_analysis_lines_fails(tmp_path):
    (tmp_path / "pump.log").write_text("Circuit: deck\n")
    with pytest.raises(ModelError):
        pll.check_temperature(tmp_path, -40.0)


def test_warmup_figures_and_points(tmp_path):
    cold, hot = parameters(slope=-400e6), parameters(slope=-200e6)
    for index in range(5):
        hot[f"vco_freq_3_{index}"] += 300e6
    model_fit.write_params(tmp_path / "far.txt", hot, "test")
    figures = pll.warmup_figures(tmp_path, (-40.0, 125.0), cold, tmp_path / "far.txt", [4] * 8)
    results, worst, unreached = loop_analysis.warmup(cold, model_fit.read_params(tmp_path / "far.txt"), [4] * 8)
    assert figures == {"warmup_points": len(results), "warmup_unreached_points": len(unreached),
                       "warmup_bw_min_mhz": worst["bw_min_mhz"], "warmup_bw_max_mhz": worst["bw_max_mhz"],
                       "warmup_pm_min_deg": worst["pm_min_deg"]}
    assert unreached and figures["warmup_bw_min_mhz"] < figures["warmup_bw_max_mhz"]
    rows = (tmp_path / "warmup_points.csv").read_text().splitlines()
    assert len(rows) == 1 + len(results) + len(unreached)
    assert sum(row.startswith("-40,125,") for row in rows) + sum(row.startswith("125,-40,") for row in rows) \
        == len(rows) - 1
    assert sum(row.endswith(",,,,,,") for row in rows) == len(unreached)


def warmed_rows(folder):
    """(calibrated, read) temperatures and whether the crossover fell, of each read row of the CSV."""
    found = []
    for row in (Path(folder) / "warmup_points.csv").read_text().splitlines()[1:]:
        fields = row.split(",")
        found.append((float(fields[0]), float(fields[1]), float(fields[13]) < float(fields[7])))
    return found


def test_warmup_figures_follow_the_corner_end(tmp_path):
    # The steep set is cold. A hot corner with a cold far end gives the same figures as a cold
    # corner with a hot one, and in both the rows calibrated at -40 C fall when read at 125 C
    cold, hot = parameters(slope=-400e6), parameters(slope=-200e6)
    model_fit.write_params(tmp_path / "cold.txt", cold, "test")
    model_fit.write_params(tmp_path / "hot.txt", hot, "test")
    from_cold = pll.warmup_figures(tmp_path, (-40.0, 125.0), model_fit.read_params(tmp_path / "cold.txt"),
                                   tmp_path / "hot.txt", [4] * 8)
    cold_rows = warmed_rows(tmp_path)
    from_hot = pll.warmup_figures(tmp_path, (125.0, -40.0), model_fit.read_params(tmp_path / "hot.txt"),
                                  tmp_path / "cold.txt", [4] * 8)
    hot_rows = warmed_rows(tmp_path)
    assert from_cold == from_hot and sorted(cold_rows) == sorted(hot_rows)
    assert {(calibrated, read) for calibrated, read, _ in cold_rows} == {(-40, 125), (125, -40)}
    assert all(fell == (calibrated == -40) for calibrated, _, fell in cold_rows)


def test_missing_or_garbled_far_set_fails(tmp_path):
    with pytest.raises(model_fit.ParameterError):
        pll.warmup_figures(tmp_path, (125.0, -40.0), parameters(), tmp_path / "absent.txt", [4] * 8)
    path = tmp_path / "far.txt"
    model_fit.write_params(path, parameters(), "test")
    path.write_text(re.sub(r"(?m)^(filter_c1_f\s+)\S+", r"\1nan", path.read_text()))
    with pytest.raises(model_fit.ParameterError):
        pll.warmup_figures(tmp_path, (125.0, -40.0), parameters(), path, [4] * 8)
    assert not (tmp_path / "warmup_points.csv").exists()
