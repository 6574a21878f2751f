#!/usr/bin/env python3
"""Phase detector and charge pump bench, one corner per run."""

import csv
import os
import resource
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from licspine import pdcp_measure as pm  # noqa: E402
from licspine import spice  # noqa: E402
from licspine import window_measure as wm  # noqa: E402
from licspine.measure import crossings  # noqa: E402

import ring  # noqa: E402

TREF = 3.2e-9
FIRST = 1.2e-9          # first reference edge
BEFORE = 1.0e-9         # a cycle's charge window starts this long before its ref edge
EDGE = 20e-12           # source edge time
FB_EDGE = 10e-12
HALF = 100e-12          # half a ring period at 5 GHz
LEAD = 50               # lead of the ideal sel over the fb edge at the mux, ps
# A window without a reference stays open about as long as the latest clean window (a
# lead of 50 ps, 45 ps of late error and the select delay) and is cleared as the bound
# would clear it.
LOR_OPEN = 150          # ps
BOUND_PULSE = 60e-12    # setb low, until the bound timer resets behind the falling sel
CONTROL_OHMS = 1000     # win and setb, as the divider's gates drive them
LOR_READ = 0.5e-9       # loss-of-reference probes read this long after each close
SEEDS = range(1, 9)
# Simulations side by side, one ngspice thread each. signoff runs the doubled-wire copy
# beside the full bench, so the two together hold three.
WORKERS = 2
WIRE2_WORKERS = 1
EXTEND_STEPS = 3
# mux branch mismatch, from runs of the ring alone, which this bench's netlist lacks
MUX_BAND = 8
MUX_CELLS = ("ring", "vbias")
SPUR_FREQ = 5.0e9
CURVE_E = {0.20: [-50, -20, -5, 5, 20, 50], 0.35: [-50, -20, -5, -2, 0, 2, 5, 20, 50],
           0.50: [-50, -20, -5, 5, 20, 50]}
CURVE_VCTRL = [0.20, 0.35, 0.50]
# each bit alone, both ends, then code -1 and code 0 again: the last two give the step
# across the sign bit, and code 0 after -1, where every code net changes, shows
# whether the nets settle in the quarter period that a code change is given
TRIM_CODES = [0, 1, 2, 4, 8, 16, -32, 31, -1, 0]
ATTEMPTS = [("trap", "5p"), ("gear", "5p"), ("trap", "2p")]
WINDOW_STEPS = [-3, -1, 1, 3]   # seed grid about the nominal window edges, ps
WALK_STEPS = 12                 # trim pairs tried before a seed's search gives up
SEED_SETTLE_CYCLES = 128        # idle cycles that settle a seed's pump bias, 410 ns
SEED_SETTLE_STEP = "20p"        # step limit of that run, pump alone
BRACKET = 3.0                   # span of the two cycles about a settled point, ps
RUN_DRIFT_LIMIT = 5e-3          # pump bias drift within a seed's run that voids it, V
BIAS_PROBES = ("v(xcp.vbp)", "v(xcp.nb)")
PROBES = ("v(ref)", "v(fbi)", "i(vhold)", "v(early)", "v(wide)")

ROOT = Path(__file__).resolve().parent.parent

# The loop's buffers and wire loads on the detector's paths, copied from the netlists so
# that the bench follows them. fbr, the ring's last stage, is driven by the bench.
RING_LINES = ["Nshp1", "Nshn1", "Nshp2", "Nshn2", "Nfbp1", "Nfbn1", "Nfbp2", "Nfbn2",
              "Nselp", "Nseln", "Nsgp", "Nsgn", "Nrgp1", "Nrgp2", "Nrgn1", "Nrgn2",
              "Cw_fbm", "Cw_fbi", "Cw_fbn", "Cw_selb", "Cw_rg", "Cw_sg1", "Cw_rg1"]
TOP_LINES = ["Nrpp1", "Nrpn1", "Nrpp2", "Nrpn2", "Cw_ref", "Cw_refpdn", "Cw_refpd", "Cw_sel",
             "Cw_fb", "Cw_vctrl", "Cw_up", "Cw_upb", "Cw_dn", "Cw_dnb"]

# gate loads that the copied lines leave out: the bias generator's input on vctrl, and
# with the ideal sel the mux inputs on ref and fbi
LOADS = """
Nvbias vdd vctrl vss vss nmos_rvt l=40n nfin=4
"""
MUX_LOADS = """
Nmuxrp muxr ref vdd vdd pmos_slvt l=20n nfin=8
Nmuxrn muxr ref vss vss nmos_slvt l=20n nfin=10
Nmuxfp muxf fbi vdd vdd pmos_slvt l=20n nfin=8
Nmuxfn muxf fbi vss vss nmos_slvt l=20n nfin=10
Cmuxr muxr vss 1f
Cmuxf muxf vss 1f
"""

# The loop's select path, copied from the cells so that corner and wire_scale move it as
# they move the loop. The ring's mux passes fbi outside the window and ref inside it, so
# its buffered output clk opens the window on the ring's own falling edge and closes it
# on the injected one, and the divider's select driver combines clk with its fb copy fbd
# and the enable latch. The handover inputs bl and arm are held high, as if the ring's low
# phase had already reached b when ref rises, and the first starved stage loads x with
# its starvers full on. Devices that only hold a level are left out to save CPU: those
# held off in the mux and under the released reset, the reset inverter and the latch's
# keeper, which leaves enb on its own capacitance for the 150 ps or so of a window.
SELECT_RING = (["Nmfp1", "Nmfp2", "Nmfn1", "Nmfn2", "Nmfn3", "Nmfh1", "Nmfh2",
                "Nmrp1", "Nmrp2", "Nmrn1", "Nmrn2", "Nmrn3", "Nmrh1", "Nmrh2",
                "Nmxp1", "Nmxp2", "Nmxn1", "Nmxn2", "Nmxn3", "Nmxn4", "Ns1p", "Ns1n",
                "Nckp1", "Nckn1", "Nckp2", "Nckn2", "Nsdp", "Nsdn"],
               ["Cw_pf", "Cw_pr", "Cw_sf1", "Cw_sf2", "Cw_sf3", "Cw_sr1", "Cw_sr2", "Cw_sr3",
                "Cw_sx1", "Cw_sx2", "Cw_x", "Cw_a", "Cw_clkn", "Cw_seld"],
               {"en": "vdd", "bl": "vdd", "arm": "vdd", "sp1": "vdd", "sn1": "vss"})
SELECT_DIVIDER = (["Nck1p", "Nck1n", "Nfd1p", "Nfd1n", "Nfd2p", "Nfd2n", "Nwkpa", "Nwkpb",
                   "Nwkna", "Nwknb", "Nwkp", "Nwkn", "Nelp1", "Nelp1k", "Neln1k", "Neln1",
                   "Nelf", "Nels", "Nspk", "Nspf", "Nspe", "Nsnk", "Nsnf", "Nsne", "Nsnr"],
                  ["Cw_ck1", "Cw_fbdn", "Cw_fbd", "Cw_wckb", "Cw_wckb_m", "Cw_wck", "Cw_el_a",
                   "Cw_el_b", "Cw_el_f", "Cw_enb", "Cw_sel_a", "Cw_sel_b", "Cw_sel_c"],
                  {"rfb": "fb", "rstb": "vdd"})
# clk's route and the spine's receiver, and the divider's fb input copied on refpd
SELECT_TOP = (["Nrdp", "Nrdn"], ["Cw_clk", "Cw_refd"], {})
# The receiver's output keeps its wire load: left bare, its edge stopped trap runs at tt.
SELECT_SPINE = (["Nmp1", "Nmn1"], ["Cw_in", "Cw_rx"], {"in": "clk", "rx": "spine_rx"})
SELECT_PORTS = "ref fbi fb refpd sel selb win setb vdd vss"


def netlist_lines(path, names):
    """The one line of each named device or capacitor in a netlist file."""
    text = path.read_text().splitlines()
    out = []
    for name in names:
        found = [line for line in text if line.split()[:1] == [name]]
        if len(found) != 1:
            raise spice.SimError("%s: %d lines for %s" % (path, len(found), name))
        out.append(found[0])
    return out


