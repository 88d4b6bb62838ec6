# ------------------------------------------------------------------------------
# pump_measure.py   Pump charge, static phase and reference spur
# ------------------------------------------------------------------------------

import numpy as np

from waveform import MeasureError, crossings, interval_means


def _finite(name, *arrays):
    arrays = [np.asarray(array, float) for array in arrays]
    if any(array.shape != arrays[0].shape for array in arrays) or arrays[0].size == 0:
        raise MeasureError(f"{name}: the inputs must be non-empty and of equal length")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise MeasureError(f"{name}: an input is not finite")
    return arrays


# ==============================================================================
# Charge and overlap of one run
# ==============================================================================

def cycle_charges(time, current, edges, period):
    """Net charge of the cycle of each edge, from half a period before the edge to half a period after it."""
    time, current = _finite("cycle charges", time, current)
    edges = np.asarray(edges, float)
    if edges.size == 0 or not np.all(np.isfinite(edges)) or not period > 0:
        raise MeasureError("cycle charges need finite reference edges and a positive period")
    charges = []
    for edge in edges:
        if edge - period / 2 < time[0] or edge + period / 2 > time[-1]:
            raise MeasureError(f"the cycle of the edge at {edge:.4g} s is not inside the run")
        bounds = np.array([edge - period / 2, edge + period / 2])
        charges.append(float(interval_means(time, current, bounds)[0]) * period)
    return np.array(charges)


def overlap(time, up, dn, level, start, stop):
    """Time both pump halves are on in [start, stop], from the later rising edge to the earlier falling one."""
    time, up, dn = _finite("overlap", time, up, dn)
    inside = (time >= start) & (time <= stop)
    times = {}
    for name, value in (("up", up), ("dn", dn)):
        rises = crossings(time[inside], value[inside], level, "rise")
        falls = crossings(time[inside], value[inside], level, "fall")
        if rises.size == 0 or falls[falls > rises[0]].size == 0:
            raise MeasureError(f"{name} has no pulse between {start:.4g} and {stop:.4g} s")
        times[name] = (rises[0], falls[falls > rises[0]][0])
    width = min(times["up"][1], times["dn"][1]) - max(times["up"][0], times["dn"][0])
    if width <= 0:
        raise MeasureError("up and dn are never on together")
    return float(width)


# ==============================================================================
# Zero-charge phase
# ==============================================================================

def zero_offset(offsets, charges):
    """Offset (fb edge after ref edge) of zero net charge, from charges measured at several offsets.

    The pair of points around the zero is interpolated. Without such a pair the two points nearest
    the zero are extended, by no more than twice the span of the points. Since up makes the pump sink,
    the charge must fall as fb lags, and a rise is an error of wiring or sign.
    """
    offsets, charges = _finite("zero offset", offsets, charges)
    if offsets.size < 2:
        raise MeasureError("the zero-charge offset needs two or more points")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) <= 0):
        raise MeasureError("two points share one offset")
    slopes = np.diff(charges) / np.diff(offsets)
    if np.any(slopes >= 0):
        raise MeasureError("the charge does not fall as fb lags further")
    for index in range(offsets.size - 1):
        if charges[index] >= 0 >= charges[index + 1]:
            return float(offsets[index] - charges[index] / slopes[index])
    index = 0 if charges[0] < 0 else offsets.size - 2
    found = offsets[index] - charges[index] / slopes[index]
    span = offsets[-1] - offsets[0]
    if not offsets[0] - 2 * span <= found <= offsets[-1] + 2 * span:
        raise MeasureError(f"the zero ({found * 1e12:.1f} ps) lies too far outside the offsets tried")
    return float(found)


def zero_charge_search(charge, offset, slope, tolerance, limit):
    """Secant search for an offset whose net charge per cycle is within tolerance of zero.

    charge(aim) runs the circuit with fb aimed at that offset and returns the offset and charge measured.
    slope (C/s, negative) gives the first step. Returns the last offset, charge and run result.
    """
    if not slope < 0 or tolerance <= 0 or limit < 1:
        raise MeasureError("the search needs a negative slope, a positive tolerance and one or more runs")
    tried = []
    aim = offset
    for _ in range(limit):
        measured, value, result = charge(aim)
        if not (np.isfinite(measured) and np.isfinite(value)):
            raise MeasureError(f"the run aimed at {aim * 1e12:.2f} ps gave no finite offset and charge")
        tried.append((measured, value))
        if abs(value) <= tolerance:
            return measured, value, result
        if len(tried) >= 2 and tried[-1][0] != tried[-2][0]:
            step = (tried[-1][1] - tried[-2][1]) / (tried[-1][0] - tried[-2][0])
            slope = step if step < 0 else slope
        aim = measured - value / slope
    raise MeasureError(f"no offset within {tolerance * 1e15:.2f} fC of zero charge after {limit} runs "
                       f"(last {tried[-1][1] * 1e15:.2f} fC at {tried[-1][0] * 1e12:.2f} ps)")


