#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pfd_cp.py   Phase detector and pump: currents, static phase, spur
# ------------------------------------------------------------------------------

import os
import re
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path[:0] = [str(Path(__file__).resolve().parent), str(Path(__file__).resolve().parents[1] / "model")]
import pump_measure  # noqa: E402
import spicerun  # noqa: E402
import vco  # noqa: E402
import vco_measure  # noqa: E402
import waveform  # noqa: E402
from spicerun import BenchError  # noqa: E402
from waveform import MeasureError  # noqa: E402

FREF          = 125e6
PERIOD        = 1 / FREF
TARGET        = 32 * FREF
EDGE          = 150e-12
FB_OUTPUT     = 500           # ohm, a divider stage's drive where fb_edge is given
FIRST         = 1e-9          # first rising edge of the ref and fb sources
LEVELS        = (0.45, 0.85, 1.25)
CENTRE        = 0.85
BANDS         = 8

SETTLE        = 7             # cycles at zero offset, the last one measured
LADDER        = (-100e-12,)   # fb leads, toward the zero of the low trims (near -100 ps at trim 1)
STEPS         = 2             # cycles at each later offset, the last one measured

# The second pass brackets the first pass's zero at the pins. Extended from two leads, that zero
# fell short where it lay on the lag side, whose half moves with a smaller slope.
BRACKET       = (-30e-12, 15e-12, 45e-12)
RIPPLE        = 10            # cycles of a ripple run
FIT           = 3             # last cycles of the ripple projection
TOLERANCE     = 2e-15         # net charge per cycle taken as zero (C)
SEARCH_RUNS   = 6             # ripple runs of the secant search; at ff the charge per cycle flattens near zero
LADDER_ERROR  = 5e-12         # fb edge off the ladder's step (s)
PRESET_ERROR  = 10e-3         # mean vctrl of the ripple fit off its preset (V)
RELEASE       = FIRST + 0.75 * PERIOD   # preset let go after the first cycle (s)

GAIN_STEP     = 0.05          # half the vctrl span of the gain runs (V)

# Each half's slope at its lock width and the secant over SLOPE_SPAN from there (Design review, GL3)
SLOPE_STEP    = 25e-12        # local slope, forward from the lock width
SLOPE_SPAN    = 300e-12
HALVES        = ("sink", "source")

# Slopes over some tens of picoseconds need reltol 1e-4. At the default a 15 ps step's charge came
# out up to 3 fC off a run at 5 ps steps; at 1e-4 every point held within 0.3 fC in a third of the time.
FINE_OPTIONS  = "method=trap trtol=1 reltol=1e-4"

# trtol=1 with 50 ps steps keeps the charge per cycle within 0.2 fC of a run at 5 ps steps, with
# half the time points of a run at 20 ps steps and the default trtol
STEP          = 20e-12
TMAX          = 50e-12
OPTIONS       = "method=trap trtol=1"

# The search runs one transient for each trim and level, with steps of up to 400 ps between the pulses and
# seven settling cycles to hold its time. Against 50 ps steps and eight cycles, every zero-charge offset of
# trims 1 to 3 at tt moved by under 1.5 ps.
SEARCH_TMAX   = 400e-12

TRIMS         = range(8)
NOMINAL_TRIM  = 4             # Icp x R1 is specified here
WINDOW_ENDS   = (0.45, 1.25)
SWEEP         = "dc vhold 0.45 1.26 0.4"   # the window ends and its centre
R1_TEST       = 10e-6         # current through R1 for its measurement (A)
PUMP_FIGURES  = ("icp_ua", "cp_power_mw", "r1_ohm")
PUMP_NODES    = ["ref", "fb", "up", "dn", "current", "vctrl"]


# ==============================================================================
# Decks
# ==============================================================================

def mismatch_name(level, trim):
    return f"updn_mismatch_{round(level * 100):03d}_trim{trim}_pct"


def filter_r1_lines():
    """R1 of the loop_filter as netlisted, with preset on so that C1's plate has a DC path to vmid."""
    return [f"ir1     0 r1_top  {R1_TEST:.6g}",
            "vr1mid  r1_mid    0  0.85",
            "xlf     r1_top r1_mid vdd vdd 0  loop_filter"]


def filter_r1_deck(includes):
    """R1 alone, on the netlist that includes gives, for a check away from the corners."""
    return "\n".join(["* loop filter R1", includes, "vdd     vdd       0  1.8"] + filter_r1_lines() + [
        ".control", "set num_threads=1", "op", f"let r1_ohm = (v(r1_top) - v(xlf.zero)) / {R1_TEST:.6g}",
        "print r1_ohm", ".endc", ".end"]) + "\n"


