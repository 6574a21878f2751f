import numpy as np
import pytest

from licspine import divider_measure as dm
from licspine.measure import MeasureError

T = 200e-12


def clock_edges(count, start=0.0, period=T):
    rise = start + period * np.arange(1, count + 1)
    fall = rise + period / 2
    return rise, fall


def windows_at(edges, numbers, open_delay=40e-12, close_delay=45e-12, period=T):
    """Windows opening after the fall before each numbered edge and closing after it."""
    return [(edges[k - 1] - period / 2 + open_delay, edges[k - 1] + close_delay) for k in numbers]


def test_pulses_pairs_rise_with_following_fall():
    found = dm.pulses([1e-9, 3e-9], [0.5e-9, 1.2e-9, 3.1e-9], start=0.8e-9)
    assert found == [(1e-9, 1.2e-9), (3e-9, 3.1e-9)]


def test_pulses_drops_open_pulse_and_skips_before_start():
    found = dm.pulses([0.2e-9, 1e-9, 2e-9], [0.3e-9, 1.1e-9], start=0.5e-9)
    assert found == [(1e-9, 1.1e-9)]


def test_pulses_garbled_times_fail():
    with pytest.raises(MeasureError):
        dm.pulses([2e-9, 1e-9], [3e-9], start=0)
    with pytest.raises(MeasureError):
        dm.pulses([1e-9, np.nan], [3e-9], start=0)


def test_free_edges_skip_the_slaved_edge():
    rise, fall = clock_edges(10)
    # release 10 ps after the rising edge at 3T: that edge is not free, 4T is number 1
    free = dm.free_edges(rise, fall, 3 * T + 10e-12)
    assert free[0] == pytest.approx(4 * T)
    # a slaved edge landing just after the release is skipped as well
    free = dm.free_edges(rise, fall, 3 * T - 5e-12)
    assert free[0] == pytest.approx(4 * T)
    assert free.size == 7


def test_free_edges_need_a_falling_edge():
    rise, fall = clock_edges(5)
    with pytest.raises(MeasureError):
        dm.free_edges(rise, fall, 6 * T)


def test_window_errors_clean_count_is_zero():
    rise, _ = clock_edges(40)
    assert dm.window_errors(windows_at(rise, [12, 24, 36]), rise, 12) == 0


def test_window_errors_one_edge_late_counts_each_window():
    rise, _ = clock_edges(40)
    # windows one edge late: three misplaced and three expected ones missing
    assert dm.window_errors(windows_at(rise, [13, 25, 37]), rise, 12) == 6


def test_window_errors_missing_and_extra():
    rise, _ = clock_edges(40)
    assert dm.window_errors(windows_at(rise, [12, 36]), rise, 12) == 1
    assert dm.window_errors(windows_at(rise, [12, 18, 24, 36]), rise, 12) == 1


def test_window_errors_wide_window_is_an_error():
    rise, _ = clock_edges(30)
    wide = [(rise[10] - 50e-12, rise[12] + 20e-12), (rise[23] - 50e-12, rise[23] + 20e-12)]
    # the wide window is wrong and leaves edge 12 without its window
    assert dm.window_errors(wide, rise, 12) == 2


def test_window_errors_short_run_fails():
    rise, _ = clock_edges(10)
    with pytest.raises(MeasureError):
        dm.window_errors([], rise, 12)


def test_select_timing_known_delays():
    rise, fall = clock_edges(40)
    timing = dm.select_timing(windows_at(rise, [12, 24], 40e-12, 55e-12), rise, fall)
    assert timing["rise_delay"] == pytest.approx([40e-12, 40e-12], abs=1e-15)
    assert timing["fall_delay"] == pytest.approx([55e-12, 55e-12], abs=1e-15)
    assert timing["rise_margin"] == pytest.approx([60e-12, 60e-12], abs=1e-15)
    assert timing["fall_margin"] == pytest.approx([45e-12, 45e-12], abs=1e-15)


