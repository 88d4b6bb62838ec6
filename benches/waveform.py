# ------------------------------------------------------------------------------
# waveform.py   Edge, phase, frequency and power measurements
# ------------------------------------------------------------------------------

import warnings

import numpy as np


class MeasureError(Exception):
    pass


# ==============================================================================
# Tables written by ngspice
# ==============================================================================

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file as {name: array}, with 'time' from the first pair."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError, UserWarning) as error:
        raise MeasureError(f"{path}: can't be read as a table ({error})") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: expected {2 * len(names)} columns and some rows, found {table.shape[1]} by {table.shape[0]}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    columns = {"time": table[:, 0]}
    for index, name in enumerate(names):
        if not np.array_equal(table[:, 2 * index], columns["time"]):
            raise MeasureError(f"{path}: the time column of {name} differs from the first")
        columns[name] = table[:, 2 * index + 1]
    _check_time(columns["time"])
    return columns


def _check_time(time):
    if time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise MeasureError("time must be a finite, non-decreasing sequence of two or more points")


# ==============================================================================
# Edges
# ==============================================================================

def crossings(time, value, level, edge="rise"):
    """Times at which value crosses level, rising or falling, by linear interpolation."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    _check_time(time)
    if value.shape != time.shape or not np.all(np.isfinite(value)):
        raise MeasureError("the signal must be finite and as long as its time axis")
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge is rise or fall, not {edge!r}")
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    before, after = value[index], value[index + 1]
    share = (level - before) / (after - before)
    return time[index] + share * (time[index + 1] - time[index])


def phase_errors(ref_edges, fb_edges):
    """For each reference edge, the nearest feedback edge's time minus its own (positive: fb lags)."""
    ref_edges, fb_edges = np.asarray(ref_edges, float), np.asarray(fb_edges, float)
    if ref_edges.size < 2 or fb_edges.size < 2:
        raise MeasureError(f"phase needs two or more edges of each input, found {ref_edges.size} ref and {fb_edges.size} fb")
    period = np.median(np.diff(ref_edges))
    place = np.clip(np.searchsorted(fb_edges, ref_edges), 1, fb_edges.size - 1)
    nearer = np.where(np.abs(fb_edges[place - 1] - ref_edges) <= np.abs(fb_edges[place] - ref_edges), place - 1, place)
    errors = fb_edges[nearer] - ref_edges
    errors[np.abs(errors) > period / 2] = np.nan
    return errors


def worst_last(errors, cycles):
    """Largest magnitude over the last cycles of a sequence of phase errors."""
    errors = np.asarray(errors, float)
    if cycles < 1 or errors.size < cycles:
        raise MeasureError(f"{cycles} cycles are asked for and {errors.size} were measured")
    last = errors[-cycles:]
    if not np.all(np.isfinite(last)):
        raise MeasureError("a reference edge in the window has no feedback edge near it")
    return float(np.max(np.abs(last)))


def frequency(edges):
    """Mean frequency from a train of like edges."""
    edges = np.asarray(edges, float)
    if edges.size < 2:
        raise MeasureError(f"frequency needs two or more edges, found {edges.size}")
    return (edges.size - 1) / (edges[-1] - edges[0])


def settle_time(times, errors, bound):
    """First time after which every |error| stays within bound, or None when the last one is outside."""
    times, errors = np.asarray(times, float), np.abs(np.asarray(errors, float))
    if times.shape != errors.shape or times.size == 0:
        raise MeasureError("settling needs times and errors of equal, non-zero length")
    outside = np.nonzero(~(errors <= bound))[0]
    if outside.size == 0:
        return float(times[0])
    if outside[-1] == times.size - 1:
        return None
    return float(times[outside[-1] + 1])


def interval_means(time, value, edges):
    """Mean of value over each interval between successive edges, by the trapezoid rule."""
    time, value, edges = np.asarray(time, float), np.asarray(value, float), np.asarray(edges, float)
    _check_time(time)
    if value.shape != time.shape or not np.all(np.isfinite(value)):
        raise MeasureError("the signal must be finite and as long as its time axis")
    if edges.size < 2 or np.any(np.diff(edges) <= 0) or edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasureError("interval means need two or more rising edge times inside the run")
    total = np.concatenate(([0.0], np.cumsum((value[1:] + value[:-1]) * np.diff(time) / 2)))
    area = np.interp(edges, time, total)
    return np.diff(area) / np.diff(edges)


# ==============================================================================
# Supply power
# ==============================================================================

def average_power(time, current, volts, start, stop):
    """Mean of volts times current over [start, stop], by the trapezoid rule."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    _check_time(time)
    if current.shape != time.shape or not np.all(np.isfinite(current)):
        raise MeasureError("the current must be finite and as long as its time axis")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s is not inside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, current)
    return volts * float(np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / 2) / (stop - start)
