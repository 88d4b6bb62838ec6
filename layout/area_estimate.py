# ------------------------------------------------------------------------------
# area_estimate.py   Block areas, drawn core and device estimates
# ------------------------------------------------------------------------------
"""Sums the drawn area of each block's devices from its netlist, scales the sum by
the ratio that the drawn oscillator core shows between its cell and its devices,
and writes the table of areas by block."""

import shlex
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Gate plus the diffusion and contacts beside it, and the spacing round a MIM
# or a poly resistor, in um
FET_EXTENSION_UM = 0.6
MIM_BORDER_UM    = 1.0
RES_HEAD_UM      = 2.0
DIODE_BORDER_UM  = 0.5

# Fixed-geometry kit devices: the bounding box of the kit's own layout of each (um2)
FIXED_UM2        = {"sky130_fd_pr__pnp_05v5_W3p40L3p40": 6.7 * 6.7}

TOP_BLOCKS = ["bias_cgm", "vco", "cml_buffer", "divider", "ref_buffer", "tspc_div2", "pfd",
              "lock_window", "charge_pump", "loop_filter"]


class AreaError(Exception):
    pass


# ==============================================================================
# Netlists
# ==============================================================================

def joined_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*") or line.startswith("**.subckt") or line.startswith("**.ends"):
            lines.append(line)
    return lines


def parse_subcircuits(text, leaf_name=None):
    """Subcircuit name to its instances (model, parameters). An xschem leaf, whose
    .subckt line is commented, is read whole under leaf_name."""
    circuits, current = {}, None
    for line in joined_lines(text):
        words = shlex.split(line)
        head = words[0].lower()
        if head in (".subckt", "**.subckt"):
            current = words[1]
            circuits[current] = []
        elif head in (".ends", "**.ends"):
            current = None
        elif head[0] == "x" and current is not None:
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            nodes = [word for word in words[1:] if "=" not in word]
            if not nodes:
                raise AreaError(f"instance without a model: {line!r}")
            circuits[current].append((nodes[-1], params))
    if leaf_name and leaf_name not in circuits:
        raise AreaError(f"no subcircuit {leaf_name} in its netlist")
    return circuits


def number(params, key, line_model):
    for name in (key, key.upper(), key.lower()):
        if name in params:
            try:
                return float(params[name])
            except ValueError:
                raise AreaError(f"{line_model}: {key}={params[name]!r} is not a number")
    raise AreaError(f"{line_model}: no {key}")


def cell_sizes(lef_text):
    sizes, macro = {}, None
    for line in lef_text.splitlines():
        words = line.split()
        if words[:1] == ["MACRO"]:
            macro = words[1]
        elif words[:1] == ["SIZE"] and macro:
            sizes[macro] = float(words[1]) * float(words[3])
    return sizes


# ==============================================================================
# Areas
# ==============================================================================

def device_area(model, params, standard_cells):
    """Drawn area of one kit device with its multiplier, in um2."""
    multiplier = number(params, "m", model) if ("m" in params or "M" in params) else 1.0
    if model in standard_cells:
        return standard_cells[model] * multiplier
    if model.startswith("sky130_fd_sc_"):
        raise AreaError(f"{model}: no size in the cell library")
    if model.startswith("sky130_fd_pr__nfet") or model.startswith("sky130_fd_pr__pfet"):
        return number(params, "W", model) * (number(params, "L", model) + FET_EXTENSION_UM) * multiplier
    if model.startswith("sky130_fd_pr__cap_mim"):
        return ((number(params, "W", model) + MIM_BORDER_UM) * (number(params, "L", model) + MIM_BORDER_UM)
                * multiplier)
    if model.startswith("sky130_fd_pr__diode_"):
        return (number(params, "area", model) + DIODE_BORDER_UM * number(params, "perim", model)) * multiplier
    if model in FIXED_UM2:
        return FIXED_UM2[model] * multiplier
    if model.startswith("sky130_fd_pr__res_"):
        return number(params, "W", model) * (number(params, "L", model) + RES_HEAD_UM) * multiplier
    raise AreaError(f"{model}: no area rule")


