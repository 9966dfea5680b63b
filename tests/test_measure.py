# ------------------------------------------------------------------------------
# test_measure.py: edges, frequency and cycle counts
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from paprika.measure import MeasureError, crossings, cycles_between, differential_frequency, frequency


def sine(freq, cycles=20, points=200, phase=0.0):
    time = np.linspace(0, cycles / freq, cycles * points + 1)
    return time, np.sin(2 * np.pi * freq * time + phase)


def test_rising_and_falling_edges_of_a_sine():
    time, value = sine(1e9, cycles=4, points=2000, phase=-np.pi / 2)
    rise = crossings(time, value, 0.0, "rise")
    fall = crossings(time, value, 0.0, "fall")
    assert rise == pytest.approx([0.25e-9, 1.25e-9, 2.25e-9, 3.25e-9], abs=1e-15)
    assert fall == pytest.approx([0.75e-9, 1.75e-9, 2.75e-9, 3.75e-9], abs=1e-15)


def test_edge_name_is_checked():
    time, value = sine(1e9)
    with pytest.raises(MeasureError):
        crossings(time, value, 0.0, "up")


def test_frequency_is_exact_and_not_half():
    time, value = sine(8.0e9)
    assert frequency(time, value, 0.0) == pytest.approx(8.0e9, rel=1e-6)
    time, value = sine(4.0e9)
    assert frequency(time, value, 0.0) == pytest.approx(4.0e9, rel=1e-6)


def test_differential_frequency_sign_does_not_matter():
    time, plus = sine(7.5e9)
    assert differential_frequency(time, plus, -plus) == pytest.approx(7.5e9, rel=1e-6)
    assert differential_frequency(time, -plus, plus) == pytest.approx(7.5e9, rel=1e-6)


def test_frequency_needs_edges():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        frequency(time, np.zeros_like(time), 0.5)


def test_garbled_waveforms_fail():
    with pytest.raises(MeasureError):
        crossings([0, 1, 1, 2], [0, 1, 0, 1], 0.5)
    with pytest.raises(MeasureError):
        crossings([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(MeasureError):
        crossings([0, 1, 2], [0, 1], 0.5)


def test_cycles_between_counts_32_and_31():
    fast = np.arange(0, 100) * 1.0
    slow = np.array([0.5, 32.5, 63.5])
    assert list(cycles_between(fast, slow)) == [32, 31]


def test_cycles_between_needs_two_increasing_edges():
    with pytest.raises(MeasureError):
        cycles_between([1, 2, 3], [1.5])
    with pytest.raises(MeasureError):
        cycles_between([1, 2, 3], [2.5, 1.5])