def currents_deck(corner):
    """Static currents at the window ends at every trim code, R1 and the standing power of the pump."""
    control = []
    sweeps = 0
    for trim in TRIMS:
        control += ["setplot op1"] + [f"alter vtrim{bit} dc={'level' if trim >> bit & 1 else 0}" for bit in range(3)]
        control += ["alter vup dc=level", "alter vupb dc=0", "alter vdn dc=0", "alter vdnb dc=level",
                    SWEEP, "let isink = i(vout)", "setplot op1",
                    "alter vup dc=0", "alter vupb dc=level", "alter vdn dc=level", "alter vdnb dc=0",
                    SWEEP, "let isource = -i(vout)",
                    "if length(isource) <> 3",
                    f"  echo \"pfd_cp: the hold sweep at trim {trim} did not give three points\"",
                    "  quit 1",
                    "end"]
        sweeps += 2
        sink, source = f"dc{sweeps - 1}.isink", f"dc{sweeps}.isource"
        control.append(f"let mismatch = 200 * ({source} - {sink}) / ({source} + {sink})")
        for index, level in zip((0, 2), WINDOW_ENDS):
            control += [f"let {mismatch_name(level, trim)} = mismatch[{index}]", f"print {mismatch_name(level, trim)}"]
        if trim == NOMINAL_TRIM:
            nominal = sink
    control += ["setplot op1", f"let icp_ua = {nominal}[1] * 1e6",
                f"let r1_ohm = (v(r1_top) - v(xlf.zero)) / {R1_TEST:.6g}",
                "let cp_power_mw = -i(vidle) * v(vdd_idle) * 1e3",
                f"print {' '.join(PUMP_FIGURES)}"]
    filter_r1 = "\n".join(filter_r1_lines())
    return f"""* pump currents
{corner.includes()}
vlogic  vdd       0  {{vdd}}
vidle   vdd_idle  0  {{vdd}}
xcgm    vdd nbias pbias vdd 0  bias_cgm

* Pump held on by DC levels, output held by a bench source
vhold   hold      0  0.85
vout    hold      out_hold  0
vup     up_hold   0  0
vupb    upb_hold  0  {{vdd}}
vdn     dn_hold   0  0
vdnb    dnb_hold  0  {{vdd}}
vtrim0  trim0     0  0
vtrim1  trim1     0  0
vtrim2  trim2     0  {{vdd}}
xhold   up_hold upb_hold dn_hold dnb_hold vdd trim0 trim1 trim2 nbias out_hold vdd 0  charge_pump

* Both halves off, for the standing power
xidle   0 vdd 0 vdd  vdd 0 0 vdd nbias out_idle vdd_idle 0  charge_pump
vidle_out out_idle 0  0.85

* The loop filter's own R1
{filter_r1}
.options method=trap
.control
set num_threads=1
op
let level = v(vdd)

* One instance for both halves, so that a mismatch sample compares its own halves
{chr(10).join(control)}
.endc
.end
"""


def edges_pwl(offsets, edge=EDGE):
    """A clock from the bench source, whose rising edge k comes offsets[k] after FIRST + k periods."""
    points = [(0.0, "0")]
    for index, offset in enumerate(offsets):
        rise = FIRST + index * PERIOD + offset
        points += [(rise, "0"), (rise + edge, "{vdd}"), (rise + PERIOD / 2, "{vdd}"), (rise + PERIOD / 2 + edge, "0")]
    return "pwl(" + " ".join(f"{time:.6g} {level}" for time, level in points) + ")"


def trim_sources(trim):
    return "\n".join(f"vtrim{bit}  trim{bit}     0  {'{vdd}' if trim >> bit & 1 else 0}" for bit in range(3))


