# ------------------------------------------------------------------------------
# spice.py: ngspice runs inside a signoff bench
# ------------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# Lines that void a run, after signoff's own list
ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
    r"interrupted due to error|Timestep too small|no such command|"
    r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
    r"Message: .*(failed to|cannot open|mismatched)|^Too (few|many) parameters for subcircuit",
    re.M)
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)",
                            re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.M)


class SimulationError(RuntimeError):
    pass


class Corner:
    """The corner that signoff hands to a command bench."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                   "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not environ.get(key)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.name = environ["SIGNOFF_CORNER"]
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        self.process = environ.get("SIGNOFF_PROCESS", self.name)
        self.seed = int(environ["SIGNOFF_SEED"]) if environ.get("SIGNOFF_SEED") else None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} is missing")


def join_schematics(corner, names):
    """Points CORNER's netlist at a copy that also holds the schematics
    spice/NAME.sp of NAMES, for a configuration that hands over only some
    blocks (the drawn divider's). A name the netlist already defines fails."""
    root = Path(__file__).resolve().parent.parent
    text = corner.netlist.read_text(errors="replace")
    defined = {n.lower() for n in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.I | re.M)}
    parts = [text]
    for name in names:
        if name.lower() in defined:
            raise SimulationError(f"{name} is in the netlist already")
        path = root / "spice" / f"{name}.sp"
        if not path.is_file():
            raise SimulationError(f"{path} is missing")
        parts.append(path.read_text())
    joined = corner.folder / "netlist_joined.sp"
    joined.write_text("\n".join(parts))
    corner.netlist = joined
    return corner


class Run:
    """One ngspice process on NAME.sp in FOLDER, started at once."""

    def __init__(self, folder, name, text, minutes=30):
        self.folder = Path(folder)
        self.name = name
        self.minutes = minutes
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        self.log = self.folder / f"{name}.log"
        with open(self.log, "w") as stream:
            self.process = subprocess.Popen(["ngspice", "-b", path.name], cwd=self.folder, stdout=stream,
                                            stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)

    def wait(self):
        """The run's log, once it has ended without an error."""
        try:
            code = self.process.wait(timeout=self.minutes * 60)
        except subprocess.TimeoutExpired as error:
            self.stop()
            raise SimulationError(f"{self.name}: ngspice ran over {self.minutes} min") from error
        text = self.log.read_text(errors="replace")
        if code != 0:
            raise SimulationError(f"{self.name}: ngspice exited {code}, see {self.log}")
        found = ERROR.search(text)
        if found:
            raise SimulationError(f"{self.name}: {found.group(0).strip()} (see {self.log})")
        return text

    def stop(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()


def batch(folder, name, text, minutes=30):
    """Writes NAME.sp in FOLDER, runs ngspice on it and returns its log."""
    return Run(folder, name, text, minutes).wait()


def deck(corner, name, body, extra_includes=()):
    includes = [corner.header, corner.netlist, *extra_includes]
    return "\n".join([f"{name}", *(f'.include "{path}"' for path in includes), body.strip(), ".end", ""])


def run(corner, name, body, extra_includes=(), minutes=30):
    """Writes NAME.sp in the corner's folder around BODY, runs ngspice and returns its log."""
    return batch(corner.folder, name, deck(corner, name, body, extra_includes), minutes)


def start(corner, name, body, extra_includes=(), minutes=30):
    """As run, but returns the running Run at once."""
    return Run(corner.folder, name, deck(corner, name, body, extra_includes), minutes)


def values(text, names=None):
    """The 'name = value' lines of a log. Every name asked for must be there and finite."""
    failed = [a or b for a, b in FAILED_MEASURE.findall(text)]
    found = {key.lower(): float(value) for key, value in VALUE.findall(text)}
    if names is None:
        return found
    out = {}
    for key in names:
        if key.lower() in failed or key.lower() not in found:
            raise SimulationError(f"measure {key} failed or is missing")
        value = found[key.lower()]
        if not np.isfinite(value):
            raise SimulationError(f"measure {key} is {value}")
        out[key] = value
    return out


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, as a dict with 'time' first."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path} is garbled: {error}") from error
    if table.shape[1] != 2 * len(names) or table.shape[0] < 2:
        raise SimulationError(f"{path} has {table.shape[1]} columns, {2 * len(names)} expected")
    out = {"time": table[:, 0]}
    for index, key in enumerate(names):
        out[key] = table[:, 2 * index + 1]
    return out


def report(name, value, fmt="{:.6g}"):
    """Prints one figure for signoff. A figure that is not finite is an error."""
    if value is None or not np.isfinite(value):
        raise SimulationError(f"figure {name} is {value}")
    print(f"{name} = {fmt.format(value)}", flush=True)
