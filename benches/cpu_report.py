"""CPU minutes of every bench run that a signoff run left, by bench and corner."""

import re
import sys
from collections import defaultdict
from pathlib import Path

FIGURE = re.compile(r"^bench_cpu_minutes\s*=\s*(\S+)\s*$", re.M)


def bench_minutes(text):
    """The bench's own CPU figure in one command log, or None where it printed none."""
    found = FIGURE.findall(text)
    if not found:
        return None
    if len(found) > 1:
        raise ValueError("bench_cpu_minutes printed %d times" % len(found))
    return float(found[0])


def collect(root):
    """{bench: {corner: minutes or None}} from root/spec/BENCH/CORNER/command.log."""
    table = defaultdict(dict)
    for log in sorted(Path(root).glob("spec/*/*/command.log")):
        corner, bench = log.parent.name, log.parent.parent.name
        table[bench][corner] = bench_minutes(log.read_text(errors="replace"))
    return table


def report(table):
    lines = ["bench CPU minutes (from each run's bench_cpu_minutes)"]
    total = 0.0
    for bench in sorted(table):
        cells = []
        for corner in sorted(table[bench]):
            value = table[bench][corner]
            cells.append("%s %s" % (corner, "not printed" if value is None else "%.1f" % value))
            total += value or 0.0
        lines.append("  %-8s %s" % (bench, ", ".join(cells)))
    lines.append("  sum of the printed figures: %.1f CPU minutes" % total)
    return "\n".join(lines)


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/licspine")
    table = collect(root)
    if not table:
        print("no bench logs under %s" % root)
        return 1
    print(report(table))
    return 0


if __name__ == "__main__":
    sys.exit(main())
