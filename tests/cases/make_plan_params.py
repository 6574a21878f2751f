#!/usr/bin/env python3
"""Params JSON from the plan's typical figures, for the logic bench until a fitted file exists."""

import json
import sys
from pathlib import Path

import numpy as np

TREF = 3.2e-9
ICP = 20e-6
CAP = 0.25e-12
SLOPE = 1.0
VPRESET = 0.35
# code-0 zero-charge offset, from the trim the pdcp seeds need at typical (mean -1.1 ps)
OFFSET = 1.1e-12


def plan_params():
    vctrl = np.linspace(0.10, 0.60, 11)
    centres = 2.97e9 * (7.67 / 2.97) ** (np.arange(16) / 15)
    frequency = centres[:, None] * (1 + SLOPE * (vctrl[None, :] - VPRESET))

    error = np.linspace(-1.6e-9, 1.6e-9, 65)
    charge = np.tile(ICP * (error - OFFSET), (len(vctrl), 1))

    # N2 block run: pump current 3, 28 and 83 percent at cycles 9, 12.5 and 15.6 after a 1 us stop
    recovery = np.interp(np.arange(22), [0, 9, 12.5, 15.6, 19], [0.013, 0.03, 0.28, 0.83, 1.0])

    # a ring later than the 58 ps lead at tt is cut into a runt that the ring swallows
    correction_error = np.linspace(-200e-12, 200e-12, 81)
    late_stall = correction_error > 58e-12
    release_delay = np.linspace(-100e-12, 1.5e-9, 33)
    release_error = np.clip(release_delay - 70e-12, 0, None) * 1.1

    return {
        "corner": "tt_0p70v_25c",
        "source": "tests/cases/make_plan_params.py, plan figures (no fitted run)",
        "vdd": 0.7,
        "tref": TREF,
        "tuning_vctrl": vctrl.tolist(),
        "tuning_freq": frequency.tolist(),
        "cap": CAP,
        "vpreset": VPRESET,
        "vrange": [0.10, 0.60],
        "pump_trim": 0,
        "pump_vctrl": vctrl.tolist(),
        "pump_error": error.tolist(),
        "pump_charge": charge.tolist(),
        "pump_recovery": recovery.tolist(),
        "correction_error": correction_error.tolist(),
        "correction_residual": np.zeros_like(correction_error).tolist(),
        "correction_lost": late_stall.astype(int).tolist(),
        "release_delay": release_delay.tolist(),
        "release_error": release_error.tolist(),
        "early_threshold": 0.0,
        "wide_early": -7.5e-12,
        "wide_late": 7.5e-12,
        "trim_lsb": 0.65e-12,
        "bound_delay": 569e-12,
    }


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_name("model_plan_tt.json")
    target.write_text(json.dumps(plan_params(), indent=1) + "\n")
