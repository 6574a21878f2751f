import math

import numpy as np
import functools

import pytest

from licspine import filter_measure as fm
from licspine import model
from licspine.measure import MeasureError

# pytest.approx's default absolute tolerance of 1e-12 would pass any value in seconds
# or farads, so every comparison here is relative unless it says otherwise
approx = functools.partial(pytest.approx, rel=1e-6, abs=0)

T = np.linspace(0, 2e-9, 2001)


def ramp(cap, current=20e-6, start=0.2e-9, v0=0.3):
    """A capacitor charged by a constant current from start on."""
    return v0 + np.clip(T - start, 0, None) * current / cap


# capacitance

def test_capacitance_known_answer():
    assert fm.capacitance(T, ramp(0.25e-12), 20e-6, 0.3e-9, 1.3e-9) == approx(0.25e-12, rel=1e-6)


def test_capacitance_tells_a_factor_of_two():
    half = fm.capacitance(T, ramp(0.12e-12), 20e-6, 0.3e-9, 1.3e-9)
    assert half == approx(0.12e-12, rel=1e-6)
    # the current is taken as given, so a doubled current reads a doubled capacitance
    assert fm.capacitance(T, ramp(0.25e-12, 40e-6), 20e-6, 0.3e-9, 1.3e-9) \
        == approx(0.125e-12, rel=1e-6)


def test_capacitance_discharge_and_wrong_sign():
    falling = ramp(0.25e-12, current=-20e-6, v0=0.4)
    assert fm.capacitance(T, falling, -20e-6, 0.3e-9, 1.3e-9) == approx(0.25e-12, rel=1e-6)
    with pytest.raises(MeasureError):
        fm.capacitance(T, falling, 20e-6, 0.3e-9, 1.3e-9)
    with pytest.raises(MeasureError):
        fm.capacitance(T, np.full_like(T, 0.3), 20e-6, 0.3e-9, 1.3e-9)


def test_capacitance_bad_input_fails():
    v = ramp(0.25e-12)
    with pytest.raises(MeasureError):
        fm.capacitance(T, v, 20e-6, 0.3e-9, 3e-9)
    with pytest.raises(MeasureError):
        fm.capacitance(T, v, 20e-6, 1.3e-9, 0.3e-9)
    with pytest.raises(MeasureError):
        fm.capacitance(T, v, 0.0, 0.3e-9, 1.3e-9)
    with pytest.raises(MeasureError):
        fm.capacitance(T[:-1], v, 20e-6, 0.3e-9, 1.3e-9)
    garbled = v.copy()
    garbled[500] = np.nan
    with pytest.raises(MeasureError):
        fm.capacitance(T, garbled, 20e-6, 0.3e-9, 1.3e-9)
    with pytest.raises(MeasureError):
        fm.capacitance(T[::500], v[::500], 20e-6, 0.3e-9, 1.3e-9)


# preset

def settling(final, start, tau=8e-9, stop=80e-9):
    t = np.linspace(0, stop, 8001)
    return t, final + (start - final) * np.exp(-t / tau)


def test_value_at_and_settle_time():
    t, v = settling(0.35, 0.15)
    assert fm.value_at(t, v, 80e-9) == approx(0.35, abs=1e-4)
    # 0.2 V from the end, within 5 mV after tau * ln(40)
    assert fm.settle_time(t, v, 0.35, 5e-3) == approx(8e-9 * math.log(40), rel=2e-3)
    assert fm.settle_time(t, v, 0.35, 0.5) == 0.0


def test_settle_time_and_value_fail_outside_the_run():
    t, v = settling(0.35, 0.15, stop=10e-9)
    with pytest.raises(MeasureError):
        fm.settle_time(t, v, 0.35, 5e-3)
    with pytest.raises(MeasureError):
        fm.value_at(t, v, 20e-9)
    with pytest.raises(MeasureError):
        fm.settle_time(t, v, 0.35, 0.0)


def test_farthest_in_both_orders():
    assert fm.farthest({"low": 0.341, "high": 0.352}, 0.35) == (0.341, "low")
    assert fm.farthest({"high": 0.352, "low": 0.341}, 0.35) == (0.341, "low")
    assert fm.farthest({"low": 0.349, "high": 0.362}, 0.35) == (0.362, "high")
    assert fm.farthest({"high": 0.362, "low": 0.349}, 0.35) == (0.362, "high")


def test_farthest_garbled_fails():
    with pytest.raises(MeasureError):
        fm.farthest({}, 0.35)
    with pytest.raises(MeasureError):
        fm.farthest({"low": float("nan"), "high": 0.35}, 0.35)
    with pytest.raises(MeasureError):
        fm.farthest({"low": None, "high": 0.35}, 0.35)


# bandwidth budget

FREF = 312.5e6


@pytest.mark.parametrize("bandwidth", [8e6, 17e6, 26e6, 31e6])
def test_gain_for_bandwidth_is_the_sampled_loops_corner(bandwidth):
    g = fm.gain_for_bandwidth(bandwidth, FREF)
    z = np.exp(2j * math.pi * bandwidth / FREF)
    assert abs(model.closed_loop(z, g, 1.0)) == approx(1 / math.sqrt(2), rel=1e-9)


def test_gain_for_bandwidth_plan_figures():
    # the plan's 31 MHz at g of about 0.45, and the budget's ends
    assert fm.gain_for_bandwidth(31e6, FREF) == approx(0.45, abs=0.01)
    assert fm.gain_for_bandwidth(8e6, FREF) == approx(0.148, abs=0.001)
    assert fm.gain_for_bandwidth(26e6, FREF) == approx(0.400, abs=0.001)
    with pytest.raises(MeasureError):
        fm.gain_for_bandwidth(0.0, FREF)
    with pytest.raises(MeasureError):
        fm.gain_for_bandwidth(FREF, FREF)


def test_capacitance_window_known_answer():
    # g = 3.2 ns * s * Icp / C; 0.8 /V at 20 uA gives 0.2 at 0.256 pF
    low, high = fm.capacitance_window([0.8 * 20e-6], 3.2e-9, 0.1, 0.4)
    assert low == approx(0.128e-12)
    assert high == approx(0.512e-12)
    # the largest product sets the floor and the smallest the ceiling, in either order
    for products in ([0.6 * 20e-6, 1.2 * 20e-6], [1.2 * 20e-6, 0.6 * 20e-6]):
        low, high = fm.capacitance_window(products, 3.2e-9, 0.1, 0.4)
        assert low == approx(3.2e-9 * 24e-6 / 0.4)
        assert high == approx(3.2e-9 * 12e-6 / 0.1)


def test_capacitance_window_empty_or_garbled_fails():
    with pytest.raises(MeasureError):
        fm.capacitance_window([5e-6, 20e-6], 3.2e-9, 0.2, 0.4)
    with pytest.raises(MeasureError):
        fm.capacitance_window([], 3.2e-9, 0.1, 0.4)
    with pytest.raises(MeasureError):
        fm.capacitance_window([-16e-6], 3.2e-9, 0.1, 0.4)
    with pytest.raises(MeasureError):
        fm.capacitance_window([16e-6, float("nan")], 3.2e-9, 0.1, 0.4)
    with pytest.raises(MeasureError):
        fm.capacitance_window([16e-6], 3.2e-9, 0.4, 0.1)
