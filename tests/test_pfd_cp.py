# ------------------------------------------------------------------------------
# test_pfd_cp.py   Search decks, static phase and each half's slopes
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pfd_cp  # noqa: E402
from spicerun import BenchError  # noqa: E402
from waveform import MeasureError  # noqa: E402


class FakeCorner:
    vdd = 1.8

    def includes(self):
        return "* models"


class SimpleCorner(FakeCorner):
    folder = Path("/nonexistent")


def dc_trim(deck):
    """Trim code that the DC sources of a deck set."""
    levels = dict(re.findall(r"^vtrim(\d)\s+trim\d\s+0\s+(\S+)$", deck, re.MULTILINE))
    assert sorted(levels) == ["0", "1", "2"]
    return sum(int(levels[str(bit)] == "{vdd}") << bit for bit in range(3))


# ==============================================================================
# Decks
# ==============================================================================

def test_search_offsets_keep_the_ladder():
    offsets, measured = pfd_cp.search_offsets()
    assert offsets == [0.0] * 7 + [-100e-12] * 2
    assert measured == [6, 8]


@pytest.mark.parametrize("trims", [[1, 2, 3], [3, 2, 1], [6]])
def test_search_deck_runs_every_trim_at_every_level(trims):
    deck = pfd_cp.search_deck(FakeCorner(), trims)
    assert "xcp     up up_b dn dn_b vdd trim0 trim1 trim2 nbias out" in deck
    assert dc_trim(deck) == trims[0]
    blocks = deck.split("alter vtrim0")[1:]
    assert len(blocks) == len(trims)
    for trim, block in zip(trims, blocks):
        block = "alter vtrim0" + block
        bits = re.findall(r"alter vtrim(\d) dc = (\S+)", block)
        assert bits == [(str(bit), "1.8" if trim >> bit & 1 else "0") for bit in range(3)]
        files = re.findall(r"wrdata (\S+)", block)
        assert files == [f"search_{trim}_{index}.txt" for index in range(len(pfd_cp.LEVELS))]
        assert re.findall(r"alter vhold dc = (\S+)", block) == [str(level) for level in pfd_cp.LEVELS]
        runs = re.findall(r"^tran .*$", block, re.MULTILINE)
        assert len(runs) == len(pfd_cp.LEVELS)
        assert all(run.endswith(f" {pfd_cp.SEARCH_TMAX:.6g}") for run in runs)


@pytest.mark.parametrize("trims", [[], [2, 2], [1, 8], [-1, 3]])
def test_search_deck_rejects_a_bad_set_of_trims(trims):
    with pytest.raises(BenchError):
        pfd_cp.search_deck(FakeCorner(), trims)


@pytest.mark.parametrize("trim", [3, 4, 1])
def test_ripple_deck_drives_the_pump_at_its_trim(trim):
    deck = pfd_cp.ripple_deck(FakeCorner(), 0.0, 0.85, 1e-12, trim)
    assert dc_trim(deck) == trim
    assert f"0 {pfd_cp.TMAX:.6g}" in deck


# ==============================================================================
# Static phase over the table's trims
# ==============================================================================

def phase_of(zeros):
    """Search results with the given zero-charge offsets (ps) at each trim, one for each level."""
    return {trim: {level: dict(zero=zero * 1e-12, slope=-600e-6, skew=0.0)
                   for level, zero in zip(pfd_cp.LEVELS, values)}
            for trim, values in zeros.items()}


ZEROS = {1: (-25.0, -23.0, -31.0), 2: (-40.0, 10.0, 35.0), 3: (5.0, -62.0, 20.0)}


