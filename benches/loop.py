#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# loop.py   Closed loop on transistors from a preset lock point
# ------------------------------------------------------------------------------

import re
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

FREF           = 125e6
PERIOD         = 1 / FREF
RATIO          = 32
TARGET         = RATIO * FREF
WINDOW         = (0.45, 1.25)
MIDDLE         = 0.85
BANDS          = range(8)
FINE_STEP      = 0.05
FINE_POINTS    = 9
GUESS_GAIN     = -300e6        # Hz/V, centres the fine sweep on each band
TRIM           = 4
STEP           = 5e-12
EDGE           = 150e-12
START_ERROR    = 1e-9          # fb lags ref at the first compared edge
ENABLE_DELAY   = 1e-9          # cp_en after a ref edge, as the logic drives it
EARLIEST       = 30e-9         # dividers running and vctrl back from the start-up dip
FROM_EDGE      = 14e-9         # fb edges before the release that give the loop's own frequency
CYCLES         = 10
LOCK_BOUND     = 100e-12
PRESET_BOUND   = 10e-3
AIM_BOUND      = 100e-12
LEVELS         = ("vco.spice", "divider.spice", "limtank.spice")
NODES          = ["ref", "fb", "vctrl", "clk_p", "clk_n", "supply"]

# Run length, a first look from a linear model of the drawn loop and then pieces
ICP_R1         = 4.5           # V, pump current at trim 4 times R1
R1             = 7.2e3
C1             = 18.8e-12
C2             = 1.4e-12
PIECE          = 3             # reference cycles
SETTLE_MOST    = 600e-9


# ==============================================================================
# Decks
# ==============================================================================

def code_sources(band, cp_en_at=None, trim=TRIM):
    """Bench levels for the control pins, each through 1 kohm."""
    bits = {f"band{index}": (band >> index) & 1 for index in range(3)}
    bits |= {f"trim{index}": (trim >> index) & 1 for index in range(3)}
    bits |= {"bias_en": 1, "vco_en": 1, "fast": 0, "preset": 0}
    lines = []
    for pin, level in bits.items():
        lines += [f"vl_{pin} l_{pin} 0 {{{level}*vdd}}", f"rl_{pin} l_{pin} {pin} 1k"]
    if cp_en_at is None:
        lines += ["vl_cp_en l_cp_en 0 0"]
    else:
        lines += [f"vl_cp_en l_cp_en 0 pwl(0 0 {cp_en_at:.6g} 0 {cp_en_at + 100e-12:.6g} {{vdd}})"]
    lines += ["rl_cp_en l_cp_en cp_en 1k"]
    return "\n".join(lines)


def piece_lines(vdd, first, last):
    """Control lines that run to first, then on by PIECE cycles until the last CYCLES errors are inside LOCK_BOUND.

    Each check finds the CYCLES latest ref edges with .meas and the fb edge that follows each one's
    half period before it. A measure that fails leaves its preset and counts as outside. The run
    stops at last whatever the errors are.
    """
    piece, half = PIECE * PERIOD, PERIOD / 2
    return [
        f"stop when time > {first:.6g}",
        f"tran {STEP} {last:.6g} 0 {STEP}",
        f"let next = {first:.6g}",
        "let settled = 0",
        "while settled = 0",
        f"  let base = time[length(time) - 1] - {half + CYCLES * PERIOD:.6g}",
        "  let outside = 0",
        "  let k = 0",
        f"  while k < {CYCLES}",
        f"    let from = base + k * {PERIOD:.6g}",
        "    let ref_edge = 0",
        "    let fb_edge = 1",
        f"    meas tran ref_edge when v(xtop.ref)={vdd / 2} rise=1 td=$&from",
        f"    let back = ref_edge - {half:.6g}",
        f"    meas tran fb_edge when v(xtop.fb)={vdd / 2} rise=1 td=$&back",
        f"    if abs(fb_edge - ref_edge) > {LOCK_BOUND:.6g}",
        "      let outside = outside + 1",
        "    end",
        "    let k = k + 1",
        "  end",
        "  echo piece to $&next with $&outside cycles outside",
        "  if outside = 0",
        "    let settled = 1",
        "  else",
        f"    if next >= {last:.6g}",
        "      let settled = 2",
        "    else",
        f"      let next = next + {piece:.6g}",
        "      delete all",
        f"      if next < {last - piece / 2:.6g}",
        "        stop when time > $&next",
        "      else",
        f"        let next = {last:.6g}",
        "      end",
        "      resume",
        "    end",
        "  end",
        "end",
    ]


