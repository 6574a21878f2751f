"""Lock transient plot from a loop run's loop_cycles_fast.csv and loop_cycles_slow.csv."""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read(source):
    cycles, errors, vctrl = [], [], []
    with open(source) as handle:
        for row in csv.DictReader(handle):
            cycles.append(int(row["cycle"]))
            errors.append(float(row["error_ps"]))
            vctrl.append(float(row["vctrl_v"]))
    if not cycles:
        raise SystemExit("no cycles in %s" % source)
    return cycles, errors, vctrl


def main(fast, slow, target):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    for source, label, colour in ((fast, "started fast", "tab:blue"), (slow, "started slow", "tab:red")):
        cycles, errors, vctrl = read(source)
        top.plot(cycles, errors, "o-", markersize=3, color=colour, label=label)
        bottom.plot(cycles, [1e3 * v for v in vctrl], "o-", markersize=3, color=colour)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("fb - ref (ps)")
    top.set_title("licspine settling runs at typical, N = 16 (transistors, spine cut)")
    top.legend(fontsize=8)
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("reference cycle")
    fig.tight_layout()
    fig.savefig(target, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_lock.py FAST.csv SLOW.csv OUT.png")
    main(*sys.argv[1:])
