#!/usr/bin/env python3
"""Phase detector and charge pump bench, one corner per run."""

import csv
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from licspine import pdcp_measure as pm  # noqa: E402
from licspine import spice  # noqa: E402
from licspine.measure import crossings  # noqa: E402

TREF = 3.2e-9
FIRST = 1.2e-9          # first reference edge
BEFORE = 1.0e-9         # a cycle's charge window starts this long before its ref edge
EDGE = 20e-12           # source edge time
FB_EDGE = 10e-12
QUARTER = 50e-12        # sel opens and closes a quarter period from the fb edge at 5 GHz
SEEDS = range(1, 9)
WORKERS = 1             # signoff runs the wire_scale=2 copy alongside
CURVE_E = {0.20: [-50, -20, -5, 5, 20, 50], 0.35: [-50, -20, -5, -2, 0, 2, 5, 20, 50],
           0.50: [-50, -20, -5, 5, 20, 50]}
CURVE_VCTRL = [0.20, 0.35, 0.50]
TRIM_CODES = [0, 1, 2, 4, 8, -16, 15]
PUMP_NODES = ["x", "vg", "vgf", "nb", "vbp", "vrep", "pbm", "nbm", "vr"]


def pwl(points):
    return "pwl(" + " ".join("%.6e %.5g" % p for p in points) + ")"


class Deck:
    """Sources, blocks and probes for a run of reference cycles, each with its own e and code."""

    def __init__(self, corner, cycles, vhold=None, seed=1, mismatch=False, bias=None,
                 skew=0.0, probes=("ref", "fb")):
        self.corner = corner
        self.cycles = cycles
        self.vhold = vhold
        self.seed = seed
        self.mismatch = mismatch
        self.bias = bias or {}
        self.skew = skew
        self.probes = probes
        self.times = [FIRST + k * TREF for k in range(len(cycles))]
        self.stop = self.times[-1] + TREF - BEFORE + 0.2e-9

    def sources(self):
        vdd = self.corner.vdd
        ref = [(0, 0)]
        fb = [(0, vdd)]
        sel = [(0, 0)]
        first = pm.code_bits(self.cycles[0].get("code", 0))
        trim = [[(0, vdd * first[k])] for k in range(5)]
        en = [(0, vdd if self.cycles[0].get("en", True) else 0)]
        for t, cyc in zip(self.times, self.cycles):
            # fb source edge placed so that the port offset comes out near the target
            edge = t + cyc["e"] * 1e-12 - self.skew
            if cyc.get("ref", True):
                ref += [(t - EDGE / 2, 0), (t + EDGE / 2, vdd),
                        (t + TREF / 2 - EDGE / 2, vdd), (t + TREF / 2 + EDGE / 2, 0)]
            fb += [(edge - 2 * QUARTER - FB_EDGE / 2, vdd), (edge - 2 * QUARTER + FB_EDGE / 2, 0),
                   (edge - FB_EDGE / 2, 0), (edge + FB_EDGE / 2, vdd),
                   (edge + 2 * QUARTER - FB_EDGE / 2, vdd), (edge + 2 * QUARTER + FB_EDGE / 2, 0),
                   (edge + 4 * QUARTER - FB_EDGE / 2, 0), (edge + 4 * QUARTER + FB_EDGE / 2, vdd)]
            sel += [(edge - QUARTER - FB_EDGE / 2, 0), (edge - QUARTER + FB_EDGE / 2, vdd),
                    (edge + QUARTER - FB_EDGE / 2, vdd), (edge + QUARTER + FB_EDGE / 2, 0)]
            bits = pm.code_bits(cyc.get("code", 0))
            change = t - TREF / 4
            for k in range(5):
                if bits[k] != (trim[k][-1][1] > 0):
                    level = trim[k][-1][1]
                    trim[k] += [(change - EDGE / 2, level), (change + EDGE / 2, vdd * bits[k])]
            if "en_fall" in cyc:
                drop = edge + cyc["en_fall"] * 1e-12
                en += [(drop - EDGE / 2, vdd), (drop + EDGE / 2, 0)]
        # the source resistor stands for the reference's own output impedance
        lines = ["Vrefsrc refsrc 0 %s" % pwl(ref), "Rrefsrc refsrc refin 50", "Crefin refin 0 10f",
                 "Vfbsrc fbsrc 0 %s" % pwl(fb), "Rfbsrc fbsrc fbin 50", "Cfbin fbin 0 5f",
                 "Vsel sel 0 %s" % pwl(sel), "Ven en 0 %s" % pwl(en)]
        for k in range(5):
            lines.append("Vtrim%d trim%d 0 %s" % (k, k, pwl(trim[k])))
        return lines

    def text(self):
        c = self.corner
        vdd = c.vdd
        lines = [c.preamble(seed=self.seed, mismatch=self.mismatch).rstrip(),
                 ".options method=trap reltol=1e-4 trtol=1",
                 "Vdd vdd 0 %g" % vdd, "Vddpd vddpd 0 %g" % vdd, "Vddcp vddcp 0 %g" % vdd,
                 "Vpreset preset 0 0"]
        lines += self.sources()
        lines += [
            "Xrefbuf refin ref vdd vdd 0 refbuf",
            # the ring's fb buffer, two inverters
            "Nfb1p fbm fbin vdd vdd pmos_rvt l=20n nfin=2",
            "Nfb1n fbm fbin 0 0 nmos_rvt l=20n nfin=2",
            "Nfb2p fb fbm vdd vdd pmos_rvt l=20n nfin=4",
            "Nfb2n fb fbm 0 0 nmos_rvt l=20n nfin=4",
            "Cfbm fbm 0 0.5f",
            "Cfb fb 0 1f",
            "Xpd ref fb sel trim0 trim1 trim2 trim3 trim4 en up upb dn dnb early wide vddpd 0 pd",
            "Xcp up upb dn dnb en ref vctrl vddcp 0 cpump",
            "Xfilter vctrl preset vdd 0 filter",
            # the bias generator's input device
            "Nvbias vdd vctrl 0 0 nmos_rvt l=40n nfin=4",
            "Cearly early 0 1f", "Cwide wide 0 1f",
        ]
        if self.vhold is not None:
            lines.append("Vhold vctrl 0 %g" % self.vhold)
        # The run starts with uic from these nodes, because the op point of the detector's
        # keepers and latches together with the pump does not converge.
        start = self.cycles[0].get("vctrl", 0.35) if self.vhold is None else self.vhold
        ics = ["v(xpd.ub)=%g" % vdd, "v(xpd.db)=%g" % vdd, "v(vdd)=%g" % vdd,
               "v(vddpd)=%g" % vdd, "v(vddcp)=%g" % vdd, "v(vctrl)=%g" % start,
               "v(xfilter.vm)=%g" % start, "v(xfilter.presetb)=%g" % vdd, "v(en)=%g" % vdd]
        ics += ["v(xcp.%s)=%g" % (node, value) for node, value in self.bias.items()]
        lines.append(".ic " + " ".join(ics))
        return "\n".join(lines) + "\n"

    def control(self, data):
        vectors = " ".join(self.probes)
        return (".control\ntran 0.5p %.6e 0 50p uic\nwrdata %s %s\necho licspine_done\nquit\n.endc\n.end\n"
                % (self.stop, data, vectors))


