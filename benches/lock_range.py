#!/usr/bin/env python3
"""vctrl range that lock can use, from the ring bench's tuning tables."""

import argparse
import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from licspine.measure import MeasureError  # noqa: E402

FREF = 312.5e6
RATIOS = range(12, 17)
COUNT = 64          # reference cycles of one search count
COUNT_ERROR = 1     # edges that a count can gain or lose


def read_table(path):
    """Tuning table of a ring bench run as (vctrl points, freq[band, point])."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
        points = sorted({float(r["vctrl"]) for r in rows})
        bands = sorted({int(r["band"]) for r in rows})
        freq = np.full((len(bands), len(points)), np.nan)
        for r in rows:
            freq[bands.index(int(r["band"])), points.index(float(r["vctrl"]))] = float(r["freq_hz"])
    except (OSError, KeyError, ValueError, TypeError) as err:
        raise MeasureError("%s: %s" % (path, err))
    if not rows or bands != list(range(len(bands))) or len(points) < 3 or not np.all(np.isfinite(freq)):
        raise MeasureError("%s: incomplete tuning table" % path)
    return np.array(points), freq


def band_curve(points, freq_band):
    """Parabola of frequency against vctrl through one band's table points."""
    if np.any(np.diff(freq_band) <= 0):
        raise MeasureError("a band does not rise with vctrl")
    return np.polyfit(points, freq_band, len(points) - 1)


def vctrl_at(points, freq_band, target):
    """vctrl at which one band runs at target, inside the table's span only."""
    poly = band_curve(points, freq_band)
    roots = np.roots(np.polysub(poly, [target]))
    real = [float(r.real) for r in roots if abs(r.imag) < 1e-9
            and points[0] - 1e-9 <= r.real <= points[-1] + 1e-9]
    if len(real) != 1:
        raise MeasureError("%.4g GHz is outside the band's table (%.4g to %.4g GHz)"
                           % (target / 1e9, freq_band[0] / 1e9, freq_band[-1] / 1e9))
    return real[0]


def kept_span(preset_freq, band, count_error=COUNT_ERROR):
    """Lowest and highest target that the search can leave on this band.

    The search keeps the band whose count is nearer COUNT, which puts the boundary
    between two bands half-way between their frequencies at the preset. A count one
    edge off on each of the two bands moves that boundary by 2 edges in 2 * COUNT.
    """
    stretch = 2 * count_error / (2 * COUNT)
    low, high = 0.0, np.inf
    if band > 0:
        low = 0.5 * (preset_freq[band - 1] + preset_freq[band]) / (1 + stretch)
    if band < len(preset_freq) - 1:
        high = 0.5 * (preset_freq[band] + preset_freq[band + 1]) / (1 - stretch)
    return low, high


def lock_range(points, freq, preset, targets, count_error=COUNT_ERROR):
    """Lowest and highest lock vctrl over every band that the search can keep for a
    target between min(targets) and max(targets), with the band and target of each end."""
    points = np.asarray(points, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 2 or freq.shape[1] != points.size or not np.all(np.isfinite(freq)):
        raise MeasureError("frequency table must be bands x vctrl points")
    if not points[0] < preset < points[-1]:
        raise MeasureError("preset %.3f V is outside the table" % preset)
    preset_freq = np.array([np.polyval(band_curve(points, f), preset) for f in freq])
    if np.any(np.diff(preset_freq) <= 0):
        raise MeasureError("bands are out of order at the preset")
    fmin, fmax = min(targets), max(targets)
    ends = []
    for band in range(freq.shape[0]):
        low, high = kept_span(preset_freq, band, count_error)
        low, high = max(low, fmin), min(high, fmax)
        if low > high:
            continue
        ends.append((vctrl_at(points, freq[band], low), band, low))
        ends.append((vctrl_at(points, freq[band], high), band, high))
    if not ends:
        raise MeasureError("no band reaches the targets")
    return min(ends), max(ends)


def ratio_locks(points, freq, preset, ratios=RATIOS, fref=FREF):
    """Band that the nearest-count search keeps and its lock vctrl, for each ratio."""
    preset_freq = np.array([np.polyval(band_curve(points, f), preset) for f in freq])
    out = {}
    for n in ratios:
        target = n * fref
        band = int(np.argmin(np.abs(preset_freq - target)))
        out[n] = (band, vctrl_at(points, freq[band], target))
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("tables", nargs="+", help="CORNER=tuning.csv from the ring bench")
    parser.add_argument("--vdd", nargs="+", type=float, required=True,
                        help="supply of each corner, in the order of the tables")
    args = parser.parse_args()
    if len(args.vdd) != len(args.tables):
        parser.error("one --vdd for each table")
    targets = [n * FREF for n in RATIOS]
    lows, highs = [], []
    for spec, vdd in zip(args.tables, args.vdd):
        corner, _, path = spec.partition("=")
        points, freq = read_table(path)
        low, high = lock_range(points, freq, vdd / 2, targets)
        lows.append(low[0])
        highs.append(high[0])
        print("%s: lock vctrl %.3f V (band %d at %.3f GHz) to %.3f V (band %d at %.3f GHz)"
              % (corner, low[0], low[1], low[2] / 1e9, high[0], high[1], high[2] / 1e9))
        for n, (band, v) in ratio_locks(points, freq, vdd / 2).items():
            print("%s: N = %d band %d lock vctrl %.3f V" % (corner, n, band, v))
    print("lock_vctrl_low = %.4f" % min(lows))
    print("lock_vctrl_high = %.4f" % max(highs))


if __name__ == "__main__":
    main()
