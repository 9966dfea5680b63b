# ------------------------------------------------------------------------------
# test_loop.py: phase error, settling and correction
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from paprika.loop import first_correction, is_settled, phase_errors, settling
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
