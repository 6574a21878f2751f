"""Select-window, divided-clock and hold measurements for the divider bench."""

import numpy as np

from licspine.measure import MeasureError


def _times(x, name):
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or not np.all(np.isfinite(x)):
        raise MeasureError("%s must be a 1-D array of finite times" % name)
    if np.any(np.diff(x) <= 0):
        raise MeasureError("%s must be strictly increasing" % name)
    return x


def pulses(rise, fall, start):
    """Pair each rising crossing after start with the falling crossing that ends it.

    A pulse still open at the end of the run is dropped.
    """
    rise = _times(rise, "rise")
    fall = _times(fall, "fall")
    found = []
    for r in rise[rise > start]:
        later = fall[fall > r]
        if later.size == 0:
            break
        if found and r < found[-1][1]:
            raise MeasureError("rising crossing at %.4g s falls inside the previous pulse" % r)
        found.append((float(r), float(later[0])))
    return found


def free_edges(clk_rise, clk_fall, release):
    """Rising clock edges of the free-running ring; element k-1 is free edge number k.

    The ring runs free from the reference edge that precedes the release, so the
    first free rising edge is the first one after the falling edge that follows
    the release. A rising edge launched by that reference edge itself may come
    just before or just after the release and is never counted.
    """
    clk_rise = _times(clk_rise, "clk_rise")
    clk_fall = _times(clk_fall, "clk_fall")
    first_fall = clk_fall[clk_fall > release]
    if first_fall.size == 0:
        raise MeasureError("no clock falling edge after the release")
    return clk_rise[clk_rise > first_fall[0]]


def window_errors(windows, edges, ratio):
    """Windows that do not surround edge ratio, 2*ratio, ... plus expected windows missing.

    edges are the free rising edges (edges[0] is number 1). A window is expected
    at every multiple of ratio that has a later edge in the run.
    """
    if ratio < 2:
        raise MeasureError("ratio must be at least 2")
    edges = _times(edges, "edges")
    if edges.size <= ratio:
        raise MeasureError("run too short for one window: %d edges at ratio %d" % (edges.size, ratio))
    expected = set(range(ratio, edges.size, ratio))
    errors = 0
    hit = set()
    for start, stop in windows:
        inside = np.nonzero((edges > start) & (edges < stop))[0] + 1
        if inside.size == 1 and inside[0] in expected and inside[0] not in hit:
            hit.add(int(inside[0]))
        else:
            errors += 1
    return errors + len(expected - hit)


def select_timing(windows, clk_rise, clk_fall):
    """Delays of each window's edges and their margins to the clock's next edge.

    rise_delay is the window's rising edge minus the clock falling edge before it,
    fall_delay its falling edge minus the clock rising edge before it.
    rise_margin runs from the window's rise to the clock rising edge that ends that
    low phase, fall_margin from its fall to the clock falling edge that ends that
    high phase. A negative margin means the window edge came in the wrong phase.
    """
    clk_rise = _times(clk_rise, "clk_rise")
    clk_fall = _times(clk_fall, "clk_fall")
    if not windows:
        raise MeasureError("no windows to time")
    out = {"rise_delay": [], "fall_delay": [], "rise_margin": [], "fall_margin": []}
    for start, stop in windows:
        low_start = clk_fall[clk_fall < start]
        high_start = clk_rise[clk_rise < stop]
        if not (low_start.size and high_start.size):
            raise MeasureError("window at %.4g s has no clock edge before it" % start)
        low_end = clk_rise[clk_rise > low_start[-1]]
        high_end = clk_fall[clk_fall > high_start[-1]]
        if not (low_end.size and high_end.size):
            raise MeasureError("window at %.4g s has no clock edge after it" % start)
        out["rise_delay"].append(start - low_start[-1])
        out["fall_delay"].append(stop - high_start[-1])
        out["rise_margin"].append(low_end[0] - start)
        out["fall_margin"].append(high_end[0] - stop)
    return {k: np.array(v) for k, v in out.items()}


