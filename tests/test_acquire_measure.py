import numpy as np
import functools

import pytest

from licspine import acquire_measure as am
from licspine.measure import MeasureError

# pytest.approx's default absolute tolerance of 1e-12 would pass any value in seconds
# or farads, so every comparison here is relative unless it says otherwise
approx = functools.partial(pytest.approx, rel=1e-6, abs=0)

PS = 1e-12
NS = 1e-9


def ring(start, period, count):
    return start + period * np.arange(count)


# windows and their lengths

def test_windows_pairs_and_open_window():
    pulses = am.windows([1 * NS, 4 * NS, 7 * NS], [1.1 * NS, 4.3 * NS], 0.5 * NS, 8 * NS)
    assert pulses == [(1 * NS, 1.1 * NS), (4 * NS, 4.3 * NS), (7 * NS, None)]
    lengths = am.window_lengths(pulses, 8 * NS)
    assert lengths == approx([0.1 * NS, 0.3 * NS, 1 * NS])


def test_windows_skip_before_start():
    assert am.windows([1 * NS, 4 * NS], [1.1 * NS, 4.2 * NS], 2 * NS, 8 * NS) == [(4 * NS, 4.2 * NS)]


def test_windows_garbled():
    with pytest.raises(MeasureError):
        am.windows([2 * NS, 1 * NS], [3 * NS], 0, 8 * NS)
    with pytest.raises(MeasureError):
        am.windows([1 * NS, 2 * NS], [5 * NS], 0, 8 * NS)
    with pytest.raises(MeasureError):
        am.windows([1 * NS], [2 * NS], 3 * NS, 1 * NS)
    with pytest.raises(MeasureError):
        am.window_lengths([], 1 * NS)


# edges of a window

def test_reference_edge_nearest_within_reach():
    refs = [1 * NS, 4.2 * NS]
    assert am.reference_edge(refs, 4.15 * NS, 0.8 * NS) == approx(4.2 * NS)
    assert am.reference_edge(refs, 2.6 * NS, 0.8 * NS) is None
    with pytest.raises(MeasureError):
        am.reference_edge([np.nan], 1 * NS, 1 * NS)


def test_feedback_edge_own_and_swallowed():
    fbi = ring(0, 200 * PS, 10)
    edge, period, projected = am.feedback_edge(fbi, 1.75 * NS, 250 * PS)
    assert edge == approx(1.8 * NS)
    assert period == approx(200 * PS)
    assert not projected

    # the edge after 1.6 ns never came; the next one is two periods on
    gap = np.r_[fbi[:9], 2.0 * NS]
    edge, _, projected = am.feedback_edge(gap, 1.75 * NS, 250 * PS)
    assert edge == approx(1.8 * NS)
    assert projected

    with pytest.raises(MeasureError):
        am.feedback_edge(fbi, -1 * NS, 200 * PS)


def test_action_every_kind():
    assert am.action(0, None, None, 60 * PS, None) == am.OPEN
    assert am.action(0, 150 * PS, None, 60 * PS, 70 * PS) == am.BOUND
    assert am.action(0, 150 * PS, 200 * PS, 60 * PS, 70 * PS) == am.BOUND
    # reference high before the window opens: cut when x rises before the ring edge
    assert am.action(0, 150 * PS, -40 * PS, 60 * PS, 25 * PS) == am.CUT
    assert am.action(0, 150 * PS, -40 * PS, 60 * PS, 70 * PS) == am.KEPT
    # reference inside the window
    assert am.action(0, 150 * PS, 30 * PS, 60 * PS, 40 * PS) == am.CLEAN
    assert am.action(0, 150 * PS, 90 * PS, 60 * PS, 100 * PS) == am.HELD
    with pytest.raises(MeasureError):
        am.action(0, -1 * PS, 30 * PS, 60 * PS, 40 * PS)
    with pytest.raises(MeasureError):
        am.action(0, 150 * PS, -40 * PS, 60 * PS, None)


# correction

def test_correction_full_none_and_sign():
    period = 200 * PS
    own = 1.0 * NS
    # slow ring, error 30 ps, fully replaced: the ring restarts 30 ps earlier
    after = own - 30 * PS + period * np.arange(1, 5)
    fbi = np.r_[ring(0.2 * NS, period, 4), own, after]
    assert am.correction(fbi, own, 30 * PS) == approx(30 * PS)

    # the same edges, ring kept its own phase
    kept = np.r_[ring(0.2 * NS, period, 4), own, own + period * np.arange(1, 5)]
    assert am.correction(kept, own, 30 * PS) == approx(0, abs=1e-15)

    # early ring (error -30 ps) held until the reference moves 30 ps later
    held = np.r_[ring(0.2 * NS, period, 4), own, own + 30 * PS + period * np.arange(1, 5)]
    assert am.correction(held, own, -30 * PS) == approx(30 * PS)
    # moved the wrong way
    assert am.correction(held, own, 30 * PS) == approx(-30 * PS)


