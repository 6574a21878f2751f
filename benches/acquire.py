#!/usr/bin/env python3
"""Acquisition from the aligned start: ring, divider, reference buffer, detector and pump."""

import resource
import sys
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from licspine import acquire_measure as am  # noqa: E402
from licspine import spice  # noqa: E402
from licspine import window_measure as wm  # noqa: E402
from licspine.measure import MeasureError, crossings  # noqa: E402
import pdcp  # noqa: E402
import ring  # noqa: E402
import window  # noqa: E402

TREF = window.TREF
EDGE = window.EDGE
RATIOS = (16, 12)
LEAD_STEPS = (0.5, 1, 2)
SEARCH_COUNT = 64
WORKERS = 2

# detector outputs after en, in port order
DETECTOR_OUTPUTS = ["early", "wide", "bound"]

SCAN_VCTRL = window.SCAN_VCTRL
FIT_VCTRL = (0.22, 0.35, 0.48)
FIT_SPAN = (0.15, 0.55)
FIT_RUN = 1.8e-9
FIT_SKIP = window.FIT_SKIP
CAL_EDGE = window.CAL_EDGE

# The first low phase of the reference is cut to 0.5 ns to save simulated time. The
# ring is slaved under reset, so nothing before the release depends on it.
REF_FALL = window.REF_FALL
REF_FIRST_RISE = 0.7e-9
RELEASE_AFTER = window.RELEASE_AFTER
TAIL = 1.0e-9
MAX_STEP = window.MAX_STEP
CORRECTION_EDGES = 2

ERROR_WINDOWS = 1
STOP_AFTER_WINDOWS = 2
# A window with no reference holds the ring until the bound closes it (about 0.7 ns at ss),
# which delays every later window by as much. A run without a reference ends this long
# after its first full window is due, and a run whose reference stops ends twice this long
# after its second missing edge is due, to cover the first hold.
BOUND_TAIL = 1.2e-9

# figure thresholds
SHORT_MARGIN = 5e-12
# a move below this on vctrl has no sign (about 3 ps of the 20 uA pump on 0.25 pF)
CHARGE_FLOOR = 0.25e-3
# the bound flag rises about 280 ps after its close at ss
FLAG_SETTLE = 500e-12
# div toggles every half reference period, so a gap of three quarters of a period is a
# missed toggle even with the ring 7% slow and one bounded window in it
DIV_GAP = 0.75 * TREF

PROBES = ["v(xring.fbi)", "v(ref)", "v(sel)", "v(xring.x)", "v(rst)", "v(div)", "v(vctrl)"]
if "bound" in DETECTOR_OUTPUTS:
    PROBES.append("v(bound)")


def controls(band, ratio, injen):
    lines = []
    names = (["band%d" % i for i in range(4)] + ["trim%d" % i for i in range(6)]
             + ["nsel%d" % i for i in range(3)] + ["injen"])
    values = window.bits(band, 4) + [0] * 6 + window.bits(ratio - 12, 3) + [injen]
    for name, value in zip(names, values):
        lines.append("v%s %s_src 0 %s" % (name, name, "{vdd}" if value else "0"))
        lines.append("r%s %s_src %s 1k" % (name, name, name))
    return "\n".join(lines)


def ground(lines):
    return [" ".join("0" if word == "vss" else word for word in line.split()) for line in lines]


def upper_level():
    """The detector's reference buffer and the routes, copied from the loop's upper level."""
    path = ROOT / "circuits" / "licspine.sp"
    names = [line.split()[0] for line in path.read_text().splitlines() if line.startswith(("Nr", "Cw_"))]
    return "\n".join(ground(pdcp.netlist_lines(path, names)))


def reference(stop, last_rise=None):
    """Reference high from power-up, one short low phase, then a 312.5 MHz square.

    With last_rise set, the reference falls after that rise and stays low.
    """
    points = [(0.0, 1), (REF_FALL, 0)]
    t, level = REF_FIRST_RISE, 1
    while t < stop:
        points.append((t, level))
        if last_rise is not None and level == 1 and t >= last_rise - 1e-12:
            points.append((t + TREF / 2, 0))
            break
        t += TREF / 2
        level = 1 - level
    return points


