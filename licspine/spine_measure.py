"""Duty-cycle correction and delay of the clock spine from sampled waveforms."""

import math
import re

import numpy as np

from licspine.measure import MeasureError, crossings, duty_cycle


def settled_duty(t, v, level, skip):
    """Mean high-time share in percent over the whole cycles after `skip`."""
    shares = duty_cycle(t, v, level, skip=skip)
    return 100.0 * float(np.mean(shares))


def correction(duty_in, duty_out):
    """Points by which the output lies closer to 50 % than the input (negative when it drifts away)."""
    for value in (duty_in, duty_out):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and 1 < value < 99):
            raise MeasureError("duty cycle %r is not a percentage" % (value,))
    return abs(duty_in - 50.0) - abs(duty_out - 50.0)


def worst(values):
    """Smallest of a set of corrections; any missing or NaN value fails."""
    values = list(values)
    if not values:
        raise MeasureError("no values to take the worst of")
    if any(v is None or not math.isfinite(v) for v in values):
        raise MeasureError("a value is missing or not finite: %r" % (values,))
    return min(values)


def edge_delay(t, a, b, level, inverted, skip=0):
    """Mean delay from each edge of `a` to the matching edge of `b`, both edges averaged.

    Edges are paired by count from the start of the run, so both nodes must
    start settled and the delay may exceed a period. With `inverted` a rising
    edge of `a` is paired with a falling edge of `b`.
    """
    delays = []
    for edge in ("rise", "fall"):
        other = ("fall" if edge == "rise" else "rise") if inverted else edge
        launch = crossings(t, a, level, edge)
        arrive = crossings(t, b, level, other)
        if not 0 <= launch.size - arrive.size <= 3:
            raise MeasureError("%d %s edges in, %d %s edges out" % (launch.size, edge, arrive.size, other))
        count = arrive.size
        if count <= skip + 1:
            raise MeasureError("too few %s edges after skipping %d" % (edge, skip))
        step = arrive[skip:count] - launch[skip:count]
        if np.any(step <= 0):
            raise MeasureError("an output edge comes before its input edge")
        delays.append(float(np.mean(step)))
    return 0.5 * (delays[0] + delays[1])


def window_mean(t, y, start, stop):
    """Time average of y from start to stop, by the trapezoid rule on the samples inside."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.shape != y.shape or t.ndim != 1 or not np.all(np.isfinite(y)) or np.any(np.diff(t) < 0):
        raise MeasureError("garbled waveform")
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError("window %.4g to %.4g s lies outside the run" % (start, stop))
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.interp(times, t, y)
    return float(np.trapezoid(values, times) / (stop - start))


def largest_difference(values, reference):
    """Largest absolute difference between two sets of figures keyed by case; both need the same cases."""
    if not values or not reference:
        raise MeasureError("no figures to compare")
    if set(values) != set(reference):
        raise MeasureError("cases differ: %s against %s" % (sorted(values), sorted(reference)))
    differences = []
    for case in values:
        a, b = values[case], reference[case]
        for value in (a, b):
            if not (isinstance(value, (int, float)) and math.isfinite(value)):
                raise MeasureError("case %s: figure %r is not a number" % (case, value))
        differences.append(abs(a - b))
    return max(differences)


RUSAGE = {
    "seconds": re.compile(r"^Total analysis time \(seconds\) = ([-+\d.eE]+)\s*$", re.M),
    "accepted": re.compile(r"^Accepted timepoints = (\d+)\s*$", re.M),
    "rejected": re.compile(r"^Rejected timepoints = (\d+)\s*$", re.M),
}


def run_cost(log_text):
    """Analysis CPU seconds and accepted and rejected time points from ngspice's 'rusage' lines."""
    cost = {}
    for key, pattern in RUSAGE.items():
        found = pattern.findall(log_text or "")
        if len(found) != 1:
            raise MeasureError("log holds %d '%s' lines, not one" % (len(found), key))
        try:
            cost[key] = float(found[0]) if key == "seconds" else int(found[0])
        except ValueError:
            raise MeasureError("unreadable '%s' value %r" % (key, found[0])) from None
        if not (math.isfinite(cost[key]) and cost[key] >= 0):
            raise MeasureError("'%s' value %r is not a count" % (key, found[0]))
    if cost["accepted"] == 0:
        raise MeasureError("the run accepted no time points")
    return cost
