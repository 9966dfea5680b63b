# ------------------------------------------------------------------------------
# startup.py: bias rise and divided clock settling after enable
# ------------------------------------------------------------------------------

import numpy as np

from paprika.measure import MeasureError, _check


def final_value(time, value, window):
    """Mean of VALUE over the last WINDOW seconds of the run."""
    time, value = _check(time, value)
    if window <= 0 or time[-1] - time[0] <= window:
        raise MeasureError(f"the run is not longer than the {window:g} s window")
    last = time >= time[-1] - window
    return float(value[last].mean())


def rise_time(time, value, start, fraction=0.9, window=10e-9):
    """Time from START until VALUE first reaches FRACTION of its final value."""
    time, value = _check(time, value)
    final = final_value(time, value, window)
    if final <= 0:
        raise MeasureError(f"final value {final:g} is not positive")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:g} s lies outside the run")
    after = time >= start
    level = fraction * final
    if value[after][0] >= level:
        raise MeasureError("the value is already up at the start")
    index = np.nonzero(after & (value >= level))[0]
    if index.size == 0:
        raise MeasureError(f"the value never reaches {level:g}")
    k = index[0]
    t0, t1, v0, v1 = time[k - 1], time[k], value[k - 1], value[k]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0) - start)


def settle_time(edges, start, tolerance=0.01, final_share=0.25, least_settled=8):
    """Time from START to the first edge after which every period stays
    within TOLERANCE of the mean of the last FINAL_SHARE of the periods.
    Returns that time, the final mean period and the number of periods."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasureError("edges are garbled")
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("edges do not increase")
    edges = edges[edges >= start]
    periods = np.diff(edges)
    count = periods.size
    tail = max(4, int(round(final_share * count)))
    if count < max(least_settled, tail):
        raise MeasureError(f"only {count} periods after {start:g} s")
    final = periods[-tail:].mean()
    outside = np.nonzero(np.abs(periods - final) > tolerance * final)[0]
    first = outside[-1] + 1 if outside.size else 0
    if count - first < least_settled:
        raise MeasureError(f"only {count - first} settled periods at the end of the run")
    return float(edges[first] - start), float(final), int(count)
