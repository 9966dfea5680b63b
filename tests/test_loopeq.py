# ------------------------------------------------------------------------------
# test_loopeq.py: loop gain, bandwidth and phase margin
# ------------------------------------------------------------------------------

import math

import pytest

from paprika.loopeq import figures, ripple_spur
from paprika.measure import MeasureError

PLAN = {"lock": {"k1": 670e6}, "icp_up": 50e-6, "icp_dn": 50e-6,
        "charge": {"q0": 0.0, "icp": 50e-6, "qx": 0.0, "sx": 40e-12},
        "r": 8.1e3, "c1": 60e-12, "c2": 4.3e-12}


def loop(**changes):
    params = {key: (dict(value) if isinstance(value, dict) else value) for key, value in PLAN.items()}
    for key, value in changes.items():
        if key == "k1":
            params["lock"]["k1"] = value
        elif key in ("icp", "qx", "sx"):
            params["charge"][key] = value
        else:
            params[key] = value
    return params


def by_hand(icp, r, c1, c2, kvco, ratio=32):
    """Crossover and margin from the zero and pole, solved by fixed-point steps."""
    zero = 1 / (r * c1)
    pole = (c1 + c2) / (r * c1 * c2)
    gain = icp * kvco / (ratio * (c1 + c2))
    w = math.sqrt(gain)
    for _ in range(200):
        w = math.sqrt(gain * math.sqrt((1 + (w / zero) ** 2) / (1 + (w / pole) ** 2)))
    margin = math.degrees(math.atan(w / zero) - math.atan(w / pole))
    return w / (2 * math.pi), margin


def minus_3db_by_hand(icp, r, c1, c2, kvco, ratio=32):
    """-3 dB point of G/(1+G) by a plain frequency scan in 1 kHz steps."""
    last = None
    for step in range(1, 20001):
        f = 1e3 * step
        s = 2j * math.pi * f
        z = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
        g = icp * kvco * z / (ratio * s)
        if abs(g / (1 + g)) >= math.sqrt(0.5):
            last = f
    return last


# ------------------------------------------------------------------------------
# Second-order loop of the plan
# ------------------------------------------------------------------------------

def test_plan_loop_against_the_hand_figures():
    found = figures(PLAN)
    crossover, margin = by_hand(50e-6, 8.1e3, 60e-12, 4.3e-12, 670e6)
    assert found["crossover"] == pytest.approx(crossover, rel=1e-4)
    assert found["phase_margin"] == pytest.approx(margin, abs=0.01)
    assert found["bandwidth"] == pytest.approx(minus_3db_by_hand(50e-6, 8.1e3, 60e-12, 4.3e-12, 670e6),
                                               abs=1.5e3)


def test_plan_loop_reads_the_planned_values():
    found = figures(PLAN)
    assert found["crossover"] == pytest.approx(1.26e6, rel=0.01)
    assert found["phase_margin"] == pytest.approx(61.0, abs=0.1)
    assert found["bandwidth"] == pytest.approx(1.95e6, rel=0.01)
    assert found["peaking"] == pytest.approx(1.6, abs=0.1)


def test_bandwidth_sits_above_the_crossover():
    found = figures(PLAN)
    assert found["bandwidth"] / found["crossover"] == pytest.approx(1.55, abs=0.02)


# ------------------------------------------------------------------------------
# Slips the figures must show
# ------------------------------------------------------------------------------

def test_resistor_twice_or_half_moves_both_figures():
    nominal = figures(PLAN)
    for factor in (2.0, 0.5):
        changed = figures(loop(r=8.1e3 * factor))
        crossover, margin = by_hand(50e-6, 8.1e3 * factor, 60e-12, 4.3e-12, 670e6)
        assert changed["crossover"] == pytest.approx(crossover, rel=1e-4)
        assert changed["phase_margin"] == pytest.approx(margin, abs=0.01)
        assert changed["phase_margin"] < nominal["phase_margin"] - 10
        assert abs(math.log(changed["bandwidth"] / nominal["bandwidth"])) > math.log(1.5)


def test_swapped_capacitors_lose_the_margin():
    swapped = figures(loop(c1=4.3e-12, c2=60e-12))
    crossover, margin = by_hand(50e-6, 8.1e3, 4.3e-12, 60e-12, 670e6)
    assert swapped["phase_margin"] == pytest.approx(margin, abs=0.01)
    assert swapped["phase_margin"] < 10


def test_half_integrating_capacitor_fails_the_margin():
    assert figures(loop(c1=30e-12))["phase_margin"] == pytest.approx(49.2, abs=0.1)


