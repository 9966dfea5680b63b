#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py: settling run and transistor run of the closed loop
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from paprika import oscillator, spice                                  # noqa: E402
from paprika.loop import first_correction, is_settled, phase_errors, settling  # noqa: E402
from paprika.measure import MeasureError, crossings, cycles_between    # noqa: E402

# ------------------------------------------------------------------------------
# Loop plan
# ------------------------------------------------------------------------------

FREF         = 250e6
PERIOD       = 1 / FREF
RATIO        = 32
TARGET       = RATIO * FREF
WINDOW       = (0.35, 0.80)
VMID_SHARE   = 0.575 / 1.2
FIT_STEP     = 0.010
FIT_POINTS   = 3
SETTLE_ERROR = 1e-9
SETTLE_STOP  = 3.5e-6
SETTLE_JUDGE = 1e-6
KICK_ERROR   = 0.2e-9
KICK_CYCLES  = 10
OPEN_STOP    = 8e-9
REF_DELAY    = 0.8e-9

OSDI = spice.ROOT / "build" / "osdi" / "vcodiv.osdi"
TOP = spice.ROOT / "spice" / "paprika.sp"


def reference(delay, vdd):
    """250 MHz CMOS reference with 30 ps edges behind 200 Ohm of rppd."""
    high = PERIOD / 2 - 30e-12
    return (f"vref refsrc 0 pulse(0 {vdd} {delay:.6e} 30p 30p {high:.6e} {PERIOD:.6e})\n"
            "xrref refsrc ref_clk 0 rppd w=1u l=0.77u b=0")


# ------------------------------------------------------------------------------
# Oscillator fit
# ------------------------------------------------------------------------------

def choose_band(corner, vmid):
    """The band whose frequency at vmid is nearest the target, as the band search picks it."""
    seen = {}
    code = 4
    while 0 <= code <= 7 and code not in seen:
        seen[code] = oscillator.frequency(corner, code, vmid, f"band{code}")
        code = code + 1 if seen[code] < TARGET else code - 1
    return min(seen, key=lambda key: abs(seen[key] - TARGET)), seen


def lock_point(corner, band, vmid, f_vmid):
    """Control voltage of the target frequency, by secant steps on the transistor oscillator."""
    points = [(vmid, f_vmid)]
    v = vmid + 0.05 if f_vmid < TARGET else vmid - 0.05
    for step in range(4):
        v = float(np.clip(v, WINDOW[0] - 0.1, WINDOW[1] + 0.1))
        points.append((v, oscillator.frequency(corner, band, v, f"lock{step}")))
        (v1, f1), (v2, f2) = points[-2], points[-1]
        if abs(f2 - TARGET) < 2e6:
            return v2
        if f2 == f1:
            raise MeasureError("oscillator frequency does not move with vctrl")
        v = v2 + (TARGET - f2) * (v2 - v1) / (f2 - f1)
    return v


def fit(corner, band, vlock):
    volts = vlock + FIT_STEP * np.arange(-FIT_POINTS, FIT_POINTS + 1)
    freqs = oscillator.sweep(corner, band, volts, "fit")
    coefficients = np.polyfit(volts - vlock, freqs, 3)
    residual = np.max(np.abs(np.polyval(coefficients, volts - vlock) - freqs) / freqs)
    k3, k2, k1, f0 = coefficients
    return {"v0": vlock, "f0": f0, "k1": k1, "k2": k2, "k3": k3, "residual": residual}


# ------------------------------------------------------------------------------
# Settling run
# ------------------------------------------------------------------------------

