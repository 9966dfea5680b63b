# ------------------------------------------------------------------------------
# test_phasenoise.py: kick readings, ISF fit and phase noise sums
# ------------------------------------------------------------------------------

from types import SimpleNamespace

import numpy as np
import pytest

from paprika import spice
from paprika.measure import MeasureError
from paprika.phasenoise import (KICK_CHARGE, SLOT_CYCLES, baseband_noise, device_flicker, device_spectra,
                                flicker_amplitudes, fourier_fit,
                                fourier_value, isf_summary, kick_deck, kick_plan, noise_deck, phase_noise,
                                phase_shift, predicted_push, push_deck, sensitivities, spectrum_file)

PERIOD = 125e-12


def steady(count=40, start=1e-9, period=PERIOD):
    return start + period * np.arange(count)


# ------------------------------------------------------------------------------
# Kick readings
# ------------------------------------------------------------------------------

def test_an_earlier_crossing_is_a_phase_advance():
    free = steady()
    kick = free[10] + 0.25 * PERIOD
    kicked = free - np.where(np.arange(free.size) > 10, 0.5e-12, 0.0)
    phase, shift = phase_shift(kicked, free, kick, free[20] + 1e-12)
    assert phase == pytest.approx(np.pi / 2, rel=1e-9)
    assert shift == pytest.approx(2 * np.pi * 0.5e-12 / PERIOD, rel=1e-9)


def test_a_later_crossing_is_a_phase_lag():
    free = steady()
    kick = free[10] + 0.75 * PERIOD
    kicked = free + np.where(np.arange(free.size) > 10, 0.2e-12, 0.0)
    phase, shift = phase_shift(kicked, free, kick, free[20] + 1e-12)
    assert phase == pytest.approx(1.5 * np.pi, rel=1e-9)
    assert shift == pytest.approx(-2 * np.pi * 0.2e-12 / PERIOD, rel=1e-9)


def test_earlier_kicks_and_a_drifting_period_do_not_count():
    # The free run's period drifts, and the kicked run carries an older step
    # of 1 ps before this kick's 0.3 ps
    index = np.arange(60)
    free = 1e-9 + PERIOD * index + 2e-15 * index ** 2
    kicked = free + 1e-12 + np.where(index > 30, 0.3e-12, 0.0)
    kick = free[30] + 0.1 * PERIOD
    _, shift = phase_shift(kicked, free, kick, free[40] + 1e-12)
    local = (free[40] - free[30]) / 10
    assert shift == pytest.approx(-2 * np.pi * 0.3e-12 / local, rel=1e-9)


def test_a_reading_inside_the_settling_fails():
    free = steady()
    kicked = free.copy()
    with pytest.raises(MeasureError):
        phase_shift(kicked, free, free[10] + 1e-12, free[12] + 1e-12)


@pytest.mark.parametrize("change", ["short", "nan", "unpaired", "end_first", "backwards"])
def test_garbled_crossings_fail(change):
    free = steady()
    kicked = free.copy()
    kick, end = free[10] + 1e-12, free[20] + 1e-12
    if change == "short":
        kicked = kicked[:-1]
    elif change == "nan":
        kicked[15] = np.nan
    elif change == "unpaired":
        kicked = kicked + PERIOD / 2
    elif change == "end_first":
        end = kick - 1e-12
    elif change == "backwards":
        free = free[::-1]
        kicked = kicked[::-1]
    with pytest.raises(MeasureError):
        phase_shift(kicked, free, kick, end)


def waves_with_steps(plan, steps, node, stop, frequency=1 / PERIOD):
    """A differential sine whose phase steps by steps[k] at each of NODE's kicks."""
    time = np.arange(0.0, stop, 0.5e-12)
    phase = 2 * np.pi * frequency * time
    for (kick_node, start, _), step in zip(plan, steps):
        if kick_node == node:
            phase += np.where(time > start + 2e-12, step, 0.0)
    return {"time": time, "tankp": 0.7 + 0.4 * np.sin(phase), "tankn": 0.7 - 0.4 * np.sin(phase)}


