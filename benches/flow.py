#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow.py: logic through the stock OpenROAD flow, slack and violations
# ------------------------------------------------------------------------------

import os
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from paprika.flow import FlowError, figures, lines  # noqa: E402

SCRIPT = ROOT / "flow" / "run.sh"


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise FlowError("not run by signoff: SIGNOFF_DIR unset")
    folder = Path(os.environ["SIGNOFF_DIR"])
    work = folder / "orfs"
    work.mkdir(parents=True, exist_ok=True)

    # Flow and timing
    start = time.monotonic()
    with open(folder / "script.log", "w") as log:
        done = subprocess.run(["bash", str(SCRIPT), str(work)], cwd=ROOT, stdout=log,
                              stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = (folder / "script.log").read_text(errors="replace").strip().splitlines()[-5:]
        raise FlowError(f"flow/run.sh exited {done.returncode}: " + " | ".join(tail))
    wall = (time.monotonic() - start) / 60
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    # Figures, read afresh from the reports
    for line in lines(figures(work)):
        print(line)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.2f}")
    print(f"wall_minutes = {wall:.2f}", flush=True)


if __name__ == "__main__":
    main()
