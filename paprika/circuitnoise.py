# ------------------------------------------------------------------------------
# circuitnoise.py: pump, filter and edge noise from .noise
# ------------------------------------------------------------------------------

import re

import numpy as np

from paprika import blocks, oscillator, pfdcp, spice
from paprika.measure import MeasureError, crossings

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------

# Pump and filter spectra, interpolated to the frequencies asked for
VMID           = 0.575        # the pfdcp bench's vmid, where no lock point is given
PER_DECADE     = 20
HOLD_HENRY     = 1e6          # open above a few Hz against the filter's 190 kOhm at 10 kHz

# Edge noise. The sampled estimate integrates every node from 10 kHz to
# 200 GHz, ten times the bandwidth of the fastest node (the output buffer's,
# about 18 GHz), and the PSD must fall at least ROLL_OFF times over the top
# decade. Above that the kit's induced gate noise leaves a floor near 1 THz.
EDGE_SPAN      = (1e4, 2e11)
EDGE_DECADE    = 5
ROLL_OFF       = 10
SLOW_EDGE      = 1e8          # noise below it is reported apart, as it sees the held stage's full gain

# Crossing servo for the operating point of the held decks. The chains gain
# 1e3 to 1e6 besides, so the output settles within a few mV of its crossing.
SERVO_GAIN     = 30
SERVO_SPAN     = 0.3          # of vdd, about the middle of a CMOS gate's input
LATCH_SPAN     = 0.2          # V, about the held latch's common mode
SERVO_HENRY    = 1e6
SERVO_FARAD    = 1.0
CROSS_TOLERANCE = 0.05        # share of vdd

# Oscillator run for the slews, band 4 at vmid (8.14 GHz at tt). The feedback
# divider starts one clock before its rising edge, so the run holds two
# 1 GHz clocks once the CML divider runs.
SLEW_BAND      = 4
SLEW_STOP_NS   = 4.5
SLEW_FROM_NS   = 2.0
SLEW_STEP      = 1e-12
SLEW_LONGEST   = 5e-12
SLEW_SWING     = 0.2          # V, least peak-to-peak of a differential stage output
KICK_AMPS      = 100e-6
KICK_DECAY     = 5e9          # 1/s
SLEW_KICK_HZ   = 4e9          # near half the oscillator in band SLEW_BAND

# PFD run, the charge deck of the model at zero skew with a finer step
PFD_CYCLES     = 2
PFD_STEP       = 1e-12
PFD_LONGEST    = 10e-12
DUTY_CYCLES    = 4
DUTY_SKIP      = 1

# ngspice runs side by side
AT_ONCE        = 2

# Noise vector of each kit device, from the kit's own subcircuits
KIT_NOISE = {
    "sg13_lv_nmos": "n.{path}.nsg13_lv_nmos",
    "sg13_lv_pmos": "n.{path}.nsg13_lv_pmos",
    "rppd":         "n.{path}.nr1",
    "cap_cmim":     "r.{path}.r1",
}

PARTS = ("miller", "cmldiv2", "tspcdiv2", "cmosdiv4", "pfd", "outbuf")


# ------------------------------------------------------------------------------
# Spectra and sums
# ------------------------------------------------------------------------------

def _finite_array(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from error
    if array.ndim != 1 or array.size < 2:
        raise MeasureError(f"{name} must be a 1-D array of two values or more")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds a value that is not finite")
    return array


def frequency_grid(frequencies):
    """FREQUENCIES as an array, checked positive and rising."""
    grid = _finite_array(frequencies, "frequencies")
    if np.any(grid <= 0) or np.any(np.diff(grid) <= 0):
        raise MeasureError("frequencies must be positive and rising")
    return grid


def sweep_span(wanted, per_decade):
    """Start and stop of a decade sweep whose points cover WANTED. ngspice
    stops at the last point below the stop frequency."""
    return wanted[0] / 1.001, wanted[-1] * 10 ** (1.01 / per_decade)


def spectrum_at(frequency, psd, wanted):
    """PSD at the frequencies WANTED, by straight lines in log-log. Every
    wanted frequency must lie within the simulated ones."""
    frequency = frequency_grid(frequency)
    psd = _finite_array(psd, "psd")
    wanted = frequency_grid(wanted)
    if psd.shape != frequency.shape:
        raise MeasureError("psd and frequency differ in length")
    if np.any(psd <= 0):
        raise MeasureError("a noise density is zero or negative")
    if wanted[0] < frequency[0] * (1 - 1e-9) or wanted[-1] > frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"{wanted[0]:g} Hz to {wanted[-1]:g} Hz lies outside the simulated "
                           f"{frequency[0]:g} Hz to {frequency[-1]:g} Hz")
    inside = np.clip(np.log(wanted), np.log(frequency[0]), np.log(frequency[-1]))
    return np.exp(np.interp(inside, np.log(frequency), np.log(psd)))


def band_variance(frequency, psd, low=None, high=None):
    """Integral of PSD over LOW to HIGH (the whole span by default), taking
    each interval as a power law between its points."""
    frequency = frequency_grid(frequency)
    psd = _finite_array(psd, "psd")
    if psd.shape != frequency.shape:
        raise MeasureError("psd and frequency differ in length")
    if np.any(psd < 0):
        raise MeasureError("a noise density is negative")
    low = frequency[0] if low is None else float(low)
    high = frequency[-1] if high is None else float(high)
    if not (np.isfinite(low) and np.isfinite(high)) or not frequency[0] <= low < high <= frequency[-1]:
        raise MeasureError(f"band {low:g} Hz to {high:g} Hz lies outside {frequency[0]:g} Hz "
                           f"to {frequency[-1]:g} Hz or is empty")

    # Cut to the band
    inside = (frequency > low) & (frequency < high)
    ends = spectrum_bounds(frequency, psd, np.array([low, high]))
    f = np.concatenate(([low], frequency[inside], [high]))
    s = np.concatenate(([ends[0]], psd[inside], [ends[1]]))

    # Power law per interval, trapezoid where a point is zero
    f0, f1, s0, s1 = f[:-1], f[1:], s[:-1], s[1:]
    total = 0.0
    for a, b, sa, sb in zip(f0, f1, s0, s1):
        if sa <= 0 or sb <= 0:
            total += 0.5 * (sa + sb) * (b - a)
            continue
        slope = np.log(sb / sa) / np.log(b / a)
        if abs(slope + 1) < 1e-9:
            total += sa * a * np.log(b / a)
        else:
            total += sa * a / (slope + 1) * ((b / a) ** (slope + 1) - 1)
    return float(total)


