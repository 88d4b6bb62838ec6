# ------------------------------------------------------------------------------
# datasheet_table.py   Electrical characteristics from a sign-off run
# ------------------------------------------------------------------------------
"""Writes the datasheet's table of every row at tt, ss and ff from the values and
statuses that signoff run left in build/signoff/NAME/spec."""

import csv
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "ss", "ff"]
CONFIGS = ["limtank", "vco_core"]

# Standard cells that the configuration takes from the kit's own layout, named as one group
KIT_CELLS = "sky130_fd_sc_"

# Benches whose figures come from the fitted model or the logic, not a netlist
VIEWS = {"model": "model", "logic": "RTL", "flow": "routed logic"}


class TableError(Exception):
    pass


# ==============================================================================
# Rows, values and statuses
# ==============================================================================

def read_rows(config):
    """Rows of a configuration and its included limits, in file order."""
    data = tomllib.loads(Path(config).read_text())
    rows = []
    include = data.get("include")
    if include:
        rows += tomllib.loads(Path(include).read_text()).get("spec", [])
    return rows + data.get("spec", [])


def read_extracted(config):
    """Bench name to the cells that it simulates from their extraction."""
    data = tomllib.loads(Path(config).read_text())
    extracted = {cell["name"] for cell in data.get("cell", []) if cell.get("extracted") or cell.get("parasitics")}
    benches = {}
    for bench in data.get("bench", []):
        if "deck" in bench:
            text = deck_text(Path(bench["deck"]))
            cells = [cell for cell in extracted if re.search(rf"\b{cell}\b", text)]
        else:
            cells = bench.get("cell", [])
            cells = [cells] if isinstance(cells, str) else cells
        benches[bench["name"]] = [cell for cell in cells if cell in extracted]
    return benches


def deck_text(path, seen=()):
    """A deck with the project files that it includes, which name the cells it instantiates."""
    if not path.is_file():
        raise TableError(f"{path}: no such deck")
    text = path.read_text()
    for included in re.findall(r"^\.include\s+\"?([^\s\"]+)", text, flags=re.MULTILINE | re.IGNORECASE):
        child = Path(included)
        if child.is_file() and child not in seen:
            text += deck_text(child, seen + (path,))
    return text


def view_text(bench, extracted, netlists):
    """Model, logic, or the netlists that a circuit bench simulated."""
    if bench in VIEWS:
        return VIEWS[bench]
    if extracted.get(bench):
        own = [cell for cell in extracted[bench] if not cell.startswith(KIT_CELLS)]
        names = own + (["kit cells"] if len(own) < len(extracted[bench]) else [])
        return "extracted " + " and ".join([", ".join(names[:-1]), names[-1]] if len(names) > 1 else names) \
            + ", other blocks schematic"
    return ", ".join(sorted(netlists)) or ""


def read_values(path):
    """Row name to a list of (corner, value, view)."""
    if not Path(path).is_file():
        raise TableError(f"{path}: no values from the run")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise TableError(f"{path}: not a values table")
        for record in reader:
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}: unparsed value {record['value']!r} of {record['row']}")
            corner = record["where"].split()[0] if record["where"] else ""
            values.setdefault(record["row"], []).append((corner, value, record["netlist"]))
    return values


def read_statuses(path):
    """Row description to the status that signoff gave it."""
    if not Path(path).is_file():
        raise TableError(f"{path}: no table from the run")
    statuses = {}
    for line in Path(path).read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) < 8 or cells[0] in ("Row", "---"):
            continue
        statuses[cells[0]] = cells[-1]
    if not statuses:
        raise TableError(f"{path}: no rows in the table")
    return statuses


def worst(values, row):
    """The value with the least margin to the row's bounds."""
    if not values:
        return None
    low, high = row.get("min"), row.get("max")

    def margin(value):
        margins = []
        if low is not None:
            margins.append(value - low)
        if high is not None:
            margins.append(high - value)
        return min(margins) if margins else 0.0
    return min(values, key=margin)


# ==============================================================================
# Table
# ==============================================================================

def limit_text(row):
    unit = (" " + row["unit"]) if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"{row['max']:g}{unit} at most"
    return f"{row['min']:g}{unit} at least"


def figure_text(value):
    if value is None:
        return ""
    return f"{value:.4g}"


def table_lines(config, rows, values, statuses, extracted=None):
    lines = []
    for row in rows:
        bench = row["figure"].split(".")[0]
        found = values.get(row["name"], [])
        cells, views = [], set()
        for corner in CORNERS:
            at_corner = [value for where, value, _ in found if where == corner]
            count = len(at_corner)
            text = figure_text(worst(at_corner, row))
            if count > 1:
                text += f" (worst of {count})"
            cells.append(text)
            views |= {view for where, _, view in found if where == corner}
        view = view_text(bench, extracted or {}, views)
        if row.get("about", "") not in statuses:
            raise TableError(f"{row['name']}: the run's table gives no status for the row")
        status = statuses[row["about"]]
        if row.get("stretch"):
            status += ", stretch"
        lines += [f"   * - {row['name']}"] + [f"     - {cell}" for cell in cells]
        lines += [f"     - {limit_text(row)}", f"     - {status}", f"     - {config} {bench}, {view}"]
    return lines


def main(argv):
    if len(argv) != 4:
        raise TableError("usage: datasheet_table.py RUN_FOLDER COMMIT OUTPUT")
    run, commit, out = Path(argv[1]), argv[2], Path(argv[3])
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise TableError(f"{commit!r} is not a commit")

    lines = [
        ".. Generated by make datasheet-table (docgen/datasheet_table.py); do not edit by hand.",
        "",
        f"The table gives every row at tt, ss and ff from ``signoff run`` on a clean clone of commit"
        f" {commit}. A row with mismatch samples gives the worst sample of each corner. Status is the"
        " one that signoff gave the row over all its corners, in its own words (a run in which any"
        " block is a schematic reads as on the schematic), and the last column names the"
        " configuration, the bench and the view that made the figure.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
    ] + [f"     - {corner}" for corner in CORNERS] + ["     - Limit", "     - Status", "     - Run"]
    for config in CONFIGS:
        rows = read_rows(f"signoff/{config}.toml")
        values = read_values(run / config / "spec" / "values.csv")
        statuses = read_statuses(run / config / "spec" / "table.md")
        lines += table_lines(config, rows, values, statuses, read_extracted(f"signoff/{config}.toml"))
    out.write_text("\n".join(lines) + "\n")
    print(f"written {out}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except TableError as error:
        sys.exit(f"datasheet_table: {error}")