def test_sensitivities_follow_each_node_and_sign():
    plan = kick_plan(8, 1e-9)
    steps = [2e-3, -1e-3, 4e-3, -3e-3, 1e-3, 5e-3, -2e-3, 3e-3]
    stop = plan[-1][1] + (SLOT_CYCLES + 0.5) * PERIOD
    runs = {node: waves_with_steps(plan, steps, node, stop) for node in ("tankp", "tankn")}
    found = sensitivities(runs, plan, KICK_CHARGE)
    assert found["tankp"][1] == pytest.approx(np.array(steps[0::2]) / KICK_CHARGE, rel=1e-3)
    assert found["tankn"][1] == pytest.approx(np.array(steps[1::2]) / KICK_CHARGE, rel=1e-3)


def test_kick_plan_alternates_nodes_and_walks_the_phase():
    plan = kick_plan(8, 1e-9)
    assert [node for node, _, _ in plan] == ["tankp", "tankn"] * 4
    assert [share for _, _, share in plan] == pytest.approx([0, 0.125, 0.25, 0.375, 0.5, 0.625, 0.75, 0.875])
    starts = np.array([start for _, start, _ in plan])
    assert np.diff(starts) == pytest.approx(SLOT_CYCLES * PERIOD + PERIOD / 8, abs=1e-12)
    with pytest.raises(ValueError):
        kick_plan(7, 1e-9)


# ------------------------------------------------------------------------------
# Impulse sensitivity function
# ------------------------------------------------------------------------------

def test_fourier_fit_recovers_its_coefficients():
    phases = 2 * np.pi * (np.arange(12) + np.random.default_rng(3).uniform(-0.3, 0.3, 12)) / 12
    truth = np.array([0.1, -1.2, 0.4, 0.05, 0.2, 0.0, -0.03, 0.01, 0.02])
    assert fourier_fit(phases, fourier_value(truth, phases)) == pytest.approx(truth, abs=1e-9)


def test_fourier_fit_fails_on_a_gap_in_the_cycle():
    # Twelve points crowded into two thirds of the cycle
    phases = np.linspace(0, 4.0, 12)
    with pytest.raises(MeasureError):
        fourier_fit(phases, np.cos(phases))
    # The same points spread round it, wrapped past 2 pi, fit
    spread = np.mod(1.0 + 2 * np.pi * np.arange(12) / 12, 2 * np.pi) + np.where(np.arange(12) < 3, 2 * np.pi, 0)
    assert fourier_fit(spread, np.cos(spread))[1] == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("phases, values", [
    (np.linspace(0, 6, 8), np.ones(8)),
    (np.linspace(0, 6, 12), np.ones(11)),
    (np.linspace(0, 6, 12), np.r_[np.ones(11), np.nan]),
])
def test_fourier_fit_fails_on_too_few_or_garbled_points(phases, values):
    with pytest.raises(MeasureError):
        fourier_fit(phases, values)


def test_isf_summary_of_a_sine_and_a_constant():
    # sin(phase) at 2e12 rad/C on a 0.5 pC swing is a normalised amplitude of 1
    rms, dc = isf_summary([0.0, 0.0, 2e12, 0, 0, 0, 0, 0, 0], 0.5e-12)
    assert (rms, dc) == pytest.approx((1 / np.sqrt(2), 0.0), abs=1e-9)
    rms, dc = isf_summary([-0.6e12, 0, 0, 0, 0, 0, 0, 0, 0], 0.5e-12)
    assert (rms, dc) == pytest.approx((0.3, -0.3), abs=1e-9)


# ------------------------------------------------------------------------------
# Noise spectra
# ------------------------------------------------------------------------------

PHASES = 2 * np.pi * np.arange(16) / 16


def test_a_device_on_one_node_takes_that_node_s_weight():
    # 4e-16 A^2 at 1 Hz into tankp alone, weights 1e12 and -3e12 rad/C
    into_p = np.full((1, 16), 4e-16)
    zero = np.zeros((1, 16))
    amplitude = flicker_amplitudes(into_p, zero, into_p, np.full(16, 1e12), np.full(16, -3e12))
    assert amplitude == pytest.approx(np.full((1, 16), 2e-8 * 1e12))
    amplitude = flicker_amplitudes(zero, into_p, into_p, np.full(16, 1e12), np.full(16, -3e12))
    assert amplitude == pytest.approx(np.full((1, 16), -3e12 * 2e-8))


