# ------------------------------------------------------------------------------
# test_circuitnoise.py: noise integration, edge jitter and duty measures
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from paprika.circuitnoise import (band_rms, band_variance, block_jitter, both_high_share, edge_sigma,
                                  frequency_grid, mean_slew, nodeset_lines, noise_vectors, quadrature,
                                  read_noise, rolled_off, spectrum_at, sweep_span, weighted_psd)
from paprika.measure import MeasureError
from paprika.spice import SimulationError

CASES = Path(__file__).parent / "cases"
PERIOD = 4e-9


def approx(expected, rel=1e-6):
    """pytest.approx without its absolute floor, which would pass any figure in fs or V^2/Hz."""
    return pytest.approx(expected, rel=rel, abs=0)


def grid(per_decade=20, low=1e4, high=1e12):
    return np.logspace(np.log10(low), np.log10(high), int(round(per_decade * np.log10(high / low))) + 1)


# ------------------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------------------

def test_flat_spectrum_integrates_to_its_width():
    frequency = grid(5)
    psd = np.full(frequency.size, 4e-18)
    assert band_variance(frequency, psd) == approx(4e-18 * (1e12 - 1e4), rel=1e-9)
    assert band_rms(frequency, psd, 1e6, 1e8) == approx(np.sqrt(4e-18 * (1e8 - 1e6)), rel=1e-9)


def test_single_pole_integrates_to_its_noise_bandwidth():
    pole = 2e9
    frequency = grid(10)
    psd = 1e-16 / (1 + (frequency / pole) ** 2)
    exact = 1e-16 * pole * (np.arctan(1e12 / pole) - np.arctan(1e4 / pole))
    assert band_variance(frequency, psd) == approx(exact, rel=0.005)
    assert band_variance(frequency, psd) == approx(1e-16 * pole * np.pi / 2, rel=0.01)


def test_power_law_segments_are_exact():
    frequency = grid(2, 1e4, 1e8)
    assert band_variance(frequency, 1e-10 / frequency) == approx(1e-10 * np.log(1e4), rel=1e-9)
    assert band_variance(frequency, 1e-6 / frequency ** 2) == approx(1e-6 * (1e-4 - 1e-8), rel=1e-9)


def test_band_outside_the_spectrum_fails():
    frequency = grid(5, 1e4, 1e8)
    psd = np.ones(frequency.size)
    for low, high in ((1e3, 1e6), (1e5, 1e9), (1e6, 1e6), (1e7, 1e6)):
        with pytest.raises(MeasureError):
            band_variance(frequency, psd, low, high)


def test_garbled_spectrum_fails():
    frequency = grid(5, 1e4, 1e8)
    psd = np.ones(frequency.size)
    bad = psd.copy()
    bad[3] = np.nan
    for args in ((frequency, bad), (frequency, psd[:-1]), (frequency, -psd), ([], []),
                 (frequency[::-1], psd), (frequency, None)):
        with pytest.raises(MeasureError):
            band_variance(*args)


def test_spectrum_is_interpolated_in_log_log():
    frequency = grid(2, 1e4, 1e8)
    wanted = np.array([2e4, 3.3e5, 7e7])
    assert spectrum_at(frequency, 1e-12 / frequency, wanted) == approx(1e-12 / wanted, rel=1e-9)
    with pytest.raises(MeasureError):
        spectrum_at(frequency, 1e-12 / frequency, [5e3, 1e5])
    with pytest.raises(MeasureError):
        spectrum_at(frequency, np.zeros(frequency.size), wanted)


def test_sweep_covers_the_frequencies_asked_for():
    wanted = np.logspace(4, 8, 41)
    start, stop = sweep_span(wanted, 20)
    points = start * 10 ** (np.arange(200) / 20)
    points = points[points <= stop]
    assert points[0] <= wanted[0] and points[-1] >= wanted[-1]
    with pytest.raises(MeasureError):
        frequency_grid([1e4, 1e4, 1e5])
    with pytest.raises(MeasureError):
        frequency_grid([0, 1e4])


def test_roll_off_of_the_top_decade():
    frequency = grid(5)
    assert rolled_off(frequency, 1e-16 / (1 + (frequency / 1e10) ** 2))
    assert not rolled_off(frequency, np.full(frequency.size, 1e-18))
    assert not rolled_off(frequency, 1e-16 / (1 + frequency / 1e10))


# ------------------------------------------------------------------------------
# Edges and sums
# ------------------------------------------------------------------------------

def test_edge_jitter_is_noise_over_slew():
    assert edge_sigma(2e-3, 20e9) == approx(100e-15, rel=1e-12)
    assert edge_sigma(2e-3, -20e9) == approx(100e-15, rel=1e-12)
    assert edge_sigma(4e-3, 20e9) == approx(200e-15, rel=1e-12)
    for sigma_v, slew in ((-1e-3, 1e10), (1e-3, 0.0), (np.nan, 1e10), (1e-3, np.inf), (None, 1e10), (1e-3, "1e10")):
        with pytest.raises(MeasureError):
            edge_sigma(sigma_v, slew)


