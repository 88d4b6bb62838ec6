# ------------------------------------------------------------------------------
# test_pfd_cp.py   Search decks and static phase over the trim table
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
