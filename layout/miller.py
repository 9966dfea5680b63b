# ------------------------------------------------------------------------------
# miller.py: layout of the Miller divider (cell miller)
# ------------------------------------------------------------------------------

# Usage: python3 layout/miller.py build/layout
#
# The devices and their sizes come from the schematic spice/miller.sp, so the
# two are resized together; this script holds the floorplan and the wires.
# KLayout draws each device from the kit's PCells (layout/devices.py), and the
# cells are placed and wired here with gdstk.
#
# Floorplan, bottom to top:
#   lower capacitors  bias and input cap_cmim, each plate dropped on Metal4
#   lower channel     a Metal3 track for each bias net, tail and supply
#   device row        transistors, rppd resistors and substrate ties, hung from
#                     the row's upper edge, each terminal on a Metal1 bar with
#                     a Metal2 riser to its net's channel
#   upper channel     a Metal3 track for each net of the divide-by-2 loop
#   upper capacitors  the loop's coupling cap_cmim
# Each capacitor is centred on the devices that it meets, and each plate drops
# at the column nearest its net's devices, so that the loop's nodes (mixp,
# mixn, glop, glon, fbp, fbn) stay short. The coil and the tank stay outside;
# the tank's coupling capacitors are here.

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
ACTIV, GATPOLY, CONT, NWELL = (1, 0), (5, 0), (6, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5 = (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
METAL3_PIN, METAL3_TEXT = (30, 2), (30, 25)

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Each section: its capacitors and its devices, left to right. The devices
# make the row; the capacitors go near the devices that they meet. The core
# is laid out as two mirrored halves about the quad, the tails at its ends.
# "ptap" is a substrate tie (vss), "ntap" a well tie (vdd) inside the
# PMOS group that follows it.
SECTIONS = [
    ("reference",
     ["xcvr", "xcgf", "xcgm", "xcvtl", "xcbx", "xcbrf", "xcbq", "xcbias"],
     ["xrda", "xrdb", "ptap", "xmet", "xmea", "xmeb", "xmtn", "xmrn", "ptap", "xrsr",
      "ntap", "xmel", "xmeo", "xmps", "ntap", "xmpc", "xmsrd", "xmpr", "ntap", "xmpx",
      "ptap", "xmrd", "xrh", "xmxd", "ptap", "xrxh", "xrqa", "xrqb"]),
    ("input",
     ["xcinp", "xcinn"],
     ["xrinp", "xrinn"]),
    ("core",
     ["xcfbn", "xcxp", "xcxn", "xcap", "xcan", "xcfbp", "xclimp", "xclimn"],
     ["xmtail", "ptap", "xmat", "xrlimp", "xmlp", "ptap", "xrfp", "xman", "xran", "ptap", "xrxp", "xmxp", "xrlp", "xrlop",
      "ptap", "xmrfp", "xmq2", "xmq3", "ptap", "xmq1", "xmq4", "xmrfn", "ptap", "xrlon", "xrln", "ptap", "xmxn", "xrxn", "xrap",
      "xmap", "xrfn", "ptap", "xmln", "xrlimn", "xmlt", "ptap", "xmxt", "ptap", "xrop", "xron"]),
]

# Capacitors above the upper channel; the others lie below the lower one,
# and a drop of theirs to the upper channel crosses the row on Metal4
UPPER_CAPS = {"xcxp", "xcxn", "xcap", "xcan", "xcfbp", "xcfbn", "xclimp", "xclimn"}

# Widths and spacings (um)
RISER_W      = 0.30           # Metal2 riser
TRACK_W      = 0.40           # Metal3 track
POWER_W      = 2.00           # vdd and vss tracks
TRACK_SPACE  = 0.40
FAST_SPACE   = 0.45           # between tracks of the upper channel
DROP_W       = 0.40           # Metal4 drop from a capacitor
SLOT_GAP     = 1.00           # between device slots
CAP_GAP      = 3.00           # between capacitors
ROW_TO_TRACK = 2.00           # row edge to the first track
TRACK_TO_CAP = 4.00           # last track to the capacitors' edges
SEGMENT_L    = 11.0           # longest rppd segment; longer ones fold
POWER_NETS   = ("vss", "vdd")
PORTS        = ["inp", "inn", "ibias", "outp", "outn", "vdd", "vss"]

# The upper channel, from the row up: the nets that carry the divided clock or
# the input, with the plates of one capacitor side by side (already coupled)
# and a bias net between unrelated neighbours; each p net far from its n net.
FAST = ["sp", "gcrossn", "mixp", "gap", "vbq", "glop", "fbp", "glimp", "vbrf", "grfp", "outp",
        "sn", "gcrossp", "mixn", "gan", "vbcross", "glon", "fbn", "glimn", "ibias", "grfn", "outn"]


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, side):
    rect(cell, layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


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
    return devices


def number(x):
    return f"{x:.4f}".rstrip("0").rstrip(".")


def variant(device):
    """The PCell variant (name, pcell, params) and the number of segments."""
    model, p = device["model"], device["params"]
    if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        pcell = "nmos" if model.endswith("nmos") else "pmos"
        ng = int(p.get("ng", 1))
        name = f"{pcell}_w{number(p['w'])}_l{number(p['l'])}_ng{ng}"
        return {"name": name, "pcell": pcell,
                "params": {"w": f"{number(p['w'])}u", "l": f"{number(p['l'])}u", "ng": str(ng)}}, 1
    if model == "rppd":
        segments = max(1, math.ceil(p["l"] / SEGMENT_L - 1e-9))
        segments += 1 - segments % 2                 # odd: one end at each edge of the row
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

# A slot draws one device at x0 and returns its width and its terminals as
# (net, x, y): the place of a Via1 on a Metal1 bar, from which the riser goes up.

def mos_slot(top, kit, device, x0):
    """Fingers from the PCell; source and drain bars, gate strap and risers added."""
    active = max(boxes(kit, ACTIV), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
    h = active[3]
    strips = boxes(kit, METAL1)
    fingers = boxes(kit, GATPOLY)
    left = min(b[0] for b in strips)
    s_riser = left - 0.55
    g_riser = max(b[2] for b in strips) + 0.65
    shift = x0 - s_riser + 0.40
    top.add(gdstk.Reference(kit, (snap(shift), 0)))

    d, g, s, _ = device["nodes"]
    sources, drains = strips[0::2], strips[1::2]
    # Source bar below, drain bar above
    for (a, _, b, _) in sources:
        rect(top, METAL1, shift + a, -0.75, shift + b, 0)
    for (a, _, b, _) in drains:
        rect(top, METAL1, shift + a, h, shift + b, h + 0.75)
    rect(top, METAL1, shift + s_riser - 0.15, -0.75, shift + sources[-1][2], -0.45)
    rect(top, METAL1, shift + drains[0][0], h + 0.45, shift + drains[-1][2], h + 0.75)
    middle = drains[len(drains) // 2]
    d_riser = (middle[0] + middle[2]) / 2

    # Gate strap above the drain bar, one contact over each finger
    strap_left = min(f[0] for f in fingers) - 0.10
    for (a, _, b, _) in fingers:
        rect(top, GATPOLY, shift + a, h + 0.18, shift + b, h + 1.45)
    rect(top, GATPOLY, shift + strap_left, h + 1.05, shift + g_riser + 0.15, h + 1.45)
    rect(top, METAL1, shift + strap_left, h + 1.12, shift + g_riser + 0.15, h + 1.38)
    last = -1.0
    for (a, _, b, _) in fingers:
        centre = (a + b) / 2
        if centre - last >= 0.36:
            square(top, CONT, shift + centre, h + 1.25, 0.16)
            last = centre
    width = (g_riser - s_riser) + 0.80
    return width, [(s, shift + s_riser, -0.60), (d, shift + d_riser, h + 0.60), (g, shift + g_riser, h + 1.25)]


def resistor_slot(top, kit, device, segments, x0):
    """Folded rppd: an odd number of segments side by side, joined top and
    bottom in turn, so that the ends lie at opposite edges."""
    if segments % 2 == 0:
        raise ValueError(f"miller.py: {segments} segments leave both ends of a resistor at one edge")
    pads = boxes(kit, METAL1)
    bottom, upper = pads[0], pads[-1]
    if bottom[1] > upper[1]:
        bottom, upper = upper, bottom
    body_w = bottom[2] + bottom[0]
    pitch = body_w + 1.0
    shift = x0 + 0.80
    for k in range(segments):
        top.add(gdstk.Reference(kit, (snap(shift + k * pitch), 0)))
    for k in range(segments - 1):
        pad = upper if k % 2 == 0 else bottom
        rect(top, METAL1, shift + k * pitch + pad[0], pad[1], shift + (k + 1) * pitch + pad[2], pad[3])
    a, b = device["nodes"][0], device["nodes"][1]
    if a in FAST and b not in FAST:                  # the fast end at the upper edge
        a, b = b, a
    # First end: bottom pad of the first segment, jogged left
    y_bottom = (bottom[1] + bottom[3]) / 2
    rect(top, METAL1, shift - 0.75, bottom[1], shift + bottom[2], bottom[3])
    terminals = [(a, shift - 0.60, y_bottom)]
    # Second end: upper pad of the last segment
    last = shift + (segments - 1) * pitch
    terminals.append((b, last + (upper[0] + upper[2]) / 2, (upper[1] + upper[3]) / 2))
    width = 0.80 + (segments - 1) * pitch + body_w + 0.80
    return width, terminals


def tap_slot(top, kit, net, x0):
    pad = boxes(kit, METAL1)
    x = (min(b[0] for b in pad) + max(b[2] for b in pad)) / 2
    y = (min(b[1] for b in pad) + max(b[3] for b in pad)) / 2
    top.add(gdstk.Reference(kit, (snap(x0 + 0.5), 0)))
    return 2.0, [(net, x0 + 0.5 + x, y)]


def cap_columns(kit, x0, nets, wanted, taken, side, upper):
    """Drop columns of the top plate and the bottom plate, nearest their
    nets' devices. TAKEN holds (column, side, reaches the upper channel) of
    the drops placed so far: TopMetal1 strips of one row need 3.4 um between
    centres, and drops of the two rows that meet in the upper channel 1 um."""
    plate = boxes(kit, TOPMETAL1)[0]
    lo, hi = x0 + plate[0] + 0.9, x0 + plate[2] - 0.9
    columns = []
    for net in nets:
        target = min(max(wanted.get(net, (lo + hi) / 2), lo), hi)
        near = sorted((lo + 0.1 * k for k in range(int((hi - lo) / 0.1) + 1)), key=lambda c: abs(c - target))

        def clear(c):
            for t, t_side, t_upper in taken:
                if t_side == side and abs(c - t) < 3.4:
                    return False
                if t_side != side and t_upper and net in upper and abs(c - t) < 1.0:
                    return False
            return all(abs(c - t) >= 1.8 for t in columns)
        free = [c for c in near if clear(c)]
        if not free:
            raise ValueError(f"miller.py: no free drop column on the capacitor at {x0:.2f}")
        columns.append(snap(free[0]))
    taken += [(c, side, net in upper) for c, net in zip(columns, nets)]
    return columns


def row_places(items, centre, width, gap):
    """Left edges of ITEMS, in the order of their centres and GAP apart,
    each as near its centre as its neighbours allow (least squares)."""
    clusters = []
    for item in sorted(items, key=lambda c: centre[c]):
        clusters.append([[item], centre[item] - width[item] / 2])
        while len(clusters) > 1:
            (before, left), (after, start) = clusters[-2], clusters[-1]
            if left + sum(width[m] + gap for m in before) <= start:
                break
            members, offset, offsets = before + after, 0.0, []
            for m in members:
                offsets.append(offset)
                offset += width[m] + gap
            left = sum(centre[m] - width[m] / 2 - o for m, o in zip(members, offsets)) / len(members)
            clusters[-2:] = [[members, left]]
    places = {}
    for members, left in clusters:
        for m in members:
            places[m] = snap(left)
            left += width[m] + gap
    return places


def draw_cap(top, kit, cap, x0, y0, columns, track_y, side):
    """Cap whose edge facing the channel lies at y0; SIDE is +1 for a cap
    above its channel and -1 below it (drawn mirrored). Metal4 drops run
    from its plates to the tracks."""
    top.add(gdstk.Reference(kit, (snap(x0), snap(y0)), x_reflection=side < 0))
    (plate, well), (xt, xb) = cap["nodes"], columns

    def y(offset):                                   # offset from the edge, away from the cap
        return y0 - side * offset
    # Top plate: TopMetal1 out past the Metal5 plate, TopVia1 to a Metal5 pad
    rect(top, TOPMETAL1, xt - 0.85, y(-2.5), xt + 0.85, y(3.3))
    rect(top, METAL5, xt - 0.5, y(3.0), xt + 0.5, y(2.0))
    square(top, TOPVIA1, xt, y(2.5), 0.42)
    square(top, VIA4, xt, y(2.5), 0.19)
    rect(top, METAL4, xt - DROP_W / 2, y(2.25), xt + DROP_W / 2, track_y[plate] - side * 0.2)
    square(top, VIA3, xt, track_y[plate], 0.19)
    # Bottom plate: Metal5 strip out, Via4 to the drop
    rect(top, METAL5, xb - 0.45, y(0.6), xb + 0.45, y(1.6))
    square(top, VIA4, xb, y(1.2), 0.19)
    rect(top, METAL4, xb - DROP_W / 2, y(0.95), xb + DROP_W / 2, track_y[well] - side * 0.2)
    square(top, VIA3, xb, track_y[well], 0.19)


# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

def build(folder):
    folder.mkdir(parents=True, exist_ok=True)
    devices = schematic_devices()
    placed = [name for _, caps, devs in SECTIONS for name in caps + devs if name not in TAPS]
    unplaced = sorted(set(devices) - set(placed))
    twice = sorted({n for n in placed if placed.count(n) > 1})
    if unplaced or twice or set(placed) - set(devices):
        raise ValueError(f"miller.py: floorplan and schematic differ: unplaced {unplaced}, twice {twice}, "
                         f"unknown {sorted(set(placed) - set(devices))}")

    plan = {name: variant(device) for name, device in devices.items()}
    variants = {v["name"]: v for v, _ in plan.values()} | {t["name"]: t for t in TAPS.values()}
    kit = kit_cells(list(variants.values()), folder)

    top = gdstk.Cell("miller")

    # Device row, left to right, each device hung from the row's upper edge so
    # that drains and gates lie next to the upper channel; a PMOS run starts
    # at its first ntap
    risers, x = [], 0.0
    pmos_runs, in_pmos = [], False
    for _, _, names in SECTIONS:
        for index, name in enumerate(names):
            pmos = name == "ntap" or (name not in TAPS and devices[name]["model"] == "sg13_lv_pmos")
            if in_pmos and not pmos:
                in_pmos = False
                pmos_runs[-1][1] = x - SLOT_GAP / 2
            slot = gdstk.Cell(f"slot_{index}_{name}_{len(risers)}")
            if name in TAPS:
                if name == "ntap" and not in_pmos:
                    in_pmos = True
                    pmos_runs.append([x, None])
                w, terms = tap_slot(slot, kit[TAPS[name]["name"]], "vss" if name == "ptap" else "vdd", x)
            elif devices[name]["model"] == "rppd":
                w, terms = resistor_slot(slot, kit[plan[name][0]["name"]], devices[name], plan[name][1], x)
            else:
                w, terms = mos_slot(slot, kit[plan[name][0]["name"]], devices[name], x)
            drop = snap(max(y for _, _, y in terms) + 0.3)
            top.add(gdstk.Reference(slot, (0, -drop)))
            risers.extend((net, rx, ry - drop) for net, rx, ry in terms)
            x += w + SLOT_GAP
        x += CAP_GAP - SLOT_GAP                                   # between sections
    if in_pmos:
        pmos_runs[-1][1] = x - CAP_GAP / 2

    # Wells of the PMOS groups, with their ntap inside
    row_top = max(y for _, _, y in risers) + 0.5
    for x_left, x_right in pmos_runs:
        rect(top, NWELL, x_left - 0.2, min(y for _, _, y in risers) - 1.3, x_right + 0.2, row_top)

    # Two channels: the fast nets above the row, with their capacitors above
    # them; the bias nets, the tails and the supplies below, with theirs below.
    # A device's terminal rises or falls to the channel of its net.
    row_bottom = min(y for _, _, y in risers) - 0.7
    nets = {net for net, _, _ in risers} | {n for c in devices if devices[c]["model"] == "cap_cmim"
                                             for n in devices[c]["nodes"]}
    fast = [n for n in FAST if n in nets]
    quiet = [n for n in POWER_NETS if n in nets] + sorted(nets - set(fast) - set(POWER_NETS))
    track_y = {}
    y = row_top + ROW_TO_TRACK
    for net in fast:
        track_y[net] = snap(y + TRACK_W / 2)
        y += TRACK_W + FAST_SPACE
    cap_top = y + TRACK_TO_CAP
    y = row_bottom - ROW_TO_TRACK
    for net in quiet:
        w = POWER_W if net in POWER_NETS else TRACK_W
        track_y[net] = snap(y - w / 2)
        y -= w + TRACK_SPACE
    cap_bottom = y - TRACK_TO_CAP

    # Capacitors: each centred on its nets' devices where its row has room,
    # in that order, CAP_GAP apart
    device_x = {}
    for net, rx, _ in risers:
        device_x.setdefault(net, []).append(rx)
    wanted = {net: sorted(xs)[len(xs) // 2] for net, xs in device_x.items()}
    caps = [c for _, section_caps, _ in SECTIONS for c in section_caps]
    centre = {c: sum(wanted[n] for n in devices[c]["nodes"] if n in wanted) /
              max(1, sum(1 for n in devices[c]["nodes"] if n in wanted)) for c in caps}
    ends, taken = {}, []
    for side in (1, -1):
        row = [c for c in caps if (c in UPPER_CAPS) == (side > 0)]
        width = {c: devices[c]["params"]["w"] for c in row}
        places = row_places(row, centre, width, CAP_GAP)
        for c in row:
            columns = cap_columns(kit[plan[c][0]["name"]], places[c], devices[c]["nodes"], wanted, taken,
                                  side, set(fast))
            draw_cap(top, kit[plan[c][0]["name"]], devices[c], places[c], cap_top if side > 0 else cap_bottom,
                     columns, track_y, side)
            for net, column in zip(devices[c]["nodes"], columns):
                ends.setdefault(net, []).append(column)

    # Risers and tracks
    for net, rx, ry in risers:
        square(top, VIA1, rx, ry, 0.19)
        rect(top, METAL1, rx - 0.15, ry - 0.15, rx + 0.15, ry + 0.15)
        rect(top, METAL2, rx - RISER_W / 2, ry, rx + RISER_W / 2, track_y[net])
        square(top, METAL2, rx, ry, RISER_W)
        square(top, METAL2, rx, track_y[net], RISER_W)
        square(top, VIA2, rx, track_y[net], 0.19)
        ends.setdefault(net, []).append(rx)
    for net, xs in ends.items():
        w = POWER_W if net in POWER_NETS else TRACK_W
        rect(top, METAL3, min(xs) - 0.8, track_y[net] - w / 2, max(xs) + 0.8, track_y[net] + w / 2)

    # Ports, labelled on their Metal3 tracks
    for net in PORTS:
        if net not in ends:
            raise ValueError(f"miller.py: port {net} meets nothing")
        xm = (min(ends[net]) + max(ends[net])) / 2
        w = POWER_W if net in POWER_NETS else TRACK_W
        rect(top, METAL3_PIN, xm - 0.5, track_y[net] - w / 2, xm + 0.5, track_y[net] + w / 2)
        top.add(gdstk.Label(net, (snap(xm), track_y[net]), layer=METAL3_TEXT[0], texttype=METAL3_TEXT[1]))

    library = gdstk.Library("miller", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    out = folder / "miller.gds"
    library.write_gds(str(out))
    (x_lo, y_lo), (x_hi, y_hi) = top.bounding_box()
    print(f"miller.py: {out}, {x_hi - x_lo:.1f} um x {y_hi - y_lo:.1f} um, {len(risers)} risers, "
          f"{len(track_y)} tracks")
    return out


if __name__ == "__main__":
    build(Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout"))
