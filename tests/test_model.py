import json
import math

import numpy as np
import pytest

from licspine import model
from licspine.model import Controls, Loop, Params, ParamsError, TREF

SLOPE = 1.0           # relative tuning slope s, 1/V
ICP = 20e-6
CAP = 0.25e-12
OFFSET = 2e-12        # zero-charge error of the pump curve
G = TREF * SLOPE * ICP / CAP


def tt_params(**changes):
    """Small linear Params from the plan's figures at tt."""
    vctrl = np.linspace(0.1, 0.6, 11)
    centres = 2.97e9 * (7.67 / 2.97) ** (np.arange(16) / 15)
    errors = np.linspace(-400e-12, 400e-12, 81)
    recovery_cycles = np.arange(20)
    values = dict(
        corner="tt_0p70v_25c",
        source="made in tests from the plan's figures",
        vdd=0.7,
        tref=TREF,
        tuning_vctrl=vctrl,
        tuning_freq=np.outer(centres, 1 + SLOPE * (vctrl - 0.35)),
        cap=CAP,
        vpreset=0.35,
        vrange=[0.1, 0.6],
        pump_trim=0,
        pump_vctrl=[0.2, 0.35, 0.5],
        pump_error=errors,
        pump_charge=np.tile(ICP * (errors - OFFSET), (3, 1)),
        pump_recovery=np.interp(recovery_cycles, [0, 9, 12.5, 15.6, 19], [0.013, 0.03, 0.28, 0.83, 1.0]),
        correction_error=np.linspace(-1.6e-9, 1.6e-9, 321),
        correction_residual=np.zeros(321),
        correction_lost=np.zeros(321),
        release_delay=[-100e-12, 75e-12, 150e-12, 1.5e-9],
        release_error=[0.0, 0.0, 80e-12, 1.43e-9],
        early_threshold=0.0,
        wide_early=-15e-12,
        wide_late=15e-12,
        trim_lsb=-1e-12,
        bound_delay=570e-12,
    )
    values.update(changes)
    return Params(**values)


def vctrl_for(params, band, freq):
    return 0.35 + (freq / params.frequency(band, 0.35) - 1) / SLOPE