def test_correction_too_few_edges():
    with pytest.raises(MeasureError):
        am.correction(np.array([1 * NS, 1.2 * NS, 1.4 * NS]), 1 * NS, 10 * PS)
    with pytest.raises(MeasureError):
        am.correction(ring(0, 200 * PS, 10), np.nan, 10 * PS)


# edge counts

def test_edge_counts_and_errors():
    x = ring(0, 200 * PS, 40)
    opens = np.array([3.3 * NS, 6.3 * NS])
    counts, missing = am.edge_counts(opens, x, 0.1 * NS, 6.5 * NS, 3.2 * NS)
    assert counts == [16, 15]
    assert not missing
    assert am.count_errors(counts, 16, missing) == 1
    assert am.count_errors(counts, 15, missing) == 1
    assert am.count_errors([16, 16], 16, False) == 0
    # without a release edge the count starts at the first window
    counts, missing = am.edge_counts(opens, x, None, 6.5 * NS, 3.2 * NS)
    assert counts == [15] and not missing
    # 3.6 ns after the last window is more than 1.1 cycles
    counts, missing = am.edge_counts(opens[:1], x, 0.1 * NS, 6.9 * NS, 3.2 * NS)
    assert missing and counts == [16, 18]


def test_edge_counts_missing_window():
    x = ring(0, 200 * PS, 60)
    counts, missing = am.edge_counts(np.array([0.1 * NS]), x, None, 8 * NS, 3.2 * NS)
    assert missing
    assert counts == [39]
    assert am.count_errors(counts, 16, missing) == 1
    # a ring that ran exactly N edges with no window after them still fails
    assert am.count_errors([16], 16, True) == 1
    # last window never closed: the ring stopped inside it
    frozen = ring(0, 200 * PS, 17)
    counts, missing = am.edge_counts(np.array([3.3 * NS]), frozen, 0.1 * NS, 5 * NS, 3.2 * NS,
                                     open_at_end=True)
    assert missing and counts == [16, 0]
    assert am.count_errors(counts, 16, missing) == 1


def test_edge_counts_garbled():
    x = ring(0, 200 * PS, 10)
    with pytest.raises(MeasureError):
        am.edge_counts(np.array([2 * NS, 1 * NS]), x, None, 3 * NS, 3.2 * NS)
    with pytest.raises(MeasureError):
        am.edge_counts(np.array([1 * NS]), x, 1.5 * NS, 3 * NS, 3.2 * NS)
    with pytest.raises(MeasureError):
        am.edge_counts(np.array([]), x, None, 3 * NS, 3.2 * NS)
    with pytest.raises(MeasureError):
        am.count_errors([16], 1, False)


# phases of the mux output

def test_phases_low_high_and_short():
    rise = np.array([0.1, 0.3, 0.47]) * NS
    fall = np.array([0.2, 0.4, 0.57]) * NS
    low, high = am.phases(rise, fall, 0)
    assert low == approx([100 * PS, 70 * PS])
    assert high == approx([100 * PS, 100 * PS, 100 * PS])
    assert am.short_phases(low, high, 80 * PS) == 1
    assert am.short_phases(high, low, 80 * PS) == 1
    assert am.short_phases(low, high, 60 * PS) == 0
    with pytest.raises(MeasureError):
        am.short_phases(low, high, 0)


def test_phases_two_rises_in_a_row():
    with pytest.raises(MeasureError):
        am.phases(np.array([0.1, 0.2]) * NS, np.array([0.3]) * NS, 0)


# pump charge, drift and div

def test_step_and_sign():
    t = np.linspace(0, 1 * NS, 101)
    v = 0.35 + 2e-3 * (t > 0.5 * NS)
    move = am.step(t, v, 0.4 * NS, 0.6 * NS)
    assert move == approx(2e-3)
    assert am.charge_sign(move, 0.25e-3) == 1
    assert am.charge_sign(-move, 0.25e-3) == -1
    assert am.charge_sign(0.1e-3, 0.25e-3) == 0
    assert not am.wrong_charge(30 * PS, 1)
    assert am.wrong_charge(30 * PS, -1)
    assert am.wrong_charge(-30 * PS, 1)
    assert am.wrong_charge(-30 * PS, 0)
    with pytest.raises(MeasureError):
        am.step(t, v, 0.4 * NS, 2 * NS)
    with pytest.raises(MeasureError):
        am.wrong_charge(0, 1)


def test_drift_per_period():
    t = np.linspace(0, 10 * NS, 1001)
    v = 0.4 - 1e6 * t          # 1 mV a ns down
    assert am.drift(t, v, 2 * NS, 9 * NS, 3.2 * NS) == approx(-3.2e-3)
    with pytest.raises(MeasureError):
        am.drift(t, v, 2 * NS, 12 * NS, 3.2 * NS)
    with pytest.raises(MeasureError):
        am.drift(t, v * np.nan, 2 * NS, 9 * NS, 3.2 * NS)


