# ------------------------------------------------------------------------------
# loop_analysis.py   Open-loop gain, crossover and phase margin
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np

sys.path[:0] = [str(Path(__file__).resolve().parent), str(Path(__file__).resolve().parents[1] / "benches")]
from model_fit import C2_NAMES, C2_VCTRL, curve_charge, curve_slope, running_curve, tuning_table  # noqa: E402

RATIO        = 32
FREF_ENDS    = (121.9e6, 128.1e6)
FREF_MIDDLE  = 125e6
FREF_STEP    = 0.05e6
COUNT_RATIO  = 6               # edges of fvco/64 counted over 96 clk cycles, per fvco/fref
FAST_LIMIT   = 194             # a decision sets its bit above this count
SEARCH_BITS  = 3
WINDOW       = (0.45, 1.25)
CENTRE       = 0.85
AIM_HZ       = 4.0e6
AIM_SPAN     = (3.3e6, 4.8e6)
ROW_SPAN     = (3e6, 8e6)
ROW_MARGIN   = 50.0
TABLE_CODES  = range(2, 7)      # a code of room each way for the register
SEARCH       = (1e4, 1e9)
BOTH_HALVES  = 3e-12            # lock offsets this near equal widths let either half move
OFFSET_REACH = 1e-9             # longest lock offset searched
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
    grid = np.geomspace(*SEARCH, 601)
    magnitude = np.abs(open_loop(grid, icp, r1, c1, c2, kvco, 0.0, n))
    above = np.nonzero(magnitude >= 1)[0]
    if above.size == 0 or above[-1] == grid.size - 1 or magnitude[0] < 1:
        raise LoopError("the loop gain does not cross unity inside 10 kHz to 1 GHz")
    low, high = grid[above[-1]], grid[above[-1] + 1]
    for _ in range(50):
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


def _cubic(grid, values, slopes, vctrl):
    index = min(int(np.searchsorted(grid, vctrl, side="right")) - 1, grid.size - 2)
    step = grid[index + 1] - grid[index]
    t = (vctrl - grid[index]) / step
    y0, y1, m0, m1 = values[index], values[index + 1], slopes[index] * step, slopes[index + 1] * step
    hertz = ((2 * t ** 3 - 3 * t ** 2 + 1) * y0 + (t ** 3 - 2 * t ** 2 + t) * m0
             + (-2 * t ** 3 + 3 * t ** 2) * y1 + (t ** 3 - t ** 2) * m1)
    slope = ((6 * t ** 2 - 6 * t) * y0 + (3 * t ** 2 - 4 * t + 1) * m0
             + (-6 * t ** 2 + 6 * t) * y1 + (3 * t ** 2 - 2 * t) * m1) / step
    return float(hertz), float(slope)


def curve(grid, values, vctrl):
    """Frequency and local slope (Hz/V) of the tuning curve at vctrl, by monotone cubic interpolation."""
    grid, values = np.asarray(grid, float), np.asarray(values, float)
    if not grid[0] <= vctrl <= grid[-1]:
        raise LoopError(f"vctrl {vctrl:.3f} V is outside the table's {grid[0]:.3f} to {grid[-1]:.3f} V")
    return _cubic(grid, values, _slopes(grid, values), vctrl)


def solve_vctrl(grid, values, target):
    """vctrl inside the window at which the curve gives target, or None when it does not reach it."""
    grid, values = np.asarray(grid, float), np.asarray(values, float)
    if not (grid[0] <= WINDOW[0] and WINDOW[1] <= grid[-1]):
        raise LoopError(f"the table's {grid[0]:.3f} to {grid[-1]:.3f} V does not span the window")
    slopes = _slopes(grid, values)
    ends = [_cubic(grid, values, slopes, edge)[0] for edge in WINDOW]
    if not min(ends) <= target <= max(ends):
        return None
    low, high = WINDOW
    rising = ends[1] > ends[0]
    for _ in range(50):
        middle = (low + high) / 2
        if (_cubic(grid, values, slopes, middle)[0] < target) == rising:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def c2_at(params, vctrl):
    """C2 on vctrl, linear between the three measured points and held beyond them."""
    return float(np.interp(vctrl, C2_VCTRL, [params[name] for name in C2_NAMES]))


