#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_tuning.py   Tuning curves plot from the vco bench
# ------------------------------------------------------------------------------

import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(source, target, title):
    with open(source) as stream:
        header = stream.readline().strip().split(",")
    table = np.loadtxt(source, delimiter=",", skiprows=1, ndmin=2)
    if header[0] != "band" or table.shape[0] < 2 or table.shape[1] != len(header):
        sys.exit(f"{source}: not a vco bench tuning table")
    vctrl = np.array([float(word) for word in header[1:]])
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for row in table:
        axes.plot(vctrl, row[1:], ".-", linewidth=0.9, label=f"band {int(row[0])}")
    axes.axhspan(3.90, 4.10, color="tab:green", alpha=0.12, label="3.90 to 4.10 GHz")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=3, loc="lower left")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_tuning.py TUNING_CSV PNG TITLE")
    main(*sys.argv[1:])
