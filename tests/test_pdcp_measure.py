import numpy as np
import pytest

from licspine import pdcp_measure as pm
from licspine.measure import MeasureError


def square(t, edges, width, rise=1e-12):
    """0/1 waveform with a rising edge at each time in edges, high for width."""
    v = np.zeros_like(t)
    for start in edges:
        v += np.clip((t - start) / rise + 0.5, 0, 1) - np.clip((t - start - width) / rise + 0.5, 0, 1)
    return v


# window charge

def test_charge_of_a_pulse():
    t = np.linspace(0, 3e-9, 3001)
    current = np.where((t >= 1e-9) & (t < 1.05e-9), 20e-6, 0.0)
    q = pm.window_charge(t, current, 0.5e-9, 2e-9)
    assert q == pytest.approx(20e-6 * 50e-12, rel=0.03)


def test_charge_keeps_sign():
    t = np.linspace(0, 3e-9, 3001)
    current = np.where((t >= 1e-9) & (t < 1.02e-9), -20e-6, 0.0)
    assert pm.window_charge(t, current, 0.5e-9, 2e-9) == pytest.approx(-0.4e-15, rel=0.06)


def test_charge_window_outside_raises():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        pm.window_charge(t, np.zeros(11), 0.5e-9, 2e-9)


def test_charge_nan_raises():
    t = np.linspace(0, 1e-9, 11)
    current = np.zeros(11)
    current[3] = np.nan
    with pytest.raises(MeasureError):
        pm.window_charge(t, current, 0.1e-9, 0.9e-9)


# edge offsets

def test_offsets_sign_and_size():
    t = np.linspace(0, 7e-9, 70001)
    ref = square(t, [1e-9, 4.2e-9], 1.6e-9)
    fb = square(t, [1.012e-9, 4.2e-9 - 7e-12], 100e-12)
    out = pm.edge_offsets(t, ref, fb, 0.5, [1e-9, 4.2e-9], 0.8e-9, 100e-12)
    assert out[0] == pytest.approx(12e-12, abs=0.2e-12)
    assert out[1] == pytest.approx(-7e-12, abs=0.2e-12)


def test_offsets_missing_fb_edge_raises():
    t = np.linspace(0, 3e-9, 30001)
    ref = square(t, [1e-9], 1.6e-9)
    fb = np.zeros_like(t)
    with pytest.raises(MeasureError):
        pm.edge_offsets(t, ref, fb, 0.5, [1e-9], 0.8e-9, 100e-12)


def test_offsets_late_ref_edge_is_found():
    t = np.linspace(0, 3e-9, 30001)
    ref = square(t, [1.15e-9], 1.6e-9)
    fb = square(t, [1.14e-9], 100e-12)
    out = pm.edge_offsets(t, ref, fb, 0.5, [1e-9], 0.8e-9, 100e-12)
    assert out[0] == pytest.approx(-10e-12, abs=0.2e-12)


def test_offsets_two_fb_edges_raise():
    t = np.linspace(0, 3e-9, 30001)
    ref = square(t, [1e-9], 1.6e-9)
    fb = square(t, [0.95e-9, 1.05e-9], 20e-12)
    with pytest.raises(MeasureError):
        pm.edge_offsets(t, ref, fb, 0.5, [1e-9], 0.8e-9, 100e-12)


# roots and slopes

def test_zero_crossing_interpolates():
    assert pm.zero_crossing([-10, -5, 0, 5], [-2.0, -1.0, 1.0, 3.0]) == pytest.approx(-2.5)


def test_zero_crossing_falling():
    assert pm.zero_crossing([0, 1, 2], [2.0, 1.0, -1.0]) == pytest.approx(1.5)


def test_zero_crossing_without_sign_change_raises():
    with pytest.raises(MeasureError):
        pm.zero_crossing([0, 1, 2], [1.0, 2.0, 3.0])


def test_secant_root():
    assert pm.secant_root([-4.0, -1.0], [-0.06, 0.0]) == pytest.approx(-1.0)
    assert pm.secant_root([2.0, 5.0], [0.04, 0.10]) == pytest.approx(0.0)


def test_secant_root_takes_points_in_any_order():
    # y = 0.02 (x - 3): root at 3, from points given out of order; a sign slip gives -3
    x = [4.0, 1.0, 6.0, 2.0]
    y = [0.02 * (v - 3.0) for v in x]
    assert pm.secant_root(x, y) == pytest.approx(3.0)
    assert pm.secant_root(x[::-1], y[::-1]) == pytest.approx(3.0)


