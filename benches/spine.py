#!/usr/bin/env python3
"""Spine testbench: duty-cycle correction over mismatch seeds, delay, power, driver strength and ladder check."""

import argparse
import importlib.util
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# One BLAS thread: with ngspice on the other cores, spinning BLAS threads make the
# line's small filament solves slow down many times over.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
sys.path.insert(0, str(ROOT))

from licspine import line, spice, spine_measure  # noqa: E402

SOURCE_EDGE = 15e-12
SOURCE_OHMS = 100
SOURCE_START = 20e-12
CYCLES = 10
SKIP = 4
SEEDS = range(1, 9)
WORKERS = 2
FREQUENCY = 5.0e9
FREQUENCY_LOW = 3.75e9
DRIVER_NODES = ("rx", "taper1", "taper2", "pre")
MAX_STEP = "1p"
REFERENCE_MM = 0.2
REFERENCE = "spine_line_ref"
COST_CYCLES = 20
COST_STEP = "2p"


def clock_source(tag, duty, frequency):
    """Pulse source through a source resistance into a clk-buffer-like inverter, driving in_TAG.

    The buffer inverts, so the source runs at 1 - duty to give `duty` at in_TAG.
    """
    period = 1.0 / frequency
    width = (1.0 - duty) * period - SOURCE_EDGE
    return [
        "Vsrc_%s src_%s 0 PULSE(0 {vdd} %g %g %g %g %g)"
        % (tag, tag, SOURCE_START, SOURCE_EDGE, SOURCE_EDGE, width, period),
        "Rsrc_%s src_%s gate_%s %g" % (tag, tag, tag, SOURCE_OHMS),
        "Nbp_%s in_%s gate_%s vbuf vbuf pmos_slvt l=20n nfin=7 delvtrand={mismatch*agauss(0,0.0121,1)}" % (tag, tag, tag),
        "Nbn_%s in_%s gate_%s 0 0 nmos_slvt l=20n nfin=6 delvtrand={mismatch*agauss(0,0.0131,1)}" % (tag, tag, tag),
        # divider input that shares the clk net
        "Ndp_%s div_%s in_%s vbuf vbuf pmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}" % (tag, tag, tag),
        "Ndn_%s div_%s in_%s 0 0 nmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}" % (tag, tag, tag),
        "Cw_in_%s in_%s 0 {0.15f + wire_scale*(0.4f + 10*0.2f)}" % (tag, tag),
        "Cw_div_%s div_%s 0 {0.15f + wire_scale*0.2f}" % (tag, tag),
    ]


def spine_case(tag, duty, frequency, subckt="spine"):
    """Source, one spine on its own supply, and a receiver-sized load on its output."""
    return clock_source(tag, duty, frequency) + [
        "Vsp_%s vsp_%s 0 {vdd}" % (tag, tag),
        "Xspine_%s in_%s out_%s vsp_%s 0 %s" % (tag, tag, tag, tag, subckt),
        "Nop_%s load_%s out_%s vsp_%s vsp_%s pmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}"
        % (tag, tag, tag, tag, tag),
        "Non_%s load_%s out_%s 0 0 nmos_slvt l=20n nfin=2 delvtrand={mismatch*agauss(0,0.0226,1)}" % (tag, tag, tag),
        "Cw_out_%s out_%s 0 {0.15f + wire_scale*(0.2f + 10*0.2f)}" % (tag, tag),
        "Cw_load_%s load_%s 0 {0.15f + wire_scale*0.2f}" % (tag, tag),
    ]


def driver_levels(prefix, high_in):
    """Logic levels (0 or 1) of one driver's internal nodes for a settled input."""
    levels, level = {}, high_in
    for node in DRIVER_NODES:
        level = 1 - level
        levels["%s.%s" % (prefix, node)] = level
    return levels


def spine_levels(prefix, high_in):
    levels = {}
    for segment in (1, 2, 3):
        levels.update(driver_levels("%s.xdrive%d" % (prefix, segment), high_in))
        high_in = 1 - high_in
        levels["%s.drive%d" % (prefix, segment)] = high_in
        levels["%s.far%d" % (prefix, segment)] = high_in
    return levels


def nodeset(levels, vdd):
    """Nodesets so the operating point needs no gmin stepping, which the large drivers otherwise do."""
    return ".nodeset " + " ".join("v(%s)=%g" % (node, level * vdd) for node, level in levels.items())


def start_levels(tag, vdd):
    """The state with the source low, which puts in_TAG high."""
    levels = {"in_%s" % tag: 1, "out_%s" % tag: 1}
    levels.update(spine_levels("xspine_%s" % tag, 1))
    return nodeset(levels, vdd)


