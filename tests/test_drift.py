# ------------------------------------------------------------------------------
# test_drift.py: band search, secant and drift extremes
# ------------------------------------------------------------------------------

import importlib.util
import math
import re
import types
from pathlib import Path

import numpy as np
import pytest

from paprika.drift import (COUNT_HZ, DriftError, OutOfReach, band_step, count, extremes, near_extreme, nearest_band,
                           per_degree, predict, residual, secant, vmid, worst_signed)
from paprika.spice import SimulationError


def bands(low, step):
    return {band: low + band * step for band in range(8)}


def recorder(table):
    asked = []

    def measure(band):
        asked.append(band)
        return table[band]

    return measure, asked


# ------------------------------------------------------------------------------
# Counts and vmid
# ------------------------------------------------------------------------------

def test_count_at_target_and_one_step_away():
    assert count(8.0e9) == 256
    assert count(8.0e9 + COUNT_HZ) == 257
    assert count(8.0e9 - 0.6 * COUNT_HZ) == 255
    assert count(8.0e9 - 0.4 * COUNT_HZ) == 256


def test_vmid_follows_the_supply():
    assert vmid(1.2) == pytest.approx(0.575)
    assert vmid(1.14) == pytest.approx(0.54625)
    assert vmid(1.26) == pytest.approx(0.60375)


@pytest.mark.parametrize("bad", [None, "8e9", math.nan, -1.0, 0.0, True])
def test_count_of_garbled_frequency_fails(bad):
    with pytest.raises(DriftError):
        count(bad)


# ------------------------------------------------------------------------------
# Band search
# ------------------------------------------------------------------------------

def test_search_picks_the_nearest_band_from_either_side():
    table = bands(7.6e9, 130e6)                          # band 3 at 7.99 GHz, band 4 at 8.12 GHz
    for start in range(8):
        measure, _ = recorder(table)
        assert nearest_band(measure, start)[0] == 3
    table = bands(7.64e9, 130e6)                         # band 3 at 8.03 GHz, band 2 at 7.90 GHz
    assert nearest_band(recorder(table)[0], 0)[0] == 3
    assert nearest_band(recorder(table)[0], 7)[0] == 3


def test_search_takes_the_lower_band_on_a_tie_of_counts():
    table = {band: 7.5e9 + band * 125e6 for band in range(8)}
    table[3] = 8.0e9 - 2 * COUNT_HZ
    table[4] = 8.0e9 + 2 * COUNT_HZ
    assert nearest_band(recorder(table)[0], 4)[0] == 3
    assert nearest_band(recorder(table)[0], 0)[0] == 3


def test_search_at_the_ends_of_the_bank():
    assert nearest_band(recorder(bands(8.5e9, 100e6))[0], 4)[0] == 0
    assert nearest_band(recorder(bands(6.5e9, 100e6))[0], 4)[0] == 7


def test_search_jump_saves_runs_and_keeps_the_answer():
    table = bands(7.45e9, 130e6)                         # band 4 at 7.97 GHz, band 5 at 8.10 GHz
    measure, asked = recorder(table)
    band, measured = nearest_band(measure, 0, step_hz=130e6)
    assert band == 4
    assert asked[0] == 0 and len(asked) <= 3
    assert set(measured) == set(asked)


def test_search_with_frequency_falling_with_band_fails():
    table = {band: 8.6e9 - band * 130e6 for band in range(8)}
    with pytest.raises(DriftError):
        nearest_band(recorder(table)[0], 4)


@pytest.mark.parametrize("bad", [math.nan, None, "8e9"])
def test_search_with_a_garbled_frequency_fails(bad):
    table = bands(7.6e9, 130e6)
    table[3] = bad
    with pytest.raises(DriftError):
        nearest_band(recorder(table)[0], 4)


def test_search_with_a_bad_start_fails():
    with pytest.raises(DriftError):
        nearest_band(recorder(bands(7.6e9, 130e6))[0], 8)


# ------------------------------------------------------------------------------
# Search residual
# ------------------------------------------------------------------------------

