# ------------------------------------------------------------------------------
# tables.py: gm/ID and FO4 delay tables from ngspice
# ------------------------------------------------------------------------------

import argparse
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from design.lookup import COLUMNS, DELAY_COLUMNS, TableError, read_delays, read_table  # noqa: E402
from paprika.spice import SimulationError, batch, values  # noqa: E402

MODELS = Path("/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib")
OSDI   = Path("/opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi")

# ------------------------------------------------------------------------------
# Corners and sweep
# ------------------------------------------------------------------------------

CORNERS = {
    "tt": {"library": "mos_tt", "temp":  27, "vdd": 1.20},
    "ss": {"library": "mos_ss", "temp": 125, "vdd": 1.14},
    "ff": {"library": "mos_ff", "temp": -40, "vdd": 1.26},
}

DEVICES    = ("sg13_lv_nmos", "sg13_lv_pmos")
LENGTHS    = (0.13, 0.2, 0.26, 0.5, 1.0)
WIDTH      = 10.0
LOW_VDS    = 0.2
VGS_STEP   = 0.01
QUANTITIES = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vdss")
MINUTES    = 5

SPICEINIT = f"""set num_threads=1
set ng_nomodcheck
osdi {OSDI}/psp103.osdi
osdi {OSDI}/psp103_nqs.osdi
osdi {OSDI}/r3_cmc.osdi
osdi {OSDI}/mosvar.osdi
"""


def header(name, corner):
    setting = CORNERS[corner]
    return [f"{name} at {corner}",
            f".lib {MODELS} {setting['library']}",
            f".temp {setting['temp']}",
            f".param vdd={setting['vdd']}",
            ".option method=trap"]


def run_ngspice(folder, name, deck):
    return batch(folder, name, "\n".join(deck) + "\n.end\n", MINUTES)


# ------------------------------------------------------------------------------
# gm/ID sweep
# ------------------------------------------------------------------------------

def instances(corner):
    vdd = CORNERS[corner]["vdd"]
    drains = (round(vdd / 2, 4), LOW_VDS)
    return [(index, length, vds) for index, (length, vds) in
            enumerate((length, vds) for length in LENGTHS for vds in drains)]


def probe(device, index, quantity):
    return f"@n.xm{index}.n{device}[{quantity}]"


def sweep_deck(device, corner):
    vdd = CORNERS[corner]["vdd"]
    pmos = device.endswith("pmos")
    deck = header(f"{device} gm/ID sweep", corner)

    # PMOS is swept with source and bulk at ground and negative gate and drain, so
    # the sweep source and the table both carry VSG and VSD as positive numbers.
    deck.append("vg 0 g 0" if pmos else "vg g 0 0")
    for index, length, vds in instances(corner):
        deck.append(f"vd{index} 0 d{index} {vds}" if pmos else f"vd{index} d{index} 0 {vds}")
        deck.append(f"xm{index} d{index} g 0 0 {device} w={WIDTH}u l={length}u ng=1")

    saved = [probe(device, index, quantity)
             for index, _, _ in instances(corner) for quantity in QUANTITIES]
    deck += [".control",
             "save " + " ".join(saved),
             f"dc vg 0 {vdd + VGS_STEP / 2:.4f} {VGS_STEP}",
             "set wr_singlescale",
             "set wr_vecnames",
             f"wrdata {device}_{corner}.dat " + " ".join(saved),
             ".endc"]
    return deck


def read_sweep(path, device, corner):
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"{path} holds no sweep")
    names = lines[0].split()
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"{path} is garbled: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} is garbled")

    vdd = CORNERS[corner]["vdd"]
    vgs = data[:, 0]
    expected = int(round(vdd / VGS_STEP)) + 1
    if len(vgs) != expected or abs(vgs[-1] - vdd) > 1e-6:
        raise SimulationError(f"{path} has {len(vgs)} points up to {vgs[-1]} V, "
                              f"{expected} up to {vdd} V expected")

    rows = []
    for index, length, vds in instances(corner):
        column = {}
        for quantity in QUANTITIES:
            name = probe(device, index, quantity)
            if name not in names:
                raise SimulationError(f"{path} has no column {name}")
            column[quantity] = data[:, names.index(name)]
        ids, gm, gds = column["ids"], column["gm"], column["gds"]
        cgg = column["cgg"] + column["cgsol"] + column["cgdol"]
        if np.any(ids <= 0) or np.any(gm <= 0) or np.any(gds <= 0) or np.any(cgg <= 0):
            raise SimulationError(f"{path}: {device} L {length} um has a current, gm, gds "
                                  "or Cgg that is not positive")
        for point in range(len(vgs)):
            rows.append((length, vgs[point], vds, ids[point] / (WIDTH * 1e-6),
                         gm[point] / ids[point], gm[point] / gds[point],
                         gm[point] / (2 * np.pi * cgg[point]), column["vdss"][point]))
    return rows


