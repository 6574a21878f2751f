#!/usr/bin/env python3
"""Select window against the feedback edge, with the ring, divider and reference buffer together."""

import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from licspine import spice  # noqa: E402
from licspine import window_measure as wm  # noqa: E402
from licspine.measure import MeasureError, crossings  # noqa: E402
import ring  # noqa: E402

TREF = 3.2e-9
EDGE = 15e-12
CASES = (("f500_n16", 16), ("f375_n12", 12))

# band scan at mid-rail, then a fit of the chosen bands around it
SCAN_VCTRL = 0.35
FIT_VCTRL = (0.31, 0.35, 0.39)
TUNING_RUN = 1.6e-9
FIT_RUN = 2.2e-9
FIT_SKIP = 0.6e-9
# The fit runs also time the reference buffer, from an edge of the source after
# power-up to the mux input, so the release can be placed after the edge at the mux.
CAL_EDGE = 0.3e-9

# The ring is slaved from the start: the reference falls soon after power-up, so
# the divider sees a falling clock edge under reset, and rises once more before
# the release.
REF_FALL = 0.2e-9
RELEASE_AFTER = 30e-12
WINDOWS = 3
TAIL = 0.4e-9
MAX_STEP = "2p"
PROBES = ["v(xring.fbi)", "v(ref)", "v(sel)", "v(xring.x)", "v(rst)", "v(xring.seld)", "v(xring.pr)"]


def bits(value, count):
    return [(value >> i) & 1 for i in range(count)]


def controls(band, ratio, injen):
    """Static codes through a source resistance, as register outputs would drive them."""
    lines = []
    names = ["band%d" % i for i in range(4)] + ["nsel%d" % i for i in range(3)] + ["injen"]
    values = bits(band, 4) + bits(ratio - 12, 3) + [injen]
    for name, value in zip(names, values):
        lines.append("v%s %s_src 0 %s" % (name, name, "{vdd}" if value else "0"))
        lines.append("r%s %s_src %s 1k" % (name, name, name))
    return "\n".join(lines)


def pwl(points, vdd):
    """Logic levels (time, 0 or 1) as PWL points with EDGE-long ramps."""
    out = [(0.0, points[0][1])]
    for time, level in points[1:]:
        out += [(time - EDGE / 2, out[-1][1]), (time + EDGE / 2, level)]
    return " ".join("%.6e %.6e" % (t, v * vdd) for t, v in out)


def reference(stop):
    """Reference high from power-up, falling at REF_FALL, then a 312.5 MHz square."""
    points = [(0.0, 1)]
    t, level = REF_FALL, 0
    while t < stop:
        points.append((t, level))
        t += TREF / 2
        level = 1 - level
    return points


def netlist(c, band, vctrl, ratio, injen, ref, rst):
    """Ring, divider, bias and reference buffer with the loop's routes and the loads of the other blocks."""
    vdd = c.vdd
    return f"""{c.preamble().rstrip()}
vsupply vdd 0 pwl(0 0 20p {{vdd}})
ven en 0 pwl(0 0 20p {{vdd}})
vctrl vctrl 0 {vctrl:.5f}
vref refsrc 0 {ref}
rref refsrc refin 50
cpad refin 0 20f
vrst rst_src 0 {rst}
rrst rst_src rst 100
{controls(band, ratio, injen)}

xrefbuf refin ref en vdd 0 refbuf
xring ref sel vbp vbn band0 band1 band2 band3 en fb clk vdd 0 ring
xvbias vctrl en vbp vbn vdd 0 vbias
xdivider clk fb nsel0 nsel1 nsel2 injen rst sel div vdd 0 divider

* routes between the blocks, as in the loop
Cw_ref ref 0 {{0.15f + wire_scale*(1.4f + 30*0.2f)}}
Cw_sel sel 0 {{0.15f + wire_scale*(0.6f + 15*0.2f)}}
Cw_fb fb 0 {{0.15f + wire_scale*(0.4f + 10*0.2f)}}
Cw_clk clk 0 {{0.15f + wire_scale*(1.2f + 20*0.2f)}}
Cw_vbp vbp 0 {{0.15f + wire_scale*(1.2f + 15*0.2f)}}
Cw_vbn vbn 0 {{0.15f + wire_scale*(1.2f + 15*0.2f)}}
Cw_div div 0 {{0.15f + wire_scale*(0.2f + 10*0.2f)}}

* inputs of the blocks left out
* detector: ref through its fb-buffer copy, fb and the sel gate at 4 fins, the sel
* delay inverter; pump clock on ref; spine receiver on clk; logic on div
Nldrp ld_r ref vdd vdd pmos_slvt l=20n nfin=3
Nldrn ld_r ref 0 0 nmos_slvt l=20n nfin=3
Nlcpp ld_c ref vdd vdd pmos_rvt l=20n nfin=1
Nlcpn ld_c ref 0 0 nmos_rvt l=20n nfin=1
Nlfbp ld_f fb vdd vdd pmos_rvt l=20n nfin=4
Nlfbn ld_f fb 0 0 nmos_rvt l=20n nfin=4
Nlsgp ld_s sel vdd vdd pmos_rvt l=20n nfin=4
Nlsgn ld_s sel 0 0 nmos_rvt l=20n nfin=4
Nlsdp ld_d sel vdd vdd pmos_rvt l=40n nfin=1
Nlsdn ld_d sel 0 0 nmos_rvt l=40n nfin=1
Nlckp ld_k clk vdd vdd pmos_slvt l=20n nfin=10
Nlckn ld_k clk 0 0 nmos_slvt l=20n nfin=8
Nldvp ld_v div vdd vdd pmos_rvt l=20n nfin=2
Nldvn ld_v div 0 0 nmos_rvt l=20n nfin=2
Cld_r ld_r 0 0.5f
Cld_c ld_c 0 0.5f
Cld_f ld_f 0 0.5f
Cld_s ld_s 0 0.5f
Cld_d ld_d 0 0.5f
Cld_k ld_k 0 0.5f
Cld_v ld_v 0 0.5f

.ic v(xring.x)={{vdd}} v(xring.a)=0 v(xring.b)={{vdd}} v(vbn)=0.3 v(vbp)={{vdd-0.33}}
.options method=trap
"""