def netlist(c, band, ratio, injen, ref, rst, track, vhold=None):
    vctrl = "vhold vctrl 0 %.5f" % vhold if vhold is not None else ""
    outputs = " ".join(DETECTOR_OUTPUTS)
    loads = "\n".join("Cl_%s %s 0 0.5f" % (name, name) for name in DETECTOR_OUTPUTS)
    return f"""{c.preamble().rstrip()}
vsupply vdd 0 pwl(0 0 20p {{vdd}})
ven en 0 pwl(0 0 20p {{vdd}})
{vctrl}
vref refsrc 0 {ref}
rref refsrc refin 50
cpad refin 0 20f
vrst rst_src 0 {rst}
rrst rst_src rst 100
vtrack track_src 0 {track}
rtrack track_src track 100
* preset low through the 1k source resistance that the other register outputs have;
* an ideal source on a net of gate currents stopped ngspice in "timestep too small"
vpreset preset_src 0 0
rpreset preset_src preset 1k
{controls(band, ratio, injen)}

xrefbuf refin ref en vdd 0 refbuf
xring ref sel vbp vbn band0 band1 band2 band3 en fb clk vdd 0 ring
xvbias vctrl en vbp vbn vdd 0 vbias
xdivider clk fb nsel0 nsel1 nsel2 injen rst sel div vdd 0 divider
xpd refpd fb sel trim0 trim1 trim2 trim3 trim4 trim5 track up upb dn dnb {outputs} vdd 0 pd
xcpump up upb dn dnb track ref vctrl vdd 0 cpump
xfilter vctrl preset vdd 0 filter
{upper_level()}

* spine receiver on clk, logic on div and the detector flags
Nlckp ld_k clk vdd vdd pmos_slvt l=20n nfin=10
Nlckn ld_k clk 0 0 nmos_slvt l=20n nfin=8
Nldvp ld_v div vdd vdd pmos_rvt l=20n nfin=2
Nldvn ld_v div 0 0 nmos_rvt l=20n nfin=2
Cld_k ld_k 0 0.5f
Cld_v ld_v 0 0.5f
{loads}
"""


def level_pwl(points, vdd):
    return "pwl(%s)" % window.pwl(points, vdd)


def fit_deck(c, band, ratio):
    """Free-running ring at each fit vctrl, detector and pump asleep, one reference edge to time the buffer."""
    runs = []
    for k, vhold in enumerate(FIT_VCTRL):
        runs += ["alter vhold dc = %.4f" % vhold,
                 "tran 0.5p %.6e 0 %s uic" % (FIT_RUN, MAX_STEP),
                 "wrdata fit%d.txt v(xring.fbi) v(ref)" % k]
    ref = level_pwl([(0.0, 0), (CAL_EDGE, 1)], c.vdd)
    body = "\n".join(runs)
    return f"""acquire fit: free-running ring, band {band}, at {c.name}
{netlist(c, band, ratio, 0, ref, "0", "0", vhold=FIT_VCTRL[0])}
.ic v(xring.x)={{vdd}} v(xring.a)=0 v(xring.b)={{vdd}} v(vbn)=0.3 v(vbp)={{vdd-0.33}}
.options method=trap
.control
save v(xring.fbi) v(ref)
{body}
echo licspine_done
.endc
.end
"""


def fit(c, band, ratio):
    name = "fit_n%d_b%02d" % (ratio, band)
    workdir = c.workdir / name
    result = spice.run(fit_deck(c, band, ratio), name, workdir)
    freqs, delays = [], []
    for k in range(len(FIT_VCTRL)):
        t, fbi, ref = spice.read_wrdata(workdir / ("fit%d.txt" % k), 2)
        freqs.append(wm.free_frequency(crossings(t, fbi, c.vdd / 2, "rise"), FIT_SKIP))
        edges = crossings(t, ref, c.vdd / 2, "rise")
        if edges.size != 1:
            raise MeasureError("%s: %d reference edges at the mux, expected 1" % (name, edges.size))
        delays.append(edges[0] - CAL_EDGE)
    return {"freqs": freqs, "delay": max(delays), "cpu": result.cpu}


def start_state(c, bias, vstart):
    nearest = min(bias, key=lambda v: abs(v - vstart))
    vdd = c.vdd
    return " ".join([
        "v(xring.x)=%.4g v(xring.a)=0 v(xring.b)=%.4g v(vbn)=0.3 v(vbp)=%.4g" % (vdd, vdd, vdd - 0.33),
        " ".join("v(xcpump.%s)=%.5g" % (node, value) for node, value in bias[nearest].items()),
        "v(xpd.ub)=%.4g v(xpd.db)=%.4g" % (vdd, vdd),
        "v(vctrl)=%.5f v(xfilter.vm)=%.5f v(xfilter.presetb)=%.4g" % (vstart, vstart, vdd),
    ])


