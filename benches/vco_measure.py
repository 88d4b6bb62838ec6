# ------------------------------------------------------------------------------
# vco_measure.py   Oscillator frequency, swing, band overlap and C2
# ------------------------------------------------------------------------------

import numpy as np

from waveform import MeasureError, crossings, frequency

MIN_CYCLES = 5


# ==============================================================================
# One oscillator run
# ==============================================================================

def window(time, start, stop):
    """Mask of the samples inside [start, stop], which must hold some."""
    time = np.asarray(time, float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples between {start:.4g} and {stop:.4g} s")
    return inside


def oscillation_frequency(time, outp, outn, start, stop):
    """Mean frequency of outp - outn from its rising zero crossings inside [start, stop]."""
    time, outp, outn = (np.asarray(array, float) for array in (time, outp, outn))
    if outp.shape != time.shape or outn.shape != time.shape:
        raise MeasureError("outp and outn must be as long as the time axis")
    inside = window(time, start, stop)
    edges = crossings(time[inside], outp[inside] - outn[inside], 0.0, "rise")
    if edges.size < MIN_CYCLES + 1:
        raise MeasureError(f"{edges.size} rising zero crossings between {start:.4g} and {stop:.4g} s, "
                           f"{MIN_CYCLES + 1} or more are needed")
    return frequency(edges)


def swing(time, value, start, stop):
    """Half the peak-to-peak swing of one drain inside [start, stop]."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if value.shape != time.shape or not np.all(np.isfinite(value)):
        raise MeasureError("the drain voltage must be finite and as long as the time axis")
    inside = window(time, start, stop)
    return float(np.ptp(value[inside]) / 2)


def check_running(time, outp, outn, start, stop, least=0.05, decay=0.8):
    """Raise unless both drains swing by least volts and the swing holds from the first to the last fifth."""
    span = (stop - start) / 5
    for name, value in (("outp", outp), ("outn", outn)):
        first = swing(time, value, start, start + span)
        last = swing(time, value, stop - span, stop)
        if last < least:
            raise MeasureError(f"{name} swings {last:.3f} V at the end of the run, so the oscillator did not start")
        if last < decay * first:
            raise MeasureError(f"{name} swing falls from {first:.3f} to {last:.3f} V, so the oscillation is dying")


# ==============================================================================
# Worst cases over the sweep
# ==============================================================================

def _gathered(points, key):
    """Every value of key over the sweep points as one finite array."""
    points = list(points)
    if not points:
        raise MeasureError("there are no sweep points")
    values = []
    for number, point in enumerate(points):
        try:
            value = np.atleast_1d(np.asarray(point[key], float))
        except (KeyError, TypeError, ValueError):
            raise MeasureError(f"sweep point {number} has no numeric {key}") from None
        if value.size == 0 or not np.all(np.isfinite(value)):
            raise MeasureError(f"sweep point {number} has an empty or non-finite {key}")
        values.append(value.ravel())
    return np.concatenate(values)


def amplitude_least(points):
    """Least swing of either drain over every point."""
    return float(_gathered(points, "swings").min())


def amplitude_greatest(points):
    """Greatest swing of either drain over every point."""
    return float(_gathered(points, "swings").max())


def drain_over_vdd(points):
    """Greatest drain peak above vdd over every point."""
    return float(_gathered(points, "peak").max())


def switch_least(points):
    """Lowest bank switch node voltage over every point."""
    return float(_gathered(points, "switch_low").min())


def switch_gate_drain(points):
    """Greatest bank switch gate-drain voltage over every point."""
    return float(_gathered(points, "gate_drain").max())


def switch_drain_source(points):
    """Greatest bank switch drain-source voltage over every point."""
    return float(_gathered(points, "drain_source").max())


# ==============================================================================
# Tuning table
# ==============================================================================

def _checked(table):
    """The table as {band: {vctrl: frequency}}, rejecting empty or non-finite entries."""
    if not table:
        raise MeasureError("the tuning table is empty")
    bands = {}
    for band, points in table.items():
        if not points:
            raise MeasureError(f"band {band} has no points")
        values = np.array(list(points.values()), float)
        if not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise MeasureError(f"band {band} holds a frequency that is not finite and positive")
        bands[int(band)] = {float(vctrl): float(value) for vctrl, value in points.items()}
    return bands


def coverage(table):
    """Lowest and highest frequency over every band and point."""
    values = [value for points in _checked(table).values() for value in points.values()]
    return min(values), max(values)


def overlap_min(table):
    """Least overlap of the frequency spans of adjacent band codes (negative for a gap)."""
    bands = _checked(table)
    codes = sorted(bands)
    if len(codes) < 2 or codes != list(range(codes[0], codes[-1] + 1)):
        raise MeasureError(f"overlap needs two or more consecutive band codes, found {codes}")
    spans = {code: (min(bands[code].values()), max(bands[code].values())) for code in codes}
    return min(min(spans[code][1], spans[code + 1][1]) - max(spans[code][0], spans[code + 1][0])
               for code in codes[:-1])


def average_gain(table, target, centre, low, high):
    """Band whose frequency at centre is nearest target, and its gain from low to high in Hz/V."""
    bands = _checked(table)
    usable = {code: points for code, points in bands.items() if {centre, low, high} <= set(points)}
    if not usable:
        raise MeasureError(f"no band holds the points {low}, {centre} and {high} V")
    code = min(usable, key=lambda key: (abs(usable[key][centre] - target), key))
    points = usable[code]
    return code, (points[high] - points[low]) / (high - low)


def lock_point(table, target, centre):
    """Band and vctrl that give target on a falling part of a tuning curve, the vctrl nearest centre.

    Only falling segments count, since the loop needs the negative gain of its design there.
    """
    found = []
    for code, points in _checked(table).items():
        grid = sorted(points)
        for low, high in zip(grid, grid[1:]):
            first, last = points[low], points[high]
            if first > last and last <= target <= first:
                vctrl = low + (first - target) / (first - last) * (high - low)
                found.append((abs(vctrl - centre), code, vctrl, (last - first) / (high - low)))
    if not found:
        raise MeasureError(f"no band reaches {target / 1e9:.4f} GHz on a falling part of its curve inside the window")
    _, code, vctrl, slope = min(found)
    return code, vctrl, slope


# ==============================================================================
# Capacitance from a charge step
# ==============================================================================

def step_capacitance(time, value, charge, before, after):
    """C = charge / dV, dV from the means over a window before the step and one after it."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if value.shape != time.shape or not np.all(np.isfinite(value)):
        raise MeasureError("the stepped voltage must be finite and as long as the time axis")
    if not before[1] <= after[0]:
        raise MeasureError("the window before the step must end before the window after it")
    step = float(np.mean(value[window(time, *after)]) - np.mean(value[window(time, *before)]))
    if step * charge <= 0 or abs(step) < 1e-4:
        raise MeasureError(f"the charge {charge:.3g} C moved the node by {step:.3g} V")
    return charge / step
