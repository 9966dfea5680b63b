# ------------------------------------------------------------------------------
# test_blocks.py: lock fit, filter fit, band choice and divider search
# ------------------------------------------------------------------------------

import types
from pathlib import Path

import numpy as np
import pytest

from paprika import blocks, pfdcp, tankload
from paprika.blocks import cubic_lock, filter_values, lock_estimate, nearest_band
from paprika.measure import MeasureError

FREQUENCIES = np.logspace(4, 8, 41)


def admittance(r, c1, c2, frequency=FREQUENCIES):
    s = 2j * np.pi * frequency
    return s * c2 + 1 / (r + 1 / (s * c1))


# ------------------------------------------------------------------------------
# Loop filter
# ------------------------------------------------------------------------------

def test_filter_values_of_the_plan():
    found = filter_values(FREQUENCIES, admittance(8.1e3, 60e-12, 4.3e-12))
    assert found["r"] == pytest.approx(8.1e3, rel=1e-6)
    assert found["c1"] == pytest.approx(60e-12, rel=1e-6)
    assert found["c2"] == pytest.approx(4.3e-12, rel=1e-6)
    assert found["error"] < 1e-6


def test_filter_keeps_the_capacitors_apart():
    swapped = filter_values(FREQUENCIES, admittance(8.1e3, 4.3e-12, 60e-12))
    assert swapped["c1"] == pytest.approx(4.3e-12, rel=1e-6)
    assert swapped["c2"] == pytest.approx(60e-12, rel=1e-6)


def test_filter_sees_a_doubled_resistor_and_a_lost_unit():
    doubled = filter_values(FREQUENCIES, admittance(16.2e3, 60e-12, 4.3e-12))
    assert doubled["r"] == pytest.approx(16.2e3, rel=1e-6)
    three = filter_values(FREQUENCIES, admittance(8.1e3, 45e-12, 4.3e-12))
    assert three["c1"] == pytest.approx(45e-12, rel=1e-6)


def test_filter_reports_a_shape_it_cannot_hold():
    # A plain resistor in series with C1 and a lossy C2
    s = 2j * np.pi * FREQUENCIES
    lossy = 1 / (8.1e3 + 1 / (s * 60e-12)) + 1 / (2e3 + 1 / (s * 4.3e-12))
    assert filter_values(FREQUENCIES, lossy)["error"] > 0.05


def test_filter_without_c2_reads_no_c2():
    s = 2j * np.pi * FREQUENCIES
    found = filter_values(FREQUENCIES, 1 / (8.1e3 + 1 / (s * 60e-12)) + s * 1e-18)
    assert found["c2"] == pytest.approx(1e-18, rel=0.01)
    assert found["r"] == pytest.approx(8.1e3, rel=1e-6)


def test_garbled_filter_points_fail():
    good = admittance(8.1e3, 60e-12, 4.3e-12)
    broken = good.copy()
    broken[5] = np.nan
    with pytest.raises(MeasureError):
        filter_values(FREQUENCIES, broken)
    with pytest.raises(MeasureError):
        filter_values(FREQUENCIES[:2], good[:2])
    with pytest.raises(MeasureError):
        filter_values(FREQUENCIES, good[:-1])
    with pytest.raises(MeasureError):
        filter_values(-FREQUENCIES, good)


# ------------------------------------------------------------------------------
# Lock point and fit
# ------------------------------------------------------------------------------

def cubic(v, v0=0.562, f0=8.0e9, k1=670e6, k2=-300e6, k3=500e6):
    dv = np.asarray(v) - v0
    return f0 + k1 * dv + k2 * dv ** 2 + k3 * dv ** 3


def test_cubic_lock_recovers_the_oscillator():
    volts = 0.57 + 0.01 * np.arange(-3, 4)
    fit = cubic_lock(volts, cubic(volts), 0.57)
    assert fit["v0"] == pytest.approx(0.562, abs=1e-9)
    assert fit["f0"] == pytest.approx(8.0e9, rel=1e-12)
    assert fit["k1"] == pytest.approx(670e6, rel=1e-6)
    assert fit["k2"] == pytest.approx(-300e6, rel=1e-4)
    assert fit["k3"] == pytest.approx(500e6, rel=1e-3)
    assert fit["residual"] < 1e-12


def test_cubic_lock_takes_points_in_any_order():
    volts = 0.57 + 0.01 * np.array([3, -1, 0, -3, 2, 1, -2])
    assert cubic_lock(volts, cubic(volts), 0.57)["k1"] == pytest.approx(670e6, rel=1e-6)