def settling_run(corner, model):
    """Transistor PFD, pump, ota and filter around the fitted oscillator and dividers.
    The first edges come early enough that both clocks start low, as a clock that
    starts high leaves the PFD's flip-flop set through its master."""
    vdd = corner.vdd
    first_fb = REF_DELAY + SETTLE_ERROR
    phase = 1 - first_fb * model["f0"] / RATIO
    body = f"""
.model vcodiv_fit vcodiv v0={model['v0']:.6e} f0={model['f0']:.6e} k1={model['k1']:.6e}
+ k2={model['k2']:.6e} k3={model['k3']:.6e} ratio={RATIO} phase={phase:.6f} vhigh={vdd}

vsup avdd 0 {{vdd}}
ven  en   0 {{vdd}}
vhold hold 0 0
{reference(REF_DELAY - 15e-12, vdd)}

xbias en iref_cp ibias_cml ibias_vco vmid avdd 0 bias
xpfd  ref_clk fb up upb dn dnb avdd 0 pfd
xcp   up upb dn dnb hold vmid iref_cp dummy vctrl avdd 0 chargepump
xota  vctrl dummy dummy ibias_cml avdd 0 ota
xlf   vctrl 0 loopfilter
nvco  vctrl fb 0 vcodiv_fit
cw_fb fb 0 6f

.ic v(vctrl)={model['v0']:.6f} v(xlf.nz)={model['v0']:.6f}
{pfd_reset('', vdd)}
.option method=trap

.control
pre_osdi {OSDI}
tran 5p {SETTLE_STOP:.6e} 0 100p
wrdata settle.txt v(ref_clk) v(fb) v(vctrl)
.endc
"""
    spice.run(corner, "settle", body, minutes=30)
    wave = spice.read_wrdata(corner.folder / "settle.txt", ["ref", "fb", "vctrl"])
    ref = crossings(wave["time"], wave["ref"], vdd / 2, "rise")
    fb = crossings(wave["time"], wave["fb"], vdd / 2, "rise")
    times, errors = phase_errors(ref, fb, PERIOD)
    figures = settling(times, errors, SETTLE_JUDGE)
    last = wave["time"] >= wave["time"][-1] - SETTLE_JUDGE
    figures["vctrl"] = float(np.mean(wave["vctrl"][last]))
    figures["first_error"] = float(errors[0])
    return figures


# ------------------------------------------------------------------------------
# Transistor run
# ------------------------------------------------------------------------------

def pfd_reset(prefix, vdd):
    """The PFD in its reset state, as it leaves reset on a chip. Without it the
    operating point can leave a flip-flop set, and the first comparison is lost."""
    nodes = {"up": 0.0, "dn": 0.0, "xpfd.uq": 0.0, "xpfd.dq": 0.0, "xpfd.uqn": vdd, "xpfd.dqn": vdd}
    return ".ic " + " ".join(f"v({prefix}{node})={level:.3f}" for node, level in nodes.items())


def divider_states(vdd):
    """Initial conditions of every divider state, one legal state of each."""
    high, low = vdd, 0.0
    states = {
        "xtop.xcml.l1p": vdd, "xtop.xcml.l1n": vdd - 0.4,
        "xtop.xcml.l2p": vdd, "xtop.xcml.l2n": vdd - 0.4,
        "xtop.xtspc.qb": high,
    }
    for divider in ("xfbdiv", "xcount"):
        states.update({f"xtop.{divider}.{node}": level for node, level in
                       (("q1", low), ("s1", high), ("b1", high),
                        ("q2", low), ("s2", high), ("b2", high))})
    return "\n".join(f".ic v({node})={level:.3f}" for node, level in states.items())


def transistor_deck(corner, band, vlock, ref_line, stop):
    vdd = corner.vdd
    return f"""
vsup avdd 0 {{vdd}}
ven  en   0 {{vdd}}
vhold hold 0 0
vrst rstb 0 {{vdd}}
{oscillator.band_pins(band)}
{ref_line}

xtop avdd 0 ref_clk en hold rstb band0 band1 band2 clk_out_p clk_out_n fb fb_count paprika
cl_outp clk_out_p 0 50f
cl_outn clk_out_n 0 50f
cl_count fb_count 0 10f

.ic v(xtop.vctrl)={vlock:.6f} v(xtop.xlf.nz)={vlock:.6f}
{pfd_reset('xtop.', vdd)}
+ v(xtop.tankp)={0.6 * vdd + 0.1:.3f} v(xtop.tankn)={0.6 * vdd - 0.1:.3f}
{divider_states(vdd)}
.option method=trap

.control
tran 2p {stop:.6e} 0 4p
wrdata trun.txt v(xtop.tankp) v(xtop.tankn) v(ref_clk) v(fb) v(xtop.vctrl) i(vsup)
.endc
"""