def run(deck, name, workdir, columns):
    data = workdir / (name + ".txt")
    text = deck.text() + deck.control(data.name)
    try:
        spice.run(text, name, workdir)
    except spice.SimError as err:
        # Trap now and then stalls on an edge at refin ("timestep too small"); the same
        # deck is rerun once with gear, and any other failure stands.
        if "timestep too small" not in str(err).lower():
            raise
        spice.run(text.replace("method=trap", "method=gear"), name + "_gear", workdir)
    return spice.read_wrdata(data, columns)


def cycle_results(deck, wave, level):
    """Port offset e (s), pump charge (C), early and wide per cycle, from probes ref fb i(vhold) early wide."""
    t, ref, fb, current, early, wide = wave
    offsets = pm.edge_offsets(t, ref, fb, level, deck.times, TREF / 4, 2 * QUARTER)
    charge = [pm.window_charge(t, current, c - BEFORE, c - BEFORE + TREF) for c in deck.times]
    sample = [c + 1e-9 for c in deck.times]
    votes = [int(np.interp(s, t, early) > level) for s in sample]
    wides = [int(np.interp(s, t, wide) > level) for s in sample]
    return offsets, np.array(charge), votes, wides


def settle_bias(c, workdir):
    """Pump bias at each held vctrl after 24 idle reference cycles, the starting point of every run."""
    vdd = c.vdd
    cyc = FIRST + 24 * TREF
    deck = [c.preamble(seed=1, mismatch=False).rstrip(),
            ".options method=trap reltol=1e-4 trtol=1",
            "Vdd vdd 0 %g" % vdd,
            "Vrefsrc refsrc 0 pulse(0 %g %g %g %g %g %g)" % (vdd, FIRST - EDGE / 2, EDGE, EDGE,
                                                              TREF / 2 - EDGE, TREF),
            "Rrefsrc refsrc refin 50", "Crefin refin 0 10f",
            "Xrefbuf refin ref vdd vdd 0 refbuf"]
    ics = []
    for n, v in enumerate(CURVE_VCTRL):
        deck += ["Xcp%d 0 vdd 0 vdd vdd ref vc%d vdd 0 cpump" % (n, n), "Vhold%d vc%d 0 %g" % (n, n, v)]
        ics += ["v(xcp%d.x)=%g v(xcp%d.vg)=%g v(xcp%d.vgf)=%g v(xcp%d.vrep)=%g"
                % (n, vdd / 2, n, vdd - 0.3, n, vdd - 0.3, n, v)]
    deck += [".ic " + " ".join(ics), ".control", "tran 1p %.6e 0 50p" % cyc]
    for n in range(len(CURVE_VCTRL)):
        for node in PUMP_NODES:
            deck.append("let b = v(xcp%d.%s)[length(v(xcp%d.%s))-1]" % (n, node, n, node))
            deck.append("echo bias%d_%s = $&b" % (n, node))
    deck += ["echo licspine_done", "quit", ".endc", ".end"]
    res = spice.run("\n".join(deck) + "\n", "settle", workdir)
    return {v: {node: res.get("bias%d_%s" % (n, node)) for node in PUMP_NODES}
            for n, v in enumerate(CURVE_VCTRL)}


