# ------------------------------------------------------------------------------
# test_loop_analysis.py   Known answers for the open-loop analysis
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path[:0] = [str(Path(__file__).resolve().parents[1] / folder) for folder in ("benches", "model")]
import loop_analysis  # noqa: E402
import model_fit  # noqa: E402
from loop_analysis import LoopError  # noqa: E402

ICP, R1, C1, KVCO = 600e-6, 7.5e3, 19e-12, -300e6


def parameters(slope=-300e6, step=85e6, top=4.30e9, icp=600e-6):
    """A parameter set with straight tuning curves, band 0 at top and each band step lower."""
    params = {"corner": "tt", "vdd": 1.8, "vco_points": 5, "vco_start_s": 10e-9, "divider_delay_s": 0.7e-9,
              "ref_delay_s": 0.13e-9, "pfd_reset_s": 0.36e-9, "pump_mismatch": 0.01, "filter_r1_ohm": R1,
              "filter_c1_f": C1, "filter_c2_045_f": 1.3e-12, "filter_c2_085_f": 1.4e-12, "filter_c2_125_f": 1.5e-12,
              "vmid_v": 0.85, "bias_tau_fast_s": 25e-9, "bias_tau_slow_s": 9e-6, "window_s": 0.5e-9}
    for index, vctrl in enumerate(np.linspace(0.45, 1.25, 5)):
        params[f"vco_vctrl_{index}"] = float(vctrl)
        for band in range(8):
            params[f"vco_freq_{band}_{index}"] = top - band * step + slope * (vctrl - 0.85)
    for trim in range(8):
        params[f"pump_icp_{trim}"] = icp * (4 + trim) / 8
    params["temp_c"] = 27.0
    return (params | charge_table(lambda half, trim, gap, level, width: icp * (4 + trim) / 8 * width)
            | running_table(lambda half, trim, level, width: icp * (4 + trim) / 8 * width))


def running_table(charge, widths=None):
    """The running charge table's parameters, charge(half, trim, level, width) in SI units, on
    the fit's widths or on widths of one's own."""
    widths = model_fit.DENSE_WIDTHS if widths is None else widths
    params = {"pump_dense_width_points": len(widths), "pump_dense_level_points": len(model_fit.DENSE_LEVELS)}
    params |= {f"pump_dense_width_{index}": width for index, width in enumerate(widths)}
    params |= {f"pump_dense_level_{index}": level for index, level in enumerate(model_fit.DENSE_LEVELS)}
    for half in model_fit.HALVES:
        for trim in model_fit.DENSE_TRIMS:
            for level, volts in enumerate(model_fit.DENSE_LEVELS):
                for index, width in enumerate(widths):
                    params[f"pump_dense_charge_{half}_{trim}_{level}_{index}"] = charge(half, trim, volts, width)
    return params


def charge_table(charge, vdd=1.8):
    """The charge table's parameters on the fit's grid, charge(half, trim, gap, level, width) in SI units."""
    levels = model_fit.pulse_levels(vdd)
    tables = {}
    for half in model_fit.HALVES:
        for trim in range(8):
            tables[(half, trim)] = np.array([[[charge(half, trim, gap, level, width)
                                               for width in model_fit.PULSE_WIDTHS]
                                              for level in levels] for gap in model_fit.PULSE_GAPS])
    return model_fit.charge_params(vdd, tables)


# ==============================================================================
# Open-loop gain
# ==============================================================================

def test_second_order_loop_matches_hand_answer():
    # With no C2 and no delay, |G| = A sqrt(1 + (w tau)^2) / w^2 with A = Icp |Kvco| / (N C1)
    gain = ICP * abs(KVCO) / (32 * C1)
    tau = R1 * C1
    omega = np.sqrt((gain ** 2 * tau ** 2 + np.sqrt(gain ** 4 * tau ** 4 + 4 * gain ** 2)) / 2)
    frequency, margin = loop_analysis.crossover(ICP, R1, C1, 0.0, KVCO, 0.0)
    assert frequency == pytest.approx(omega / (2 * np.pi), rel=0.01)
    assert margin == pytest.approx(np.degrees(np.arctan(omega * tau)), rel=0.01)


def test_open_loop_is_unity_at_the_crossover():
    frequency, margin = loop_analysis.crossover(ICP, R1, C1, 1.4e-12, KVCO, 4.7e-9)
    gain = loop_analysis.open_loop(frequency, ICP, R1, C1, 1.4e-12, KVCO, 4.7e-9)
    assert abs(gain) == pytest.approx(1.0, rel=1e-4)
    assert margin == pytest.approx(180 + np.degrees(np.angle(gain)), abs=0.01)


