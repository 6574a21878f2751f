"""Edge-by-edge model of the injection loop, one reference slot at a time."""

import json
import math
from dataclasses import dataclass, fields

import numpy as np

TREF = 3.2e-9
BANDS = 16

# The window opens about a quarter ring period ahead of the feedback edge that it
# replaces. Params carry no lead, so a window closed by its bound is timed from here.
WINDOW_LEAD = 0.25

# Cycles the model runs with injection and pump on before a phase step is applied.
SETTLE_CYCLES = 64


class ParamsError(ValueError):
    pass


SCALARS = ("vdd", "tref", "cap", "vpreset", "early_threshold", "wide_early", "wide_late",
           "trim_lsb", "bound_delay")
TEXTS = ("corner", "source")
ARRAYS = ("tuning_vctrl", "tuning_freq", "vrange", "pump_vctrl", "pump_error",
          "pump_charge", "pump_recovery", "correction_error", "correction_residual",
          "correction_lost", "release_delay", "release_error")

# what a step response at one band reads
STEP_SCALARS = ("vdd", "tref", "cap", "early_threshold", "wide_early", "wide_late", "trim_lsb",
                "bound_delay")
STEP_ARRAYS = ("tuning_vctrl", "band_freq", "vrange", "pump_vctrl", "pump_error", "pump_charge",
               "correction_error", "correction_residual", "correction_lost")


def _extrapolated(x, xs, ys):
    """np.interp, but carried on beyond the table with the slope of its end segment."""
    if x < xs[0]:
        return ys[0] + (x - xs[0]) * (ys[1] - ys[0]) / (xs[1] - xs[0])
    if x > xs[-1]:
        return ys[-1] + (x - xs[-1]) * (ys[-1] - ys[-2]) / (xs[-1] - xs[-2])
    return float(np.interp(x, xs, ys))


class _Curves:
    """Pump and correction curves, and the checks that both parameter sets share."""

    def __post_init__(self):
        for name in self.arrays:
            setattr(self, name, np.asarray(getattr(self, name), dtype=float))
        self.check()

    @classmethod
    def from_json(cls, path):
        return _load(cls, path)

    def to_json(self, path):
        _save(self, path)

    def _check_common(self, scalars, arrays):
        for name in TEXTS:
            if not isinstance(getattr(self, name), str) or not getattr(self, name):
                raise ParamsError("%s must be a non-empty string" % name)
        for name in scalars:
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value):
                raise ParamsError("%s must be a finite number, not %r" % (name, value))
        if isinstance(self.pump_trim, bool) or not isinstance(self.pump_trim, (int, np.integer)):
            raise ParamsError("pump_trim must be an integer code")
        for name in arrays:
            if not np.all(np.isfinite(getattr(self, name))):
                raise ParamsError("%s holds a value that is not a finite number" % name)

        self._shape("vrange", (2,))
        self._shape("pump_charge", (self.pump_vctrl.size, self.pump_error.size))
        self._shape("correction_residual", self.correction_error.shape)
        self._shape("correction_lost", self.correction_error.shape)
        for name in ("tuning_vctrl", "pump_error", "correction_error"):
            self._axis(name)
        if self.pump_vctrl.ndim != 1 or self.pump_vctrl.size < 1 \
                or not np.all(np.diff(self.pump_vctrl) > 0):
            raise ParamsError("pump_vctrl must be a strictly ascending list")
        if not self.vrange[0] < self.vrange[1]:
            raise ParamsError("vrange must be [low, high]")
        if not (self.cap > 0 and self.bound_delay > 0):
            raise ParamsError("cap and bound_delay must be positive")
        if abs(self.tref - TREF) > 1e-15:
            raise ParamsError("tref %r s is not the model's %r s" % (self.tref, TREF))
        if not self.wide_early < 0 < self.wide_late:
            raise ParamsError("wide_early must be negative and wide_late positive")
        if not np.all(np.isin(self.correction_lost, (0.0, 1.0))):
            raise ParamsError("correction_lost must hold 0 or 1")

    def _shape(self, name, shape):
        if getattr(self, name).shape != tuple(shape):
            raise ParamsError("%s has shape %s, expected %s"
                              % (name, getattr(self, name).shape, tuple(shape)))

    def _axis(self, name):
        axis = getattr(self, name)
        if axis.ndim != 1 or axis.size < 2 or not np.all(np.diff(axis) > 0):
            raise ParamsError("%s must be a strictly ascending list of two or more" % name)

    def charge(self, error, vctrl, trim):
        """Charge into the filter in one window, positive raises vctrl.

        Beyond the measured errors the curve goes on at its end slope, which is the
        pump's full current with one arm set.
        """
        shifted = error - (trim - self.pump_trim) * self.trim_lsb
        rows = [_extrapolated(shifted, self.pump_error, row) for row in self.pump_charge]
        return float(np.interp(vctrl, self.pump_vctrl, rows))

    def current(self, vctrl, late):
        """Pump current with one arm held (up for late, down for early), A."""
        errors = self.pump_error
        ends = (-2, -1) if late else (0, 1)
        slopes = [(row[ends[1]] - row[ends[0]]) / (errors[ends[1]] - errors[ends[0]])
                  for row in self.pump_charge]
        return float(np.interp(vctrl, self.pump_vctrl, slopes))

    def corrected(self, error):
        """Residual after one window's injection and whether it lost a count.

        Errors beyond the table take its end values, so the fits must span every
        error the loop can reach.
        """
        residual = float(np.interp(error, self.correction_error, self.correction_residual))
        nearest = int(np.argmin(np.abs(self.correction_error - error)))
        return residual, bool(self.correction_lost[nearest])