def reference_grid(step=FREF_STEP, ends=FREF_ENDS):
    """Reference frequencies from one end of the range to the other, both ends included."""
    count = int(round((ends[1] - ends[0]) / step))
    return list(np.linspace(ends[0], ends[1], count + 1))


def counts(ratio):
    """Counts that one search window can return for an exact ratio, by the counter's phase."""
    if not np.isfinite(ratio) or ratio <= 0:
        raise LoopError(f"a count ratio of {ratio!r}")
    low = int(np.floor(ratio))
    return {low, low + 1} if ratio - low > 1e-9 else {low - 1, low, low + 1}


def search_outcomes(params, fref):
    """Every (band, last count) that the band search can end on at fref.

    Each decision counts the trial band (bit clear, lower bits set) with vctrl held at vmid,
    and sets its bit when the count exceeds FAST_LIMIT. A count can land on either whole
    number around its ratio, so each decision near the limit branches both ways.
    """
    table = tuning_table(params)
    middle = {band: curve(*table[band], params["vmid_v"])[0] for band in table}
    found = set()

    def decide(code, bit, last):
        if bit < 0:
            found.add((code, last))
            return
        trial = code | ((1 << bit) - 1)
        for count in counts(COUNT_RATIO * middle[trial] / fref):
            decide(code | ((1 << bit) if count > FAST_LIMIT else 0), bit - 1, count)

    decide(0, SEARCH_BITS - 1, None)
    return found


def lock_points(params, fref):
    """Lock point of every band that the search can choose at fref, with the last count that led there.

    A chosen band that does not reach 32 fref inside the window gives a point with vctrl None.
    """
    target = RATIO * fref
    table = tuning_table(params)
    found = []
    for band, last in sorted(search_outcomes(params, fref)):
        vctrl = solve_vctrl(*table[band], target)
        point = {"band": band, "count": last, "fref": fref, "vctrl": vctrl, "kvco": None}
        if vctrl is not None:
            point["kvco"] = curve(*table[band], vctrl)[1]
        found.append(point)
    return found


def dense_points(params, frefs=None):
    """Lock points over the reference grid, (reaching, unreached)."""
    points = [point for fref in (reference_grid() if frefs is None else frefs)
              for point in lock_points(params, fref)]
    return [point for point in points if point["vctrl"] is not None], \
           [point for point in points if point["vctrl"] is None]


def lock_curves(params, point, trim):
    """Each half's running charge against width at a lock point, from one table for both."""
    curves = {half: running_curve(params, half, trim, point["vctrl"], 1 / point["fref"], params["pfd_reset_s"])
              for half in ("sink", "source")}
    if curves["sink"][2] != curves["source"][2]:
        raise LoopError(f"the running table holds one half at trim {trim} and not the other")
    return curves


def lock_offset(params, point, trim, curves):
    """The half that moves at a lock point and its lock offset (s), positive for the sink.

    At lock the halves' charges a cycle cancel. Where the source gives more than the sink at
    the PFD's overlap, up (the sink) stays on longer by the offset, and small phase errors move
    the sink alone; the other way round the source moves.
    """
    width = params["pfd_reset_s"]
    sink, source = (curve_charge(*curves[half][:2], width) for half in ("sink", "source"))
    half, target = ("sink", source) if source > sink else ("source", sink)

    def charge(extra):
        return curve_charge(*curves[half][:2], width + extra)

    if charge(OFFSET_REACH) < target:
        raise LoopError(f"the {half} half does not reach the other half's {target * 1e15:.1f} fC within "
                        f"{OFFSET_REACH * 1e9:g} ns of the overlap at {point['vctrl']:.3f} V, trim {trim}")
    low, high = 0.0, OFFSET_REACH
    for _ in range(60):
        middle = (low + high) / 2
        if charge(middle) < target:
            low = middle
        else:
            high = middle
    offset = (low + high) / 2
    return half, offset if half == "sink" else -offset