def curve_run(c, vhold, bias, skew, workdir):
    cycles = [{"e": 0}] + [{"e": e} for e in CURVE_E[vhold]]
    deck = Deck(c, cycles, vhold=vhold, bias=bias, skew=skew,
                probes=("v(ref)", "v(fb)", "i(vhold)", "v(early)", "v(wide)",
                        "i(vddpd)", "i(vddcp)"))
    wave = run(deck, "curve_%03d" % round(vhold * 1000), workdir, 7)
    offsets, charge, votes, wides = cycle_results(deck, wave[:6], c.vdd / 2)
    t = wave[0]
    powers = []
    for supply in (wave[6], wave[7]):
        energy = [-pm.window_charge(t, supply, s - BEFORE, s - BEFORE + TREF)
                  for s, e in zip(deck.times, cycles) if abs(e["e"]) <= 5]
        powers.append(float(np.mean(energy)) * c.vdd / TREF)
    return offsets[1:], charge[1:], votes[1:], wides[1:], powers


def trim_run(c, bias, skew, workdir):
    """Delay from the ref port to the ref arm's clock at the codes that give each bit's weight."""
    cycles = [{"e": 0, "code": code} for code in TRIM_CODES]
    deck = Deck(c, cycles, vhold=0.35, bias=bias, skew=skew, probes=("v(ref)", "v(xpd.ckr)"))
    t, ref, ckr = run(deck, "trim", workdir, 2)
    level = c.vdd / 2
    start = crossings(t, ref, level, "rise")
    stop = crossings(t, ckr, level, "rise")
    delay = {}
    for centre, cyc in zip(deck.times, cycles):
        a = start[np.abs(start - centre) < TREF / 4]
        b = stop[(stop > centre) & (stop < centre + TREF / 4)]
        if a.size != 1 or b.size != 1:
            raise spice.SimError("trim run: no clean ref to ckr edge at %.4g s" % centre)
        delay[cyc["code"]] = float(b[0] - a[0])
    weights = [delay[1 << k] - delay[0] for k in range(4)] + [delay[0] - delay[-16]]
    return delay, weights


def predicted_delay(code, delay0, weights):
    bits = pm.code_bits(code)
    return delay0 + sum(w * b for w, b in zip(weights[:4], bits[:4])) - weights[4] * bits[4]


