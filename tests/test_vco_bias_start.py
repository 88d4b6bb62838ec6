# ------------------------------------------------------------------------------
# test_vco_bias_start.py   Known answers for the bias start-up measurements
# ------------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

BENCHES     = Path(__file__).resolve().parents[1] / "benches"
SEQUENCE    = BENCHES / "vco_bias_sequence.sp"
START       = BENCHES / "vco_bias_start.sp"
TCLK        = 2 / 121.9e6
VCO_ON      = 32 * TCLK
FAST_ON     = 48 * TCLK
SEARCH_STOP = 72 * TCLK
COUNT_ON    = 124 * TCLK
STOP        = 148 * TCLK
FIGURE      = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")
SETTLING    = {"settle_vgate_ns", "settle_vmid_ns", "settle_vctrl_ns"}


# ==============================================================================
# Synthetic runs
# ==============================================================================

def measurement_lines(deck):
    """The deck's parameters, analysis and control block, without its circuit."""
    lines = deck.read_text().splitlines()
    start, end = lines.index(".control"), lines.index(".endc")
    kept = [line for line in lines[:start] if line.startswith((".param", ".csparam", ".options"))]
    return kept + lines[start:end + 1]


def pwl(*points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def run(tmp_path, deck, stop, sources):
    """Run a deck's measurements on ideal sources in place of the circuit; return its printed figures."""
    lines = ["synthetic start-up", ".param vdd=1.8", *sources,
             # 20 ps steps resolve the 1 GHz ripple put on vctrl
             f".tran 0.1n {stop:.6g} 0 20p", *measurement_lines(deck), ".end"]
    path = tmp_path / "synthetic.sp"
    path.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path,
                            timeout=600)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures


def start_up(vgate_step=0.0, vmid_step=0.0, vctrl_step=0.0, step_at=COUNT_ON + 100e-9, vmid_late=0.0,
             late_at=1500e-9, kick=-32e-3, vgate_search=0.0):
    """Ideal references that settle at known times, with steps late in the run."""
    return [
        "Vgate_twin vgate_twin 0 1.0",
        "Vmid_twin  vmid_twin  0 0.85",
        # vgate 30 mV high at 150 ns, back linearly by 300 ns: 5 mV at 275 ns, its mean at 280 ns;
        # vgate_search high at the search start, back linearly by 100 ns after it
        "Vgate xvco.vgate 0 " + pwl((0, 0), (150e-9, 1.03), (300e-9, 1.0), (FAST_ON, 1.0),
                                          (FAST_ON + 1e-9, 1.0 + vgate_search), (FAST_ON + 101e-9, 1.0),
                                          (step_at, 1.0), (step_at + 1e-9, 1.0 + vgate_step)),
        # vmid 10 mV high at 100 ns, back by 200 ns: 5 mV at 150 ns, its mean at 155 ns
        "Vmid vmid 0 " + pwl((0, 0), (100e-9, 0.86), (200e-9, 0.85), (late_at, 0.85),
                                  (late_at + 1e-9, 0.85 + vmid_late), (step_at, 0.85 + vmid_late),
                                  (step_at + 1e-9, 0.85 + vmid_step)),
        # vctrl follows vmid but for the core's kick at vco_en, back by 120 ns after it
        "Vkick kicked vmid " + pwl((0, 0), (VCO_ON + 1e-9, 0), (VCO_ON + 2e-9, kick), (VCO_ON + 122e-9, 0),
                                        (step_at, 0), (step_at + 1e-9, vctrl_step)),
        "Vripple vctrl kicked sin(0 0.15 1e9)",
        "Vtail xvco.tail 0 0.6",
        "Voutp outp 0 sin(1.8 0.5 1e9)",
    ]


# ==============================================================================
# Whole sequence (vco_bias_sequence)
# ==============================================================================

def test_sequence_settling_times_and_count_error(tmp_path):
    result, figures = run(tmp_path, SEQUENCE, STOP, start_up(vgate_step=-2e-3, vmid_step=3e-3, vctrl_step=4e-3))
    assert result.returncode == 0, result.stderr
    # vctrl's kick of 32 mV is back to 5 mV 101.25 ns after it starts, and its mean 5 ns later
    assert figures["settle_vgate_ns"] == pytest.approx(280, abs=0.5)
    assert figures["settle_vmid_ns"] == pytest.approx(155, abs=0.5)
    assert figures["settle_vctrl_ns"] == pytest.approx(1 + 1 + 101.25 + 5, abs=0.5)
    assert figures["ref_error_mv"] == pytest.approx(7, abs=0.05)
    # The kick's largest 10 ns mean begins at its peak
    assert figures["vctrl_kick_mv"] == pytest.approx(32 * (1 - 5 / 120), abs=0.1)
    assert figures["tail_v"] == pytest.approx(0.6, abs=1e-6)
    assert figures["amplitude_v"] == pytest.approx(0.5, abs=0.01)


@pytest.mark.parametrize("steps, worst", [((-9e-3, 3e-3, 4e-3), 9), ((1e-3, -6e-3, 2e-3), 6),
                                          ((1e-3, 2e-3, -6e-3), 4)])