def test_stalled():
    edges = np.arange(0.8, 10, 1.6) * NS
    assert not am.stalled(edges, 0, 10 * NS, 3.2 * NS)
    assert am.stalled(edges[:3], 0, 10 * NS, 3.2 * NS)
    assert am.stalled(np.array([]), 0, 10 * NS, 3.2 * NS)
    with pytest.raises(MeasureError):
        am.stalled(edges[::-1], 0, 10 * NS, 3.2 * NS)


# search residual and worst pick

def test_residual():
    freqs = [4.0e9, 4.2e9, 4.62e9, 4.8e9]     # steps 5%, 10%, 3.9%
    assert am.residual(freqs, 64) == approx(0.05 + 1 / 64)
    with pytest.raises(MeasureError):
        am.residual([4.0e9, 3.9e9], 64)
    with pytest.raises(MeasureError):
        am.residual([4.0e9], 64)


def test_largest_both_orders():
    assert am.largest([1.0, 3.0]) == (3.0, 1)
    assert am.largest([3.0, 1.0]) == (3.0, 0)
    with pytest.raises(MeasureError):
        am.largest([])
    with pytest.raises(MeasureError):
        am.largest([1.0, np.nan])


# window bound

def test_window_bound_longest_closed_window():
    on = [(352 * PS, am.BOUND), (348 * PS, am.BOUND)]
    off = [(361 * PS, am.BOUND)]
    assert am.window_bound([on, off]) == approx(361 * PS)
    assert am.window_bound([off, on]) == approx(361 * PS)
    assert am.window_bound([on[::-1]]) == approx(352 * PS)


def test_window_bound_missing_fails():
    closed = [(352 * PS, am.BOUND)]
    with pytest.raises(MeasureError):
        am.window_bound([closed, [(352 * PS, am.BOUND), (None, am.OPEN)]])
    with pytest.raises(MeasureError):
        am.window_bound([closed, []])
    with pytest.raises(MeasureError):
        am.window_bound([[(110 * PS, am.HELD)]])
    with pytest.raises(MeasureError):
        am.window_bound([])
    with pytest.raises(MeasureError):
        am.window_bound([[(np.nan, am.BOUND)]])


def test_over_bound_sign():
    assert am.over_bound(372 * PS, 352 * PS) == approx(20 * PS)
    assert am.over_bound(352 * PS, 372 * PS) == approx(-20 * PS)
    with pytest.raises(MeasureError):
        am.over_bound(372 * PS, 0)
    with pytest.raises(MeasureError):
        am.over_bound(np.inf, 352 * PS)


def test_first_charge_read_waits_for_a_late_pulse():
    # a 2.4 mV charge that reaches vctrl 110 to 200 ps after the close at 4.06 ns
    t = np.linspace(3.5e-9, 7.5e-9, 4001)
    vctrl = 0.3378 + 2.4e-3 * np.clip((t - 4.17e-9) / 0.09e-9, 0, 1)
    after = am.charge_read(3.957e-9, 7.157e-9, 7.5e-9)
    assert after == approx(7.137e-9)
    move = am.step(t, vctrl, 3.957e-9 - 20e-12, after)
    assert move == approx(2.4e-3, rel=1e-3)
    assert am.charge_sign(move, 0.25e-3) == 1
    # the read of the close plus 100 ps would have missed it
    assert am.step(t, vctrl, 3.937e-9, 4.1607e-9) < 0.25e-3


def test_first_charge_read_without_a_next_window_and_garbled_times():
    assert am.charge_read(3.957e-9, None, 5.0e-9) == approx(5.0e-9)
    assert am.charge_read(3.957e-9, 7.157e-9, 6.0e-9) == approx(6.0e-9)
    for args in ((3.957e-9, 3.96e-9, 8e-9), (3.957e-9, float("nan"), 8e-9), (5e-9, None, 4e-9)):
        with pytest.raises(am.MeasureError):
            am.charge_read(*args)


def test_head_cuts_at_stop_and_interpolates():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    up = np.array([0.0, 10.0, 20.0, 30.0])
    down = -2 * up
    out = am.head([t, up, down], 1.5)
    assert np.allclose(out[0], [0.0, 1.0, 1.5])
    assert np.allclose(out[1], [0.0, 10.0, 15.0])
    assert np.allclose(out[2], [0.0, -20.0, -30.0])
    exact = am.head([t, up], 2.0)
    assert np.allclose(exact[0], [0.0, 1.0, 2.0]) and np.allclose(exact[1], [0.0, 10.0, 20.0])
    whole = am.head([t, up], 3.0)
    assert np.allclose(whole[0], t) and np.allclose(whole[1], up)


def test_head_missing_or_garbled():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 1.0, 2.0])
    with pytest.raises(MeasureError):
        am.head([t, v], 2.5)
    with pytest.raises(MeasureError):
        am.head([t, v], 0.0)
    with pytest.raises(MeasureError):
        am.head([t, v], float("nan"))
    with pytest.raises(MeasureError):
        am.head([np.array([0.0, 2.0, 1.0]), v], 1.5)
    with pytest.raises(MeasureError):
        am.head([t, v[:2]], 1.5)
    with pytest.raises(MeasureError):
        am.head([t, np.array([0.0, np.nan, 2.0])], 1.5)
