"""Stand-in for licspine.model with the same API, for the harness's own tests."""

import json
import math
from dataclasses import dataclass, field

import numpy as np

TREF = 3.2e-9

KEYS = ("corner", "source", "vdd", "tref", "tuning_vctrl", "tuning_freq", "cap", "vpreset", "vrange",
        "pump_trim", "pump_vctrl", "pump_error", "pump_charge", "pump_recovery", "correction_error",
        "correction_residual", "correction_lost", "release_delay", "release_error", "early_threshold",
        "wide_early", "wide_late", "trim_lsb", "bound_delay")


class Params:
    def __init__(self, values):
        for key in KEYS:
            if key not in values:
                raise ValueError(f"Params: missing key {key}")
            value = values[key]
            setattr(self, key, np.asarray(value, float) if isinstance(value, list) else value)

    @classmethod
    def from_json(cls, path):
        with open(path) as handle:
            return cls(json.load(handle))

    def to_json(self, path):
        values = {key: getattr(self, key) for key in KEYS}
        values = {key: value.tolist() if isinstance(value, np.ndarray) else value for key, value in values.items()}
        with open(path, "w") as handle:
            json.dump(values, handle)

    def frequency(self, band, vctrl):
        return float(np.interp(vctrl, self.tuning_vctrl, self.tuning_freq[band]))

    def charge(self, error, vctrl, trim):
        shifted = error - (trim - self.pump_trim) * self.trim_lsb
        row = np.array([np.interp(shifted, self.pump_error, column) for column in self.pump_charge])
        return float(np.interp(vctrl, self.pump_vctrl, row))

    def corrected(self, error):
        residual = float(np.interp(error, self.correction_error, self.correction_residual))
        lost = bool(self.correction_lost[np.argmin(np.abs(self.correction_error - error))])
        return residual, lost

    def first_error(self, release):
        return float(np.interp(release, self.release_delay, self.release_error))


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
    div_rises: list = field(default_factory=list)
    error: float = math.nan
    early: bool = False
    wide: bool = False
    bound: bool = False
    vctrl: float = 0.0
    frequency: float = 0.0
    lost: bool = False


class Loop:
    """Ring windows as absolute times, each compared with the nearest reference edge."""

    def __init__(self, params, ratio=16, band=8, vctrl=None, trim=0, phase=0.0, pump=1.0):
        self.params = params
        self.vctrl = params.vpreset if vctrl is None else vctrl
        self.phase = phase
        self.pump = pump
        self.recovery = None
        self.start = 0.0
        self.window = None
        self.emitted = -math.inf

    def step(self, controls):
        params = self.params
        start = self.start
        self.start += TREF
        slot = Slot(vctrl=self.vctrl)

        # pump bias collapses while the reference is stopped
        if controls.ref and controls.en:
            if self.recovery is not None:
                curve = params.pump_recovery
                self.pump = float(curve[min(self.recovery, len(curve) - 1)])
                self.recovery += 1
        else:
            self.recovery = 0
            self.pump = float(params.pump_recovery[0])
        if not controls.en:
            self.window = None
            return slot

        if controls.preset:
            self.vctrl = params.vpreset
        frequency = params.frequency(controls.band, self.vctrl)
        divided = controls.ratio / frequency
        slot.frequency = frequency

        # aligned start
        if controls.rst:
            if controls.release is None or not controls.ref:
                self.window = None
                return slot
            self.window = start + divided + params.first_error(controls.release)
            self.emitted = start
        elif self.window is None:
            self.window = start + self.phase * TREF

        # window near this slot's reference edge
        while self.window < start - TREF / 2:
            self.window += divided
        if self.window < start + TREF / 2 and not controls.rst:
            error = self.window - start
            if controls.injen and controls.ref:
                slot.error = error
                slot.early = error < params.early_threshold
                slot.wide = error < params.wide_early or error > params.wide_late
                residual, lost = params.corrected(error)
                slot.lost = lost
                if controls.track:
                    charge = params.charge(error, self.vctrl, controls.trim) * self.pump
                    self.vctrl = float(np.clip(self.vctrl + charge / params.cap, *params.vrange))
                if self.window > self.emitted:
                    self.emit(slot, start)
                self.window = start + residual + divided
            elif controls.injen:
                slot.bound = True

        # free-running edges inside this slot
        while self.window < start + TREF:
            self.emit(slot, start)
            self.window += divided
        slot.vctrl = self.vctrl
        return slot

    def emit(self, slot, start):
        if self.window > self.emitted and self.window >= start:
            slot.div_rises.append(self.window - start)
            self.emitted = self.window
