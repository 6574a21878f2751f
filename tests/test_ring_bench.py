"""The inject mode's choice of the band nearest 5.0 GHz, on a stubbed tuning run."""

import sys
from pathlib import Path

import functools

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import ring  # noqa: E402

# pytest.approx's default absolute tolerance of 1e-12 would pass any value in seconds
# or farads, so every comparison here is relative unless it says otherwise
approx = functools.partial(pytest.approx, rel=1e-6, abs=0)


def ladder(band0_ghz, step_ghz=0.3):
    """run_tuning stand-in: band b runs at band0 + b * step GHz, and the calls are kept."""
    calls = []

    def run_tuning(c, vctrl, bands, tstop, name):
        calls.append(tuple(bands))
        return [(band0_ghz + step_ghz * b) * 1e9 for b in bands], [0.0] * len(bands)

    return run_tuning, calls


@pytest.mark.parametrize("band0, band, halves", [
    (2.0, 10, 1),    # 5.0 GHz inside the fast half: band 10 exactly
    (2.55, 8, 1),    # band 8 at 4.95 GHz, below 5: band 7 is slower still, so one half
    (2.7, 8, 2),     # band 8 at 5.1 GHz and band 7 at 4.8: the slow half is run, band 8 kept
    (2.9, 7, 2),     # band 8 at 5.3 GHz and band 7 at 5.0: the slow half is run, band 7 kept
    (0.5, 15, 1),    # every band below 5 GHz: the fastest
    (5.5, 0, 2),     # every band above 5 GHz: the slowest
])
def test_band_near_5g(monkeypatch, band0, band, halves):
    stub, calls = ladder(band0)
    monkeypatch.setattr(ring, "run_tuning", stub)
    found, freq = ring.band_near_5g(object())
    assert found == band
    assert freq == approx((band0 + 0.3 * band) * 1e9)
    assert len(calls) == halves and calls[0] == ring.GROUPS[1][0]
