# ------------------------------------------------------------------------------
# loop.py   Settling run, locked run and its pump-off twin
# ------------------------------------------------------------------------------

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path[:0] = [str(Path(__file__).resolve().parent), str(Path(__file__).resolve().parents[1] / "model")]
import pfd_cp  # noqa: E402
import pump_measure  # noqa: E402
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
SWEEP_DECKS    = 3             # decks of a lock sweep run side by side
GUESS_GAIN     = -300e6        # Hz/V, centres the fine sweep on each band
STEP           = 5e-12
EDGE           = 150e-12
START_ERROR    = 1e-9          # settling run, fb lags ref at the first compared edge
LOCKED_ERROR   = 50e-12        # locked run, fb behind the settling run's static phase error
LOCKED_AIM     = 25e-12
TWIN_SHARE     = 0.25          # of the start offset, pump-on end nearer the static phase than pump-off
ENABLE_DELAY   = 1e-9          # cp_en after a ref edge, as the logic drives it
EARLIEST       = 30e-9         # dividers running and vctrl back from the start-up dip
FROM_EDGE      = 14e-9         # fb edges before the release that give the loop's own frequency
CYCLES         = 10
LOCK_BOUND     = 100e-12
PRESET_BOUND   = 10e-3
AIM_BOUND      = 100e-12
LEVELS         = ("vco.spice", "divider.spice", "limtank.spice")
NODES          = ["ref", "fb", "vctrl", "clk_p", "clk_n", "supply"]
LOOP_VECTORS   = ["v(xtop.xcore.ref)", "v(xtop.fb)", "v(xtop.vctrl)", "v(clk_p)", "v(clk_n)", "i(vdd)"]
ZERO_PROBE     = "v(xtop.xcore.xlf.zero)"

# Charge of each locked cycle
READ_LEAD      = 250e-12       # reading window ends this far ahead of each ref edge
READ_PERIODS   = 4             # oscillator periods in each reading window
CYCLE_SPREAD   = 0.05          # of a period, between successive ref edges
CHARGE_CYCLES  = 5             # cycle 1 and the four after it

# Settling run
SETTLE_STEP    = 50e-12        # a 10 ps step moves no phase error by more than 8 ps
SETTLE_FIRST   = 6             # ref edge compared first, after the pump's pulses through preset settle
SETTLE_MOST    = 600e-9
FB_EXTRA       = 35e-12        # the fb drive's load adds this to the tanh source's 10-90% edge
FB_OUTPUT      = 500           # ohm, fb drive into the pfd and window
SETTLE_NODES   = ["ref", "fb", "vctrl"]
LINE_IMPEDANCE = 1e3           # ohm, the matched line that delays the phase

# Settled charge-against-phase line
LINE_FIND      = (0.0, 60e-12, 120e-12, 180e-12, 240e-12)   # source offsets of the first pass
LINE_LADDER    = (0.0, 15e-12, 30e-12, -15e-12, -30e-12)    # pin offsets from the first pass's zero
LINE_SIDE      = 2             # points needed on each side of the zero
SIDES          = {"sink": "lag", "source": "lead"}


# ==============================================================================
# Decks
# ==============================================================================

def pin_sources(levels, cp_en_at=None):
    """Bench levels for the control pins {pin: 0 or 1}, each through 1 kohm, and cp_en from cp_en_at (None: held low)."""
    lines = []
    for pin, level in levels.items():
        lines += [f"vl_{pin} l_{pin} 0 {{{level}*vdd}}", f"rl_{pin} l_{pin} {pin} 1k"]
    if cp_en_at is None:
        lines += ["vl_cp_en l_cp_en 0 0"]
    else:
        lines += [f"vl_cp_en l_cp_en 0 pwl(0 0 {cp_en_at:.6g} 0 {cp_en_at + 100e-12:.6g} {{vdd}})"]
    lines += ["rl_cp_en l_cp_en cp_en 1k"]
    return "\n".join(lines)


def band_trim(band):
    """The pump trim that pll_ctrl's default table sets for the band."""
    import loop_analysis

    try:
        return loop_analysis.read_trims()[band]
    except loop_analysis.LoopError as error:
        raise BenchError(str(error)) from None


def trim_levels(trim):
    return {f"trim{index}": (trim >> index) & 1 for index in range(3)}


def code_sources(band, cp_en_at, trim):
    """Control pins of the top level at the band and trim, preset low."""
    levels = {f"band{index}": (band >> index) & 1 for index in range(3)} | trim_levels(trim)
    levels |= {"bias_en": 1, "vco_en": 1, "fast": 0, "preset": 0}
    return pin_sources(levels, cp_en_at)


def loop_deck(corner, band, vctrl, ref_delay, run, name, cp_en_at=None, probes=(), hold_until=None):
    """The whole loop on transistors from the preset, with the pump held off where cp_en_at is None.

    While cp_en is low the PFD pulses both pump halves every cycle, and their net charge, the pump's
    charge at zero offset, would move C1 off its preset before the release. A bench switch holds
    C1's plate at the preset until hold_until, or through the whole run where it is None, as the
    preset gate holds it at vmid until the loop tracks. vctrl then sits that charge's current times
    R1 off the preset, as in the product.
    """
    vectors = " ".join([*LOOP_VECTORS, *probes])
    analysis = f"tran {STEP} {run:.6g} 0 {STEP}"
    if hold_until is None:
        hold = "vhold_ctl hold_ctl 0 {vdd}"
    else:
        hold = f"vhold_ctl hold_ctl 0 pwl(0 {{vdd}} {hold_until:.6g} {{vdd}} {hold_until + 100e-12:.6g} 0)"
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
{code_sources(band, cp_en_at, band_trim(band))}
{vco.preset_lines({f"xtop.{node}": value for node, value in vco.PRESET.items()})}

