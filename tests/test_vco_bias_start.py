# ------------------------------------------------------------------------------
# test_vco_bias_start.py   Known answers for the bias start-up measurements
# ------------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import pytest

DECK     = Path(__file__).resolve().parents[1] / "benches" / "vco_bias_start.sp"
TCLK     = 2 / 121.9e6
VCO_ON   = 32 * TCLK
COUNT_ON = 124 * TCLK
STOP     = 148 * TCLK
FIGURE   = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


def measurement_lines():
    """The deck's parameters, analysis and control block, without its circuit."""
    lines = DECK.read_text().splitlines()
    start, end = lines.index(".control"), lines.index(".endc")
    kept = [line for line in lines[:start] if line.startswith((".param", ".csparam", ".options"))]
    return kept + lines[start:end + 1]


def pwl(*points):
    return "pwl(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def run(tmp_path, sources):
    """Run the deck's measurements on ideal sources in place of the circuit; return its printed figures."""
    deck = ["synthetic start-up", ".param vdd=1.8", *sources,
            # 20 ps steps resolve the 1 GHz ripple put on vctrl
            f".tran 0.1n {STOP:.6g} 0 20p", *measurement_lines(), ".end"]
    path = tmp_path / "synthetic.sp"
    path.write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path,
                            timeout=600)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return result, figures


def start_up(vgate_count=0.0, vmid_count=0.0, vctrl_count=0.0, vmid_late=0.0, kick=-32e-3):
    """Ideal references that settle at known times, with steps inside the first count."""
    inside = COUNT_ON + 100e-9
    return [
        f"Vgate_twin vgate_twin 0 1.0",
        f"Vmid_twin  vmid_twin  0 0.85",
        # vgate 30 mV high at 150 ns, back linearly by 300 ns: 5 mV at 275 ns, its mean at 280 ns
        "Vgate xvco.vgate 0 " + pwl((0, 0), (150e-9, 1.03), (300e-9, 1.0), (inside, 1.0),
                                          (inside + 1e-9, 1.0 + vgate_count)),
        # vmid 10 mV high at 100 ns, back by 200 ns: 5 mV at 150 ns, its mean at 155 ns
        "Vmid vmid 0 " + pwl((0, 0), (100e-9, 0.86), (200e-9, 0.85), (1500e-9, 0.85),
                                  (1501e-9, 0.85 + vmid_late), (inside, 0.85 + vmid_late),
                                  (inside + 1e-9, 0.85 + vmid_count)),
        # vctrl follows vmid but for the core's kick at vco_en, back by 120 ns after it
        "Vkick kicked vmid " + pwl((0, 0), (VCO_ON + 1e-9, 0), (VCO_ON + 2e-9, kick), (VCO_ON + 122e-9, 0),
                                        (inside, 0), (inside + 1e-9, vctrl_count)),
        "Vripple vctrl kicked sin(0 0.15 1e9)",
        "Vtail xvco.tail 0 0.6",
        "Voutp outp 0 sin(1.8 0.5 1e9)",
    ]


def test_settling_times_and_count_error(tmp_path):
    result, figures = run(tmp_path, start_up(vgate_count=-2e-3, vmid_count=3e-3, vctrl_count=4e-3))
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
def test_count_error_takes_the_largest_reference(tmp_path, steps, worst):
    vgate, vmid, vctrl = steps
    _, figures = run(tmp_path, start_up(vgate_count=vgate, vmid_count=vmid, vctrl_count=vctrl))
    assert figures["ref_error_mv"] == pytest.approx(worst, abs=0.05)


def test_reference_out_at_the_count_reads_the_whole_span(tmp_path):
    _, figures = run(tmp_path, start_up(vmid_late=8e-3, kick=0.0))
    assert figures["settle_vmid_ns"] == pytest.approx(COUNT_ON * 1e9, abs=0.5)
    assert figures["settle_vgate_ns"] == pytest.approx(280, abs=0.5)
    assert figures["settle_vctrl_ns"] == 0
    assert figures["ref_error_mv"] == pytest.approx(8, abs=0.05)


def test_missing_node_prints_no_figure(tmp_path):
    sources = [line for line in start_up() if not line.startswith("Vmid_twin")]
    result, figures = run(tmp_path, sources)
    assert not {"settle_vgate_ns", "settle_vmid_ns", "settle_vctrl_ns", "ref_error_mv"} & set(figures)
