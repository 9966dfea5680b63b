# ------------------------------------------------------------------------------
# miller.py: layout of the Miller divider (cell miller)
# ------------------------------------------------------------------------------

# Usage: python3 layout/miller.py build/layout
#
# The devices and their sizes come from the schematic spice/miller.sp, and this
# script holds the floorplan and the wiring rules. KLayout draws each device
# from the kit's PCells (layout/devices.py), and gdstk places and wires them.

import copy
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "spice" / "miller.sp"
GRID = 0.005

# GDS layers of the kit (layer, datatype)
CONT, GATPOLY, NWELL = (6, 0), (5, 0), (31, 0)
ACTIV = (1, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5 = (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
METAL3_PIN, METAL3_TEXT = (30, 2), (30, 25)

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Two sections side by side, the core and the reference, joined by a spine
# for the nets that they share. Each section has tiers of devices, top to
# bottom, with the longest rppd segment of each tier. The core is mirrored
# about "|" (x = 0). "ptap" is a substrate tie and "ntap" a well tie, which
# opens a PMOS group's well.
#
# A channel lies above each tier and one below the last, with its nets from
# the top down; nets that do not overlap share a track. A capacitor row lies
# above the first channel and one below the last.
SECTIONS = [
    {"name": "core",
     "tiers": [
         (9.0, ["ptap", "xmlt", "ptap", "xmtail", "ptap", "xrlp", "xmxp", "|",
                "xmxn", "xrln", "ptap", "xmxt", "xmat", "ptap", "xmlt2", "ptap"]),
         (9.0, ["ptap", "xron", "xml2p", "xrl1p", "xmln", "xrlimn", "ptap", "xmap", "xrfn", "ptap", "xmrfn",
                "xmq4", "xmq2", "|", "xmq3", "xmq1", "xmrfp", "ptap", "xrfp", "xman", "ptap", "xrlimp", "xmlp",
                "xrl1n", "xml2n", "xrop", "ptap"]),
     ],
     "channels": [
         ["vbcross", "vbgain", "gap", "gan", "gcrossn", "gcrossp", "mixp", "mixn"],
         ["vss", "vdd", "vtl", "tail", "xtail", "ltail", "l2tail", "ibias", "atail", "gap", "gan", "mixp", "mixn"],
         ["outp", "outn", "l1p", "l1n", "glimn", "glimp", "fbn", "fbp", "glon", "glop", "sp", "sn", "grfp", "grfn",
          "vbrf", "vbq", "vdd", "vss"],
     ],
     "caps": {"top":    ["xcap", "xcxn", "|", "xcxp", "xcan"],
              "bottom": ["xcinn", "xclimn", "xcfbn", "|", "xcfbp", "xclimp", "xcinp"]}},
    {"name": "reference",
     "tiers": [
         (8.0, ["ntap", "xmel", "xmeo", "xmps", "xmpc", "ntap", "xmsrd", "xmpr", "xmpx", "xmpg", "ntap"]),
         (8.0, ["ptap", "xmet", "xmea", "xmeb", "xmtn", "xmrn", "ptap", "xmrd", "xmxd", "xmgd", "ptap"]),
         (8.0, ["xrda", "xrdb", "ptap", "xrqa", "xrqb"]),
         (8.0, ["xrsr", "ptap", "xrh", "xrxh", "xrgh"]),
     ],
     "channels": [
         ["vr", "vss", "nea", "gf", "nx", "vtl", "nsr", "vbrf", "vbcross", "vbgain"],
         ["vdd", "net", "ibias", "nea", "nx", "gf", "vr", "vtl", "nsr", "vbrf", "vbcross", "vbgain"],
         ["vss", "net", "vh", "vxh", "vgh", "vdd", "vr", "vbq"],
         ["vr", "vss", "vbq", "vbrf", "nx", "vh", "vxh", "vgh"],
         ["vss", "vbcross", "vbgain", "vbrf", "vbq", "ibias"],
     ],
     "caps": {"top":    ["xcvr", "xcgf", "xcgm", "xcvtl", "xcbx"],
              "bottom": ["xcbg", "xcbrf", "xcbq", "xcbias"]}},
]

# Nets of the divide-by-2 loop, whose links are drawn first and kept apart
# from the links of other nets
LOOP_NETS = {"mixp", "mixn", "fbp", "fbn", "glop", "glon", "gap", "gan", "gcrossp", "gcrossn",
             "sp", "sn", "grfp", "grfn", "tail", "xtail"}

# Drawn upside down and stood on the tier's lower edge, so that drain and
# gate face the channel below
FLIPPED = {"xmrfp", "xmrfn", "xmtail", "xmxt", "xmap", "xman", "xmln", "xmlp", "xml2p", "xml2n"}

# Drawn with the gate strap below the source bar, so that gate and drain face
# opposite channels
GATE_BELOW = {"xmq1", "xmq2", "xmq3", "xmq4", "xmap", "xman"}

# Capacitors whose top plate is joined on TopMetal1 to that of their
# neighbour in the row, which carries the drop for both
BRIDGES = {"xcap": "xcxn", "xcan": "xcxp", "xclimn": "xcfbn", "xclimp": "xcfbp"}

# Gate-bias resistors drawn under their own capacitor's Metal5 plate, whose
# net they share, with the bias end at the edge that faces the channel
UNDER = {"xcap": "xrap", "xcan": "xran", "xcfbp": "xrlop", "xcfbn": "xrlon",
         "xcxp": "xrxp", "xcxn": "xrxn", "xcinp": "xrinp", "xcinn": "xrinn"}
UNDER_SEGMENT = 8.0

# Widths and spacings (um)
RISER_W      = 0.30           # Metal2 riser
TRACK_W      = 0.24           # Metal3 track
POWER_W      = 1.00           # vdd and vss tracks
TRACK_SPACE  = 0.38           # between tracks of two levels
LOOP_SPACE   = 1.00           # the same, where either level holds a loop net
END_SPACE    = 0.60           # between track ends in one level
LINK_W       = 0.32           # Metal4 link, drop or spine column
LINK_SPACE   = 0.60           # centre to centre, Metal4 of two nets
QUIET_SPACE  = 2.50           # the same, a loop net and another net
SLOT_GAP     = 1.00           # between device slots
CAP_GAP      = 2.00           # between capacitors
CAP_MIDDLE   = 6.00           # between the two capacitors beside x = 0
SPINE_PITCH  = 1.00
SPINE_MARGIN = 1.50           # a section's edge to the spine
TIER_MARGIN  = 0.80           # tier edge to the nearest track
CAP_TO_TRACK = 3.00           # capacitor edge to the first track
DROP_PITCH   = 1.80           # between the two drops of one capacitor
TOP_PITCH    = 3.40           # between TopMetal1 drops of one row
POWER_NETS   = ("vss", "vdd")
PORTS        = ["inp", "inn", "ibias", "outp", "outn", "vdd", "vss"]


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, side):
    rect(cell, layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def track_width(net):
    return POWER_W if net in POWER_NETS else TRACK_W


# ------------------------------------------------------------------------------
# Schematic
# ------------------------------------------------------------------------------

def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    found = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]?)", text)
    if not found:
        raise ValueError(f"miller.py: can't read the value {text!r}")
    return float(found.group(1)) * scale.get(found.group(2).lower(), 1.0)


