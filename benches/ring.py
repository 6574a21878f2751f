#!/usr/bin/env python3
"""Ring benches: tuning table and band overlap (ring), injection and the mux's timing (inject)."""

import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from licspine import ring_measure, spice  # noqa: E402
from licspine.measure import MeasureError, crossings  # noqa: E402

VCTRL = (0.20, 0.35, 0.50)
MID = 1
STEP = 2e-12
EDGE = 20e-12

# Slow bands need about three periods of band 0 at ss with doubled wire loads,
# so they run longer than the fast half.
GROUPS = ((tuple(range(0, 8)), 2.2e-9), (tuple(range(8, 16)), 1.3e-9))

ERRORS = (-10e-12, -5e-12, 5e-12, 10e-12)
CAL_REF = 0.3e-9
INJ_START = 1.0e-9
LATER_EDGES = 4
# longest ring period that the mux runs allow for, band 8 at ss with doubled wire loads
MUX_PERIOD_BOUND = 0.3e-9


def first_after(times, start):
    later = times[times > start]
    if later.size == 0:
        raise spice.SimError("no edge after %.4g s" % start)
    return float(later[0])


def bits(band):
    return " ".join("hi" if (band >> k) & 1 else "0" for k in range(4))


def common(c, vctrl, seed=None, mismatch=False, cells=()):
    return "\n".join([
        c.preamble(seed=seed, mismatch=mismatch, extra=cells).rstrip(),
        ".options method=trap",
        "Vsup vdda 0 {vdd}",
        "Ven en 0 {vdd}",
        "Vhi hi 0 {vdd}",
        "Vctrl vctrl 0 %g" % vctrl,
        "Rsel selsrc sel 1k",
    ]) + "\n"


def ring_instance(k, band, buffered_ref):
    """One ring with its own bias and supply, loaded as in the loop."""
    if buffered_ref:
        ref = ["Rrs%d refsrc refin%d 50" % (k, k), "Xr%d refin%d ref%d en vdda 0 refbuf" % (k, k, k)]
    else:
        ref = ["Rrs%d refsrc ref%d 200" % (k, k)]
    return "\n".join(ref + [
        "Vdd%d vdd%d 0 {vdd}" % (k, k),
        "Xb%d vctrl en vbp%d vbn%d vdd%d 0 vbias" % (k, k, k, k),
        "X%d ref%d sel vbp%d vbn%d %s en fb%d clk%d vdd%d 0 ring" % (k, k, k, k, bits(band), k, k, k),

        # detector input on fb, divider and spine driver on clk
        "Nlfp%d fbo%d fb%d vdda vdda pmos_rvt l=20n nfin=2" % (k, k, k),
        "Nlfn%d fbo%d fb%d 0 0 nmos_rvt l=20n nfin=2" % (k, k, k),
        "Cfb%d fb%d 0 {wire_scale*1f}" % (k, k),
        "Nlcp%d clko%d clk%d vdda vdda pmos_rvt l=20n nfin=6" % (k, k, k),
        "Nlcn%d clko%d clk%d 0 0 nmos_rvt l=20n nfin=6" % (k, k, k),
        "Ccl%d clk%d 0 {wire_scale*2f}" % (k, k),
        "Cfo%d fbo%d 0 0.5f" % (k, k),
        "Cco%d clko%d 0 0.5f" % (k, k),

        # valid ring state and bias near its operating point
        ".ic v(x%d.x)=0 v(x%d.a)={vdd} v(x%d.b)=0 v(vbn%d)=0.3 v(vbp%d)={vdd-0.33}" % (k, k, k, k, k),
    ]) + "\n"