def loop_paths(select="loop"):
    loads = LOADS + (MUX_LOADS if select == "ideal" else "")
    return (netlist_lines(ROOT / "circuits" / "ring.sp", RING_LINES)
            + netlist_lines(ROOT / "circuits" / "licspine.sp", TOP_LINES)
            + loads.strip().splitlines())


def renamed(line, nodes):
    """A device or capacitor line with its terminals renamed."""
    words = line.split()
    count = 4 if words[0][:1] in ("N", "n") else 2
    words[1:1 + count] = [nodes.get(word, word) for word in words[1:1 + count]]
    return " ".join(words)


def select_path():
    """Subcircuit selpath, the loop's select path from the cells' own lines."""
    lines = [".subckt selpath " + SELECT_PORTS]
    for cell, (devices, wires, nodes) in (("ring", SELECT_RING), ("divider", SELECT_DIVIDER),
                                          ("licspine", SELECT_TOP), ("spine_driver", SELECT_SPINE)):
        path = ROOT / "circuits" / (cell + ".sp")
        lines += [renamed(line, nodes) for line in netlist_lines(path, devices + wires)]
    return lines + [".ends selpath"]


# Every pump node that holds a level through a cycle starts from a settled run, because
# the switched-capacitor reference takes hundreds of ns to settle from any other start.
# The drift of a settled run is read on the bias nodes alone.
BIAS_NODES = ["x", "vg", "vgf", "nb", "vbp", "vrep", "pbm", "nbm", "vr"]
PUMP_NODES = BIAS_NODES + ["ga", "at", "p", "n", "pr", "nr", "bd", "bt"]


# CPU of every ngspice run, one row each, for finding where the bench's time goes
CPU_LOG = []
CPU_LOCK = threading.Lock()


def simulate(deck, name, workdir):
    try:
        result = spice.run(deck, name, workdir)
    except spice.SimError as err:
        if hasattr(err, "cpu"):
            with CPU_LOCK:
                CPU_LOG.append((Path(workdir).name, name + " failed", err.cpu))
        raise
    with CPU_LOCK:
        CPU_LOG.append((Path(workdir).name, name, result.cpu))
    return result


def write_cpu_log(path):
    with CPU_LOCK:
        rows = sorted(CPU_LOG)
    with open(path, "w", newline="") as fh:
        writer = csv.writer(fh)
        writer.writerow(["folder", "run", "cpu_s"])
        writer.writerows((folder, name, "%.2f" % cpu) for folder, name, cpu in rows)


def pwl(points):
    return "pwl(" + " ".join("%.6e %.5g" % p for p in points) + ")"


class Deck:
    """Sources, blocks and probes for a run of reference cycles, each with its own e and code.

    e is the rising fbi edge minus the rising ref edge, the two nets that the ring's mux
    compares. Both reach the detector through the loop's own buffers and wire loads.
    """

    def __init__(self, corner, cycles, vhold=None, seed=1, mismatch=False, bias=None,
                 skew=0.0, lag=0.0, wire=None, probes=("v(ref)", "v(fbi)"), start=None,
                 select="loop"):
        if select not in ("loop", "ideal"):
            raise spice.SimError("sel comes from the loop's path or an ideal source, not %r" % select)
        self.select = select
        self.corner = corner
        self.cycles = cycles
        self.vhold = vhold
        self.seed = seed
        self.mismatch = mismatch
        self.bias = bias or {}
        self.skew = skew
        self.lag = lag
        self.wire = wire
        self.probes = probes
        self.start = start or {}
        self.state = None
        self.uic = False
        self.method = "trap"
        self.times = [FIRST + k * TREF for k in range(len(cycles))]
        self.stop = self.times[-1] + TREF - BEFORE + 0.2e-9

    def sources(self):
        vdd = self.corner.vdd
        ref = [(0, 0)]
        fb = [(0, vdd)]
        sel = [(0, 0)]
        win = [(0, vdd)]
        setb = [(0, vdd)]
        # The operating point is taken at code 0, where the start guess was found. A
        # first code far from it left the guess on the wrong side of every code buffer,
        # and the operating point failed even with source stepping. The first cycle's code
        # then arrives as any later code change does.
        trim = [[(0, 0)] for k in range(pm.TRIM_BITS)]
        en = [(0, vdd if self.cycles[0].get("en", True) else 0)]
        for t, cyc in zip(self.times, self.cycles):
            # fb source edge placed so that the port offset comes out near the target
            edge = t + cyc["e"] * 1e-12 - self.skew
            if cyc.get("ref", True):
                ref += [(t - EDGE / 2, 0), (t + EDGE / 2, vdd),
                        (t + TREF / 2 - EDGE / 2, vdd), (t + TREF / 2 + EDGE / 2, 0)]
            # On the loop's path the ring's next fall follows the injected edge when fb
            # came first, as the mux holds x until ref rises. A fall half a period after
            # fb's own edge opened a second window right after a close that waited for ref.
            hold = max(0.0, -cyc["e"] * 1e-12) if self.select == "loop" and cyc.get("ref", True) else 0.0
            fb += [(edge - HALF - FB_EDGE / 2, vdd), (edge - HALF + FB_EDGE / 2, 0),
                   (edge - FB_EDGE / 2, 0), (edge + FB_EDGE / 2, vdd),
                   (edge + hold + HALF - FB_EDGE / 2, vdd), (edge + hold + HALF + FB_EDGE / 2, 0),
                   (edge + hold + 2 * HALF - FB_EDGE / 2, 0), (edge + hold + 2 * HALF + FB_EDGE / 2, vdd)]

            # The ideal sel rises a lead before the edge at fbi and falls as far after it
            # as the divider's select delay puts it. On the loop's path win falls while
            # the enable latch is shut, inside the window, and rises half a reference
            # period later, so the latch opens exactly one window a cycle. setb clears a
            # window that has no reference at the bound.
            port = edge + self.lag
            shut = port - LEAD * 1e-12 + cyc.get("open", HALF * 1e12) * 1e-12
            sel += [(port - LEAD * 1e-12 - FB_EDGE / 2, 0), (port - LEAD * 1e-12 + FB_EDGE / 2, vdd),
                    (shut - FB_EDGE / 2, vdd), (shut + FB_EDGE / 2, 0)]
            win += [(port - EDGE / 2, vdd), (port + EDGE / 2, 0),
                    (port + TREF / 2 - EDGE / 2, 0), (port + TREF / 2 + EDGE / 2, vdd)]
            if "open" in cyc:
                setb += [(shut - EDGE / 2, vdd), (shut + EDGE / 2, 0),
                         (shut + BOUND_PULSE - EDGE / 2, 0), (shut + BOUND_PULSE + EDGE / 2, vdd)]
            bits = pm.code_bits(cyc.get("code", 0))
            change = t - TREF / 4
            for k in range(pm.TRIM_BITS):
                if bits[k] != (trim[k][-1][1] > 0):
                    level = trim[k][-1][1]
                    trim[k] += [(change - EDGE / 2, level), (change + EDGE / 2, vdd * bits[k])]
            if "en_fall" in cyc:
                drop = edge + cyc["en_fall"] * 1e-12
                en += [(drop - EDGE / 2, vdd), (drop + EDGE / 2, 0)]
        # source resistors stand for the reference's own output and the ring's last stage
        lines = ["Vrefsrc refsrc 0 %s" % pwl(ref), "Rrefsrc refsrc refin 50", "Crefin refin 0 10f",
                 "Vfbsrc fbsrc 0 %s" % pwl(fb), "Rfbsrc fbsrc fbr 50", "Cfbr fbr 0 5f",
                 "Ven en 0 %s" % pwl(en)]
        if self.select == "loop":
            lines += ["Vwinsrc winsrc 0 %s" % pwl(win), "Rwinsrc winsrc win %d" % CONTROL_OHMS,
                      "Vsetbsrc setbsrc 0 %s" % pwl(setb), "Rsetbsrc setbsrc setb %d" % CONTROL_OHMS]
        else:
            lines += ["Vselsrc selsrc 0 %s" % pwl(sel), "Rselsrc selsrc sel 200"]
        for k in range(pm.TRIM_BITS):
            lines.append("Vtrim%d trim%d 0 %s" % (k, k, pwl(trim[k])))
        return lines

    def closes(self):
        """Time at which the ideal sel falls in each cycle, and the loop's path clears a
        window without a reference. A clean window on the loop's path closes within
        tens of ps of it."""
        out = []
        for t, cyc in zip(self.times, self.cycles):
            port = t + cyc["e"] * 1e-12 - self.skew + self.lag
            out.append(port - LEAD * 1e-12 + cyc.get("open", HALF * 1e12) * 1e-12)
        return out

    def text(self):
        c = self.corner
        vdd = c.vdd
        lines = [c.preamble(seed=self.seed, mismatch=self.mismatch).rstrip()]
        if self.wire is not None:
            lines.append(".param wire_scale=%g" % self.wire)
        options = {"trap": "trtol=1", "gear": "abstol=1e-10 chgtol=1e-15"}[self.method]
        lines += [".options method=%s reltol=1e-4 %s" % (self.method, options),
                  "Vdd vdd 0 %g" % vdd, "Vddpd vddpd 0 %g" % vdd, "Vddcp vddcp 0 %g" % vdd,
                  "Vpreset preset 0 0", "Vwire wire 0 {wire_scale}"]
        lines += self.sources()
        # The pump comes first of all devices with mismatch, so that its draws for a seed
        # are the same here and in seed_bias's small deck.
        lines += ["Vvss vss 0 0", "Xcp up upb dn dnb en ref vctrl vddcp 0 cpump",
                  "Xrefbuf refin ref vdd vdd 0 refbuf"] + loop_paths(self.select) + [
            "Xpd refpd fb sel trim0 trim1 trim2 trim3 trim4 trim5 en up upb dn dnb early wide bound vddpd 0 pd",
            "Xfilter vctrl preset vdd 0 filter",
            "Cearly early 0 1f", "Cwide wide 0 1f", "Cbound bound 0 1f",
        ]
        # The select path comes last, so that its mismatch draws leave every earlier
        # device's draws as they were with the ideal sel.
        if self.select == "loop":
            lines += select_path() + ["Xsel %s selpath" % SELECT_PORTS]
        if self.vhold is not None:
            lines.append("Vhold vctrl 0 %g" % self.vhold)
        # The run starts from an operating point with these nodes held by .ic. Under uic
        # the devices' internal nodes started at 0 V, which no .ic reaches, and kicked vbp
        # by 40 to 70 mV at the first time point.
        start = self.cycles[0].get("vctrl", 0.35) if self.vhold is None else self.vhold
        ics = ["v(xpd.ub)=%g" % vdd, "v(xpd.db)=%g" % vdd, "v(vdd)=%g" % vdd,
               "v(vddpd)=%g" % vdd, "v(vddcp)=%g" % vdd, "v(vctrl)=%g" % start,
               "v(xfilter.vm)=%g" % start, "v(xfilter.presetb)=%g" % vdd,
               "v(en)=%g" % (vdd if self.cycles[0].get("en", True) else 0)]
        ics += ["v(xcp.%s)=%g" % (node, value) for node, value in self.bias.items()]

        # Csc shares x while the reference is low, and the switch phases, the pump's
        # enable and the detector's outputs start at their levels for a low reference
        # and a detector in reset.
        if "x" in self.bias:
            ics.append("v(xcp.y)=%g" % self.bias["x"])
        enabled = self.cycles[0].get("en", True)
        ics += ["v(xcp.kb)=%g" % vdd, "v(xcp.k)=0", "v(xcp.enb)=%g" % (0 if enabled else vdd),
                "v(up)=0", "v(upb)=%g" % vdd, "v(dn)=0", "v(dnb)=%g" % vdd]
        lines.append(".ic " + " ".join(ics))

        # Every other node is held at the calibration run's last point, with the detector
        # idle between cycles, so the operating point solves only the devices' internal
        # nodes. Left free, or only guessed by .nodeset, the operating point could leave
        # bound or an edge latch set, so the warm-up cycle pumped nothing, and on some
        # seeds it failed even with source stepping.
        held = {ic.split("=")[0][2:-1] for ic in ics}
        driven = {line.split()[1].lower() for line in lines if line[:1] in ("V", "v") and len(line.split()) > 2}
        guess = ["v(%s)=%.6g" % (node, value) for node, value in sorted(self.start.items())
                 if node not in held and node not in driven]
        if guess:
            lines.append(".ic " + " ".join(guess))
        return "\n".join(lines) + "\n"

    def control(self, data, step):
        vectors = " ".join(self.probes)
        save = "wrnodev %s\n" % self.state if self.state else ""
        return (".control\ntran 1p %.6e 0 %s%s\nwrdata %s %s\n%secho licspine_done\nquit\n.endc\n.end\n"
                % (self.stop, step, " uic" if self.uic else "", data, vectors, save))


