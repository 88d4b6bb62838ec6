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
# Stored runs
# ==============================================================================

CELLS = """* The cells of bench {bench}
.subckt inner a b
r1 a b 1k
.ends inner
.subckt outer a b
xin a b
+ inner
.ends outer
.subckt pump a b
r1 a b {pump}
.ends pump
"""


def deck_in(folder, bench, pump="2k", own="x1 n1 0 outer"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text("* tt\n.temp 27\n")
    (folder / "cells.spice").write_text(CELLS.format(bench=bench, pump=pump))
    return (f'* deck\n.include "{folder / "header.spice"}"\n.include "{folder / "cells.spice"}"\n{own}\n'
            ".control\ntran 1p 1n\nwrdata out.txt v(n1)\nprint all > op.txt\n.endc\n.end\n")


def counting_ngspice(monkeypatch, calls):
    def run(command, cwd, **options):
        calls.append(Path(cwd).name)
        (Path(cwd) / "out.txt").write_text(f"written in {Path(cwd).name}\n")
        (Path(cwd) / "op.txt").write_text("v(n1) = 0\n")
        return SimpleNamespace(stdout=CLEAN, returncode=0)
    monkeypatch.setattr(spicerun.subprocess, "run", run)


def test_instance_model_skips_parameters():
    assert spicerun.instance_model("xrhold vset vctrl 0 sky130_fd_pr__res_xhigh_po W=0.35 L=140 mult=1") == \
        "sky130_fd_pr__res_xhigh_po"
    assert spicerun.instance_model("r1 a b 1k") is None


def test_key_ignores_comments_and_unused_cells_but_not_used_ones(tmp_path):
    model = spicerun.run_key(deck_in(tmp_path / "model", "model"))
    assert spicerun.run_key(deck_in(tmp_path / "loop", "loop")) == model
    assert spicerun.run_key(deck_in(tmp_path / "fault", "model", pump="3k")) == model
    assert spicerun.run_key(deck_in(tmp_path / "pumped", "model", pump="3k", own="x1 n1 0 pump")) != \
        spicerun.run_key(deck_in(tmp_path / "pumped2", "model", own="x1 n1 0 pump"))


def test_key_follows_nested_cells(tmp_path):
    base = spicerun.run_key(deck_in(tmp_path / "a", "a"))
    folder = tmp_path / "b"
    deck = deck_in(folder, "b")
    (folder / "cells.spice").write_text((folder / "cells.spice").read_text().replace("r1 a b 1k", "r1 a b 2k"))
    assert spicerun.run_key(deck) != base


def test_outputs_of_a_deck(tmp_path):
    assert spicerun.outputs(deck_in(tmp_path, "model")) == ["op.txt", "out.txt"]


def test_second_bench_copies_the_first_run(tmp_path, monkeypatch):
    calls = []
    counting_ngspice(monkeypatch, calls)
    store = tmp_path / "store"
    spicerun.run_stored(tmp_path / "model", "tune", deck_in(tmp_path / "model", "model"), store)
    log = spicerun.run_stored(tmp_path / "loop", "tune", deck_in(tmp_path / "loop", "loop"), store)
    assert calls == ["model"]
    assert log == CLEAN
    assert (tmp_path / "loop" / "out.txt").read_text() == "written in model\n"
    assert (tmp_path / "loop" / "tune.log").read_text() == CLEAN
    assert str(tmp_path / "loop") in (tmp_path / "loop" / "tune.sp").read_text()


def test_changed_cell_runs_again(tmp_path, monkeypatch):
    calls = []
    counting_ngspice(monkeypatch, calls)
    store = tmp_path / "store"
    spicerun.run_stored(tmp_path / "model", "tune", deck_in(tmp_path / "model", "model", own="x1 n1 0 pump"), store)
    spicerun.run_stored(tmp_path / "fault", "tune", deck_in(tmp_path / "fault", "model", pump="3k",
                                                            own="x1 n1 0 pump"), store)
    assert calls == ["model", "fault"]


def test_failed_run_stores_nothing(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, TIMESTEP)
    store = tmp_path / "store"
    deck = deck_in(tmp_path / "model", "model")
    with pytest.raises(BenchError):
        spicerun.run_stored(tmp_path / "model", "tune", deck, store)
    calls = []
    counting_ngspice(monkeypatch, calls)
    spicerun.run_stored(tmp_path / "loop", "tune", deck_in(tmp_path / "loop", "loop"), store)
    assert calls == ["loop"]


def test_run_that_writes_no_output_fails(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, CLEAN)
    with pytest.raises(BenchError, match="wrote no"):
        spicerun.run_stored(tmp_path / "model", "tune", deck_in(tmp_path / "model", "model"), tmp_path / "store")


def test_store_missing_a_file_fails(tmp_path, monkeypatch):
    calls = []
    counting_ngspice(monkeypatch, calls)
    store = tmp_path / "store"
    spicerun.run_stored(tmp_path / "model", "tune", deck_in(tmp_path / "model", "model"), store)
    next(store.iterdir()).joinpath("out.txt").unlink()
    with pytest.raises(BenchError, match="lacks"):
        spicerun.run_stored(tmp_path / "loop", "tune", deck_in(tmp_path / "loop", "loop"), store)


def test_unreadable_include_fails(tmp_path):
    with pytest.raises(BenchError, match="can't be read"):
        spicerun.run_key(f'.include "{tmp_path / "missing.spice"}"\n.end\n')


def test_key_reads_cells_as_ngspice_does(tmp_path):
    base = spicerun.run_key(deck_in(tmp_path / "a", "a"))
    folder = tmp_path / "b"
    deck = deck_in(folder, "b")
    text = (folder / "cells.spice").read_text().replace("r1 a b 1k", "R1  a b   1K").replace(".ends inner", ".ends")
    (folder / "cells.spice").write_text(text)
    assert spicerun.run_key(deck) == base


def test_short_include_is_followed(tmp_path):
    deck = deck_in(tmp_path / "a", "a")
    short = deck.replace(".include", ".inc")
    assert spicerun.run_key(short) == spicerun.run_key(deck)
    folder = tmp_path / "a"
    (folder / "cells.spice").write_text((folder / "cells.spice").read_text().replace("r1 a b 1k", "r1 a b 3k"))
    assert spicerun.run_key(short) != spicerun.run_key(deck_in(tmp_path / "b", "b"))
