#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# vco.py: oscillator bands, gain, swing and power at one corner
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from paprika import oscillator, spice, tankload  # noqa: E402

# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------

BANDS   = range(8)
WINDOW  = (0.35, 0.80)
VMID    = 0.575
SPAN    = 0.2
TARGET  = 8.0e9
POINTS  = [WINDOW[0], VMID - SPAN, VMID, VMID + SPAN, WINDOW[1]]
GAIN    = [1, 2, 3]

# Forty points a corner, five to a run of one band. The tank's frequency is
# steady within 1 ns of the kick, and 12 cycles are measured. Against the
# 1.5 ns to 4.0 ns reading of the same runs this reads 0.2 MHz to 1.6 MHz
# apart, the same sign at every point of a corner.
SETTLE_NS  = 1.0
MEASURE_NS = 1.5

# Once the tank swings, the varactor's gate line takes up the change of the
# tank's common mode and of the varactor's mean charge through its feeds, with
# a time constant near 30 ns, and the frequency falls about 11 MHz meanwhile.
# The short readings above stand for the bands' shape. The top of the range is
# read apart, 80 ns after the kick.
TOP_SETTLE_NS = 80.0


def main():
    # The divider only loads the tank here, so a drawn divider is simulated as
    # its schematic with the extracted wire capacitance.
    corner = tankload.load_only(spice.Corner())
    start = SETTLE_NS * 1e-9
    freqs = {}
    swings = []
    buffer_swings = []
    supply = {}
    has_buffer = "outbuf" in oscillator.blocks_of(corner.netlist.read_text(errors="replace"))

    # Runs
    for band in BANDS:
        row = []
        runs = oscillator.runs(corner, band, POINTS, f"b{band}", stop_ns=SETTLE_NS + MEASURE_NS)
        for vctrl, waves in zip(POINTS, runs):
            row.append(oscillator.settled_frequency(waves, start))
            swings.append(oscillator.amplitude(waves, start))
            settled = waves["time"] >= start
            if has_buffer:
                output = (waves["bufp"] - waves["bufn"])[settled]
                buffer_swings.append(output.max() - output.min())
            if vctrl == VMID:
                supply[band] = float(np.mean(np.abs(waves["i(vosc)"][settled])))
        freqs[band] = np.array(row)

    # Settled top
    top = oscillator.run(corner, BANDS[-1], WINDOW[1], "top", stop_ns=TOP_SETTLE_NS + MEASURE_NS)
    settled_top = oscillator.settled_frequency(top, TOP_SETTLE_NS * 1e-9)

    # Band figures
    ranges = [(freqs[band][0], freqs[band][-1]) for band in BANDS]
    spreads = [oscillator.gain_spread([POINTS[k] for k in GAIN], freqs[band][GAIN]) for band in BANDS]
    nearest = min(BANDS, key=lambda band: abs(freqs[band][2] - TARGET))
    window_gain = (freqs[nearest][GAIN[-1]] - freqs[nearest][GAIN[0]]) / (POINTS[GAIN[-1]] - POINTS[GAIN[0]])

    spice.report("f_low_ghz", ranges[0][0] / 1e9)
    spice.report("f_high_ghz", settled_top / 1e9)
    spice.report("top_settling_mhz", (ranges[-1][1] - settled_top) / 1e6)
    spice.report("overlap_min", oscillator.band_overlap(ranges))
    spice.report("gain_spread_pct", max(spreads))
    spice.report("kvco_mhz_per_v", window_gain / 1e6)
    spice.report("kvco_band", nearest)
    spice.report("amplitude_v", min(swings))
    spice.report("power_mw", 1e3 * corner.vdd * supply[nearest])
    if buffer_swings:
        spice.report("outbuf_swing_vppd", min(buffer_swings))
    for band in BANDS:
        spice.report(f"band{band}_low_ghz", ranges[band][0] / 1e9)
        spice.report(f"band{band}_high_ghz", ranges[band][1] / 1e9)
        spice.report(f"band{band}_spread_pct", spreads[band])


if __name__ == "__main__":
    main()
