#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic.py: closed-loop logic bench and reset test in Icarus
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from paprika.logic import (LogicError, bench_result, case_lines, compile_bench,  # noqa: E402
                           reset_result, simulate)

RTL    = sorted((ROOT / "rtl").glob("*.sv"))
BENCH  = ROOT / "tb" / "paprika_logic_tb.sv"
RESET  = ROOT / "tb" / "reset_tb.sv"
BANDS  = ROOT / "tests" / "cases" / "vco_bands.txt"


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise LogicError("not run by signoff: SIGNOFF_DIR unset")
    folder = Path(os.environ["SIGNOFF_DIR"])
    folder.mkdir(parents=True, exist_ok=True)
    for path in [*RTL, BENCH, RESET, BANDS]:
        if not path.is_file():
            raise LogicError(f"{path} is missing")
    if not RTL:
        raise LogicError("rtl/ holds no source")

    # Builds
    compile_bench([BENCH, *RTL], "paprika_logic_tb", folder / "bench.vvp")
    compile_bench([RESET, *RTL], "reset_tb", folder / "reset.vvp")

    # Runs
    bench = simulate(folder / "bench.vvp", [f"+bands={BANDS}"])
    (folder / "bench.log").write_text(bench)
    reset = simulate(folder / "reset.vvp")
    (folder / "reset.log").write_text(reset)

    # Figures, only once both runs are read
    result = bench_result(bench)
    unknowns = reset_result(reset)
    for line in case_lines(bench):
        print(line)
    print(f"failures = {result['failures']}")
    print(f"cases = {result['cases']}")
    print(f"reset_unknowns = {unknowns}", flush=True)


if __name__ == "__main__":
    main()
