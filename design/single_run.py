#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# single_run.py: figures of a bench run that judges no row
# ------------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", re.M)


class RunError(RuntimeError):
    pass


def run_figures(log, names):
    """The figures NAMES that a bench printed in LOG, each finite. A log with a
    Python traceback is a failed run, whatever it printed before it."""
    log = Path(log)
    if not log.is_file():
        raise RunError(f"{log} is missing")
    text = log.read_text(errors="replace")
    if "Traceback (most recent call last)" in text:
        raise RunError(f"{log}: the bench stopped with an error")

    printed = {}
    for name, value in FIGURE.findall(text):
        printed.setdefault(name, []).append(value)
    figures = {}
    for name in names:
        found = printed.get(name, [])
        if len(found) != 1:
            raise RunError(f"{log}: {name} printed {len(found)} times, once expected")
        try:
            value = float(found[0])
        except ValueError as error:
            raise RunError(f"{log}: {name} reads {found[0]!r}") from error
        if not math.isfinite(value):
            raise RunError(f"{log}: {name} is {found[0]}")
        figures[name] = value
    return figures


def bench_runs(folder, names):
    """{run: figures} for every run folder of a bench, named as signoff names them."""
    folder = Path(folder)
    runs = sorted(path for path in folder.glob("*") if (path / "command.log").is_file()) \
        if folder.is_dir() else []
    if not runs:
        raise RunError(f"no run of the bench in {folder}")
    return {path.name: run_figures(path / "command.log", names) for path in runs}


def main():
    parser = argparse.ArgumentParser(description="Figures of a bench run that judges no row")
    parser.add_argument("folder", type=Path, help="the bench's folder, spec/BENCH under the sim's run")
    parser.add_argument("figures", nargs="+", help="figures every run must print")
    parser.add_argument("--label", default="", help="the run's condition, for the first line")
    arguments = parser.parse_args()

    bench = arguments.folder.name
    print(f"{bench} {arguments.label}".strip() + ": every run must end cleanly and print "
          + ", ".join(arguments.figures) + "; the bench's rows are not judged")
    try:
        runs = bench_runs(arguments.folder, arguments.figures)
    except RunError as error:
        print(f"{bench} failed: {error}", file=sys.stderr)
        return 1
    for where, figures in runs.items():
        print(f"  {where}: " + ", ".join(f"{name} = {value:g}" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