def pump_deck(corner, offsets, trim, output, control, fb_edge=None, options=OPTIONS):
    """PFD and pump driven by ref and fb through their buffers, the pump's output as the caller wires it.

    With fb_edge (s, 0 to 100%) fb comes straight from the source through FB_OUTPUT with that edge,
    as the divider's last stage drives it in the loop, instead of through a buffer.
    """
    if fb_edge is None:
        fb_path = f"""vfb     fb_src    0  {edges_pwl(offsets)}
rfb     fb_src    fb_in   50
xfbb    fb_in fb vdd 0  ref_buffer"""
    else:
        fb_path = f"""vfb     fb_src    0  {edges_pwl([offset - (fb_edge - EDGE) / 2 for offset in offsets], fb_edge)}
rfb     fb_src    fb      {FB_OUTPUT}"""
    return f"""* phase detector and pump
{corner.includes()}
vdd     vdd       0  {{vdd}}
vpump   vdd_pump  0  {{vdd}}
xcgm    vdd nbias pbias vdd 0  bias_cgm

* ref and fb from 50 ohm sources with 150 ps edges, each squared by a ref_buffer
vref    ref_src   0  {edges_pwl([0.0] * len(offsets))}
rref    ref_src   ref_in  50
xrefb   ref_in ref vdd 0  ref_buffer
{fb_path}
cw_ref  ref       0  15f
cw_fb   fb        0  15f

xpfd    ref fb vdd up up_b dn dn_b vdd 0  pfd
cw_up   up        0  5f
cw_dn   dn        0  5f
xcp     up up_b dn dn_b vdd trim0 trim1 trim2 nbias out vdd_pump 0  charge_pump
{trim_sources(trim)}
vsense  out       vctrl  0
cw_vctrl vctrl    0  20f
{output}
.options {options}
.control
set num_threads=1
set wr_singlescale=false
set wr_vecnames=false
{control}
.endc
.end
"""


def transient(stop, file, tmax=TMAX):
    return [f"tran {STEP:.6g} {stop:.6g} 0 {tmax:.6g}",
            f"wrdata {file} v(ref) v(fb) v(up) v(dn) i(vsense) v(vctrl)", "destroy all"]


def search_offsets():
    """fb offsets of a search run and the cycles measured, SETTLE cycles at zero and then along the ladder."""
    offsets = [0.0] * SETTLE
    measured = [SETTLE - 1]
    for step in LADDER:
        offsets += [offsets[-1] + step] * STEPS
        measured.append(len(offsets) - 1)
    return offsets, measured


def ladder(sources, settle=SETTLE, steps=STEPS):
    """fb offsets of a run that settles at the first source offset and then holds each of the others
    for steps cycles, and the cycles measured, the last of each."""
    sources = [float(source) for source in sources]
    if not sources or not all(np.isfinite(sources)):
        raise BenchError(f"a ladder needs one or more finite offsets, not {sources}")
    offsets = [sources[0]] * settle
    measured = [settle - 1]
    for source in sources[1:]:
        offsets += [source] * steps
        measured.append(len(offsets) - 1)
    return offsets, measured


def search_deck(corner, trims):
    """One transient for each trim and level, the pump's trim pins altered between them."""
    trims = list(trims)
    if not trims or len(set(trims)) != len(trims) or not set(trims) <= set(TRIMS):
        raise BenchError(f"the search needs distinct trim codes from 0 to 7, not {trims}")
    offsets, _ = search_offsets()
    output = "vhold   vctrl     0  0.85"
    control = []
    for trim in trims:
        control += [f"alter vtrim{bit} dc = {corner.vdd if trim >> bit & 1 else 0:.6g}" for bit in range(3)]
        for index, level in enumerate(LEVELS):
            control += [f"alter vhold dc = {level}"]
            control += transient(FIRST + len(offsets) * PERIOD, f"search_{trim}_{index}.txt", SEARCH_TMAX)
    return pump_deck(corner, offsets, trims[0], output, "\n".join(control))


def ripple_deck(corner, offset, vctrl, capacitance, trim):
    # Preset holds C1 and vctrl at the lock point for the operating point and through the first cycle, in
    # which up pulses alone, because the PFD enables fb only from ref's first falling edge. Released
    # before the first edge, that pulse moved C1 by 11 mV at ff.
    # The nodesets start Newton at that preset and a bench switch holds vctrl there too, because with the
    # pump on the filter alone Newton finds false roots (vctrl under ground, C1's plate at several volts).
    output = f"""xlf     vctrl vmid preset vdd 0  loop_filter
cvco    vctrl     0  {capacitance:.6g}
vmid    vmid      0  {vctrl:.6f}
vpreset preset    0  pwl(0 {{vdd}} {RELEASE:.6g} {{vdd}} {RELEASE + 100e-12:.6g} 0)
shold   vctrl vmid preset 0  hold_switch
.model  hold_switch sw vt={corner.vdd / 2:.4g} vh=0 ron=10 roff=1e12
.nodeset v(vctrl)={vctrl:.6f} v(xlf.zero)={vctrl:.6f}"""
    return pump_deck(corner, [offset] * RIPPLE, trim, output,
                     "\n".join(transient(FIRST + RIPPLE * PERIOD, "ripple.txt")))


# ==============================================================================
# Measurements of one pump run
# ==============================================================================

