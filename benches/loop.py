"""licspine closed loop on transistors at one corner (bench `loop`)."""

import csv
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from licspine import loop, measure, spice  # noqa: E402

RATIO = 16
TARGET = RATIO / loop.TREF
BANDS = 16
PROBES = ["v(xdut.xring.fbi)", "v(xdut.ref)", "v(xdut.sel)", "v(xdut.vctrl)", "v(clkout)",
          "i(vsupply)", "i(vspine)"]


def bits(value, count):
    return [(value >> i) & 1 for i in range(count)]


def controls(c, band, trim, ratio):
    """Static codes through a source resistance, as register outputs would drive them."""
    lines = []
    names = (["band%d" % i for i in range(4)] + ["trim%d" % i for i in range(5)]
             + ["nsel%d" % i for i in range(3)])
    values = bits(band, 4) + bits(trim & 0x1F, 5) + bits(ratio - 12, 3)
    for name, value in zip(names, values):
        lines.append("v%s %s_src 0 %s" % (name, name, "{vdd}" if value else "0"))
        lines.append("r%s %s_src %s 1k" % (name, name, name))
    return "\n".join(lines)


def step_source(name, node, points, vdd):
    """A logic signal with 15 ps edges through 100 ohm."""
    text = " ".join("%.6e %.6e" % (t, v * vdd) for t, v in points)
    return "v%s %s_src 0 pwl(%s)\nr%s %s_src %s 100" % (name, node, text, name, node, node)


def deck(c, plan, band, trim, vstart, free, stop):
    release = plan.release
    edge = 15e-12
    rst = [(0, 1), (release, 1), (release + edge, 0)]
    if free:
        injen = [(0, 0)]
        track = [(0, 0)]
    else:
        injen = [(0, 1)]
        track = [(0, 0), (release, 0), (release + edge, 1)]
    probes = " ".join(PROBES)
    return f"""licspine loop at {c.name}
{c.preamble(extra=["spine", "licspine"])}
vsupply vdd 0 {{vdd}}
vspine vdds 0 {{vdd}}
vref refsrc 0 pwl({loop.reference_pwl(plan, c.vdd)})
rref refsrc refin 50
cpad refin 0 20f
{controls(c, band, trim, plan.ratio)}
{step_source("rst", "rst", rst, c.vdd)}
{step_source("injen", "injen", injen, c.vdd)}
{step_source("track", "track", track, c.vdd)}
ven en 0 {{vdd}}
vpreset preset 0 0
xdut refin clkout div early wide band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4
+ nsel0 nsel1 nsel2 en track injen rst preset vdd vdds 0 licspine
cload clkout 0 2f
.ic v(xdut.vctrl)={vstart}
.options method=trap
.control
save {probes}
tran 0.5p {stop:.6e} 0 1p
wrdata loop.txt {probes}
echo licspine_done
.endc
.end
"""


def simulate(c, plan, band, trim, vstart, free, stop, name):
    workdir = c.workdir / name
    spice.run(deck(c, plan, band, trim, vstart, free, stop), name, workdir)
    return spice.read_wrdata(workdir / "loop.txt", len(PROBES))


def free_frequency(c, plan, band, vctrl, runs):
    """Ring frequency with injection and pump off, measured on clk after the release."""
    stop = plan.release + 3.0e-9
    runs.append((band, vctrl))
    t, fbi, ref, sel, vc, out, *_ = simulate(c, plan, band, 0, vctrl, True, stop,
                                             "free_%02d" % len(runs))
    late = t > plan.release + 1.0e-9
    return 1.0 / measure.period(t[late], fbi[late], c.vdd / 2)


def preset(c, plan):
    """Band whose mid-rail frequency is nearest the target, then the vctrl that hits it.

    Bounded: at most six band probes and three secant steps.
    """
    runs = []
    mid = 0.35
    band = BANDS // 2
    seen = {}
    for _ in range(6):
        if band in seen:
            break
        seen[band] = free_frequency(c, plan, band, mid, runs)
        ratio = TARGET / seen[band]
        if abs(ratio - 1) < 0.03:
            break
        band = min(BANDS - 1, max(0, band + (1 if ratio > 1 else -1) * max(1, int(round(abs(np.log(ratio)) / 0.06)))))
    band = min(seen, key=lambda b: abs(seen[b] - TARGET))
    v0, f0 = mid, seen[band]
    v1 = mid + (0.03 if f0 < TARGET else -0.03)
    f1 = free_frequency(c, plan, band, v1, runs)
    for _ in range(3):
        if f1 == f0:
            break
        v2 = v1 + (TARGET - f1) * (v1 - v0) / (f1 - f0)
        v2 = min(0.55, max(0.15, v2))
        v0, f0 = v1, f1
        v1, f1 = v2, free_frequency(c, plan, band, v2, runs)
        if abs(f1 / TARGET - 1) < 5e-4:
            break
    slope = (f1 - f0) / (v1 - v0) / f1 if v1 != v0 else float("nan")
    return band, v1, f1, slope, len(runs)


def main():
    c = spice.Corner.from_env()
    plan = loop.Schedule(ratio=RATIO)
    band, vlock, flock, slope, probes = preset(c, plan)
    trim = 0
    vstart = vlock * 0.99
    print("preset_band = %d" % band)
    print("preset_vctrl = %.4f" % vlock)
    print("preset_freq_ghz = %.4f" % (flock * 1e-9))
    print("tuning_slope_per_v = %.3f" % slope)
    print("preset_runs = %d" % probes)

    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    t, fbi, ref, sel, vctrl, out, i_loop, i_spine = simulate(
        c, plan, band, trim, vstart, False, plan.stop, "loop")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    level = c.vdd / 2
    times, errors = loop.cycle_errors(t, fbi, ref, sel, level)
    by_cycle = loop.errors_by_cycle(times, errors, plan)
    edges = loop.reference_edges(plan)
    with open(c.workdir / "loop_cycles.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "error_ps", "vctrl_v"])
        for k, err in enumerate(by_cycle):
            if k < edges.size and edges[k] < t[-1]:
                writer.writerow([k, "%.3f" % (err * 1e12), "%.5f" % np.interp(edges[k], t, vctrl)])
    for k, err in enumerate(by_cycle):
        print("error_cycle_%02d_ps = %.2f" % (k, err * 1e12))

    first, last = plan.window("spur")
    start = plan.delay + (first - 0.5) * loop.TREF
    stop = plan.delay + (last + 0.5) * loop.TREF
    print("locked = %d" % loop.is_locked(by_cycle, plan))
    print("spur_dbc = %.2f" % loop.spur_from_output(t, out, level, plan))
    print("power_mw = %.3f" % (1e3 * loop.mean_power(t, i_loop, c.vdd, start, stop)))
    print("spine_power_mw = %.3f" % (1e3 * loop.mean_power(t, i_spine, c.vdd, start, stop)))
    print("cpu_minutes = %.2f" % (cpu / 60))
    print("fits_30_minutes = %d" % (cpu < 1800))


if __name__ == "__main__":
    main()
