#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# phasenoise.py: free-running oscillator phase noise at the lock point
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from paprika import blocks, spice                 # noqa: E402
from paprika.phasenoise import KICK_CHARGE, oscillator_noise, tail_push    # noqa: E402

OFFSETS = np.array([1e4, 1e5, 1e6, 1e7, 1e8])
NAMES   = ("10k", "100k", "1m", "10m", "100m")


def main():
    corner = spice.Corner()
    found = blocks.measure(corner, ("lock",))

    # KICK_SCALE (default 1) scales the kicks for a linearity check
    scale = float(os.environ.get("KICK_SCALE", "1"))

    result = oscillator_noise(corner, found["band"], found["lock"]["v0"], OFFSETS, charge=scale * KICK_CHARGE)

    spice.report("band", found["band"], "{:d}")
    spice.report("vctrl_v", found["lock"]["v0"])
    spice.report("frequency_ghz", result["frequency"] / 1e9)
    for name, total, white, baseband in zip(NAMES, result["ssb_dbc"], result["white_dbc"], result["baseband_dbc"]):
        spice.report(f"l_{name}_dbc", total, "{:.2f}")
        spice.report(f"white_{name}_dbc", white, "{:.2f}")
        spice.report(f"baseband_{name}_dbc", baseband, "{:.2f}")
    spice.report("isf_rms", result["isf_rms"], "{:.4f}")
    spice.report("isf_dc", result["isf_dc"], "{:.4f}")
    for node, figures in result["isf_nodes"].items():
        spice.report(f"isf_rms_{node}", figures["rms"], "{:.4f}")
        spice.report(f"isf_dc_{node}", figures["dc"], "{:.4f}")
    spice.report("kicks", result["kicks"], "{:d}")
    spice.report("kick_share_pct", 100 * result["kick_share"], "{:.3f}")
    spice.report("charge_swing_fc", result["charge_swing"] * 1e15, "{:.1f}")
    spice.report("cpu_s", result["cpu"], "{:.1f}")

    # PUSH_CHECK=1 adds the tail pushing check
    if os.environ.get("PUSH_CHECK") == "1":
        measured, predicted = tail_push(corner, found["band"], found["lock"]["v0"], result)
        spice.report("push_measured_mhz", measured / 1e6, "{:.3f}")
        spice.report("push_predicted_mhz", predicted / 1e6, "{:.3f}")
    for device, share in result["baseband_leading"]:
        print(f"# baseband at 1 MHz {device} {100 * share:.1f} %")
    for node, table in result["isf"].items():
        for phase, value in zip(table["phase"], table["sensitivity"]):
            print(f"# isf {node} {phase:.4f} rad {value:.5e} rad/C")


if __name__ == "__main__":
    main()
