# ------------------------------------------------------------------------------
# model.py: behavioural loop model decks and runs
# ------------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import numpy as np

from paprika import spice
from paprika.pfdcp import zero_slope
from paprika.loop import phase_errors
from paprika.measure import MeasureError, crossings

# ------------------------------------------------------------------------------
# Loop plan
# ------------------------------------------------------------------------------

FREF         = 250e6
PERIOD       = 1 / FREF
RATIO        = 32
BANDS        = 8
GRID         = 6
REF_DELAY    = 1.0e-9
REF_EDGE     = 30e-12
REF_R        = 200
RESET_DELAY  = 0.2e-9        # reset overlap of the transistor PFD
GATE_DELAY   = 10e-12

# Step response
STEP_AT      = 1.0e-6
STEP_STOP    = 4.0e-6
STEP_MAX     = 50e-12
EDGE_STEP    = 2e-12

# Logic, read through its status register
CFG_PERIOD   = 2 * PERIOD
RESET_AT     = 40e-9
STARTUP_WAIT = 500 * CFG_PERIOD
STATUS       = 4
STATE_BITS   = (5, 3)
LOSS_BIT     = 1
SEARCH       = 2
FAILED       = 4
OUTPUTS      = ["rdata7", "rdata6", "rdata5", "rdata4", "rdata3", "rdata2", "rdata1", "rdata0",
                "en_d", "rstb_d", "hold_d", "band2_d", "band1_d", "band0_d", "lock_d"]

# Cold start and runaway
COLD_SPAN    = 30e-6
PLOT_STEP    = 5e-9          # vctrl and frequency written for the datasheet's plot
RELOCK_SPAN  = 30e-6
PUSH_MARGIN  = 0.05

MODELS       = spice.ROOT / "model"
SOURCES      = ("bandvco", "pump", "rcfilter", "edgeguard")
WRAPPER      = MODELS / "paprika_logic_cosim.sv"
RTL          = spice.ROOT / "rtl"

KEYS         = ("vdd", "vmid", "bands", "band", "lock", "icp_up", "icp_dn", "charge", "r", "c1", "c2",
                "miller_low", "miller_high", "startup")
STEP_KEYS    = ("vdd", "band", "lock", "icp_up", "icp_dn", "charge", "r", "c1", "c2")
LOCK_KEYS    = ("v0", "f0", "k1", "k2", "k3")


def plan_params(vdd=1.2):
    """The loop plan's values in the form of the block measurements."""
    volts = [0.35, 0.575, 0.80]
    bands = {band: {"v": list(volts), "f": [7.45e9 + 130e6 * band + 670e6 * (v - 0.35) for v in volts]}
             for band in range(BANDS)}
    at_vmid = bands[3]["f"][1]
    return {
        "vdd": vdd, "vmid": 0.575, "bands": bands, "band": 3,
        "lock": {"v0": 0.575 + (8.0e9 - at_vmid) / 670e6, "f0": 8.0e9, "k1": 670e6,
                 "k2": 0.0, "k3": 0.0, "residual": 0.0},
        "icp_up": 50e-6, "icp_dn": 50e-6, "charge": {"q0": 0.0, "icp": 50e-6, "qx": 0.0, "sx": 40e-12},
        "r": 8.1e3, "c1": 60e-12, "c2": 4.3e-12,
        "miller_low": 6.5e9, "miller_high": 9.0e9, "startup": 100e-9,
    }


