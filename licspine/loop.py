"""Stimulus and measurements of the closed-loop run."""

import math
import re
from dataclasses import dataclass

import numpy as np

from licspine import measure
from licspine.acquire_measure import charge_sign, edge_counts, step, wrong_charge

TREF = 3.2e-9
EDGE = 15e-12


@dataclass
class Schedule:
    """Reference-cycle plan of one loop run."""

    ratio: int = 16
    lead_cycles: int = 2
    settle_cycles: int = 30
    spur_cycles: int = 8
    step_cycles: int = 16
    phase_error: float = 0.0
    phase_step: float = 20e-12
    release_after: float = 30e-12
    delay: float = 0.2e-9

    @property
    def cycles(self):
        return self.lead_cycles + self.settle_cycles + self.spur_cycles + self.step_cycles

    @property
    def release(self):
        """rst falls this long after the reference edge that starts the loop."""
        return self.delay + self.lead_cycles * TREF + self.release_after

    @property
    def stop(self):
        return self.delay + (self.cycles + 0.6) * TREF

    def edge_shift(self, k):
        """Shift of reference rising edge k against the ideal grid."""
        shift = 0.0
        if k > self.lead_cycles:
            shift += self.phase_error
        if k > self.lead_cycles + self.settle_cycles + self.spur_cycles:
            shift += self.phase_step
        return shift

    def window(self, name):
        """Reference cycles (first, last) of a part of the run, counted from the loop's start."""
        start = self.lead_cycles
        spans = {
            "settle": (start + 1, start + self.settle_cycles),
            "spur": (start + self.settle_cycles + 1, start + self.settle_cycles + self.spur_cycles),
            "step": (start + self.settle_cycles + self.spur_cycles + 1, self.cycles),
        }
        return spans[name]