def test_cubic_lock_of_a_falling_gain_has_its_sign():
    volts = 0.57 + 0.01 * np.arange(-3, 4)
    fit = cubic_lock(volts, cubic(volts, k1=-670e6), 0.57)
    assert fit["k1"] == pytest.approx(-670e6, rel=1e-6)


def test_cubic_lock_needs_clean_points():
    volts = 0.57 + 0.01 * np.arange(-3, 4)
    freqs = cubic(volts)
    with pytest.raises(MeasureError):
        cubic_lock(volts[:4], freqs[:4], 0.57)
    freqs[2] = np.inf
    with pytest.raises(MeasureError):
        cubic_lock(volts, freqs, 0.57)
    with pytest.raises(MeasureError):
        cubic_lock(volts, 7.0e9 + 1e6 * (volts - 0.57), 0.57)


def test_lock_estimate_between_and_beyond_points():
    assert lock_estimate([0.35, 0.575, 0.80], [7.8e9, 7.95e9, 8.1e9]) == pytest.approx(
        0.575 + 0.05e9 / (0.15e9 / 0.225))
    assert lock_estimate([0.35, 0.575, 0.80], [8.05e9, 8.2e9, 8.35e9]) == pytest.approx(
        0.35 - 0.05e9 / (0.15e9 / 0.225))
    assert lock_estimate([0.675, 0.575], [8.034e9, 7.967e9]) == pytest.approx(0.575 + 0.033e9 / 0.67e9)


def test_lock_estimate_refuses_a_flat_curve():
    with pytest.raises(MeasureError):
        lock_estimate([0.35, 0.575, 0.80], [8.0e9, 8.0e9, 8.1e9])
    with pytest.raises(MeasureError):
        lock_estimate([0.575], [8.0e9])


def oscillator_runs(monkeypatch, frequency, peaks=None):
    """Stands in for the oscillator runs with FREQUENCY(band, vctrl)."""
    calls = []

    def short_runs(corner, band, volts, tag, stop_ns=None, from_ns=None):
        calls.append((band, list(volts)))
        return [(frequency(band, v), (peaks or {}).get((band, round(v, 3)), 1.0)) for v in volts]

    monkeypatch.setattr(blocks, "short_runs", short_runs)
    return calls


def test_lock_fit_centres_again_after_a_poor_estimate(monkeypatch):
    calls = oscillator_runs(monkeypatch, lambda band, v: cubic(v))
    fit = blocks.lock_fit(None, 3, 0.562 + 0.025)
    assert fit["v0"] == pytest.approx(0.562, abs=1e-9)
    assert fit["k1"] == pytest.approx(670e6, rel=1e-6)
    assert len(calls) == 2
    assert sum(len(volts) for _, volts in calls) < 2 * (2 * blocks.FIT_POINTS + 1)


def test_lock_fit_keeps_a_good_estimate(monkeypatch):
    calls = oscillator_runs(monkeypatch, lambda band, v: cubic(v))
    assert blocks.lock_fit(None, 3, 0.566)["v0"] == pytest.approx(0.562, abs=1e-9)
    assert len(calls) == 1


def plan_bands(band, v):
    return 7.45e9 + 0.13e9 * band + 0.67e9 * (v - 0.35)


@pytest.mark.parametrize("low_peak, high_peak", [(0.9, 1.1), (1.1, 0.9)])
def test_band_curves_take_the_smaller_end_swing(monkeypatch, low_peak, high_peak):
    oscillator_runs(monkeypatch, plan_bands, {(0, 0.35): low_peak, (7, 0.8): high_peak})
    curves, amplitude = blocks.band_curves(None, 0.575)
    assert amplitude == pytest.approx(0.45)
    assert sorted(curves) == list(range(8))
    assert curves[7]["f"][-1] == pytest.approx(plan_bands(7, 0.80))


def test_band_curves_refuse_a_band_that_falls(monkeypatch):
    oscillator_runs(monkeypatch, lambda band, v: plan_bands(band, v) - (3e9 * v if band == 5 else 0))
    with pytest.raises(MeasureError):
        blocks.band_curves(None, 0.575)


def test_search_band_walks_as_the_band_search(monkeypatch):
    calls = oscillator_runs(monkeypatch, lambda band, v: 7.62e9 + 0.13e9 * band)
    band, seen = blocks.search_band(None, 0.575)
    assert band == 3
    assert [call[0] for call in calls] == [4, 3, 2]


# ------------------------------------------------------------------------------
# Band choice
# ------------------------------------------------------------------------------

