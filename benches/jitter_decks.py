"""Decks for the jitter estimate: ring kicks, bias-point noise and the steady blocks."""

import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from licspine import jitter, spice  # noqa: E402
from licspine.measure import crossings  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import ring  # noqa: E402

CORNER = "ss_0p665v_105c"
WORKERS = 2

# ring kicks
KICKS = 24
KICK_SPACING = 3
KICK_CHARGE = 0.05e-15
KICK_WIDTH = 2e-12
KICK_START = 1.0e-9
STEPS_A_PERIOD = 200
KINDS = {"stage": "a", "mux": "x", "sharpener": "fbi"}
# The linearity check kicks the stage node again at twice the charge at 5.0 GHz only.
LINEARITY_KIND = "stage"

# Every node that switches is pinned in the noise decks. The nodes without a kicked
# transient of their own take the sensitivity of their kind, moved in time by the
# delay between their rising edges and the kicked node's.
PINNED = {"a": "stage", "b": "stage", "fbr": "stage", "x": "mux", "pf": "mux",
          "fbm": "sharpener", "fbi": "sharpener"}
SNAPSHOTS = 24
PIN_OHMS = 1.0
NOISE_SWEEP = "dec 3 1e4 1e10 1"

# steady blocks
VBIAS_SWEEP = "dec 5 1e3 1e10 1"
PUMP_SWEEP = "dec 5 1e3 1e10 1"
PROBES = ["v(x0.%s)" % node for node in PINNED] + ["v(fb0)", "v(vbp0)", "v(vbn0)", "i(vdd0)"]


def ring_deck(c, band, vctrl, period, kick_node=None, charge=0.0):
    """The ring bench's loaded ring, free running, with a train of charge kicks on one
    node. A kick-free deck carries the same source at zero charge, so both runs take
    the same breakpoints."""
    step = period / STEPS_A_PERIOD
    times = kick_times(period)
    stop = times[-1] + (KICK_SPACING + 1) * period
    node = "x0.%s" % (kick_node or "a")
    peak = 2 * charge / KICK_WIDTH
    points = ["0 0"]
    for t in times:
        points += ["%.6e 0" % (t - KICK_WIDTH / 2), "%.6e %.6e" % (t, peak),
                   "%.6e 0" % (t + KICK_WIDTH / 2)]
    lines = [ring.common(c, vctrl),
             "Vsel selsrc 0 0",
             "Vref refsrc 0 0",
             ring.ring_instance(0, band, buffered_ref=False),
             "Ikick 0 %s PWL(%s)" % (node, " ".join(points)),
             ".control",
             "tran %g %g uic" % (step, stop),
             "wrdata ring.txt " + " ".join(PROBES),
             "echo licspine_done",
             ".endc", ".end"]
    return "\n".join(lines) + "\n"


def kick_times(period):
    """Kick times that walk once through the period, KICK_SPACING periods apart."""
    spacing = (KICK_SPACING + 1.0 / KICKS) * period
    return KICK_START + spacing * np.arange(KICKS)


def ring_run(c, name, band, vctrl, period, kick_node=None, charge=0.0):
    deck = ring_deck(c, band, vctrl, period, kick_node, charge)
    result = spice.run(deck, name, c.workdir / "jitter" / name)
    data = spice.read_wrdata(result.log.parent / "ring.txt", len(PROBES))
    return data, result.cpu


def rising(t, v, level):
    return crossings(t, v, level, "rise")


def snapshot_deck(c, band, state):
    """The ring frozen at one point of its cycle: switching nodes pinned through 1 ohm
    and the starving biases held by ideal sources, so only the ring's own devices
    contribute. One noise run a pinned node."""
    lines = [ring.common(c, 0.35),
             "Vsel selsrc 0 0",
             "Vref refsrc 0 0",
             ring.ring_instance(0, band, buffered_ref=False)]

    # the instance's own bias is replaced by ideal sources
    text = "\n".join(lines)
    bias = "Xb0 vctrl en vbp0 vbn0 vdd0 0 vbias\n"
    if bias not in text:
        raise spice.SimError("the ring bench's instance no longer names its bias as expected")
    lines = text.replace(bias, "")
    body = [lines,
            "Vbp vbp0 0 %.6f" % state["vbp"],
            "Vbn vbn0 0 %.6f" % state["vbn"]]
    for node in PINNED:
        body += ["Vpin_%s pin_%s 0 dc %.6f ac 1" % (node, node, state[node]),
                 "Rpin_%s pin_%s x0.%s %g noisy=0" % (node, node, node, PIN_OHMS)]
    control = [".control", "set sqrnoise", "set filetype=ascii"]
    for node in PINNED:
        control += ["noise v(x0.%s,pin_%s) Vpin_%s %s" % (node, node, node, NOISE_SWEEP),
                    "setplot noise1",
                    "write noise_%s.raw all" % node,
                    "destroy all"]
    control += ["echo licspine_done", ".endc", ".end"]
    return "\n".join(body + control) + "\n"


