# ------------------------------------------------------------------------------
# loop_analysis.py   Open-loop gain, crossover and phase margin
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from model_fit import C2_NAMES, C2_VCTRL, tuning_table  # noqa: E402

RATIO        = 32
FREF_ENDS    = (121.9e6, 128.1e6)
FREF_MIDDLE  = 125e6
WINDOW       = (0.45, 1.25)
CENTRE       = 0.85
AIM_HZ       = 4.0e6
AIM_SPAN     = (3.3e6, 4.8e6)
ROW_SPAN     = (3e6, 8e6)
ROW_MARGIN   = 50.0
SEARCH       = (1e4, 1e9)
TRIM_FILE    = Path(__file__).resolve().parents[1] / "rtl" / "pll_ctrl_trim.svh"


class LoopError(Exception):
    pass


# ==============================================================================
# Open-loop gain
# ==============================================================================

def filter_impedance(frequency, r1, c1, c2):
    """Z(j 2 pi f) of C2 beside R1 in series with C1."""
    s = 2j * np.pi * np.asarray(frequency, float)
    return (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))


def open_loop(frequency, icp, r1, c1, c2, kvco, delay, n=RATIO):
    """G(j 2 pi f) of the type-II third-order loop with a pure delay.

    The pump sinks on up, so a negative kvco closes a negative feedback loop. A
    positive kvco enters with its own sign and turns G by 180 degrees.
    """
    s = 2j * np.pi * np.asarray(frequency, float)
    impedance = filter_impedance(frequency, r1, c1, c2)
    return icp / (2 * np.pi) * impedance * (2 * np.pi * -kvco / s) / n * np.exp(-s * delay)


def crossover(icp, r1, c1, c2, kvco, delay, n=RATIO):
    """Unity-gain frequency (Hz) and phase margin (degrees), the crossover being the highest one."""
    for name, value in (("icp", icp), ("r1", r1), ("c1", c1)):
        if not np.isfinite(value) or value <= 0:
            raise LoopError(f"{name} must be positive, not {value!r}")
    if not (np.isfinite(c2) and c2 >= 0 and np.isfinite(delay) and delay >= 0 and np.isfinite(kvco) and kvco != 0):
        raise LoopError(f"C2 {c2!r}, delay {delay!r} and kvco {kvco!r} must be finite, kvco not zero")
    grid = np.geomspace(*SEARCH, 4001)
    magnitude = np.abs(open_loop(grid, icp, r1, c1, c2, kvco, 0.0, n))
    above = np.nonzero(magnitude >= 1)[0]
    if above.size == 0 or above[-1] == grid.size - 1 or magnitude[0] < 1:
        raise LoopError("the loop gain does not cross unity inside 10 kHz to 1 GHz")
    low, high = grid[above[-1]], grid[above[-1] + 1]
    for _ in range(80):
        middle = np.sqrt(low * high)
        if abs(open_loop(middle, icp, r1, c1, c2, kvco, 0.0, n)) >= 1:
            low = middle
        else:
            high = middle
    frequency = np.sqrt(low * high)
    omega = 2 * np.pi * frequency
    pole = r1 * c1 * c2 / (c1 + c2)
    margin = np.degrees(np.arctan(omega * r1 * c1) - np.arctan(omega * pole) - omega * delay)
    if kvco > 0:
        margin -= 180.0
    return float(frequency), float(margin)


# ==============================================================================
# Lock points
# ==============================================================================

def _slopes(grid, values):
    """Node slopes of the monotone piecewise cubic (Fritsch and Carlson)."""
    steps = np.diff(grid)
    secants = np.diff(values) / steps
    slopes = np.zeros_like(values)
    slopes[0], slopes[-1] = secants[0], secants[-1]
    for index in range(1, grid.size - 1):
        before, after = secants[index - 1], secants[index]
        if before * after > 0:
            first = 2 * steps[index] + steps[index - 1]
            second = steps[index] + 2 * steps[index - 1]
            slopes[index] = (first + second) / (first / before + second / after)
    return slopes


