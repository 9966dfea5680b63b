# ------------------------------------------------------------------------------
# divider.py: division decision and edge search of the Miller divider
# ------------------------------------------------------------------------------

import re

import numpy as np

from paprika.measure import MeasureError, crossings

# ------------------------------------------------------------------------------
# Decision
# ------------------------------------------------------------------------------

FREQUENCY_TOLERANCE = 0.002
LEAST_SWING         = 0.05     # V peak differential, below it the output is a decaying residue
LEAST_TREND         = 0.95     # late half's swing over the early half's; a decaying kick reads lower


def _finite(*values):
    for value in values:
        if value is None or not np.isfinite(value):
            raise MeasureError(f"figure {value!r} is not a finite number")


def divides(fin, fout, swing, fclk2=None, trend=None, least_swing=LEAST_SWING,
            tolerance=FREQUENCY_TOLERANCE, least_trend=LEAST_TREND):
    """True when the output runs at FIN/2 and swings at least LEAST_SWING (V peak
    differential), where FCLK2 is given the CML divider after it runs at FIN/4, and
    where TREND is given the swing holds or grows over the window."""
    _finite(fin, fout, swing, *(() if fclk2 is None else (fclk2,)), *(() if trend is None else (trend,)))
    if fin <= 0 or fout < 0 or swing < 0 or (fclk2 is not None and fclk2 < 0):
        raise MeasureError(f"negative or zero figure (fin {fin}, fout {fout}, swing {swing}, clk2 {fclk2})")
    if abs(fout - fin / 2) > tolerance * fin / 2:
        return False
    if swing < least_swing:
        return False
    if fclk2 is not None and abs(fclk2 - fin / 4) > tolerance * fin / 4:
        return False
    if trend is not None and trend < least_trend:
        return False
    return True


# ------------------------------------------------------------------------------
# Waveform figures
# ------------------------------------------------------------------------------

def edge_frequency(time, value, level):
    """Mean frequency from rising crossings of LEVEL, zero when there are fewer than three."""
    edges = crossings(time, value, level, "rise")
    if edges.size < 3:
        return 0.0
    return (edges.size - 1) / (edges[-1] - edges[0])


def window(waves, start, stop):
    """The samples of every wave between START and STOP, with at least ten of them."""
    time = np.asarray(waves["time"], dtype=float)
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 10:
        raise MeasureError(f"fewer than ten samples between {start:g} s and {stop:g} s")
    return {key: np.asarray(value, dtype=float)[keep] for key, value in waves.items()}


def output_figures(waves, clk2_level):
    """Output frequency, differential swing (V peak) and clk2 frequency of one window."""
    time = waves["time"]
    differential = waves["outp"] - waves["outn"]
    fout = edge_frequency(time, differential, 0.0)
    swing = 0.5 * (np.max(differential) - np.min(differential))
    fclk2 = edge_frequency(time, waves["clk2"], clk2_level)
    return fout, swing, fclk2


def swing_trend(waves):
    """Differential swing of the later half of the window over that of the earlier half."""
    time = waves["time"]
    middle = 0.5 * (time[0] + time[-1])
    early = window(waves, time[0], middle)
    late = window(waves, middle, time[-1])
    early_swing = np.ptp(early["outp"] - early["outn"])
    if early_swing <= 0:
        raise MeasureError("the output does not move in the early half of the window")
    return float(np.ptp(late["outp"] - late["outn"]) / early_swing)


def least_drain_source(waves, devices):
    """Least drain-source voltage over DEVICES, a list of (drain, source) wave
    names where a source of "0" is ground."""
    if not devices:
        raise MeasureError("no device to check")
    least = np.inf
    for drain, source in devices:
        across = waves[drain] - (0.0 if source == "0" else waves[source])
        if not np.all(np.isfinite(across)):
            raise MeasureError(f"{drain} holds a value that is not finite")
        least = min(least, float(np.min(across)))
    return least


# ------------------------------------------------------------------------------
# Tail devices
# ------------------------------------------------------------------------------

MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$", re.I)


def tail_nodes(netlist_text, cell="miller", ground="vss"):
    """Tail nodes of CELL in a netlist: the far channel end of every MOS with one
    channel end at GROUND, where that node is a channel end of two or more
    devices that do not touch GROUND. Drain and source may come in either order
    and fingers as separate devices (same channel ends and gate, counted once),
    as an extracted netlist gives them."""
    found = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", netlist_text, re.S | re.M | re.I)
    if not found:
        raise MeasureError(f"{cell} is not in the netlist")
    channels = []
    for line in found.group(0).splitlines()[1:-1]:
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*") or not any(MOS.match(word) for word in words):
            continue
        if len(words) < 6 or not MOS.match(words[5]):
            raise MeasureError(f"unreadable device line in {cell}: {line.strip()}")
        channels.append((words[1], words[3], words[2]))
    touching = {}
    for ends, _ in {(frozenset(c[:2]), c[2]) for c in channels}:         # fingers count once
        if ground not in ends:
            for node in ends:
                touching[node] = touching.get(node, 0) + 1
    tails = sorted({a if b == ground else b for a, b, _ in channels
                    if ground in (a, b) and a != b and touching.get(a if b == ground else b, 0) >= 2})
    if not tails:
        raise MeasureError(f"{cell} has no tail device")
    return tails


# ------------------------------------------------------------------------------
# Edge search
# ------------------------------------------------------------------------------

def first_dividing(judge, trials):
    """The first of TRIALS at which JUDGE holds, or None."""
    for fin in trials:
        if judge(fin):
            return fin
    return None


def band_edge(judge, inside, bound, resolution):
    """Bisects from INSIDE, which divides, towards BOUND, and returns the frequency
    nearest BOUND known to divide, within RESOLUTION. BOUND is judged only when the
    search reaches it."""
    if resolution <= 0:
        raise ValueError("resolution must be positive")
    good, bad = float(inside), float(bound)
    while abs(bad - good) > resolution:
        middle = 0.5 * (good + bad)
        if judge(middle):
            good = middle
        else:
            bad = middle
    if bad == float(bound) and abs(bad - good) <= resolution and judge(bad):
        good = bad
    return good