def test_delay_and_c2_cost_margin():
    _, plain = loop_analysis.crossover(ICP, R1, C1, 0.0, KVCO, 0.0)
    _, with_c2 = loop_analysis.crossover(ICP, R1, C1, 1.4e-12, KVCO, 0.0)
    _, with_delay = loop_analysis.crossover(ICP, R1, C1, 1.4e-12, KVCO, 4.7e-9)
    assert plain > with_c2 > with_delay


def test_swapped_kvco_sign_fails_the_margin():
    _, margin = loop_analysis.crossover(ICP, R1, C1, 1.4e-12, KVCO, 4.7e-9)
    _, swapped = loop_analysis.crossover(ICP, R1, C1, 1.4e-12, -KVCO, 4.7e-9)
    assert margin > 40
    assert swapped == pytest.approx(margin - 180)


def test_double_pump_current_raises_the_crossover():
    single, _ = loop_analysis.crossover(ICP, R1, C1, 1.4e-12, KVCO, 4.7e-9)
    double, _ = loop_analysis.crossover(2 * ICP, R1, C1, 1.4e-12, KVCO, 4.7e-9)
    assert 1.5 < double / single < 2.1


def test_bad_elements_raise():
    with pytest.raises(LoopError):
        loop_analysis.crossover(0.0, R1, C1, 1e-12, KVCO, 0.0)
    with pytest.raises(LoopError):
        loop_analysis.crossover(ICP, R1, C1, 1e-12, 0.0, 0.0)
    with pytest.raises(LoopError):
        loop_analysis.crossover(ICP, R1, float("nan"), 1e-12, KVCO, 0.0)


# ==============================================================================
# Worst over lock points
# ==============================================================================

@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_in_both_orders(order):
    results = [{"pm_deg": 55.0, "bw_hz": 3.5e6}, {"pm_deg": 48.0, "bw_hz": 6.0e6}, {"pm_deg": 60.0, "bw_hz": 2.9e6}]
    figures = loop_analysis.worst(results[::order])
    assert figures == {"pm_min_deg": 48.0, "bw_min_mhz": pytest.approx(2.9), "bw_max_mhz": pytest.approx(6.0)}


def test_worst_of_nothing_raises():
    with pytest.raises(LoopError):
        loop_analysis.worst([])


# ==============================================================================
# Tuning curves and lock points
# ==============================================================================

def test_curve_of_a_straight_line():
    grid, values = [0.45, 0.65, 0.85, 1.05, 1.25], [4.1e9, 4.04e9, 3.98e9, 3.92e9, 3.86e9]
    hertz, slope = loop_analysis.curve(grid, values, 0.7)
    assert hertz == pytest.approx(4.1e9 - 0.25 * 300e6)
    assert slope == pytest.approx(-300e6)


def test_curve_follows_local_slope():
    grid = np.linspace(0.45, 1.25, 9)
    values = 4e9 - 200e6 * (grid - 0.45) - 150e6 * (grid - 0.45) ** 2
    _, slope = loop_analysis.curve(grid, values, 1.1)
    assert slope == pytest.approx(-200e6 - 300e6 * 0.65, rel=0.02)


def test_counts_are_the_whole_numbers_around_the_ratio():
    assert loop_analysis.counts(193.4) == {193, 194}
    assert loop_analysis.counts(192.0) == {191, 192, 193}
    for garbled in (float("nan"), -1.0, 0.0):
        with pytest.raises(LoopError):
            loop_analysis.counts(garbled)


def test_search_ends_on_the_band_below_the_fast_limit():
    # Bands at vmid: 4.30 - 0.085 k GHz. At 125 MHz band 3 (4.045 GHz) counts 194.16, so the
    # first decision goes either way. Seen slow, bands 1 (202.3) and 2 (198.2) are fast and the
    # search ends on band 3 with band 2's count; seen fast, band 5 (186.0) and band 4 (190.1)
    # are slow and it ends on band 4 with its own count
    params = parameters()
    assert loop_analysis.search_outcomes(params, 125e6) == {(3, 198), (3, 199), (4, 190), (4, 191)}
    # At 126 MHz band 3 counts 192.6 and band 2 196.7, so only band 3 is chosen
    assert loop_analysis.search_outcomes(params, 126e6) == {(3, 196), (3, 197)}


def test_search_outcomes_follow_the_counts_of_each_decision():
    # A search that sees band 3 fast always ends one band slower than one that sees it slow
    params = parameters()
    for fref in loop_analysis.reference_grid():
        for band, last in loop_analysis.search_outcomes(params, fref):
            assert (band & 1) == (last > loop_analysis.FAST_LIMIT)


