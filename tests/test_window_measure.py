import numpy as np
import pytest

from licspine import window_measure as wm
from licspine.measure import MeasureError

T = 200e-12


def ring(count, start=1e-9, period=T):
    """Rising and falling feedback crossings of a free ring."""
    rise = start + period * np.arange(count)
    return rise, rise + period / 2


def test_windows_pair_and_skip_before_start():
    found = wm.windows([0.1e-9, 1e-9, 2e-9], [0.2e-9, 1.1e-9, 2.1e-9], start=0.5e-9)
    assert found == [(1e-9, 1.1e-9), (2e-9, 2.1e-9)]


def test_windows_drop_one_still_open():
    assert wm.windows([1e-9, 2e-9], [1.1e-9], start=0) == [(1e-9, 1.1e-9)]


def test_windows_garbled_fail():
    with pytest.raises(MeasureError):
        wm.windows([2e-9, 1e-9], [3e-9], start=0)
    with pytest.raises(MeasureError):
        wm.windows([1e-9, np.nan], [3e-9], start=0)


def test_margins_known_answer_reference_late():
    fbi, _ = ring(20)
    edge = fbi[10]
    pulses = [(edge - 40e-12, edge + 60e-12)]
    out = wm.margins(pulses, fbi, [edge + 5e-12])
    # the reference is the later edge, so close counts from it
    assert out["lead"][0] == pytest.approx(40e-12)
    assert out["close"][0] == pytest.approx(55e-12)
    assert out["error"][0] == pytest.approx(-5e-12)


def test_margins_known_answer_reference_early():
    fbi, _ = ring(20)
    edge = fbi[10]
    pulses = [(edge - 40e-12, edge + 60e-12)]
    out = wm.margins(pulses, fbi, [edge - 15e-12])
    assert out["lead"][0] == pytest.approx(40e-12)
    assert out["close"][0] == pytest.approx(60e-12)
    assert out["error"][0] == pytest.approx(15e-12)


def test_margins_late_window_gives_negative_lead():
    fbi, _ = ring(20)
    edge = fbi[10]
    pulses = [(edge + 3e-12, edge + 100e-12)]
    out = wm.margins(pulses, fbi, [edge])
    assert out["lead"][0] == pytest.approx(-3e-12)


def test_margins_missing_edges_fail():
    fbi, _ = ring(20)
    pulses = [(fbi[10] - 40e-12, fbi[10] + 60e-12)]
    with pytest.raises(MeasureError):
        wm.margins(pulses, fbi, [fbi[10] + 2e-9])
    with pytest.raises(MeasureError):
        wm.margins(pulses, [], [fbi[10]])
    with pytest.raises(MeasureError):
        wm.margins([], fbi, [fbi[10]])


def test_worst_picks_smallest_in_both_orders():
    small = {"lead": np.array([30e-12, 21e-12])}
    large = {"lead": np.array([45e-12, 50e-12])}
    assert wm.worst({"a": small, "b": large}, "lead") == (pytest.approx(21e-12), "a")
    assert wm.worst({"b": large, "a": small}, "lead") == (pytest.approx(21e-12), "a")


def test_worst_without_values_fails():
    with pytest.raises(MeasureError):
        wm.worst({}, "lead")
    with pytest.raises(MeasureError):
        wm.worst({"a": {"lead": np.array([])}}, "lead")


def test_count_errors_clean_sequence():
    fbi, _ = ring(40)
    pulses = [(fbi[k] - 40e-12, fbi[k] + 50e-12) for k in (11, 23, 35)]
    assert wm.count_errors(pulses, fbi, 12) == 0


def test_count_errors_skipped_and_empty_windows():
    fbi, _ = ring(40)
    skipped = [(fbi[k] - 40e-12, fbi[k] + 50e-12) for k in (11, 24, 36)]
    assert wm.count_errors(skipped, fbi, 12) == 1
    empty = [(fbi[11] + 10e-12, fbi[11] + 90e-12)]
    assert wm.count_errors(empty, fbi, 12) == 1


def test_free_frequency_ignores_one_moved_period():
    fbi, _ = ring(17)
    fbi[9:] += 20e-12
    assert wm.free_frequency(fbi, 0) == pytest.approx(1 / T)


def test_free_frequency_needs_periods():
    with pytest.raises(MeasureError):
        wm.free_frequency([1e-9, 1.2e-9, 1.4e-9], 0)


def test_short_phases_counts_a_glitch():
    rise, fall = ring(10)
    assert wm.short_phases(rise, fall, 0, T / 4) == 0
    glitch_fall = np.sort(np.append(fall, rise[5] + 5e-12))
    glitch_rise = np.sort(np.append(rise, rise[5] + 10e-12))
    assert wm.short_phases(glitch_rise, glitch_fall, 0, T / 4) == 2


def test_mux_select_known_answer():
    fbi_rise, fbi_fall = ring(20)
    edge = fbi_rise[10]
    pulses = [(edge - 40e-12, edge + 60e-12)]
    out = wm.mux_select(pulses, [edge - 25e-12], [edge + 80e-12], fbi_fall)
    assert out["seld_delay"][0] == pytest.approx(15e-12)
    assert out["handover"][0] == pytest.approx(20e-12)