* Start-up kick into the tank, as in the oscillator bench
ikick  xtop.outp xtop.outn pulse(0 10m 10p 20p 20p 100p 1)

* vctrl and C1 start at the preset through the operating point, C1 held there
.ic v(xtop.vctrl)={vctrl:.5f}
vhold_level hold_level 0 {vctrl:.5f}
{hold}
shold  xtop.xcore.xlf.zero hold_level hold_ctl 0 hold_switch
.model hold_switch sw vt={corner.vdd / 2:.4g} vh=0 ron=10 roff=1e12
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


def check_operating_point(log, name, log_path):
    """Raise when the log shows an operating point that fell back to a transient ramp.

    That fallback drops the .ic, so the run would start far from its preset.
    """
    if not isinstance(log, str) or not log.strip():
        raise BenchError(f"{name}: the ngspice log is empty, so its operating point can't be checked")
    if re.search(r"(?i)transient op started|source stepping failed", log):
        raise BenchError(f"{name}: the operating point did not converge, so the vctrl preset was dropped "
                         f"(log in {log_path})")


def run_checked(corner, name, deck, nodes):
    """Run a deck from a preset and read its table, refusing a start whose operating point fell back."""
    log = spicerun.run(corner.folder, name, deck)
    check_operating_point(log, name, corner.folder / f"{name}.log")
    return waveform.read_wrdata(corner.folder / f"{name}.txt", nodes)


def run_loop(corner, name, deck, probes=()):
    return run_checked(corner, name, deck, NODES + list(probes))


# ==============================================================================
# Lock point
# ==============================================================================

def oscillator(corner, points, stop, window, name, decks=SWEEP_DECKS):
    """Frequency at each (band, vctrl), with the oscillator bench's circuit and loads.

    The points are shared out over a few decks that run side by side, because the lock sweep
    lies on the loop bench's longest path.
    """
    head = [".control", "set num_threads=1", "set wr_singlescale=false", "set wr_vecnames=false"]
    parts = {}
    for index, (band, vctrl) in enumerate(points):
        lines = parts.setdefault(f"{name}_deck{index % decks}", list(head))
        lines += vco.point_lines(band, vctrl, False, stop, f"{name}_{index}.txt", ["v(outp)", "v(outn)"], corner.vdd)
    with ThreadPoolExecutor(len(parts)) as pool:
        runs = [pool.submit(spicerun.run, corner.folder, part,
                            vco.netlist(corner) + vco.preset_lines(vco.PRESET) + "\n".join(lines + [".endc", ".end"]) + "\n")
                for part, lines in parts.items()]
        for run in runs:
            run.result()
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
    """Band, vctrl, local gain (Hz/V) and the band's fine sweep {vctrl: Hz} that give the target.

    Without a mid-window table, one run a band at MIDDLE gives it.
    """
    if mid_table is None:
        points = [(band, MIDDLE) for band in BANDS]
        mid_table = dict(zip(BANDS, oscillator(corner, points, vco.MEASURE[1], vco.MEASURE, "middle")))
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
    return band, vctrl, slope, table[band]


# ==============================================================================
# Start
# ==============================================================================

def fb_rises(time, fb, vdd, after):
    """10 to 90% rise times of the fb edges that start after the given time."""
    early = waveform.crossings(time, fb, 0.1 * vdd, "rise")
    late = waveform.crossings(time, fb, 0.9 * vdd, "rise")
    rises = []
    for start in early[early > after]:
        following = late[late > start]
        if following.size and following[0] - start < PERIOD / 4:
            rises.append(float(following[0] - start))
    if not rises:
        raise MeasureError("no fb edge rises from 10 to 90% of the supply within a quarter period")
    return rises


