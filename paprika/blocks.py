# ------------------------------------------------------------------------------
# blocks.py: block measurements for the loop model
# ------------------------------------------------------------------------------

import copy
import importlib.util
import os
import sys

import numpy as np

from paprika import oscillator, pfdcp, spice, tankload
from paprika.divider import band_edge, first_dividing
from paprika.loop import output_stage, phase_errors
from paprika.measure import MeasureError, crossings
from paprika.startup import settle_time, smooth_sources

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------

TARGET         = 8.0e9
WINDOW         = (0.35, 0.80)
BANDS          = tuple(range(8))
PARTS          = ("bands", "lock", "pump", "charge", "filter", "miller", "startup")

# Oscillator runs
# A band point is read over 0.3 ns to 0.8 ns after the kick, which reads 3 MHz
# to 5 MHz low against a 6 ns run. The fit points run longer and read about
# 2 MHz low, the same at every point, so the gain is kept to 1 %.
BAND_RUN_NS    = 0.8
BAND_FROM_NS   = 0.3
FIT_RUN_NS     = 1.5
FIT_FROM_NS    = 0.75
FIT_STEP       = 0.010
FIT_POINTS     = 3
FIT_PASSES     = 2
SECANT_STEP    = 0.1

# Pump charge near zero skew, vctrl held at the lock point. Skews are at the
# PFD's inputs, the feedback edge coming through the divider's output stage.
# Each skew takes one cycle after two at the first, in one rising sweep. Steps
# of 20 ps read the extra charge up to 19 % low.
CHARGE_SKEWS   = (-350e-12, -180e-12, -80e-12, -40e-12, -20e-12, -10e-12,
                  10e-12, 20e-12, 40e-12, 80e-12, 180e-12, 350e-12)
CHARGE_SETTLE  = 2
CHARGE_STEP    = 10e-12

# Loop filter
AC_SPAN        = (1e4, 1e8)
AC_PER_DECADE  = 10
FILTER_ERROR   = 0.05

# Miller divider, a coarse search with a bounded count of runs
# A low edge under the specification's 6.5 GHz is not searched further, as the
# oscillator never runs that low.
MILLER_TRIALS  = (8.0, 7.0)
MILLER_LOW     = (6.5, 0)         # bound (GHz) and bisection steps
MILLER_HIGH    = (11.0, 0)

# Start-up, one run stopped once the divided clock has run for a while.
# Steps of 10 ps fail to converge at ff as the oscillator starts.
STARTUP_STEP   = 5e-12
STARTUP_STOP   = 160e-9
STARTUP_AFTER  = 14e-9
STARTUP_DROP   = ("xtspc", "xfbdiv", "ccount", "cpfd", "cw_clk1g", "cw_fb")