def test_quadrature_sum():
    assert quadrature([3e-15, 4e-15]) == approx(5e-15)
    assert quadrature([4e-15, 3e-15]) == approx(5e-15)
    assert quadrature(iter([1.0, 1.0, 1.0, 1.0])) == approx(2.0)
    for values in ([], [1.0, np.nan], [1.0, -1.0], ["a"]):
        with pytest.raises(MeasureError):
            quadrature(values)


def test_blocks_take_their_stages_in_quadrature():
    def stages(*values):
        return [(f"s{k}", {"sigma_t": value}) for k, value in enumerate(values)]

    found = {"miller": stages(3e-15, 4e-15), "cmldiv2": stages(1e-15), "tspcdiv2": stages(2e-15),
             "cmosdiv4": stages(6e-15, 8e-15), "pfd_ref": stages(5e-15, 12e-15), "pfd_fb": stages(9e-15),
             "outbuf": stages(7e-15)}
    jitter = block_jitter(found)
    assert list(jitter) == ["miller", "cmldiv2", "tspcdiv2", "cmosdiv4", "pfd", "outbuf"]
    assert jitter["miller"] == approx(5e-15)
    assert jitter["cmosdiv4"] == approx(10e-15)
    assert jitter["pfd"] == approx(np.sqrt(13e-15 ** 2 + 9e-15 ** 2))
    assert jitter["outbuf"] == approx(7e-15)
    del found["pfd_fb"]
    with pytest.raises(MeasureError):
        block_jitter(found)


def sine(frequency, amplitude, cycles=4, points=400):
    time = np.linspace(0, cycles / frequency, cycles * points + 1)
    return time, amplitude * np.sin(2 * np.pi * frequency * time)


def test_slew_of_a_sine_at_its_crossings():
    time, value = sine(4e9, 0.3)
    peak = 2 * np.pi * 4e9 * 0.3
    assert mean_slew(time, value, 0.0, "rise", start=1e-12) == approx(peak, rel=1e-3)
    assert mean_slew(time, value, 0.0, "fall") == approx(-peak, rel=1e-3)
    assert mean_slew(time, value, 0.0, "both") == approx(peak, rel=1e-3)
    assert mean_slew(time, 2 * value, 0.0, "rise", start=1e-12) == approx(2 * peak, rel=1e-3)


def test_slew_needs_a_crossing_and_a_clean_waveform():
    time, value = sine(4e9, 0.3)
    with pytest.raises(MeasureError):
        mean_slew(time, value, 0.5, "rise")
    with pytest.raises(MeasureError):
        mean_slew(time, value, 0.0, "up")
    bad = value.copy()
    bad[10] = np.nan
    with pytest.raises(MeasureError):
        mean_slew(time, bad, 0.0, "rise")
    with pytest.raises(MeasureError):
        mean_slew(time[:-1], value, 0.0, "rise")


# ------------------------------------------------------------------------------
# Pump duty and weighting
# ------------------------------------------------------------------------------

def pulse_train(start, width, cycles=3, edge=20e-12, points=8000):
    """A 0 to 1 V pulse of WIDTH (at half height) starting at START in every period."""
    time = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    phase = np.mod(time, PERIOD)
    rise = np.clip((phase - start) / edge + 0.5, 0, 1)
    fall = np.clip((start + width - phase) / edge + 0.5, 0, 1)
    return time, np.minimum(rise, fall)


def test_both_high_share_of_known_pulses():
    time, up = pulse_train(1.0e-9, 0.5e-9)
    _, dn = pulse_train(1.3e-9, 0.6e-9)
    share = both_high_share(time, up, dn, 0.5, 0.0, 3 * PERIOD)
    assert share == approx(0.2e-9 / PERIOD, rel=1e-3)
    assert both_high_share(time, dn, up, 0.5, 0.0, 3 * PERIOD) == approx(share, rel=1e-9)


def test_both_high_share_with_dn_first():
    time, up = pulse_train(1.25e-9, 0.1e-9)
    _, dn = pulse_train(1.0e-9, 0.5e-9)
    assert both_high_share(time, up, dn, 0.5, 0.0, 3 * PERIOD) == approx(0.1e-9 / PERIOD, rel=1e-3)
    _, late = pulse_train(1.2e-9, 0.3e-9)
    assert both_high_share(time, dn, late, 0.5, 0.0, 3 * PERIOD) == approx(0.3e-9 / PERIOD, rel=1e-3)


def test_both_high_share_counts_a_pulse_across_the_window_edge():
    time, up = pulse_train(1.0e-9, 0.5e-9)
    share = both_high_share(time, up, up, 0.5, 1.2e-9, 1.2e-9 + 2 * PERIOD)
    assert share == approx(0.5e-9 / PERIOD, rel=1e-3)


def test_both_high_share_of_garbled_input_fails():
    time, up = pulse_train(1.0e-9, 0.5e-9)
    bad = up.copy()
    bad[5] = np.nan
    with pytest.raises(MeasureError):
        both_high_share(time, bad, up, 0.5, 0.0, PERIOD)
    with pytest.raises(MeasureError):
        both_high_share(time, up[:-1], up, 0.5, 0.0, PERIOD)
    with pytest.raises(MeasureError):
        both_high_share(time, up, up, 0.5, 0.0, 4 * PERIOD)


