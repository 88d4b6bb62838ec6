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


# ==============================================================================
# Header temperature
# ==============================================================================

HEADER = """* ss
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice
.option seed=1
.temp 125
.param vdd=1.71
"""


def corner(tmp_path, header=HEADER, temp="125"):
    (tmp_path / "header.spice").write_text(header)
    (tmp_path / "cells.spice").write_text("* cells\n")
    environ = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
               "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.71", "SIGNOFF_CORNER": "ss", "SIGNOFF_TEMP": temp}
    return spicerun.Corner(environ)


def test_temperature_line_is_replaced():
    text = spicerun.retemper(HEADER, -40)
    assert spicerun.header_temperature(text) == -40
    assert text.replace(".temp -40", ".temp 125") == HEADER


def test_temperature_line_is_added_where_there_is_none():
    bare = HEADER.replace(".temp 125\n", "")
    assert spicerun.header_temperature(bare) is None
    text = spicerun.retemper(bare.rstrip("\n"), 125)
    assert text.startswith(bare) and text.endswith("\n.temp 125\n")
    assert spicerun.header_temperature(text) == 125


@pytest.mark.parametrize("header", [HEADER + ".temp 27\n", HEADER + ".TEMP=27\n", HEADER + ".options temp=27\n",
                                    HEADER.replace(".temp 125", ".temp hot"),
                                    HEADER.replace(".temp 125", ".temp 125 27")])
def test_two_or_unreadable_temperature_lines_fail(header):
    with pytest.raises(BenchError):
        spicerun.retemper(header, -40)


def test_corner_copy_at_another_temperature(tmp_path):
    hot = corner(tmp_path)
    cold = hot.at_temperature(-40, tmp_path / "warmup")
    assert cold.folder == tmp_path / "warmup" and cold.header == tmp_path / "warmup" / "header.spice"
    assert cold.temperature() == -40 and hot.temperature() == 125
    assert (cold.vdd, cold.netlist) == (hot.vdd, hot.netlist)
    assert cold.header.read_text() == HEADER.replace(".temp 125", ".temp -40")
    assert (tmp_path / "header.spice").read_text() == HEADER
    assert str(cold.header) in cold.includes()


def test_missing_header_fails_the_copy(tmp_path):
    hot = corner(tmp_path)
    hot.header.unlink()
    with pytest.raises(BenchError):
        hot.at_temperature(-40, tmp_path / "warmup")
    with pytest.raises(BenchError):
        hot.temperature()


def test_corner_temperature_from_the_header_or_the_environment(tmp_path):
    bare = HEADER.replace(".temp 125\n", "")
    assert corner(tmp_path, bare, "-40").temperature() == -40
    with pytest.raises(BenchError):
        corner(tmp_path, bare, "").temperature()
    with pytest.raises(BenchError):
        corner(tmp_path, HEADER, "-40").temperature()