def test_secant_root_rejects_garbage():
    with pytest.raises(MeasureError):
        pm.secant_root([1.0, float("nan")], [0.1, 0.2])
    with pytest.raises(MeasureError):
        pm.secant_root([1.0, 2.0, 3.0], [0.1, 0.2])


def test_slope_of_pump_line():
    e = np.array([-50.0, -20.0, 5.0, 50.0])
    q = 20e-6 * e * 1e-12 + 0.1e-15
    assert pm.slope(e, q) * 1e12 == pytest.approx(20e-6)


def test_slope_without_spread_raises():
    with pytest.raises(MeasureError):
        pm.slope([1.0, 1.0], [0.0, 1.0])


# dead zone

def test_dead_zone_of_flat_middle():
    e = np.array([-10.0, -5.0, -2.0, 0.0, 2.0, 5.0, 10.0])
    q = np.where(np.abs(e) <= 2, e * 0.1, e - np.sign(e) * 1.8)
    assert pm.dead_zone(e, q, 1.0) == pytest.approx(4.0)


def test_dead_zone_of_linear_curve_is_zero():
    e = np.array([-10.0, -2.0, 0.0, 2.0, 10.0])
    assert pm.dead_zone(e, 0.02 * e + 0.01, 0.02) == 0.0


def test_dead_zone_needs_positive_gain():
    with pytest.raises(MeasureError):
        pm.dead_zone([-1.0, 1.0], [-1.0, 1.0], 0.0)


# mismatch

def test_mismatch_takes_the_worst_in_either_order():
    assert pm.mismatch_pct([20.0, 21.0], [20.0, 19.0]) == pytest.approx(10.0)
    assert pm.mismatch_pct([21.0, 20.0], [19.0, 20.0]) == pytest.approx(10.0)
    assert pm.mismatch_pct([19.0, 20.0], [21.0, 20.0]) == pytest.approx(10.0)


def test_mismatch_rejects_garbage():
    with pytest.raises(MeasureError):
        pm.mismatch_pct([20.0], [20.0, 20.0])
    with pytest.raises(MeasureError):
        pm.mismatch_pct([20.0], [-20.0])


# trim codes

def test_code_bits_twos_complement():
    assert pm.code_bits(0) == [0, 0, 0, 0, 0, 0]
    assert pm.code_bits(5) == [1, 0, 1, 0, 0, 0]
    assert pm.code_bits(-1) == [1, 1, 1, 1, 1, 1]
    assert pm.code_bits(-32) == [0, 0, 0, 0, 0, 1]
    assert pm.code_bits(31) == [1, 1, 1, 1, 1, 0]
    assert pm.code_bits(-16) == [0, 0, 0, 0, 1, 1]


def test_code_covers_every_word_once():
    words = {tuple(pm.code_bits(code)) for code in range(-32, 32)}
    assert len(words) == 64


def test_code_out_of_range_raises():
    with pytest.raises(MeasureError):
        pm.code_bits(32)
    with pytest.raises(MeasureError):
        pm.code_bits(-33)
    with pytest.raises(MeasureError):
        pm.code_bits(2.5)


# flag edges

def test_step_edge_rising_flag():
    assert pm.step_edge([10.0, 12.0, 14.0, 16.0], [0, 0, 1, 1], 0) == pytest.approx(13.0)


def test_step_edge_falling_flag_in_any_order():
    assert pm.step_edge([3.0, -1.0, 1.0, -3.0], [0, 1, 0, 1], 1) == pytest.approx(0.0)
    assert pm.step_edge([-3.0, -1.0, 1.0, 3.0], [1, 1, 0, 0], 1) == pytest.approx(0.0)


def test_step_edge_sign_of_window():
    late = pm.step_edge([13.0, 15.0, 17.0], [0, 1, 1], 0)
    early = pm.step_edge([-17.0, -15.0, -13.0], [1, 1, 0], 1)
    assert late == pytest.approx(14.0)
    assert early == pytest.approx(-14.0)


def test_step_edge_without_change_raises():
    with pytest.raises(MeasureError):
        pm.step_edge([1.0, 2.0, 3.0], [0, 0, 0], 0)


def test_step_edge_wrong_direction_raises():
    with pytest.raises(MeasureError):
        pm.step_edge([1.0, 2.0, 3.0], [0, 1, 1], 1)


def test_step_edge_two_changes_raise():
    with pytest.raises(MeasureError):
        pm.step_edge([1.0, 2.0, 3.0, 4.0], [0, 1, 0, 1], 0)


def test_step_edge_garbage_raises():
    with pytest.raises(MeasureError):
        pm.step_edge([1.0, np.nan], [0, 1], 0)
    with pytest.raises(MeasureError):
        pm.step_edge([1.0, 2.0], [0, 2], 0)
    with pytest.raises(MeasureError):
        pm.step_edge([1.0], [0], 0)