@dataclass
class StepParams(_Curves):
    """The loop bench's fit: one band's tuning near lock, the pump's curve at the lock
    value and the correction near zero error. It has no release table, pump recovery
    or other bands, so a model run that needs them fails."""
    corner: str
    source: str
    vdd: float
    tref: float
    band: int
    tuning_vctrl: np.ndarray
    band_freq: np.ndarray
    cap: float
    vrange: np.ndarray
    pump_trim: int
    pump_vctrl: np.ndarray
    pump_error: np.ndarray
    pump_charge: np.ndarray
    correction_error: np.ndarray
    correction_residual: np.ndarray
    correction_lost: np.ndarray
    early_threshold: float
    wide_early: float
    wide_late: float
    trim_lsb: float
    bound_delay: float

    arrays = STEP_ARRAYS

    def check(self):
        if isinstance(self.band, bool) or not isinstance(self.band, (int, np.integer)) \
                or not 0 <= self.band < BANDS:
            raise ParamsError("band must be a code from 0 to 15")
        self._check_common(STEP_SCALARS, STEP_ARRAYS)
        self._shape("band_freq", self.tuning_vctrl.shape)
        if not np.all(self.band_freq > 0):
            raise ParamsError("band_freq must be positive")

    def frequency(self, band, vctrl):
        if band != self.band:
            raise ValueError("band %r was not fitted, only band %d" % (band, self.band))
        return _extrapolated(vctrl, self.tuning_vctrl, self.band_freq)


def _load(cls, path):
    with open(path) as handle:
        data = json.load(handle)
    if not isinstance(data, dict):
        raise ParamsError("%s does not hold a JSON object" % path)
    missing = [f.name for f in fields(cls) if f.name not in data]
    if missing:
        raise ParamsError("%s lacks %s" % (path, ", ".join(missing)))
    values = {f.name: data[f.name] for f in fields(cls)}
    try:
        return cls(**values)
    except (TypeError, ValueError) as err:
        raise ParamsError("%s: %s" % (path, err)) from err


def _save(params, path):
    data = {}
    for f in fields(params):
        value = getattr(params, f.name)
        data[f.name] = value.tolist() if isinstance(value, np.ndarray) else value
    with open(path, "w") as handle:
        json.dump(data, handle, indent=1)
        handle.write("\n")


@dataclass
class Params(_Curves):
    corner: str
    source: str
    vdd: float
    tref: float
    tuning_vctrl: np.ndarray
    tuning_freq: np.ndarray
    cap: float
    vpreset: float
    vrange: np.ndarray
    pump_trim: int
    pump_vctrl: np.ndarray
    pump_error: np.ndarray
    pump_charge: np.ndarray
    pump_recovery: np.ndarray
    correction_error: np.ndarray
    correction_residual: np.ndarray
    correction_lost: np.ndarray
    release_delay: np.ndarray
    release_error: np.ndarray
    early_threshold: float
    wide_early: float
    wide_late: float
    trim_lsb: float
    bound_delay: float

    arrays = ARRAYS

    def check(self):
        self._check_common(SCALARS, ARRAYS)
        self._shape("tuning_freq", (BANDS, self.tuning_vctrl.size))
        self._shape("release_error", self.release_delay.shape)
        for name in ("pump_vctrl", "release_delay"):
            self._axis(name)
        if self.pump_recovery.ndim != 1 or self.pump_recovery.size < 1:
            raise ParamsError("pump_recovery must be a list of shares")
        if not np.all(self.tuning_freq > 0):
            raise ParamsError("tuning_freq must be positive")

    # curves

    def frequency(self, band, vctrl):
        if not 0 <= band < BANDS:
            raise ValueError("band %r outside 0..15" % band)
        return _extrapolated(vctrl, self.tuning_vctrl, self.tuning_freq[int(band)])

    def first_error(self, release):
        return float(np.interp(release, self.release_delay, self.release_error))

    def recovery(self, cycle):
        """Pump current share `cycle` reference cycles after the reference returns."""
        if cycle >= self.pump_recovery.size:
            return 1.0
        return float(self.pump_recovery[cycle])