def deck(c, band, vctrl, ratio, release, stop):
    ref = "pwl(%s)" % pwl(reference(stop), c.vdd)
    rst = "pwl(%s)" % pwl([(0.0, 1), (release, 0)], c.vdd)
    probes = " ".join(PROBES)
    return f"""window: ring, divider and reference buffer at {c.name}
{netlist(c, band, vctrl, ratio, 1, ref, rst)}
.control
save {probes}
tran 0.5p {stop:.6e} 0 {MAX_STEP} uic
wrdata window.txt {probes}
echo licspine_done
.endc
.end
"""


def fit_deck(c, band, ratio):
    """The same netlist free-running (no reset, no window) at each fit vctrl in turn."""
    runs = []
    for k, vctrl in enumerate(FIT_VCTRL):
        runs += ["alter vctrl dc = %.4f" % vctrl,
                 "tran 0.5p %.6e 0 %s uic" % (FIT_RUN, MAX_STEP),
                 "wrdata fit%d.txt v(xring.fbi) v(ref)" % k]
    body = "\n".join(runs)
    ref = "pwl(%s)" % pwl([(0.0, 0), (CAL_EDGE, 1)], c.vdd)
    return f"""window fit: free-running ring with the divider at {c.name}
{netlist(c, band, FIT_VCTRL[0], ratio, 0, ref, "0")}
.control
save v(xring.fbi) v(ref)
{body}
echo licspine_done
.endc
.end
"""


def tuning(c):
    """Band nearest each target at mid-rail, then the vctrl that puts the ring on it in this netlist.

    The band scan uses the ring bench's free rings. The fit runs the window
    netlist itself, because its bias-net routes move the frequency by a few
    tenths of a percent, which over 16 cycles is several picoseconds at the window.
    Returns (band, vctrl, reference buffer delay) for each case.
    """
    scan = {}
    for bands in (tuple(range(0, 8)), tuple(range(8, 16))):
        freq, _ = ring.run_tuning(c, SCAN_VCTRL, list(bands), TUNING_RUN, "scan_b%02d" % bands[0])
        scan.update(zip(bands, freq))
    presets = {}
    for name, ratio in CASES:
        target = ratio / TREF
        band = min(scan, key=lambda b: abs(scan[b] - target))
        workdir = c.workdir / ("fit_" + name)
        spice.run(fit_deck(c, band, ratio), "fit_" + name, workdir)
        freqs, delays = [], []
        for k in range(len(FIT_VCTRL)):
            t, fbi, ref = spice.read_wrdata(workdir / ("fit%d.txt" % k), 2)
            freqs.append(wm.free_frequency(crossings(t, fbi, c.vdd / 2, "rise"), FIT_SKIP))
            edges = crossings(t, ref, c.vdd / 2, "rise")
            if edges.size != 1:
                raise MeasureError("fit_%s: %d reference edges at the mux, expected 1" % (name, edges.size))
            delays.append(edges[0] - CAL_EDGE)
        presets[name] = (band, wm.vctrl_for(FIT_VCTRL, freqs, target), max(delays))
    return presets


