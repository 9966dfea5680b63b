#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# vco_settling.py: top of the range run long, against the vco bench
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import vco                                                  # noqa: E402
from paprika import oscillator, spice, tankload             # noqa: E402

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------

STOP_NS      = 300.0
FINE_STEP_PS = 1.0
FINE_RELTOL  = 1e-4
MINUTES      = 120
PROBES       = oscillator.PROBES + ["ibias_vco", "xbias.vdiode", "xvco.vgb"]

READ_NS   = (vco.TOP_SETTLE_NS, vco.TOP_SETTLE_NS + vco.MEASURE_NS)
WINDOWS   = [(vco.SETTLE_NS, vco.SETTLE_NS + vco.MEASURE_NS), READ_NS, (150.0, 152.5), (STOP_NS - 2.5, STOP_NS)]


def window_means(waves, start_ns, stop_ns):
    """Frequency and the mean of each bias line over one window."""
    frequency = oscillator.settled_frequency(waves, start_ns * 1e-9, stop_ns * 1e-9)
    inside = (waves["time"] >= start_ns * 1e-9) & (waves["time"] <= stop_ns * 1e-9)
    lines = {probe: float(np.mean(waves[probe][inside])) for probe in PROBES[len(oscillator.PROBES):]}
    return frequency, lines


def main():
    corner = tankload.load_only(spice.Corner())
    band, vctrl = vco.BANDS[-1], vco.WINDOW[1]
    present = oscillator.blocks_of(corner.netlist.read_text(errors="replace"))

    # The bench's own deck, then a 1 ps step with a tighter tolerance
    plans = {"coarse": {}, "fine": {"step_ps": FINE_STEP_PS, "reltol": FINE_RELTOL}}
    started = {}
    for tag, options in plans.items():
        name = f"vco_long_{tag}"
        body = oscillator.deck(band, vctrl, stop_ns=STOP_NS, name=name, blocks=present, probes=PROBES, **options)
        started[tag] = spice.start(corner, name, body, minutes=MINUTES)
    waves = {}
    for tag, run in started.items():
        run.wait()
        waves[tag] = spice.read_wrdata(corner.folder / f"{run.name}.txt", PROBES)

    # Windows
    read = {}
    for tag in plans:
        for start, stop in WINDOWS:
            frequency, lines = window_means(waves[tag], start, stop)
            read[(tag, start)] = frequency
            print(f"# {tag} {start:6.1f} ns to {stop:6.1f} ns  {frequency / 1e9:.5f} GHz  "
                  + "  ".join(f"{probe} {value:.5f} V" for probe, value in lines.items()),
                  file=sys.stderr, flush=True)

    last = WINDOWS[-1][0]
    spice.report("bench_ghz", read[("coarse", READ_NS[0])] / 1e9)
    spice.report("settled_ghz", read[("coarse", last)] / 1e9)
    spice.report("agreement_mhz", (read[("coarse", READ_NS[0])] - read[("coarse", last)]) / 1e6)
    spice.report("short_reading_mhz", (read[("coarse", WINDOWS[0][0])] - read[("coarse", last)]) / 1e6)
    spice.report("fine_settled_ghz", read[("fine", last)] / 1e9)
    spice.report("fine_drift_mhz", (read[("fine", last)] - read[("fine", WINDOWS[2][0])]) / 1e6)
    spice.report("step_bias_mhz", (read[("fine", last)] - read[("coarse", last)]) / 1e6)


if __name__ == "__main__":
    main()