@dataclass
class Controls:
    ratio: int
    band: int
    trim: int = 0
    en: bool = True
    rst: bool = False
    release: float | None = None
    injen: bool = True
    track: bool = False
    preset: bool = False
    ref: bool = True


@dataclass
class Slot:
    div_rises: list
    error: float
    early: bool
    wide: bool
    bound: bool
    vctrl: float
    frequency: float
    lost: bool


@dataclass
class Detector:
    """Tri-state detector state between slots: which arm is set, since when."""

    arm: int = 0            # +1 up (reference first), -1 down (feedback first)
    since: float = 0.0      # edge that set the arm
    paid: float = 0.0       # charge already put on the filter for that arm

    def clear(self):
        self.arm, self.since, self.paid = 0, 0.0, 0.0


class Loop:
    def __init__(self, params, ratio=16, band=8, vctrl=None, trim=0, phase=0.0, pump=1.0):
        if not -TREF <= phase <= TREF:
            raise ValueError("start phase %r s is beyond one reference period" % phase)
        self.params = params
        self.ratio = ratio
        self.band = band
        self.trim = trim
        self.vctrl = params.vpreset if vctrl is None else float(vctrl)
        self.vctrl = self._clip(self.vctrl)
        self.phase = phase
        self.slot = 0
        self.shift = 0.0
        self.detector = Detector()
        self.running = True
        self.next_edge = phase
        self.div_pending = []
        self.recovery_cycle = self._recovery_start(pump)

    def shift_reference(self, delay):
        """Move every later reference edge by `delay` seconds (a phase step)."""
        self.shift += delay

    # ring

    def period(self):
        return 1.0 / self.params.frequency(self.band, self.vctrl)

    def _clip(self, vctrl):
        low, high = self.params.vrange
        return float(min(max(vctrl, low), high))

    def _launch(self, edge):
        """Count from a ring edge that the divider takes as its start."""
        period = self.period()
        self.div_pending.append(edge + (self.ratio // 2) * period)
        self.next_edge = edge + self.ratio * period

    def _free_run(self, until):
        while self.next_edge < until:
            self._launch(self.next_edge)

    # pump

    def _recovery_start(self, share):
        """Recovery cycle before the first slot, for a pump that starts at `share`."""
        if share >= 1.0:
            return None
        curve = self.params.pump_recovery
        return int(np.argmax(curve >= share)) - 1 if np.any(curve >= share) else -1

    def _pump_share(self):
        if self.recovery_cycle is None:
            return 1.0
        return self.params.recovery(max(self.recovery_cycle, 0))

    def _deposit(self, charge):
        self.vctrl = self._clip(self.vctrl + charge / self.params.cap)

    def _detector_edge(self, kind, when, share):
        """One edge into the detector: kind +1 for the reference, -1 for the feedback."""
        d = self.detector
        if d.arm == 0:
            d.arm, d.since, d.paid = kind, when, 0.0
            return
        if d.arm == kind:
            return
        ref_time, fb_time = (d.since, when) if d.arm > 0 else (when, d.since)
        full = share * self.params.charge(fb_time - ref_time, self.vctrl, self.trim)
        self._deposit(full - d.paid)
        d.clear()

    def _hold_arm(self, until, share):
        """Charge of an arm still set at the end of the slot."""
        d = self.detector
        if d.arm == 0:
            return
        start = max(d.since, until - TREF)
        current = self.params.current(self.vctrl, d.arm > 0)
        charge = d.arm * share * current * (until - start)
        self._deposit(charge)
        d.paid += charge

    # one reference slot

    def step(self, controls):
        p = self.params
        self.ratio, self.band, self.trim = controls.ratio, controls.band, controls.trim
        start = self.slot * TREF + self.shift
        end = start + TREF
        self.slot += 1

        if controls.preset:
            self.vctrl = self._clip(p.vpreset)

        if not controls.en:
            self.running = False
            self.detector.clear()
            self.div_pending.clear()
            self.recovery_cycle = -1
            return self._slot(start, math.nan, False, False, False)
        if not self.running or (self.next_edge == math.inf and not controls.rst):
            # a ring started by en, or left frozen by rst with no reference, runs
            # from this slot at the start phase
            self.running = True
            self.next_edge = start + self.phase

        share = self._advance_pump(controls.ref)
        if not controls.track:
            self.detector.clear()
        ref_edge = start if controls.ref else None
        error, bound, lost = math.nan, False, False

        # ring up to this slot's window
        if controls.rst or controls.release is not None:
            fb_edge = self._aligned(start, controls.release, controls.ref)
            error = 0.0 if controls.ref else math.nan
        elif controls.injen:
            fb_edge = self._window(start)
            if fb_edge is not None:
                close = fb_edge - WINDOW_LEAD * self.period() + p.bound_delay
                if ref_edge is not None:
                    error = fb_edge - ref_edge
                bound = ref_edge is None or ref_edge > close
        else:
            fb_edge = None
            self._free_run(end)

        # detector and pump
        if controls.track and not controls.preset:
            events = [(fb_edge, -1)] if fb_edge is not None else []
            if ref_edge is not None:
                events.append((ref_edge, +1))
            for when, kind in sorted(events):
                self._detector_edge(kind, when, share)
            self._hold_arm(end, share)

        # ring after the window, at the new vctrl
        if fb_edge is not None and controls.injen and not controls.rst \
                and controls.release is None:
            if bound:
                self._launch(close)
            else:
                residual, lost = p.corrected(error)
                # a lost count makes the divider wait one more ring edge
                self._launch(ref_edge + residual + (self.period() if lost else 0.0))

        early = wide = False
        if controls.track and fb_edge is not None:
            if bound and ref_edge is None:
                early = wide = True
            else:
                early = error < p.early_threshold
                wide = error < p.wide_early or error > p.wide_late
        return self._slot(start, error, early, wide, bound, lost)

    def _advance_pump(self, ref):
        """Pump current share for this slot, and the stop or recovery it follows.

        A stop of any length is taken as the measured 1 us stop, so the pump
        recovers along the same curve after a single missing edge. We have no run
        of a shorter stop, and this choice can only lengthen a relock.
        """
        share = self._pump_share()
        if not ref:
            self.recovery_cycle = -1
            return share
        if self.recovery_cycle is not None:
            self.recovery_cycle += 1
            if self.recovery_cycle >= self.params.pump_recovery.size:
                self.recovery_cycle = None
        return self._pump_share()

    def _aligned(self, start, release, ref):
        """rst high: the ring follows the reference and the divider is held."""
        self.div_pending = [t for t in self.div_pending if t < start]
        if not ref:
            # the mux passes a reference that stays low, so the ring stops
            self.next_edge = math.inf
            return None
        period = self.period()
        self.next_edge = start + self.ratio * period
        if release is not None:
            self.next_edge += self.params.first_error(release)
            self.div_pending.append(start + (self.ratio // 2) * period)
        return start

    def _window(self, start):
        """Feedback edge that this slot's window meets, or None if none comes."""
        self._free_run(start - TREF / 2)
        if self.next_edge >= start + TREF / 2:
            return None
        edge = self.next_edge
        self.next_edge = math.inf
        return edge

    def _slot(self, start, error, early, wide, bound, lost=False):
        end = start + TREF
        rises = sorted(t for t in self.div_pending if t < end)
        self.div_pending = [t for t in self.div_pending if t >= end]
        # A window met far early (a ring off by about half its count) can start a count
        # whose div rise falls before this slot. It is given at the slot start so that
        # the band search still counts it.
        rises = [max(t - start, 0.0) for t in rises]
        frequency = self.params.frequency(self.band, self.vctrl) if self.running else 0.0
        return Slot(div_rises=rises, error=error, early=bool(early), wide=bool(wide),
                    bound=bool(bound), vctrl=self.vctrl, frequency=frequency, lost=bool(lost))


# linear loop

def _slope(function, x, dx):
    return (function(x + dx) - function(x - dx)) / (2 * dx)


def _zero_charge(params, vctrl, trim):
    """Error at which the pump delivers no net charge."""
    errors = params.pump_error
    charges = [params.charge(e, vctrl, trim) for e in errors]
    for (e0, q0), (e1, q1) in zip(zip(errors, charges), zip(errors[1:], charges[1:])):
        if q0 <= 0 <= q1:
            return e0 - q0 * (e1 - e0) / (q1 - q0) if q1 != q0 else e0
    raise ValueError("pump charge does not cross zero at %.3f V" % vctrl)


def loop_terms(params, ratio, band, vctrl, trim=None):
    """Gain g a cycle and injection strength beta, linearised at one point."""
    trim = params.pump_trim if trim is None else trim
    kt = _slope(lambda v: 1.0 / params.frequency(band, v), vctrl, 1e-3)
    offset = _zero_charge(params, vctrl, trim)
    icp = _slope(lambda e: params.charge(e, vctrl, trim), offset, 1e-12)
    g = -ratio * kt * icp / params.cap
    beta = 1.0 - _slope(lambda e: params.corrected(e)[0], 0.0, 1e-12)
    return g, beta


def lock_vctrl(params, ratio, band, error=0.0):
    """vctrl at which the open loop gathers `error` a reference cycle (lock for the pump's
    zero-charge error), inside vrange."""
    target = ratio / (TREF + error)
    low, high = params.vrange
    miss = [params.frequency(band, v) - target for v in (low, high)]
    if miss[0] * miss[1] > 0:
        raise ValueError("band %d does not reach %.4g Hz within vrange" % (band, target))
    for _ in range(60):
        middle = 0.5 * (low + high)
        if (params.frequency(band, middle) - target) * miss[0] > 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def closed_loop(z, g, beta):
    """Ring phase from its period over reference phase, sampled once a reference cycle."""
    return g * z / (z * z - (2 - beta - g) * z + (1 - beta))


def bandwidth(params, ratio, band, vctrl):
    """-3 dB frequency of the sampled closed loop, Hz.

    An unstable loop, or one that stays above -3 dB up to fref/2, gives math.inf.
    """
    g, beta = loop_terms(params, ratio, band, vctrl)
    poles = np.roots([1.0, -(2 - beta - g), 1 - beta])
    if np.any(np.abs(poles) >= 1):
        return math.inf
    fref = 1.0 / params.tref
    grid = np.linspace(0.0, 0.5 * fref, 2001)
    gain = np.abs(closed_loop(np.exp(2j * np.pi * grid / fref), g, beta))
    below = np.nonzero(gain < 1 / math.sqrt(2))[0]
    if below.size == 0:
        return math.inf
    high = grid[below[0]]
    low = grid[below[0] - 1]
    for _ in range(60):
        middle = 0.5 * (low + high)
        if abs(closed_loop(np.exp(2j * np.pi * middle / fref), g, beta)) < 1 / math.sqrt(2):
            high = middle
        else:
            low = middle
    return 0.5 * (low + high)


# comparison with transistors

def step_response(params, ratio, band, vctrl, trim, step=20e-12, cycles=8, start_error=0.0):
    """Per-cycle errors and vctrl moves after the reference is delayed by `step`.

    The model first settles for SETTLE_CYCLES from `vctrl` with its ring at
    `start_error`, so cycle 0 starts from the model's own lock.
    """
    loop = Loop(params, ratio=ratio, band=band, vctrl=vctrl, trim=trim, phase=start_error)
    controls = Controls(ratio=ratio, band=band, trim=trim, track=True)
    for _ in range(SETTLE_CYCLES):
        loop.step(controls)
    loop.shift_reference(step)
    errors, moves = [], []
    for _ in range(cycles):
        before = loop.vctrl
        slot = loop.step(controls)
        errors.append(slot.error)
        moves.append(slot.vctrl - before)
    return np.array(errors), np.array(moves)


def _clean(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ValueError("%s needs at least two cycles" % name)
    if not np.all(np.isfinite(values)):
        raise ValueError("%s holds a value that is not a finite number" % name)
    return values


def _share(model, transistor, name):
    model = _clean("model " + name, model)
    transistor = _clean("transistor " + name, transistor)
    if model.size != transistor.size:
        raise ValueError("model %s has %d cycles, transistor %d"
                         % (name, model.size, transistor.size))
    peak = np.max(np.abs(transistor[1:]))
    if peak == 0:
        raise ValueError("transistor %s is zero from cycle 1 on" % name)
    return float(100 * np.max(np.abs(model[1:] - transistor[1:])) / peak)


def model_error_pct(model_errors, transistor_errors, model_moves=None, transistor_moves=None):
    """Worst difference from cycle 1 on, in % of the transistors' own peak there.

    Cycle 0 is left out because the stimulus alone sets it.
    """
    figure = _share(model_errors, transistor_errors, "errors")
    if (model_moves is None) != (transistor_moves is None):
        raise ValueError("vctrl moves are needed from both the model and the transistors")
    if model_moves is not None:
        figure = max(figure, _share(model_moves, transistor_moves, "vctrl moves"))
    return figure