def test_select_timing_keeps_each_window_in_order():
    rise, fall = clock_edges(40)
    first = windows_at(rise, [12], 30e-12, 70e-12)
    second = windows_at(rise, [24], 60e-12, 35e-12)
    for pair in (first + second, second + first):
        timing = dm.select_timing(pair, rise, fall)
        assert sorted(timing["rise_delay"]) == pytest.approx([30e-12, 60e-12], abs=1e-15)
        assert sorted(timing["fall_delay"]) == pytest.approx([35e-12, 70e-12], abs=1e-15)


def test_select_timing_late_fall_gives_negative_margin():
    rise, fall = clock_edges(40)
    late = [(rise[11] - T / 2 + 40e-12, rise[11] + 120e-12)]
    timing = dm.select_timing(late, rise, fall)
    assert timing["fall_delay"][0] == pytest.approx(120e-12, abs=1e-15)
    assert timing["fall_margin"][0] == pytest.approx(-20e-12, abs=1e-15)
    # a rise 10 ps before the clock falls is timed against the low phase before
    early = [(rise[11] - T / 2 - 10e-12, rise[11] + 45e-12)]
    timing = dm.select_timing(early, rise, fall)
    assert timing["rise_margin"][0] == pytest.approx(-(T / 2 - 10e-12), abs=1e-15)


def test_select_timing_needs_edges_on_both_sides():
    rise, fall = clock_edges(12)
    with pytest.raises(MeasureError):
        dm.select_timing(windows_at(rise, [12]), rise, fall[:-1])
    with pytest.raises(MeasureError):
        dm.select_timing([(0.05e-9, 0.1e-9)], rise, fall)
    with pytest.raises(MeasureError):
        dm.select_timing([], rise, fall)


def test_release_fall_lead_sign():
    clk_fall = np.array([1.0e-9, 1.2e-9])
    to_fall, lead = dm.release_fall(0.93e-9, [0.5e-9, 0.96e-9], clk_fall)
    assert to_fall == pytest.approx(30e-12, abs=1e-15)
    assert lead == pytest.approx(40e-12, abs=1e-15)
    _, lead = dm.release_fall(0.93e-9, [1.05e-9], clk_fall)
    assert lead == pytest.approx(-50e-12, abs=1e-15)


def test_release_fall_without_edges_fails():
    with pytest.raises(MeasureError):
        dm.release_fall(2e-9, [1e-9], [3e-9])


def divided(rise_after, high_periods, marks, period=T):
    rises = np.array(marks[:-1]) + rise_after
    falls = rises + high_periods * period
    return rises, falls


def test_divided_clock_clean():
    marks = [1.1e-9 + k * 12 * T for k in range(4)]
    rises, falls = divided(80e-12, 6, marks)
    errors, delays = dm.divided_clock(rises, falls, marks, T, start=0.5e-9)
    assert errors == 0
    assert delays == pytest.approx([80e-12] * 3, abs=1e-15)


def test_divided_clock_faults():
    marks = [1.1e-9 + k * 12 * T for k in range(4)]
    late, falls = divided(250e-12, 6, marks)
    assert dm.divided_clock(late, falls, marks, T, start=0.5e-9)[0] == 3
    rises, short = divided(80e-12, 1, marks)
    assert dm.divided_clock(rises, short, marks, T, start=0.5e-9)[0] == 3
    rises, falls = divided(80e-12, 6, marks)
    glitch = np.sort(np.append(rises, marks[1] + 5 * T))
    falls = np.sort(np.append(falls, marks[1] + 5.2 * T))
    assert dm.divided_clock(glitch, falls, marks, T, start=0.5e-9)[0] == 1
    early = np.sort(np.append(rises, 0.8e-9))
    assert dm.divided_clock(early, np.sort(np.append(falls, 0.9e-9)), marks, T, start=0.5e-9)[0] == 1


def test_divided_clock_bad_input_fails():
    with pytest.raises(MeasureError):
        dm.divided_clock([1e-9], [1.5e-9], [1e-9], T, start=0)
    with pytest.raises(MeasureError):
        dm.divided_clock([1e-9], [1.5e-9], [1e-9, 2e-9], 0, start=0)


