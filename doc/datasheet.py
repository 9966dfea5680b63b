#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet.py: datasheet and plots from the last signoff run
# ------------------------------------------------------------------------------

import argparse
import csv
import json
import sys
import tomllib
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt                                   # noqa: E402
import numpy as np                                                # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from paprika import model, oscillator, spice                      # noqa: E402
from paprika.loopeq import ripple_spur                            # noqa: E402

CORNERS   = ("tt", "ss", "ff")
CONFIGS   = ("paprika", "miller")
VCO_AT    = [0.35, 0.375, 0.575, 0.775, 0.80]
SETTLE    = 1.5e-9
TOP_SETTLE = 80e-9
SOURCES   = ("oscillator", "pump", "filter", "dividers", "reference", "outbuf")
SEARCH_GHZ = (7.5, 8.5)
SEARCH_PAD = (0.5e-6, 0.1e-6)
RIPPLE_V   = 1e-3
RIPPLE_AT  = (1e6, 10e6)

# Where a row's figure comes from, by bench
MADE_BY = {
    "vco":      "vco bench, schematic",
    "divider":  "divider bench, schematic",
    "chain":    "chain bench, schematic",
    "pfdcp":    "pfdcp bench, schematic",
    "startup":  "start-up bench, schematic",
    "drift":    "drift bench, schematic",
    "pushing":  "pushing bench, schematic",
    "model":    "model fitted to schematic benches",
    "loopgain": "loop equations fitted to schematic benches",
    "loop":     "loop bench, schematic and fitted model",
    "logic":    "logic bench, Icarus",
    "flow":     "stock OpenROAD flow",
}

# The same where the configuration names the Miller divider's layout: the
# benches of its dynamics simulate the extracted cell, and those that use it
# as a load on the tank its schematic with the extracted wire
MADE_BY_DRAWN = {
    "vco":      "vco bench, schematic, divider's extracted wire",
    "divider":  "divider bench, extracted divider",
    "chain":    "chain bench, schematic, divider's extracted wire",
    "pfdcp":    "pfdcp bench, schematic",
    "startup":  "start-up bench, extracted divider",
    "drift":    "drift bench, schematic, divider's extracted wire",
    "pushing":  "pushing bench, schematic, divider's extracted wire",
    "model":    "model fitted to block benches, extracted divider",
    "loopgain": "loop equations fitted to block benches",
    "loop":     "loop bench, extracted divider and fitted model",
}


class DatasheetError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Reading a run
# ------------------------------------------------------------------------------

def read_rows(path, included=True):
    """Rows of a configuration, after those of the file it includes unless INCLUDED is false."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    config = tomllib.loads(path.read_text())
    rows = []
    if "include" in config and included:
        rows += read_rows(ROOT / config["include"])
    for row in config.get("spec", []):
        if "name" not in row or "figure" not in row:
            raise DatasheetError(f"{path}: a row has no name or figure")
        rows.append(row)
    return rows


def read_values(path):
    """{row: {where: (value, unit, netlist)}} from a spec check's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    table = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} has no row, where, value, unit and netlist columns")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError) as error:
                raise DatasheetError(f"{path}: {line['row']} at {line['where']} reads {line['value']!r}") from error
            table.setdefault(line["row"], {})[line["where"]] = (value, line["unit"], line["netlist"])
    if not table:
        raise DatasheetError(f"{path} holds no values")
    return table


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    report = json.loads(path.read_text())
    for key in ("verdict", "checks"):
        if key not in report:
            raise DatasheetError(f"{path} has no {key}")
    return report


def bench_figures(folder):
    """The 'name = value' lines of a bench's command log."""
    log = Path(folder) / "command.log"
    if not log.is_file():
        raise DatasheetError(f"{log} is missing")
    return spice.values(log.read_text(errors="replace"))


def read_pending(path):
    rows = []
    for line in Path(path).read_text().splitlines():
        if line.strip():
            key, _, reason = line.partition(" ")
            rows.append((key, reason.strip()))
    return rows


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def rst_table(header, rows):
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return "\n".join([rule, line(cells[0]), rule, *(line(row) for row in cells[1:]), rule])


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts)