def curves(at_vmid):
    return {band: {"v": [0.35, 0.575, 0.80], "f": [f - 0.15e9, f, f + 0.15e9]}
            for band, f in enumerate(at_vmid)}


def test_nearest_band_both_ways():
    assert nearest_band(curves([7.5e9, 7.63e9, 7.76e9, 7.89e9, 8.02e9, 8.15e9, 8.28e9, 8.41e9]), 0.575) == 4
    assert nearest_band(curves([7.6e9, 7.73e9, 7.86e9, 7.98e9, 8.11e9, 8.24e9, 8.37e9, 8.5e9]), 0.575) == 3


def test_nearest_band_keeps_the_lower_on_a_tie():
    assert nearest_band(curves([7.55e9, 7.68e9, 7.81e9, 7.94e9, 8.06e9, 8.19e9, 8.32e9, 8.45e9]), 0.575) == 3


# ------------------------------------------------------------------------------
# Miller divider search
# ------------------------------------------------------------------------------

def fake_divider(low, high):
    calls = []

    def run(corner, fin, amplitude, tag):
        calls.append(fin)
        return {"divides": low <= fin <= high}

    return types.SimpleNamespace(run=run), calls


def search(monkeypatch, low, high, top):
    module, calls = fake_divider(low, high)
    monkeypatch.setattr(blocks, "bench", lambda name: module)
    return blocks.miller_range(None, 0.4, top), calls


def test_miller_range_brackets_the_high_edge(monkeypatch):
    ((found_low, low_gap), (found_high, high_gap)), calls = search(monkeypatch, 5.3e9, 9.6e9, 8.8e9)
    assert found_low == pytest.approx(6.5e9) and low_gap == 0.0
    assert found_high == pytest.approx(8.8e9) and found_high + high_gap == pytest.approx(11e9)
    assert calls[0] == pytest.approx(8.8e9)
    assert len(calls) == 3


def test_miller_range_reads_a_top_beyond_the_divider(monkeypatch):
    ((found_low, low_gap), (found_high, high_gap)), _ = search(monkeypatch, 6.9e9, 8.5e9, 8.8e9)
    assert found_low == pytest.approx(8.0e9) and found_low - low_gap == pytest.approx(6.5e9)
    assert found_high == pytest.approx(8.0e9) and found_high + high_gap == pytest.approx(8.8e9)


def test_miller_range_with_the_search_bound_dividing(monkeypatch):
    (_, (found_high, high_gap)), calls = search(monkeypatch, 5.3e9, 12e9, 8.8e9)
    assert found_high == pytest.approx(11e9) and high_gap == 0.0
    assert len(calls) == 3


def test_miller_range_fails_when_nothing_divides(monkeypatch):
    module, _ = fake_divider(1e9, 2e9)
    monkeypatch.setattr(blocks, "bench", lambda name: module)
    with pytest.raises(MeasureError):
        blocks.miller_range(None, 0.4, 8.8e9)


# ------------------------------------------------------------------------------
# Decks and arguments
# ------------------------------------------------------------------------------

def test_startup_deck_stops_after_the_divided_clock():
    corner = types.SimpleNamespace(vdd=1.2, seed=None)
    text = blocks.startup_deck(corner)
    for name in blocks.STARTUP_DROP:
        assert not any(line.startswith(name) for line in text.split("\n"))
    for name in ("xbias", "xvco", "xmil", "xcml", "xbuf", "binoise", "bimixer"):
        assert any(line.startswith(name) for line in text.split("\n"))
    assert "pwl(0 0" not in text and text.count("i=pwl(time,") == 2
    assert "stop when v(clk2g) > 0.8400" in text
    assert text.index("stop when v(clk2g) <") < text.index("tran ") < text.index("stop when v(clk2g) >") \
        < text.index("$&last") < text.rindex("resume")


