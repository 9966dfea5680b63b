# ------------------------------------------------------------------------------
# test_layout.py: floorplan helpers of the Miller divider's layout
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import miller                                               # noqa: E402


def test_places_keep_their_centres_when_there_is_room():
    places = miller.row_places(["a", "b"], {"a": 10.0, "b": 40.0}, {"a": 4.0, "b": 6.0}, 3.0)
    assert places == {"a": 8.0, "b": 37.0}


def test_crowded_places_share_the_displacement():
    # Centres 2 apart, widths 4 and gap 2: each moves 2 from its centre
    places = miller.row_places(["b", "a"], {"a": 10.0, "b": 12.0}, {"a": 4.0, "b": 4.0}, 2.0)
    assert places == {"a": 6.0, "b": 12.0}


def test_the_schematic_reads_as_kit_devices():
    devices = miller.schematic_devices()
    assert devices["xcfbp"]["model"] == "cap_cmim"
    assert devices["xmq1"]["nodes"] == ["mixn", "glop", "sp", "vss"]
    assert devices["xrsr"]["params"]["l"] == pytest.approx(50.6)
    assert all(d["model"] in ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim") for d in devices.values())


def test_an_ideal_element_in_the_schematic_fails(tmp_path):
    text = (ROOT / "spice" / "miller.sp").read_text().replace(".ends miller", "cw1 mixp vss 3f\n.ends miller")
    path = tmp_path / "miller.sp"
    path.write_text(text)
    with pytest.raises(ValueError):
        miller.schematic_devices(path)


def test_long_resistors_fold_into_odd_segments():
    _, segments = miller.variant({"model": "rppd", "nodes": ["a", "b", "vss"], "params": {"w": 1.0, "l": 50.6}})
    assert segments == 5
    _, segments = miller.variant({"model": "rppd", "nodes": ["a", "b", "vss"], "params": {"w": 0.5, "l": 20.0}})
    assert segments == 3