def loop_deck(corner, band, vctrl, ref_delay, run, name, cp_en_at=None, probes=(), first_look=None):
    """The whole loop from the preset. With first_look, the run goes on in pieces from there up to run."""
    vectors = " ".join(["v(xtop.ref)", "v(xtop.fb)", "v(xtop.vctrl)", "v(clk_p)", "v(clk_n)", "i(vdd)", *probes])
    if first_look is None:
        analysis = [f"tran {STEP} {run:.6g} 0 {STEP}"]
    else:
        analysis = piece_lines(corner.vdd, first_look, run)
    analysis = "\n".join(analysis)
    return f"""* closed loop from a preset lock point
{corner.includes(*LEVELS)}
.param vdd={corner.vdd}
vdd    vdd 0 {{vdd}}
vref   ref_src 0 pulse(0 {{vdd}} {ref_delay:.6g} {EDGE} {EDGE} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})
rref   ref_src ref_in 50
xtop   ref_in bias_en vco_en fast cp_en preset band0 band1 band2 trim0 trim1 trim2
+      clk_p clk_n clk_ctrl fb_count outside vdd 0 limtank
cload_p clk_p 0 150f
cload_n clk_n 0 150f
{code_sources(band, cp_en_at)}

* Start-up kick into the tank, as in the oscillator bench
ikick  xtop.outp xtop.outn pulse(0 10m 10p 20p 20p 100p 1)

* vctrl and C1 start at the preset through the operating point
.ic v(xtop.vctrl)={vctrl:.5f}
.options method=trap
.control
set num_threads=1
set wr_singlescale=false
set wr_vecnames=false
save {vectors}
{analysis}
wrdata {name}.txt {vectors}
quit
.endc
.end
"""


def run_loop(corner, name, deck):
    """Run a loop deck and refuse a start whose operating point fell back to a transient ramp.

    That fallback drops the .ic, so the run would start far from its preset.
    """
    log = spicerun.run(corner.folder, name, deck)
    if re.search(r"(?i)transient op started|source stepping failed", log):
        raise BenchError(f"{name}: the operating point did not converge, so the vctrl preset was dropped "
                         f"(log in {corner.folder / (name + '.log')})")
    return waveform.read_wrdata(corner.folder / f"{name}.txt", NODES)


# ==============================================================================
# Lock point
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


def nearest_bands(mid_table, target, count=2):
    """The count bands whose frequency at mid window is nearest target."""
    if not isinstance(mid_table, dict) or set(mid_table) != set(BANDS):
        raise BenchError(f"the mid-window table must hold bands 0 to 7, not {sorted(mid_table) if mid_table else mid_table}")
    values = np.array([mid_table[band] for band in BANDS], float)
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise BenchError("the mid-window table holds a frequency that is not finite and positive")
    return sorted(sorted(BANDS, key=lambda band: (abs(mid_table[band] - target), band))[:count])


def fine_grid(middle, target=TARGET):
    """vctrl points of one band's fine sweep, centred on a guess of its crossing and kept inside the window."""
    span = FINE_STEP * (FINE_POINTS - 1)
    guess = MIDDLE + (target - middle) / GUESS_GAIN
    low = float(np.clip(guess - span / 2, WINDOW[0], WINDOW[1] - span))
    return [round(low + FINE_STEP * step, 3) for step in range(FINE_POINTS)]


def lock_point(corner, mid_table=None):
    """Band, vctrl and local gain (Hz/V) that give the target on the oscillator bench's circuit."""
    if mid_table is None:
        middle = oscillator(corner, [(band, MIDDLE) for band in BANDS], vco.MEASURE[1], vco.MEASURE, "middle")
        mid_table = dict(zip(BANDS, middle))
    bands = nearest_bands(mid_table, TARGET)

    grid = [(band, vctrl) for band in bands for vctrl in fine_grid(mid_table[band])]
    table = {}
    for (band, vctrl), hertz in zip(grid, oscillator(corner, grid, vco.MEASURE[1], vco.MEASURE, "fine")):
        table.setdefault(band, {})[vctrl] = hertz
    try:
        band, vctrl, slope = vco_measure.lock_point(table, TARGET, MIDDLE)
    except MeasureError as error:
        raise BenchError(str(error)) from None
    print(f"band {band}: {TARGET / 1e9:.4f} GHz at {vctrl:.4f} V, gain {slope / 1e6:.0f} MHz/V")
    return band, vctrl, slope


# ==============================================================================
# Start and run length
# ==============================================================================