def test_lock_points_carry_band_count_and_local_gain():
    params = parameters()
    points = loop_analysis.lock_points(params, 125e6)
    assert sorted((point["band"], point["count"]) for point in points) == [(3, 198), (3, 199), (4, 190), (4, 191)]
    for point in points:
        expected = 0.85 + (4.30e9 - point["band"] * 85e6 - 4.0e9) / 300e6
        assert point["vctrl"] == pytest.approx(expected, abs=1e-4)
        assert point["kvco"] == pytest.approx(-300e6)


def test_chosen_band_that_cannot_reach_is_reported():
    params = parameters(slope=-30e6, step=300e6, top=4.15e9)
    points = loop_analysis.lock_points(params, 125e6)
    assert points and all(point["vctrl"] is None for point in points)
    _, unreached = loop_analysis.dense_points(params, [125e6])
    assert len(unreached) == len(points)


def test_reference_grid_is_dense_and_holds_both_ends():
    grid = loop_analysis.reference_grid()
    assert grid[0] == 121.9e6 and grid[-1] == pytest.approx(128.1e6)
    assert np.max(np.diff(grid)) <= 0.05e6 * (1 + 1e-9)


def test_analysis_visits_the_band_between_the_ends():
    # The ends alone pick bands 2 and 3 (and 4, 5 as neighbours); band 4 at 124 MHz must be visited
    # at its own lock point, where this table locks away from the window centre
    params = parameters()
    results, _, _ = loop_analysis.analyse(params, [4] * 8)
    visited = {(result["band"], round(result["fref"] / 1e6, 2)) for result in results}
    assert (4, 124.0) in visited
    ends = {result["band"] for result in results if result["fref"] in (121.9e6, 128.1e6)}
    middle = {result["band"] for result in results}
    assert middle >= ends


def test_analysis_fails_a_trim_table_that_leaves_a_point_under_three_megahertz():
    params = parameters()
    _, good, _ = loop_analysis.analyse(params, loop_analysis.fit_trims([params]))
    _, low, _ = loop_analysis.analyse(parameters(icp=200e-6), [0] * 8)
    assert good["bw_min_mhz"] >= 3.0
    assert low["bw_min_mhz"] < 3.0


def test_analyse_uses_the_band_trim():
    params = parameters()
    low, _, _ = loop_analysis.analyse(params, [0] * 8)
    high, _, _ = loop_analysis.analyse(params, [7] * 8)
    assert all(b["bw_hz"] > a["bw_hz"] for a, b in zip(low, high))
    with pytest.raises(LoopError):
        loop_analysis.analyse(params, [4] * 7)
    with pytest.raises(LoopError):
        loop_analysis.analyse(params, [4] * 7 + [8])


def test_trim_by_band_and_count():
    params = parameters()
    by_count = [{count: 0 for count in range(180, 210)} for _ in range(8)]
    by_count[3][198] = 7
    results, _, _ = loop_analysis.analyse(params, by_count, [125e6])
    trims = {(result["band"], result["count"]): result["trim"] for result in results}
    assert trims == {(3, 198): 7, (3, 199): 0, (4, 190): 0, (4, 191): 0}
    del by_count[4][191]
    with pytest.raises(LoopError, match="no code for count 191"):
        loop_analysis.analyse(params, by_count, [125e6])


def test_fit_picks_trim_nearest_four_megahertz():
    params = parameters(icp=380e-6)
    trims = loop_analysis.fit_trims([params])
    for band, trim in enumerate(trims):
        _, point = loop_analysis.band_points([params], band)[0]
        chosen = abs(np.log(loop_analysis.analyse_point(params, point, trim)["bw_hz"] / 4e6))
        others = [abs(np.log(loop_analysis.analyse_point(params, point, code)["bw_hz"] / 4e6))
                  for code in loop_analysis.TABLE_CODES]
        assert chosen == pytest.approx(min(others))
    doubled = loop_analysis.fit_trims([parameters(icp=760e-6)])
    assert all(a >= b for a, b in zip(trims, doubled)) and trims != doubled


def test_fit_keeps_the_table_inside_its_codes():
    strong = loop_analysis.fit_trims([parameters(icp=3000e-6)])
    weak = loop_analysis.fit_trims([parameters(icp=100e-6)])
    assert set(strong) == {min(loop_analysis.TABLE_CODES)}
    assert set(weak) == {max(loop_analysis.TABLE_CODES)}


# ==============================================================================
# Trim table file
# ==============================================================================

