# ------------------------------------------------------------------------------
# logic.py: Icarus runs of the logic benches
# ------------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
CASE = re.compile(r"^(PASS|MISS) ([A-Za-z_]\w*): ")
UNKNOWN = re.compile(r"^unknown: ")
ERROR = re.compile(r"^\s*(FATAL|ERROR|error)\b|Unable to open|I give up", re.M)


class LogicError(RuntimeError):
    pass


def compile_bench(sources, top, output, tool="iverilog", minutes=5):
    """Builds OUTPUT with iverilog -g2012 from SOURCES, top module TOP."""
    command = [tool, "-g2012", "-s", top, "-o", str(output), *map(str, sources)]
    text = _run(command, Path(output).parent, f"{top}: {tool}", minutes)
    if not Path(output).is_file():
        raise LogicError(f"{top}: {tool} wrote no {output}")
    return text


def simulate(compiled, arguments=(), tool="vvp", minutes=10):
    """Runs a compiled bench and returns what it printed."""
    compiled = Path(compiled)
    if not compiled.is_file():
        raise LogicError(f"{compiled} is missing")
    text = _run([tool, "-n", str(compiled), *arguments], compiled.parent, f"{compiled.name}: {tool}", minutes)
    found = ERROR.search(text)
    if found:
        raise LogicError(f"{compiled.name}: {found.group(0).strip()}")
    return text


def _run(command, folder, label, minutes):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except FileNotFoundError as error:
        raise LogicError(f"{label} is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise LogicError(f"{label} ran over {minutes} min") from error
    text = done.stdout + done.stderr
    if done.returncode != 0:
        last = text.strip().splitlines()[-1] if text.strip() else "no output"
        raise LogicError(f"{label} exited {done.returncode}: {last}")
    return text


def figures(text, names):
    """The integer 'name = N' lines asked for, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        key, value = match.groups()
        if key in found:
            raise LogicError(f"{key} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise LogicError(f"{key} reads {value!r}")
        found[key] = int(value)
    missing = [key for key in names if key not in found]
    if missing:
        raise LogicError(f"no line for {', '.join(missing)}")
    return found


def bench_result(text):
    """Failures and cases of the closed-loop bench, held against its case lines."""
    values = figures(text, ["failures", "cases"])
    verdicts = [match.group(1) for match in map(CASE.match, text.splitlines()) if match]
    if values["cases"] == 0:
        raise LogicError("the bench ran no case")
    if len(verdicts) != values["cases"]:
        raise LogicError(f"{len(verdicts)} case lines for cases = {values['cases']}")
    if verdicts.count("MISS") != values["failures"]:
        raise LogicError(f"{verdicts.count('MISS')} MISS lines for failures = {values['failures']}")
    return values


def reset_result(text):
    """Unknown output bits of the reset test, held against its own lines."""
    values = figures(text, ["reset_unknowns", "samples"])
    if values["samples"] == 0:
        raise LogicError("the reset test checked no output")
    listed = sum(1 for line in text.splitlines() if UNKNOWN.match(line))
    if listed != values["reset_unknowns"]:
        raise LogicError(f"{listed} unknown lines for reset_unknowns = {values['reset_unknowns']}")
    return values["reset_unknowns"]


def case_lines(text):
    return [line for line in text.splitlines() if CASE.match(line)]