def test_trim_cover_known_answer():
    # needs 1 and 3: mean 2, sigma sqrt(2); 4 sigma reaches 2 +- 5.657
    mean, sigma, margin = pm.trim_cover([1.0, 3.0], -10.0, 10.0)
    assert mean == pytest.approx(2.0)
    assert sigma == pytest.approx(2 ** 0.5)
    assert margin == pytest.approx(10.0 - (2.0 + 4 * 2 ** 0.5))


def test_trim_cover_takes_the_tighter_side_in_either_order():
    # an offset that needs negative trim is bounded by the low end
    _, _, margin = pm.trim_cover([-6.0, -4.0], -10.0, 10.0)
    assert margin == pytest.approx((-5.0 - 4 * 2 ** 0.5) + 10.0)
    _, _, again = pm.trim_cover([-4.0, -6.0], -10.0, 10.0)
    assert again == pytest.approx(margin)
    # and the same spread on the other side of code 0 is bounded by the high end
    _, _, high = pm.trim_cover([4.0, 6.0], -10.0, 10.0)
    assert high == pytest.approx(margin)


def test_trim_cover_fails_when_spread_exceeds_range():
    _, _, margin = pm.trim_cover([-3.0, 3.0], -10.0, 10.0)
    assert margin < 0


def test_trim_cover_rejects_garbage():
    with pytest.raises(MeasureError):
        pm.trim_cover([1.0], -10.0, 10.0)
    with pytest.raises(MeasureError):
        pm.trim_cover([1.0, float("nan")], -10.0, 10.0)
    with pytest.raises(MeasureError):
        pm.trim_cover([1.0, 2.0], 10.0, -10.0)


def test_bias_drift_takes_the_larger_move_either_sign():
    t = np.linspace(0, 10e-9, 101)
    rising = 0.35 + 1e6 * t          # 10 mV over the run, 8 mV after 2 ns
    falling = 0.40 - 0.5e6 * t       # 4 mV after 2 ns
    assert pm.bias_drift(t, [rising, falling], 2e-9, 10e-9) == pytest.approx(8e-3)
    assert pm.bias_drift(t, [falling, rising], 2e-9, 10e-9) == pytest.approx(8e-3)
    flat = np.full_like(t, 0.35)
    assert pm.bias_drift(t, [flat], 2e-9, 10e-9) == pytest.approx(0.0)
    # a node that falls further than the other rises: the drop counts as its size
    steep = 0.40 - 2e6 * t           # -16 mV after 2 ns
    assert pm.bias_drift(t, [rising, steep], 2e-9, 10e-9) == pytest.approx(16e-3)
    # only the window counts: 2 to 6 ns on the rising node is 4 mV
    assert pm.bias_drift(t, [rising], 2e-9, 6e-9) == pytest.approx(4e-3)


def test_bias_drift_rejects_garbage():
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        pm.bias_drift(t, [np.full_like(t, np.nan)], 2e-9, 8e-9)
    with pytest.raises(MeasureError):
        pm.bias_drift(t, [np.full_like(t, 0.3)], 2e-9, 20e-9)
    with pytest.raises(MeasureError):
        pm.bias_drift(t, [], 2e-9, 8e-9)
    with pytest.raises(MeasureError):
        pm.bias_drift(t, [np.full_like(t, 0.3)], 8e-9, 2e-9)


def lor_waves(moves, bound_high, pump_high, period=3.2e-9):
    """vctrl stepping by moves[k] just after close k, bound and up high in the given windows."""
    closes = 1e-9 + period * np.arange(len(moves))
    t = np.linspace(0, closes[-1] + period / 2, 20001)
    vctrl = 0.35 + sum(m * (t > c + 0.1e-9) for m, c in zip(moves, closes))
    bound = sum(1.0 * ((t > c + 0.05e-9) & (t < c + period)) for k, c in enumerate(closes) if k in bound_high)
    up = sum(1.0 * ((t > c) & (t < c + 1e-9)) for k, c in enumerate(closes) if k in pump_high)
    return t, vctrl, bound + 0 * t, up + 0 * t, 0 * t, closes


MISSING = [False] * 3 + [True] * 4 + [False] * 3


def test_loss_of_reference_known_answer():
    moves = [0, 0, 0, 12e-3, 30e-6, -20e-6, 10e-6, 0, 0, 0]
    t, vctrl, bound, up, dn, closes = lor_waves(moves, {3, 4, 5, 6}, set())
    out = pm.loss_of_reference(t, vctrl, bound, up, dn, closes, MISSING, 0.35, 0.5e-9)
    assert out["drift"] == pytest.approx(12e-3, rel=1e-6)
    assert out["hold"] == pytest.approx(30e-6, rel=1e-6)
    assert out == dict(out, pump_on=0, rise_window=1, drops=0, clear_window=1, bound_early=0)


