# ------------------------------------------------------------------------------
# loopeq.py: continuous-time loop gain, bandwidth and margin
# ------------------------------------------------------------------------------

import numpy as np

from paprika.measure import MeasureError
from paprika.pfdcp import zero_slope

RATIO    = 32
SPAN     = (1e3, 1e9)
POINTS   = 2001
BISECTS  = 60


def _positive(params, key):
    if key not in params:
        raise MeasureError(f"loop parameter {key} is missing")
    value = params[key]
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise MeasureError(f"loop parameter {key} is not a number: {value!r}")
    if not np.isfinite(value) or value <= 0:
        raise MeasureError(f"loop parameter {key} must be positive and finite, not {value}")
    return float(value)


def loop_values(params):
    """Kvco (Hz/V), Icp (A), R, C1, C2 and N from a block measurement dict.
    Kvco is the lock fit's k1. Icp is the pump's gain at lock, the slope of its
    fitted charge at zero skew, which the PFD makes larger than the static current."""
    lock = params.get("lock")
    if not isinstance(lock, dict):
        raise MeasureError("loop parameter lock is missing")
    if "charge" not in params:
        raise MeasureError("loop parameter charge is missing")
    return {
        "kvco":  _positive(lock, "k1"),
        "icp":   zero_slope(params["charge"]),
        "r":     _positive(params, "r"),
        "c1":    _positive(params, "c1"),
        "c2":    _positive(params, "c2"),
        "ratio": _positive(params, "ratio") if "ratio" in params else float(RATIO),
    }


def open_loop(values, frequency):
    """Open-loop gain at FREQUENCY (Hz), pump into a series R-C1 with C2 across it."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    r, c1, c2 = values["r"], values["c1"], values["c2"]
    impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
    return values["icp"] * values["kvco"] * impedance / (values["ratio"] * s)


def closed_loop(values, frequency):
    """Jitter transfer, normalised to 1 at low frequency."""
    gain = open_loop(values, frequency)
    return gain / (1 + gain)


def _bisect(function, low, high):
    """Root of FUNCTION between LOW and HIGH (Hz), on a log scale."""
    f_low = function(low)
    for _ in range(BISECTS):
        middle = np.sqrt(low * high)
        f_middle = function(middle)
        if (f_middle > 0) == (f_low > 0):
            low, f_low = middle, f_middle
        else:
            high = middle
    return float(np.sqrt(low * high))


def _last_crossing(function, grid):
    """Highest grid interval in which FUNCTION changes sign, refined by bisection."""
    values = function(grid)
    change = np.nonzero(np.sign(values[:-1]) != np.sign(values[1:]))[0]
    if change.size == 0:
        return None
    k = change[-1]
    return _bisect(function, grid[k], grid[k + 1])


def figures(params):
    """Bandwidth (closed-loop -3 dB, Hz), crossover (Hz), phase margin (deg) and peaking (dB)."""
    values = loop_values(params)
    grid = np.logspace(np.log10(SPAN[0]), np.log10(SPAN[1]), POINTS)

    # Crossover and margin
    crossover = _last_crossing(lambda f: np.abs(open_loop(values, f)) - 1, grid)
    if crossover is None:
        raise MeasureError("the open-loop gain does not cross unity between "
                           f"{SPAN[0]:g} Hz and {SPAN[1]:g} Hz")
    margin = 180 + np.degrees(np.angle(open_loop(values, crossover)))

    # Closed-loop -3 dB point, above any peaking
    bandwidth = _last_crossing(lambda f: np.abs(closed_loop(values, f)) - np.sqrt(0.5), grid)
    if bandwidth is None:
        raise MeasureError("the closed loop has no -3 dB point in the span")
    peaking = 20 * np.log10(np.max(np.abs(closed_loop(values, grid))))

    return {"bandwidth": bandwidth, "crossover": crossover,
            "phase_margin": float(margin), "peaking": float(peaking)}


def ripple_spur(values, pushing, ripple, frequency):
    """Each sideband (dBc) that supply ripple of amplitude RIPPLE (V) at FREQUENCY
    (Hz) puts beside the carrier, for an oscillator pushed PUSHING (Hz/V) at a
    fixed control voltage. The loop suppresses the oscillator's phase by its
    error transfer, 1 / (1 + G), and the modulation index is small."""
    numbers = {"pushing": pushing, "ripple": ripple, "frequency": frequency}
    for key, value in numbers.items():
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
            raise MeasureError(f"{key} is not a number: {value!r}")
        if not np.isfinite(value):
            raise MeasureError(f"{key} is {value}")
    if ripple <= 0 or frequency <= 0 or pushing == 0:
        raise MeasureError("ripple and frequency must be positive and the pushing not zero")
    error = 1 / (1 + open_loop(values, frequency))
    index = abs(pushing) * ripple / frequency * abs(error)
    return float(20 * np.log10(index / 2))
