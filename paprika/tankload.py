# ------------------------------------------------------------------------------
# tankload.py: the drawn divider's wire capacitance on its schematic
# ------------------------------------------------------------------------------

import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from paprika import spice

CELL      = "miller"
NUMBER    = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$", re.I)
SCALE     = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
             "p": 1e-12, "f": 1e-15, "a": 1e-18}
GROUNDS   = {"0", "gnd"}

# Magic ties each net that no device reaches to ground through 1e15 Ohm. A
# smaller resistor would be wire resistance, which this rewrite cannot carry.
FLOAT_TIE = 1e12


@dataclass
class Summary:
    """What became of the extracted wire capacitance, in farads. STATE is
    schematic, loaded (the schematic already carrying wire capacitance) or
    extracted."""
    state: str = "schematic"
    kept: list = field(default_factory=list)
    moved: list = field(default_factory=list)
    grounded: list = field(default_factory=list)
    dropped: list = field(default_factory=list)

    @property
    def extracted(self):
        return self.state == "extracted"

    @staticmethod
    def total(capacitors):
        return sum(value for _, _, _, value in capacitors)

    def line(self, cell=CELL):
        if not self.extracted:
            return f"# {cell}: {self.state} cell, left as it is"
        parts = [("kept", self.kept), ("moved to vss from inner nets", self.moved),
                 ("from inner nets to vss left out", self.grounded), ("between inner nets dropped", self.dropped)]
        return f"# {cell}: extracted cell replaced by its schematic, wire capacitance " + ", ".join(
            f"{self.total(group) * 1e15:.3f} fF {label} ({len(group)})" for label, group in parts)


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def logical_lines(text):
    """Lines of a SPICE text with continuations joined and comments removed,
    as (start, end, tokens) with the character span of the source lines."""
    out = []
    position = 0
    for raw in text.splitlines(keepends=True):
        start, position = position, position + len(raw)
        body = raw.split("$", 1)[0].split(";", 1)[0].strip()
        if not body or body.startswith("*"):
            continue
        if body.startswith("+"):
            if not out:
                raise spice.SimulationError(f"continuation with no line before it: {raw.strip()}")
            first, _, tokens = out[-1]
            out[-1] = (first, position, tokens + body[1:].lower().split())
            continue
        out.append((start, position, body.lower().split()))
    return out


def find_cell(text, cell=CELL):
    """The one definition of CELL in TEXT, as its character span, ports and body lines."""
    lines = logical_lines(text)
    heads = [index for index, (_, _, tokens) in enumerate(lines)
             if tokens[0] == ".subckt" and len(tokens) > 1 and tokens[1] == cell]
    if len(heads) != 1:
        raise spice.SimulationError(f"the netlist defines {cell} {len(heads)} times, once expected")
    head = heads[0]
    for index in range(head + 1, len(lines)):
        tokens = lines[index][2]
        if tokens[0] == ".subckt":
            break
        if tokens[0] == ".ends":
            ports = [token for token in lines[head][2][2:] if "=" not in token]
            return lines[head][0], lines[index][1], ports, [tokens for _, _, tokens in lines[head + 1:index]]
    raise spice.SimulationError(f"{cell} has no .ends")


def value_of(token):
    found = NUMBER.match(token)
    if not found:
        raise spice.SimulationError(f"value {token} is not a number")
    number = float(found.group(1)) * SCALE.get((found.group(2) or "").lower(), 1.0)
    if not math.isfinite(number):
        raise spice.SimulationError(f"value {token} is not finite")
    return number


def capacitor(tokens):
    """Name, nodes and farads of a plain two-node capacitor line."""
    if len(tokens) != 4:
        raise spice.SimulationError(f"capacitor line not read: {' '.join(tokens)}")
    name, first, second, value = tokens
    farads = value_of(value)
    if farads <= 0:
        raise spice.SimulationError(f"capacitor {name} is {value}")
    return name, first, second, farads


def devices(body):
    """Element lines of a subcircuit body other than plain capacitors."""
    return [tokens for tokens in body
            if not (tokens[0].startswith("c") and len(tokens) == 4 and NUMBER.match(tokens[3]))]


def nets_of(body):
    """Nets named on the element lines of a subcircuit body: an X line's nodes
    up to its model, a MOS line's four and two of any other element."""
    nets = set()
    for tokens in body:
        if tokens[0].startswith("."):
            continue
        nodes = [token for token in tokens[1:] if "=" not in token]
        if tokens[0].startswith("x"):
            nodes = nodes[:-1]
        elif tokens[0].startswith("m"):
            nodes = nodes[:4]
        else:
            nodes = nodes[:2]
        nets.update(nodes)
    return nets


# ------------------------------------------------------------------------------
# Rewriting
# ------------------------------------------------------------------------------