def curve(grid, values, vctrl):
    """Frequency and local slope (Hz/V) of the tuning curve at vctrl, by monotone cubic interpolation."""
    grid, values = np.asarray(grid, float), np.asarray(values, float)
    if not grid[0] <= vctrl <= grid[-1]:
        raise LoopError(f"vctrl {vctrl:.3f} V is outside the table's {grid[0]:.3f} to {grid[-1]:.3f} V")
    slopes = _slopes(grid, values)
    index = min(int(np.searchsorted(grid, vctrl, side="right")) - 1, grid.size - 2)
    step = grid[index + 1] - grid[index]
    t = (vctrl - grid[index]) / step
    y0, y1, m0, m1 = values[index], values[index + 1], slopes[index] * step, slopes[index + 1] * step
    hertz = ((2 * t ** 3 - 3 * t ** 2 + 1) * y0 + (t ** 3 - 2 * t ** 2 + t) * m0
             + (-2 * t ** 3 + 3 * t ** 2) * y1 + (t ** 3 - t ** 2) * m1)
    slope = ((6 * t ** 2 - 6 * t) * y0 + (3 * t ** 2 - 4 * t + 1) * m0
             + (-6 * t ** 2 + 6 * t) * y1 + (3 * t ** 2 - 2 * t) * m1) / step
    return float(hertz), float(slope)


def solve_vctrl(grid, values, target):
    """vctrl inside the window at which the curve gives target, or None when it does not reach it."""
    ends = [curve(grid, values, edge)[0] for edge in WINDOW]
    if not min(ends) <= target <= max(ends):
        return None
    low, high = WINDOW
    rising = ends[1] > ends[0]
    for _ in range(60):
        middle = (low + high) / 2
        if (curve(grid, values, middle)[0] < target) == rising:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def c2_at(params, vctrl):
    """C2 on vctrl, linear between the three measured points and held beyond them."""
    return float(np.interp(vctrl, C2_VCTRL, [params[name] for name in C2_NAMES]))


def lock_points(params, fref):
    """The bands the search can choose at fref: the nearest at vmid, and each neighbour that reaches 32 fref."""
    target = RATIO * fref
    table = tuning_table(params)
    nearest = min(table, key=lambda band: (abs(curve(*table[band], params["vmid_v"])[0] - target), band))
    found = []
    for band in (nearest - 1, nearest, nearest + 1):
        if band not in table:
            continue
        vctrl = solve_vctrl(*table[band], target)
        if vctrl is None:
            if band == nearest:
                raise LoopError(f"band {band}, the nearest to {target / 1e9:.4f} GHz, does not reach it "
                                f"inside {WINDOW[0]} to {WINDOW[1]} V")
            continue
        found.append({"band": band, "vctrl": vctrl, "kvco": curve(*table[band], vctrl)[1], "fref": fref})
    return found


def loop_values(params, point, trim):
    """Element values of the loop at a lock point with a trim code."""
    return {"fref": point["fref"], "n": RATIO, "icp": params[f"pump_icp_{trim}"], "r1": params["filter_r1_ohm"],
            "c1": params["filter_c1_f"], "c2": c2_at(params, point["vctrl"]), "kvco": point["kvco"],
            "band": point["band"], "vctrl": point["vctrl"], "trim": trim,
            "delay": params["divider_delay_s"] + 0.5 / point["fref"]}


def analyse_point(params, point, trim):
    values = loop_values(params, point, trim)
    frequency, margin = crossover(values["icp"], values["r1"], values["c1"], values["c2"], values["kvco"],
                                  values["delay"])
    return dict(values, bw_hz=frequency, pm_deg=margin)


def analyse(params, trims, frefs=FREF_ENDS):
    """Every lock point at both reference ends with its band's trim, and the worst figures."""
    if len(trims) != 8 or any(trim not in range(8) for trim in trims):
        raise LoopError(f"the trim table must hold 8 codes from 0 to 7, not {trims!r}")
    results = [analyse_point(params, point, trims[point["band"]]) for fref in frefs
               for point in lock_points(params, fref)]
    return results, worst(results)