def test_residual_is_half_a_step_and_one_count():
    assert residual(130e6) == pytest.approx(65e6 + 31.25e6)
    assert residual(260e6) == pytest.approx(130e6 + 31.25e6)
    assert residual(130e6) - residual(0.5 * 130e6) == pytest.approx(32.5e6)


@pytest.mark.parametrize("bad", [0.0, -130e6, math.nan, None, "130e6", True])
def test_residual_of_a_garbled_step_fails(bad):
    with pytest.raises(DriftError):
        residual(bad)


def test_band_step_takes_the_wider_neighbour_in_both_orders():
    measured = {2: 7.92e9, 3: 8.05e9, 4: 8.20e9}
    assert band_step(measured, 3) == pytest.approx(150e6)
    assert band_step(dict(reversed(list(measured.items()))), 3) == pytest.approx(150e6)
    wider_below = {2: 7.88e9, 3: 8.05e9, 4: 8.18e9}
    assert band_step(wider_below, 3) == pytest.approx(170e6)
    assert band_step({3: 8.05e9, 4: 8.20e9}, 3) == pytest.approx(150e6)
    assert band_step({0: 7.45e9, 1: 7.57e9}, 0) == pytest.approx(120e6)


@pytest.mark.parametrize("measured", [{3: 8.05e9}, {3: 8.05e9, 5: 8.3e9}, {2: 7.9e9, 4: 8.2e9},
                                      {2: math.nan, 3: 8.05e9}, {3: 8.05e9, 4: 8.05e9}, None])
def test_band_step_without_a_good_neighbour_fails(measured):
    with pytest.raises(DriftError):
        band_step(measured, 3)


def test_near_extreme_keeps_cases_within_the_margin_in_both_orders():
    cases = {"cold 1.14": 0.40, "hot 1.14": 0.405, "cold 1.26": 0.52, "hot 1.26": 0.515}
    assert near_extreme(cases, 0.01, lowest=True) == ["cold 1.14", "hot 1.14"]
    assert near_extreme(cases, 0.01, lowest=False) == ["cold 1.26", "hot 1.26"]
    backwards = dict(reversed(list(cases.items())))
    assert near_extreme(backwards, 0.01, lowest=True) == ["cold 1.14", "hot 1.14"]
    assert near_extreme(backwards, 0.01, lowest=False) == ["cold 1.26", "hot 1.26"]
    assert near_extreme(cases, 0.0, lowest=True) == ["cold 1.14"]


@pytest.mark.parametrize("bad", [{}, None, {"a": math.nan}, {"a": "0.5"}])
def test_near_extreme_of_garbled_cases_fails(bad):
    with pytest.raises(DriftError):
        near_extreme(bad, 0.01, lowest=True)
    with pytest.raises(DriftError):
        near_extreme({"a": 0.5}, -0.01, lowest=True)


def test_residual_moves_a_line_by_its_own_width():
    # A band found 60 MHz fast at vmid on a 670 MHz/V line, step 130 MHz
    line = lambda volts: 8.06e9 + 670e6 * (volts - 0.575)
    spread = residual(130e6)
    low = secant(line, 0.575, 670e6, target=line(0.575) - spread, tolerance=1e5)[0]
    high = secant(line, 0.575, 670e6, target=line(0.575) + spread, tolerance=1e5)[0]
    assert low == pytest.approx(0.575 - spread / 670e6, abs=1e-4)
    assert high == pytest.approx(0.575 + spread / 670e6, abs=1e-4)
    assert high - low == pytest.approx(0.2873, abs=1e-3)


# ------------------------------------------------------------------------------
# Calibration point moving with the supply
# ------------------------------------------------------------------------------

