"""licspine closed loop on transistors at one corner (benches `loop` and `model`)."""

import csv
import math
import sys
import threading
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from licspine import fits, loop, measure, spice  # noqa: E402
from licspine.acquire_measure import count_errors  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import model_fits  # noqa: E402
import pdcp  # noqa: E402
import ring  # noqa: E402

RATIO = 16
TARGET = RATIO / loop.TREF
PRESET_BANDS = (5, 14)
PRESET_VCTRL = (0.31, 0.35, 0.39)
RELEASE_AFTER = 30e-12
MAX_STEP = "2p"
# Both first comparisons are aimed 56 ps off (1.75% of a reference period), early for
# the fast run and late for the slow one, and each measured first comparison must show
# at least 45 ps. The free ring still gathers at least twice the 15 ps hold bound a
# cycle, so an open loop fails.
FAST_AIM = -0.0175 * loop.TREF
SLOW_AIM = 0.0175 * loop.TREF
LEAST_START_ERROR = 45e-12
LEAST_GATHERED = 2 * loop.WIDE
# The probes run ahead of the trim search and the settling deck's fit, so that a pump
# that does not charge ends the bench early. They are aimed on the ring bench's fit
# with this much release lateness taken off (4 to 10 ps at ss and ff). That fit puts
# the first cycle about 11 ps off, so a probe lands that far from its final start, and
# its lateness is read against the settling deck's fit later.
LATENESS_GUESS = 10e-12
# The trim sets only the detector's reference arm, which is not in the path of the first
# comparison, and a 56 ps error charges the same way at any code, so the probes run at
# code 0.
PROBE_TRIM = 0
# The release probes stop this long after the reference edge of the first window.
PROBE_TAIL = 0.8e-9
# The settling runs get 24 cycles before their spur window. At ss the slow start, 56 ps
# late and so past the 52 ps lead, keeps its own cycles until the pump has pulled it
# in, and is inside the wide window only 15 cycles after its first comparison.
SETTLE_CYCLES = 24
# The transistor run starts at the lock value, settles 6 cycles, holds 8 for the spur
# and takes the phase step for 8 more.
CYCLES_SETTLE = 6
CYCLES_SPUR = 8
CYCLES_STEP = 8
AIMS = {"fast": FAST_AIM, "slow": SLOW_AIM}
# A 20 ps error moves vctrl by about 1.6 mV through the pump, and the acquisition
# bench reads a charge below 0.25 mV as none.
CHARGE_FLOOR = 0.25e-3
PROBES = ["v(xdut.xring.fbi)", "v(xdut.ref)", "v(xdut.sel)", "v(xdut.vctrl)", "v(clkout)",
          "i(vsupply)", "i(vspine)", "v(xdut.xring.x)"]
# Free ring inside the loop's own deck: injection, reset and pump held off, and the
# period timed over the last nanoseconds of a short run.
FREE_PROBES = ["v(xdut.xring.fbi)", "v(xdut.vctrl)"]
FREE_STOP = 2.8e-9
FREE_FROM = 1.2e-9

# settling deck's spine
# The settling runs keep every block of the loop on transistors and cut the spine to
# its first driver into the line's whole capacitance. Half of a whole run's time goes
# into the ladder, and nothing on the line reaches the loop but the driver's input.
STUB = """.subckt spine in out vdd vss
Xdrive1 in drive1 vdd vss spine_driver
Cline drive1 vss {{{line_c:.6e}*cap_scale}}
Nrxp out drive1 vdd vdd pmos_slvt l=20n nfin=10
Nrxn out drive1 vss vss nmos_slvt l=20n nfin=8
.ends spine
"""


def bits(value, count):
    return [(value >> i) & 1 for i in range(count)]


def controls(c, band, trim, ratio):
    """Static codes through a source resistance, as register outputs would drive them."""
    lines = []
    names = (["band%d" % i for i in range(4)] + ["trim%d" % i for i in range(6)]
             + ["nsel%d" % i for i in range(3)])
    values = bits(band, 4) + bits(trim & 0x3F, 6) + bits(ratio - 12, 3)
    for name, value in zip(names, values):
        lines.append("v%s %s_src 0 %s" % (name, name, "{vdd}" if value else "0"))
        lines.append("r%s %s_src %s 1k" % (name, name, name))
    return "\n".join(lines)


def step_source(name, node, points, vdd):
    """A logic signal with 15 ps edges through 100 ohm."""
    text = " ".join("%.6e %.6e" % (t, v * vdd) for t, v in points)
    return "v%s %s_src 0 pwl(%s)\nr%s %s_src %s 100" % (name, node, text, name, node, node)


