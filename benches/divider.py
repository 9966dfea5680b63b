# ------------------------------------------------------------------------------
# divider.py: Miller divider range, headroom and power bench
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from paprika import oscillator, spice                       # noqa: E402
from paprika.divider import (band_edge, divides, first_dividing, least_drain_source,  # noqa: E402
                             output_figures, swing_trend, tail_nodes, window)

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------

SOURCE_OHMS     = 250          # per side, the tank's 500 Ohm differential parallel resistance
TANK_COMMON     = 0.6
TOP             = (7, 0.80)    # band and vctrl of the oscillator's highest frequency
BOTTOM          = (0, 0.35)    # and of its lowest
SETTLE_NS       = 5.0
OUTPUT_CYCLES   = 20
STEPS_PER_CYCLE = 50
KICK_AMPS       = 100e-6
KICK_DECAY      = 5e9          # 1/s, gone long before the window opens

TRIALS_GHZ      = [7.5, 8.0, 7.0, 8.5, 6.5, 9.0, 6.0]
LOW_BOUND_GHZ   = 4.0
HIGH_BOUND_GHZ  = 11.0
RESOLUTION_GHZ  = 0.05

COLUMNS = ["outp", "outn", "clk2", "i(vmil)"]
PROBES  = ["v(outp)", "v(outn)", "v(clk2)", "i(vmil)"]


def deck(fin, amplitude, name, tails):
    period = 1.0 / fin
    step = period / STEPS_PER_CYCLE
    stop = SETTLE_NS * 1e-9 + 2 * OUTPUT_CYCLES * period
    return f"""
.option method=trap

* Supply, enable and bias
vdd    vdd    0      {{vdd}}
vmil   vdd    vddmil 0
ven    en     0      {{vdd}}
xbias  en iref_cp ibias_cml ibias_vco vmid vdd 0 bias
xcpref iref_cp iref_cp 0 0 sg13_lv_nmos w=2u l=0.5u   $ stands in for the pump's reference input

* Tank drive
* A differential sine behind the tank's parallel resistance, 500 Ohm
* differential, stands in for the oscillator. Its amplitude is the least the
* oscillator itself reaches in this run, at either end of its range.
vtp    srcp   0      dc {TANK_COMMON} sin({TANK_COMMON} {amplitude:.4g} {fin:.6g} 0 0 0)
vtn    srcn   0      dc {TANK_COMMON} sin({TANK_COMMON} {amplitude:.4g} {fin:.6g} 0 0 180)
rtp    srcp   tankp  {SOURCE_OHMS}
rtn    srcn   tankn  {SOURCE_OHMS}

* Miller divider and its load
xmil   tankp tankn ibias_cml outp outn vddmil 0 miller
xcml   outp outn ibias_cml clk2 vdd 0 cmldiv2

* Start-up kick
* The transient has no noise, so a balanced divider would never leave its
* balanced state. A decaying fin/2 current at the mixer output starts it.
ikickp 0 xmil.mixp dc 0 sin(0 {KICK_AMPS} {fin / 2:.6g} 0.1n {KICK_DECAY})
ikickn xmil.mixn 0 dc 0 sin(0 {KICK_AMPS} {fin / 2:.6g} 0.1n {KICK_DECAY})

.control
tran {step:.4g} {stop:.6g} 0 {step:.4g}
wrdata {name}.txt {" ".join(PROBES + [f"v(xmil.{node})" for node in tails])}
.endc
"""


def run(corner, fin, amplitude, tag):
    """One divide run at FIN, with its figures."""
    name = f"divider_{tag}"

    # Every tail device of the netlist's divider, sources at ground
    tails = tail_nodes(corner.netlist.read_text(errors="replace"))
    spice.run(corner, name, deck(fin, amplitude, name, tails))
    waves = spice.read_wrdata(corner.folder / f"{name}.txt", COLUMNS + tails)
    start = SETTLE_NS * 1e-9
    measured = window(waves, start, waves["time"][-1])
    fout, swing, fclk2 = output_figures(measured, corner.vdd / 2)
    trend = swing_trend(measured)
    return {"fin": fin, "fout": fout, "swing": swing, "clk2": fclk2, "trend": trend,
            "divides": divides(fin, fout, swing, fclk2, trend),
            "headroom": least_drain_source(measured, [(node, "0") for node in tails]),
            "power": measured["i(vmil)"].mean() * corner.vdd}


def main():
    corner = spice.Corner()
    # The drawn divider's configuration hands over the divider alone; the
    # oscillator and the loads around it come from their schematics.
    if "--schematic" in sys.argv:
        spice.join_schematics(corner, sys.argv[sys.argv.index("--schematic") + 1].split(","))
    runs = {}

    # Oscillator at both ends of its range, same corner
    settle = oscillator.SETTLE_NS * 1e-9
    top = oscillator.run(corner, *TOP, "top")
    bottom = oscillator.run(corner, *BOTTOM, "bottom")
    f_top = oscillator.settled_frequency(top, settle)
    amplitude = 0.5 * min(oscillator.amplitude(top, settle), oscillator.amplitude(bottom, settle))

    def judge(fin_ghz):
        key = round(fin_ghz, 4)
        if key not in runs:
            runs[key] = run(corner, fin_ghz * 1e9, amplitude, f"{len(runs):02d}")
        return runs[key]["divides"]

    # One frequency only
    if os.environ.get("FIN"):
        single = run(corner, float(os.environ["FIN"]), amplitude, "fin")
        spice.report("divides", int(single["divides"]), "{:d}")
        spice.report("fout_ghz", single["fout"] / 1e9, "{:.4f}")
        return

    # Band edges
    inside = first_dividing(judge, TRIALS_GHZ)
    if inside is None:
        raise spice.SimulationError(f"no trial of {TRIALS_GHZ} GHz divides")
    low = band_edge(judge, inside, LOW_BOUND_GHZ, RESOLUTION_GHZ)
    high = band_edge(judge, inside, HIGH_BOUND_GHZ, RESOLUTION_GHZ)
    spice.report("fin_low_ghz", low, "{:.3f}")
    spice.report("fin_high_ghz", high, "{:.3f}")

    # Headroom and power over every dividing run
    dividing = [figures for figures in runs.values() if figures["divides"]]
    spice.report("tail_headroom_mv", 1e3 * min(f["headroom"] for f in dividing), "{:.1f}")
    spice.report("power_mw", 1e3 * runs[round(inside, 4)]["power"], "{:.3f}")
    spice.report("margin_ghz", high - f_top / 1e9, "{:.3f}")
    spice.report("drive_v", amplitude, "{:.3f}")


if __name__ == "__main__":
    main()
