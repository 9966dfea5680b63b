# ------------------------------------------------------------------------------
# test_budget.py: integration, loop shaping and inputs of the noise budget
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import budget                                      # noqa: E402
from paprika.measure import MeasureError           # noqa: E402

OFFSETS = budget.OFFSETS
LOOP    = {"kvco": 670e6, "icp": 50e-6, "r": 5.77e3, "c1": 84e-12, "c2": 6e-12, "ratio": 32.0}


def flat_inputs(**changes):
    inputs = {"oscillator": np.zeros(OFFSETS.size), "pump": np.zeros(OFFSETS.size),
              "filter": np.zeros(OFFSETS.size), "dividers": 0.0,
              "reference": np.zeros(OFFSETS.size), "outbuf": 0.0}
    inputs.update(changes)
    return inputs


# Integration

def test_flat_spectrum_integrates_to_its_known_jitter():
    s_phi = budget.ssb_to_phi(np.full(OFFSETS.size, -100.0))
    expected = np.sqrt(2e-10 * (1e8 - 1e4)) / (2 * np.pi * 8e9)
    assert budget.jitter(OFFSETS, s_phi) == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(2.813e-12, rel=1e-3)


def test_first_order_lowpass_integrates_to_its_arctangent():
    corner = 1e6
    s_phi = 1e-10 / (1 + (OFFSETS / corner) ** 2)
    expected = 1e-10 * corner * (np.arctan(1e8 / corner) - np.arctan(1e4 / corner))
    assert budget.integrate(OFFSETS, s_phi) == pytest.approx(expected, rel=2e-3)


def test_jitter_halves_when_the_carrier_doubles():
    s_phi = np.full(OFFSETS.size, 1e-12)
    assert budget.jitter(OFFSETS, s_phi, carrier=16e9) == pytest.approx(
        budget.jitter(OFFSETS, s_phi, carrier=8e9) / 2)


def test_spectrum_reads_back_in_dbc():
    assert budget.phi_to_ssb(budget.ssb_to_phi(-112.0)) == pytest.approx(-112.0)
    assert budget.ssb_to_phi(-100.0) == pytest.approx(2e-10)


def test_integration_fails_on_a_bad_spectrum():
    with pytest.raises(MeasureError):
        budget.integrate(OFFSETS, np.full(OFFSETS.size - 1, 1e-12))
    bad = np.full(OFFSETS.size, 1e-12)
    bad[5] = np.nan
    with pytest.raises(MeasureError):
        budget.integrate(OFFSETS, bad)
    bad[5] = -1e-12
    with pytest.raises(MeasureError):
        budget.integrate(OFFSETS, bad)
    with pytest.raises(MeasureError):
        budget.integrate(OFFSETS[OFFSETS <= 1e7], np.full((OFFSETS <= 1e7).sum(), 1e-12))
    with pytest.raises(MeasureError):
        budget.integrate(OFFSETS[::-1], np.full(OFFSETS.size, 1e-12))


# Loop shaping

def test_reference_is_multiplied_by_n_inside_the_loop_and_filtered_outside():
    spectra = budget.shaped(LOOP, OFFSETS, flat_inputs(reference=np.full(OFFSETS.size, 1e-15)))
    reference = spectra["reference"]
    assert reference[0] == pytest.approx(32 ** 2 * 1e-15, rel=0.01)
    assert reference[-1] < 1e-3 * reference[0]


def test_oscillator_is_suppressed_inside_the_loop_and_passed_outside():
    spectra = budget.shaped(LOOP, OFFSETS, flat_inputs(oscillator=np.full(OFFSETS.size, 1e-12)))
    oscillator = spectra["oscillator"]
    assert oscillator[-1] == pytest.approx(1e-12, rel=0.01)
    assert oscillator[0] < 1e-6 * 1e-12


def test_pump_current_reaches_the_output_through_two_pi_n_over_icp():
    spectra = budget.shaped(LOOP, OFFSETS, flat_inputs(pump=np.full(OFFSETS.size, 1e-23)))
    expected = 1e-23 * (2 * np.pi * 32 / 50e-6) ** 2
    assert spectra["pump"][0] == pytest.approx(expected, rel=0.01)


def test_filter_voltage_reaches_the_output_through_kvco_over_f():
    spectra = budget.shaped(LOOP, OFFSETS, flat_inputs(filter=np.full(OFFSETS.size, 1e-17)))
    assert spectra["filter"][-1] == pytest.approx(1e-17 * (670e6 / 1e8) ** 2, rel=0.01)


def test_edge_jitter_maps_to_white_phase_at_its_own_rate():
    spectra = budget.shaped(LOOP, OFFSETS, flat_inputs(dividers=100e-15, outbuf=100e-15))
    radians = (2 * np.pi * 8e9) ** 2
    assert spectra["dividers"][0] == pytest.approx(radians * 2 * 1e-26 / 250e6, rel=0.01)
    assert spectra["outbuf"] == pytest.approx(np.full(OFFSETS.size, radians * 2 * 1e-26 / 8e9))


def test_budget_sums_its_sources_in_power():
    inputs = flat_inputs(oscillator=np.full(OFFSETS.size, 1e-14), outbuf=50e-15)
    result = budget.budget(LOOP, OFFSETS, inputs)
    parts = np.sqrt(sum(value ** 2 for value in result["jitter"].values()))
    assert result["total_jitter"] == pytest.approx(parts, rel=1e-6)
    assert result["jitter"]["outbuf"] > 0 and result["jitter"]["pump"] == 0


def test_budget_fails_on_a_missing_or_bad_source():
    inputs = flat_inputs()
    del inputs["pump"]
    with pytest.raises(MeasureError):
        budget.shaped(LOOP, OFFSETS, inputs)
    with pytest.raises(MeasureError):
        budget.shaped(LOOP, OFFSETS, flat_inputs(outbuf=float("nan")))
    with pytest.raises(MeasureError):
        budget.shaped(LOOP, OFFSETS, flat_inputs(dividers="fast"))
    with pytest.raises(MeasureError):
        budget.shaped(LOOP, OFFSETS, flat_inputs(filter=np.zeros(3)))


# Inputs

def test_reference_follows_its_stated_shape():
    ssb = budget.reference_ssb(np.array([1e4, 1e5, 1e8]))
    assert ssb[0] == pytest.approx(-140.0, abs=0.2)
    assert ssb[1] == pytest.approx(-148.8, abs=0.1)
    assert ssb[2] == pytest.approx(-155.0, abs=0.02)


def test_feedback_edges_add_in_power():
    edges = {"miller": 30e-15, "cmldiv2": 40e-15, "tspcdiv2": 0.0, "cmosdiv4": 0.0, "pfd": 0.0}
    assert budget.feedback_sigma(edges) == pytest.approx(50e-15)
    del edges["pfd"]
    with pytest.raises(MeasureError):
        budget.feedback_sigma(edges)