def deck(c, plan, band, trim, vstart, stop, extra_ic="", free=False, line_c=None):
    release = plan.release
    edge = 15e-12
    rst = [(0, 1), (release, 1), (release + edge, 0)]
    injen = [(0, 1)]
    # The detector and pump wake half a reference period after the release, so the
    # first reference edge they see is the one that meets the first select window.
    wake = release + loop.TREF / 2
    track = [(0, 0), (wake, 0), (wake + edge, 1)]
    probes = " ".join(PROBES)
    if free:
        rst, injen, track = [(0, 0)], [(0, 0)], [(0, 0)]
        probes = " ".join(FREE_PROBES)
    if line_c is None:
        cells = c.preamble(extra=["spine", "licspine"])
    else:
        cells = c.preamble(extra=["licspine"]) + STUB.format(line_c=line_c)
    return f"""licspine loop at {c.name}
{cells}
vsupply vdd 0 pwl(0 0 20p {{vdd}})
vspine vdds 0 pwl(0 0 20p {{vdd}})
vref refsrc 0 pwl({loop.reference_pwl(plan, c.vdd)})
rref refsrc refin 50
cpad refin 0 20f
{controls(c, band, trim, plan.ratio)}
{step_source("rst", "rst", rst, c.vdd)}
{step_source("injen", "injen", injen, c.vdd)}
{step_source("track", "track", track, c.vdd)}
* en and preset through the 1k source resistance that the other register outputs have;
* an ideal source on a net of gate currents stopped ngspice in "timestep too small"
* (preset, and en in the fast settling run at ss at 22.59 ns)
ven en_src 0 pwl(0 0 20p {{vdd}})
ren en_src en 1k
vpreset preset_src 0 0
rpreset preset_src preset 1k
xdut refin clkout div early wide bound band0 band1 band2 band3 trim0 trim1 trim2 trim3 trim4 trim5
+ nsel0 nsel1 nsel2 en track injen rst preset vdd vdds 0 licspine
cload clkout 0 2f
.ic v(xdut.vctrl)={vstart} {extra_ic}
.options method=trap
.control
save {probes}
tran 0.5p {stop:.6e} 0 {MAX_STEP} uic
wrdata loop.txt {probes}
echo licspine_done
.endc
.end
"""


def simulate(c, plan, band, trim, vstart, stop, name, extra_ic="", free=False, line_c=None,
             started=None):
    workdir = c.workdir / name
    result = spice.run(deck(c, plan, band, trim, vstart, stop, extra_ic, free, line_c), name,
                       workdir, started)
    columns = len(FREE_PROBES if free else PROBES)
    return spice.read_wrdata(workdir / "loop.txt", columns), result.cpu


def free_ring(c, band, trim, bias, points, line_c=None, tag="free", started=None, report=print):
    """Free ring frequency of the preset band at each vctrl of points, from the loop's
    own deck, and the CPU seconds of the longest run.

    The ring bench's rings lack the loop's loads and the supply's kick on vctrl, and
    its fit put the first cycle about 11 ps off, so the start points and the lock
    value come from these runs instead.
    """
    plan = loop.Schedule(ratio=RATIO, settle_cycles=0, spur_cycles=0, step_cycles=0)
    jobs = {}
    with ThreadPoolExecutor(max_workers=len(points)) as pool:
        for vctrl in points:
            name = "%s_%03d" % (tag, round(vctrl * 1000))
            jobs[vctrl] = pool.submit(simulate, c, plan, band, trim, vctrl, FREE_STOP, name,
                                      start_state(c, bias, vctrl), True, line_c, started)
        waves = {vctrl: job.result() for vctrl, job in jobs.items()}
    freqs = []
    for vctrl in points:
        (t, fbi, vnode), _ = waves[vctrl]
        freqs.append(loop.free_frequency(t, fbi, c.vdd / 2, FREE_FROM))
        held = float(np.interp(FREE_FROM, t, vnode))
        report("%s_%03d_vctrl = %.4f" % (tag, round(vctrl * 1000), held))
        report("%s_%03d_freq_ghz = %.4f" % (tag, round(vctrl * 1000), freqs[-1] * 1e-9))
    return np.array(freqs), max(cpu for _, cpu in waves.values())


def free_ring_fit(c, band, trim, bias, line_c=None, tag="free"):
    """Quadratic tuning fit of the preset band over PRESET_VCTRL, from free_ring."""
    freqs, cpu = free_ring(c, band, trim, bias, PRESET_VCTRL, line_c, tag)
    if not np.all(np.diff(freqs) > 0):
        raise spice.SimError("free ring in the %s deck does not tune upward: %s" % (tag, freqs))
    return np.polyfit(np.array(PRESET_VCTRL), freqs, 2), cpu