def probes(tag):
    return ["v(in_%s)" % tag, "v(xspine_%s.far1)" % tag, "v(xspine_%s.far3)" % tag, "i(vsp_%s)" % tag]


def transient(cases, frequency, vdd, data, preamble, cycles=CYCLES, max_step=MAX_STEP, cost=False):
    """Deck text for one transient of several spine cases, written to `data` by wrdata."""
    body = [preamble, "Vbuf vbuf 0 {vdd}"]
    vectors = []
    for tag, duty, subckt in cases:
        body += spine_case(tag, duty, frequency, subckt)
        body.append(start_levels(tag, vdd))
        vectors += probes(tag)
    stop = SOURCE_START + cycles / frequency
    body += [
        ".options method=trap",
        ".control",
        "tran 0.5p %g 0 %s" % (stop, max_step),
        "wrdata %s %s" % (data, " ".join(vectors)),
    ]
    if cost:
        body.append("rusage time accept rejected")
    body += ["echo licspine_done", ".endc", ".end"]
    return "* spine transient\n" + "\n".join(body) + "\n"


class Waves:
    """Columns of one transient, by case tag."""

    def __init__(self, path, tags):
        columns = spice.read_wrdata(path, 4 * len(tags))
        self.time = columns[0]
        self.cases = {tag: columns[1 + 4 * k: 5 + 4 * k] for k, tag in enumerate(tags)}

    def duties(self, tag, level):
        node_in, far1, far3, _ = self.cases[tag]
        return [spine_measure.settled_duty(self.time, v, level, SKIP) for v in (node_in, far1, far3)]

    def delay(self, tag, level):
        node_in, _, far3, _ = self.cases[tag]
        return spine_measure.edge_delay(self.time, node_in, far3, level, inverted=True, skip=SKIP)

    def power(self, tag, vdd, frequency):
        current = -self.cases[tag][3]
        stop = self.time[-1]
        start = stop - (CYCLES - SKIP) / frequency
        return vdd * spine_measure.window_mean(self.time, current, start, stop)


def driver_deck(preamble, vdd, driver="spine_driver"):
    """Operating points of one driver pulling up and one pulling down, output held at mid-rail."""
    return "\n".join([
        "* spine driver output resistance", preamble,
        "Vhigh hi 0 {vdd}",
        "Vlow lo 0 0",
        "Vup up 0 {vdd/2}",
        "Vdown down 0 {vdd/2}",
        "Xup lo up vdd 0 %s" % driver,
        "Xdown hi down vdd 0 %s" % driver,
        nodeset({**driver_levels("xup", 0), **driver_levels("xdown", 1)}, vdd),
        "Vdd vdd 0 {vdd}",
        ".control",
        "op",
        "let ohms_up = %g/i(vup)" % (vdd / 2),
        "let ohms_down = -%g/i(vdown)" % (vdd / 2),
        "print ohms_up ohms_down",
        "echo licspine_done",
        ".endc", ".end", ""])


def input_deck(preamble, vdd, ramp=40e-12):
    """Charge drawn by the spine input over a full rising ramp, for its input capacitance."""
    return "\n".join([
        "* spine input capacitance", preamble,
        "Vdd vdd 0 {vdd}",
        "Vin in 0 PWL(0 0 20p 0 %g {vdd})" % (20e-12 + ramp),
        "Xspine in out vdd 0 spine",
        nodeset({"out": 0, **spine_levels("xspine", 0)}, vdd),
        "Cw_out out 0 {0.15f + wire_scale*(0.2f + 10*0.2f)}",
        ".options method=trap",
        ".control",
        "tran 0.2p %g 0 0.5p" % (40e-12 + 2 * ramp),
        "let charge = -integ(i(vin))",
        "let input_ff = charge[length(charge) - 1]/%g*1e15" % vdd,
        "print input_ff",
        "echo licspine_done",
        ".endc", ".end", ""])


def run_transient(corner, name, cases, frequency, seed, mismatch):
    folder = corner.workdir / "sub" / name
    preamble = corner.preamble(seed=seed, mismatch=mismatch, extra=["spine"])
    deck = transient(cases, frequency, corner.vdd, "waves.dat", preamble)
    spice.run(deck, name, folder)
    return Waves(folder / "waves.dat", [tag for tag, _, _ in cases])


# Ladder section length

def spine_variant(name, segment):
    """The spine of circuits/spine.sp under another name, with `segment` as its line."""
    text = (ROOT / "circuits" / "spine.sp").read_text()
    text, count = re.subn(r"\bspine_line\b", segment, text)
    if count != 3:
        raise spice.SimError("circuits/spine.sp: expected three spine_line instances, found %d" % count)
    return re.sub(r"(?im)^(\.(?:subckt|ends)\s+)spine\b", r"\g<1>" + name, text)