class Case:
    """One run from the aligned start: its codes, its start and its reference."""

    def __init__(self, name, ratio, band, vctrl, delay, aimed=None, windows=ERROR_WINDOWS,
                 ref_stop=None, no_ref=False, latch_on=None):
        self.name, self.ratio, self.band, self.vctrl = name, ratio, band, vctrl
        self.aimed, self.no_ref, self.latch_on = aimed, no_ref, latch_on
        self.ref_edge = REF_FIRST_RISE
        self.release = self.ref_edge + delay + RELEASE_AFTER
        first_window = self.ref_edge + TREF
        if ref_stop is not None:
            self.last_rise = self.ref_edge + ref_stop * TREF
            self.missing_from = self.last_rise + TREF
            self.stop = self.missing_from + TREF + 2 * BOUND_TAIL
        elif no_ref:
            self.last_rise = None
            self.missing_from = self.release
            self.stop = self.release + TREF + BOUND_TAIL
        else:
            self.last_rise = None
            self.missing_from = None
            self.stop = first_window + (windows - 1) * TREF + TAIL

    def deck(self, c, bias):
        vdd = c.vdd
        if self.no_ref:
            ref = "0"
        else:
            ref = level_pwl(reference(self.stop, self.last_rise), vdd)
        rst = level_pwl([(0.0, 1), (self.release, 0)], vdd)
        wake = self.release + TREF / 2
        track = level_pwl([(0.0, 0), (wake, 1)], vdd)
        ics = start_state(c, bias, self.vctrl)
        if self.latch_on is not None:
            enb = 0 if self.latch_on else vdd
            ics += " v(xdivider.enb)=%.4g v(xdivider.en)=%.4g" % (enb, vdd - enb)
        probes = " ".join(PROBES)
        return f"""acquire {self.name} at {c.name}
{netlist(c, self.band, self.ratio, 1, ref, rst, track)}
.ic {ics}
.options method=trap
.control
save {probes}
tran 0.5p {self.stop:.6e} 0 {MAX_STEP} uic
wrdata acquire.txt {probes}
echo licspine_done
.endc
.end
"""


def simulate(c, case, bias):
    workdir = c.workdir / case.name
    result = spice.run(case.deck(c, bias), case.name, workdir)
    wave = spice.read_wrdata(workdir / "acquire.txt", len(PROBES))
    return wave, result.cpu


def pwl_points(line):
    """(time, value) pairs of a source line's pwl(...)."""
    words = line[line.index("pwl(") + 4:line.rindex(")")].split()
    numbers = [float(word) for word in words]
    return list(zip(numbers[0::2], numbers[1::2]))


def same_head(short_deck, long_deck, stop):
    """True if the long deck is the short one up to stop.

    Only the title, the stop of the tran line and the reference may differ, and the long
    reference must hold the short one's points and stay at its last level until after stop.
    """
    short_lines, long_lines = short_deck.splitlines(), long_deck.splitlines()
    if len(short_lines) != len(long_lines):
        return False
    for a, b in zip(short_lines[1:], long_lines[1:]):
        if a == b:
            continue
        if a.startswith("vref ") and b.startswith("vref "):
            if "pwl(" not in a or "pwl(" not in b:
                return False
            mine, theirs = pwl_points(a), pwl_points(b)
            count = len(mine)
            if theirs[:count] != mine or len(theirs) == count:
                return False
            if theirs[count][0] <= stop or theirs[count][1] != mine[-1][1]:
                return False
        elif a.startswith("tran ") and b.startswith("tran "):
            if a.split()[:2] + a.split()[3:] != b.split()[:2] + b.split()[3:]:
                return False
        else:
            return False
    return True


def head_job(job, case):
    """The waveforms of case from the head of a longer run's job; the CPU is that run's."""
    out = Future()

    def done(source):
        try:
            wave, _ = source.result()
            out.set_result((am.head(wave, case.stop), 0.0))
        except BaseException as err:
            out.set_exception(err)

    job.add_done_callback(done)
    return out