def test_gain_is_the_charge_slope_at_zero_skew():
    # 40 uA far out and 1.2 fC over 40 ps give 70 uA at zero skew
    extra = figures(loop(icp=40e-6, qx=1.2e-15, sx=40e-12))
    crossover, margin = by_hand(70e-6, 8.1e3, 60e-12, 4.3e-12, 670e6)
    assert extra["crossover"] == pytest.approx(crossover, rel=1e-4)
    assert extra["phase_margin"] == pytest.approx(margin, abs=0.01)
    # the static currents no longer set the gain
    assert figures(loop(icp_up=25e-6, icp_dn=100e-6))["crossover"] == pytest.approx(
        figures(PLAN)["crossover"], rel=1e-9)
    assert figures(loop(k1=335e6))["crossover"] < 0.75 * figures(PLAN)["crossover"]


def test_scaled_filter_keeps_the_margin_at_a_higher_gain():
    # 1.4 times the gain through a filter of 1/1.4 the impedance reads the plan's loop
    scaled = figures(loop(icp=70e-6, r=8.1e3 / 1.4, c1=60e-12 * 1.4, c2=4.3e-12 * 1.4))
    plan = figures(PLAN)
    for key in ("crossover", "bandwidth", "phase_margin"):
        assert scaled[key] == pytest.approx(plan[key], rel=1e-6), key


# ------------------------------------------------------------------------------
# Missing or garbled parameters
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("key", ["r", "c1", "c2", "charge"])
def test_missing_value_fails(key):
    params = loop()
    del params[key]
    with pytest.raises(MeasureError):
        figures(params)


@pytest.mark.parametrize("key", ["icp", "qx", "sx"])
def test_missing_charge_value_fails(key):
    params = loop()
    del params["charge"][key]
    with pytest.raises(MeasureError):
        figures(params)


@pytest.mark.parametrize("change", [{"icp": 0.0}, {"sx": -40e-12}, {"qx": float("nan")}, {"sx": "40p"},
                                    {"icp": 20e-6, "qx": -2e-15}])
def test_garbled_charge_fails(change):
    with pytest.raises(MeasureError):
        figures(loop(**change))


@pytest.mark.parametrize("value", [0.0, -8.1e3, float("nan"), float("inf"), "8.1k", None, True])
def test_garbled_value_fails(value):
    with pytest.raises(MeasureError):
        figures(loop(r=value))


def test_missing_lock_fit_fails():
    params = loop()
    del params["lock"]
    with pytest.raises(MeasureError):
        figures(params)
    with pytest.raises(MeasureError):
        figures(loop(k1=-670e6))


# ------------------------------------------------------------------------------
# Supply ripple
# ------------------------------------------------------------------------------

FREE_LOOP = {"kvco": 1.0, "icp": 1e-9, "r": 8.1e3, "c1": 60e-12, "c2": 4.3e-12, "ratio": 32.0}
PLAN_LOOP = {"kvco": 670e6, "icp": 50e-6, "r": 8.1e3, "c1": 60e-12, "c2": 4.3e-12, "ratio": 32.0}


def test_ripple_spur_of_a_free_oscillator_is_the_modulation_index():
    # 700 MHz/V and 1 mV at 10 MHz: index 0.07, each sideband 20 log10(0.035)
    assert ripple_spur(FREE_LOOP, 700e6, 1e-3, 10e6) == pytest.approx(-29.12, abs=0.01)
    assert ripple_spur(FREE_LOOP, -700e6, 1e-3, 10e6) == pytest.approx(-29.12, abs=0.01)
    assert ripple_spur(FREE_LOOP, 700e6, 2e-3, 10e6) == pytest.approx(-29.12 + 6.02, abs=0.01)
    assert ripple_spur(FREE_LOOP, 700e6, 1e-3, 20e6) == pytest.approx(-29.12 - 6.02, abs=0.01)


def test_ripple_spur_falls_inside_the_loop_and_not_far_outside():
    inside = ripple_spur(PLAN_LOOP, 700e6, 1e-3, 100e3)
    free = ripple_spur(FREE_LOOP, 700e6, 1e-3, 100e3)
    assert inside < free - 20
    far = ripple_spur(PLAN_LOOP, 700e6, 1e-3, 100e6)
    assert far == pytest.approx(ripple_spur(FREE_LOOP, 700e6, 1e-3, 100e6), abs=0.2)


@pytest.mark.parametrize("bad", [(0.0, 1e-3, 1e6), (700e6, 0.0, 1e6), (700e6, 1e-3, -1e6),
                                 (float("nan"), 1e-3, 1e6), ("700e6", 1e-3, 1e6), (700e6, None, 1e6)])
def test_ripple_spur_of_garbled_input_fails(bad):
    with pytest.raises(MeasureError):
        ripple_spur(PLAN_LOOP, *bad)
