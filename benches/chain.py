#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# chain.py: CML, TSPC and CMOS dividers in series
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from paprika import measure, oscillator, spice, tankload              # noqa: E402
from paprika.chain import average_power, delay, divides, least_level  # noqa: E402

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

LOW_INPUT       = 3.25e9
RATIO           = 16
SKIP            = 2        # output edges left out while the chain settles
INTERVALS       = 4        # output periods judged
RESET_RELEASE   = 2e-9     # the bias block starts inside this time
SWING           = 0.15     # V peak each side, short of the Miller limiter's full swing
SOURCE_OHMS     = 600      # Miller limiter load
STEPS_PER_CYCLE = 50

TOP_BAND        = 7
TOP_VCTRL       = 0.80

COLUMNS = ["input", "q", "tail1", "tail2", "tail3", "source"]


def body(corner, frequency, name):
    period = 1 / frequency
    stop = RESET_RELEASE + (SKIP + INTERVALS + 1) * RATIO * period
    step = period / STEPS_PER_CYCLE
    return f"""
* Supplies, chain apart from bias and loads
vchain vchain 0 {{vdd}}
vaux   vaux   0 {{vdd}}

* Bias, pump reference input stands in as a diode
xbias  vaux iref_cp ibias ibias_vco vmid vaux 0 bias
xpump  iref_cp iref_cp 0 0 sg13_lv_nmos w=2u l=0.5u

* Miller output stand-in, CML levels through the limiter's load
vinp   sinp 0 sin({{vdd-0.2}} {SWING} {frequency} 0 0 0)
vinn   sinn 0 sin({{vdd-0.2}} {SWING} {frequency} 0 0 180)
rinp   sinp inp {SOURCE_OHMS}
rinn   sinn inn {SOURCE_OHMS}

* Reset, released once the bias is up
vrst   srst 0 pulse(0 {{vdd}} {RESET_RELEASE} 30p 30p 1 2)
rrst   srst rstb 1k

* Chain
xcml   inp inn ibias clk2 vchain 0 cmldiv2
xtspc  clk2 clk1 vchain 0 tspcdiv2
xdiv   clk1 rstb q vchain 0 cmosdiv4

* Loads, count divider and a PFD input stand-in
xcount q rstb count vaux 0 cmosdiv4
xpfdn  pfdin q 0 0 sg13_lv_nmos w=1u l=0.13u
xpfdp  pfdin q vaux vaux sg13_lv_pmos w=2u l=0.13u

* Wire load estimate
cwq    q 0 6f

* A symmetric deck holds the CML latches at their balance point for ever,
* where noise would tip them, so latch 1 starts tipped.
.ic v(xcml.l1p)=1.1 v(xcml.l1n)=0.9

.option method=trap
.tran {step:.4g} {stop:.4g} 0 {step:.4g}
.control
run
wrdata {name}.dat v(inp)-v(inn) v(q) v(xcml.t1) v(xcml.t2) v(xcml.ta) i(vchain)
.endc
"""


def measure_run(corner, frequency, name):
    spice.run(corner, name, body(corner, frequency, name))
    wave = spice.read_wrdata(corner.folder / f"{name}.dat", COLUMNS)
    time = wave["time"]

    input_edges = measure.crossings(time, wave["input"], 0.0, "rise")
    q_edges = measure.crossings(time, wave["q"], 0.5 * corner.vdd, "rise")
    if q_edges.size < SKIP + 2:
        raise measure.MeasureError(f"{name}: only {q_edges.size} q edges")
    judged = time >= q_edges[SKIP]
    return {
        "divides": divides(input_edges, q_edges, wave["q"][judged].min(), wave["q"][judged].max(),
                           corner.vdd, RATIO, SKIP, INTERVALS),
        "headroom": least_level(time, [wave["tail1"], wave["tail2"], wave["tail3"]], q_edges[SKIP]),
        "delay": delay(input_edges, q_edges[SKIP:]),
        "power": average_power(time, -wave["source"], corner.vdd, q_edges[SKIP], q_edges[-1]),
    }


def main():
    # The Miller divider only loads the tank in the top frequency's run, so a
    # drawn divider is simulated as its schematic with the extracted wire
    # capacitance. The chain itself is driven by a stand-in.
    corner = tankload.load_only(spice.Corner())
    low = measure_run(corner, LOW_INPUT, "chain_low")
    high_input = oscillator.frequency(corner, TOP_BAND, TOP_VCTRL, "top") / 2
    high = measure_run(corner, high_input, "chain_high")

    spice.report("divides_low", low["divides"], "{:d}")
    spice.report("divides_high", high["divides"], "{:d}")
    spice.report("tail_headroom_mv", 1e3 * min(low["headroom"], high["headroom"]), "{:.1f}")
    # The delay runs from the last rising input crossing before each q edge, so
    # it is known modulo the input period only.
    spice.report("delay_ps", 1e12 * low["delay"], "{:.1f}")
    spice.report("power_mw", 1e3 * high["power"], "{:.3f}")


if __name__ == "__main__":
    main()