def measure(c, case, wave, lead):
    """Per-window and per-case figures of one run."""
    t, fbi, ref, sel, x, rst, div, vctrl = wave[:8]
    level = c.vdd / 2
    released = crossings(t, rst, level, "fall")
    if released.size != 1:
        raise MeasureError("%s: reset released %d times" % (case.name, released.size))
    released = float(released[0])
    stop = float(t[-1])
    fbi_rise = crossings(t, fbi, level, "rise")
    ref_rise = crossings(t, ref, level, "rise")
    x_rise = crossings(t, x, level, "rise")
    sel_fall = crossings(t, sel, level, "fall")
    pulses = am.windows(crossings(t, sel, level, "rise"), sel_fall, released, stop)
    # A window that outlasts the reset by a quarter reference period has held the ring
    # since the reset, so it is counted from the release.
    if np.interp(released + TREF / 4, t, sel) > level:
        later = sel_fall[sel_fall > released]
        pulses.insert(0, (released, float(later[0]) if later.size else None))
    if not pulses:
        raise MeasureError("%s: no select window after the release" % case.name)
    own_period = TREF / case.ratio

    rows = []
    for opening, closing in pulses:
        ref_edge = am.reference_edge(ref_rise, opening, TREF / 4) if ref_rise.size else None
        if ref_edge is None:
            fbi_edge, period, projected = None, own_period, False
        else:
            fbi_edge, period, projected = am.feedback_edge(fbi_rise, opening, own_period)
        later_x = x_rise[x_rise > opening]
        x_edge = float(later_x[0]) if later_x.size and (closing is None or later_x[0] < closing + period) else None
        what = am.action(opening, closing, ref_edge, fbi_edge, x_edge)
        error = None if ref_edge is None or fbi_edge is None else fbi_edge - ref_edge
        try:
            moved = None if error is None else am.correction(fbi_rise, fbi_edge, error, CORRECTION_EDGES)
        except MeasureError:
            moved = None
        flag = None
        if "bound" in DETECTOR_OUTPUTS and closing is not None:
            flag = bool(np.interp(min(closing + FLAG_SETTLE, stop), t, wave[1 + PROBES.index("v(bound)")]) > level)
        rows.append({"open": opening, "close": closing, "error": error, "action": what, "flag": flag,
                     "lead": None if fbi_edge is None else fbi_edge - opening,
                     "correction": moved, "projected": projected, "period": period})

    earlier = ref_rise[ref_rise < released]
    first = float(earlier[-1]) if earlier.size and case.missing_from != case.release else None
    counts, missing = am.edge_counts(np.array([p[0] for p in pulses if p[0] >= released]), x_rise, first, stop,
                                     TREF, open_at_end=pulses[-1][1] is None)
    x_fall = crossings(t, x, level, "fall")
    lengths = am.window_lengths(pulses, stop)
    # With the reference missing the mux holds the ring for a whole bounded window by
    # design, so there the ring counts as stopped only past that window and a period.
    allowed = 2 * rows[0]["period"]
    if case.missing_from is not None:
        allowed = max(allowed, float(lengths.max()) + rows[0]["period"])
    stopped = am.stalled(np.sort(np.r_[x_rise, x_fall]), released, stop, allowed)
    low, high = am.phases(x_rise, x_fall, released)
    # A clean window advances the ring by at most its lead, so the shortest phase it can
    # leave is the ring's half period less that lead. The case's own lead is used, as it
    # grows with the ring's period.
    if rows[0]["lead"] is not None:
        lead = rows[0]["lead"]
    threshold = rows[0]["period"] / 2 - lead - SHORT_MARGIN

    first = rows[0]
    after = am.charge_read(first["open"], rows[1]["open"] if len(rows) > 1 else None, stop)
    move = am.step(t, vctrl, first["open"] - 20e-12, after)
    result = {
        "rows": rows, "counts": counts, "missing": missing,
        "count_errors": max(am.count_errors(counts, case.ratio, missing), int(stopped)),
        "ring_stopped": stopped,
        "short_threshold": threshold,
        "short_phases": am.short_phases(low, high, threshold),
        "shortest_low": low.min() if low.size else None,
        "shortest_high": high.min() if high.size else None,
        "longest_window": lengths.max(),
        "open_windows": sum(1 for p in pulses if p[1] is None),
        "first_error": first["error"],
        "first_move": move,
        "first_sign": am.charge_sign(move, CHARGE_FLOOR),
    }
    if case.missing_from is not None:
        since = case.missing_from
        result["drift"] = am.drift(t, vctrl, since + TREF / 4, stop, TREF)
        div_edges = np.sort(np.concatenate([crossings(t, div, level, "rise"), crossings(t, div, level, "fall")]))
        result["div_stalled"] = am.stalled(div_edges, since, stop, DIV_GAP)
    return result