def write_sweep_table(folder, device, corner):
    name = f"{device}_{corner}"
    run_ngspice(folder, f"sweep_{name}", sweep_deck(device, corner))
    rows = read_sweep(folder / f"{name}.dat", device, corner)
    setting = CORNERS[corner]
    note = (f"# {device} at {corner} ({setting['library']}, {setting['temp']} C, "
            f"vdd {setting['vdd']} V), schematic, ngspice DC sweep by design/tables.py, "
            f"W {WIDTH:g} um ng 1, VGS 0 to vdd in {VGS_STEP * 1000:g} mV, "
            f"VDS vdd/2 and {LOW_VDS} V, gm gds and Cgg (intrinsic plus overlap) "
            "from the PSP operating point, vdsat is the model's vdss"
            + (", PMOS voltages are VSG and VSD" if device.endswith("pmos") else ""))
    lines = [note, ",".join(COLUMNS)]
    lines += [f"{row[0]:g},{row[1]:.4f},{row[2]:.4f},{row[3]:.6e},{row[4]:.6e},"
              f"{row[5]:.6e},{row[6]:.6e},{row[7]:.6e}" for row in rows]
    path = folder / f"{name}.csv"
    path.write_text("\n".join(lines) + "\n")
    read_table(path, device, corner)
    return path


# ------------------------------------------------------------------------------
# FO4 delay
# ------------------------------------------------------------------------------

def delay_deck(corner):
    deck = header("FO4 inverter chain", corner)
    deck += [".subckt inverter in out vdd",
             "xn out in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1",
             "xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1",
             ".ends inverter",
             "vdd vdd 0 {vdd}",
             "vin n0 0 pulse(0 {vdd} 100p 30p 30p 470p 1n)"]

    # Five stages, each loaded by the next and three more inverters with their
    # own outputs open. The third stage is measured, so its input edge is shaped
    # by two stages and its load sees a loaded fourth stage.
    for stage in range(1, 6):
        deck.append(f"x{stage} n{stage - 1} n{stage} vdd inverter")
        for load in range(3):
            deck.append(f"xload{stage}_{load} n{stage} open{stage}_{load} vdd inverter")

    vdd = CORNERS[corner]["vdd"]
    deck += [".control",
             "tran 0.5p 2.6n",
             f"meas tran fall_delay trig v(n2) val={vdd / 2} rise=2 targ v(n3) val={vdd / 2} fall=2",
             f"meas tran rise_delay trig v(n2) val={vdd / 2} fall=2 targ v(n3) val={vdd / 2} rise=2",
             "print fall_delay rise_delay",
             ".endc"]
    return deck


def measure_delay(folder, corner):
    text = run_ngspice(folder, f"fo4_{corner}", delay_deck(corner))
    found = values(text, ["fall_delay", "rise_delay"])
    fall, rise = found["fall_delay"] * 1e12, found["rise_delay"] * 1e12
    if not (0 < fall < 200 and 0 < rise < 200):
        raise SimulationError(f"fo4_{corner}: delays {fall:.3g} ps and {rise:.3g} ps are not "
                              "those of an inverter")
    return fall, rise


def write_delay_table(folder, corners, delays):
    note = ("# FO4 delay of an inverter (sg13_lv_nmos w=1u, sg13_lv_pmos w=2u, l=0.13u) at "
            "vdd/2 crossings, schematic with no wire load, ngspice transient of a five-stage "
            "chain by design/tables.py, third stage measured, each stage loaded by four inverters")
    lines = [note, ",".join(DELAY_COLUMNS)]
    for corner in corners:
        setting = CORNERS[corner]
        fall, rise = delays[corner]
        lines.append(f"{corner},{setting['vdd']},{setting['temp']},{fall:.3f},{rise:.3f},"
                     f"{(fall + rise) / 2:.3f}")
    path = folder / "delays.csv"
    path.write_text("\n".join(lines) + "\n")
    read_delays(path)
    return path


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------

def build(folder, corners):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)

    # A failed build must leave no table of an earlier build behind
    for corner in corners:
        for device in DEVICES:
            (folder / f"{device}_{corner}.csv").unlink(missing_ok=True)
    (folder / "delays.csv").unlink(missing_ok=True)

    # Two ngspice processes at most, one thread each
    with ThreadPoolExecutor(max_workers=2) as pool:
        sweeps = [pool.submit(write_sweep_table, folder, device, corner)
                  for corner in corners for device in DEVICES]
        delays = {corner: pool.submit(measure_delay, folder, corner) for corner in corners}
        paths = [job.result() for job in sweeps]
        delays = {corner: job.result() for corner, job in delays.items()}

    paths.append(write_delay_table(folder, corners, delays))
    return paths


def main():
    parser = argparse.ArgumentParser(description="gm/ID and FO4 delay tables from ngspice")
    parser.add_argument("--out", required=True, type=Path)
    parser.add_argument("--corners", default="tt,ss,ff")
    arguments = parser.parse_args()

    corners = [name.strip() for name in arguments.corners.split(",") if name.strip()]
    unknown = [name for name in corners if name not in CORNERS]
    if unknown or not corners:
        parser.error(f"corners must be taken from {', '.join(CORNERS)}")

    start = time.monotonic()
    try:
        paths = build(arguments.out.resolve(), corners)
    except (SimulationError, TableError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    for path in paths:
        print(f"wrote {path}")
    print(f"tables built in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