def tank_load(text, schematic_text, cell=CELL):
    """TEXT with CELL's extracted subcircuit replaced by SCHEMATIC_TEXT's, and
    the extracted wire capacitance added to it. A capacitor between two
    schematic nets is kept as it is, and one from a schematic net to a net that
    the schematic lacks goes from that net to vss, or is left out where that
    net is vss or ground. One with neither end on a schematic net is dropped. A
    netlist whose CELL has the schematic's devices is returned unchanged.
    Returns the text and a Summary."""
    start, end, ports, body = find_cell(text, cell)
    schematic_start, schematic_end, schematic_ports, schematic_body = find_cell(schematic_text, cell)
    if sorted(body) == sorted(schematic_body):
        return text, Summary()
    if sorted(devices(body)) == sorted(devices(schematic_body)):
        return text, Summary(state="loaded")
    if ports != schematic_ports:
        raise spice.SimulationError(f"{cell} has ports {ports}, the schematic {schematic_ports}")
    if "vss" not in ports:
        raise spice.SimulationError(f"{cell} has no vss port to carry the moved capacitance")

    # Extracted elements
    capacitors, ties = [], set()
    for tokens in body:
        kind = tokens[0][0]
        if kind == "c":
            capacitors.append(capacitor(tokens))
        elif kind == "r":
            nodes = [token for token in tokens[1:3] if token not in GROUNDS]
            if len(tokens) != 4 or len(nodes) != 1 or value_of(tokens[3]) < FLOAT_TIE:
                raise spice.SimulationError(f"resistor line is no floating-net tie: {' '.join(tokens)}")
            ties.add(nodes[0])
        elif kind != "x":
            raise spice.SimulationError(f"{cell}: element {tokens[0]} is neither a device nor a capacitor")
    if not capacitors:
        raise spice.SimulationError(f"{cell} differs from its schematic and holds no wire capacitance")

    # Net names must be the schematic's
    known = nets_of(schematic_body) | set(schematic_ports)
    missing = sorted(known - nets_of(body))
    if missing:
        raise spice.SimulationError(f"schematic nets missing from the extracted {cell}: {', '.join(missing)}")
    if ties & known:
        raise spice.SimulationError(f"schematic nets tied off in the extracted {cell}: {sorted(ties & known)}")
    names = {tokens[0] for tokens in schematic_body}
    clash = sorted(names & {name for name, _, _, _ in capacitors})
    if clash:
        raise spice.SimulationError(f"capacitor names also used in the schematic: {', '.join(clash)}")

    # Sorting
    summary = Summary(state="extracted")
    known |= GROUNDS
    for name, first, second, farads in capacitors:
        if first in known and second in known:
            summary.kept.append((name, first, second, farads))
        elif first in known or second in known:
            net = first if first in known else second
            if net in GROUNDS | {"vss"}:
                summary.grounded.append((name, first, second, farads))
            else:
                summary.moved.append((name, net, "vss", farads))
        else:
            summary.dropped.append((name, first, second, farads))

    # Schematic subcircuit with the capacitors before its .ends
    block = schematic_text[schematic_start:schematic_end].rstrip("\n").split("\n")
    if not block[-1].strip().lower().startswith(".ends"):
        raise spice.SimulationError(f"the schematic's {cell} does not close on its .ends line")
    added = ["", "* Extracted wire capacitance between schematic nets"]
    added += [f"{name} {first} {second} {farads:.9g}" for name, first, second, farads in summary.kept]
    added += ["", "* Extracted wire capacitance of inner nets, to vss"]
    added += [f"{name} {first} {second} {farads:.9g}" for name, first, second, farads in summary.moved]
    title = f"* {cell}: schematic with the extracted wire capacitance, written by paprika/tankload.py"
    lines = block[:-1]
    while lines and not lines[-1].strip():
        lines.pop()
    cell_text = "\n".join([title] + lines + added + ["", block[-1]]) + "\n"
    return text[:start] + cell_text + text[end:], summary


def load_only(corner, schematic=None, cell=CELL):
    """Points CORNER's netlist at a copy in which an extracted CELL is its
    schematic (spice/CELL.sp) carrying the extracted wire capacitance, for a
    bench that uses the cell only as a load. A netlist holding the schematic is
    left as it is."""
    schematic = Path(schematic) if schematic else spice.ROOT / "spice" / f"{cell}.sp"
    if not schematic.is_file():
        raise spice.SimulationError(f"{schematic} is missing")
    text, summary = tank_load(corner.netlist.read_text(errors="replace"), schematic.read_text(), cell)
    print(summary.line(cell), file=sys.stderr, flush=True)
    if summary.extracted:
        loaded = corner.folder / f"netlist_{cell}_load.sp"
        loaded.write_text(text)
        corner.netlist = loaded
    return corner
