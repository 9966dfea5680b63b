#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# drift.py: control voltage holding 8.0 GHz over temperature and supply
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from paprika import oscillator, spice, tankload             # noqa: E402
from paprika.session import Session                         # noqa: E402
from paprika.drift import (BANDS, TARGET_HZ, OutOfReach, band_step, extremes, near_extreme,  # noqa: E402
                           nearest_band, per_degree, predict, residual, secant, vmid, worst_signed)

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------

COLD       = -40.0
HOT        = 125.0
SUPPLIES   = (1.14, 1.26)
START_NS   = 1.0                                            # runs as short as the vco bench's
STOP_NS    = 2.5
TOLERANCE  = 2e6
LOWEST     = 0.1
HIGHEST    = 1.1
PLAN_GAIN  = 670e6                                          # first secant step only
PLAN_STEP  = 130e6                                          # first jump of the search only
SUPPLY_VV  = 1.3                                            # first start of a supply case only
NEAR_V     = 0.01                                           # cases solved exactly for each extreme

PROBES = oscillator.PROBES + ["vdd", "band0", "band1", "band2"]


class Bench:
    """Oscillator runs at any band, temperature, supply and control voltage,
    each run once. The runs at one temperature and supply share one ngspice
    process, which loads the kit once and keeps its own .temp and .param vdd.
    PREFIX names the runs' files."""

    def __init__(self, corner, prefix="drift"):
        self.corner = corner
        self.prefix = prefix
        self.blocks = oscillator.blocks_of(corner.netlist.read_text(errors="replace"))
        self.tran = session_deck(self.blocks, 0.0, corner.vdd, STOP_NS)[1]
        self.sessions = {}
        self.runs = {}

    def close(self):
        for session in self.sessions.values():
            session.close()

    def session(self, temp, vdd):
        if (temp, vdd) not in self.sessions:
            name = f"{self.prefix}_env{len(self.sessions)}"
            text, _ = session_deck(self.blocks, temp, vdd, STOP_NS)
            self.sessions[(temp, vdd)] = Session(self.corner.folder, name, spice.deck(self.corner, name, text))
        return self.sessions[(temp, vdd)]

    def waves(self, band, temp, vdd, vctrl, name):
        levels = [vdd * ((band >> bit) & 1) for bit in range(3)]
        write = f"wrdata {name}.txt " + " ".join(probe if probe.startswith("i(") else f"v({probe})"
                                                 for probe in PROBES)
        session = self.session(temp, vdd)
        log = session.command([*(f"alter vband{bit} dc={level:g}" for bit, level in enumerate(levels)),
                               f"alter vctrl dc={float(vctrl):.6g}", self.tran, write, "destroy all"])

        # Each run must show the case's temperature, supply and band
        applied = re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", log)
        if len(applied) != 1 or abs(float(applied[0]) - temp) > 1e-6:
            raise spice.SimulationError(f"{name}: ran at {applied} C, not {temp:g} C")
        waves = spice.read_wrdata(self.corner.folder / f"{name}.txt", PROBES)
        if np.max(np.abs(waves["vdd"] - vdd)) > 1e-6:
            raise spice.SimulationError(f"{name}: supply is not {vdd:g} V")
        for bit, level in enumerate(levels):
            if np.max(np.abs(waves[f"band{bit}"] - level)) > 1e-6:
                raise spice.SimulationError(f"{name}: band{bit} is not at {level:g} V for band {band}")
        return waves

    def frequency(self, band, temp, vdd, vctrl):
        vctrl = round(float(vctrl), 4)
        key = (band, temp, vdd, vctrl)
        if key not in self.runs:
            name = f"{self.prefix}_{len(self.runs):02d}"
            waves = self.waves(band, temp, vdd, vctrl, name)
            self.runs[key] = oscillator.settled_frequency(waves, START_NS * 1e-9)
            print(f"# {name} band {band} {temp:g} C {vdd:g} V {vctrl:.4f} V "
                  f"{self.runs[key] / 1e9:.5f} GHz", file=sys.stderr, flush=True)
        return self.runs[key]


def session_deck(blocks, temp, vdd, stop_ns):
    """Oscillator deck at TEMP and VDD without its control lines, which the
    runs send one by one, and the deck's own tran line."""
    lines = oscillator.deck(0, 0.0, stop_ns=stop_ns, name="drift", blocks=blocks).split("\n")
    control = [index for index, line in enumerate(lines) if line in (".control", ".endc")]
    tran = [line for line in lines if line.startswith("tran ")]
    method = [index for index, line in enumerate(lines) if line == ".option method=trap"]
    bands = [line for line in lines if re.match(r"vband[0-2] band[0-2] 0 ", line)]
    if len(control) != 2 or len(tran) != 1 or len(method) != 1 or len(bands) != 3:
        raise spice.SimulationError("the oscillator deck has changed its sources or control lines")
    lines[method[0]] = ".option method=trap klu"
    del lines[control[0]:control[1] + 1]
    text = "\n".join(lines)
    return f"{text}\n\n* Temperature and supply of the session\n.temp {temp:g}\n.param vdd={vdd:g}\n", tran[0]


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def search(bench, temp, vdd, start, step):
    """Band the search picks at TEMP and VDD, its frequency at vmid and the
    larger step to its neighbours, both of which are measured."""
    def measure(band):
        return bench.frequency(band, temp, vdd, vmid(vdd))

    band, seen = nearest_band(measure, start, step)
    for near in (band - 1, band + 1):
        if near in BANDS and near not in seen:
            seen[near] = measure(near)
    return band, seen[band], band_step(seen, band)


