import numpy as np
import pytest

from licspine import spine_measure
from licspine.measure import MeasureError

PERIOD = 200e-12


def square(duty, delay=0.0, cycles=12, edge=10e-12, step=0.5e-12, invert=False):
    """Trapezoid clock of 0 to 1 V that starts low and settled, first rise at 20 ps plus delay."""
    t = np.arange(0, cycles * PERIOD + 40e-12, step)
    phase = (t - 20e-12 - delay) % PERIOD
    phase = np.where(phase > PERIOD - edge, phase - PERIOD, phase)
    started = t >= 20e-12 + delay - edge
    high = duty * PERIOD
    v = np.clip(np.minimum(phase / edge + 0.5, (high - phase) / edge + 0.5), 0, 1)
    v = np.where(started, v, 0.0)
    return t, (1 - v) if invert else v


# duty

@pytest.mark.parametrize("duty", [0.44, 0.56, 0.5])
def test_settled_duty_known(duty):
    t, v = square(duty)
    assert spine_measure.settled_duty(t, v, 0.5, skip=2) == pytest.approx(100 * duty, abs=0.05)


def test_settled_duty_inverted_reads_complement():
    t, v = square(0.44, invert=True)
    assert spine_measure.settled_duty(t, v, 0.5, skip=2) == pytest.approx(56.0, abs=0.05)


def test_settled_duty_too_short_raises():
    t, v = square(0.44, cycles=3)
    with pytest.raises(MeasureError):
        spine_measure.settled_duty(t, v, 0.5, skip=2)


# correction

def test_correction_sign_and_size():
    assert spine_measure.correction(44.0, 45.0) == pytest.approx(1.0)
    assert spine_measure.correction(44.0, 43.0) == pytest.approx(-1.0)
    assert spine_measure.correction(56.0, 54.5) == pytest.approx(1.5)
    # an inverted output counts by its distance from 50 %
    assert spine_measure.correction(44.0, 55.0) == pytest.approx(1.0)
    assert spine_measure.correction(56.0, 42.0) == pytest.approx(-2.0)


@pytest.mark.parametrize("pair", [(0.44, 45.0), (44.0, float("nan")), (None, 50.0), (44.0, 100.0)])
def test_correction_garbled_raises(pair):
    with pytest.raises(MeasureError):
        spine_measure.correction(*pair)


def test_worst_in_both_orders():
    assert spine_measure.worst([1.2, -0.3]) == pytest.approx(-0.3)
    assert spine_measure.worst([-0.3, 1.2]) == pytest.approx(-0.3)
    assert spine_measure.worst([0.8, 0.5, 0.9]) == pytest.approx(0.5)


@pytest.mark.parametrize("values", [[], [0.5, float("nan")], [None, 0.2]])
def test_worst_missing_raises(values):
    with pytest.raises(MeasureError):
        spine_measure.worst(values)


# delay

def test_edge_delay_inverted_longer_than_period():
    t, a = square(0.44, cycles=14)
    _, b = square(0.44, delay=250e-12, cycles=14, invert=True)
    assert spine_measure.edge_delay(t, a, b, 0.5, inverted=True, skip=2) == pytest.approx(250e-12, abs=0.2e-12)


def test_edge_delay_same_polarity():
    t, a = square(0.56)
    _, b = square(0.56, delay=30e-12)
    assert spine_measure.edge_delay(t, a, b, 0.5, inverted=False, skip=2) == pytest.approx(30e-12, abs=0.2e-12)


def test_edge_delay_wrong_polarity_raises():
    t, a = square(0.5)
    _, b = square(0.5, delay=30e-12)
    with pytest.raises(MeasureError):
        spine_measure.edge_delay(t, a, b, 0.5, inverted=True, skip=2)


def test_edge_delay_missing_output_raises():
    t, a = square(0.5)
    with pytest.raises(MeasureError):
        spine_measure.edge_delay(t, a, np.zeros_like(a), 0.5, inverted=False)
    with pytest.raises(MeasureError):
        spine_measure.edge_delay(t, a, np.full_like(a, np.nan), 0.5, inverted=False)


# window mean

def test_window_mean_known():
    t = np.linspace(0, 1e-9, 1001)
    y = 2e-3 + 1e-3 * np.sin(2 * np.pi * 5e9 * t)
    assert spine_measure.window_mean(t, y, 0.2e-9, 1.0e-9) == pytest.approx(2e-3, rel=1e-3)
    ramp = t / 1e-9
    assert spine_measure.window_mean(t, ramp, 0.0, 0.5e-9) == pytest.approx(0.25, rel=1e-3)


def test_window_mean_outside_raises():
    t = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasureError):
        spine_measure.window_mean(t, t, 0.5e-9, 2e-9)
    with pytest.raises(MeasureError):
        spine_measure.window_mean(t, np.full_like(t, np.nan), 0.1e-9, 0.5e-9)


# ladder comparison

def test_largest_difference_known():
    ladder = {"d44": 1.10, "d56": 1.25}
    reference = {"d44": 1.06, "d56": 1.12}
    assert spine_measure.largest_difference(ladder, reference) == pytest.approx(0.13)
    # sign and order do not matter
    assert spine_measure.largest_difference(reference, ladder) == pytest.approx(0.13)
    assert spine_measure.largest_difference({"d44": 1.0, "d56": 2.0},
                                            {"d44": 1.5, "d56": 2.1}) == pytest.approx(0.5)
    assert spine_measure.largest_difference({"d44": 2.0, "d56": 1.0},
                                            {"d44": 2.1, "d56": 1.5}) == pytest.approx(0.5)


@pytest.mark.parametrize("pair", [
    ({}, {}),
    ({"d44": 1.0}, {"d44": 1.0, "d56": 1.0}),
    ({"d44": 1.0, "d56": float("nan")}, {"d44": 1.0, "d56": 1.0}),
    ({"d44": 1.0, "d56": 1.0}, {"d44": None, "d56": 1.0}),
])
def test_largest_difference_garbled_raises(pair):
    with pytest.raises(MeasureError):
        spine_measure.largest_difference(*pair)


RUSAGE_LOG = """Total analysis time (seconds) = 5.27
Transient timepoints = 6131
Accepted timepoints = 4628
Rejected timepoints = 1503
licspine_done
"""


def test_run_cost_known():
    cost = spine_measure.run_cost(RUSAGE_LOG)
    assert cost == {"seconds": pytest.approx(5.27), "accepted": 4628, "rejected": 1503}


@pytest.mark.parametrize("log", [
    "", RUSAGE_LOG.replace("Accepted timepoints = 4628\n", ""),
    RUSAGE_LOG.replace("5.27", "n/a"), RUSAGE_LOG + RUSAGE_LOG,
    RUSAGE_LOG.replace("Accepted timepoints = 4628", "Accepted timepoints = 0"),
])
def test_run_cost_garbled_raises(log):
    with pytest.raises(MeasureError):
        spine_measure.run_cost(log)