def free_run(corner, band, vctrl, gain):
    """Preset and predicted fb edges from a run of the whole loop deck with the pump held off.

    The run gives the fb edges, the reference buffer's delay and the loop deck's own frequency,
    which differs from the oscillator bench's by some MHz. The preset is corrected by that
    difference, and the fb edges of the run at the corrected preset are predicted by scaling
    their times from the first edge.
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

    # 10 to 90% rise of the divider's fb edges, which the settling run and the pump's line copy
    rises = fb_rises(table["time"], table["fb"], corner.vdd, EARLIEST - FROM_EDGE)

    # vctrl sits off C1's held level by the pump's net charge at zero offset through R1
    held = float(waveform.interval_means(table["time"], table["vctrl"], [stop - 2 * PERIOD, stop])[0])
    own = RATIO * waveform.frequency(recent)
    preset = float(np.clip(vctrl + (TARGET - own) / gain, *WINDOW))
    print(f"loop deck runs at {own / 1e9:.4f} GHz at {vctrl:.4f} V on C1 ({held:.4f} V on vctrl), preset {preset:.4f} V")
    return {"preset": preset, "offset": vctrl - held, "fb_rise": float(np.median(rises)),
            "fb": fb[0] + (fb - fb[0]) * own / TARGET,
            "buffer_delay": float(ref[-1] % PERIOD)}


def start_timing(free, aim):
    """Reference delay, cp_en time and first compared edge, for the aimed error at that edge.

    The pfd takes cp_en on ref's falling edge, so cp_en rises just after the ref edge ahead of
    the compared one.
    """
    predicted = np.asarray(free["fb"], float)
    later = predicted[predicted > EARLIEST]
    if later.size == 0 or not np.isfinite(aim):
        raise BenchError("the free run predicts no fb edge to aim at")
    compared = float(later[0]) - aim
    ref_delay = (compared - free["buffer_delay"]) % PERIOD
    return ref_delay, compared - PERIOD + ENABLE_DELAY, compared


def release_index(ref, cp_en_at):
    """Index of the first compared ref edge, the first after cp_en rises.

    cp_en rises just after a ref edge and the pfd takes it on the falling edge between.
    """
    later = np.nonzero(np.asarray(ref, float) > cp_en_at)[0]
    if later.size == 0:
        raise MeasureError("no ref edge follows cp_en")
    return int(later[0])


def check_start(vctrl, preset, start_error, aim=START_ERROR, bound=AIM_BOUND):
    """Raise unless the run starts at its preset vctrl and aimed phase error."""
    if not np.isfinite(vctrl) or abs(vctrl - preset) > PRESET_BOUND:
        raise MeasureError(f"vctrl is {vctrl:.4f} V at the release, {PRESET_BOUND * 1e3:.0f} mV or more "
                           f"from its preset {preset:.4f} V")
    if not np.isfinite(start_error) or abs(start_error - aim) > bound:
        raise MeasureError(f"the first compared phase error is {start_error * 1e12:.0f} ps, aimed at "
                           f"{aim * 1e12:.0f} ps")


# ==============================================================================
# Measurements from the release
# ==============================================================================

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


def correction(start_error, end_error, static=0.0):
    """Change of the phase error over the locked run, which must bring fb toward the static phase error.

    The locked run starts with fb behind the static phase error, so the loop must move the error
    toward a lead. The pump's first pulse after cp_en can kick vctrl the wrong way for a cycle
    (failures 5.6), and vctrl returns to its lock value once the phase is made up, so the phase
    error's own change is the telling sign.
    """
    values = (start_error, end_error, static)
    if not all(np.isfinite(values)) or start_error == static:
        raise MeasureError("the correction needs finite phase errors and a start away from the static phase error")
    change = float(end_error - start_error)
    if change * np.sign(start_error - static) >= 0:
        raise MeasureError(f"the phase error moves from {start_error * 1e12:.0f} to {end_error * 1e12:.0f} ps "
                           f"over the locked run, so fb does not move toward ref")
    return change


def static_error(errors, cycles=CYCLES):
    """Mean phase error over the last cycles edges of a settled run."""
    errors = np.asarray(errors, float)
    if errors.ndim != 1 or errors.size < cycles:
        raise MeasureError(f"the static phase error needs {cycles} edges, {errors.size} were measured")
    last = errors[-cycles:]
    if not np.all(np.isfinite(last)):
        raise MeasureError("a ref edge among the last cycles has no fb edge within half a period")
    return float(np.mean(last))


def twin_margin(static, start, pump_on_end, pump_off_end, share=TWIN_SHARE):
    """How much nearer the static phase error the pump-on run ends than its pump-off twin, less share of the start offset.

    A dead pump ends both runs alike, so its margin is minus share of the start offset.
    """
    values = (static, start, pump_on_end, pump_off_end)
    if not all(isinstance(value, (int, float, np.floating)) and np.isfinite(value) for value in values):
        raise MeasureError(f"the pump-off comparison needs four finite phase errors, not {values}")
    if start == static:
        raise MeasureError("the locked run starts at the static phase error, so the pump has nothing to correct")
    return float(abs(pump_off_end - static) - abs(pump_on_end - static) - share * abs(start - static))


def check_twin(static, start, pump_on_end, pump_off_end, share=TWIN_SHARE):
    """Raise unless the pump-on run ends nearer the static phase error than its twin by share of the start offset."""
    margin = twin_margin(static, start, pump_on_end, pump_off_end, share)
    if margin < 0:
        raise MeasureError(f"the pump-on run ends {abs(pump_on_end - static) * 1e12:.1f} ps from the static phase "
                           f"error and its pump-off twin {abs(pump_off_end - static) * 1e12:.1f} ps, which differ by less than "
                           f"{share * abs(start - static) * 1e12:.1f} ps, so the correction is not the pump's "
                           f"(margin {margin * 1e12:.1f} ps)")
    return margin


def mean_step(means):
    """Magnitude of vctrl's step from the cycle before cp_en to the first whole cycle after it.

    means are cycle means from the cycle before cp_en rises, so the cycle that holds the rise of
    cp_en (means[1]) is skipped and the enable's charge and the first pump pulse are both read.
    """
    means = np.asarray(means, float)
    if means.ndim != 1 or means.size < 3 or not np.all(np.isfinite(means[:3])):
        raise MeasureError("the first step needs finite vctrl means of the cycle before cp_en and the two after")
    return float(abs(means[2] - means[0]))


def divide_ratio(time, differential, fb, start, stop):
    """Output cycles per fb cycle, counted over the fb cycles between start and stop, and the output frequency."""
    time, differential, fb = np.asarray(time, float), np.asarray(differential, float), np.asarray(fb, float)
    output = waveform.crossings(time, differential, 0.0)
    fb = fb[(fb >= start) & (fb <= stop)]
    if fb.size < 2:
        raise MeasureError(f"{fb.size} fb edges between {start * 1e9:.1f} and {stop * 1e9:.1f} ns, 2 or more are needed")
    count = int(np.searchsorted(output, fb[-1]) - np.searchsorted(output, fb[0]))
    ratio = count / (fb.size - 1)
    if count != RATIO * (fb.size - 1):
        raise MeasureError(f"the output runs {ratio:.3f} cycles a fb cycle, not {RATIO}")
    inside = output[(output >= start) & (output <= stop)]
    return ratio, waveform.frequency(inside)


def cycle_means(table, edges):
    """vctrl averaged over each reference cycle between edges.

    vctrl carries a ripple of some 100 mV at twice the oscillator frequency, so it is read as
    cycle means. The first cycle given is the one before cp_en rises, which is read as vctrl at
    the release, because the pump's enable moves about 10 mV onto vctrl at ff in the cycle after.
    """
    return waveform.interval_means(table["time"], table["vctrl"], edges)


def locked_edges(corner, table, cp_en_at):
    """ref edges, phase errors, the release index and the last compared index of a locked run or its twin."""
    ref = waveform.crossings(table["time"], table["ref"], corner.vdd / 2)
    fb = waveform.crossings(table["time"], table["fb"], corner.vdd / 2)
    first = release_index(ref, cp_en_at)
    if first < 2 or ref.size < first + CYCLES + 1:
        raise MeasureError(f"the locked run holds {ref.size} ref edges, a cycle before cp_en and "
                           f"{CYCLES} after the release are needed")
    last = first + CYCLES
    errors = waveform.phase_errors(ref, fb)
    if not np.all(np.isfinite(errors[first:last + 1])):
        raise MeasureError("a ref edge of the locked run has no fb edge within half a period")
    return ref, fb, errors, first, last


def measure_locked(corner, table, band, preset, cp_en_at, static=0.0):
    """Figures of the ten cycles on transistors started LOCKED_ERROR behind the static phase error."""
    vdd = corner.vdd
    ref, fb, errors, first, last = locked_edges(corner, table, cp_en_at)
    vctrl = cycle_means(table, ref[first - 2:last + 1])
    check_start(float(vctrl[0]), preset, float(errors[first]), static + LOCKED_ERROR, LOCKED_AIM)
    slips = cycle_slips(ref[first:last + 1], fb)
    if slips:
        raise MeasureError(f"{slips} reference cycles of the locked run hold other than one fb edge (cycle slip)")
    change = correction(float(errors[first]), float(errors[last]), static)
    ratio, output = divide_ratio(table["time"], table["clk_p"] - table["clk_n"], fb, ref[first], ref[last])

    power = waveform.average_power(table["time"], -table["supply"], vdd, ref[first], ref[last])
    return {
        "lock_error_ps":      waveform.worst_last(errors[first:last + 1], CYCLES) * 1e12,
        "power_mw":           power * 1e3,
        "freq_error_ppm":     (output / TARGET - 1) * 1e6,
        "divide_ratio":       ratio,
        "correction_ps":      change * 1e12,
        "locked_start_ps":    float(errors[first]) * 1e12,
        "locked_end_ps":      float(errors[last]) * 1e12,
        "first_step_mean_mv": mean_step(vctrl) * 1e3,
        "vctrl_v":            float(np.mean(vctrl[2:])),
        "band":               band,
    }


def measure_twin(corner, table, preset, cp_en_at, static=0.0):
    """Phase error at the last compared edge of the pump-off twin, which must share the locked run's start."""
    ref, fb, errors, first, last = locked_edges(corner, table, cp_en_at)
    before = cycle_means(table, ref[first - 2:first])
    check_start(float(before[0]), preset, float(errors[first]), static + LOCKED_ERROR, LOCKED_AIM)
    slips = cycle_slips(ref[first:last + 1], fb)
    if slips:
        raise MeasureError(f"{slips} reference cycles of the pump-off twin hold other than one fb edge (cycle slip)")
    return float(errors[last])


