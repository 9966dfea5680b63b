# ------------------------------------------------------------------------------
# test_tankload.py: divider schematic with the extracted wire capacitance
# ------------------------------------------------------------------------------

import re
import types
from pathlib import Path

import pytest

from paprika import tankload
from paprika.spice import ROOT, SimulationError

CASES      = Path(__file__).resolve().parent / "cases"
SCHEMATIC  = (CASES / "tankload_schematic.sp").read_text()
EXTRACTED  = (CASES / "tankload_extracted.spice").read_text()

OTHER = """* coil
.subckt coil tankp tankn
lcoil tankp tankn 1n
.ends coil
"""

KEPT     = {("cw0", "inp", "g"): 2.5e-15, ("cw1", "g", "outp"): 0.7e-15, ("cw6", "outp", "vss"): 3.3e-15}
MOVED    = {("cw2", "inp", "vss"): 1.3e-15, ("cw3", "outn", "vss"): 0.41e-15}


def handed(cell):
    """A netlist as signoff hands it over, CELL between two other subcircuits."""
    return f"* The cells of bench vco\n{OTHER}\n{cell}\n{OTHER.replace('coil', 'load')}"


def capacitors(text):
    """Plain capacitor lines inside the miller subcircuit of TEXT."""
    cell = re.search(r"^\.subckt miller .*?^\.ends miller", text, re.M | re.S).group(0)
    found = {}
    for line in cell.split("\n"):
        tokens = line.split()
        if tokens and tokens[0].lower().startswith("c"):
            found[tuple(tokens[:3])] = float(tokens[3])
    return found


def signoff_form(text):
    """A schematic as signoff hands it over: comments out, spaces single."""
    lines = [line.split("$")[0].split() for line in text.split("\n")]
    return "\n".join(" ".join(tokens) for tokens in lines if tokens and not tokens[0].startswith("*"))


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------

def test_extracted_cell_becomes_the_schematic_with_its_wire():
    text, summary = tankload.tank_load(handed(EXTRACTED), SCHEMATIC)
    assert summary.extracted
    found = capacitors(text)
    assert set(found) == set(KEPT) | set(MOVED)
    for key, value in {**KEPT, **MOVED}.items():
        assert found[key] == pytest.approx(value, rel=1e-9)
    assert summary.total(summary.kept) == pytest.approx(6.5e-15, rel=1e-9)
    assert summary.total(summary.moved) == pytest.approx(1.71e-15, rel=1e-9)
    assert summary.total(summary.grounded) == pytest.approx(9e-18, rel=1e-9)
    assert summary.total(summary.dropped) == pytest.approx(2.2e-17, rel=1e-9)
    assert [len(group) for group in (summary.kept, summary.moved, summary.grounded, summary.dropped)] \
        == [3, 2, 1, 1]


def test_moved_capacitors_keep_their_own_net():
    found = capacitors(tankload.tank_load(handed(EXTRACTED), SCHEMATIC)[0])
    assert found[("cw2", "inp", "vss")] == pytest.approx(1.3e-15, rel=1e-9)
    assert found[("cw3", "outn", "vss")] == pytest.approx(0.41e-15, rel=1e-9)
    assert ("cw2", "outn", "vss") not in found and ("cw3", "inp", "vss") not in found


def test_devices_and_other_cells_come_through():
    text, _ = tankload.tank_load(handed(EXTRACTED), SCHEMATIC)
    cell = re.search(r"^\.subckt miller .*?^\.ends miller", text, re.M | re.S).group(0)
    assert "net_" not in cell and "rfloat" not in cell.lower()
    assert not re.search(r"^X\d", cell, re.M)
    for line in ("xm1     outp  g     vss   vss sg13_lv_nmos w=2u l=0.13u ng=2",
                 "xrg     g     ibias vss   rppd w=0.5u l=20u b=0"):
        assert cell.count(line) == 1
    assert text.startswith(f"* The cells of bench vco\n{OTHER}")
    assert text.endswith(OTHER.replace("coil", "load"))
    assert text.count(".subckt miller") == 1 and text.count(".ends miller") == 1