def spectrum_bounds(frequency, psd, points):
    """PSD at POINTS inside the grid, log-log where both neighbours are positive."""
    out = []
    for point in points:
        k = int(np.clip(np.searchsorted(frequency, point) - 1, 0, frequency.size - 2))
        a, b, sa, sb = frequency[k], frequency[k + 1], psd[k], psd[k + 1]
        if sa > 0 and sb > 0:
            out.append(sa * (sb / sa) ** (np.log(point / a) / np.log(b / a)))
        else:
            out.append(sa + (sb - sa) * (point - a) / (b - a))
    return np.array(out)


def band_rms(frequency, psd, low=None, high=None):
    return float(np.sqrt(band_variance(frequency, psd, low, high)))


def edge_sigma(sigma_v, slew):
    """Time jitter of an edge: voltage noise over the slew at the crossing,
    either edge direction."""
    for name, value in (("sigma_v", sigma_v), ("slew", slew)):
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
            raise MeasureError(f"{name} is not a number: {value!r}")
        if not np.isfinite(value):
            raise MeasureError(f"{name} is {value}")
    if sigma_v < 0:
        raise MeasureError(f"sigma_v is negative ({sigma_v:g} V)")
    if slew == 0:
        raise MeasureError("the edge has no slew")
    return float(sigma_v) / abs(float(slew))


def quadrature(values):
    """Root of the sum of squares of independent rms values."""
    try:
        array = np.asarray(list(values), dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"values are not numeric: {error}") from error
    if array.ndim != 1 or array.size == 0:
        raise MeasureError("quadrature needs one value or more")
    if not np.all(np.isfinite(array)) or np.any(array < 0):
        raise MeasureError("an rms value is negative or not finite")
    return float(np.sqrt(np.sum(array ** 2)))


# ------------------------------------------------------------------------------
# Waveform figures
# ------------------------------------------------------------------------------

def _high_spans(time, value, level, start, stop):
    """Intervals within [START, STOP] in which VALUE is above LEVEL."""
    rise = crossings(time, value, level, "rise")
    fall = crossings(time, value, level, "fall")
    state = np.interp(start, time, value) > level
    edges = sorted([(t, True) for t in rise if start < t < stop] + [(t, False) for t in fall if start < t < stop])
    spans, opened = [], (start if state else None)
    for moment, rising in edges:
        if rising and opened is None:
            opened = moment
        elif not rising and opened is not None:
            spans.append((opened, moment))
            opened = None
    if opened is not None:
        spans.append((opened, stop))
    return spans


def both_high_share(time, up, dn, level, start, stop):
    """Share of [START, STOP] in which UP and DN are both above LEVEL."""
    time = _finite_array(time, "time")
    up = _finite_array(up, "up")
    dn = _finite_array(dn, "dn")
    if not (time.shape == up.shape == dn.shape) or np.any(np.diff(time) <= 0):
        raise MeasureError("up and dn must share one rising time axis")
    if not (np.isfinite(start) and np.isfinite(stop)) or not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} s to {stop:g} s lies outside the waveform")
    if not np.isfinite(level):
        raise MeasureError("level is not finite")
    both = 0.0
    for a0, a1 in _high_spans(time, up, level, start, stop):
        for b0, b1 in _high_spans(time, dn, level, start, stop):
            both += max(0.0, min(a1, b1) - max(a0, b0))
    return both / (stop - start)


def mean_slew(time, value, level, edge, start=None):
    """Mean slope (V/s, signed) at the crossings of LEVEL after START, each from
    the two samples about it. EDGE is rise, fall or both; both averages the
    magnitudes."""
    time = _finite_array(time, "time")
    value = _finite_array(value, "value")
    if time.shape != value.shape or np.any(np.diff(time) <= 0):
        raise MeasureError("time and value must be equal arrays on a rising time axis")
    if edge not in ("rise", "fall", "both"):
        raise MeasureError(f"edge must be rise, fall or both, not {edge}")
    start = time[0] if start is None else start
    slopes = []
    for direction in (("rise", "fall") if edge == "both" else (edge,)):
        above = value > level
        if direction == "rise":
            index = np.nonzero(~above[:-1] & above[1:])[0]
        else:
            index = np.nonzero(above[:-1] & ~above[1:])[0]
        index = index[time[index] >= start]
        slopes += list((value[index + 1] - value[index]) / (time[index + 1] - time[index]))
    if not slopes:
        raise MeasureError(f"no {edge} crossing of {level:g} V after {start:g} s")
    slopes = np.array(slopes)
    return float(np.mean(np.abs(slopes))) if edge == "both" else float(np.mean(slopes))


# ------------------------------------------------------------------------------
# Netlist reading
# ------------------------------------------------------------------------------

def subckt_devices(netlist_text, cell):
    """Device name to kit model of every kit instance in CELL."""
    found = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", netlist_text, re.S | re.M | re.I)
    if not found:
        raise MeasureError(f"{cell} is not in the netlist")
    devices = {}
    for line in found.group(0).splitlines()[1:-1]:
        words = line.split("$")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        model = [word for word in words[1:] if word.lower() in KIT_NOISE]
        if len(model) != 1:
            raise MeasureError(f"{cell}: {words[0]} is not one kit device")
        devices[words[0].lower()] = model[0].lower()
    return devices


def noise_vectors(netlist_text, cell, instance, names):
    """ngspice's output noise vectors of NAMES in INSTANCE of CELL."""
    devices = subckt_devices(netlist_text, cell)
    missing = [name for name in names if name.lower() not in devices]
    if missing:
        raise MeasureError(f"{cell} has no device {', '.join(missing)}")
    return ["onoise_" + KIT_NOISE[devices[name.lower()]].format(path=f"{instance}.{name.lower()}")
            for name in names]


