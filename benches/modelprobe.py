#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# modelprobe.py: behavioural loop model runs at one corner
# ------------------------------------------------------------------------------

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from paprika import model, spice                                        # noqa: E402

STEP = 200e-12


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def parameters(corner):
    """Measured block values where paprika.blocks exists, the loop plan's otherwise."""
    try:
        from paprika import blocks
    except ImportError:
        print("parameters: loop plan", file=sys.stderr)
        return model.plan_params(corner.vdd), 0
    print("parameters: measured", file=sys.stderr)
    return blocks.measure(corner), 1


def step_figures(times, errors, step=STEP):
    """Undershoot about the pre-step mean, time to 10% of the step, and the final mean."""
    before = (times >= model.STEP_AT - 0.5e-6) & (times < model.STEP_AT)
    after = times >= model.STEP_AT
    if np.count_nonzero(before) < 10 or np.count_nonzero(after) < 10:
        raise spice.SimulationError("too few edges about the step")
    pre = errors[before].mean()
    moved = errors[after] - pre
    inside = np.nonzero(np.abs(moved) <= 0.1 * step)[0]
    if inside.size == 0:
        raise spice.SimulationError("the error never falls to 10% of the step")
    final = errors[times >= times[-1] - 0.5e-6].mean()
    return {"pre": pre, "first": moved[0], "undershoot": moved.max(),
            "tenth": times[after][inside[0]] - model.STEP_AT, "final": final}


def main():
    corner = spice.Corner()
    params, measured = parameters(corner)
    spice.report("measured", measured)
    print(f"params {params}", file=sys.stderr)

    # Step response
    start = cpu_seconds()
    times, errors = model.step_response(corner, params, STEP)
    figures = step_figures(times, errors)
    spice.report("step_cpu_s", cpu_seconds() - start)
    spice.report("step_pre_ps", figures["pre"] * 1e12)
    spice.report("step_first_ps", figures["first"] * 1e12)
    spice.report("undershoot_ps", figures["undershoot"] * 1e12)
    spice.report("tenth_ns", figures["tenth"] * 1e9)
    spice.report("step_final_ps", figures["final"] * 1e12)

    # Cold start
    start = cpu_seconds()
    cold = model.cold_start(corner, params)
    spice.report("cold_cpu_s", cpu_seconds() - start)
    spice.report("locked", int(cold["locked"]))
    spice.report("cal_fail", int(cold["cal_fail"]))
    spice.report("band", cold["band"])
    spice.report("vctrl_v", cold["vctrl"])
    print(f"states {cold['states']}\nbands {cold['bands']}", file=sys.stderr)
    if cold["locked"]:
        spice.report("lock_time_us", cold["lock_time"] * 1e6)

    # Runaway
    start = cpu_seconds()
    away = model.runaway(corner, params)
    spice.report("runaway_cpu_s", cpu_seconds() - start)
    spice.report("runaway_lost", int(away["lost"]))
    spice.report("runaway_relocked", int(away["relocked"]))
    spice.report("runaway_vctrl_top_v", away["vctrl_top"])
    spice.report("runaway_top_ghz", away["frequency_top"] * 1e-9)
    if away["relocked"]:
        spice.report("relock_time_us", away["relock_time"] * 1e6)
        spice.report("relock_band", away["band"])
        print(f"relock states {away['states']}\nrelock bands {away['bands']}", file=sys.stderr)


if __name__ == "__main__":
    main()
