#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py: loop model and closed-loop benches
# ------------------------------------------------------------------------------

import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from paprika import oscillator, spice                                  # noqa: E402
from paprika.pfdcp import drop_repeats                                 # noqa: E402
from paprika.loop import (cubic_gain, cubic_voltage, first_correction, is_settled,  # noqa: E402
                          model_error, output_stage, phase_errors, secant_gain, settling,
                          step_figures)
from paprika.measure import MeasureError, crossings, cycles_between    # noqa: E402
import budget                                                          # noqa: E402

# ------------------------------------------------------------------------------
# Loop plan
# ------------------------------------------------------------------------------

FREF          = 250e6
PERIOD        = 1 / FREF
RATIO         = 32
TARGET        = RATIO * FREF
WINDOW        = (0.35, 0.80)
GAIN_SPAN     = 0.010
KICK_ERROR    = 0.2e-9
KICK_CYCLES   = 10
OPEN_STOP     = 8e-9
MILLER_KICK_AMPS  = 100e-6
MILLER_KICK_DECAY = 5e9       # 1/s, gone within the first nanosecond

# Settling run
# From the 1 ns preset error the loop settles within 2 ps of its mean by about
# 2.1 us at tt and ss, so the judged microsecond ends at 3.3 us with the step.
# The undershoot peaks 0.38 us to 0.47 us after the step, and the run ends
# 0.7 us after it.
SETTLE_ERROR  = 1e-9
SETTLE_JUDGE  = 1e-6
STEP_AT       = 3.3e-6
STEP          = 200e-12
SETTLE_STOP   = 4.0e-6
AFTER_JUDGE   = 0.25e-6
REF_DELAY     = 0.5e-9
EDGE          = 30e-12

# The fitted oscillator emits the 250 MHz clock into a copy of cmosdiv4's own
# output stage, taken from the corner's netlist, so fb reaches the PFD with the
# divider's edge. The flip-flops stay out, because clocking them at 1 GHz tripled
# the run. The stage delay only places the first edge; the run prints the error.
STAGE         = "cmosdiv4"
STAGE_INPUT   = "q2"
STAGE_PREFIX  = "xmo"
STAGE_DELAY   = 60e-12
COUNT_INPUT   = "3f"          # clock input of the count divider on fb

# A time step that crosses the oscillator's edge in one go moved single fb edges
# by up to 20 ps, so the step is held at EDGE_STEP within EDGE_SPAN of a period
# about every rising edge.
EDGE_STEP     = 5e-12
EDGE_SPAN     = 0.015

TOP = spice.ROOT / "spice" / "paprika.sp"


def reference(delay, vdd):
    """250 MHz CMOS reference with 30 ps edges behind 200 Ohm of rppd."""
    high = PERIOD / 2 - 30e-12
    return (f"vref refsrc 0 pulse(0 {vdd} {delay:.6e} 30p 30p {high:.6e} {PERIOD:.6e})\n"
            "xrref refsrc ref_clk 0 rppd w=1u l=0.77u b=0")


# ------------------------------------------------------------------------------
# Oscillator gain
# ------------------------------------------------------------------------------

def transistor_gain(corner, band, vctrl):
    """Slope of the transistor oscillator over VCTRL +-10 mV, with runs as long as the fit's."""
    from paprika import blocks

    volts = [vctrl - GAIN_SPAN, vctrl + GAIN_SPAN]
    found = blocks.short_runs(corner, band, volts, "gain", stop_ns=blocks.FIT_RUN_NS,
                              from_ns=blocks.FIT_FROM_NS)
    return secant_gain(volts, [frequency for frequency, _ in found], vctrl, GAIN_SPAN)


# ------------------------------------------------------------------------------
# Settling run
# ------------------------------------------------------------------------------

def reference_step(vdd, delay, step_at, step):
    """The reference, with every edge from STEP_AT on late by STEP, behind 200 Ohm
    of rppd. STEP_AT must fall while both sources are low."""
    if not PERIOD / 2 + EDGE < (step_at - delay) % PERIOD < PERIOD - step:
        raise ValueError(f"the step at {step_at:g} s falls while the reference is high")
    high = PERIOD / 2 - EDGE
    shape = f"{EDGE:.3e} {EDGE:.3e} {high:.6e} {PERIOD:.6e}"
    return (f"vrefa refa 0 pulse(0 {vdd} {delay:.6e} {shape})\n"
            f"vrefb refb 0 pulse(0 {vdd} {delay + step:.6e} {shape})\n"
            f"bref  refsrc 0 v = time < {step_at:.6e} ? v(refa) : v(refb)\n"
            "xrref refsrc ref_clk 0 rppd w=1u l=0.77u b=0")