def schematic_devices(path=SCHEMATIC):
    """Name -> {model, nodes, params (um)} of every kit device in the subcircuit."""
    devices, inside = {}, False
    for line in path.read_text().splitlines():
        line = line.split("$")[0].strip()
        if line.lower().startswith(".subckt miller"):
            inside = True
            continue
        if line.lower().startswith(".ends"):
            inside = False
        if not inside or not line or line.startswith("*"):
            continue
        words = line.split()
        if not words[0].lower().startswith("x"):
            raise ValueError(f"miller.py: {words[0]} is no kit device; the drawn block has only kit devices")
        params = {k: value(v) * (1e6 if k in ("w", "l") else 1) for k, v in
                  (w.split("=") for w in words if "=" in w)}
        plain = [w for w in words[1:] if "=" not in w]
        devices[words[0]] = {"model": plain[-1], "nodes": plain[:-1], "params": params}
    if not devices:
        raise ValueError(f"miller.py: no subcircuit miller in {path}")
    return devices


def number(x):
    return f"{x:.4f}".rstrip("0").rstrip(".")


def variant(device, segment_l=11.0):
    """The PCell variant (name, pcell, params) and the number of segments."""
    model, p = device["model"], device["params"]
    if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        pcell = "nmos" if model.endswith("nmos") else "pmos"
        ng = int(p.get("ng", 1))
        name = f"{pcell}_w{number(p['w'])}_l{number(p['l'])}_ng{ng}"
        return {"name": name, "pcell": pcell,
                "params": {"w": f"{number(p['w'])}u", "l": f"{number(p['l'])}u", "ng": str(ng)}}, 1
    if model == "rppd":
        segments = max(1, math.ceil(p["l"] / segment_l - 1e-9))
        segments += 1 - segments % 2                 # odd: one end at each edge of the tier
        length = snap(p["l"] / segments)
        name = f"rppd_w{number(p['w'])}_l{number(length)}"
        return {"name": name, "pcell": "rppd",
                "params": {"w": f"{number(p['w'])}u", "l": f"{number(length)}u", "b": "0"}}, segments
    if model == "cap_cmim":
        name = f"cmim_w{number(p['w'])}_l{number(p['l'])}"
        return {"name": name, "pcell": "cmim",
                "params": {"w": f"{number(p['w'])}u", "l": f"{number(p['l'])}u"}}, 1
    raise ValueError(f"miller.py: no layout for model {model}")


TAPS = {"ptap": {"name": "ptap_1u", "pcell": "ptap1", "params": {"w": "1u", "l": "1u"}},
        "ntap": {"name": "ntap_1u2", "pcell": "ntap1", "params": {"w": "1.2u", "l": "1.2u"}}}


def kit_cells(variants, folder):
    """Draws the variants with KLayout's PCells and reads them back."""
    listing = folder / "variants.json"
    gds = folder / "devices.gds"
    listing.write_text(json.dumps(variants, indent=1))
    env = dict(os.environ, KLAYOUT_PATH=str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout"))
    subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "devices.py"),
                    "-rd", f"variants={listing}", "-rd", f"out={gds}"], check=True, env=env)
    library = gdstk.read_gds(str(gds))
    cells = {cell.name: cell for cell in library.cells}
    missing = [v["name"] for v in variants if v["name"] not in cells]
    if missing:
        raise RuntimeError(f"miller.py: KLayout drew no cell for {missing}")
    return cells


def boxes(cell, layer):
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((x0, y0, x1, y1))
    return sorted(set(found))


# ------------------------------------------------------------------------------
# Device slots
# ------------------------------------------------------------------------------

# A slot draws one device from x = 0 and returns its width and its terminals
# as (net, x, y, side): the place of a Via1 on a Metal1 bar, and the edge of
# the slot ("up" or "down") that the terminal lies nearer.

