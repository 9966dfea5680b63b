# ------------------------------------------------------------------------------
# test_pushing.py: frequency per volt of supply and the worst band
# ------------------------------------------------------------------------------

import math

import pytest

from paprika.pushing import PushingError, per_volt, slopes, worst


# ------------------------------------------------------------------------------
# Per volt
# ------------------------------------------------------------------------------

def test_per_volt_known_answer_and_sign():
    assert per_volt({1.14: 7.90e9, 1.26: 7.78e9}) == pytest.approx(-1000e6, rel=1e-9)
    assert per_volt({1.14: 7.78e9, 1.26: 7.90e9}) == pytest.approx(1000e6, rel=1e-9)
    assert per_volt({1.26: 7.78e9, 1.14: 7.90e9}) == pytest.approx(-1000e6, rel=1e-9)
    assert per_volt({1.14: 8.0e9, 1.26: 8.0e9}) == 0.0


def test_per_volt_over_other_supplies():
    assert per_volt({1.0: 8.0e9, 1.5: 8.1e9}, supplies=(1.0, 1.5)) == pytest.approx(200e6, rel=1e-9)


@pytest.mark.parametrize("frequencies", [
    {1.14: 7.90e9},
    {1.26: 7.78e9},
    {1.14: 7.90e9, 1.2: 7.84e9},
    {1.14: math.nan, 1.26: 7.78e9},
    {1.14: 7.90e9, 1.26: math.inf},
    {1.14: "7.90e9", 1.26: 7.78e9},
    {1.14: None, 1.26: 7.78e9},
    {1.14: True, 1.26: 7.78e9},
    {1.14: 0.0, 1.26: 7.78e9},
    {},
    None,
    [7.90e9, 7.78e9],
])
def test_per_volt_of_a_missing_or_garbled_frequency_fails(frequencies):
    with pytest.raises(PushingError):
        per_volt(frequencies)


def test_per_volt_with_supplies_out_of_order_fails():
    with pytest.raises(PushingError):
        per_volt({1.14: 7.90e9, 1.26: 7.78e9}, supplies=(1.26, 1.14))
    with pytest.raises(PushingError):
        per_volt({1.14: 7.90e9}, supplies=(1.14, 1.14))


# ------------------------------------------------------------------------------
# Bands
# ------------------------------------------------------------------------------

def test_slopes_of_each_band():
    table = {0: {1.14: 7.40e9, 1.26: 7.31e9}, 7: {1.14: 8.70e9, 1.26: 8.58e9}}
    found = slopes(table)
    assert found[0] == pytest.approx(-750e6, rel=1e-9)
    assert found[7] == pytest.approx(-1000e6, rel=1e-9)


@pytest.mark.parametrize("table", [
    {0: {1.14: 7.40e9, 1.26: 7.31e9}},
    {7: {1.14: 8.70e9, 1.26: 8.58e9}},
    {0: {1.14: 7.40e9, 1.26: 7.31e9}, 7: {1.14: 8.70e9}},
    {0: {1.14: 7.40e9, 1.26: 7.31e9}, 7: {1.14: 8.70e9, 1.26: math.nan}},
    {0: {1.14: 7.40e9, 1.26: 7.31e9}, 7: "8.7 GHz"},
    None,
])
def test_slopes_of_a_missing_or_garbled_band_fail(table):
    with pytest.raises(PushingError):
        slopes(table)


def test_worst_keeps_the_sign_in_both_orders():
    assert worst({0: -750e6, 7: -1000e6}) == (7, -1000e6)
    assert worst({7: -1000e6, 0: -750e6}) == (7, -1000e6)
    assert worst({0: -1000e6, 7: -750e6}) == (0, -1000e6)
    assert worst({7: -750e6, 0: -1000e6}) == (0, -1000e6)
    assert worst({0: 900e6, 7: -600e6}) == (0, 900e6)
    assert worst({7: -600e6, 0: 900e6}) == (0, 900e6)
    assert worst({0: 600e6, 7: -900e6}) == (7, -900e6)


def test_worst_takes_the_lower_band_on_a_tie():
    assert worst({7: 800e6, 0: -800e6}) == (0, -800e6)


@pytest.mark.parametrize("cases", [{}, None, {0: math.nan}, {0: "-1e9"}, {0: None}, [-1e9]])
def test_worst_of_garbled_cases_fails(cases):
    with pytest.raises(PushingError):
        worst(cases)
