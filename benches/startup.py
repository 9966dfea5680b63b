#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# startup.py: bias, oscillator and dividers from enable to steady clock
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from paprika import oscillator, spice                       # noqa: E402
from paprika.measure import crossings                       # noqa: E402
from paprika.startup import divide_ratio, rise_time, settle_time, smooth_sources  # noqa: E402

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------

# The whole chain costs 3 s to 4.5 s of CPU for each ns simulated, so the run
# ends 50 ns past the 100 ns row, which still measures a start-up of 118 ns
# with eight settled feedback periods after it. About 30 steps a cycle at 8 GHz.
ENABLE     = 2e-9
STOP       = 150e-9
STEP       = 4e-12
BAND       = 4
FINAL      = 10e-9
NOISE_RMS  = 2.1e-6
NOISE_STEP = 25e-12
NOISE_SPAN = 60e-9
NOISE_SEED = 1


def noise(name, plus, minus, rng):
    """Seeded gaussian PWL current, held at zero after NOISE_SPAN."""
    times = ENABLE + NOISE_STEP * np.arange(int(round(NOISE_SPAN / NOISE_STEP)) + 1)
    values = rng.normal(0.0, NOISE_RMS, times.size)
    values[-1] = 0.0
    points = [f"{t:.4e} {v:.3e}" for t, v in zip(times, values)]
    rows = [" ".join(points[k:k + 6]) for k in range(0, len(points), 6)]
    return f"{name} {plus} {minus} pwl(0 0\n" + "\n".join(f"+ {row}" for row in rows) + ")"


def deck(vdd, seed, stop=STOP, step=STEP, name="startup"):
    rng = np.random.default_rng(seed)
    return f"""
* Supply, enable and band
vsup   avdd   0 {{vdd}}
vensrc ensrc  0 pulse(0 {vdd} {ENABLE:.6e} 30p 30p 1 2)
xren   ensrc  en 0 rppd w=1u l=0.77u b=0
{oscillator.band_pins(BAND)}

* Bias
xbias  en iref_cp ibias_cml ibias_vco vmid avdd 0 bias

* Pump reference pin, a diode to vss as in the pump (not a cell of this bench)
viref  iref_cp irefpin 0
xmiref irefpin irefpin 0 0 sg13_lv_nmos w=1u l=1u

* Oscillator with vctrl held at vmid, as in the band search
xvco   vmid band0 band1 band2 en ibias_vco tankp tankn avdd 0 vco
xcoil  tankp tankn coil

* Tank noise, 15 pA per root Hz differential from the coil loss and the pairs
* by hand estimate, up to 20 GHz. The devices are silent in ngspice, and a
* silent symmetric oscillator never leaves its balance point. The noise stops
* once the oscillator is up, to spare the time steps its corners cost.
{noise("inoise", "tankp", "tankn", rng)}

* Feedback dividers, rstb released with en
xmil   tankp tankn ibias_cml div4p div4n avdd 0 miller

* Mixer noise of the Miller divider, the same density across its loads. Its
* regeneration would otherwise start from rounding error, far later than from
* device noise.
{noise("imixer", "xmil.mixp", "xmil.mixn", rng)}

xcml   div4p div4n ibias_cml clk2g avdd 0 cmldiv2
xtspc  clk2g clk1g avdd 0 tspcdiv2
xfbdiv clk1g en fb avdd 0 cmosdiv4
xcount fb en fb_count avdd 0 cmosdiv4

* PFD input on fb (not a cell of this bench)
cpfd   fb 0 2f

* Output buffer into 50 fF per side
xbuf   tankp tankn ibias_cml clk_out_p clk_out_n avdd 0 outbuf
coutp  clk_out_p 0 50f
coutn  clk_out_n 0 50f

* Wire load estimate
cw_tankp  tankp  0 8f
cw_tankn  tankn  0 8f
cw_div4p  div4p  0 5f
cw_div4n  div4n  0 5f
cw_clk2g  clk2g  0 4f
cw_clk1g  clk1g  0 4f
cw_fb     fb     0 6f

.option method=trap
.option klu
.save v(en) v(fb) v(ibias_vco) i(viref) v(tankp) v(tankn)

.control
tran {step:.3e} {stop:.6e} 0 {step:.3e}
let tank = v(tankp) - v(tankn)
wrdata {name}.txt v(en) v(fb) v(ibias_vco) i(viref) tank
.endc
"""


def main():
    corner = spice.Corner()
    seed = NOISE_SEED if corner.seed is None else corner.seed
    spice.run(corner, "startup", smooth_sources(deck(corner.vdd, seed)), minutes=19)
    wave = spice.read_wrdata(corner.folder / "startup.txt", ["en", "fb", "line", "iref", "tank"])
    time = wave["time"]

    enable = crossings(time, wave["en"], corner.vdd / 2, "rise")
    if enable.size != 1:
        raise spice.SimulationError(f"en rises {enable.size} times")
    start = float(enable[0])

    bias = max(rise_time(time, wave["line"], start, window=FINAL),
               rise_time(time, wave["iref"], start, window=FINAL))
    edges = crossings(time, wave["fb"], corner.vdd / 2, "rise")
    settle, period, count = settle_time(edges, start)

    # A divider that free-runs also gives a steady clock, so the oscillator's
    # cycles are counted in each of the last feedback periods.
    cycles = crossings(time, wave["tank"], 0.0, "rise")
    ratio = divide_ratio(edges, cycles)

    spice.report("bias_ns", bias * 1e9, "{:.2f}")
    spice.report("settle_ns", settle * 1e9, "{:.2f}")
    spice.report("periods", count, "{:d}")
    spice.report("period_ns", period * 1e9, "{:.4f}")
    spice.report("divide_ratio", ratio, "{:.4f}")


if __name__ == "__main__":
    main()