def start_timing(corner, band, vctrl, gain):
    """Preset, reference delay, cp_en time and first compared edge, for START_ERROR at that edge.

    A run with the pump held off gives the fb edges, the reference buffer's delay and the loop
    deck's own frequency, which differs from the oscillator bench's by some MHz. The preset is
    corrected by that difference, and the fb edges of the run at the corrected preset are
    predicted by scaling their times from the first edge. The pfd takes cp_en on ref's falling
    edge, so cp_en rises just after the ref edge ahead of the compared one.
    """
    stop = EARLIEST + PERIOD + 2e-9
    table = run_loop(corner, "phase", loop_deck(corner, band, vctrl, 0, stop, "phase"))
    fb = waveform.crossings(table["time"], table["fb"], corner.vdd / 2)
    ref = waveform.crossings(table["time"], table["ref"], corner.vdd / 2)
    if ref.size == 0:
        raise BenchError("the reference buffer gave no edge")
    recent = fb[fb > EARLIEST - FROM_EDGE]
    if recent.size < 3 or fb[-1] <= EARLIEST:
        raise BenchError(f"the divider gave too few fb edges in the first {stop * 1e9:.0f} ns")

    own = RATIO * waveform.frequency(recent)
    preset = float(np.clip(vctrl + (TARGET - own) / gain, *WINDOW))
    print(f"loop deck runs at {own / 1e9:.4f} GHz at {vctrl:.4f} V, preset {preset:.4f} V")
    predicted = fb[0] + (fb - fb[0]) * own / TARGET

    buffer_delay = float(ref[-1] % PERIOD)
    compared = float(predicted[predicted > EARLIEST][0]) - START_ERROR
    ref_delay = (compared - buffer_delay) % PERIOD
    return preset, ref_delay, compared - PERIOD + ENABLE_DELAY, compared


def settle_estimate(gain, start=START_ERROR, bound=LOCK_BOUND, step=0.5e-9, length=4e-6):
    """Settling time of the drawn loop's linear model from a phase step, to bound."""
    if not np.isfinite(gain) or gain == 0:
        raise BenchError(f"oscillator gain {gain} Hz/V can't give a settling estimate")
    pump = ICP_R1 / R1
    error, node, zero = start, 0.0, 0.0
    last = 0.0
    for index in range(int(length / step)):
        current = -pump * error / PERIOD
        node += step * (current - (node - zero) / R1) / C2
        zero += step * (node - zero) / R1 / C1
        error -= step * gain * node / TARGET
        if abs(error) > bound:
            last = (index + 1) * step
    return last


def run_span(compared, gain):
    """First look and last stop of the closed-loop run, from the first compared edge."""
    tail = (CYCLES + 1) * PERIOD + PERIOD / 2
    return compared + settle_estimate(gain) + tail, compared + SETTLE_MOST + tail


# ==============================================================================
# Measurements from the release
# ==============================================================================

def release_index(ref, cp_en_at):
    """Index of the first compared ref edge, the first after cp_en rises.

    cp_en rises just after a ref edge and the pfd takes it on the falling edge between.
    """
    later = np.nonzero(np.asarray(ref, float) > cp_en_at)[0]
    if later.size == 0:
        raise MeasureError("no ref edge follows cp_en")
    return int(later[0])


def check_start(vctrl, preset, start_error, aim=START_ERROR):
    """Raise unless the run starts at its preset vctrl and aimed phase error."""
    if not np.isfinite(vctrl) or abs(vctrl - preset) > PRESET_BOUND:
        raise MeasureError(f"vctrl is {vctrl:.4f} V at the release, {PRESET_BOUND * 1e3:.0f} mV or more "
                           f"from its preset {preset:.4f} V")
    if not np.isfinite(start_error) or abs(start_error - aim) > AIM_BOUND:
        raise MeasureError(f"the first compared phase error is {start_error * 1e12:.0f} ps, aimed at "
                           f"{aim * 1e12:.0f} ps")


def cycle_slips(ref, fb):
    """Reference cycles, centred on each ref edge, that hold other than one fb edge."""
    ref, fb = np.asarray(ref, float), np.asarray(fb, float)
    if ref.size < 2:
        raise MeasureError("cycle slips need two or more ref edges")
    half = np.median(np.diff(ref)) / 2
    counts = np.searchsorted(fb, ref + half) - np.searchsorted(fb, ref - half)
    return int(np.count_nonzero(counts != 1))


