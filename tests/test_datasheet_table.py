# ------------------------------------------------------------------------------
# test_datasheet_table.py   Worst values and reading the run's tables
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "docgen"))
import datasheet_table  # noqa: E402
from datasheet_table import TableError  # noqa: E402

VALUES = """row,where,value,unit,netlist
static_phase,tt,30.9768,ps,schematic
static_phase_mismatch,tt sample 1,43.5689,ps,schematic
static_phase_mismatch,tt sample 2,52.3739,ps,schematic
static_phase_mismatch,ss sample 1,61.0,ps,schematic
pump_icp_r1,ss temp=-40.0 vdd=1.71,4.25355,V,schematic
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Static phase error, no trim | at most 100 | 30.977 | ps | tt | 30.977 | 30.977 | met on the schematic |
| Mismatch run | at most 100 | 61.0 | ps | ss sample 1 | 43.569 | 61.0 | met on the schematic |
"""


def test_worst_is_the_least_margin_in_either_order():
    high = {"max": 100}
    low = {"min": 4.1}
    window = {"min": 4.0, "max": 5.0}
    assert datasheet_table.worst([30.0, 60.0], high) == 60.0
    assert datasheet_table.worst([60.0, 30.0], high) == 60.0
    assert datasheet_table.worst([4.4, 4.2], low) == 4.2
    assert datasheet_table.worst([4.2, 4.4], low) == 4.2
    assert datasheet_table.worst([4.3, 4.9], window) == 4.9
    assert datasheet_table.worst([4.9, 4.3], window) == 4.9
    assert datasheet_table.worst([], high) is None


def test_values_by_row_and_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    values = datasheet_table.read_values(path)
    assert values["static_phase_mismatch"] == [("tt", 43.5689, "schematic"), ("tt", 52.3739, "schematic"),
                                               ("ss", 61.0, "schematic")]
    assert values["pump_icp_r1"][0][0] == "ss"


def test_table_lines_give_the_worst_sample_of_each_corner(tmp_path):
    rows = [{"name": "static_phase_mismatch", "figure": "pfd_cp.static_phase_ps", "max": 100, "unit": "ps",
             "about": "Mismatch run"}]
    (tmp_path / "values.csv").write_text(VALUES)
    (tmp_path / "table.md").write_text(TABLE)
    lines = datasheet_table.table_lines("limtank", rows, datasheet_table.read_values(tmp_path / "values.csv"),
                                        datasheet_table.read_statuses(tmp_path / "table.md"))
    assert lines[1] == "     - 52.37 (worst of 2)"
    assert lines[2] == "     - 61"
    assert lines[3] == "     - "
    assert lines[4] == "     - 100 ps at most"
    assert lines[5] == "     - met on the schematic"
    assert lines[6] == "     - limtank pfd_cp, schematic"


def test_missing_or_garbled_run_tables_fail(tmp_path):
    with pytest.raises(TableError):
        datasheet_table.read_values(tmp_path / "absent.csv")
    (tmp_path / "bad.csv").write_text(VALUES.replace("30.9768", "thirty"))
    with pytest.raises(TableError):
        datasheet_table.read_values(tmp_path / "bad.csv")
    (tmp_path / "other.csv").write_text("a,b\n1,2\n")
    with pytest.raises(TableError):
        datasheet_table.read_values(tmp_path / "other.csv")
    with pytest.raises(TableError):
        datasheet_table.read_statuses(tmp_path / "absent.md")
    (tmp_path / "empty.md").write_text("| Row | Limit |\n|---|---|\n")
    with pytest.raises(TableError):
        datasheet_table.read_statuses(tmp_path / "empty.md")
    with pytest.raises(TableError):
        datasheet_table.main(["datasheet_table.py", str(tmp_path), "not-a-commit", str(tmp_path / "out.rst")])


def test_view_names_the_extracted_cells_of_a_circuit_bench():
    extracted = {"vco": ["vco_core"], "divider": []}
    assert datasheet_table.view_text("vco", extracted, {"schematic"}) == "extracted vco_core, other blocks schematic"
    assert datasheet_table.view_text("divider", extracted, {"schematic"}) == "schematic"
    assert datasheet_table.view_text("model", extracted, {"schematic"}) == "model"
    kit = {"pfd_cp": ["vco_core", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__o21ai_1"],
           "lock_window": ["sky130_fd_sc_hd__inv_2"]}
    assert datasheet_table.view_text("pfd_cp", kit, set()) == \
        "extracted vco_core and kit cells, other blocks schematic"
    assert datasheet_table.view_text("lock_window", kit, set()) == "extracted kit cells, other blocks schematic"


def test_extracted_cells_read_from_the_configuration(tmp_path):
    config = tmp_path / "design.toml"
    config.write_text('''[[cell]]
name = "vco_core"
extracted = "build/core.spice"

[[cell]]
name = "sky130_fd_sc_hd__inv_2"
parasitics = "c"

[[bench]]
name = "vco"
cell = ["vco_core", "vco_bias"]

[[bench]]
name = "range"
cell = "vco_core"

[[bench]]
name = "divider"
deck = "DIVIDER"

[[bench]]
name = "start"
deck = "START"
'''.replace("DIVIDER", str(tmp_path / "divider.sp")).replace("START", str(tmp_path / "start.sp")))
    (tmp_path / "divider.sp").write_text("* divider bench\nxdiv inp inn fb fb_count nbias vdd 0 divider\n"
                                         "xload fb 0 0 vdd vdd q sky130_fd_sc_hd__inv_2\n")
    (tmp_path / "level.spice").write_text(".subckt vco a b\nxcore a b vco_core\n.ends\n")
    (tmp_path / "start.sp").write_text(f"* start bench\n.include {tmp_path / 'level.spice'}\nxvco a b vco\n")
    assert datasheet_table.read_extracted(config) == {"vco": ["vco_core"], "range": ["vco_core"], "divider": ["sky130_fd_sc_hd__inv_2"],
                                                      "start": ["vco_core"]}


def test_row_without_a_status_in_the_run_fails(tmp_path):
    rows = [{"name": "static_phase", "figure": "pfd_cp.static_phase_ps", "max": 100, "about": "Absent row"}]
    (tmp_path / "values.csv").write_text(VALUES)
    (tmp_path / "table.md").write_text(TABLE)
    with pytest.raises(TableError):
        datasheet_table.table_lines("limtank", rows, datasheet_table.read_values(tmp_path / "values.csv"),
                                    datasheet_table.read_statuses(tmp_path / "table.md"))