def seed_run(c, seed, bias, skew, delay0, weights, nominal, workdir):
    """Trim code chosen from the early votes as the automatic trim would, then the
    zero-charge offset at that code. nominal holds the mismatch-free offset at code 0,
    the early threshold and the pump slope, which only steer the search."""
    probes = ("v(ref)", "v(fb)", "i(vhold)", "v(early)", "v(wide)")
    level = c.vdd / 2
    runs = iter(range(32))

    # The seed's own refbuf moves the port offset from the target by a fixed amount,
    # which is learned from each run so that later cycles land on their points.
    shift = [0.0]

    def measure(cycles):
        aimed = [dict(cyc, e=cyc["e"] - shift[0]) for cyc in cycles]
        deck = Deck(c, [dict(aimed[0])] + aimed, vhold=0.35, seed=seed, mismatch=True,
                    bias=bias, skew=skew, probes=probes)
        name = "seed%d_%d" % (seed, next(runs))
        offsets, charge, votes, _ = cycle_results(deck, run(deck, name, workdir, 5), level)
        e = offsets[1:] * 1e12
        shift[0] += float(np.mean(e - np.array([cyc["e"] for cyc in cycles])))
        return e, charge[1:], votes[1:]

    samples = []
    zeros = {}

    def bracket(codes):
        """Zero-charge offset of each code from two cycles 3 ps apart, and their votes."""
        cycles = []
        for k in codes:
            guess = predicted(k) if zeros else nominal["e0"]
            cycles += [{"e": guess - 1.5, "code": k}, {"e": guess + 1.5, "code": k}]
        e, q, votes = measure(cycles)
        samples.extend(zip(e, votes))
        for n, k in enumerate(codes):
            zeros[k] = pm.secant_root(e[2 * n:2 * n + 2], q[2 * n:2 * n + 2])
        return [votes[2 * n:2 * n + 2] for n in range(len(codes))]

    def threshold():
        ahead = [e for e, v in samples if v == 1]
        behind = [e for e, v in samples if v == 0]
        if ahead and behind:
            return 0.5 * (max(ahead) + min(behind))
        return max(ahead) + 2.0 if ahead else min(behind) - 2.0

    def predicted(code):
        near = min(zeros, key=lambda k: abs(k - code))
        return zeros[near] + 1e12 * (predicted_delay(code, delay0, weights)
                                     - predicted_delay(near, delay0, weights))

    # early threshold and the settled point at code 0 from one run; early depends on
    # e alone, so these votes steer the walk
    grid = sorted([nominal["e0"] - 3, nominal["e0"] + 1, nominal["threshold"] - 2.5,
                   nominal["threshold"], nominal["threshold"] + 2.5])
    e, q, votes = measure([{"e": x, "code": 0} for x in grid])
    samples.extend(zip(e, votes))
    try:
        zeros[0] = pm.zero_crossing(e, q)
    except pm.MeasureError:
        zeros[0] = pm.secant_root(e, q)
    for _ in range(5):
        edge = threshold()
        code = 0
        vote = int(predicted(code) < edge)
        for _ in range(16):
            step = 1 if vote else -1
            if not -16 <= code + step <= 15:
                break
            code += step
            if int(predicted(code) < edge) != vote:
                break
        low = max(-16, min(14, code - 1 if vote else code))
        pair = (low, low + 1)

        # votes on the simulator: two cycles that bracket each settled point agree on
        # its vote, or one more cycle is taken on the point itself
        decided = {}
        for k, votes in zip(pair, bracket(pair)):
            if votes[0] == votes[1]:
                decided[k] = votes[0]
        missing = [k for k in pair if k not in decided]
        if missing:
            e, q, votes = measure([{"e": zeros[k], "code": k} for k in missing])
            samples.extend(zip(e, votes))
            decided.update(zip(missing, votes))
        if decided[pair[0]] == 1 and decided[pair[1]] == 0:
            return pair[0], pair[1], zeros[pair[0]], zeros[pair[1]]
        # the automatic trim stops at the end of its range
        if pair[1] == 15 and decided[15] == 1:
            return 15, 15, zeros[15], zeros[15]
        if pair[0] == -16 and decided[-16] == 0:
            return -16, -16, zeros[-16], zeros[-16]
    raise spice.SimError("seed %d: trim found no code where early changes sign" % seed)


def lor_run(c, bias, skew, e_lock, workdir):
    """Four missing reference edges, en dropped in the first of them; vctrl on the filter."""
    cycles = [{"e": e_lock, "vctrl": 0.35} for _ in range(3)]
    cycles += [{"e": e_lock, "ref": False, "en_fall": QUARTER * 1e12 + 20}]
    cycles += [{"e": e_lock, "ref": False} for _ in range(3)]
    cycles += [{"e": e_lock, "ref": False}]
    deck = Deck(c, cycles, vhold=None, bias=bias, skew=skew, probes=("v(vctrl)", "v(en)"))
    t, vctrl, en = run(deck, "lor", workdir, 2)
    start = deck.times[2] + TREF / 2
    stop = start + 4 * TREF
    drop = crossings(t, en, c.vdd / 2, "fall")
    if drop.size != 1:
        raise spice.SimError("lor run: en fell %d times" % drop.size)
    v_start, v_stop, v_drop = np.interp([start, stop, drop[0] + 0.2e-9], t, vctrl)
    return abs(v_stop - v_start), abs(v_stop - v_drop)