def run(deck, name, workdir, columns):
    data = workdir / (name + ".txt")
    for n, (method, step) in enumerate(ATTEMPTS):
        deck.method = method
        try:
            simulate(deck.text() + deck.control(data.name, step), name if n == 0 else
                     "%s_%s%s" % (name, method, step), workdir)
            break
        except spice.SimError as err:
            # Now and then a deck ends in "timestep too small" where the edge latches
            # clear and every mutex resets at once. It is rerun with another method or a
            # shorter step, and any other failure stands.
            if "timestep too small" not in str(err).lower() or n == len(ATTEMPTS) - 1:
                raise
    return spice.read_wrdata(data, columns)


def cycle_results(deck, wave, level):
    """Port offset e (s), pump charge (C), early and wide per cycle, from probes ref fb i(vhold) early wide."""
    t, ref, fb, current, early, wide = wave
    offsets = pm.edge_offsets(t, ref, fb, level, deck.times, TREF / 4, HALF)
    charge = [pm.window_charge(t, current, c - BEFORE, c - BEFORE + TREF) for c in deck.times]
    sample = [c + 1e-9 for c in deck.times]
    votes = [int(np.interp(s, t, early) > level) for s in sample]
    wides = [int(np.interp(s, t, wide) > level) for s in sample]
    return offsets, np.array(charge), votes, wides


def settle_bias(c, workdir, vctrls=CURVE_VCTRL):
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
    for n, v in enumerate(vctrls):
        deck += ["Xcp%d 0 vdd 0 vdd vdd ref vc%d vdd 0 cpump" % (n, n), "Vhold%d vc%d 0 %g" % (n, n, v)]
        ics += ["v(xcp%d.x)=%g v(xcp%d.vg)=%g v(xcp%d.vgf)=%g v(xcp%d.vrep)=%g"
                % (n, vdd / 2, n, vdd - 0.3, n, vdd - 0.3, n, v)]
    deck += [".ic " + " ".join(ics), ".control", "tran 1p %.6e 0 50p" % cyc]
    for n in range(len(vctrls)):
        for node in PUMP_NODES:
            deck.append("let b = v(xcp%d.%s)[length(v(xcp%d.%s))-1]" % (n, node, n, node))
            deck.append("echo bias%d_%s = $&b" % (n, node))
    deck += ["echo licspine_done", "quit", ".endc", ".end"]
    res = simulate("\n".join(deck) + "\n", "settle", workdir)
    return {v: {node: res.get("bias%d_%s" % (n, node)) for node in PUMP_NODES}
            for n, v in enumerate(vctrls)}


def calibrate(c, bias, workdir, wire=None, seed=1, mismatch=False, select="loop"):
    """Source timing that puts the port offset on its target: the lag from the fb source
    to fbi and the skew to subtract from each fb source edge. Both are taken against the
    sources' own edge times, because the reference buffer can lag by more than the fb
    clock's half period when the wire loads double. The node voltages at the end of the
    run, with the detector idle between cycles, are every later deck's start guess."""
    deck = Deck(c, [{"e": 0}, {"e": 0}], vhold=0.35, bias=bias, wire=wire, seed=seed,
                mismatch=mismatch, probes=("v(ref)", "v(fbi)", "v(wire)"), select=select)
    deck.state = "idle.ic"

    # This deck alone starts from uic. It has no guess to start from, and without one
    # the operating point fails at tt and ff even with source stepping. The start kick
    # is over long before the last cycle, which is the one measured and saved.
    deck.uic = True
    t, ref, fbi, wire_now = run(deck, "skew", workdir, 3)
    idle = spice.read_node_voltages(Path(workdir) / deck.state)

    # a .param after the header must really replace the corner's wire_scale
    expected = c.wire_scale if wire is None else wire
    if abs(wire_now[-1] - expected) > 1e-6 * expected:
        raise spice.SimError("wire_scale is %g in the deck, not %g" % (wire_now[-1], expected))

    last = deck.times[-1]
    rise_ref = crossings(t, ref, c.vdd / 2, "rise")
    rise_fb = crossings(t, fbi, c.vdd / 2, "rise")
    ref_delay = rise_ref[(rise_ref > last) & (rise_ref < last + TREF / 4)]
    lag = rise_fb[(rise_fb > last) & (rise_fb < last + HALF / 2)]
    if ref_delay.size != 1 or lag.size != 1:
        raise spice.SimError("calibration: %d ref and %d fbi edges after the last source edge"
                             % (ref_delay.size, lag.size))
    lag = float(lag[0] - last)
    return {"skew": lag - float(ref_delay[0] - last), "lag": lag, "wire": wire, "start": idle,
            "select": select}


