"""Block runs that give the loop model its parameters at one corner."""

import sys
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from licspine import fits, spice  # noqa: E402
from licspine.measure import MeasureError, crossings  # noqa: E402
import acquire  # noqa: E402
import pdcp  # noqa: E402
import ring  # noqa: E402
import window  # noqa: E402

TREF = 3.2e-9
RATIO = 16
TARGET = RATIO / TREF
WORKERS = 2

# tuning surface
TUNING_VCTRL = (0.15, 0.25, 0.35, 0.45, 0.55)
TUNING_GROUPS = ((tuple(range(0, 8)), 2.2e-9), (tuple(range(8, 16)), 1.3e-9))

# correction curve, in ps, one window each
# The clean and early side runs in one deck and closes with a missing reference edge
# for the window bound. The late side runs in its own deck in rising order, because a
# swallowed edge spoils every window after it. The residual is flat on the early side
# and follows the error one for one past the knee, so the points sit at the ends, on
# either side of zero and through the knee. A window lands where its target, the
# corner's offset of the ring from the tuning table (3 to 16 ps) and the residual of
# the window before put it. The early windows from -28 ps on therefore keep the full
# sweep's order, so that the points either side of zero, which set the injection's
# gain, land where they did at every corner, and the -28 ps window takes up the larger
# residual after -250 ps. The first four late windows also keep their order, because
# the late ring is swallowed among them at ff. The last late window has no residual of
# its own and only times the one before it. We stop at the 320 ps target, so the table
# ends near 200 ps. The window after it (about 530 ps) moved no row at any corner, but
# dropping the 320 ps window too moved cold lock at ff by 3%.
EARLY_ERRORS = (-250, -28, -18, -10, -4, 2, 16, 26, 36)
LATE_ERRORS = (44, 52, 60, 70, 320)
CORRECTION_MAX_STEP = "2p"
# A run that still stops in "timestep too small" near a reference edge drops that
# window from its targets and is repeated, at most twice.
CORRECTION_RETRIES = 2

# release sweep, rst's fall after the reference edge at the mux, ps
# The logic releases 40 ps after the edge, and past about 150 ps the first error
# follows the release one for one. The early and late correction runs release at 80
# and 40 ps and give those points, so only the late release has a run of its own. The
# late run releases at 40 ps, where the first error is the same as at 0 and 30 ps, so
# that its windows land where the full sweep's did.
EARLY_RELEASE = 80
LATE_RELEASE = 40
RELEASE_DELAYS = (1500,)
RELEASE_TAIL = 0.6e-9

# trim run, the codes behind the bit weights and the LSB
# The pdcp bench's trailing -1 and repeated 0 only check the sign step, which the
# model does not use.
TRIM_CODES = (0, 1, 2, 4, 8, 16, -32, 31)

# pump curve, ps at the mux ports
PUMP_VCTRL = (0.22, 0.35, 0.48)
# Every cycle's charge depends on the error of the cycle before by up to 0.03 fC, and
# a curve cut to 8 of these points moved the zero-charge error by 0.26 ps at tt, enough
# to stop the model's lock at N = 15. The curve keeps all 13 in this order.
PUMP_ERRORS = (-60, -30, -15, -8, -4, -2, 0, 2, 4, 8, 15, 30, 60)

# pump recovery
RECOVERY_VCTRL = 0.35
SETTLE_CYCLES = 24
STOP_TIME = 1e-6
RECOVERY_CYCLES = 30
# With a step limit of 100 or 20 ps the run stopped in "timestep too small" on refin
# within the first cycles at ss (at ff too with 100 ps), with PWL and tanh edges alike,
# with or without trtol=1 and with 30 fF on refin. 5 ps held over 40 ns at ss.
RECOVERY_STEP = "5p"

# pump range, each pump runs one way into its own filter
# The preset divider settles with a time constant of about 8 ns at tt.
RANGE_STOP = 80e-9