def test_loss_of_reference_flag_faults():
    # the flag rises a window late, drops once, clears late and is high before the loss
    t, vctrl, bound, up, dn, closes = lor_waves([0] * 10, {1, 4, 6, 7}, {3, 5})
    out = pm.loss_of_reference(t, vctrl, bound, up, dn, closes, MISSING, 0.35, 0.5e-9)
    assert (out["rise_window"], out["drops"], out["clear_window"], out["bound_early"]) == (2, 1, 2, 1)
    assert out["pump_on"] == 2
    t, vctrl, bound, up, dn, closes = lor_waves([0] * 10, set(), set())
    out = pm.loss_of_reference(t, vctrl, bound, up, dn, closes, MISSING, 0.35, 0.5e-9)
    assert (out["rise_window"], out["clear_window"]) == (0, 1)


def test_loss_of_reference_bad_input_fails():
    t, vctrl, bound, up, dn, closes = lor_waves([0] * 10, {3, 4, 5, 6}, set())
    args = (t, vctrl, bound, up, dn)
    with pytest.raises(MeasureError):
        pm.loss_of_reference(*args, closes[:-1], MISSING, 0.35, 0.5e-9)
    with pytest.raises(MeasureError):
        pm.loss_of_reference(*args, closes[::-1], MISSING, 0.35, 0.5e-9)
    with pytest.raises(MeasureError):
        pm.loss_of_reference(*args, closes, [True] * 4 + [False] * 6, 0.35, 0.5e-9)
    with pytest.raises(MeasureError):
        pm.loss_of_reference(*args, closes, MISSING[:4] + [False] + MISSING[5:], 0.35, 0.5e-9)
    with pytest.raises(MeasureError):
        pm.loss_of_reference(*args, closes, MISSING, 0.35, 5e-9)
    with pytest.raises(MeasureError):
        pm.loss_of_reference(t, vctrl, bound[:-1], up, dn, closes, MISSING, 0.35, 0.5e-9)
    with pytest.raises(MeasureError):
        pm.loss_of_reference(t, np.where(t > 5e-9, np.nan, vctrl), bound, up, dn, closes, MISSING, 0.35, 0.5e-9)


# offset budget and spur

def test_offset_budget_adds_half_an_lsb():
    offset, spur = pm.offset_budget(2.0e-12, 1.0e-12, 0.5e-12)
    assert offset == pytest.approx(3.0e-12)
    # 3 ps at 5 GHz is 0.015 of a period, -36.5 dBc
    assert spur == pytest.approx(20 * np.log10(0.015))
    assert spur == pytest.approx(-36.478, abs=1e-3)
    # a negative LSB (trim that moves the other way) counts by its size
    assert pm.offset_budget(2.0e-12, -1.0e-12, 0.5e-12)[0] == pytest.approx(3.0e-12)
    # a full LSB or a doubled mux term would show
    assert pm.offset_budget(4.0e-12, 1.0e-12, 0.5e-12)[1] > -35


def test_mux_mismatch_takes_the_largest_move_either_way():
    # a move of -0.7 ps beats +0.3 ps in either order
    assert pm.mux_mismatch(1.0e-12, [1.3e-12, 0.3e-12]) == pytest.approx(0.7e-12)
    assert pm.mux_mismatch(1.0e-12, [0.3e-12, 1.3e-12]) == pytest.approx(0.7e-12)
    assert pm.mux_mismatch(-2.0e-12, [-1.5e-12]) == pytest.approx(0.5e-12)


def test_mux_mismatch_refuses_missing_draws():
    with pytest.raises(pm.MeasureError):
        pm.mux_mismatch(1.0e-12, [])
    with pytest.raises(pm.MeasureError):
        pm.mux_mismatch(float("nan"), [1.0e-12])
    with pytest.raises(pm.MeasureError):
        pm.mux_mismatch(1.0e-12, [1.0e-12, float("inf")])


def test_offset_budget_refuses_garbled_terms():
    for args in ((float("nan"), 1e-12, 0.5e-12), (2e-12, 0.0, 0.5e-12), (-2e-12, 1e-12, 0.5e-12),
                 (2e-12, 1e-12, -0.5e-12), (2e-12, 1e-12, None)):
        with pytest.raises(MeasureError):
            pm.offset_budget(*args)
    with pytest.raises(MeasureError):
        pm.offset_budget(2e-12, 1e-12, 0.5e-12, freq=0.0)
