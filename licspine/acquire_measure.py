"""Acquisition from the aligned start, window by window, at the mux inputs."""

import math

import numpy as np

from licspine.measure import MeasureError
from licspine.window_measure import _times

# what a window did
CLEAN = "clean"
HELD = "held"
KEPT = "kept"
CUT = "cut"
BOUND = "bound"
OPEN = "open"




def _span(start, stop):
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
        raise MeasureError("empty interval %r to %r" % (start, stop))


def windows(sel_rise, sel_fall, start, stop):
    """(open, close) of every select window opening between start and stop.

    A window still open at stop gets close None, so a frozen ring is reported
    and not dropped.
    """
    _span(start, stop)
    sel_rise = _times(sel_rise, "sel_rise")
    sel_fall = _times(sel_fall, "sel_fall")
    found = []
    for rise in sel_rise[(sel_rise > start) & (sel_rise < stop)]:
        if found and (found[-1][1] is None or rise < found[-1][1]):
            raise MeasureError("select rises at %.4g s inside the previous window" % rise)
        later = sel_fall[(sel_fall > rise) & (sel_fall <= stop)]
        found.append((float(rise), float(later[0]) if later.size else None))
    return found


def window_lengths(pulses, stop):
    """Length of each window, a window still open counted up to stop."""
    if not pulses:
        raise MeasureError("no select window to measure")
    lengths = []
    for rise, fall in pulses:
        end = stop if fall is None else fall
        if end <= rise:
            raise MeasureError("window at %.4g s does not close after it opens" % rise)
        lengths.append(end - rise)
    return np.array(lengths)


def reference_edge(ref_rise, opening, reach):
    """The reference rise nearest a window's opening, or None if none lies within reach."""
    ref_rise = _times(ref_rise, "ref_rise")
    if reach <= 0:
        raise MeasureError("reach must be positive")
    if ref_rise.size == 0:
        return None
    k = int(np.argmin(np.abs(ref_rise - opening)))
    return float(ref_rise[k]) if abs(ref_rise[k] - opening) <= reach else None


def feedback_edge(fbi_rise, opening, period):
    """The ring's own rising feedback edge in a window and the period before it.

    The edge is the first fbi rise after the window opens, if it comes within one
    and a half ring periods of the last rise before the opening. If the mux cut the
    ring's low phase so short that the stages swallowed it, the edge is timed where
    the ring's last period puts it, and projected is True. period is the ring's
    median period over the three periods before the opening, or the given period
    when fewer edges are there.
    """
    fbi_rise = _times(fbi_rise, "fbi_rise")
    before = fbi_rise[fbi_rise <= opening]
    if before.size == 0:
        raise MeasureError("no feedback edge before the window at %.4g s" % opening)
    if before.size >= 4:
        period = float(np.median(np.diff(before[-4:])))
    if not period > 0:
        raise MeasureError("no ring period before the window at %.4g s" % opening)
    after = fbi_rise[fbi_rise > opening]
    if after.size and after[0] < before[-1] + 1.5 * period:
        return float(after[0]), period, False
    return float(before[-1] + period), period, True


def action(opening, closing, ref, fbi, x_rise):
    """What a window did with its reference edge ref and the ring's own edge fbi.

    open: still open at the end of the run. bound: no reference edge came while
    it was open. cut: the reference was already high when it opened and the mux
    output rose before the ring's own edge. kept: the same, but the mux output
    waited for the ring's own edge. held: the ring's edge came first and the mux
    output waited for the reference. clean: the reference came first inside the
    window and replaced the ring's edge.
    """
    if closing is None:
        return OPEN
    if closing <= opening:
        raise MeasureError("window at %.4g s does not close after it opens" % opening)
    if ref is None or ref >= closing:
        return BOUND
    if fbi is None:
        raise MeasureError("no ring edge for the window at %.4g s" % opening)
    if ref < opening:
        if x_rise is None:
            raise MeasureError("no mux output rise in the window at %.4g s" % opening)
        return CUT if x_rise < fbi else KEPT
    return HELD if fbi < ref else CLEAN


