#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py   Closed loop on transistors from a preset lock point
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun  # noqa: E402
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
FIT_RUN       = 25e-9
FIT_FROM      = 12e-9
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


def oscillator_deck(corner, runs):
    """Oscillator with its real loads, vctrl forced, one transient a (band, vctrl) pair."""
    control = []
    for index, (band, vctrl) in enumerate(runs):
        control += [f"alter vl_band{bit} dc = {((band >> bit) & 1) * corner.vdd}" for bit in range(3)]
        control += [f"alter vset dc = {vctrl}", f"tran {STEP} {FIT_RUN} 0 {STEP}",
                    f"wrdata osc{index}.txt v(outp) v(outn)", "destroy all"]
    return f"""* oscillator at forced vctrl
{corner.includes(*LEVELS[:2])}
.param vdd={corner.vdd}
vdd    vdd 0 {{vdd}}
xbias  bias_en nbias pbias vdd 0 bias_cgm
xvco   outp outn vctrl band0 band1 band2 bias_en vco_en fast nbias vmid vdd 0 vco
xdiv   outp outn fb fb_count nbias vdd 0 divider
xbuf   outp outn clk_p clk_n nbias vdd 0 cml_buffer
cload_p clk_p 0 150f
cload_n clk_n 0 150f
cvmid  vmid 0 20f
vset   set 0 dc {MIDDLE}
rset   set vctrl 10
{code_sources(corner, 0)}
.ic v(outp)={corner.vdd + 0.05} v(outn)={corner.vdd - 0.05}
.options method=trap
.control
set num_threads=1
{chr(10).join(control)}
quit
.endc
.end
"""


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
# Oscillator fit
# ==============================================================================

def oscillator(corner, runs, name):
    spicerun.run(corner.folder, name, oscillator_deck(corner, runs))
    found = []
    for index, (band, vctrl) in enumerate(runs):
        table = waveform.read_wrdata(corner.folder / f"osc{index}.txt", ["outp", "outn"])
        late = table["time"] >= FIT_FROM
        swing = table["outp"][late] - table["outn"][late]
        if np.ptp(swing) < 0.2:
            raise BenchError(f"the oscillator did not start at band {band}, vctrl {vctrl} V (swing {np.ptp(swing):.3f} V)")
        found.append(waveform.frequency(waveform.crossings(table["time"][late], swing, 0.0)))
    return found


def lock_point(corner):
    """The band nearest the target at mid window, and the vctrl that gives the target there."""
    middle = oscillator(corner, [(band, MIDDLE) for band in range(8)], "fit_bands")
    band = int(np.argmin(np.abs(np.array(middle) - TARGET)))
    low, high = oscillator(corner, [(band, WINDOW[1]), (band, WINDOW[0])], "fit_window")
    print(f"band {band}: {low / 1e9:.4f} to {high / 1e9:.4f} GHz over the window, {middle[band] / 1e9:.4f} GHz at {MIDDLE} V")
    if not low <= TARGET <= high:
        raise BenchError(f"no band reaches {TARGET / 1e9:.3f} GHz inside the vctrl window: band {band} spans "
                         f"{low / 1e9:.4f} to {high / 1e9:.4f} GHz")
    points = sorted([(WINDOW[0], high), (MIDDLE, middle[band]), (WINDOW[1], low)])
    vctrl = float(np.interp(-TARGET, [-f for _, f in points], [v for v, _ in points]))
    (check,) = oscillator(corner, [(band, vctrl)], "fit_check")
    near = min(points, key=lambda point: abs(point[0] - vctrl))
    if check != near[1] and near[0] != vctrl:
        slope = (check - near[1]) / (vctrl - near[0])
        vctrl = float(np.clip(vctrl + (TARGET - check) / slope, *WINDOW))
    return band, vctrl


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