def zero_pushing_extremes(step_hz, drift_hz, gain=670e6):
    """Lowest and highest control voltage that the drift judgement reads for an
    oscillator whose frequency follows vctrl, band and temperature but not the
    supply, worked through the band search, residual and secant as the drift
    bench does."""
    temps = {-40.0: drift_hz / 2, 125.0: -drift_hz / 2}
    line = lambda band, temp, volts: 7.0e9 + gain * volts + step_hz * band + temps[temp]

    # Band search at each end of temperature and supply
    calibrations = {}
    for temp in temps:
        for vdd in (1.14, 1.26):
            measure = lambda band: line(band, temp, vmid(vdd))
            band, seen = nearest_band(measure, 4, 130e6)
            for near in (band - 1, band + 1):
                if 0 <= near <= 7 and near not in seen:
                    seen[near] = measure(near)
            calibrations[(temp, vdd)] = (band, seen[band], residual(band_step(seen, band)))

    # Each home's frequency less and plus the residual, everywhere
    lows, highs = {}, {}
    for home, (band, home_hz, spread) in calibrations.items():
        for sign, table in ((-1, lows), (1, highs)):
            for temp in temps:
                for vdd in (1.14, 1.2, 1.26):
                    table[(home, temp, vdd)] = secant(lambda volts: line(band, temp, volts), 0.575, gain,
                                                      home_hz + sign * spread, 2e6)[0]
    (_, low), _ = extremes(lows)
    _, (_, high) = extremes(highs)
    return low, high, spread


def test_a_zero_pushing_band_with_the_ss_residual_leaves_the_window():
    # Half of 165.3 MHz plus one count is 113.9 MHz, 0.17 V at 670 MHz/V,
    # within the 98 MHz to 116 MHz residual that the drift bench reads
    low, high, spread = zero_pushing_extremes(165.3e6, 25e6)
    assert spread / 670e6 == pytest.approx(0.17, abs=1e-6)
    assert low == pytest.approx(vmid(1.14) - (spread + 25e6) / 670e6, abs=1e-6)
    assert high == pytest.approx(vmid(1.26) + (spread + 25e6) / 670e6, abs=1e-6)
    assert low == pytest.approx(0.3389, abs=1e-4)
    assert high == pytest.approx(0.8111, abs=1e-4)
    assert low < 0.35 and high > 0.80


def test_a_zero_pushing_band_at_130_mhz_a_band_stays_in_the_window():
    low, high, spread = zero_pushing_extremes(130e6, 25e6)
    assert spread == pytest.approx(96.25e6)
    assert low == pytest.approx(0.3653, abs=1e-4)
    assert high == pytest.approx(0.7847, abs=1e-4)
    assert 0.35 < low and high < 0.80


def test_the_calibration_point_alone_moves_with_the_supply():
    low, high, spread = zero_pushing_extremes(130e6, 0.0)
    assert high - low == pytest.approx(vmid(1.26) - vmid(1.14) + 2 * spread / 670e6, abs=1e-6)
    assert vmid(1.26) - vmid(1.14) == pytest.approx(0.0575)


# ------------------------------------------------------------------------------
# Secant
# ------------------------------------------------------------------------------

def test_secant_on_a_line_lands_in_one_step():
    line = lambda volts: 7.7e9 + 670e6 * volts
    volts, hertz, slope = secant(line, 0.575, 500e6)
    assert volts == pytest.approx(0.3e9 / 670e6, abs=3e-3)
    assert abs(hertz - 8.0e9) <= 2e6
    assert slope == pytest.approx(670e6, rel=1e-6)


def test_secant_on_a_curve_meets_the_tolerance():
    curve = lambda volts: 7.6e9 + 1.2e9 * volts - 400e6 * volts ** 2
    volts, hertz, _ = secant(curve, 0.2, 670e6)
    assert abs(hertz - 8.0e9) <= 2e6
    assert curve(volts) == hertz
    assert volts == pytest.approx((3 - math.sqrt(5)) / 2, abs=2.5e-3)


def test_secant_goes_outside_the_window_but_not_the_search_range():
    line = lambda volts: 7.2e9 + 800e6 * volts            # 8.0 GHz at exactly 1.0 V
    assert secant(line, 0.575, 670e6)[0] == pytest.approx(1.0, abs=3e-3)
    far = lambda volts: 6.0e9 + 800e6 * volts             # 8.0 GHz at 2.5 V
    with pytest.raises(OutOfReach) as caught:
        secant(far, 0.575, 670e6)
    assert caught.value.bound == 1.1
    assert caught.value.frequency == pytest.approx(far(1.1))