def test_a_differential_device_takes_the_weight_difference():
    # Equal and opposite currents into the two nodes: into both is zero
    into = np.full((1, 16), 1e-16)
    weight_p, weight_n = 1e12 * np.cos(PHASES), 0.5e12 * np.ones(16)
    amplitude = flicker_amplitudes(into, into, np.zeros((1, 16)), weight_p, weight_n)
    assert amplitude[0] == pytest.approx(1e-8 * (weight_p - weight_n))
    # The same currents in step add the weights
    amplitude = flicker_amplitudes(into, into, 4 * into, weight_p, weight_n)
    assert amplitude[0] == pytest.approx(1e-8 * (weight_p + weight_n))


def test_the_harder_driven_node_keeps_its_sign():
    # Twice the current into one node as into the other, opposite in sign,
    # under weights of 1e12 and 3e12 rad/C
    weak, strong = np.full((1, 16), 1e-16), np.full((1, 16), 4e-16)
    both = weak + strong - 2 * np.sqrt(weak * strong)
    weight_p, weight_n = np.full(16, 1e12), np.full(16, 3e12)
    amplitude = flicker_amplitudes(weak, strong, both, weight_p, weight_n)
    assert amplitude[0] == pytest.approx(np.full(16, 3e12 * 2e-8 - 1e12 * 1e-8))
    amplitude = flicker_amplitudes(strong, weak, both, weight_p, weight_n)
    assert amplitude[0] == pytest.approx(np.full(16, 1e12 * 2e-8 - 3e12 * 1e-8))


@pytest.mark.parametrize("change", ["rows", "weights", "nan", "negative"])
def test_flicker_amplitudes_fail_on_garbled_tables(change):
    into = np.full((2, 16), 1e-16)
    tables = [into, into, 2 * into]
    weights = [np.ones(16), np.ones(16)]
    if change == "rows":
        tables[1] = np.full((3, 16), 1e-16)
    elif change == "weights":
        weights[0] = np.ones(15)
    elif change == "nan":
        tables[2] = np.where(np.arange(16) == 3, np.nan, 2e-16) * np.ones((2, 1))
    elif change == "negative":
        tables[0] = -into
    with pytest.raises(MeasureError):
        flicker_amplitudes(*tables, *weights)


def test_a_constant_isf_gives_hajimiri_and_lee():
    # L = rms^2 (i^2/df) / (2 qmax^2 dw^2), with rms = 0.7, qmax = 0.4 pC and
    # 1e-22 A^2/Hz: -114.11 dBc/Hz at 1 MHz
    gamma, qmax, noise = 0.7, 0.4e-12, 1e-22
    white = np.full(16, (gamma / qmax) ** 2 * noise)
    result = phase_noise([1e6, 1e7], white, np.zeros(16))
    expected = 10 * np.log10(gamma ** 2 * noise / (2 * qmax ** 2 * (2 * np.pi * np.array([1e6, 1e7])) ** 2))
    assert result["ssb_dbc"] == pytest.approx(expected, abs=1e-9)
    assert result["ssb_dbc"][0] == pytest.approx(-114.11, abs=0.01)
    assert result["s_phi"] == pytest.approx(2 * 10 ** (result["ssb_dbc"] / 10), rel=1e-12)


def test_white_noise_weights_the_mean_square_over_the_cycle():
    # A sine of amplitude 1 has half the mean square of a constant 1
    phases = 2 * np.pi * np.arange(16) / 16
    constant = phase_noise([1e6], np.full(16, 1e3), np.zeros(16))
    sine = phase_noise([1e6], 1e3 * np.sin(phases) ** 2, np.zeros(16))
    assert sine["ssb_dbc"][0] - constant["ssb_dbc"][0] == pytest.approx(-3.0103, abs=1e-3)


def test_a_sinusoidal_isf_upconverts_no_flicker():
    # A device of steady flicker current into tankp, weighted by a sine
    into = np.full((1, 16), 1e-16)
    flicker = flicker_amplitudes(into, np.zeros((1, 16)), into, 1e12 * np.sin(PHASES), np.zeros(16))
    result = phase_noise([1e5, 1e6], np.full(16, 1e3), flicker)
    assert result["s_phi"] == pytest.approx(1e3 / (2 * np.pi * np.array([1e5, 1e6])) ** 2, rel=1e-9)
    assert result["flicker_dbc"][0] < -300


