"""Row margins at wire_scale 1 and 2 and at the corner crossings, written to doc/wire_loads.md."""

import argparse
import math
import re
import shlex
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/licspine.toml"
OUTPUT = "doc/wire_loads.md"
RUNS = "build/wire"

# transistor benches that carry rows, cheapest first
BENCHES = ["filter", "spine", "ring", "window", "acquire", "model", "pdcp", "loop"]
SCALES = [1, 2]
SHORT = {"tt_0p70v_25c": "tt", "ss_0p665v_105c": "ss", "ff_0p735v_0c": "ff"}

# rows whose bench has no wire loads to double
NO_WIRES = {
    "logic": "the logic bench simulates the RTL in Icarus and has no wire loads",
    "flow": "the flow bench takes the RTL through the digital flow, whose wires come from its own extraction",
}

CROSSINGS = {
    "ss_cold": ("ss_0p665v_105c", {"temp": 0.0}, "slow devices at 0 C"),
    "ff_hot_low": ("ff_0p735v_0c", {"temp": 105.0, "vdd": 0.665},
                   "fast devices at 105 C on a 0.665 V supply"),
    "ss_fast_passives": ("ss_0p665v_105c", {"res_scale": 0.8, "cap_scale": 0.9, "ind_scale": 0.95},
                         "slow devices with fast passives"),
    "ff_slow_passives": ("ff_0p735v_0c", {"res_scale": 1.2, "cap_scale": 1.1, "ind_scale": 1.05},
                         "fast devices with slow passives"),
}

# each block's shortest bench
CROSSING_BENCHES = {
    "ring": ["refbuf", "ring", "vbias"],
    "window": ["divider"],
    "acquire": ["pd", "cpump"],
    "filter": ["filter"],
    "spine": ["spine_driver", "spine_line"],
}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
# signoff shortens a long list of figures with "and N more"
RESULT_LINE = re.compile(r"\w+=\S+(, \w+=\S+)*( and \d+ more)?")


@dataclass
class Row:
    name: str
    bench: str
    figure: str
    low: float = None
    high: float = None
    unit: str = ""
    corners: list = None
    at: dict = field(default_factory=dict)
    stretch: bool = False


@dataclass
class Point:
    """One bench run: a corner with its parameters overridden."""
    bench: str
    corner: str
    overrides: dict
    folder: str
    part: str
    label: str

    def key(self):
        return "%s:%s" % (self.bench, self.label)


@dataclass
class Result:
    point: Point
    state: str  # "ok", "failed" or "not run"
    reason: str = ""
    figures: dict = field(default_factory=dict)
    source: str = ""


# limits

def read_config(path, root=None):
    """Corners and rows of a configuration and every file it includes."""
    corners, rows, seen = {}, [], set()

    def load(relative):
        target = ((root or ROOT) / relative).resolve()
        if target in seen:
            raise ValueError("%s is included twice" % relative)
        seen.add(target)
        data = tomllib.loads(target.read_text())
        include = data.get("include", [])
        for name in [include] if isinstance(include, str) else include:
            load(name)
        for corner in data.get("corner", []):
            corners[corner["name"]] = corner
        for spec in data.get("spec", []):
            bench, _, figure = spec["figure"].partition(".")
            if not figure:
                raise ValueError("row %s: figure %r names no bench" % (spec["name"], spec["figure"]))
            if "min" not in spec and "max" not in spec:
                raise ValueError("row %s has no limit" % spec["name"])
            rows.append(Row(spec["name"], bench, figure, spec.get("min"), spec.get("max"),
                            spec.get("unit", ""), spec.get("corners"), spec.get("at", {}),
                            spec.get("stretch", False)))

    load(path)
    for row in rows:
        if row.corners is None:
            row.corners = list(corners)
        unknown = set(row.corners) - set(corners)
        if unknown:
            raise ValueError("row %s names unknown corners %s" % (row.name, sorted(unknown)))
    return corners, rows


def report_rows(rows):
    """Rows judged here. A row with its own `at` is a copy of another row at a fixed
    point (the doubled-wire stretch rows, the cold window rows), which the tables
    already hold as a column or a crossing."""
    return [row for row in rows if not row.at]


def margin(value, low=None, high=None):
    """Distance inside the limits, negative when outside. With both limits, the nearer."""
    if low is None and high is None:
        raise ValueError("no limit")
    if value is None or not math.isfinite(value):
        raise ValueError("no finite value: %r" % value)
    sides = []
    if low is not None:
        sides.append(value - low)
    if high is not None:
        sides.append(high - value)
    return min(sides)


