#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_lock.py   Lock transient plot from the loop bench's settling run
# ------------------------------------------------------------------------------

import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLUMNS = ("ref_edge_s", "phase_error_s", "vctrl_v")


def main(source, target, corner, view="schematic"):
    table = np.genfromtxt(source, delimiter=",", names=True)
    if table.size < 2 or table.dtype.names is None or not set(COLUMNS) <= set(table.dtype.names):
        sys.exit(f"{source}: not a loop bench table")
    if not all(np.all(np.isfinite(table[name])) for name in COLUMNS):
        sys.exit(f"{source}: holds a value that is not finite")

    time = table["ref_edge_s"] * 1e9
    figure, (phase, control) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    phase.plot(time, table["phase_error_s"] * 1e12, ".-", markersize=3, linewidth=0.8)
    phase.axhspan(-100, 100, color="tab:green", alpha=0.12, label="lock bound 100 ps")
    phase.set_ylabel("phase error (ps)")
    phase.legend(loc="upper right", fontsize=8)
    phase.grid(alpha=0.3)
    control.plot(time, table["vctrl_v"], ".-", markersize=3, linewidth=0.8, color="tab:orange")
    control.set_ylabel("vctrl, cycle mean (V)")
    control.set_xlabel("time from the first compared edge (ns)")
    control.grid(alpha=0.3)
    figure.suptitle(f"Settling run from a 1 ns phase error, loop bench, {corner}, {view} view of pfd, pump and "
                    f"filter,\nbehavioural oscillator and dividers fitted to the extracted core at the corner", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5):
        sys.exit("usage: plot_lock.py LOOP_CSV PNG CORNER [VIEW]")
    main(*sys.argv[1:])
