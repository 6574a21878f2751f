#!/usr/bin/env python3
"""Capacitance window at vctrl that holds the sampled bandwidth budget at every lock point."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from licspine import filter_measure as fm  # noqa: E402
from licspine import model  # noqa: E402
from licspine.measure import MeasureError  # noqa: E402
import lock_range  # noqa: E402

TREF = model.TREF
FREF = 1 / TREF


def pump_curve(params_path):
    """Small-signal pump current at its zero-charge point against vctrl, from a model Params
    file, as the model's loop gain takes it."""
    params = model.Params.from_json(params_path)

    def current(vctrl):
        offset = model._zero_charge(params, vctrl, params.pump_trim)
        return model._slope(lambda e: params.charge(e, vctrl, params.pump_trim), offset, 1e-12)
    return current


def lock_points(points, freq, preset, ratios=lock_range.RATIOS):
    """(ratio, band, vctrl, relative slope) for every band that the search can keep at each
    ratio, with the preset at `preset`."""
    preset_freq = np.array([np.polyval(lock_range.band_curve(points, f), preset) for f in freq])
    found = []
    for ratio in ratios:
        target = ratio * FREF
        for band in range(freq.shape[0]):
            low, high = lock_range.kept_span(preset_freq, band)
            if not low <= target <= high:
                continue
            curve = lock_range.band_curve(points, freq[band])
            vctrl = lock_range.vctrl_at(points, freq[band], target)
            slope = np.polyval(np.polyder(curve), vctrl) / np.polyval(curve, vctrl)
            found.append((ratio, band, vctrl, float(slope)))
    if not found:
        raise MeasureError("no band holds lock at any ratio")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="+",
                        help="CORNER=TUNING_CSV:VDD:ICP_UA, the ring bench's table, the supply and "
                             "the pdcp bench's pump current")
    parser.add_argument("--pump-params", required=True, help="model Params whose pump curve gives "
                        "the current's move with vctrl")
    parser.add_argument("--pump-at", type=float, required=True,
                        help="pdcp bench's pump current (uA) at the corner of --pump-params")
    parser.add_argument("--preset-tolerance", type=float, default=0.0,
                        help="preset offset from mid-rail to allow for, V")
    parser.add_argument("--low-mhz", type=float, default=8.0)
    parser.add_argument("--high-mhz", type=float, default=26.0)
    args = parser.parse_args()

    gain_low = fm.gain_for_bandwidth(args.low_mhz * 1e6, FREF)
    gain_high = fm.gain_for_bandwidth(args.high_mhz * 1e6, FREF)
    print("g for %.1f MHz = %.4f, for %.1f MHz = %.4f" % (args.low_mhz, gain_low, args.high_mhz, gain_high))
    current = pump_curve(args.pump_params)

    windows = []
    for spec in args.corners:
        corner, _, rest = spec.partition("=")
        path, vdd, icp = rest.rsplit(":", 2)
        points, freq = lock_range.read_table(path)
        scale = float(icp) / args.pump_at
        products, slopes, currents = [], [], []
        for offset in sorted({-args.preset_tolerance, 0.0, args.preset_tolerance}):
            for ratio, band, vctrl, slope in lock_points(points, freq, float(vdd) / 2 + offset):
                icp_here = current(vctrl) * scale
                products.append(slope * icp_here)
                slopes.append(slope)
                currents.append(icp_here)
                print("%s preset %+.0f mV: N = %d band %2d vctrl %.3f V s %.3f /V Icp %.2f uA g(0.25 pF) %.3f"
                      % (corner, offset * 1e3, ratio, band, vctrl, slope, icp_here * 1e6,
                         TREF * slope * icp_here / 0.25e-12))
        low, high = fm.capacitance_window(products, TREF, gain_low, gain_high)
        windows.append((low, high))
        print("%s: s %.3f to %.3f /V, Icp %.2f to %.2f uA, s*Icp %.3f to %.3f uA/V, C %.4f to %.4f pF"
              % (corner, min(slopes), max(slopes), min(currents) * 1e6, max(currents) * 1e6,
                 min(products) * 1e6, max(products) * 1e6, low * 1e12, high * 1e12))
    low = max(w[0] for w in windows)
    high = min(w[1] for w in windows)
    if low > high:
        raise MeasureError("the corners' windows do not overlap")
    print("cap_min_pf = %.4f" % (low * 1e12))
    print("cap_max_pf = %.4f" % (high * 1e12))


if __name__ == "__main__":
    main()