def signed(seconds):
    """A time in ps as a figure name's part, -46.9 ps as m46p9."""
    return ("%+.1f" % (seconds * 1e12)).replace("-", "m").replace("+", "p").replace(".", "p")


# model rows
RATIOS = range(12, 17)
PHASES = (0.0, 0.25, 0.5, 0.75)


def tuning_surface(c):
    """Free ring frequency of every band at each TUNING_VCTRL, from the ring bench's decks."""
    table = np.zeros((16, len(TUNING_VCTRL)))
    for k, vctrl in enumerate(TUNING_VCTRL):
        for bands, stop in TUNING_GROUPS:
            name = "tune_%03d_b%02d" % (round(vctrl * 1000), bands[0])
            freq, _ = ring.run_tuning(c, vctrl, list(bands), stop, name)
            table[list(bands), k] = freq
    return fits.tuning_table(TUNING_VCTRL, table)


# correction curve

def correction_reference(first, spacings, missing_last, vdd):
    """Reference source with rises at first, then each spacing on, 50% high.

    The edges are tanh steps of a behavioural source, not PWL corners. Past about
    15 ns the corners of a PWL source stopped these runs in "timestep too small" with
    a step of one unit in the last place of the time, with trap and gear alike.
    With missing_last the last rise is left out, so its window closes by its bound.
    """
    rises = [first]
    for spacing in spacings:
        rises.append(rises[-1] + spacing)
    if missing_last:
        rises = rises[:-1]
    terms = ["1", "-%s" % tanh_step(acquire.REF_FALL)]
    for rise in rises:
        terms += ["+%s" % tanh_step(rise), "-%s" % tanh_step(rise + TREF / 2)]
    return "bref refsrc 0 v = %g*(%s)" % (vdd, "".join(terms))


def tanh_step(when):
    """0 to 1 about `when`, 10 to 90% in about 15 ps."""
    return "0.5*(1+tanh((time-%.6e)/6.8e-12))" % when


def correction_deck(c, band, vhold, ref, release, stop, name):
    """Ring, divider and reference buffer as in the window bench, with vctrl held.

    The detector, pump and filter are left out for their input loads, which the
    window bench's netlist carries. With the pump asleep and vctrl held they only load
    ref, fb and sel, and at tt the residuals came within 0.3 ps of the acquisition
    netlist's from -250 to 40 ps and the bound within 0.3 ps, at half the CPU.
    """
    rst = acquire.level_pwl([(0.0, 1), (release, 0)], c.vdd)
    probes = "v(xring.fbi) v(ref) v(sel) v(xring.x) v(rst)"
    netlist = window.netlist(c, band, vhold, RATIO, 1, "0", rst)
    if "vref refsrc 0 0\n" not in netlist:
        raise spice.SimError("the window netlist has no reference source to replace")
    netlist = netlist.replace("vref refsrc 0 0\n", ref + "\n")
    return f"""correction {name} at {c.name}
{netlist}
.control
save {probes}
tran 0.5p {stop:.6e} 0 {CORRECTION_MAX_STEP} uic
wrdata correction.txt {probes}
echo licspine_done
.endc
.end
"""