def settling_deck(corner, model, osdi, stop=SETTLE_STOP, step_at=STEP_AT, step=STEP):
    vdd = corner.vdd
    first_edge = REF_DELAY + SETTLE_ERROR - STAGE_DELAY
    phase = 1 - first_edge * model["f0"] / RATIO
    stage = output_stage(corner.netlist.read_text(errors="replace"), STAGE, STAGE_INPUT, STAGE_PREFIX)

    return f"""
.model vcodiv_fit vcodiv v0={model['v0']:.6e} f0={model['f0']:.6e} k1={model['k1']:.6e}
+ k2={model['k2']:.6e} k3={model['k3']:.6e} ratio={RATIO} phase={phase:.6f} vhigh={vdd}
+ edge_step={EDGE_STEP:.3e} edge_span={EDGE_SPAN} edge_every=1 edge_first=1

{stage}

vsup   avdd 0 {{vdd}}
ven    en   0 {{vdd}}
vhold  hold 0 0
{reference_step(vdd, REF_DELAY - EDGE / 2, step_at, step)}

xbias  en iref_cp ibias_cml ibias_vco vmid avdd 0 bias
xpfd   ref_clk fb up upb dn dnb avdd 0 pfd
xcp    up upb dn dnb hold vmid iref_cp dummy vctrl avdd 0 chargepump
xota   vctrl dummy dummy ibias_cml avdd 0 ota
xlf    vctrl 0 loopfilter
nvco   vctrl {STAGE_INPUT} 0 vcodiv_fit
xstage {STAGE_INPUT} fb avdd 0 fbstage

cw_fb    fb       0 6f
cl_count fb       0 {COUNT_INPUT}
cw_vctrl vctrl    0 10f
cw_up    up       0 3f
cw_dn    dn       0 3f

.ic v(vctrl)={model['v0']:.6f} v(xlf.nz)={model['v0']:.6f}
{pfd_reset('', vdd)}
.option method=trap

.control
pre_osdi {osdi}
tran 5p {stop:.6e} 0 100p
wrdata settle.txt v(ref_clk) v(fb) v(vctrl)
.endc
"""


def start_settling(corner, model):
    """Transistor PFD, pump, ota, filter and feedback divider around the fitted
    oscillator, settled from a preset error and then given a reference step.
    The first edges come early enough that every clock starts low, as a clock that
    starts high leaves the PFD's flip-flop set through its master."""
    from paprika.model import compile_models

    osdi, = compile_models(corner.folder, ("vcodiv",))
    return spice.start(corner, "settle", settling_deck(corner, model, osdi), minutes=60)


def settling_figures(corner, run):
    """Settling and step figures of a started settling run, once it has ended."""
    from paprika.model import model_warnings

    vdd = corner.vdd
    model_warnings(run.wait())
    wave = drop_repeats(spice.read_wrdata(corner.folder / "settle.txt", ["ref", "fb", "vctrl"]))
    ref = crossings(wave["time"], wave["ref"], vdd / 2, "rise")
    fb = crossings(wave["time"], wave["fb"], vdd / 2, "rise")
    times, errors = phase_errors(ref, fb, PERIOD)

    before = times < STEP_AT
    figures = settling(times[before], errors[before], SETTLE_JUDGE)
    window = (wave["time"] >= STEP_AT - SETTLE_JUDGE) & (wave["time"] < STEP_AT)
    figures["vctrl"] = float(np.mean(wave["vctrl"][window]))
    figures["first_error"] = float(errors[0])
    figures["after"] = settling(times[~before], errors[~before], AFTER_JUDGE)
    figures["step"] = step_figures(times, errors, STEP_AT, STEP, before=SETTLE_JUDGE)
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