def preset(c):
    """Band nearest the target at mid-rail and the tuning fit of that band, from ring runs.

    Only the mid-rail run holds every preset band, and the runs either side hold the
    chosen one.
    """
    bands = list(range(PRESET_BANDS[0], PRESET_BANDS[1] + 1))
    mid = PRESET_VCTRL[1]
    # One deck a band: ten rings in one deck took twenty times the CPU of one, as every
    # ring's edges set the time step of all.
    freq = [ring.run_tuning(c, mid, [b], 1.6e-9, "preset_%03d_b%02d" % (round(mid * 1000), b))[0][0]
            for b in bands]
    band = bands[int(np.argmin(np.abs(np.array(freq) - TARGET)))]
    freqs = []
    for vctrl in PRESET_VCTRL:
        if vctrl == mid:
            freqs.append(freq[bands.index(band)])
        else:
            freqs += ring.run_tuning(c, vctrl, [band], 1.6e-9, "preset_%03d" % round(vctrl * 1000))[0]
    freqs = np.array(freqs)
    if not np.all(np.diff(freqs) > 0):
        raise spice.SimError("band %d does not tune upward: %s" % (band, freqs))
    fit = np.polyfit(np.array(PRESET_VCTRL), freqs, 2)
    vlock = loop.vctrl_for(fit, TARGET, mid)
    slope = np.polyval(np.polyder(fit), vlock) / TARGET
    return band, fit, vlock, slope, freqs


def refbuf_delay(c):
    """Reference buffer delay into the loop's load, from the source edge to the ref port."""
    edge = 15e-12
    text = f"""refbuf delay at {c.name}
{c.preamble().rstrip()}
.options method=trap
vdd vdd 0 {{vdd}}
ven en 0 {{vdd}}
vref refsrc 0 pwl(0 0 0.3n 0 {0.3e-9 + edge:.4e} {{vdd}} 1.9n {{vdd}} {1.9e-9 + edge:.4e} 0)
rref refsrc refin 50
cpad refin 0 20f
xrefbuf refin ref en vdd 0 refbuf
* mux, detector and pump clock inputs
Nmuxp ref_m ref vdd vdd pmos_slvt l=20n nfin=8
Nmuxn ref_m ref 0 0 nmos_slvt l=20n nfin=10
Npdp ref_p ref vdd vdd pmos_rvt l=20n nfin=4
Npdn ref_p ref 0 0 nmos_rvt l=20n nfin=4
Ncpp ref_c ref vdd vdd pmos_rvt l=20n nfin=1
Ncpn ref_c ref 0 0 nmos_rvt l=20n nfin=1
cwire ref 0 {{0.15f + wire_scale*(1.4f + 30*0.2f)}}
.control
tran 0.5p 3.2n 0 1p
meas tran tin when v(refin)={{vdd/2}} rise=1
meas tran tout when v(ref)={{vdd/2}} rise=1
let d = tout - tin
echo refbuf_delay = $&d
echo licspine_done
.endc
.end
"""
    result = spice.run(text, "refbuf_delay", c.workdir / "refbuf_delay")
    return result.get("refbuf_delay")


def start_state(c, bias, vstart):
    """Initial conditions: pump bias from the idle run at the held vctrl nearest vstart."""
    vdd = c.vdd
    nearest = min(bias, key=lambda v: abs(v - vstart))
    return " ".join([
        " ".join("v(xdut.xcpump.%s)=%.5g" % (node, value) for node, value in bias[nearest].items()),
        "v(xdut.vbn)=0.3 v(xdut.vbp)=%.4g" % (vdd - 0.33),
        "v(xdut.xpd.ub)=%.4g v(xdut.xpd.db)=%.4g" % (vdd, vdd),
        "v(xdut.xfilter.vm)=%.4g v(xdut.xfilter.presetb)=%.4g" % (vstart, vdd),
    ])


def closed_loop(c, plan, band, trim, vstart, bias, name, line_c=None, started=None):
    """One loop run from vstart, its per-cycle errors and its CPU seconds."""
    extra_ic = start_state(c, bias, vstart)
    wave, cpu = simulate(c, plan, band, trim, vstart, plan.stop, name, extra_ic, line_c=line_c,
                         started=started)
    t, fbi, ref, sel = wave[:4]
    times, errors = loop.cycle_errors(t, fbi, ref, sel, c.vdd / 2)
    by_cycle = loop.errors_by_cycle(times, errors, plan)
    return wave, by_cycle, cpu


def release_probes(c, fit, vlock, band, trim, bias, plan, line_c):
    """First comparison after the release at each start, from the loop deck itself, and
    whether the pump charged the right way in that window.

    Each start is run to just past its first window.
    """
    first = plan.window("settle")[0]
    stop = loop.reference_edges(plan)[first] + plan.release_after + PROBE_TAIL
    jobs, vstarts = {}, {}
    with ThreadPoolExecutor(max_workers=len(AIMS)) as pool:
        for name, aim in AIMS.items():
            freq = loop.start_frequency(aim, LATENESS_GUESS, RATIO, LEAST_GATHERED)
            vstarts[name] = loop.vctrl_for(fit, freq, vlock)
            extra_ic = start_state(c, bias, vstarts[name])
            jobs[name] = pool.submit(simulate, c, plan, band, trim, vstarts[name], stop,
                                     "probe_" + name, extra_ic, line_c=line_c)
        waves = {name: job.result() for name, job in jobs.items()}
    probes, charged = {}, True
    edge = loop.reference_edges(plan)[first] + plan.release_after - RELEASE_AFTER
    for name, (wave, cpu) in waves.items():
        t, fbi, ref, sel, vctrl = wave[:5]
        times, errors = loop.cycle_errors(t, fbi, ref, sel, c.vdd / 2)
        error = loop.errors_by_cycle(times, errors, plan)[first]
        right, move = loop.step_correction(t, vctrl, edge, error, CHARGE_FLOOR)
        charged = charged and right
        probes[name] = (vstarts[name], error)
        print("%s_probe_vctrl = %.4f" % (name, vstarts[name]))
        print("%s_probe_first_error_ps = %.2f" % (name, error * 1e12))
        print("%s_probe_first_charge_mv = %.3f" % (name, move * 1e3))
        print("%s_probe_cpu_minutes = %.2f" % (name, cpu / 60))
    return probes, charged


