#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# vco_bands.py: band table for the logic bench from vco logs
# ------------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*(?:vco\.)?band([0-7])_(low|high)_ghz\s*=\s*([-+0-9.eE]+)\s*$", re.M)
CORNERS = ("tt", "ss", "ff")
SOURCES = ["spice", "benches/vco.py", "paprika/oscillator.py", "paprika/spice.py", "paprika/measure.py"]


def bands(text):
    """Low and high ends of every band, in GHz, from one vco bench log."""
    found = {}
    for band, end, value in FIGURE.findall(text):
        key = (int(band), end)
        if key in found:
            raise ValueError(f"band{band}_{end}_ghz printed twice")
        found[key] = float(value)
    if len(found) != 16:
        raise ValueError(f"{len(found)} of 16 band ends found")
    return [(band, found[(band, "low")], found[(band, "high")]) for band in range(8)]


def main(arguments):
    """Arguments are CORNER=LOG for tt, ss and ff."""
    logs = dict(argument.split("=", 1) for argument in arguments)
    if sorted(logs) != sorted(CORNERS):
        raise SystemExit("usage: vco_bands.py tt=LOG ss=LOG ff=LOG")
    commit = subprocess.run(["git", "log", "-1", "--format=%h", "--", *SOURCES], capture_output=True,
                            text=True, check=True).stdout.strip()
    print(f"# vco bench, schematic at commit {commit}, 'signoff sim signoff/paprika.toml vco --corner C'"
          " for tt, ss and ff; written by tests/cases/vco_bands.py")
    print("# corner band low_ghz high_ghz (vctrl 0.35 V and 0.80 V)")
    for corner in CORNERS:
        for band, low, high in bands(Path(logs[corner]).read_text()):
            print(f"{corner} {band} {low:.4f} {high:.4f}")


if __name__ == "__main__":
    main(sys.argv[1:])