def test_independent_flicker_sources_add_in_power():
    one = phase_noise([1e5], np.zeros(16), np.full((1, 16), 2e5))
    two = phase_noise([1e5], np.zeros(16), np.stack([np.full(16, 2e5), np.full(16, -2e5)]))
    assert two["s_phi"][0] == pytest.approx(2 * one["s_phi"][0], rel=1e-12)


def test_flicker_takes_the_mean_and_falls_30_db_a_decade():
    phases = 2 * np.pi * np.arange(16) / 16
    shifted = phase_noise([1e5, 1e6], np.zeros(16), 2e5 + 1e6 * np.sin(phases))
    plain = phase_noise([1e5, 1e6], np.zeros(16), np.full(16, 2e5))
    assert shifted["s_phi"] == pytest.approx(plain["s_phi"], rel=1e-9)
    assert plain["s_phi"][0] == pytest.approx(4e10 / 1e5 / (2 * np.pi * 1e5) ** 2, rel=1e-12)
    assert plain["ssb_dbc"][0] - plain["ssb_dbc"][1] == pytest.approx(30.0, abs=1e-9)


@pytest.mark.parametrize("offsets, white, flicker", [
    ([1e6], np.ones(16), np.zeros(15)),
    ([1e6], np.ones(16), np.zeros((2, 15))),
    ([1e6], np.r_[np.ones(15), np.nan], np.zeros(16)),
    ([1e6], np.ones(16), np.r_[np.zeros(15), np.inf]),
    ([0.0, 1e6], np.ones(16), np.zeros(16)),
    ([1e6], -np.ones(16), np.zeros(16)),
    ([], np.ones(16), np.zeros(16)),
])
def test_phase_noise_fails_on_garbled_input(offsets, white, flicker):
    with pytest.raises(MeasureError):
        phase_noise(offsets, white, flicker)


def test_spectrum_file_reads_and_fails(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 1.0e+03  2.0e-10\n 1.0e+04  1.0e-10\n")
    frequency, psd = spectrum_file(good)
    assert frequency == pytest.approx([1e3, 1e4])
    assert psd == pytest.approx([4e-20, 1e-20])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 1.0e+03  2.0e-10\n 1.0e+04\n")
    for path in (tmp_path / "missing.txt", garbled):
        with pytest.raises(spice.SimulationError):
            spectrum_file(path)
    nan = tmp_path / "nan.txt"
    nan.write_text(" 1.0e+03  nan\n")
    with pytest.raises(spice.SimulationError):
        spectrum_file(nan)


RAW = """Title: pn
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 6
No. Points: 1
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_spectrum\tvoltage-density
\t2\tonoise_n.xvco.xmn1.nsg13_lv_nmos_flicker\tvoltage-density
\t3\tonoise_n.xvco.xmn1.nsg13_lv_nmos_flicker\tvoltage-density
\t4\tonoise_n.xvco.xmn1.nsg13_lv_nmos_idid\tvoltage-density
\t5\tonoise_r.xvco.xrgp.r1_1overf\tvoltage-density
Values:
 0\t1.0e+04
\t5.0e-09
\t3.0e-09
\t4.0e-09
\t2.0e-09
\t1.0e-10
"""


def test_device_flicker_sums_each_device_s_entries(tmp_path):
    path = tmp_path / "pn.raw"
    path.write_text(RAW)
    found = device_flicker(path)
    assert set(found) == {"n.xvco.xmn1.nsg13_lv_nmos", "r.xvco.xrgp.r1"}
    assert found["n.xvco.xmn1.nsg13_lv_nmos"] == pytest.approx(25e-18)
    assert found["r.xvco.xrgp.r1"] == pytest.approx(1e-20)


@pytest.mark.parametrize("text", [
    RAW.replace("No. Variables: 6", "No. Variables: 7"),
    RAW.replace("\t1.0e-10\n", ""),
    RAW.replace("2.0e-09", "nan"),
    RAW.replace("_flicker", "_thermal").replace("_1overf", "_thermal"),
    RAW.replace("Values:", "Data:"),
])
def test_device_flicker_fails_on_garbled_files(tmp_path, text):
    path = tmp_path / "pn.raw"
    path.write_text(text)
    with pytest.raises(spice.SimulationError):
        device_flicker(path)
    with pytest.raises(spice.SimulationError):
        device_flicker(tmp_path / "missing.raw")


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

@pytest.fixture
def corner(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {name} a b\n.ends {name}\n"
                               for name in ("vco", "coil", "bias", "miller", "cmldiv2", "outbuf")))
    return SimpleNamespace(netlist=netlist)