def write_cycles(path, plan, by_cycle, t, vctrl, delay):
    edges = loop.reference_edges(plan) + delay
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "error_ps", "vctrl_v"])
        for k, err in enumerate(by_cycle):
            if edges[k] < t[-1]:
                writer.writerow([k, "%.3f" % (err * 1e12), "%.7f" % np.interp(edges[k], t, vctrl)])


def settling_plans(delay):
    """Schedules of the two settling runs, which end after their hold window."""
    return {name: loop.Schedule(ratio=RATIO, release_after=delay + RELEASE_AFTER,
                                settle_cycles=SETTLE_CYCLES, step_cycles=0)
            for name in AIMS}


def settling_starts(fit, vlock, probes):
    """Start vctrl of each settling run, aimed with the release lateness that its probe
    shows against the settling deck's fit."""
    vstarts = {}
    for name, aim in AIMS.items():
        vprobe, error = probes[name]
        lateness = loop.release_lateness(error, np.polyval(fit, vprobe), RATIO)
        freq = loop.start_frequency(aim, lateness, RATIO, LEAST_GATHERED)
        vstarts[name] = loop.vctrl_for(fit, freq, vlock)
        start_error = loop.open_loop_error(np.polyval(fit, vstarts[name]), RATIO)
        print("%s_release_lateness_ps = %.2f" % (name, lateness * 1e12))
        print("%s_start_vctrl = %.4f" % (name, vstarts[name]))
        print("%s_start_error_ps = %.2f" % (name, start_error * 1e12))
        print("%s_aimed_first_error_ps = %.2f" % (name, (start_error + lateness) * 1e12))
    return vstarts


def settling_verdict(c, vstarts, vsettle, offset, delay, plans, results):
    """Lock verdict of the two settling runs and their CPU seconds."""
    # The start must show at least 45 ps in its first comparison, late for the slow
    # start and early for the fast one, or the run does not prove lock.
    first = {name: results[name][1][plans[name].window("settle")[0]] for name in AIMS}
    for name, value in first.items():
        print("%s_first_error_ps = %.2f" % (name, value * 1e12))
    locked = loop.start_errors_hold(first["fast"], first["slow"], LEAST_START_ERROR)
    print("start_errors_hold = %d" % locked)

    cpu = 0.0
    for name in AIMS:
        plan = plans[name]
        wave, by_cycle, run_cpu = results[name]
        t, vctrl = wave[0], wave[4]
        write_cycles(c.workdir / ("loop_cycles_%s.csv" % name), plan, by_cycle, t, vctrl, delay)
        for k, err in enumerate(by_cycle):
            print("%s_error_cycle_%02d_ps = %.2f" % (name, k, err * 1e12))
        first_spur, last_spur = plan.window("spur")
        edges = loop.reference_edges(plan) + delay
        vsettled = float(np.mean(np.interp(edges[first_spur:last_spur + 1], t, vctrl)))
        # Travel is read on the node, so the start and the lock value take the supply's
        # kick that this run shows at its release.
        kick = loop.start_kick(t, vctrl, vstarts[name], plan.release)
        verdict = loop.lock_verdict(by_cycle, plan, vstarts[name] + kick, vsettled,
                                    vsettle + kick, offset)
        print("%s_start_kick_mv = %.2f" % (name, kick * 1e3))
        print("%s_settled_vctrl = %.4f" % (name, vsettled))
        print("%s_vctrl_travel = %.3f" % (name, verdict["travel"]))
        print("%s_settled_error_ps = %.2f" % (name, verdict["settled"] * 1e12))
        print("%s_held = %d" % (name, verdict["held"]))
        print("%s_locked = %d" % (name, verdict["locked"]))
        print("%s_cpu_minutes = %.2f" % (name, run_cpu / 60))
        locked = locked and verdict["locked"]
        cpu += run_cpu
    return locked, cpu


class Stoppable:
    """Handle on one ngspice process run from a thread, which another thread may stop."""

    def __init__(self):
        self.proc = None
        self.stopped = False
        self.lock = threading.Lock()

    def started(self, proc):
        with self.lock:
            self.proc = proc
            if self.stopped:
                proc.terminate()

    def stop(self):
        with self.lock:
            self.stopped = True
            if self.proc is not None and self.proc.returncode is None:
                self.proc.terminate()


