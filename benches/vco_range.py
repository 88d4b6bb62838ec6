#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# vco_range.py   Range and band overlap of the drawn oscillator core
# ------------------------------------------------------------------------------

# The vco bench's tuning sweep at the window ends (8 bands, the same bias, coil,
# output buffer and feedback divider as loads) on the core that signoff hands in,
# which in signoff/vco_core.toml is the extracted layout. The bias and the loads
# are the fixture around the core, simulated from their schematics as make
# fixture netlists them. A band's span from its end points can only be narrower
# than its span over every point, so the range and overlap read here are never
# wider than the whole sweep's.

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import vco  # noqa: E402
import vco_measure  # noqa: E402
from spicerun import ROOT, BenchError, Corner  # noqa: E402
from waveform import MeasureError  # noqa: E402

FIXTURE = [ROOT / "build" / "fixture" / f"{cell}.spice"
           for cell in ("vco_bias", "bias_cgm", "cml_div2", "cml_to_cmos", "tspc_div2", "cml_buffer")]
ENDS    = (0, len(vco.VCTRL) - 1)


def main():
    try:
        corner = Corner()
        missing = [str(path) for path in FIXTURE if not path.is_file()]
        if missing:
            raise BenchError(f"fixture netlists missing (make fixture): {', '.join(missing)}")
        _, table = vco.tuning(corner, charge=False, fixture=FIXTURE, indices=ENDS)
        low, high = vco_measure.coverage(table)
        overlap = vco_measure.overlap_min(table)
    except (BenchError, MeasureError) as error:
        sys.exit(f"vco_range bench: {error}")
    figures = {"f_low_ghz": low / 1e9, "f_high_ghz": high / 1e9, "overlap_min_mhz": overlap / 1e6}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
