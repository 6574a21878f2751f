"""Tuning, overlap, slope and injection figures of the ring."""

import numpy as np

from licspine.measure import MeasureError, crossings


def cycle_edges(t, v, level, skip=1, min_cycles=2):
    """Rising crossings after the first `skip`, with at least `min_cycles` whole cycles."""
    rise = crossings(t, v, level, "rise")[skip:]
    if rise.size < min_cycles + 1:
        raise MeasureError("%d rising edges after skipping %d, need %d" % (rise.size, skip, min_cycles + 1))
    return rise


def frequency(t, v, level, skip=1, min_cycles=2):
    """Mean frequency over the whole cycles after the first `skip` rising edges."""
    rise = cycle_edges(t, v, level, skip, min_cycles)
    return float((rise.size - 1) / (rise[-1] - rise[0]))


def mean_between(t, v, start, stop):
    """Time average of v from start to stop (trapezoidal, samples inside the interval)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise MeasureError("time and value must be 1-D and of equal length")
    if not stop > start:
        raise MeasureError("empty averaging interval")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two samples between %.4g and %.4g s" % (start, stop))
    ts, vs = t[inside], v[inside]
    if not np.all(np.isfinite(vs)):
        raise MeasureError("waveform holds NaN or infinity")
    return float(np.trapezoid(vs, ts) / (ts[-1] - ts[0]))


def _table(vctrl, freq):
    vctrl = np.asarray(vctrl, dtype=float)
    freq = np.asarray(freq, dtype=float)
    if vctrl.ndim != 1 or vctrl.size < 2:
        raise MeasureError("need at least two vctrl points")
    if freq.ndim != 2 or freq.shape[1] != vctrl.size or freq.shape[0] < 1:
        raise MeasureError("frequency table must be bands x vctrl points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(vctrl))):
        raise MeasureError("tuning table holds NaN or infinity")
    if np.any(freq <= 0):
        raise MeasureError("tuning table holds a frequency that is not positive")
    if np.any(np.diff(vctrl) <= 0):
        raise MeasureError("vctrl points must increase")
    return vctrl, freq


def overlaps(vctrl, freq):
    """Overlap of each adjacent band pair in % of the smaller fine span.

    freq[b, k] is band b at vctrl[k]; the fine span of a band runs from its
    first to its last vctrl point. Negative values are gaps.
    """
    vctrl, freq = _table(vctrl, freq)
    if freq.shape[0] < 2:
        raise MeasureError("overlap needs at least two bands")
    low, high = freq[:, 0], freq[:, -1]
    span = high - low
    if np.any(span <= 0):
        bad = int(np.nonzero(span <= 0)[0][0])
        raise MeasureError("band %d does not rise with vctrl" % bad)
    share = (high[:-1] - low[1:]) / np.minimum(span[:-1], span[1:])
    return 100.0 * share


def overlap_min(vctrl, freq):
    """Least overlap in % and the lower band of the pair that sets it."""
    pct = overlaps(vctrl, freq)
    worst = int(np.argmin(pct))
    return float(pct[worst]), worst


def slopes(vctrl, freq):
    """Relative tuning slope (1/f) df/dvctrl at every table point, in 1/V.

    The slope comes from the derivative of the polynomial through all the
    vctrl points of a band (a parabola for three points).
    """
    vctrl, freq = _table(vctrl, freq)
    order = vctrl.size - 1
    out = np.empty_like(freq)
    for b in range(freq.shape[0]):
        poly = np.polyfit(vctrl, freq[b], order)
        out[b] = np.polyval(np.polyder(poly), vctrl) / freq[b]
    return out


def branch_offset(ref_edges, out_edges, fbi_delay):
    """The mux's reference branch delay less its feedback branch delay (fbi_delay), from
    the reference and output edges of injections on either side of the ring edge. The
    output must move with the reference, or the ring's own edge passed instead."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    out_edges = np.asarray(out_edges, dtype=float)
    if ref_edges.size < 2 or ref_edges.shape != out_edges.shape or not np.all(np.isfinite(ref_edges)) \
            or not np.all(np.isfinite(out_edges)) or not np.isfinite(fbi_delay):
        raise MeasureError("branch offset needs matching finite edges of at least two injections")
    spread = ref_edges.max() - ref_edges.min()
    moved = out_edges[np.argmax(ref_edges)] - out_edges[np.argmin(ref_edges)]
    if spread <= 0 or abs(moved - spread) > 0.5 * spread:
        raise MeasureError("the mux output moved %.3g s for a %.3g s move of the reference"
                           % (moved, spread))
    return float(np.mean(out_edges - ref_edges) - fbi_delay)


def edge_shift(free, injected, after, count):
    """Mean shift of `count` rising edges that follow `after`, injected run minus free run."""
    free = np.asarray(free, dtype=float)
    injected = np.asarray(injected, dtype=float)
    a = free[free > after][:count]
    b = injected[injected > after][:count]
    if a.size < count or b.size < count:
        raise MeasureError("fewer than %d edges after %.4g s" % (count, after))
    period = float(np.median(np.diff(free)))
    d = b - a
    if np.any(np.abs(d) > period / 2):
        raise MeasureError("edges moved by more than half a period; pairing is ambiguous")
    return float(np.mean(d))


def injection_beta(shift, error):
    """Injection strength: shift of the later ring edges over the edge error."""
    if error == 0 or not np.isfinite(error) or not np.isfinite(shift):
        raise MeasureError("injection error must be finite and nonzero")
    return shift / error