def mos_slot(slot, kit, device, gate_below=False):
    """Fingers from the PCell; source and drain bars, gate strap and risers
    added. The gate strap lies above the drain bar, or below the source bar
    with GATE_BELOW."""
    active = max(boxes(kit, ACTIV), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    h = active[3]
    strips = boxes(kit, METAL1)
    fingers = boxes(kit, GATPOLY)
    left = min(b[0] for b in strips)
    s_riser = left - 0.55
    g_riser = max(b[2] for b in strips) + 0.65
    shift = -s_riser + 0.40
    slot.add(gdstk.Reference(kit, (snap(shift), 0)))

    d, g, s, _ = device["nodes"]
    sources, drains = strips[0::2], strips[1::2]

    # Source bar below, drain bar above
    for (a, _, b, _) in sources:
        rect(slot, METAL1, shift + a, -0.75, shift + b, 0)
    for (a, _, b, _) in drains:
        rect(slot, METAL1, shift + a, h, shift + b, h + 0.75)
    rect(slot, METAL1, shift + s_riser - 0.15, -0.75, shift + sources[-1][2], -0.45)
    rect(slot, METAL1, shift + drains[0][0], h + 0.45, shift + drains[-1][2], h + 0.75)
    middle = drains[len(drains) // 2]
    d_riser = (middle[0] + middle[2]) / 2

    # Gate strap beyond a bar, one contact over each finger
    if gate_below:
        def y(offset):
            return -offset
        g_side = "down"
    else:
        def y(offset):
            return h + offset
        g_side = "up"
    strap_left = min(f[0] for f in fingers) - 0.10
    for (a, _, b, _) in fingers:
        rect(slot, GATPOLY, shift + a, y(0.18), shift + b, y(1.45))
    rect(slot, GATPOLY, shift + strap_left, y(1.05), shift + g_riser + 0.15, y(1.45))
    rect(slot, METAL1, shift + strap_left, y(1.12), shift + g_riser + 0.15, y(1.38))
    last = -1.0
    for (a, _, b, _) in fingers:
        centre = (a + b) / 2
        if centre - last >= 0.36:
            square(slot, CONT, shift + centre, y(1.25), 0.16)
            last = centre
    width = (g_riser - s_riser) + 0.80
    return width, [(s, shift + s_riser, -0.60, "down"), (d, shift + d_riser, h + 0.60, "up"),
                   (g, shift + g_riser, y(1.25), g_side)]


def resistor_slot(slot, kit, nodes, segments):
    """Folded rppd: an odd number of segments side by side, joined top and
    bottom in turn, so that the first node lies at the lower edge and the
    second at the upper one."""
    if segments % 2 == 0:
        raise ValueError(f"miller.py: {segments} segments leave both ends of a resistor at one edge")
    pads = boxes(kit, METAL1)
    bottom, upper = pads[0], pads[-1]
    if bottom[1] > upper[1]:
        bottom, upper = upper, bottom
    body_w = bottom[2] + bottom[0]
    pitch = body_w + 1.0
    shift = 0.80
    for k in range(segments):
        slot.add(gdstk.Reference(kit, (snap(shift + k * pitch), 0)))
    for k in range(segments - 1):
        pad = upper if k % 2 == 0 else bottom
        rect(slot, METAL1, shift + k * pitch + pad[0], pad[1], shift + (k + 1) * pitch + pad[2], pad[3])

    # Lower end jogged left of the body, upper end on the last segment's pad
    low, high = nodes
    rect(slot, METAL1, shift - 0.75, bottom[1], shift + bottom[2], bottom[3])
    last = shift + (segments - 1) * pitch
    terminals = [(low, shift - 0.60, (bottom[1] + bottom[3]) / 2, "down"),
                 (high, last + (upper[0] + upper[2]) / 2, (upper[1] + upper[3]) / 2, "up")]
    width = 0.80 + (segments - 1) * pitch + body_w + 0.80
    return width, terminals


def tap_slot(slot, kit, net):
    pad = boxes(kit, METAL1)
    x = (min(b[0] for b in pad) + max(b[2] for b in pad)) / 2
    y = (min(b[1] for b in pad) + max(b[3] for b in pad)) / 2
    slot.add(gdstk.Reference(kit, (0.5, 0)))
    return 2.0, [(net, 0.5 + x, y, "down")]


# ------------------------------------------------------------------------------
# Placement helpers
# ------------------------------------------------------------------------------

def tier_places(entries, widths, gap=SLOT_GAP, middle=None):
    """Left edges of a row's items by index, GAP apart: with a "|" the row is
    split there at x = 0, MIDDLE apart (default GAP), else it starts at x = 0."""
    if entries.count("|") > 1:
        raise ValueError(f"miller.py: a row splits at most once: {entries}")
    split = entries.index("|") if "|" in entries else -1
    middle = gap if middle is None else middle
    places, x = {}, -middle / 2
    for index in range(split - 1, -1, -1):
        x -= widths[index]
        places[index] = x
        x -= gap
    x = middle / 2 if split >= 0 else 0.0
    for index in range(split + 1, len(entries)):
        places[index] = x
        x += widths[index] + gap
    return places


def terminal_channel(net, side, tier, channels):
    """The channel that a terminal of TIER on SIDE ("up" or "down") rises to:
    the adjacent one on its side if that lists its net, else the other."""
    above, below = tier, tier + 1
    for channel in ((above, below) if side == "up" else (below, above)):
        if net in channels[channel]:
            return channel
    raise ValueError(f"miller.py: net {net} of tier {tier} is in neither adjacent channel")


def resistor_ends(nodes, above, below):
    """(lower node, upper node) of a resistor: each end toward a channel that
    lists its net, and where both orders do, the end that only one lists."""
    def score(low, high):
        return (high in above) + (low in below) + 0.1 * ((high not in below) + (low not in above))
    a, b = nodes
    return (b, a) if score(b, a) >= score(a, b) else (a, b)


def pack_tracks(order, spans, space, pairs=()):
    """Track index of each net of a channel, from the top. PAIRS (upper, lower)
    must keep that order, and otherwise ORDER decides: a net lies below every
    net before it whose span it overlaps, and as high as that allows."""
    rank = {net: k for k, net in enumerate(order)}
    waiting = {net for net in order if net in spans}
    before = {net: {u for u, l in pairs if l == net and u in waiting} for net in waiting}
    levels = {}
    while waiting:
        ready = [n for n in waiting if not before[n] - set(levels)]
        if not ready:
            raise ValueError(f"miller.py: the risers of {sorted(waiting)} need a cyclic track order")
        net = min(ready, key=rank.get)
        waiting.remove(net)
        lo, hi = spans[net]
        above = [levels[n] for n in levels if spans[n][0] < hi + space and lo < spans[n][1] + space]
        levels[net] = max(above) + 1 if above else 0
    return levels


def free_column(candidates, levels, net, taken):
    """The first candidate x whose Metal4 over LEVELS (low, high) keeps
    LINK_SPACE from every other Metal4 in TAKEN (x, low, high, net), or
    QUIET_SPACE where one of the two nets is a loop net; Metal4 of the same
    net may share the column."""
    low, high = levels
    for x in candidates:
        if all(abs(x - tx) >= (QUIET_SPACE if (n in LOOP_NETS) != (net in LOOP_NETS) else LINK_SPACE)
               or high < tl or th < low or (n == net and abs(x - tx) < 1e-6)
               for tx, tl, th, n in taken):
            return snap(x)
    raise ValueError(f"miller.py: no free Metal4 column for {net}")


def clashes(segments, space):
    """Pairs of vertical segments (x, y0, y1, width, net) of different nets
    that come closer than SPACE."""
    found = []
    ordered = sorted(segments, key=lambda s: s[0])
    for i, (x, a0, a1, w, net) in enumerate(ordered):
        for (x2, b0, b1, w2, net2) in ordered[i + 1:]:
            if x2 - x >= (w + w2) / 2 + space:
                break
            if net2 != net and min(a1, b1) + space > max(a0, b0):
                found.append((net, net2, round(x, 3), round(x2, 3)))
    return found


# ------------------------------------------------------------------------------
# Capacitors
# ------------------------------------------------------------------------------

def drop_columns(lo, hi, plates, wanted, taken):
    """Drop columns on a capacitor edge from LO to HI for PLATES (plate, net),
    each nearest the x that its net wants. TAKEN holds (column, is TopMetal1)
    of the row so far: TopMetal1 drops need TOP_PITCH between centres, and
    the drops of one capacitor DROP_PITCH."""
    columns = []
    for plate, net in plates:
        target = min(max(wanted.get(net, (lo + hi) / 2), lo), hi)
        near = sorted((lo + 0.1 * i for i in range(int((hi - lo) / 0.1) + 1)), key=lambda c: abs(c - target))
        top = plate == "top"
        free = [c for c in near
                if all(abs(c - t) > (TOP_PITCH if top and t_top else DROP_PITCH) - 1e-6 for t, t_top in taken)
                and all(abs(c - t) > DROP_PITCH - 1e-6 for t in columns)]
        if not free:
            raise ValueError(f"miller.py: no free drop column for {net} between {lo:.2f} and {hi:.2f}")
        columns.append(snap(free[0]))
    taken += [(c, plate == "top") for c, (plate, _) in zip(columns, plates)]
    return columns


def draw_drop(cell, x, edge, out, plate, y_end):
    """A drop from a capacitor's plate at column X of its MIM edge EDGE, OUT
    being +1 or -1 away from the capacitor, on Metal4 to Y_END."""
    def y(offset):
        return edge + out * offset
    if plate == "top":
        # TopMetal1 out past the Metal5 plate, TopVia1 to a Metal5 pad
        rect(cell, TOPMETAL1, x - 0.85, y(-2.5), x + 0.85, y(3.3))
        rect(cell, METAL5, x - 0.5, y(2.0), x + 0.5, y(3.0))
        square(cell, TOPVIA1, x, y(2.5), 0.42)
        square(cell, VIA4, x, y(2.5), 0.19)
        start = y(2.25)
    else:
        # Metal5 strip out of the plate
        rect(cell, METAL5, x - 0.45, y(0.6), x + 0.45, y(1.6))
        square(cell, VIA4, x, y(1.2), 0.19)
        start = y(0.95)
    rect(cell, METAL4, x - LINK_W / 2, start, x + LINK_W / 2, y_end + out * 0.2)
    square(cell, VIA3, x, y_end, 0.19)


# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

def check_floorplan(devices):
    placed = [n for section in SECTIONS for _, entries in section["tiers"] for n in entries
              if n not in TAPS and n not in "|"]
    placed += [c for section in SECTIONS for row in section["caps"].values() for c in row if c != "|"]
    placed += list(UNDER.values())
    unplaced = sorted(set(devices) - set(placed))
    twice = sorted({n for n in placed if placed.count(n) > 1})
    unknown = sorted(set(placed) - set(devices))
    if unplaced or twice or unknown:
        raise ValueError(f"miller.py: floorplan and schematic differ: unplaced {unplaced}, twice {twice}, "
                         f"unknown {unknown}")
    for section in SECTIONS:
        if len(section["channels"]) != len(section["tiers"]) + 1:
            raise ValueError(f"miller.py: {section['name']} needs a channel above each tier and one below")
    for cap, other in BRIDGES.items():
        rows = [row for section in SECTIONS for row in section["caps"].values() if cap in row]
        if not rows or other not in rows[0] or abs(rows[0].index(cap) - rows[0].index(other)) != 1 \
                or devices[cap]["nodes"][0] != devices[other]["nodes"][0]:
            raise ValueError(f"miller.py: {cap} and {other} are no neighbours with one top-plate net")
    for cap, resistor in UNDER.items():
        if devices[cap]["nodes"][1] not in devices[resistor]["nodes"][:2]:
            raise ValueError(f"miller.py: {resistor} does not meet the Metal5 plate of {cap}")
    for name in sorted(FLIPPED | GATE_BELOW):
        if name not in devices or not devices[name]["model"].startswith("sg13_lv_"):
            raise ValueError(f"miller.py: {name} is drawn flipped or with its gate below, but is no transistor")


def draw_slots(section, devices, plan, kit):
    """Slot cells of each tier of SECTION, with their places along x."""
    channels = section["channels"]
    tiers = []
    for t, (_, entries) in enumerate(section["tiers"]):
        slots = []
        for index, name in enumerate(entries):
            if name == "|":
                slots.append(None)
                continue
            cell = gdstk.Cell(f"{section['name']}_{t}_{index}_{name}")
            if name in TAPS:
                width, terms = tap_slot(cell, kit[TAPS[name]["name"]], "vss" if name == "ptap" else "vdd")
            elif devices[name]["model"] == "rppd":
                nodes = resistor_ends(devices[name]["nodes"][:2], channels[t], channels[t + 1])
                width, terms = resistor_slot(cell, kit[plan[name][0]["name"]], nodes, plan[name][1])
            else:
                width, terms = mos_slot(cell, kit[plan[name][0]["name"]], devices[name], name in GATE_BELOW)
            (_, y0), (_, y1) = cell.bounding_box()
            slots.append({"name": name, "cell": cell, "width": width, "terms": terms, "y0": y0, "y1": y1,
                          "flip": name in FLIPPED})
        places = tier_places(entries, [s["width"] if s else 0.0 for s in slots])
        tiers.append({"slots": slots, "x": places, "height": max(s["y1"] - s["y0"] for s in slots if s)})
    return tiers


def place_section(section, devices, plan, kit):
    """Everything of a section along x: slots, terminals, capacitors and
    their drops, the resistors under them, and the Metal4 links."""
    channels = section["channels"]
    last = len(channels) - 1
    tiers = draw_slots(section, devices, plan, kit)

    # Terminals and their channels
    terminals = []
    for t, tier in enumerate(tiers):
        for index, slot in enumerate(tier["slots"]):
            if not slot:
                continue
            for net, x, y, side in slot["terms"]:
                if slot["flip"]:
                    side = "down" if side == "up" else "up"
                terminals.append({"net": net, "x": tier["x"][index] + x, "tier": t, "slot": slot, "y": y,
                                  "channel": terminal_channel(net, side, t, channels)})
    net_x = {}
    for term in terminals:
        net_x.setdefault(term["net"], []).append(term["x"])
    wanted = {net: sorted(xs)[len(xs) // 2] for net, xs in net_x.items()}

    # Capacitor rows, their drop columns and the resistors under them
    caps, m4 = [], []                                # m4: (x, low level, high level, net)
    for row, facing in (("top", 0), ("bottom", last)):
        entries = section["caps"][row]
        spans = [devices[c]["params"]["w"] + 1.2 if c != "|" else 0.0 for c in entries]
        places = tier_places(entries, spans, CAP_GAP, CAP_MIDDLE)
        taken = []
        for index, c in enumerate(entries):
            if c == "|":
                continue
            x_mim, w = places[index] + 0.6, devices[c]["params"]["w"]
            plates = [(p, n) for p, n in zip(("top", "bottom"), devices[c]["nodes"])
                      if not (p == "top" and c in BRIDGES)]
            columns = drop_columns(x_mim + 0.9, x_mim + w - 0.9, plates, wanted, taken)
            drops = []
            for (plate, net), column in zip(plates, columns):
                stub = net not in channels[facing]
                if stub and net not in PORTS:
                    raise ValueError(f"miller.py: {c} meets {net}, which its channel does not list")
                drops.append({"plate": plate, "net": net, "x": column, "stub": stub})
                if not stub:
                    m4.append((column, *((-1, 0) if row == "top" else (2 * last, 2 * last + 1)), net))
            cap = {"name": c, "row": row, "x": x_mim, "w": w, "l": devices[c]["params"]["l"],
                   "drops": drops, "facing": facing}
            if c in UNDER:
                resistor = plan[UNDER[c]]
                cap["under"] = under_resistor(cap, devices[c]["nodes"][1], devices[UNDER[c]],
                                              kit[resistor[0]["name"]], resistor[1])
                bias = cap["under"]["bias"]
                if bias not in channels[facing]:
                    raise ValueError(f"miller.py: {UNDER[c]} meets {bias}, which its channel does not list")
                terminals.append({"net": bias, "x": cap["under"]["x"], "tier": -1 if row == "top" else last,
                                  "channel": facing, "cap": cap})
            caps.append(cap)

    # Nets in each channel
    present = {}
    for term in terminals:
        present.setdefault(term["net"], {}).setdefault(term["channel"], []).append(term["x"])
    for cap in caps:
        for drop in cap["drops"]:
            if not drop["stub"]:
                present.setdefault(drop["net"], {}).setdefault(cap["facing"], []).append(drop["x"])

    # Metal4 links between the channels of a net, in free columns
    links = []
    for net in sorted(present, key=lambda n: (n not in LOOP_NETS, n)):
        chans = sorted(present[net])
        for a, b in zip(chans, chans[1:]):
            lo_a, hi_a = min(present[net][a]), max(present[net][a])
            lo_b, hi_b = min(present[net][b]), max(present[net][b])
            lo, hi = min(lo_a, lo_b), max(hi_a, hi_b)
            middle = (max(lo_a, lo_b) + min(hi_a, hi_b)) / 2

            def cost(x):
                outside = max(lo_a - x, 0, x - hi_a) + max(lo_b - x, 0, x - hi_b)
                return (round(outside, 3), abs(x - middle))
            grid = sorted((lo - 10.0 + 0.1 * i for i in range(int((hi - lo + 20.0) / 0.1) + 1)), key=cost)
            x = free_column(grid, (2 * a, 2 * b), net, m4)
            m4.append((x, 2 * a, 2 * b, net))
            links.append((net, a, b, x))
            present[net][a].append(x)
            present[net][b].append(x)

    # A net whose riser comes down past a rising riser of another lies above it
    pairs = [set() for _ in channels]
    for high in terminals:
        for low in terminals:
            if (high["channel"] == low["channel"] == high["tier"] + 1 == low["tier"]
                    and high["net"] != low["net"] and abs(high["x"] - low["x"]) < RISER_W + 0.3):
                pairs[high["channel"]].add((high["net"], low["net"]))

    # Extent along x, capacitors included
    edges = [tier["x"][i] + s["width"] * k for tier in tiers for i, s in enumerate(tier["slots"]) if s
             for k in (0, 1)]
    edges += [cap["x"] + k * (cap["w"] + 1.2) - 0.6 for cap in caps for k in (0, 1)]
    edges += [x + k for by_channel in present.values() for xs in by_channel.values() for x in xs for k in (-1, 1)]
    return {"section": section, "tiers": tiers, "terminals": terminals, "caps": caps, "present": present,
            "pairs": pairs, "links": links, "x_range": (min(edges), max(edges))}


def under_resistor(cap, plate_net, device, variant_cell, segments):
    """A gate-bias rppd under a capacitor's Metal5 plate, in a cell of its
    own, halfway along the capacitor: its plate end is stacked up to the
    plate, and its bias end is a terminal next to the edge that faces the
    channel."""
    a, b = device["nodes"][:2]
    bias = b if a == plate_net else a
    cell = gdstk.Cell(f"under_{cap['name']}")
    width, terms = resistor_slot(cell, variant_cell, (plate_net, bias), segments)
    (_, y0), (_, y1) = cell.bounding_box()
    if width > cap["w"] - 2.0 or y1 - y0 > cap["l"] - 2.0:
        raise ValueError(f"miller.py: the resistor under {cap['name']} does not fit")
    x_left = snap(cap["x"] + (cap["w"] - width) / 2)
    plate = [t for t in terms if t[0] == plate_net][0]
    end = [t for t in terms if t[0] == bias][0]
    return {"cell": cell, "bias": bias, "x": snap(x_left + end[1]), "x_left": x_left,
            "plate": (plate[1], plate[2]), "end": (end[1], end[2]), "y1": y1}


def finish_section(placed, spine):
    """Tracks, heights and the y of everything of a placed section. SPINE
    maps each shared net to the x that the net's nearest track reaches."""
    section, tiers = placed["section"], placed["tiers"]
    channels = section["channels"]
    present = copy.deepcopy(placed["present"])
    spine_channel = {}
    for net, x in spine.items():
        if net not in present:
            raise ValueError(f"miller.py: {net} is shared but {section['name']} has no track for it")
        reach = {c: min(abs(x - v) for v in xs) for c, xs in present[net].items()}
        spine_channel[net] = min(reach, key=lambda c: (round(reach[c], 3), c))
        present[net][spine_channel[net]].append(x)

    spans = [{} for _ in channels]
    for net, by_channel in present.items():
        for c, xs in by_channel.items():
            spans[c][net] = (min(xs) - 0.35, max(xs) + 0.35)

    track_index = [pack_tracks(channels[c], spans[c], END_SPACE, placed["pairs"][c]) for c in range(len(channels))]

    # Heights: the top capacitors' MIM edge at y = 0, then down. Levels that
    # hold a loop net keep LOOP_SPACE from their neighbours.
    track_y, tier_top = [{} for _ in channels], []
    y = -CAP_TO_TRACK
    for c in range(len(channels)):
        count = max(track_index[c].values(), default=-1) + 1
        level_nets = [[n for n, k in track_index[c].items() if k == i] for i in range(count)]
        y_level = y
        for i, nets in enumerate(level_nets):
            w = max(track_width(n) for n in nets)
            if i > 0:
                loop = any(n in LOOP_NETS for n in nets + level_nets[i - 1])
                y_level -= LOOP_SPACE if loop else TRACK_SPACE
            for net in nets:
                track_y[c][net] = snap(y_level - w / 2)
            y_level -= w
        y = y_level - TIER_MARGIN
        if c < len(tiers):
            tier_top.append(y)
            y -= tiers[c]["height"] + TIER_MARGIN
    placed.update(spans=spans, track_y=track_y, tier_top=tier_top, spine_channel=spine_channel,
                  bottom_edge=y + TIER_MARGIN - CAP_TO_TRACK)


def draw_section(top, placed, devices, kit, plan, dx):
    """Draws a finished section shifted by DX; returns its Metal4 and the
    stubs of ports met only by a capacitor."""
    tiers, track_y, tier_top = placed["tiers"], placed["track_y"], placed["tier_top"]

    # Slots
    for t, tier in enumerate(tiers):
        for index, slot in enumerate(tier["slots"]):
            if not slot:
                continue
            if slot["flip"]:
                slot["dy"] = tier_top[t] - tier["height"] + slot["y1"]
            else:
                slot["dy"] = tier_top[t] - slot["y1"]
            top.add(gdstk.Reference(slot["cell"], (snap(dx + tier["x"][index]), snap(slot["dy"])),
                                    x_reflection=slot["flip"]))

    # Capacitors, the resistors under them, and their drops; a port met only
    # by a capacitor gets a Metal3 pad beyond its outer edge
    m4, stubs = [], {}
    bottom = placed["bottom_edge"]
    for cap in placed["caps"]:
        if cap["row"] == "top":
            y_mim, edge, out, outer = 0.0, 0.0, -1, cap["l"]
        else:
            y_mim, edge, out, outer = bottom - cap["l"], bottom, 1, bottom - cap["l"]
        top.add(gdstk.Reference(kit[plan[cap["name"]][0]["name"]], (snap(dx + cap["x"]), snap(y_mim))))
        for drop in cap["drops"]:
            x = dx + drop["x"]
            if drop["stub"]:
                y_end = outer - out * 5.0
                draw_drop(top, x, outer, -out, drop["plate"], y_end)
                rect(top, METAL3, x - 0.5, y_end - 0.5, x + 0.5, y_end + 0.5)
                stubs[drop["net"]] = (x, y_end)
            else:
                y_end = track_y[cap["facing"]][drop["net"]]
                draw_drop(top, x, edge, out, drop["plate"], y_end)
                m4.append((x, min(edge, y_end) - 0.2, max(edge, y_end) + 0.2, LINK_W, drop["net"]))
        if "under" in cap:
            under = cap["under"]
            flip = cap["row"] == "top"                   # bias end toward the channel below
            if flip:
                dy = edge + 1.0 + under["y1"]
            else:
                dy = edge - 1.0 - under["y1"]
            top.add(gdstk.Reference(under["cell"], (snap(dx + under["x_left"]), snap(dy)), x_reflection=flip))
            sign = -1 if flip else 1
            px, py = dx + under["x_left"] + under["plate"][0], dy + sign * under["plate"][1]
            for via in (VIA1, VIA2, VIA3, VIA4):
                square(top, via, px, py, 0.19)
            for metal in (METAL2, METAL3, METAL4):
                square(top, metal, px, py, 0.42)
            under["y_end"] = dy + sign * under["end"][1]

    # TopMetal1 bridges between neighbouring top plates of one net, at the
    # middle of the smaller capacitor
    by_name = {cap["name"]: cap for cap in placed["caps"]}
    for name, other in BRIDGES.items():
        if name in by_name:
            a, b = sorted((by_name[name], by_name[other]), key=lambda cap: cap["x"])
            small = min(a, b, key=lambda cap: cap["l"])
            y_mim = 0.0 if small["row"] == "top" else bottom - small["l"]
            y = y_mim + small["l"] / 2
            rect(top, TOPMETAL1, dx + a["x"] + a["w"] - 1.0, y - 0.85, dx + b["x"] + 1.0, y + 0.85)

    # Risers from the terminals to their tracks
    m2 = []
    for term in placed["terminals"]:
        if "cap" in term:
            ty = term["cap"]["under"]["y_end"]
        else:
            slot = term["slot"]
            ty = slot["dy"] + (-term["y"] if slot["flip"] else term["y"])
        x, yt = dx + term["x"], track_y[term["channel"]][term["net"]]
        square(top, VIA1, x, ty, 0.19)
        rect(top, METAL1, x - 0.15, ty - 0.15, x + 0.15, ty + 0.15)
        rect(top, METAL2, x - RISER_W / 2, min(ty, yt) - 0.15, x + RISER_W / 2, max(ty, yt) + 0.15)
        square(top, VIA2, x, yt, 0.19)
        m2.append((x, min(ty, yt) - 0.15, max(ty, yt) + 0.15, RISER_W, term["net"]))
    bad = clashes(m2, 0.25)
    if bad:
        raise ValueError(f"miller.py: Metal2 risers of different nets meet: {bad[:6]}")

    # Tracks and links
    for c, spans in enumerate(placed["spans"]):
        for net, (lo, hi) in spans.items():
            w = track_width(net)
            rect(top, METAL3, dx + lo, track_y[c][net] - w / 2, dx + hi, track_y[c][net] + w / 2)
    for net, a, b, x in placed["links"]:
        y0, y1 = track_y[b][net], track_y[a][net]
        rect(top, METAL4, dx + x - LINK_W / 2, y0 - 0.2, dx + x + LINK_W / 2, y1 + 0.2)
        square(top, VIA3, dx + x, y0, 0.19)
        square(top, VIA3, dx + x, y1, 0.19)
        m4.append((dx + x, y0 - 0.2, y1 + 0.2, LINK_W, net))

    # Wells of the PMOS groups, each opened by an ntap
    for t, tier in enumerate(tiers):
        run = None
        for index, slot in enumerate(tier["slots"] + [None]):
            pmos = slot is not None and (slot["name"] == "ntap" or (
                slot["name"] in devices and devices[slot["name"]]["model"] == "sg13_lv_pmos"))
            if pmos and run is None:
                if slot["name"] != "ntap":
                    raise ValueError(f"miller.py: the PMOS group at {slot['name']} opens without an ntap")
                run = tier["x"][index]
            if not pmos and run is not None:
                end = tier["x"][index - 1] + tier["slots"][index - 1]["width"]
                rect(top, NWELL, dx + run - 0.2, tier_top[t] - tier["height"] - 1.3, dx + end + 0.2,
                     tier_top[t] + 0.5)
                run = None

    # Substrate ties near every NMOS
    taps = [(tier["x"][i] + 1.0, tier_top[t] - tier["height"] / 2)
            for t, tier in enumerate(tiers) for i, s in enumerate(tier["slots"]) if s and s["name"] == "ptap"]
    for t, tier in enumerate(tiers):
        for i, s in enumerate(tier["slots"]):
            if s and s["name"] in devices and devices[s["name"]]["model"] == "sg13_lv_nmos":
                x, y = tier["x"][i] + s["width"] / 2, tier_top[t] - tier["height"] / 2
                nearest = min(math.hypot(x - a, y - b) for a, b in taps)
                if nearest > 20.0:
                    raise ValueError(f"miller.py: {s['name']} lies {nearest:.1f} um from a substrate tie")
    return m4, stubs


def build(folder, schematic=SCHEMATIC):
    folder.mkdir(parents=True, exist_ok=True)
    devices = schematic_devices(schematic)
    check_floorplan(devices)

    segment_of = {n: seg for section in SECTIONS for seg, entries in section["tiers"] for n in entries}
    segment_of.update({resistor: UNDER_SEGMENT for resistor in UNDER.values()})
    plan = {name: variant(device, segment_of.get(name, 11.0)) for name, device in devices.items()}
    variants = {v["name"]: v for v, _ in plan.values()} | {t["name"]: t for t in TAPS.values()}
    kit = kit_cells(list(variants.values()), folder)
    top = gdstk.Cell("miller")

    # Sections side by side, the spine between them: each shared net leaves
    # the core's tracks at one column, crosses on Metal5 at its own height to
    # a Metal4 column of its own, and meets the reference's track there, so
    # that no track passes another net's via.
    placed = [place_section(section, devices, plan, kit) for section in SECTIONS]
    core, reference = placed
    shared = sorted(set(core["present"]) & set(reference["present"]))
    x_core = snap(core["x_range"][1] + SPINE_MARGIN)
    spine = {net: snap(x_core + (k + 1) * SPINE_PITCH) for k, net in enumerate(shared)}
    dx = snap(x_core + len(shared) * SPINE_PITCH + SPINE_MARGIN - reference["x_range"][0])
    finish_section(core, {net: x_core for net in shared})
    finish_section(reference, {net: x - dx for net, x in spine.items()})

    m4, stubs = draw_section(top, core, devices, kit, plan, 0.0)
    more, more_stubs = draw_section(top, reference, devices, kit, plan, dx)
    m4 += more
    stubs |= more_stubs
    for net, x in spine.items():
        y0 = core["track_y"][core["spine_channel"][net]][net]
        y1 = reference["track_y"][reference["spine_channel"][net]][net]
        square(top, VIA3, x_core, y0, 0.19)
        rect(top, METAL4, x_core - 0.23, y0 - LINK_W / 2, x_core + 0.23, y0 + LINK_W / 2)
        square(top, VIA4, x_core, y0, 0.19)
        rect(top, METAL5, x_core - 0.21, y0 - 0.15, x + 0.21, y0 + 0.15)
        square(top, VIA4, x, y0, 0.19)
        rect(top, METAL4, x - LINK_W / 2, min(y0, y1) - 0.2, x + LINK_W / 2, max(y0, y1) + 0.2)
        square(top, VIA3, x, y1, 0.19)
        m4.append((x_core, y0 - LINK_W / 2, y0 + LINK_W / 2, LINK_W, net))
        m4.append((x, min(y0, y1) - 0.2, max(y0, y1) + 0.2, LINK_W, net))
    bad = clashes(m4, 0.25)
    if bad:
        raise ValueError(f"miller.py: Metal4 of different nets meet: {bad[:6]}")

    # Ports, labelled on their longest Metal3 track or on their pad
    for net in PORTS:
        found = [(hi - lo, k, c) for k, p in enumerate(placed) for c, spans in enumerate(p["spans"])
                 for n, (lo, hi) in spans.items() if n == net]
        if found:
            _, k, c = max(found)
            lo, hi = placed[k]["spans"][c][net]
            shift = 0.0 if k == 0 else dx
            x, y, w = shift + (lo + hi) / 2, placed[k]["track_y"][c][net], track_width(net)
        elif net in stubs:
            (x, y), w = stubs[net], 1.0
        else:
            raise ValueError(f"miller.py: port {net} meets nothing")
        rect(top, METAL3_PIN, x - 0.5, y - w / 2, x + 0.5, y + w / 2)
        top.add(gdstk.Label(net, (snap(x), snap(y)), layer=METAL3_TEXT[0], texttype=METAL3_TEXT[1]))

    library = gdstk.Library("miller", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    out = folder / "miller.gds"
    library.write_gds(str(out))
    (x_lo, y_lo), (x_hi, y_hi) = top.bounding_box()
    risers = sum(len(p["terminals"]) for p in placed)
    tracks = sum(len(s) for p in placed for s in p["spans"])
    links = sum(len(p["links"]) for p in placed)
    print(f"miller.py: {out}, {x_hi - x_lo:.1f} um x {y_hi - y_lo:.1f} um, {risers} risers, {tracks} tracks, "
          f"{links} links, {len(spine)} spine columns")
    return out


if __name__ == "__main__":
    build(Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout"))
