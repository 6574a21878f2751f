#!/usr/bin/env python3
"""Logic bench: the control logic's cases against the model, and the reset test's unknowns."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from licspine import cosim, reset_check, spice  # noqa: E402


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    workdir.mkdir(parents=True, exist_ok=True)

    cases = cosim.logic_cases(workdir)
    misses = [(name, message) for name, passed, message in cases if not passed]
    for name, message in misses:
        print(f"miss {name}: {message}")
    print(f"failures = {len(misses)}")
    print(f"cases = {len(cases)}")

    print(f"reset_unknowns = {reset_check.reset_unknowns(workdir / 'reset', ROOT)}")
    print("bench_cpu_minutes = %.2f" % spice.children_cpu_minutes())


if __name__ == "__main__":
    main()