# ==============================================================================
# Charge of each locked cycle against pfd_cp's settled line
# ==============================================================================

def filter_readings(table, edges, c1, c2, lead=READ_LEAD, periods=READ_PERIODS):
    """C1 V(zero) + C2 V(vctrl) just ahead of each edge, as its mean over whole oscillator periods.

    vctrl carries some 120 mV of ripple at twice the oscillator frequency, and its phase against ref
    moves with the phase error as the loop corrects it, so a sample at a fixed instant would read the
    ripple. R1 only moves charge between C1 and C2, so the sum holds still between pulses and its
    window mean is the filter's charge.
    """
    try:
        time, zero, vctrl = (np.asarray(table[name], float) for name in ("time", "zero", "vctrl"))
    except (KeyError, TypeError, ValueError):
        raise MeasureError("the filter charge needs the time, zero and vctrl vectors of the run") from None
    if zero.shape != time.shape or vctrl.shape != time.shape:
        raise MeasureError(f"zero and vctrl hold {zero.size} and {vctrl.size} points against {time.size} times")
    if not all(isinstance(value, (int, float, np.floating)) and np.isfinite(value) and value > 0 for value in (c1, c2)):
        raise MeasureError(f"the filter charge needs positive C1 and C2, not {c1!r} and {c2!r}")
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)):
        raise MeasureError("the filter charge needs two or more finite ref edges")
    spans = np.diff(edges)
    if np.any(np.abs(spans - PERIOD) > CYCLE_SPREAD * PERIOD):
        raise MeasureError(f"successive ref edges lie {np.round(spans * 1e9, 2)} ns apart, so a cycle is missing "
                           f"or garbled")

    charge = c1 * zero + c2 * vctrl
    width = periods / TARGET
    return np.array([waveform.interval_means(time, charge, [edge - lead - width, edge - lead])[0] for edge in edges])


def cycle_charges(table, edges, c1, c2):
    """Charge into the filter over each cycle between successive edges (C, positive into vctrl)."""
    return np.diff(filter_readings(table, edges, c1, c2))