def solve(bench, key, target, start, slope, outcome):
    """Control voltage holding TARGET for KEY (band, temperature, supply).
    A target beyond the search range records the bound in OUTCOME."""
    band, temp, vdd = key
    start = min(max(start, LOWEST), HIGHEST)
    try:
        volts, _, slope = secant(lambda x: bench.frequency(band, temp, vdd, x), start, slope,
                                 target, TOLERANCE, LOWEST, HIGHEST)
    except OutOfReach as limit:
        outcome["unheld"][(key, target)] = limit.frequency - target
        print(f"# band {band} {temp:g} C {vdd:g} V cannot hold {target / 1e9:.5f} GHz, "
              f"{limit.frequency / 1e9:.5f} GHz at {limit.bound:g} V", file=sys.stderr, flush=True)
        return limit.bound, None
    if slope <= 0:
        raise spice.SimulationError(f"band {band} at {temp:g} C, {vdd:g} V: gain {slope:g} Hz/V")
    print(f"# band {band} {temp:g} C {vdd:g} V holds {target / 1e9:.5f} GHz at {volts:.4f} V",
          file=sys.stderr, flush=True)
    return volts, slope


def judge(corner, bench):
    nominal = corner.vdd
    middle = vmid(nominal)
    supplies = sorted({nominal, *SUPPLIES})
    temps = (COLD, HOT)
    homes = [(temp, vdd) for temp in temps for vdd in SUPPLIES]
    outcome = {"unheld": {}}

    # Band search at each end of temperature and supply
    calibrations = {}
    start, step = 4, PLAN_STEP
    for home in homes:
        band, home_hz, step = search(bench, *home, start, step)
        calibrations[home] = (band, home_hz, residual(step))
        start = band

    # Every calibrated band at 8.0 GHz, everywhere
    solved, slopes, drifts = {}, {}, {}
    for band in sorted({band for band, _, _ in calibrations.values()}):
        order = [(temp, vdd) for temp in temps for vdd in [nominal] + [v for v in supplies if v != nominal]]
        for temp, vdd in order:
            key = (band, temp, vdd)
            guess = middle if vdd == nominal else predict(solved, key)
            if guess is None and (band, temp, nominal) in solved:
                guess = solved[(band, temp, nominal)] + SUPPLY_VV * (vdd - nominal)
            guess = middle if guess is None else guess
            slope = slopes.get((band, temp), slopes.get(band, PLAN_GAIN))
            volts, slope = solve(bench, key, TARGET_HZ, guess, slope, outcome)
            solved[key] = volts
            if slope is not None:
                slopes[key] = slopes[(band, temp)] = slopes[band] = slope
        drifts[band] = per_degree(bench.frequency(band, COLD, nominal, middle),
                                  bench.frequency(band, HOT, nominal, middle), COLD, HOT)

    # Search residual
    # The search leaves its band anywhere within the residual of 8.0 GHz at
    # vmid, so each home's band is solved for its own vmid frequency less and
    # plus the residual: a band elsewhere in the residual is this tuning curve
    # moved in frequency. The 8.0 GHz solutions rank the cases, and only those
    # within NEAR_V of each extreme are solved exactly.
    lows, highs = {}, {}
    for home, (band, home_hz, spread) in calibrations.items():
        for sign, table in ((-1, lows), (1, highs)):
            target = home_hz + sign * spread
            guesses = {}
            for temp in temps:
                for vdd in supplies:
                    key = (band, temp, vdd)
                    slope = slopes.get(key, slopes.get(band, PLAN_GAIN))
                    guesses[(temp, vdd)] = solved[key] + (target - TARGET_HZ) / slope
            for case in near_extreme(guesses, NEAR_V, lowest=sign < 0):
                key = (band, *case)
                slope = slopes.get(key, slopes.get(band, PLAN_GAIN))
                table[(home, case)], _ = solve(bench, key, target, guesses[case], slope, outcome)

    (low_case, low), _ = extremes(lows)
    _, (high_case, high) = extremes(highs)
    (_, plain_low), (_, plain_high) = extremes(solved)
    _, drift = worst_signed(drifts)
    _, spread = worst_signed({home: value[2] for home, value in calibrations.items()})

    print(f"# lowest {low_case}, highest {high_case} (home, case)", file=sys.stderr)
    spice.report("vctrl_min_v", low, "{:.4f}")
    spice.report("vctrl_max_v", high, "{:.4f}")
    spice.report("plain_min_v", plain_low, "{:.4f}")
    spice.report("plain_max_v", plain_high, "{:.4f}")
    spice.report("residual_mhz", spread / 1e6, "{:.2f}")
    spice.report("mhz_per_c", drift / 1e6, "{:.4f}")
    for (temp, vdd), (band, _, _) in calibrations.items():
        spice.report(f"band_{'cold' if temp == COLD else 'hot'}_{round(vdd * 100)}", band, "{:d}")
    spice.report("unheld_cases", len(outcome["unheld"]), "{:d}")
    if outcome["unheld"]:
        _, miss = worst_signed(outcome["unheld"])
        spice.report("unheld_mhz", miss / 1e6, "{:.3f}")
    spice.report("runs", len(bench.runs), "{:d}")


def main():
    # The divider only loads the tank here, so a drawn divider is simulated as
    # its schematic with the extracted wire capacitance.
    corner = tankload.load_only(spice.Corner())
    bench = Bench(corner)
    try:
        judge(corner, bench)
    finally:
        bench.close()


if __name__ == "__main__":
    main()