def bench(name):
    """A script of benches/ loaded as a private module, for its decks and runs."""
    path = spice.ROOT / "benches" / f"{name}.py"
    if not path.is_file():
        raise spice.SimulationError(f"{path} is missing")
    spec = importlib.util.spec_from_file_location(f"paprika_bench_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def _cpu():
    times = os.times()
    return times.children_user + times.children_system + times.user + times.system


# ------------------------------------------------------------------------------
# Bias
# ------------------------------------------------------------------------------

def bias_vmid(corner):
    """The bias block's vmid at the corner, from an operating point."""
    body = bench("pfdcp").supplies() + """
* Pump reference input
xcpref iref iref 0 0 sg13_lv_nmos w=2u l=0.5u

.control
op
let vmid_level = v(vmid)
print vmid_level
.endc
"""
    log = spice.run(corner, "model_vmid", body)
    return spice.values(log, ["vmid_level"])["vmid_level"]


# ------------------------------------------------------------------------------
# Oscillator
# ------------------------------------------------------------------------------

def short_runs(corner, band, volts, tag, stop_ns=BAND_RUN_NS, from_ns=BAND_FROM_NS):
    """Frequency and least differential peak at each control voltage, one
    transient each in one ngspice run, which spares a start-up for every point."""
    start = from_ns * 1e-9
    return [(oscillator.settled_frequency(waves, start), oscillator.amplitude(waves, start))
            for waves in oscillator.runs(corner, band, volts, tag, stop_ns)]


def band_curves(corner, vmid):
    """Every band at the window's ends and at vmid, with the drive level
    (half the least differential peak of the range's two ends) for the divider."""
    curves, peaks = {}, []
    for band in BANDS:
        volts = [WINDOW[0], float(vmid), WINDOW[1]]
        found = short_runs(corner, band, volts, f"band{band}")
        freqs = [float(frequency) for frequency, _ in found]
        if np.any(np.diff(freqs) <= 0):
            raise MeasureError(f"band {band} does not rise with vctrl: {freqs}")
        curves[band] = {"v": volts, "f": freqs}
        if band == BANDS[0]:
            peaks.append(found[0][1])
        if band == BANDS[-1]:
            peaks.append(found[-1][1])
    return curves, 0.5 * min(peaks)


def range_ends(corner):
    """Top frequency and divider drive level, from the range's two ends alone."""
    (_, low_peak), = short_runs(corner, BANDS[0], [WINDOW[0]], "end_low")
    (high, high_peak), = short_runs(corner, BANDS[-1], [WINDOW[1]], "end_high")
    return high, 0.5 * min(low_peak, high_peak)


def search_band(corner, vmid):
    """The band nearest the target at vmid, walked from band 4 as the band search goes."""
    seen = {}
    code = 4
    while 0 <= code <= 7 and code not in seen:
        seen[code] = short_runs(corner, code, [vmid], f"search{code}")[0][0]
        code = code + 1 if seen[code] < TARGET else code - 1
    return min(seen, key=lambda key: abs(seen[key] - TARGET)), seen


def nearest_band(curves, vmid):
    """The band whose frequency at vmid is nearest the target, the lower on a tie."""
    at_vmid = {band: float(np.interp(vmid, curve["v"], curve["f"])) for band, curve in curves.items()}
    return min(sorted(at_vmid), key=lambda band: abs(at_vmid[band] - TARGET))


def lock_estimate(volts, freqs):
    """Control voltage of the target by straight lines through the points,
    extended from the nearest pair where the target lies outside them."""
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    order = np.argsort(volts)
    volts, freqs = volts[order], freqs[order]
    if volts.size < 2 or np.any(np.diff(freqs) <= 0):
        raise MeasureError("the oscillator frequency does not rise with vctrl")
    k = int(np.clip(np.searchsorted(freqs, TARGET) - 1, 0, volts.size - 2))
    slope = (freqs[k + 1] - freqs[k]) / (volts[k + 1] - volts[k])
    return float(volts[k] + (TARGET - freqs[k]) / slope)


def cubic_lock(volts, freqs, centre):
    """Cubic through the points, solved for the target nearest CENTRE and
    expanded about that control voltage."""
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if volts.size < 5 or volts.shape != freqs.shape:
        raise MeasureError("a cubic lock fit needs five points or more")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(freqs))):
        raise MeasureError("a fit point is not finite")
    coefficients = np.polyfit(volts - centre, freqs, 3)
    roots = np.roots(coefficients - np.array([0, 0, 0, TARGET]))
    real = roots[np.abs(roots.imag) < 1e-9].real
    span = np.ptp(volts)
    real = real[(real >= volts.min() - centre - span) & (real <= volts.max() - centre + span)]
    if real.size == 0:
        raise MeasureError("the fit does not reach the target near its points")
    v0 = centre + float(real[np.argmin(np.abs(real))])
    k3, k2, k1, f0 = np.polyfit(volts - v0, freqs, 3)
    residual = np.max(np.abs(np.polyval([k3, k2, k1, f0], volts - v0) - freqs) / freqs)
    return {"v0": v0, "f0": float(f0), "k1": float(k1), "k2": float(k2), "k3": float(k3),
            "residual": float(residual)}


def lock_fit(corner, band, estimate):
    """Cubic fit in 10 mV steps about the target's control voltage. Where the
    first estimate is more than a step off, the grid moves by whole steps and
    keeps the points it shares."""
    seen = {}
    centre = float(estimate)
    for attempt in range(FIT_PASSES):
        keys = [round(float(vctrl), 6) for vctrl in centre + FIT_STEP * np.arange(-FIT_POINTS, FIT_POINTS + 1)]
        fresh = [key for key in keys if key not in seen]
        if fresh:
            found = short_runs(corner, band, fresh, f"fit{attempt}", stop_ns=FIT_RUN_NS, from_ns=FIT_FROM_NS)
            seen.update({key: frequency for key, (frequency, _) in zip(fresh, found)})
        fit = cubic_lock(keys, [seen[key] for key in keys], centre)
        if abs(fit["v0"] - centre) <= FIT_STEP:
            return fit
        centre += FIT_STEP * round((fit["v0"] - centre) / FIT_STEP)
    if abs(fit["v0"] - np.mean(keys)) > FIT_POINTS * FIT_STEP:
        raise MeasureError(f"the lock point {fit['v0']:.3f} V lies outside the fitted points")
    return fit