def limit_text(row):
    if row.low is not None and row.high is not None:
        if row.low == row.high:
            return "= %g" % row.low
        return "%g to %g" % (row.low, row.high)
    if row.low is not None:
        return ">= %g" % row.low
    return "<= %g" % row.high


# run folders

def corner_values(corner, overrides):
    """Temperature, supply and scales that a run at corner with overrides must show."""
    values = {"temp": float(corner["temp"]), "vdd": float(corner["vdd"])}
    values.update({name: float(value) for name, value in corner.get("params", {}).items()})
    values.update({name: float(value) for name, value in overrides.items()})
    return values


def header_values(text):
    """Corner name, temperature, supply and parameters of a run's header.spice."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("* "):
        raise ValueError("header has no corner line")
    values = {}
    for line in lines:
        temp = re.fullmatch(r"\.temp\s+(\S+)", line.strip())
        param = re.fullmatch(r"\.param\s+(\w+)\s*=\s*(\S+)", line.strip())
        if temp:
            values["temp"] = float(temp.group(1))
        elif param:
            values[param.group(1)] = float(param.group(2))
    return lines[0][2:].split()[0], values


def command_figures(text):
    """{name: value} of a bench's `name = number` lines. A name printed twice with
    different values, or with a value that is not a finite number, maps to None."""
    figures = {}
    for line in text.splitlines():
        m = FIGURE_LINE.match(line)
        if not m:
            continue
        name, raw = m.groups()
        try:
            value = float(raw)
        except ValueError:
            value = None
        if value is not None and not math.isfinite(value):
            value = None
        if name in figures and figures[name] != value:
            value = None
        figures[name] = value
    return figures


def where_matches(where, corner, expected, own):
    """Whether signoff's `corner name=value ...` names this point. A value it leaves
    out is the corner's own."""
    tokens = where.split()
    if not tokens or tokens[0] != corner:
        return False
    shown = dict(own)
    for token in tokens[1:]:
        name, sep, raw = token.partition("=")
        try:
            shown[name] = float(raw)
        except ValueError:
            return False
        if not sep or name not in expected:
            return False
    return all(key in shown and math.isclose(shown[key], value, abs_tol=1e-9)
               for key, value in expected.items())


def signoff_outcome(text, bench, corner, expected, own):
    """None when signoff's log shows the bench's command finishing with figures at
    this point, else why the run failed. The row verdicts that follow are not read,
    because a missed row is this report's business and not a failed run."""
    tails = []
    for line in text.splitlines():
        if not line.startswith(bench + " ") or ": " not in line:
            continue
        where, _, tail = line[len(bench) + 1:].partition(": ")
        if where_matches(where, corner, expected, own):
            tails.append(tail.strip())
    if len(tails) != 1:
        return "signoff's log has %d result lines for bench %s at this point, not 1" % (len(tails), bench)
    if RESULT_LINE.fullmatch(tails[0]):
        return None
    return tails[0] or "empty result line"


def read_run(point, corners, root=None):
    """The Result of a finished run folder, failing on anything missing or garbled."""
    root = root or ROOT
    folder = root / point.folder
    log = folder.with_name(folder.name + ".log")
    expected = corner_values(corners[point.corner], point.overrides)
    if not (folder / ".signoff").is_file():
        return Result(point, "failed", "no signoff run folder at %s" % point.folder)
    if not log.is_file():
        return Result(point, "failed", "signoff's log %s is missing" % log.relative_to(root))
    own = corner_values(corners[point.corner], {})
    problem = signoff_outcome(log.read_text(errors="replace"), point.bench, point.corner, expected, own)
    if problem:
        return Result(point, "failed", problem)

    # a folder may hold a second point that a row's own `at` added
    matching, seen = [], []
    for run in sorted(p for p in (folder / "spec" / point.bench).glob("*") if p.is_dir()):
        try:
            name, values = header_values((run / "header.spice").read_text())
        except (OSError, ValueError) as err:
            return Result(point, "failed", "unreadable run %s: %s" % (run.name, err))
        seen.append(run.name)
        if name == point.corner and all(
                key in values and math.isclose(values[key], value, abs_tol=1e-9)
                for key, value in expected.items()):
            matching.append(run)
    if len(matching) != 1:
        return Result(point, "failed", "%d of the folder's runs (%s) are at this point, not 1"
                      % (len(matching), ", ".join(seen) or "none"))
    try:
        command = (matching[0] / "command.log").read_text(errors="replace")
    except OSError as err:
        return Result(point, "failed", "unreadable run: %s" % err)
    return Result(point, "ok", figures=command_figures(command))


