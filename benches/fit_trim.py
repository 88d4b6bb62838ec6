#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# fit_trim.py   Per-band pump trim table from the corner parameters
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop_analysis  # noqa: E402
import model_fit  # noqa: E402
from loop_analysis import LoopError  # noqa: E402
from model_fit import ParameterError  # noqa: E402

ROOT    = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss", "ff")
OUTPUT  = ROOT / "rtl" / "pll_ctrl_trim.svh"


def main():
    try:
        sets = [model_fit.read_params(ROOT / "model" / "params" / f"{corner}.txt") for corner in CORNERS]
        trims = loop_analysis.fit_trims(sets)
        loop_analysis.write_trims(OUTPUT, trims, "benches/fit_trim.py (make trim-table)")
        print("band  trim  " + "  ".join(f"{corner} MHz".rjust(18) for corner in CORNERS))
        for band, trim in enumerate(trims):
            spans = []
            for corner in CORNERS:
                found = [loop_analysis.analyse_point(params, point, trim)["bw_hz"] / 1e6
                         for params, point in loop_analysis.band_points(sets, band) if params["corner"] == corner]
                spans.append(f"{min(found):.2f} to {max(found):.2f}" if found else "not chosen")
            print(f"{band:>4}  {trim:>4}  " + "  ".join(span.rjust(18) for span in spans))
        results = [loop_analysis.analyse(params, trims)[1] for params in sets]
    except (LoopError, ParameterError) as error:
        sys.exit(f"fit_trim: {error}")
    for corner, figures in zip(CORNERS, results):
        print(f"{corner}: pm_min {figures['pm_min_deg']:.1f} deg, bandwidth {figures['bw_min_mhz']:.2f} "
              f"to {figures['bw_max_mhz']:.2f} MHz")


if __name__ == "__main__":
    main()
