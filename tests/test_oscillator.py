# ------------------------------------------------------------------------------
# test_oscillator.py: band overlap, gain spread and deck checks
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from paprika.measure import MeasureError
from paprika.oscillator import amplitude, band_overlap, blocks_of, deck, gain_spread, settled_frequency, tank_wire
from paprika.spice import SimulationError


# ------------------------------------------------------------------------------
# Band overlap
# ------------------------------------------------------------------------------

def test_overlap_of_two_bands_is_the_shared_share_of_the_wider():
    # 7.0 to 7.3 and 7.2 to 7.6 share 0.1 GHz, the wider band is 0.4 GHz
    assert band_overlap([(7.0e9, 7.3e9), (7.2e9, 7.6e9)]) == pytest.approx(0.25)
    assert band_overlap([(7.0e9, 7.4e9), (7.3e9, 7.6e9)]) == pytest.approx(0.25)


def test_overlap_picks_the_worst_pair_in_both_orders():
    good, bad = [(7.0e9, 7.3e9), (7.1e9, 7.4e9)], [(7.35e9, 7.65e9)]
    # pairs 0.2/0.3 then 0.05/0.3
    assert band_overlap(good + bad) == pytest.approx(0.05 / 0.3)
    first = [(7.0e9, 7.3e9), (7.25e9, 7.55e9), (7.3e9, 7.6e9)]
    # pairs 0.05/0.3 then 0.25/0.3
    assert band_overlap(first) == pytest.approx(0.05 / 0.3)


def test_a_gap_reads_negative():
    assert band_overlap([(7.0e9, 7.3e9), (7.4e9, 7.7e9)]) == pytest.approx(-0.1 / 0.3)


@pytest.mark.parametrize("ranges", [
    [(7.0e9, 7.3e9)],
    [],
    [(7.0e9, 7.3e9), (7.3e9, 7.2e9)],
    [(7.2e9, 7.5e9), (7.0e9, 7.3e9)],
    [(7.0e9, 7.3e9), (np.nan, 7.6e9)],
    [(7.0e9, 7.3e9, 7.4e9), (7.2e9, 7.5e9, 7.6e9)],
])
def test_garbled_bands_fail(ranges):
    with pytest.raises(MeasureError):
        band_overlap(ranges)


# ------------------------------------------------------------------------------
# Gain spread
# ------------------------------------------------------------------------------

def test_a_straight_line_has_no_spread():
    volts = [0.375, 0.575, 0.775]
    assert gain_spread(volts, [7.9e9, 8.03e9, 8.16e9]) == pytest.approx(0.0, abs=1e-9)


def test_spread_is_the_largest_departure_from_the_mean_in_both_orders():
    volts = [0.375, 0.575, 0.775]
    # gains 600 and 800 MHz/V about a mean of 700: 100/700
    rising = [8.0e9, 8.12e9, 8.28e9]
    falling = [8.0e9, 8.16e9, 8.28e9]
    assert gain_spread(volts, rising) == pytest.approx(100 / 700 * 100)
    assert gain_spread(volts, falling) == pytest.approx(100 / 700 * 100)
    # gains 500, 700, 900 about 700: 200/700, not half or twice that
    four = [0.0, 0.1, 0.2, 0.3]
    assert gain_spread(four, [8.0e9, 8.05e9, 8.12e9, 8.21e9]) == pytest.approx(200 / 700 * 100)
    assert gain_spread(four, [8.0e9, 8.09e9, 8.16e9, 8.21e9]) == pytest.approx(200 / 700 * 100)


def test_a_falling_gain_keeps_its_spread():
    volts = [0.375, 0.575, 0.775]
    assert gain_spread(volts, [8.28e9, 8.16e9, 8.0e9]) == pytest.approx(100 / 700 * 100)


@pytest.mark.parametrize("volts, freqs", [
    ([0.375, 0.575], [8.0e9, 8.1e9]),
    ([0.375, 0.575, 0.775], [8.0e9, 8.1e9]),
    ([0.375, 0.775, 0.575], [8.0e9, 8.1e9, 8.2e9]),
    ([0.375, 0.575, 0.775], [8.0e9, np.nan, 8.2e9]),
    ([0.375, 0.575, 0.775], [8.0e9, 8.1e9, 8.0e9]),
])
def test_garbled_gain_points_fail(volts, freqs):
    with pytest.raises(MeasureError):
        gain_spread(volts, freqs)


# ------------------------------------------------------------------------------
# Tank waveforms
# ------------------------------------------------------------------------------

def tank(freq, peak, stop=8e-9, points=60):
    time = np.linspace(0, stop, int(stop * freq * points) + 1)
    swing = peak * np.sin(2 * np.pi * freq * time)
    return {"time": time, "tankp": 0.7 + swing / 2, "tankn": 0.7 - swing / 2}


def test_settled_frequency_and_amplitude_of_a_known_tank():
    waves = tank(8.0e9, 1.0)
    assert settled_frequency(waves, 2e-9) == pytest.approx(8.0e9, rel=1e-4)
    assert amplitude(waves, 2e-9) == pytest.approx(1.0, rel=2e-3)


def test_a_tank_that_does_not_swing_fails():
    with pytest.raises(MeasureError):
        settled_frequency(tank(8.0e9, 0.01), 2e-9)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def test_deck_sets_band_pins_and_uses_stand_ins_for_missing_blocks():
    body = deck(5, 0.5, blocks={"vco", "coil"})
    assert "vband0 band0 0 {vdd * 1}" in body
    assert "vband1 band1 0 {vdd * 0}" in body
    assert "vband2 band2 0 {vdd * 1}" in body
    assert "xbias" not in body and "xmil" not in body and "xbuf" not in body
    full = deck(5, 0.5, blocks=blocks_of(".subckt bias a\n.subckt miller b\n.subckt outbuf c\n"))
    assert "xbias" in full and "xmil" in full and "xbuf" in full and "xcml" not in full


def test_deck_refuses_a_band_code_out_of_range():
    with pytest.raises(ValueError):
        deck(8, 0.5)


TOP = """.subckt paprika avdd vss tankp tankn
xcoil  tankp tankn coil
cw_tankn  tankn  vss 9f
cw_div4p  div4p  vss 5f
cw_tankp  tankp  vss 8f      $ tank wire
.ends paprika
"""


def test_tank_wire_takes_each_node_its_own_capacitor():
    assert tank_wire(TOP) == ["cw_tankp tankp 0 8f", "cw_tankn tankn 0 9f"]


def test_deck_carries_the_top_levels_tank_wire():
    body = deck(7, 0.8)
    assert body.count("cw_tankp tankp 0 ") == 1 and body.count("cw_tankn tankn 0 ") == 1


@pytest.mark.parametrize("text", [
    TOP.replace("cw_tankn  tankn  vss 9f\n", ""),
    TOP.replace("cw_tankp  tankp  vss 8f", "cw_tankp  tankp  vss"),
    TOP + "cw_extra tankp vss 2f\n",
    "",
])
def test_missing_doubled_or_garbled_tank_wire_fails(text):
    with pytest.raises(SimulationError):
        tank_wire(text)