def pump_run(corner, file, vdd):
    """Pin edges, pin offsets (fb after ref) and the table of one pump run."""
    table = waveform.read_wrdata(corner.folder / file, PUMP_NODES)
    ref = waveform.crossings(table["time"], table["ref"], vdd / 2)
    fb = waveform.crossings(table["time"], table["fb"], vdd / 2)
    offsets = waveform.phase_errors(ref, fb)
    return table, ref, offsets


def cycle(table, ref, offsets, index):
    if index >= ref.size or not np.isfinite(offsets[index]):
        raise MeasureError(f"cycle {index} has no ref edge with an fb edge near it")
    charge = pump_measure.cycle_charges(table["time"], table["current"], [ref[index]], PERIOD)[0]
    return float(offsets[index]), float(charge)


def bracket_deck(corner, trim, sources):
    """One transient for each level along a ladder of source offsets at one trim."""
    offsets, _ = ladder(sources)
    control = []
    for index, level in enumerate(LEVELS):
        control += [f"alter vhold dc = {level}"]
        control += transient(FIRST + len(offsets) * PERIOD, f"bracket_{trim}_{index}.txt", SEARCH_TMAX)
    return pump_deck(corner, offsets, trim, "vhold   vctrl     0  0.85", "\n".join(control))


def bracket_sources(first):
    """Source offsets and pin aims of the second pass at one trim, around the mean of the first
    pass's zeros over the levels, which lie within a few picoseconds of each other."""
    try:
        zero = float(np.mean([found["zero"] for found in first.values()]))
        skew = float(np.mean([found["skew"] for found in first.values()]))
    except (KeyError, TypeError):
        raise MeasureError(f"the second pass needs a zero and a skew at every level, not {first!r}") from None
    if not (np.isfinite(zero) and np.isfinite(skew)):
        raise MeasureError(f"the first pass gave a zero of {zero!r} and a skew of {skew!r}")
    aims = [zero + step for step in BRACKET]
    return [aim - skew for aim in aims], aims


def bracketed_zero(points):
    """Offset of zero net charge, interpolated between the two adjacent points on either side of it.

    points are (pin offset, net charge) from any runs at one trim and level. The zero must lie
    between two of them, because the slopes of the two sides differ.
    """
    try:
        offsets, charges = (np.array(values, float) for values in zip(*points))
    except (TypeError, ValueError):
        raise MeasureError(f"the zero needs (offset, charge) points, not {points!r}") from None
    if offsets.size < 2 or not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasureError("the zero needs two or more finite points")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    bracket = np.nonzero((charges[:-1] > 0) & (charges[1:] <= 0))[0]
    if bracket.size != 1:
        raise MeasureError(f"charges of {np.round(charges * 1e15, 2)} fC at {np.round(offsets * 1e12, 1)} ps "
                           f"cross zero {bracket.size} times, not once as fb lags")
    index = int(bracket[0])
    return pump_measure.zero_offset(offsets[index:index + 2], charges[index:index + 2])


def static_phase(corner, trims):
    """Zero-charge offset at each trim and level, the skew of the two input paths, the overlap and the local slope.

    A first pass at zero and a lead finds each zero roughly, and a second pass at each trim places
    its ladder at the pins on both sides of it. Returns {trim: {level: {zero, slope, skew}}} and the
    widest overlap over the trims.
    """
    offsets, measured = search_offsets()
    spicerun.run(corner.folder, "search", search_deck(corner, trims))

    found = {trim: {} for trim in trims}
    first = {trim: {} for trim in trims}
    overlaps = []
    for trim in trims:
        for index, level in enumerate(LEVELS):
            where = f"vctrl {level} V, trim {trim}"
            table, ref, pins = pump_run(corner, f"search_{trim}_{index}.txt", corner.vdd)
            if ref.size != len(offsets):
                raise MeasureError(f"{where}: {ref.size} ref edges in a run of {len(offsets)} cycles")
            points = [cycle(table, ref, pins, number) for number in measured]
            steps = np.diff([point[0] for point in points])
            if np.any(np.abs(steps - np.array(LADDER)) > LADDER_ERROR):
                raise MeasureError(f"{where}: the fb edges moved by {steps * 1e12} ps, not by the ladder's steps")
            try:
                zero = pump_measure.zero_offset(*zip(*points))
            except MeasureError as error:
                raise MeasureError(f"{where}: {error}") from None
            ordered = sorted(points)
            slope = (ordered[-1][1] - ordered[0][1]) / (ordered[-1][0] - ordered[0][0])
            first[trim][level] = dict(points=points, zero=zero, skew=points[0][0])
            found[trim][level] = dict(zero=zero, slope=slope, skew=points[0][0])
            if level == CENTRE:
                edge = ref[SETTLE - 1]
                overlaps.append(pump_measure.overlap(table["time"], table["up"], table["dn"], corner.vdd / 2,
                                                     edge - PERIOD / 4, edge + PERIOD / 4))

    for trim in trims:
        sources, aims = bracket_sources(first[trim])
        spicerun.run(corner.folder, f"bracket_{trim}", bracket_deck(corner, trim, sources))
        for index, level in enumerate(LEVELS):
            where = f"vctrl {level} V, trim {trim}"
            try:
                points = ladder_run(corner, f"bracket_{trim}_{index}.txt", sources)
                check_ladder(points, aims)
                found[trim][level]["zero"] = bracketed_zero(first[trim][level]["points"] + points)
            except MeasureError as error:
                raise MeasureError(f"{where}: {error}") from None
    return found, pump_measure.worst_magnitude(overlaps)


