"""CPU minutes of every bench run that a signoff run left, by bench and corner, faults apart."""

import argparse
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


def collect_faults(root):
    """{fault: table as collect gives it} from each planted copy's run under root/faults."""
    return {folder.name: collect(folder / "run")
            for folder in sorted(Path(root).glob("faults/*")) if (folder / "run").is_dir()}


def wall_seconds(root):
    """Seconds from the first bench command's start to the last one's end under root.

    signoff writes command.log.cmd as a bench starts and command.log until it ends, so a
    fault's reruns, one corner after another, span the earliest of the first and the
    latest of the second. A command without both files fails, since its span is unknown.
    """
    starts, ends = [], []
    for cmd in sorted(Path(root).glob("spec/*/*/command.log.cmd")):
        log = cmd.with_name("command.log")
        if not log.is_file():
            raise ValueError("%s has no command.log" % cmd.parent)
        starts.append(cmd.stat().st_mtime)
        ends.append(log.stat().st_mtime)
    logs = list(Path(root).glob("spec/*/*/command.log"))
    if len(logs) != len(starts):
        raise ValueError("%s: %d command logs without a command file" % (root, len(logs) - len(starts)))
    if not starts:
        raise ValueError("no bench commands under %s" % root)
    return max(ends) - min(starts)


def report(table, title="bench CPU minutes (from each run's bench_cpu_minutes)"):
    lines = [title]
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


def times_minutes(text):
    """User and system CPU minutes of a shell's children, from the second line of `times`."""
    lines = text.splitlines()
    fields = lines[1].split() if len(lines) > 1 else []
    if len(fields) != 2:
        raise ValueError("times gave no children's line: %r" % text)
    minutes = 0.0
    for field in fields:
        m = re.fullmatch(r"(\d+)m(\d+(?:\.\d*)?)s", field)
        if not m:
            raise ValueError("unreadable times field %r" % field)
        minutes += int(m.group(1)) + float(m.group(2)) / 60
    return minutes


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("root", nargs="?", default="build/signoff/licspine")
    parser.add_argument("--times", help="a file holding the output of the shell's times")
    parser.add_argument("--wall-seconds", type=float, help="the whole run's wall time")
    args = parser.parse_args(argv)
    table = collect(args.root)
    status = 0
    if table:
        print(report(table))
        for name, runs in collect_faults(args.root).items():
            print(report(runs, "fault %s, CPU minutes of its reruns" % name))
            try:
                wall = "%.1f minutes" % (wall_seconds(Path(args.root) / "faults" / name / "run") / 60)
            except ValueError as err:
                wall, status = "not known (%s)" % err, 1
            print("  wall time of its reruns: %s" % wall)
    else:
        print("no bench logs under %s" % args.root)
        status = 1
    if args.times:
        line = "whole run: %.1f CPU minutes" % times_minutes(Path(args.times).read_text())
        if args.wall_seconds is not None:
            line += " in %.1f minutes of wall time" % (args.wall_seconds / 60)
        print(line)
    return status


if __name__ == "__main__":
    sys.exit(main())