def own_vectors(netlist_text, cell, instance):
    """Noise vectors of every kit device of INSTANCE of CELL."""
    return noise_vectors(netlist_text, cell, instance, sorted(subckt_devices(netlist_text, cell)))


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

def noise_lines(output, source, vectors, name, span, per_decade):
    """A .noise run on OUTPUT and the PSD (V^2/Hz) of VECTORS and of the whole
    node, written to NAME.txt."""
    part = " + ".join(f"{vector}^2" for vector in vectors) if vectors else "0 * onoise_spectrum"
    return [
        f"noise v({output}) {source} dec {per_decade} {span[0]:.6e} {span[1]:.6e} 1",
        "setplot previous",
        f"let part = {part}",
        "let whole = onoise_spectrum^2",
        f"wrdata {name}.txt part whole",
    ]


def read_noise(folder, name):
    table = spice.read_wrdata(folder / f"{name}.txt", ["part", "whole"])
    frequency = frequency_grid(table["time"])
    for key in ("part", "whole"):
        if np.any(table[key] < 0) or not np.all(np.isfinite(table[key])):
            raise MeasureError(f"{name}: noise density {key} is negative or not finite")
    return frequency, table["part"], table["whole"]


def servo_lines(tag, held, output, level, inverting, start, span):
    """Holds HELD where OUTPUT sits at LEVEL. A servo, bounded to START +-
    SPAN so that the Newton steps stay on the chain's steep part, drives HELD
    through an inductor for the operating point only, and a capacitor to the
    ac source vac_TAG shorts HELD over the noise band. The servo adds no noise
    and the stage sees a held input. INVERTING gives the sign of the path."""
    gain = SERVO_GAIN if inverting else -SERVO_GAIN
    return [
        f"* Operating point servo on {held}, out of the noise band",
        f"b_{tag}    sv_{tag}  0 v = {start:.6f} + {span:.4f} * tanh({gain:g} * (v({output}) - {level:.6f}) / {span:.4f})",
        f"l_{tag}    sv_{tag}  {held} {SERVO_HENRY:g}",
        f"c_{tag}    {held} ac_{tag} {SERVO_FARAD:g}",
        f"vac_{tag}  ac_{tag}  0 dc 0 ac 1",
    ]


def held_output(log, tag, level, vdd):
    """The servoed output of TAG from the operating point, checked at its crossing."""
    found = spice.values(log, [f"{tag}_out"])[f"{tag}_out"]
    if abs(found - level) > CROSS_TOLERANCE * vdd:
        raise MeasureError(f"{tag}: the servo left the output at {found:.4f} V, not {level:.4f} V")
    return found


# ------------------------------------------------------------------------------
# Pump
# ------------------------------------------------------------------------------

def pump_deck(vlock, vdd, span, per_decade):
    """Pump, ota and bias with vctrl held at VLOCK, both branches on and then
    both off. The current into vctrl is read through a 1 Ohm transresistance on
    the holding source, so v(sense) is in A."""
    pfdcp_bench = blocks.bench("pfdcp")
    control = []
    for state, levels in (("on", (vdd, 0, vdd, 0)), ("off", (0, vdd, 0, vdd))):
        control += [f"alter {source} dc={level:.4f}" for source, level in zip(("vup", "vupb", "vdn", "vdnb"), levels)]
        control += noise_lines("sense", "vctl", [], f"circuitnoise_pump_{state}", span, per_decade)
    body = "\n".join(control)
    return f"""{pfdcp_bench.supplies()}
* Switch levels, set by the control lines
vup    up    0 0
vupb   upb   0 0
vdn    dn    0 0
vdnb   dnb   0 0
vhold  hold  0 0

* Pump and buffer, vctrl held and its current sensed
xcp    up upb dn dnb hold vmid iref dummy vctrl vdd 0 chargepump
xota   vctrl dummy dummy ibias vdd 0 ota
vctl   vctrl 0 dc {vlock:.6f} ac 1
hsense sense 0 vctl 1

.control
{body}
.endc
"""


def pfd_deck(corner, vctrl, cycles, probes, name, step=None):
    """The model's charge deck at zero skew, writing PROBES to NAME.txt. STEP,
    where given, is the print step and longest step of its second run."""
    text = blocks.charge_deck(corner, vctrl, [0.0] * cycles)
    lines = text.split("\n")
    writes = [k for k, line in enumerate(lines) if line.startswith("wrdata model_charge.txt")]
    trans = [k for k, line in enumerate(lines) if line.startswith("tran ")]
    if len(writes) != 1 or len(trans) != 2:
        raise spice.SimulationError("the charge deck has changed its control lines")
    lines[writes[0]] = f"wrdata {name}.txt " + " ".join(f"v({probe})" for probe in probes)
    if step is not None:
        words = lines[trans[1]].split()
        lines[trans[1]] = f"tran {step[0]:.3e} {words[2]} 0 {step[1]:.3e}"
    return "\n".join(lines)


def start_duty(corner, vlock):
    """The duty run at zero skew with vctrl at VLOCK, started in the background."""
    name = "circuitnoise_duty"
    return spice.start(corner, name, pfd_deck(corner, vlock, DUTY_CYCLES, ["ref_clk", "up", "dn"], name))


def read_duty(corner, run):
    """Share of a reference period in which up and dn are both high, over the
    cycles after the first, once RUN has ended."""
    run.wait()
    wave = pfdcp.drop_repeats(spice.read_wrdata(corner.folder / f"{run.name}.txt", ["ref", "up", "dn"]))
    period = blocks.bench("pfdcp").PERIOD
    ref = crossings(wave["time"], wave["ref"], corner.vdd / 2, "rise")
    if ref.size != DUTY_CYCLES:
        raise MeasureError(f"{ref.size} reference edges in the duty run, {DUTY_CYCLES} expected")
    start = ref[DUTY_SKIP] - period / 4
    stop = ref[-1] - period / 4
    return both_high_share(wave["time"], wave["up"], wave["dn"], corner.vdd / 2, start, stop)


