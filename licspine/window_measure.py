"""Select-window margins against the ring's own feedback edge at the mux."""

import numpy as np

from licspine.measure import MeasureError


def _times(x, name):
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or not np.all(np.isfinite(x)):
        raise MeasureError("%s must be a 1-D array of finite times" % name)
    if np.any(np.diff(x) <= 0):
        raise MeasureError("%s must be strictly increasing" % name)
    return x


def windows(sel_rise, sel_fall, start):
    """Pairs (rise, fall) of every select pulse that opens after start and closes in the run."""
    sel_rise = _times(sel_rise, "sel_rise")
    sel_fall = _times(sel_fall, "sel_fall")
    found = []
    for rise in sel_rise[sel_rise > start]:
        later = sel_fall[sel_fall > rise]
        if later.size == 0:
            break
        if found and rise < found[-1][1]:
            raise MeasureError("select rises at %.4g s inside the previous window" % rise)
        found.append((float(rise), float(later[0])))
    return found


def _nearest(edges, centre, reach, what):
    if edges.size == 0:
        raise MeasureError("no %s edge at all" % what)
    k = int(np.argmin(np.abs(edges - centre)))
    if abs(edges[k] - centre) > reach:
        raise MeasureError("no %s edge within %.3g s of the window at %.4g s" % (what, reach, centre))
    return float(edges[k])


def margins(pulses, fbi_rise, ref_rise):
    """Lead, close margin and error of each window, in seconds.

    The feedback and reference edges of a window are the rising crossings at the
    mux inputs nearest the window's middle, and each must lie within one window
    length of it. A window that opens late still finds its own feedback edge
    this way, so the lead comes out negative instead of jumping to the next edge.

    lead is the feedback edge minus the rising select, close the falling select
    minus the later of the two edges, and error the feedback edge minus the
    reference edge.
    """
    fbi_rise = _times(fbi_rise, "fbi_rise")
    ref_rise = _times(ref_rise, "ref_rise")
    if not pulses:
        raise MeasureError("no select window to measure")
    lead, close, error = [], [], []
    for rise, fall in pulses:
        if not fall > rise:
            raise MeasureError("window at %.4g s does not close after it opens" % rise)
        centre, reach = (rise + fall) / 2, fall - rise
        fbi = _nearest(fbi_rise, centre, reach, "feedback")
        ref = _nearest(ref_rise, centre, reach, "reference")
        lead.append(fbi - rise)
        close.append(fall - max(fbi, ref))
        error.append(fbi - ref)
    return {"lead": np.array(lead), "close": np.array(close), "error": np.array(error)}


def _first_after(edges, start, what):
    later = edges[edges > start]
    if later.size == 0:
        raise MeasureError("no %s edge after %.4g s" % (what, start))
    return float(later[0])


def mux_select(pulses, seld_rise, pr_rise, fbi_fall):
    """The mux's own select timing in each window, in seconds.

    seld_delay runs from the rising select to the rising seld inside the ring,
    which enables the mux's reference branch, so it counts against the lead.
    handover runs from the rising pr after the window closes, when the reference
    branch lets go of the mux, to the falling feedback edge that follows; it must
    stay positive or the mux output is held by the wrong branch.
    """
    seld_rise = _times(seld_rise, "seld_rise")
    pr_rise = _times(pr_rise, "pr_rise")
    fbi_fall = _times(fbi_fall, "fbi_fall")
    if not pulses:
        raise MeasureError("no select window to measure")
    delay, handover = [], []
    for rise, fall in pulses:
        enabled = _first_after(seld_rise, rise, "seld")
        if enabled > fall:
            raise MeasureError("seld did not rise inside the window at %.4g s" % rise)
        delay.append(enabled - rise)
        handover.append(_first_after(fbi_fall, fall, "falling feedback") - _first_after(pr_rise, fall, "pr"))
    return {"seld_delay": np.array(delay), "handover": np.array(handover)}


def worst(cases, key):
    """Smallest value of one margin over every case and window, and the case that holds it."""
    if not cases:
        raise MeasureError("no cases")
    best_name, best = None, None
    for name, result in cases.items():
        values = np.asarray(result[key], dtype=float)
        if values.size == 0 or not np.all(np.isfinite(values)):
            raise MeasureError("%s: no finite %s values" % (name, key))
        if best is None or values.min() < best:
            best_name, best = name, float(values.min())
    return best, best_name


