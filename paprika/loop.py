# ------------------------------------------------------------------------------
# loop.py: phase error, settling and correction of the closed loop
# ------------------------------------------------------------------------------

import re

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


# ------------------------------------------------------------------------------
# Step response and model agreement
# ------------------------------------------------------------------------------

def step_figures(times, errors, step_at, step, before=0.5e-6):
    """Pre-step mean, undershoot and time to a tenth of STEP of the phase error
    after a reference step. Samples at or after STEP_AT carry the step. The
    undershoot is the peak of the sign opposite to the first error after the
    step, and both figures are taken about the pre-step mean. The time runs from
    the first sample after the step."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape:
        raise MeasureError("phase error times and values differ in shape")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise MeasureError("phase error holds a value that is not finite")
    if times.size < 2 or np.any(np.diff(times) <= 0):
        raise MeasureError("phase error times do not increase")
    if not step > 0:
        raise MeasureError(f"step must be positive, not {step}")

    early = (times >= step_at - before) & (times < step_at)
    if np.count_nonzero(early) < 4 or times[0] > step_at - before:
        raise MeasureError(f"fewer than {before:g} s of phase error before the step")
    mean = errors[early].mean()

    late = times >= step_at
    if np.count_nonzero(late) < 4:
        raise MeasureError("fewer than four phase error samples after the step")
    start = times[late][0]
    deviation = errors[late] - mean
    if abs(deviation[0]) < 0.5 * step:
        raise MeasureError("the step does not show in the first phase error after it")
    sign = np.sign(deviation[0])
    toward = sign * deviation

    # Undershoot
    peak = int(np.argmax(-toward))
    if -toward[peak] <= 0:
        raise MeasureError("the phase error never crosses its pre-step mean")
    if peak == toward.size - 1:
        raise MeasureError("the run ends before the undershoot peaks")

    # Time to a tenth of the step
    level = 0.1 * step
    below = np.nonzero(toward <= level)[0]
    k = int(below[0])
    t0, t1 = times[late][k - 1], times[late][k]
    a, b = toward[k - 1], toward[k]
    crossing = t0 + (a - level) * (t1 - t0) / (a - b)
    return {"before": mean, "undershoot": -toward[peak], "fall": crossing - start}


def relative_pct(model, transistor, name):
    if not (np.isfinite(model) and np.isfinite(transistor)) or transistor == 0:
        raise MeasureError(f"{name}: model {model!r} against transistor {transistor!r}")
    return 100 * abs(model - transistor) / abs(transistor)


def model_error(transistor, model):
    """Relative differences of undershoot, time to a tenth and oscillator gain,
    each against the transistor figure, and the largest of them (percent)."""
    terms = {}
    for name in ("undershoot", "fall", "gain"):
        if name not in transistor or name not in model:
            raise MeasureError(f"{name} is missing")
        terms[name] = relative_pct(float(model[name]), float(transistor[name]), name)
    terms["worst"] = max(terms.values())
    return terms


def cubic_gain(lock, vctrl):
    """Slope of the fitted oscillator law at VCTRL, Hz/V."""
    dv = vctrl - lock["v0"]
    return lock["k1"] + 2 * lock["k2"] * dv + 3 * lock["k3"] * dv * dv


def cubic_voltage(lock, target, steps=20):
    """Control voltage at which the fitted law gives TARGET, by Newton steps from v0."""
    vctrl = lock["v0"]
    for _ in range(steps):
        dv = vctrl - lock["v0"]
        error = lock["f0"] + lock["k1"] * dv + lock["k2"] * dv * dv + lock["k3"] * dv ** 3 - target
        slope = cubic_gain(lock, vctrl)
        if not np.isfinite(slope) or slope <= 0:
            raise MeasureError("fitted oscillator law does not rise at its lock point")
        vctrl -= error / slope
        if abs(error) < 1e3:
            return vctrl
    raise MeasureError(f"fitted oscillator law does not reach {target:g} Hz near v0")


def secant_gain(volts, freqs, vctrl, span=0.010, tolerance=0.002):
    """Slope between the sweep points at VCTRL - SPAN and VCTRL + SPAN, each
    within TOLERANCE of its place."""
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if volts.ndim != 1 or volts.shape != freqs.shape or not np.all(np.isfinite(freqs)):
        raise MeasureError("oscillator sweep is garbled")
    picked = []
    for place in (vctrl - span, vctrl + span):
        k = int(np.argmin(np.abs(volts - place)))
        if abs(volts[k] - place) > tolerance:
            raise MeasureError(f"no sweep point within {tolerance:g} V of {place:.4f} V")
        picked.append(k)
    low, high = picked
    return (freqs[high] - freqs[low]) / (volts[high] - volts[low])


def output_stage(netlist_text, cell, source, prefix):
    """The output stage of CELL as a subcircuit fbstage(SOURCE q vdd vss), copied
    from a netlist: every device whose name starts with PREFIX, and the
    capacitors on its nodes."""
    found = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", netlist_text, re.S | re.M | re.I)
    if not found:
        raise MeasureError(f"{cell} is not in the netlist")
    lines = [line.split() for line in found.group(0).splitlines()]
    devices = [words for words in lines if words and words[0].lower().startswith(prefix)]
    nodes = {node for words in devices for node in words[1:4]}
    if not devices or source not in nodes or "q" not in nodes:
        raise MeasureError(f"{cell} has no output stage from {source} to q")
    loads = [words for words in lines if len(words) == 4 and words[0].lower().startswith("c")
             and words[1] in nodes]
    body = "\n".join(" ".join(words) for words in devices + loads)
    return f".subckt fbstage {source} q vdd vss\n{body}\n.ends fbstage"
