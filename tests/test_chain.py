# ------------------------------------------------------------------------------
# test_chain.py: division, delay and power of the divider chain
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from paprika.chain import average_power, delay, divides, least_level
from paprika.measure import MeasureError

PERIOD = 1 / 3.25e9


def edges(count, start=0.0, period=PERIOD):
    return start + period * np.arange(count)


# Division
def test_divide_by_16_passes():
    fast = edges(200)
    slow = fast[5::16] + 0.3 * PERIOD
    assert divides(fast, slow, 0.01, 1.19, 1.2) == 1


def test_divide_by_8_or_32_fails():
    fast = edges(400)
    assert divides(fast, fast[5::8] + 0.3 * PERIOD, 0.0, 1.2, 1.2) == 0
    assert divides(fast, fast[5::32] + 0.3 * PERIOD, 0.0, 1.2, 1.2) == 0


def test_one_slip_after_the_first_edges_fails():
    fast = edges(200)
    slow = np.concatenate((fast[5:70:16], fast[70::16] + 2 * PERIOD))
    assert divides(fast, slow, 0.0, 1.2, 1.2) == 0


def test_irregular_first_edges_are_left_out():
    fast = edges(200)
    slow = np.concatenate(([fast[1] + 0.1 * PERIOD], fast[20::16] + 0.3 * PERIOD))
    assert divides(fast, slow, 0.0, 1.2, 1.2, skip=2) == 1
    assert divides(fast, slow, 0.0, 1.2, 1.2, skip=0) == 0


def test_swing_short_of_either_rail_fails():
    fast = edges(200)
    slow = fast[5::16] + 0.3 * PERIOD
    assert divides(fast, slow, 0.15, 1.2, 1.2) == 0
    assert divides(fast, slow, 0.0, 1.05, 1.2) == 0
    assert divides(fast, slow, 0.13, 1.2, 1.2) == 0
    assert divides(fast, slow, 0.0, 1.07, 1.2) == 0
    assert divides(fast, slow, 0.11, 1.09, 1.2) == 1


def test_too_few_output_edges_read_zero():
    fast = edges(200)
    assert divides(fast, fast[5:80:16], 0.0, 1.2, 1.2, skip=2, intervals=4) == 0


def test_garbled_levels_or_edges_raise():
    fast = edges(200)
    slow = fast[5::16]
    with pytest.raises(MeasureError):
        divides(fast, slow, np.nan, 1.2, 1.2)
    with pytest.raises(MeasureError):
        divides(fast, slow[::-1], 0.0, 1.2, 1.2)


# Delay
def test_delay_from_the_last_input_edge():
    fast = edges(200)
    slow = fast[5::16] + 70e-12
    assert delay(fast, slow) == pytest.approx(70e-12, abs=1e-15)


def test_delay_is_not_taken_from_the_next_input_edge():
    fast = edges(200)
    slow = fast[5::16] + 0.8 * PERIOD
    assert delay(fast, slow) == pytest.approx(0.8 * PERIOD, abs=1e-15)


def test_delay_needs_an_input_edge_before_each_output_edge():
    with pytest.raises(MeasureError):
        delay(edges(10, start=1e-9), [0.5e-9])
    with pytest.raises(MeasureError):
        delay(edges(10), [])


# Power
def test_power_of_a_steady_and_a_pulsed_current():
    time = np.linspace(0, 10e-9, 1001)
    assert average_power(time, np.full_like(time, 1e-3), 1.2, 1e-9, 9e-9) == pytest.approx(1.2e-3, rel=1e-9)
    pulsed = np.where((time % 2e-9) < 0.5e-9, 4e-3, 0.0)
    assert average_power(time, pulsed, 1.2, 0.0, 8e-9) == pytest.approx(1.2e-3, rel=0.02)


def test_power_sign_follows_the_current_taken():
    time = np.linspace(0, 10e-9, 101)
    assert average_power(time, np.full_like(time, -2e-3), 1.2, 0.0, 10e-9) < 0


def test_power_window_and_garbled_current_raise():
    time = np.linspace(0, 10e-9, 101)
    current = np.full_like(time, 1e-3)
    with pytest.raises(MeasureError):
        average_power(time, current, 1.2, 5e-9, 11e-9)
    with pytest.raises(MeasureError):
        average_power(time, current, 1.2, 6e-9, 5e-9)
    current[50] = np.nan
    with pytest.raises(MeasureError):
        average_power(time, current, 1.2, 1e-9, 9e-9)
    with pytest.raises(MeasureError):
        average_power(time[:-1], current[1:], 1.2, 1e-9, 9e-9)


# Headroom
def test_least_level_takes_the_lower_wave_in_either_order():
    time = np.linspace(0, 10e-9, 101)
    high = 0.30 + 0.01 * np.sin(2e9 * time)
    low = 0.20 + 0.01 * np.sin(2e9 * time)
    assert least_level(time, [high, low], 2e-9) == pytest.approx(0.19, abs=2e-3)
    assert least_level(time, [low, high], 2e-9) == pytest.approx(0.19, abs=2e-3)


def test_least_level_leaves_out_the_start():
    time = np.linspace(0, 10e-9, 101)
    wave = np.where(time < 1e-9, 0.0, 0.25)
    assert least_level(time, [wave], 2e-9) == pytest.approx(0.25)
    assert least_level(time, [wave], 0.0) == pytest.approx(0.0)


def test_least_level_garbled_input_raises():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        least_level(time, [np.ones(100)], 0.0)
    with pytest.raises(MeasureError):
        least_level(time, [], 0.0)
    with pytest.raises(MeasureError):
        least_level(time, [np.ones_like(time)], 11e-9)
    wave = np.ones_like(time)
    wave[5] = np.nan
    with pytest.raises(MeasureError):
        least_level(time, [wave], 0.0)
