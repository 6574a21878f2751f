#!/usr/bin/env python3
"""Filter bench: integrating capacitance at vctrl and the preset divider's value."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from licspine import filter_measure as fm  # noqa: E402
from licspine import fits, spice  # noqa: E402
from licspine.measure import MeasureError  # noqa: E402

# current step, about the pump's current, into vctrl with the preset open
STEP_CURRENT = 20e-6
STEP_START = 0.2e-9
STEP_LENGTH = 1.2e-9
CAP_START_V = 0.30
CAP_WINDOW = (0.3e-9, 1.3e-9)

# The divider settles with a time constant of about 6.5 ns at tt and 9 ns at ss,
# so 80 ns leaves under 0.1 mV between the two starts.
PRESET_STARTS = {"low": 0.15, "high": 0.55}
PRESET_TIME = 80e-9
SETTLE_BAND = 5e-3

MAX_STEP = "10p"


def route_capacitance(c):
    """vctrl's route from the upper level, as the model's C takes it, in F."""
    top = (ROOT / "circuits" / "licspine.sp").read_text()
    return fits.element_value(top, "licspine", "Cw_vctrl",
                              {"cap_scale": c.cap_scale, "wire_scale": c.wire_scale})


def deck(c, route):
    step = "pwl(0 0 %.6e 0 %.6e %.6e %.6e %.6e %.6e 0)" % (
        STEP_START, STEP_START + 10e-12, STEP_CURRENT, STEP_START + STEP_LENGTH, STEP_CURRENT,
        STEP_START + STEP_LENGTH + 10e-12)
    lines = [
        "filter capacitance and preset at %s" % c.name,
        c.preamble().rstrip(),
        ".options method=trap reltol=1e-4",
        "vdd vdd 0 {vdd}",

        # preset low through the register's source resistance, current step into vctrl
        "vopen open_src 0 0",
        "ropen open_src open 1k",
        "xcap vcap open vdd 0 filter",
        "cwcap vcap 0 %.6e" % route,
        "istep 0 vcap %s" % step,

        # preset high from starts either side of mid-rail
        "vshut shut_src 0 {vdd}",
        "rshut shut_src shut 1k",
    ]
    ics = ["v(vcap)=%g" % CAP_START_V, "v(xcap.vm)=%g" % CAP_START_V]
    for name, start in PRESET_STARTS.items():
        lines += ["x%s v%s shut vdd 0 filter" % (name, name),
                  "cw%s v%s 0 %.6e" % (name, name, route)]
        ics.append("v(v%s)=%g" % (name, start))
    vectors = ["v(vcap)"] + ["v(v%s) v(x%s.vm)" % (name, name) for name in PRESET_STARTS]
    lines += [".ic " + " ".join(ics),
              ".control",
              "tran 2p %.6e 0 %s" % (PRESET_TIME, MAX_STEP),
              "wrdata filter.txt " + " ".join(vectors),
              "echo licspine_done",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    c = spice.Corner.from_env()
    route = route_capacitance(c)
    result = spice.run(deck(c, route), "filter", c.workdir / "sub")
    data = spice.read_wrdata(result.log.parent / "filter.txt", 1 + 2 * len(PRESET_STARTS))
    t = data[0]
    mid = c.vdd / 2

    try:
        cap = fm.capacitance(t, data[1], STEP_CURRENT, *CAP_WINDOW)

        ends, middles, settles = {}, {}, {}
        for k, name in enumerate(PRESET_STARTS):
            vctrl, vm = data[2 + 2 * k], data[3 + 2 * k]
            ends[name] = fm.value_at(t, vctrl, PRESET_TIME)
            middles[name] = fm.value_at(t, vm, PRESET_TIME)
            settles[name] = fm.settle_time(t, vctrl, ends[name], SETTLE_BAND)
        preset, worst = fm.farthest(ends, mid)
    except MeasureError as err:
        raise spice.SimError(str(err))

    figures = {
        "cap_pf": cap * 1e12,
        "route_cap_ff": route * 1e15,
        "preset_v": preset,
        "preset_offset_mv": (preset - mid) * 1e3,
        "preset_mid_v": middles[worst],
        "preset_spread_mv": (max(ends.values()) - min(ends.values())) * 1e3,
        "preset_settle_ns": max(settles.values()) * 1e9,
    }
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    main()
    print("bench_cpu_minutes = %.4f" % spice.children_cpu_minutes())
