#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_probe.py: every block figure the loop model takes
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from paprika import blocks, loopeq, spice     # noqa: E402


def main():
    corner = spice.Corner()
    parts = tuple(os.environ.get("BLOCKS_PARTS", ",".join(blocks.PARTS)).split(","))
    found = blocks.measure(corner, parts)

    # Block values
    spice.report("vmid_v", found["vmid"])
    for band, curve in found.get("bands", {}).items():
        for index, (vctrl, frequency) in enumerate(zip(curve["v"], curve["f"])):
            spice.report(f"band{band}_{index}_v", vctrl)
            spice.report(f"band{band}_{index}_ghz", frequency / 1e9)
    if "lock" in found:
        lock = found["lock"]
        spice.report("band", found["band"])
        spice.report("lock_v0_v", lock["v0"])
        spice.report("lock_f0_ghz", lock["f0"] / 1e9)
        spice.report("kvco_mhz_per_v", lock["k1"] / 1e6)
        spice.report("k2_mhz_per_v2", lock["k2"] / 1e6)
        spice.report("k3_mhz_per_v3", lock["k3"] / 1e6)
        spice.report("fit_residual_ppm", 1e6 * lock["residual"])
    for key, name, scale in (("icp_up", "icp_up_ua", 1e6), ("icp_dn", "icp_dn_ua", 1e6),
                             ("r", "r_kohm", 1e-3), ("c1", "c1_pf", 1e12), ("c2", "c2_pf", 1e12),
                             ("miller_low", "miller_low_ghz", 1e-9), ("miller_high", "miller_high_ghz", 1e-9),
                             ("miller_low_gap", "miller_low_gap_ghz", 1e-9),
                             ("miller_high_gap", "miller_high_gap_ghz", 1e-9),
                             ("oscillator_top", "oscillator_top_ghz", 1e-9),
                             ("startup", "startup_ns", 1e9), ("startup_period", "startup_period_ns", 1e9)):
        if key in found:
            spice.report(name, found[key] * scale)

    # Loop figures
    if {"lock", "pump", "filter"} <= set(parts):
        loop = loopeq.figures(found)
        spice.report("bandwidth_mhz", loop["bandwidth"] / 1e6)
        spice.report("crossover_mhz", loop["crossover"] / 1e6)
        spice.report("phase_margin_deg", loop["phase_margin"])
        spice.report("peaking_db", loop["peaking"])

    # CPU of each part
    for name, seconds in found["cpu"].items():
        spice.report(f"cpu_{name}_s", seconds, "{:.1f}")
    spice.report("cpu_s", sum(found["cpu"].values()), "{:.1f}")


if __name__ == "__main__":
    main()