def cycles_simulation(c, vsettle, band, trim, bias, delay, handle):
    plan = loop.Schedule(ratio=RATIO, release_after=delay + RELEASE_AFTER,
                         settle_cycles=CYCLES_SETTLE, spur_cycles=CYCLES_SPUR,
                         step_cycles=CYCLES_STEP)
    return plan, closed_loop(c, plan, band, trim, vsettle, bias, "loop_cycles",
                             started=handle.started)


def cycles_run(c, plan, run, delay):
    """Whole transistor run, spine included, from the lock value: count, correction
    after the 20 ps reference step, step response, spur and power."""
    wave, by_cycle, cpu = run
    t, fbi, ref, sel, vctrl, out, i_loop, i_spine, x = wave
    level = c.vdd / 2
    write_cycles(c.workdir / "loop_cycles_step.csv", plan, by_cycle, t, vctrl, delay)
    for k, err in enumerate(by_cycle):
        print("cycles_error_cycle_%02d_ps = %.2f" % (k, err * 1e12))

    counts, missing = loop.window_counts(t, x, sel, level, plan.release, t[-1], loop.TREF)
    errors = count_errors(counts, RATIO, missing)
    print("cycles_counted = %d" % len(counts))
    print("cycles_count_errors = %d" % errors)

    first_step, _ = plan.window("step")
    step_error = by_cycle[first_step]
    step_edge = loop.reference_edges(plan)[first_step] + delay
    right, move = loop.step_correction(t, vctrl, step_edge, step_error, CHARGE_FLOOR)
    print("step_first_error_ps = %.2f" % (step_error * 1e12))
    print("step_first_charge_mv = %.3f" % (move * 1e3))
    print("step_correction_right = %d" % right)
    for k, err in enumerate(loop.step_response(by_cycle, plan)):
        print("step_error_cycle_%02d_ps = %.2f" % (k, err * 1e12))
    first, last = plan.window("spur")
    spur_errors = by_cycle[first:last + 1]
    held = bool(np.all(np.isfinite(spur_errors)) and np.all(np.abs(spur_errors) < loop.WIDE)
                and loop.held_after_step(by_cycle, plan))
    print("cycles_held = %d" % held)
    print("cycles_cpu_minutes = %.2f" % (cpu / 60))

    start = plan.delay + delay + (first - 0.5) * loop.TREF
    stop = plan.delay + delay + (last + 0.5) * loop.TREF
    # An unlocked loop can leave the spur window without whole reference cycles of
    # edges. The figure is then left out, so the spur row fails on a missing figure.
    try:
        print("spur_dbc = %.2f" % loop.spur_from_output(t, out, level, plan))
    except measure.MeasureError as err:
        print("spur not measured: %s" % err)
    print("power_mw = %.3f" % (1e3 * loop.mean_power(t, i_loop, c.vdd, start, stop)))
    print("spine_power_mw = %.3f" % (1e3 * loop.mean_power(t, i_spine, c.vdd, start, stop)))
    return bool(errors == 0 and right and held), cpu


def model_part(c, delay, mode):
    """Block runs, the Params file in the run folder, and the model's rows."""
    source = "benches/loop.py %s at %s, run %s" % (mode, c.name, run_folder(c))
    params, band, vhold = model_fits.fit_params(c, delay, source)
    path = c.workdir / ("model_%s.json" % c.name)
    fits.write_params(params, path)
    model_fits.print_params(params)
    print("fit_correction_band = %d" % band)
    print("fit_correction_vctrl = %.4f" % vhold)
    print("params written to %s" % path)

    # the model and the logic come from their own modules, so a missing one fails here
    from licspine import cosim, model
    loaded = model.Params.from_json(path)
    (bandwidth, (ratio, band, vctrl)) = model_fits.bandwidth_row(model, loaded)
    print("bandwidth_mhz = %.3f" % (bandwidth * 1e-6))
    print("bandwidth_worst_ratio = %d" % ratio)
    print("bandwidth_worst_band = %d" % band)
    print("bandwidth_worst_vctrl = %.3f" % vctrl)
    (cold, cold_at), (relock, relock_at) = model_fits.lock_rows(cosim, path, c.workdir / "cosim")
    print("cold_lock_us = %s" % figure(cold * 1e6))
    print("cold_lock_worst_ratio = %d" % cold_at[0])
    print("cold_lock_worst_phase = %.2f" % cold_at[1])
    print("relock_cycles = %s" % figure(relock))
    print("relock_worst_ratio = %d" % relock_at[0])
    print("relock_worst_phase = %.2f" % relock_at[1])
    if mode == "model":
        jitter_part(c, loaded)
    return loaded, path