def weighted_psd(on, off, duty):
    """Pump PSD averaged over a period: ON for the share DUTY, OFF for the rest."""
    on = _finite_array(on, "on")
    off = _finite_array(off, "off")
    if on.shape != off.shape:
        raise MeasureError("the on and off spectra differ in length")
    if np.any(on < 0) or np.any(off < 0):
        raise MeasureError("a noise density is negative")
    if isinstance(duty, bool) or not isinstance(duty, (int, float, np.floating)) or not 0 < duty < 1:
        raise MeasureError(f"both branches conduct for {duty!r} of the period")
    return duty * on + (1 - duty) * off


def pump_noise(corner, vlock, frequencies):
    """Current noise into vctrl held at VLOCK (A^2/Hz) with both branches on
    and with both off, the share of the reference period in which both
    conduct at lock, and their weighted sum (psd). Device noise from .noise at
    each operating point, schematic or netlist as the corner hands over."""
    wanted = frequency_grid(frequencies)
    if not np.isfinite(vlock):
        raise MeasureError(f"vlock is {vlock}")
    span = sweep_span(wanted, PER_DECADE)

    # The duty run shares nothing with the noise runs, so it runs beside them
    duty_run = start_duty(corner, vlock)
    try:
        spice.run(corner, "circuitnoise_pump", pump_deck(vlock, corner.vdd, span, PER_DECADE))
        result = {"frequencies": wanted}
        for state in ("on", "off"):
            frequency, _, whole = read_noise(corner.folder, f"circuitnoise_pump_{state}")
            result[state] = spectrum_at(frequency, whole, wanted)
        duty = read_duty(corner, duty_run)
    finally:
        duty_run.stop()
    result["duty"] = float(duty)
    result["psd"] = weighted_psd(result["on"], result["off"], duty)
    return result


# ------------------------------------------------------------------------------
# Loop filter
# ------------------------------------------------------------------------------

def filter_deck(level, vdd, span, per_decade, vectors):
    """Loop filter on vctrl with the pump off and the ota input on the node.
    The inductor holds vctrl at LEVEL for the operating point and is open over
    the analysed band. A second copy of the filter gives its admittance."""
    pfdcp_bench = blocks.bench("pfdcp")
    body = "\n".join(noise_lines("vctrl", "vlevel", vectors, "circuitnoise_filter", span, per_decade))
    return f"""{pfdcp_bench.supplies()}
* Pump off, hold released
vup    up    0 0
vupb   upb   0 {vdd:.4f}
vdn    dn    0 0
vdnb   dnb   0 {vdd:.4f}
vhold  hold  0 0

* Pump, ota and filter on vctrl
xcp    up upb dn dnb hold vmid iref dummy vctrl vdd 0 chargepump
xota   vctrl dummy dummy ibias vdd 0 ota
xlf    vctrl 0 loopfilter
cw_vctrl vctrl 0 10f

* Operating point hold, open in the band
lhold  vctrl vlevel {HOLD_HENRY:g}
vlevel vlevel 0 dc {level:.6f} ac 1

* Filter admittance
vac    nac   0 dc {level:.6f} ac 1
xlfac  nac   0 loopfilter

.control
{body}
ac dec {blocks.AC_PER_DECADE} {blocks.AC_SPAN[0]:g} {blocks.AC_SPAN[1]:g}
let y = -i(vac)
wrdata circuitnoise_filter_ac.txt real(y) imag(y)
.endc
"""


def filter_noise(corner, frequencies, level=VMID):
    """Open-circuit noise voltage at vctrl (V^2/Hz) from the loop filter's own
    devices (psd), and from everything on the node (node), with the pump off
    and the ota input on vctrl held at LEVEL; and the filter's r, c1 and c2."""
    wanted = frequency_grid(frequencies)
    span = sweep_span(wanted, PER_DECADE)
    vectors = own_vectors(corner.netlist.read_text(errors="replace"), "loopfilter", "xlf")
    spice.run(corner, "circuitnoise_filter", filter_deck(level, corner.vdd, span, PER_DECADE, vectors))
    frequency, part, whole = read_noise(corner.folder, "circuitnoise_filter")
    table = spice.read_wrdata(corner.folder / "circuitnoise_filter_ac.txt", ["real", "imag"])
    values = blocks.filter_values(table["time"], table["real"] + 1j * table["imag"])
    if values["error"] > blocks.FILTER_ERROR:
        raise MeasureError(f"the filter departs {100 * values['error']:.1f} % from a series R-C1 "
                           "with C2 across it")
    return {"frequencies": wanted, "psd": spectrum_at(frequency, part, wanted),
            "node": spectrum_at(frequency, whole, wanted),
            "r": values["r"], "c1": values["c1"], "c2": values["c2"]}


# ------------------------------------------------------------------------------
# Edge stages
# ------------------------------------------------------------------------------