def tuning_deck(c, vctrl, bands, tstop):
    lines = [common(c, vctrl),
             "Vsel selsrc 0 0",
             "Vref refsrc 0 0"]
    for k, band in enumerate(bands):
        lines.append(ring_instance(k, band, buffered_ref=False))
    vectors = " ".join("v(x%d.fbi) i(vdd%d)" % (k, k) for k in range(len(bands)))
    lines += [".control",
              "tran %g %g uic" % (STEP, tstop),
              "wrdata tune.txt " + vectors,
              "echo licspine_done",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_tuning(c, vctrl, bands, tstop, name):
    result = spice.run(tuning_deck(c, vctrl, bands, tstop), name, c.workdir / "sub" / name)
    data = spice.read_wrdata(result.log.parent / "tune.txt", 2 * len(bands))
    t = data[0]
    freq, power = [], []
    for k in range(len(bands)):
        rise = ring_measure.cycle_edges(t, data[1 + 2 * k], c.vdd / 2)
        freq.append((rise.size - 1) / (rise[-1] - rise[0]))
        power.append(-c.vdd * ring_measure.mean_between(t, data[2 + 2 * k], rise[0], rise[-1]))
    return freq, power


def injection_deck(c, band, ref, sel, tstop, seed=None, mismatch=False, cells=()):
    lines = [common(c, VCTRL[MID], seed, mismatch, cells),
             "Vsel selsrc 0 %s" % sel,
             "Vref refsrc 0 %s" % ref,
             ring_instance(0, band, buffered_ref=True),
             ".control",
             "tran %g %g uic" % (STEP / 2, tstop),
             "wrdata inj.txt v(x0.fbi) v(x0.x) v(ref0) v(fb0) v(clk0) v(sel) v(x0.seld) v(x0.pr)",
             "echo licspine_done",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_injection(c, name, band, ref, sel, tstop, seed=None, mismatch=False, cells=()):
    result = spice.run(injection_deck(c, band, ref, sel, tstop, seed, mismatch, cells), name,
                       c.workdir / "sub" / name)
    return spice.read_wrdata(result.log.parent / "inj.txt", 8)


def free_run(c, name, band, tstop, seed=None, mismatch=False, cells=()):
    """Free ring with one early reference pulse that times the reference buffer.
    Returns the data, the rising fbi edges, the first fbi edge after INJ_START and the
    reference buffer's delay."""
    level = c.vdd / 2
    cal = "PULSE(0 {vdd} %g %g %g %g 10n)" % (CAL_REF - EDGE / 2, EDGE, EDGE, 0.4e-9)
    free = run_injection(c, name, band, cal, "0", tstop, seed, mismatch, cells)
    fbi_rise = crossings(free[0], free[1], level, "rise")
    t0 = first_after(fbi_rise, INJ_START)
    ref_delay = first_after(crossings(free[0], free[3], level, "rise"), CAL_REF / 2) - CAL_REF
    return free, fbi_rise, t0, ref_delay


def mux_offset(c, band, name, seed=None, mismatch=False, cells=()):
    """The mux's reference branch delay less its feedback branch delay at one draw, from a
    free run and two injections 5 ps either side of the ring edge, in seconds. cells names
    the circuits that the corner's netlist lacks."""
    level = c.vdd / 2
    tstop = INJ_START + (LATER_EDGES + 3) * MUX_PERIOD_BOUND
    free, fbi_rise, t0, ref_delay = free_run(c, name + "_free", band, tstop, seed, mismatch, cells)
    period = first_after(fbi_rise, t0) - t0
    tstop = INJ_START + (LATER_EDGES + 3) * period
    mux_fbi = first_after(crossings(free[0], free[2], level, "rise"), t0) - t0
    start, stop = t0 - period / 4, t0 + period / 4
    sel = "PWL(0 0 %g 0 %g {vdd} %g {vdd} %g 0)" % (
        start - EDGE / 2, start + EDGE / 2, stop - EDGE / 2, stop + EDGE / 2)
    ref_edges, x_edges = [], []
    for error in (-5e-12, 5e-12):
        ref = "PULSE(0 {vdd} %g %g %g 10n 20n)" % (t0 + error - ref_delay - EDGE / 2, EDGE, EDGE)
        run = run_injection(c, "%s_%+d" % (name, round(error * 1e12)), band, ref, sel, tstop,
                            seed, mismatch, cells)
        ref_edges.append(first_after(crossings(run[0], run[3], level, "rise"), start))
        x_edges.append(first_after(crossings(run[0], run[2], level, "rise"), start))
    try:
        return ring_measure.branch_offset(ref_edges, x_edges, mux_fbi)
    except MeasureError as err:
        raise spice.SimError("%s: %s" % (name, err))


def tuning(c):
    """Frequency of every band at each vctrl, and each band's supply power at mid-rail."""
    freq = np.zeros((16, len(VCTRL)))
    power = np.zeros(16)
    for k, vctrl in enumerate(VCTRL):
        for bands, tstop in GROUPS:
            name = "tune_%03d_b%02d" % (round(vctrl * 1000), bands[0])
            f, p = run_tuning(c, vctrl, bands, tstop, name)
            freq[list(bands), k] = f
            if k == MID:
                power[list(bands)] = p
    return freq, power


def tuning_main(c):
    freq, power = tuning(c)
    with open(c.workdir / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vctrl", "freq_hz"])
        for band in range(16):
            for k, vctrl in enumerate(VCTRL):
                writer.writerow([band, "%.3f" % vctrl, "%.6e" % freq[band, k]])

    overlap, pair = ring_measure.overlap_min(VCTRL, freq)
    slope = ring_measure.slopes(VCTRL, freq)
    near = int(np.argmin(np.abs(freq[:, MID] - 5e9)))
    figures = {
        "range_low_ghz": freq[0, 0] / 1e9,
        "range_high_ghz": freq[-1, -1] / 1e9,
        "overlap_min_pct": overlap,
        "overlap_min_band": pair,
        "band_order_errors": int(np.sum(np.diff(freq[:, MID]) <= 0)),
        "centre_band0_ghz": freq[0, MID] / 1e9,
        "centre_band15_ghz": freq[-1, MID] / 1e9,
        "slope_min_per_v": slope.min(),
        "slope_max_per_v": slope.max(),
        "slope_5g_per_v": slope[near, MID],
        "band_5g": near,
        "ring_power_mw": power[near] * 1e3,
    }
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))


def band_near_5g(c):
    """The band whose mid-rail frequency lies nearest 5.0 GHz, and that frequency.

    Only the fast half is run unless band 8 is the nearest from above, since band 7
    could then be nearer still.
    """
    bands, tstop = GROUPS[1]
    freq, _ = run_tuning(c, VCTRL[MID], bands, tstop, "near_b%02d" % bands[0])
    pick = int(np.argmin(np.abs(np.array(freq) - 5e9)))
    if pick > 0 or freq[0] < 5e9:
        return bands[pick], freq[pick]
    slow, stop = GROUPS[0]
    lower, _ = run_tuning(c, VCTRL[MID], slow, stop, "near_b%02d" % slow[0])
    every = dict(zip(slow, lower))
    every.update(zip(bands, freq))
    band = min(every, key=lambda b: abs(every[b] - 5e9))
    return band, every[band]


def injection_main(c):
    level = c.vdd / 2
    near, near_freq = band_near_5g(c)
    period = 1 / near_freq
    tstop = INJ_START + (LATER_EDGES + 3) * period

    # free run, with one early reference pulse to time the reference buffer
    free, fbi_rise, t0, ref_delay = free_run(c, "free", near, tstop)
    t = free[0]
    mux_fbi = first_after(crossings(t, free[2], level, "rise"), t0) - t0
    fb_delay = first_after(crossings(t, free[4], level, "rise"), t0) - t0
    clk_delay = first_after(crossings(t, free[5], level, "rise"), t0) - t0

    # reference edge e away from the ring edge, select a quarter period either side
    start, stop = t0 - period / 4, t0 + period / 4
    sel = "PWL(0 0 %g 0 %g {vdd} %g {vdd} %g 0)" % (
        start - EDGE / 2, start + EDGE / 2, stop - EDGE / 2, stop + EDGE / 2)
    betas, errors, shifts, mux_ref, enable, release = [], [], [], [], [], []
    for error in ERRORS:
        ref = "PULSE(0 {vdd} %g %g %g 10n 20n)" % (t0 + error - ref_delay - EDGE / 2, EDGE, EDGE)
        run = run_injection(c, "inject_%+03d" % round(error * 1e12), near, ref, sel, tstop)
        ref_edge = first_after(crossings(run[0], run[3], level, "rise"), start)
        x_edge = first_after(crossings(run[0], run[2], level, "rise"), start)
        mux_ref.append(x_edge - ref_edge)

        # select timing inside the mux: reference branch enabled, then released
        sel_rise = first_after(crossings(run[0], run[6], level, "rise"), start - period / 8)
        sel_fall = first_after(crossings(run[0], run[6], level, "fall"), sel_rise)
        enable.append(first_after(crossings(run[0], run[7], level, "rise"), sel_rise) - sel_rise)
        release.append(first_after(crossings(run[0], run[8], level, "rise"), sel_fall) - sel_fall)
        shift = ring_measure.edge_shift(fbi_rise, crossings(run[0], run[1], level, "rise"),
                                        t0 + period / 2, LATER_EDGES)
        betas.append(ring_measure.injection_beta(shift, ref_edge - t0))
        errors.append(ref_edge - t0)
        shifts.append(shift)

    # slope and intercept separate the injection strength from the mux offset
    fit_slope, fit_offset = np.polyfit(errors, shifts, 1)

    figures = {
        "band_5g": near,
        "injection_beta": min(betas),
        "injection_slope": fit_slope,
        "injection_offset_ps": fit_offset * 1e12,
        "mux_ref_ps": np.mean(mux_ref) * 1e12,
        "mux_fbi_ps": mux_fbi * 1e12,
        "mux_offset_ps": (np.mean(mux_ref) - mux_fbi) * 1e12,
        "sel_enable_ps": max(enable) * 1e12,
        "sel_release_ps": max(release) * 1e12,
        "fb_delay_ps": fb_delay * 1e12,
        "clk_delay_ps": clk_delay * 1e12,
    }
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else "tuning"
    if mode not in ("tuning", "inject"):
        sys.exit("usage: ring.py [inject]")
    c = spice.Corner.from_env()
    if mode == "inject":
        injection_main(c)
    else:
        tuning_main(c)


if __name__ == "__main__":
    main()
    print("bench_cpu_minutes = %.2f" % spice.children_cpu_minutes())
