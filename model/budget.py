#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# budget.py: phase-noise budget and integrated jitter
# ------------------------------------------------------------------------------

import copy
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from paprika import loopeq                                            # noqa: E402
from paprika.measure import MeasureError                              # noqa: E402

# ------------------------------------------------------------------------------
# Plan
# ------------------------------------------------------------------------------

F0             = 8.0e9
FREF           = 250e6
BAND           = (1e4, 1e8)
PER_DECADE     = 40
OFFSETS        = np.logspace(np.log10(BAND[0]), np.log10(BAND[1]), 4 * PER_DECADE + 1)

# The reference is an input of the budget, not a result. It falls at
# 10 dB a decade from 10 kHz into its floor.
REF_AT_10K_DBC = -140.0
REF_FLOOR_DBC  = -155.0

SOURCES        = ("oscillator", "pump", "filter", "dividers", "reference", "outbuf")
FEEDBACK       = ("miller", "cmldiv2", "tspcdiv2", "cmosdiv4", "pfd")


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def _spectrum(name, values, offsets):
    table = np.asarray(values, dtype=float)
    if table.shape != np.shape(offsets):
        raise MeasureError(f"{name}: {table.size} values for {np.size(offsets)} offsets")
    if not np.all(np.isfinite(table)) or np.any(table < 0):
        raise MeasureError(f"{name}: a spectral density is negative or not finite")
    return table


def _offsets(offsets):
    grid = np.asarray(offsets, dtype=float)
    if grid.ndim != 1 or grid.size < 2 or not np.all(np.isfinite(grid)):
        raise MeasureError("the offsets are not a finite list of two or more")
    if np.any(np.diff(grid) <= 0) or grid[0] <= 0:
        raise MeasureError("the offsets must be positive and rising")
    if grid[0] > BAND[0] * (1 + 1e-9) or grid[-1] < BAND[1] * (1 - 1e-9):
        raise MeasureError(f"the offsets {grid[0]:g} Hz to {grid[-1]:g} Hz do not cover "
                           f"{BAND[0]:g} Hz to {BAND[1]:g} Hz")
    return grid


