# ------------------------------------------------------------------------------
# test_startup.py: bias rise and divided clock settling
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from paprika.measure import MeasureError
from paprika.startup import (divide_ratio, final_value, rise_time, settle_time, smooth_sources, window_means,
                             window_settle)

PERIOD = 4e-9


def exponential(tau, start=5e-9, final=0.57, stop=200e-9):
    time = np.linspace(0, stop, 20001)
    value = np.where(time < start, 0.0, final * (1 - np.exp(-(time - start) / tau)))
    return time, value


def clock(periods, start=0.0):
    return start + np.concatenate([[0.0], np.cumsum(periods)])


# ------------------------------------------------------------------------------
# Bias rise
# ------------------------------------------------------------------------------

def test_rise_time_of_an_exponential_is_tau_ln10():
    time, value = exponential(10e-9)
    assert rise_time(time, value, 5e-9) == pytest.approx(10e-9 * np.log(10), rel=1e-3)


def test_rise_time_counts_from_start_not_from_zero():
    time, value = exponential(10e-9, start=20e-9)
    assert rise_time(time, value, 20e-9) == pytest.approx(23.03e-9, rel=1e-3)
    assert rise_time(time, value, 10e-9) == pytest.approx(33.03e-9, rel=1e-3)


def test_rise_time_fraction_is_of_the_final_value():
    time, value = exponential(10e-9, final=1e-5)
    half = rise_time(time, value, 5e-9, fraction=0.5)
    assert half == pytest.approx(10e-9 * np.log(2), rel=1e-3)


def test_final_value_is_the_mean_of_the_last_window():
    time = np.linspace(0, 100e-9, 1001)
    value = np.where(time > 90e-9, 2.0, 1.0)
    assert final_value(time, value, 5e-9) == pytest.approx(2.0)


def test_rise_time_refuses_a_value_that_never_rises():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError):
        rise_time(time, np.zeros_like(time), 5e-9)


def test_rise_time_refuses_a_value_already_up():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasureError):
        rise_time(time, np.full_like(time, 0.5), 5e-9)


def test_rise_time_refuses_garbled_waveforms():
    time, value = exponential(10e-9)
    with pytest.raises(MeasureError):
        rise_time(time[::-1], value, 5e-9)
    with pytest.raises(MeasureError):
        rise_time(time, value[:-1], 5e-9)
    value = value.copy()
    value[100] = np.nan
    with pytest.raises(MeasureError):
        rise_time(time, value, 5e-9)
    with pytest.raises(MeasureError):
        rise_time(time, value, 500e-9)


# ------------------------------------------------------------------------------
# Clock settling
# ------------------------------------------------------------------------------

def test_settle_time_is_the_edge_after_the_last_stray_period():
    periods = [6e-9, 5e-9, 4.2e-9] + [PERIOD] * 40
    edges = clock(periods, start=30e-9)
    settle, period, count = settle_time(edges, 2e-9)
    assert settle == pytest.approx(30e-9 + 15.2e-9 - 2e-9)
    assert period == pytest.approx(PERIOD)
    assert count == 43


def test_settle_time_allows_one_percent_and_not_more():
    inside = clock([PERIOD * 1.009] + [PERIOD] * 40)
    outside = clock([PERIOD * 1.011] + [PERIOD] * 40)
    assert settle_time(inside, 0.0)[0] == pytest.approx(0.0)
    assert settle_time(outside, 0.0)[0] == pytest.approx(PERIOD * 1.011)


def test_settle_time_catches_a_short_period_as_well_as_a_long_one():
    short = clock([PERIOD] * 10 + [0.75 * PERIOD] + [PERIOD] * 30)
    long = clock([PERIOD] * 10 + [1.25 * PERIOD] + [PERIOD] * 30)
    assert settle_time(short, 0.0)[0] == pytest.approx(10.75 * PERIOD)
    assert settle_time(long, 0.0)[0] == pytest.approx(11.25 * PERIOD)


def test_settle_time_uses_the_final_mean_period():
    edges = clock([3e-9] * 5 + [4.1e-9] * 40)
    settle, period, _ = settle_time(edges, 0.0)
    assert period == pytest.approx(4.1e-9)
    assert settle == pytest.approx(15e-9)


def test_settle_time_ignores_edges_before_start():
    edges = clock([1e-9] * 10 + [PERIOD] * 40)
    settle, _, count = settle_time(edges, 10e-9)
    assert settle == pytest.approx(0.0)
    assert count == 40


def test_settle_time_refuses_a_clock_still_moving_at_the_end():
    edges = clock([PERIOD] * 30 + [1.5 * PERIOD] + [PERIOD] * 5)
    with pytest.raises(MeasureError):
        settle_time(edges, 0.0)


def test_settle_time_refuses_too_few_edges():
    with pytest.raises(MeasureError):
        settle_time(clock([PERIOD] * 5), 0.0)
    with pytest.raises(MeasureError):
        settle_time([], 0.0)


