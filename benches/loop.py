#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py   Closed loop on transistors from a preset lock point
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402
import vco  # noqa: E402
import vco_measure  # noqa: E402
import waveform  # noqa: E402
from spicerun import BenchError  # noqa: E402
from waveform import MeasureError  # noqa: E402

# ==============================================================================
# Operating point
# ==============================================================================

FREF          = 125e6
RATIO         = 32
TARGET        = RATIO * FREF
WINDOW        = (0.45, 1.25)
MIDDLE        = 0.85
TRIM          = 4
STEP          = 5e-12
EDGE          = 150e-12
START_ERROR   = 1e-9          # fb lags ref at the first compared edge
RELEASE       = 40e-9         # earliest pump release, once the dividers run
RUN           = 1.0e-6
CYCLES        = 10
LOCK_BOUND    = 100e-12
CHECK_RUN     = (12e-9, 20e-9)
LEVELS        = ("vco.spice", "divider.spice", "limtank.spice")


# ==============================================================================
# Decks
# ==============================================================================

def code_sources(corner, band, cp_en_at=None, trim=TRIM):
    """Bench levels for the control pins, each through 1 kohm."""
    bits = {f"band{index}": (band >> index) & 1 for index in range(3)}
    bits |= {f"trim{index}": (trim >> index) & 1 for index in range(3)}
    bits |= {"bias_en": 1, "vco_en": 1, "fast": 0, "preset": 0}
    lines = []
    for pin, level in bits.items():
        lines += [f"vl_{pin} l_{pin} 0 {{{level}*vdd}}", f"rl_{pin} l_{pin} {pin} 1k"]
    if cp_en_at is None:
        lines += ["vl_cp_en l_cp_en 0 0", "rl_cp_en l_cp_en cp_en 1k"]
    else:
        lines += [f"vl_cp_en l_cp_en 0 pwl(0 0 {cp_en_at:.6g} 0 {cp_en_at + 100e-12:.6g} {{vdd}})", "rl_cp_en l_cp_en cp_en 1k"]
    return "\n".join(lines)


def loop_deck(corner, band, vctrl, ref_delay, run, name, release=None):
    period = 1 / FREF
    return f"""* closed loop from a preset lock point
{corner.includes(*LEVELS)}
.param vdd={corner.vdd}
vdd    vdd 0 {{vdd}}
vref   ref_src 0 pulse(0 {{vdd}} {ref_delay:.6g} {EDGE} {EDGE} {period / 2 - EDGE:.6g} {period:.6g})
rref   ref_src ref_in 50
xtop   ref_in bias_en vco_en fast cp_en preset band0 band1 band2 trim0 trim1 trim2
+      clk_p clk_n clk_ctrl fb_count outside vdd 0 limtank
cload_p clk_p 0 150f
cload_n clk_n 0 150f
{code_sources(corner, band, release)}
* vctrl preset, and a small tank imbalance to start the symmetric core, which has no noise
.ic v(xtop.vctrl)={vctrl:.5f} v(xtop.outp)={corner.vdd + 0.05} v(xtop.outn)={corner.vdd - 0.05}
.options method=trap
.control
set num_threads=1
save v(xtop.ref) v(xtop.fb) v(xtop.vctrl) v(clk_p) v(clk_n) i(vdd)
tran {STEP} {run:.6g} 0 {STEP}
wrdata {name}.txt v(xtop.ref) v(xtop.fb) v(xtop.vctrl) v(clk_p) v(clk_n) i(vdd)
quit
.endc
.end
"""


# ==============================================================================
# Lock point from the oscillator bench's deck
# ==============================================================================

def oscillator(corner, points, stop, window, name):
    """Frequency at each (band, vctrl), with the oscillator bench's circuit and loads."""
    control = [".control", "set num_threads=1", "set wr_singlescale=false", "set wr_vecnames=false"]
    for index, (band, vctrl) in enumerate(points):
        control += vco.point_lines(band, vctrl, False, stop, f"{name}_{index}.txt", ["v(outp)", "v(outn)"], corner.vdd)
    spicerun.run(corner.folder, name, vco.netlist(corner) + "\n".join(control + [".endc", ".end"]) + "\n")
    found = []
    for index, (band, vctrl) in enumerate(points):
        table = waveform.read_wrdata(corner.folder / f"{name}_{index}.txt", ["outp", "outn"])
        try:
            vco_measure.check_running(table["time"], table["outp"], table["outn"], *window)
        except MeasureError as error:
            raise BenchError(f"band {band}, vctrl {vctrl:.3f} V: {error}") from None
        found.append(vco_measure.oscillation_frequency(table["time"], table["outp"], table["outn"], *window))
    return found


