#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# circuitnoise.py: pump, filter and edge noise figures at one corner
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from paprika import blocks, circuitnoise, spice             # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

FREQUENCIES = np.logspace(4, 8, 41)
AT          = (1e4, 1e6)


def cpu_seconds():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def main():
    corner = spice.Corner()

    # Lock point, as the model bench finds it
    params = blocks.measure(corner, ("lock",))
    vlock = params["lock"]["v0"]
    spice.report("vlock_v", vlock)

    # Pump and filter
    started = cpu_seconds()
    pump = circuitnoise.pump_noise(corner, vlock, FREQUENCIES)
    loop_filter = circuitnoise.filter_noise(corner, FREQUENCIES)
    for frequency in AT:
        k = int(np.argmin(np.abs(FREQUENCIES - frequency)))
        label = f"{frequency / 1e3:g}k" if frequency < 1e6 else f"{frequency / 1e6:g}m"
        spice.report(f"pump_on_a2hz_{label}", pump["on"][k], "{:.4e}")
        spice.report(f"pump_off_a2hz_{label}", pump["off"][k], "{:.4e}")
        spice.report(f"pump_a2hz_{label}", pump["psd"][k], "{:.4e}")
        spice.report(f"filter_v2hz_{label}", loop_filter["psd"][k], "{:.4e}")
    spice.report("pump_duty", pump["duty"], "{:.5f}")
    spice.report("filter_r_kohm", loop_filter["r"] / 1e3)
    spice.report("pump_filter_cpu_s", cpu_seconds() - started, "{:.1f}")

    # Edges, stage by stage and per block
    started = cpu_seconds()
    stages = circuitnoise.stage_jitter(corner)
    for block, found in stages.items():
        for stage, figures in found:
            spice.report(f"{block}_{stage}_sigma_v_mv", figures["sigma_v"] * 1e3, "{:.4f}")
            spice.report(f"{block}_{stage}_slow_share", figures["slow_share"], "{:.3f}")
            spice.report(f"{block}_{stage}_slew_v_per_ns", figures["slew"] * 1e-9, "{:.3f}")
            spice.report(f"{block}_{stage}_sigma_t_fs", figures["sigma_t"] * 1e15, "{:.2f}")
    for block, sigma in circuitnoise.block_jitter(stages).items():
        spice.report(f"{block}_sigma_t_fs", sigma * 1e15, "{:.2f}")

    # The same without the noise below 100 MHz, which sees each held stage's full gain
    fast = {block: [(stage, {"sigma_t": figures["sigma_t"] * np.sqrt(1 - figures["slow_share"])})
                    for stage, figures in found] for block, found in stages.items()}
    for block, sigma in circuitnoise.block_jitter(fast).items():
        spice.report(f"{block}_fast_sigma_t_fs", sigma * 1e15, "{:.2f}")
    spice.report("edge_cpu_s", cpu_seconds() - started, "{:.1f}")


if __name__ == "__main__":
    main()