def short(text, width=90):
    return text if len(text) <= width else text[:width - 3] + "..."


def figure_of(result, row):
    """(value, None) or (None, why there is none)."""
    if result is None:
        return None, "not planned"
    if result.state != "ok":
        return None, "%s (%s)" % (result.state, short(result.reason))
    if row.figure not in result.figures:
        return None, "figure %s not printed" % row.figure
    if result.figures[row.figure] is None:
        return None, "figure %s garbled" % row.figure
    return result.figures[row.figure], None


# planning and running

def plan(corners, benches, wire_corners, crossings):
    points = []
    for bench in benches:
        for corner in wire_corners:
            for scale in SCALES:
                label = "%s_w%d" % (SHORT.get(corner, corner), scale)
                points.append(Point(bench, corner, {"wire_scale": float(scale)},
                                    "%s/%s_%s" % (RUNS, bench, label), "wire", label))
    for name in crossings:
        corner, overrides, _ = CROSSINGS[name]
        for bench in CROSSING_BENCHES:
            if bench in benches:
                points.append(Point(bench, corner, dict(overrides), "%s/%s_%s" % (RUNS, bench, name),
                                    "crossing", name))
    return points


def command(point, config, corners):
    """signoff's command line for one point. Every value is pinned with --at, because
    a row with its own `at` (the cold window rows, the doubled-wire stretch rows)
    otherwise adds a second run at its own point to the folder."""
    line = ["signoff", "sim", config, point.bench, "--corner", point.corner, "-j", "1",
            "--out", point.folder]
    for name, value in corner_values(corners[point.corner], point.overrides).items():
        line += ["--at", "%s=%g" % (name, value)]
    return line


def run(point, config, corners, root=None):
    root = root or ROOT
    folder = root / point.folder
    folder.parent.mkdir(parents=True, exist_ok=True)
    log = folder.with_name(folder.name + ".log")
    with open(log, "w") as out:
        subprocess.run(command(point, config, corners), cwd=root, stdout=out, stderr=subprocess.STDOUT)
    return point


def finished(point, root=None):
    folder = (root or ROOT) / point.folder
    return (folder / ".signoff").is_file() and folder.with_name(folder.name + ".log").is_file()


# document

def number(value):
    return "%.4g" % value


def judge(row, result):
    value, why = figure_of(result, row)
    if why:
        return None, None, why
    return value, margin(value, row.low, row.high), None


def movement(first, second):
    if first >= 0 > second:
        return "collapses"
    if first < 0 <= second:
        return "recovers"
    if first < 0 and second < 0:
        return "missed at both"
    return "holds"