def worst_magnitude(values):
    """Largest magnitude of a set of signed values."""
    values = np.asarray(list(values), float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("the worst magnitude needs one or more finite values")
    return float(np.max(np.abs(values)))


def worst_code(values, codes):
    """Code and magnitude of the largest of a set of signed values, one for each of the codes.

    A code missing from values, one that is not among codes, or a value that is not a finite number
    is an error, so a trim that the run skipped can never leave the worst out.
    """
    codes = list(codes)
    if not codes or not values:
        raise MeasureError("the worst code needs one value for each of one or more codes")
    if sorted(values) != sorted(codes):
        raise MeasureError(f"values for codes {sorted(values)}, expected {sorted(codes)}")
    magnitudes = {}
    for code in codes:
        try:
            magnitudes[code] = abs(float(values[code]))
        except (TypeError, ValueError):
            raise MeasureError(f"code {code} has the value {values[code]!r}, not a number") from None
        if not np.isfinite(magnitudes[code]):
            raise MeasureError(f"code {code} has the value {values[code]}, not a finite number")
    code = max(codes, key=lambda key: (magnitudes[key], -codes.index(key)))
    return code, magnitudes[code]


# ==============================================================================
# Ripple and spur
# ==============================================================================

def fundamental(time, value, frequency, cycles, points=1000):
    """Peak amplitude at frequency over the last whole cycles of the run.

    The drift of vctrl is taken as linear, from the means of the first and last of these cycles, and
    removed, so it is not read as ripple. The rest is projected on a cosine and a sine at frequency.
    """
    time, value = _finite("fundamental", time, value)
    if frequency <= 0 or cycles < 2:
        raise MeasureError("the fundamental needs a positive frequency and two or more cycles")
    period = 1 / frequency
    start = time[-1] - cycles * period
    if start < time[0] or np.any(np.diff(time) < 0):
        raise MeasureError(f"the run is shorter than {cycles} cycles or its time axis is not ordered")
    grid = start + (np.arange(cycles * points) + 0.5) * period / points
    samples = np.interp(grid, time, value)
    means = samples.reshape(cycles, points).mean(axis=1)
    samples = samples - (means[-1] - means[0]) / ((cycles - 1) * period) * (grid - start)
    angle = 2 * np.pi * frequency * (grid - start)
    return float(2 * np.hypot(np.mean(samples * np.cos(angle)), np.mean(samples * np.sin(angle))))


def spur_dbc(kvco, amplitude, fref):
    """Reference spur of narrowband FM from a ripple of peak amplitude (V) on vctrl at fref."""
    kvco, amplitude, fref = (float(number) for number in (kvco, amplitude, fref))
    if not all(np.isfinite([kvco, amplitude, fref])) or kvco == 0 or amplitude <= 0 or fref <= 0:
        raise MeasureError(f"the spur needs a finite non-zero gain, ripple and fref, not {kvco}, {amplitude}, {fref}")
    return float(20 * np.log10(abs(kvco) * amplitude / (2 * fref)))


# ==============================================================================
# Oscillator gain at the lock point
# ==============================================================================

def nearest_band(frequency, codes, target):
    """Band code whose frequency at one vctrl is nearest target, by bisection of the codes.

    frequency(code) runs one code. The bank slows the oscillator as the code rises, so the pair of codes
    about target is found in about log2(codes) runs, and the nearer of the two is chosen.
    """
    found = {}

    def measured(code):
        if code not in found:
            value = float(frequency(code))
            if not np.isfinite(value) or value <= 0:
                raise MeasureError(f"band {code} gave a frequency of {value}")
            found[code] = value
            ordered = [found[key] for key in sorted(found)]
            if np.any(np.diff(ordered) >= 0):
                raise MeasureError("the oscillator does not slow down as the band code rises")
        return found[code]

    if codes < 1 or not target > 0:
        raise MeasureError("the band search needs one or more codes and a positive target")
    low, high = -1, codes
    while high - low > 1:
        middle = (low + high) // 2
        if measured(middle) >= target:
            low = middle
        else:
            high = middle
    candidates = [code for code in (low, high) if 0 <= code < codes]
    return min(candidates, key=lambda code: (abs(measured(code) - target), code))


def local_gain(points, target):
    """vctrl that gives target, and the gain (Hz/V) there, from two (vctrl, frequency) points of one band."""
    if len(points) != 2:
        raise MeasureError(f"the local gain needs two points, found {len(points)}")
    (low, first), (high, second) = sorted(points)
    if not all(np.isfinite([low, first, high, second])) or high <= low:
        raise MeasureError("the local gain needs two finite points at different vctrl")
    gain = (second - first) / (high - low)
    if gain >= 0:
        raise MeasureError(f"the oscillator speeds up with vctrl ({gain / 1e6:.1f} MHz/V)")
    return float(low + (target - first) / gain), float(gain)