def checked(params, keys=KEYS):
    """PARAMS, with every one of KEYS there, finite and of the right sign."""
    missing = [key for key in keys if key not in params]
    if "lock" in keys:
        missing += [f"lock.{key}" for key in LOCK_KEYS if key not in params.get("lock", {})]
    if missing:
        raise MeasureError(f"model parameters missing: {', '.join(missing)}")
    for key in set(keys) & {"vdd", "vmid", "icp_up", "icp_dn", "r", "c1", "c2", "miller_low", "miller_high"}:
        value = float(params[key])
        if not np.isfinite(value) or value <= 0:
            raise MeasureError(f"model parameter {key} is {value}")
    if "charge" in keys:
        zero_slope(params["charge"])
    if "startup" in keys and not (np.isfinite(float(params["startup"])) and float(params["startup"]) >= 0):
        raise MeasureError(f"model parameter startup is {params['startup']}")
    if int(params["band"]) not in range(BANDS):
        raise MeasureError(f"band {params['band']} is not 0 to {BANDS - 1}")
    for key in LOCK_KEYS:
        if not np.isfinite(float(params["lock"][key])):
            raise MeasureError(f"lock fit {key} is {params['lock'][key]}")
    if "bands" in keys:
        curves(params)
    return params


def near_lock(params):
    """PARAMS for a run that stays about the lock point, which the loop bench measures
    alone. Missing band curves take the fit's tangent, the divider is left unbounded,
    and vmid, which only hold uses, is taken at the lock point."""
    checked(params, STEP_KEYS)
    lock = params["lock"]
    volts = [float(lock["v0"]) - 0.2, float(lock["v0"]) + 0.2]
    tangent = {"v": volts, "f": [float(lock["f0"]) + float(lock["k1"]) * (v - float(lock["v0"])) for v in volts]}
    filled = {"bands": {band: tangent for band in range(BANDS)}, "vmid": float(lock["v0"]),
              "miller_low": 1e9, "miller_high": 1e12, "startup": 0.0}
    filled.update(params)
    return checked(filled)


# ------------------------------------------------------------------------------
# Oscillator parameters
# ------------------------------------------------------------------------------

def curves(params):
    """Every band's curve on one grid of GRID control voltages, the span all bands cover."""
    bands = {int(key): value for key, value in params["bands"].items()}
    if sorted(bands) != list(range(BANDS)):
        raise MeasureError(f"bands {sorted(bands)} given, 0 to {BANDS - 1} needed")
    low, high = -np.inf, np.inf
    for band, curve in bands.items():
        volts = np.asarray(curve["v"], dtype=float)
        freqs = np.asarray(curve["f"], dtype=float)
        if volts.shape != freqs.shape or volts.size < 2 or not np.all(np.isfinite(freqs)):
            raise MeasureError(f"band {band} curve is garbled")
        if np.any(np.diff(volts) <= 0):
            raise MeasureError(f"band {band} control voltages do not increase")
        low, high = max(low, volts[0]), min(high, volts[-1])
    if high <= low:
        raise MeasureError("band curves share no control voltage")

    # The measured voltages where they fit, so that no corner of a curve is cut
    grid = np.unique([volts for curve in bands.values() for volts in curve["v"] if low <= volts <= high])
    if grid.size > GRID:
        grid = np.linspace(low, high, GRID)
    while grid.size < GRID:
        widest = np.argmax(np.diff(grid))
        grid = np.insert(grid, widest + 1, 0.5 * (grid[widest] + grid[widest + 1]))
    table = np.array([np.interp(grid, bands[band]["v"], bands[band]["f"]) for band in range(BANDS)])
    return grid, table


def oscillator_model(params, name="vco", phase=0.75, startup=None, edgestep=0.0):
    """The .model line of bandvco for PARAMS."""
    grid, table = curves(params)
    lock = params["lock"]
    startup = params["startup"] if startup is None else startup
    fields = [f"vg{k}={volts:.6e}" for k, volts in enumerate(grid)]
    fields += [f"f{band}_{k}={table[band, k]:.9e}" for band in range(BANDS) for k in range(GRID)]
    fields += [f"lockband={int(params['band'])}"]
    fields += [f"{key}={float(lock[key]):.9e}" for key in LOCK_KEYS]
    # The free-running chain is taken at the divider's lowest input, far below the target count
    fields += [f"high={float(params['miller_high']):.6e}", f"free={float(params['miller_low']):.6e}",
               f"ratio={RATIO}", f"phase={phase:.6f}", f"startup={startup:.6e}",
               f"vhigh={float(params['vdd']):.6g}", f"edgestep={edgestep:.3e}"]
    lines, line = [], f".model {name} bandvco"
    for field in fields:
        if len(line) + len(field) > 100:
            lines.append(line)
            line = "+"
        line += " " + field
    return "\n".join(lines + [line])


