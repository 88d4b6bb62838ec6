#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_phase_noise.py   Oscillator phase noise by source from vco_noise
# ------------------------------------------------------------------------------

import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLUMNS = ["offset_hz", "pair", "varactor", "bank", "coil", "tail", "load", "total"]


def main(source, target, title):
    with open(source) as stream:
        note = stream.readline().strip()
        header = stream.readline().strip().split(",")
    table = np.loadtxt(source, delimiter=",", skiprows=2, ndmin=2)
    if not note.startswith("# band") or header != COLUMNS or table.shape[0] < 2 or table.shape[1] != len(COLUMNS):
        sys.exit(f"{source}: not a vco_noise phase noise table")
    offset = table[:, 0]
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.semilogx(offset, table[:, -1], color="0.7", linewidth=4, label="total")
    for column, name in enumerate(COLUMNS[1:-1], start=1):
        axes.semilogx(offset, table[:, column], linewidth=1.0, label=name)
    axes.axhline(-106, color="tab:red", linestyle=":", linewidth=1.0, label="limit at 1 MHz")
    axes.axvline(1e6, color="0.6", linewidth=0.6)
    axes.set_ylim(max(table[:, 1:].min(), -170), table[:, 1:].max() + 5)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7, ncol=2, loc="upper right")
    axes.set_title(f"{title}\n{note[2:]}", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_phase_noise.py PHASE_NOISE_CSV PNG TITLE")
    main(*sys.argv[1:])