def correction_run(c, band, vhold, freq, delay, errors, name, bias, missing_last=False,
                   after=acquire.RELEASE_AFTER):
    """One run of windows at the given open-loop errors (ps), vctrl held.

    The reference edge of each window is placed where the ring's own edge is due less
    the wanted error, taking the previous window as clean, so the errors land near
    their targets and are then measured as they came. rst falls `after` seconds past
    the first reference edge at the mux, which comes as late as in the release runs.
    Returns the windows, the targets dropped and the CPU seconds. bias is not read, as
    the deck holds no pump.
    """
    errors = list(errors)
    dropped = []
    cpu = 0.0
    for attempt in range(CORRECTION_RETRIES + 1):
        first = window.REF_FALL + TREF / 2
        own = RATIO / freq
        spacings = [TREF] + [own - e * 1e-12 for e in errors]
        if missing_last:
            spacings.append(TREF)
        release = first + delay + after
        # A late ring's last window opens several hundred ps after its reference edge,
        # and the window before it needs that opening for its residual.
        stop = first + sum(spacings) + acquire.BOUND_TAIL
        ref = correction_reference(first, spacings, missing_last, c.vdd)
        workdir = c.workdir / name
        try:
            result = spice.run(correction_deck(c, band, vhold, ref, release, stop, name), name, workdir)
            cpu += result.cpu
            break
        except spice.SimError as err:
            cpu += getattr(err, "cpu", 0.0)
            failed = fits.stuck_time((workdir / (name + ".log")).read_text(errors="replace"))
            rises = first + np.cumsum(spacings)[1:len(errors) + 1]
            if failed is None or attempt == CORRECTION_RETRIES:
                raise
            k = int(np.argmin(np.abs(rises - failed)))
            if abs(rises[k] - failed) > 0.2e-9:
                raise
            print("%s: stopped at %.4g s, at the reference edge of the %+d ps window, which is dropped"
                  % (name, failed, errors[k]))
            dropped.append(errors.pop(k))
    t, fbi, ref_at_mux, sel, x, _ = spice.read_wrdata(workdir / "correction.txt", 5)
    level = c.vdd / 2
    windows = fits.correction_windows(crossings(t, fbi, level, "rise"), crossings(t, ref_at_mux, level, "rise"),
                                      crossings(t, sel, level, "rise"), crossings(t, sel, level, "fall"),
                                      crossings(t, x, level, "rise"), release, float(t[-1]), RATIO)
    return windows, dropped, cpu


def correction_release(c, name):
    """Release point of a finished correction run, from its first window."""
    t, fbi, ref, sel, _, rst = spice.read_wrdata(c.workdir / name / "correction.txt", 5)
    level = c.vdd / 2
    return fits.release_point(crossings(t, fbi, level, "rise"), crossings(t, ref, level, "rise"),
                              crossings(t, sel, level, "rise"), crossings(t, rst, level, "fall"), RATIO)


def correction_curve(c, band, vhold, freq, delay, bias):
    """Correction table, window bound and the release points of both runs."""
    early, dropped, _ = correction_run(c, band, vhold, freq, delay, EARLY_ERRORS, "correction_early", bias,
                                       missing_last=True, after=EARLY_RELEASE * 1e-12)
    late, more, _ = correction_run(c, band, vhold, freq, delay, LATE_ERRORS, "correction_late", bias,
                                   after=LATE_RELEASE * 1e-12)
    print("correction_dropped_windows = %d" % (len(dropped) + len(more)))
    for name, windows in (("early", early), ("late", late)):
        for row in windows:
            print("correction_%s: error %s ps, residual %s ps, count %s, lost %d" % (
                name, ps(row["error"]), ps(row["residual"]), row["count"], row["lost"]))
    releases = [correction_release(c, name) for name in ("correction_early", "correction_late")]
    return fits.correction_table(early + late), fits.window_bound(early), releases


def ps(value):
    return "-" if value is None else "%.2f" % (value * 1e12)


# release sweep

def release_run(c, band, vctrl, delay, after, ratio=RATIO):
    """First error after a release `after` seconds past the reference edge at the mux."""
    name = "release_n%d_%s" % (ratio, ("%+05d" % round(after * 1e12)).replace("-", "m").replace("+", "p"))
    ref_edge = window.REF_FALL + TREF / 2
    release = ref_edge + delay + after
    stop = max(release, ref_edge) + TREF + RELEASE_TAIL
    workdir = c.workdir / name
    result = spice.run(window.deck(c, band, vctrl, ratio, release, stop), name, workdir)
    t, fbi, ref, sel, x, rst = spice.read_wrdata(workdir / "window.txt", len(window.PROBES))[:6]
    level = c.vdd / 2
    point = fits.release_point(crossings(t, fbi, level, "rise"), crossings(t, ref, level, "rise"),
                               crossings(t, sel, level, "rise"), crossings(t, rst, level, "fall"), ratio)
    return point, result.cpu