def jitter_part(c, params):
    """The integrated jitter estimate, at the slow corner only, where its row sits."""
    import jitter_decks
    from licspine import jitter
    if c.name != jitter_decks.CORNER:
        print("jitter estimate: not run at %s, the jitter row sits at %s only" % (c.name, jitter_decks.CORNER))
        return
    results, cpu = jitter_decks.estimate(c, params)
    worst = jitter.worst({ratio: r["total"] for ratio, r in results.items()})
    print("jitter estimate (model): impulse sensitivity from charge kicks and .noise at bias points, "
          "flicker from the BSIM-CMG defaults")
    for ratio, r in results.items():
        tag = "jitter_n%d" % ratio
        print("%s_band = %d" % (tag, r["band"]))
        print("%s_vctrl = %.4f" % (tag, r["vctrl"]))
        print("%s_g = %.4f" % (tag, r["g"]))
        print("%s_beta = %.4f" % (tag, r["beta"]))
        print("%s_period_white_ps = %.4f" % (tag, math.sqrt(r["ring"]["noise"].white) * 1e12))
        print("%s_ring_current_ua = %.2f" % (tag, r["ring"]["current"] * 1e6))
        for kind, isf in r["ring"]["isf"].items():
            print("%s_isf_%s_rms_ps_per_fc = %.4f" % (tag, kind, isf.rms() * 1e-3))
        if r["ring"]["linearity"] is not None:
            print("%s_isf_linearity_pct = %.2f" % (tag, r["ring"]["linearity"]))
        for group, (white, flicker) in r["shares"].items():
            print("%s_%s_white_ps = %.4f" % (tag, group, white * 1e12))
            print("%s_%s_flicker_ps = %.4f" % (tag, group, flicker * 1e12))
        print("%s_ps = %.4f" % (tag, r["total"] * 1e12))
    shares = results[worst]["shares"]
    for group in jitter.GROUPS:
        print("jitter_%s_ps = %.4f" % (group, math.hypot(*shares[group]) * 1e12))

    # A ring scaled in width by k draws k times the current and shows 1/k of the
    # timing variance, thermal and flicker alike.
    ring_term = math.hypot(*shares["ring"])
    scale = (ring_term / jitter_decks.RING_SHARE) ** 2
    print("jitter_ring_current_ua = %.2f" % (results[worst]["ring"]["current"] * 1e6))
    print("jitter_ring_current_for_half_ua = %.2f" % (results[worst]["ring"]["current"] * 1e6 * scale))
    print("jitter_ratio = %d" % worst)
    print("jitter_ps = %.4f" % (results[worst]["total"] * 1e12))
    print("jitter_cpu_minutes = %.2f" % (cpu / 60))
    path = c.workdir / "jitter_spectra.csv"
    jitter_decks.write_spectra(path, results)
    print("jitter spectra written to %s" % path)


def run_folder(c):
    folder = c.workdir.resolve()
    return folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder


def figure(value):
    """A lock that never came is printed as inf, which no row accepts."""
    return "inf" if math.isinf(value) else "%.4f" % value


# step comparison's own fit
# The step's errors run from about -18 ps to the settled offset, and the deck closes
# on a missing reference edge for the window bound.
STEP_CORRECTION_ERRORS = (-28, -18, -10, -4, 2, 8, 16)


def step_fit(c, delay, band, band_freq, vhold, detector, source):
    """StepParams at the whole run's band and lock value: the band's tuning from the
    preset runs, the pump's curve at vhold, the correction near zero error, the wide
    edges and the pump's range, in two lanes of one ngspice process each."""
    from licspine import model
    work = c.workdir / "step_fit"
    biases, cal, trim = detector["biases"], detector["cal"], detector["code"]
    nearest = biases[min(biases, key=lambda v: abs(v - vhold))]
    freq = float(np.interp(vhold, PRESET_VCTRL, band_freq))

    def pump_lane():
        edges = pdcp.window_run(c, biases[0.35], cal, work / "window")
        curve = model_fits.pump_curve_run(c, vhold, nearest, cal, trim,
                                          work / ("pump_%03d" % round(vhold * 1000)))
        return edges, curve

    def ring_lane():
        windows, dropped, _ = model_fits.correction_run(c, band, vhold, freq, delay,
                                                        STEP_CORRECTION_ERRORS, "correction_step",
                                                        biases, missing_last=True)
        wire = fits.element_value((ROOT / "circuits" / "licspine.sp").read_text(), "licspine",
                                  "Cw_vctrl", {"cap_scale": c.cap_scale, "wire_scale": c.wire_scale})
        vrange, _, _ = model_fits.pump_range(c, biases[0.35], wire)
        return windows, dropped, vrange

    with ThreadPoolExecutor(max_workers=2) as pool:
        pump_job = pool.submit(pump_lane)
        ring_job = pool.submit(ring_lane)
        windows, dropped, vrange = ring_job.result()
        edges, curve = pump_job.result()

    print("step_fit_correction_dropped_windows = %d" % len(dropped))
    errors, charge = fits.charge_table(np.array(model_fits.PUMP_ERRORS) * 1e-12, [curve])
    correction = fits.correction_table(windows)
    params = model.StepParams(
        corner=c.name, source=source, vdd=c.vdd, tref=loop.TREF, band=int(band),
        tuning_vctrl=list(PRESET_VCTRL), band_freq=list(band_freq),
        cap=fits.filter_capacitance(c.netlist.read_text(),
                                    (ROOT / "circuits" / "licspine.sp").read_text(),
                                    c.cap_scale, c.wire_scale),
        vrange=vrange, pump_trim=int(trim), pump_vctrl=[vhold], pump_error=errors,
        pump_charge=charge, early_threshold=detector["threshold"],
        wide_early=edges["early"] * 1e-12, wide_late=edges["late"] * 1e-12,
        trim_lsb=fits.trim_lsb(detector["delay"]), bound_delay=fits.window_bound(windows),
        **correction)
    path = c.workdir / ("step_params_%s.json" % c.name)
    params.to_json(path)
    for key in ("cap", "early_threshold", "wide_early", "wide_late", "trim_lsb", "bound_delay"):
        print("step_fit_%s = %.6g" % (key, getattr(params, key)))
    print("step_fit_vrange_low = %.6g" % params.vrange[0])
    print("step_fit_vrange_high = %.6g" % params.vrange[1])
    for e, q in zip(params.pump_error, params.pump_charge[0]):
        print("step_fit_charge_e%s_fc = %.5f" % (model_fits.signed(e), q * 1e15))
    for e, r, lost in zip(params.correction_error, params.correction_residual,
                          params.correction_lost):
        print("step_fit_correction_%s_residual_ps = %.3f" % (model_fits.signed(e), r * 1e12))
        print("step_fit_correction_%s_lost = %d" % (model_fits.signed(e), lost))
    print("step params written to %s" % path)
    return params


