# ------------------------------------------------------------------------------
# test_datasheet.py: reading a signoff run into the datasheet's tables
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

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
