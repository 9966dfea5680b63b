#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pushing.py: oscillator frequency per volt of supply
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

# Runs of the drift bench in this folder
from drift import Bench                                     # noqa: E402
from paprika import spice, tankload                         # noqa: E402
from paprika.pushing import BANDS, SUPPLIES, slopes, worst  # noqa: E402

VCTRL = 0.575


def main():
    # The divider only loads the tank here, so a drawn divider is simulated as
    # its schematic with the extracted wire capacitance.
    corner = tankload.load_only(spice.Corner())

    # Both bands in one ngspice process for each supply. The runs last 2.5 ns
    # and are read from 1 ns, as in the vco and drift benches. Runs of 16 ns
    # read from 12 ns gave 859.6 MHz/V and 1145.8 MHz/V at tt in bands 0 and 7,
    # against 878.6 MHz/V and 1169.8 MHz/V from these.
    bench = Bench(corner, prefix="pushing")
    try:
        table = {band: {} for band in BANDS}
        for vdd in SUPPLIES:
            for band in BANDS:
                table[band][vdd] = bench.frequency(band, corner.temp, vdd, VCTRL)
    finally:
        bench.close()

    # Figures
    changes = slopes(table)
    band, change = worst(changes)
    spice.report("mhz_per_v", abs(change) / 1e6, "{:.1f}")
    for each in BANDS:
        spice.report(f"band{each}_mhz_per_v", changes[each] / 1e6, "{:.1f}")
    spice.report("worst_band", band, "{:d}")
    for each in BANDS:
        for vdd in SUPPLIES:
            spice.report(f"band{each}_{round(vdd * 100)}_ghz", table[each][vdd] / 1e9, "{:.5f}")


if __name__ == "__main__":
    main()