def lock_point(corner):
    """Band and vctrl for the target, from the tuning table and one longer run at the chosen point."""
    grid = [(band, vctrl) for band in range(8) for vctrl in vco.VCTRL]
    table = {}
    for (band, vctrl), hertz in zip(grid, oscillator(corner, grid, vco.MEASURE[1], vco.MEASURE, "tuning")):
        table.setdefault(band, {})[vctrl] = hertz
    try:
        band, vctrl, slope = vco_measure.lock_point(table, TARGET, MIDDLE)
    except MeasureError as error:
        raise BenchError(str(error)) from None
    (check,) = oscillator(corner, [(band, vctrl)], CHECK_RUN[1], CHECK_RUN, "check")
    corrected = float(np.clip(vctrl + (TARGET - check) / slope, *WINDOW))
    print(f"band {band}: {check / 1e9:.4f} GHz at {vctrl:.4f} V, preset {corrected:.4f} V")
    return band, corrected


# ==============================================================================
# Closed loop
# ==============================================================================

def start_timing(corner, band, vctrl):
    """Reference delay and pump release that give START_ERROR at the first compared edges.

    A run with the pump held off gives the feedback edges and the reference buffer's delay. The pump is
    released half a period before the chosen pair of edges, where the PFD is idle.
    """
    spicerun.run(corner.folder, "phase", loop_deck(corner, band, vctrl, 0, RELEASE + 30e-9, "phase"))
    table = waveform.read_wrdata(corner.folder / "phase.txt", ["ref", "fb", "vctrl", "clk_p", "clk_n", "supply"])
    fb = waveform.crossings(table["time"], table["fb"], corner.vdd / 2)
    ref = waveform.crossings(table["time"], table["ref"], corner.vdd / 2)
    if ref.size == 0:
        raise BenchError("the reference buffer gave no edge")
    after = fb[fb > RELEASE]
    if after.size == 0:
        raise BenchError(f"the divider gave no fb edge in the first {(RELEASE + 30e-9) * 1e9:.0f} ns")
    period = 1 / FREF
    buffer_delay = float(ref[-1] % period)
    compared = float(after[0])
    ref_delay = (compared - START_ERROR - buffer_delay) % period
    return ref_delay, compared - START_ERROR - period / 2


def measure(corner, table, band, release):
    ref = waveform.crossings(table["time"], table["ref"], corner.vdd / 2)
    fb = waveform.crossings(table["time"], table["fb"], corner.vdd / 2)
    errors = waveform.phase_errors(ref, fb)
    lock_error = waveform.worst_last(errors, CYCLES)
    start, stop = ref[-CYCLES - 1], ref[-1]
    power = waveform.average_power(table["time"], -table["supply"], corner.vdd, start, stop)
    window = (table["time"] >= start) & (table["time"] <= stop)
    output = waveform.crossings(table["time"][window], table["clk_p"][window] - table["clk_n"][window], 0.0)
    frequency = waveform.frequency(output)
    settled = waveform.settle_time(ref, np.nan_to_num(errors, nan=np.inf), LOCK_BOUND)
    vctrl = waveform.interval_means(table["time"], table["vctrl"], ref)
    np.savetxt(corner.folder / "loop.csv", np.column_stack((ref[1:], errors[1:], vctrl)), delimiter=",",
               header="ref_edge_s,phase_error_s,vctrl_v", comments="")
    figures = {
        "lock_error_ps": lock_error * 1e12,
        "power_mw": power * 1e3,
        "freq_error_ppm": (frequency / TARGET - 1) * 1e6,
        "vctrl_v": float(np.mean(vctrl[-CYCLES:])),
        "band": band,
        "start_error_ps": float(errors[np.nonzero(ref > release)[0][0]]) * 1e12,
    }
    if settled is not None:
        figures["settle_ns"] = settled * 1e9
    return figures


def main():
    corner = spicerun.Corner()
    band, vctrl = lock_point(corner)
    print(f"preset: band {band}, vctrl {vctrl:.4f} V")
    ref_delay, release = start_timing(corner, band, vctrl)
    spicerun.run(corner.folder, "loop", loop_deck(corner, band, vctrl, ref_delay, RUN, "loop", release))
    table = waveform.read_wrdata(corner.folder / "loop.txt", ["ref", "fb", "vctrl", "clk_p", "clk_n", "supply"])
    for name, value in measure(corner, table, band, release).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