def pump_model(params, name="cp"):
    """The .model line of pump for PARAMS. Its currents are the charge fit's
    current, split in the ratio of the static up and down currents, so that the
    model's charge follows the fitted curve and its slope at zero skew."""
    charge = params["charge"]
    share = float(charge["icp"]) / (0.5 * (float(params["icp_up"]) + float(params["icp_dn"])))
    return (f".model {name} pump icp_up={share * float(params['icp_up']):.6e} "
            f"icp_dn={share * float(params['icp_dn']):.6e}\n"
            f"+ qx={float(charge['qx']):.6e} sx={float(charge['sx']):.6e} vhigh={float(params['vdd']):.4f}")


# ------------------------------------------------------------------------------
# Deck parts
# ------------------------------------------------------------------------------

def loop_core(params):
    """Bridges, PFD, pump, filter and oscillator between the nodes ref_clk and fb."""
    vdd = float(params["vdd"])
    return f"""
* Bridges
.model tologic adc_bridge in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1e-12 fall_delay=1e-12
.model toanalog dac_bridge out_low=0 out_high={vdd:.4f} t_rise=20p t_fall=20p
.model flop d_dff clk_delay={GATE_DELAY:.3e} set_delay={GATE_DELAY:.3e} reset_delay={GATE_DELAY:.3e}
+ rise_delay={GATE_DELAY:.3e} fall_delay={GATE_DELAY:.3e} ic=0
.model resetgate d_and rise_delay={RESET_DELAY - 2 * GATE_DELAY:.3e} fall_delay={GATE_DELAY:.3e}
.model tiehigh d_pullup
.model tielow d_pulldown
ahigh one tiehigh
alow  zero tielow
aclocks [ref_clk fb] [ref_d fb_d] tologic

* Phase-frequency detector
aup    one ref_d zero reset up_d upb_d flop
adn    one fb_d  zero reset dn_d dnb_d flop
areset [up_d dn_d] reset resetgate
apump  [up_d dn_d] [up dn] toanalog

* Pump, filter and oscillator
{pump_model(params)}
.model lf rcfilter r={float(params['r']):.6e} c1={float(params['c1']):.6e} c2={float(params['c2']):.6e}
vmid  vmid 0 {float(params['vmid']):.6f}
ncp   up dn hold vmid vctrl 0 cp
nlf   vctrl nz 0 lf
nvco  vctrl band0 band1 band2 en rstb push fb count tune 0 vco
cw_fb fb 0 6f
"""


def reference_pulse(vdd, delay=REF_DELAY):
    """250 MHz reference with 30 ps edges behind REF_R."""
    high = PERIOD / 2 - REF_EDGE
    return (f"vref refsrc 0 pulse(0 {vdd:.4f} {delay:.6e} {REF_EDGE:.3e} {REF_EDGE:.3e} "
            f"{high:.6e} {PERIOD:.6e})\n"
            f"rref refsrc ref_clk {REF_R}\ncref ref_clk 0 10f")


def reference_step(vdd, step, at, stop, delay=REF_DELAY):
    """The reference as a PWL whose edges move by STEP from the first edge at or after AT."""
    points = []
    for k in range(int(np.ceil((stop - delay) / PERIOD)) + 1):
        start = delay + k * PERIOD
        start += step if start >= at else 0.0
        fall = start + PERIOD / 2
        points += [(start, 0.0), (start + REF_EDGE, vdd), (fall, vdd), (fall + REF_EDGE, 0.0)]
    text = " ".join(f"{t:.6e} {v:.4f}" for t, v in points)
    return f"vref refsrc 0 pwl(0 0 {text})\nrref refsrc ref_clk {REF_R}\ncref ref_clk 0 10f"