def test_trim_table_round_trip(tmp_path):
    path = tmp_path / "trim.svh"
    loop_analysis.write_trims(path, [2, 3, 3, 4, 4, 5, 5, 6], "test")
    assert path.read_text().startswith("// Generated by test")
    assert loop_analysis.read_trims(path) == [2, 3, 3, 4, 4, 5, 5, 6]


def test_trim_table_array_form(tmp_path):
    path = tmp_path / "trim.svh"
    path.write_text("localparam logic [2:0] TRIM_DEFAULT [8] = '{3'd1, 3'd2, 3, 4, 5, 6, 7, 0};\n")
    assert loop_analysis.read_trims(path) == [1, 2, 3, 4, 5, 6, 7, 0]


@pytest.mark.parametrize("text", ["", "localparam logic [2:0] TRIM_DEFAULT [8] = '{1, 2, 3};",
                                  "localparam logic [2:0] TRIM_DEFAULT [8] = '{1, 2, 3, 4, 5, 6, 7, x};",
                                  "".join(f"localparam logic [2:0] TRIM_DEFAULT_{band} = 3'd4;\n" for band in range(7))])
def test_garbled_trim_table_raises(tmp_path, text):
    path = tmp_path / "trim.svh"
    path.write_text(text)
    with pytest.raises(LoopError):
        loop_analysis.read_trims(path)


def test_missing_trim_table_raises(tmp_path):
    with pytest.raises(LoopError):
        loop_analysis.read_trims(tmp_path / "absent.svh")


# ==============================================================================
# Parameter file
# ==============================================================================

def full_parameters():
    params = {name: 1.0 for name in model_fit.PARAMETER_NAMES}
    params |= {"corner": "tt", "vdd": 1.8, "vco_points": len(model_fit.VCTRL), "pump_mismatch": -0.02}
    for index, vctrl in enumerate(model_fit.VCTRL):
        params[f"vco_vctrl_{index}"] = vctrl
    # Charges of 9 digits, as the file holds them
    params["temp_c"] = 27.0
    return (params | charge_table(lambda half, trim, gap, level, width:
                                  float(f"{(1 + 0.1 * trim) * 700e-6 * width:.9g}"))
            | running_table(lambda half, trim, level, width: float(f"{(1 + 0.1 * trim) * 690e-6 * width:.9g}")))


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    model_fit.write_params(path, full_parameters(), "test")
    assert path.read_text().startswith("# Generated by test")
    found = model_fit.read_params(path)
    assert found["corner"] == "tt" and found["vco_points"] == len(model_fit.VCTRL)
    assert found["pump_mismatch"] == pytest.approx(-0.02)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("window_s", "window"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("filter_c1_f")),
    lambda text: text.replace("vmid_v ", "vmid_v 0.8 extra "),
    lambda text: text + "vmid_v 0.8\n",
    lambda text: re.sub(r"(?m)^(bias_tau_fast_s\s+)1", r"\1one", text),
    lambda text: re.sub(r"(?m)^(bias_tau_fast_s\s+)1", r"\1nan", text),
    lambda text: re.sub(r"(?m)^(filter_r1_ohm\s+)1", r"\1-1", text),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("pump_charge_source_3_1_2_4")),
    lambda text: text.replace("vco_vctrl_1", "vco_vctrl_9"),
    lambda text: text.replace("pump_charge_sink_7_0_6_4", "pump_charge_sink_8_0_6_4"),
    lambda text: re.sub(r"(?m)^(pump_charge_sink_2_0_3_3\s+)\S+", r"\1nan", text),
    lambda text: re.sub(r"(?m)^(pump_width_2\s+)\S+", r"\g<1>2e-10", text),
    lambda text: re.sub(r"(?m)^(pump_gap_0\s+)\S+", r"\g<1>0", text),
    lambda text: re.sub(r"(?m)^(pump_level_points\s+)\S+", r"\g<1>6", text),
    lambda text: re.sub(r"(?m)^(pump_width_points\s+)\S+", r"\g<1>5.5", text),
])
def test_garbled_parameter_file_raises(tmp_path, change):
    path = tmp_path / "params.txt"
    model_fit.write_params(path, full_parameters(), "test")
    path.write_text(change(path.read_text()))
    with pytest.raises(model_fit.ParameterError):
        model_fit.read_params(path)


def test_missing_parameter_file_raises(tmp_path):
    with pytest.raises(model_fit.ParameterError):
        model_fit.read_params(tmp_path / "absent.txt")