def test_settle_time_refuses_garbled_edges():
    edges = clock([PERIOD] * 40)
    with pytest.raises(MeasureError):
        settle_time(edges[::-1], 0.0)
    broken = edges.copy()
    broken[5] = np.nan
    with pytest.raises(MeasureError):
        settle_time(broken, 0.0)


def test_pwl_current_sources_become_behavioural():
    text = ("vclk clk 0 pwl(0 0 1n 1.2)\n"
            "inoise tankp tankn pwl(0 0\n+ 2.0e-09 7e-07 2.025e-09 -1e-06\n+ 2.05e-09 0)\n"
            "xvco vmid tankp tankn vco")
    smooth = smooth_sources(text).split("\n")
    assert smooth[0] == "vclk clk 0 pwl(0 0 1n 1.2)"
    assert smooth[1] == "binoise tankp tankn i=pwl(time,"
    assert smooth[2] == "+ 0, 0, 2.0e-09, 7e-07, 2.025e-09, -1e-06, 2.05e-09, 0, 1, 0)"
    assert smooth[3] == "xvco vmid tankp tankn vco"


def test_garbled_pwl_source_fails():
    with pytest.raises(Exception):
        smooth_sources("inoise a b pwl(0 0\n+ 1n)")


def test_divide_ratio_counts_the_last_periods():
    tank = np.arange(4000) * 125e-12
    assert divide_ratio(tank[::32], tank) == pytest.approx(32.0)
    assert divide_ratio(tank[::16], tank) == pytest.approx(16.0)
    early = np.concatenate([tank[:640:28], tank[640::32]])
    assert divide_ratio(early, tank) == pytest.approx(32.0)
    assert divide_ratio(early, tank, periods=len(early) - 1) < 32.0


def test_divide_ratio_needs_clean_edges():
    tank = np.arange(400) * 125e-12
    with pytest.raises(MeasureError):
        divide_ratio(tank[:256:32], tank)
    with pytest.raises(MeasureError):
        divide_ratio(np.concatenate([tank[::32][:5], [np.nan], tank[::32][6:]]), tank)
    with pytest.raises(MeasureError):
        divide_ratio(tank[::32][::-1], tank)


# ------------------------------------------------------------------------------
# Settling to a tenth of a count
# ------------------------------------------------------------------------------

def creeping(tau, offset=0.01, count=1500):
    """Periods that start OFFSET away from PERIOD and close on it with time constant TAU."""
    periods = np.empty(count)
    time = 0.0
    for k in range(count):
        periods[k] = PERIOD * (1 + offset * np.exp(-time / tau))
        time += periods[k]
    return clock(periods)


def test_window_settle_of_an_exponential_creep():
    # 1 % decays to 0.039 % in tau times ln(25.6)
    expected = 200e-9 * np.log(0.01 / (0.1 / 256))
    settle, period, count = window_settle(creeping(200e-9), 0.0)
    assert settle == pytest.approx(expected, abs=8 * PERIOD)
    assert period == pytest.approx(PERIOD, rel=1e-5)
    assert count == 1500 // 8


def test_window_settle_catches_twice_the_time_constant_and_either_sign():
    slow, _, _ = window_settle(creeping(400e-9), 0.0)
    fast, _, _ = window_settle(creeping(200e-9), 0.0)
    assert slow == pytest.approx(2 * fast, rel=0.05)
    rising, _, _ = window_settle(creeping(200e-9, offset=-0.01), 0.0)
    assert rising == pytest.approx(fast, abs=8 * PERIOD)


def test_window_settle_counts_from_start():
    edges = creeping(200e-9) + 50e-9
    late, _, _ = window_settle(edges, 50e-9)
    early, _, _ = window_settle(creeping(200e-9), 0.0)
    assert late == pytest.approx(early, abs=1e-12)


def test_window_settle_of_a_run_still_creeping_at_its_end_fails():
    with pytest.raises(MeasureError):
        window_settle(creeping(3e-6), 0.0)


@pytest.mark.parametrize("edges", [np.array([0.0, 4e-9, 3e-9, 12e-9]), np.array([0.0, np.nan, 8e-9]),
                                   clock(np.full(40, PERIOD)), np.zeros((2, 2))])
def test_window_settle_of_garbled_or_short_edges_fails(edges):
    with pytest.raises(MeasureError):
        window_settle(edges, 0.0)


def test_window_means_of_whole_windows_only():
    edges = clock(np.concatenate([np.full(16, PERIOD), np.full(19, 2 * PERIOD)]))
    bounds, means = window_means(edges, 0.0, 8)
    assert means.size == 4
    assert means[:2] == pytest.approx([PERIOD, PERIOD], rel=1e-9)
    assert means[2:] == pytest.approx([2 * PERIOD, 2 * PERIOD], rel=1e-9)
    assert bounds[-1] == pytest.approx(edges[32], rel=1e-12)
    with pytest.raises(MeasureError):
        window_means(edges, 0.0, 0)
    with pytest.raises(MeasureError):
        window_means(edges[::-1], 0.0, 8)