# Each block's stages from the last held input to the edge that the next block
# uses: (stage, output nodes in the block, devices, edge at the output). A pair
# of nodes is a differential output crossing zero.
STAGES = {
    "miller": [
        ("gain",      ("fbp", "fbn"), ("xmat", "xmap", "xman", "xrfp", "xrfn", "xrap", "xran", "xcap",
                                       "xcan", "xcfbp", "xcfbn", "xrlop", "xrlon"), "fall"),
        ("limiter1",  ("l1p", "l1n"), ("xmlt", "xmlp", "xmln", "xrl1p", "xrl1n", "xclimp", "xclimn",
                                       "xrlimp", "xrlimn"), "fall"),
        ("limiter2",  ("outp", "outn"), ("xmlt2", "xml2p", "xml2n", "xrop", "xron"), "fall"),
    ],
    "outbuf": [
        ("first",     ("o1p", "o1n"), ("xcip", "xcin", "xrbp", "xrbn", "xrd1", "xrd2", "xcb1", "xmt1",
                                       "xm1p", "xm1n", "xr1p", "xr1n"), "both"),
        ("second",    ("outp", "outn"), ("xmt2", "xm2p", "xm2n", "xr2p", "xr2n"), "both"),
    ],
    "cmldiv2": [
        ("latch",     ("l2p", "l2n"), ("xrl2p", "xrl2n", "xmd2p", "xmd2n", "xmh2p", "xmh2n", "xmc2t",
                                       "xmc2h", "xmt2"), "rise"),
        ("converter", ("cb",), ("xmat", "xmap", "xman", "xmam", "xmao"), "rise"),
        ("inverter1", ("cc",), ("xmi1n", "xmi1p"), "fall"),
        ("inverter2", ("clk2",), ("xmi2n", "xmi2p"), "rise"),
    ],
    "tspcdiv2": [
        ("latch",     ("qb",), ("xmp4", "xmn4", "xmn5"), "rise"),
        ("buffer1",   ("qn",), ("xmb1n", "xmb1p"), "fall"),
        ("buffer2",   ("q",), ("xmb2n", "xmb2p"), "rise"),
    ],
    "cmosdiv4": [
        ("pass",      ("s2",), ("xms2n", "xms2p", "xmh2n", "xmh2p"), "fall"),
        ("nor",       ("q2",), ("xno2a", "xno2b", "xno2c", "xno2d"), "rise"),
        ("buffer1",   ("qn",), ("xmo1n", "xmo1p"), "fall"),
        ("buffer2",   ("qa",), ("xmo2n", "xmo2p"), "rise"),
        ("buffer3",   ("qb",), ("xmo3n", "xmo3p"), "fall"),
        ("buffer4",   ("q",), ("xmo4n", "xmo4p"), "rise"),
    ],
    "pfd_ref": [
        ("buffer1",   ("refb",), ("xmrbn", "xmrbp"), "fall"),
        ("buffer2",   ("refi",), ("xmrin", "xmrip"), "rise"),
        ("latch",     ("uqn",), ("xmusa", "xmusb", "xmusc", "xmusd", "xmuse", "xmusf", "xmusg",
                                 "xmush"), "fall"),
        ("driver1",   ("ub1",), ("xmub1n", "xmub1p"), "rise"),
        ("pass",      ("ub2",), ("xmubtn", "xmubtp"), "rise"),
        ("driver2",   ("upb",), ("xmub3n", "xmub3p"), "fall"),
    ],
    "pfd_fb": [
        ("buffer1",   ("fbb",), ("xmfbn", "xmfbp"), "fall"),
        ("buffer2",   ("fbi",), ("xmfin", "xmfip"), "rise"),
        ("latch",     ("dqn",), ("xmdsa", "xmdsb", "xmdsc", "xmdsd", "xmdse", "xmdsf", "xmdsg",
                                 "xmdsh"), "fall"),
        ("driver1",   ("da1",), ("xmda1n", "xmda1p"), "rise"),
        ("driver2",   ("da2",), ("xmda2n", "xmda2p"), "fall"),
        ("driver3",   ("dn",), ("xmda3n", "xmda3p"), "rise"),
    ],
}

CELLS = {"miller": "miller", "outbuf": "outbuf", "cmldiv2": "cmldiv2", "tspcdiv2": "tspcdiv2",
         "cmosdiv4": "cmosdiv4", "pfd_ref": "pfd", "pfd_fb": "pfd"}

# Instance and port nets of each block in the slew runs and in the held decks
SLEW_PLACES = {
    "miller":   ("xmil", {"outp": "div4p", "outn": "div4n"}),
    "outbuf":   ("xbuf", {"outp": "bufp", "outn": "bufn"}),
    "cmldiv2":  ("xcml", {"clk2": "clk2g"}),
    "tspcdiv2": ("xtspc", {"q": "clk1g"}),
    "cmosdiv4": ("xfbdiv", {"q": "fb"}),
    "pfd_ref":  ("xpfd", {"upb": "upb"}),
    "pfd_fb":   ("xpfd", {"dn": "dn"}),
}
HELD_PLACES = {
    "miller":   ("xmil", {"outp": "div4p", "outn": "div4n"}),
    "outbuf":   ("xbuf", {"outp": "bufp", "outn": "bufn"}),
    "cmldiv2":  ("xcml", {"clk2": "clk2g"}),
    "tspcdiv2": ("xtspc", {"q": "clk1g"}),
    "cmosdiv4": ("xfbdiv", {"q": "fb"}),
    "pfd_ref":  ("xpfd", {"upb": "upb"}),
    "pfd_fb":   ("xpfd", {"dn": "dn"}),
}


def net(place, node):
    instance, ports = place
    return ports.get(node, f"{instance}.{node}")


def probe_names(block, place):
    return [net(place, node) for _, nodes, _, _ in STAGES[block] for node in nodes]


# ------------------------------------------------------------------------------
# Slew runs
# ------------------------------------------------------------------------------