def square(vdd, period=T, cycles=10, step=1e-12, edge=10e-12):
    t = np.arange(0, cycles * period, step)
    phase = (t % period) / period
    v = np.clip((0.5 - np.abs(phase - 0.5)) * period / edge - 0.25 * period / edge + 0.5, 0, 1)
    return t, vdd * v


def test_rail_ripple_clean_and_with_dip():
    t, v = square(0.7)
    assert dm.rail_ripple(t, v, 0.7, 20e-12) < 1e-3
    dipped = v.copy()
    high = np.nonzero((t > 480e-12) & (t < 490e-12))[0]
    dipped[high] -= 0.12
    assert dm.rail_ripple(t, dipped, 0.7, 20e-12) == pytest.approx(0.12, abs=2e-3)
    bumped = v.copy()
    low = np.nonzero((t > 590e-12) & (t < 595e-12))[0]
    bumped[low] += 0.05
    assert dm.rail_ripple(t, bumped, 0.7, 20e-12) == pytest.approx(0.05, abs=2e-3)


def test_rail_ripple_bad_input_fails():
    t, v = square(0.7)
    with pytest.raises(MeasureError):
        dm.rail_ripple(t, v[:-1], 0.7, 20e-12)
    with pytest.raises(MeasureError):
        dm.rail_ripple(t, v, 0.0, 20e-12)
    with pytest.raises(MeasureError):
        dm.rail_ripple(t, v, 0.7, 2e-9)


def test_hold_droop_known_slope():
    t = np.linspace(0, 2e-9, 2001)
    v = 0.7 - 0.05 * t / 1e-9
    assert dm.hold_droop(t, v, 0.5e-9, 1.5e-9) == pytest.approx(0.05, rel=1e-6)
    assert dm.hold_droop(t, 0.1 + 0.05 * t / 1e-9, 0.5e-9, 1.5e-9) == pytest.approx(0.05, rel=1e-6)


def test_hold_droop_outside_or_garbled_fails():
    t = np.linspace(0, 2e-9, 201)
    v = np.full(t.size, 0.7)
    with pytest.raises(MeasureError):
        dm.hold_droop(t, v, 1.5e-9, 2.5e-9)
    v[5] = np.nan
    with pytest.raises(MeasureError):
        dm.hold_droop(t, v, 0.1e-9, 1e-9)


def test_mean_power_sign_and_value():
    t = np.linspace(0, 1e-9, 1001)
    current = np.where(t < 0.5e-9, -200e-6, -100e-6)
    assert dm.mean_power(t, current, 0.7, 0, 1e-9) == pytest.approx(0.7 * 150e-6, rel=2e-3)
    assert dm.mean_power(t, current, 0.7, 0, 0.4e-9) == pytest.approx(0.7 * 200e-6, rel=1e-6)


def test_mean_power_bad_interval_fails():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        dm.mean_power(t, np.zeros(11), 0.7, 0.5e-9, 2e-9)
    with pytest.raises(MeasureError):
        dm.mean_power(t, np.zeros(10), 0.7, 0, 1e-9)


def test_enable_setup_known_answer():
    rise, fall = clock_edges(40)
    windows = windows_at(rise, [12, 24])
    # win rises 110 ps after the falling edge one count before each opening edge
    win = [fall[10] - T + 110e-12, fall[22] - T + 110e-12]
    setup = dm.enable_setup(windows, fall, win)
    assert setup == pytest.approx([T - 110e-12, T - 110e-12])


def test_enable_setup_takes_the_last_rise_before_the_edge():
    rise, fall = clock_edges(40)
    windows = windows_at(rise, [12])
    setup = dm.enable_setup(windows, fall, [fall[5], fall[10] - 150e-12])
    assert setup == pytest.approx([150e-12])


def test_enable_setup_without_win_fails():
    rise, fall = clock_edges(40)
    windows = windows_at(rise, [12])
    with pytest.raises(MeasureError):
        dm.enable_setup(windows, fall, [fall[20]])
    with pytest.raises(MeasureError):
        dm.enable_setup([], fall, [fall[5]])
