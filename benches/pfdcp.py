# ------------------------------------------------------------------------------
# pfdcp.py: PFD, pump, ota and filter bench
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from paprika import oscillator, pfdcp, spice, tankload  # noqa: E402

# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------

REFERENCE = 250e6
PERIOD    = 1 / REFERENCE
CONTROL   = (0.35, 0.4625, 0.575, 0.6875, 0.80)
VMID      = 0.575
SKEWS     = (-15e-12, 15e-12)
FIRST     = 1e-9              # first reference edge
EDGE      = 30e-12
# Two cycles at each skew, the first to settle. The charge of the cycle after
# it reads the same zero-charge skew within 0.2 ps as the mean of the two cycles
# after it (the 30 mismatch samples of the run of ddca0d5, read again).
HALF      = 2
SETTLE    = 3                 # cycles of the free run before the Fourier sum
RIPPLE    = 8
STEP      = "tran 20p {stop} 0 20p"  # coarser steps misread the net charge by several ps


def supplies():
    return f"""
* Supplies, the blocks under test apart from the bias
vdd    vdd   0 {{vdd}}
vbias  vbias 0 {{vdd}}

* Bias block
xbias  vbias iref ibias ibias_vco vmid vbias 0 bias
"""


def clock(skews):
    """Feedback clock whose rising edge in cycle k lags the reference by skews[k]."""
    points = []
    for k, skew in enumerate(skews):
        rise = FIRST + k * PERIOD + skew
        points += [(rise, 0.0), (rise + EDGE, 1.0), (rise + PERIOD / 2, 1.0), (rise + PERIOD / 2 + EDGE, 0.0)]
    text = " ".join(f"{float(time):.6e} {{vdd*{level:g}}}" for time, level in points)
    return f"vfbs   fbs   0 pwl(0 0 {text})"


def loop_lines(skews, held=True, level=VMID):
    control = f"vctl   vctrl 0 {level}" if held else f".ic v(vctrl)={level} v(xlf.nz)={level}"
    return f"""{supplies()}
* Clocks, 30 ps edges behind 200 Ohm
vrefs  refs  0 pulse(0 {{vdd}} {FIRST} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD})
rref   refs  ref 200
{clock(skews)}
rfb    fbs   fb  200

* Loop
xpfd   ref fb up upb dn dnb vdd 0 pfd
xcp    up upb dn dnb hold vmid iref dummy vctrl vdd 0 chargepump
xota   vctrl dummy dummy ibias vdd 0 ota
xlf    vctrl 0 loopfilter
vhold  hold  0 0
{control}

* Both flip-flops start cleared. Left to the operating point, a mismatch sample can
* start with one output set, and the ota then needs several cycles to recover.
.ic v(xpfd.uqn)={{vdd}} v(xpfd.dqn)={{vdd}}

.option method=trap
"""


def run_static(corner):
    """Up and down currents with the switches held by the bench, over the control window."""
    body = f"""{supplies()}
* Switch levels
vup    up    0 {{vdd}}
vupb   upb   0 0
vdn    dn    0 0
vdnb   dnb   0 {{vdd}}
vhold  hold  0 0
vctl   vctrl 0 {VMID}

* Pump and buffer
xcp    up upb dn dnb hold vmid iref dummy vctrl vdd 0 chargepump
xota   vctrl dummy dummy ibias vdd 0 ota

.control
dc vctl {CONTROL[0]} {CONTROL[-1]} {(CONTROL[-1] - CONTROL[0]) / (len(CONTROL) - 1)!r}
wrdata static_up.txt i(vctl)
alter vup dc=0
alter vupb dc={corner.vdd}
alter vdn dc={corner.vdd}
alter vdnb dc=0
dc vctl {CONTROL[0]} {CONTROL[-1]} {(CONTROL[-1] - CONTROL[0]) / (len(CONTROL) - 1)!r}
wrdata static_down.txt i(vctl)
.endc
"""
    spice.run(corner, "pfdcp_static", body)
    currents = []
    for name, sign in (("up", 1), ("down", -1)):
        table = spice.read_wrdata(corner.folder / f"static_{name}.txt", ["current"])
        if not np.allclose(table["time"], CONTROL, atol=1e-6):
            raise spice.SimulationError(f"static {name} sweep did not hit the control voltages")
        currents.append(sign * table["current"])
    return currents


