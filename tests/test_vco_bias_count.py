# ------------------------------------------------------------------------------
# test_vco_bias_count.py   Known answers for the first count measurements
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from test_vco_bias_start import BENCHES, TCLK, pwl, run  # noqa: E402

COUNT    = BENCHES / "vco_bias_count.sp"
COUNT_ON = 16 * TCLK
STOP     = 40 * TCLK
INSIDE   = COUNT_ON + 100e-9
BEFORE   = COUNT_ON - 60e-9
ERRORS   = {"ref_error_mv", "error_vgate", "error_vmid", "error_preset", "search_error_mv"}


def search_state(vgate_count=0.0, vmid_count=0.0, vctrl_count=0.0, vgate_search=0.0, vctrl_search=0.0):
    """Ideal references in the search state, with steps before and inside the first count."""
    return [
        "Vgate_twin vgate_twin 0 1.0",
        "Vmid_twin  vmid_twin  0 0.85",
        # vgate_search from 60 ns before the count to the count itself, vgate_count 100 ns into it
        "Vgate xvco.vgate 0 " + pwl((0, 1.0), (BEFORE, 1.0), (BEFORE + 1e-9, 1.0 + vgate_search),
                                          (COUNT_ON, 1.0 + vgate_search), (COUNT_ON + 1e-9, 1.0),
                                          (INSIDE, 1.0), (INSIDE + 1e-9, 1.0 + vgate_count)),
        "Vmid vmid 0 " + pwl((0, 0.85), (INSIDE, 0.85), (INSIDE + 1e-9, 0.85 + vmid_count)),
        "Vkick kicked vmid " + pwl((0, 0), (BEFORE, 0), (BEFORE + 1e-9, vctrl_search),
                                        (INSIDE, vctrl_search), (INSIDE + 1e-9, vctrl_count)),
        "Vripple vctrl kicked sin(0 0.15 1e9)",
        # Tail and swing step as fast falls, so that each window reads its own
        "Vtail xvco.tail 0 " + pwl((0, 0.6), (COUNT_ON, 0.6), (COUNT_ON + 1e-9, 0.55)),
        f"Boutp outp 0 v = 1.8 + (time < {COUNT_ON:.6g} ? 0.5 : 0.4) * sin(2*pi*1e9*time)",
    ]


def test_count_error_and_tank(tmp_path):
    result, figures = run(tmp_path, COUNT, STOP, search_state(vgate_count=-2e-3, vmid_count=3e-3,
                                                              vctrl_count=4e-3))
    assert result.returncode == 0, result.stderr
    # vctrl sits 7 mV above the settled vmid and 4 mV above vmid
    assert figures["ref_error_mv"] == pytest.approx(7, abs=0.05)
    assert figures["error_vgate"] == pytest.approx(2, abs=0.05)
    assert figures["error_vmid"] == pytest.approx(3, abs=0.05)
    assert figures["error_preset"] == pytest.approx(7, abs=0.05)
    assert figures["search_error_mv"] < 0.05
    assert figures["search_tail_v"] == pytest.approx(0.6, abs=1e-6)
    assert figures["search_amplitude_v"] == pytest.approx(0.5, abs=0.01)
    assert figures["tail_v"] == pytest.approx(0.55, abs=1e-3)
    assert figures["amplitude_v"] == pytest.approx(0.4, abs=0.01)


@pytest.mark.parametrize("steps, worst", [((-9e-3, 3e-3, 4e-3), 9), ((1e-3, -6e-3, 2e-3), 6),
                                          ((1e-3, 2e-3, -6e-3), 4), ((1e-3, 2e-3, 3e-3), 5)])
def test_count_error_takes_the_largest_reference(tmp_path, steps, worst):
    vgate, vmid, vctrl = steps
    _, figures = run(tmp_path, COUNT, STOP, search_state(vgate_count=vgate, vmid_count=vmid, vctrl_count=vctrl))
    assert figures["ref_error_mv"] == pytest.approx(worst, abs=0.05)


def test_error_before_the_count_is_left_to_the_search(tmp_path):
    # vgate is 9 mV out until fast falls, so the first mean wholly inside the count misses it
    _, figures = run(tmp_path, COUNT, STOP, search_state(vgate_search=9e-3, vctrl_count=1e-3))
    assert figures["search_error_mv"] == pytest.approx(9, abs=0.05)
    assert figures["ref_error_mv"] == pytest.approx(1, abs=0.05)


@pytest.mark.parametrize("steps, worst", [((6e-3, 2e-3), 6), ((2e-3, -5e-3), 5)])
def test_search_error_takes_the_largest_reference(tmp_path, steps, worst):
    vgate, vctrl = steps
    _, figures = run(tmp_path, COUNT, STOP, search_state(vgate_search=vgate, vctrl_search=vctrl))
    assert figures["search_error_mv"] == pytest.approx(worst, abs=0.05)


def test_missing_node_prints_no_figure(tmp_path):
    sources = [line for line in search_state() if not line.startswith("Vmid_twin")]
    _, figures = run(tmp_path, COUNT, STOP, sources)
    assert not ERRORS & set(figures)