def block_area(name, circuits, standard_cells, skip=()):
    """Device area of a subcircuit with everything under it."""
    if name not in circuits:
        raise AreaError(f"no netlist for {name}")
    total = 0.0
    for model, params in circuits[name]:
        if model in skip:
            continue
        if model in circuits:
            multiplier = number(params, "m", model) if "m" in params else 1.0
            total += block_area(model, circuits, standard_cells, skip) * multiplier
        else:
            total += device_area(model, params, standard_cells)
    return total


def top_counts(circuits, level="limtank", times=1, counts=None):
    """Instances of each block under the top level, through levels that are not blocks themselves
    (limtank_core)."""
    counts = {} if counts is None else counts
    for model, _ in circuits[level]:
        if model not in TOP_BLOCKS and model in circuits:
            top_counts(circuits, model, times, counts)
        else:
            counts[model] = counts.get(model, 0) + times
    return counts


# ==============================================================================
# Table
# ==============================================================================

def drawn_area(gds, cell):
    import klayout.db as db
    if not Path(gds).is_file():
        raise AreaError(f"{gds}: no such GDS; run make layout first")
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(cell)
    if top is None:
        raise AreaError(f"{gds}: holds no cell {cell}")
    box = top.dbbox()
    return box.width() * box.height()


def load(root):
    circuits = {}
    for path in sorted((root / "build" / "xschem").glob("*.spice")):
        circuits.update(parse_subcircuits(path.read_text(), leaf_name=path.stem))
    for path in sorted((root / "spice").glob("*.spice")):
        circuits.update(parse_subcircuits(path.read_text()))
    return circuits


def write_table(rows, factor, drawn, path, commit):
    lines = [
        ".. Generated by make area (layout/area_estimate.py); do not edit by hand.",
        "",
        f"The table gives the area of each block of the analog part at commit {commit}. vco_core is"
        f" its drawn cell ({drawn:,.0f} um2). Every other analog block is an estimate: the drawn area"
        " of its devices from its netlist (each transistor's width times its length plus"
        f" {FET_EXTENSION_UM} um, each MIM, resistor and diode with a border, each bipolar as the"
        f" bounding box of its kit layout) times {factor:.2f}, the ratio"
        " of the drawn core's cell to the same sum over its own devices. The coil is not drawn and is"
        " not counted.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Block",
        "     - Instances",
        "     - Device area (um2)",
        "     - Block area (um2)",
        "     - Source",
    ]
    total = 0.0
    for name, count, devices, area, source in rows:
        total += area
        lines += [f"   * - {name}", f"     - {count}", f"     - {devices:,.0f}", f"     - {area:,.0f}",
                  f"     - {source}"]
    lines += ["   * - Analog total", "     - ", "     - ", f"     - {total:,.0f}", "     - "]
    path.write_text("\n".join(lines) + "\n")


def main(argv):
    out = Path(argv[1]) if len(argv) > 1 else ROOT / "doc" / "area.rst"
    circuits = load(ROOT)
    lef = Path(__import__("os").environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
    standard_cells = cell_sizes(lef.read_text())

    drawn = drawn_area(ROOT / "build/layout/vco_core.gds", "vco_core")
    core_devices = block_area("vco_core", circuits, standard_cells)
    factor = drawn / core_devices

    rows = []
    for name, count in top_counts(circuits).items():
        if name == "vco":
            for leaf in ("vco_core", "vco_bias"):
                devices = block_area(leaf, circuits, standard_cells)
                area = drawn if leaf == "vco_core" else devices * factor
                rows.append((leaf, count, devices, area, "drawn" if leaf == "vco_core" else "estimate"))
            continue
        devices = block_area(name, circuits, standard_cells)
        rows.append((name, count, devices * count, devices * factor * count, "estimate"))
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                            cwd=ROOT).stdout.strip()
    if not commit:
        raise AreaError("no git commit to name")
    write_table(rows, factor, drawn, out, commit)
    print(f"written {out}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except AreaError as error:
        sys.exit(f"area_estimate: {error}")
