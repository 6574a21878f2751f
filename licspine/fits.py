"""Measurements that turn block runs into the loop model's parameters."""

import ast
import json
import math
import operator
import re

import numpy as np

from licspine.measure import MeasureError

TREF = 3.2e-9
BANDS = 16

KEYS = ("corner", "source", "vdd", "tref", "tuning_vctrl", "tuning_freq", "cap", "vpreset", "vrange",
        "pump_trim", "pump_vctrl", "pump_error", "pump_charge", "pump_recovery", "correction_error",
        "correction_residual", "correction_lost", "release_delay", "release_error", "early_threshold",
        "wide_early", "wide_late", "trim_lsb", "bound_delay")


def _times(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise MeasureError("%s must be a 1-D array of finite times" % name)
    if np.any(np.diff(values) < 0):
        raise MeasureError("%s is not in time order" % name)
    return values


# tuning surface

def tuning_table(vctrl, table):
    """Check a 16-band frequency table against its vctrl grid and return both as arrays."""
    vctrl = np.asarray(vctrl, dtype=float)
    table = np.asarray(table, dtype=float)
    if vctrl.ndim != 1 or vctrl.size < 2 or np.any(np.diff(vctrl) <= 0):
        raise MeasureError("tuning vctrl must rise through at least two points")
    if table.shape != (BANDS, vctrl.size):
        raise MeasureError("tuning table is %s, expected %d x %d" % (table.shape, BANDS, vctrl.size))
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise MeasureError("tuning table holds a frequency that is not positive")
    slow = [b for b in range(BANDS) if np.any(np.diff(table[b]) <= 0)]
    if slow:
        raise MeasureError("bands %s do not tune upward with vctrl" % slow)
    return vctrl, table


def band_for(vctrl, table, target, middle=0.35):
    """Band whose frequency at `middle` is nearest target, and the vctrl that gives target on it."""
    vctrl, table = tuning_table(vctrl, table)
    at_middle = np.array([np.interp(middle, vctrl, row) for row in table])
    band = int(np.argmin(np.abs(at_middle - target)))
    row = table[band]
    if not row[0] <= target <= row[-1]:
        raise MeasureError("band %d spans %.4g to %.4g Hz, not %.4g Hz" % (band, row[0], row[-1], target))
    return band, float(np.interp(target, row, vctrl))


# correction curve

def _period(rises, start, stop):
    """Median period of the rises in (start, stop], the first interval left out."""
    inside = rises[(rises > start) & (rises <= stop)]
    if inside.size < 4:
        raise MeasureError("only %d ring edges between %.4g and %.4g s" % (inside.size, start, stop))
    return float(np.median(np.diff(inside)[1:]))


def correction_windows(fbi_rise, ref_rise, sel_rise, sel_fall, x_rise, release, stop, ratio):
    """Every select window after the release, with the ring's own edge timed from its free run.

    The ring's own edge in a window is the last feedback rise before the window opens
    plus one period of the free run before it, so a reference that cuts or holds the
    ring does not move it. The residual of a window is where the next window's own
    edge puts the ring, ratio - 1 periods back, against this window's reference edge.
    A window is lost when the mux output does not rise exactly ratio times from its
    opening to the next, or when it never closes.
    """
    fbi_rise = _times(fbi_rise, "fbi_rise")
    ref_rise = _times(ref_rise, "ref_rise")
    sel_rise = _times(sel_rise, "sel_rise")
    sel_fall = _times(sel_fall, "sel_fall")
    x_rise = _times(x_rise, "x_rise")
    if ratio < 2 or not release < stop:
        raise MeasureError("ratio must be 2 or more and the release before the stop")
    opens = sel_rise[(sel_rise > release) & (sel_rise < stop)]
    if opens.size < 2:
        raise MeasureError("fewer than two select windows after the release")

    windows = []
    since = release
    for k, opening in enumerate(opens):
        later = sel_fall[sel_fall > opening]
        closing = float(later[0]) if later.size and later[0] < stop else None
        period = _period(fbi_rise, since, opening)
        before = fbi_rise[fbi_rise <= opening]
        own = float(before[-1]) + period
        near = ref_rise[np.abs(ref_rise - opening) <= TREF / 4]
        ref = float(near[np.argmin(np.abs(near - opening))]) if near.size else None
        if k + 1 < opens.size:
            count = int(np.count_nonzero((x_rise >= opening) & (x_rise < opens[k + 1])))
        else:
            count = None
        windows.append({"open": float(opening), "close": closing, "own": own, "period": period,
                        "ref": ref, "count": count,
                        "error": None if ref is None else own - ref})
        since = closing if closing is not None else opening

    for k, row in enumerate(windows):
        row["lost"] = bool(row["close"] is None or (row["count"] is not None and row["count"] != ratio))
        row["residual"] = None
        if row["ref"] is not None and k + 1 < len(windows):
            following = windows[k + 1]
            row["residual"] = following["own"] - ratio * following["period"] - row["ref"]
    return windows


STUCK = re.compile(r"timestep too small; time = ([-+0-9.eE]+)", re.I)


def stuck_time(log):
    """Time at which an ngspice run stopped in "timestep too small", or None."""
    found = STUCK.findall(log)
    return float(found[-1]) if found else None


def correction_table(windows):
    """correction_error, correction_residual and correction_lost, by rising error.

    Only windows with a reference edge and a following window make points. Two points
    within 0.05 ps of each other keep the lost one, or the larger residual.
    """
    points = [(w["error"], w["residual"], int(w["lost"])) for w in windows
              if w["error"] is not None and w["residual"] is not None]
    if len(points) < 4:
        raise MeasureError("only %d correction points" % len(points))
    points.sort()
    kept = []
    for point in points:
        if kept and point[0] - kept[-1][0] < 0.05e-12:
            if (point[2], abs(point[1])) > (kept[-1][2], abs(kept[-1][1])):
                kept[-1] = point
            continue
        kept.append(point)
    values = np.array([p[:2] for p in kept])
    if not np.all(np.isfinite(values)):
        raise MeasureError("a correction point is not a number")
    return {"correction_error": [p[0] for p in kept], "correction_residual": [p[1] for p in kept],
            "correction_lost": [p[2] for p in kept]}


def window_bound(windows):
    """Longest closed window with no reference edge within reach: the divider's bound."""
    lengths = [w["close"] - w["open"] for w in windows if w["ref"] is None and w["close"] is not None]
    if not lengths:
        raise MeasureError("no window closed without a reference edge, so the bound is not measured")
    return float(max(lengths))


# release sweep

def release_point(fbi_rise, ref_rise, sel_rise, rst_fall, ratio):
    """(release delay, first error, open-loop error) of one aligned start.

    The delay is rst's fall less the nearest reference rise at the mux. The first
    error is the ring's own edge in the first window, timed as in correction_windows,
    less the reference rise nearest it, and the open-loop error is ratio periods of
    the ring's free run less TREF.
    """
    fbi_rise = _times(fbi_rise, "fbi_rise")
    ref_rise = _times(ref_rise, "ref_rise")
    sel_rise = _times(sel_rise, "sel_rise")
    rst_fall = _times(rst_fall, "rst_fall")
    if rst_fall.size != 1:
        raise MeasureError("rst fell %d times, expected once" % rst_fall.size)
    if ref_rise.size == 0:
        raise MeasureError("no reference edge at the mux")
    release = float(rst_fall[0])
    delay = release - float(ref_rise[np.argmin(np.abs(ref_rise - release))])
    opens = sel_rise[sel_rise > release]
    if opens.size == 0:
        raise MeasureError("no select window after the release")
    period = _period(fbi_rise, release, opens[0])
    before = fbi_rise[fbi_rise <= opens[0]]
    own = float(before[-1]) + period
    first = own - float(ref_rise[np.argmin(np.abs(ref_rise - own))])
    return delay, first, ratio * period - TREF


def release_table(points):
    """release_delay and release_error (first error less the open-loop error), by rising delay."""
    if len(points) < 2:
        raise MeasureError("the release sweep needs two points or more")
    points = sorted(points)
    delays = np.array([p[0] for p in points])
    errors = np.array([p[1] - p[2] for p in points])
    if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(errors))):
        raise MeasureError("a release point is not a number")
    if np.any(np.diff(delays) <= 0):
        raise MeasureError("two releases landed at the same delay")
    return {"release_delay": delays.tolist(), "release_error": errors.tolist()}