def run_skews(corner):
    """One run per control voltage, its cycles split between the two skews."""
    skews = [SKEWS[0]] * (HALF + 1) + [SKEWS[1]] * HALF
    control = []
    for index, level in enumerate(CONTROL):
        control += [f"alter vctl dc={level}", STEP.format(stop=FIRST + (2 * HALF + 1) * PERIOD),
                    f"wrdata skew_{index}.txt i(vctl) v(up) v(dn) i(vdd)", "destroy all"]
    body = loop_lines(skews) + "\n.control\n" + "\n".join(control) + "\n.endc\n"
    spice.run(corner, "pfdcp_skews", body)


def read(corner, name, names):
    return pfdcp.drop_repeats(spice.read_wrdata(corner.folder / f"{name}.txt", names))


def run_free(corner, skew):
    cycles = SETTLE + RIPPLE
    body = loop_lines([float(skew)] * (cycles + 1), held=False)
    body += f"\n.control\n{STEP.format(stop=FIRST + (cycles + 0.5) * PERIOD)}\nwrdata free.txt v(vctrl)\n.endc\n"
    spice.run(corner, "pfdcp_free", body)
    wave = read(corner, "free", ["vctrl"])
    start = FIRST - PERIOD / 4 + SETTLE * PERIOD
    return pfdcp.fourier_amplitude(wave["time"], wave["vctrl"], REFERENCE, start, RIPPLE)


def oscillator_gain(corner):
    """Slope over vmid +-20 mV in band 3 or 4, whichever is nearer 8.0 GHz at vmid."""
    middle = {band: oscillator.frequency(corner, band, VMID, f"gain_band{band}") for band in (3, 4)}
    band = min(middle, key=lambda key: abs(middle[key] - 8.0e9))
    high = oscillator.frequency(corner, band, VMID + 0.02, "gain_high")
    low = oscillator.frequency(corner, band, VMID - 0.02, "gain_low")
    gain = (high - low) / 0.04
    print(f"oscillator gain {gain / 1e6:.1f} MHz/V in band {band}")
    return gain


def main():
    corner = spice.Corner()

    # Static currents
    up_currents, down_currents = run_static(corner)
    mismatches = []
    for level, up, down in zip(CONTROL, up_currents, down_currents):
        label = f"{round(level * 1e4):04d}"
        mismatches.append(pfdcp.mismatch_pct(up, down))
        spice.report(f"up_current_ua_{label}", up * 1e6)
        spice.report(f"down_current_ua_{label}", down * 1e6)
        spice.report(f"mismatch_pct_{label}", mismatches[-1])

    # Net charge at two skews, overlap and zero-charge skew
    run_skews(corner)
    overlaps, errors, power = [], [], None
    for index, level in enumerate(CONTROL):
        label = f"{round(level * 1e4):04d}"
        wave = read(corner, f"skew_{index}", ["current", "up", "down", "supply"])
        charges = []
        for half in range(2):
            start = FIRST - PERIOD / 4 + (half * HALF + 2) * PERIOD
            charges.append(pfdcp.charge_per_cycle(wave["time"], wave["current"], start, PERIOD, HALF - 1))
        both = pfdcp.overlaps(wave["time"], wave["up"], wave["down"], corner.vdd / 2)
        overlaps.append(float(np.max(both[1:])))
        error = pfdcp.zero_crossing(SKEWS, charges)
        errors.append(error)
        spice.report(f"overlap_ns_{label}", overlaps[-1] * 1e9)
        spice.report(f"phase_error_ps_{label}", error * 1e12)
        if level == VMID:
            start = FIRST - PERIOD / 4 + 2 * PERIOD
            power = -pfdcp.charge_per_cycle(wave["time"], wave["supply"], start, PERIOD,
                                            2 * HALF - 2) / PERIOD * corner.vdd

    spice.report("overlap_ns", max(overlaps) * 1e9)
    spice.report("overlap_min_ns", min(overlaps) * 1e9)
    spice.report("mismatch_pct", abs(pfdcp.worst(mismatches)))
    signed = pfdcp.worst(errors)
    spice.report("phase_error_ps", abs(signed) * 1e12)
    spice.report("phase_error_signed_ps", signed * 1e12)
    spice.report("power_mw", power * 1e3)

    # Reference spur, loop free at the zero-charge skew of vmid.
    # Mismatch samples serve the phase error row alone, so they skip it.
    # The divider only loads the tank in the gain runs, so a drawn divider is
    # simulated there as its schematic with the extracted wire capacitance.
    if corner.seed is None:
        ripple = run_free(corner, errors[CONTROL.index(VMID)])
        gain = oscillator_gain(tankload.load_only(corner))
        spice.report("ripple_uv", ripple * 1e6)
        spice.report("spur_dbc", pfdcp.spur_dbc(gain, ripple, REFERENCE))


if __name__ == "__main__":
    main()
