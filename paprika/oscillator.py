# ------------------------------------------------------------------------------
# oscillator.py: oscillator decks, frequency runs and band measures
# ------------------------------------------------------------------------------

import re

import numpy as np

from paprika import spice
from paprika.measure import MeasureError, crossings, differential_frequency

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------

STEP_PS      = 2.5
SETTLE_NS    = 2.0
MEASURE_NS   = 4.0

# The kick is small and centred near the tank's common mode. The varactor's
# coupling capacitors keep any offset of the tank at the operating point
# for about 11 ns, which moves the frequency by tens of MHz.
KICK_V       = 0.1
CM_SHARE     = 0.6
LEAST_SWING  = 0.1

# Stand-ins, used only while the real block is missing from the netlist
CMLDIV2_LOAD = 60e-15       # 0.2 pF coupling into two 24 um clock gates
IBIAS_LOAD   = 50e-6

PROBES = ["tankp", "tankn", "bufp", "bufn", "i(vosc)"]

TOP_LEVEL = spice.ROOT / "spice" / "paprika.sp"
TANK_NODES = ("tankp", "tankn")
WIRE_LINE = re.compile(r"^\s*(c\w+)\s+(\S+)\s+(\S+)\s+([0-9.]+[a-z]*)\s*(?:\$.*)?$", re.I)