# ------------------------------------------------------------------------------
# Pump and filter
# ------------------------------------------------------------------------------

def pump_currents(corner, vmid):
    """Up and down currents of the transistor pump, ota and bias at vmid."""
    pfdcp_bench = bench("pfdcp")
    control = np.asarray(pfdcp_bench.CONTROL, dtype=float)
    if not control[0] <= vmid <= control[-1]:
        raise MeasureError(f"vmid {vmid:.3f} V lies outside the pump sweep")
    up, down = pfdcp_bench.run_static(corner)
    icp_up = float(np.interp(vmid, control, up))
    icp_dn = float(np.interp(vmid, control, down))
    if icp_up <= 0 or icp_dn <= 0:
        raise MeasureError(f"pump currents {icp_up:g} A and {icp_dn:g} A are not both positive")
    return icp_up, icp_dn


def shifted_clock(skews, period, first, edge):
    """Feedback clock whose rising edge in cycle k follows the reference edge by
    skews[k] less the parameter shift, which a first short run sets to the delay
    of the path to the PFD."""
    points = []
    for k, skew in enumerate(skews):
        rise = first + k * period + skew
        points += [(rise, 0.0), (rise + edge, 1.0), (rise + period / 2, 1.0), (rise + period / 2 + edge, 0.0)]
    text = " ".join(f"{{{time:.6e}-shift}} {{vdd*{level:g}}}" for time, level in points)
    return f".param shift=0\nvfbs   fbs   0 pwl(0 0 {text})"


def charge_deck(corner, vlock, skews):
    """The pfdcp bench's PFD, pump and ota with vctrl held at VLOCK, fed by the
    loop's reference and a feedback edge through the divider's output stage,
    one cycle at each of SKEWS."""
    pfdcp_bench = bench("pfdcp")
    loop_bench = bench("loop")
    period, first = pfdcp_bench.PERIOD, pfdcp_bench.FIRST
    stage = output_stage(corner.netlist.read_text(errors="replace"), loop_bench.STAGE,
                         loop_bench.STAGE_INPUT, loop_bench.STAGE_PREFIX)
    stop = first + (len(skews) - 0.25) * period + 0.1e-9
    vdd = float(corner.vdd)
    return f"""{pfdcp_bench.supplies()}
* Reference, and feedback through the divider's output stage
{loop_bench.reference(first, vdd)}
{shifted_clock(skews, period, first, pfdcp_bench.EDGE)}
xrfb   fbs   {loop_bench.STAGE_INPUT} 0 rppd w=1u l=0.77u b=0
{stage}
xstage {loop_bench.STAGE_INPUT} fb vdd 0 fbstage

* PFD, pump and ota, vctrl held
xpfd   ref_clk fb up upb dn dnb vdd 0 pfd
xcp    up upb dn dnb hold vmid iref dummy vctrl vdd 0 chargepump
xota   vctrl dummy dummy ibias vdd 0 ota
vhold  hold  0 0
vctl   vctrl 0 {vlock:.6f}

* Wire and count divider loads, as in the settling run
cw_fb    fb 0 6f
cl_count fb 0 {loop_bench.COUNT_INPUT}
cw_up    up 0 3f
cw_dn    dn 0 3f

.ic v(xpfd.uqn)={vdd:.4f} v(xpfd.dqn)={vdd:.4f}
.option method=trap

* Path delay from the first edges, then the sweep with the delay taken out
.control
tran {CHARGE_STEP:.3e} {first + period / 2:.6e} 0 {CHARGE_STEP:.3e}
meas tran charge_ref when v(ref_clk)={vdd / 2:.4f} rise=1
meas tran charge_fb when v(fb)={vdd / 2:.4f} rise=1
let charge_lag = charge_fb - charge_ref - ({skews[0]:.6e})
print charge_lag
alterparam shift = $&charge_lag
reset
tran {CHARGE_STEP:.3e} {stop:.6e} 0 {CHARGE_STEP:.3e}
wrdata model_charge.txt i(vctl) v(ref_clk) v(fb)
.endc
"""