def response(ref, errors, release, bound=LOCK_BOUND, cycles=CYCLES):
    """Start error, settling time and overshoot, counted from the edge at index release.

    Overshoot is the largest swing past zero, against the sign of the start error.
    """
    ref, errors = np.asarray(ref, float), np.asarray(errors, float)
    if ref.shape != errors.shape or not 0 <= release < ref.size:
        raise MeasureError("the response needs equal edge and error arrays and a release inside them")
    times, after = ref[release:] - ref[release], errors[release:]
    if not np.all(np.isfinite(after)):
        raise MeasureError("a ref edge after the release has no fb edge within half a period")
    if after.size < cycles + 1:
        raise MeasureError(f"{after.size} cycles after the release, {cycles + 1} or more are needed")
    start = float(after[0])
    if start == 0:
        raise MeasureError("the start error is zero, so the overshoot has no sign")
    settled = waveform.settle_time(times, after, bound)
    if settled is None:
        raise MeasureError(f"the phase error is still outside {bound * 1e12:.0f} ps at the last edge")
    if settled > times[-cycles]:
        raise MeasureError(f"the phase error settles at {settled * 1e9:.1f} ns, after the last {cycles} cycles "
                           f"begin at {times[-cycles] * 1e9:.1f} ns")
    overshoot = max(0.0, float(np.max(-np.sign(start) * after)))
    return {"start_error": start, "settle": settled, "overshoot": overshoot}


def measure(corner, table, band, preset, cp_en_at):
    vdd = corner.vdd
    ref = waveform.crossings(table["time"], table["ref"], vdd / 2)
    fb = waveform.crossings(table["time"], table["fb"], vdd / 2)
    first = release_index(ref, cp_en_at)
    if first < 1:
        raise MeasureError("no whole ref cycle before the release")
    errors = waveform.phase_errors(ref, fb)

    # vctrl carries a ripple of some 100 mV at twice the oscillator frequency, so it is averaged over each cycle
    vctrl = waveform.interval_means(table["time"], table["vctrl"], ref[first - 1:])
    check_start(float(vctrl[0]), preset, float(errors[first]))
    slips = cycle_slips(ref[first:], fb)
    if slips:
        raise MeasureError(f"{slips} reference cycles after the release hold other than one fb edge (cycle slip)")
    found = response(ref, errors, first)

    start, stop = ref[-CYCLES - 1], ref[-1]
    power = waveform.average_power(table["time"], -table["supply"], vdd, start, stop)
    window = (table["time"] >= start) & (table["time"] <= stop)
    output = waveform.crossings(table["time"][window], table["clk_p"][window] - table["clk_n"][window], 0.0)
    figures = {
        "lock_error_ps":   waveform.worst_last(errors, CYCLES) * 1e12,
        "power_mw":        power * 1e3,
        "freq_error_ppm":  (waveform.frequency(output) / TARGET - 1) * 1e6,
        "vctrl_v":         float(np.mean(waveform.interval_means(table["time"], table["vctrl"], ref[-CYCLES - 1:]))),
        "band":            band,
        "start_error_ps":  found["start_error"] * 1e12,
        "settle_ns":       found["settle"] * 1e9,
        "overshoot_ps":    found["overshoot"] * 1e12,
    }
    record = {
        "ref_edge_s":     ref[first:] - ref[first],
        "phase_error_s":  errors[first:],
        "vctrl_v":        vctrl,
    }
    return figures, record


# ==============================================================================
# Bench
# ==============================================================================

def run(corner, mid_table=None):
    """The transistor loop from the lock point, as (figures, record)."""
    band, guess, gain = lock_point(corner, mid_table)
    vctrl, ref_delay, cp_en_at, compared = start_timing(corner, band, guess, gain)
    first_look, last = run_span(compared, gain)
    print(f"preset: band {band}, vctrl {vctrl:.4f} V, first compared edge {compared * 1e9:.2f} ns, "
          f"first look at {first_look * 1e9:.0f} ns")
    table = run_loop(corner, "loop", loop_deck(corner, band, vctrl, ref_delay, last, "loop", cp_en_at,
                                               first_look=first_look))
    figures, record = measure(corner, table, band, vctrl, cp_en_at)
    record |= {"band": band, "vctrl": vctrl, "trim": TRIM, "fref": FREF, "start_error_s": START_ERROR,
               "kvco_hz_per_v": gain}
    np.savetxt(corner.folder / "loop.csv",
               np.column_stack((record["ref_edge_s"], record["phase_error_s"], record["vctrl_v"])),
               delimiter=",", header="ref_edge_s,phase_error_s,vctrl_v", comments="")
    return figures, record


def main():
    figures, _ = run(spicerun.Corner())
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
