#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plots.py: datasheet plots from a signoff run
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt                                   # noqa: E402
import numpy as np                                                # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from paprika import oscillator, spice                             # noqa: E402
from paprika.loop import phase_errors                             # noqa: E402
from paprika.measure import crossings                             # noqa: E402

POINTS  = [0.35, 0.375, 0.575, 0.775, 0.80]
SETTLE  = 1.5e-9
CORNERS = ("tt", "ss", "ff")


def tuning(run, out):
    figure, axes = plt.subplots(1, 3, figsize=(9, 3.2), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        folder = run / "vco" / corner
        for band in range(8):
            freqs = []
            for index in range(len(POINTS)):
                waves = spice.read_wrdata(folder / f"vco_b{band}_{index}.txt", oscillator.PROBES)
                freqs.append(oscillator.settled_frequency(waves, SETTLE) / 1e9)
            axis.plot(POINTS, freqs, marker=".", label=f"band {band}")
        axis.axhspan(7.8, 8.2, color="0.9")
        axis.set_title(corner)
        axis.set_xlabel("vctrl (V)")
    axes[0].set_ylabel("frequency (GHz)")
    axes[-1].legend(fontsize=6, loc="lower right")
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def lock(run, out, corner="tt"):
    names = ["ref", "fb", "vctrl"]
    waves = spice.read_wrdata(run / "loop" / corner / "settle.txt", names)
    vdd = 0.5 * (waves["ref"].max() + waves["ref"].min())
    ref = crossings(waves["time"], waves["ref"], vdd, "rise")
    fb = crossings(waves["time"], waves["fb"], vdd, "rise")
    times, errors = phase_errors(ref, fb, 4e-9)
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    top.plot(times * 1e6, errors * 1e12)
    top.set_ylabel("phase error (ps)")
    bottom.plot(waves["time"] * 1e6, waves["vctrl"])
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time (µs)")
    top.set_title(f"settling run at {corner}, 1 ns preset error, 200 ps step at 3.5 µs")
    figure.tight_layout()
    figure.savefig(out, dpi=80)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="spec folder of a signoff run, e.g. build/signoff/paprika/spec")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args()
    tuning(args.run, args.out / "tuning.png")
    lock(args.run, args.out / "lock_tt.png")


if __name__ == "__main__":
    main()
