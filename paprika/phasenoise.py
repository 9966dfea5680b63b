# ------------------------------------------------------------------------------
# phasenoise.py: oscillator phase noise from kicks and .noise
# ------------------------------------------------------------------------------

import os

import numpy as np

from paprika import oscillator, spice
from paprika.measure import MeasureError, crossings

# ------------------------------------------------------------------------------
# Run plan
# ------------------------------------------------------------------------------

NOMINAL_PERIOD = 125e-12
COIL_HENRY     = 1.0e-9          # spice/coil.sp

# Kicks
# Each kick is a trapezoid of current into one tank node, 1 ps up, 2 ps flat
# and 1 ps down, so 3 ps times its peak. Kicks into tankp and tankn alternate,
# one every SLOT_CYCLES cycles plus a share of a cycle that walks the phase.
KICKS          = 24
KICK_CHARGE    = 4.5e-15
SLOT_CYCLES    = 7
SETTLE_NS      = 1.5
HARMONICS      = 4

# Steps
# Trap at a fixed 1 ps step reads a kick 3 % high against 0.25 ps (0.5 ps reads
# 0.5 % high, at twice the CPU). Both runs of a process take the same steps,
# which cancels trap's own phase error of about 26 fs a cycle at 1 ps.
STEP_PS        = 1.0

# Noise
# The noise that reaches the tank at the offset itself (flicker, and the bias
# line's thermal noise through the tail) is swept over the offsets, far enough
# below the carrier that the held tank is exact there. The tail current moves
# from one side to the other within a tenth of the cycle, so the cycle is
# sampled at 32 points.
NOISE_PHASES   = 32
BASEBAND       = (1e4, 1e8)
PER_DECADE     = 2
FLICKER_TAGS   = ("_flicker", "_1overf")

# With both tank nodes held, the coil's series loss is a short between two
# sources at the offset, about Q^2 times its weight near the carrier, so the
# coil counts in the white part alone.
HELD_ONLY      = (".xcoil.",)

# A kick must have settled for this many cycles before it is read, and a
# node's kicks must leave no wider gap in the cycle than WIDEST_GAP (rad)
LEAST_CYCLES   = 4
WIDEST_GAP     = np.pi / 2


def _cpu():
    times = os.times()
    return times.children_user + times.children_system + times.user + times.system


# ------------------------------------------------------------------------------
# Kick readings
# ------------------------------------------------------------------------------

def phase_shift(kicked, free, kick, end):
    """Phase of one kick against the last rising crossing before it, and the
    phase step (rad, positive for an earlier crossing) it leaves by END.
    KICKED and FREE are the rising crossing times of the run that takes the
    kick and of a run without it, index for index."""
    kicked = np.asarray(kicked, dtype=float)
    free = np.asarray(free, dtype=float)
    if kicked.ndim != 1 or kicked.shape != free.shape or kicked.size < LEAST_CYCLES + 2:
        raise MeasureError("crossing lists must be equal and hold several cycles")
    if not (np.all(np.isfinite(kicked)) and np.all(np.isfinite(free))):
        raise MeasureError("a crossing time is not finite")
    if np.any(np.diff(free) <= 0) or np.any(np.diff(kicked) <= 0):
        raise MeasureError("crossing times do not increase")
    if not (np.isfinite(kick) and np.isfinite(end) and end > kick):
        raise MeasureError("the kick must come before the end of its reading")
    period = float(np.median(np.diff(free)))
    if np.max(np.abs(kicked - free)) > period / 4:
        raise MeasureError("the two runs' crossings do not pair up")

    before = np.nonzero(free < kick)[0]
    after = np.nonzero(free < end)[0]
    if before.size == 0 or after.size == 0:
        raise MeasureError("no crossing before the kick")
    first, last = before[-1], after[-1]
    if last - first < LEAST_CYCLES:
        raise MeasureError(f"the kick is read {last - first} cycles after it, {LEAST_CYCLES} needed")
    local = (free[last] - free[first]) / (last - first)
    step = (kicked[last] - free[last]) - (kicked[first] - free[first])
    phase = np.mod(2 * np.pi * (kick - free[first]) / local, 2 * np.pi)
    return float(phase), float(-2 * np.pi * step / local)