def count_errors(pulses, edges, ratio):
    """Windows that do not hold exactly one feedback edge, ratio edges after the last.

    edges are the feedback rising crossings after the release. Gaps in the
    sequence of windows count as errors too, so a window skipped or doubled
    shows up here.
    """
    edges = _times(edges, "edges")
    if ratio < 2:
        raise MeasureError("ratio must be at least 2")
    errors = 0
    previous = None
    for rise, fall in pulses:
        inside = np.nonzero((edges > rise) & (edges < fall))[0]
        if inside.size != 1:
            errors += 1
            previous = None
            continue
        if previous is not None and inside[0] - previous != ratio:
            errors += 1
        previous = int(inside[0])
    return errors


def free_frequency(edges, start):
    """Ring frequency from the median feedback period after start.

    The median leaves out the one period in each reference cycle that the
    injection moves.
    """
    edges = _times(edges, "edges")
    later = edges[edges > start]
    if later.size < 4:
        raise MeasureError("fewer than three feedback periods after %.4g s" % start)
    return float(1 / np.median(np.diff(later)))


def short_phases(rise, fall, start, shortest):
    """Count of high or low phases after start shorter than shortest, as glitches of the mux output."""
    rise = _times(rise, "rise")
    fall = _times(fall, "fall")
    edges = np.sort(np.concatenate([rise[rise > start], fall[fall > start]]))
    if edges.size < 3:
        raise MeasureError("fewer than three mux output edges after %.4g s" % start)
    return int(np.count_nonzero(np.diff(edges) < shortest))


def shortest_phases(rise, fall, start):
    """Shortest low phase and shortest high phase of a clock after start, in seconds.

    Rising and falling edges after start must alternate, so a missing or doubled
    edge fails instead of merging two phases into one.
    """
    rise = _times(rise, "rise")
    fall = _times(fall, "fall")
    rise, fall = rise[rise > start], fall[fall > start]
    edges = np.concatenate([rise, fall])
    kinds = np.concatenate([np.ones(rise.size, dtype=int), np.zeros(fall.size, dtype=int)])
    order = np.argsort(edges, kind="stable")
    edges, kinds = edges[order], kinds[order]
    if np.any(np.diff(edges) <= 0):
        raise MeasureError("a rising and a falling edge at the same time after %.4g s" % start)
    if np.any(kinds[1:] == kinds[:-1]):
        raise MeasureError("rising and falling edges do not alternate after %.4g s" % start)
    phases = np.diff(edges)
    low = phases[kinds[:-1] == 0]
    high = phases[kinds[:-1] == 1]
    if low.size == 0 or high.size == 0:
        raise MeasureError("no whole low and high phase after %.4g s" % start)
    return float(low.min()), float(high.min())


def longest_window(pulses):
    """Length of the longest select window, in seconds."""
    if not pulses:
        raise MeasureError("no select window to measure")
    lengths = np.array([fall - rise for rise, fall in pulses], dtype=float)
    if not np.all(np.isfinite(lengths)) or np.any(lengths <= 0):
        raise MeasureError("a window does not close after it opens")
    return float(lengths.max())


def vctrl_for(volts, freqs, target, span=(0.1, 0.6)):
    """vctrl that puts the ring on target, from a quadratic through the fit points.

    The band must tune upward over the points, and the root nearest the middle
    of them within span is taken.
    """
    volts = np.asarray(volts, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if volts.size < 3 or volts.shape != freqs.shape:
        raise MeasureError("need three or more fit points of vctrl and frequency")
    if not np.all(np.diff(freqs) > 0):
        raise MeasureError("the band does not tune upward: %s" % freqs)
    fit = np.polyfit(volts, freqs, 2)
    roots = [r.real for r in np.roots(fit - np.array([0, 0, target])) if abs(r.imag) < 1e-9]
    roots = [r for r in roots if span[0] < r < span[1]]
    if not roots:
        raise MeasureError("the band does not reach %.4g Hz between %g and %g V" % (target, span[0], span[1]))
    return float(min(roots, key=lambda r: abs(r - volts.mean())))
