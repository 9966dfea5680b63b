# ------------------------------------------------------------------------------
# drift.py: band search, control-voltage secant and drift extremes
# ------------------------------------------------------------------------------

import math
import numbers

TARGET_HZ    = 8.0e9
COUNT_HZ     = 31.25e6
TARGET_COUNT = 256
VMID_SHARE   = 0.575 / 1.2
BANDS        = range(8)


class DriftError(ValueError):
    pass


class OutOfReach(DriftError):
    """The target lies beyond a limit of the search, BOUND, where the frequency is FREQUENCY."""

    def __init__(self, bound, frequency, target):
        super().__init__(f"{target:g} Hz lies beyond {bound:g} V ({frequency:g} Hz there)")
        self.bound, self.frequency, self.target = bound, frequency, target


def real_number(value, what):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise DriftError(f"{what} is {value!r}, not a number")
    value = float(value)
    if not math.isfinite(value):
        raise DriftError(f"{what} is {value}")
    return value


def vmid(vdd):
    """Control voltage of the band search, a fixed share of the supply."""
    vdd = real_number(vdd, "vdd")
    if vdd <= 0:
        raise DriftError(f"vdd {vdd:g} V is not positive")
    return VMID_SHARE * vdd


def count(frequency):
    """Count of one search window at FREQUENCY. A window reads the whole number
    of edges on either side of the exact ratio, and the nearer one is the likelier."""
    frequency = real_number(frequency, "frequency")
    if frequency <= 0:
        raise DriftError(f"frequency {frequency:g} Hz is not positive")
    return math.floor(frequency / COUNT_HZ + 0.5)


# ------------------------------------------------------------------------------
# Band search
# ------------------------------------------------------------------------------

def nearest_band(measure, start=4, step_hz=None):
    """Band whose count is nearest TARGET_COUNT, the lower band on a tie, as the
    logic's binary search and its last comparison pick it. MEASURE(band) gives
    the frequency in Hz at vmid. The walk starts at START, jumps once by the
    guessed band step STEP_HZ, and measures no band it does not need.
    Returns the band and the frequencies measured."""
    if start not in BANDS:
        raise DriftError(f"start band {start!r} is not 0 to 7")
    measured = {}

    def frequency(band):
        if band not in measured:
            measured[band] = real_number(measure(band), f"frequency of band {band}")
            ordered = [measured[b] for b in sorted(measured)]
            if any(b <= a for a, b in zip(ordered, ordered[1:])):
                raise DriftError(f"frequencies {measured} do not rise with the band")
        return measured[band]

    def counted(band):
        return count(frequency(band))

    band = start
    if step_hz is not None:
        step_hz = real_number(step_hz, "band step")
        if step_hz <= 0:
            raise DriftError(f"band step {step_hz:g} Hz is not positive")
        band += round((TARGET_HZ - frequency(band)) / step_hz)
        band = min(max(band, BANDS[0]), BANDS[-1])

    if counted(band) <= TARGET_COUNT:
        while band < BANDS[-1] and counted(band + 1) <= TARGET_COUNT:
            band += 1
        low = band
    else:
        while band > BANDS[0] and counted(band - 1) > TARGET_COUNT:
            band -= 1
        low = band - 1

    candidates = [b for b in (low, low + 1) if b in BANDS]
    best = min(candidates, key=lambda b: (abs(counted(b) - TARGET_COUNT), b))
    return best, dict(measured)


def band_step(measured, band):
    """Largest frequency step from BAND to a neighbour in MEASURED, a dict of
    band to frequency (Hz). Both neighbours count where both were measured."""
    if not isinstance(measured, dict) or band not in measured:
        raise DriftError(f"band {band!r} was not measured")
    centre = real_number(measured[band], f"frequency of band {band}")
    steps = [abs(real_number(measured[near], f"frequency of band {near}") - centre)
             for near in (band - 1, band + 1) if near in measured]
    if not steps:
        raise DriftError(f"no neighbour of band {band} was measured")
    step = max(steps)
    if step <= 0:
        raise DriftError(f"band {band} and its neighbour share one frequency")
    return step


def residual(step_hz):
    """Largest distance from the target that the search can leave a band at
    vmid: half a band step, plus one count for the window's rounding."""
    step_hz = real_number(step_hz, "band step")
    if step_hz <= 0:
        raise DriftError(f"band step {step_hz:g} Hz is not positive")
    return step_hz / 2 + COUNT_HZ