def gain_candidates(params, point, trim):
    """The halves that can move at a lock point, each with its forward charge slope at its own
    width: one half, or both where the lock offset lies within BOTH_HALVES of equal widths."""
    curves = lock_curves(params, point, trim)
    half, offset = lock_offset(params, point, trim, curves)
    halves = (half,) if abs(offset) > BOTH_HALVES else ("sink", "source")
    found = []
    for name in halves:
        width = params["pfd_reset_s"] + (abs(offset) if name == half else 0.0)
        found.append({"half": name, "slope_a": curve_slope(*curves[name][:2], width), "width_s": width,
                      "offset_s": offset, "dense": curves[name][2], "both": len(halves) == 2})
    return found


def badness(values):
    """Rank of a loop for keeping the worse of two: rows missed, then distance from AIM_HZ, then margin."""
    frequency, margin = crossover(values["icp"], values["r1"], values["c1"], values["c2"], values["kvco"],
                                  values["delay"])
    missed = (not ROW_SPAN[0] <= frequency <= ROW_SPAN[1]) + (margin < ROW_MARGIN)
    return missed, abs(np.log(frequency / AIM_HZ)), -margin


def loop_values(params, point, trim):
    """Element values of the loop at a lock point with a trim code. The pump's gain is the
    forward charge slope of the half that moves at the lock point, at its own width, read at the
    lock point's vctrl and a gap of one reference period. Where either half can move, the worse
    loop of the two is kept."""
    found = []
    for gain in gain_candidates(params, point, trim):
        if not gain["slope_a"] > 0:
            raise LoopError(f"the {gain['half']} half's charge slope at {point['vctrl']:.3f} V, trim {trim}, "
                            f"is {gain['slope_a'] * 1e6:.1f} uA")
        found.append({"fref": point["fref"], "n": RATIO, "icp": float(gain["slope_a"]),
                      "r1": params["filter_r1_ohm"], "c1": params["filter_c1_f"],
                      "c2": c2_at(params, point["vctrl"]), "kvco": point["kvco"], "band": point["band"],
                      "vctrl": point["vctrl"], "trim": trim, "delay": params["divider_delay_s"] + 0.5 / point["fref"],
                      "half": gain["half"], "offset_s": gain["offset_s"], "gain_width_s": gain["width_s"],
                      "both": gain["both"], "dense": gain["dense"]})
    return found[0] if len(found) == 1 else max(found, key=badness)


def gain_at_lock(params, point, trim):
    """The pump's gain at a lock point as the loop analysis takes it: the half, its charge slope
    (A), its width and the lock offset (s, positive for the sink), whether both halves were
    judged and whether the running table gave it."""
    values = loop_values(params, point, trim)
    return {"half": values["half"], "slope_a": values["icp"], "width_s": values["gain_width_s"],
            "offset_s": values["offset_s"], "both": values["both"], "dense": values["dense"]}


def trim_for(trims, point):
    """The trim code of a lock point from a per-band table, or a per-band and count table."""
    entry = trims[point["band"]]
    if isinstance(entry, dict):
        if point["count"] not in entry:
            raise LoopError(f"the trim table gives band {point['band']} no code for count {point['count']}")
        return entry[point["count"]]
    return entry


def analyse_point(params, point, trim):
    values = loop_values(params, point, trim)
    frequency, margin = crossover(values["icp"], values["r1"], values["c1"], values["c2"], values["kvco"],
                                  values["delay"])
    return dict(values, bw_hz=frequency, pm_deg=margin, count=point.get("count"))


def check_trims(trims):
    if len(trims) != 8:
        raise LoopError(f"the trim table must hold 8 bands, not {trims!r}")
    codes = [code for entry in trims for code in (entry.values() if isinstance(entry, dict) else [entry])]
    if any(not isinstance(code, (int, np.integer)) or code not in range(8) for code in codes):
        raise LoopError(f"trim codes must lie from 0 to 7, not {trims!r}")


