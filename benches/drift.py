#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# drift.py: control voltage holding 8.0 GHz over temperature and supply
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from paprika import oscillator, spice                       # noqa: E402
from paprika.drift import (TARGET_HZ, OutOfReach, extremes, nearest_band, per_degree,  # noqa: E402
                           predict, secant, vmid, worst_signed)

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------

COLD       = -40.0
HOT        = 125.0
SUPPLIES   = (1.14, 1.26)
START_NS   = 1.5                                            # runs as short as the vco bench's
STOP_NS    = 4.0
TOLERANCE  = 2e6
LOWEST     = 0.1
HIGHEST    = 1.1
PLAN_GAIN  = 670e6                                          # first secant step only
PLAN_STEP  = 130e6                                          # first jump of the search only
SUPPLY_VV  = 1.3                                            # first start of a supply case only

PROBES = oscillator.PROBES + ["vdd"]


class Bench:
    """Oscillator runs at any band, temperature, supply and control voltage,
    each run once."""

    def __init__(self, corner):
        self.corner = corner
        self.blocks = oscillator.blocks_of(corner.netlist.read_text(errors="replace"))
        self.runs = {}

    def body(self, band, temp, vdd, vctrl, name, stop_ns):
        text = oscillator.deck(band, vctrl, stop_ns=stop_ns, name=name, blocks=self.blocks)
        text, writes = re.subn(r"^(wrdata .*)$", r"\1 v(vdd)", text, flags=re.M)
        if writes != 1:
            raise spice.SimulationError("oscillator deck has no single wrdata line to extend")
        return f"{text}\n\n* Temperature and supply of the case\n.temp {temp:g}\n.param vdd={vdd:g}\n"

    def waves(self, band, temp, vdd, vctrl, name, stop_ns):
        log = spice.run(self.corner, name, self.body(band, temp, vdd, vctrl, name, stop_ns))
        applied = re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", log)
        if not applied or any(abs(float(value) - temp) > 1e-6 for value in applied):
            raise spice.SimulationError(f"{name}: ran at {applied} C, not {temp:g} C")
        waves = spice.read_wrdata(self.corner.folder / f"{name}.txt", PROBES)
        if np.max(np.abs(waves["vdd"] - vdd)) > 1e-6:
            raise spice.SimulationError(f"{name}: supply is not {vdd:g} V")
        return waves

    def frequency(self, band, temp, vdd, vctrl):
        vctrl = round(float(vctrl), 4)
        key = (band, temp, vdd, vctrl)
        if key not in self.runs:
            name = f"drift_{len(self.runs):02d}"
            waves = self.waves(band, temp, vdd, vctrl, name, STOP_NS)
            self.runs[key] = oscillator.settled_frequency(waves, START_NS * 1e-9)
            print(f"# {name} band {band} {temp:g} C {vdd:g} V {vctrl:.4f} V "
                  f"{self.runs[key] / 1e9:.5f} GHz", file=sys.stderr, flush=True)
        return self.runs[key]


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def main():
    corner = spice.Corner()
    bench = Bench(corner)
    nominal = corner.vdd
    middle = vmid(nominal)
    supplies = sorted({nominal, *SUPPLIES})
    temps = (COLD, HOT)

    # Band search at each end
    cold_band, cold_seen = nearest_band(lambda b: bench.frequency(b, COLD, nominal, middle), 4, PLAN_STEP)
    seen = sorted(cold_seen)
    step = ((cold_seen[seen[-1]] - cold_seen[seen[0]]) / (seen[-1] - seen[0])) if len(seen) > 1 else PLAN_STEP
    hot_band, _ = nearest_band(lambda b: bench.frequency(b, HOT, nominal, middle), cold_band, step)
    calibrations = {COLD: cold_band, HOT: hot_band}

    # Every band at every temperature and supply
    solved, slopes, drifts, unheld, bounds = {}, {}, {}, {}, {}
    for home, band in calibrations.items():
        away = HOT if home == COLD else COLD
        order = [(home, nominal), (away, nominal)]
        order += [(t, v) for t in (home, away) for v in supplies if v != nominal]
        for temp, vdd in order:
            if (band, temp, vdd) in solved or (band, temp, vdd) in unheld:
                continue
            start = middle if vdd == nominal else predict(solved, (band, temp, vdd))
            if start is None and (band, temp, nominal) in solved:
                start = solved[(band, temp, nominal)] + SUPPLY_VV * (vdd - nominal)
            if start is None:
                start = middle
            start = min(max(start, LOWEST), HIGHEST)
            slope = slopes.get((band, temp), slopes.get(band, PLAN_GAIN))
            try:
                volts, _, slope = secant(lambda x: bench.frequency(band, temp, vdd, x), start, slope,
                                         TARGET_HZ, TOLERANCE, LOWEST, HIGHEST)
            except OutOfReach as limit:
                bounds[(band, temp, vdd)] = limit.bound
                unheld[(band, temp, vdd)] = limit.frequency - TARGET_HZ
                print(f"# band {band} {temp:g} C {vdd:g} V cannot hold {TARGET_HZ / 1e9:g} GHz, "
                      f"{limit.frequency / 1e9:.5f} GHz at {limit.bound:g} V", file=sys.stderr, flush=True)
                continue
            if slope <= 0:
                raise spice.SimulationError(f"band {band} at {temp:g} C, {vdd:g} V: gain {slope:g} Hz/V")
            solved[(band, temp, vdd)] = volts
            slopes[(band, temp)] = slopes[band] = slope
            print(f"# band {band} {temp:g} C {vdd:g} V holds {TARGET_HZ / 1e9:g} GHz at {volts:.4f} V",
                  file=sys.stderr, flush=True)
        drifts[band] = per_degree(bench.frequency(band, COLD, nominal, middle),
                                  bench.frequency(band, HOT, nominal, middle), COLD, HOT)

    # Cases reached from each calibration
    cases = {}
    for home, band in calibrations.items():
        for temp in temps:
            for vdd in supplies:
                key = (band, temp, vdd)
                cases[key] = solved[key] if key in solved else bounds[key]
    (low_case, low), (high_case, high) = extremes(cases)
    _, drift = worst_signed({band: value for band, value in drifts.items()})

    print(f"# lowest {low_case}, highest {high_case}", file=sys.stderr)
    spice.report("vctrl_min_v", low, "{:.4f}")
    spice.report("vctrl_max_v", high, "{:.4f}")
    spice.report("mhz_per_c", drift / 1e6, "{:.4f}")
    spice.report("cal_cold_v", cases[(cold_band, COLD, nominal)], "{:.4f}")
    spice.report("cal_hot_v", cases[(hot_band, HOT, nominal)], "{:.4f}")
    spice.report("cal_cold_band", cold_band, "{:d}")
    spice.report("cal_hot_band", hot_band, "{:d}")
    spice.report("unheld_cases", len(unheld), "{:d}")
    if unheld:
        _, miss = worst_signed(unheld)
        spice.report("unheld_mhz", miss / 1e6, "{:.3f}")
    spice.report("runs", len(bench.runs), "{:d}")


if __name__ == "__main__":
    main()