def static_phase_figures(phase, trims):
    """Signed zero-charge offsets (ps) at every level and trim, the worst of each trim and the worst of all.

    The worst is picked over exactly the trims given, so a trim that the run left out is an error.
    """
    figures = {}
    worst = {}
    for trim in trims:
        if trim not in phase:
            raise MeasureError(f"trim {trim} has no static phase")
        try:
            zeros = [phase[trim][level]["zero"] for level in LEVELS]
        except (KeyError, TypeError):
            raise MeasureError(f"trim {trim} lacks a zero-charge offset at one of {LEVELS} V") from None
        for level, zero in zip(LEVELS, zeros):
            figures[f"static_phase_{round(level * 100):03d}_trim{trim}_ps"] = zero * 1e12
        worst[trim] = pump_measure.worst_magnitude(zeros)
        figures[f"static_phase_trim{trim}_ps"] = worst[trim] * 1e12
    trim, magnitude = pump_measure.worst_code(worst, trims)
    figures["static_phase_ps"] = magnitude * 1e12
    figures["static_phase_worst_trim"] = trim
    return figures


# ==============================================================================
# Each half's slope against width
# ==============================================================================

def ladder_run(corner, file, sources):
    """(pin offset, net charge) of the measured cycles of a ladder run from its source offsets."""
    offsets, measured = ladder(sources)
    table, ref, pins = pump_run(corner, file, corner.vdd)
    if ref.size != len(offsets):
        raise MeasureError(f"{file}: {ref.size} ref edges in a run of {len(offsets)} cycles")
    return [cycle(table, ref, pins, index) for index in measured]


def check_ladder(points, aims):
    """Raise unless every measured pin offset lies within LADDER_ERROR of its aim."""
    found = np.array([point[0] for point in points], float)
    aims = np.asarray(aims, float)
    if found.shape != aims.shape:
        raise MeasureError(f"{found.size} ladder points measured against {aims.size} aims")
    if not np.all(np.isfinite(found)) or np.max(np.abs(found - aims)) > LADDER_ERROR:
        raise MeasureError(f"the fb edges reached the pins at {np.round(found * 1e12, 1)} ps, "
                           f"aimed at {np.round(aims * 1e12, 1)} ps")


def slope_pins(zero):
    """Pin offsets of each half at its lock width, SLOPE_STEP beyond it and SLOPE_SPAN beyond it.

    At lock the half that gives less charge at the overlap stays on longer by the zero-charge offset,
    so the sink's lock width lies where fb lags by that offset and the source's where fb leads by it.
    The other half sits at the overlap, which is a zero offset.
    """
    if not np.isfinite(zero):
        raise MeasureError(f"the slopes need a finite zero-charge offset, not {zero!r}")
    sink, source = max(zero, 0.0), min(zero, 0.0)
    return {"sink":   (sink, sink + SLOPE_STEP, sink + SLOPE_SPAN),
            "source": (source, source - SLOPE_STEP, source - SLOPE_SPAN)}


def slope_deck(corner, trim, sources):
    offsets, _ = ladder(sources)
    output = f"vhold   vctrl     0  {CENTRE}"
    control = transient(FIRST + len(offsets) * PERIOD, f"slope_{trim}.txt", SEARCH_TMAX)
    return pump_deck(corner, offsets, trim, output, "\n".join(control), options=FINE_OPTIONS)