def reference_pwl(schedule, vdd):
    """PWL points of the reference, 50 % duty, real edges, with the planned phase shifts."""
    points = [(0.0, 0.0)]
    for k in range(schedule.cycles + 2):
        rise = schedule.delay + k * TREF + schedule.edge_shift(k)
        fall = rise + TREF / 2
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd),
                   (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise ValueError("reference edges overlap")
    return " ".join("%.6e %.6e" % p for p in points)


def reference_edges(schedule):
    return np.array([schedule.delay + k * TREF + schedule.edge_shift(k)
                     for k in range(schedule.cycles + 2)])


def cycle_errors(t, fb, ref, sel, level):
    """Feedback edge minus reference edge in each select window, one value a window.

    A window with no feedback edge, or with more than one, gives NaN: the
    detector then sees no clean comparison in that cycle.
    """
    sel_rise = measure.crossings(t, sel, level, "rise")
    sel_fall = measure.crossings(t, sel, level, "fall")
    fb_rise = measure.crossings(t, fb, level, "rise")
    ref_rise = measure.crossings(t, ref, level, "rise")
    if sel_rise.size == 0 or ref_rise.size == 0:
        raise measure.MeasureError("no select window or no reference edge")
    windows = []
    for start in sel_rise:
        later = sel_fall[sel_fall > start]
        if later.size == 0:
            break
        windows.append((start, later[0]))
    times, errors = [], []
    for start, stop in windows:
        inside = fb_rise[(fb_rise > start) & (fb_rise < stop)]
        nearest = ref_rise[np.argmin(np.abs(ref_rise - 0.5 * (start + stop)))]
        times.append(nearest)
        errors.append(inside[0] - nearest if inside.size == 1 else np.nan)
    return np.array(times), np.array(errors)


def errors_by_cycle(times, errors, schedule):
    """Map window errors onto reference cycle numbers (NaN where a cycle had no window)."""
    out = np.full(schedule.cycles + 2, np.nan)
    for when, err in zip(times, errors):
        k = int(round((when - schedule.delay) / TREF))
        if 0 <= k < out.size:
            out[k] = err
    return out


WIDE = 15e-12
# A working loop takes vctrl most of the way from its start to the free ring's lock
# value, and settles where the detector and pump deliver no net charge.
TRAVEL = (0.7, 1.3)
OFFSET_TOLERANCE = 3e-12


def is_locked(by_cycle, schedule, bound=WIDE, tail=4):
    """Lock: every cycle of the last eight of settling, the spur window and the last
    `tail` cycles after the step has a clean comparison within `bound`.

    The bound is the detector's `wide` window, the same test that the lock detector
    applies over 8 cycles in a row.
    """
    first, _ = schedule.window("settle")
    _, last_settle = schedule.window("settle")
    spur_first, spur_last = schedule.window("spur")
    _, step_last = schedule.window("step")
    cycles = list(range(last_settle - 7, spur_last + 1))
    if schedule.step_cycles:
        cycles += list(range(step_last - tail + 1, step_last + 1))
    values = by_cycle[cycles]
    return bool(np.all(np.isfinite(values)) and np.all(np.abs(values) < bound))


def spur_from_output(t, out, level, schedule):
    """Reference spur of the output over the spur window, from its rising edges."""
    first, last = schedule.window("spur")
    start = schedule.delay + (first - 0.5) * TREF
    stop = schedule.delay + (last + 0.5) * TREF
    edges = measure.crossings(t, out, level, "rise")
    edges = edges[(edges >= start) & (edges < stop)]
    expected = schedule.ratio * (last - first + 1)
    if abs(edges.size - expected) > 1:
        raise measure.MeasureError("spur window holds %d edges, expected %d" % (edges.size, expected))
    return measure.spur_dbc(edges[: (edges.size // schedule.ratio) * schedule.ratio], schedule.ratio)


def mean_power(t, current, vdd, start, stop):
    """Average power drawn from a supply whose source current is `current` (ngspice sign)."""
    t = np.asarray(t)
    mask = (t >= start) & (t <= stop)
    if mask.sum() < 10:
        raise measure.MeasureError("power window holds too few samples")
    energy = np.trapezoid(-np.asarray(current)[mask] * vdd, t[mask])
    return energy / (t[mask][-1] - t[mask][0])


def open_loop_error(freq, ratio):
    """Error that a free ring at freq gathers over one reference period, against N edges."""
    if freq <= 0 or ratio < 1:
        raise measure.MeasureError("frequency and ratio must be positive")
    return ratio / freq - TREF


def free_frequency(t, wave, level, start):
    """Mean frequency of a free-running wave from its rising edges after `start`."""
    edges = measure.crossings(np.asarray(t), np.asarray(wave), level, "rise")
    edges = edges[edges >= start]
    if edges.size < 6:
        raise measure.MeasureError("only %d rising edges after %.3g s" % (edges.size, start))
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def start_errors_hold(fast, slow, least):
    """The fast start's first comparison is at least `least` early and the slow one's
    at least `least` late; a missing comparison fails."""
    values = np.array([fast, slow], dtype=float)
    if not np.all(np.isfinite(values)):
        return False
    return bool(fast <= -least and slow >= least)


def release_lateness(first, freq, ratio):
    """How much later the first comparison after the release lands than a free ring
    at freq would put it."""
    if not np.isfinite(first):
        raise measure.MeasureError("no clean first comparison after the release")
    return float(first - open_loop_error(freq, ratio))


def start_frequency(aim, lateness, ratio, least):
    """Free-ring frequency whose first comparison lands at `aim` once the release
    adds `lateness`.

    The ring still gathers at least `least` a reference cycle in the sign of the
    aim, or the open loop could hold it, so a lateness that would take it below
    that leaves the first comparison beyond the aim instead.
    """
    values = np.array([aim, lateness, least], dtype=float)
    if not np.all(np.isfinite(values)) or aim == 0 or least <= 0 or ratio < 1:
        raise measure.MeasureError("aim, lateness and least must be finite and nonzero")
    gathered = aim - lateness
    if np.sign(gathered) != np.sign(aim) or abs(gathered) < least:
        gathered = np.sign(aim) * least
    return ratio / (TREF + gathered)


def vctrl_for(fit, freq, near, span=(0.1, 0.6)):
    """vctrl at which the fitted tuning polynomial gives freq, the root nearest `near`."""
    roots = np.roots(np.asarray(fit, dtype=float) - np.r_[np.zeros(len(fit) - 1), freq])
    roots = [r.real for r in roots if abs(r.imag) < 1e-9 and span[0] < r.real < span[1]]
    if not roots:
        raise measure.MeasureError("tuning fit does not reach %.4g Hz within %s V" % (freq, span))
    return float(min(roots, key=lambda r: abs(r - near)))


def scaled_fit(fit, vctrl, freq):
    """A tuning polynomial scaled to pass through freq at vctrl."""
    at = float(np.polyval(fit, vctrl))
    if not (at > 0 and freq > 0 and math.isfinite(freq)):
        raise measure.MeasureError("cannot scale a fit giving %r Hz to %r Hz" % (at, freq))
    return np.asarray(fit, dtype=float) * (freq / at)


def start_kick(t, vctrl, vstart, when):
    """How far vctrl sits from its initial condition at `when`, before the pump wakes.

    The supply's ramp kicks vctrl by a few mV at power-up in every deck, the free
    ring's included, so the fit and the start points are in initial-condition volts
    while the settled vctrl is read on the node.
    """
    t = np.asarray(t, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    if t.size < 2 or not t[0] <= when <= t[-1] or not np.isfinite(vstart):
        raise measure.MeasureError("vctrl is not on record at %.4g s" % when)
    held = float(np.interp(when, t, vctrl))
    if not np.isfinite(held):
        raise measure.MeasureError("vctrl at %.4g s is not a number" % when)
    return held - vstart


def vctrl_travel(vstart, vsettled, vlock):
    """Share of the way from the start to the lock value that vctrl has moved."""
    distance = vlock - vstart
    if abs(distance) < 1e-4:
        raise measure.MeasureError("start and lock vctrl are the same, so travel is undefined")
    return float((vsettled - vstart) / distance)


def settled_error(by_cycle, schedule):
    """Mean error over the spur window, where the loop must already sit still."""
    first, last = schedule.window("spur")
    values = np.asarray(by_cycle, dtype=float)[first:last + 1]
    if values.size != last - first + 1 or not np.all(np.isfinite(values)):
        raise measure.MeasureError("spur window has cycles with no clean comparison")
    return float(np.mean(values))


def lock_verdict(by_cycle, schedule, vstart, vsettled, vlock, expected):
    """Lock decision of one run and its parts.

    The error must stay inside the `wide` window (is_locked), vctrl must have moved
    most of the way to its lock value, and the settled error must sit on the
    detector's own zero-charge offset. A dead pump or detector fails the second or
    the third, whatever the first says.
    """
    held = is_locked(by_cycle, schedule)
    travel = vctrl_travel(vstart, vsettled, vlock)
    try:
        settled = settled_error(by_cycle, schedule)
    except measure.MeasureError:
        settled = float("nan")
    moved = TRAVEL[0] <= travel <= TRAVEL[1]
    on_offset = bool(np.isfinite(settled) and abs(settled - expected) <= OFFSET_TOLERANCE)
    return {"held": held, "travel": travel, "moved": moved, "settled": settled,
            "on_offset": on_offset, "locked": bool(held and moved and on_offset)}


def step_response(by_cycle, schedule):
    """Per-cycle error from the first cycle after the reference phase step to the end."""
    first, last = schedule.window("step")
    return np.asarray(by_cycle, dtype=float)[first:last + 1]


def held_after_step(by_cycle, schedule, bound=WIDE, tail=4):
    """The last `tail` cycles after the phase step are clean comparisons within `bound`."""
    values = step_response(by_cycle, schedule)
    if values.size < tail:
        raise measure.MeasureError("the run has fewer than %d cycles after its step" % tail)
    values = values[-tail:]
    return bool(np.all(np.isfinite(values)) and np.all(np.abs(values) < bound))


SHUNT = re.compile(r"^C\w*\s+\S+\s+\S+\s+\{csec\*cap_scale(?:/(\d+(?:\.\d*)?))?\}\s*$", re.M)


def line_capacitance(text):
    """Total shunt capacitance of a spine_line ladder, at cap_scale 1.

    The settling deck cuts the line to one lumped load, so its first driver still
    sees the charge that the ladder takes.
    """
    body = re.search(r"^\.subckt spine_line\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise measure.MeasureError("no spine_line subcircuit in the netlist")
    value = re.search(r"\bcsec=([-+0-9.eE]+)", body.group(1))
    shunts = SHUNT.findall(body.group(1))
    if not value or not shunts:
        raise measure.MeasureError("spine_line has no csec parameter or no shunt capacitors")
    # a capacitor written in any other form would drop out of the sum unseen
    capacitors = re.findall(r"^C\w*\s.*$", body.group(1), re.M)
    if len(capacitors) != len(shunts):
        raise measure.MeasureError("spine_line has capacitors not written as a share of csec")
    total = float(value.group(1)) * sum(1.0 / float(d) if d else 1.0 for d in shunts)
    if not total > 0:
        raise measure.MeasureError("spine_line capacitance is not positive")
    return total


def window_counts(t, x, sel, level, release, stop, cycle):
    """Mux output rises in each reference cycle from the release, and the count errors.

    Cycles run window opening to window opening, the first from the release, so a
    locked ring shows exactly `ratio` edges in every one.
    """
    x_rise = measure.crossings(np.asarray(t), np.asarray(x), level, "rise")
    sel_rise = measure.crossings(np.asarray(t), np.asarray(sel), level, "rise")
    opens = sel_rise[(sel_rise > release) & (sel_rise < stop)]
    if opens.size < 2:
        raise measure.MeasureError("fewer than two select windows after the release")
    return edge_counts(opens[1:], x_rise, opens[0], stop, cycle)


def step_correction(t, vctrl, step_edge, error, floor):
    """Whether the pump's charge over the first window after the phase step has the
    sign that the error asks for (a late ring up, an early one down), and its move."""
    move = step(t, vctrl, step_edge - TREF / 4, step_edge + TREF / 4)
    sign = charge_sign(move, floor)
    return (not wrong_charge(error, sign)), move