def main():
    c = spice.Corner.from_env()
    work = c.workdir / "sub"
    work.mkdir(parents=True, exist_ok=True)
    level = c.vdd / 2

    biases = settle_bias(c, work / "settle")
    bias = biases[0.35]

    # port skew between the fb source and the ref source, from one cycle
    probe = Deck(c, [{"e": 0}, {"e": 0}], vhold=0.35, bias=bias,
                 probes=("v(ref)", "v(fb)", "i(vhold)", "v(early)", "v(wide)"))
    offsets, _, _, _ = cycle_results(probe, run(probe, "skew", work / "skew", 5), level)
    skew = float(offsets[-1])

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        jobs = {v: pool.submit(curve_run, c, v, biases[v], skew, work / ("curve%d" % n))
                for n, v in enumerate(CURVE_VCTRL)}
        trim_job = pool.submit(trim_run, c, bias, skew, work / "trim")
        curves = {v: job.result() for v, job in jobs.items()}
        delay, weights = trim_job.result()

    # pump curve
    rows = []
    up, dn = [], []
    for v in CURVE_VCTRL:
        e, q = curves[v][0] * 1e12, curves[v][1]
        rows += [(v, round(x, 3), y * 1e15) for x, y in zip(e, q)]
        print("vctrl %.2f V: %s" % (v, ", ".join("%.1f ps %.3f fC" % (x, y * 1e15)
                                                 for x, y in zip(e, q))))
        up.append(pm.slope(e[e > 4], q[e > 4]) * 1e12)
        dn.append(pm.slope(e[e < -4], q[e < -4]) * 1e12)
    with open(c.workdir / "pump_curve.csv", "w", newline="") as fh:
        writer = csv.writer(fh)
        writer.writerow(["vctrl", "e_ps", "charge_fC"])
        writer.writerows(rows)
    e_mid, q_mid = curves[0.35][0] * 1e12, curves[0.35][1]
    icp = pm.slope(e_mid, q_mid) * 1e12
    order = np.argsort(e_mid)
    dead = pm.dead_zone(e_mid[order], q_mid[order], icp * 1e-12)
    e_lock = pm.zero_crossing(e_mid[order], q_mid[order])
    votes_mid = [curves[0.35][2][k] for k in order]
    flips = [k for k in range(len(order) - 1) if votes_mid[k] == 1 and votes_mid[k + 1] == 0]
    if len(flips) != 1:
        raise spice.SimError("early does not change sign exactly once over e: %s" % votes_mid)
    threshold = 0.5 * (e_mid[order][flips[0]] + e_mid[order][flips[0] + 1])
    nominal = {"e0": e_lock, "threshold": threshold, "icp": icp * 1e-12}
    pd_power, cp_power = curves[0.35][4]

    # trim line
    lsb = (delay[15] - delay[-16]) / 31
    carries = [weights[j] - sum(weights[:j]) for j in range(1, 5)]

    # static phase over the seeds, then the missing reference
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        seeds = {s: pool.submit(seed_run, c, s, bias, skew, delay[0], weights, nominal,
                                work / ("seed%d" % s))
                 for s in SEEDS}
        lor = pool.submit(lor_run, c, bias, skew, e_lock, work / "lor")
        chosen = {s: job.result() for s, job in seeds.items()}
        drift, hold = lor.result()

    worst = max(max(abs(r[2]), abs(r[3])) for r in chosen.values())
    codes = [r[0] for r in chosen.values()] + [r[1] for r in chosen.values()]
    for s, r in sorted(chosen.items()):
        print("seed%d: codes %d/%d, zero-charge offset %.2f/%.2f ps" % (s, r[0], r[1], r[2], r[3]))

    figures = {
        "icp_ua": icp * 1e6,
        "icp_up_min_ua": min(up) * 1e6,
        "icp_dn_min_ua": min(dn) * 1e6,
        "icp_per_cap_v_per_us": icp / (0.25e-12 * c.cap_scale) * 1e-6,
        "dead_zone_ps": dead,
        "up_dn_mismatch_pct": pm.mismatch_pct(up, dn),
        "offset_code0_ps": e_lock,
        "early_threshold_ps": threshold,
        "static_phase_ps": worst,
        "trim_code_min": min(codes),
        "trim_code_max": max(codes),
        "trim_lsb_ps": lsb * 1e12,
        "trim_step_min_ps": min(carries + weights[:1]) * 1e12,
        "ref_to_clock_ps": delay[0] * 1e12,
        "lor_vctrl_drift_mv": drift * 1e3,
        "lor_hold_drift_mv": hold * 1e3,
        "pd_power_mw": pd_power * 1e3,
        "cpump_power_mw": cp_power * 1e3,
        "bench_cpu_s": resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        + resource.getrusage(resource.RUSAGE_CHILDREN).ru_stime,
    }
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    main()