def worst(results):
    """Least margin, least and greatest crossover over the results."""
    if not results:
        raise LoopError("no lock point to analyse")
    return {"pm_min_deg": min(result["pm_deg"] for result in results),
            "bw_min_mhz": min(result["bw_hz"] for result in results) / 1e6,
            "bw_max_mhz": max(result["bw_hz"] for result in results) / 1e6}


# ==============================================================================
# Trim table
# ==============================================================================

ARRAY_FORM = re.compile(r"localparam\s+logic\s*\[2:0\]\s*TRIM_DEFAULT\s*\[8\]\s*=\s*'\{([^}]*)\}\s*;")
SINGLE_FORM = re.compile(r"localparam\s+logic\s*\[2:0\]\s*TRIM_DEFAULT_(\d+)\s*=\s*(?:3'd)?(\d+)\s*;")


def read_trims(path=TRIM_FILE):
    """The 8 pump trim codes of the table, band 0 first."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LoopError(f"{path}: can't be read ({error})") from None
    array = ARRAY_FORM.search(text)
    if array:
        fields = [field.strip() for field in array[1].split(",")]
        codes = [re.fullmatch(r"(?:3'd)?(\d+)", field) for field in fields]
        if len(fields) != 8 or not all(codes):
            raise LoopError(f"{path}: TRIM_DEFAULT must list 8 codes")
        trims = [int(code[1]) for code in codes]
    else:
        single = {int(band): int(code) for band, code in SINGLE_FORM.findall(text)}
        if sorted(single) != list(range(8)) or len(SINGLE_FORM.findall(text)) != 8:
            raise LoopError(f"{path}: no TRIM_DEFAULT table of 8 bands found")
        trims = [single[band] for band in range(8)]
    if any(trim > 7 for trim in trims):
        raise LoopError(f"{path}: a trim code is above 7")
    return trims


def band_points(param_sets, band):
    """(params, point) at every lock point of one band over the sets, or at its window centre
    in every set when the search never picks it."""
    points = [(params, point) for params in param_sets for fref in FREF_ENDS
              for point in lock_points(params, fref) if point["band"] == band]
    if points:
        return points
    return [(params, {"band": band, "vctrl": CENTRE, "kvco": curve(*tuning_table(params)[band], CENTRE)[1],
                      "fref": fref}) for params in param_sets for fref in FREF_ENDS]


def fit_trims(param_sets):
    """For each band, the code whose crossovers over every set and reference end stay nearest AIM_HZ.

    Codes are ranked by the lock points that miss the bandwidth or margin rows, then by whether
    any falls outside AIM_SPAN, then by the largest ratio to AIM_HZ.
    """
    trims = []
    for band in range(8):
        points = band_points(param_sets, band)

        def score(trim):
            found = [analyse_point(params, point, trim) for params, point in points]
            spans = [result["bw_hz"] for result in found]
            missed = sum(not ROW_SPAN[0] <= result["bw_hz"] <= ROW_SPAN[1] or result["pm_deg"] < ROW_MARGIN
                         for result in found)
            outside = any(not AIM_SPAN[0] <= span <= AIM_SPAN[1] for span in spans)
            return missed, outside, max(abs(np.log(span / AIM_HZ)) for span in spans), trim

        trims.append(min(range(8), key=score))
    return trims


def write_trims(path, trims, generator):
    """The trim table in the logic's include form."""
    lines = [f"// Generated by {generator} from model/params/*.txt; do not edit.",
             "// -----------------------------------------------------------------------------",
             "// pll_ctrl_trim.svh   Pump trim defaults for each band",
             "// -----------------------------------------------------------------------------", ""]
    lines += [f"localparam logic [2:0] TRIM_DEFAULT_{band} = 3'd{trim};" for band, trim in enumerate(trims)]
    Path(path).write_text("\n".join(lines) + "\n")
