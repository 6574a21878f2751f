import sys
from pathlib import Path

import numpy as np
import functools

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import filter_window  # noqa: E402
from licspine.measure import MeasureError  # noqa: E402

# pytest.approx's default absolute tolerance of 1e-12 would pass any value in seconds
# or farads, so every comparison here is relative unless it says otherwise
approx = functools.partial(pytest.approx, rel=1e-6, abs=0)

POINTS = np.array([0.20, 0.35, 0.50])


def ladder(gain=2.0, bands=16):
    """Bands 0.3 GHz apart at 0.35 V, each tuning `gain` GHz/V."""
    return np.array([[(3.05 + 0.3 * b + gain * (v - 0.35)) * 1e9 for v in POINTS] for b in range(bands)])


def test_lock_points_slope_known_answer():
    found = filter_window.lock_points(POINTS, ladder(), 0.35)
    assert {ratio for ratio, _, _, _ in found} == set(range(12, 17))
    for ratio, band, vctrl, slope in found:
        target = ratio * 312.5e6
        assert (3.05 + 0.3 * band + 2.0 * (vctrl - 0.35)) * 1e9 == approx(target)
        # a linear band has a relative slope of its gain over the lock frequency
        assert slope == approx(2e9 / target)


def test_lock_points_slope_doubles_with_the_gain():
    single = {(r, b): s for r, b, _, s in filter_window.lock_points(POINTS, ladder(2.0), 0.35)}
    double = {(r, b): s for r, b, _, s in filter_window.lock_points(POINTS, ladder(4.0), 0.35)}
    shared = set(single) & set(double)
    assert shared
    for key in shared:
        assert double[key] == approx(2 * single[key])


def test_lock_points_count_error_keeps_both_bands_near_a_boundary():
    # 3.75 GHz lies 0.1 GHz above band 2 and 0.2 GHz below band 3, within a count of the boundary
    bands = {band for ratio, band, _, _ in filter_window.lock_points(POINTS, ladder(), 0.35) if ratio == 12}
    assert bands == {2, 3}


def test_lock_points_falling_or_missing_bands_fail():
    with pytest.raises(MeasureError):
        filter_window.lock_points(POINTS, -ladder(), 0.35)
    with pytest.raises(MeasureError):
        filter_window.lock_points(POINTS, ladder() * 10, 0.35)