def blocks_of(netlist_text):
    """Names of the subcircuits a netlist defines."""
    return {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", netlist_text, re.I | re.M)}


def tank_wire(text=None):
    """Deck lines for the top level's wire estimate on each tank node, taken
    from the capacitors to vss in spice/paprika.sp. A node with none, or more
    than one, fails."""
    text = TOP_LEVEL.read_text() if text is None else text
    found = {}
    for line in text.splitlines():
        match = WIRE_LINE.match(line)
        if not match:
            continue
        name, plus, minus, value = match.groups()
        for node, other in ((plus, minus), (minus, plus)):
            if node.lower() in TANK_NODES and other.lower() in ("vss", "0"):
                found.setdefault(node.lower(), []).append(f"{name} {node.lower()} 0 {value}")
    lines = []
    for node in TANK_NODES:
        if len(found.get(node, [])) != 1:
            raise spice.SimulationError(f"the top level has {len(found.get(node, []))} wire estimates on {node}, one expected")
        lines += found[node]
    return lines


def band_pins(band):
    if not (isinstance(band, (int, np.integer)) and 0 <= band <= 7):
        raise ValueError(f"band code {band!r} is not 0 to 7")
    return "\n".join(f"vband{bit} band{bit} 0 {{vdd * {(band >> bit) & 1}}}" for bit in range(3))


def deck(band, vctrl, stop_ns=SETTLE_NS + MEASURE_NS, name="vco", blocks=None, vctrl_source=None,
         step_ps=STEP_PS, reltol=None, probes=PROBES):
    """Body of an ngspice deck running the oscillator with its real loads.
    BLOCKS lists the project subcircuits the netlist holds (all of them by default).
    VCTRL_SOURCE replaces the dc control source line. RELTOL, when given,
    replaces ngspice's own."""
    blocks = {"bias", "miller", "outbuf", "cmldiv2"} if blocks is None else set(blocks)
    control = vctrl_source or f"vctrl vctrl 0 {float(vctrl):.6g}"
    lines = [
        "* Supply and enable",
        "vdd    vdd    0      {vdd}",
        "vosc   vdd    vddosc 0",
        "ven    en     0      {vdd}",
        "",
    ]

    if "bias" in blocks:
        lines += [
            "* Bias",
            "xbias  en iref_cp ibias_cml ibias_vco vmid vdd 0 bias",
            "xcpref iref_cp iref_cp 0 0 sg13_lv_nmos w=2u l=0.5u   $ stands in for the pump's reference input",
            "",
        ]
    else:
        lines += [
            "* Bench bias, 50 uA into each diode reference until the bias block exists",
            f"iline1 vdd ibias_vco {IBIAS_LOAD:.6g}",
            "xline1 ibias_vco ibias_vco 0 0 sg13_lv_nmos w=2u l=0.5u",
            f"iline2 vdd ibias_cml {IBIAS_LOAD:.6g}",
            "xline2 ibias_cml ibias_cml 0 0 sg13_lv_nmos w=2u l=0.5u",
            "",
        ]

    lines += [
        "* Oscillator, coil and control",
        band_pins(band),
        control,
        "xvco   vctrl band0 band1 band2 en ibias_vco tankp tankn vddosc 0 vco",
        "xcoil  tankp tankn coil",
        "",
        "* Wire estimate of the top level on the tank",
        *tank_wire(),
        "",
    ]

    if "miller" in blocks:
        lines += ["* Miller divider", "xmil   tankp tankn ibias_cml div4p div4n vdd 0 miller"]
        if "cmldiv2" in blocks:
            lines += ["xcml   div4p div4n ibias_cml clk2g vdd 0 cmldiv2", "cclk2g clk2g 0 5f                 $ TSPC clock input estimate"]
        else:
            lines += ["* Input capacitance of cmldiv2, which is not in this netlist",
                      f"cdivp  div4p 0 {CMLDIV2_LOAD:.6g}", f"cdivn  div4n 0 {CMLDIV2_LOAD:.6g}"]
        lines += [""]
    else:
        lines += ["* Input of the Miller divider, until it exists", "cmilp  tankp 0 40f", "cmiln  tankn 0 40f", ""]

    if "outbuf" in blocks:
        lines += ["* Output buffer into 50 fF a side", "xbuf   tankp tankn ibias_cml bufp bufn vdd 0 outbuf",
                  "cbufp  bufp 0 50f", "cbufn  bufn 0 50f", ""]
    else:
        lines += ["* Input of the output buffer, until it exists", "cbufp  tankp 0 40f", "cbufn  tankn 0 40f",
                  "vbufp  bufp 0 0", "vbufn  bufn 0 0", ""]

    step = step_ps * 1e-12
    lines += [
        "* Kick and run",
        f".ic v(tankp)={{{CM_SHARE}*vdd+{KICK_V / 2:.3f}}} v(tankn)={{{CM_SHARE}*vdd-{KICK_V / 2:.3f}}}",
        ".option method=trap" + ("" if reltol is None else f" reltol={reltol:g}"),
        ".control",
        f"tran {step:.4g} {stop_ns * 1e-9:.6g} 0 {step:.4g}",
        f"wrdata {name}.txt " + " ".join(probe if probe.startswith("i(") else f"v({probe})" for probe in probes),
        ".endc",
    ]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run(corner, band, vctrl, tag, stop_ns=SETTLE_NS + MEASURE_NS, vctrl_source=None):
    """Runs one oscillator deck and returns its waveforms."""
    blocks = blocks_of(corner.netlist.read_text(errors="replace"))
    name = f"vco_{tag}"
    body = deck(band, vctrl, stop_ns=stop_ns, name=name, blocks=blocks, vctrl_source=vctrl_source)
    spice.run(corner, name, body)
    return spice.read_wrdata(corner.folder / f"{name}.txt", PROBES)


def runs(corner, band, volts, tag, stop_ns):
    """Waveforms at each control voltage of VOLTS, one transient each from the
    same kick in one ngspice run, which spares a netlist and an operating point
    for every point."""
    present = blocks_of(corner.netlist.read_text(errors="replace"))
    name = f"vco_{tag}"
    lines = deck(band, volts[0], stop_ns=stop_ns, name=name, blocks=present).split("\n")
    tran = [index for index, line in enumerate(lines) if line.startswith("tran ")]
    write = [index for index, line in enumerate(lines) if line.startswith(f"wrdata {name}.txt")]
    method = [index for index, line in enumerate(lines) if line == ".option method=trap"]
    if len(tran) != 1 or write != [tran[0] + 1] or len(method) != 1:
        raise spice.SimulationError("the oscillator deck has changed its control lines")
    lines[method[0]] = ".option method=trap klu"
    points = []
    for index, vctrl in enumerate(volts):
        points += [f"alter vctrl dc={float(vctrl):.6f}", lines[tran[0]],
                   lines[write[0]].replace(f"{name}.txt", f"{name}_{index}.txt"), "destroy all"]
    lines[tran[0]:write[0] + 1] = points
    spice.run(corner, name, "\n".join(lines))
    return [spice.read_wrdata(corner.folder / f"{name}_{index}.txt", PROBES) for index in range(len(volts))]


def settled_frequency(waves, start, stop=None):
    """Tank frequency between START and STOP, failing when the tank is not swinging."""
    time = waves["time"]
    stop = time[-1] if stop is None else stop
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 10:
        raise MeasureError(f"no samples between {start:g} s and {stop:g} s")
    swing = waves["tankp"][window] - waves["tankn"][window]
    if swing.max() - swing.min() < 2 * LEAST_SWING:
        raise MeasureError(f"tank swings {swing.max() - swing.min():.3g} V peak to peak, it does not oscillate")
    return differential_frequency(time[window], waves["tankp"][window], waves["tankn"][window])


def frequency(corner, band, vctrl, tag):
    """Oscillation frequency in Hz at one band and control voltage."""
    waves = run(corner, band, vctrl, tag)
    return settled_frequency(waves, SETTLE_NS * 1e-9)


def sweep(corner, band, vctrls, tag):
    """Frequencies at each control voltage, one short run each."""
    return np.array([frequency(corner, band, v, f"{tag}_{k}") for k, v in enumerate(vctrls)])


def amplitude(waves, start, stop=None):
    """Least peak of the tank differential over the cycles between START and STOP."""
    time = waves["time"]
    stop = time[-1] if stop is None else stop
    window = (time >= start) & (time <= stop)
    swing = waves["tankp"][window] - waves["tankn"][window]
    edges = crossings(time[window], swing, 0.0, "rise")
    if edges.size < 3:
        raise MeasureError("fewer than three cycles to take the amplitude from")
    peaks = [swing[(time[window] >= a) & (time[window] < b)].max() for a, b in zip(edges[:-1], edges[1:])]
    return float(min(peaks))


# ------------------------------------------------------------------------------
# Band measures
# ------------------------------------------------------------------------------

def band_overlap(ranges):
    """Least overlap of adjacent bands, as a share of the wider band of each pair.
    RANGES is [(f_low, f_high), ...] in band order. A gap reads negative."""
    table = np.asarray(ranges, dtype=float)
    if table.ndim != 2 or table.shape[1] != 2 or table.shape[0] < 2:
        raise MeasureError("band_overlap needs two or more (f_low, f_high) pairs")
    if not np.all(np.isfinite(table)):
        raise MeasureError("a band edge is not finite")
    low, high = table[:, 0], table[:, 1]
    if np.any(high <= low):
        raise MeasureError("a band has f_high at or below f_low")
    if np.any(np.diff(low) <= 0) or np.any(np.diff(high) <= 0):
        raise MeasureError("bands are not in rising order")
    shared = high[:-1] - low[1:]
    wider = np.maximum(high[:-1] - low[:-1], high[1:] - low[1:])
    return float(np.min(shared / wider))


def gain_spread(vctrls, freqs):
    """Largest departure of the local gain df/dv from its mean over the points, in percent.
    The mean is the end-to-end slope, which weights each interval by its width."""
    volts = np.asarray(vctrls, dtype=float)
    table = np.asarray(freqs, dtype=float)
    if volts.ndim != 1 or volts.shape != table.shape or volts.size < 3:
        raise MeasureError("gain_spread needs three or more equal-length points")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(table))):
        raise MeasureError("a point is not finite")
    if np.any(np.diff(volts) <= 0):
        raise MeasureError("control voltages do not rise")
    gains = np.diff(table) / np.diff(volts)
    mean = (table[-1] - table[0]) / (volts[-1] - volts[0])
    if mean == 0:
        raise MeasureError("the frequency does not move over the points")
    return float(100 * np.max(np.abs(gains - mean)) / abs(mean))
