# ------------------------------------------------------------------------------
# test_loop.py: phase error, settling and correction
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from paprika.loop import (cubic_gain, cubic_voltage, first_correction, is_settled, model_error,
                          output_stage, phase_errors, secant_gain, settling, step_figures)
from paprika.measure import MeasureError

PERIOD = 4e-9


def test_phase_error_sign_follows_the_lagging_edge():
    ref = np.arange(10) * PERIOD + 1e-9
    _, lag = phase_errors(ref, ref + 30e-12, PERIOD)
    _, lead = phase_errors(ref, ref - 30e-12, PERIOD)
    assert lag == pytest.approx(np.full(10, 30e-12))
    assert lead == pytest.approx(np.full(10, -30e-12))


def test_phase_error_pairs_each_reference_edge_once():
    ref = np.arange(5) * PERIOD
    fb = np.arange(5) * PERIOD + 1.5e-9
    times, error = phase_errors(ref, fb, PERIOD)
    assert times.size == 5
    assert error == pytest.approx(np.full(5, 1.5e-9))


def test_phase_error_refuses_garbled_edges():
    with pytest.raises(MeasureError):
        phase_errors([0.0], [0.0, 1.0], PERIOD)
    with pytest.raises(MeasureError):
        phase_errors([2e-9, 1e-9], [1e-9, 2e-9], PERIOD)


def ringing(times, offset, amplitude, tau):
    return offset + amplitude * np.exp(-times / tau) * np.cos(2 * np.pi * 1.3e6 * times)


def test_settled_with_an_offset_of_30_ps():
    times = np.arange(0, 4e-6, PERIOD)
    figures = settling(times, ringing(times, 30e-12, 1e-9, 0.25e-6), 1e-6)
    assert figures["mean"] == pytest.approx(30e-12, abs=0.5e-12)
    assert is_settled(figures)


def test_still_ringing_is_not_settled():
    times = np.arange(0, 4e-6, PERIOD)
    figures = settling(times, ringing(times, 0.0, 1e-9, 2e-6), 1e-6)
    assert figures["deviation"] > 100e-12
    assert not is_settled(figures)


def test_slow_drift_is_caught_by_the_halves():
    times = np.arange(0, 4e-6, PERIOD)
    drifting = 5e-6 * (times - 3e-6)
    figures = settling(times, drifting, 1e-6)
    assert figures["deviation"] <= 10e-12
    assert figures["drift"] == pytest.approx(2.5e-12, rel=0.05)
    assert not is_settled(figures)


def test_settling_needs_the_whole_window():
    times = np.arange(0, 0.5e-6, PERIOD)
    with pytest.raises(MeasureError):
        settling(times, np.zeros_like(times), 1e-6)
    with pytest.raises(MeasureError):
        settling(times, np.full_like(times, np.nan), 0.1e-6)


def test_first_correction_sign_up_and_down():
    time = np.linspace(0, 10e-9, 1001)
    step = np.where(time > 5e-9, 2e-3, 0.0)
    assert first_correction(time, 0.6 + step, 5e-9) == pytest.approx(2e-3)
    assert first_correction(time, 0.6 - step, 5e-9) == pytest.approx(-2e-3)


def test_first_correction_outside_the_run_fails():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        first_correction(time, np.zeros_like(time), 20e-9)


# ------------------------------------------------------------------------------
# Step response and model agreement
# ------------------------------------------------------------------------------

PLAN = {"icp": 50e-6, "r": 8.1e3, "c1": 60e-12, "kvco": 670e6, "ratio": 32}
STEP = 200e-12
STEP_AT = 1e-6


def linear_loop(icp, r, c1, kvco, ratio, offset=0.0, stop=4e-6, dt=0.5e-9):
    """Phase error of the linear type-II loop without C2 at every reference edge,
    after a reference step of STEP at STEP_AT. RK4 on the error and the charge
    of C1; the reference edges fall on every eighth point."""
    def slope(state):
        error, vc = state
        current = icp * error / PERIOD
        return np.array([-PERIOD * kvco * (current * r + vc) / ratio, current / c1])

    state = np.zeros(2)
    times, errors = [], []
    for k in range(int(round(stop / dt)) + 1):
        now = k * dt
        if abs(now - STEP_AT) < dt / 2:
            state[0] -= STEP
        if k % int(round(PERIOD / dt)) == 0:
            times.append(now)
            errors.append(state[0] + offset)
        k1 = slope(state)
        k2 = slope(state + dt / 2 * k1)
        k3 = slope(state + dt / 2 * k2)
        k4 = slope(state + dt * k3)
        state = state + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    return np.array(times), np.array(errors)