def number(value):
    if value == int(value):
        return f"{value:g}"
    if abs(value) >= 100:
        return f"{value:.1f}"
    if abs(value) >= 10:
        return f"{value:.2f}"
    return f"{value:.4g}"


def drawn_divider(path):
    """True when the configuration at PATH names a layout for the cell miller."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path} is garbled: {error}") from error
    return any(cell.get("name") == "miller" and cell.get("layout") for cell in config.get("cell", []))


def source_of(row, netlist, drawn=False):
    bench = row["figure"].split(".")[0]
    made = (MADE_BY_DRAWN if drawn else {}).get(bench) or MADE_BY.get(bench, f"{bench} bench")
    if netlist == "layout":
        made = f"{bench} bench, extracted layout"
    if "estimate" in row.get("about", ""):
        made += ", estimate"
    return made


def corner_text(row, corner, hits):
    """A row's figure at one corner: the plain value, or the worst of its samples
    or of its conditions, which are named."""
    if not hits:
        return ""
    plain = [value for where, value in hits if where == corner]
    if plain:
        return number(plain[0][0])
    figures = [value[0] for _, value in hits]
    worst = max(figures) if "max" in row else min(figures)
    if all("sample" in where for where, _ in hits):
        return f"{number(worst)} (worst of {len(hits)} samples)"
    conditions = ", ".join(sorted({where.split(None, 1)[1] for where, _ in hits}))
    return f"{number(worst)} ({conditions})"


def characteristics(rows, values, pending, config, drawn=False):
    """One line per row: limit, the figure at each corner, source and state."""
    open_keys = {key for key, _ in pending}
    lines = []
    for row in rows:
        name = row["name"]
        found = values.get(name, {})
        figures = []
        netlist = ""
        for corner in CORNERS:
            hits = [(where, value) for where, value in found.items() if where.split()[0] == corner]
            figures.append(corner_text(row, corner, hits))
            if hits:
                netlist = hits[0][1][2]
        figures_all = [value[0] for value in found.values()]
        held = all(row.get("min", -np.inf) <= value <= row.get("max", np.inf) for value in figures_all)
        if not found:
            state = "pending" if f"{config}:spec:{name}" in open_keys else "not run"
        elif row.get("stretch"):
            state = "stretch, met" if held else "stretch, missed"
        elif held:
            state = "met"
        else:
            state = "pending" if f"{config}:spec:{name}" in open_keys else "missed"
        lines.append([name, limit_text(row), *figures, row.get("unit", ""), source_of(row, netlist, drawn), state])
    return lines


def row_table(rows, values, pending, config, drawn=False):
    return rst_table(["Row", "Limit", "tt", "ss", "ff", "Unit", "Source", "State"],
                     characteristics(rows, values, pending, config, drawn))


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

def tuning_plot(run, out):
    figure, axes = plt.subplots(1, 3, figsize=(9, 3.2), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        folder = run / "vco" / corner
        for band in range(8):
            freqs = []
            for index in range(len(VCO_AT)):
                waves = spice.read_wrdata(folder / f"vco_b{band}_{index}.txt", oscillator.PROBES)
                freqs.append(oscillator.settled_frequency(waves, SETTLE) / 1e9)
            axis.plot(VCO_AT, freqs, marker=".", label=f"band {band}")
        top = spice.read_wrdata(folder / "vco_top.txt", oscillator.PROBES)
        axis.plot([VCO_AT[-1]], [oscillator.settled_frequency(top, TOP_SETTLE) / 1e9], "kx",
                  label="band 7, settled")
        axis.axhspan(7.8, 8.2, color="0.9")
        axis.set_title(f"{corner}, schematic")
        axis.set_xlabel("vctrl (V)")
    axes[0].set_ylabel("frequency (GHz)")
    axes[-1].legend(fontsize=6, loc="lower right")
    figure.tight_layout()
    figure.savefig(out, dpi=72)
    plt.close(figure)


def search_window(signals, pad=SEARCH_PAD):
    """Start and end (s) of the first band search up to its lock, from the run's
    event record, widened by PAD before and after."""
    try:
        state, bands = model.sequence(signals)
        lock_times, lock_levels = signals["lock_d"]
    except KeyError as error:
        raise DatasheetError(f"the event record has no {error}") from error
    start = model.first_time(*state, model.SEARCH)
    if start is None:
        raise DatasheetError("the band search never starts")
    start -= model.CFG_PERIOD
    locked = model.first_time(lock_times, lock_levels, 1, start)
    if locked is None:
        raise DatasheetError("lock is not asserted after the band search starts")
    return start - pad[0], locked + pad[1]


def band_trials(signals, window):
    """(time, band) of every band put on the pins within WINDOW, and the band held as it opens."""
    _, (times, bands) = model.sequence(signals)
    inside = (times > window[0]) & (times < window[1])
    before = np.nonzero(times <= window[0])[0]
    trials = [(window[0], int(bands[before[-1]]))] if before.size else []
    return trials + [(float(at), int(band)) for at, band in zip(times[inside], bands[inside])]


def lock_plot(run, out, corner="tt"):
    folder = run / "model" / corner
    waves = spice.read_wrdata(folder / "runaway.txt", ["vctrl", "tune"])
    signals = model.read_vcd(folder / "runaway.vcd")
    lock_times, lock_levels = signals["lock_d"]
    rises = [at * 1e6 for at, level in zip(lock_times, lock_levels) if level == 1]
    time = waves["time"] * 1e6
    figure = plt.figure(figsize=(6, 6.5))
    top = figure.add_subplot(3, 1, 1)
    middle = figure.add_subplot(3, 1, 2, sharex=top)
    bottom = figure.add_subplot(3, 1, 3)

    # Whole run
    top.plot(time, waves["tune"], linewidth=0.8)
    top.axhline(8.0, color="0.6", linewidth=0.5)
    top.set_ylabel("oscillator (GHz)")
    top.tick_params(labelbottom=False)
    middle.plot(time, waves["vctrl"], linewidth=0.8)
    middle.set_ylabel("vctrl (V)")
    middle.set_xlabel("time (µs)")
    for axis in (top, middle):
        for at in rises:
            axis.axvline(at, color="tab:green", linewidth=0.6)
    top.set_title(f"model cold start and runaway at {corner}, lock asserted in green", fontsize=9)

    # Band search and first lock
    window = search_window(signals)
    shown = (waves["time"] >= window[0]) & (waves["time"] <= window[1])
    bottom.plot(time[shown], waves["tune"][shown], linewidth=0.8)
    bottom.axhline(8.0, color="0.6", linewidth=0.5)
    bottom.set_ylim(*SEARCH_GHZ)
    bottom.set_xlim(window[0] * 1e6, window[1] * 1e6)
    for at in rises:
        bottom.axvline(at, color="tab:green", linewidth=0.6)
    for at, band in band_trials(signals, window):
        bottom.annotate(f"band {band}", (at * 1e6, SEARCH_GHZ[1]), xytext=(2, -10),
                        textcoords="offset points", fontsize=7)
    bottom.set_ylabel("oscillator (GHz)")
    bottom.set_xlabel("time (µs)")
    bottom.set_title("band search to the first lock", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=72)
    plt.close(figure)


def noise_plot(run, out, corner="tt"):
    record = json.loads((run / "model" / corner / "budget.json").read_text())
    offsets = np.asarray(record["offsets"])
    figure, axis = plt.subplots(figsize=(6, 4))
    for name in SOURCES:
        axis.semilogx(offsets, record["ssb_dbc"][name], linewidth=0.9, label=name)
    axis.semilogx(offsets, record["total_dbc"], color="black", linewidth=1.4, label="total")
    axis.semilogx(offsets, record["free_oscillator_dbc"], color="0.6", linestyle="--", linewidth=0.8,
                  label="oscillator, free running")
    axis.set_ylim(-170, -60)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) at 8 GHz (dBc/Hz)")
    axis.set_title(f"phase noise by source at {corner}, estimate, {record['total_jitter_fs']:.0f} fs rms", fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out, dpi=72)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Datasheet
# ------------------------------------------------------------------------------

PORTS = [
    ("avdd, dvdd, vss", "supply", "1.2 V ±5%, analog and logic"),
    ("ref_clk", "input", "250 MHz CMOS reference"),
    ("rst_n", "input", "asynchronous reset, released synchronously"),
    ("cfg_clk", "output", "125 MHz logic clock, for the register port"),
    ("reg_addr[3:0], reg_wdata[7:0], reg_we", "input", "register writes on cfg_clk"),
    ("reg_rdata[7:0]", "output", "register reads"),
    ("lock", "output", "lock indicator"),
    ("clk_out_p, clk_out_n", "output", "8 GHz CML clock"),
]

REGISTERS = [
    ("0x0", "control", "0", "enable", "1", "read, write"),
    ("", "", "1", "auto_relock", "1", "read, write"),
    ("", "", "2", "manual band", "0", "read, write"),
    ("0x1", "band", "2:0", "band used while manual band is set", "4", "read, write"),
    ("0x3", "lock tolerance", "3:0", "lock within ±N counts", "1", "read, write"),
    ("0x4", "status", "0", "lock", "0", "read"),
    ("", "", "1", "loss of lock, sticky", "0", "read, write 1 to clear"),
    ("", "", "2", "cal_fail", "0", "read"),
    ("", "", "5:3", "state (0 off, 1 start-up wait, 2 search, 3 tracking, 4 calibration failed)", "0", "read"),
    ("0x5", "last count", "7:0", "count of the last window", "0", "read"),
    ("0x6", "last count", "1:0", "bits 9:8 of the count read at 0x5", "0", "read"),
]


def loop_of(model):
    """Loop values of paprika.loopeq from the model bench's printed figures."""
    return {"kvco": 1e6 * model["kvco_mhz_per_v"], "icp": 1e-6 * model["pump_gain_ua"],
            "r": 1e3 * model["r_kohm"], "c1": 1e-12 * model["c1_pf"], "c2": 1e-12 * model["c2_pf"],
            "ratio": 32.0}