def test_short_runs_put_every_point_in_one_deck(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias a b\n.ends\n.subckt miller a b\n.ends\n")
    corner = types.SimpleNamespace(vdd=1.2, netlist=netlist, folder=tmp_path)
    decks = []
    monkeypatch.setattr(blocks.spice, "run", lambda corner, name, body, **options: decks.append(body))

    # Tank waves at 8.0, 8.1 and 8.2 GHz, one file for each point
    def read_wrdata(path, names):
        index = int(path.stem.rsplit("_", 1)[1])
        time = np.linspace(0, 0.8e-9, 3201)
        swing = 0.5 * np.sin(2 * np.pi * (8.0e9 + 0.1e9 * index) * time)
        return {"time": time, "tankp": 0.7 + swing, "tankn": 0.7 - swing,
                "bufp": time * 0, "bufn": time * 0, "i(vosc)": time * 0}

    monkeypatch.setattr(blocks.spice, "read_wrdata", read_wrdata)
    found = blocks.short_runs(corner, 5, [0.35, 0.575, 0.8], "check")
    assert [f for f, _ in found] == pytest.approx([8.0e9, 8.1e9, 8.2e9], rel=1e-4)
    assert [peak for _, peak in found] == pytest.approx([1.0] * 3, rel=1e-3)
    assert len(decks) == 1
    text = decks[0]
    assert text.count("tran ") == 3 and text.count("destroy all") == 3
    assert text.index("alter vctrl dc=0.350000") < text.index("alter vctrl dc=0.575000") \
        < text.index("alter vctrl dc=0.800000")
    assert "wrdata vco_check_2.txt" in text and ".option method=trap klu" in text
    assert "vband0 band0 0 {vdd * 1}" in text and "vband2 band2 0 {vdd * 1}" in text


def test_missing_bench_fails():
    with pytest.raises(Exception):
        blocks.bench("nobench")


@pytest.mark.parametrize("parts", [(), ("lock", "filters"), ("pll",)])
def test_unknown_parts_fail(parts):
    with pytest.raises(ValueError):
        blocks.measure(types.SimpleNamespace(vdd=1.2), parts)


# ------------------------------------------------------------------------------
# Pump charge near zero skew
# ------------------------------------------------------------------------------

STAGE_NETLIST = """.subckt cmosdiv4 clk rstb q vdd vss
xm1   q1 clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xmo1  q2b q2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmo2  q   q2b vss vss sg13_lv_nmos w=1u l=0.13u
cq    q vss 2f
.ends cmosdiv4
"""


def charge_corner(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(STAGE_NETLIST)
    return types.SimpleNamespace(vdd=1.2, netlist=netlist, folder=tmp_path)


def test_charge_deck_holds_vctrl_and_takes_the_path_delay_out(tmp_path):
    text = blocks.charge_deck(charge_corner(tmp_path), 0.5712, [-50e-12, -50e-12, 20e-12])
    assert "vctl   vctrl 0 0.571200" in text
    assert ".subckt fbstage q2 q vdd vss" in text and "xstage q2 fb vdd 0 fbstage" in text
    assert ".param shift=0" in text and "{9.500000e-10-shift} {vdd*0}" in text \
        and "{9.020000e-09-shift} {vdd*0}" in text
    assert text.index("meas tran charge_fb") < text.index("alterparam shift = $&charge_lag") \
        < text.index("reset") < text.index("wrdata model_charge.txt")
    assert text.count("tran 1.000e-11") == 2


def fake_charge_run(monkeypatch, skews, charges, drop_fb=None):
    """A charge run whose waves carry CHARGES as 100 ps pulses at reference edges
    and feedback edges at SKEWS after them."""
    period, first = 4e-9, 1e-9
    time = np.arange(0, first + len(skews) * period, 1e-12)
    ref = np.zeros_like(time)
    fb = np.zeros_like(time)
    current = np.zeros_like(time)
    for k, (skew, charge) in enumerate(zip(skews, charges)):
        edge = first + k * period
        ref[(time >= edge) & (time < edge + period / 2)] = 1.2
        if k != drop_fb:
            fb[(time >= edge + skew) & (time < edge + skew + period / 2)] = 1.2
        current[(time >= edge) & (time < edge + 100e-12)] = charge / 100e-12
    monkeypatch.setattr(blocks.spice, "run", lambda corner, name, body, **options: "charge_lag = 1.1e-10\n")
    monkeypatch.setattr(blocks.spice, "read_wrdata",
                        lambda path, names: {"time": time, "current": current, "ref": ref, "fb": fb})


def test_pump_charge_reads_a_known_curve(tmp_path, monkeypatch):
    skews = [blocks.CHARGE_SKEWS[0]] * blocks.CHARGE_SETTLE + list(blocks.CHARGE_SKEWS)
    # 50 uA and 1 fC over 40 ps, 75 uA at zero skew
    charges = pfdcp.charge_curve(np.array(skews), 0.05e-15, 50e-6, 1e-15, 40e-12)
    fake_charge_run(monkeypatch, skews, charges)
    fit = blocks.pump_charge(charge_corner(tmp_path), 0.57)
    assert fit["skews"] == pytest.approx(list(blocks.CHARGE_SKEWS), abs=1.5e-12)
    assert fit["slope"] == pytest.approx(75e-6, rel=0.03)
    assert fit["icp"] == pytest.approx(50e-6, rel=0.03)


def test_pump_charge_with_a_lost_feedback_edge_fails(tmp_path, monkeypatch):
    skews = [blocks.CHARGE_SKEWS[0]] * blocks.CHARGE_SETTLE + list(blocks.CHARGE_SKEWS)
    fake_charge_run(monkeypatch, skews, np.ones(len(skews)) * 1e-15, drop_fb=5)
    with pytest.raises(MeasureError):
        blocks.pump_charge(charge_corner(tmp_path), 0.57)


def test_charge_part_needs_the_lock_part(monkeypatch):
    monkeypatch.setattr(blocks, "bias_vmid", lambda corner: 0.575)
    with pytest.raises(ValueError):
        blocks.measure(types.SimpleNamespace(vdd=1.2), ("charge",))


# ------------------------------------------------------------------------------
# Netlists of the parts
# ------------------------------------------------------------------------------

CASES = Path(__file__).resolve().parent / "cases"


def recording_parts(monkeypatch, seen):
    """Stand-ins for every part of measure that note the netlist they were given."""
    curves = {band: {"v": [0.35, 0.575, 0.8], "f": [7.5e9 + 0.1e9 * band + step for step in (-0.2e9, 0, 0.2e9)]}
              for band in blocks.BANDS}

    def part(name, value):
        def run(corner, *args, **options):
            seen[name] = corner.netlist
            return value
        return run

    original = tankload.load_only
    monkeypatch.setattr(blocks.tankload, "load_only",
                        lambda corner: original(corner, CASES / "tankload_schematic.sp"))
    monkeypatch.setattr(blocks, "bias_vmid", part("vmid", 0.575))
    monkeypatch.setattr(blocks, "band_curves", part("bands", (curves, 0.3)))
    monkeypatch.setattr(blocks, "range_ends", part("ends", (8.8e9, 0.3)))
    monkeypatch.setattr(blocks, "lock_fit", part("lock", {"v0": 0.57}))
    monkeypatch.setattr(blocks, "pump_currents", part("pump", (50e-6, 51e-6)))
    monkeypatch.setattr(blocks, "pump_charge", part("charge", {"slope": 60e-6}))
    monkeypatch.setattr(blocks, "filter_run", part("filter", {"r": 5.8e3, "c1": 84e-12, "c2": 6e-12}))
    monkeypatch.setattr(blocks, "miller_range", part("miller", ((5.1e9, 0.1e9), (11e9, 0.0))))
    monkeypatch.setattr(blocks, "start_startup", part("startup", types.SimpleNamespace(stop=lambda: None)))
    monkeypatch.setattr(blocks, "startup_time", lambda corner, run: (48e-9, 0.5e-9))


def drawn_corner(tmp_path, case="tankload_extracted.spice"):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / case).read_text())
    return types.SimpleNamespace(vdd=1.2, netlist=netlist, folder=tmp_path)