def figures_of(gain_share=1.0, c1_share=1.0, offset=0.0):
    values = dict(PLAN, kvco=PLAN["kvco"] * gain_share, c1=PLAN["c1"] * c1_share)
    times, errors = linear_loop(**values, offset=offset)
    figures = step_figures(times, errors, STEP_AT, STEP)
    figures["gain"] = values["kvco"]
    return figures


def test_critically_damped_step_matches_the_closed_form():
    # zeta = 1: the error is (1 - x) exp(-x) of the step with x = wn t, so the
    # undershoot is exp(-2) and a tenth is reached where (1 - x) exp(-x) = 0.1
    wn = 4e6
    c1 = PLAN["icp"] * PLAN["kvco"] / (PLAN["ratio"] * wn ** 2)
    r = 2 * wn * PLAN["ratio"] / (PLAN["icp"] * PLAN["kvco"])
    times, errors = linear_loop(PLAN["icp"], r, c1, PLAN["kvco"], PLAN["ratio"])
    figures = step_figures(times, errors, STEP_AT, STEP)
    x = 0.5
    for _ in range(50):
        x -= ((1 - x) * np.exp(-x) - 0.1) / ((x - 2) * np.exp(-x))
    assert figures["undershoot"] == pytest.approx(np.exp(-2) * STEP, rel=0.01)
    assert figures["fall"] == pytest.approx(x / wn, rel=0.02)
    assert figures["before"] == pytest.approx(0.0, abs=1e-15)


def test_the_same_loop_agrees_with_itself():
    nominal = figures_of()
    terms = model_error(nominal, figures_of())
    assert terms["worst"] == pytest.approx(0.0, abs=1e-9)


def test_an_offset_before_the_step_changes_nothing():
    terms = model_error(figures_of(), figures_of(offset=-27e-12))
    assert terms["worst"] == pytest.approx(0.0, abs=1e-6)


def test_four_fifths_of_the_gain_is_caught():
    terms = model_error(figures_of(), figures_of(gain_share=0.8))
    assert terms["gain"] == pytest.approx(20.0)
    assert terms["worst"] >= 20.0
    assert terms["worst"] == max(terms["undershoot"], terms["fall"], terms["gain"])


def test_half_the_integrating_capacitor_is_caught():
    terms = model_error(figures_of(), figures_of(c1_share=0.5))
    assert terms["gain"] == 0.0
    assert terms["worst"] >= 20.0


def test_terms_are_taken_against_the_transistors():
    nominal, low = figures_of(), figures_of(gain_share=0.8)
    assert model_error(nominal, low)["gain"] == pytest.approx(20.0)
    assert model_error(low, nominal)["gain"] == pytest.approx(25.0)


def test_worst_term_in_either_place():
    transistor = {"undershoot": 20e-12, "fall": 200e-9, "gain": 700e6}
    assert model_error(transistor, dict(transistor, undershoot=26e-12))["worst"] == pytest.approx(30.0)
    assert model_error(transistor, dict(transistor, fall=120e-9))["worst"] == pytest.approx(40.0)
    assert model_error(transistor, dict(transistor, gain=840e6))["worst"] == pytest.approx(20.0)


def test_undershoot_is_the_opposite_peak_not_the_step():
    times, errors = linear_loop(**PLAN)
    figures = step_figures(times, errors, STEP_AT, STEP)
    late = times >= STEP_AT
    assert figures["undershoot"] == pytest.approx(errors[late].max(), rel=1e-9)
    assert figures["undershoot"] < 0.5 * STEP