def test_secant_stops_at_the_floor_of_a_saturating_varactor():
    saturating = lambda volts: 8.007e9 + 600e6 * max(volts - 0.4, 0.0)
    with pytest.raises(OutOfReach) as caught:
        secant(saturating, 0.575, 670e6)
    assert caught.value.bound == 0.1
    assert caught.value.frequency == pytest.approx(8.007e9)


def test_secant_on_a_flat_oscillator_fails():
    with pytest.raises(DriftError):
        secant(lambda volts: 7.9e9, 0.575, 670e6)


@pytest.mark.parametrize("bad", [math.nan, None, "8e9"])
def test_secant_with_a_garbled_frequency_fails(bad):
    with pytest.raises(DriftError):
        secant(lambda volts: bad, 0.575, 670e6)


def test_predict_moves_a_neighbour_by_the_nearest_shift_in_both_orders():
    near = {(3, -40, 1.2): 0.50, (2, -40, 1.2): 0.69, (2, -40, 1.14): 0.60}
    far = {(2, 125, 1.2): 0.92, (3, 125, 1.2): 0.68}
    assert predict({**near, **far}, (3, -40, 1.14)) == pytest.approx(0.41)
    assert predict({**far, **near}, (3, -40, 1.14)) == pytest.approx(0.41)
    assert predict({**far, (2, -40, 1.14): 0.60, (2, -40, 1.2): 0.69}, (3, -40, 1.2)) == pytest.approx(0.45)


def test_predict_without_a_fitting_pair_is_none():
    assert predict({(2, -40, 1.2): 0.69}, (2, -40, 1.14)) is None
    assert predict({}, (2, -40, 1.14)) is None


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_extremes_in_both_orders():
    cases = {"cold 1.14": 0.41, "hot 1.26": 0.72, "hot 1.14": 0.33}
    assert extremes(cases) == (("hot 1.14", 0.33), ("hot 1.26", 0.72))
    backwards = dict(reversed(list(cases.items())))
    assert extremes(backwards) == (("hot 1.14", 0.33), ("hot 1.26", 0.72))


def test_worst_keeps_the_sign_in_both_orders():
    assert worst_signed({"cold": -0.31, "hot": 0.12}) == ("cold", -0.31)
    assert worst_signed({"hot": 0.12, "cold": -0.31}) == ("cold", -0.31)
    assert worst_signed({"cold": -0.12, "hot": 0.31}) == ("hot", 0.31)
    assert worst_signed({"hot": 0.31, "cold": -0.12}) == ("hot", 0.31)


@pytest.mark.parametrize("bad", [{}, None, {"a": math.nan}, {"a": "0.5"}, {"a": None}, [0.4, 0.5]])
def test_garbled_cases_fail(bad):
    with pytest.raises(DriftError):
        extremes(bad)
    with pytest.raises(DriftError):
        worst_signed(bad)


def test_per_degree_sign_and_size():
    assert per_degree(8.05e9, 7.885e9, -40, 125) == pytest.approx(-1e6)
    assert per_degree(7.885e9, 8.05e9, -40, 125) == pytest.approx(1e6)
    with pytest.raises(DriftError):
        per_degree(8.0e9, 7.9e9, 125, -40)
    with pytest.raises(DriftError):
        per_degree(math.nan, 7.9e9, -40, 125)


# ------------------------------------------------------------------------------
# Runs in one process per temperature and supply
# ------------------------------------------------------------------------------