def test_rewritten_cell_is_left_alone():
    once, _ = tankload.tank_load(handed(EXTRACTED), SCHEMATIC)
    twice, summary = tankload.tank_load(once, SCHEMATIC)
    assert twice == once and summary.state == "loaded"


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def test_schematic_is_returned_unchanged():
    netlist = handed(signoff_form(SCHEMATIC))
    text, summary = tankload.tank_load(netlist, SCHEMATIC)
    assert text == netlist and summary.state == "schematic" and not summary.extracted


def test_project_schematic_as_signoff_hands_it_over():
    schematic = (ROOT / "spice" / "miller.sp").read_text()
    netlist = handed(signoff_form(schematic))
    assert tankload.tank_load(netlist, schematic) == (netlist, tankload.Summary())


def test_load_only_points_the_corner_at_a_copy(tmp_path):
    (tmp_path / "cells.spice").write_text(handed(EXTRACTED))
    (tmp_path / "schematic.sp").write_text(SCHEMATIC)
    corner = types.SimpleNamespace(netlist=tmp_path / "cells.spice", folder=tmp_path)
    assert tankload.load_only(corner, tmp_path / "schematic.sp") is corner
    assert corner.netlist == tmp_path / "netlist_miller_load.sp"
    assert set(capacitors(corner.netlist.read_text())) == set(KEPT) | set(MOVED)
    assert (tmp_path / "cells.spice").read_text() == handed(EXTRACTED)


def test_load_only_leaves_a_schematic_netlist(tmp_path):
    (tmp_path / "cells.spice").write_text(handed(SCHEMATIC))
    (tmp_path / "schematic.sp").write_text(SCHEMATIC)
    corner = types.SimpleNamespace(netlist=tmp_path / "cells.spice", folder=tmp_path)
    tankload.load_only(corner, tmp_path / "schematic.sp")
    assert corner.netlist == tmp_path / "cells.spice"
    assert not (tmp_path / "netlist_miller_load.sp").exists()


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_missing_schematic_file_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(handed(EXTRACTED))
    corner = types.SimpleNamespace(netlist=tmp_path / "cells.spice", folder=tmp_path)
    with pytest.raises(SimulationError):
        tankload.load_only(corner, tmp_path / "nofile.sp")


@pytest.mark.parametrize("netlist", [
    handed(""),
    handed(EXTRACTED) + EXTRACTED,
    handed(EXTRACTED.replace(".ends miller", "")),
])
def test_missing_or_repeated_cell_fails(netlist):
    with pytest.raises(SimulationError):
        tankload.tank_load(netlist, SCHEMATIC)


def test_schematic_without_the_cell_fails():
    with pytest.raises(SimulationError):
        tankload.tank_load(handed(EXTRACTED), SCHEMATIC.replace("miller", "other"))


@pytest.mark.parametrize("old, new", [
    ("Cw1 g outp 0.7f", "Cw1 g outp"),
    ("Cw1 g outp 0.7f", "Cw1 g outp 0.7q"),
    ("Cw1 g outp 0.7f", "Cw1 g outp 0.7f m=2"),
    ("Cw1 g outp 0.7f", "Cw1 g outp -0.7f"),
    ("Cw1 g outp 0.7f", "Cw1 g outp nan"),
    ("Rfloat0 net_9_1_n0_5 0 1e15", "Rw0 outp net_9_1_n0_5 12"),
    ("Rfloat0 net_9_1_n0_5 0 1e15", "Rfloat0 g 0 1e15"),
    ("Rfloat0 net_9_1_n0_5 0 1e15", "D0 net_9_1_n0_5 vss dantenna"),
    (".subckt miller inp inn ibias outp outn vdd vss", ".subckt miller inn inp ibias outp outn vdd vss"),
    (" g ", " g_1 "),
])
def test_garbled_extraction_fails(old, new):
    garbled = EXTRACTED.replace(old, new)
    assert garbled != EXTRACTED
    with pytest.raises(SimulationError):
        tankload.tank_load(handed(garbled), SCHEMATIC)


def test_extraction_without_capacitors_fails():
    bare = "\n".join(line for line in EXTRACTED.split("\n") if not line.startswith("Cw"))
    with pytest.raises(SimulationError):
        tankload.tank_load(handed(bare), SCHEMATIC)
