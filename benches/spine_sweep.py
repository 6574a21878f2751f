#!/usr/bin/env python3
"""Length, frequency and driver-strength sweep of the spine, merged into doc/spine_sweep.csv."""

import argparse
import csv
import importlib.util
import math
import os
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# One BLAS thread: with ngspice on the other cores, spinning BLAS threads make the
# line's small filament solves slow down many times over.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
sys.path.insert(0, str(ROOT))

from licspine import line, spice, spine_measure  # noqa: E402

_spec = importlib.util.spec_from_file_location("spine_bench", ROOT / "benches" / "spine.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

LENGTHS = (1.0, 2.0, 3.0, 4.0, 5.0, 6.0)
FREQUENCIES = (3.5, 4.0, 4.5, 5.0, 5.5, 6.0)
DRIVERS = (0.5, 0.75, 1.0, 1.5)
STRONGER = 1.1
SCALED = ("Nmp2", "Nmn2", "Nmp3", "Nmn3", "Nmp4", "Nmn4", "Nmp5", "Nmn5")
COMMAND = "python3 benches/spine_sweep.py"
FIELDS = ["corner", "length_mm", "frequency_ghz", "driver_scale", "driver_ohms",
          "in_44", "far1_44", "far3_44", "correction1_44", "correction3_44",
          "in_56", "far1_56", "far3_56", "correction1_56", "correction3_56",
          "delay_ps", "delay_change_ps"]


# Corner set-up

def standalone_corner(name, workdir):
    limits = tomllib.loads((ROOT / "signoff" / "licspine.limits.toml").read_text())
    corners = {c["name"]: c for c in limits["corner"]}
    if name not in corners:
        raise SystemExit("unknown corner %s (have %s)" % (name, ", ".join(corners)))
    entry = corners[name]
    params = dict(entry.get("params", {}))
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    header = [".include %s/asap7/models/ngspice/7nm_%s.pm" % (pdk, entry["process"].upper()),
              ".option seed=1", ".temp %g" % entry["temp"], ".param vdd=%g" % entry["vdd"]]
    header += [".param %s=%g" % item for item in params.items()]
    folder = Path(workdir) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    cells = (ROOT / "circuits" / "spine_driver.sp").read_text()
    (folder / "cells.spice").write_text(cells)
    return spice.Corner(name=name, process=entry["process"], vdd=entry["vdd"], temp=entry["temp"],
                        res_scale=params.get("res_scale", 1.0), cap_scale=params.get("cap_scale", 1.0),
                        ind_scale=params.get("ind_scale", 1.0), wire_scale=params.get("wire_scale", 1.0),
                        header=folder / "header.spice", netlist=folder / "cells.spice", workdir=folder)


def subckt(text, name):
    match = re.search(r"(?ims)^\.subckt\s+%s\b.*?^\.ends\b[^\n]*" % re.escape(name), text)
    if not match:
        raise SystemExit("no subcircuit %s in the netlist" % name)
    return match.group(0)


# Variants

def scaled_driver(text, factor, name):
    """The driver with its pre-driver and output stage scaled by `factor`, renamed."""
    def scale(match):
        fins = max(1, round(int(match.group(2)) * factor))
        length = re.search(r"\bl=(\d+)n", match.group(0))
        sigma = 0.032 / math.sqrt(fins * (int(length.group(1)) if length else 20) / 20)
        rest = re.sub(r"agauss\(0,[^,]+,1\)", "agauss(0,%.4g,1)" % sigma, match.group(3))
        return "%snfin=%d%s" % (match.group(1), fins, rest)

    out = []
    for row in text.splitlines():
        if row.split()[:1] and row.split()[0] in SCALED:
            row = re.sub(r"^(.*?)nfin=(\d+)(.*)$", scale, row)
        out.append(row)
    text = "\n".join(out)
    return re.sub(r"(?im)^(\.(?:subckt|ends)\s+)spine_driver\b", r"\g<1>" + name, text)


def spine_variant(name, driver, segment):
    text = (ROOT / "circuits" / "spine.sp").read_text()
    text = re.sub(r"\bspine_driver\b", driver, text)
    text = re.sub(r"\bspine_line\b", segment, text)
    return re.sub(r"(?im)^(\.(?:subckt|ends)\s+)spine\b", r"\g<1>" + name, text)


def tag(value):
    return ("%g" % value).replace(".", "p")


class Sweep:
    def __init__(self, corner, lengths, drivers):
        self.corner = corner
        self.level = corner.vdd / 2
        self.params = line.derive()
        base = subckt(corner.netlist.read_text(), "spine_driver")
        cells = []
        for factor in sorted(set(drivers) | {f * STRONGER for f in drivers}):
            cells.append(scaled_driver(base, factor, "driver_%s" % tag(factor)))
        for length in lengths:
            cells.append(line.ladder(self.params, length, name="line_%s" % tag(length)))
            for factor in sorted(set(drivers) | {f * STRONGER for f in drivers}):
                cells.append(spine_variant("spine_%s_%s" % (tag(length), tag(factor)),
                                           "driver_%s" % tag(factor), "line_%s" % tag(length)))
        self.cells = "\n".join(cells) + "\n"

    def preamble(self):
        return self.corner.preamble(seed=1, mismatch=False) + self.cells

    def driver_ohms(self, factor):
        name = "ohms_%s" % tag(factor)
        result = spice.run(bench.driver_deck(self.preamble(), self.corner.vdd, "driver_%s" % tag(factor)), name,
                           self.corner.workdir / "sub" / name)
        return max(result.get("ohms_up"), result.get("ohms_down"))

    def point(self, length, frequency, factor):
        variant = "spine_%s_%s" % (tag(length), tag(factor))
        stronger = "spine_%s_%s" % (tag(length), tag(factor * STRONGER))
        cases = [("d44", 0.44, variant), ("d56", 0.56, variant), ("d50", 0.50, variant),
                 ("s50", 0.50, stronger)]
        name = "l%s_f%s_d%s" % (tag(length), tag(frequency), tag(factor))
        folder = self.corner.workdir / "sub" / name
        deck = bench.transient(cases, frequency * 1e9, self.corner.vdd, "waves.dat",
                               self.preamble())
        spice.run(deck, name, folder)
        waves = bench.Waves(folder / "waves.dat", [c[0] for c in cases])
        row = {"corner": self.corner.name, "length_mm": length, "frequency_ghz": frequency,
               "driver_scale": factor}
        for case, label in (("d44", "44"), ("d56", "56")):
            d_in, d_far1, d_far3 = waves.duties(case, self.level)
            row["in_" + label] = d_in
            row["far1_" + label] = d_far1
            row["far3_" + label] = d_far3
            row["correction1_" + label] = spine_measure.correction(d_in, d_far1)
            row["correction3_" + label] = spine_measure.correction(d_in, d_far3)
        delay = waves.delay("d50", self.level)
        row["delay_ps"] = delay * 1e12
        row["delay_change_ps"] = (waves.delay("s50", self.level) - delay) * 1e12
        return row


def merge(path, corner, rows, command=COMMAND):
    """Rows of other corners are kept, so the file holds the last run of each corner."""
    kept = []
    if path.is_file():
        lines = [l for l in path.read_text().splitlines() if not l.startswith("#")]
        kept = [r for r in csv.DictReader(lines) if r.get("corner") != corner]
    with path.open("w", newline="") as handle:
        handle.write("# generated by %s at each corner (make spine-sweep); do not edit\n" % command)
        writer = csv.DictWriter(handle, fieldnames=FIELDS)
        writer.writeheader()
        for row in kept:
            writer.writerow({k: row.get(k, "") for k in FIELDS})
        for row in rows:
            writer.writerow({k: ("%.4g" % v if isinstance(v, float) else v) for k, v in row.items()})


def summary(rows, frequency=5.0):
    at = [r for r in rows if abs(r["frequency_ghz"] - frequency) < 1e-6]
    for r in sorted(at, key=lambda r: (r["driver_scale"], r["length_mm"])):
        print("# %.1f GHz driver x%-5g %4.1f mm (%5.1f ohm): 3 segments %+5.2f / %+5.2f points, "
              "1 segment %+5.2f / %+5.2f, delay %6.1f ps, stronger %+5.2f ps"
              % (frequency, r["driver_scale"], r["length_mm"], r["driver_ohms"],
                 r["correction3_44"], r["correction3_56"], r["correction1_44"], r["correction1_56"],
                 r["delay_ps"], r["delay_change_ps"]))


def plot(path, table, frequency=5.0):
    """Worse of the two corrections after three segments against length, one line per corner and driver."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    lines = [l for l in table.read_text().splitlines() if not l.startswith("#")]
    rows = [r for r in csv.DictReader(lines) if abs(float(r["frequency_ghz"]) - frequency) < 1e-6]
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for key in sorted({(r["corner"], float(r["driver_scale"])) for r in rows}):
        points = sorted((float(r["length_mm"]),
                         min(float(r["correction3_44"]), float(r["correction3_56"])))
                        for r in rows if (r["corner"], float(r["driver_scale"])) == key)
        axes.plot(*zip(*points), marker="o", label="%s, driver x%g" % key)
    axes.axhline(1.0, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("segment length (mm)")
    axes.set_ylabel("correction, 3 segments (points)")
    axes.set_title("Spine at %.1f GHz, worse of 44 %% and 56 %%, no mismatch" % frequency, fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=72)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner of signoff/licspine.limits.toml, when run standalone")
    parser.add_argument("--lengths", type=float, nargs="+", default=LENGTHS)
    parser.add_argument("--frequencies", type=float, nargs="+", default=FREQUENCIES, help="GHz")
    parser.add_argument("--drivers", type=float, nargs="+", default=DRIVERS, help="driver scale")
    parser.add_argument("--csv", type=Path, default=ROOT / "doc" / "spine_sweep.csv")
    parser.add_argument("--workdir", type=Path, default=ROOT / "build" / "spine_sweep")
    parser.add_argument("--plot", type=Path, help="only redraw this plot from the CSV")
    args = parser.parse_args()
    if args.plot:
        plot(args.plot, args.csv)
        return

    if os.environ.get("SIGNOFF_HEADER"):
        corner = spice.Corner.from_env()
    elif args.corner:
        corner = standalone_corner(args.corner, args.workdir)
    else:
        parser.error("give --corner when not run by signoff")

    sweep = Sweep(corner, args.lengths, args.drivers)
    ohms = {factor: sweep.driver_ohms(factor) for factor in args.drivers}
    points = [(l, f, d) for d in args.drivers for l in args.lengths for f in args.frequencies]
    with ThreadPoolExecutor(max_workers=bench.WORKERS) as pool:
        rows = list(pool.map(lambda p: sweep.point(*p), points))
    for row in rows:
        row["driver_ohms"] = ohms[row["driver_scale"]]

    grid = " --lengths %s --frequencies %s --drivers %s" % tuple(
        " ".join("%g" % v for v in values) for values in (args.lengths, args.frequencies, args.drivers))
    merge(args.csv, corner.name, rows, COMMAND + grid)
    summary(rows)
    best = max((r for r in rows if abs(r["frequency_ghz"] - 5.0) < 1e-6),
               key=lambda r: min(r["correction3_44"], r["correction3_56"]), default=None)
    if best:
        print("best_length_mm = %g" % best["length_mm"])
        print("best_driver_scale = %g" % best["driver_scale"])
        print("best_correction_pts = %.3f" % min(best["correction3_44"], best["correction3_56"]))


if __name__ == "__main__":
    main()