def correction(fbi_rise, own, error, count=3):
    """How far a window moved the ring's phase toward the reference, in seconds.

    The ring's phase after the window is taken back from the next count rising
    edges with their own median period, and compared with its own edge. A full
    injection gives |error|, a window that left the ring alone gives 0, and a
    move away from the reference is negative.
    """
    fbi_rise = _times(fbi_rise, "fbi_rise")
    if not (math.isfinite(own) and math.isfinite(error)):
        raise MeasureError("own edge and error must be finite")
    if count < 2:
        raise MeasureError("count must be at least 2")
    later = fbi_rise[fbi_rise > own + 1e-15][:count + 1]
    if later.size < count + 1:
        raise MeasureError("fewer than %d feedback edges after %.4g s" % (count + 1, own))
    period = float(np.median(np.diff(later)))
    phase = float(np.median(later[:count] - period * np.arange(1, count + 1)))
    shift = phase - own
    return -shift if error >= 0 else shift


def edge_counts(opens, x_rise, first, stop, cycle, open_at_end=False):
    """Mux output rises in each reference cycle, window opening to window opening.

    The mux output carries the injected edge as well as the ring's own, so a
    cycle holds exactly N of them. first, if given, is the reference edge of the
    release, which starts the first cycle. A run that goes on for more than 1.1
    cycles after its last window, or ends with its last window still open, adds
    the edges of that last stretch as one more cycle, and missing is True,
    because the ring should have reached another window there.
    """
    x_rise = _times(x_rise, "x_rise")
    opens = _times(opens, "opens")
    if cycle <= 0:
        raise MeasureError("cycle must be positive")
    bounds = opens if first is None else np.r_[first, opens]
    if bounds.size == 0:
        raise MeasureError("no window and no release edge to count from")
    _span(bounds[0], stop)
    if np.any(np.diff(bounds) <= 0) or bounds[-1] >= stop:
        raise MeasureError("release edge, windows and stop out of order")
    counts = [int(np.count_nonzero((x_rise >= a) & (x_rise < b))) for a, b in zip(bounds[:-1], bounds[1:])]
    missing = bool(open_at_end or stop - bounds[-1] > 1.1 * cycle)
    if missing:
        counts.append(int(np.count_nonzero((x_rise >= bounds[-1]) & (x_rise < stop))))
    return counts, missing


def count_errors(counts, ratio, missing):
    """Reference cycles whose ring edge count is not ratio, a missing window counted once."""
    if ratio < 2:
        raise MeasureError("ratio must be at least 2")
    errors = sum(1 for n in counts if n != ratio)
    if missing and counts and counts[-1] == ratio:
        errors += 1
    return errors


def phases(rise, fall, start):
    """Low and high phase lengths of a clock after start, from alternating edges."""
    rise = _times(rise, "rise")
    fall = _times(fall, "fall")
    edges = sorted([(t, 1) for t in rise[rise > start]] + [(t, 0) for t in fall[fall > start]])
    low, high = [], []
    for (t0, up0), (t1, up1) in zip(edges, edges[1:]):
        if up0 == up1:
            raise MeasureError("two %s edges in a row at %.4g s" % ("rising" if up0 else "falling", t0))
        (high if up0 else low).append(t1 - t0)
    return np.array(low), np.array(high)


def short_phases(low, high, shortest):
    """Count of half periods shorter than shortest."""
    if not shortest > 0:
        raise MeasureError("threshold must be positive")
    return int(np.count_nonzero(np.asarray(low) < shortest) + np.count_nonzero(np.asarray(high) < shortest))


def step(t, v, before, after):
    """v at after minus v at before, by linear interpolation inside the run."""
    t = _times(t, "t")
    v = np.asarray(v, dtype=float)
    if v.shape != t.shape or not np.all(np.isfinite(v)):
        raise MeasureError("values must be finite and match the time axis")
    if not (t[0] <= before < after <= t[-1]):
        raise MeasureError("interval %.4g to %.4g s lies outside the run" % (before, after))
    return float(np.interp(after, t, v) - np.interp(before, t, v))


def charge_read(first_open, next_open, stop, margin=20e-12):
    """Time at which the first window's pump charge is read: just before the next window
    opens, or at the run's end when no window follows. The detector's pulse reaches vctrl
    well after sel falls, so a read tied to the close can come before the charge."""
    times = [x for x in (first_open, next_open, stop) if x is not None]
    if not all(math.isfinite(x) for x in times):
        raise MeasureError("window times must be finite")
    if next_open is None:
        after = stop
    else:
        if next_open <= first_open + margin:
            raise MeasureError("the next window opens before the first has ended")
        after = min(next_open - margin, stop)
    if after <= first_open:
        raise MeasureError("the run ends before the first window")
    return after