def select_window(t, ref, fbi, sel, level, start, stop):
    """Lead and close (s) of the one select window that opens between start and stop,
    against the fbi and ref edges at the mux."""
    pulses = [p for p in wm.windows(crossings(t, sel, level, "rise"), crossings(t, sel, level, "fall"),
                                    start) if p[0] < stop]
    if len(pulses) != 1:
        raise pm.MeasureError("%d select windows from %.4g to %.4g s, expected 1"
                              % (len(pulses), start, stop))
    found = wm.margins(pulses, crossings(t, fbi, level, "rise"), crossings(t, ref, level, "rise"))
    return {"lead": float(found["lead"][0]), "close": float(found["close"][0])}


def make_deck(c, cycles, bias, cal, **kwargs):
    return Deck(c, cycles, bias=bias, skew=cal["skew"], lag=cal["lag"], wire=cal["wire"],
                start=cal.get("start"), select=cal.get("select", "loop"), **kwargs)


def curve_run(c, vhold, bias, cal, workdir):
    cycles = [{"e": 0}] + [{"e": e} for e in CURVE_E[vhold]]
    deck = make_deck(c, cycles, bias, cal, vhold=vhold,
                     probes=PROBES + ("i(vddpd)", "i(vddcp)"))
    wave = run(deck, "curve_%03d" % round(vhold * 1000), workdir, 7)
    offsets, charge, votes, wides = cycle_results(deck, wave[:6], c.vdd / 2)
    t = wave[0]
    powers = []
    for supply in (wave[6], wave[7]):
        energy = [-pm.window_charge(t, supply, s - BEFORE, s - BEFORE + TREF)
                  for s, e in zip(deck.times, cycles) if abs(e["e"]) <= 5]
        powers.append(float(np.mean(energy)) * c.vdd / TREF)
    return offsets[1:], charge[1:], votes[1:], wides[1:], powers


def trim_run(c, bias, cal, workdir, codes=TRIM_CODES):
    """Delay from the ref port to the ref arm's clock at the codes that give each bit's weight.
    The delay dict holds each code's first run, and "repeat" code 0 measured again after -1."""
    cycles = [{"e": 0, "code": code} for code in codes]
    deck = make_deck(c, cycles, bias, cal, vhold=0.35, probes=("v(ref)", "v(xpd.ckr)"))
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
        if cyc["code"] in delay:
            delay["repeat"] = float(b[0] - a[0])
        else:
            delay[cyc["code"]] = float(b[0] - a[0])
    weights = trim_weights(delay)
    return delay, weights


def trim_weights(delay):
    """Weight of each bit from its code alone against code 0, and the sign bit's from
    code CODE_MIN."""
    sign = pm.TRIM_BITS - 1
    missing = [k for k in [0, pm.CODE_MIN] + [1 << k for k in range(sign)] if k not in delay]
    if missing:
        raise pm.MeasureError("the trim run lacks codes %s" % missing)
    return ([delay[1 << k] - delay[0] for k in range(sign)]
            + [delay[0] - delay[pm.CODE_MIN]])


def sign_step(delay):
    """Move of the ref arm's clock from code -1 to code 0, measured and as the weights add."""
    weights = trim_weights(delay)
    if -1 not in delay:
        raise pm.MeasureError("the trim run lacks code -1")
    return delay[0] - delay[-1], weights[-1] - sum(weights[:-1])


def settled_points(c, bias, cal, guess, settings, workdir, name, strict=True):
    """Zero-charge offset (ps) at each setting, from two cycles 3 ps either side of guess,
    and the select window (s) of the first deck's last cycle. A root that falls outside
    its two cycles is measured again about itself, so that no figure rests on a line
    extrapolated far past the points that made it. A root that moves by more than the
    cycles' span again stops the bench, or with strict False comes back as None with
    both roots in the message list."""
    roots, window = _settled_once(c, bias, cal, [guess] * len(settings), settings, workdir, name)
    far = [n for n, root in enumerate(roots) if abs(root - guess) > BRACKET]
    if far:
        again, _ = _settled_once(c, bias, cal, [roots[n] for n in far], [settings[n] for n in far],
                                 workdir, name + "_again")
        for n, root in zip(far, again):
            if abs(root - roots[n]) > BRACKET:
                text = "%s: no settled point near %.2f ps (again %.2f ps)" % (name, roots[n], root)
                if strict:
                    raise spice.SimError(text)
                print(text)
                roots[n] = None
            else:
                roots[n] = root
    return roots, window


def _settled_once(c, bias, cal, guesses, settings, workdir, name):
    cycles = []
    for guess, extra in zip(guesses, settings):
        cycles += [dict(extra, e=guess - BRACKET / 2), dict(extra, e=guess + BRACKET / 2)]
    deck = make_deck(c, [dict(cycles[0])] + cycles, bias, cal, vhold=0.35, probes=PROBES + ("v(sel)",))
    wave = run(deck, name, workdir, 6)
    offsets, charge, _, _ = cycle_results(deck, wave[:6], c.vdd / 2)
    last = deck.times[-1]
    window = select_window(wave[0], wave[1], wave[2], wave[6], c.vdd / 2, last - TREF / 4, last + TREF / 4)
    e, q = offsets[1:] * 1e12, charge[1:]
    roots = [pm.secant_root(e[2 * n:2 * n + 2], q[2 * n:2 * n + 2]) for n in range(len(settings))]
    return roots, window


def code0_scan(c, bias, cal, workdir):
    """Zero-charge offset and early threshold at code 0 without mismatch, in ps."""
    grid = [-9, -6, -3, -1, 1, 3, 6, 9]
    deck = make_deck(c, [{"e": grid[0]}] + [{"e": x} for x in grid], bias, cal, vhold=0.35,
                     probes=PROBES)
    offsets, charge, votes, _ = cycle_results(deck, run(deck, "scan", workdir, 5), c.vdd / 2)
    e = offsets[1:] * 1e12
    return {"e0": pm.zero_crossing(e, charge[1:]), "threshold": pm.step_edge(e, votes[1:], 1)}


def predicted_delay(code, delay0, weights):
    bits = pm.code_bits(code)
    sign = pm.TRIM_BITS - 1
    return delay0 + sum(w * b for w, b in zip(weights[:sign], bits[:sign])) - weights[sign] * bits[sign]