def test_writer_refuses_a_short_set(tmp_path):
    params = full_parameters()
    del params["window_s"]
    with pytest.raises(model_fit.ParameterError):
        model_fit.write_params(tmp_path / "params.txt", params, "test")


# ==============================================================================
# Fit against the committed set
# ==============================================================================

def test_identical_sets_differ_by_nothing():
    assert model_fit.set_difference(parameters(), parameters()) == 0


@pytest.mark.parametrize("name, factor, expected", [
    ("vco_freq_3_2", 1.002, 0.2),
    ("pump_icp_6", 0.97, 3.0),
    ("filter_r1_ohm", 2.0, 100.0),
    ("filter_c1_f", 0.5, 50.0),
    ("filter_c2_125_f", 1.01, 1.0),
])
def test_set_difference_of_one_known_change(name, factor, expected):
    fitted = parameters()
    fitted[name] *= factor
    assert model_fit.set_difference(fitted, parameters()) == pytest.approx(expected, rel=1e-6)


def test_set_difference_takes_the_largest_in_either_order():
    first, second = parameters(), parameters()
    first["pump_icp_2"] *= 1.05
    second["filter_c1_f"] *= 1.02
    first["vco_freq_7_4"] *= 1.01
    assert model_fit.set_difference(first, parameters()) == pytest.approx(5.0, rel=1e-6)
    assert model_fit.set_difference(second, parameters()) == pytest.approx(2.0, rel=1e-6)
    swapped = parameters()
    swapped["pump_icp_2"] *= 1.01
    swapped["vco_freq_7_4"] *= 1.05
    assert model_fit.set_difference(swapped, parameters()) == pytest.approx(5.0, rel=1e-6)


def test_set_difference_ignores_what_the_sets_need_not_share():
    fitted = parameters()
    fitted["window_s"] *= 3
    fitted["corner"] = "ss"
    assert model_fit.set_difference(fitted, parameters()) == 0


def test_sets_on_other_grids_or_short_sets_fail():
    fitted = parameters()
    fitted["vco_vctrl_2"] += 0.01
    with pytest.raises(model_fit.ParameterError, match="grids differ"):
        model_fit.set_difference(fitted, parameters())
    fitted = parameters()
    del fitted["filter_c2_085_f"]
    with pytest.raises(model_fit.ParameterError, match="missing"):
        model_fit.set_difference(fitted, parameters())


def test_set_difference_of_a_charge_is_against_the_largest_of_its_half_and_trim():
    # Trim 2's largest charge is 450 uA x 1.5 ns; an entry of width 0.25 ns off by 3% of it
    fitted = parameters()
    fitted["pump_charge_source_2_0_3_1"] += 0.03 * 450e-6 * 1.5e-9
    assert model_fit.set_difference(fitted, parameters()) == pytest.approx(3.0, rel=1e-6)
    # A charge of width 0 is zero, and a change there is taken against the same largest charge
    fitted = parameters()
    fitted["pump_charge_sink_2_1_0_0"] = 0.01 * 450e-6 * 1.5e-9
    assert model_fit.set_difference(fitted, parameters()) == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("first, second", [(0.05, 0.02), (0.02, 0.05)])
def test_set_difference_of_charges_takes_the_largest_in_either_order(first, second):
    fitted = parameters()
    fitted["pump_charge_sink_7_0_2_4"] *= 1 + first
    fitted["pump_charge_source_0_1_5_3"] *= 1 + second
    # Each entry against its own table's largest charge, at width 1.5 ns and width 1 ns
    expected = max(100 * first, 100 * second * 1.0 / 1.5)
    assert model_fit.set_difference(fitted, parameters()) == pytest.approx(expected, rel=1e-6)


def test_charge_sets_on_other_grids_or_without_charge_fail():
    fitted = parameters()
    fitted["pump_gap_1"] = 2e-6
    with pytest.raises(model_fit.ParameterError, match="grids differ"):
        model_fit.set_difference(fitted, parameters())
    committed = parameters()
    for name in committed:
        if name.startswith("pump_charge_sink_3_"):
            committed[name] = 0.0
    with pytest.raises(model_fit.ParameterError, match="holds no charge"):
        model_fit.set_difference(parameters(), committed)


# ==============================================================================
# Pump gain from the charge table
# ==============================================================================

POINT = {"band": 3, "count": None, "fref": 125e6, "vctrl": 0.85, "kvco": -300e6}
OVERLAP = 0.36e-9


def halves(sink, source, net):
    """Straight charges of each half against width, sink and source amps, the source giving net
    coulombs more than the sink at the PFD's overlap."""
    def charge(half, trim, level, width):
        if half == "sink":
            return sink * width
        return source * (width - OVERLAP) + sink * OVERLAP + net
    return (running_table(charge)
            | charge_table(lambda half, trim, gap, level, width: charge(half, trim, level, width)))


