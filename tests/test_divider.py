# ------------------------------------------------------------------------------
# test_divider.py: Miller divider decision, figures and edge search
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from paprika.divider import (band_edge, divides, edge_frequency, first_dividing,
                             least_drain_source, output_figures, swing_trend, tail_nodes, window)
from paprika.measure import MeasureError


def waves_at(fout, swing=0.2, fclk2=None, cycles=20, points=200):
    time = np.linspace(0, cycles / fout, cycles * points + 1)
    outp = 0.9 + 0.5 * swing * np.sin(2 * np.pi * fout * time)
    outn = 0.9 - 0.5 * swing * np.sin(2 * np.pi * fout * time)
    fclk2 = fout / 2 if fclk2 is None else fclk2
    clk2 = np.where(np.sin(2 * np.pi * fclk2 * time) > 0, 1.2, 0.0)
    return {"time": time, "outp": outp, "outn": outn, "clk2": clk2}


# ------------------------------------------------------------------------------
# Decision
# ------------------------------------------------------------------------------

def test_half_the_input_divides():
    assert divides(8e9, 4e9, 0.2, 2e9)
    assert divides(8e9, 4e9, 0.2)


def test_wrong_ratios_do_not_divide():
    assert not divides(8e9, 8e9, 0.2, 4e9)
    assert not divides(8e9, 8e9 / 3, 0.2, 4e9 / 3)
    assert not divides(4e9, 8e9, 0.2, 4e9)


def test_frequency_tolerance_is_two_per_mille():
    assert divides(8e9, 4.006e9, 0.2, 2.003e9)
    assert not divides(8e9, 4.010e9, 0.2, 2.005e9)
    assert not divides(8e9, 3.990e9, 0.2, 1.995e9)


def test_next_divider_must_follow():
    assert not divides(8e9, 4e9, 0.2, 4e9)
    assert not divides(8e9, 4e9, 0.2, 1.8e9)


def test_small_swing_does_not_divide():
    assert not divides(8e9, 4e9, 0.01, 2e9)
    assert divides(8e9, 4e9, 0.06, 2e9)


def test_garbled_figures_fail():
    for figures in [(np.nan, 4e9, 0.2), (8e9, None, 0.2), (8e9, 4e9, np.inf),
                    (0.0, 4e9, 0.2), (8e9, -4e9, 0.2), (8e9, 4e9, -0.2)]:
        with pytest.raises(MeasureError):
            divides(*figures)
    with pytest.raises(MeasureError):
        divides(8e9, 4e9, 0.2, np.nan)


# ------------------------------------------------------------------------------
# Waveform figures
# ------------------------------------------------------------------------------

def test_output_figures_of_a_divided_signal():
    fout, swing, fclk2 = output_figures(waves_at(4e9, swing=0.3), 0.6)
    assert fout == pytest.approx(4e9, rel=1e-4)
    assert swing == pytest.approx(0.3, rel=1e-3)
    assert fclk2 == pytest.approx(2e9, rel=1e-3)


def test_flat_output_reads_zero_frequency():
    waves = waves_at(4e9)
    waves["outp"] = np.full_like(waves["time"], 0.9)
    waves["outn"] = np.full_like(waves["time"], 0.9)
    fout, swing, _ = output_figures(waves, 0.6)
    assert fout == 0.0 and swing == 0.0


def test_edge_frequency_fails_on_garbled_waves():
    time = np.linspace(0, 1e-9, 100)
    value = np.sin(2 * np.pi * 4e9 * time)
    value[10] = np.nan
    with pytest.raises(MeasureError):
        edge_frequency(time, value, 0.0)
    with pytest.raises(MeasureError):
        edge_frequency(time[::-1], value, 0.0)


