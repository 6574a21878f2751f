import numpy as np
import pytest

from licspine.measure import MeasureError
from licspine.ring_measure import (branch_offset, cycle_edges, edge_shift, frequency, injection_beta,
                                   mean_between, overlap_min, overlaps, slopes)

VCTRL = (0.20, 0.35, 0.50)


def square(freq, stop, step=1e-12, delay=0.0):
    t = np.arange(0, stop, step)
    v = np.where(((t - delay) * freq) % 1.0 < 0.5, 0.7, 0.0)
    return t, v


def ladder(centres, fine=0.2):
    # each band spans +-fine/2 around its centre, linear in vctrl
    centres = np.asarray(centres, dtype=float)
    return np.array([[c * (1 - fine / 2), c, c * (1 + fine / 2)] for c in centres])


# frequency

def test_frequency_of_a_known_square_wave():
    t, v = square(5e9, 3e-9, delay=30e-12)
    assert frequency(t, v, 0.35) == pytest.approx(5e9, rel=1e-3)


def test_frequency_skips_the_start_up_edge():
    # a short first cycle (100 ps) before a steady 250 ps period
    rises = np.concatenate([[10e-12], 110e-12 + 250e-12 * np.arange(8)])
    t = np.arange(0, 2.2e-9, 1e-12)
    v = np.zeros_like(t)
    for r in rises:
        v[(t >= r) & (t < r + 50e-12)] = 0.7
    assert cycle_edges(t, v, 0.35)[0] == pytest.approx(110e-12, abs=1e-12)
    assert frequency(t, v, 0.35) == pytest.approx(4e9, rel=1e-3)
    assert frequency(t, v, 0.35, skip=0) > 4.1e9


def test_frequency_needs_whole_cycles():
    t, v = square(1e9, 2.2e-9, delay=30e-12)
    with pytest.raises(MeasureError):
        frequency(t, v, 0.35)


def test_frequency_of_a_flat_wave_fails():
    t = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(MeasureError):
        frequency(t, np.zeros_like(t), 0.35)


# supply average

def test_mean_between_known_values():
    t = np.linspace(0, 1e-9, 1001)
    v = np.where(t < 0.5e-9, 1e-3, 3e-3)
    assert mean_between(t, v, 0.0, 1e-9) == pytest.approx(2e-3, rel=1e-2)
    assert mean_between(t, v, 0.6e-9, 1e-9) == pytest.approx(3e-3)
    assert mean_between(t, -v, 0.0, 0.4e-9) == pytest.approx(-1e-3)


def test_mean_between_rejects_bad_input():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        mean_between(t, np.ones(11), 0.5e-9, 0.5e-9)
    with pytest.raises(MeasureError):
        mean_between(t, np.ones(10), 0.0, 1e-9)
    with pytest.raises(MeasureError):
        mean_between(t, np.full(11, np.nan), 0.0, 1e-9)


# overlap

def test_overlap_of_a_known_ladder():
    # 5 % steps and 20 % fine spans: the upper end of band b is 10 % above its
    # centre and the lower end of band b+1 is 10 % below a centre 5 % higher
    centres = 3e9 * 1.05 ** np.arange(16)
    freq = ladder(centres)
    low_next = centres[1:] * 0.9
    high = centres[:-1] * 1.1
    expect = (high - low_next) / (centres[:-1] * 0.2) * 100
    assert overlaps(VCTRL, freq) == pytest.approx(expect)
    worst, pair = overlap_min(VCTRL, freq)
    assert worst == pytest.approx(expect.min())
    assert worst == pytest.approx(77.5)


def test_overlap_gap_is_negative():
    freq = ladder([3e9, 3.9e9])
    worst, pair = overlap_min(VCTRL, freq)
    assert worst < 0
    assert pair == 0


def test_overlap_uses_the_smaller_span():
    freq = np.array([[3.0e9, 3.2e9, 3.4e9], [3.3e9, 3.6e9, 3.9e9]])
    # overlap 0.1 GHz over the smaller span 0.4 GHz
    assert overlaps(VCTRL, freq)[0] == pytest.approx(25.0)
    swapped = np.array([[3.0e9, 3.3e9, 3.6e9], [3.5e9, 3.7e9, 3.9e9]])
    assert overlaps(VCTRL, swapped)[0] == pytest.approx(25.0)