def charge_line(points, side=LINE_SIDE):
    """Zero-charge offset (s) and the slope of each side (A) of the settled charge against phase.

    points are (pin offset, net charge) of a ladder that lies on both sides of the zero. The zero is
    interpolated between the two points that bracket it, and each side's slope is a straight line
    fitted to the points of that side, as the charge moved per second of phase error. The lag side
    is where fb lags beyond the zero and up, which makes the pump sink, is lengthened.
    """
    try:
        offsets, charges = (np.array(values, float) for values in zip(*points))
    except (TypeError, ValueError):
        raise MeasureError(f"the charge line needs (offset, charge) points, not {points!r}") from None
    if offsets.size < 2 * side or not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasureError(f"the charge line needs {2 * side} or more finite points, found {offsets.size}")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) <= 0):
        raise MeasureError("two points of the charge line share one offset")
    if np.any(np.diff(charges) >= 0):
        raise MeasureError("the charge does not fall as fb lags further")

    bracket = np.nonzero((charges[:-1] > 0) & (charges[1:] <= 0))[0]
    if bracket.size == 0:
        where = "lead" if charges[-1] > 0 else "lag"
        raise MeasureError(f"every point from {offsets[0] * 1e12:.1f} to {offsets[-1] * 1e12:.1f} ps lies on the "
                           f"{where} side of the zero, so the zero is not bracketed")
    index = int(bracket[0])
    zero = offsets[index] + charges[index] * (offsets[index + 1] - offsets[index]) / (charges[index] - charges[index + 1])

    # A line held through the interpolated zero would carry its error into the slopes
    line = {"zero": float(zero)}
    for name, inside in (("lag", offsets > zero), ("lead", offsets < zero)):
        count = np.count_nonzero(inside)
        if count < side:
            raise MeasureError(f"the {name} side of the zero at {zero * 1e12:.1f} ps holds {count} "
                               f"point{'' if count == 1 else 's'}, {side} are needed")
        line[name] = float(-np.polyfit(offsets[inside], charges[inside], 1)[0])
    return line


def line_charge(line, error):
    """Charge (C) that the settled line gives at a phase error (fb after ref at the pfd's pins),
    with the slope of the side that the error lies on."""
    try:
        zero, lag, lead, error = (float(value) for value in (line["zero"], line["lag"], line["lead"], error))
    except (KeyError, TypeError, ValueError):
        raise MeasureError(f"the line charge needs a zero, two slopes and a phase error, not {line!r} "
                           f"and {error!r}") from None
    if not all(np.isfinite([zero, lag, lead, error])) or not (lag > 0 and lead > 0):
        raise MeasureError(f"the charge line (zero {zero * 1e12:.1f} ps, slopes {lag * 1e3:.3g} and {lead * 1e3:.3g} mA) "
                           f"must be finite and fall as fb lags on both sides")
    return -(lag if error > zero else lead) * (error - zero)


def gain_error(gain, line):
    """Model's charge slope of the half that moves at lock against the line's slope on the same
    side (%): the sink against the lag side, the source against the lead side."""
    try:
        half, slope = gain["half"], float(gain["slope_a"])
        reference = float(line[SIDES[half]])
    except (KeyError, TypeError, ValueError):
        raise MeasureError(f"the gain comparison needs a sink or source slope and a two-sided line, not {gain!r} "
                           f"and {line!r}") from None
    if not (np.isfinite(slope) and slope > 0 and np.isfinite(reference) and reference > 0):
        raise MeasureError(f"the {half} half's slope {slope * 1e3:.3g} mA and the line's {reference * 1e3:.3g} mA "
                           f"must be finite and positive")
    return float(100 * abs(slope / reference - 1))


def first_step(charges, reference):
    """First cycle's charge against the line's at the same phase error, relative difference (%)."""
    try:
        charges, reference = np.asarray(charges, float), float(reference)
    except (TypeError, ValueError):
        raise MeasureError(f"the first step needs cycle charges and a line charge, not {reference!r}") from None
    if charges.ndim != 1 or charges.size == 0 or not np.isfinite(charges[0]):
        raise MeasureError("the first step needs a finite charge of the first cycle")
    if not np.isfinite(reference) or reference == 0:
        raise MeasureError(f"the line's charge is {reference!r}, so the first cycle has nothing to be read against")
    return float(100 * abs(charges[0] - reference) / abs(reference))


def measure_charges(corner, on, off, cp_en_at, c1, c2, line):
    """Pump charge of cycles 1 to CHARGE_CYCLES, the pump-off twin's change taken off, against the line."""
    ref, _, errors, first, _ = locked_edges(corner, on, cp_en_at)
    twin_ref, _, _, twin_first, _ = locked_edges(corner, off, cp_en_at)
    if twin_first != first:
        raise MeasureError(f"the locked run is released at ref edge {first} and its twin at {twin_first}")
    read = slice(first, first + CHARGE_CYCLES + 1)

    # A pulse that starts inside a reading window would be split between two cycles
    if np.min(errors[read]) < -READ_LEAD / 2:
        raise MeasureError(f"fb leads ref by {-np.min(errors[read]) * 1e12:.0f} ps, which reaches toward the "
                           f"reading window {READ_LEAD * 1e12:.0f} ps ahead of the edge")

    twin = cycle_charges(off, twin_ref[read], c1, c2)
    charges = cycle_charges(on, ref[read], c1, c2) - twin
    reference = line_charge(line, errors[first])
    figures = {
        "first_step_pct":             first_step(charges, reference),
        "first_cycle_charge_fc":      charges[0] * 1e15,
        "line_charge_fc":             reference * 1e15,
        "twin_first_cycle_charge_fc": twin[0] * 1e15,
    }
    figures |= {f"cycle{number}_charge_fc": charges[number - 1] * 1e15 for number in range(2, CHARGE_CYCLES + 1)}
    return figures