def control(osdi_paths, body):
    loads = "\n".join(f"pre_osdi {path}" for path in osdi_paths)
    return f".option method=trap\n\n.control\n{loads}\n{body.strip()}\n.endc"


# ------------------------------------------------------------------------------
# Builds
# ------------------------------------------------------------------------------

def compile_models(folder, names=SOURCES):
    """OSDI of the Verilog-A sources NAMES, built into FOLDER for this run, so
    that no OSDI older than its source is loaded."""
    folder = Path(folder)
    paths = []
    for name in names:
        out = folder / f"{name}.osdi"
        try:
            done = subprocess.run(["openvaf", str(MODELS / f"{name}.va"), "-o", str(out)],
                                  capture_output=True, text=True, timeout=120)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise spice.SimulationError(f"openvaf did not run: {error}") from error
        if done.returncode != 0 or not out.is_file():
            raise spice.SimulationError(f"openvaf failed on {name}.va: {done.stderr.strip()[-400:]}")
        paths.append(out)
    return paths


def model_warnings(log):
    """LOG, once it holds no model parameter that ngspice ignored. ngspice only
    warns of a parameter that the compiled model does not know, which would
    leave the model at its default."""
    found = re.findall(r"unrecognized parameter \((\S+)\)", log, re.I)
    if found:
        raise spice.SimulationError(f"model parameters not known to the compiled models: {', '.join(found)}")
    return log


def strictly_increasing(wave):
    """WAVE without the repeated time points that an event backup leaves, keeping the last."""
    time = wave["time"]
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards in the waveform")
    keep = np.append(np.diff(time) > 0, True)
    return {key: value[keep] for key, value in wave.items()}


# ------------------------------------------------------------------------------
# Step response
# ------------------------------------------------------------------------------

def step_deck(params, osdi_paths, step=200e-12):
    """The loop in lock in its band, hold low, with the reference moved by STEP at STEP_AT."""
    vdd = float(params["vdd"])
    lock = params["lock"]
    band = int(params["band"])

    # First feedback edge on the first reference edge; the oscillator is already awake
    first = REF_DELAY + REF_EDGE / 2
    phase = 1 - first * float(lock["f0"]) / RATIO
    pins = "\n".join(f"vband{bit} band{bit} 0 {vdd * ((band >> bit) & 1):.4f}" for bit in range(3))
    return f"""model step response

{oscillator_model(params, phase=phase % 1.0, startup=-10e-9, edgestep=EDGE_STEP)}
.model guard edgeguard low={0.1 * vdd:.4f} high={0.9 * vdd:.4f} tstep={EDGE_STEP:.3e}
nguard ref_clk 0 guard

* Supply pins, band and hold
ven   en   0 {vdd:.4f}
vrstb rstb 0 {vdd:.4f}
vhold hold 0 0
vpush push 0 0
{pins}
{reference_step(vdd, step, STEP_AT, STEP_STOP)}
{loop_core(params)}
.ic v(vctrl)={float(lock['v0']):.6f} v(nz)={float(lock['v0']):.6f}

{control(osdi_paths, f'''
tran 10p {STEP_STOP:.6e} 0 {STEP_MAX:.3e}
wrdata step.txt v(ref_clk) v(fb)
''')}
.end
"""


