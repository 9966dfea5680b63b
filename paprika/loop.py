# ------------------------------------------------------------------------------
# loop.py: phase error, settling and correction of the closed loop
# ------------------------------------------------------------------------------

import numpy as np

from paprika.measure import MeasureError


def phase_errors(ref_edges, fb_edges, period):
    """Feedback edge time less its reference edge, for every reference edge
    with a feedback edge within half a period. Positive when feedback lags."""
    ref = np.asarray(ref_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)
    if ref.size < 2 or fb.size < 2:
        raise MeasureError("fewer than two edges")
    if np.any(np.diff(ref) <= 0) or np.any(np.diff(fb) <= 0):
        raise MeasureError("edges do not increase")
    index = np.clip(np.searchsorted(fb, ref), 1, fb.size - 1)
    before, after = fb[index - 1], fb[index]
    nearest = np.where(np.abs(before - ref) <= np.abs(after - ref), before, after)
    error = nearest - ref
    keep = np.abs(error) < 0.5 * period
    if not np.any(keep):
        raise MeasureError("no feedback edge lies within half a period of a reference edge")
    return ref[keep], error[keep]


def settling(times, errors, window):
    """Mean, largest deviation about it, and difference of the two halves'
    means, of the phase error over the last WINDOW seconds."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.shape != errors.shape or times.size < 4:
        raise MeasureError("too few phase error samples")
    if not np.all(np.isfinite(errors)):
        raise MeasureError("phase error is not finite")
    last = times >= times[-1] - window
    if np.count_nonzero(last) < 4 or times[-1] - times[0] < window:
        raise MeasureError(f"the run is shorter than the {window:g} s window")
    tail_times, tail = times[last], errors[last]
    mean = tail.mean()
    middle = tail_times[0] + 0.5 * (tail_times[-1] - tail_times[0])
    first, second = tail[tail_times < middle], tail[tail_times >= middle]
    return {"mean": mean,
            "deviation": np.max(np.abs(tail - mean)),
            "drift": abs(second.mean() - first.mean())}


def is_settled(figures, deviation=10e-12, drift=2e-12):
    return figures["deviation"] <= deviation and figures["drift"] < drift


def first_correction(time, vctrl, event, before=0.5e-9, after=1.5e-9):
    """Step of vctrl across the first phase comparison at EVENT, from the mean
    before it to the mean just after it."""
    time = np.asarray(time, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    if time.shape != vctrl.shape or time.size < 4:
        raise MeasureError("vctrl waveform is garbled")
    early = (time >= event - before) & (time < event - 0.1e-9)
    late = (time > event + after) & (time <= event + after + before)
    if not np.any(early) or not np.any(late):
        raise MeasureError(f"vctrl does not cover {event:g} s")
    return vctrl[late].mean() - vctrl[early].mean()