def test_mux_select_late_handover_is_negative():
    fbi_rise, fbi_fall = ring(20)
    edge = fbi_rise[10]
    pulses = [(edge - 40e-12, edge + 60e-12)]
    out = wm.mux_select(pulses, [edge - 25e-12], [edge + 103e-12], fbi_fall)
    assert out["handover"][0] == pytest.approx(-3e-12)


def test_mux_select_missing_edges_fail():
    fbi_rise, fbi_fall = ring(20)
    edge = fbi_rise[10]
    pulses = [(edge - 40e-12, edge + 60e-12)]
    with pytest.raises(MeasureError):
        wm.mux_select(pulses, [edge + 70e-12], [edge + 80e-12], fbi_fall)
    with pytest.raises(MeasureError):
        wm.mux_select(pulses, [edge - 25e-12], [], fbi_fall)


def test_vctrl_for_known_line_and_curve():
    volts = [0.31, 0.35, 0.39]
    line = [4.8e9, 5.0e9, 5.2e9]
    assert wm.vctrl_for(volts, line, 5.1e9) == pytest.approx(0.37)
    curve = [4.9e9 + 1e9 * (v - 0.31) + 20e9 * (v - 0.31) ** 2 for v in volts]
    v = wm.vctrl_for(volts, curve, 5.0e9)
    assert 4.9e9 + 1e9 * (v - 0.31) + 20e9 * (v - 0.31) ** 2 == pytest.approx(5.0e9)


def test_vctrl_for_bad_fits_fail():
    volts = [0.31, 0.35, 0.39]
    with pytest.raises(MeasureError):
        wm.vctrl_for(volts, [5.0e9, 4.9e9, 5.1e9], 5.0e9)
    with pytest.raises(MeasureError):
        wm.vctrl_for(volts, [4.8e9, 5.0e9, 5.2e9], 9e9)
    with pytest.raises(MeasureError):
        wm.vctrl_for(volts[:2], [4.8e9, 5.0e9], 4.9e9)


def clock(lows, highs, first=1e-9):
    """Rising and falling edges of a clock that starts low with the given phases."""
    rise, fall, t = [], [], first
    for low, high in zip(lows, highs):
        t += low
        rise.append(t)
        t += high
        fall.append(t)
    return np.array(rise), np.array(fall)


def test_shortest_phases_known_runt():
    rise, fall = clock([100e-12, 45e-12, 100e-12], [100e-12, 100e-12, 80e-12])
    low, high = wm.shortest_phases(rise, fall, 0.5e-9)
    assert low == pytest.approx(45e-12)
    assert high == pytest.approx(80e-12)


def test_shortest_phases_order_of_runts():
    # the low runt before the high one and after it give the same pair
    rise, fall = clock([100e-12, 30e-12, 100e-12], [100e-12, 100e-12, 60e-12])
    assert wm.shortest_phases(rise, fall, 0) == pytest.approx((30e-12, 60e-12))
    rise, fall = clock([100e-12, 100e-12, 30e-12], [60e-12, 100e-12, 100e-12])
    assert wm.shortest_phases(rise, fall, 0) == pytest.approx((30e-12, 60e-12))


def test_shortest_phases_only_after_start():
    rise, fall = clock([100e-12, 10e-12, 100e-12, 90e-12], [100e-12] * 4)
    assert wm.shortest_phases(rise, fall, 0)[0] == pytest.approx(10e-12)
    assert wm.shortest_phases(rise, fall, rise[1] + 1e-12)[0] == pytest.approx(90e-12)


def test_shortest_phases_garbled_edges_fail():
    rise, fall = clock([100e-12, 100e-12, 100e-12], [100e-12, 100e-12, 100e-12])
    with pytest.raises(MeasureError):
        wm.shortest_phases(np.delete(rise, 1), fall, 0)
    with pytest.raises(MeasureError):
        wm.shortest_phases(rise, fall[:1], 0)
    with pytest.raises(MeasureError):
        wm.shortest_phases(rise, [], 0)
    with pytest.raises(MeasureError):
        wm.shortest_phases(rise[::-1], fall, 0)
    with pytest.raises(MeasureError):
        wm.shortest_phases(rise, np.r_[fall[:1], np.nan, fall[2:]], 0)


def test_longest_window_known_and_order():
    assert wm.longest_window([(0, 100e-12), (1e-9, 1.3e-9)]) == pytest.approx(300e-12)
    assert wm.longest_window([(1e-9, 1.3e-9), (2e-9, 2.1e-9)]) == pytest.approx(300e-12)


def test_longest_window_bad_input_fails():
    with pytest.raises(MeasureError):
        wm.longest_window([])
    with pytest.raises(MeasureError):
        wm.longest_window([(1e-9, 0.9e-9)])
    with pytest.raises(MeasureError):
        wm.longest_window([(0, np.nan)])
