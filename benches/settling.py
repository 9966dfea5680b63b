#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# settling.py: divided clock from enable to a tenth of a count
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import startup                                              # noqa: E402
from paprika import spice                                   # noqa: E402
from paprika.measure import MeasureError, crossings         # noqa: E402
from paprika.startup import smooth_sources, window_means, window_settle  # noqa: E402

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------

# The start-up bench's own step. An 8 ps step stopped at 57 ns at ff with a
# time step too small on vmid.
STEP        = startup.STEP
FIRST_STOP  = 1e-6
RUNS        = 2                                             # each twice as long as the last
PER_WINDOW  = 8                                             # fb periods in a window of 256 counts
TOLERANCE   = 0.1 / 256
MINUTES     = 150
MARKS       = (100e-9, 200e-9, 500e-9, 1e-6, 2e-6)


def run(corner, seed, stop, name):
    text = smooth_sources(startup.deck(corner.vdd, seed, stop=stop, step=STEP, name=name))
    spice.run(corner, name, text, minutes=MINUTES)
    wave = spice.read_wrdata(corner.folder / f"{name}.txt", ["en", "fb", "line", "iref", "tank"])
    time = wave["time"]

    enable = crossings(time, wave["en"], corner.vdd / 2, "rise")
    if enable.size != 1:
        raise spice.SimulationError(f"en rises {enable.size} times")
    return float(enable[0]), crossings(time, wave["fb"], corner.vdd / 2, "rise")


def main():
    corner = spice.Corner()
    seed = startup.NOISE_SEED if corner.seed is None else corner.seed

    # Longer runs until the period settles
    stop = FIRST_STOP
    for attempt in range(RUNS):
        start, edges = run(corner, seed, stop, f"settling_{attempt}")
        try:
            settle, period, windows = window_settle(edges, start, PER_WINDOW, TOLERANCE)
            break
        except MeasureError as error:
            if attempt == RUNS - 1:
                raise
            print(f"# {stop * 1e6:g} us run: {error}", file=sys.stderr, flush=True)
            stop *= 2

    # Window means against the final period
    bounds, means = window_means(edges, start, PER_WINDOW)
    for mark in MARKS:
        index = np.searchsorted(bounds[:-1], start + mark)
        if index < means.size:
            print(f"# window at {mark * 1e9:g} ns: {1e6 * (means[index] / period - 1):+.0f} ppm",
                  file=sys.stderr, flush=True)

    spice.report("settle_us", settle * 1e6, "{:.3f}")
    spice.report("period_ns", period * 1e9, "{:.5f}")
    spice.report("windows", windows, "{:d}")
    spice.report("run_us", stop * 1e6, "{:.1f}")


if __name__ == "__main__":
    main()