def test_missing_or_garbled_step_responses_fail():
    times, errors = linear_loop(**PLAN)
    cases = [
        (times[:0], errors[:0]),                               # empty
        (times, errors[:-1]),                                  # lengths differ
        (times, np.where(times > 2e-6, np.nan, errors)),       # not finite
        (times[::-1], errors[::-1]),                           # time runs back
        (times[times >= STEP_AT], errors[times >= STEP_AT]),   # nothing before the step
        (times[times < 1.3e-6], errors[times < 1.3e-6]),       # ends before the undershoot
        (times, np.zeros_like(errors)),                        # no step
    ]
    for case_times, case_errors in cases:
        with pytest.raises(MeasureError):
            step_figures(case_times, case_errors, STEP_AT, STEP)


def test_model_error_refuses_missing_or_zero_figures():
    transistor = {"undershoot": 20e-12, "fall": 200e-9, "gain": 700e6}
    with pytest.raises(MeasureError):
        model_error(transistor, {"undershoot": 20e-12, "fall": 200e-9})
    with pytest.raises(MeasureError):
        model_error(dict(transistor, gain=0.0), transistor)
    with pytest.raises(MeasureError):
        model_error(transistor, dict(transistor, fall=float("nan")))


def test_cubic_law_gain_and_lock_voltage():
    lock = {"v0": 0.57, "f0": 7.99e9, "k1": 700e6, "k2": -2e8, "k3": -1e9}
    vctrl = cubic_voltage(lock, 8.0e9)
    dv = vctrl - 0.57
    assert 7.99e9 + 700e6 * dv - 2e8 * dv ** 2 - 1e9 * dv ** 3 == pytest.approx(8.0e9, abs=1e3)
    assert cubic_gain(lock, 0.59) == pytest.approx(700e6 - 2 * 2e8 * 0.02 - 3 * 1e9 * 0.02 ** 2)


def test_secant_gain_from_a_sweep():
    volts = 0.57 + 0.01 * np.arange(-3, 4)
    freqs = 8e9 + 700e6 * (volts - 0.57) + 3e9 * (volts - 0.57) ** 2
    assert secant_gain(volts, freqs, 0.571) == pytest.approx(700e6, rel=1e-6)
    assert secant_gain(volts, freqs, 0.59) == pytest.approx(700e6 + 6e9 * 0.02, rel=1e-6)
    with pytest.raises(MeasureError):
        secant_gain(volts, freqs, 0.65)
    with pytest.raises(MeasureError):
        secant_gain(volts, np.full_like(freqs, np.nan), 0.57)


# ------------------------------------------------------------------------------
# Output stage copy
# ------------------------------------------------------------------------------

DIVIDER = """.subckt other a q vdd vss
xmo1n q a vss vss sg13_lv_nmos w=9u l=0.13u
.ends other
.subckt cmosdiv4 clk rstb q vdd vss
xmg2n b2 q2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmo1n qn q2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmo1p qn q2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmo2n q qn vss vss sg13_lv_nmos w=2u l=0.13u
xmo2p q qn vdd vdd sg13_lv_pmos w=4u l=0.13u
cwck ck vss 3f
cwq q vss 5f
.ends cmosdiv4
"""


def test_output_stage_takes_the_stage_and_its_loads():
    stage = output_stage(DIVIDER, "cmosdiv4", "q2", "xmo").splitlines()
    assert stage[0] == ".subckt fbstage q2 q vdd vss" and stage[-1] == ".ends fbstage"
    assert [line.split()[0] for line in stage[1:-1]] == ["xmo1n", "xmo1p", "xmo2n", "xmo2p", "cwq"]
    assert "w=2u" in stage[3] and "w=9u" not in "\n".join(stage)


def test_output_stage_refuses_a_missing_cell_or_stage():
    with pytest.raises(MeasureError):
        output_stage(DIVIDER, "tspcdiv2", "q2", "xmo")
    with pytest.raises(MeasureError):
        output_stage(DIVIDER, "cmosdiv4", "q2", "xmz")
    with pytest.raises(MeasureError):
        output_stage(DIVIDER.replace("xmo2n q ", "xmo2n qx ").replace("xmo2p q ", "xmo2p qx "),
                     "cmosdiv4", "q2", "xmo")