def oscillator_deck(corner, name, probes):
    """The oscillator deck of the vco bench, band SLEW_BAND at VMID, with
    the TSPC and CMOS dividers, the count divider and the PFD's fb input on the
    CML divider's clock in place of its load estimate."""
    blocks_present = oscillator.blocks_of(corner.netlist.read_text(errors="replace"))
    lines = oscillator.deck(SLEW_BAND, VMID, stop_ns=SLEW_STOP_NS, name=name,
                            blocks=blocks_present).split("\n")
    loads = [k for k, line in enumerate(lines) if line.startswith("cclk2g ")]
    writes = [k for k, line in enumerate(lines) if line.startswith(f"wrdata {name}.txt")]
    trans = [k for k, line in enumerate(lines) if line.startswith("tran ")]
    if len(loads) != 1 or len(writes) != 1 or len(trans) != 1:
        raise spice.SimulationError("the oscillator deck has changed its load or control lines")
    lines[writes[0]] = f"wrdata {name}.txt " + " ".join(f"v({probe})" for probe in probes)
    lines[trans[0]] = f"tran {SLEW_STEP:.3e} {SLEW_STOP_NS * 1e-9:.6e} 0 {SLEW_LONGEST:.3e}"
    lines[loads[0]:loads[0] + 1] = [
        "xtspc  clk2g clk1g vdd 0 tspcdiv2",
        "xfbdiv clk1g rstb fb vdd 0 cmosdiv4",
        "xcount fb rstb fb_count vdd 0 cmosdiv4",
        "xpfdl  refl fb upl upbl dnl dnbl vdd 0 pfd",
        "vrefl  refl 0 0",
        "vrstb  rstb 0 {vdd}",
        "cw_clk2g clk2g 0 4f",
        "cw_clk1g clk1g 0 4f",
        "cw_fb  fb 0 6f",
        "cw_div4p div4p 0 5f",
        "cw_div4n div4n 0 5f",
        "* Feedback divider one clock before fb rises, whichever level the clock starts at",
        ".ic " + " ".join(f"v(xfbdiv.{node})={{{level}}}" for node, level in FEEDBACK_STATE),
    ]
    if "miller" in blocks_present:
        lines[loads[0]:loads[0]] = [
            "* The run has no noise, so decaying currents at the mixer output start the",
            "* balanced Miller divider. It grows from one quadrature of fin/2 alone, and",
            "* the tank's phase at the kick is not known, so a second kick follows in the",
            "* other quadrature.",
            f"ikickp 0 xmil.mixp dc 0 sin(0 {KICK_AMPS:.3g} {SLEW_KICK_HZ:.4g} 0.1n {KICK_DECAY:.3g})",
            f"ikickn xmil.mixn 0 dc 0 sin(0 {KICK_AMPS:.3g} {SLEW_KICK_HZ:.4g} 0.1n {KICK_DECAY:.3g})",
            f"ikickq 0 xmil.mixp dc 0 sin(0 {KICK_AMPS:.3g} {SLEW_KICK_HZ:.4g} 0.6n {KICK_DECAY:.3g} 90)",
            f"ikickr xmil.mixn 0 dc 0 sin(0 {KICK_AMPS:.3g} {SLEW_KICK_HZ:.4g} 0.6n {KICK_DECAY:.3g} 90)",
        ]
    return "\n".join(lines)


FEEDBACK_STATE = (("q1", "vdd"), ("s1", "0"), ("b1", "0"), ("a1", "vdd"), ("m1", "0"),
                  ("q2", "0"), ("s2", "vdd"), ("b2", "vdd"), ("a2", "0"), ("m2", "vdd"))


def slews(wave, block, place, vdd, start, least_swing=SLEW_SWING):
    """Slope at the crossing of every stage output of BLOCK in WAVE. A
    differential output that swings less than LEAST_SWING after START is not
    switching, and fails."""
    found = []
    for stage, nodes, _, edge in STAGES[block]:
        value = wave[net(place, nodes[0])]
        level = vdd / 2
        if len(nodes) == 2:
            value = value - wave[net(place, nodes[1])]
            level = 0.0
            after = np.asarray(value)[np.asarray(wave["time"]) >= start]
            if after.size == 0 or np.ptp(after) < least_swing:
                raise MeasureError(f"{block} {stage}: the output swings {np.ptp(after) if after.size else 0:.3f} V "
                                   f"peak to peak, under {least_swing:g} V")
        found.append(mean_slew(wave["time"], value, level, edge, start))
    return found


def slew_runs(corner):
    """Slews of every stage, from the oscillator run and the PFD run, and the
    CML divider's clock and latch levels for its held deck."""
    vdd = corner.vdd
    chain = ("miller", "outbuf", "cmldiv2", "tspcdiv2", "cmosdiv4")
    extra = ["xcml.ckp", "xcml.ckn", "xcml.l1p", "xcml.l1n", "xmil.mixp", "xmil.mixn"]
    osc_probes = [p for block in chain for p in probe_names(block, SLEW_PLACES[block])] + extra
    pfd_probes = sorted(set(probe_names("pfd_ref", SLEW_PLACES["pfd_ref"])
                            + probe_names("pfd_fb", SLEW_PLACES["pfd_fb"])))
    osc_name, pfd_name = "circuitnoise_slew_osc", "circuitnoise_slew_pfd"
    runs = [spice.start(corner, osc_name, oscillator_deck(corner, osc_name, osc_probes)),
            spice.start(corner, pfd_name, pfd_deck(corner, VMID, PFD_CYCLES, pfd_probes, pfd_name,
                                                   step=(PFD_STEP, PFD_LONGEST)))]
    try:
        for run in runs:
            run.wait()
    finally:
        for run in runs:
            run.stop()

    result = {}
    wave = pfdcp.drop_repeats(spice.read_wrdata(corner.folder / f"{osc_name}.txt", osc_probes))
    for block in chain:
        result[block] = slews(wave, block, SLEW_PLACES[block], vdd, SLEW_FROM_NS * 1e-9)
    window = wave["time"] >= SLEW_FROM_NS * 1e-9
    levels = {node: (float(np.min(wave[node][window])), float(np.max(wave[node][window])),
                     float(np.mean(wave[node][window]))) for node in extra}
    wave = pfdcp.drop_repeats(spice.read_wrdata(corner.folder / f"{pfd_name}.txt", pfd_probes))
    for block in ("pfd_ref", "pfd_fb"):
        result[block] = slews(wave, block, SLEW_PLACES[block], vdd, 0.0)
    return result, levels


# ------------------------------------------------------------------------------
# Held decks
# ------------------------------------------------------------------------------

def stage_noise_lines(netlist_text, block, source, tag):
    """One .noise run per stage output of BLOCK, each writing the PSD of the
    stage's own devices and of the whole node."""
    place = HELD_PLACES[block]
    lines = []
    for stage, nodes, devices, _ in STAGES[block]:
        output = ",".join(net(place, node) for node in nodes)
        vectors = noise_vectors(netlist_text, CELLS[block], place[0], devices)
        lines += noise_lines(output, source, vectors, f"{tag}_{block}_{stage}",
                             sweep_span(np.array(EDGE_SPAN), EDGE_DECADE), EDGE_DECADE)
    return lines


def held_text(circuit, servos, netlist_text, blocks_run, sources, vdd):
    """A held deck as its netlist (CIRCUIT and the servos, each as tag, held
    node, output, inverting, start and span of the held node) and its control
    lines: one operating point with each servoed output printed, and the
    noise runs of BLOCKS_RUN, each driven from its entry in SOURCES."""
    lines = [circuit.strip(), ""]
    control = ["op"]
    for tag, held, output, inverting, start, span in servos:
        lines += servo_lines(tag, held, output, vdd / 2, inverting, start, span)
        control += [f"let {tag}_out = v({output})", f"print {tag}_out"]
    for block in blocks_run:
        control += stage_noise_lines(netlist_text, block, sources[block], "circuitnoise_edge")
    return "\n".join(lines), control