def test_overlap_picks_the_worst_pair_in_both_orders():
    # pairs overlap by 50 % and 12.5 %, in either order
    first = np.array([[3.0e9, 3.2e9, 3.4e9], [3.2e9, 3.4e9, 3.6e9], [3.55e9, 3.75e9, 3.95e9]])
    assert overlap_min(VCTRL, first) == (pytest.approx(12.5), 1)
    second = np.array([[3.0e9, 3.2e9, 3.4e9], [3.35e9, 3.55e9, 3.75e9], [3.55e9, 3.75e9, 3.95e9]])
    assert overlap_min(VCTRL, second) == (pytest.approx(12.5), 0)


def test_overlap_rejects_a_falling_band():
    freq = ladder([3e9, 3.2e9])
    freq[1] = freq[1][::-1]
    with pytest.raises(MeasureError):
        overlaps(VCTRL, freq)


def test_overlap_needs_two_bands():
    with pytest.raises(MeasureError):
        overlaps(VCTRL, ladder([3e9]))


def test_overlap_rejects_garbled_tables():
    with pytest.raises(MeasureError):
        overlaps(VCTRL, np.ones((4, 2)) * 1e9)
    with pytest.raises(MeasureError):
        overlaps(VCTRL, np.array([[1e9, np.nan, 2e9], [1e9, 1.5e9, 2e9]]))
    with pytest.raises(MeasureError):
        overlaps((0.5, 0.35, 0.2), ladder([3e9, 3.2e9]))


# slope

def test_slope_of_an_exponential_curve():
    # f = f0 exp(s v) has (1/f) df/dv = s everywhere
    v = np.array([0.20, 0.35, 0.50])
    freq = np.array([4e9 * np.exp(0.8 * v), 7e9 * np.exp(1.6 * v)])
    s = slopes(v, freq)
    assert s[0] == pytest.approx(0.8, rel=0.02)
    assert s[1] == pytest.approx(1.6, rel=0.03)


def test_slope_sign_follows_the_curve():
    freq = np.array([[5e9, 4.5e9, 4e9]])
    assert np.all(slopes(VCTRL, freq) < 0)


def test_slope_of_a_line_is_exact_at_mid():
    freq = np.array([[4.0e9, 4.3e9, 4.6e9]])
    assert slopes(VCTRL, freq)[0, 1] == pytest.approx(0.3e9 / 0.15 / 4.3e9)


# injection

def test_edge_shift_and_beta():
    free = np.arange(10) * 200e-12
    injected = free.copy()
    injected[2:] += 4e-12
    shift = edge_shift(free, injected, 350e-12, 4)
    assert shift == pytest.approx(4e-12)
    assert injection_beta(shift, 5e-12) == pytest.approx(0.8)
    assert injection_beta(-shift, -5e-12) == pytest.approx(0.8)
    assert injection_beta(shift, -5e-12) == pytest.approx(-0.8)


def test_edge_shift_needs_enough_edges():
    free = np.arange(5) * 200e-12
    with pytest.raises(MeasureError):
        edge_shift(free, free, 500e-12, 4)


def test_edge_shift_rejects_a_lost_edge():
    free = np.arange(10) * 200e-12
    injected = np.delete(free, 4)
    with pytest.raises(MeasureError):
        edge_shift(free, injected, 350e-12, 4)


def test_beta_rejects_a_zero_error():
    with pytest.raises(MeasureError):
        injection_beta(1e-12, 0.0)


def test_branch_offset_known_answer():
    # reference at 0 and 10 ps, output 17 ps later each time, feedback branch 16 ps
    assert branch_offset([0.0, 10e-12], [17e-12, 27e-12], 16e-12) == pytest.approx(1e-12)
    assert branch_offset([10e-12, 0.0], [27e-12, 17e-12], 16e-12) == pytest.approx(1e-12)
    assert branch_offset([0.0, 10e-12], [15e-12, 25e-12], 16e-12) == pytest.approx(-1e-12)


def test_branch_offset_refuses_an_output_that_stayed_on_the_ring_edge():
    # the ring's own edge passed both times, so the output did not follow the reference
    with pytest.raises(MeasureError):
        branch_offset([0.0, 10e-12], [21e-12, 21e-12], 16e-12)
    with pytest.raises(MeasureError):
        branch_offset([0.0, 10e-12], [27e-12, 17e-12], 16e-12)


def test_branch_offset_refuses_garbled_edges():
    with pytest.raises(MeasureError):
        branch_offset([0.0], [17e-12], 16e-12)
    with pytest.raises(MeasureError):
        branch_offset([0.0, float("nan")], [17e-12, 27e-12], 16e-12)
    with pytest.raises(MeasureError):
        branch_offset([0.0, 10e-12], [17e-12], 16e-12)