def charge_run(corner, vlock):
    """Net pump charge per cycle (C) against the skew at the PFD's inputs (s),
    integrated from the pump's output current."""
    skews = [CHARGE_SKEWS[0]] * CHARGE_SETTLE + list(CHARGE_SKEWS)
    log = spice.run(corner, "model_charge", charge_deck(corner, vlock, skews))
    spice.values(log, ["charge_lag"])
    wave = pfdcp.drop_repeats(spice.read_wrdata(corner.folder / "model_charge.txt",
                                                ["current", "ref", "fb"]))
    period = bench("pfdcp").PERIOD
    ref = crossings(wave["time"], wave["ref"], corner.vdd / 2, "rise")
    fb = crossings(wave["time"], wave["fb"], corner.vdd / 2, "rise")
    if ref.size != len(skews):
        raise MeasureError(f"{ref.size} reference edges in the charge run, {len(skews)} expected")
    times, errors = phase_errors(ref, fb, period)
    if times.size != ref.size:
        raise MeasureError("a feedback edge is missing in the charge run")
    charges = [pfdcp.charge_per_cycle(wave["time"], wave["current"], edge - period / 4, period, 1)
               for edge in ref[CHARGE_SETTLE:]]
    return errors[CHARGE_SETTLE:], np.array(charges)


def pump_charge(corner, vlock):
    """The charge fit of pfdcp.charge_fit at the lock point, with its points."""
    skews, charges = charge_run(corner, vlock)
    fit = pfdcp.charge_fit(skews, charges)
    fit.update(skews=[float(skew) for skew in skews], charges=[float(charge) for charge in charges])
    return fit