NODE_VALUE = re.compile(r"^\s*([a-z_][\w.]*)\s*=\s*([-+0-9.e]+)\s*$", re.M | re.I)


def nodeset_lines(log, per_line=6):
    """.nodeset lines holding every node at its value in an operating point
    printed with print all."""
    found = NODE_VALUE.findall(log)
    if not found:
        raise MeasureError("the operating point printed no node")
    pairs = [f"v({name})={float(value):.10g}" for name, value in found]
    chunks = [" ".join(pairs[k:k + per_line]) for k in range(0, len(pairs), per_line)]
    return ".nodeset " + chunks[0] + "".join(f"\n+ {chunk}" for chunk in chunks[1:])


def cml_circuit(vdd, levels):
    """Miller divider with its mixer's outputs held and output buffer, both at
    balance on the tank's common mode, and the CML divider with latch 2
    tracking and latch 1 held."""
    clock_low = levels["xcml.ckp"][0]
    clock_high = levels["xcml.ckn"][1]
    latch_middle = 0.5 * (levels["xcml.l1n"][0] + levels["xcml.l1n"][1])
    mixer_level = 0.5 * (levels["xmil.mixp"][2] + levels["xmil.mixn"][2])
    return f"""
* Supply and bias
vdd    vdd    0      {{vdd}}
ven    en     0      {{vdd}}
xbias  en iref_cp ibias_cml ibias_vco vmid vdd 0 bias
xcpref iref_cp iref_cp 0 0 sg13_lv_nmos w=2u l=0.5u   $ stands in for the pump's reference input

* Tank at its common mode behind its parallel resistance
vtp    srcp   0      dc {oscillator.CM_SHARE * vdd:.4f} ac 1
vtn    srcn   0      dc {oscillator.CM_SHARE * vdd:.4f}
rtp    srcp   tankp  250
rtn    srcn   tankn  250

* Miller divider into the CML divider, output buffer into 50 fF a side. The
* mixer's outputs are held at their mean in the slew run, which opens the loop
* at the gain stage. Left balanced, the cross pair rings near 0.4 GHz and the
* held spectrum has no meaning.
xmil   tankp tankn ibias_cml div4p div4n vdd 0 miller
vmixp  xmil.mixp 0   dc {mixer_level:.5f}
vmixn  xmil.mixn 0   dc {mixer_level:.5f}
xcmll  div4p div4n ibias_cml clk2l vdd 0 cmldiv2
cw_div4p div4p 0 5f
cw_div4n div4n 0 5f
cclk2l clk2l 0 5f
xbuf   tankp tankn ibias_cml bufp bufn vdd 0 outbuf
cbufp  bufp 0 50f
cbufn  bufn 0 50f

* CML divider, clock in latch 2's track state, latch 1 held
vcin   cin    0      dc {vdd - 0.3:.4f}
xcml   cin cin ibias_cml clk2g vdd 0 cmldiv2
vckp   xcml.ckp 0    dc {clock_low:.5f}
vckn   xcml.ckn 0    dc {clock_high:.5f}
vl1n   xcml.l1n 0    dc {latch_middle:.5f}
xtspcl clk2g clk1l vdd 0 tspcdiv2
cw_clk2g clk2g 0 4f
"""


TSPC_CIRCUIT = """
* Supply and reset
vdd    vdd    0      {vdd}
vrstb  rstb   0      {vdd}

* TSPC divider, clock high, into the feedback divider
vclkt  clkt   0      {vdd}
xtspc  clkt clk1g vdd 0 tspcdiv2
xfbdivl clk1g rstb fbl vdd 0 cmosdiv4
cw_clk1g clk1g 0 4f
"""

DIVIDER_CIRCUIT = """
* Supply and reset
vdd    vdd    0      {vdd}
vrstb  rstb   0      {vdd}

* Feedback divider, clock high, into the PFD and the count divider
vclkd  clkd   0      {vdd}
xfbdiv clkd rstb fb vdd 0 cmosdiv4
xcount fb rstb fbc vdd 0 cmosdiv4
xpfdl  refl fb upl upbl dnl dnbl vdd 0 pfd
vrefl  refl   0      0
cw_fb  fb     0      6f
"""


def pfd_circuit():
    """The PFD into its pump with both slaves made static: each master set,
    each slave's own feedback clear and the reset held off. Its inputs are
    left to the servos."""
    pfdcp_bench = blocks.bench("pfdcp")
    return f"""{pfdcp_bench.supplies()}
vhold  hold   0      0

* Reference behind its 200 Ohm, feedback as from the divider's output stage
xrref  refh   ref_h  0 rppd w=1u l=0.77u b=0

* PFD with its state held, into its pump
xpfd   ref_h fb_h up upb dn dnb vdd 0 pfd
vum    xpfd.um   0   {{vdd}}
vuq    xpfd.uq   0   0
vdm    xpfd.dm   0   {{vdd}}
vdq    xpfd.dq   0   0
vrstb  xpfd.rstb 0   {{vdd}}
xcp    up upb dn dnb hold vmid iref dummy vctrl vdd 0 chargepump
xota   vctrl dummy dummy ibias vdd 0 ota
vctl   vctrl  0      {VMID}
cw_up  up     0      3f
cw_dn  dn     0      3f
"""