def release_sweep(c, band, vctrl, delay):
    return [release_run(c, band, vctrl, delay, after * 1e-12)[0] for after in RELEASE_DELAYS]


def release_fit(points):
    for delay_at_mux, first, open_loop in sorted(points):
        print("release %s ps after the reference edge: first error %s ps, open loop %s ps"
              % (ps(delay_at_mux), ps(first), ps(open_loop)))
    return fits.release_table(points)


# pump curve

def pump_curve_run(c, vhold, bias, cal, trim, workdir):
    cycles = [{"e": 0, "code": trim}] + [{"e": e, "code": trim} for e in PUMP_ERRORS]
    deck = pdcp.make_deck(c, cycles, bias, cal, vhold=vhold, probes=pdcp.PROBES)
    wave = pdcp.run(deck, "pump_%03d" % round(vhold * 1000), workdir, 5)
    offsets, charge, _, _ = pdcp.cycle_results(deck, wave, c.vdd / 2)
    return offsets[1:], charge[1:]


def detector(c, biases):
    """Nominal trim, early threshold, trim LSB, wide edges and the charge table at that trim."""
    work = c.workdir / "detector"
    bias = biases[0.35]
    # the model's fits were made on the detector bench's ideal sel and keep it
    cal = pdcp.calibrate(c, bias, work / "skew", select="ideal")
    delay, weights = pdcp.trim_run(c, bias, cal, work / "trim", TRIM_CODES)
    nominal = pdcp.code0_scan(c, bias, cal, work / "scan")
    found = pdcp.seed_run(c, 1, bias, cal, delay[0], weights, nominal, work / "pick", mismatch=False)
    pick = min(range(2), key=lambda k: abs(found["zeros"][k] - found["threshold"]))
    trim = found["codes"][pick]
    edges = pdcp.window_run(c, bias, cal, work / "window")

    # settle_bias holds the pump bias at 0.20, 0.35 and 0.50 V, the nearest serves
    curves = [pump_curve_run(c, v, biases[min(biases, key=lambda b: abs(b - v))], cal, trim,
                             work / ("pump_%03d" % round(v * 1000)))
              for v in PUMP_VCTRL]
    errors, charge = fits.charge_table(np.array(PUMP_ERRORS) * 1e-12, curves)
    return {
        "pump_trim": int(trim),
        "pump_vctrl": list(PUMP_VCTRL),
        "pump_error": errors,
        "pump_charge": charge,
        "early_threshold": found["threshold"] * 1e-12,
        "wide_early": edges["early"] * 1e-12,
        "wide_late": edges["late"] * 1e-12,
        "trim_lsb": fits.trim_lsb(delay),
    }, bias


# pump recovery and range

def recovery_deck(c, bias, vhold):
    vdd = c.vdd
    first = pdcp.FIRST
    last = first + (SETTLE_CYCLES - 1) * TREF
    back = last + STOP_TIME
    end = back + (RECOVERY_CYCLES + 1) * TREF
    rises = []
    k = 0
    while True:
        rise = first + k * TREF
        if rise > last and rise < back:
            k += 1
            continue
        if rise > end:
            break
        rises.append(rise)
        k += 1
    # tanh edges, as in the correction runs
    terms = ["+%s-%s" % (tanh_step(rise), tanh_step(rise + TREF / 2)) for rise in rises]
    ref = "%g*(0%s)" % (vdd, "".join(terms))
    ics = " ".join("v(xcp.%s)=%.5g" % (node, value) for node, value in bias.items())
    return f"""pump recovery at {c.name}
{c.preamble().rstrip()}
.options method=trap reltol=1e-4 trtol=1
vdd vdd 0 {{vdd}}
bref refsrc 0 v = {ref}
rrefsrc refsrc refin 50
crefin refin 0 10f
xrefbuf refin ref vdd vdd 0 refbuf
xcp vdd 0 0 vdd vdd ref vctrl vdd 0 cpump
vhold vctrl 0 {vhold}
.ic {ics}
.control
tran 1p {end:.6e} 0 {RECOVERY_STEP} uic
let iup = i(vhold)
wrdata recovery.txt iup
echo licspine_done
.endc
.end
""", (first, last, back, end)


