"""Edge, duty-cycle and spur measurements on sampled waveforms."""

import numpy as np


class MeasureError(ValueError):
    pass


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or t.size != v.size:
        raise MeasureError("time and value must be 1-D and of equal length")
    if t.size < 2:
        raise MeasureError("waveform has fewer than two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds NaN or infinity")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    return t, v


def crossings(t, v, level, edge):
    """Times where v crosses level, linearly interpolated; edge is 'rise' or 'fall'."""
    t, v = _check(t, v)
    if edge not in ("rise", "fall"):
        raise MeasureError("edge must be 'rise' or 'fall', not %r" % (edge,))
    above = v >= level
    if edge == "rise":
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = v[idx], v[idx + 1]
    t0, t1 = t[idx], t[idx + 1]
    span = v1 - v0
    frac = np.where(span != 0, (level - v0) / np.where(span != 0, span, 1), 0.0)
    return t0 + frac * (t1 - t0)


def duty_cycle(t, v, level, skip=0):
    """High-time share of each whole cycle, rising crossing to rising crossing."""
    rise = crossings(t, v, level, "rise")[skip:]
    fall = crossings(t, v, level, "fall")
    if rise.size < 3:
        raise MeasureError("fewer than two whole cycles after skipping %d" % skip)
    shares = []
    for start, stop in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > start) & (fall < stop)]
        if inside.size != 1:
            raise MeasureError("cycle at %.4g s has %d falling edges" % (start, inside.size))
        shares.append((inside[0] - start) / (stop - start))
    return shares


def period(t, v, level, skip=0):
    """Mean rising-edge period."""
    rise = crossings(t, v, level, "rise")[skip:]
    if rise.size < 3:
        raise MeasureError("fewer than two whole cycles after skipping %d" % skip)
    return float((rise[-1] - rise[0]) / (rise.size - 1))


def spur_dbc(edges, n_ratio):
    """Reference spur from rising-edge times over a whole number of reference cycles.

    The time-interval error of each edge against a straight-line fit is taken
    as a phase modulation of the output; its component at the reference rate
    (one cycle in n_ratio output cycles) gives the sideband as 20 log10(pi*A/T)
    for a TIE sinusoid of amplitude A on a period T, and a static offset of
    dt on one edge in n_ratio gives about 20 log10(dt/T) as expected.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2 * n_ratio or n_ratio < 2:
        raise MeasureError("need at least two reference cycles of edges")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("edge times must be finite and increasing")
    cycles = edges.size // n_ratio
    edges = edges[: cycles * n_ratio]
    k = np.arange(edges.size)
    slope, offset = np.polyfit(k, edges, 1)
    tie = edges - (offset + slope * k)
    phase = 2 * np.pi * k / n_ratio
    a = 2.0 / edges.size * np.abs(np.sum(tie * np.exp(-1j * phase)))
    if a == 0:
        return -np.inf
    return float(20 * np.log10(np.pi * a / slope))