@pytest.mark.parametrize("trims", [[1, 2, 3], [3, 2, 1], [2, 3, 1]])
def test_static_phase_is_the_worst_over_levels_and_trims(trims):
    figures = pfd_cp.static_phase_figures(phase_of(ZEROS), trims)
    assert figures["static_phase_ps"] == pytest.approx(62.0)
    assert figures["static_phase_worst_trim"] == 3
    assert figures["static_phase_trim1_ps"] == pytest.approx(31.0)
    assert figures["static_phase_trim2_ps"] == pytest.approx(40.0)
    assert figures["static_phase_085_trim3_ps"] == pytest.approx(-62.0)
    assert figures["static_phase_125_trim2_ps"] == pytest.approx(35.0)

    # The worst moves to another trim and sign
    zeros = ZEROS | {2: (-40.0, 10.0, 75.0)}
    figures = pfd_cp.static_phase_figures(phase_of(zeros), trims)
    assert (figures["static_phase_ps"], figures["static_phase_worst_trim"]) == (pytest.approx(75.0), 2)
    zeros = ZEROS | {1: (-90.0, -23.0, -31.0)}
    figures = pfd_cp.static_phase_figures(phase_of(zeros), trims)
    assert (figures["static_phase_ps"], figures["static_phase_worst_trim"]) == (pytest.approx(90.0), 1)


def test_static_phase_reads_only_the_trims_given():
    figures = pfd_cp.static_phase_figures(phase_of(ZEROS), [1, 2])
    assert (figures["static_phase_ps"], figures["static_phase_worst_trim"]) == (pytest.approx(40.0), 2)
    assert "static_phase_trim3_ps" not in figures


def test_static_phase_rejects_a_missing_or_garbled_set():
    with pytest.raises(MeasureError):
        pfd_cp.static_phase_figures(phase_of(ZEROS), [])
    with pytest.raises(MeasureError, match="trim 4"):
        pfd_cp.static_phase_figures(phase_of(ZEROS), [1, 2, 3, 4])
    short = phase_of(ZEROS)
    del short[2][pfd_cp.CENTRE]
    with pytest.raises(MeasureError, match="trim 2"):
        pfd_cp.static_phase_figures(short, [1, 2, 3])
    with pytest.raises(MeasureError):
        pfd_cp.static_phase_figures(phase_of(ZEROS | {3: (5.0, np.nan, 20.0)}), [1, 2, 3])
    with pytest.raises(MeasureError):
        pfd_cp.static_phase_figures({1: None} | phase_of({2: ZEROS[2]}), [1, 2])


def test_table_trims_are_eight_codes():
    trims = pfd_cp.table_trims()
    assert len(trims) == 8 and all(trim in pfd_cp.TRIMS for trim in trims)


# ==============================================================================
# Each half's slope against width
# ==============================================================================

def test_ladder_settles_at_the_first_offset_and_holds_each_other():
    offsets, measured = pfd_cp.ladder([10e-12, 35e-12, -5e-12], settle=3, steps=2)
    assert offsets == [10e-12] * 3 + [35e-12] * 2 + [-5e-12] * 2
    assert measured == [2, 4, 6]
    with pytest.raises(BenchError):
        pfd_cp.ladder([])
    with pytest.raises(BenchError):
        pfd_cp.ladder([0.0, float("nan")])


def test_slope_pins_put_the_moving_half_at_its_lock_width():
    # fb lags at lock, so up (the sink) is on 40 ps longer and dn (the source) sits at the overlap
    pins = pfd_cp.slope_pins(40e-12)
    assert pins["sink"] == pytest.approx((40e-12, 65e-12, 340e-12))
    assert pins["source"] == pytest.approx((0.0, -25e-12, -300e-12))
    pins = pfd_cp.slope_pins(-30e-12)
    assert pins["sink"] == pytest.approx((0.0, 25e-12, 300e-12))
    assert pins["source"] == pytest.approx((-30e-12, -55e-12, -330e-12))
    with pytest.raises(MeasureError):
        pfd_cp.slope_pins(float("nan"))