# ------------------------------------------------------------------------------
# Impulse sensitivity function
# ------------------------------------------------------------------------------

def fourier_fit(phases, values, harmonics=HARMONICS):
    """Cosine and sine coefficients [a0, a1, b1, a2, b2, ...] of VALUES against PHASES."""
    phases = np.asarray(phases, dtype=float)
    values = np.asarray(values, dtype=float)
    if phases.ndim != 1 or phases.shape != values.shape:
        raise MeasureError("phases and values must be equal 1-D arrays")
    if phases.size < 2 * harmonics + 1:
        raise MeasureError(f"{phases.size} points cannot fit {harmonics} harmonics")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
        raise MeasureError("a sensitivity point is not finite")
    ordered = np.sort(np.mod(phases, 2 * np.pi))
    gap = np.max(np.diff(np.r_[ordered, ordered[0] + 2 * np.pi]))
    if gap > WIDEST_GAP:
        raise MeasureError(f"the points leave a gap of {gap:.2f} rad in the cycle")
    return np.linalg.lstsq(_basis(phases, harmonics), values, rcond=None)[0]


def fourier_value(coefficients, phases):
    coefficients = np.asarray(coefficients, dtype=float)
    return _basis(np.asarray(phases, dtype=float), (coefficients.size - 1) // 2) @ coefficients


def _basis(phases, harmonics):
    columns = [np.ones_like(phases)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * phases), np.sin(n * phases)]
    return np.stack(columns, axis=1)


def isf_summary(coefficients, charge_swing):
    """RMS and mean over the cycle of the sensitivity normalised to CHARGE_SWING."""
    grid = 2 * np.pi * np.arange(720) / 720
    normalised = charge_swing * fourier_value(coefficients, grid)
    return float(np.sqrt(np.mean(normalised ** 2))), float(np.mean(normalised))


# ------------------------------------------------------------------------------
# Noise spectra
# ------------------------------------------------------------------------------

def flicker_amplitudes(into_p, into_n, into_both, weight_p, weight_n):
    """Signed flicker amplitude of each device at each phase, (rad/s)/sqrt(Hz)
    at 1 Hz. INTO_P, INTO_N and INTO_BOTH (devices x phases) are each device's
    flicker PSD at 1 Hz in the current into tankp, into tankn and into both
    together, which gives the sign of the one against the other. The node the
    device drives harder is taken to keep one sign over the cycle, as a
    device's channel current into its own drain does."""
    arrays = [np.atleast_2d(np.asarray(array, dtype=float)) for array in (into_p, into_n, into_both)]
    weights = [np.asarray(array, dtype=float) for array in (weight_p, weight_n)]
    shape = arrays[0].shape
    if any(array.shape != shape for array in arrays) or any(w.shape != (shape[1],) for w in weights):
        raise MeasureError("flicker tables and weights do not match in size")
    if not all(np.all(np.isfinite(array)) for array in arrays + weights):
        raise MeasureError("a flicker value or weight is not finite")
    if any(np.any(array < 0) for array in arrays):
        raise MeasureError("a flicker PSD is negative")
    into_p, into_n, into_both = arrays
    weight_p, weight_n = weights

    root_p, root_n = np.sqrt(into_p), np.sqrt(into_n)
    product = root_p * root_n
    with np.errstate(divide="ignore", invalid="ignore"):
        correlation = np.where(product > 0, (into_both - into_p - into_n) / (2 * product), 0.0)
    correlation = np.clip(correlation, -1.0, 1.0)
    by_p = weight_p * root_p + weight_n * correlation * root_n
    by_n = weight_n * root_n + weight_p * correlation * root_p
    drives_p = root_p.mean(axis=1) >= root_n.mean(axis=1)
    return np.where(drives_p[:, None], by_p, by_n)