# ------------------------------------------------------------------------------
# Control voltage
# ------------------------------------------------------------------------------

def secant(function, start, slope, target=TARGET_HZ, tolerance=2e6, low=0.1, high=1.1, steps=8):
    """Control voltage at which FUNCTION (Hz) comes within TOLERANCE of TARGET.
    The first step uses the guessed SLOPE (Hz/V), later steps the last two points.
    A step beyond LOW or HIGH stops at the limit, and a limit that does not
    reach the target raises OutOfReach. Returns the voltage, its frequency and
    the last slope."""
    start, slope = real_number(start, "start"), real_number(slope, "slope")
    target, tolerance = real_number(target, "target"), real_number(tolerance, "tolerance")
    if not low <= start <= high:
        raise DriftError(f"start {start:g} V lies outside {low:g} V to {high:g} V")
    if slope == 0 or tolerance <= 0:
        raise DriftError("slope must not be zero and tolerance must be positive")

    x = start
    y = real_number(function(x), f"frequency at {x:.4f} V")
    for _ in range(steps):
        if abs(y - target) <= tolerance:
            return x, y, slope
        step = min(max(x - (y - target) / slope, low), high)
        if step == x:
            raise OutOfReach(x, y, target)
        next_y = real_number(function(step), f"frequency at {step:.4f} V")
        if next_y == y:
            # Flat ground, so look at the limit the step was heading for
            limit = low if step < x else high
            if step == limit:
                raise OutOfReach(step, next_y, target)
            x, y = limit, real_number(function(limit), f"frequency at {limit:.4f} V")
            continue
        slope = (next_y - y) / (step - x)
        x, y = step, next_y
    if abs(y - target) <= tolerance:
        return x, y, slope
    raise DriftError(f"no convergence in {steps} steps, {y - target:+.4g} Hz off at {x:.4f} V")


def predict(solved, case):
    """Start for CASE, a tuple of coordinates (band, temperature, supply), from
    SOLVED, a dict of such tuples to control voltages. A solved neighbour that
    differs in one coordinate is moved by the shift that coordinate gave in
    another solved pair, taking the pair nearest CASE. None when no pair fits."""
    best = None
    for near, volts in solved.items():
        differ = [i for i, (a, b) in enumerate(zip(near, case)) if a != b]
        if len(differ) != 1:
            continue
        axis = differ[0]
        for other in solved:
            if other[axis] != case[axis]:
                continue
            base = other[:axis] + (near[axis],) + other[axis + 1:]
            if base not in solved or other == case:
                continue
            distance = sum(a != b for a, b in zip(other, case))
            if best is None or distance < best[0]:
                best = (distance, volts + solved[other] - solved[base])
    return None if best is None else best[1]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def _cases(cases):
    if not isinstance(cases, dict) or not cases:
        raise DriftError("no cases")
    return {name: real_number(value, f"case {name}") for name, value in cases.items()}


def extremes(cases):
    """(name, value) of the lowest and of the highest of CASES, a dict of name to value."""
    table = _cases(cases)
    lowest = min(table, key=table.get)
    highest = max(table, key=table.get)
    return (lowest, table[lowest]), (highest, table[highest])


def near_extreme(cases, margin, lowest):
    """Names of CASES (a dict of name to value) within MARGIN of the lowest
    value, or of the highest when LOWEST is false, the extreme first."""
    table = _cases(cases)
    margin = real_number(margin, "margin")
    if margin < 0:
        raise DriftError(f"margin {margin:g} is negative")
    sign = 1 if lowest else -1
    edge = min(sign * value for value in table.values())
    near = [name for name, value in table.items() if sign * value - edge <= margin]
    return sorted(near, key=lambda name: sign * table[name])


def worst_signed(cases):
    """(name, value) of the case of largest magnitude, with its sign."""
    table = _cases(cases)
    name = max(table, key=lambda key: abs(table[key]))
    return name, table[name]


def per_degree(cold, hot, cold_temp, hot_temp):
    """Change from COLD to HOT per degree."""
    cold, hot = real_number(cold, "cold value"), real_number(hot, "hot value")
    span = real_number(hot_temp, "hot temperature") - real_number(cold_temp, "cold temperature")
    if span <= 0:
        raise DriftError(f"hot temperature is not above cold ({span:g} C)")
    return (hot - cold) / span