* The run has no noise, and a balanced Miller divider would wait on its own
* slow start, so decaying fin/2 currents at the mixer output start it dividing.
* It grows from one quadrature alone, so the second kick is in the other.
ikickp 0 xtop.xmil.mixp dc 0 sin(0 {MILLER_KICK_AMPS:.3g} {TARGET / 2:.6g} 0.1n {MILLER_KICK_DECAY:.3g})
ikickn xtop.xmil.mixn 0 dc 0 sin(0 {MILLER_KICK_AMPS:.3g} {TARGET / 2:.6g} 0.1n {MILLER_KICK_DECAY:.3g})
ikickq 0 xtop.xmil.mixp dc 0 sin(0 {MILLER_KICK_AMPS:.3g} {TARGET / 2:.6g} 0.6n {MILLER_KICK_DECAY:.3g} 90)
ikickr xtop.xmil.mixn 0 dc 0 sin(0 {MILLER_KICK_AMPS:.3g} {TARGET / 2:.6g} 0.6n {MILLER_KICK_DECAY:.3g} 90)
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
    opened = drop_repeats(spice.read_wrdata(corner.folder / "open.txt", names))
    fb = crossings(opened["time"], opened["fb"], vdd / 2, "rise")
    result["open_edges"] = fb.size
    if fb.size < 2 or fb[0] < KICK_ERROR + 0.5e-9 or fb[0] + 3e-9 > OPEN_STOP:
        return result

    # A chain that divides by 32 gives exactly two feedback edges in the open run.
    # More edges mean fewer cycles between them, which no settling can mend, so
    # the closed run is skipped.
    if fb.size > round(OPEN_STOP / PERIOD):
        osc = crossings(opened["time"], opened["tankp"] - opened["tankn"], 0.0, "rise")
        result["open_counts"] = cycles_between(osc, fb)
        return result

    # Closed loop: reference placed KICK_ERROR ahead of the first feedback edge
    stop = fb[0] + KICK_CYCLES * PERIOD + 0.5e-9
    ref_line = reference(fb[0] - KICK_ERROR - 15e-12, vdd)
    spice.run(corner, "closed", transistor_deck(corner, band, vlock, ref_line, stop),
              extra_includes=[TOP], minutes=40)
    wave = drop_repeats(spice.read_wrdata(corner.folder / "trun.txt", names))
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

def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


@contextmanager
def timed(part):
    """Wall and CPU seconds of PART on stderr, ngspice included."""
    wall, cpu = time.monotonic(), cpu_seconds()
    yield
    print(f"time {part}: {time.monotonic() - wall:.1f} s wall, {cpu_seconds() - cpu:.1f} s CPU",
          file=sys.stderr, flush=True)


def report_blocks(params):
    """The block values that the measurement returned, in the units of the tables."""
    scales = (("vmid", "vmid_v", 1), ("icp_up", "icp_up_ua", 1e6), ("icp_dn", "icp_dn_ua", 1e6),
              ("r", "r_kohm", 1e-3), ("c1", "c1_pf", 1e12), ("c2", "c2_pf", 1e12),
              ("miller_low", "miller_low_ghz", 1e-9), ("miller_high", "miller_high_ghz", 1e-9),
              ("startup", "startup_ns", 1e9))
    if "band" in params:
        spice.report("band", params["band"])
    if "lock" in params:
        lock = params["lock"]
        spice.report("vlock_v", lock["v0"])
        spice.report("kvco_mhz_per_v", lock["k1"] / 1e6)
        spice.report("fit_residual_pct", 100 * lock["residual"])
    for key, name, scale in scales:
        if key in params:
            spice.report(name, params[key] * scale)
    if "charge" in params:
        charge = params["charge"]
        for key, name, scale in (("slope", "pump_gain_ua", 1e6), ("icp", "pump_far_ua", 1e6),
                                 ("qx", "pump_qx_fc", 1e15), ("sx", "pump_sx_ps", 1e12),
                                 ("q0", "pump_q0_fc", 1e15), ("residual", "pump_fit_rms_fc", 1e15)):
            spice.report(name, charge[key] * scale)
        spice.report("charge_cpu_s", params["cpu"]["charge"])


def report_loop_equations(params):
    """Bandwidth, crossover, margin and peaking of the loop equations at the block values."""
    from paprika import loopeq

    figures = loopeq.figures(params)
    spice.report("bandwidth_mhz", figures["bandwidth"] / 1e6)
    spice.report("crossover_mhz", figures["crossover"] / 1e6)
    spice.report("phase_margin_deg", figures["phase_margin"])
    spice.report("peaking_db", figures["peaking"])


def loopgain_bench(corner):
    from paprika import blocks

    with timed("blocks"):
        params = blocks.measure(corner, ("lock", "charge", "filter"))
    report_blocks(params)
    report_loop_equations(params)


def model_bench(corner):
    from paprika import blocks, model

    with timed("blocks"):
        params = blocks.measure(corner)
    report_blocks(params)
    report_loop_equations(params)

    # The runaway run starts cold, so its first lock is the cold start. The
    # noise budget shares nothing with it, so it runs beside it.
    with timed("cold start, runaway and noise budget"), ThreadPoolExecutor(1) as pool:
        noise = pool.submit(budget.measure, corner, params)
        runaway = model.runaway(corner, params)
        noise = noise.result()
    cold = runaway["first_lock"]
    spice.report("cold_locked", int(bool(cold["locked"])))
    spice.report("cal_fail", int(bool(cold["cal_fail"])))
    spice.report("cold_band", cold["band"])
    if cold["locked"]:
        spice.report("lock_time_us", cold["lock_time"] * 1e6)
    spice.report("runaway_lost", int(bool(runaway["lost"])))
    spice.report("runaway_relocked", int(bool(runaway["relocked"])))

    # Noise budget, an estimate from sensitivities and device noise
    budget.report(noise, corner.folder)