def ps(value):
    return "-" if value is None else "%.1f" % (value * 1e12)


def report(case, result):
    print("%s: N = %d, band %d, vctrl %.4f V, release %.3f ns" % (case.name, case.ratio, case.band,
                                                                   case.vctrl, case.release * 1e9))
    print("  window  open_ns  length_ps  lead_ps  error_ps  action  correction_ps  bound")
    for k, row in enumerate(result["rows"]):
        length = None if row["close"] is None else row["close"] - row["open"]
        note = " (edge swallowed, timed from the last period)" if row["projected"] else ""
        flag = "-" if row["flag"] is None else str(int(row["flag"]))
        print("  %6d  %7.3f  %9s  %7s  %8s  %6s  %13s  %5s%s" % (k, row["open"] * 1e9, ps(length), ps(row["lead"]),
                                                                 ps(row["error"]), row["action"],
                                                                 ps(row["correction"]), flag, note))
    notes = []
    if result["missing"]:
        notes.append("the ring never reached a further window")
    if result["ring_stopped"]:
        notes.append("the mux output stopped for more than two ring periods")
    print("  mux output rises a reference cycle: %s%s" % (" ".join(str(n) for n in result["counts"]),
                                                          "".join(" (%s)" % n for n in notes)))


def main():
    c = spice.Corner.from_env()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {}

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        # band scan at mid-rail and the pump bias
        scans = [pool.submit(ring.run_tuning, c, SCAN_VCTRL, list(bands), 1.6e-9, "scan_b%02d" % bands[0])
                 for bands in (tuple(range(0, 8)), tuple(range(8, 16)))]
        bias_job = pool.submit(pdcp.settle_bias, c, c.workdir / "pump_bias")
        scan = np.concatenate([job.result()[0] for job in scans])
        bias = bias_job.result()
        residual = am.residual(scan, SEARCH_COUNT)
        figures["band_step_max_pct"] = 100 * float(np.max(scan[1:] / scan[:-1] - 1))
        figures["search_residual_pct"] = 100 * residual

        # tuning fits on this netlist, a neighbouring band where the start is out of reach
        fits = {}

        def fitted(ratio, band):
            if (ratio, band) not in fits:
                fits[(ratio, band)] = pool.submit(fit, c, band, ratio)
            return fits[(ratio, band)].result()

        home = {ratio: int(np.argmin(np.abs(scan - ratio / TREF))) for ratio in RATIOS}
        for ratio in RATIOS:
            fits[(ratio, home[ratio])] = pool.submit(fit, c, home[ratio], ratio)

        def start(ratio, freq):
            band = home[ratio]
            for step in (0, -1 if freq < ratio / TREF else 1):
                band = home[ratio] + step
                if not 0 <= band <= 15:
                    break
                result = fitted(ratio, band)
                try:
                    return band, wm.vctrl_for(FIT_VCTRL, result["freqs"], freq, FIT_SPAN), result["delay"]
                except MeasureError:
                    continue
            raise MeasureError("N = %d: no band reaches %.4g GHz from vctrl %g to %g"
                               % (ratio, freq * 1e-9, FIT_SPAN[0], FIT_SPAN[1]))

        # on-target runs, which give the lead, and the runs that do not need it
        cases, jobs = {}, {}

        def submit(case):
            cases[case.name] = case
            jobs[case.name] = pool.submit(simulate, c, case, bias)

        # The run whose reference stops is the N = 16 on-target run until that run's
        # stop, so it goes first and the on-target run is read from its head.
        band, vctrl, delay = start(16, 16 / TREF)
        stops = Case("n16_ref_stops", 16, band, vctrl, delay, ref_stop=STOP_AFTER_WINDOWS)
        jobs[stops.name] = pool.submit(simulate, c, stops, bias)
        for ratio in RATIOS:
            band, vctrl, delay = start(ratio, ratio / TREF)
            case = Case("n%d_target" % ratio, ratio, band, vctrl, delay)
            if same_head(case.deck(c, bias), stops.deck(c, bias), case.stop):
                cases[case.name] = case
                jobs[case.name] = head_job(jobs[stops.name], case)
                print("%s: read from the first %.2f ns of %s" % (case.name, case.stop * 1e9, stops.name))
            else:
                submit(case)
        for ratio in RATIOS:
            for sign, label in ((1, "slow"), (-1, "fast")):
                freq = ratio / TREF * (1 - sign * residual)
                band, vctrl, delay = start(ratio, freq)
                submit(Case("n%d_%s_residual" % (ratio, label), ratio, band, vctrl, delay,
                            aimed=ratio / freq - TREF))
        cases[stops.name] = stops
        band, vctrl, delay = start(16, 16 / TREF)
        for latch_on in (True, False):
            submit(Case("n16_no_ref_latch_%s" % ("on" if latch_on else "off"), 16, band, vctrl, delay,
                        no_ref=True, latch_on=latch_on))

        leads = {}
        results = {}
        for ratio in RATIOS:
            name = "n%d_target" % ratio
            wave, cases[name].cpu = jobs[name].result()
            results[name] = measure(c, cases[name], wave, 0.0)
            leads[ratio] = results[name]["rows"][0]["lead"]
            figures["n%d_lead_ps" % ratio] = 1e12 * leads[ratio]
        for ratio in RATIOS:
            for k in LEAD_STEPS:
                error = k * leads[ratio]
                band, vctrl, delay = start(ratio, ratio / (TREF + error))
                submit(Case("n%d_slow_%slead" % (ratio, ("%g" % k).replace(".", "p")), ratio, band, vctrl,
                            delay, aimed=error))

        for name in cases:
            if name not in results:
                wave, cases[name].cpu = jobs[name].result()
                results[name] = measure(c, cases[name], wave, leads[cases[name].ratio])

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    print("search residual: half the largest band step at %.2f V (%.2f%%) plus one count in %d, %.2f%%"
          % (SCAN_VCTRL, figures["band_step_max_pct"], SEARCH_COUNT, figures["search_residual_pct"]))
    wrong, stalls = 0, 0
    for name, case in cases.items():
        result = results[name]
        report(case, result)
        tag = name + "_"
        if case.aimed is not None:
            figures[tag + "aimed_error_ps"] = 1e12 * case.aimed
            wrong_sign = am.wrong_charge(case.aimed, result["first_sign"])
            wrong += wrong_sign
            figures[tag + "wrong_first_charge"] = int(wrong_sign)
        if result["first_error"] is not None:
            figures[tag + "first_error_ps"] = 1e12 * result["first_error"]
        figures[tag + "first_vctrl_move_mv"] = 1e3 * result["first_move"]
        figures[tag + "first_charge_sign"] = result["first_sign"]
        figures[tag + "count_errors"] = result["count_errors"]
        figures[tag + "short_phases"] = result["short_phases"]
        figures[tag + "short_threshold_ps"] = 1e12 * result["short_threshold"]
        for key in ("shortest_low", "shortest_high"):
            if result[key] is not None:
                figures[tag + key + "_ps"] = 1e12 * result[key]
        figures[tag + "longest_window_ps"] = 1e12 * result["longest_window"]
        figures[tag + "open_windows"] = result["open_windows"]
        if case.no_ref:
            figures[tag + "bound_windows"] = sum(1 for row in result["rows"] if row["action"] == am.BOUND)
        if "drift" in result:
            figures[tag + "vctrl_drift_mv_per_period"] = 1e3 * result["drift"]
            figures[tag + "div_stalled"] = int(result["div_stalled"])
            stalls += result["div_stalled"]
        figures[tag + "cpu_minutes"] = case.cpu / 60

    # window bound from the runs with no reference
    names = list(results)
    longest, where = am.largest([r["longest_window"] for r in results.values()])
    try:
        bound = am.window_bound([[(None if row["close"] is None else row["close"] - row["open"], row["action"])
                                  for row in results[name]["rows"]] for name in names if cases[name].no_ref])
    except MeasureError as error:
        bound = None
        unbounded = str(error)
    open_windows = sum(r["open_windows"] for r in results.values())
    figures.update({
        "count_errors": sum(r["count_errors"] for r in results.values()),
        "short_phases": sum(r["short_phases"] for r in results.values()),
        "longest_window_ps": 1e12 * longest,
        "open_windows": open_windows,
        "wrong_first_charges": wrong,
        "div_stalls": stalls,
        "bench_cpu_minutes": cpu / 60,
    })
    if bound is not None:
        figures["window_bound_ps"] = 1e12 * bound
        figures["longest_window_over_bound_ps"] = 1e12 * am.over_bound(longest, bound)
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))
    print("longest window: %s, %.1f ps%s" % (names[where], 1e12 * longest,
                                              ", counted to the end of its run" if open_windows else ""))
    if bound is None:
        print("window bound: not measured, %s" % unbounded)
        sys.exit(1)


if __name__ == "__main__":
    main()