@pytest.mark.parametrize("net, half, slope, offset", [(45e-15, "sink", 0.75e-3, 60e-12),
                                                      (-45e-15, "source", 1.05e-3, -45e-15 / 1.05e-3)])
def test_loop_gain_is_the_slope_of_the_half_that_moves(net, half, slope, offset):
    params = parameters() | halves(0.75e-3, 1.05e-3, net)
    gain = loop_analysis.gain_at_lock(params, POINT, 4)
    assert gain["half"] == half and not gain["both"] and gain["dense"]
    assert gain["slope_a"] == pytest.approx(slope, rel=1e-6)
    assert gain["offset_s"] == pytest.approx(offset, abs=0.01e-12)
    assert gain["width_s"] == pytest.approx(OVERLAP + abs(offset), abs=0.01e-12)
    assert loop_analysis.loop_values(params, POINT, 4)["icp"] == pytest.approx(slope, rel=1e-6)


@pytest.mark.parametrize("sink, source", [(0.4e-3, 0.9e-3), (0.9e-3, 0.4e-3)])
def test_either_half_near_equal_widths_keeps_the_worse_loop(sink, source):
    # 1 fC apart lies 1 to 3 ps from equal widths; 0.9 mA crosses over 8 MHz, 0.4 mA near 4.5 MHz
    params = parameters() | halves(sink, source, 1e-15)
    gain = loop_analysis.gain_at_lock(params, POINT, 4)
    assert gain["both"] and gain["slope_a"] == pytest.approx(0.9e-3, rel=1e-6)
    assert gain["half"] == ("sink" if sink > source else "source")
    values = loop_analysis.analyse_point(params, POINT, 4)
    assert values["bw_hz"] > 8e6


def test_loop_gain_follows_the_level_and_is_held_beyond_the_running_levels():
    # 600, 800 and 900 uA at 0.6, 0.85 and 1.1 V
    amps = dict(zip(model_fit.DENSE_LEVELS, (600e-6, 800e-6, 900e-6)))
    params = parameters() | running_table(lambda half, trim, level, width: amps[level] * width)
    for vctrl, expected in ((0.725, 700e-6), (0.5, 600e-6), (0.95, 840e-6), (1.25, 900e-6)):
        found = loop_analysis.loop_values(params, dict(POINT, vctrl=vctrl), 4)["icp"]
        assert found == pytest.approx(expected, rel=1e-9, abs=0)


@pytest.mark.parametrize("overlap, expected", [(0.3e-9, 400e-6), (0.31e-9, 400e-6), (0.325e-9, 800e-6),
                                               (0.36e-9, 800e-6)])
def test_loop_gain_takes_the_running_segment_from_the_overlap(overlap, expected):
    # 400 uA under 0.325 ns and 800 uA from there
    def charge(half, trim, level, width):
        return 400e-6 * min(width, 0.325e-9) + 800e-6 * max(width - 0.325e-9, 0.0)
    params = parameters() | running_table(charge)
    params["pfd_reset_s"] = overlap
    assert loop_analysis.loop_values(params, POINT, 4)["icp"] == pytest.approx(expected, rel=1e-6, abs=0)


@pytest.mark.parametrize("overlap, trim", [(0.2e-9, 4), (0.36e-9, 1), (0.36e-9, 7)])
def test_charge_table_stands_in_outside_the_running_table(overlap, trim):
    # The running table says 500 uA and the charge table 700 uA running and 1400 uA after a long gap
    params = (parameters() | running_table(lambda half, trim, level, width: 500e-6 * width)
              | charge_table(lambda half, trim, gap, level, width: (700e-6 if gap < 1e-7 else 1400e-6) * width))
    params["pfd_reset_s"] = overlap
    gain = loop_analysis.gain_at_lock(params, POINT, trim)
    assert not gain["dense"] and gain["slope_a"] == pytest.approx(700e-6, rel=1e-9)
    share = np.log(8.2 / 8) / np.log(1000 / 8)
    slow = loop_analysis.gain_at_lock(params, dict(POINT, fref=1 / 8.2e-9), trim)["slope_a"]
    assert slow == pytest.approx(700e-6 * (1 + share), rel=1e-9)