# pump

def charge_table(errors, curves, reach=2e-12):
    """Charge of each curve on one error grid.

    Each curve is (measured errors, charges) at one vctrl. A grid point may lie at
    most `reach` beyond a curve's measured ends, so that no charge is extrapolated far.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < 3 or np.any(np.diff(errors) <= 0):
        raise MeasureError("the charge grid must rise through three points or more")
    rows = []
    for measured, charge in curves:
        measured = np.asarray(measured, dtype=float)
        charge = np.asarray(charge, dtype=float)
        if measured.shape != charge.shape or measured.size < 3:
            raise MeasureError("a charge curve has %s errors and %s charges" % (measured.shape, charge.shape))
        if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(charge))):
            raise MeasureError("a charge curve holds a value that is not a number")
        order = np.argsort(measured)
        measured, charge = measured[order], charge[order]
        if np.any(np.diff(measured) <= 0):
            raise MeasureError("a charge curve has two cycles at one error")
        if errors[0] < measured[0] - reach or errors[-1] > measured[-1] + reach:
            raise MeasureError("charge grid %.3g to %.3g s reaches past the curve's %.3g to %.3g s"
                               % (errors[0], errors[-1], measured[0], measured[-1]))
        row = np.interp(errors, measured, charge)
        low, high = errors < measured[0], errors > measured[-1]
        row[low] = charge[0] + (errors[low] - measured[0]) * (charge[1] - charge[0]) / (measured[1] - measured[0])
        row[high] = charge[-1] + (errors[high] - measured[-1]) * (charge[-1] - charge[-2]) / (measured[-1] - measured[-2])
        rows.append(row.tolist())
    return errors.tolist(), rows


def trim_lsb(delay):
    """Move of the zero-charge error a trim step, from the reference arm's delay at codes -32 and 31.

    The trim delays the detector's reference, so the feedback edge must come that much
    later for no charge, and the move has the sign of the delay.
    """
    if -32 not in delay or 31 not in delay:
        raise MeasureError("the trim run lacks code -32 or 31")
    lsb = (delay[31] - delay[-32]) / 63
    if not math.isfinite(lsb) or lsb == 0:
        raise MeasureError("the trim moves nothing")
    return float(lsb)


def cycle_means(t, value, start, count, period):
    """Mean of value over each of `count` periods from start."""
    t = np.asarray(t, dtype=float)
    value = np.asarray(value, dtype=float)
    if t.shape != value.shape or t.ndim != 1 or count < 1 or period <= 0:
        raise MeasureError("cycle means need 1-D time and value of equal length")
    if start < t[0] or start + count * period > t[-1] + 1e-15:
        raise MeasureError("the run ends before its last cycle")
    means = []
    for k in range(count):
        lo, hi = start + k * period, start + (k + 1) * period
        inside = (t >= lo) & (t <= hi)
        if np.count_nonzero(inside) < 3:
            raise MeasureError("cycle %d holds fewer than three samples" % k)
        ts = np.r_[lo, t[inside], hi]
        vs = np.r_[np.interp(lo, t, value), value[inside], np.interp(hi, t, value)]
        if not np.all(np.isfinite(vs)):
            raise MeasureError("cycle %d holds a value that is not a number" % k)
        means.append(float(np.trapezoid(vs, ts) / period))
    return np.array(means)


def recovery_shares(after, settled):
    """Current of each cycle after the return as a share of the settled current."""
    after = np.asarray(after, dtype=float)
    if not math.isfinite(settled) or settled <= 0:
        raise MeasureError("the settled pump current is not positive")
    if after.size == 0 or not np.all(np.isfinite(after)):
        raise MeasureError("no recovery cycles")
    return (after / settled).tolist()


def pump_range(t, vctrl, start, share=0.5):
    """vctrl at which the pump's slew falls below `share` of its slew at the start.

    The pump drives one way into the filter from `start`, so the slew tracks its current.
    """
    t = np.asarray(t, dtype=float)
    vctrl = np.asarray(vctrl, dtype=float)
    if t.shape != vctrl.shape or t.ndim != 1 or not np.all(np.isfinite(vctrl)):
        raise MeasureError("pump range needs 1-D time and vctrl of equal length")
    grid = np.arange(start, t[-1], 0.05e-9)
    if grid.size < 8:
        raise MeasureError("the pump range run is too short")
    v = np.interp(grid, t, vctrl)
    slew = np.gradient(v, grid)
    first = np.mean(slew[1:4])
    if abs(first) < 1e6:
        raise MeasureError("the pump does not move vctrl")
    weak = np.nonzero(slew / first < share)[0]
    weak = weak[weak > 3]
    if weak.size == 0:
        raise MeasureError("the pump reaches no limit within the run")
    return float(v[weak[0]])


# netlist

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def spice_value(text, params):
    """Value of a SPICE number or a braced expression of numbers and params (+ - * / and brackets)."""
    body = text.strip()
    if body.startswith("{") and body.endswith("}"):
        body = body[1:-1]
    body = re.sub(r"(?i)(\d+(?:\.\d*)?(?:e[-+]?\d+)?)(meg|[fpnumk])\b",
                  lambda m: "(%s*%r)" % (m.group(1), SUFFIX[m.group(2).lower()]), body)
    try:
        tree = ast.parse(body, mode="eval")
    except SyntaxError as err:
        raise MeasureError("cannot read the value %r" % text) from err

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in params:
            return float(params[node.id])
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -walk(node.operand)
        raise MeasureError("cannot read the value %r" % text)

    return walk(tree)


def subckt(text, name):
    body = re.search(r"^\.subckt\s+%s\b.*?$(.*?)^\.ends" % re.escape(name), text, re.M | re.S | re.I)
    if not body:
        raise MeasureError("no %s subcircuit in the netlist" % name)
    return body.group(1)


def element_value(text, cell, name, params):
    """Value of the one element `name` in subcircuit `cell`, which must be a plain two-node line."""
    lines = [line for line in subckt(text, cell).splitlines() if line.split()[:1] == [name]]
    if len(lines) != 1:
        raise MeasureError("%s holds %d lines for %s" % (cell, len(lines), name))
    words = lines[0].split(";")[0].split(None, 3)
    if len(words) != 4:
        raise MeasureError("cannot read the line %r" % lines[0])
    value = spice_value(words[3], params)
    if not value > 0:
        raise MeasureError("%s in %s is not positive" % (name, cell))
    return value


def filter_capacitance(cells, top, cap_scale, wire_scale):
    """The filter's capacitor from the cells netlist and vctrl's route from the upper level, in F."""
    params = {"cap_scale": cap_scale, "wire_scale": wire_scale}
    return (element_value(cells, "filter", "Cf", params)
            + element_value(top, "licspine", "Cw_vctrl", params))


# parameters

def worst(values):
    """Largest value and its key; a value that is not a number fails."""
    if not values:
        raise MeasureError("nothing to take the worst of")
    bad = [key for key, value in values.items() if not isinstance(value, (int, float)) or math.isnan(value)]
    if bad:
        raise MeasureError("no figure for %s" % bad)
    key = max(values, key=lambda k: values[k])
    return values[key], key


def check_params(params):
    """Every key present, every number finite and every table the right shape."""
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise MeasureError("parameters lack %s" % missing)
    for key in KEYS:
        if key in ("corner", "source"):
            if not isinstance(params[key], str) or not params[key]:
                raise MeasureError("%s must be a word" % key)
            continue
        values = np.asarray(params[key], dtype=float)
        if not np.all(np.isfinite(values)):
            raise MeasureError("%s holds a value that is not a number" % key)
    vctrl = np.asarray(params["tuning_vctrl"])
    if np.asarray(params["tuning_freq"]).shape != (BANDS, vctrl.size):
        raise MeasureError("tuning_freq is not 16 bands by the vctrl grid")
    if np.asarray(params["pump_charge"]).shape != (len(params["pump_vctrl"]), len(params["pump_error"])):
        raise MeasureError("pump_charge is not pump_vctrl by pump_error")
    for key in ("correction_residual", "correction_lost"):
        if len(params[key]) != len(params["correction_error"]):
            raise MeasureError("%s is not as long as correction_error" % key)
    if len(params["release_error"]) != len(params["release_delay"]):
        raise MeasureError("release_error is not as long as release_delay")
    for key in ("tuning_vctrl", "pump_vctrl", "pump_error", "correction_error", "release_delay"):
        if np.any(np.diff(np.asarray(params[key], dtype=float)) <= 0):
            raise MeasureError("%s does not rise" % key)
    if len(params["vrange"]) != 2 or not params["vrange"][0] < params["vrange"][1]:
        raise MeasureError("vrange must be a low and a high vctrl")
    return params


def write_params(params, path):
    check_params(params)
    with open(path, "w") as handle:
        json.dump(params, handle, indent=1)
        handle.write("\n")
