#!/usr/bin/env python3
"""Flow bench: the control logic through the kit's ORFS flow, and its slack and route figures."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from licspine import flow_measure, spice  # noqa: E402
from licspine.measure import MeasureError  # noqa: E402


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    work = workdir / "orfs"

    # make reuses whatever a previous run left, so every run starts empty
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    log = work / "flow.log"
    with open(log, "w") as output:
        run = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)],
                             stdout=output, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        sys.stdout.write("".join(log.read_text(errors="replace").splitlines(True)[-30:]))
        print(f"flow failed with exit code {run.returncode}, log in {log}", file=sys.stderr)
        sys.exit(1)

    try:
        figures = flow_measure.flow_figures(work)
    except MeasureError as error:
        print(f"flow reports: {error}", file=sys.stderr)
        sys.exit(1)

    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    print("bench_cpu_minutes = %.2f" % spice.children_cpu_minutes())


if __name__ == "__main__":
    main()