def half_slopes(points):
    """Slope at the lock width, secant to the far point (A) and linearity (%) of one half.

    points are (pin offset, net charge) at the lock width, one step beyond it and the span beyond
    it, beyond being toward a lag for the sink and a lead for the source. Each slope is the charge
    moved per second of pulse width, positive for either half, since the charge falls as fb lags.
    """
    try:
        (lock, at_lock), (near, at_near), (far, at_far) = [(float(offset), float(charge))
                                                           for offset, charge in points]
    except (TypeError, ValueError):
        raise MeasureError(f"a half's slopes need three (offset, charge) points, not {points!r}") from None
    if not all(np.isfinite([lock, at_lock, near, at_near, far, at_far])):
        raise MeasureError("a half's slope points must be finite")
    if (near - lock) * (far - lock) <= 0 or abs(far - lock) <= abs(near - lock):
        raise MeasureError(f"the points at {near * 1e12:.1f} and {far * 1e12:.1f} ps do not run one way from the "
                           f"lock width at {lock * 1e12:.1f} ps, the far one beyond the near one")
    local = -(at_near - at_lock) / (near - lock)
    secant = -(at_far - at_lock) / (far - lock)
    if not (local > 0 and secant > 0):
        raise MeasureError(f"the charge does not fall as fb lags (slopes {local * 1e3:.3g} and {secant * 1e3:.3g} mA)")
    return {"local": local, "secant": secant, "linearity": 100 * abs(secant / local - 1)}


def pump_slopes(corner, phase, trims):
    """Each half's slopes at every trim with the output at CENTRE, {trim: {half: half_slopes}}.

    The lock width comes from the search's zero-charge offset at CENTRE, and the search's skew
    places the ladder at the pins.
    """
    found = {}
    for trim in trims:
        search = phase[trim][CENTRE]
        pins = slope_pins(search["zero"])
        aims = [*pins["sink"], *pins["source"]]
        sources = [aim - search["skew"] for aim in aims]
        spicerun.run(corner.folder, f"slope_{trim}", slope_deck(corner, trim, sources))
        try:
            points = ladder_run(corner, f"slope_{trim}.txt", sources)
            check_ladder(points, aims)
            found[trim] = {"sink": half_slopes(points[:3]), "source": half_slopes(points[3:])}
        except MeasureError as error:
            raise MeasureError(f"slopes at trim {trim}: {error}") from None
    return found


def linearity_figures(slopes, trims):
    """Slope at the lock width (mA) and linearity (%) of each half at each trim, the worst trim of
    each half and the worst of both."""
    figures = {}
    worst = {half: {} for half in HALVES}
    for trim in trims:
        for half in HALVES:
            try:
                local, linearity = slopes[trim][half]["local"], slopes[trim][half]["linearity"]
            except (KeyError, TypeError):
                raise MeasureError(f"trim {trim} has no slopes of the {half} half") from None
            figures[f"pump_slope_{half}_trim{trim}_ma"] = local * 1e3
            figures[f"linearity_{half}_trim{trim}_pct"] = linearity
            worst[half][trim] = linearity
    picked = {half: pump_measure.worst_code(worst[half], trims) for half in HALVES}
    for half, (trim, value) in picked.items():
        figures[f"linearity_{half}_pct"] = value
    trim, value = max(picked.values(), key=lambda found: found[1])
    figures["linearity_pct"] = value
    figures["linearity_worst_trim"] = trim
    return figures


# ==============================================================================
# Oscillator gain and capacitance at the lock point
# ==============================================================================

def oscillator(corner, name, points):
    """Frequency at (band, vctrl, pulse) points with the oscillator bench's circuit, and C2 where pulsed."""
    control = [".control", "set num_threads=1", "set wr_singlescale=false", "set wr_vecnames=false"]
    for index, (band, vctrl, pulse) in enumerate(points):
        stop = vco.AFTER[1] if pulse else vco.MEASURE[1]
        control += vco.point_lines(band, vctrl, pulse, stop, f"{name}_{index}.txt",
                                   ["v(vctrl)", "v(outp)", "v(outn)"], corner.vdd)
    spicerun.run(corner.folder, name, vco.netlist(corner) + "\n".join(control + [".endc", ".end"]) + "\n")
    found = []
    for index, (band, vctrl, pulse) in enumerate(points):
        table = waveform.read_wrdata(corner.folder / f"{name}_{index}.txt", ["vctrl", "outp", "outn"])
        time, outp, outn = table["time"], table["outp"], table["outn"]
        try:
            vco_measure.check_running(time, outp, outn, *vco.MEASURE)
            hertz = vco_measure.oscillation_frequency(time, outp, outn, *vco.MEASURE)
            held = float(np.mean(table["vctrl"][vco_measure.window(time, *vco.MEASURE)]))
            capacitance = None
            if pulse:
                vco_measure.check_running(time, outp, outn, *vco.AFTER)
                capacitance = vco_measure.step_capacitance(time, table["vctrl"], vco.CHARGE, vco.BEFORE, vco.AFTER)
        except MeasureError as error:
            raise MeasureError(f"band {band}, vctrl {vctrl:.3f} V: {error}") from None
        found.append((held, hertz, capacitance))
    return found


