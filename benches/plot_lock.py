#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_lock.py   Lock transient plot from the loop bench
# ------------------------------------------------------------------------------

import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(source, target, title="Closed loop on transistors, tt, schematic view (loop bench)"):
    table = np.genfromtxt(source, delimiter=",", names=True)
    if table.size < 2 or not {"ref_edge_s", "phase_error_s", "vctrl_v"} <= set(table.dtype.names):
        sys.exit(f"{source}: not a loop bench table")
    time = table["ref_edge_s"] * 1e6
    figure, (phase, control) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    phase.plot(time, table["phase_error_s"] * 1e12, ".-", markersize=2, linewidth=0.8)
    phase.axhspan(-100, 100, color="tab:green", alpha=0.12, label="lock bound 100 ps")
    phase.set_ylabel("phase error (ps)")
    phase.legend(loc="upper right", fontsize=8)
    phase.grid(alpha=0.3)
    control.plot(time, table["vctrl_v"], linewidth=0.8, color="tab:orange")
    control.set_ylabel("vctrl (V)")
    control.set_xlabel("time (us)")
    control.grid(alpha=0.3)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_lock.py LOOP_CSV PNG")
    main(sys.argv[1], sys.argv[2])
