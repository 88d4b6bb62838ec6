#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# fit_trim.py   Per-band pump trim table from the corner parameters
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parent), str(Path(__file__).resolve().parents[1] / "benches")]
import loop_analysis  # noqa: E402
import model_fit  # noqa: E402
from loop_analysis import LoopError  # noqa: E402
from model_fit import ParameterError  # noqa: E402

ROOT    = Path(__file__).resolve().parents[1]
MAIN    = ("tt", "ss", "ff")
CROSS   = ("ss_cold", "ff_hot", "tt_rc_high", "tt_rc_low")
CORNERS = MAIN + CROSS
WARM    = ("ss", "ff")     # ss at -40 C and ff at 125 C, each with its own supply
OUTPUT  = ROOT / "rtl" / "pll_ctrl_trim.svh"


def main():
    try:
        sets = [model_fit.read_params(ROOT / "model" / "params" / f"{corner}.txt") for corner in CORNERS]
        warm = {corner: model_fit.read_params(ROOT / "model" / "params" / f"{corner}_warm.txt") for corner in WARM}
        pairs = [(warm["ss"], sets[MAIN.index("ss")]), (sets[MAIN.index("ff")], warm["ff"])]
        trims = loop_analysis.fit_trims(sets[:len(MAIN)], sets[len(MAIN):], pairs)
        loop_analysis.write_trims(OUTPUT, trims, "model/fit_trim.py (make trim-table)")
        analysed = [loop_analysis.analyse(params, trims) for params in sets]
    except (LoopError, ParameterError) as error:
        sys.exit(f"fit_trim: {error}")

    # Crossover span of each band where the search chooses it
    print("band  trim  " + "  ".join(corner.rjust(13) for corner in CORNERS))
    for band, trim in enumerate(trims):
        spans = []
        for results, _, _ in analysed:
            found = [result["bw_hz"] / 1e6 for result in results if result["band"] == band]
            spans.append(f"{min(found):.2f}-{max(found):.2f}" if found else "-")
        print(f"{band:>4}  {trim:>4}  " + "  ".join(span.rjust(13) for span in spans))

    for (cold, hot), corner in zip(pairs, WARM):
        _, figures, unreached = loop_analysis.warmup(cold, hot, trims)
        print(f"{corner} warm-up: {len(unreached)} points out of reach at the other end, margin "
              f"{figures['pm_min_deg']:.1f} deg, crossover {figures['bw_min_mhz']:.2f} to {figures['bw_max_mhz']:.2f} MHz")

    for corner, (results, figures, unreached) in zip(CORNERS, analysed):
        print(f"{corner}: {len(results)} lock points, {len(unreached)} chosen bands short of their target, "
              f"margin {figures['pm_min_deg']:.1f} deg, crossover {figures['bw_min_mhz']:.2f} "
              f"to {figures['bw_max_mhz']:.2f} MHz")


if __name__ == "__main__":
    main()
