# ------------------------------------------------------------------------------
# test_spicerun.py   Error detection of the ngspice wrapper
# ------------------------------------------------------------------------------

import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spicerun  # noqa: E402
from spicerun import BenchError  # noqa: E402

CLEAN = """
Note: No compatibility mode selected!

Circuit: loop with the pump held off

Warning: Model issue on line 116 :
  .model sky130_fd_pr__res_generic_m1 r tc1=    3.179000000000000e-03      ...
unrecognized parameter (tref) - ignored

Warning: xtop.xvco.xcore.xdw2:diodeint: IKR too small - model effect disabled!
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
 Reference value :  0.00000e+00 Reference value :  5.10519e-11
No. of Data Rows : 14021
"""

TIMESTEP = CLEAN.split("Using SPARSE")[0] + """
 Reference value :  0.00000e+00doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with xtop.xvco.xcore.xdw1:diodeint-instance d.xtop.xvco.xcore.xdw1.dsky130_fd_pr__model__parasitic__diode_pd2nw
tran simulation(s) aborted
"""


def fake_ngspice(monkeypatch, log, code=0):
    def run(command, **options):
        return SimpleNamespace(stdout=log, returncode=code)
    monkeypatch.setattr(spicerun.subprocess, "run", run)


# ==============================================================================
# Logs
# ==============================================================================

def test_clean_log_passes(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, CLEAN)
    assert spicerun.run(tmp_path, "clean", "* deck\n.end\n") == CLEAN
    assert (tmp_path / "clean.sp").read_text() == "* deck\n.end\n"
    assert (tmp_path / "clean.log").read_text() == CLEAN


def test_timestep_too_small_raises(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, TIMESTEP)
    with pytest.raises(BenchError, match="(?i)timestep too small"):
        spicerun.run(tmp_path, "failed", "* deck\n.end\n")
    assert (tmp_path / "failed.log").read_text() == TIMESTEP


@pytest.mark.parametrize("line", ["tran simulation(s) aborted", "Error: no such vector v(xtop.vctrl)",
                                  "Too many parameters for subcircuit type \"pfd\" (instance: xxtop.xpfd)"])
def test_each_error_line_raises(tmp_path, monkeypatch, line):
    fake_ngspice(monkeypatch, CLEAN + line + "\n")
    with pytest.raises(BenchError):
        spicerun.run(tmp_path, "failed", "* deck\n.end\n")


def test_nonzero_exit_raises(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, CLEAN, code=1)
    with pytest.raises(BenchError, match="exit code 1"):
        spicerun.run(tmp_path, "failed", "* deck\n.end\n")
