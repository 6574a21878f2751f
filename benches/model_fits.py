"""Block runs that give the loop model its parameters at one corner."""

import sys
from concurrent.futures import ThreadPoolExecutor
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
# swallowed edge spoils every window after it.
EARLY_ERRORS = (-250, -190, -140, -100, -75, -55, -40, -28, -18, -10, -4, 2, 8, 16, 26, 36)
LATE_ERRORS = (44, 52, 60, 70, 85, 105, 135, 175, 250)
CORRECTION_MAX_STEP = "2p"

# release sweep, rst's fall after the reference edge at the mux, ps
RELEASE_DELAYS = (-100, 0, 40, 80, 120, 200, 500, 1500)
RELEASE_TAIL = 0.6e-9

# pump curve, ps at the mux ports
PUMP_VCTRL = (0.22, 0.35, 0.48)
PUMP_ERRORS = (-60, -30, -15, -8, -4, -2, 0, 2, 4, 8, 15, 30, 60)

# pump recovery
RECOVERY_VCTRL = 0.35
SETTLE_CYCLES = 24
STOP_TIME = 1e-6
RECOVERY_CYCLES = 30
# The step limit stays loose through the stop, where nothing switches, and the
# truncation error still cuts the steps at every edge of the pulse cycles.
RECOVERY_STEP = "100p"

# pump range, each pump runs one way into its own filter
RANGE_STOP = 30e-9


def tuning_surface(c, pool):
    """Free ring frequency of every band at each TUNING_VCTRL, from the ring bench's decks."""
    jobs = {}
    for vctrl in TUNING_VCTRL:
        for bands, stop in TUNING_GROUPS:
            name = "tune_%03d_b%02d" % (round(vctrl * 1000), bands[0])
            jobs[(vctrl, bands)] = pool.submit(ring.run_tuning, c, vctrl, list(bands), stop, name)
    table = np.zeros((16, len(TUNING_VCTRL)))
    for (vctrl, bands), job in jobs.items():
        freq, _ = job.result()
        table[list(bands), TUNING_VCTRL.index(vctrl)] = freq
    return fits.tuning_table(TUNING_VCTRL, table)


def operating_point(vctrl, table, ratio=RATIO):
    """Band and vctrl that put the free ring nearest N / TREF, from the tuning surface."""
    return fits.band_for(vctrl, table, ratio / TREF)


# correction curve

def correction_reference(first, spacings, missing_last, vdd):
    """Reference source with rises at first, then each spacing on, 50% high.

    With missing_last the last rise is left out, so its window closes by its bound.
    """
    rises = [first]
    for spacing in spacings:
        rises.append(rises[-1] + spacing)
    if missing_last:
        rises = rises[:-1]
    points = [(0.0, 1), (acquire.REF_FALL, 0)]
    for rise in rises:
        points += [(rise, 1), (rise + TREF / 2, 0)]
    return "pwl(%s)" % window.pwl(points, vdd)


def correction_deck(c, band, vhold, ref, release, stop, name):
    rst = acquire.level_pwl([(0.0, 1), (release, 0)], c.vdd)
    probes = "v(xring.fbi) v(ref) v(sel) v(xring.x)"
    return f"""correction {name} at {c.name}
{acquire.netlist(c, band, RATIO, 1, ref, rst, "0", vhold=vhold)}
.ic v(xring.x)={{vdd}} v(xring.a)=0 v(xring.b)={{vdd}} v(vbn)=0.3 v(vbp)={{vdd-0.33}}
+ v(xpd.ub)={{vdd}} v(xpd.db)={{vdd}}
.options method=trap
.control
save {probes}
tran 0.5p {stop:.6e} 0 {CORRECTION_MAX_STEP} uic
wrdata correction.txt {probes}
echo licspine_done
.endc
.end
"""