def committed_ladder(netlist=None):
    """Segment length in mm and section count of circuits/spine_line.sp.

    The netlist that signoff hands over has no comments, so the title is read from
    the schematic and the section count is checked against the netlist's own cell.
    """
    name, length, sections = line.ladder_shape((ROOT / "circuits" / "spine_line.sp").read_text())
    if name != "spine_line":
        raise spice.SimError("circuits/spine_line.sp holds %s, not spine_line" % name)
    if netlist is not None:
        cell = re.search(r"(?ms)^\.subckt spine_line\b.*?^\.ends\b", Path(netlist).read_text())
        found = len(re.findall(r"(?m)^L\d+ ", cell.group(0))) if cell else 0
        if found != sections:
            raise spice.SimError("%s: spine_line has %d sections, the schematic %d" % (netlist, found, sections))
    return length, sections


def ladder_cells(params, length, name, spine, section_mm=None, sections=None):
    """A ladder made by the generator and a spine built on it, as netlist text."""
    return line.ladder(params, length, section_mm=section_mm, sections=sections, name=name) \
        + spine_variant(spine, name)


def ladder_figures(corner, preamble, spine, name):
    """Correction and delay of the 44 % and 56 % cases at 5.0 GHz, mismatch off."""
    folder = corner.workdir / "sub" / name
    cases = [("d44", 0.44, spine), ("d56", 0.56, spine)]
    spice.run(transient(cases, FREQUENCY, corner.vdd, "waves.dat", preamble), name, folder)
    waves = Waves(folder / "waves.dat", [tag for tag, _, _ in cases])
    level = corner.vdd / 2
    corrections, delays = {}, {}
    for tag, _, _ in cases:
        d_in, _, d_far = waves.duties(tag, level)
        corrections[tag] = spine_measure.correction(d_in, d_far)
        delays[tag] = waves.delay(tag, level) * 1e12
    return corrections, delays


def ladder_cost(corner, preamble, spine, name):
    """CPU seconds and time points of one spine at 50 % for 20 cycles with the loop bench's 2 ps step."""
    folder = corner.workdir / "sub" / name
    deck = transient([("d50", 0.50, spine)], FREQUENCY, corner.vdd, "waves.dat", preamble,
                     cycles=COST_CYCLES, max_step=COST_STEP, cost=True)
    return spine_measure.run_cost(spice.run(deck, name, folder).text)


def compare_ladders(figures, reference):
    """Largest differences in correction (points) and delay (ps) from the reference ladder's figures."""
    return (spine_measure.largest_difference(figures[0], reference[0]),
            spine_measure.largest_difference(figures[1], reference[1]))


def print_figures(label, figures):
    corrections, delays = figures
    for tag in sorted(corrections):
        print("# %s, %s: correction %+.3f points, delay %.2f ps" % (label, tag, corrections[tag], delays[tag]))


def ladder_check(corner, params):
    """The committed ladder against a 0.2 mm ladder from the same generator, made here in the run folder."""
    length, sections = committed_ladder(corner.netlist)
    path = corner.workdir / (REFERENCE + ".sp")
    path.write_text(ladder_cells(params, length, REFERENCE, "spine_ref", section_mm=REFERENCE_MM))
    preamble = corner.preamble(seed=1, mismatch=False, extra=["spine"]) + ".include %s\n" % path
    figures = ladder_figures(corner, preamble, "spine", "ladder")
    reference = ladder_figures(corner, preamble, "spine_ref", "ladder_ref")
    print_figures("ladder of %d sections" % sections, figures)
    print_figures("reference ladder", reference)
    duty, delay = compare_ladders(figures, reference)
    print("ladder_sections = %d" % sections)
    print("ladder_duty_diff_pts = %.4f" % duty)
    print("ladder_delay_diff_ps = %.3f" % delay)
    print("ladder_cpu_s = %.2f" % ladder_cost(corner, preamble, "spine", "cost")["seconds"])
    print("ladder_reference_cpu_s = %.2f" % ladder_cost(corner, preamble, "spine_ref", "cost_ref")["seconds"])