def charge_sign(move, floor):
    """+1 for a pump charge up, -1 down, 0 when the move is within floor."""
    if not (math.isfinite(move) and floor > 0):
        raise MeasureError("move must be finite and floor positive")
    if move > floor:
        return 1
    if move < -floor:
        return -1
    return 0


def wrong_charge(error, sign):
    """True unless a late ring (error > 0) charged up and an early one down."""
    if not math.isfinite(error) or error == 0:
        raise MeasureError("the aimed error must be finite and non-zero")
    return sign != (1 if error > 0 else -1)


def drift(t, v, start, stop, period):
    """Mean slope of v from start to stop, per period, from a straight-line fit."""
    _span(start, stop)
    t = _times(t, "t")
    v = np.asarray(v, dtype=float)
    if v.shape != t.shape or not np.all(np.isfinite(v)):
        raise MeasureError("values must be finite and match the time axis")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 10 or t[0] > start or t[-1] < stop:
        raise MeasureError("too few samples from %.4g to %.4g s" % (start, stop))
    return float(np.polyfit(t[inside], v[inside], 1)[0] * period)


def stalled(edges, start, stop, longest):
    """True if some gap between edges of a clock, or to start or stop, exceeds longest."""
    _span(start, stop)
    edges = _times(edges, "edges")
    inside = edges[(edges > start) & (edges < stop)]
    marks = np.concatenate([[start], inside, [stop]])
    return bool(np.max(np.diff(marks)) > longest)


def head(wave, stop):
    """The part of a run's waveforms (time first) up to stop, ending on a point at stop.

    A run whose deck matches a shorter one's up to that one's stop takes the same time
    points there, so its head stands for the shorter run. The last point is
    interpolated, because the longer run has no point at exactly stop.
    """
    t = _times(wave[0], "t")
    values = [np.asarray(v, dtype=float) for v in wave[1:]]
    if any(v.shape != t.shape or not np.all(np.isfinite(v)) for v in values):
        raise MeasureError("values must be finite and match the time axis")
    if not (math.isfinite(stop) and t[0] < stop <= t[-1]):
        raise MeasureError("the run from %.4g to %.4g s does not reach %r" % (t[0], t[-1], stop))
    keep = t < stop
    return [np.append(t[keep], stop)] + [np.append(v[keep], np.interp(stop, t, v)) for v in values]


def residual(freqs, count_cycles):
    """Worst fractional frequency error that the band search leaves.

    Half the largest step between adjacent bands, plus one count of its
    count_cycles-cycle count. freqs are the bands' frequencies at one vctrl,
    band 0 first, and must rise with the band.
    """
    freqs = np.asarray(freqs, dtype=float)
    if freqs.ndim != 1 or freqs.size < 2 or not np.all(np.isfinite(freqs)):
        raise MeasureError("need two or more finite band frequencies")
    if not np.all(np.diff(freqs) > 0):
        raise MeasureError("band frequencies do not rise with the band: %s" % freqs)
    if count_cycles < 1:
        raise MeasureError("count must be at least one cycle")
    return float(np.max(freqs[1:] / freqs[:-1] - 1) / 2 + 1 / count_cycles)


def largest(values):
    """Largest of the values and its index; every value must be finite."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values")
    k = int(np.argmax(values))
    return float(values[k]), k


def window_bound(runs):
    """The select window's bound, from runs with no reference edge at all.

    Each run is a list of its windows as (length, action), length None for a
    window still open at the end. Every run must close at least one window by
    the bound and leave none open, or the bound is not measured and this
    raises. The bound is the longest of those windows.
    """
    if not runs:
        raise MeasureError("no run without a reference")
    lengths = []
    for k, run in enumerate(runs):
        if any(what == OPEN or length is None for length, what in run):
            raise MeasureError("run %d without a reference has a window its bound never closed" % k)
        closed = [length for length, what in run if what == BOUND]
        if not closed:
            raise MeasureError("run %d without a reference has no window closed by its bound" % k)
        lengths += closed
    return largest(lengths)[0]


def over_bound(longest, bound):
    """How far the longest window runs past the bound, negative when it ends inside it."""
    if not (math.isfinite(longest) and math.isfinite(bound) and longest > 0 and bound > 0):
        raise MeasureError("window and bound must be finite and positive")
    return longest - bound