def wire_table(rows, results):
    lines = ["| Row | Corner | Limit | Unit | Wire 1 | Margin | Wire 2 | Margin | Moved | Outcome |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    collapsed = []
    for row in rows:
        for corner in row.corners:
            short = SHORT.get(corner, corner)
            found = [results.get("%s:%s_w%d" % (row.bench, short, s)) for s in SCALES]
            if all(result is None or result.state == "not run" for result in found):
                continue
            judged = [judge(row, result) for result in found]
            cells = []
            for value, room, why in judged:
                cells += [why, ""] if why else [number(value), "%+.4g" % room]
            if any(why for _, _, why in judged):
                moved, outcome = "", "incomplete"
            else:
                moved = "%+.4g" % (judged[1][1] - judged[0][1])
                outcome = movement(judged[0][1], judged[1][1])
                if outcome == "collapses":
                    collapsed.append((row, corner))
            lines.append("| %s | %s | %s | %s | %s | %s |" % (
                row.name + (" (stretch)" if row.stretch else ""), short, limit_text(row), row.unit,
                " | ".join(cells), moved + " | " + outcome))
    return lines, collapsed


def crossing_table(rows, results, crossings):
    lines = ["| Crossing | Row | Limit | Unit | Base corner | Crossing | Margin | Outcome |",
             "|---|---|---|---|---|---|---|---|"]
    misses = []
    for name in crossings:
        corner = CROSSINGS[name][0]
        for row in rows:
            if row.bench not in CROSSING_BENCHES or corner not in row.corners:
                continue
            found = results.get("%s:%s" % (row.bench, name))
            if found is None or found.state == "not run":
                continue
            base, base_room, base_why = judge(row, results.get("%s:%s_w1" % (row.bench, SHORT[corner])))
            value, room, why = judge(row, found)
            if why:
                cells, outcome = [why, ""], "no figure"
                misses.append((name, row, why))
            else:
                cells, outcome = [number(value), "%+.4g" % room], "met" if room >= 0 else "missed"
                if room < 0:
                    if not base_why and base_room < 0:
                        outcome = "missed, as at the base corner"
                    misses.append((name, row, "%s %s against %s, %s" % (
                        number(value), row.unit, limit_text(row),
                        "no figure at the base corner" if base_why else
                        "%s at the base corner" % number(base))))
            lines.append("| %s | %s | %s | %s | %s | %s | %s |" % (
                name, row.name, limit_text(row), row.unit,
                "no figure" if base_why else number(base), " | ".join(cells), outcome))
    return lines, misses


def runs_table(results):
    lines = ["| Run folder | Bench | Corner | Parameters | Figures from | CPU minutes | Run |",
             "|---|---|---|---|---|---|---|"]
    for result in results:
        point = result.point
        if result.state == "not run":
            continue
        cpu = result.figures.get("bench_cpu_minutes")
        lines.append("| %s | %s | %s | %s | %s | %s | %s |" % (
            point.folder, point.bench, point.corner,
            ", ".join("%s=%g" % item for item in point.overrides.items()),
            "model" if point.bench == "model" else "schematic",
            "" if cpu is None else "%.1f" % cpu,
            "%s, %s" % (result.source, result.state) + (" (%s)" % short(result.reason) if result.reason else "")))
    return lines


# Hand-written explanations of moves and misses, keyed by row. These are notes read
# from the runs named in the document, not computed, and must be revised when the
# runs change.
NOTES = {
    "window_lead, window_close":
        "The window bench stops at ss with doubled wire loads (run window_ss_w2). seld does "
        "not rise after the select window that opens at 11.55 ns, so neither margin is measured. The acquisition bench at the same point gives a lead of "
        "29.4 ps at N = 16 against 36 (acquire_ss_w2), where it gives 51.2 ps with the normal "
        "wire loads (acquire_ss_w1). The same folder holds the bench's own copy at 0 C, which "
        "gives a lead of 38.1 ps and a handover of -18.0 ps, and the handover must stay positive.",
    "acquire_div_stalls":
        "At ss with doubled wire loads the 5.0 GHz case needs band 15 at vctrl 0.301 V in place "
        "of band 13 at 0.348 V, and the window bound grows from 707 to 901 ps (runs acquire_ss_w1 "
        "and acquire_ss_w2). With the reference stopped mid-run vctrl then drifts by -7.9 mV a "
        "period against -0.8 mV, and div stalls in that case (n16_ref_stops).",
    "duty_56":
        "At ss the row is met by 0.004 points with the normal wire loads (1.004, spine_ss_w1). "
        "The doubled loads add 8.2 ps to the spine's delay (206.0 to 214.2 ps) and 0.4 fF to its "
        "input (spine_ss_w2), and the correction falls to 0.909 points.",
    "cold_lock, relock, bandwidth, jitter":
        "The model bench stops at ss with doubled wire loads (run model_ss_w2), because its "
        "fits find no select window that closes without a reference edge. In its correction "
        "runs early errors of 53.7 to 276.9 ps keep the same residual after the window.",
    "duty rows at the crossings":
        "The spine line is a ladder of ideal passives, and its correction follows the passive "
        "scales more than the devices. Fast passives at ss take duty_44 from 0.932 to 0.133 "
        "points (spine_ss_fast_passives), and slow passives at ff take it from 0.490 to 0.964 "
        "(spine_ff_slow_passives).",
    "acquire rows at ss_cold":
        "The acquisition bench stops at ss and 0 C (run acquire_ss_cold) before any acquisition "
        "case runs. In one of its free-ring fit runs (vctrl 0.22, 0.35 and 0.48 V) the feedback "
        "gives fewer than three periods after 0.6 ns, while the ring bench at the same point "
        "measures every band at 0.20, 0.35 and 0.50 V (ring_ss_cold).",
    "acquire rows at ss_fast_passives":
        "The acquisition bench stops at ss with fast passives (run acquire_ss_fast_passives), "
        "because ngspice's time step collapses at node refin 30.07 ns into the pump's bias "
        "settling deck. That deck comes from benches/pdcp.py and runs trap alone, without the "
        "gear rerun that the pdcp bench gives its other decks, so this is a stop of the bench "
        "and not yet a finding on the pump.",
    "filter_capacitance_ceiling at the crossings":
        "The filter capacitor follows cap_scale alone, so the crossings with slow passives give "
        "the slow corner's 0.2796 pF against 0.260, which the slow corner already misses.",
}


def document(rows, all_rows, results, crossings, command_line, left_out):
    by_key = {result.point.key(): result for result in results}
    rows = report_rows(rows)
    out = ["# Doubled wire loads and corner crossings", "",
           "Generated by benches/wire_report.py (`make wire-report`) from the runs listed at the end. "
           "Do not edit by hand.", "", "Command: `%s`" % command_line, ""]

    out += ["Every local net in the cells carries 0.15 fF plus an estimated wire load scaled by "
            "`wire_scale`. Nothing analog is drawn, so we run the benches again with the wire loads "
            "doubled (`--at wire_scale=2`) and compare each row's margin with the one at the normal "
            "wire loads. A margin is the distance from the figure to the nearer limit in the row's "
            "unit, positive when the row is met. Moved is the margin at wire_scale 2 less the margin "
            "at wire_scale 1, so a negative move is a loss.", "",
            "Rows that carry their own `at` are not listed on their own. The doubled-wire stretch "
            "rows (`*_wire2`) are the wire_scale 2 column of their base rows, and the cold window "
            "rows (`window_*_cold`) are the window rows at the ss_cold crossing.", ""]

    out += ["## Margins at wire_scale 1 and 2", ""]
    table, collapsed = wire_table(rows, by_key)
    outcomes = [line.rsplit("|", 2)[1].strip() for line in table[2:]]
    counted = {name: outcomes.count(name) for name in ("holds", "collapses", "recovers", "missed at both", "incomplete")}
    out += ["Of %d row and corner pairs with a run, %d hold their row at both wire scales, %d collapse "
            "(met at 1, missed at 2), %d recover, %d are missed at both and %d lack a figure at one "
            "scale." % (len(outcomes), counted["holds"], counted["collapses"], counted["recovers"],
                        counted["missed at both"], counted["incomplete"]), ""]
    out += table + [""]
    if collapsed:
        out += ["These rows are met with the normal wire loads and missed with doubled ones:", ""]
        for row, corner in collapsed:
            noted = any(row.name in key.replace(",", " ").split() for key in NOTES)
            note = "see the written notes" if noted else "no written note"
            out.append("- %s at %s (%s)" % (row.name, SHORT.get(corner, corner), note))
        out.append("")

    out += ["## Corner crossings", "",
            "Each block's shortest bench is run once at the crossings that the ranges allow, outside "
            "CI and at wire_scale 1. A row is judged at a crossing when it applies at the crossing's "
            "base corner, and the base corner's own figure is shown beside it.", "",
            "| Crossing | Base corner | Changed | Meaning |", "|---|---|---|---|"]
    for name in crossings:
        corner, overrides, about = CROSSINGS[name]
        out.append("| %s | %s | %s | %s |" % (
            name, corner, ", ".join("%s=%g" % item for item in overrides.items()), about))
    out += ["", "| Bench | Blocks |", "|---|---|"]
    out += ["| %s | %s |" % (bench, ", ".join(blocks)) for bench, blocks in CROSSING_BENCHES.items()]
    out.append("")
    table, misses = crossing_table(rows, by_key, crossings)
    out += table + [""]
    if misses:
        out += ["These rows are missed or have no figure at a crossing:", ""]
        out += ["- %s at %s: %s" % (row.name, name, what) for name, row, what in misses]
        out.append("")

    if NOTES:
        out += ["## Written notes", "",
                "These notes are written by hand in the generator from the runs listed below. "
                "They are not computed and may lag the tables.", ""]
        out += ["- %s: %s" % item for item in NOTES.items()]
        out.append("")

    out += ["## Not run", ""]
    missing = [r for r in results if r.state == "not run"]
    if missing or left_out:
        out += ["| Bench | Points | Rows | Reason |", "|---|---|---|---|"]
        groups = {}
        for result in missing:
            groups.setdefault((result.point.bench, result.reason), []).append(result.point.label)
        for (bench, why), labels in groups.items():
            names = [row.name for row in rows if row.bench == bench]
            out.append("| %s | %s | %s | %s |" % (bench, ", ".join(labels), ", ".join(names), why))
        for bench, why in left_out.items():
            names = [row.name for row in all_rows if row.bench == bench]
            if names:
                out.append("| %s | every | %s | %s |" % (bench, ", ".join(names), why))
        out.append("")
    else:
        out += ["Every planned run was made.", ""]

    out += ["## Runs", "",
            "Folders are under the project's root. Figures of the model bench come from the loop "
            "model fitted to schematic decks, and all others come from transistor-level schematic decks.", ""]
    out += runs_table(results) + [""]
    return "\n".join(out)


def parse_pairs(items, what):
    pairs = {}
    for item in items:
        key, sep, value = item.partition("=")
        if not sep or not key or not value:
            raise SystemExit("%s needs KEY=VALUE, got %r" % (what, item))
        pairs[key] = value
    return pairs


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--output", default=OUTPUT)
    parser.add_argument("--benches", nargs="+", default=BENCHES, choices=BENCHES)
    parser.add_argument("--corners", nargs="+", help="default: every corner of the configuration")
    parser.add_argument("--crossings", nargs="*", default=list(CROSSINGS), choices=list(CROSSINGS))
    parser.add_argument("--only", choices=["wire", "crossing"],
                        help="start runs of this part only and take the other from existing folders")
    parser.add_argument("--reuse-existing", action="store_true",
                        help="take a planned run from its folder when that holds a finished run")
    parser.add_argument("--reuse", action="append", default=[], metavar="BENCH:POINT=FOLDER",
                        help="take a run from another folder, POINT being tt_w2 or ss_cold for example")
    parser.add_argument("--no-run", action="store_true", help="start no simulation")
    parser.add_argument("--reason", action="append", default=[], metavar="BENCH[:POINT]=TEXT",
                        help="why a bench or a run was not made, for the document")
    parser.add_argument("--jobs", type=int, default=1,
                        help="signoff sims at a time; some benches run two decks at once themselves")
    args = parser.parse_args(argv)

    corners, all_rows = read_config(args.config)
    wire_corners = args.corners or list(corners)
    for corner in wire_corners:
        if corner not in corners:
            parser.error("unknown corner %s" % corner)
    reuse = parse_pairs(args.reuse, "--reuse")
    reasons = parse_pairs(args.reason, "--reason")
    points = plan(corners, args.benches, wire_corners, args.crossings)
    known = {point.key() for point in points}
    for key in reuse:
        if key not in known:
            parser.error("--reuse %s matches no planned run" % key)

    chosen, to_run, results = {}, [], {}
    for point in points:
        if point.key() in reuse:
            point.folder = reuse[point.key()]
            chosen[point.key()] = "reused"
        elif args.reuse_existing and finished(point):
            chosen[point.key()] = "reused"
        elif args.no_run or (args.only and point.part != args.only):
            if finished(point):
                chosen[point.key()] = "reused"
            else:
                why = reasons.get(point.key()) or reasons.get(point.bench) or "not started by this generation"
                results[point.key()] = Result(point, "not run", why)
        else:
            to_run.append(point)
            chosen[point.key()] = "run here"

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        for point in pool.map(lambda p: run(p, args.config, corners), to_run):
            print("ran %s" % point.folder, flush=True)

    for point in points:
        if point.key() not in results:
            result = read_run(point, corners)
            result.source = chosen[point.key()]
            results[point.key()] = result

    rows = [row for row in all_rows if row.bench in args.benches]
    left_out = dict(NO_WIRES)
    for row in all_rows:
        if row.bench not in args.benches and row.bench not in left_out:
            left_out[row.bench] = reasons.get(row.bench, "bench not selected")
    ordered = [results[point.key()] for point in points]
    command_line = shlex.join(["python3", "benches/wire_report.py"] + list(argv if argv is not None else sys.argv[1:]))
    text = document(rows, all_rows, ordered, args.crossings, command_line, left_out)
    (ROOT / args.output).write_text(text)
    print("wrote %s" % args.output)

    failed = [r for r in ordered if r.state == "failed"]
    for result in failed:
        print("run failed: %s (%s)" % (result.point.folder, result.reason), file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