def filter_values(frequency, admittance):
    """R, C1 and C2 of a series R-C1 with C2 across it, from its admittance.
    With k = 1 + C2/C1, Y(R + 1/(jwC1))/k - jwC2R/k = 1 is linear in R/k,
    1/(kC1) and C2R/k, and k follows from those three."""
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != admittance.shape or frequency.size < 3:
        raise MeasureError("the filter fit needs three frequencies or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(admittance))) or np.any(frequency <= 0):
        raise MeasureError("a filter point is not finite or positive")
    omega = 2 * np.pi * frequency
    columns = np.stack([admittance, admittance / (1j * omega), -1j * omega], axis=1)
    rows = np.concatenate([columns.real, columns.imag])
    target = np.concatenate([np.ones_like(omega), np.zeros_like(omega)])
    scale = np.linalg.norm(rows, axis=0)
    if np.any(scale == 0):
        raise MeasureError("the filter admittance is flat")
    solution, _, rank, _ = np.linalg.lstsq(rows / scale, target, rcond=None)
    r_share, c1_share, c2r_share = solution / scale
    if rank < 3 or r_share <= 0 or c1_share <= 0 or c2r_share <= 0 or c1_share * c2r_share >= r_share:
        raise MeasureError(f"the filter fit is degenerate or not positive: {solution / scale}")
    k = 1 / (1 - c1_share * c2r_share / r_share)
    values = {"r": float(k * r_share), "c1": float(1 / (k * c1_share)), "c2": float(c2r_share / r_share)}
    s = 1j * omega
    model = s * values["c2"] + 1 / (values["r"] + 1 / (s * values["c1"]))
    values["error"] = float(np.max(np.abs(model - admittance) / np.abs(admittance)))
    return values


def filter_run(corner, vmid):
    """Small-signal run of the loop filter subcircuit at vmid."""
    body = f"""
* Filter at vmid
vac    vctrl 0 dc {vmid:.6f} ac 1
xlf    vctrl 0 loopfilter

.control
ac dec {AC_PER_DECADE} {AC_SPAN[0]:g} {AC_SPAN[1]:g}
let y = -i(vac)
wrdata model_filter.txt real(y) imag(y)
.endc
"""
    spice.run(corner, "model_filter", body)
    table = spice.read_wrdata(corner.folder / "model_filter.txt", ["real", "imag"])
    values = filter_values(table["time"], table["real"] + 1j * table["imag"])
    if values["error"] > FILTER_ERROR:
        raise MeasureError(f"the filter departs {100 * values['error']:.1f} % from a series R-C1 "
                           "with C2 across it")
    return values


# ------------------------------------------------------------------------------
# Miller divider
# ------------------------------------------------------------------------------

def miller_range(corner, amplitude, top):
    """Lowest and highest input known to divide. The oscillator's top frequency
    TOP is tried first, then each edge is bisected a bounded number of times
    towards its bound."""
    divider_bench = bench("divider")
    runs = {}

    def judge(fin_ghz):
        key = round(fin_ghz, 4)
        if key not in runs:
            runs[key] = divider_bench.run(corner, key * 1e9, amplitude, f"miller{len(runs):02d}")["divides"]
        return runs[key]

    trials = (round(top / 1e9, 4), *MILLER_TRIALS)
    inside = first_dividing(judge, trials)
    if inside is None:
        raise MeasureError(f"the Miller divider divides at no trial of {trials} GHz")

    # Each edge with the gap to the nearest failing run beyond it, zero where
    # the bound itself divides and the true edge lies further out
    edges = []
    for bound, steps in (MILLER_LOW, MILLER_HIGH):
        resolution = abs(bound - inside) / 2 ** steps * (1 + 1e-6)
        edge = band_edge(judge, inside, bound, resolution)
        beyond = [abs(fin - edge) for fin, divides in runs.items()
                  if not divides and (fin - edge) * (bound - inside) > 0]
        edges.append((edge * 1e9, min(beyond, default=0.0) * 1e9))
    return edges


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def startup_deck(corner):
    """The start-up bench's circuit up to the CML divider, run until its clock
    has run STARTUP_AFTER. The TSPC and CMOS dividers follow the 2 GHz clock
    within a cycle and cost a third of the run, so they are left out."""
    startup_bench = bench("startup")
    seed = startup_bench.NOISE_SEED if corner.seed is None else corner.seed
    text = startup_bench.deck(corner.vdd, seed)
    lines = text.split("\n")
    missing = [name for name in STARTUP_DROP if not any(line.startswith(name) for line in lines)]
    if missing or ".option method=trap" not in lines:
        raise spice.SimulationError(f"the start-up deck has changed: {missing or 'no method line'}")
    body = [line for line in lines[:lines.index(".option method=trap")]
            if not line.startswith(STARTUP_DROP)]
    body = smooth_sources("\n".join(body)).split("\n")
    body += [
        "cclk2g clk2g 0 5f                  $ TSPC clock input estimate",
        "",
        ".option method=trap klu",
        ".save v(en) v(clk2g)",
        "",
        "* The divider's output can sit high from the operating point on, so the",
        "* run waits for the clock low and then for its next rise.",
        ".control",
        f"stop when v(clk2g) < {0.3 * corner.vdd:.4f}",
        f"tran {STARTUP_STEP:.3e} {STARTUP_STOP:.6e} 0 {STARTUP_STEP:.3e}",
        "delete all",
        f"stop when v(clk2g) > {0.7 * corner.vdd:.4f}",
        "resume",
        "delete all",
        f"let last = time[length(time) - 1] + {STARTUP_AFTER:.4e}",
        "stop when time > $&last",
        "resume",
        "wrdata model_startup.txt v(en) v(clk2g)",
        ".endc",
    ]
    return "\n".join(body)


def start_startup(corner):
    """The start-up run, started in the background."""
    return spice.start(corner, "model_startup", startup_deck(corner), minutes=20)


def startup_time(corner, run):
    """Time from enable to a steady 2 GHz clock out of the CML divider, once RUN has ended."""
    run.wait()
    wave = spice.read_wrdata(corner.folder / "model_startup.txt", ["en", "clk2"])
    enable = crossings(wave["time"], wave["en"], corner.vdd / 2, "rise")
    if enable.size != 1:
        raise MeasureError(f"en rises {enable.size} times")
    edges = crossings(wave["time"], wave["clk2"], corner.vdd / 2, "rise")
    settle, period, _ = settle_time(edges, float(enable[0]))
    return settle, period


# ------------------------------------------------------------------------------
# All blocks
# ------------------------------------------------------------------------------

def measure(corner, parts=PARTS):
    """Block figures at the corner as a plain dict in SI units: vdd and vmid
    always, then as PARTS asks bands, band and lock, icp_up and icp_dn, charge
    (the fit of pfdcp.charge_fit at the lock point), r, c1 and c2, miller_low
    and miller_high (with the gap to the nearest failing run beyond each, and
    the oscillator's top), and startup. The CPU seconds of each part go under
    cpu. The oscillator runs take tank_view's netlist, and the divider's range
    and the start-up the netlist as handed over."""
    parts = tuple(parts)
    unknown = sorted(set(parts) - set(PARTS))
    if unknown or not parts:
        raise ValueError(f"unknown or no parts {unknown}; choose from {PARTS}")
    result = {"vdd": float(corner.vdd)}
    spent = {}

    def timed(name, started):
        spent[name] = _cpu() - started
        print(f"blocks {name}: {spent[name]:.1f} s CPU", file=sys.stderr, flush=True)

    # The start-up run shares nothing with the other parts, so it runs beside them
    startup = start_startup(corner) if "startup" in parts else None
    try:
        _measure_parts(corner, parts, result, timed)
        if startup is not None:
            started = _cpu()
            settle, period = startup_time(corner, startup)
            result["startup"] = float(settle)
            result["startup_period"] = float(period)
            timed("startup", started)
    finally:
        if startup is not None:
            startup.stop()

    result["cpu"] = {name: float(seconds) for name, seconds in spent.items()}
    return result


def tank_view(corner):
    """A copy of CORNER for the oscillator runs, in which a drawn Miller divider
    is its schematic with the extracted wire capacitance (paprika/tankload.py)."""
    return tankload.load_only(copy.copy(corner))


def _measure_parts(corner, parts, result, timed):
    """The parts of measure that follow one another, into RESULT."""
    # Bias
    started = _cpu()
    vmid = bias_vmid(corner)
    result["vmid"] = float(vmid)
    timed("vmid", started)

    # The oscillator runs use the divider only as a load on the tank. Its range
    # and the start-up take the netlist as handed over.
    tank = tank_view(corner) if {"bands", "lock", "miller"} & set(parts) else corner

    # Oscillator bands
    curves, amplitude, f_top = None, None, None
    if "bands" in parts:
        started = _cpu()
        curves, amplitude = band_curves(tank, vmid)
        f_top = curves[BANDS[-1]]["f"][-1]
        result["bands"] = curves
        timed("bands", started)

    # Lock point and fit
    if "lock" in parts:
        started = _cpu()
        if curves is not None:
            band = nearest_band(curves, vmid)
            estimate = lock_estimate(curves[band]["v"], curves[band]["f"])
        else:
            band, seen = search_band(tank, vmid)
            step = SECANT_STEP if seen[band] < TARGET else -SECANT_STEP
            second = short_runs(tank, band, [vmid + step], "secant")[0][0]
            estimate = lock_estimate([vmid, vmid + step], [seen[band], second])
        estimate = float(np.clip(estimate, WINDOW[0] - 0.1, WINDOW[1] + 0.1))
        result["band"] = int(band)
        result["lock"] = lock_fit(tank, band, estimate)
        timed("lock", started)

    # Pump
    if "pump" in parts:
        started = _cpu()
        result["icp_up"], result["icp_dn"] = pump_currents(corner, vmid)
        timed("pump", started)

    # Pump charge near zero skew
    if "charge" in parts:
        if "lock" not in result:
            raise ValueError("the charge part runs at the lock point, so it needs the lock part")
        started = _cpu()
        result["charge"] = pump_charge(corner, result["lock"]["v0"])
        timed("charge", started)

    # Filter
    if "filter" in parts:
        started = _cpu()
        values = filter_run(corner, vmid)
        result.update(r=values["r"], c1=values["c1"], c2=values["c2"])
        timed("filter", started)

    # Miller divider
    if "miller" in parts:
        started = _cpu()
        if amplitude is None:
            f_top, amplitude = range_ends(tank)
        (low, low_gap), (high, high_gap) = miller_range(corner, amplitude, f_top)
        result.update(miller_low=float(low), miller_high=float(high),
                      miller_low_gap=float(low_gap), miller_high_gap=float(high_gap),
                      oscillator_top=float(f_top))
        timed("miller", started)
