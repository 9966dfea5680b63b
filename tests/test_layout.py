# ------------------------------------------------------------------------------
# test_layout.py: floorplan helpers of the Miller divider's layout
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import miller                                               # noqa: E402


def schematic_copy(tmp_path, old, new):
    text = (ROOT / "spice" / "miller.sp").read_text()
    assert old in text
    path = tmp_path / "miller.sp"
    path.write_text(text.replace(old, new))
    return path


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def test_the_schematic_reads_as_kit_devices():
    devices = miller.schematic_devices()
    assert devices["xcfbp"]["model"] == "cap_cmim"
    assert devices["xcfbp"]["nodes"] == ["fbp", "glop"]
    assert devices["xmq1"]["nodes"] == ["mixn", "glop", "sp", "vss"]
    assert devices["xmq1"]["params"]["w"] == pytest.approx(32.0)
    assert devices["xmq1"]["params"]["ng"] == 4
    assert devices["xml2p"]["nodes"] == ["outn", "l1p", "l2tail", "vss"]
    assert devices["xrap"]["nodes"][:2] == ["gap", "vbgain"]
    assert devices["xrsr"]["params"]["l"] == pytest.approx(50.6)
    assert all(d["model"] in ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim") for d in devices.values())


def test_an_ideal_element_in_the_schematic_fails(tmp_path):
    path = schematic_copy(tmp_path, ".ends miller", "cw1 mixp vss 3f\n.ends miller")
    with pytest.raises(ValueError):
        miller.schematic_devices(path)


def test_a_garbled_size_fails(tmp_path):
    path = schematic_copy(tmp_path, "w=32u   l=0.13u ng=4", "w=32uu  l=0.13u ng=4")
    with pytest.raises(ValueError):
        miller.schematic_devices(path)


def test_a_schematic_without_the_subcircuit_fails(tmp_path):
    path = schematic_copy(tmp_path, ".subckt miller", ".subckt other")
    with pytest.raises(ValueError):
        miller.schematic_devices(path)


def test_a_missing_schematic_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        miller.schematic_devices(tmp_path / "nothing.sp")


def test_the_floorplan_places_every_device_once():
    miller.check_floorplan(miller.schematic_devices())


def test_a_device_missing_from_the_floorplan_fails(tmp_path):
    path = schematic_copy(tmp_path, ".ends miller", "xcnew mixp vss cap_cmim w=5u l=5u\n.ends miller")
    with pytest.raises(ValueError, match="unplaced"):
        miller.check_floorplan(miller.schematic_devices(path))


def test_a_bridge_between_two_top_plate_nets_fails(tmp_path):
    path = schematic_copy(tmp_path, "xcap    mixp  gap", "xcap    mixn  gap")
    with pytest.raises(ValueError, match="top-plate net"):
        miller.check_floorplan(miller.schematic_devices(path))


def test_a_resistor_drawn_as_a_flipped_transistor_fails(monkeypatch):
    monkeypatch.setattr(miller, "GATE_BELOW", miller.GATE_BELOW | {"xrfp"})
    with pytest.raises(ValueError, match="no transistor"):
        miller.check_floorplan(miller.schematic_devices())


# ------------------------------------------------------------------------------
# Devices and rows
# ------------------------------------------------------------------------------

def kit_transistor(fingers=2):
    """A stand-in for a kit PCell: active, Metal1 strips and gate fingers."""
    kit = gdstk.Cell("kit")
    kit.add(gdstk.rectangle((0.0, 0.0), (0.5 + 0.6 * fingers, 2.0), layer=miller.ACTIV[0]))
    for k in range(fingers + 1):
        x = 0.1 + 0.6 * k
        kit.add(gdstk.rectangle((x, 0.2), (x + 0.2, 1.8), layer=miller.METAL1[0]))
        if k < fingers:
            kit.add(gdstk.rectangle((x + 0.35, -0.18), (x + 0.48, 2.18), layer=miller.GATPOLY[0]))
    return kit


def test_the_gate_strap_lies_above_the_drain_or_below_the_source():
    device = {"nodes": ["d", "g", "s", "b"]}
    _, above = miller.mos_slot(gdstk.Cell("above"), kit_transistor(), device)
    _, below = miller.mos_slot(gdstk.Cell("below"), kit_transistor(), device, gate_below=True)
    terms = {net: (y, side) for net, _, y, side in above}
    assert terms["g"][1] == "up" and terms["g"][0] > terms["d"][0]
    terms = {net: (y, side) for net, _, y, side in below}
    assert terms["g"][1] == "down" and terms["g"][0] < terms["s"][0]
    assert terms["d"][1] == "up"


def test_long_resistors_fold_into_odd_segments():
    rsr = {"model": "rppd", "nodes": ["a", "b", "vss"], "params": {"w": 1.0, "l": 50.6}}
    assert miller.variant(rsr, 11.0)[1] == 5
    assert miller.variant(rsr, 8.0)[1] == 7
    bias = {"model": "rppd", "nodes": ["a", "b", "vss"], "params": {"w": 0.5, "l": 20.0}}
    assert miller.variant(bias, 11.0)[1] == 3
    load = {"model": "rppd", "nodes": ["a", "b", "vss"], "params": {"w": 2.0, "l": 4.3}}
    variant, segments = miller.variant(load, 5.0)
    assert segments == 1 and variant["params"]["l"] == "4.3u"


def test_a_row_splits_at_the_mirror():
    places = miller.tier_places(["a", "b", "|", "c"], [2.0, 3.0, 0.0, 4.0], gap=1.0)
    assert places == {1: -3.5, 0: -6.5, 3: 0.5}
    places = miller.tier_places(["a", "b", "|", "c"], [2.0, 3.0, 0.0, 4.0], gap=1.0, middle=6.0)
    assert places == {1: -6.0, 0: -9.0, 3: 3.0}


def test_a_row_without_a_mirror_starts_at_zero():
    assert miller.tier_places(["a", "b"], [2.0, 3.0], gap=1.0) == {0: 0.0, 1: 3.0}


def test_a_row_split_twice_fails():
    with pytest.raises(ValueError):
        miller.tier_places(["a", "|", "b", "|"], [1.0, 0.0, 1.0, 0.0])


def test_a_terminal_rises_to_its_side_and_else_to_the_other():
    channels = [["mixp"], ["mixp", "sp"]]
    assert miller.terminal_channel("mixp", "up", 0, channels) == 0
    assert miller.terminal_channel("mixp", "down", 0, channels) == 1
    assert miller.terminal_channel("sp", "up", 0, channels) == 1


def test_a_terminal_whose_net_no_channel_lists_fails():
    with pytest.raises(ValueError):
        miller.terminal_channel("glop", "up", 0, [["mixp"], ["sp"]])


def test_a_resistor_faces_each_end_to_its_channel():
    # Both nodes are listed above, only vdd below: outp goes up in either order
    assert miller.resistor_ends(("vdd", "outp"), {"vdd", "outp"}, {"vdd"}) == ("vdd", "outp")
    assert miller.resistor_ends(("outp", "vdd"), {"vdd", "outp"}, {"vdd"}) == ("vdd", "outp")
    assert miller.resistor_ends(("gap", "vbcross"), {"vbcross"}, {"gap"}) == ("gap", "vbcross")


# ------------------------------------------------------------------------------
# Tracks and Metal4
# ------------------------------------------------------------------------------

def test_tracks_share_a_level_where_they_do_not_overlap():
    spans = {"a": (0.0, 10.0), "b": (5.0, 15.0), "c": (20.0, 30.0)}
    assert miller.pack_tracks(["a", "b", "c"], spans, 0.6) == {"a": 0, "b": 1, "c": 0}
    assert miller.pack_tracks(["b", "a", "c"], spans, 0.6) == {"b": 0, "a": 1, "c": 0}


def test_tracks_closer_than_the_space_take_two_levels():
    spans = {"a": (0.0, 10.0), "b": (10.5, 15.0)}
    assert miller.pack_tracks(["a", "b"], spans, 0.6) == {"a": 0, "b": 1}
    assert miller.pack_tracks(["a", "b"], spans, 0.4) == {"a": 0, "b": 0}


def test_riser_pairs_override_the_listed_order():
    spans = {"a": (0.0, 10.0), "b": (5.0, 15.0)}
    assert miller.pack_tracks(["a", "b"], spans, 0.6, {("b", "a")}) == {"b": 0, "a": 1}


def test_cyclic_riser_pairs_fail():
    spans = {"a": (0.0, 10.0), "b": (5.0, 15.0)}
    with pytest.raises(ValueError):
        miller.pack_tracks(["a", "b"], spans, 0.6, {("a", "b"), ("b", "a")})


def test_a_column_keeps_clear_of_other_metal4():
    taken = [(5.0, 0, 2, "mixp")]
    assert miller.free_column([5.2, 5.5, 6.0], (0, 2), "gap", taken) == 6.0
    assert miller.free_column([5.2, 6.0, 8.0], (0, 2), "vbq", taken) == 8.0
    assert miller.free_column([5.0, 6.0], (0, 2), "mixp", taken) == 5.0
    assert miller.free_column([5.2], (3, 4), "gap", taken) == 5.2


def test_no_free_column_fails():
    with pytest.raises(ValueError):
        miller.free_column([5.1, 5.3], (0, 2), "gap", [(5.0, 0, 2, "mixp")])


def test_clashes_find_only_other_nets():
    segments = [(1.0, 0.0, 5.0, 0.3, "a"), (1.3, 4.0, 8.0, 0.3, "b"), (1.3, 9.0, 12.0, 0.3, "a"),
                (4.0, 0.0, 9.0, 0.3, "c")]
    assert miller.clashes(segments, 0.25) == [("a", "b", 1.0, 1.3)]
    assert miller.clashes([(1.0, 0.0, 5.0, 0.3, "a"), (1.0, 5.5, 8.0, 0.3, "b")], 0.25) == []


def test_drops_sit_near_their_nets_and_apart():
    taken = []
    columns = miller.drop_columns(0.0, 20.0, [("top", "a"), ("bottom", "b")], {"a": 5.0, "b": 5.0}, taken)
    assert columns == [5.0, 3.2]
    # A second TopMetal1 drop of the row keeps TOP_PITCH from the first
    columns = miller.drop_columns(0.0, 20.0, [("top", "c")], {"c": 6.0}, taken)
    assert columns == [8.4]


def test_no_room_for_a_drop_fails():
    with pytest.raises(ValueError):
        miller.drop_columns(0.0, 1.0, [("top", "a"), ("bottom", "b")], {}, [])