def run_case(c, name, ratio, band, vctrl, delay):
    ref_edge = REF_FALL + TREF / 2
    release = ref_edge + delay + RELEASE_AFTER
    stop = ref_edge + WINDOWS * TREF + TAIL
    workdir = c.workdir / name
    spice.run(deck(c, band, vctrl, ratio, release, stop), name, workdir)
    t, fbi, ref, sel, x, rst, seld, pr = spice.read_wrdata(workdir / "window.txt", len(PROBES))

    level = c.vdd / 2
    released = crossings(t, rst, level, "fall")
    if released.size != 1:
        raise MeasureError("%s: reset released %d times" % (name, released.size))
    released = released[0]
    fbi_rise = crossings(t, fbi, level, "rise")
    ref_rise = crossings(t, ref, level, "rise")
    pulses = wm.windows(crossings(t, sel, level, "rise"), crossings(t, sel, level, "fall"), released)
    if len(pulses) < WINDOWS:
        raise MeasureError("%s: %d select windows after the release, expected %d" % (name, len(pulses), WINDOWS))
    result = wm.margins(pulses, fbi_rise, ref_rise)

    after = fbi_rise[fbi_rise > released]
    period = 1 / wm.free_frequency(after, released)
    result.update(wm.mux_select(pulses, crossings(t, seld, level, "rise"), crossings(t, pr, level, "rise"),
                                crossings(t, fbi, level, "fall")))
    result.update({
        "ring_ghz": 1e-9 / period,
        "count_errors": wm.count_errors(pulses, after, ratio),
        "short_phases": wm.short_phases(crossings(t, x, level, "rise"), crossings(t, x, level, "fall"),
                                        released, period / 4),
        "release_after_ref_ps": 1e12 * (released - ref_rise[ref_rise < released][-1]),
    })
    low, high = wm.shortest_phases(crossings(t, x, level, "rise"), crossings(t, x, level, "fall"), released)
    result.update({"shortest_low": low, "shortest_high": high, "longest_window": wm.longest_window(pulses)})
    return result


def main():
    c = spice.Corner.from_env()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    presets = tuning(c)

    results = {}
    for name, ratio in CASES:
        band, vctrl, delay = presets[name]
        results[name] = run_case(c, name, ratio, band, vctrl, delay)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    figures = {}
    for name, _ in CASES:
        result = results[name]
        figures.update({
            name + "_band": presets[name][0],
            name + "_vctrl": presets[name][1],
            name + "_ring_ghz": result["ring_ghz"],
            name + "_lead_ps": 1e12 * result["lead"].min(),
            name + "_close_ps": 1e12 * result["close"].min(),
            name + "_error_max_ps": 1e12 * np.abs(result["error"]).max(),
            name + "_windows": result["lead"].size,
            name + "_seld_delay_ps": 1e12 * result["seld_delay"].max(),
            name + "_handover_ps": 1e12 * result["handover"].min(),
            name + "_release_after_ref_ps": result["release_after_ref_ps"],
            name + "_shortest_low_ps": 1e12 * result["shortest_low"],
            name + "_shortest_high_ps": 1e12 * result["shortest_high"],
            name + "_longest_window_ps": 1e12 * result["longest_window"],
        })
    lead, lead_case = wm.worst(results, "lead")
    close, close_case = wm.worst(results, "close")
    figures.update({
        "lead_ps": 1e12 * lead,
        "lead_case": [n for n, _ in CASES].index(lead_case),
        "close_ps": 1e12 * close,
        "close_case": [n for n, _ in CASES].index(close_case),
        "count_errors": sum(r["count_errors"] for r in results.values()),
        "short_phases": sum(r["short_phases"] for r in results.values()),
        "seld_delay_ps": 1e12 * max(r["seld_delay"].max() for r in results.values()),
        "handover_ps": 1e12 * min(r["handover"].min() for r in results.values()),
        "refbuf_delay_ps": 1e12 * max(p[2] for p in presets.values()),
        "cpu_s": cpu,
    })
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))

    # a window on the wrong edge or a glitch on the mux output voids the margins
    if figures["count_errors"] or figures["short_phases"]:
        sys.exit("window: %d count errors and %d short mux output phases"
                 % (figures["count_errors"], figures["short_phases"]))


if __name__ == "__main__":
    main()
    print("bench_cpu_minutes = %.2f" % spice.children_cpu_minutes())