def analyse(params, trims, frefs=None):
    """Every lock point that the search can reach over the reference grid with its trim, and the worst figures.

    Returns (results, worst, unreached), unreached being the chosen bands that cannot reach
    their target inside the window.
    """
    check_trims(trims)
    points, unreached = dense_points(params, frefs)
    results = [analyse_point(params, point, trim_for(trims, point)) for point in points]
    return results, worst(results), unreached


def worst(results):
    """Least margin, least and greatest crossover over the results."""
    if not results:
        raise LoopError("no lock point to analyse")
    return {"pm_min_deg": min(result["pm_deg"] for result in results),
            "bw_min_mhz": min(result["bw_hz"] for result in results) / 1e6,
            "bw_max_mhz": max(result["bw_hz"] for result in results) / 1e6}


# ==============================================================================
# Temperature drift after lock
# ==============================================================================

SET_NAMES = ("vdd", "vmid_v", "filter_r1_ohm", "filter_c1_f", "divider_delay_s", "pfd_reset_s") + tuple(C2_NAMES)


def check_set(params, end):
    """A parameter set that the drift analysis can read: the loop's elements and every band's curve."""
    if not isinstance(params, dict):
        raise LoopError(f"no parameter set at the {end} end")
    missing = [name for name in SET_NAMES if name not in params]
    if missing:
        raise LoopError(f"the {end} set lacks {', '.join(missing)}")
    bad = [name for name in SET_NAMES if not (np.isfinite(params[name]) and params[name] > 0)]
    if bad:
        raise LoopError(f"the {end} set holds values that are not finite and positive: {', '.join(bad)}")
    try:
        bands = sorted(tuning_table(params))
    except KeyError as error:
        raise LoopError(f"the {end} set's tuning table lacks {error.args[0]}") from None
    if bands != list(range(8)):
        raise LoopError(f"the {end} set holds the tuning curves of bands {bands}, all 8 are needed")


def moved_point(params, point):
    """A lock point kept at its band, moved to where another set's curve of that band gives its
    target. None when the band no longer reaches the target inside the window."""
    grid, values = tuning_table(params)[point["band"]]
    vctrl = solve_vctrl(grid, values, RATIO * point["fref"])
    if vctrl is None:
        return None
    return dict(point, vctrl=vctrl, kvco=curve(grid, values, vctrl)[1])


def read_at(params, point, trim):
    """The loop of a lock point kept at its band and trim, read with another set's curves and
    elements. None when the band no longer reaches the point's target inside the window."""
    moved = moved_point(params, point)
    return None if moved is None else analyse_point(params, moved, trim)


def warmup_moves(pairs):
    """(far set, moved point) for every lock point of each (cold, hot) pair, calibrated at either
    end and moved to the other, leaving out the points whose band no longer reaches."""
    moves = []
    for cold, hot in pairs:
        for calibrated, other in ((cold, hot), (hot, cold)):
            for point in dense_points(calibrated)[0]:
                moved = moved_point(other, point)
                if moved is not None:
                    moves.append((other, moved))
    return moves


def warmup(cold, hot, trims, frefs=None):
    """The loop calibrated at one end of the temperature range and read at the other, both ways.

    Every lock point of the search at the calibrating end keeps its band and its trim, and its
    vctrl moves to where that band gives the same frequency at the other end. Returns (results,
    worst, unreached): results carry the figures at the far end beside those at calibration,
    unreached are the points whose band cannot reach their target at the far end.
    """
    check_trims(trims)
    check_set(cold, "cold")
    check_set(hot, "hot")
    if cold["vdd"] != hot["vdd"]:
        raise LoopError(f"the sets are at {cold['vdd']:g} and {hot['vdd']:g} V, one supply expected")
    results, unreached = [], []
    for name, calibrated, other in (("cold", cold, hot), ("hot", hot, cold)):
        for point in dense_points(calibrated, frefs)[0]:
            trim = trim_for(trims, point)
            before = analyse_point(calibrated, point, trim)
            found = read_at(other, point, trim)
            if found is None:
                unreached.append(dict(before, calibrated=name))
                continue
            results.append(dict(found, calibrated=name, calibrated_vctrl=point["vctrl"],
                                calibrated_bw_hz=before["bw_hz"], calibrated_pm_deg=before["pm_deg"]))
    return results, worst(results), unreached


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


