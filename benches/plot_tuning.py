#!/usr/bin/env python3
"""Plot a ring tuning.csv as one curve a band."""

import argparse
import csv
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def read(path):
    curves = defaultdict(list)
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"band", "vctrl", "freq_hz"} <= set(reader.fieldnames):
            raise SystemExit("%s: expected columns band, vctrl, freq_hz" % path)
        for row in reader:
            curves[int(row["band"])].append((float(row["vctrl"]), float(row["freq_hz"])))
    if not curves:
        raise SystemExit("%s: no rows" % path)
    return {band: sorted(points) for band, points in sorted(curves.items())}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("csv", type=Path)
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots" / "tuning.png")
    parser.add_argument("--title", default="ring tuning")
    args = parser.parse_args()

    curves = read(args.csv)
    colours = plt.get_cmap("viridis")
    fig, ax = plt.subplots(figsize=(4.5, 3.4), dpi=110)
    for band, points in curves.items():
        vctrl, freq = zip(*points)
        ax.plot(vctrl, [f / 1e9 for f in freq], marker=".", lw=1,
                color=colours(band / max(15, len(curves) - 1)))
        ax.annotate(str(band), (vctrl[-1], freq[-1] / 1e9), fontsize=6,
                    xytext=(2, 0), textcoords="offset points", va="center")

    # output range
    ax.axhspan(3.75, 5.0, color="0.9", zorder=0)
    ax.set_xlabel("vctrl (V)")
    ax.set_ylabel("frequency (GHz)")
    ax.set_title(args.title, fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(args.out)


if __name__ == "__main__":
    main()