def phase_noise(offsets, white, flicker):
    """Single-sideband phase noise from per-phase figures of one cycle,
    sampled at equal steps of phase.
    WHITE is the PSD of the sensitivity-weighted noise current at each phase,
    s'Ss in (rad/s)^2/Hz, single-sided. FLICKER holds signed flicker
    amplitudes, (rad/s)/sqrt(Hz) at 1 Hz, one row for each independent source,
    and only each row's mean over the cycle reaches the phase. Returns s_phi
    (rad^2/Hz) and L in dBc/Hz, with the white and flicker parts of L."""
    offsets = np.asarray(offsets, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.atleast_2d(np.asarray(flicker, dtype=float))
    if offsets.ndim != 1 or offsets.size == 0:
        raise MeasureError("offsets must be a 1-D array")
    if white.ndim != 1 or white.size < 2 or flicker.ndim != 2 or flicker.shape[1] != white.size:
        raise MeasureError("white and each flicker row must hold the same two phases or more")
    for name, array in (("offset", offsets), ("white", white), ("flicker", flicker)):
        if not np.all(np.isfinite(array)):
            raise MeasureError(f"a {name} value is not finite")
    if np.any(offsets <= 0) or np.any(white < 0):
        raise MeasureError("offsets must be positive and white noise not negative")

    omega = 2 * np.pi * offsets
    white_phi = np.mean(white) / omega ** 2
    flicker_phi = np.sum(np.mean(flicker, axis=1) ** 2) / offsets / omega ** 2
    s_phi = white_phi + flicker_phi
    with np.errstate(divide="ignore"):
        return {"s_phi": s_phi, "ssb_dbc": 10 * np.log10(s_phi / 2),
                "white_dbc": 10 * np.log10(white_phi / 2), "flicker_dbc": 10 * np.log10(flicker_phi / 2)}


def baseband_noise(offsets, frequencies, amplitudes):
    """Phase PSD (rad^2/Hz) at OFFSETS of the noise that reaches the tank at the
    offset itself. AMPLITUDES (frequencies x sources x phases) are signed
    amplitudes in (rad/s)/sqrt(Hz) at each of FREQUENCIES, and only each
    source's mean over the cycle reaches the phase. The sum is interpolated in
    log-log between the frequencies, which must span the offsets."""
    offsets = np.asarray(offsets, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if frequencies.ndim != 1 or frequencies.size < 2 or np.any(np.diff(frequencies) <= 0):
        raise MeasureError("baseband frequencies must rise, two or more")
    if amplitudes.ndim != 3 or amplitudes.shape[0] != frequencies.size:
        raise MeasureError("baseband amplitudes must be frequencies x sources x phases")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(offsets))):
        raise MeasureError("a baseband amplitude or offset is not finite")
    if offsets.ndim != 1 or np.any(offsets < frequencies[0] * (1 - 1e-9)) or \
            np.any(offsets > frequencies[-1] * (1 + 1e-9)):
        raise MeasureError("the offsets leave the baseband sweep")
    power = np.sum(np.mean(amplitudes, axis=2) ** 2, axis=1) / (2 * np.pi * frequencies) ** 2
    floor = np.finfo(float).tiny
    logs = np.interp(np.log(offsets), np.log(frequencies), np.log(np.maximum(power, floor)))
    return np.where(logs <= np.log(floor), 0.0, np.exp(logs))


# ------------------------------------------------------------------------------
# Kick run
# ------------------------------------------------------------------------------

