#!/usr/bin/env python3
"""Phase noise by source from a model run's jitter_spectra.csv (model estimate)."""

import argparse
import csv
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from licspine import jitter  # noqa: E402

COLUMNS = {"ratio", "fout_hz", "source", "freq_hz", "timing_psd"}


def read(path):
    curves = defaultdict(list)
    fout = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not COLUMNS <= set(reader.fieldnames):
            raise SystemExit("%s: expected columns %s" % (path, ", ".join(sorted(COLUMNS))))
        for row in reader:
            ratio = int(row["ratio"])
            fout[ratio] = float(row["fout_hz"])
            curves[(ratio, row["source"])].append((float(row["freq_hz"]), float(row["timing_psd"])))
    if not curves:
        raise SystemExit("%s: no rows" % path)
    return fout, {key: np.array(sorted(points)) for key, points in curves.items()}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spectra")
    parser.add_argument("png")
    parser.add_argument("--run", required=True, help="the run folder's name, printed on the plot")
    args = parser.parse_args()
    fout, curves = read(args.spectra)
    ratios = sorted(fout, reverse=True)

    figure, axes = plt.subplots(1, len(ratios), figsize=(4.2 * len(ratios), 3.4), sharey=True, squeeze=False)
    for axis, ratio in zip(axes[0], ratios):
        total = None
        for source in jitter.GROUPS:
            points = curves.get((ratio, source))
            if points is None:
                continue
            axis.semilogx(points[:, 0], jitter.phase_noise_dbc(points[:, 1], fout[ratio]), label=source)
            total = points[:, 1] if total is None else total + points[:, 1]
        axis.semilogx(points[:, 0], jitter.phase_noise_dbc(total, fout[ratio]), "k", lw=1.5, label="total")
        axis.set_title("N = %d, %.2f GHz" % (ratio, fout[ratio] * 1e-9), fontsize=9)
        axis.set_xlabel("offset (Hz)")
        axis.grid(True, which="both", lw=0.3)
    axes[0][0].set_ylabel("L(f) (dBc/Hz)")
    axes[0][-1].legend(fontsize=7)
    figure.suptitle("Phase noise by source at ss, model estimate (run %s)" % args.run, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.png, dpi=90)


if __name__ == "__main__":
    main()