def test_kick_deck_runs_each_node_alone_with_the_same_breakpoints(corner):
    plan = kick_plan(6, 1.5e-9)
    text = kick_deck(corner, 3, 0.59, plan, KICK_CHARGE, "pn")
    lines = text.split("\n")
    assert sum(line.startswith("tran ") for line in lines) == 2
    assert ".param qp=1 qn=0" in lines
    assert lines.index("alterparam qp=0") < lines.index("reset")
    assert "klu" not in text
    # Three trapezoids on each source, each of 1.5 mA for 4.5 fC
    for node in ("p", "n"):
        source = text[text.index(f"ik{node} 0 tank{node} pwl("):]
        source = source[:source.index(")")]
        assert source.count(f"{{q{node}*0.0015}}") == 6


def test_noise_deck_holds_the_tank_and_keeps_the_default_solver(corner):
    points = [(0.9, 0.5, 1e12, -1e12), (0.5, 0.9, -1e12, 1e12)]
    text = noise_deck(corner, 3, 0.59, points, 8e9, "pn")
    assert "klu" not in text
    assert ".ic" not in text
    assert text.count("noise v(weighted) vhp") == 8
    assert text.count("noise v(weighted) vhp dec 2 10000 1e+08 1") == 6
    assert "alter hp gain=1.000000e+12" in text and "alter hn gain=-1.000000e+12" in text
    assert "alter vhp dc=0.500000" in text


# ------------------------------------------------------------------------------
# Tail pushing check
# ------------------------------------------------------------------------------

def test_predicted_push_weights_each_node_by_its_share():
    # Tail current all into tankp for the first half, all into tankn after
    half = np.r_[np.ones(8), np.zeros(8)]
    into_p, into_n = 1e-16 * half, 1e-16 * (1 - half)
    weight_p = np.r_[np.full(8, 2e12), np.full(8, -7e12)]
    weight_n = np.r_[np.full(8, 5e12), np.full(8, 1e12)]
    # Drawn current takes charge out: -(8 * 2e12 + 8 * 1e12) / 16 per ampere
    expected = -1.5e12 * 20e-6 / (2 * np.pi)
    assert predicted_push(into_p, into_n, weight_p, weight_n, 20e-6) == pytest.approx(expected, rel=1e-12)
    swapped = predicted_push(into_n, into_p, weight_p, weight_n, 20e-6)
    assert swapped == pytest.approx(-(-7e12 * 8 + 5e12 * 8) / 16 * 20e-6 / (2 * np.pi), rel=1e-12)


@pytest.mark.parametrize("change", ["size", "silent", "nan"])
def test_predicted_push_fails_on_garbled_shares(change):
    into, weight = np.full(16, 1e-16), np.ones(16)
    arguments = [into, into.copy(), weight, weight.copy()]
    if change == "size":
        arguments[1] = np.full(15, 1e-16)
    elif change == "silent":
        arguments[0] = np.r_[np.zeros(1), into[1:]]
        arguments[1] = np.r_[np.zeros(1), into[1:]]
    elif change == "nan":
        arguments[2] = np.r_[np.nan, weight[1:]]
    with pytest.raises(MeasureError):
        predicted_push(*arguments, 20e-6)


def test_push_deck_draws_the_current_only_in_the_second_run(corner):
    text = push_deck(corner, 3, 0.59, 20e-6, "pn")
    lines = text.split("\n")
    assert "ipush  xvco.tail 0 {drawn}" in lines and ".param drawn=0" in lines
    assert lines.index("alterparam drawn=2.000000e-05") > lines.index("wrdata pn_0.txt v(tankp) v(tankn)")
    assert sum(line.startswith("tran ") for line in lines) == 2


# ------------------------------------------------------------------------------
# Baseband noise
# ------------------------------------------------------------------------------

SWEEP = np.array([1e4, 1e5, 1e6, 1e7, 1e8])