def half_points(lock, local, secant, direction, at_lock=0.0):
    """(offset, charge) at the lock offset, SLOPE_STEP and SLOPE_SPAN beyond it, toward a lag (+1) or a lead (-1)."""
    near, far = lock + direction * pfd_cp.SLOPE_STEP, lock + direction * pfd_cp.SLOPE_SPAN
    return [(lock, at_lock), (near, at_lock - local * (near - lock)), (far, at_lock - secant * (far - lock))]


@pytest.mark.parametrize("direction", [1, -1])
def test_half_slopes_of_a_known_half(direction):
    found = pfd_cp.half_slopes(half_points(40e-12 * direction, 800e-6, 640e-6, direction, 9e-15))
    assert found["local"] == pytest.approx(800e-6)
    assert found["secant"] == pytest.approx(640e-6)
    assert found["linearity"] == pytest.approx(20)
    found = pfd_cp.half_slopes(half_points(0.0, 400e-6, 800e-6, direction))
    assert found["linearity"] == pytest.approx(100)


@pytest.mark.parametrize("points", [
    [(offset, -charge) for offset, charge in half_points(0.0, 800e-6, 640e-6, 1)],
    [half_points(0.0, 800e-6, 640e-6, 1)[index] for index in (0, 2, 1)],
    [half_points(0.0, 800e-6, 640e-6, 1)[0], half_points(0.0, 800e-6, 640e-6, 1)[1],
     half_points(0.0, 800e-6, 640e-6, -1)[2]],
    half_points(0.0, 800e-6, 640e-6, 1)[:2],
    half_points(0.0, 800e-6, 640e-6, 1)[:2] + [(300e-12, float("nan"))],
    None])
def test_garbled_half_slopes_fail(points):
    with pytest.raises(MeasureError):
        pfd_cp.half_slopes(points)


def slopes_of(values):
    """{trim: {half: slopes}} with the given linearity (%) of each half, sink first."""
    return {trim: {half: {"local": 1e-3, "secant": 1e-3 * (1 - value / 100), "linearity": value}
                   for half, value in zip(pfd_cp.HALVES, pair)}
            for trim, pair in values.items()}


@pytest.mark.parametrize("trims", [[2, 3, 4], [4, 3, 2]])
def test_linearity_is_the_worst_over_halves_and_trims(trims):
    figures = pfd_cp.linearity_figures(slopes_of({2: (12.0, 3.0), 3: (4.0, 17.0), 4: (9.0, 8.0)}), trims)
    assert figures["linearity_pct"] == pytest.approx(17.0)
    assert figures["linearity_worst_trim"] == 3
    assert figures["linearity_sink_pct"] == pytest.approx(12.0)
    assert figures["linearity_source_pct"] == pytest.approx(17.0)
    assert figures["linearity_source_trim2_pct"] == pytest.approx(3.0)
    assert figures["pump_slope_sink_trim4_ma"] == pytest.approx(1.0)

    # The worst moves to the other half and trim
    figures = pfd_cp.linearity_figures(slopes_of({2: (21.0, 3.0), 3: (4.0, 17.0), 4: (9.0, 8.0)}), trims)
    assert (figures["linearity_pct"], figures["linearity_worst_trim"]) == (pytest.approx(21.0), 2)


def test_linearity_of_a_missing_or_garbled_trim_fails():
    slopes = slopes_of({2: (12.0, 3.0), 3: (4.0, 17.0)})
    with pytest.raises(MeasureError, match="trim 4"):
        pfd_cp.linearity_figures(slopes, [2, 3, 4])
    del slopes[3]["source"]
    with pytest.raises(MeasureError, match="trim 3"):
        pfd_cp.linearity_figures(slopes, [2, 3])
    with pytest.raises(MeasureError):
        pfd_cp.linearity_figures(slopes_of({2: (12.0, float("nan"))}), [2])
    with pytest.raises(MeasureError):
        pfd_cp.linearity_figures(slopes_of({2: (12.0, 3.0)}), [])