def test_window_keeps_the_span_and_needs_samples():
    waves = waves_at(4e9)
    kept = window(waves, 1e-9, 2e-9)
    assert kept["time"][0] >= 1e-9 and kept["time"][-1] <= 2e-9
    assert kept["outp"].size == kept["time"].size
    with pytest.raises(MeasureError):
        window(waves, 10e-9, 11e-9)


def test_least_drain_source_picks_the_worst_in_either_order():
    time = np.linspace(0, 1, 5)
    waves = {"time": time, "a": np.array([0.3, 0.2, 0.25, 0.3, 0.3]),
             "b": np.array([0.5, 0.5, 0.12, 0.5, 0.5]), "s": np.full(5, 0.05)}
    assert least_drain_source(waves, [("a", "0"), ("b", "0")]) == pytest.approx(0.12)
    assert least_drain_source(waves, [("b", "0"), ("a", "0")]) == pytest.approx(0.12)
    assert least_drain_source(waves, [("a", "s")]) == pytest.approx(0.15)


def test_least_drain_source_fails_on_missing_or_garbled():
    waves = {"time": np.arange(3.0), "a": np.array([0.3, np.nan, 0.3])}
    with pytest.raises(MeasureError):
        least_drain_source(waves, [("a", "0")])
    with pytest.raises(MeasureError):
        least_drain_source(waves, [])
    with pytest.raises(KeyError):
        least_drain_source(waves, [("missing", "0")])


# ------------------------------------------------------------------------------
# Tail devices
# ------------------------------------------------------------------------------

ROOT  = Path(__file__).resolve().parent.parent
PAIRS = (ROOT / "tests" / "cases" / "tails.sp").read_text()


def test_tails_are_the_common_sources_of_pairs():
    assert tail_nodes(PAIRS, "pairs") == ["t1", "t2"]


def test_tails_do_not_depend_on_device_order():
    lines = PAIRS.splitlines()
    first, last = lines.index(".subckt pairs inp inn ibias outp outn vdd vss"), lines.index(".ends pairs")
    body = lines[first + 1:last]
    swapped = "\n".join([lines[first], *reversed(body), lines[last]])
    assert tail_nodes(swapped, "pairs") == ["t1", "t2"]


def test_a_tail_on_another_node_is_not_at_ground():
    moved = PAIRS.replace("xmt2    t2    ibias vss", "xmt2    t2    ibias ns")
    assert tail_nodes(moved, "pairs") == ["t1"]


def test_the_divider_has_six_tails():
    text = (ROOT / "spice" / "miller.sp").read_text()
    assert tail_nodes(text) == ["atail", "l2tail", "ltail", "net", "tail", "xtail"]


def test_tails_of_an_extracted_netlist_with_ends_swapped_and_fingers_split():
    text = "\n".join([".subckt pairs a b ibias vss",
                      "X0 vss ibias t1 vss sg13_lv_nmos w=4u l=0.5u",
                      "X1 t1 ibias vss vss sg13_lv_nmos w=4u l=0.5u",
                      "X2 a ga t1 vss sg13_lv_nmos w=2u l=0.13u",
                      "X3 t1 gb b vss sg13_lv_nmos w=2u l=0.13u",
                      "X4 vss ibias ibias vss sg13_lv_nmos w=1u l=0.5u",
                      "X5 ibias ibias vdd vdd sg13_lv_pmos w=1u l=0.5u",
                      "X6 vss ibias m vss sg13_lv_nmos w=1u l=0.5u",
                      "X7 m gm vdd vdd sg13_lv_pmos w=1u l=0.5u",
                      "X8 vdd gm m vdd sg13_lv_pmos w=1u l=0.5u",
                      ".ends pairs"])
    assert tail_nodes(text, "pairs") == ["t1"]