def test_sequence_count_error_takes_the_largest_reference(tmp_path, steps, worst):
    vgate, vmid, vctrl = steps
    _, figures = run(tmp_path, SEQUENCE, STOP, start_up(vgate_step=vgate, vmid_step=vmid, vctrl_step=vctrl))
    assert figures["ref_error_mv"] == pytest.approx(worst, abs=0.05)


def test_sequence_reference_out_at_the_count_reads_the_whole_span(tmp_path):
    _, figures = run(tmp_path, SEQUENCE, STOP, start_up(vmid_late=8e-3, kick=0.0))
    assert figures["settle_vmid_ns"] == pytest.approx(COUNT_ON * 1e9, abs=0.5)
    assert figures["settle_vgate_ns"] == pytest.approx(280, abs=0.5)
    assert figures["settle_vctrl_ns"] == 0
    assert figures["ref_error_mv"] == pytest.approx(8, abs=0.05)


def test_sequence_missing_node_prints_no_figure(tmp_path):
    sources = [line for line in start_up() if not line.startswith("Vmid_twin")]
    _, figures = run(tmp_path, SEQUENCE, STOP, sources)
    assert not (SETTLING | {"ref_error_mv"}) & set(figures)


# ==============================================================================
# Up to the search state (vco_bias_start)
# ==============================================================================
# Steps in the last 8 cycles of the run land 60 ns before its end
SEARCH_STEP = SEARCH_STOP - 60e-9


def test_start_settling_times_and_search_error(tmp_path):
    sources = start_up(vgate_step=-2e-3, vmid_step=3e-3, vctrl_step=4e-3, step_at=SEARCH_STEP)
    result, figures = run(tmp_path, START, SEARCH_STOP, sources)
    assert result.returncode == 0, result.stderr
    assert figures["settle_vgate_ns"] == pytest.approx(280, abs=0.5)
    assert figures["settle_vmid_ns"] == pytest.approx(155, abs=0.5)
    assert figures["settle_vctrl_ns"] == pytest.approx(1 + 1 + 101.25 + 5, abs=0.5)
    # vctrl sits 7 mV above the settled vmid and 4 mV above vmid
    assert figures["search_error_mv"] == pytest.approx(7, abs=0.05)
    assert figures["vctrl_kick_mv"] == pytest.approx(32 * (1 - 5 / 120), abs=0.1)
    assert figures["search_tail_v"] == pytest.approx(0.6, abs=1e-6)
    assert figures["search_amplitude_v"] == pytest.approx(0.5, abs=0.01)


def test_start_excursion_at_the_search_start_counts(tmp_path):
    # 20 mV at the search start, back by 100 ns: 5 mV at 75 ns, its mean at 80 ns
    _, figures = run(tmp_path, START, SEARCH_STOP, start_up(vgate_search=20e-3))
    assert figures["settle_vgate_ns"] == pytest.approx((FAST_ON + 1e-9) * 1e9 + 75 + 5, abs=0.5)
    assert figures["settle_vmid_ns"] == pytest.approx(155, abs=0.5)


@pytest.mark.parametrize("steps, worst", [((-9e-3, 3e-3, 1e-3), 9), ((1e-3, -6e-3, 2e-3), 6),
                                          ((1e-3, 2e-3, -6e-3), 6), ((1e-3, 2e-3, 3e-3), 5)])
def test_start_search_error_takes_the_largest_reference(tmp_path, steps, worst):
    vgate, vmid, vctrl = steps
    sources = start_up(vgate_step=vgate, vmid_step=vmid, vctrl_step=vctrl, step_at=SEARCH_STEP)
    _, figures = run(tmp_path, START, SEARCH_STOP, sources)
    assert figures["search_error_mv"] == pytest.approx(worst, abs=0.05)
    assert SETTLING <= set(figures)


def test_start_reference_out_at_the_end_reads_the_whole_span(tmp_path):
    _, figures = run(tmp_path, START, SEARCH_STOP, start_up(vmid_late=8e-3, late_at=900e-9, kick=0.0))
    assert figures["settle_vmid_ns"] == pytest.approx(COUNT_ON * 1e9, abs=0.5)
    assert figures["settle_vgate_ns"] == pytest.approx(280, abs=0.5)
    assert figures["settle_vctrl_ns"] == 0
    assert figures["search_error_mv"] == pytest.approx(8, abs=0.05)


def test_start_vctrl_out_at_the_end_reads_from_vco_en(tmp_path):
    _, figures = run(tmp_path, START, SEARCH_STOP, start_up(vctrl_step=6e-3, step_at=SEARCH_STEP))
    assert figures["settle_vctrl_ns"] == pytest.approx((COUNT_ON - VCO_ON) * 1e9, abs=0.5)
    assert figures["settle_vmid_ns"] == pytest.approx(155, abs=0.5)


def test_start_missing_node_prints_no_figure(tmp_path):
    sources = [line for line in start_up() if not line.startswith("Vmid_twin")]
    _, figures = run(tmp_path, START, SEARCH_STOP, sources)
    assert not (SETTLING | {"search_error_mv", "vctrl_kick_mv"}) & set(figures)
