#!/usr/bin/env python3
"""Divider bench: count, select timing, aligned start and power at one corner."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from licspine import spice  # noqa: E402
from licspine import divider_measure as dm  # noqa: E402
from licspine.measure import crossings  # noqa: E402

TREF = 3.2e-9
EDGE = 15e-12
RELEASE = 30e-12
FREE_CYCLES = 3
POWER_UP = 50e-12
SETTLE = 150e-12
GUARD = 60e-12
WINDOWS = 3
# 1, 2 and 2.5 ps steps give the select delays within 0.2 ps of each other.
# A run that stalls on a timestep too small is repeated with a tighter charge
# tolerance, at up to twice the time, and the count of repeats is printed.
TMAX = "2.5p"
# In lock fb leads clk by the mux and clk buffer less the fb buffer, about 15 ps.
FB_LEAD = 15e-12
TOLERANCES = ("", "chgtol=1e-16", "chgtol=1e-17")
RERUNS = []

# (name, clock frequency, ratio, injen, slaved phases); only one case holds the
# reset through whole reference-rate phases, the others shorten them to save time
CASES = [
    ("f500_n16", 5.0e9, 16, 1, 1.6e-9),
    ("f500_n12", 5.0e9, 12, 1, 0.4e-9),
    ("f375_n12", 3.75e9, 12, 1, 0.4e-9),
    ("f375_n16", 3.75e9, 16, 1, 0.4e-9),
    ("f500_n13", 5.0e9, 13, 1, 0.4e-9),
    ("f500_n14", 5.0e9, 14, 1, 0.4e-9),
    ("f500_n15", 5.0e9, 15, 1, 0.4e-9),
    ("f500_n12_off", 5.0e9, 12, 0, 0.4e-9),
]

# ring in the loop: trial bands at mid-rail vctrl, reference edges and the reset
RING_BANDS = (3, 7, 11)
RING_TARGET = 4.375e9
RING_VCTRL = 0.35
RING_TRIAL = 1.1e-9
REF_FIRST = 0.6e-9
REF_EDGES = 3
RELEASE_EDGE = 1
RST_ON = 0.2e-9

# dynamic counter nodes watched while the reset holds the ring at the reference rate
HELD = ["q%d" % i for i in range(8)] + ["wn", "rsn"]


def schedule(freq, ratio, slaved_phase):
    """Clock transitions at the pin (time, level), the reset's rise and release, and the phases under reset.

    The ring runs free for a few cycles while the reset rises, then follows the
    inverted reference through the mux for a low and a high phase of the given
    length (half a reference period for the case that checks the dynamic nodes).
    The reset is released just after the reference rising edge that ends the high
    phase, and the ring runs free from that edge.
    """
    period = 1 / freq
    events = [(0.0, 0)]
    for k in range(FREE_CYCLES):
        events.append((period / 2 + k * period, 1))
        events.append((period + k * period, 0))
    assert_at = period
    slaved = events[-1][0]
    ref_fall = slaved + slaved_phase - period / 2
    low = (slaved, ref_fall + period / 2)
    events.append((ref_fall + period / 2, 1))
    ref = ref_fall + slaved_phase
    high = (ref_fall + period / 2, ref + period / 2)
    events.append((ref + period / 2, 0))
    for k in range(1, WINDOWS * ratio + 2):
        events.append((ref + k * period, 1))
        events.append((ref + k * period + period / 2, 0))
    return events, assert_at, ref + RELEASE, (low, high)


def pwl(events, vdd, stop):
    points = []
    level = events[0][1]
    points.append((0.0, level * vdd))
    for time, new in events[1:]:
        if new == level or time + EDGE / 2 >= stop:
            continue
        points.append((time - EDGE / 2, level * vdd))
        points.append((time + EDGE / 2, new * vdd))
        level = new
    points.append((stop, level * vdd))
    return " ".join("%.5gp %.4g" % (t * 1e12, v) for t, v in points)


def buffer_pair(tag, source, out, supply):
    """Source resistance and an inverter pair, as a driving block's output buffer."""
    return "\n".join([
        "R%s %s %s_r 100" % (tag, source, tag),
        "C%s_r %s_r 0 2f" % (tag, tag),
        "N%sp1 %s_m %s_r %s %s pmos_rvt l=20n nfin=2" % (tag, tag, tag, supply, supply),
        "N%sn1 %s_m %s_r 0 0 nmos_rvt l=20n nfin=2" % (tag, tag, tag),
        "C%s_m %s_m 0 0.5f" % (tag, tag),
        "N%sp2 %s %s_m %s %s pmos_rvt l=20n nfin=4" % (tag, out, tag, supply, supply),
        "N%sn2 %s %s_m 0 0 nmos_rvt l=20n nfin=4" % (tag, out, tag),
    ])


