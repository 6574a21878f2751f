"""First closed loop on behavioural blocks: ring, divider, detector and pump.

Run: python3 benches/behavioural/loop_bhv.py [--ratio 16] [--offset-pct 1]
"""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from licspine import loop, spice  # noqa: E402

HERE = Path(__file__).resolve().parent

DECK = """licspine behavioural loop
.param vdd=0.7
.param tref=3.2n
.param ratio={ratio}
.param fcentre={fcentre}
.param slope={slope}
.param icp={icp}
.param cfilt={cfilt}

* reference with real edges
vref refin 0 pwl({refpwl})
rref refin ref 50
cref ref 0 2f

* ring: matched mux, three slew-limited stages whose current follows vctrl
bmux x0 0 i={{-(v(sel)>vdd/2 ? v(ref) : v(fbi)) / 200 + v(x0)/200}}
cmux x0 0 {cstage}
bst1 a 0 i={{-istage(v(vctrl))*tanh(30*(vdd/2*(1-tanh(60*(v(x0)-vdd/2))) - v(a)))}}
ca a 0 {cstage}
bst2 b 0 i={{-istage(v(vctrl))*tanh(30*(vdd/2*(1-tanh(60*(v(a)-vdd/2))) - v(b)))}}
cb b 0 {cstage}
bst3 fbi 0 i={{-istage(v(vctrl))*tanh(30*(vdd/2*(1-tanh(60*(v(b)-vdd/2))) - v(fbi)))}}
cfbi fbi 0 {cstage}
.func istage(v) {{i0*(1 + slope*(v - 0.35))}}
.param i0={i0}

* digital blocks in Icarus
.model bridge_in adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1e-12 fall_delay=1e-12)
.model bridge_out dac_bridge(out_low=0 out_high={{vdd}} t_rise=8p t_fall=8p)
.model digital_model d_cosim simulation="ivlng" sim_args=["digital_bhv"] delay=1e-12
abridge_in [x0 fbi rst injen ref] [d_clk d_fb d_rst d_injen d_ref] bridge_in
adigital [d_clk d_fb d_rst d_injen d_ref] [d_sel d_div d_up d_dn] digital_model
abridge_out [d_sel d_div d_up d_dn] [sel div up dn] bridge_out

* pump and filter
bpump 0 vctrl i={{icp*(v(up) - v(dn))/vdd}}
cfilt vctrl 0 {{cfilt}}

* aligned start: rst released 30 ps after a reference edge
vrst rst 0 pwl(0 {{vdd}} {trelease} {{vdd}} {trelease_end} 0)
vinj injen 0 {injen}

.ic v(vctrl)={vstart}

.options method=trap
.control
tran 0.5p {tstop} uic
wrdata bhv.txt v(fbi) v(ref) v(vctrl) v(sel) v(up) v(dn) v(x0)
echo licspine_done
.endc
.end
"""


def build(workdir, ratio):
    text = (HERE / "digital_bhv.v").read_text()
    text = text.replace("parameter integer N = 16;", "parameter integer N = %d;" % ratio)
    src = workdir / "digital_bhv.v"
    src.write_text(text)
    subprocess.run(["iverilog", "-o", str(workdir / "digital_bhv"), str(src)], check=True)


def simulate(args, plan, workdir):
    build(workdir, plan.ratio)
    fout = 312.5e6 * plan.ratio
    cstage = 2e-15
    # three slewing stages of C vdd/2 / I each make the half period; i0_scale trims the fit
    i0 = cstage * 0.35 * 3 * 2 * fout * args.i0_scale
    vstart = 0.35 * (1 - args.offset_pct / 100)
    if args.vstart is not None:
        vstart = args.vstart
    deck = DECK.format(ratio=plan.ratio, fcentre=fout, slope=args.slope, icp=args.icp,
                       cfilt=args.cfilt, injen=args.injen, cstage=cstage, i0=i0, vstart=vstart,
                       refpwl=loop.reference_pwl(plan, 0.7), trelease=plan.release,
                       trelease_end=plan.release + 5e-12, tstop=plan.stop)
    spice.run(deck, "loop_bhv", workdir)
    return spice.read_wrdata(workdir / "bhv.txt", 7)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ratio", type=int, default=16)
    parser.add_argument("--offset-pct", type=float, default=1.0)
    parser.add_argument("--icp", type=float, default=20e-6)
    parser.add_argument("--cfilt", type=float, default=0.25e-12)
    parser.add_argument("--slope", type=float, default=1.0)
    parser.add_argument("--injen", type=float, default=0.7)
    parser.add_argument("--vstart", type=float, default=None)
    parser.add_argument("--i0-scale", type=float, default=0.918)
    parser.add_argument("--workdir", default="build/behavioural")
    args = parser.parse_args()

    workdir = ROOT / args.workdir
    workdir.mkdir(parents=True, exist_ok=True)
    plan = loop.Schedule(ratio=args.ratio)
    t, fbi, ref, vctrl, sel, up, dn, x0 = simulate(args, plan, workdir)
    np.save(workdir / "bhv.npy", np.vstack([t, fbi, ref, vctrl, sel, up, dn, x0]))

    times, errors = loop.cycle_errors(t, fbi, ref, sel, 0.35)
    by_cycle = loop.errors_by_cycle(times, errors, plan)
    for k, err in enumerate(by_cycle):
        print("error_cycle_%02d_ps = %.2f" % (k, err * 1e12))
    print("locked = %d" % loop.is_locked(by_cycle, plan))
    print("spur_dbc = %.1f" % loop.spur_from_output(t, x0, 0.35, plan))


if __name__ == "__main__":
    main()