def enable_setup(windows, clk_fall, win_rise):
    """Time from win rising to the clock falling edge that opens each window.

    The enable latch holds win as it stands at that edge, so this is its setup
    margin. win must rise once before each window's opening edge.
    """
    clk_fall = _times(clk_fall, "clk_fall")
    win_rise = _times(win_rise, "win_rise")
    if not windows:
        raise MeasureError("no windows to time")
    out = []
    for start, _ in windows:
        edge = clk_fall[clk_fall < start]
        if edge.size == 0:
            raise MeasureError("window at %.4g s has no clock edge before it" % start)
        earlier = win_rise[win_rise < edge[-1]]
        if earlier.size == 0:
            raise MeasureError("win never rose before the edge at %.4g s" % edge[-1])
        out.append(edge[-1] - earlier[-1])
    return np.array(out)


def release_fall(release, sel_fall, clk_fall):
    """Time from the release to the select falling edge, and that edge's lead on the next clock fall.

    A positive lead means the select fell while the clock was still high.
    """
    sel_fall = _times(sel_fall, "sel_fall")
    clk_fall = _times(clk_fall, "clk_fall")
    after = sel_fall[sel_fall > release]
    clock = clk_fall[clk_fall > release]
    if after.size == 0 or clock.size == 0:
        raise MeasureError("no select or clock falling edge after the release")
    return float(after[0] - release), float(clock[0] - after[0])


def divided_clock(div_rise, div_fall, marks, period, start):
    """Check the divided clock against the clock edges that should start its cycles.

    div must rise once within one clock period after each mark and nowhere
    else after start; each high time must last at least two clock periods and
    end before the next mark. The last mark only closes the cycle before it.
    Returns the count of errors and the delays from each mark to div rising.
    """
    div_rise = _times(div_rise, "div_rise")
    div_fall = _times(div_fall, "div_fall")
    marks = _times(marks, "marks")
    if marks.size < 2:
        raise MeasureError("need at least two marks")
    if period <= 0:
        raise MeasureError("period must be positive")
    errors = int(np.count_nonzero((div_rise > start) & (div_rise < marks[0])))
    delays = []
    for mark, following in zip(marks[:-1], marks[1:]):
        rises = div_rise[(div_rise > mark) & (div_rise < following)]
        early = rises[rises < mark + period]
        if rises.size != 1 or early.size != 1:
            errors += 1
            continue
        delays.append(early[0] - mark)
        ends = div_fall[div_fall > early[0]]
        if ends.size == 0 or ends[0] - early[0] < 2 * period or ends[0] > following:
            errors += 1
    return errors, np.array(delays)


def rail_ripple(t, v, vdd, guard):
    """Largest distance from the nearer rail, away from every mid-rail crossing by guard."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds NaN or infinity")
    if vdd <= 0 or guard < 0:
        raise MeasureError("vdd must be positive and guard not negative")
    above = v >= vdd / 2
    cross = t[1:][above[1:] != above[:-1]]
    keep = np.ones(t.size, dtype=bool)
    for c in cross:
        keep &= np.abs(t - c) > guard
    if not np.any(keep):
        raise MeasureError("no settled samples outside the guard bands")
    distance = np.minimum(np.abs(v[keep]), np.abs(vdd - v[keep]))
    return float(distance.max())


def hold_droop(t, v, start, stop):
    """Largest drift of a held node from its value at start, over [start, stop]."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise MeasureError("time and value must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds NaN or infinity")
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError("hold interval lies outside the waveform")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two samples in the hold interval")
    origin = np.interp(start, t, v)
    return float(np.max(np.abs(v[inside] - origin)))


def mean_power(t, current, vdd, start, stop):
    """Mean power drawn from a supply over [start, stop], from its source current.

    ngspice gives a source's current as positive into its plus node, so a load
    shows a negative current; the sign is taken off here.
    """
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if t.ndim != 1 or t.shape != current.shape:
        raise MeasureError("time and current must be 1-D arrays of equal length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(current))):
        raise MeasureError("current holds NaN or infinity")
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError("power interval lies outside the waveform")
    grid = np.linspace(start, stop, 20001)
    return float(-vdd * np.mean(np.interp(grid, t, current)))
