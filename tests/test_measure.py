import numpy as np
import pytest

from licspine.measure import MeasureError, crossings, duty_cycle, period, spur_dbc


def square(freq, duty, cycles, edge=10e-12, step=0.5e-12, delay=0.0):
    """Trapezoid clock, 0 to 1, with linear edges centred on the ideal times."""
    t = np.arange(0, cycles / freq, step)
    phase = ((t - delay) * freq + 0.25) % 1.0
    width = edge * freq
    v = np.clip((phase - 0.25) / width + 0.5, 0, 1)
    v = np.minimum(v, np.clip((0.25 + duty - phase) / width + 0.5, 0, 1))
    return t, v


def test_crossings_rise_and_fall_times():
    t, v = square(5e9, 0.5, 4, delay=20e-12)
    rise = crossings(t, v, 0.5, "rise")
    fall = crossings(t, v, 0.5, "fall")
    assert rise[0] == pytest.approx(20e-12, abs=0.3e-12)
    assert fall[0] == pytest.approx(120e-12, abs=0.3e-12)
    assert np.allclose(np.diff(rise), 200e-12, atol=0.3e-12)


def test_duty_cycle_known_and_not_swapped():
    t, v = square(5e9, 0.44, 8)
    shares = duty_cycle(t, v, 0.5)
    assert np.allclose(shares, 0.44, atol=0.002)
    assert np.allclose(duty_cycle(t, 1 - v, 0.5), 0.56, atol=0.002)


def test_period_known():
    t, v = square(3.75e9, 0.5, 10)
    assert period(t, v, 0.5) == pytest.approx(1 / 3.75e9, rel=1e-3)


def test_garbled_and_short_inputs_fail():
    t, v = square(5e9, 0.5, 4)
    with pytest.raises(MeasureError):
        crossings(t, v[:-1], 0.5, "rise")
    with pytest.raises(MeasureError):
        crossings(t[::-1], v, 0.5, "rise")
    bad = v.copy()
    bad[10] = np.nan
    with pytest.raises(MeasureError):
        crossings(t, bad, 0.5, "rise")
    with pytest.raises(MeasureError):
        crossings(t, v, 0.5, "up")
    with pytest.raises(MeasureError):
        duty_cycle(t, np.zeros_like(v), 0.5)
    with pytest.raises(MeasureError):
        period([], [], 0.5)


def edges_with_offset(n_ratio, cycles, period_s, offset_s):
    """Every n-th period stretched by offset_s, the others shortened to keep the mean."""
    periods = np.full(n_ratio * cycles, period_s - offset_s / n_ratio)
    periods[::n_ratio] += offset_s
    return np.cumsum(periods)


@pytest.mark.parametrize("n_ratio", [12, 16])
def test_spur_of_static_offset(n_ratio):
    edges = edges_with_offset(n_ratio, 8, 200e-12, 2.5e-12)
    expected = 20 * np.log10(2.5e-12 / 200e-12)
    assert spur_dbc(edges, n_ratio) == pytest.approx(expected, abs=0.5)
    doubled = spur_dbc(edges_with_offset(n_ratio, 8, 200e-12, 5e-12), n_ratio)
    assert doubled - spur_dbc(edges, n_ratio) == pytest.approx(6.02, abs=0.1)


def test_spur_sign_does_not_matter_and_clean_is_low():
    plus = spur_dbc(edges_with_offset(16, 8, 200e-12, 2e-12), 16)
    minus = spur_dbc(edges_with_offset(16, 8, 200e-12, -2e-12), 16)
    assert plus == pytest.approx(minus, abs=0.01)
    clean = spur_dbc(np.arange(1, 129) * 200e-12, 16)
    assert clean < -200


def test_spur_rejects_bad_edges():
    with pytest.raises(MeasureError):
        spur_dbc(np.arange(10) * 1e-12, 16)
    with pytest.raises(MeasureError):
        spur_dbc(np.arange(64)[::-1] * 1e-12, 16)