def test_missing_cell_or_garbled_device_fails():
    with pytest.raises(MeasureError):
        tail_nodes(PAIRS, "miller")
    with pytest.raises(MeasureError):
        tail_nodes(PAIRS.replace("xm2p    outn  mp    t2    vss sg13_lv_nmos", "xm2p    outn  mp    sg13_lv_nmos"), "pairs")
    with pytest.raises(MeasureError):
        tail_nodes(".subckt pairs a vss\nxr1 a vss vss rppd w=1u l=1u b=0\n.ends pairs", "pairs")
    with pytest.raises(MeasureError):
        tail_nodes("", "pairs")


# ------------------------------------------------------------------------------
# Edge search
# ------------------------------------------------------------------------------

def test_band_edges_are_found_within_resolution():
    def judge(fin):
        return 6.3 <= fin <= 8.9
    low = band_edge(judge, 7.5, 4.0, 0.05)
    high = band_edge(judge, 7.5, 11.0, 0.05)
    assert 6.3 <= low < 6.35
    assert 8.85 < high <= 8.9


def test_band_edge_reaches_a_bound_that_divides():
    assert band_edge(lambda fin: True, 7.5, 4.0, 0.05) == 4.0
    assert band_edge(lambda fin: True, 7.5, 11.0, 0.05) == 11.0


def test_band_edge_needs_a_resolution():
    with pytest.raises(ValueError):
        band_edge(lambda fin: True, 7.5, 4.0, 0.0)


def test_first_dividing_trial():
    assert first_dividing(lambda fin: fin > 7.8, [7.5, 8.0, 7.0]) == 8.0
    assert first_dividing(lambda fin: False, [7.5, 8.0]) is None


def output_waves(envelope, fout=4e9, cycles=40, points=50):
    time = np.linspace(0, cycles / fout, cycles * points + 1)
    half = 0.5 * envelope(time) * np.sin(2 * np.pi * fout * time)
    return {"time": time, "outp": 0.9 + half, "outn": 0.9 - half}


def test_steady_and_growing_swing_hold():
    steady = swing_trend(output_waves(lambda t: np.full_like(t, 0.2)))
    growing = swing_trend(output_waves(lambda t: 0.1 + 1e7 * t))
    assert steady == pytest.approx(1.0, abs=0.01)
    assert growing > 1.1
    assert divides(8e9, 4e9, 0.1, 2e9, steady)
    assert divides(8e9, 4e9, 0.1, 2e9, growing)


def test_decaying_kick_is_not_division():
    # 1 dB/ns of decay, as a kick that dies at the top of the range
    decaying = swing_trend(output_waves(lambda t: 0.2 * 10 ** (-t / 20e-9)))
    assert decaying == pytest.approx(10 ** (-5e-9 / 20e-9), rel=0.02)
    assert not divides(8e9, 4e9, 0.1, 2e9, decaying)


def test_flat_output_has_no_trend():
    flat = output_waves(lambda t: np.zeros_like(t))
    with pytest.raises(MeasureError):
        swing_trend(flat)


# ------------------------------------------------------------------------------
# Netlist of a configuration that hands over the divider alone
# ------------------------------------------------------------------------------

class _Corner:
    def __init__(self, netlist, folder):
        self.netlist, self.folder = netlist, folder


def test_schematics_join_the_netlist(tmp_path):
    from paprika import spice
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt miller inp inn ibias outp outn vdd vss\n.ends miller\n")
    corner = spice.join_schematics(_Corner(netlist, tmp_path), ["cmldiv2", "bias"])
    text = corner.netlist.read_text()
    assert corner.netlist != netlist
    assert text.count(".subckt") == 3 and ".subckt cmldiv2" in text and ".subckt bias" in text


def test_joining_a_defined_or_missing_block_fails(tmp_path):
    from paprika import spice
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt miller inp inn ibias outp outn vdd vss\n.ends miller\n")
    with pytest.raises(spice.SimulationError):
        spice.join_schematics(_Corner(netlist, tmp_path), ["miller"])
    with pytest.raises(spice.SimulationError):
        spice.join_schematics(_Corner(netlist, tmp_path), ["nosuchblock"])