def test_weighted_pump_spectrum():
    on = np.array([4e-23, 8e-23])
    off = np.array([1e-26, 2e-26])
    assert weighted_psd(on, off, 0.25) == approx(0.25 * on + 0.75 * off)
    assert weighted_psd(off, on, 0.25) != approx(weighted_psd(on, off, 0.25))
    for duty in (0.0, 1.0, -0.1, np.nan, None, True):
        with pytest.raises(MeasureError):
            weighted_psd(on, off, duty)
    with pytest.raises(MeasureError):
        weighted_psd(on, off[:1], 0.25)
    with pytest.raises(MeasureError):
        weighted_psd(on, np.array([1e-26, np.nan]), 0.25)


# ------------------------------------------------------------------------------
# Netlist and ngspice output
# ------------------------------------------------------------------------------

def test_noise_vectors_follow_the_kit_devices():
    text = (CASES / "circuitnoise_cell.sp").read_text()
    names = noise_vectors(text, "pair", "xa", ["xmn", "xr", "xc", "xmp"])
    assert names == ["onoise_n.xa.xmn.nsg13_lv_nmos", "onoise_n.xa.xr.nr1", "onoise_r.xa.xc.r1",
                     "onoise_n.xa.xmp.nsg13_lv_pmos"]
    with pytest.raises(MeasureError):
        noise_vectors(text, "pair", "xa", ["xmq"])
    with pytest.raises(MeasureError):
        noise_vectors(text, "nokit", "xa", ["xmn"])
    with pytest.raises(MeasureError):
        noise_vectors(text, "odd", "xa", ["xq"])


def test_nodesets_from_an_operating_point():
    log = "Circuit: held\nvdd = 1.2000000000e+00\nxpfd.uqn = 5.9900000000e-01\nvdd#branch = -1e-3\n"
    lines = nodeset_lines(log, per_line=1)
    assert lines == ".nodeset v(vdd)=1.2\n+ v(xpfd.uqn)=0.599"
    with pytest.raises(MeasureError):
        nodeset_lines("Circuit: held\nError: no convergence\n")


def test_noise_file_is_read_and_checked(tmp_path):
    (tmp_path / "good.txt").write_text("1e4 2e-18 1e4 3e-18\n1e5 1e-18 1e5 2e-18\n")
    frequency, part, whole = read_noise(tmp_path, "good")
    assert list(frequency) == [1e4, 1e5] and list(part) == [2e-18, 1e-18] and list(whole) == [3e-18, 2e-18]
    (tmp_path / "negative.txt").write_text("1e4 -2e-18 1e4 3e-18\n1e5 1e-18 1e5 2e-18\n")
    with pytest.raises(MeasureError):
        read_noise(tmp_path, "negative")
    (tmp_path / "garbled.txt").write_text("1e4 2e-18 1e4\n1e5 oops\n")
    with pytest.raises(SimulationError):
        read_noise(tmp_path, "garbled")
    with pytest.raises(SimulationError):
        read_noise(tmp_path, "missing")


def test_slews_fail_on_a_stage_that_does_not_switch():
    from paprika.circuitnoise import slews
    time = np.linspace(0, 4 * PERIOD, 4001)
    phase = 2 * np.pi * time / PERIOD
    place = ("xmil", {"outp": "div4p", "outn": "div4n"})
    switching = {"time": time}
    for node, scale in (("fbp", 0.4), ("fbn", -0.4), ("l1p", 0.3), ("l1n", -0.3), ("div4p", 0.35), ("div4n", -0.35)):
        name = node if node.startswith("div4") else f"xmil.{node}"
        switching[name] = 0.8 + scale * np.sin(phase)
    found = slews(switching, "miller", place, 1.2, 0.0)
    assert len(found) == 3
    assert found[0] == approx(-0.8 * 2 * np.pi / PERIOD, rel=1e-2)

    # Balanced and still, as a divider that never started
    still = dict(switching)
    still["xmil.l1p"] = 0.8 + 0.01 * np.sin(phase)
    still["xmil.l1n"] = 0.8 - 0.01 * np.sin(phase)
    with pytest.raises(MeasureError, match="limiter1"):
        slews(still, "miller", place, 1.2, 0.0)


def test_a_comment_that_names_a_kit_model_is_no_second_device():
    text = "\n".join([".subckt ref nx vss",
                      "xrsr nx vss vss rppd w=1u l=50.6u b=0   $ rppd like the loads",
                      "xcx  nx vss cap_cmim w=5u l=5u",
                      ".ends ref"])
    assert noise_vectors(text, "ref", "xm", ["xrsr", "xcx"]) == ["onoise_n.xm.xrsr.nr1", "onoise_r.xm.xcx.r1"]
    with pytest.raises(MeasureError, match="not one kit device"):
        noise_vectors(text.replace("$ rppd like", "rppd like"), "ref", "xm", ["xrsr"])
