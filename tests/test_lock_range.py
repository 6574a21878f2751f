import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import lock_range  # noqa: E402
from licspine.measure import MeasureError  # noqa: E402

POINTS = np.array([0.20, 0.35, 0.50])
TARGETS = [3.75e9, 5.0e9]


def ladder(bands=16):
    """Bands 0.3 GHz apart at 0.35 V, each tuning 2 GHz/V."""
    return np.array([[(3.0 + 0.3 * b + 2.0 * (v - 0.35)) * 1e9 for v in POINTS] for b in range(bands)])


def test_nearest_band_leaves_half_the_spacing_either_side():
    low, high = lock_range.lock_range(POINTS, ladder(), 0.35, TARGETS, count_error=0)
    # half of 0.3 GHz at 2 GHz/V is 75 mV either side of the preset
    assert low[0] == pytest.approx(0.275)
    assert high[0] == pytest.approx(0.425)
    assert low[2] == pytest.approx(low[1] * 0.3e9 + 2.85e9)


def test_a_count_error_widens_the_range():
    low, high = lock_range.lock_range(POINTS, ladder(), 0.35, TARGETS, count_error=1)
    # the shift is relative, so it is largest on the fastest band in reach (band 7 low,
    # band 5 high, where band 6's stretched span runs past 5.0 GHz)
    assert low[:2] == (pytest.approx(0.35 + (4.95 / (65 / 64) - 5.1) / 2), 7)
    assert high[:2] == (pytest.approx(0.35 + (4.65 / (63 / 64) - 4.5) / 2), 5)


def test_ratio_locks_pick_the_nearest_band():
    locks = lock_range.ratio_locks(POINTS, ladder(), 0.35)
    # N = 16 is 5.0 GHz, nearest band 7 (5.1 GHz at the preset), locked 50 mV low
    assert locks[16][0] == 7
    assert locks[16][1] == pytest.approx(0.30)


def test_bad_tables_fail():
    table = ladder()
    with pytest.raises(MeasureError):
        lock_range.lock_range(POINTS, table[::-1], 0.35, TARGETS)
    table[3, 1] = np.nan
    with pytest.raises(MeasureError):
        lock_range.lock_range(POINTS, table, 0.35, TARGETS)
    with pytest.raises(MeasureError):
        lock_range.lock_range(POINTS, ladder(), 0.60, TARGETS)
    # a lock point beyond the table is never extrapolated
    with pytest.raises(MeasureError):
        lock_range.vctrl_at(POINTS, ladder()[0], 4.0e9)


def test_tuning_csv_read_and_garbled_file(tmp_path):
    good = tmp_path / "tuning.csv"
    rows = ["band,vctrl,freq_hz"] + ["%d,%.3f,%.6e" % (b, v, f) for b, band in enumerate(ladder(4))
                                     for v, f in zip(POINTS, band)]
    good.write_text("\n".join(rows) + "\n")
    points, freq = lock_range.read_table(good)
    assert list(points) == pytest.approx(list(POINTS))
    assert freq[2, 1] == pytest.approx(3.6e9)
    bad = tmp_path / "bad.csv"
    bad.write_text("\n".join(rows[:-1] + ["3,0.500,abc"]) + "\n")
    with pytest.raises(MeasureError):
        lock_range.read_table(bad)
    short = tmp_path / "short.csv"
    short.write_text("\n".join(rows[:-1]) + "\n")
    with pytest.raises(MeasureError):
        lock_range.read_table(short)
    with pytest.raises(MeasureError):
        lock_range.read_table(tmp_path / "missing.csv")