def recovery(c, bias):
    deck, (first, last, back, end) = recovery_deck(c, bias, RECOVERY_VCTRL)
    workdir = c.workdir / "recovery"
    result = spice.run(deck, "recovery", workdir)
    t, current = spice.read_wrdata(workdir / "recovery.txt", 1)
    settled = fits.cycle_means(t, current, first + (SETTLE_CYCLES // 2) * TREF, SETTLE_CYCLES // 2 - 1, TREF)
    after = fits.cycle_means(t, current, back, RECOVERY_CYCLES, TREF)
    return fits.recovery_shares(after, float(np.mean(settled))), result.cpu


def range_deck(c, bias, wire, vstart=0.35):
    """One pump charging and one discharging a filter each, and a third filter held in preset."""
    vdd = c.vdd
    first = pdcp.FIRST
    ics = []
    for name in ("xup", "xdn"):
        ics += ["v(%s.%s)=%.5g" % (name, node, value) for node, value in bias.items()]
    return f"""pump range and preset at {c.name}
{c.preamble().rstrip()}
.options method=trap reltol=1e-4 trtol=1
vdd vdd 0 {{vdd}}
vrefsrc refsrc 0 pulse(0 {{vdd}} {first - 10e-12:.6e} 20p 20p {TREF / 2 - 20e-12:.6e} {TREF:.6e})
rrefsrc refsrc refin 50
crefin refin 0 10f
xrefbuf refin ref vdd vdd 0 refbuf
xup vdd 0 0 vdd vdd ref vup vdd 0 cpump
xfup vup 0 vdd 0 filter
cwup vup 0 {wire:.5e}
xdn 0 vdd vdd 0 vdd ref vdn vdd 0 cpump
xfdn vdn 0 vdd 0 filter
cwdn vdn 0 {wire:.5e}
vpre preset 0 {{vdd}}
xfpre vpre preset vdd 0 filter
cwpre vpre 0 {wire:.5e}
.ic {" ".join(ics)} v(vup)={vstart} v(vdn)={vstart} v(vpre)=0.2
+ v(xfup.vm)={vstart} v(xfdn.vm)={vstart} v(xfup.presetb)={{vdd}} v(xfdn.presetb)={{vdd}}
.control
tran 1p {RANGE_STOP:.6e} 0 20p uic
wrdata range.txt v(vup) v(vdn) v(vpre)
echo licspine_done
.endc
.end
"""


def pump_range(c, bias, wire):
    workdir = c.workdir / "range"
    result = spice.run(range_deck(c, bias, wire), "range", workdir)
    t, up, down, held = spice.read_wrdata(workdir / "range.txt", 3)
    # both pumps drive from the first step on, ahead of the first reference edge
    low = fits.pump_range(t, down, 0.1e-9)
    high = fits.pump_range(t, up, 0.1e-9)
    return [low, high], float(held[-1]), result.cpu


# the whole fit

def fit_params(c, delay, source):
    """Every block run, in two lanes of one ngspice process each, and the Params they make.

    delay is the reference buffer's delay into the loop's load.
    """
    biases = pdcp.settle_bias(c, c.workdir / "pump_bias")
    point = Future()

    def ring_lane():
        vctrl, table = tuning_surface(c)
        band, vhold = fits.band_for(vctrl, table, TARGET)
        point.set_result((band, vhold))
        freq = float(np.interp(vhold, vctrl, table[band]))
        correction, bound, releases = correction_curve(c, band, vhold, freq, delay, biases)
        return vctrl, table, band, vhold, correction, bound, releases

    # The pump lane takes the release runs once the ring lane has picked the
    # operating point.
    def pump_lane():
        found, bias = detector(c, biases)
        shares, _ = recovery(c, bias)
        wire = fits.element_value((ROOT / "circuits" / "licspine.sp").read_text(), "licspine", "Cw_vctrl",
                                  {"cap_scale": c.cap_scale, "wire_scale": c.wire_scale})
        vrange, vpreset, _ = pump_range(c, bias, wire)
        band, vhold = point.result()
        return found, shares, vrange, vpreset, release_sweep(c, band, vhold, delay)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        ring_job = pool.submit(ring_lane)
        pump_job = pool.submit(pump_lane)
        try:
            vctrl, table, band, vhold, correction, bound, releases = ring_job.result()
            found, shares, vrange, vpreset, late_releases = pump_job.result()
        except BaseException:
            if not point.done():
                point.set_exception(RuntimeError("the ring lane failed"))
            pool.shutdown(wait=True, cancel_futures=True)
            raise

    params = {
        "corner": c.name,
        "source": source,
        "vdd": c.vdd,
        "tref": TREF,
        "tuning_vctrl": vctrl.tolist(),
        "tuning_freq": table.tolist(),
        "cap": fits.filter_capacitance(c.netlist.read_text(), (ROOT / "circuits" / "licspine.sp").read_text(),
                                       c.cap_scale, c.wire_scale),
        "vpreset": vpreset,
        "vrange": vrange,
        "pump_recovery": shares,
        "bound_delay": bound,
    }
    params.update(found)
    params.update(correction)
    params.update(release_fit(releases + late_releases))
    fits.check_params(params)
    return params, band, vhold


def print_params(params):
    for key in ("vdd", "cap", "vpreset", "pump_trim", "early_threshold", "wide_early", "wide_late", "trim_lsb",
                "bound_delay"):
        print("fit_%s = %.6g" % (key, params[key]))
    print("fit_vrange_low = %.6g" % params["vrange"][0])
    print("fit_vrange_high = %.6g" % params["vrange"][1])
    for b, row in enumerate(params["tuning_freq"]):
        for v, f in zip(params["tuning_vctrl"], row):
            print("fit_freq_b%02d_v%03d_ghz = %.5f" % (b, round(v * 1000), f * 1e-9))
    for n, v in enumerate(params["pump_vctrl"]):
        for e, q in zip(params["pump_error"], params["pump_charge"][n]):
            print("fit_charge_v%03d_e%s_fc = %.5f" % (round(v * 1000), signed(e), q * 1e15))
    for e, r, lost in zip(params["correction_error"], params["correction_residual"], params["correction_lost"]):
        tag = signed(e)
        print("fit_correction_%s_residual_ps = %.3f" % (tag, r * 1e12))
        print("fit_correction_%s_lost = %d" % (tag, lost))
    for d, e in zip(params["release_delay"], params["release_error"]):
        tag = signed(d)
        print("fit_release_%s_error_ps = %.3f" % (tag, e * 1e12))
    for k, share in enumerate(params["pump_recovery"]):
        print("fit_recovery_cycle_%02d = %.4f" % (k, share))


# model rows

def bandwidth_row(model, params):
    """Worst bandwidth over the ratios, the bands that can hold lock there and the vctrl grid in range."""
    low, high = params.vrange
    grid = [v for v in params.tuning_vctrl if low <= v <= high]
    if not grid:
        raise MeasureError("no tuning vctrl inside the pump's range")
    values = {}
    for ratio in RATIOS:
        target = ratio / params.tref
        for band in range(16):
            if not params.frequency(band, grid[0]) <= target <= params.frequency(band, grid[-1]):
                continue
            for v in grid:
                values[(ratio, band, v)] = model.bandwidth(params, ratio, band, v)
    if not values:
        raise MeasureError("no band holds lock at any ratio")
    return fits.worst(values)


def lock_rows(cosim, params_path, workdir):
    """Worst cold lock (s) and relock (cycles) over the ratios and start phases, with the RTL deciding."""
    cold, relock = {}, {}
    for ratio in RATIOS:
        for phase in PHASES:
            cold[(ratio, phase)], relock[(ratio, phase)] = cosim.lock_times(params_path, ratio, phase, workdir)
    return fits.worst(cold), fits.worst(relock)
