"""Charge, crossing and trim-code helpers for the detector and pump bench."""

import numpy as np

from licspine.measure import MeasureError, crossings


def _series(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 2:
        raise MeasureError("time and value must be 1-D, of equal length and at least two long")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasureError("waveform holds NaN or infinity")
    if np.any(np.diff(t) < 0):
        raise MeasureError("time is not monotonic")
    return t, y


def window_charge(t, current, start, stop):
    """Integral of current from start to stop, trapezoidal on the simulator's own points."""
    t, current = _series(t, current)
    if not (t[0] <= start < stop <= t[-1]):
        raise MeasureError("window %.4g..%.4g s is outside the waveform" % (start, stop))
    inside = (t > start) & (t < stop)
    ts = np.concatenate(([start], t[inside], [stop]))
    cs = np.concatenate(([np.interp(start, t, current)], current[inside],
                         [np.interp(stop, t, current)]))
    return float(np.sum(0.5 * (cs[1:] + cs[:-1]) * np.diff(ts)))


def edge_offsets(t, ref, fb, level, centres, ref_span, fb_span):
    """fb rising edge minus ref rising edge for each cycle.

    Exactly one ref edge must lie within ref_span of the cycle's centre time, and
    exactly one fb edge within fb_span of that ref edge.
    """
    rise_ref = crossings(t, ref, level, "rise")
    rise_fb = crossings(t, fb, level, "rise")
    out = []
    for centre in centres:
        r = rise_ref[np.abs(rise_ref - centre) < ref_span]
        if r.size != 1:
            raise MeasureError("cycle at %.4g s has %d ref edges in its window" % (centre, r.size))
        f = rise_fb[np.abs(rise_fb - r[0]) < fb_span]
        if f.size != 1:
            raise MeasureError("cycle at %.4g s has %d fb edges in its window" % (centre, f.size))
        out.append(float(f[0] - r[0]))
    return np.array(out)


def secant_root(x, y):
    """x where the least-squares line through (x, y) crosses zero. The points may come in
    any order: measured errors aimed at sorted targets can swap when two lie close."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape == y.shape and x.ndim == 1:
        order = np.argsort(x, kind="stable")
        x, y = x[order], y[order]
    x, y = _series(x, y)
    gain = slope(x, y)
    if gain == 0:
        raise MeasureError("flat line has no root")
    return float(np.mean(x) - np.mean(y) / gain)


def zero_crossing(x, y):
    """x where y, sampled at increasing x, first changes sign; linear between the two samples."""
    x, y = _series(x, y)
    if np.any(np.diff(x) <= 0):
        raise MeasureError("x must be strictly increasing")
    sign = np.sign(y)
    for k in range(x.size - 1):
        if sign[k] == 0:
            return float(x[k])
        if sign[k] != sign[k + 1]:
            return float(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))
    if sign[-1] == 0:
        return float(x[-1])
    raise MeasureError("no sign change in %d samples" % x.size)


def slope(x, y):
    """Least-squares slope of y against x."""
    x, y = _series(x, y)
    if np.ptp(x) == 0:
        raise MeasureError("x has no spread")
    return float(np.polyfit(x, y, 1)[0])


def dead_zone(e, q, gain):
    """Width of the region around the zero crossing whose local slope is under half of gain."""
    e, q = _series(e, q)
    if gain <= 0:
        raise MeasureError("gain must be positive")
    zero = zero_crossing(e, q)
    local = np.diff(q) / np.diff(e)
    flat = local < 0.5 * gain
    if not flat.any():
        return 0.0
    # grow the flat run that holds the zero crossing
    k = int(np.clip(np.searchsorted(e, zero) - 1, 0, local.size - 1))
    if not flat[k]:
        return 0.0
    lo, hi = k, k
    while lo > 0 and flat[lo - 1]:
        lo -= 1
    while hi < local.size - 1 and flat[hi + 1]:
        hi += 1
    return float(e[hi + 1] - e[lo])


def mismatch_pct(i_up, i_dn):
    """Largest |Iup - Idn| as a share of their mean, in percent, over matched lists."""
    i_up = np.asarray(i_up, dtype=float)
    i_dn = np.asarray(i_dn, dtype=float)
    if i_up.shape != i_dn.shape or i_up.size == 0:
        raise MeasureError("need matched, non-empty current lists")
    if np.any(i_up <= 0) or np.any(i_dn <= 0):
        raise MeasureError("pump currents must be positive")
    return float(np.max(200 * np.abs(i_up - i_dn) / (i_up + i_dn)))


TRIM_BITS = 6
CODE_MIN = -(1 << (TRIM_BITS - 1))
CODE_MAX = (1 << (TRIM_BITS - 1)) - 1


def code_bits(code):
    """trim0 up to the sign bit of a two's complement trim code from CODE_MIN to CODE_MAX."""
    if not CODE_MIN <= code <= CODE_MAX or int(code) != code:
        raise MeasureError("trim code %r is outside %d..%d" % (code, CODE_MIN, CODE_MAX))
    word = int(code) & ((1 << TRIM_BITS) - 1)
    return [(word >> k) & 1 for k in range(TRIM_BITS)]


def step_edge(x, flags, below):
    """Midpoint between the two samples where a 0/1 flag changes from `below` to the other
    value, with x sorted first. The flag must change exactly once."""
    x = np.asarray(x, dtype=float)
    flags = np.asarray(flags)
    if x.ndim != 1 or x.shape != flags.shape or x.size < 2:
        raise MeasureError("need matched 1-D samples, at least two")
    if not np.all(np.isfinite(x)) or not np.all(np.isin(flags, (0, 1))):
        raise MeasureError("samples must be finite and flags 0 or 1")
    order = np.argsort(x, kind="stable")
    x, flags = x[order], flags[order]
    if np.any(np.diff(x) == 0):
        raise MeasureError("two samples at the same x")
    changes = np.flatnonzero(np.diff(flags) != 0)
    if changes.size != 1 or flags[0] != below:
        raise MeasureError("flag does not change exactly once from %d: %s" % (below, list(flags)))
    k = changes[0]
    return float(0.5 * (x[k] + x[k + 1]))


def trim_cover(needs, low, high, k=4.0):
    """Mean and sample standard deviation of the trim each seed needs (its early threshold
    minus its code-0 zero-charge offset), and the margin by which mean - k sigma and
    mean + k sigma stay inside the trim's range [low, high]; negative when not covered."""
    needs = np.asarray(needs, dtype=float)
    if needs.ndim != 1 or needs.size < 2:
        raise MeasureError("need the trim of at least two seeds")
    if not (np.all(np.isfinite(needs)) and np.isfinite(low) and np.isfinite(high)):
        raise MeasureError("trim needs and range must be finite")
    if not low < 0 < high:
        raise MeasureError("trim range %.3g..%.3g does not hold code 0" % (low, high))
    mean = float(np.mean(needs))
    sigma = float(np.std(needs, ddof=1))
    margin = min(high - (mean + k * sigma), (mean - k * sigma) - low)
    return mean, sigma, float(margin)


def bias_drift(t, nodes, start, stop):
    """Largest move of any bias node from start to stop, in volts. Give two times a whole
    number of reference periods apart, so that the switching ripple cancels."""
    if not (np.isfinite(start) and np.isfinite(stop) and start < stop):
        raise MeasureError("drift needs finite times with start before stop")
    moves = []
    for v in nodes:
        ts, vs = _series(t, v)
        if not ts[0] <= start < stop <= ts[-1]:
            raise MeasureError("drift window %.4g..%.4g s is outside the waveform" % (start, stop))
        moves.append(abs(float(np.interp(stop, ts, vs)) - float(np.interp(start, ts, vs))))
    if not moves:
        raise MeasureError("no bias node to check")
    return max(moves)


def loss_of_reference(t, vctrl, bound, up, dn, closes, missing, level, after):
    """vctrl, bound and the pump switches read `after` each window's close in a run with
    a stretch of windows without a reference.

    missing marks those windows. They must form one stretch with normal windows
    before and after it. drift is the move of vctrl over the first missing window,
    hold the largest move over one of the later ones. pump_on counts missing windows
    with up or dn still high at the read. rise_window is the missing window (from 1)
    in which bound is first high and drops the missing windows after it where it is
    low again. clear_window is the normal window after the return (from 1) in which
    bound is first low, and bound_early counts the normal windows before the loss,
    and after that clear, in which bound is high. Both windows read 0 when never seen.
    """
    t, vctrl = _series(t, vctrl)
    waves = [vctrl]
    for wave in (bound, up, dn):
        waves.append(_series(t, wave)[1])
    closes = np.asarray(closes, dtype=float)
    missing = [bool(x) for x in missing]
    if closes.ndim != 1 or closes.size != len(missing) or not np.all(np.isfinite(closes)):
        raise MeasureError("one close time is needed for every window")
    if np.any(np.diff(closes) <= 0):
        raise MeasureError("close times must be strictly increasing")
    reads = closes + after
    if reads[0] < t[0] or reads[-1] > t[-1]:
        raise MeasureError("a read after a close lies outside the waveform")
    gone = [k for k, x in enumerate(missing) if x]
    if not gone or gone != list(range(gone[0], gone[-1] + 1)):
        raise MeasureError("the windows without a reference must form one stretch")
    if gone[0] == 0 or gone[-1] == len(missing) - 1:
        raise MeasureError("normal windows are needed before and after the missing ones")
    v, b, u, d = (np.interp(reads, t, wave) for wave in waves)
    high = b > level
    first, last = gone[0], gone[-1]
    steps = np.abs(np.diff(v[first - 1:last + 1]))
    rise = next((n + 1 for n, k in enumerate(gone) if high[k]), 0)
    drops = 0 if rise == 0 else int(np.count_nonzero(~high[first + rise - 1:last + 1]))
    after_loss = range(last + 1, len(missing))
    clear = next((n + 1 for n, k in enumerate(after_loss) if not high[k]), 0)
    early = int(np.count_nonzero(high[:first]))
    if clear:
        early += int(np.count_nonzero(high[last + clear:]))
    return {
        "drift": float(steps[0]),
        "hold": float(steps[1:].max()) if steps.size > 1 else 0.0,
        "pump_on": int(sum(1 for k in gone if u[k] > level or d[k] > level)),
        "rise_window": int(rise),
        "drops": drops,
        "clear_window": int(clear),
        "bound_early": early,
    }


def mux_mismatch(nominal, offsets):
    """Largest move of the mux's branch offset from its mismatch-free value over draws."""
    values = np.array(list(offsets) + [nominal], dtype=float)
    if len(offsets) == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("mux mismatch needs a finite nominal offset and at least one draw")
    return float(np.max(np.abs(values[:-1] - nominal)))


def offset_budget(static, lsb, mux, freq=5.0e9):
    """Static offset over seeds and the spur it implies at freq: the worst seed's static
    phase after trim, half a trim LSB for the dither between two codes, and the mux's own
    branch mismatch, all in seconds. Returns the offset and 20 log10(offset * freq) in dBc."""
    terms = (static, lsb, mux, freq)
    if not all(isinstance(x, (int, float, np.floating)) and np.isfinite(x) for x in terms):
        raise MeasureError("offset budget needs finite static phase, LSB, mux mismatch and frequency")
    if static < 0 or mux < 0 or lsb == 0 or freq <= 0:
        raise MeasureError("static phase and mux mismatch must be magnitudes and the LSB non-zero")
    offset = static + 0.5 * abs(lsb) + mux
    return float(offset), float(20 * np.log10(offset * freq))