def test_baseband_noise_of_a_steady_source_falls_as_one_over_f_squared():
    # 2e5 (rad/s)/sqrt(Hz) at every phase and offset: S = a^2 / (2 pi f)^2
    amplitudes = np.full((SWEEP.size, 1, 16), 2e5)
    found = baseband_noise([1e5, 1e6, 3e6], SWEEP, amplitudes)
    assert found == pytest.approx(4e10 / (2 * np.pi * np.array([1e5, 1e6, 3e6])) ** 2, rel=1e-9)


def test_baseband_noise_keeps_only_the_mean_over_the_cycle():
    phases = 2 * np.pi * np.arange(16) / 16
    swing = np.broadcast_to(1e6 * np.sin(phases), (SWEEP.size, 1, 16))
    assert baseband_noise([1e6], SWEEP, swing)[0] == pytest.approx(0.0, abs=1e-30)
    shifted = np.broadcast_to(2e5 + 1e6 * np.sin(phases), (SWEEP.size, 1, 16))
    plain = np.full((SWEEP.size, 1, 16), 2e5)
    assert baseband_noise([1e6], SWEEP, shifted) == pytest.approx(baseband_noise([1e6], SWEEP, plain))


def test_baseband_noise_follows_a_filtered_source():
    # A source cut by 20 dB a decade above 1e5 Hz reads 20 dB lower at 1e6 Hz
    # than the same source unfiltered
    gain = 1 / np.sqrt(1 + (SWEEP / 1e5) ** 2)
    filtered = (2e5 * gain)[:, None, None] * np.ones((1, 1, 16))
    plain = np.full((SWEEP.size, 1, 16), 2e5)
    ratio = baseband_noise([1e6], SWEEP, filtered)[0] / baseband_noise([1e6], SWEEP, plain)[0]
    assert 10 * np.log10(ratio) == pytest.approx(-20.04, abs=0.05)


def test_baseband_sources_add_in_power():
    one = np.full((SWEEP.size, 1, 16), 2e5)
    two = np.concatenate([one, -one], axis=1)
    assert baseband_noise([1e6], SWEEP, two)[0] == pytest.approx(2 * baseband_noise([1e6], SWEEP, one)[0])


def test_baseband_noise_fails_on_bad_input():
    good = np.full((SWEEP.size, 1, 16), 2e5)
    with pytest.raises(MeasureError):
        baseband_noise([1e3], SWEEP, good)
    with pytest.raises(MeasureError):
        baseband_noise([1e6], SWEEP[::-1], good)
    with pytest.raises(MeasureError):
        baseband_noise([1e6], SWEEP, good[:, :, 0])
    bad = good.copy()
    bad[2, 0, 3] = np.nan
    with pytest.raises(MeasureError):
        baseband_noise([1e6], SWEEP, bad)


SWEPT = """Title: pn
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_spectrum\tvoltage-density
\t2\tonoise_n.xbias.xm1.nsg13_lv_nmos\tvoltage-density
\t3\tonoise_n.xbias.xm1.nsg13_lv_nmos_flicker\tvoltage-density
\t4\tonoise_n.xbias.xm1.nsg13_lv_nmos_idid\tvoltage-density
Values:
 0\t1.0e+04
\t5.0e-09
\t4.0e-09
\t3.0e-09
\t2.0e-09
 1\t1.0e+05
\t2.0e-09
\t1.0e-09
\t6.0e-10
\t8.0e-10
"""


def test_device_spectra_take_each_device_s_whole_entry_at_every_point(tmp_path):
    path = tmp_path / "pn.raw"
    path.write_text(SWEPT)
    frequencies, found = device_spectra(path)
    assert frequencies == pytest.approx([1e4, 1e5])
    assert set(found) == {"n.xbias.xm1.nsg13_lv_nmos"}
    assert found["n.xbias.xm1.nsg13_lv_nmos"] == pytest.approx([16e-18, 1e-18])
    assert device_flicker(path) == pytest.approx({"n.xbias.xm1.nsg13_lv_nmos": 9e-18})


@pytest.mark.parametrize("text", [
    SWEPT.replace("No. Points: 2", "No. Points: 3"),
    SWEPT.replace("\t8.0e-10\n", ""),
    SWEPT.replace("6.0e-10", "inf"),
    SWEPT.replace("_flicker", "X").replace("_idid", "Y"),
])
def test_device_spectra_fail_on_garbled_files(tmp_path, text):
    path = tmp_path / "pn.raw"
    path.write_text(text)
    with pytest.raises(spice.SimulationError):
        device_spectra(path)