def drift_bench():
    path = Path(__file__).resolve().parent.parent / "benches" / "drift.py"
    spec = importlib.util.spec_from_file_location("drift_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class FakeSession:
    """Answers each run with an 8.0 GHz tank and the pins as set, or as SPOIL changes them."""

    opened = []

    def __init__(self, folder, name, text, minutes=30):
        self.folder, self.name, self.text, self.sent = Path(folder), name, text, []
        self.temp = float(re.search(r"^\.temp (\S+)$", text, re.M).group(1))
        self.vdd = float(re.search(r"^\.param vdd=(\S+)$", text, re.M).group(1))
        self.spoil = {}
        FakeSession.opened.append(self)

    def command(self, lines):
        self.sent.append(lines)
        pins = dict(re.findall(r"^alter (\w+) dc=(\S+)$", "\n".join(lines), re.M))
        write = [line for line in lines if line.startswith("wrdata ")]
        time = np.linspace(0, 2.5e-9, 1001)
        swing = 0.4 * np.sin(2 * np.pi * 8.0e9 * time)
        columns = {"tankp": 0.7 + swing, "tankn": 0.7 - swing, "bufp": time * 0, "bufn": time * 0,
                   "i(vosc)": time * 0, "vdd": time * 0 + self.vdd,
                   **{f"band{bit}": time * 0 + float(pins[f"vband{bit}"]) for bit in range(3)}}
        columns.update({key: time * 0 + value for key, value in self.spoil.items() if key in columns})
        table = np.column_stack([array for name in drift_bench().PROBES for array in (time, columns[name])])
        np.savetxt(self.folder / write[0].split()[1], table)
        temp = self.spoil.get("temp", self.temp)
        return "\n".join(f"Doing analysis at TEMP = {t:f} and TNOM = 27.000000" for t in np.atleast_1d(temp))

    def close(self):
        pass


@pytest.fixture
def bench(monkeypatch, tmp_path):
    module = drift_bench()
    FakeSession.opened = []
    monkeypatch.setattr(module, "Session", FakeSession)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join(f".subckt {name} a b\n.ends\n" for name in ("bias", "miller", "cmldiv2", "outbuf")))
    corner = types.SimpleNamespace(vdd=1.2, netlist=netlist, folder=tmp_path, header=tmp_path / "header.spice",
                                   name="tt")
    return module.Bench(corner)


def test_session_deck_leaves_the_runs_to_their_commands():
    text, tran = drift_bench().session_deck({"bias", "miller", "cmldiv2", "outbuf"}, -40.0, 1.14, 2.5)
    assert ".control" not in text and ".endc" not in text and "wrdata" not in text
    assert ".option method=trap klu" in text
    assert text.rstrip().endswith(".temp -40\n.param vdd=1.14")
    assert tran == "tran 2.5e-12 2.5e-09 0 2.5e-12"


def test_runs_share_a_process_for_each_temperature_and_supply(bench):
    assert bench.frequency(5, -40.0, 1.14, 0.5) == pytest.approx(8.0e9, rel=1e-4)
    bench.frequency(2, -40.0, 1.14, 0.6)
    bench.frequency(2, 125.0, 1.14, 0.6)
    bench.frequency(2, 125.0, 1.14, 0.6)
    assert len(FakeSession.opened) == 2 and len(bench.runs) == 3
    first = FakeSession.opened[0].sent
    assert len(first) == 2
    assert first[0][:4] == ["alter vband0 dc=1.14", "alter vband1 dc=0", "alter vband2 dc=1.14",
                            "alter vctrl dc=0.5"]
    assert first[1][:3] == ["alter vband0 dc=0", "alter vband1 dc=1.14", "alter vband2 dc=0"]
    assert first[0][4].startswith("tran ") and first[0][5].startswith("wrdata drift_00.txt ")
    assert first[0][6] == "destroy all"


@pytest.mark.parametrize("spoil", [{"temp": 27.0}, {"temp": [-40.0, -40.0]}, {"vdd": 1.2}, {"band1": 0.0},
                                   {"band0": 1.14}])
def test_a_run_off_its_temperature_supply_or_band_fails(bench, spoil):
    bench.session(-40.0, 1.14).spoil = spoil
    with pytest.raises(SimulationError):
        bench.frequency(6, -40.0, 1.14, 0.5)