def step_response(corner, params, step=200e-12):
    """Phase error (feedback edge less reference edge, s) at every reference edge,
    with the model locked at the lock fit in its band, hold low and the band held.
    Every reference edge from STEP_AT on comes STEP later. Returns (times, errors).
    Needs vdd, band, lock, icp_up, icp_dn, charge, r, c1 and c2 alone."""
    params = near_lock(params)
    folder = Path(corner.folder)
    osdi_paths = compile_models(folder)
    model_warnings(spice.batch(folder, "model_step", step_deck(params, osdi_paths, step), minutes=5))
    wave = strictly_increasing(spice.read_wrdata(folder / "step.txt", ["ref", "fb"]))
    level = float(params["vdd"]) / 2
    ref = crossings(wave["time"], wave["ref"], level, "rise")
    fb = crossings(wave["time"], wave["fb"], level, "rise")
    return phase_errors(ref, fb, PERIOD)


# ------------------------------------------------------------------------------
# Logic through d_cosim
# ------------------------------------------------------------------------------

def compile_logic(folder):
    """The logic and its wrapper, compiled by iverilog into FOLDER for this run."""
    sources = sorted(RTL.glob("*.sv"))
    if not any(path.name == "paprika_logic.sv" for path in sources):
        raise spice.SimulationError(f"{RTL}/paprika_logic.sv is missing")
    out = Path(folder) / "logic.vvp"
    try:
        done = subprocess.run(["iverilog", "-g2012", "-s", WRAPPER.stem, "-o", str(out), str(WRAPPER),
                               *map(str, sources)], capture_output=True, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise spice.SimulationError(f"iverilog did not run: {error}") from error
    if done.returncode != 0 or not out.is_file():
        raise spice.SimulationError(f"iverilog failed: {done.stderr.strip()[-400:]}")
    return out


def logic_lines(params):
    """The logic between the clocks and the oscillator's pins, reading its status register."""
    vdd = float(params["vdd"])
    address = " ".join("one" if (STATUS >> bit) & 1 else "zero" for bit in (3, 2, 1, 0))
    return f"""
* Logic clock, reset and register port
acfg   cfgb_d ref_d zero zero cfg_d cfgb_d flop
vrst   rst 0 pwl(0 0 {RESET_AT:.3e} 0 {RESET_AT + 0.1e-9:.3e} {vdd:.4f})
arst   [rst count] [rst_d count_d] tologic
.model logic d_cosim simulation="ivlng" sim_args=["logic.vvp"] delay=10p
alogic [cfg_d rst_d count_d {address} zero zero zero zero zero zero zero zero zero]
+ [{' '.join(OUTPUTS)}] logic
aout   [en_d rstb_d hold_d band0_d band1_d band2_d lock_d] [en rstb hold band0 band1 band2 lock] toanalog
"""


# ------------------------------------------------------------------------------
# Event records
# ------------------------------------------------------------------------------

def read_vcd(path):
    """Scalar signals of a VCD file as {name: (times, values)}, unknown values as -1."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"{path} is missing")
    scale = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6}
    names, events, unit, now = {}, {}, None, 0.0
    tokens = path.read_text(errors="replace").split()
    k = 0
    while k < len(tokens):
        token = tokens[k]
        if token == "$timescale":
            text = "".join(tokens[k + 1:tokens.index("$end", k)])
            number = text.rstrip("fpnus")
            if text[len(number):] not in scale or not number.isdigit():
                raise MeasureError(f"{path}: timescale {text} is not understood")
            unit = int(number) * scale[text[len(number):]]
            k = tokens.index("$end", k)
        elif token == "$var":
            end = tokens.index("$end", k)
            if end - k < 5 or tokens[k + 2] != "1":
                raise MeasureError(f"{path}: only scalar signals are read")
            names[tokens[k + 3]] = tokens[k + 4]
            events[tokens[k + 4]] = []
            k = end
        elif token.startswith("#"):
            if unit is None:
                raise MeasureError(f"{path}: no timescale before the first time")
            now = int(token[1:]) * unit
        elif token[0] in "01xzXZ" and token[1:] in names:
            events[names[token[1:]]].append((now, int(token[0]) if token[0] in "01" else -1))
        elif token in ("$date", "$version", "$comment", "$scope", "$upscope"):
            k = tokens.index("$end", k)
        elif token.startswith("$"):
            pass
        else:
            raise MeasureError(f"{path}: unparsed token {token}")
        k += 1
    if not names:
        raise MeasureError(f"{path} holds no signal")
    return {name: (np.array([t for t, _ in rows]), np.array([v for _, v in rows], dtype=int))
            for name, rows in events.items()}


def word(signals, bits):
    """The word made of BITS (most significant first) at every change, as (times, values)."""
    times = np.unique(np.concatenate([signals[name][0] for name in bits]))
    values = np.zeros(times.size, dtype=int)
    for name in bits:
        edges, levels = signals[name]
        index = np.searchsorted(edges, times, side="right") - 1
        level = np.where(index >= 0, levels[np.clip(index, 0, None)], -1)
        values = np.where((values < 0) | (level < 0), -1, 2 * values + level)
    changed = np.append(True, np.diff(values) != 0)
    return times[changed], values[changed]


def sequence(signals):
    """States of the status register and bands of the band pins, each as (times, values)."""
    high, low = STATE_BITS
    state = word(signals, [f"rdata{bit}" for bit in range(high, low - 1, -1)])
    band = word(signals, ["band2_d", "band1_d", "band0_d"])
    return state, band


def first_time(times, values, value, after=0.0):
    """The first time at or after AFTER that the signal takes VALUE, or None."""
    index = np.nonzero((values == value) & (times >= after))[0]
    return float(times[index[0]]) if index.size else None


# ------------------------------------------------------------------------------
# Cold start and runaway
# ------------------------------------------------------------------------------

def one_shot_push(params, push):
    """A frequency push of PUSH Hz from the first lock until lock is lost, and the relock flag."""
    vdd = float(params["vdd"])
    return f"""
* Push from the first lock to its loss
.model inverter d_inverter rise_delay={GATE_DELAY:.3e} fall_delay={GATE_DELAY:.3e}
.model andgate d_and rise_delay={GATE_DELAY:.3e} fall_delay={GATE_DELAY:.3e}
alockb  lock_d lockb_d inverter
aarmed  one lock_d zero zero armed_d armedb_d flop
afired  armed_d lockb_d zero zero fired_d firedb_d flop
apushon [armed_d firedb_d] push_d andgate
arelock [fired_d lock_d] relock_d andgate
aflags  [push_d relock_d] [push relock] toanalog
.param kpush={push / vdd:.6e}
"""


def logic_deck(params, osdi_paths, title, stop, name, push=None):
    """The loop with the logic acting from reset, run until lock is asserted, or
    with PUSH until lock is asserted again after the push."""
    vdd = float(params["vdd"])
    model = oscillator_model(params)
    if push is None:
        stimulus, until = "vpush push 0 0", "lock"
    else:
        stimulus, until = one_shot_push(params, push), "relock"
        model += " kpush={kpush}"
    return f"""{title}

{model}

* Reference, push and logic
{stimulus}
{reference_pulse(vdd)}
{loop_core(params)}
{logic_lines(params)}
.ic v(vctrl)={float(params['vmid']):.6f} v(nz)={float(params['vmid']):.6f}

{control(osdi_paths, f'''
stop when v({until}) > {vdd / 2:.4f}
tran 20p {stop:.6e} 0 200p
let vctrl_end = v(vctrl)[length(time) - 1]
print vctrl_end
meas tran vctrl_top max v(vctrl)
meas tran tune_top max v(tune)
print vctrl_top
print tune_top
eprvcd {' '.join(OUTPUTS)} > {name}.vcd
let end_time = time[length(time) - 1]
set end_text = "$&end_time"
setplot new
compose coarse start=0 stop=$end_text step={PLOT_STEP:.3e}
setscale coarse
let vctrl = interpolate(tran1.v(vctrl))
let tune = interpolate(tran1.v(tune))
wrdata {name}.txt vctrl tune
''')}
.end
"""


def cold_start(corner, params):
    """Reset, start-up, band search and lock with the logic acting. lock_time runs
    from the start of the band search to lock asserted, both read from the logic."""
    checked(params)
    folder = Path(corner.folder)
    osdi_paths = compile_models(folder)
    compile_logic(folder)
    stop = RESET_AT + STARTUP_WAIT + COLD_SPAN + 1e-6
    deck = logic_deck(params, osdi_paths, "model cold start", stop, "cold")
    log = model_warnings(spice.batch(folder, "model_cold", deck, minutes=10))
    signals = read_vcd(folder / "cold.vcd")
    state, band = sequence(signals)
    return judged(state, band, signals, spice.values(log, ["vctrl_end"])["vctrl_end"])


def runaway(corner, params):
    """Cold start to lock, then the oscillator pushed above the Miller divider's range
    (miller_high) until the logic clears lock. The chain then reads slow and the pump
    drives vctrl to the rail. Reports the loss, and the search's relock after it."""
    checked(params)
    folder = Path(corner.folder)
    osdi_paths = compile_models(folder)
    compile_logic(folder)
    push = (1 + PUSH_MARGIN) * float(params["miller_high"]) - float(params["lock"]["f0"])
    stop = RESET_AT + STARTUP_WAIT + COLD_SPAN + RELOCK_SPAN
    deck = logic_deck(params, osdi_paths, "model runaway", stop, "runaway", push)
    log = model_warnings(spice.batch(folder, "model_runaway", deck, minutes=10))
    signals = read_vcd(folder / "runaway.vcd")
    figures = spice.values(log, ["vctrl_end", "vctrl_top", "tune_top"])
    result = recovery(signals, figures["vctrl_end"])
    result.update(push=push, vctrl_top=figures["vctrl_top"], frequency_top=1e9 * figures["tune_top"])
    return result


def recovery(signals, vctrl_end):
    """The first lock, then the loss of lock (lock cleared and the loss flag set)
    and the relock after it, from one run's event records."""
    state, band = sequence(signals)
    first = judged(state, band, signals, vctrl_end)
    result = {"first_lock": first, "lost": False, "relocked": False}
    if not first["locked"]:
        return result
    locked_at = first["search_start"] + first["lock_time"]
    lost_at = first_time(*signals["lock_d"], 0, locked_at)
    flagged = first_time(*signals[f"rdata{LOSS_BIT}"], 1, locked_at)
    result["lost"] = lost_at is not None and flagged is not None
    if not result["lost"]:
        return result
    again = judged(state, band, signals, vctrl_end, after=lost_at)
    result.update(relocked=again["locked"], relock_time=again["lock_time"], lost_at=lost_at,
                  band=again["band"], cal_fail=again["cal_fail"], states=again["states"],
                  bands=again["bands"])
    return result


def judged(state, band, signals, vctrl_end, after=0.0):
    """Lock time, band and flags of one run from its event records, from AFTER on."""
    # The status read is registered, one cfg_clk cycle behind the state
    start = first_time(*state, SEARCH, after)
    lock_times, lock_levels = signals["lock_d"]
    locked_at = None if start is None else first_time(lock_times, lock_levels, 1, start)
    later = state[0] >= after
    result = {
        "search_start": None if start is None else start - CFG_PERIOD,
        "locked": locked_at is not None,
        "lock_time": np.nan,
        "band": int(band[1][-1]),
        "cal_fail": bool(np.any(state[1][later] == FAILED)),
        "vctrl": vctrl_end,
        "states": list(zip(state[0][later].tolist(), state[1][later].tolist())),
        "bands": list(zip(band[0][band[0] >= after].tolist(), band[1][band[0] >= after].tolist())),
    }
    if locked_at is not None:
        result["lock_time"] = locked_at - result["search_start"]
    return result