def snapshot_run(c, name, band, state):
    result = spice.run(snapshot_deck(c, band, state), name, c.workdir / "jitter" / name)
    spectra = {}
    for node in PINNED:
        spectra[node] = spice.read_noise_raw(result.log.parent / ("noise_%s.raw" % node))
    return spectra, result.cpu


def ring_estimate(c, band, vctrl, frequency, tag, pool, linearity=False):
    """Sensitivities and bias-point noise of the ring at one lock point."""
    period = 1.0 / frequency
    level = c.vdd / 2
    jobs = {"reference": pool.submit(ring_run, c, "%s_free" % tag, band, vctrl, period)}
    for kind, node in KINDS.items():
        jobs[kind] = pool.submit(ring_run, c, "%s_kick_%s" % (tag, kind), band, vctrl, period,
                                 node, KICK_CHARGE)
    if linearity:
        jobs["double"] = pool.submit(ring_run, c, "%s_kick_double" % tag, band, vctrl, period,
                                     KINDS[LINEARITY_KIND], 2 * KICK_CHARGE)
    runs = {name: job.result() for name, job in jobs.items()}
    cpu = sum(run[1] for run in runs.values())

    reference = runs["reference"][0]
    t = reference[0]
    column = {name: k + 1 for k, name in enumerate([n for n in PINNED] + ["fb", "vbp", "vbn", "supply"])}
    ref_edges = rising(t, reference[column["fbi"]], level)
    measured = jitter.mean_period(ref_edges)
    kicks = kick_times(period)
    isf = {}
    for kind in list(KINDS) + (["double"] if linearity else []):
        data = runs[kind][0]
        edges = rising(data[0], data[column["fbi"]], level)
        charge = 2 * KICK_CHARGE if kind == "double" else KICK_CHARGE
        shifts = jitter.kick_shifts(ref_edges, edges, kicks)
        phases = jitter.kick_phases(ref_edges, kicks)
        isf[kind] = jitter.Sensitivity(phases, shifts / charge, measured)

    # snapshots over one settled cycle, timed from a rising fbi edge
    start = ref_edges[len(ref_edges) // 2]
    phases = measured * np.arange(SNAPSHOTS) / SNAPSHOTS
    states = []
    for phase in phases:
        state = {node: float(np.interp(start + phase, t, reference[column[node]])) for node in PINNED}
        state["vbp"] = float(np.interp(start + phase, t, reference[column["vbp"]]))
        state["vbn"] = float(np.interp(start + phase, t, reference[column["vbn"]]))
        states.append(state)
    shifts = {}
    for node, kind in PINNED.items():
        edges = rising(t, reference[column[node]], level)
        kind_edges = rising(t, reference[column[KINDS[kind]]], level)
        shifts[node] = jitter.edge_delay(edges, kind_edges, measured)
    snaps = list(pool.map(lambda item: snapshot_run(c, "%s_snap_%02d" % (tag, item[0]), band, item[1]),
                          enumerate(states)))
    cpu += sum(s[1] for s in snaps)

    sensitivity, noise = {}, {}
    for node, kind in PINNED.items():
        sensitivity[node] = isf[kind].at(phases - shifts[node])
        noise[node] = [s[0][node] for s in snaps]
    lin = jitter.linearity(isf[LINEARITY_KIND], isf["double"]) if linearity else None
    ring_noise = jitter.gathered(sensitivity, noise, measured / SNAPSHOTS, PIN_OHMS)
    span = (t >= ref_edges[1]) & (t <= ref_edges[-1])
    current = -float(np.trapezoid(reference[column["supply"]][span], t[span]) / (t[span][-1] - t[span][0]))
    return {"period": measured, "isf": isf, "noise": ring_noise, "linearity": lin, "cpu": cpu,
            "current": current}


def vbias_deck(c, vctrl):
    """The bias generator at the lock value into the ring's starving gates, noise at vbn
    and vbp with vctrl as the input."""
    lines = [c.preamble().rstrip(),
             "Vdd vdd 0 {vdd}",
             "Ven en 0 {vdd}",
             "Vctrl vctrl 0 dc %.6f ac 1" % vctrl,
             "Xb vctrl en vbp vbn vdd 0 vbias",
             # route only: the starving gates' own capacitance would filter more
             "Cvbp vbp 0 {0.15f + wire_scale*(1.2f + 15*0.2f)}",
             "Cvbn vbn 0 {0.15f + wire_scale*(1.2f + 15*0.2f)}",
             ".control", "set sqrnoise", "set filetype=ascii",
             "noise v(vbn) Vctrl %s" % VBIAS_SWEEP,
             "setplot noise1", "write noise_vbn.raw all", "destroy all",
             "noise v(vbp) Vctrl %s" % VBIAS_SWEEP,
             "setplot noise1", "write noise_vbp.raw all",
             "echo licspine_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def vbias_run(c, vctrl, tag):
    result = spice.run(vbias_deck(c, vctrl), "%s_vbias" % tag, c.workdir / "jitter" / ("%s_vbias" % tag))
    folder = result.log.parent
    return {node: spice.read_noise_raw(folder / ("noise_%s.raw" % node)) for node in ("vbn", "vbp")}, result.cpu


def pump_deck(c, vctrl):
    """The pump with both arms on and its output held at the lock value through 1 ohm.
    The reference is held low, so the switched-capacitor reference sits in its
    charging phase."""
    lines = [c.preamble().rstrip(),
             "Vdd vdd 0 {vdd}",
             "Vtrack track 0 {vdd}",
             "Vup up 0 {vdd}", "Vupb upb 0 0", "Vdn dn 0 {vdd}", "Vdnb dnb 0 0",
             "Vref ref 0 0",
             "Vpin pin 0 dc %.6f ac 1" % vctrl,
             "Rpin pin vctrl %g noisy=0" % PIN_OHMS,
             "Xp up upb dn dnb track ref vctrl vdd 0 cpump",
             ".control", "set sqrnoise", "set filetype=ascii",
             "noise v(vctrl,pin) Vpin %s" % PUMP_SWEEP,
             "setplot noise1", "write noise_pump.raw all",
             "echo licspine_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_run(c, vctrl, tag):
    result = spice.run(pump_deck(c, vctrl), "%s_pump" % tag, c.workdir / "jitter" / ("%s_pump" % tag))
    return spice.read_noise_raw(result.log.parent / "noise_pump.raw"), result.cpu


# reference buffer and the detector's reference path
# The reference buffer times the edge at the mux and the detector alike. The copy of
# the ring's fb buffer in the upper level and the detector's first gate time it for
# the detector alone.
EDGE_PERIOD = 0.6e-9
EDGE_STEP = 1e-12
EDGE_START = 0.2e-9
# kick times after the source edge starts, wide enough at ss for each path's last node
EDGE_WINDOWS = {"refbuf": np.linspace(-10e-12, 110e-12, 24), "pd": np.linspace(50e-12, 230e-12, 24)}
BUFFER_NODES = {"xr.n1": "refbuf", "xr.n3": "refbuf", "xr.n4": "refbuf", "ref": "refbuf",
                "refpdn": "pd", "refpd": "pd", "rn": "pd"}
EDGE_PINS = ["refin"] + list(BUFFER_NODES)
# The detector's feedback side (the ring's fb buffer and the fb gate) is a copy of its
# reference side, so the reference side's term is counted twice.
EDGE_COPIES = {"refbuf": 1, "pd": 2}
UPPER_LINES = ("Nrpp1", "Nrpn1", "Nrpp2", "Nrpn2", "Nrdp", "Nrdn",
               "Cw_ref", "Cw_refpdn", "Cw_refpd", "Cw_refd")
DETECTOR_LINES = ("Nrp1", "Nrp2", "Nrp3", "Nrn1", "Nrn2", "Nrn3", "Cw_rn", "Cw_rx")


def cell_lines(path, names, rename=None):
    """Element lines of a netlist by name, nets renamed where asked."""
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words and words[0] in names:
            if rename:
                words = [rename.get(w, w) for w in words]
            found[words[0]] = " ".join(words)
    missing = [n for n in names if n not in found]
    if missing:
        raise spice.SimError("%s lacks %s" % (path, ", ".join(missing)))
    return [found[n] for n in names]


def gate_loads(path, net, tag):
    """Every device of a netlist with its gate on net, copied as a MOS capacitor on that
    net with source and drain on its own rail."""
    loads = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 6 and words[0].startswith("N") and words[2] == net:
            rail = "vdd" if words[5].startswith("pmos") else "vss"
            params = [w for w in words[6:] if w.startswith(("l=", "nfin="))]
            loads.append("N%s_%s %s %s %s %s %s %s" % (tag, words[0], rail, net, rail, rail, words[5],
                                                       " ".join(params)))
    if not loads:
        raise spice.SimError("%s has no gate on %s" % (path, net))
    return loads


def edge_kicks():
    """(node, edge index, offset) of every kick. Edge 0 is left alone for the snapshots."""
    kicks = []
    for node, group in BUFFER_NODES.items():
        for offset in EDGE_WINDOWS[group]:
            kicks.append((node, len(kicks) + 1, offset))
    return kicks


def edge_deck(c, charge):
    """The reference buffer into its loop loads, the detector's reference path behind
    it, and one kick an edge, node after node and offset after offset."""
    circuits = ROOT / "circuits"
    kicks = edge_kicks()
    stop = EDGE_START + (len(kicks) + 2) * EDGE_PERIOD
    lines = [c.preamble().rstrip(),
             ".options method=trap",
             "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Ven en 0 {vdd}", "Vsel sel 0 0",
             "Vsrc refsrc 0 PULSE(0 {vdd} %g 20p 20p %g %g)" % (EDGE_START, EDGE_PERIOD / 2 - 20e-12,
                                                              EDGE_PERIOD),
             "Rsrc refsrc refin 50",
             "Xr refin ref en vdd vss refbuf"]
    lines += cell_lines(circuits / "licspine.sp", UPPER_LINES)
    lines += cell_lines(circuits / "pd.sp", DETECTOR_LINES, {"ref": "refpd"})
    lines += gate_loads(circuits / "ring.sp", "ref", "ring")
    lines += gate_loads(circuits / "cpump.sp", "ref", "pump")
    for n, node in enumerate(BUFFER_NODES):
        points = ["0 0"]
        for _, edge, offset in [k for k in kicks if k[0] == node]:
            t = EDGE_START + edge * EDGE_PERIOD + offset
            points += ["%.6e 0" % (t - KICK_WIDTH / 2), "%.6e %.6e" % (t, 2 * charge / KICK_WIDTH),
                       "%.6e 0" % (t + KICK_WIDTH / 2)]
        lines.append("Ik%d 0 %s PWL(%s)" % (n, node, " ".join(points)))
    lines += [".control",
              "tran %g %g" % (EDGE_STEP, stop),
              "wrdata edge.txt " + " ".join("v(%s)" % p for p in EDGE_PINS),
              "echo licspine_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def edge_run(c, name, charge):
    result = spice.run(edge_deck(c, charge), name, c.workdir / "jitter" / name)
    return spice.read_wrdata(result.log.parent / "edge.txt", len(EDGE_PINS)), result.cpu


def edge_snapshot_deck(c, state):
    """The buffer and the detector's reference path frozen at one point of the edge."""
    circuits = ROOT / "circuits"
    lines = [c.preamble().rstrip(),
             "Vdd vdd 0 {vdd}", "Vss vss 0 0", "Ven en 0 {vdd}", "Vsel sel 0 0",
             "Xr refin ref en vdd vss refbuf"]
    lines += cell_lines(circuits / "licspine.sp", UPPER_LINES)
    lines += cell_lines(circuits / "pd.sp", DETECTOR_LINES, {"ref": "refpd"})
    lines += gate_loads(circuits / "ring.sp", "ref", "ring")
    lines += gate_loads(circuits / "cpump.sp", "ref", "pump")
    for k, pin in enumerate(EDGE_PINS):
        lines += ["Vpin%d pin%d 0 dc %.6f ac 1" % (k, k, state[pin]),
                  "Rpin%d pin%d %s %g noisy=0" % (k, k, pin, PIN_OHMS)]
    lines += [".control", "set sqrnoise", "set filetype=ascii"]
    for k, pin in enumerate(EDGE_PINS):
        if pin in BUFFER_NODES:
            lines += ["noise v(%s,pin%d) Vpin%d %s" % (pin, k, k, NOISE_SWEEP),
                      "setplot noise1", "write noise_%d.raw all" % k, "destroy all"]
    lines += ["echo licspine_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def edge_snapshot_run(c, name, state):
    result = spice.run(edge_snapshot_deck(c, state), name, c.workdir / "jitter" / name)
    folder = result.log.parent
    spectra = {pin: spice.read_noise_raw(folder / ("noise_%d.raw" % k))
               for k, pin in enumerate(EDGE_PINS) if pin in BUFFER_NODES}
    return spectra, result.cpu


def edge_estimate(c, pool):
    """Timing noise that the reference buffer adds at the mux and that the detector's
    reference path adds at the detector, a reference edge each: (white variance s^2,
    frequency grid, flicker s^2/Hz) by group."""
    level = c.vdd / 2
    free_job = pool.submit(edge_run, c, "edge_free", 0.0)
    kick_job = pool.submit(edge_run, c, "edge_kick", KICK_CHARGE)
    free, free_cpu = free_job.result()
    kicked, kick_cpu = kick_job.result()
    column = {pin: k + 1 for k, pin in enumerate(EDGE_PINS)}

    def outputs(data):
        return (rising(data[0], data[column["ref"]], level),
                crossings(data[0], data[column["rn"]], level, "fall"))

    free_ref, free_rn = outputs(free)
    kick_ref, kick_rn = outputs(kicked)
    sensitivity = {}
    kicks = edge_kicks()
    for node, group in BUFFER_NODES.items():
        edges = np.array([edge for name, edge, _ in kicks if name == node])
        reference, moved = (free_ref, kick_ref) if group == "refbuf" else (free_rn, kick_rn)
        sensitivity[node] = jitter.edge_shifts(reference, moved, EDGE_START + edges * EDGE_PERIOD,
                                               EDGE_PERIOD) / KICK_CHARGE

    # snapshots of the first edge, which no kick has touched
    t = free[0]
    jobs = []
    for group, offsets in EDGE_WINDOWS.items():
        for k, offset in enumerate(offsets):
            state = {pin: float(np.interp(EDGE_START + offset, t, free[column[pin]])) for pin in EDGE_PINS}
            jobs.append(("edge_snap_%s_%02d" % (group, k), state))
    snaps = list(pool.map(lambda job: edge_snapshot_run(c, *job), jobs))
    cpu = free_cpu + kick_cpu + sum(s[1] for s in snaps)
    result = {}
    for group, offsets in EDGE_WINDOWS.items():
        nodes = [n for n, g in BUFFER_NODES.items() if g == group]
        mine = [s[0] for (name, _), s in zip(jobs, snaps) if name.startswith("edge_snap_%s_" % group)]
        result[group] = jitter.gathered({n: sensitivity[n] for n in nodes},
                                        {n: [s[n] for s in mine] for n in nodes},
                                        offsets[1] - offsets[0], PIN_OHMS)
    return result, sensitivity, cpu


# the estimate

RATIOS = (16, 12)
# the ring's term should take at most half of the 3.5 ps row
RING_SHARE = 1.75e-12
# Both arms drive vctrl for the detector's reset overlap in every window, so the
# pump's source noise reaches the filter for that long. It is not measured here.
PUMP_ON_TIME = 30e-12


def lock_point(model, params, ratio):
    from licspine import fits
    band, _ = fits.band_for(params.tuning_vctrl, params.tuning_freq, ratio / params.tref)
    return band, model.lock_vctrl(params, ratio, band)


def bias_referred(spectra):
    """The bias generator's devices referred to vctrl. A device moves vbn and vbp, each
    setting half of the period, so its two referred amplitudes are averaged."""
    referred = {}
    for node in ("vbn", "vbp"):
        frequency, devices, inoise = spectra[node]
        if inoise is None:
            raise spice.SimError("the bias noise run on %s has no input-referred spectrum" % node)
        gain = sum(total for total, _ in devices.values()) / inoise
        referred[node] = {name: (total / gain, flicker / gain) for name, (total, flicker) in devices.items()}
    names = set(referred["vbn"]) | set(referred["vbp"])
    zero = (np.zeros(frequency.size), np.zeros(frequency.size))
    average = {}
    for name in names:
        n, p = referred["vbn"].get(name, zero), referred["vbp"].get(name, zero)
        average[name] = tuple((np.sqrt(n[k]) + np.sqrt(p[k])) ** 2 / 4 for k in (0, 1))
    return frequency, average


def estimate(c, params, report=print):
    """Integrated jitter at each ratio's lock point and the worse of them, by source."""
    from licspine import model
    f = jitter.grid()
    fref = 1.0 / params.tref
    results = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        edges, _, edge_cpu = edge_estimate(c, pool)
        cpu = edge_cpu
        for ratio in RATIOS:
            band, vctrl = lock_point(model, params, ratio)
            tag = "n%d" % ratio
            bias_job = pool.submit(vbias_run, c, vctrl, tag)
            pump_job = pool.submit(pump_run, c, vctrl, tag)
            ring_part = ring_estimate(c, band, vctrl, params.frequency(band, vctrl), tag, pool,
                                      linearity=ratio == RATIOS[0])
            bias, bias_cpu = bias_job.result()
            pump, pump_cpu = pump_job.result()
            cpu += ring_part["cpu"] + bias_cpu + pump_cpu

            g, beta = model.loop_terms(params, ratio, band, vctrl)
            slope = abs(jitter.derivative(lambda v: 1.0 / params.frequency(band, v), vctrl, 1e-3))
            offset = model._zero_charge(params, vctrl, params.pump_trim)
            icp = abs(jitter.derivative(lambda e: params.charge(e, vctrl, params.pump_trim), offset, 1e-12))

            spectra = {}
            noise = ring_part["noise"]
            white, flicker = jitter.ring_increments(f, noise.white, noise.frequency, noise.flicker,
                                                    ratio, fref)
            shape = jitter.ring_transfer(f, fref, g, beta)
            spectra["ring"] = (white * shape, flicker * shape)

            frequency, devices = bias_referred(bias)
            white, flicker = jitter.split(frequency, devices, f)
            white, flicker = jitter.bias_increments(f, white, flicker, ratio, slope, fref)
            spectra["vbias"] = (white * shape, flicker * shape)

            frequency, devices, _ = pump
            devices = {k: (t / PIN_OHMS ** 2, fl / PIN_OHMS ** 2) for k, (t, fl) in devices.items()}
            white, flicker = jitter.split(frequency, devices, f)
            white, flicker = jitter.pump_errors(f, white[0], flicker, PUMP_ON_TIME, icp, fref)
            spectra["cpump"] = tuple(s * jitter.pump_transfer(f, fref, g, beta) for s in (white, flicker))

            for group, transfer in (("refbuf", jitter.reference_transfer), ("pd", jitter.pump_transfer)):
                part = edges[group]
                copies = EDGE_COPIES[group]
                white, flicker = jitter.edge_errors(f, copies * part.white,
                                                    copies * jitter.loglog(part.frequency, part.flicker, f), fref)
                shape_edge = transfer(f, fref, g, beta)
                spectra[group] = (white * shape_edge, flicker * shape_edge)

            shares = {group: (jitter.integrate(f, w), jitter.integrate(f, fl))
                      for group, (w, fl) in spectra.items()}
            total = math.sqrt(sum(w ** 2 + fl ** 2 for w, fl in shares.values()))
            results[ratio] = {"band": band, "vctrl": vctrl, "g": g, "beta": beta, "slope": slope,
                              "icp": icp, "ring": ring_part, "spectra": spectra, "shares": shares,
                              "total": total, "fout": ratio * fref}
    return results, cpu


def write_spectra(path, results):
    """Timing spectra at the output by ratio and source (s^2/Hz), for the phase-noise plot."""
    f = jitter.grid()
    with open(path, "w") as handle:
        handle.write("ratio,fout_hz,source,freq_hz,timing_psd\n")
        for ratio, r in results.items():
            for group, (white, flicker) in r["spectra"].items():
                for freq, value in zip(f, white + flicker):
                    handle.write("%d,%.6e,%s,%.6e,%.6e\n" % (ratio, r["fout"], group, freq, value))