def transistor_run(corner, band, vlock):
    """Ten reference cycles on transistors, started in lock with a known phase error.
    A chain that gives too few feedback edges is a result (not locked), not an error."""
    vdd = corner.vdd
    names = ["tankp", "tankn", "ref", "fb", "vctrl", "isup"]
    result = {"counts": np.array([], dtype=int), "correction": 0.0, "first_error": 0.0}

    # Open loop: reference tied to feedback, to find the feedback edges
    deck = transistor_deck(corner, band, vlock, "vtie ref_clk fb 0", OPEN_STOP)
    spice.run(corner, "open", deck.replace("trun.txt", "open.txt"), extra_includes=[TOP], minutes=30)
    opened = spice.read_wrdata(corner.folder / "open.txt", names)
    fb = crossings(opened["time"], opened["fb"], vdd / 2, "rise")
    result["open_edges"] = fb.size
    if fb.size < 2 or fb[0] < KICK_ERROR + 0.5e-9 or fb[0] + 3e-9 > OPEN_STOP:
        return result

    # Closed loop: reference placed KICK_ERROR ahead of the first feedback edge
    stop = fb[0] + KICK_CYCLES * PERIOD + 0.5e-9
    ref_line = reference(fb[0] - KICK_ERROR - 15e-12, vdd)
    spice.run(corner, "closed", transistor_deck(corner, band, vlock, ref_line, stop),
              extra_includes=[TOP], minutes=40)
    wave = spice.read_wrdata(corner.folder / "trun.txt", names)
    time = wave["time"]
    osc = crossings(time, wave["tankp"] - wave["tankn"], 0.0, "rise")
    fb = crossings(time, wave["fb"], vdd / 2, "rise")
    ref = crossings(time, wave["ref"], vdd / 2, "rise")
    if ref.size < 5:
        raise MeasureError(f"only {ref.size} reference edges in the transistor run")
    whole = (time >= ref[-5]) & (time <= ref[-1])
    current = -np.trapezoid(wave["isup"][whole], time[whole]) / (time[whole][-1] - time[whole][0])
    result["power"] = current * vdd

    # The oscillator's start moves vctrl through the varactors in both runs alike,
    # so the pump's own step is the closed run's step less the open run's.
    result["correction"] = (first_correction(time, wave["vctrl"], ref[0])
                            - first_correction(opened["time"], opened["vctrl"], ref[0]))
    if fb.size >= 3:
        result["counts"] = cycles_between(osc, fb[1:])
        result["first_error"] = fb[0] - ref[0]
    return result


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def main():
    corner = spice.Corner()
    vmid = VMID_SHARE * corner.vdd

    band, seen = choose_band(corner, vmid)
    vlock = lock_point(corner, band, vmid, seen[band])
    model = fit(corner, band, vlock)
    spice.report("band", band)
    spice.report("vlock_v", vlock)
    spice.report("kvco_mhz_per_v", model["k1"] / 1e6)
    spice.report("fit_residual_pct", 100 * model["residual"])

    settled = settling_run(corner, model)
    spice.report("settle_first_error_ps", settled["first_error"] * 1e12)
    spice.report("settle_mean_ps", settled["mean"] * 1e12)
    spice.report("settle_deviation_ps", settled["deviation"] * 1e12)
    spice.report("settle_drift_ps", settled["drift"] * 1e12)
    spice.report("settle_vctrl_v", settled["vctrl"])

    kicked = transistor_run(corner, band, settled["vctrl"])
    counts = kicked["counts"]
    spice.report("open_edges", kicked["open_edges"])
    spice.report("intervals", counts.size)
    if counts.size:
        spice.report("cycles_min", counts.min())
        spice.report("cycles_max", counts.max())
        spice.report("kick_error_ps", kicked["first_error"] * 1e12)
        spice.report("correction_mv", kicked["correction"] * 1e3)
    if "power" in kicked:
        spice.report("power_mw", kicked["power"] * 1e3)

    inside = WINDOW[0] <= settled["vctrl"] <= WINDOW[1]
    counted = counts.size >= KICK_CYCLES - 3 and bool(np.all(counts == RATIO))
    opposed = np.sign(kicked["correction"]) == np.sign(kicked["first_error"]) != 0
    locked = is_settled(settled) and inside and counted and opposed
    spice.report("locked", int(locked))


if __name__ == "__main__":
    main()