def measure_settling(corner, table, preset, cp_en_at):
    """Figures and phase-error record of the settling run from its release."""
    vdd = corner.vdd
    ref = waveform.crossings(table["time"], table["ref"], vdd / 2)
    fb = waveform.crossings(table["time"], table["fb"], vdd / 2)
    first = release_index(ref, cp_en_at)
    if first < 2:
        raise MeasureError("no whole ref cycle before cp_en")
    errors = waveform.phase_errors(ref, fb)
    vctrl = cycle_means(table, ref[first - 2:])
    check_start(float(vctrl[0]), preset, float(errors[first]))
    slips = cycle_slips(ref[first:], fb)
    if slips:
        raise MeasureError(f"{slips} reference cycles after the release hold other than one fb edge (cycle slip)")
    found = response(ref, errors, first)
    static = static_error(errors[first:])
    figures = {
        "start_error_ps":   found["start_error"] * 1e12,
        "settle_ns":        found["settle"] * 1e9,
        "overshoot_ps":     found["overshoot"] * 1e12,
        "settled_error_ps": waveform.worst_last(errors, CYCLES) * 1e12,
        "static_error_ps":  static * 1e12,
    }
    record = {
        "ref_edge_s":     ref[first:] - ref[first],
        "phase_error_s":  errors[first:],
        "vctrl_v":        vctrl[1:],
        "start_error_s":  found["start_error"],
        "static_error_s": static,
    }
    return figures, record


# ==============================================================================
# Settling run, behavioural oscillator and dividers
# ==============================================================================

def falling_curve(points):
    """vctrl and frequency arrays of a sweep {vctrl: Hz}, ascending in vctrl and falling in frequency."""
    grid = np.array(sorted(points), float)
    values = np.array([points[vctrl] for vctrl in sorted(points)], float)
    if grid.size < 2 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise BenchError("the oscillator curve needs two or more finite, positive points")
    if np.any(np.diff(values) >= 0):
        raise BenchError("the oscillator curve must fall with vctrl over the fine sweep")
    return grid, values


def curve_vctrl(grid, values, target):
    """vctrl at which the piecewise-linear curve gives target, as ngspice's pwl interpolates it."""
    if not values[-1] <= target <= values[0]:
        raise BenchError(f"the fine sweep spans {values[-1] / 1e9:.4f} to {values[0] / 1e9:.4f} GHz, "
                         f"not {target / 1e9:.4f} GHz")
    return float(np.interp(target, values[::-1], grid[::-1]))


def fb_slope(rise):
    """tanh gain of the behavioural fb whose edge reaches the pfd in rise seconds from 10 to 90%."""
    source = rise - FB_EXTRA
    if not 0 < source < PERIOD / 8:
        raise BenchError(f"an fb edge of {rise * 1e12:.0f} ps can't be copied")
    return 2 * np.arctanh(0.8) / (2 * np.pi * FREF * source)


def oscillator_lines(grid, values, load, delay, rise):
    """Oscillator and divider as one behavioural block from vctrl to fb, fb delay seconds behind the phase.

    The phase node integrates the fb frequency less the reference's, so it holds a fraction of
    a cycle and the simulator's relative tolerance stays far below a picosecond. The divider's
    fixed delay is a matched line on that slow node rather than on fb, so the line's own time
    step control never meets an edge.
    """
    if not 0 < delay < PERIOD / 2:
        raise BenchError(f"the divider delay is {delay * 1e9:.3g} ns, not between 0 and half a reference period")
    table = ", ".join(f"{vctrl:.6g}, {hertz / RATIO:.9g}" for vctrl, hertz in zip(grid, values))
    return f"""* Oscillator and dividers, behavioural
bphase   0  phase  i = pwl(v(vctrl), {table}) - {FREF:.9g}
cphase   phase  0  1

* Divider delay
ephase   phase_tap   0  phase  0  1
tdivider phase_tap   0  phase_late  0  z0={LINE_IMPEDANCE:g} td={delay:.6g}
rlate    phase_late  0  {LINE_IMPEDANCE:g}

bfb      fb_drive  0  v = {{vdd}} / 2 * (1 + tanh({fb_slope(rise):.5g} * sin(2 * pi * (v(phase_late) + {FREF:.9g} * (time - {delay:.6g})))))
rfb      fb_drive  fb  {FB_OUTPUT}
cosc     vctrl  0  {load:.5g}
"""


def start_phase(edge, delay):
    """Initial phase node voltage that puts a rising fb edge at time edge, delay behind the phase."""
    return -((edge - delay) * FREF % 1.0)


def settle_deck(corner, oscillator, preset, phase, stop, cp_en_at, trim):
    """The top level's analog core on transistors around the behavioural oscillator.

    While cp_en is low the PFD pulses both pump halves every cycle and the references settle, so
    preset holds C1 at the start level until cp_en rises, as pll_ctrl holds it until it tracks,
    and a bench switch holds vctrl there too: the pulses' net charge, the pump's charge at zero
    offset, would otherwise leave vctrl that charge's current times R1 off its start.
    """
    levels = {"bias_en": 1} | trim_levels(trim)
    return f"""* settling run, behavioural oscillator and dividers
{corner.includes(*LEVELS)}
.param vdd={corner.vdd}
vdd      vdd      0  {{vdd}}
vref     ref_src  0  pulse(0 {{vdd}} 0 {EDGE} {EDGE} {PERIOD / 2 - EDGE:.6g} {PERIOD:.6g})
rref     ref_src  ref_in  50
{pin_sources(levels, cp_en_at)}
vl_preset l_preset 0  pwl(0 {{vdd}} {cp_en_at:.6g} {{vdd}} {cp_en_at + 100e-12:.6g} 0)
rl_preset l_preset preset  1k
vl_vmid  l_vmid   0  {preset:.5f}
rl_vmid  l_vmid   vmid  1k
shold    vctrl    vmid  preset 0  hold_switch
.model   hold_switch sw vt={corner.vdd / 2:.4g} vh=0 ron=10 roff=1e12

* Analog core of the top level
xcore    ref_in bias_en cp_en preset trim0 trim1 trim2 fb vctrl vmid nbias
+        clk_ctrl outside vdd 0  limtank_core

{oscillator}
.ic v(vctrl)={preset:.5f} v(phase)={phase:.6f}
.options method=trap
.control
set num_threads=1
set wr_singlescale=false
set wr_vecnames=false
save v(xcore.ref) v(fb) v(vctrl)
tran {SETTLE_STEP} {stop:.6g} 0 {SETTLE_STEP}
wrdata settle.txt v(xcore.ref) v(fb) v(vctrl)
quit
.endc
.end
"""