def step_volts(path, plan):
    """vctrl at each reference edge of the step window and its mean over the spur window,
    from a loop_cycles CSV. Only the last step cycle may be missing, as the run ends there."""
    table = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            table[int(row["cycle"])] = float(row["vctrl_v"])
    first, last = plan.window("step")
    missing = [k for k in range(first, last + 1) if k not in table]
    if missing and missing != [last]:
        raise measure.MeasureError("%s lacks vctrl at cycles %s" % (path, missing))
    spur_first, spur_last = plan.window("spur")
    if any(k not in table for k in range(spur_first, spur_last + 1)):
        raise measure.MeasureError("%s lacks vctrl in the spur window" % path)
    volts = np.array([table[k] for k in range(first, last + 1) if k in table])
    return volts, float(np.mean([table[k] for k in range(spur_first, spur_last + 1)]))


def compare_model(params, plan, errors, path, band, trim):
    """Model step response at the run's band, lock vctrl and trim, against the transistor run."""
    from licspine import model
    volts, vlock = step_volts(path, plan)
    moves = np.diff(volts)
    model_errors, model_moves = model.step_response(params, plan.ratio, band, vlock, trim,
                                                    step=plan.phase_step, cycles=len(errors))
    for k, (e, m) in enumerate(zip(model_errors, model_moves)):
        print("model_step_error_cycle_%02d_ps = %.2f" % (k, e * 1e12))
        print("model_step_move_cycle_%02d_mv = %.3f" % (k, m * 1e3))
    for k, m in enumerate(moves):
        print("step_move_cycle_%02d_mv = %.3f" % (k, m * 1e3))
    print("model_lock_vctrl = %.4f" % vlock)
    figure = model.model_error_pct(model_errors, errors, model_moves[:moves.size], moves)
    print("model_error_pct = %.2f" % figure)
    return figure


def model_main(c):
    model_part(c, refbuf_delay(c), "model")


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else "loop"
    if mode not in ("loop", "model"):
        sys.exit("usage: loop.py [model]")
    c = spice.Corner.from_env()
    if mode == "model":
        model_main(c)
        print("bench_cpu_minutes = %.2f" % spice.children_cpu_minutes())
        return
    print("locked = %d" % loop_bench(c))
    print("bench_cpu_minutes = %.2f" % spice.children_cpu_minutes())


