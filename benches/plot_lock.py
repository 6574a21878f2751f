"""Lock transient plot from a loop run's loop_cycles.csv."""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(source, target):
    cycles, errors, vctrl = [], [], []
    with open(source) as handle:
        for row in csv.DictReader(handle):
            cycles.append(int(row["cycle"]))
            errors.append(float(row["error_ps"]))
            vctrl.append(float(row["vctrl_v"]))
    if not cycles:
        raise SystemExit("no cycles in %s" % source)

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    top.plot(cycles, errors, "o-", markersize=3)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("fb - ref (ps)")
    top.set_title("licspine lock at typical, N = 16 (transistors)")
    bottom.plot(cycles, [1e3 * v for v in vctrl], "o-", markersize=3, color="tab:red")
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("reference cycle")
    fig.tight_layout()
    fig.savefig(target, dpi=90)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
