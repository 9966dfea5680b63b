# ------------------------------------------------------------------------------
# measure.py: edges, frequency and cycle counts of waveforms
# ------------------------------------------------------------------------------

import numpy as np


class MeasureError(ValueError):
    pass


def _check(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return time, value


def crossings(time, value, level, edge="rise"):
    """Times at which VALUE crosses LEVEL on the given edge, by linear interpolation."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge}")
    time, value = _check(time, value)
    above = value > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level, start=0.0):
    """Mean frequency from rising crossings after START. Needs three edges or more."""
    edges = crossings(time, value, level, "rise")
    edges = edges[edges >= start]
    if edges.size < 3:
        raise MeasureError(f"only {edges.size} rising edges after {start:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def differential_frequency(time, plus, minus, start=0.0):
    """Mean frequency of a differential signal, from its zero crossings."""
    time, plus = _check(time, plus)
    _, minus = _check(time, minus)
    return frequency(time, plus - minus, 0.0, start)


def cycles_between(fast_edges, slow_edges):
    """Number of FAST edges in each interval (slow[k], slow[k+1]]."""
    fast = np.sort(np.asarray(fast_edges, dtype=float))
    slow = np.asarray(slow_edges, dtype=float)
    if slow.size < 2:
        raise MeasureError("fewer than two slow edges")
    if np.any(np.diff(slow) <= 0):
        raise MeasureError("slow edges do not increase")
    counts = np.searchsorted(fast, slow, side="right")
    return np.diff(counts)