def test_check_ladder_holds_every_point_to_its_aim():
    aims = [10e-12, 35e-12, 310e-12]
    pfd_cp.check_ladder([(aim + 4e-12, 0.0) for aim in aims], aims)
    with pytest.raises(MeasureError):
        pfd_cp.check_ladder([(aims[0], 0.0), (aims[1] + 6e-12, 0.0), (aims[2], 0.0)], aims)
    with pytest.raises(MeasureError):
        pfd_cp.check_ladder([(aim, 0.0) for aim in aims[:2]], aims)
    with pytest.raises(MeasureError):
        pfd_cp.check_ladder([(aims[0], 0.0), (float("nan"), 0.0), (aims[2], 0.0)], aims)


def test_slope_deck_holds_the_centre_at_the_trim_with_the_fine_tolerance():
    deck = pfd_cp.slope_deck(FakeCorner(), 5, [10e-12, 35e-12, 310e-12])
    assert dc_trim(deck) == 5
    assert f"vhold   vctrl     0  {pfd_cp.CENTRE}" in deck
    assert f".options {pfd_cp.FINE_OPTIONS}" in deck
    assert "wrdata slope_5.txt" in deck


def stand_in_pump(sink, source, zero, skew, miss=0.0):
    """Ladder points of a pump whose halves have piecewise-linear charge against width.

    sink and source are (slope up to 100 ps beyond the lock width, slope after that) in A; the
    halves cancel at the lock offset zero, and the pins lie skew from the sources.
    """
    def charge(pin):
        beyond = pin - zero
        slope = sink if beyond > 0 else source
        distance = abs(beyond)
        moved = slope[0] * min(distance, 100e-12) + slope[1] * max(distance - 100e-12, 0.0)
        return -np.sign(beyond) * moved

    def run(corner, file, sources):
        pins = [source + skew for source in sources]
        pins[1] += miss
        return [(pin, charge(pin)) for pin in pins]

    return run


@pytest.mark.parametrize("zero", [30e-12, -30e-12])
def test_pump_slopes_place_the_ladder_at_the_pins(monkeypatch, zero):
    # The stand-in's halves both move from the zero, so each half's points start there
    monkeypatch.setattr(pfd_cp.spicerun, "run", lambda folder, name, deck: "")
    monkeypatch.setattr(pfd_cp, "ladder_run", stand_in_pump((800e-6, 600e-6), (1000e-6, 1100e-6), 0.0, -2e-12))
    phase = {3: {pfd_cp.CENTRE: {"zero": 0.0, "skew": -2e-12}}}
    found = pfd_cp.pump_slopes(SimpleCorner(), phase, [3])
    assert found[3]["sink"]["local"] == pytest.approx(800e-6)
    assert found[3]["sink"]["secant"] == pytest.approx((800e-6 * 100 + 600e-6 * 200) / 300)
    assert found[3]["sink"]["linearity"] == pytest.approx(100 * (1 - (80 + 120) / 240))
    assert found[3]["source"]["local"] == pytest.approx(1000e-6)
    assert found[3]["source"]["linearity"] == pytest.approx(100 * ((100 + 220) / 300 - 1))

    # A zero of either sign moves the lock width of one half only
    monkeypatch.setattr(pfd_cp, "ladder_run", stand_in_pump((800e-6, 600e-6), (1000e-6, 1100e-6), zero, 5e-12))
    phase = {3: {pfd_cp.CENTRE: {"zero": zero, "skew": 5e-12}}}
    found = pfd_cp.pump_slopes(SimpleCorner(), phase, [3])
    moving = "sink" if zero > 0 else "source"
    assert found[3][moving]["local"] == pytest.approx(800e-6 if zero > 0 else 1000e-6)