def correction_run(c, band, vhold, freq, delay, errors, name, missing_last=False):
    """One run of windows at the given open-loop errors (ps), pump asleep and vctrl held.

    The reference edge of each window is placed where the ring's own edge is due less
    the wanted error, taking the previous window as clean, so the errors land near
    their targets and are then measured as they came.
    """
    first = acquire.REF_FIRST_RISE
    own = RATIO / freq
    spacings = [TREF] + [own - e * 1e-12 for e in errors]
    if missing_last:
        spacings.append(TREF)
    release = first + delay + acquire.RELEASE_AFTER
    stop = first + sum(spacings) + (acquire.BOUND_TAIL if missing_last else 0.5e-9)
    ref = correction_reference(first, spacings, missing_last, c.vdd)
    workdir = c.workdir / name
    result = spice.run(correction_deck(c, band, vhold, ref, release, stop, name), name, workdir)
    t, fbi, ref_at_mux, sel, x = spice.read_wrdata(workdir / "correction.txt", 4)
    level = c.vdd / 2
    windows = fits.correction_windows(crossings(t, fbi, level, "rise"), crossings(t, ref_at_mux, level, "rise"),
                                      crossings(t, sel, level, "rise"), crossings(t, sel, level, "fall"),
                                      crossings(t, x, level, "rise"), release, float(t[-1]), RATIO)
    return windows, result.cpu


def correction_curve(c, pool, band, vhold, freq, delay):
    early = pool.submit(correction_run, c, band, vhold, freq, delay, EARLY_ERRORS, "correction_early",
                        missing_last=True)
    late = pool.submit(correction_run, c, band, vhold, freq, delay, LATE_ERRORS, "correction_late")
    early_windows, _ = early.result()
    late_windows, _ = late.result()
    bound = fits.window_bound(early_windows)
    return fits.correction_table(early_windows + late_windows), bound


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


def release_sweep(c, pool, band, vctrl, delay):
    jobs = [pool.submit(release_run, c, band, vctrl, delay, after * 1e-12) for after in RELEASE_DELAYS]
    points = [job.result()[0] for job in jobs]
    return fits.release_table(points)


# pump curve

def pump_curve_run(c, vhold, bias, cal, trim, workdir):
    cycles = [{"e": 0, "code": trim}] + [{"e": e, "code": trim} for e in PUMP_ERRORS]
    deck = pdcp.make_deck(c, cycles, bias, cal, vhold=vhold, probes=pdcp.PROBES)
    wave = pdcp.run(deck, "pump_%03d" % round(vhold * 1000), workdir, 5)
    offsets, charge, _, _ = pdcp.cycle_results(deck, wave, c.vdd / 2)
    return offsets[1:], charge[1:]


def detector(c, pool):
    """Nominal trim, early threshold, trim LSB, wide edges and the charge table at that trim."""
    work = c.workdir / "detector"
    biases = pdcp.settle_bias(c, work / "settle")
    bias = biases[0.35]
    cal = pdcp.calibrate(c, bias, work / "skew")
    trim_job = pool.submit(pdcp.trim_run, c, bias, cal, work / "trim")
    window_job = pool.submit(pdcp.window_run, c, bias, cal, work / "window")
    delay, weights = trim_job.result()
    nominal = pdcp.code0_scan(c, bias, cal, work / "scan")
    found = pdcp.seed_run(c, 1, bias, cal, delay[0], weights, nominal, work / "pick", mismatch=False)
    pick = min(range(2), key=lambda k: abs(found["zeros"][k] - found["threshold"]))
    trim = found["codes"][pick]
    edges = window_job.result()

    # settle_bias holds the pump bias at 0.20, 0.35 and 0.50 V, the nearest serves
    jobs = {v: pool.submit(pump_curve_run, c, v, biases[min(biases, key=lambda b: abs(b - v))], cal, trim,
                           work / ("pump_%03d" % round(v * 1000)))
            for v in PUMP_VCTRL}
    curves = [job.result() for _, job in sorted(jobs.items())]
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
    points = [(0.0, 0)]
    k = 0
    while True:
        rise = first + k * TREF
        if rise > last and rise < back:
            k += 1
            continue
        if rise > end:
            break
        points += [(rise, 1), (rise + TREF / 2, 0)]
        k += 1
    ref = window.pwl(points, vdd)
    ics = " ".join("v(xcp.%s)=%.5g" % (node, value) for node, value in bias.items())
    return f"""pump recovery at {c.name}
{c.preamble().rstrip()}
.options method=trap reltol=1e-4 trtol=1
vdd vdd 0 {{vdd}}
vrefsrc refsrc 0 pwl({ref})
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
    start = pdcp.FIRST
    low = fits.pump_range(t, down, start)
    high = fits.pump_range(t, up, start)
    return [low, high], float(held[-1]), result.cpu