def seed_bias(c, seed, bias, workdir, mismatch=True):
    """Pump bias of one mismatch seed and its drift over the last quarter of the settling
    run, in volts. The switched-capacitor reference (1 pF on x) settles over hundreds of
    ns, and a seed's reference amplifier can move x by 0.1 V, so a seed started from the
    nominal bias drifts through every cycle that it measures. The pump settles alone,
    disabled, with an ideal reference clock and vctrl held; it is the first device with
    mismatch in this deck and in the bench's Deck, so both draw the same devices."""
    vdd = c.vdd
    stop = FIRST + SEED_SETTLE_CYCLES * TREF
    quarter = FIRST + (3 * SEED_SETTLE_CYCLES // 4) * TREF
    deck = [c.preamble(seed=seed, mismatch=mismatch).rstrip(),
            ".options method=trap reltol=1e-4 trtol=1",
            "Vvss vss 0 0",
            "Xcp 0 vdd 0 vdd 0 ref vctrl vdd 0 cpump",
            "Vdd vdd 0 %g" % vdd,
            "Vref ref 0 pulse(0 %g %g %g %g %g %g)" % (vdd, FIRST - EDGE / 2, EDGE, EDGE,
                                                      TREF / 2 - EDGE, TREF),
            "Vhold vctrl 0 0.35",
            ".ic " + " ".join("v(xcp.%s)=%g" % (node, value) for node, value in bias.items()),
            ".control", "tran 1p %.6e 0 %s uic" % (stop, SEED_SETTLE_STEP)]
    for node in PUMP_NODES:
        deck += ["let b = v(xcp.%s)[length(v(xcp.%s))-1]" % (node, node),
                 "echo seedbias_%s = $&b" % node,
                 "meas tran seedq_%s find v(xcp.%s) at=%.6e" % (node, node, quarter)]
    deck += ["echo licspine_done", "quit", ".endc", ".end"]
    res = simulate("\n".join(deck) + "\n", "bias", workdir)
    settled = {node: res.get("seedbias_%s" % node) for node in PUMP_NODES}
    drift = max(abs(settled[node] - res.get("seedq_%s" % node)) for node in BIAS_NODES)
    # disabled, the main sources' gates sit at the rails; enabled, they follow their bias
    # nodes through the pass gates
    settled["pbm"], settled["nbm"] = settled["vbp"], settled["nb"]
    return settled, drift


def port_shift(c, seed, bias, cal, target, workdir):
    """Port offset (ps) less the target for one seed's draw, from the first cycle after
    the operating point. It aims the seed's runs and is not itself a figure."""
    deck = make_deck(c, [{"e": target}], bias, cal, vhold=0.35, seed=seed, mismatch=True)
    t, ref, fbi = run(deck, "seed%d_aim" % seed, workdir, 2)
    offset = pm.edge_offsets(t, ref, fbi, c.vdd / 2, deck.times, TREF / 4, HALF)
    return float(offset[0] * 1e12 - target)


def seed_run(c, seed, bias, cal, delay0, weights, nominal, workdir, mismatch=True, window=None,
             settled=None):
    """Trim code chosen from the early votes as the automatic trim would, then the
    zero-charge offset at that code. nominal holds the mismatch-free offset at code 0
    and the early threshold, which only steer the search. With window given as the
    nominal late and early edges, the first run also finds the seed's own edges.
    settled is the seed's own bias and drift from seed_bias, when already run."""
    level = c.vdd / 2
    runs = iter(range(32))
    drift = 0.0
    if mismatch:
        bias, drift = settled or seed_bias(c, seed, bias, workdir)

    run_drift = [0.0]

    # The seed's own refbuf moves the port offset from the target by a fixed amount,
    # which is learned from each run so that later cycles land on their points. Seeds
    # land up to 9 ps off, which put every probe of the first run on one side of the
    # early threshold and cost the walk up to three more runs, so the first run is
    # aimed from a one-cycle deck.
    shift = [port_shift(c, seed, bias, cal, nominal["e0"], workdir) if mismatch else 0.0]

    def measure(cycles):
        aimed = [dict(cyc, e=cyc["e"] - shift[0]) for cyc in cycles]
        deck = make_deck(c, [dict(aimed[0])] + aimed, bias, cal, vhold=0.35, seed=seed,
                         mismatch=mismatch, probes=PROBES + BIAS_PROBES)
        name = "seed%d_%d" % (seed, next(runs))
        wave = run(deck, name, workdir, 7)
        offsets, charge, votes, wides = cycle_results(deck, wave[:6], level)
        # The seed's pump bias must hold through the cycles that it measures; a bias
        # that drifts means the settled start does not belong to this deck's draws. It is
        # read at the start of the first measured window and at the end of the last, the
        # same phase of the reference cycle, so that the switching ripple cancels.
        moved = pm.bias_drift(wave[0], wave[6:8], deck.times[1] - BEFORE, deck.times[-1] - BEFORE + TREF)
        run_drift[0] = max(run_drift[0], moved)
        if moved > RUN_DRIFT_LIMIT:
            raise spice.SimError("%s: pump bias drifts %.1f mV through the run"
                                 % (name, moved * 1e3))
        e = offsets[1:] * 1e12
        shift[0] += float(np.mean(e - np.array([cyc["e"] for cyc in cycles])))
        return e, charge[1:], votes[1:], wides[1:]

    samples = []
    zeros = {}
    result = {}

    def bracket(codes):
        """Zero-charge offset of each code from two cycles 3 ps apart, and their votes."""
        cycles = []
        for k in codes:
            guess = predicted(k) if zeros else nominal["e0"]
            cycles += [{"e": guess - 1.5, "code": k}, {"e": guess + 1.5, "code": k}]
        e, q, votes, _ = measure(cycles)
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
    cycles = [{"e": x} for x in grid]
    sides = {}
    if window:
        sides = {side: [edge + step for step in WINDOW_STEPS] for side, edge in window.items()}
        cycles += [{"e": x} for side in sorted(sides) for x in sides[side]]
    e, q, votes, wides = measure(cycles)
    count = len(grid)
    samples.extend(zip(e[:count], votes[:count]))
    zeros[0] = pm.secant_root(e[:count], q[:count])
    at = count
    for side in sorted(sides):
        points = list(e[at:at + len(sides[side])])
        flags = list(wides[at:at + len(sides[side])])
        at += len(sides[side])
        below = 0 if side == "late" else 1
        for _ in range(3):
            if len(set(flags)) == 2:
                break
            # the seed's edge lies beyond the grid, so the grid moves past it
            span = WINDOW_STEPS[-1] - WINDOW_STEPS[0] + 2
            move = span if flags[0] == below else -span
            base = max(points) if move > 0 else min(points)
            more = [{"e": base + move * (k + 1) / len(WINDOW_STEPS)} for k in range(len(WINDOW_STEPS))]
            extra_e, _, _, extra_w = measure(more)
            points += list(extra_e)
            flags += list(extra_w)
        result[side] = pm.step_edge(points, flags, below)

    tried = set()
    for _ in range(WALK_STEPS):
        edge = threshold()
        code = 0
        vote = int(predicted(code) < edge)
        for _ in range(pm.CODE_MAX + 1):
            step = 1 if vote else -1
            if not pm.CODE_MIN <= code + step <= pm.CODE_MAX:
                break
            code += step
            if int(predicted(code) < edge) != vote:
                break
        low = max(pm.CODE_MIN, min(pm.CODE_MAX - 1, code - 1 if vote else code))
        pair = (low, low + 1)
        if pair in tried:
            # The votes at settled points within the noise of the threshold alternate,
            # as the automatic trim's would. It dithers over the measured codes whose
            # settled points straddle the threshold. Where the walk measured no such
            # pair, the codes next to the one nearest the threshold are measured too.
            for _ in range(EXTEND_STEPS):
                try:
                    result["codes"] = straddle(zeros, edge)
                    break
                except spice.SimError:
                    nearest = min(zeros, key=lambda k: abs(zeros[k] - edge))
                    more = [k for k in (nearest - 1, nearest + 1) if pm.CODE_MIN <= k <= pm.CODE_MAX and k not in zeros]
                    if not more:
                        raise
                    bracket(more)
                    edge = threshold()
            else:
                result["codes"] = straddle(zeros, edge)
            break
        tried.add(pair)

        # votes on the simulator: two cycles that bracket each settled point agree on
        # its vote, or one more cycle is taken on the point itself
        decided = {}
        for k, votes in zip(pair, bracket(pair)):
            if votes[0] == votes[1]:
                decided[k] = votes[0]
        missing = [k for k in pair if k not in decided]
        if missing:
            e, q, votes, _ = measure([{"e": zeros[k], "code": k} for k in missing])
            samples.extend(zip(e, votes))
            decided.update(zip(missing, votes))
        if decided[pair[0]] == 1 and decided[pair[1]] == 0:
            result["codes"] = pair
            break
        # the automatic trim stops at the end of its range
        if pair[1] == pm.CODE_MAX and decided[pm.CODE_MAX] == 1:
            result["codes"] = (pm.CODE_MAX, pm.CODE_MAX)
            break
        if pair[0] == pm.CODE_MIN and decided[pm.CODE_MIN] == 0:
            result["codes"] = (pm.CODE_MIN, pm.CODE_MIN)
            break
    else:
        raise spice.SimError("seed %d: trim found no code where early changes sign" % seed)
    result["zeros"] = tuple(zeros[k] for k in result["codes"])
    result["threshold"] = threshold()
    # the trim this seed needs, from its own code-0 zero-charge offset to its threshold
    result["need"] = result["threshold"] - zeros[0]
    result["bias_drift"] = drift
    result["run_drift"] = run_drift[0]
    return result


def straddle(zeros, edge):
    """Adjacent measured codes whose zero-charge offsets lie either side of edge, the
    pair nearest to it."""
    pairs = [(k, k + 1) for k in zeros if k + 1 in zeros
             and (zeros[k] - edge) * (zeros[k + 1] - edge) <= 0]
    if not pairs:
        raise spice.SimError("no two adjacent codes settle either side of %.2f ps" % edge)
    return min(pairs, key=lambda p: max(abs(zeros[k] - edge) for k in p))


def nominal_detector(c, workdir, biases=None):
    """Trim code that the early votes pick without mismatch, the zero-charge offset at
    the ports (fbi minus ref, s) at that code, and the early threshold (s), with the
    pump biases, the source timing and the trim run behind them. Of the two codes that
    the trim toggles between, the one settling nearer the threshold is given. biases
    holds settle_bias's result, when already run."""
    workdir = Path(workdir)
    if biases is None:
        biases = settle_bias(c, workdir / "settle")
    bias = biases[0.35]
    # the loop bench's step fit was made on the ideal sel and keeps it
    cal = calibrate(c, bias, workdir / "skew", select="ideal")
    delay, weights = trim_run(c, bias, cal, workdir / "trim")
    nominal = code0_scan(c, bias, cal, workdir / "scan")
    found = seed_run(c, 1, bias, cal, delay[0], weights, nominal, workdir / "pick", mismatch=False)
    pick = min(range(2), key=lambda k: abs(found["zeros"][k] - found["threshold"]))
    return {"code": found["codes"][pick], "offset": found["zeros"][pick] * 1e-12,
            "threshold": found["threshold"] * 1e-12, "biases": biases, "cal": cal,
            "delay": delay}


# Lowest and highest vctrl at which lock can sit, over N = 12 to 16 and every corner. The
# band search keeps the band whose count at the preset is nearer, one edge of error in
# each count allowed, and lock then lies in the part of that band's fine range that the
# next band leaves (benches/lock_range.py on the ring bench's tuning tables).
RANGE_ENDS = (0.24, 0.43)
# The threshold is read to a 0.5 ps step from -3 to +5 ps, where it lies at every corner
# without mismatch; a coarser grid read it 1 ps late at tt. The first scan places it
# within a 2 ps step of that span and a second scan fills that step alone, which reads
# it on the same points as one scan of the whole span at half the cycles. The points
# beyond the span find the code-0 zero-charge offset, 6 to 10 ps at the ends.
END_GRID = [-6.0, -3.0, -1.0, 1.0, 3.0, 5.0, 6.0, 10.0, 16.0]
END_SPAN = (-3.0, 5.0)
END_STEP = 0.5
END_STEPS = 6


def walk_trim(measure, predict, threshold, low, high, steps=END_STEPS):
    """The two codes that the automatic trim toggles between, and their zero-charge
    offsets (ps). early votes 1 at a code whose zero-charge point lies before the
    threshold, and a higher code moves that point later. measure(codes) gives the
    measured offset of each code, predict(code) a guess that picks the first pair.
    A trim pinned at an end of its range gives that code twice."""
    if not (np.isfinite(threshold) and low < high):
        raise pm.MeasureError("trim walk needs a finite threshold and a code range")
    below = [k for k in range(low, high + 1) if predict(k) < threshold]
    code = min(max(below) if below else low, high - 1)
    zeros = {}
    for _ in range(steps):
        wanted = [k for k in (code, code + 1) if k not in zeros]
        if wanted:
            got = measure(wanted)
            if sorted(got) != sorted(wanted) or not all(np.isfinite(got[k]) for k in wanted):
                raise pm.MeasureError("codes %s measured as %s" % (wanted, got))
            zeros.update(got)
        first, second = zeros[code], zeros[code + 1]
        if first >= second:
            raise pm.MeasureError("code %d settles at %.2f ps, not after code %d at %.2f ps"
                                  % (code + 1, second, code, first))
        if first < threshold <= second:
            return (code, code + 1), (first, second)

        # next pair from the step that this pair measured
        lsb = second - first
        if second < threshold:
            if code + 1 == high:
                return (high, high), (second, second)
            code = min(code + int(np.ceil((threshold - second) / lsb)), high - 1)
        else:
            if code == low:
                return (low, low), (first, first)
            code = max(code - 1 - int(np.floor((first - threshold) / lsb)), low)
    raise pm.MeasureError("no two codes straddle %.2f ps in %d steps" % (threshold, steps))


def worst_offset(zeros):
    """Static phase of a trim that toggles between codes, the larger |zero-charge offset|."""
    zeros = np.asarray(zeros, dtype=float)
    if zeros.ndim != 1 or zeros.size == 0 or not np.all(np.isfinite(zeros)):
        raise pm.MeasureError("static phase needs finite zero-charge offsets, got %s" % (zeros,))
    return float(np.max(np.abs(zeros)))


def end_fill(points, votes, span=END_SPAN, step=END_STEP):
    """Targets that split the scan's step in which early changes from 1 to 0, where that
    step lies within span and is wider than step. An empty list when there is nothing to
    fill, including votes that change more than once, which step_edge then refuses."""
    if len(points) != len(votes) or len(points) < 2:
        raise pm.MeasureError("a scan needs matched targets and votes, at least two")
    pairs = sorted(zip(points, votes))
    changes = [k for k in range(len(pairs) - 1) if pairs[k][1] != pairs[k + 1][1]]
    if len(changes) != 1:
        return []
    low, high = pairs[changes[0]][0], pairs[changes[0] + 1][0]
    if low < span[0] or high > span[1]:
        return []
    count = int(round((high - low) / step))
    return [low + k * step for k in range(1, count)]


def end_bias(c, vhold, workdir):
    """Pump bias with vctrl held at vhold after 24 idle reference cycles.

    The pump is clocked by an ideal reference, as in seed_bias, because with the
    reference buffer a deck with one pump stopped on "timestep too small" at refin at ss.
    """
    vdd = c.vdd
    deck = [c.preamble(seed=1, mismatch=False).rstrip(),
            ".options method=trap reltol=1e-4 trtol=1",
            "Vdd vdd 0 %g" % vdd,
            "Vref ref 0 pulse(0 %g %g %g %g %g %g)" % (vdd, FIRST - EDGE / 2, EDGE, EDGE,
                                                      TREF / 2 - EDGE, TREF),
            "Xcp 0 vdd 0 vdd vdd ref vc vdd 0 cpump", "Vhold vc 0 %g" % vhold,
            ".ic v(xcp.x)=%g v(xcp.vg)=%g v(xcp.vgf)=%g v(xcp.vrep)=%g"
            % (vdd / 2, vdd - 0.3, vdd - 0.3, vhold),
            ".control", "tran 1p %.6e 0 50p" % (FIRST + 24 * TREF)]
    for node in PUMP_NODES:
        deck += ["let b = v(xcp.%s)[length(v(xcp.%s))-1]" % (node, node), "echo end_%s = $&b" % node]
    deck += ["echo licspine_done", "quit", ".endc", ".end"]
    res = simulate("\n".join(deck) + "\n", "settle", workdir)
    return {node: res.get("end_%s" % node) for node in PUMP_NODES}


def range_end(c, vhold, cal, delay, weights, workdir):
    """Static phase after trim without mismatch with vctrl held at vhold: the code-0
    zero-charge offset and early threshold from a scan, then the trim walked as the
    automatic trim would settle it, each code's offset measured about its guess."""
    workdir = Path(workdir)
    bias = end_bias(c, vhold, workdir)
    level = c.vdd / 2
    samples = []

    def scan(points, name):
        deck = make_deck(c, [{"e": points[0]}] + [{"e": x} for x in points], bias, cal,
                         vhold=vhold, probes=PROBES)
        offsets, charge, votes, _ = cycle_results(deck, run(deck, name, workdir, 5), level)
        samples.extend(zip(offsets[1:] * 1e12, charge[1:], votes[1:]))
        return votes[1:]

    fill = end_fill(END_GRID, scan(END_GRID, "scan"))
    if fill:
        scan(fill, "scan_fine")
    samples.sort()
    e, q, votes = (np.array(column) for column in zip(*samples))
    zeros = {0: pm.zero_crossing(e, q)}
    threshold = pm.step_edge(e, votes, 1)
    runs = iter(range(END_STEPS))

    def predict(code):
        near = min(zeros, key=lambda k: abs(k - code))
        return zeros[near] + 1e12 * (predicted_delay(code, delay[0], weights)
                                     - predicted_delay(near, delay[0], weights))

    def measure(codes):
        cycles = []
        for k in codes:
            guess = predict(k)
            cycles += [{"e": guess - BRACKET / 2, "code": k}, {"e": guess + BRACKET / 2, "code": k}]
        deck = make_deck(c, [dict(cycles[0])] + cycles, bias, cal, vhold=vhold, probes=PROBES)
        offsets, charge, _, _ = cycle_results(deck, run(deck, "walk%d" % next(runs), workdir, 5), level)
        e, q = offsets[1:] * 1e12, charge[1:]
        found = {k: pm.secant_root(e[2 * n:2 * n + 2], q[2 * n:2 * n + 2]) for n, k in enumerate(codes)}
        zeros.update(found)
        return found

    codes, settled = walk_trim(measure, predict, threshold, pm.CODE_MIN, pm.CODE_MAX)
    nearest = min(range(2), key=lambda k: abs(settled[k] - threshold))
    return {"vctrl": vhold, "offset0": zeros[0], "threshold": threshold, "codes": codes,
            "code": codes[nearest], "zeros": settled, "static": worst_offset(settled)}


def lor_run(c, bias, cal, e_lock, workdir):
    """Three normal cycles, four without a reference and three normal again, en held high
    and vctrl on the filter. In the missing windows sel closes as the bound would."""
    missing = [False] * 3 + [True] * 4 + [False] * 3
    cycles = [{"e": e_lock, "ref": False, "open": LOR_OPEN} if gone else {"e": e_lock}
              for gone in missing]
    cycles[0]["vctrl"] = 0.35
    deck = make_deck(c, cycles, bias, cal, vhold=None,
                     probes=("v(vctrl)", "v(bound)", "v(up)", "v(dn)"))
    t, vctrl, bound, up, dn = run(deck, "lor", workdir, 4)
    return pm.loss_of_reference(t, vctrl, bound, up, dn, deck.closes(), missing, c.vdd / 2, LOR_READ)


def window_run(c, bias, cal, workdir):
    """e (ps) at which wide turns on, late and early, without mismatch. A coarse run finds
    each edge to 4 ps and a second run splits that step. The coarse grid reaches out to
    22 ps, and a side whose edge lies further out gets the rest of the grid in a run of
    its own."""
    near = [float(x) for x in range(6, 26, 4)]
    far = [float(x) for x in range(26, 42, 4)]

    def mirrored(points):
        return {"early": [-x for x in reversed(points)], "late": points}

    samples = {side: ([], []) for side in ("early", "late")}

    def measure(grids, name):
        sides = sorted(grids)
        cycles = [{"e": x} for side in sides for x in grids[side]]
        deck = make_deck(c, [dict(cycles[0])] + cycles, bias, cal, vhold=0.35, probes=PROBES)
        offsets, _, _, wides = cycle_results(deck, run(deck, "window_" + name, workdir, 5), c.vdd / 2)
        at = 1
        for side in sides:
            count = len(grids[side])
            samples[side][0].extend(offsets[at:at + count] * 1e12)
            samples[side][1].extend(wides[at:at + count])
            at += count

    def edges():
        return {side: pm.step_edge(*samples[side], 1 if side == "early" else 0) for side in samples}

    measure(mirrored(near), "coarse")
    # wide is off at every point of a side whose edge lies further out
    beyond = {side: mirrored(far)[side] for side in samples if not any(samples[side][1])}
    if beyond:
        measure(beyond, "coarse_far")
    coarse = edges()
    measure({side: [edge - 1, edge + 1] for side, edge in coarse.items()}, "fine")
    return edges()


def bench(c, seeds=SEEDS):
    work = c.workdir / "sub"
    work.mkdir(parents=True, exist_ok=True)

    # Doubled wire loads are judged on static phase and the window search, so that copy
    # runs only what the seeds' trim and window edges need: the bias and curve at 0.35 V
    # for the threshold, the trim run without the sign step and settling codes, the
    # code-0 point, the window run and the seeds.
    full = c.wire_scale == 1
    curve_vctrl = CURVE_VCTRL if full else [0.35]
    trim_codes = TRIM_CODES if full else TRIM_CODES[:-2]

    biases = settle_bias(c, work / "settle", curve_vctrl)
    bias = biases[0.35]

    # Past the settle run every simulation goes through the pool, so that no more than
    # WORKERS run at once. The seeds' own pump biases need only the nominal bias, so
    # they fill the workers that the nominal runs leave idle.
    workers = WORKERS if full else WIRE2_WORKERS
    with ThreadPoolExecutor(max_workers=workers) as pool:
        try:
            cal_job = pool.submit(calibrate, c, bias, work / "skew")
            bias_jobs = {s: pool.submit(seed_bias, c, s, bias, work / ("seed%d" % s))
                         for s in list(seeds)[:workers - 1]}
            cal = cal_job.result()

            # The window run is the longest, and the code-0 point waits only on the curve
            # at 0.35 V, so those two go first and the seeds can start as soon as both are
            # done.
            window_job = pool.submit(window_run, c, bias, cal, work / "window")
            jobs = {v: pool.submit(curve_run, c, v, biases[v], cal,
                                   work / ("curve%d" % CURVE_VCTRL.index(v)))
                    for v in sorted(curve_vctrl, key=lambda v: v != 0.35)}
            trim_job = pool.submit(trim_run, c, bias, cal, work / "trim", trim_codes)
            if full:
                wire2_cal_job = pool.submit(calibrate, c, bias, work / "wire2", wire=2 * c.wire_scale)

            e_mid, q_mid, votes_mid = jobs[0.35].result()[:3]
            e_mid = e_mid * 1e12
            order = np.argsort(e_mid)
            e_lock = pm.zero_crossing(e_mid[order], q_mid[order])
            threshold = pm.step_edge(e_mid[order], [votes_mid[k] for k in order], 1)

            # settled point at code 0, and with doubled wire loads
            offset_job = pool.submit(settled_points, c, bias, cal, e_lock, [{}], work / "offset", "offset")
            if full:
                lor_job = pool.submit(lor_run, c, bias, cal, e_lock, work / "lor")
            for s in seeds:
                if s not in bias_jobs:
                    bias_jobs[s] = pool.submit(seed_bias, c, s, bias, work / ("seed%d" % s))
            if full:
                # no row rests on the doubled-wire offset, so a charge curve that gives no
                # settled point there is reported and leaves the rest of the bench standing
                wire2_job = pool.submit(settled_points, c, bias, wire2_cal_job.result(), e_lock, [{}],
                                        work / "wire2", "wire2", strict=False)

            curves = {v: jobs[v].result() for v in curve_vctrl}
            delay, weights = trim_job.result()
            if full:
                end_jobs = [pool.submit(range_end, c, v, cal, delay, weights, work / ("end%d" % n))
                            for n, v in enumerate(RANGE_ENDS)]
            window = window_job.result()

            # pump curve
            rows = []
            up, dn = [], []
            for v in curve_vctrl:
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
            icp = pm.slope(e_mid, q_mid) * 1e12
            dead = pm.dead_zone(e_mid[order], q_mid[order], icp * 1e-12)
            pd_power, cp_power = curves[0.35][4]

            offsets, select = offset_job.result()
            offset0 = offsets[0]

            # seeds and the nominal trim
            nominal = {"e0": offset0, "threshold": threshold}
            settled = {s: job.result() for s, job in bias_jobs.items()}
            seed_jobs = {s: pool.submit(seed_run, c, s, bias, cal, delay[0], weights, nominal,
                                    work / ("seed%d" % s), window=window, settled=settled[s])
                     for s in seeds}
            if full:
                pick = pool.submit(seed_run, c, 1, bias, cal, delay[0], weights, nominal,
                                   work / "nominal", mismatch=False)
                mux_jobs = {s: pool.submit(ring.mux_offset, c, MUX_BAND, "mux_seed%d" % s, s, True,
                                          MUX_CELLS)
                            for s in seeds}
                mux_jobs[None] = pool.submit(ring.mux_offset, c, MUX_BAND, "mux_nominal", cells=MUX_CELLS)
            chosen = {s: job.result() for s, job in seed_jobs.items()}
            if full:
                offsets2, select2 = wire2_job.result()
                offset2 = offsets2[0]
                lor = lor_job.result()
                picked = pick.result()
                mux = {s: job.result() for s, job in mux_jobs.items()}
                ends = [job.result() for job in end_jobs]
        except BaseException:
            # queued runs would only hold the failure back
            pool.shutdown(wait=True, cancel_futures=True)
            raise

    for s, r in sorted(chosen.items()):
        line = ("seed%d: codes %d/%d, zero-charge offset %.2f/%.2f ps, early threshold %.2f ps"
                % ((s,) + r["codes"] + r["zeros"] + (r["threshold"],)))
        if window:
            line += ", window %.1f/%.1f ps" % (r["early"], r["late"])
        print(line)
    worst = max(max(abs(z) for z in r["zeros"]) for r in chosen.values())
    spread = seed_spread(chosen)
    codes = [k for r in chosen.values() for k in r["codes"]]

    # trim line
    lsb = (delay[pm.CODE_MAX] - delay[pm.CODE_MIN]) / (pm.CODE_MAX - pm.CODE_MIN)
    need_mean, need_sigma, cover = pm.trim_cover([r["need"] for r in chosen.values()],
                                                 (delay[pm.CODE_MIN] - delay[0]) * 1e12,
                                                 (delay[pm.CODE_MAX] - delay[0]) * 1e12)
    carries = [weights[j] - sum(weights[:j]) for j in range(1, pm.TRIM_BITS)]

    figures = {"icp_ua": icp * 1e6}
    if full:
        figures["icp_up_min_ua"] = min(up) * 1e6
        figures["icp_dn_min_ua"] = min(dn) * 1e6
    figures["icp_per_cap_v_per_us"] = icp / (0.25e-12 * c.cap_scale) * 1e-6
    figures["dead_zone_ps"] = dead
    if full:
        figures["up_dn_mismatch_pct"] = pm.mismatch_pct(up, dn)
    figures["select_lead_ps"] = select["lead"] * 1e12
    figures["select_close_ps"] = select["close"] * 1e12
    figures["offset_code0_ps"] = offset0
    figures["early_threshold_ps"] = threshold
    if full:
        nearest = min(range(2), key=lambda k: abs(picked["zeros"][k] - picked["threshold"]))
        figures.update({
            "nominal_trim_code": picked["codes"][nearest],
            "nominal_trim_offset_ps": picked["zeros"][nearest],
        })
    figures.update({
        "static_phase_ps": worst,
        "trim_code_min": min(codes),
        "trim_code_max": max(codes),
        "trim_lsb_ps": lsb * 1e12,
        "trim_step_min_ps": min(carries + weights[:1]) * 1e12,
        "trim_range_low_ps": (delay[pm.CODE_MIN] - delay[0]) * 1e12,
        "trim_range_high_ps": (delay[pm.CODE_MAX] - delay[0]) * 1e12,
    })
    if full:
        step, step_added = sign_step(delay)
        figures.update({
            "trim_sign_step_ps": step * 1e12,
            "trim_sign_step_added_ps": step_added * 1e12,
            "trim_settle_ps": (delay["repeat"] - delay[0]) * 1e12,
        })
    figures.update({
        "ref_to_clock_ps": delay[0] * 1e12,
        "seed_bias_drift_mv": max(r["bias_drift"] for r in chosen.values()) * 1e3,
        "seed_run_bias_drift_mv": max(r["run_drift"] for r in chosen.values()) * 1e3,
        "trim_need_mean_ps": need_mean,
        "trim_need_sigma_ps": need_sigma,
        "trim_cover_margin_ps": cover,
    })
    figures.update(spread)
    if full:
        mux_nominal = mux.pop(None)
        mux_mismatch = pm.mux_mismatch(mux_nominal, list(mux.values()))
        budget, spur = pm.offset_budget(worst * 1e-12, lsb, mux_mismatch, SPUR_FREQ)
        figures.update({
            "mux_offset_nominal_ps": mux_nominal * 1e12,
            "mux_mismatch_max_ps": mux_mismatch * 1e12,
            "static_offset_budget_ps": budget * 1e12,
            "spur_over_seeds_dbc": spur,
        })
    figures.update({
        "window_late_ps": window["late"],
        "window_early_ps": window["early"],
        "window_late_min_ps": min(r["late"] for r in chosen.values()),
        "window_late_max_ps": max(r["late"] for r in chosen.values()),
        "window_early_min_ps": min(r["early"] for r in chosen.values()),
        "window_early_max_ps": max(r["early"] for r in chosen.values()),
    })
    if full:
        figures.update({
            "lor_vctrl_drift_mv": lor["drift"] * 1e3,
            "lor_hold_drift_mv": lor["hold"] * 1e3,
            "lor_pump_on_windows": lor["pump_on"],
            "lor_bound_early": lor["bound_early"],
            "lor_bound_rise_window": lor["rise_window"],
            "lor_bound_drops": lor["drops"],
            "lor_bound_clear_window": lor["clear_window"],
        })
        for side, end in zip(("low", "high"), ends):
            figures.update({
                "end_%s_vctrl" % side: end["vctrl"],
                "end_%s_offset_code0_ps" % side: end["offset0"],
                "end_%s_threshold_ps" % side: end["threshold"],
                "end_%s_trim_code" % side: end["code"],
                "end_%s_static_phase_ps" % side: end["static"],
            })
    figures.update({
        "pd_power_mw": pd_power * 1e3,
        "cpump_power_mw": cp_power * 1e3,
    })
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["bench_cpu_s"] = usage.ru_utime + usage.ru_stime
    figures["bench_cpu_minutes"] = figures["bench_cpu_s"] / 60
    if full:
        figures["select_lead_wire2_ps"] = select2["lead"] * 1e12
        figures["select_close_wire2_ps"] = select2["close"] * 1e12
        if offset2 is not None:
            figures["offset_wire2_ps"] = offset2
            figures["offset_wire2_move_ps"] = offset2 - offset0
        figures["offset_wire2_settled"] = int(offset2 is not None)
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))