def test_oscillator_runs_take_the_load_and_the_divider_its_extraction(tmp_path, monkeypatch):
    seen = {}
    recording_parts(monkeypatch, seen)
    corner = drawn_corner(tmp_path)
    result = blocks.measure(corner)
    loaded = tmp_path / "netlist_miller_load.sp"
    assert seen == {"vmid": corner.netlist, "bands": loaded, "lock": loaded, "pump": corner.netlist,
                    "charge": corner.netlist, "filter": corner.netlist, "miller": corner.netlist,
                    "startup": corner.netlist}
    assert corner.netlist == tmp_path / "cells.spice"
    assert "cw2 inp vss" in loaded.read_text()
    assert result["miller_high"] == 11e9 and result["startup"] == 48e-9


def test_range_ends_take_the_load_without_the_bands(tmp_path, monkeypatch):
    seen = {}
    recording_parts(monkeypatch, seen)
    corner = drawn_corner(tmp_path)
    blocks.measure(corner, ("miller",))
    assert seen["ends"] == tmp_path / "netlist_miller_load.sp"
    assert seen["miller"] == corner.netlist


def test_schematic_netlist_serves_every_part(tmp_path, monkeypatch):
    seen = {}
    recording_parts(monkeypatch, seen)
    corner = drawn_corner(tmp_path, "tankload_schematic.sp")
    blocks.measure(corner)
    assert set(seen.values()) == {corner.netlist}
    assert not (tmp_path / "netlist_miller_load.sp").exists()