def loads():
    """Select load: mux inverter, two mux NAND inputs and the detector gate; div drives a logic input.

    Every node of the load carries a capacitor. A load output with none is left
    floating on device charge alone when its gate switches, and ngspice then
    stalls on a timestep too small at the fast corner.
    """
    lines = []
    for tag in ("mux", "pd"):
        lines += ["N%sp %s_y sel vaux vaux pmos_rvt l=20n nfin=2" % (tag, tag),
                  "N%sn %s_y sel 0 0 nmos_rvt l=20n nfin=2" % (tag, tag),
                  "C%s_y %s_y 0 0.5f" % (tag, tag)]
    for tag in ("nand1", "nand2"):
        lines += ["N%spa %s_y sel vaux vaux pmos_rvt l=20n nfin=2" % (tag, tag),
                  "N%spb %s_y vaux vaux vaux pmos_rvt l=20n nfin=2" % (tag, tag),
                  "N%sna %s_y sel %s_m 0 nmos_rvt l=20n nfin=2" % (tag, tag, tag),
                  "N%snb %s_m vaux 0 0 nmos_rvt l=20n nfin=2" % (tag, tag),
                  "C%s_y %s_y 0 0.5f" % (tag, tag),
                  "C%s_m %s_m 0 0.2f" % (tag, tag)]
    lines += ["Csel_wire sel 0 3f",
              "Nlogp div_y div vaux vaux pmos_rvt l=20n nfin=2",
              "Nlogn div_y div 0 0 nmos_rvt l=20n nfin=2",
              "Cdiv_y div_y 0 0.5f",
              "Cdiv_wire div 0 2f"]
    return "\n".join(lines)


def feedback(events):
    """The ring's fb as the divider sees it in lock: clk's edges, FB_LEAD earlier."""
    return [events[0]] + [(max(time - FB_LEAD, EDGE), level) for time, level in events[1:]]


def deck(corner, name, freq, ratio, injen, slaved_phase):
    events, assert_at, release, phases = schedule(freq, ratio, slaved_phase)
    stop = events[-1][0] + 0.5 / freq
    code = ratio - 12
    rst = [(0.0, 0), (assert_at, 1), (release, 0)]
    vdd = corner.vdd
    probes = " ".join(["v(clk)", "v(sel)", "v(div)", "v(rst)", "i(vdut)", "v(xdut.win)"] +
                      ["v(xdut.%s)" % node for node in HELD])
    text = corner.preamble(seed=1, mismatch=False) + f"""
Vdut vdut 0 PWL(0 0 20p {vdd})
Vaux vaux 0 PWL(0 0 20p {vdd})

Vclk clk_src 0 PWL({pwl(events, vdd, stop)})
{buffer_pair("ck", "clk_src", "clk", "vaux")}
Vfb fb_src 0 PWL({pwl(feedback(events), vdd, stop)})
{buffer_pair("fb", "fb_src", "fb", "vaux")}
Vrst rst_src 0 PWL({pwl(rst, vdd, stop)})
{buffer_pair("rs", "rst_src", "rst", "vaux")}

Vn0 nsel0 0 {vdd * (code & 1)}
Vn1 nsel1 0 {vdd * ((code >> 1) & 1)}
Vn2 nsel2 0 {vdd * ((code >> 2) & 1)}
Vinj injen 0 {vdd * injen}

Xdut clk fb nsel0 nsel1 nsel2 injen rst sel div vdut 0 divider
{loads()}

.options method=trap CHARGE_TOLERANCE
.tran 0.5p {stop * 1e12:.1f}p 0 {TMAX} uic
.control
run
wrdata {name}.txt {probes}
echo licspine_done
.endc
.end
"""
    return text, phases, release