def seed_range(text):
    """Seeds FIRST-LAST from PDCP_SEEDS, for draws beyond the bench's own eight."""
    if text is None:
        return SEEDS
    try:
        first, last = (int(x) for x in text.split("-"))
    except ValueError:
        raise spice.SimError("PDCP_SEEDS must read FIRST-LAST, got %r" % text)
    if not 1 <= first <= last:
        raise spice.SimError("PDCP_SEEDS %r holds no seed" % text)
    return range(first, last + 1)


def seed_spread(chosen):
    """Mean and sigma over seeds of the early threshold and of static phase after trim."""
    if len(chosen) < 2:
        raise pm.MeasureError("a spread needs two seeds or more, got %d" % len(chosen))
    thresholds = np.array([r["threshold"] for r in chosen.values()], dtype=float)
    statics = np.array([max(abs(z) for z in r["zeros"]) for r in chosen.values()], dtype=float)
    if not (np.all(np.isfinite(thresholds)) and np.all(np.isfinite(statics))):
        raise pm.MeasureError("a seed gave no finite threshold or static phase")
    return {
        "seed_count": len(chosen),
        "seed_threshold_mean_ps": float(np.mean(thresholds)),
        "seed_threshold_sigma_ps": float(np.std(thresholds, ddof=1)),
        "seed_threshold_min_ps": float(np.min(thresholds)),
        "seed_threshold_max_ps": float(np.max(thresholds)),
        "seed_static_phase_mean_ps": float(np.mean(statics)),
        "seed_static_phase_sigma_ps": float(np.std(statics, ddof=1)),
    }


def main():
    c = spice.Corner.from_env()
    try:
        bench(c, seed_range(os.environ.get("PDCP_SEEDS")))
    finally:
        write_cpu_log(c.workdir / "cpu_runs.csv")


if __name__ == "__main__":
    main()