def band_points(param_sets, band, dense=None):
    """(params, point) at every lock point of one band over the sets and the reference grid, or
    at its window centre in every set when the search never picks it. dense holds each set's
    reaching lock points where they are known already."""
    if dense is None:
        dense = [dense_points(params)[0] for params in param_sets]
    points = [(params, point) for params, found in zip(param_sets, dense) for point in found
              if point["band"] == band]
    if points:
        return points
    return [(params, {"band": band, "count": None, "vctrl": CENTRE, "fref": FREF_MIDDLE,
                      "kvco": curve(*tuning_table(params)[band], CENTRE)[1]}) for params in param_sets]


def score(found):
    """Rank of one code over its lock points: rows missed, then points outside AIM_SPAN, then the
    largest ratio to AIM_HZ."""
    spans = [result["bw_hz"] for result in found]
    missed = sum(not ROW_SPAN[0] <= result["bw_hz"] <= ROW_SPAN[1] or result["pm_deg"] < ROW_MARGIN
                 for result in found)
    outside = sum(not AIM_SPAN[0] <= span <= AIM_SPAN[1] for span in spans)
    return missed, outside, max(abs(np.log(span / AIM_HZ)) for span in spans)


def meets_rows_somewhere(params, point):
    """Whether some trim code holds the lock point within the bandwidth and margin rows."""
    return any(score([analyse_point(params, point, trim)])[0] == 0 for trim in range(8))


def fit_trims(param_sets, crossing_sets=(), warm_pairs=()):
    """For each band, the code of TABLE_CODES whose crossovers over every set and the reference grid stay
    nearest AIM_HZ.

    The corners' lock points rank first and the crossings' second. A crossing's lock point that
    no trim code can bring inside the rows is left out, so a tuning curve that flattens beyond
    any trim does not pull the others off their aim. The warm-up points of each (cold, hot) pair,
    calibrated at one end and read at the other, count with the corners' rows missed but not
    toward the aim.
    """
    dense = [dense_points(params)[0] for params in param_sets]
    crossing_dense = [dense_points(params)[0] for params in crossing_sets]
    moves = warmup_moves(warm_pairs)
    trims = []
    for band in range(8):
        points = band_points(param_sets, band, dense)
        crossing = [(params, point) for params, found in zip(crossing_sets, crossing_dense) for point in found
                    if point["band"] == band and meets_rows_somewhere(params, point)]
        warm = [(params, point) for params, point in moves if point["band"] == band]

        def rank(trim):
            main = score([analyse_point(params, point, trim) for params, point in points])
            other = score([analyse_point(params, point, trim) for params, point in crossing]) if crossing \
                else (0, 0, 0.0)
            drift = score([analyse_point(params, point, trim) for params, point in warm])[0] if warm else 0
            return main[0] + drift, other[0], main[1], other[1], main[2], trim

        trims.append(min(TABLE_CODES, key=rank))
    return trims


def write_trims(path, trims, generator):
    """The trim table in the logic's include form."""
    lines = [f"// Generated by {generator} from model/params/*.txt; do not edit.",
             "// -----------------------------------------------------------------------------",
             "// pll_ctrl_trim.svh   Pump trim defaults for each band",
             "// -----------------------------------------------------------------------------", ""]
    lines += [f"localparam logic [2:0] TRIM_DEFAULT_{band} = 3'd{trim};" for band, trim in enumerate(trims)]
    Path(path).write_text("\n".join(lines) + "\n")