def loop_bench(c):
    with ThreadPoolExecutor(max_workers=3) as pool:
        preset_job = pool.submit(preset, c)
        delay_job = pool.submit(refbuf_delay, c)
        bias_job = pool.submit(pdcp.settle_bias, c, c.workdir / "trim" / "settle")
        band, bench_fit, bench_vlock, slope, band_freq = preset_job.result()
        delay = delay_job.result()
        bias = bias_job.result()
    print("preset_band = %d" % band)
    print("ring_bench_lock_vctrl = %.4f" % bench_vlock)
    print("preset_mid_freq_ghz = %.4f" % (band_freq[PRESET_VCTRL.index(0.35)] * 1e-9))
    print("tuning_slope_per_v = %.3f" % slope)
    print("refbuf_delay_ps = %.2f" % (delay * 1e12))
    line_c = loop.line_capacitance(c.netlist.read_text())
    print("stub_line_pf = %.4f" % (line_c * 1e12))

    # A loop whose pump does not move vctrl the right way in the first window cannot
    # settle, so nothing after the probes is run for it, the trim search included.
    plans = settling_plans(delay)
    probes, charged = release_probes(c, bench_fit, bench_vlock, band, PROBE_TRIM, bias,
                                     plans["slow"], line_c)
    print("probe_charges_right = %d" % charged)
    if not charged:
        print("settling_locked = 0")
        print("the trim search and the loop runs were not started, because the probes "
              "saw no charge of the right sign")
        return False

    # A pump whose charge never crosses zero near the early threshold has no trim code
    # and no point the loop can settle on, so the loop is reported unlocked.
    try:
        detector = pdcp.nominal_detector(c, c.workdir / "trim", bias)
    except measure.MeasureError as err:
        print("no trim code: %s" % err)
        print("trim_precheck = 0")
        return False
    trim, offset, threshold = detector["code"], detector["offset"], detector["threshold"]
    print("trim_precheck = 1")
    print("trim_code = %d" % trim)
    print("detector_offset_ps = %.2f" % (offset * 1e12))
    print("early_threshold_ps = %.2f" % (threshold * 1e12))

    # The loop settles where the free ring's period makes up the detector's offset
    # in one reference period, not where the free ring alone hits the target.
    fit, fit_cpu = free_ring_fit(c, band, trim, bias, line_c, "settle")
    vlock = loop.vctrl_for(fit, TARGET, bench_vlock)
    vsettle = loop.vctrl_for(fit, RATIO / (loop.TREF + offset), vlock)
    print("settle_free_lock_vctrl = %.4f" % vlock)
    print("settle_lock_value_vctrl = %.4f" % vsettle)
    print("settle_fit_cpu_minutes = %.2f" % (fit_cpu / 60))
    vstarts = settling_starts(fit, vlock, probes)

    # The whole run goes alongside the settling runs and is stopped if they do not
    # lock, since a count and a correction on a loop that cannot settle prove nothing.
    handle = Stoppable()
    whole_point = Future()
    with ThreadPoolExecutor(max_workers=3) as pool:
        whole = pool.submit(whole_simulation, c, fit, vsettle, bench_vlock, offset, band, trim,
                            bias, delay, handle, whole_point)
        jobs = {name: pool.submit(closed_loop, c, plans[name], band, trim, vstarts[name], bias,
                                  "loop_" + name, line_c) for name in AIMS}
        try:
            results = {name: job.result() for name, job in jobs.items()}
            locked, settle_cpu = settling_verdict(c, vstarts, vsettle, offset, delay, plans,
                                                  results)
        except BaseException:
            handle.stop()
            raise
        print("settling_locked = %d" % locked)
        print("settling_cpu_minutes = %.2f" % (settle_cpu / 60))
        if not locked:
            handle.stop()
            try:
                whole.result()
            except spice.SimError:
                pass
            print("the whole run was stopped, because the settling runs did not lock")
            return False

        # The step fit takes the cores that the settling runs leave, while the whole
        # run goes on, at the whole run's band and lock value. A fit that fails leaves
        # model_error_pct unprinted, so its row fails while the loop's own rows stand.
        params = None
        try:
            params = step_fit(c, delay, band, band_freq, whole_point.result(), detector,
                              "benches/loop.py at %s, run %s" % (c.name, run_folder(c)))
        except (spice.SimError, measure.MeasureError, ValueError, RuntimeError) as err:
            print("step fit failed: %s" % err)
        except BaseException:
            handle.stop()
            raise
        lines, plan, run = whole.result()

    for line in lines:
        print(line)
    held, _ = cycles_run(c, plan, run, delay)
    print("cycles_locked = %d" % held)
    # A comparison that cannot be made leaves only model_error_pct unprinted.
    if params is not None:
        try:
            compare_model(params, plan, loop.step_response(run[1], plan),
                          c.workdir / "loop_cycles_step.csv", band, trim)
        except (measure.MeasureError, ValueError) as err:
            print("model comparison failed: %s" % err)
    return bool(locked and held)


def whole_simulation(c, fit, point, near, offset, band, trim, bias, delay, handle, found):
    """Lock value of the whole deck, handed to `found` (a Future) as soon as it is known,
    and the whole run from it.

    The ladder slows the ring by the same share over the band (0.161, 0.167 and 0.172%
    at 0.31, 0.35 and 0.39 V at tt), so the whole deck's fit is the settling deck's
    scaled by one free run at the settling deck's lock value.
    """
    # printed by the main thread once the run is back
    lines = []
    try:
        freq, cpu = free_ring(c, band, trim, bias, (point,), None, "whole", handle.started,
                              lines.append)
        fit = loop.scaled_fit(fit, point, freq[0])
        vlock = loop.vctrl_for(fit, TARGET, near)
        vsettle = loop.vctrl_for(fit, RATIO / (loop.TREF + offset), vlock)
    except BaseException as err:
        found.set_exception(err)
        raise
    found.set_result(vsettle)
    lines += ["whole_free_lock_vctrl = %.4f" % vlock,
              "whole_lock_value_vctrl = %.4f" % vsettle,
              "whole_fit_cpu_minutes = %.2f" % (cpu / 60)]
    return (lines,) + cycles_simulation(c, vsettle, band, trim, bias, delay, handle)


if __name__ == "__main__":
    main()