ATTACHED_AT = 100e6


def attached_deck(corner, vctrl):
    """The pump switched off and the wire load on vctrl, as the C2 runs had them attached, under AC."""
    import model_fit

    return f"""* capacitance that the C2 runs had attached to vctrl
{corner.includes()}
vdd      vdd    0  {corner.vdd}
xcgm     vdd nbias pbias vdd 0  bias_cgm
vprobe   probe  0  dc {vctrl:.5f} ac 1
vsense   probe  vctrl  0
{model_fit.pump_attached(corner.vdd)}
.control
set num_threads=1
ac lin 1 {ATTACHED_AT:g} {ATTACHED_AT:g}
let farads = imag(i(vsense)) / (2 * pi * {ATTACHED_AT:g})
print farads
quit
.endc
.end
"""


def attached_capacitance(corner, vctrl):
    """Capacitance (F) that the pump's output and the wire load put on vctrl, from an AC run.

    C2 is measured with both attached, and the settling deck holds both again, so the
    behavioural oscillator's load is C2 less this and less the filter's own part.
    """
    log = spicerun.run(corner.folder, "attached", attached_deck(corner, vctrl))
    found = re.findall(r"(?m)^farads\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise BenchError(f"the attached-capacitance run printed {len(found)} values (log in {corner.folder})")
    farads = float(found[0])
    if not 0 < farads < 1e-12:
        raise BenchError(f"the pump and wire load on vctrl come out at {farads * 1e15:.1f} fF")
    print(f"pump and wire on vctrl: {farads * 1e15:.1f} fF")
    return farads


def settle(corner, lock, params, c2_filter):
    """The settling run from START_ERROR, as (figures, record).

    lock is the locked run's lock point, whose fine sweep is the oscillator's curve. The
    oscillator's load on vctrl is the fitted C2 less the filter's own part, since the filter is
    in the deck.
    """
    import loop_analysis

    grid, values = falling_curve(lock["fine"])
    preset = curve_vctrl(grid, values, TARGET)
    load = loop_analysis.c2_at(params, preset) - c2_filter - attached_capacitance(corner, preset)
    if not load > 0:
        raise BenchError(f"the oscillator's load on vctrl comes out at {load * 1e15:.0f} fF")
    delay = params["divider_delay_s"]
    oscillator = oscillator_lines(grid, values, load, delay, lock["fb_rise"])

    # The ref edge SETTLE_FIRST reaches the pfd at this time, and fb rises START_ERROR later
    compared = SETTLE_FIRST * PERIOD + EDGE / 2 + params["ref_delay_s"]
    phase = start_phase(compared + START_ERROR, delay)
    cp_en_at = compared - PERIOD + ENABLE_DELAY
    stop = compared + SETTLE_MOST + (CYCLES + 1) * PERIOD + PERIOD / 2
    trim = band_trim(lock["band"])
    deck = settle_deck(corner, oscillator, preset, phase, stop, cp_en_at, trim)
    table = run_checked(corner, "settle", deck, SETTLE_NODES)
    figures, record = measure_settling(corner, table, preset, cp_en_at)
    record |= {"band": lock["band"], "vctrl": preset, "trim": trim, "fref": FREF}
    np.savetxt(corner.folder / "settle.csv",
               np.column_stack((record["ref_edge_s"], record["phase_error_s"], record["vctrl_v"])),
               delimiter=",", header="ref_edge_s,phase_error_s,vctrl_v", comments="")
    return figures, record


# ==============================================================================
# Settled charge-against-phase line and the model's gain at lock
# ==============================================================================

def line_deck(corner, trim, vctrl, fb_rise, sources, name):
    """PFD and pump at one trim along a ladder of source offsets, the output held at vctrl, and fb
    with the divider's edge.

    The PFD's fb stage fires later on a slower edge, which at ss moves the zero-charge offset by
    about 20 ps, so fb rises as the loop's divider drives it (fb_rise, 10 to 90%). ref still passes
    the reference buffer, so the pins lag the sources by that buffer's delay.
    """
    offsets, _ = pfd_cp.ladder(sources)
    output = f"vhold   vctrl     0  {vctrl:.5f}"
    control = pfd_cp.transient(pfd_cp.FIRST + len(offsets) * pfd_cp.PERIOD, f"{name}.txt", pfd_cp.SEARCH_TMAX)
    return pfd_cp.pump_deck(corner, offsets, trim, output, "\n".join(control), fb_edge=fb_rise / 0.8,
                            options=pfd_cp.FINE_OPTIONS)


def line_points(corner, trim, vctrl, fb_rise, sources, name):
    spicerun.run(corner.folder, name, line_deck(corner, trim, vctrl, fb_rise, sources, name))
    return pfd_cp.ladder_run(corner, f"{name}.txt", sources)


def ladder_aims(first, sources, steps=LINE_LADDER):
    """Source offsets and pin aims of the line's ladder, centred on the first pass's zero.

    The pins lie a fixed skew from the sources, fb's path delay less the reference buffer's, which
    the first pass measures.
    """
    pins = np.array([point[0] for point in first], float)
    sources = np.asarray(sources, float)
    if pins.shape != sources.shape:
        raise MeasureError(f"the first pass gave {pins.size} points for {sources.size} offsets")
    skew = float(np.median(pins - sources))
    pfd_cp.check_ladder(first, sources + skew)
    zero = pump_measure.zero_offset(*zip(*first))
    aims = [zero + step for step in steps]
    return [aim - skew for aim in aims], aims


def settled_line(corner, trim, vctrl, fb_rise):
    """The pump's settled charge-against-phase line at trim with its output at vctrl.

    A first pass over a wide ladder finds the zero roughly, and the second is placed at the
    pins on both sides of it.
    """
    try:
        first = line_points(corner, trim, vctrl, fb_rise, LINE_FIND, "line_find")
        sources, aims = ladder_aims(first, LINE_FIND)
        points = line_points(corner, trim, vctrl, fb_rise, sources, "line")
        pfd_cp.check_ladder(points, aims)
        for offset, charge in sorted(points):
            print(f"line point at {offset * 1e12:7.2f} ps: {charge * 1e15:8.2f} fC")
        return charge_line(points)
    except MeasureError as error:
        raise MeasureError(f"settled line at trim {trim}: {error}") from None


def model_gain(params, band, trim, fref=FREF):
    """The model's gain at the lock point of the band at fref, as the loop analysis takes it, and the point."""
    import loop_analysis

    try:
        grid, values = loop_analysis.tuning_table(params)[band]
        vctrl = loop_analysis.solve_vctrl(grid, values, RATIO * fref)
        if vctrl is None:
            raise BenchError(f"band {band} of the model does not reach {RATIO * fref / 1e9:.4f} GHz")
        point = {"band": band, "count": None, "fref": fref, "vctrl": vctrl,
                 "kvco": loop_analysis.curve(grid, values, vctrl)[1]}
        return loop_analysis.gain_at_lock(params, point, trim), point
    except (KeyError, loop_analysis.LoopError) as error:
        raise BenchError(f"the model's gain at band {band}, trim {trim}: {error}") from None


# ==============================================================================
# Locked run and its pump-off twin, every block on transistors
# ==============================================================================

def locked(corner, lock, static, params, figures):
    """Ten cycles from LOCKED_ERROR behind static, and the same with the pump held off, into figures.

    Both runs start from the same preset and ref delay, and run side by side with the pump's
    settled line at the locked trim and preset.
    """
    import loop_analysis

    band, preset = lock["band"], lock["vctrl"]
    start = preset - lock["free"]["offset"]
    trim = band_trim(band)
    ref_delay, cp_en_at, compared = start_timing(lock["free"], static + LOCKED_ERROR)
    stop = compared + (CYCLES + 0.5) * PERIOD
    print(f"preset: band {band}, vctrl {preset:.4f} V, first compared edge {compared * 1e9:.2f} ns")
    decks = {"loop": loop_deck(corner, band, preset, ref_delay, stop, "loop", cp_en_at, [ZERO_PROBE], cp_en_at),
             "twin": loop_deck(corner, band, preset, ref_delay, stop, "twin", probes=[ZERO_PROBE])}
    with ThreadPoolExecutor(len(decks) + 1) as pool:
        line_run = pool.submit(settled_line, corner, trim, start, lock["free"]["fb_rise"])
        runs = {name: pool.submit(run_loop, corner, name, deck, ["zero"]) for name, deck in decks.items()}
        tables = {name: run.result() for name, run in runs.items()}
        line = line_run.result()

    found = measure_locked(corner, tables["loop"], band, start, cp_en_at, static)
    figures.update(found)
    pump_off_end = measure_twin(corner, tables["twin"], start, cp_en_at, static)
    figures["pump_off_end_ps"] = pump_off_end * 1e12

    # Charge of each cycle against the line
    # c2_at gives the charge step's C2 (oscillator, pump switched off and wire load) with the
    # filter's own C2 added, so it is the whole capacitance on vctrl
    c1, c2 = params["filter_c1_f"], loop_analysis.c2_at(params, preset)
    figures.update({"line_zero_ps": line["zero"] * 1e12, "line_lag_slope_ma": line["lag"] * 1e3,
                    "line_lead_slope_ma": line["lead"] * 1e3, "filter_c1_pf": c1 * 1e12, "vctrl_c2_pf": c2 * 1e12})
    figures.update(measure_charges(corner, tables["loop"], tables["twin"], cp_en_at, c1, c2, line))

    start, end = found["locked_start_ps"] * 1e-12, found["locked_end_ps"] * 1e-12
    figures["twin_margin_ps"] = twin_margin(static, start, end, pump_off_end) * 1e12

    # Model's gain at lock against the line
    gain, point = model_gain(params, band, trim)
    print(f"model gain at lock: {gain['half']} half at {gain['width_s'] * 1e9:.3f} ns, lock offset "
          f"{gain['offset_s'] * 1e12:.1f} ps{', both halves judged' if gain['both'] else ''}, vctrl {point['vctrl']:.4f} V")
    figures["gain_model_ma"] = float(gain["slope_a"]) * 1e3
    figures["gain_error_pct"] = gain_error(gain, line)

    check_twin(static, start, end, pump_off_end)
    return figures
