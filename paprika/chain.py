# ------------------------------------------------------------------------------
# chain.py: division, delay and power of the divider chain
# ------------------------------------------------------------------------------

import numpy as np

from paprika.measure import MeasureError, cycles_between


def divides(input_edges, output_edges, output_low, output_high, vdd, ratio=16, skip=2, intervals=4):
    """1 when every interval between successive output edges after the first SKIP
    holds exactly RATIO input edges and the output swings within 10 % of both
    rails, else 0. Fewer than INTERVALS judged intervals reads 0."""
    if not (np.isfinite(output_low) and np.isfinite(output_high) and vdd > 0):
        raise MeasureError("output levels or supply are not finite")
    output = np.asarray(output_edges, dtype=float)
    if output.size < skip + intervals + 1:
        return 0
    counts = cycles_between(input_edges, output[skip:])
    rail_to_rail = output_low <= 0.1 * vdd and output_high >= 0.9 * vdd
    return int(rail_to_rail and np.all(counts == ratio))


def delay(input_edges, output_edges):
    """Mean time from the last input edge before each output edge to that edge."""
    fast = np.sort(np.asarray(input_edges, dtype=float))
    slow = np.asarray(output_edges, dtype=float)
    if slow.size < 1:
        raise MeasureError("no output edge")
    index = np.searchsorted(fast, slow, side="left") - 1
    if np.any(index < 0):
        raise MeasureError("an output edge comes before every input edge")
    return float(np.mean(slow - fast[index]))


def average_power(time, current, vdd, start, stop):
    """Mean supply power between START and STOP from the current drawn out of
    the supply (positive when the circuit takes current)."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or time.size < 2:
        raise MeasureError("time and current must be equal 1-D arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise MeasureError("supply current holds a value that is not finite")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("power window lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    charge = np.trapezoid(np.interp(grid, time, current), grid)
    return vdd * float(charge) / (stop - start)


def least_level(time, waves, start):
    """Lowest value of any of WAVES from START to the end of the run."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or not np.any(time >= start):
        raise MeasureError("no samples after the start of the window")
    lowest = np.inf
    for wave in waves:
        wave = np.asarray(wave, dtype=float)
        if wave.shape != time.shape or not np.all(np.isfinite(wave)):
            raise MeasureError("garbled waveform")
        lowest = min(lowest, float(wave[time >= start].min()))
    if not np.isfinite(lowest):
        raise MeasureError("no waveform given")
    return lowest