def title(text, level):
    mark = {0: "=", 1: "-", 2: "~"}[level]
    return f"{text}\n{mark * len(text)}\n"


def write(build, out, run_name):
    paprika_run = build / "signoff" / "paprika"
    miller_run = build / "signoff" / "miller"
    reports = {name: read_report(build / "signoff" / name / "report.json") for name in CONFIGS}
    values = {name: read_values(build / "signoff" / name / "spec" / "values.csv") for name in CONFIGS}
    rows = {name: read_rows(ROOT / "signoff" / f"{name}.limits.toml") for name in CONFIGS}
    own = read_rows(ROOT / "signoff" / "paprika.toml", included=False)
    drawn = drawn_divider(ROOT / "signoff" / "paprika.toml")
    pending = read_pending(ROOT / "signoff" / "pending")
    models = {corner: bench_figures(paprika_run / "spec" / "model" / corner) for corner in CORNERS}
    pushes = {corner: bench_figures(paprika_run / "spec" / "pushing" / corner) for corner in CORNERS}
    flow = bench_figures(paprika_run / "spec" / "flow" / "tt")

    # Plots
    tuning_plot(paprika_run / "spec", out / "tuning.png")
    lock_plot(paprika_run / "spec", out / "lock_cold.png")
    noise_plot(paprika_run / "spec", out / "phase_noise.png")

    text = [
        ".. Written by doc/datasheet.py from the signoff run named below; edit the generator, not this file.",
        "",
        title("paprika-lc: 8.0 GHz integer-N PLL", 0),
        f"The figures of this datasheet come from {run_name}. The verdicts of that run were "
        f"SIGNOFF {reports['paprika']['verdict']} for signoff/paprika.toml and "
        f"SIGNOFF {reports['miller']['verdict']} for signoff/miller.toml. Only SIGNOFF PASS is signed off, "
        "and every open item is listed in section 9.",
        "",
        title("1. Description", 1),
        "paprika-lc multiplies a 250 MHz reference by 32 to 8.0 GHz for the half-rate transmitter of a "
        "16 Gb/s serial link, on IHP SG13G2 at 1.2 V. An LC oscillator with a 3-bit switched bank and a MOS "
        "varactor sets the frequency. A regenerative (Miller) divider, a CML static divider, a TSPC divider "
        "and a static CMOS divide-by-4 make the feedback path. SystemVerilog logic at 125 MHz enables the "
        "blocks, searches the band and watches lock.",
        "",
        title("2. Ports", 1),
        "The IP's ports are listed below.",
        "",
        rst_table(["Port", "Direction", "Description"], PORTS),
        "",
        title("3. Registers", 1),
        "The registers are written and read on cfg_clk. Unlisted addresses read 0 and ignore writes.",
        "",
        rst_table(["Address", "Register", "Bits", "Field", "Reset", "Access"], REGISTERS),
        "",
        title("4. Characteristics", 1),
        "The table below gives every row of the specification at the three corners: tt at 1.2 V and 27 °C, "
        "ss at 1.14 V and 125 °C with wcs passives, and ff at 1.26 V and -40 °C with bcs passives. "
        "Rows of one corner are judged once. Model rows come from the behavioural loop model fitted to "
        "transistor benches at the same corner, and jitter is an estimate. The oscillator rows and "
        "phase_offset are judged over the control window, vctrl 0.35 V to 0.80 V.",
        "",
        row_table(rows["paprika"], values["paprika"], pending, "paprika", drawn),
        "",
        "The project's own rows, which hold the design's margins and its start-up, are below.",
        "",
        row_table(own, values["paprika"], pending, "paprika", drawn),
        "",
        "The drawn Miller divider is judged alone on its extracted netlist (capacitance only) in "
        "signoff/miller.toml. Its rows are below.",
        "",
        row_table(rows["miller"], values["miller"], pending, "miller"),
        "",
        title("5. Phase noise and jitter", 1),
        "Every figure in this section is an estimate. ngspice's devices are silent in transient, so the "
        "oscillator's phase noise comes from its impulse sensitivity function (small charge kicks in one "
        "transient) and the device noise of .noise at the cycle's bias points, and the other sources from "
        ".noise at their operating points. Each source is shaped by the loop's transfer from the model's "
        "fitted parameters and integrated from 10 kHz to 100 MHz. The reference is the stated input of "
        "-140 dBc/Hz at 10 kHz falling to a floor of -155 dBc/Hz, not a result. The table below gives "
        "the jitter of each source in fs rms.",
        "",
        rst_table(["Source", *CORNERS],
                  [[name, *(f"{models[corner][f'jitter_{name}_fs']:.0f}" for corner in CORNERS)]
                   for name in SOURCES]
                  + [["total", *(f"{1e3 * models[corner]['jitter_ps']:.0f}" for corner in CORNERS)]]),
        "",
        ".. image:: phase_noise.png",
        "",
        title("6. Tuning", 1),
        "The oscillator's eight bands at each corner are shown below, from the vco bench on the schematic. "
        "The shaded strip is 7.8 GHz to 8.2 GHz. Each point is read 1.0 ns to 2.5 ns after the kick that "
        "starts the tank, while the varactor's gate line is still settling, and the cross marks the top of "
        "band 7 read 80 ns after its kick, which is the figure of vco_high.",
        "",
        ".. image:: tuning.png",
        "",
        "The model's fitted gain at the lock point, its band and its loop figures are below.",
        "",
        rst_table(["Corner", "Band", "vctrl (V)", "Gain (MHz/V)", "Pump gain (µA)", "Crossover (MHz)",
                   "Bandwidth (MHz)", "Margin (°)", "Lock time (µs)"],
                  [[corner, f"{models[corner]['band']:g}", f"{models[corner]['vlock_v']:.3f}",
                    f"{models[corner]['kvco_mhz_per_v']:.0f}", f"{models[corner]['pump_gain_ua']:.1f}",
                    f"{models[corner]['crossover_mhz']:.3f}", f"{models[corner]['bandwidth_mhz']:.3f}",
                    f"{models[corner]['phase_margin_deg']:.1f}", f"{models[corner]['lock_time_us']:.2f}"]
                   for corner in CORNERS]),
        "",
        "The oscillator's pushing at a fixed control voltage (pushing bench, bands 0 and 7, 1.14 V and "
        "1.26 V) and the sidebands that 1 mV of supply ripple would put beside the carrier are below. The "
        "sidebands are an estimate from the pushing and the loop's error transfer with the model's fitted "
        "parameters at the corner, not a simulation of ripple.",
        "",
        rst_table(["Corner", "Pushing (MHz/V)", "Worst band",
                   *(f"Spur, 1 mV at {frequency / 1e6:g} MHz (dBc)" for frequency in RIPPLE_AT)],
                  [[corner, f"{pushes[corner]['mhz_per_v']:.0f}", f"{pushes[corner]['worst_band']:g}",
                    *(f"{ripple_spur(loop_of(models[corner]), 1e6 * pushes[corner]['mhz_per_v'], RIPPLE_V, frequency):.1f}"
                      for frequency in RIPPLE_AT)]
                   for corner in CORNERS]),
        "",
        title("7. Lock", 1),
        "The plot below is the model's run from reset at tt with the logic of rtl/ acting through "
        "d_cosim. The band search holds vctrl at vmid, picks a band and releases the loop, and lock is "
        "asserted after two windows within tolerance. The oscillator is then pushed above the Miller "
        "divider's measured range, lock is lost, and the search brings the loop back. The lowest panel "
        "shows the first search on a scale of 7.5 GHz to 8.5 GHz, with the band of each trial named, "
        "up to the first lock.",
        "",
        ".. image:: lock_cold.png",
        "",
        title("8. Layout and logic", 1),
        "The Miller divider is the drawn block (layout/miller.py). Its DRC and LVS are judged in "
        "signoff/miller.toml.",
        "",
        ".. image:: miller_layout.png",
        "",
        "The logic goes through the kit's stock OpenROAD flow (flow/). Its figures from the same run are below.",
        "",
        rst_table(["Figure", "Value"],
                  [["worst setup slack, slow and fast with 5% derate (ns)", f"{flow['setup_slack_ns']:.3f}"],
                   ["worst hold slack, slow and fast with 5% derate (ns)", f"{flow['hold_slack_ns']:.3f}"],
                   ["routing and antenna violations", f"{flow['violations']:g}"]]),
        "",
        title("9. Open items", 1),
        "The items below are on signoff/pending. A row that failed and is listed there is still run and printed.",
        "",
        rst_table(["Key", "Reason"], [[key, reason] for key, reason in pending]),
        "",
    ]
    (out / "datasheet.rst").write_text("\n".join(text))


def main():
    parser = argparse.ArgumentParser(description="Datasheet and plots from the last signoff run")
    parser.add_argument("--build", type=Path, default=ROOT / "build")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--run", default=None, help="name of the run, e.g. 'the clean-clone run of commit abc1234'")
    args = parser.parse_args()
    stamp = args.build / "signoff" / "run.txt"
    if args.run is None:
        if not stamp.is_file():
            raise DatasheetError(f"no signoff run in {args.build / 'signoff'} ({stamp.name} is missing); "
                                 "run make signoff or make check first")
        args.run = f"the signoff run of commit {stamp.read_text().strip()}"
    write(args.build, args.out, args.run)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DatasheetError, spice.SimulationError) as error:
        sys.exit(f"datasheet: {error}")