def _sigma(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise MeasureError(f"{name}: edge jitter {value!r} is not a number")
    if not np.isfinite(value) or value < 0:
        raise MeasureError(f"{name}: edge jitter {value} s is negative or not finite")
    return float(value)


# ------------------------------------------------------------------------------
# Integration
# ------------------------------------------------------------------------------

def integrate(offsets, s_phi, band=BAND):
    """Integral of a single-sided phase PSD (rad^2/Hz) over BAND, trapezoids in
    log frequency on a log-log interpolation of the spectrum."""
    grid = _offsets(offsets)
    table = _spectrum("spectrum", s_phi, grid)
    inside = np.unique(np.concatenate([[band[0], band[1]], grid[(grid > band[0]) & (grid < band[1])]]))
    floor = np.finfo(float).tiny
    logs = np.interp(np.log(inside), np.log(grid), np.log(np.maximum(table, floor)))
    density = np.where(logs <= np.log(floor), 0.0, np.exp(logs))
    return float(np.trapezoid(density * inside, np.log(inside)))


def jitter(offsets, s_phi, carrier=F0, band=BAND):
    """Rms jitter (s) of a carrier with single-sided phase PSD S_PHI over BAND."""
    return float(np.sqrt(integrate(offsets, s_phi, band)) / (2 * np.pi * carrier))


def ssb_to_phi(ssb_dbc):
    """Single-sided phase PSD (rad^2/Hz) from L(f) in dBc/Hz."""
    return 2 * 10 ** (np.asarray(ssb_dbc, dtype=float) / 10)


def phi_to_ssb(s_phi):
    return 10 * np.log10(np.maximum(np.asarray(s_phi, dtype=float), 1e-300) / 2)


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def reference_ssb(offsets):
    """The stated reference: -140 dBc/Hz at 10 kHz, 10 dB a decade, -155 dBc/Hz floor."""
    grid = np.asarray(offsets, dtype=float)
    return 10 * np.log10(10 ** (REF_AT_10K_DBC / 10) * (1e4 / grid) + 10 ** (REF_FLOOR_DBC / 10))


def edge_psd(sigma, rate):
    """Single-sided PSD (s^2/Hz) of independent edge errors of SIGMA rms at RATE."""
    return 2 * sigma ** 2 / rate


# ------------------------------------------------------------------------------
# Loop shaping
# ------------------------------------------------------------------------------

def shaped(values, offsets, inputs, carrier=F0, reference=FREF):
    """Output phase PSD (rad^2/Hz) of each source, from the loop VALUES of loopeq.
    INPUTS holds oscillator (free-running rad^2/Hz), pump (A^2/Hz into vctrl),
    filter (V^2/Hz at vctrl, open circuit), dividers and outbuf (s rms per edge)
    and reference (rad^2/Hz at the reference)."""
    grid = _offsets(offsets)
    missing = [name for name in SOURCES if name not in inputs]
    if missing:
        raise MeasureError(f"no input for {', '.join(missing)}")
    lowpass = np.abs(loopeq.closed_loop(values, grid)) ** 2
    highpass = np.abs(1 - loopeq.closed_loop(values, grid)) ** 2
    ratio = values["ratio"]
    kvco = values["kvco"]
    radians = (2 * np.pi * carrier) ** 2

    return {
        "oscillator": _spectrum("oscillator", inputs["oscillator"], grid) * highpass,
        "pump":       _spectrum("pump", inputs["pump"], grid) * (2 * np.pi * ratio / values["icp"]) ** 2 * lowpass,
        "filter":     _spectrum("filter", inputs["filter"], grid) * (kvco / grid) ** 2 * highpass,
        "dividers":   np.full(grid.shape, edge_psd(_sigma("dividers", inputs["dividers"]), reference))
                      * radians * lowpass,
        "reference":  _spectrum("reference", inputs["reference"], grid) * ratio ** 2 * lowpass,
        "outbuf":     np.full(grid.shape, edge_psd(_sigma("outbuf", inputs["outbuf"]), carrier)) * radians,
    }


def budget(values, offsets, inputs, carrier=F0):
    """Each source's output phase PSD and jitter, with their sum."""
    spectra = shaped(values, offsets, inputs, carrier)
    total = np.sum([spectra[name] for name in SOURCES], axis=0)
    return {
        "offsets": np.asarray(offsets, dtype=float),
        "spectra": spectra,
        "total": total,
        "jitter": {name: jitter(offsets, spectra[name], carrier) for name in SOURCES},
        "total_jitter": jitter(offsets, total, carrier),
    }


def feedback_sigma(edges):
    """Rms sum of the edge jitter of every stage that makes a feedback edge.
    Each stage's figure counts its noise slower than an edge with the full gain
    of its held crossing, so the sum reads high, mostly in the PFD."""
    missing = [name for name in FEEDBACK if name not in edges]
    if missing:
        raise MeasureError(f"no edge jitter for {', '.join(missing)}")
    return float(np.sqrt(sum(_sigma(name, edges[name]) ** 2 for name in FEEDBACK)))


# ------------------------------------------------------------------------------
# Measurement at a corner
# ------------------------------------------------------------------------------

def measure(corner, params, offsets=OFFSETS):
    """The noise inputs at the corner's lock point, and the budget around them."""
    from paprika import circuitnoise, phasenoise, tankload

    # A drawn divider enters as its schematic carrying the extracted wire. It
    # only loads the tank in the oscillator's runs, and the held decks name its
    # devices.
    loaded = tankload.load_only(copy.copy(corner))
    vlock = params["lock"]["v0"]
    oscillator = phasenoise.oscillator_noise(loaded, params["band"], vlock, offsets)
    pump = circuitnoise.pump_noise(corner, vlock, offsets)
    loopfilter = circuitnoise.filter_noise(corner, offsets)
    edges = circuitnoise.edge_jitter(loaded)

    inputs = {
        "oscillator": oscillator["s_phi"],
        "pump":       pump["psd"],
        "filter":     loopfilter["psd"],
        "dividers":   feedback_sigma(edges),
        "reference":  ssb_to_phi(reference_ssb(offsets)),
        "outbuf":     _sigma("outbuf", edges["outbuf"]),
    }
    result = budget(loopeq.loop_values(params), offsets, inputs)
    result.update(oscillator=oscillator, pump=pump, filter=loopfilter, edges=edges, inputs=inputs)
    return result


def report(result, folder=None):
    """The budget's figures as bench lines, and budget.json in FOLDER for the datasheet."""
    from paprika import spice

    for name in SOURCES:
        spice.report(f"jitter_{name}_fs", result["jitter"][name] * 1e15)
    spice.report("jitter_ps", result["total_jitter"] * 1e12)
    for name, sigma in result["edges"].items():
        spice.report(f"edge_{name}_fs", sigma * 1e15)
    offsets = result["offsets"]
    at = int(np.argmin(np.abs(offsets - 1e6)))
    spice.report("vco_free_1mhz_dbc", phi_to_ssb(result["inputs"]["oscillator"][at]))
    spice.report("pll_1mhz_dbc", phi_to_ssb(result["total"][at]))

    if folder is not None:
        record = {"offsets": offsets.tolist(),
                  "ssb_dbc": {name: phi_to_ssb(result["spectra"][name]).tolist() for name in SOURCES},
                  "total_dbc": phi_to_ssb(result["total"]).tolist(),
                  "free_oscillator_dbc": phi_to_ssb(result["inputs"]["oscillator"]).tolist(),
                  "jitter_fs": {name: result["jitter"][name] * 1e15 for name in SOURCES},
                  "total_jitter_fs": result["total_jitter"] * 1e15}
        (Path(folder) / "budget.json").write_text(json.dumps(record, indent=1))


def table(result):
    """The budget by source, as printed by make budget."""
    lines = [f"{'source':<12} {'jitter (fs rms)':>16}   estimate, 10 kHz to 100 MHz"]
    for name in SOURCES:
        lines.append(f"{name:<12} {result['jitter'][name] * 1e15:>16.1f}")
    lines.append(f"{'total':<12} {result['total_jitter'] * 1e15:>16.1f}")
    return "\n".join(lines)


def main():
    from paprika import blocks, spice

    corner = spice.Corner()
    params = blocks.measure(corner, ("lock", "charge", "filter"))
    result = measure(corner, params)
    report(result, corner.folder)
    print(table(result), file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
