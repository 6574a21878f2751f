"""Filter capacitance and preset figures, and the capacitance window that the bandwidth budget allows."""

import math

import numpy as np

from licspine.measure import MeasureError, _check


def _window(t, v, start, stop, least=5):
    t, v = _check(t, v)
    if not stop > start:
        raise MeasureError("empty window %.4g to %.4g s" % (start, stop))
    if start < t[0] or stop > t[-1]:
        raise MeasureError("window %.4g to %.4g s lies outside the run (%.4g to %.4g s)"
                           % (start, stop, t[0], t[-1]))
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < least:
        raise MeasureError("fewer than %d samples between %.4g and %.4g s" % (least, start, stop))
    return t[inside], v[inside]


def capacitance(t, v, current, start, stop, least_move=1e-3):
    """Capacitance that a constant current charges, C = I / (dV/dt), in F.

    The slope is a least-squares line through the samples between start and stop.
    current is positive into the node, so the node must move with it, by at least
    least_move volts over the window.
    """
    if not (isinstance(current, (int, float)) and math.isfinite(current) and current != 0):
        raise MeasureError("current must be a finite number other than zero")
    ts, vs = _window(t, v, start, stop)
    slope = np.polyfit(ts, vs, 1)[0]
    if abs(slope) * (stop - start) < least_move:
        raise MeasureError("the node moved by only %.3g V over the window" % (slope * (stop - start)))
    if not slope * current > 0:
        raise MeasureError("the node moved against the current (%.4g V/s for %.4g A)" % (slope, current))
    return float(current / slope)


def value_at(t, v, when):
    """The waveform's value at `when`, linearly interpolated."""
    t, v = _check(t, v)
    if not t[0] <= when <= t[-1]:
        raise MeasureError("%.4g s lies outside the run (%.4g to %.4g s)" % (when, t[0], t[-1]))
    return float(np.interp(when, t, v))


def settle_time(t, v, final, band, start=0.0):
    """Time from start after which v stays within band of final, in s."""
    t, v = _check(t, v)
    if not band > 0:
        raise MeasureError("band must be positive")
    after = t >= start
    if np.count_nonzero(after) < 2:
        raise MeasureError("no samples after %.4g s" % start)
    ts, vs = t[after], v[after]
    outside = np.nonzero(np.abs(vs - final) > band)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == ts.size - 1:
        raise MeasureError("still %.4g V from %.4g V at the end of the run" % (vs[-1] - final, final))
    return float(ts[outside[-1] + 1] - start)


def farthest(values, centre):
    """The value farthest from centre and its key, from a dict."""
    if not values:
        raise MeasureError("no value to choose from")
    bad = [k for k, x in values.items()
           if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x)]
    if bad:
        raise MeasureError("no figure for %s" % bad)
    key = max(values, key=lambda k: abs(values[k] - centre))
    return values[key], key


# bandwidth budget

def gain_for_bandwidth(bandwidth, fref):
    """Loop gain g a cycle at which the sampled loop with full injection has its -3 dB point at
    bandwidth.

    With beta = 1 the closed loop is g / (z - (1 - g)), and |H| = 1/sqrt(2) at
    cos(w) = c gives g**2 + 2 g (1 - c) - 2 (1 - c) = 0.
    """
    if not 0 < bandwidth < fref / 2:
        raise MeasureError("bandwidth must lie between 0 and fref/2")
    d = 1 - math.cos(2 * math.pi * bandwidth / fref)
    return -d + math.sqrt(d * d + 2 * d)


def capacitance_window(products, tref, gain_low, gain_high):
    """Smallest and largest C that keep g = tref * s * Icp / C within gain_low to gain_high for
    every product s * Icp (A/V) in products, in F."""
    products = np.asarray(products, dtype=float)
    if products.ndim != 1 or products.size == 0:
        raise MeasureError("need at least one product of slope and current")
    if not np.all(np.isfinite(products)) or np.any(products <= 0):
        raise MeasureError("every product of slope and current must be positive")
    if not 0 < gain_low < gain_high:
        raise MeasureError("gain bounds must satisfy 0 < low < high")
    low = tref * products.max() / gain_high
    high = tref * products.min() / gain_low
    if low > high:
        raise MeasureError("no capacitance holds every point: the products spread by %.2f, the gain "
                           "bounds by %.2f" % (products.max() / products.min(), gain_high / gain_low))
    return float(low), float(high)