def test_pump_slopes_with_an_edge_off_its_aim_fail(monkeypatch):
    monkeypatch.setattr(pfd_cp.spicerun, "run", lambda folder, name, deck: "")
    monkeypatch.setattr(pfd_cp, "ladder_run",
                        stand_in_pump((800e-6, 600e-6), (1000e-6, 1100e-6), 0.0, -2e-12, miss=7e-12))
    phase = {3: {pfd_cp.CENTRE: {"zero": 0.0, "skew": -2e-12}}}
    with pytest.raises(MeasureError, match="trim 3"):
        pfd_cp.pump_slopes(SimpleCorner(), phase, [3])



# ==============================================================================
# Zero between points on both sides of it
# ==============================================================================

def kinked(offset, zero=60e-12, lag=0.8e-3, lead=1.0e-3):
    """Net charge of a pump whose two sides meet at zero offset with different slopes, zero
    charge at zero, as the halves' pulses give it."""
    at_kink = lag * zero
    return at_kink - (lag if offset > 0 else lead) * offset


def test_bracketed_zero_of_a_known_kink():
    # Two leads only would extend the lead slope and land at 48 ps, short of the 60 ps zero
    points = [(offset, kinked(offset)) for offset in (-100e-12, 0.0, 45e-12, 90e-12, 120e-12)]
    assert pfd_cp.bracketed_zero(points) == pytest.approx(60e-12, abs=1e-15)
    assert pfd_cp.bracketed_zero(list(reversed(points))) == pytest.approx(60e-12, abs=1e-15)
    extended = pfd_cp.pump_measure.zero_offset([0.0, -100e-12], [kinked(0.0), kinked(-100e-12)])
    assert extended == pytest.approx(48e-12, abs=1e-15)


def test_bracketed_zero_of_either_sign():
    lead_side = [(offset, kinked(offset, zero=-40e-12)) for offset in (-70e-12, -25e-12, 0.0)]
    assert pfd_cp.bracketed_zero(lead_side) == pytest.approx(-40e-12 * 0.8 / 1.0, abs=1e-15)


@pytest.mark.parametrize("points", [
    [(0.0, 10e-15), (50e-12, 5e-15)],                       # every point on the lead side
    [(0.0, -10e-15), (-50e-12, -2e-15)],                    # every point on the lag side
    [(0.0, 10e-15), (20e-12, -5e-15), (40e-12, 5e-15), (60e-12, -5e-15)],   # crosses twice
    [(0.0, 10e-15)],
    [(0.0, float("nan")), (10e-12, -5e-15)],
    "garbled",
])
def test_unbracketed_or_garbled_zero_fails(points):
    with pytest.raises(MeasureError):
        pfd_cp.bracketed_zero(points)


def test_bracket_sources_centre_on_the_first_pass():
    first = {0.45: {"zero": 50e-12, "skew": -10e-12}, 0.85: {"zero": 54e-12, "skew": -10e-12},
             1.25: {"zero": 58e-12, "skew": -10e-12}}
    sources, aims = pfd_cp.bracket_sources(first)
    assert aims == pytest.approx([54e-12 + step for step in pfd_cp.BRACKET], abs=1e-18)
    assert sources == pytest.approx([aim + 10e-12 for aim in aims], abs=1e-18)
    assert min(pfd_cp.BRACKET) < 0 < max(pfd_cp.BRACKET)
    with pytest.raises(MeasureError):
        pfd_cp.bracket_sources({0.85: {"zero": float("nan"), "skew": 0.0}})
    with pytest.raises(MeasureError):
        pfd_cp.bracket_sources({0.85: {"skew": 0.0}})


def test_bracket_deck_runs_every_level_at_its_trim():
    deck = pfd_cp.bracket_deck(FakeCorner(), 5, [10e-12, 40e-12, 70e-12])
    assert dc_trim(deck) == 5
    for index, level in enumerate(pfd_cp.LEVELS):
        assert f"alter vhold dc = {level}" in deck
        assert f"wrdata bracket_5_{index}.txt" in deck