def kick_plan(count, start, period=NOMINAL_PERIOD):
    """Node, start time and scheduled phase of each kick. Kicks alternate
    between tankp and tankn, and each node's kicks step by a whole share of
    the cycle, tankn's half a step after tankp's."""
    if count < 4 or count % 2:
        raise ValueError(f"kick count {count} must be even and 4 or more")
    per_node = count // 2
    plan = []
    for index in range(count):
        share = (index // 2 + 0.5 * (index % 2)) / per_node
        time = start + index * SLOT_CYCLES * period + share * period
        plan.append(("tankp" if index % 2 == 0 else "tankn", round(time * 1e12) * 1e-12, share))
    return plan


def _kick_source(name, node, starts, peak, parameter):
    """A PWL current into NODE with a trapezoid at each of STARTS."""
    points = [(0.0, 0.0)]
    for start in starts:
        points += [(start, 0.0), (start + 1e-12, 1.0), (start + 3e-12, 1.0), (start + 4e-12, 0.0)]
    words = [f"{time:.7e} {{{parameter}*{peak * level:.6g}}}" for time, level in points]
    rows = [" ".join(words[k:k + 6]) for k in range(0, len(words), 6)]
    return f"{name} 0 {node} pwl(\n+ " + "\n+ ".join(rows) + " )"


def kick_deck(corner, band, vctrl, plan, charge, name):
    """The oscillator deck with the kicks of PLAN, run twice in one process:
    tankp's kicks alone, then tankn's alone."""
    present = oscillator.blocks_of(corner.netlist.read_text(errors="replace"))
    body = oscillator.deck(band, vctrl, name=name, blocks=present)
    if ".option method=trap" not in body:
        raise spice.SimulationError("the oscillator deck has changed its control lines")
    body = body[:body.index(".option method=trap")]
    peak = charge / 3e-12
    stop = plan[-1][1] + (SLOT_CYCLES + 0.5) * NOMINAL_PERIOD
    step = STEP_PS * 1e-12
    sources = [_kick_source(f"ik{node[-1]}", node, [time for n, time, _ in plan if n == node], peak, f"q{node[-1]}")
               for node in ("tankp", "tankn")]
    return "\n".join([
        body.rstrip(),
        "",
        "* Kicks",
        ".param qp=1 qn=0",
        *sources,
        "",
        ".option method=trap",
        ".control",
        f"tran {step:.3e} {stop:.6e} 0 {step:.3e}",
        f"wrdata {name}_p.txt v(tankp) v(tankn)",
        "alterparam qp=0",
        "alterparam qn=1",
        "reset",
        f"tran {step:.3e} {stop:.6e} 0 {step:.3e}",
        f"wrdata {name}_n.txt v(tankp) v(tankn)",
        ".endc",
    ])


def sensitivities(runs, plan, charge):
    """Phase and sensitivity (rad/C) of every kick, by node. RUNS holds the
    waveforms of the run with tankp's kicks and of the one with tankn's."""
    edges = {}
    for node, waves in runs.items():
        edges[node] = crossings(waves["time"], waves["tankp"] - waves["tankn"], 0.0, "rise")
    count = min(edge.size for edge in edges.values())
    if count < 10:
        raise MeasureError("the kick runs hold fewer than ten cycles")
    edges = {node: edge[:count] for node, edge in edges.items()}

    found = {"tankp": ([], []), "tankn": ([], [])}
    for index, (node, start, _) in enumerate(plan):
        other = "tankn" if node == "tankp" else "tankp"
        end = plan[index + 1][1] if index + 1 < len(plan) else edges[node][-1] + NOMINAL_PERIOD / 4
        phase, shift = phase_shift(edges[node], edges[other], start + 2e-12, end)
        found[node][0].append(phase)
        found[node][1].append(shift / charge)
    return {node: (np.array(phases), np.array(values)) for node, (phases, values) in found.items()}


# ------------------------------------------------------------------------------
# Noise run
# ------------------------------------------------------------------------------

def noise_deck(corner, band, vctrl, points, frequency, name):
    """The oscillator with both tank nodes held at each of POINTS (vp, vn, sp, sn).
    At each point, .noise over the offsets of the current into tankp, into
    tankn and into both, each device's entries kept, and .noise at the carrier
    of sp i(vhp) + sn i(vhn), the sensitivity-weighted short-circuit current."""
    present = oscillator.blocks_of(corner.netlist.read_text(errors="replace"))
    body = oscillator.deck(band, vctrl, name=name, blocks=present)
    if "* Kick and run" not in body:
        raise spice.SimulationError("the oscillator deck has changed its control lines")
    body = body[:body.index("* Kick and run")]
    lines = [
        body.rstrip(),
        "",
        "* Tank held, currents weighted by the sensitivity (bench sources for .noise)",
        "vhp    tankp 0 dc 0 ac 1",
        "vhn    tankn 0 dc 0",
        "hp     weighted_p 0 vhp 1",
        "hn     weighted weighted_p vhn 1",
        "",
        ".control",
        "set filetype=ascii",
    ]
    for index, (vp, vn, sp, sn) in enumerate(points):
        lines += [f"alter vhp dc={vp:.6f}", f"alter vhn dc={vn:.6f}"]
        for part, (gain_p, gain_n) in (("p", (1, 0)), ("n", (0, 1)), ("both", (1, 1))):
            lines += [
                f"alter hp gain={gain_p}",
                f"alter hn gain={gain_n}",
                f"noise v(weighted) vhp dec {PER_DECADE} {BASEBAND[0]:g} {BASEBAND[1]:g} 1",
                "setplot noise1",
                f"write {name}_{part}{index}.raw",
                "destroy all",
            ]
        lines += [
            f"alter hp gain={sp:.6e}",
            f"alter hn gain={sn:.6e}",
            f"noise v(weighted) vhp lin 1 {frequency:.6e} {frequency:.6e}",
            "setplot noise1",
            f"wrdata {name}_carrier{index}.txt onoise_spectrum",
            "destroy all",
        ]
    lines += [".endc"]
    return "\n".join(lines)


def spectrum_file(path):
    """Frequencies and output PSD of an onoise_spectrum wrdata file."""
    if not path.is_file():
        raise spice.SimulationError(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise spice.SimulationError(f"{path} is garbled: {error}") from error
    if table.shape[1] != 2 or table.shape[0] < 1:
        raise spice.SimulationError(f"{path} holds no noise spectrum")
    if not np.all(np.isfinite(table)):
        raise spice.SimulationError(f"{path} holds a value that is not finite")
    return table[:, 0], table[:, 1] ** 2


def _raw_table(path):
    """Names and values (points x variables) of an ASCII noise raw file.
    ngspice writes noise densities (V/sqrt(Hz))."""
    if not path.is_file():
        raise spice.SimulationError(f"{path} is missing")
    lines = path.read_text(errors="replace").split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [lines[first + k].split()[1] for k in range(count)]
        values = [float(word) for word in " ".join(lines[lines.index("Values:") + 1:]).split()]
    except (StopIteration, ValueError, IndexError) as error:
        raise spice.SimulationError(f"{path} is garbled: {error}") from error
    if points < 1 or len(values) != points * (count + 1):
        raise spice.SimulationError(f"{path} holds {len(values)} values, {points * (count + 1)} expected")
    table = np.array(values).reshape(points, count + 1)[:, 1:]
    if not np.all(np.isfinite(table)):
        raise spice.SimulationError(f"{path} holds a value that is not finite")
    return names, table


def device_flicker(path, read=None):
    """Flicker PSD of each device at the first point of an ASCII noise raw
    file, summed over its flicker entries. READ is the file's _raw_table, if
    it has been read already."""
    names, table = _raw_table(path) if read is None else read
    found = {}
    for key, value in zip(names, table[0]):
        for tag in FLICKER_TAGS:
            if key.startswith("onoise_") and key.endswith(tag):
                device = key[len("onoise_"):-len(tag)]
                found[device] = found.get(device, 0.0) + value ** 2
    if not found:
        raise spice.SimulationError(f"{path} holds no device flicker entries")
    return found


def device_spectra(path, read=None):
    """Frequencies and each device's whole noise PSD at every point of an ASCII
    noise raw file. A device's whole entry is the one whose name its own
    entries extend (onoise_DEVICE beside onoise_DEVICE_flicker). READ is the
    file's _raw_table, if it has been read already."""
    names, table = _raw_table(path) if read is None else read
    if "frequency" not in names:
        raise spice.SimulationError(f"{path} has no frequency")
    keys = [key for key in names if key.startswith("onoise_") and key != "onoise_spectrum"]
    stems = {key[:cut] for key in keys for cut, letter in enumerate(key) if letter == "_"}
    wholes = {key for key in keys if key in stems}
    if not wholes:
        raise spice.SimulationError(f"{path} holds no device entries")
    found = {key[len("onoise_"):]: table[:, names.index(key)] ** 2 for key in sorted(wholes)}
    return table[:, names.index("frequency")], found


# ------------------------------------------------------------------------------
# Oscillator phase noise
# ------------------------------------------------------------------------------

def oscillator_noise(corner, band, vctrl, offsets, kicks=KICKS, charge=KICK_CHARGE, tag="pn"):
    """Free-running phase noise of the oscillator at BAND and VCTRL, an estimate
    from the impulse sensitivity function of one kick run and .noise at the
    bias points of one settled cycle (schematic of the corner's netlist).

    The white part takes the noise at the carrier, where the coil's series
    loss has its right weight, times the sensitivity's mean square. The
    baseband part takes each device's whole noise into the two tank nodes at
    each offset and every phase, weighted by the sensitivity there, and only
    its mean over the cycle reaches the phase, so flicker, the bias line's
    thermal noise through the tail and any filter on that line all show.
    This leaves out: noise that is not white across the harmonics, noise
    that moves the frequency other than by charge into the tank (such as the
    tail's through the varactor's nonlinearity), the phase that slower paths
    (the tank's common mode and the varactor gate's RC, about 10 ns) still
    move after a kick's reading, and the state of nodes that the held tank
    does not fix, which follow the bias points. A device whose noise reaches
    the tank at the carrier too counts its DC term twice, about 2% of its
    share with the sensitivities found here.

    Keys: offsets (Hz), ssb_dbc, white_dbc and baseband_dbc (dBc/Hz), s_phi
    (rad^2/Hz), frequency (Hz), kicks, kick_charge (C), kick_share and
    charge_swing (C), isf ({node: {phase, sensitivity}} in rad and rad/C),
    isf_rms and isf_dc (normalised, both nodes) and isf_nodes, noise_phases,
    white_psd and flicker_amplitude at each phase, flicker_into_p and
    flicker_into_n (A^2 at 1 Hz, devices x phases), weight_p and weight_n
    (rad/C at each phase), flicker_devices, baseband_leading (shares at
    1 MHz), l_1mhz, white_1mhz, baseband_1mhz and cpu (s)."""
    started = _cpu()
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size == 0 or not np.all(np.isfinite(offsets)) or np.any(offsets <= 0):
        raise MeasureError("offsets must be positive and finite")

    # Kicks
    plan = kick_plan(kicks, SETTLE_NS * 1e-9)
    name = f"{tag}_kicks"
    spice.run(corner, name, kick_deck(corner, band, vctrl, plan, charge, name))
    runs = {node: spice.read_wrdata(corner.folder / f"{name}_{node[-1]}.txt", ["tankp", "tankn"])
            for node in ("tankp", "tankn")}
    found = sensitivities(runs, plan, charge)

    # Tank figures before the first kick
    free = runs["tankp"]
    settled = (free["time"] > 0.5 * SETTLE_NS * 1e-9) & (free["time"] < plan[0][1])
    window = {key: value[settled] for key, value in free.items()}
    frequency = oscillator.settled_frequency(window, window["time"][0])
    peak = oscillator.amplitude(window, window["time"][0])
    capacitance = 1 / ((2 * np.pi * frequency) ** 2 * COIL_HENRY)
    charge_swing = capacitance * peak

    fits = {node: fourier_fit(*found[node]) for node in found}
    summary = {node: isf_summary(fits[node], charge_swing) for node in fits}

    # Bias points of the last whole cycle before the first kick
    edges = crossings(window["time"], window["tankp"] - window["tankn"], 0.0, "rise")
    if edges.size < 2:
        raise MeasureError("no whole cycle before the first kick")
    period = edges[-1] - edges[-2]
    phases = 2 * np.pi * np.arange(NOISE_PHASES) / NOISE_PHASES
    times = edges[-2] + period * phases / (2 * np.pi)
    held_p = np.interp(times, window["time"], window["tankp"])
    held_n = np.interp(times, window["time"], window["tankn"])
    weight_p = fourier_value(fits["tankp"], phases)
    weight_n = fourier_value(fits["tankn"], phases)

    # Noise at each bias point
    name = f"{tag}_noise"
    points = list(zip(held_p, held_n, weight_p, weight_n))
    spice.run(corner, name, noise_deck(corner, band, vctrl, points, frequency, name))
    white, tables, spectra = [], {"p": [], "n": [], "both": []}, {"p": [], "n": [], "both": []}
    for index in range(NOISE_PHASES):
        _, carrier_psd = spectrum_file(corner.folder / f"{name}_carrier{index}.txt")
        if carrier_psd.size != 1:
            raise MeasureError(f"the carrier noise run at phase {index} has {carrier_psd.size} points")
        white.append(float(carrier_psd[0]))
        for part in tables:
            path = corner.folder / f"{name}_{part}{index}.raw"
            read = _raw_table(path)
            tables[part].append(device_flicker(path, read))
            sweep, entries = device_spectra(path, read)
            spectra[part].append(entries)
    devices = sorted(tables["p"][0])
    for part, rows in tables.items():
        if any(sorted(row) != devices for row in rows):
            raise MeasureError(f"the {part} noise runs do not list the same devices")
    into = {part: BASEBAND[0] * np.array([[row[device] for row in rows] for device in devices])
            for part, rows in tables.items()}
    white = np.array(white)
    flicker = flicker_amplitudes(into["p"], into["n"], into["both"], weight_p, weight_n)

    # Baseband amplitudes, each device at each offset of the sweep
    sources = sorted(device for device in spectra["p"][0] if not any(tag in device for tag in HELD_ONLY))
    for part, rows in spectra.items():
        if any(sorted(d for d in row if not any(tag in d for tag in HELD_ONLY)) != sources for row in rows):
            raise MeasureError(f"the {part} noise sweeps do not list the same devices")
    whole = {part: np.array([[row[device] for row in rows] for device in sources])
             for part, rows in spectra.items()}
    amplitudes = np.array([flicker_amplitudes(whole["p"][:, :, k], whole["n"][:, :, k], whole["both"][:, :, k],
                                              weight_p, weight_n) for k in range(sweep.size)])
    at = int(np.argmin(np.abs(np.log(sweep / 1e6))))
    shares = np.mean(amplitudes[at], axis=1) ** 2
    order = np.argsort(shares)[::-1]
    leading = [(sources[k], float(shares[k] / max(shares.sum(), 1e-300))) for k in order[:5]]

    # Phase noise
    white_phi = phase_noise(offsets, white, np.zeros_like(white))["s_phi"]
    baseband_phi = baseband_noise(offsets, sweep, amplitudes)
    s_phi = white_phi + baseband_phi
    white_one = phase_noise([1e6], white, np.zeros_like(white))["s_phi"][0]
    baseband_one = baseband_noise([1e6], sweep, amplitudes)[0]
    with np.errstate(divide="ignore"):
        levels = {key: 10 * np.log10(np.asarray(value) / 2) for key, value in
                  (("ssb", s_phi), ("white", white_phi), ("baseband", baseband_phi),
                   ("ssb_one", white_one + baseband_one), ("white_one", white_one),
                   ("baseband_one", baseband_one))}
    return {
        "offsets": offsets,
        "ssb_dbc": levels["ssb"],
        "s_phi": s_phi,
        "white_dbc": levels["white"],
        "baseband_dbc": levels["baseband"],
        "frequency": float(frequency),
        "kicks": int(kicks),
        "kick_charge": float(charge),
        "kick_share": float(charge / charge_swing),
        "charge_swing": float(charge_swing),
        "isf": {node: {"phase": found[node][0], "sensitivity": found[node][1]} for node in found},
        "isf_rms": float(np.sqrt(np.mean([rms ** 2 for rms, _ in summary.values()]))),
        "isf_dc": float(np.mean([dc for _, dc in summary.values()])),
        "isf_nodes": {node: {"rms": rms, "dc": dc} for node, (rms, dc) in summary.items()},
        "noise_phases": phases,
        "white_psd": white,
        "flicker_amplitude": flicker,
        "flicker_into_p": into["p"],
        "flicker_into_n": into["n"],
        "weight_p": weight_p,
        "weight_n": weight_n,
        "flicker_devices": devices,
        "baseband_leading": leading,
        "l_1mhz": float(levels["ssb_one"]),
        "white_1mhz": float(levels["white_one"]),
        "baseband_1mhz": float(levels["baseband_one"]),
        "cpu": _cpu() - started,
    }


# ------------------------------------------------------------------------------
# Tail pushing check
# ------------------------------------------------------------------------------

# The flicker weighting is checked against a transient: a steady extra current
# drawn from the tail node (a bench source) must move the frequency as the
# sensitivity and the tail device's share of its noise into each node predict.
TAIL_DEVICE    = "xvco.xtail."
PUSH_CURRENT   = 20e-6
PUSH_WINDOW_NS = (2.0, 8.0)
PUSH_STEP_PS   = 2.5


def predicted_push(into_p, into_n, weight_p, weight_n, current):
    """Frequency shift (Hz) for CURRENT drawn from the tail, the tail current
    taken to divide between the nodes as its own noise does at each phase."""
    root_p, root_n = (np.sqrt(np.asarray(array, dtype=float)) for array in (into_p, into_n))
    weight_p, weight_n = (np.asarray(array, dtype=float) for array in (weight_p, weight_n))
    if not (root_p.shape == root_n.shape == weight_p.shape == weight_n.shape) or root_p.ndim != 1:
        raise MeasureError("tail shares and weights do not match in size")
    total = root_p + root_n
    if not (np.all(np.isfinite(total)) and np.all(total > 0) and np.all(np.isfinite(weight_p + weight_n))):
        raise MeasureError("the tail carries no noise at some phase, or a value is not finite")
    drawn = -(weight_p * root_p + weight_n * root_n) / total
    return float(np.mean(drawn) * current / (2 * np.pi))


def push_deck(corner, band, vctrl, current, name):
    """The oscillator run twice in one process, without and with CURRENT
    drawn from the tail node."""
    present = oscillator.blocks_of(corner.netlist.read_text(errors="replace"))
    body = oscillator.deck(band, vctrl, name=name, blocks=present)
    if ".option method=trap" not in body:
        raise spice.SimulationError("the oscillator deck has changed its control lines")
    body = body[:body.index(".option method=trap")]
    step = PUSH_STEP_PS * 1e-12
    stop = PUSH_WINDOW_NS[1] * 1e-9 + 0.2e-9
    return "\n".join([
        body.rstrip(),
        "",
        "* Extra tail current (bench source)",
        ".param drawn=0",
        "ipush  xvco.tail 0 {drawn}",
        "",
        ".option method=trap klu",
        ".control",
        f"tran {step:.3e} {stop:.6e} 0 {step:.3e}",
        f"wrdata {name}_0.txt v(tankp) v(tankn)",
        f"alterparam drawn={current:.6e}",
        "reset",
        f"tran {step:.3e} {stop:.6e} 0 {step:.3e}",
        f"wrdata {name}_1.txt v(tankp) v(tankn)",
        ".endc",
    ])


def tail_push(corner, band, vctrl, result, current=PUSH_CURRENT, tag="pn"):
    """Measured and predicted frequency shift (Hz) for CURRENT drawn from the
    tail, the prediction from RESULT of oscillator_noise."""
    devices = [k for k, device in enumerate(result["flicker_devices"]) if TAIL_DEVICE in device]
    if len(devices) != 1:
        raise MeasureError(f"{len(devices)} devices match the tail {TAIL_DEVICE}")
    k = devices[0]
    predicted = predicted_push(result["flicker_into_p"][k], result["flicker_into_n"][k],
                               result["weight_p"], result["weight_n"], current)

    name = f"{tag}_push"
    spice.run(corner, name, push_deck(corner, band, vctrl, current, name))
    start, stop = (ns * 1e-9 for ns in PUSH_WINDOW_NS)
    freqs = []
    for index in range(2):
        waves = spice.read_wrdata(corner.folder / f"{name}_{index}.txt", ["tankp", "tankn"])
        window = (waves["time"] >= start) & (waves["time"] <= stop)
        freqs.append(oscillator.settled_frequency({key: value[window] for key, value in waves.items()}, start))
    return freqs[1] - freqs[0], predicted