def test_running_grid_from_an_unrounded_overlap_survives_the_file(tmp_path):
    overlap = 3.7494645712e-10
    widths = model_fit.dense_widths(overlap - 0.1e-9, overlap + 0.3e-9)
    assert widths[0] == 0.25e-9 and widths[-1] == 0.675e-9 and len(widths) == 18
    params = full_parameters() | running_table(lambda half, trim, level, width: float(f"{700e-6 * width:.9g}"),
                                               widths)
    model_fit.write_params(tmp_path / "params.txt", params, "test")
    found = model_fit.read_params(tmp_path / "params.txt")
    assert [found[f"pump_dense_width_{index}"] for index in range(len(widths))] == widths
    assert model_fit.set_difference(found, params) == 0


def test_loop_gain_without_charge_slope_or_table_fails():
    params = parameters() | running_table(lambda half, trim, level, width: 0.0) \
        | charge_table(lambda half, trim, gap, level, width: 0.0)
    with pytest.raises(LoopError):
        loop_analysis.loop_values(params, POINT, 4)
    params = parameters()
    del params["pump_dense_charge_source_4_1_4"]
    with pytest.raises(model_fit.ParameterError):
        loop_analysis.loop_values(params, POINT, 4)
    params = parameters()
    del params["pump_charge_source_1_0_3_2"]
    with pytest.raises(model_fit.ParameterError):
        loop_analysis.loop_values(params, POINT, 1)


# ==============================================================================
# Temperature drift after lock
# ==============================================================================

FREFS = [121.9e6, 123.5e6, 125e6, 126.5e6, 128.1e6]


def bare_loop(slope, delay):
    """A set whose loop has next to no C2, so the crossover has the second-order hand answer."""
    params = parameters(slope=slope)
    params |= {"filter_c2_045_f": 1e-18, "filter_c2_085_f": 1e-18, "filter_c2_125_f": 1e-18,
               "divider_delay_s": delay}
    return params


def hand_crossover(kvco):
    gain = ICP * abs(kvco) / (32 * C1)
    tau = R1 * C1
    return np.sqrt((gain ** 2 * tau ** 2 + np.sqrt(gain ** 4 * tau ** 4 + 4 * gain ** 2)) / 2) / (2 * np.pi)


def test_halved_slope_when_hot_lowers_the_crossover_after_warming():
    cold, hot = bare_loop(-400e6, 0.7e-9), bare_loop(-200e6, 1.2e-9)
    results, _, unreached = loop_analysis.warmup(cold, hot, [4] * 8, FREFS)
    assert not unreached
    warmed = [result for result in results if result["calibrated"] == "cold"]
    cooled = [result for result in results if result["calibrated"] == "hot"]
    assert warmed and cooled
    for result in warmed:
        # Both sets give the band's middle frequency at 0.85 V, so the offset from it doubles
        assert result["vctrl"] == pytest.approx(0.85 + 2 * (result["calibrated_vctrl"] - 0.85), abs=1e-4)
        assert result["kvco"] == pytest.approx(-200e6)
        assert result["calibrated_bw_hz"] == pytest.approx(hand_crossover(-400e6), rel=1e-3)
        assert result["bw_hz"] == pytest.approx(hand_crossover(-200e6), rel=1e-3)
        omega = 2 * np.pi * result["bw_hz"]
        margin = np.degrees(np.arctan(omega * R1 * C1) - omega * (1.2e-9 + 0.5 / result["fref"]))
        assert result["pm_deg"] == pytest.approx(margin, abs=0.01)
    for result in cooled:
        assert result["kvco"] == pytest.approx(-400e6)
        assert result["bw_hz"] == pytest.approx(hand_crossover(-400e6), rel=1e-3)
        assert result["calibrated_bw_hz"] == pytest.approx(hand_crossover(-200e6), rel=1e-3)


def identity(result):
    return result["fref"], result["band"], result["count"]


def test_swapped_ends_mirror_the_drift():
    cold, hot = parameters(slope=-400e6), parameters(slope=-200e6)
    results, figures, _ = loop_analysis.warmup(cold, hot, [4] * 8, FREFS)
    swapped, swapped_figures, _ = loop_analysis.warmup(hot, cold, [4] * 8, FREFS)
    assert swapped_figures == figures
    for name, mirror in (("cold", "hot"), ("hot", "cold")):
        ours = sorted((identity(result), result["bw_hz"], result["pm_deg"]) for result in results
                      if result["calibrated"] == name)
        theirs = sorted((identity(result), result["bw_hz"], result["pm_deg"]) for result in swapped
                        if result["calibrated"] == mirror)
        assert ours == theirs and ours
    assert all(result["bw_hz"] < result["calibrated_bw_hz"] for result in results if result["calibrated"] == "cold")
    assert all(result["bw_hz"] > result["calibrated_bw_hz"] for result in results if result["calibrated"] == "hot")