def ladder_study(corner_name, counts, workdir):
    """Each section count against the 0.2 mm ladder at one corner, outside signoff."""
    spec = importlib.util.spec_from_file_location("spine_sweep", ROOT / "benches" / "spine_sweep.py")
    sweep = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(sweep)
    corner = sweep.standalone_corner(corner_name, workdir)
    length, _ = committed_ladder()
    params = line.derive()
    cells = ladder_cells(params, length, REFERENCE, "spine_ref", section_mm=REFERENCE_MM)
    for count in counts:
        cells += ladder_cells(params, length, "spine_line_%d" % count, "spine_%d" % count, sections=count)
    preamble = corner.preamble(seed=1, mismatch=False) + cells
    reference = ladder_figures(corner, preamble, "spine_ref", "ladder_ref")
    reference_cost = ladder_cost(corner, preamble, "spine_ref", "cost_ref")
    print_figures("%s, reference ladder" % corner.name, reference)
    print("# %s reference: %.2f s, %d accepted and %d rejected time points"
          % (corner.name, reference_cost["seconds"], reference_cost["accepted"], reference_cost["rejected"]))
    print("# corner sections section_mm duty_diff_pts delay_diff_ps cpu_s accepted rejected")
    for count in counts:
        figures = ladder_figures(corner, preamble, "spine_%d" % count, "ladder_%d" % count)
        cost = ladder_cost(corner, preamble, "spine_%d" % count, "cost_%d" % count)
        print_figures("%s, %d sections" % (corner.name, count), figures)
        duty, delay = compare_ladders(figures, reference)
        print("%s %d %.3f %.4f %.3f %.2f %d %d"
              % (corner.name, count, length / count, duty, delay,
                 cost["seconds"], cost["accepted"], cost["rejected"]), flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="run only the ladder study at this corner, outside signoff")
    parser.add_argument("--sections", type=int, nargs="+", help="section counts a segment for the study")
    parser.add_argument("--workdir", type=Path, default=ROOT / "build" / "spine_ladders")
    args = parser.parse_args()
    if args.corner or args.sections:
        if not (args.corner and args.sections):
            parser.error("the ladder study needs both --corner and --sections")
        ladder_study(args.corner, args.sections, args.workdir)
        return

    corner = spice.Corner.from_env()
    level = corner.vdd / 2
    cases = [("d44", 0.44, "spine"), ("d56", 0.56, "spine")]

    # mismatch seeds at both ends of the range
    jobs = [(frequency, seed) for frequency in (FREQUENCY, FREQUENCY_LOW) for seed in SEEDS]

    def seed_run(job):
        frequency, seed = job
        name = "seed%d_%dmhz" % (seed, round(frequency / 1e6))
        waves = run_transient(corner, name, cases, frequency, seed, True)
        results = {}
        for tag, _, _ in cases:
            d_in, _, d_far = waves.duties(tag, level)
            results[tag] = (d_in, d_far, spine_measure.correction(d_in, d_far))
        return job, results

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        outcomes = list(pool.map(seed_run, jobs))

    for (frequency, seed), results in outcomes:
        for tag, (d_in, d_far, corr) in results.items():
            print("# %.2f GHz seed %d %s: in %.2f %%, far end %.2f %%, correction %+.2f points"
                  % (frequency / 1e9, seed, tag, d_in, d_far, corr))
    for frequency, suffix in ((FREQUENCY, ""), (FREQUENCY_LOW, "_low")):
        for tag, label in (("d44", "44"), ("d56", "56")):
            worst = spine_measure.worst(
                results[tag][2] for (f, _), results in outcomes if f == frequency)
            print("correction_%s%s_pts = %.3f" % (label, suffix, worst))

    # nominal delay and power
    nominal = run_transient(corner, "nominal", [("d50", 0.50, "spine")], FREQUENCY, 1, False)
    print("spine_delay_ps = %.2f" % (nominal.delay("d50", level) * 1e12))
    print("spine_power_mw = %.3f" % (nominal.power("d50", corner.vdd, FREQUENCY) * 1e3))

    # driver and input
    preamble = corner.preamble(seed=1, mismatch=False, extra=["spine"])
    ohms = spice.run(driver_deck(preamble, corner.vdd), "driver", corner.workdir / "sub" / "driver")
    print("driver_ohms = %.2f" % max(ohms.get("ohms_up"), ohms.get("ohms_down")))
    print("driver_up_ohms = %.2f" % ohms.get("ohms_up"))
    print("driver_down_ohms = %.2f" % ohms.get("ohms_down"))
    load = spice.run(input_deck(preamble, corner.vdd), "input", corner.workdir / "sub" / "input")
    print("spine_input_ff = %.3f" % load.get("input_ff"))

    # committed ladder against the 0.2 mm one
    params = line.derive()
    ladder_check(corner, params)

    # line at this corner's spread
    params = params.scaled(corner.res_scale, corner.cap_scale, corner.ind_scale)
    print("z0_ohms = %.2f" % params.z0)
    print("velocity_mm_per_ns = %.2f" % (params.velocity * 1e-6))


if __name__ == "__main__":
    main()
    print("bench_cpu_minutes = %.2f" % spice.children_cpu_minutes())
