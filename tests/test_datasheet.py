# ------------------------------------------------------------------------------
# test_datasheet.py: reading a signoff run into the datasheet's tables
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import datasheet                                   # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def values(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + text)
    return datasheet.read_values(path)


def test_values_read_by_row_and_corner(tmp_path):
    table = values(tmp_path, "spur,tt,-91.5,dBc,schematic\nspur,ss,-91.7,dBc,schematic\n")
    assert table["spur"]["ss"] == (-91.7, "dBc", "schematic")


def test_values_fail_when_missing_or_garbled(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "none.csv")
    with pytest.raises(datasheet.DatasheetError):
        values(tmp_path, "spur,tt,low,dBc,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        values(tmp_path, "")
    bad = tmp_path / "bad.csv"
    bad.write_text("row,value\nspur,-91\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(bad)


@pytest.mark.parametrize("order", [(13.7, 18.7), (18.7, 13.7)])
def test_worst_sample_follows_the_limit(order):
    hits = [(f"ss sample {k + 1}", (value, "ps", "schematic")) for k, value in enumerate(order)]
    assert datasheet.corner_text({"max": 20}, "ss", hits) == "18.70 (worst of 2 samples)"
    assert datasheet.corner_text({"min": 0}, "ss", hits) == "13.70 (worst of 2 samples)"


def test_plain_corner_value_wins_over_conditions():
    hits = [("ff", (2.463, "GHz", "schematic")), ("ff temp=125 vdd=1.14", (2.391, "GHz", "schematic"))]
    assert datasheet.corner_text({"min": 0}, "ff", hits) == "2.463"
    assert datasheet.corner_text({"min": 0}, "ff", hits[1:]) == "2.391 (temp=125 vdd=1.14)"
    assert datasheet.corner_text({"min": 0}, "tt", []) == ""


def test_state_of_a_row(tmp_path):
    table = values(tmp_path, "jitter,tt,1.1,ps,schematic\njitter,ss,1.7,ps,schematic\n"
                             "power,tt,19.2,mW,schematic\n")
    rows = [{"name": "jitter", "figure": "model.jitter_ps", "max": 1.5, "unit": "ps",
             "about": "Integrated jitter, model estimate"},
            {"name": "power", "figure": "loop.power_mw", "max": 35, "unit": "mW"},
            {"name": "flow_hold", "figure": "flow.hold_slack_ns", "min": 0, "unit": "ns"}]
    pending = [("paprika:spec:jitter", "missed at ss")]
    lines = {line[0]: line for line in datasheet.characteristics(rows, table, pending, "paprika")}
    assert lines["jitter"][-1] == "pending"
    assert lines["jitter"][-2].endswith("estimate")
    assert lines["power"][-1] == "met"
    assert lines["flow_hold"][-1] == "not run"
    lines = {line[0]: line for line in datasheet.characteristics(rows, table, [], "paprika")}
    assert lines["jitter"][-1] == "missed"


def test_numbers_keep_their_sign_and_size():
    assert datasheet.number(-91.52) == "-91.52"
    assert datasheet.number(30.0) == "30"
    assert datasheet.number(0.0654) == "0.0654"
    assert datasheet.number(159.94) == "159.9"


# ------------------------------------------------------------------------------
# Band search window of the lock plot
# ------------------------------------------------------------------------------

def event_record(states, bands, locks):
    """Signals as read_vcd gives them, from (time in µs, value) lists."""
    def bit(events, position):
        return (np.array([at * 1e-6 for at, _ in events]),
                np.array([(value >> position) & 1 for _, value in events]))

    signals = {f"rdata{3 + k}": bit(states, k) for k in range(3)}
    signals.update({f"band{k}_d": bit(bands, k) for k in range(3)})
    signals["lock_d"] = bit(locks, 0)
    return signals


STATES = [(0, 0), (0.065, 1), (4.065, 2), (16.809, 3), (29.249, 2), (41.993, 3)]
BANDS  = [(0, 4), (8.305, 2), (12.545, 3), (29.249, 4), (33.489, 2)]
LOCKS  = [(0, 0), (2.0, 1), (2.1, 0), (25.137, 1), (29.233, 0), (50.321, 1)]


def test_window_runs_from_the_first_search_to_its_lock():
    start, end = datasheet.search_window(event_record(STATES, BANDS, LOCKS), pad=(0.5e-6, 0.1e-6))
    assert start == pytest.approx(4.065e-6 - 8e-9 - 0.5e-6, abs=1e-12)
    assert end == pytest.approx(25.137e-6 + 0.1e-6, abs=1e-12)


def test_trials_inside_the_window():
    signals = event_record(STATES, BANDS, LOCKS)
    window = datasheet.search_window(signals, pad=(0.5e-6, 0.1e-6))
    trials = datasheet.band_trials(signals, window)
    assert [band for _, band in trials] == [4, 2, 3]
    assert trials[1][0] == pytest.approx(8.305e-6)


def test_window_fails_without_a_search_or_a_lock():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.search_window(event_record([(0, 0), (0.065, 1)], BANDS, LOCKS))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.search_window(event_record(STATES, BANDS, LOCKS[:3]))
    signals = event_record(STATES, BANDS, LOCKS)
    del signals["lock_d"]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.search_window(signals)
    signals = event_record(STATES, BANDS, LOCKS)
    del signals["rdata4"]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.search_window(signals)


def test_sources_name_the_extracted_divider_only_where_the_layout_is_named(tmp_path):
    from datasheet import DatasheetError, drawn_divider, source_of
    drawn = tmp_path / "drawn.toml"
    drawn.write_text('[[cell]]\nname = "miller"\nlayout = "build/layout/{cell}.gds"\n')
    plain = tmp_path / "plain.toml"
    plain.write_text('[[cell]]\nname = "vco"\nlayout = "build/layout/{cell}.gds"\n')
    assert drawn_divider(drawn) and not drawn_divider(plain)

    row = {"figure": "divider.fin_high_ghz"}
    assert source_of(row, "schematic", drawn_divider(drawn)) == "divider bench, extracted divider"
    assert source_of(row, "schematic", drawn_divider(plain)) == "divider bench, schematic"
    assert "extracted wire" in source_of({"figure": "vco.f_high_ghz"}, "schematic", True)
    assert source_of({"figure": "logic.failures"}, "schematic", True) == "logic bench, Icarus"

    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[cell]\nname = \n")
    with pytest.raises(DatasheetError):
        drawn_divider(garbled)
    with pytest.raises(DatasheetError):
        drawn_divider(tmp_path / "missing.toml")