@pytest.mark.parametrize("order", [1, -1])
def test_drift_worst_spans_both_directions(order):
    # Warming lowers every crossover and cooling raises it, so the least comes from one
    # direction and the greatest from the other, whichever set is named cold
    first, second = parameters(slope=-400e6), parameters(slope=-200e6)
    cold, hot = (first, second)[::order]
    results, figures, _ = loop_analysis.warmup(cold, hot, [4] * 8, FREFS)
    steep = "cold" if order == 1 else "hot"
    flat = "hot" if order == 1 else "cold"
    assert figures["bw_min_mhz"] == pytest.approx(min(result["bw_hz"] for result in results
                                                      if result["calibrated"] == steep) / 1e6)
    assert figures["bw_max_mhz"] == pytest.approx(max(result["bw_hz"] for result in results
                                                      if result["calibrated"] == flat) / 1e6)
    assert figures["pm_min_deg"] == min(result["pm_deg"] for result in results)
    assert figures["bw_max_mhz"] > 1.5 * figures["bw_min_mhz"]


def test_band_that_cannot_reach_at_the_far_end_is_counted_apart():
    # At 125 MHz the cold set locks in bands 3 and 4 with two counts each. Hot, band 3 sits
    # 300 MHz higher and no longer reaches 4.0 GHz, while the hot search picks band 4 alone
    cold, hot = parameters(), parameters()
    for index in range(5):
        hot[f"vco_freq_3_{index}"] += 300e6
    results, figures, unreached = loop_analysis.warmup(cold, hot, [4] * 8, [125e6])
    assert sorted((point["calibrated"], point["band"], point["count"]) for point in unreached) == \
        [("cold", 3, 198), ("cold", 3, 199)]
    assert sorted((result["calibrated"], result["band"]) for result in results) == \
        [("cold", 4), ("cold", 4), ("hot", 4), ("hot", 4)]
    assert figures["bw_min_mhz"] == pytest.approx(min(result["bw_hz"] for result in results) / 1e6)


def test_drift_with_no_point_read_fails():
    cold, hot = parameters(), parameters()
    for band in range(8):
        for index in range(5):
            hot[f"vco_freq_{band}_{index}"] += 1e9
    with pytest.raises(LoopError):
        loop_analysis.warmup(cold, hot, [4] * 8, [125e6])


def test_drift_keeps_the_trim_of_the_calibrated_count():
    cold, hot = parameters(slope=-400e6), parameters(slope=-200e6)
    by_count = [{count: 2 for count in range(180, 210)} for _ in range(8)]
    by_count[3][198] = 6
    results, _, _ = loop_analysis.warmup(cold, hot, by_count, [125e6])
    trims = {(result["calibrated"], result["band"], result["count"]): result["trim"] for result in results}
    assert trims[("cold", 3, 198)] == 6 and trims[("cold", 3, 199)] == 2


def unbanded(params):
    return {name: value for name, value in params.items() if not name.startswith("vco_freq_5_")}


@pytest.mark.parametrize("garble", [
    lambda params: None,
    lambda params: {name: value for name, value in params.items() if name != "filter_r1_ohm"},
    lambda params: dict(params, filter_c1_f=float("nan")),
    lambda params: dict(params, divider_delay_s=-1e-9),
    unbanded,
    lambda params: dict(params, vdd=1.71),
])
@pytest.mark.parametrize("end", ["cold", "hot"])
def test_missing_or_garbled_set_fails_the_drift(garble, end):
    sets = {"cold": parameters(slope=-400e6), "hot": parameters(slope=-200e6)}
    sets[end] = garble(sets[end])
    with pytest.raises(LoopError):
        loop_analysis.warmup(sets["cold"], sets["hot"], [4] * 8, [125e6])


# ==============================================================================
# Trim fit with warm-up pairs
# ==============================================================================

def test_fit_raises_a_code_that_the_warm_up_would_leave_under_three_megahertz():
    cold = parameters(icp=380e-6)
    hot = parameters(icp=380e-6 * 0.7)
    plain = loop_analysis.fit_trims([cold])
    warm = loop_analysis.fit_trims([cold], (), [(cold, hot)])
    _, before, _ = loop_analysis.warmup(cold, hot, plain)
    _, after, _ = loop_analysis.warmup(cold, hot, warm)
    assert before["bw_min_mhz"] < 3.0 <= after["bw_min_mhz"]
    assert all(b >= a for a, b in zip(plain, warm)) and warm != plain
    assert loop_analysis.fit_trims([cold], (), [(cold, cold)]) == plain