def lock_point(corner):
    """Band, vctrl and local gain for 4.0 GHz, and the oscillator's capacitance on vctrl there.

    The band is the one nearest 4.0 GHz at vmid, as the band search leaves it. Every frequency comes
    from the same early window of its run, so the start-up drift of that window cancels in the gain.
    """
    centre = {}

    def at_centre(band):
        (held, hertz, _), = oscillator(corner, f"band_{band}", [(band, CENTRE, False)])
        centre[band] = (held, hertz)
        return hertz

    band = pump_measure.nearest_band(at_centre, BANDS, TARGET)

    # A second point toward the target, then a charge step from just below the lock point
    toward = 1 if centre[band][1] > TARGET else -1
    (held, hertz, _), = oscillator(corner, "gain", [(band, CENTRE + toward * 2 * GAIN_STEP, False)])
    points = [centre[band], (held, hertz)]
    vctrl, _ = pump_measure.local_gain(points, TARGET)
    if not LEVELS[0] <= vctrl <= LEVELS[-1]:
        raise MeasureError(f"band {band} reaches {TARGET / 1e9:.1f} GHz at {vctrl:.3f} V, outside the window")
    (held, hertz, capacitance), = oscillator(corner, "step", [(band, max(vctrl - GAIN_STEP, LEVELS[0]), True)])
    points.append((held, hertz))

    # The gain is taken over the two points nearest the lock point, one on each side where there is one
    below = [point for point in points if point[0] <= vctrl]
    above = [point for point in points if point[0] > vctrl]
    if below and above:
        pair = [max(below), min(above)]
    else:
        pair = sorted(points, key=lambda point: abs(point[0] - vctrl))[:2]
    vctrl, gain = pump_measure.local_gain(pair, TARGET)
    return band, vctrl, gain, capacitance


# ==============================================================================
# Ripple at the lock point
# ==============================================================================

def ripple(corner, phase, vctrl, capacitance, trim):
    """Zero-charge offset at the lock point found again in the real filter, and the ripple there.

    A residue of 2 fC a cycle is a ramp of about 70 uV a cycle on C1, which the projection removes,
    and under 1% of a pulse's charge, so it moves the spur by about 0.1 dB. At ff the charge per cycle
    still drifts by a few tenths of a fC at the end of the run, so a tighter aim can fail to converge.
    """
    start = float(np.interp(vctrl, LEVELS, [phase[level]["zero"] for level in LEVELS]))
    nearest = min(LEVELS, key=lambda level: abs(level - vctrl))
    skew = phase[CENTRE]["skew"]

    def charge(aim):
        spicerun.run(corner.folder, "ripple", ripple_deck(corner, aim - skew, vctrl, capacitance, trim))
        table, ref, pins = pump_run(corner, "ripple.txt", corner.vdd)
        return (*cycle(table, ref, pins, RIPPLE - 1), table)

    offset, residue, table = pump_measure.zero_charge_search(charge, start, phase[nearest]["slope"], TOLERANCE,
                                                             SEARCH_RUNS)
    time = table["time"]
    amplitude = pump_measure.fundamental(time, table["vctrl"], FREF, FIT)
    mean = float(waveform.interval_means(time, table["vctrl"], [time[-1] - FIT * PERIOD, time[-1]])[0])
    if abs(mean - vctrl) > PRESET_ERROR:
        raise MeasureError(f"vctrl averaged {mean:.4f} V over the ripple fit, away from its preset {vctrl:.4f} V")
    return offset, residue, amplitude, mean


# ==============================================================================
# Figures
# ==============================================================================

def table_trims():
    """pll_ctrl's default pump trim of every band, band 0 first."""
    import loop_analysis

    try:
        return loop_analysis.read_trims()
    except loop_analysis.LoopError as error:
        raise BenchError(str(error)) from None


def printed(log, names):
    """Values that an ngspice log printed as "name = value", one for each name."""
    found = {}
    for name in names:
        values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if len(values) != 1:
            raise BenchError(f"the deck printed {len(values)} values of {name}")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise BenchError(f"the deck printed {name} = {values[0]}") from None
        if not np.isfinite(found[name]):
            raise BenchError(f"the deck printed {name} = {values[0]}")
    return found