def loop_bench(corner):
    from paprika import blocks, model

    with timed("blocks"):
        params = blocks.measure(corner, ("lock", "pump", "charge", "filter"))
    report_blocks(params)
    lock, band = params["lock"], params["band"]

    # Model step
    with timed("model step"):
        model_times, model_errors = model.step_response(corner, params, step=STEP)
    modelled = step_figures(model_times, model_errors, model.STEP_AT, STEP)
    model_lock = cubic_voltage(lock, TARGET)
    modelled["gain"] = cubic_gain(lock, model_lock)

    # Settling run beside the ten cycles on transistors
    # The two runs share nothing, so the settling run starts first and runs beside
    # the transistor run. A chain that counts wrong or a first step of the wrong
    # sign can't be mended by settling, so the bench then stops the settling run
    # and reports locked = 0, and a run of the broken chain costs minutes.
    settle = start_settling(corner, lock)
    try:
        with timed("transistor run"):
            kicked = transistor_run(corner, band, lock["v0"])
        counts = kicked["counts"]
        spice.report("open_edges", kicked["open_edges"])
        if "open_counts" in kicked:
            spice.report("open_cycles_min", kicked["open_counts"].min())
            spice.report("open_cycles_max", kicked["open_counts"].max())
        spice.report("intervals", counts.size)
        if counts.size:
            spice.report("cycles_min", counts.min())
            spice.report("cycles_max", counts.max())
            spice.report("kick_error_ps", kicked["first_error"] * 1e12)
            spice.report("correction_mv", kicked["correction"] * 1e3)
        if "power" in kicked:
            spice.report("power_mw", kicked["power"] * 1e3)
        counted = counts.size >= KICK_CYCLES - 3 and bool(np.all(counts == RATIO))
        opposed = np.sign(kicked["correction"]) == np.sign(kicked["first_error"]) != 0
        if not (counted and opposed):
            print("transistor run: wrong count or correction, settling run stopped", file=sys.stderr)
            spice.report("locked", 0)
            return

        with timed("settling run"):
            settled = settling_figures(corner, settle)
    finally:
        settle.stop()
    stepped = settled["step"]
    spice.report("settle_first_error_ps", settled["first_error"] * 1e12)
    spice.report("settle_mean_ps", settled["mean"] * 1e12)
    spice.report("settle_deviation_ps", settled["deviation"] * 1e12)
    spice.report("settle_drift_ps", settled["drift"] * 1e12)
    spice.report("settle_vctrl_v", settled["vctrl"])
    spice.report("settle_after_mean_ps", settled["after"]["mean"] * 1e12)

    inside = WINDOW[0] <= settled["vctrl"] <= WINDOW[1]
    locked = is_settled(settled) and inside and counted and opposed
    spice.report("locked", int(locked))

    # Model against transistors
    with timed("oscillator gain"):
        stepped["gain"] = transistor_gain(corner, band, model_lock)
    terms = model_error(stepped, modelled)
    spice.report("step_undershoot_ps", stepped["undershoot"] * 1e12)
    spice.report("step_fall_ns", stepped["fall"] * 1e9)
    spice.report("model_undershoot_ps", modelled["undershoot"] * 1e12)
    spice.report("model_fall_ns", modelled["fall"] * 1e9)
    spice.report("transistor_gain_mhz_per_v", stepped["gain"] / 1e6)
    spice.report("model_gain_mhz_per_v", modelled["gain"] / 1e6)
    spice.report("model_error_undershoot_pct", terms["undershoot"])
    spice.report("model_error_fall_pct", terms["fall"])
    spice.report("model_error_gain_pct", terms["gain"])
    spice.report("model_error_pct", terms["worst"])


STAGES = {"loopgain": loopgain_bench, "model": model_bench, "loop": loop_bench}


def main(argv):
    if len(argv) != 2 or argv[1] not in STAGES:
        print(f"usage: {Path(argv[0]).name} {'|'.join(STAGES)}", file=sys.stderr)
        return 2
    corner = spice.Corner()
    with timed(argv[1]):
        STAGES[argv[1]](corner)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
