# ------------------------------------------------------------------------------
# test_wireload.py: wire estimates of the Miller divider's schematic
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))

import wireload                                             # noqa: E402

CASES = ROOT / "tests" / "cases"
EXTRACTED = (CASES / "tankload_extracted.spice").read_text()
SCHEMATIC = (CASES / "tankload_schematic.sp").read_text()


def test_each_net_sums_its_capacitors_less_its_own_coupling():
    totals = wireload.wire_per_net(EXTRACTED, SCHEMATIC, ["g", "outp", "inp", "outn", "inn"])
    # inp to g lies across xcin and is left out of both
    assert totals["g"] == pytest.approx(0.7)
    assert totals["outp"] == pytest.approx(4.0)
    assert totals["inp"] == pytest.approx(1.3)
    assert totals["outn"] == pytest.approx(0.41)
    assert totals["inn"] == 0.0


def test_a_netlist_without_capacitors_is_no_extraction():
    bare = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith("Cw"))
    with pytest.raises(wireload.WireError):
        wireload.wire_per_net(bare, SCHEMATIC, ["g"])


def test_a_garbled_capacitor_fails():
    with pytest.raises(wireload.WireError):
        wireload.wire_per_net(EXTRACTED.replace("Cw6 outp vss 3.3e-15", "Cw6 outp vss 3.3xf"), SCHEMATIC, ["g"])


def test_a_missing_cell_fails():
    with pytest.raises(wireload.WireError):
        wireload.wire_per_net(EXTRACTED.replace("miller", "other"), SCHEMATIC, ["g"])


def test_the_estimates_enter_before_the_ends_line_scaled():
    text = wireload.loaded_schematic(SCHEMATIC, {"outp": 2.0, "g": 1.0}, 1.5)
    body = text.split(".subckt miller", 1)[1]
    lines = [line.split() for line in body.splitlines() if line.startswith("cwire_")]
    assert lines == [["cwire_outp", "outp", "vss", "3.000f"], ["cwire_g", "g", "vss", "1.500f"]]
    assert body.rstrip().endswith(".ends miller")
    assert body.index("cwire_g") < body.index(".ends miller")


def test_a_net_that_the_schematic_lacks_fails():
    with pytest.raises(wireload.WireError):
        wireload.loaded_schematic(SCHEMATIC, {"mixp": 2.0}, 1.0)


def test_a_scale_that_is_not_positive_fails():
    with pytest.raises(wireload.WireError):
        wireload.loaded_schematic(SCHEMATIC, {"g": 2.0}, 0.0)


def test_the_table_reads_back_and_refuses_a_garbled_row(tmp_path):
    path = tmp_path / "wire.csv"
    wireload.write_table({"g": 0.7, "outp": 4.0}, path, "test.spice")
    assert wireload.read_table(path) == {"g": 0.7, "outp": 4.0}
    path.write_text("net,wire_ff\ng,abc\n")
    with pytest.raises(wireload.WireError):
        wireload.read_table(path)
    with pytest.raises(wireload.WireError):
        wireload.read_table(tmp_path / "missing.csv")