def filter_r1(folder, includes):
    """R1 (ohm) of the loop_filter in the netlist that includes gives."""
    return printed(spicerun.run(folder, "filter_r1", filter_r1_deck(includes)), ["r1_ohm"])["r1_ohm"]


def icp_r1(icp, r1):
    """Pump current (A) times R1 (ohm), in V."""
    if not (np.isfinite(icp) and np.isfinite(r1) and icp > 0 and r1 > 0):
        raise MeasureError(f"Icp x R1 needs a positive current and resistance, not {icp} A and {r1} ohm")
    return float(icp * r1)


def referred_to_27c(value, temp_c):
    """A figure proportional to absolute temperature, referred from temp_c (C) to 27 C."""
    if not (np.isfinite(value) and np.isfinite(temp_c) and temp_c > -273.15):
        raise MeasureError(f"can't refer {value} at {temp_c} C to 27 C")
    return float(value * (27 + 273.15) / (temp_c + 273.15))


def corner_temperature(environ=os.environ):
    """The corner's temperature (C) that signoff hands the bench."""
    text = environ.get("SIGNOFF_TEMP")
    try:
        return float(text)
    except (TypeError, ValueError):
        raise BenchError(f"SIGNOFF_TEMP is {text!r}, not a temperature") from None


def currents(corner):
    names = [mismatch_name(level, trim) for trim in TRIMS for level in WINDOW_ENDS]
    found = printed(spicerun.run(corner.folder, "currents", currents_deck(corner)), names + list(PUMP_FIGURES))
    figures = {name: found[name] for name in names}

    # Each row reads the worst trim at its window end
    for level in WINDOW_ENDS:
        trim, worst = pump_measure.worst_code({trim: found[mismatch_name(level, trim)] for trim in TRIMS}, TRIMS)
        figures[f"updn_mismatch_{round(level * 100):03d}_pct"] = worst
        figures[f"updn_mismatch_{round(level * 100):03d}_worst_trim"] = trim

    figures["icp_ua"] = found["icp_ua"]
    figures["r1_ohm"] = found["r1_ohm"]
    figures["icp_r1_v"] = icp_r1(found["icp_ua"] * 1e-6, found["r1_ohm"])

    # The pump's reference is PTAT, so the row holds the figure at 27 C
    figures["icp_r1_27c_v"] = referred_to_27c(figures["icp_r1_v"], corner_temperature())
    figures["cp_power_mw"] = found["cp_power_mw"]
    return figures


def main():
    corner = spicerun.Corner()
    table = table_trims()
    trims = sorted(set(table))

    # A mismatch sample feeds the static phase row alone, so it skips the currents, the oscillator, the
    # slopes and the ripple
    sample = bool(os.environ.get("SIGNOFF_SEED"))

    # Two simulations at a time. Each task waits only on tasks queued ahead of it, which a worker
    # has already taken, so the queue cannot stall.
    with ThreadPoolExecutor(max_workers=2) as pool:
        search = pool.submit(static_phase, corner, trims)
        if not sample:
            lock = pool.submit(lock_point, corner)
            pump = pool.submit(currents, corner)
            slopes = pool.submit(lambda: pump_slopes(corner, search.result()[0], trims))

            def at_lock():
                band, vctrl, gain, capacitance = lock.result()
                trim = table[band]
                return band, trim, vctrl, gain, capacitance, ripple(corner, search.result()[0][trim], vctrl,
                                                                   capacitance, trim)

            rippled = pool.submit(at_lock)
        phase, overlap = search.result()
        if not sample:
            found, slopes = pump.result(), slopes.result()
            band, trim, vctrl, gain, capacitance, (offset, residue, amplitude, mean) = rippled.result()

    # Static phase is signed, positive where the fb edge comes after the ref edge at the PFD's pins
    figures = {"overlap_ns": overlap * 1e9} | ({} if sample else found) | static_phase_figures(phase, trims)

    if not sample:
        figures |= linearity_figures(slopes, trims)
        figures |= {
            "spur_dbc":        pump_measure.spur_dbc(gain, amplitude, FREF),
            "kvco_mhz_per_v":  gain / 1e6,
            "lock_band":       band,
            "lock_trim":       trim,
            "lock_vctrl_v":    vctrl,
            "vco_cap_pf":      capacitance * 1e12,
            "ripple_uv":       amplitude * 1e6,
            "lock_phase_ps":   offset * 1e12,
            "lock_charge_fc":  residue * 1e15,
            "ripple_mean_v":   mean,
        }

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"simulation CPU time {(used.ru_utime + used.ru_stime) / 60:.2f} min")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError) as error:
        print(f"pfd_cp bench failed: {error}", file=sys.stderr)
        sys.exit(1)