def analyse(corner, name, freq, ratio, injen, phases, release, folder):
    columns = 6 + len(HELD)
    data = spice.read_wrdata(folder / (name + ".txt"), columns)
    t, clk, sel, div, rst, current, win = data[:7]
    held = data[7:]
    vdd = corner.vdd
    half = vdd / 2
    period = 1 / freq

    clk_rise = crossings(t, clk, half, "rise")
    clk_fall = crossings(t, clk, half, "fall")
    sel_rise = crossings(t, sel, half, "rise")
    sel_fall = crossings(t, sel, half, "fall")
    asserted = crossings(t, rst, half, "rise")
    released = crossings(t, rst, half, "fall")
    asserted, released = asserted[asserted > POWER_UP], released[released > POWER_UP]
    if asserted.size != 1 or released.size != 1:
        raise dm.MeasureError("%s: reset crossed mid-rail %d and %d times" % (name, asserted.size, released.size))
    asserted, released = asserted[0], released[0]
    edges = dm.free_edges(clk_rise, clk_fall, released)
    out = {"rst_delay": released - release}
    falls = clk_fall[clk_fall > released]
    windows = dm.pulses(sel_rise, sel_fall, released)

    # aligned start
    errors = 0
    under_reset = (t > asserted + 0.1e-9) & (t < released)
    if np.min(sel[under_reset]) < half:
        errors += 1
    to_fall, lead = dm.release_fall(released, sel_fall, clk_fall)
    out["release_to_sel_ps"] = to_fall * 1e12
    out["sel_lead_ps"] = lead * 1e12
    if lead <= 0:
        errors += 1
    if injen:
        first = windows[0] if windows else (0.0, 0.0)
        inside = np.nonzero((edges > first[0]) & (edges < first[1]))[0]
        if inside.size != 1 or inside[0] != ratio - 1:
            errors += 1
    out["aligned_errors"] = errors

    # count and select timing
    if injen:
        out["count_errors"] = dm.window_errors(windows, edges, ratio)
        timing = dm.select_timing(windows, clk_rise, clk_fall)
        timing["enable_setup"] = dm.enable_setup(windows, clk_fall, crossings(t, win, half, "rise"))
        out.update({key: value * 1e12 for key, value in timing.items()})
    else:
        out["stray_pulses"] = len(windows)

    # divided clock, rising after the falling edge that opens each window
    marks = falls[ratio - 1::ratio]
    div_errors, div_delay = dm.divided_clock(crossings(t, div, half, "rise"),
                                             crossings(t, div, half, "fall"), marks, period, released)
    out["div_errors"] = div_errors
    out["div_delay_ps"] = div_delay * 1e12

    # ripple on select and div after the release
    settled = t > released + 0.1e-9
    out["sel_ripple_mv"] = 1e3 * dm.rail_ripple(t[settled], sel[settled], vdd, GUARD)
    out["div_ripple_mv"] = 1e3 * dm.rail_ripple(t[settled], div[settled], vdd, GUARD)

    # dynamic nodes through the slow phases under reset
    droop = 0.0
    for start, stop in phases:
        droop = max(droop, max(dm.hold_droop(t, v, start + SETTLE, stop - EDGE) for v in held))
    out["droop_mv"] = 1e3 * droop

    # power over whole divided cycles after the first window
    start = edges[ratio - 1]
    stop = edges[ratio * ((edges.size - 1) // ratio) - 1]
    out["power_mw"] = 1e3 * dm.mean_power(t, current, vdd, start, stop)
    return out


def simulate(text, name, folder):
    for tolerance in TOLERANCES[:-1]:
        try:
            return spice.run(text.replace("CHARGE_TOLERANCE", tolerance), name, folder)
        except spice.SimError:
            log = folder / (name + ".log")
            if not log.is_file() or "timestep too small" not in log.read_text().lower():
                raise
        RERUNS.append(name)
    return spice.run(text.replace("CHARGE_TOLERANCE", TOLERANCES[-1]), name, folder)


def bits(band):
    return " ".join("vaux" if (band >> k) & 1 else "0" for k in range(4))


def ring_common(corner):
    return corner.preamble(seed=1, mismatch=False) + f"""
Vaux vaux 0 {corner.vdd}
Ven en 0 {corner.vdd}
Vctrl vctrl 0 {RING_VCTRL}
"""


def reference(vdd, stop):
    """Reference square at 312.5 MHz with real edges, low until REF_FIRST."""
    events = [(0.0, 0)]
    for k in range(REF_EDGES):
        events.append((REF_FIRST + k * TREF, 1))
        events.append((REF_FIRST + k * TREF + TREF / 2, 0))
    return "Vref ref_src 0 PWL(%s)\nRref ref_src refin 50\nCref refin 0 2f\n" % pwl(events, vdd, stop)


def ring_loads(k, clk, fb):
    """Detector input on fb, spine receiver on clk, as in the loop."""
    return "\n".join([
        "Nfbp%s fbo%s %s vaux vaux pmos_rvt l=20n nfin=2" % (k, k, fb),
        "Nfbn%s fbo%s %s 0 0 nmos_rvt l=20n nfin=2" % (k, k, fb),
        "Cfb%s %s 0 1f" % (k, fb),
        "Cfbo%s fbo%s 0 0.5f" % (k, k),
        "Nrxp%s rxo%s %s vaux vaux pmos_rvt l=20n nfin=6" % (k, k, clk),
        "Nrxn%s rxo%s %s 0 0 nmos_rvt l=20n nfin=6" % (k, k, clk),
        "Crxo%s rxo%s 0 0.5f" % (k, k),
        "Cclk%s %s 0 2f" % (k, clk),
    ]) + "\n"


def ring_start(k, prefix):
    return ".ic v(%sring%s.x)=0 v(%sring%s.a)={vdd} v(%sring%s.b)=0 v(vbn%s)=0.3 v(vbp%s)={vdd-0.33}\n" % (
        prefix, k, prefix, k, prefix, k, k, k)


def ring_trial(corner, folder):
    """Free-running rings at the trial bands and the reference buffer's delay."""
    text = ring_common(corner) + reference(corner.vdd, RING_TRIAL) + "Xrefbuf refin ref en vaux 0 refbuf\nVsel sel 0 0\n"
    probes = ["v(refin)", "v(ref)"]
    for k, band in enumerate(RING_BANDS):
        text += "Xbias%d vctrl en vbp%d vbn%d vaux 0 vbias\n" % (k, k, k)
        text += "Xring%d ref sel vbp%d vbn%d %s en fb%d clk%d vaux 0 ring\n" % (k, k, k, bits(band), k, k)
        text += ring_loads(k, "clk%d" % k, "fb%d" % k) + ring_start(k, "x")
        probes.append("v(clk%d)" % k)
    text += f"""
.options method=trap CHARGE_TOLERANCE
.tran 0.5p {RING_TRIAL * 1e12:.1f}p 0 {TMAX} uic
.control
run
wrdata ring_trial.txt {" ".join(probes)}
echo licspine_done
.endc
.end
"""
    simulate(text, "ring_trial", folder)
    data = spice.read_wrdata(folder / "ring_trial.txt", len(probes))
    t = data[0]
    half = corner.vdd / 2
    buffered = crossings(t, data[2], half, "rise")
    buffered = buffered[buffered > REF_FIRST / 2]
    if buffered.size == 0:
        raise dm.MeasureError("no reference edge out of the buffer")
    delay = buffered[0] - REF_FIRST
    freqs = []
    for v in data[3:]:
        rise = crossings(t, v, half, "rise")
        rise = rise[rise > 0.1e-9]
        # a band too slow for three edges in the trial is far from the target anyway
        freqs.append((rise.size - 1) / (rise[-1] - rise[0]) if rise.size >= 3 else 0.0)
    if not any(freqs):
        raise dm.MeasureError("no trial ring made three edges")
    return freqs, delay


def ring_case(corner, folder, rst_delay):
    """The ring slaved to the reference under reset, then released into the first count."""
    freqs, ref_delay = ring_trial(corner, folder)
    pick = int(np.argmin(np.abs(np.array(freqs) - RING_TARGET)))
    band, freq = RING_BANDS[pick], freqs[pick]
    ratio = int(min(16, max(12, round(freq * TREF))))
    code = ratio - 12
    vdd = corner.vdd
    ref_edge = REF_FIRST + RELEASE_EDGE * TREF + ref_delay
    release = ref_edge + RELEASE - rst_delay
    stop = ref_edge + (ratio + 2.5) / freq
    rst = [(0.0, 0), (RST_ON, 1), (release, 0)]
    probes = "v(clk) v(sel) v(div) v(rst) v(ref)"
    text = ring_common(corner) + reference(vdd, stop) + f"""
Vdut vdut 0 {vdd}
Xrefbuf refin ref en vaux 0 refbuf
Xbias vctrl en vbp vbn vaux 0 vbias
Xring ref sel vbp vbn {bits(band)} en fb clk vaux 0 ring
{ring_loads("", "clk", "fb")}{ring_start("", "x")}
Vrst rst_src 0 PWL({pwl(rst, vdd, stop)})
{buffer_pair("rs", "rst_src", "rst", "vaux")}
Vn0 nsel0 0 {vdd * (code & 1)}
Vn1 nsel1 0 {vdd * ((code >> 1) & 1)}
Vn2 nsel2 0 {vdd * ((code >> 2) & 1)}
Xdut clk fb nsel0 nsel1 nsel2 vaux rst sel div vdut 0 divider
Nselp sel_y sel vaux vaux pmos_rvt l=20n nfin=2
Nseln sel_y sel 0 0 nmos_rvt l=20n nfin=2
Csel_y sel_y 0 0.5f
Csel_wire sel 0 3f
Nlogp div_y div vaux vaux pmos_rvt l=20n nfin=2
Nlogn div_y div 0 0 nmos_rvt l=20n nfin=2
Cdiv_y div_y 0 0.5f
Cdiv_wire div 0 2f

.options method=trap CHARGE_TOLERANCE
.tran 0.5p {stop * 1e12:.1f}p 0 {TMAX} uic
.control
run
wrdata ring_loop.txt {probes}
echo licspine_done
.endc
.end
"""
    simulate(text, "ring_loop", folder)
    t, clk, sel, div, rst, ref = spice.read_wrdata(folder / "ring_loop.txt", 5)
    half = vdd / 2
    clk_rise = crossings(t, clk, half, "rise")
    clk_fall = crossings(t, clk, half, "fall")
    ref_rise = crossings(t, ref, half, "rise")
    released = crossings(t, rst, half, "fall")
    released = released[released > POWER_UP]
    if released.size != 1:
        raise dm.MeasureError("ring case: reset released %d times" % released.size)
    released = released[0]

    # slaved: under reset every reference edge is followed by one clock edge at a
    # steady lag, up to the edge launched by the release edge itself
    errors = 0
    ref_fall = crossings(t, ref, half, "fall")
    refs = np.sort(np.concatenate([ref_rise, ref_fall]))
    refs = refs[(refs > REF_FIRST / 2) & (refs < released)]
    clock = np.sort(np.concatenate([clk_rise, clk_fall]))
    if refs.size < 2 or not np.all([np.any(clock > edge) for edge in refs]):
        errors += 1
        lag = np.array([np.nan])
    else:
        lag = np.array([clock[clock > edge][0] - edge for edge in refs])
        between = clock[(clock > refs[0]) & (clock < refs[-1])]
        if between.size != refs.size - 1 or np.ptp(lag) > 0.02 * TREF or np.any(lag > TREF / 8):
            errors += 1

    # release and first count
    after_ref = released - ref_rise[ref_rise < released][-1]
    to_fall, lead = dm.release_fall(released, crossings(t, sel, half, "fall"), clk_fall)
    if lead <= 0:
        errors += 1
    edges = dm.free_edges(clk_rise, clk_fall, released)
    windows = dm.pulses(crossings(t, sel, half, "rise"), crossings(t, sel, half, "fall"), released)
    first = windows[0] if windows else (0.0, 0.0)
    inside = np.nonzero((edges > first[0]) & (edges < first[1]))[0]
    if inside.size != 1 or inside[0] != ratio - 1:
        errors += 1
    return {
        "ring_band": band,
        "ring_free_ghz": freq / 1e9,
        "ring_ratio": ratio,
        "ring_slaved_lag_min_ps": float(np.min(lag)) * 1e12,
        "ring_slaved_lag_max_ps": float(np.max(lag)) * 1e12,
        "ring_release_after_ref_ps": after_ref * 1e12,
        "ring_release_lead_ps": lead * 1e12,
        "ring_aligned_errors": errors,
    }


def main():
    corner = spice.Corner.from_env()
    folder = corner.workdir / "sub"
    counted, gated, every, fast = [], [], [], []
    for name, freq, ratio, injen, slaved_phase in CASES:
        text, phases, release = deck(corner, name, freq, ratio, injen, slaved_phase)
        simulate(text, name, folder)
        result = analyse(corner, name, freq, ratio, injen, phases, release, folder)
        every.append(result)
        (counted if injen else gated).append(result)
        if freq == 5.0e9:
            fast.append(result)

    figures = {
        "count_errors": sum(r["count_errors"] for r in counted),
        "d_rise_min_ps": min(r["rise_delay"].min() for r in counted),
        "d_rise_max_ps": max(r["rise_delay"].max() for r in counted),
        "d_fall_min_ps": min(r["fall_delay"].min() for r in counted),
        "d_fall_max_ps": max(r["fall_delay"].max() for r in counted),
        "sel_rise_margin_ps": min(r["rise_margin"].min() for r in counted),
        "sel_fall_margin_ps": min(r["fall_margin"].min() for r in counted),
        "enable_setup_min_ps": min(r["enable_setup"].min() for r in counted),
        "aligned_start_errors": sum(r["aligned_errors"] for r in every),
        "release_to_sel_max_ps": max(r["release_to_sel_ps"] for r in every),
        "release_lead_min_ps": min(r["sel_lead_ps"] for r in every),
        "injen_off_sel_pulses": sum(r["stray_pulses"] for r in gated),
        "div_errors": sum(r["div_errors"] for r in every),
        "clk_to_div_min_ps": min(r["div_delay_ps"].min() for r in every),
        "clk_to_div_max_ps": max(r["div_delay_ps"].max() for r in every),
        "sel_ripple_mv": max(r["sel_ripple_mv"] for r in every),
        "div_ripple_mv": max(r["div_ripple_mv"] for r in every),
        "reset_droop_mv": max(r["droop_mv"] for r in every),
        "divider_power_mw": max(r["power_mw"] for r in fast),
    }
    figures.update(ring_case(corner, folder, every[0]["rst_delay"]))
    figures["tight_reruns"] = len(RERUNS)
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    main()
    print("bench_cpu_minutes = %.2f" % spice.children_cpu_minutes())