def held_decks(netlist_text, vdd, levels):
    """The held decks as (name, text, blocks, servo tags)."""
    middle, span = vdd / 2, SERVO_SPAN * vdd
    latch = 0.5 * (levels["xcml.l1n"][0] + levels["xcml.l1n"][1])
    decks = [
        ("cml", cml_circuit(vdd, levels), [("cml", "xcml.l1p", "clk2g", False, latch, LATCH_SPAN)],
         ("miller", "outbuf", "cmldiv2"), {"miller": "vtp", "outbuf": "vtp", "cmldiv2": "vac_cml"}),
        ("tspc", TSPC_CIRCUIT, [("tspc", "xtspc.y", "clk1g", True, middle, span)],
         ("tspcdiv2",), {"tspcdiv2": "vac_tspc"}),
        ("div", DIVIDER_CIRCUIT, [("div", "xfbdiv.m2", "fb", True, middle, span)],
         ("cmosdiv4",), {"cmosdiv4": "vac_div"}),
        ("pfd", pfd_circuit(), [("ref", "refh", "upb", True, middle, span),
                                ("fdb", "fb_h", "dn", False, middle, span)],
         ("pfd_ref", "pfd_fb"), {"pfd_ref": "vac_ref", "pfd_fb": "vac_fdb"}),
    ]
    return [(name, held_text(circuit, servos, netlist_text, run, sources, vdd), run, [s[0] for s in servos])
            for name, circuit, servos, run, sources in decks]


def rolled_off(frequency, psd, factor=ROLL_OFF):
    """True when PSD falls at least FACTOR times over the top decade."""
    frequency = frequency_grid(frequency)
    psd = _finite_array(psd, "psd")
    if frequency[-1] / frequency[0] < 10 * (1 - 1e-9):
        raise MeasureError("the spectrum spans less than a decade")
    decade_below = spectrum_bounds(frequency, psd, [frequency[-1] / 10])[0]
    return bool(psd[-1] * factor <= decade_below)


def run_all(corner, jobs, at_once=AT_ONCE):
    """Logs of the ngspice runs JOBS, (name, deck) each, AT_ONCE at a time."""
    logs = []
    for first in range(0, len(jobs), at_once):
        runs = [spice.start(corner, name, text) for name, text in jobs[first:first + at_once]]
        try:
            logs += [run.wait() for run in runs]
        finally:
            for run in runs:
                run.stop()
    return logs


def held_results(corner, tag, blocks_of_run, log, servos):
    """Per stage of each block, its own rms noise over the edge span, once
    the servoed outputs have been checked."""
    for name in servos:
        held_output(log, name, corner.vdd / 2, corner.vdd)
    result = {}
    for block in blocks_of_run:
        result[block] = []
        for stage, _, _, _ in STAGES[block]:
            frequency, part, _ = read_noise(corner.folder, f"{tag}_{block}_{stage}")
            inside = frequency <= EDGE_SPAN[1] * (1 + 1e-9)
            if not rolled_off(frequency[inside], part[inside]):
                raise MeasureError(f"{block} {stage}: the noise has not rolled off by {EDGE_SPAN[1]:.3g} Hz")
            variance = band_variance(frequency, part, *EDGE_SPAN)
            if variance <= 0:
                raise MeasureError(f"{block} {stage}: the stage's own devices give no noise")
            slow = band_variance(frequency, part, EDGE_SPAN[0], SLOW_EDGE)
            result[block].append((float(np.sqrt(variance)), slow / variance))
    return result


# ------------------------------------------------------------------------------
# Edge jitter
# ------------------------------------------------------------------------------

def stage_jitter(corner):
    """Every stage of the feedback path and the output buffer: its own rms
    noise at the crossing (sigma_v) and the share of its variance below
    SLOW_EDGE (slow_share), the slew at the crossing in the slew runs, and the
    sampled-noise estimate sigma_t = sigma_v / |slew|, as
    {block: [(stage, figures), ...]}."""
    netlist_text = corner.netlist.read_text(errors="replace")
    vdd = corner.vdd
    tag = "circuitnoise_edge"

    # Slews first, as the CML divider's holds come from them
    slew, levels = slew_runs(corner)

    # Each held deck runs twice. Every .noise run starts its own operating
    # point, which takes the kit's models 0.4 s from cold, so the first run
    # finds the point once and the second starts each from it.
    decks = held_decks(netlist_text, vdd, levels)
    points = run_all(corner, [(f"{tag}_{name}_op", f"{netlist}\n.control\nop\nprint all\n.endc\n")
                              for name, (netlist, _), _, _ in decks])
    logs = run_all(corner, [(f"{tag}_{name}", "\n".join([netlist, nodeset_lines(point), ".control", *control,
                                                          ".endc", ""]))
                            for (name, (netlist, control), _, _), point in zip(decks, points)])
    noise = {}
    for (_, _, held, servos), log in zip(decks, logs):
        noise.update(held_results(corner, tag, held, log, servos))

    result = {}
    for block in STAGES:
        result[block] = []
        for (stage, *_), (sigma_v, slow), edge_slew in zip(STAGES[block], noise[block], slew[block]):
            result[block].append((stage, {"sigma_v": sigma_v, "slow_share": slow, "slew": edge_slew,
                                          "sigma_t": edge_sigma(sigma_v, edge_slew)}))
    return result


def block_jitter(stages):
    """Seconds rms per edge of each block of the feedback path and of the
    output buffer, the stages of each taken in quadrature. The PFD's figure
    takes its reference and feedback paths together."""
    def total(block):
        if block not in stages or not stages[block]:
            raise MeasureError(f"no stage of {block}")
        return quadrature(figures["sigma_t"] for _, figures in stages[block])

    result = {block: total(block) for block in ("miller", "cmldiv2", "tspcdiv2", "cmosdiv4")}
    result["pfd"] = quadrature([total("pfd_ref"), total("pfd_fb")])
    result["outbuf"] = total("outbuf")
    return {block: result[block] for block in PARTS}


def edge_jitter(corner):
    """Sampled-noise estimate of the rms time jitter of one edge (s) at the
    output of the Miller divider, CML divider, TSPC divider, feedback CMOS
    divider, PFD (ref and fb paths to the edge that starts each pump branch)
    and output buffer, from .noise at each stage's crossing and the slew in a
    transient at its working frequency.

    Left out: the Miller divider's mixer, quad and cross pair, whose
    regenerative loop has no crossing to hold, so the loop is opened at the
    gain stage's input and only the gain stage and limiter are taken, at
    balance; latch 1 of the CML divider; the TSPC divider's evaluate stage,
    which has no pull-up while its clock is high; and the flip-flop masters.
    Each stage's noise is taken at a held operating point, so noise slower
    than an edge counts with the stage's full gain at its crossing."""
    return block_jitter(stage_jitter(corner))
