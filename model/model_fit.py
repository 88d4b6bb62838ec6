# ------------------------------------------------------------------------------
# model_fit.py   Block measurements for the real-number model
# ------------------------------------------------------------------------------

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path[:0] = [str(Path(__file__).resolve().parent), str(Path(__file__).resolve().parents[1] / "benches")]
import vco  # noqa: E402
import vco_measure  # noqa: E402
import waveform  # noqa: E402
from spicerun import ROOT, BenchError, run  # noqa: E402
from waveform import MeasureError  # noqa: E402

BANDS           = range(8)
VCTRL           = [0.45, 0.55, 0.65, 0.75, 0.85, 0.95, 1.05, 1.15, 1.25]
C2_VCTRL        = [0.45, 0.85, 1.25]
C2_NAMES        = ["filter_c2_045_f", "filter_c2_085_f", "filter_c2_125_f"]
C2_BAND         = vco.POWER_BAND
TUNE_WINDOW     = (1.2e-9, 2.7e-9)
TUNE_EDGES      = 5
CHARGE_WINDOW   = (1.2e-9, 3.3e-9)
TRIM_NOMINAL    = 4
MISMATCH_AT     = 0.85
WORKERS         = 4

START_AT        = 1e-9
KICK_AT         = 0.2e-9
KICK_AMPS       = 2e-6
START_STEP      = 10e-12
START_RUN       = 24e-9
TAIL_RUN        = 1e-6
START_SHARE     = 0.9

REF_PERIOD      = 8e-9
EDGE            = 150e-12
CLOCK_START     = 2e-9
CLOCKS_RUN      = 20e-9
CLOCKS_STEP     = 20e-12
PFD_EN_AT       = 1e-9

WINDOW_PERIOD   = 4e-9
WINDOW_FIRST    = 0.25e-9
WINDOW_STEP     = 0.05e-9
WINDOW_CYCLES   = 21            # up to 1.25 ns: with its kit cells extracted the window reaches 0.95 ns at ss
WINDOW_TIMESTEP = 25e-12

PULSE_WIDTHS    = [0.0, 0.25e-9, 0.5e-9, 1.0e-9, 1.5e-9]
PULSE_LEVELS    = [0.0, 0.3, 0.6, 0.9, 1.2, 1.5]    # the supply is the last level
PULSE_GAPS      = [REF_PERIOD, 1e-6]                 # running, and a first pulse after enable
PULSE_EDGE      = 50e-12
PULSE_FIRST     = 2e-9
PULSE_TRAIN     = 5           # running pulses of each width, the last one measured
PULSE_LEAD      = 1e-9        # window start before a pulse's rising edge
PULSE_HOLD_AT   = 20e-9       # the held output moves this long after a level's last pulse
PULSE_SLEW      = 10e-9
PULSE_QUIET     = 200e-9      # off current over this long before a level's last long-gap pulse
PULSE_STEP      = 20e-12
PULSE_OPTIONS   = "method=trap"

# Steps of up to 50 ns across the long gaps kept every charge within 1.1 fC of a run held to
# 0.2 ns steps (sink half, trim 4, tt) for a fourteenth of its CPU time. The trtol=1 of
# pfd_cp moved the charges further from that run, so the default is kept.
PULSE_TMAX      = 50e-9

# Running charge at the widths where the loop gain is read: overlaps over the box (0.28 to
# 0.52 ns) plus the lock offsets, in whole 25 ps steps so that the grid survives the file
DENSE_STEP_PS   = 25
DENSE_SPAN_PS   = (250, 650)
DENSE_LEVELS    = [0.6, 0.85, 1.1]
DENSE_TRIMS     = range(2, 7)  # the trim table's codes
DENSE_LEAD      = 3           # pulses at the first width before the stepped train
DENSE_REPEAT    = 2           # pulses a width, the last one measured
DENSE_QUIET     = 300e-9      # held level before the train, its off current taken over the end

# At the default reltol the charge of 25 ps width steps scattered by up to 12 fC (sink, trim 4,
# tt), slopes of 0.13 to 1.22 mA where a run held to 5 ps steps gave 0.72 to 0.79 mA; reltol 1e-4
# keeps each slope within 0.05 mA of that run for twice the CPU time of the train alone
DENSE_OPTIONS   = "method=trap reltol=1e-4"

BIAS_SLOW_RUN   = 40e-6       # vmid charges C1 through the bypassed-off filter, tau about 21 us at ss
BIAS_POINTS     = 500
BIAS_FAST_RUN   = 0.5e-6

HALVES      = ("sink", "source")
TRIMS       = range(8)
GRID        = (len(PULSE_WIDTHS), len(PULSE_LEVELS) + 1, len(PULSE_GAPS))
CHARGE_NAME = re.compile(r"pump_charge_(sink|source)_(\d)_(\d+)_(\d+)_(\d+)")
DENSE_NAME  = re.compile(r"pump_dense_charge_(sink|source)_(\d)_(\d+)_(\d+)")
TABLE_NAME  = re.compile(r"vco_(vctrl|freq_\d)_\d+|pump_(width|level|gap)_\d+|pump_charge_(sink|source)_\d_\d+_\d+_\d+"
                         r"|pump_dense_(width|level)_\d+|pump_dense_charge_(sink|source)_\d_\d+_\d+")


def dense_widths(low_s, high_s, step_ps=DENSE_STEP_PS):
    """Widths (s) on whole multiples of step_ps from the last at or under low_s to the first at or
    over high_s. Each is the double nearest its decimal value, so it reads back unchanged."""
    if not (np.isfinite(low_s) and np.isfinite(high_s) and 0 <= low_s < high_s):
        raise ValueError(f"a dense span of {low_s!r} to {high_s!r} s")
    first = int(np.floor(round(low_s * 1e12 / step_ps, 6)))
    last = int(np.ceil(round(high_s * 1e12 / step_ps, 6)))
    return [float(f"{index * step_ps}e-12") for index in range(first, last + 1)]


DENSE_WIDTHS = dense_widths(DENSE_SPAN_PS[0] * 1e-12, DENSE_SPAN_PS[1] * 1e-12)
DENSE_GRID   = (len(DENSE_WIDTHS), len(DENSE_LEVELS))


def charge_names(grid=GRID):
    """Names of the pump's charge table on a grid of (widths, levels, gaps) points: the grid,
    then pump_charge_HALF_T_G_L_W, the charge (C) of one pulse of width W of that half at trim
    T, gap G and held output level L."""
    widths, levels, gaps = grid
    return (["pump_width_points"] + [f"pump_width_{index}" for index in range(widths)]
            + ["pump_level_points"] + [f"pump_level_{index}" for index in range(levels)]
            + ["pump_gap_points"] + [f"pump_gap_{index}" for index in range(gaps)]
            + [f"pump_charge_{half}_{trim}_{gap}_{level}_{width}" for half in HALVES for trim in TRIMS
               for gap in range(gaps) for level in range(levels) for width in range(widths)])


def dense_names(grid=DENSE_GRID):
    """Names of the running charge table on (widths, levels) points: the grid, then
    pump_dense_charge_HALF_T_L_W at each trim of DENSE_TRIMS."""
    widths, levels = grid
    return (["pump_dense_width_points"] + [f"pump_dense_width_{index}" for index in range(widths)]
            + ["pump_dense_level_points"] + [f"pump_dense_level_{index}" for index in range(levels)]
            + [f"pump_dense_charge_{half}_{trim}_{level}_{width}" for half in HALVES for trim in DENSE_TRIMS
               for level in range(levels) for width in range(widths)])


def parameter_names(bands=BANDS, points=len(VCTRL), grid=GRID, dense=DENSE_GRID):
    """Every name of a parameter file whose tuning table holds the given bands on points vctrl
    points, with a charge table on grid and a running charge table on dense."""
    return (["corner", "vdd", "temp_c", "vco_points"] + [f"vco_vctrl_{index}" for index in range(points)]
            + [f"vco_freq_{band}_{index}" for band in bands for index in range(points)]
            + ["vco_start_s", "divider_delay_s", "ref_delay_s", "pfd_reset_s"]
            + [f"pump_icp_{trim}" for trim in TRIMS] + charge_names(grid) + dense_names(dense)
            + ["pump_mismatch", "filter_r1_ohm", "filter_c1_f"] + C2_NAMES
            + ["vmid_v", "bias_tau_fast_s", "bias_tau_slow_s", "window_s"])


PARAMETER_NAMES = parameter_names()
COUNTS = ("vco_points", "pump_width_points", "pump_level_points", "pump_gap_points", "pump_dense_width_points",
          "pump_dense_level_points")


# ==============================================================================
# Parameter file
# ==============================================================================

class ParameterError(Exception):
    pass


def grid_of(params):
    """(widths, levels, gaps) point counts of the charge table."""
    return tuple(int(params[f"pump_{axis}_points"]) for axis in ("width", "level", "gap"))


def dense_grid_of(params):
    """(widths, levels) point counts of the running charge table."""
    return tuple(int(params[f"pump_dense_{axis}_points"]) for axis in ("width", "level"))


def write_params(path, params, generator, bands=BANDS):
    """Write the parameter file, one name and value a line, with its provenance first. A file
    for the loop bench's step response holds the tuning curve of its own band alone."""
    try:
        names = parameter_names(bands, params["vco_points"], grid_of(params), dense_grid_of(params))
    except KeyError as error:
        raise ParameterError(f"parameters missing: {error.args[0]}") from None
    missing = [name for name in names if name not in params]
    if missing:
        raise ParameterError(f"parameters missing: {', '.join(missing)}")
    lines = [f"# Generated by {generator}; do not edit.",
             f"# Limtank model parameters at corner {params['corner']}, measured on the extracted oscillator core and the other blocks' schematics.",
             "# One name and value a line, SI units.",
             "# pump_charge_HALF_T_G_L_W is the charge of one pulse of that half at trim T, gap pump_gap_G,",
             "# held output pump_level_L and width pump_width_W, positive in the half's own direction.",
             "# pump_dense_charge_HALF_T_L_W is the same at the running gap, pump_dense_level_L and pump_dense_width_W."]
    if list(bands) != list(BANDS):
        lines.append(f"# Tuning table of band{'s' if len(bands) > 1 else ''} {', '.join(str(band) for band in bands)} alone.")
    width = max(len(name) for name in names)
    for name in names:
        value = params[name]
        text = value if isinstance(value, str) else (str(value) if isinstance(value, int) else f"{value:.9g}")
        lines.append(f"{name:<{width}}  {text}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path, bands=BANDS):
    """The parameters of a file, every name present once with a finite value, else ParameterError.
    bands: the bands whose tuning curves the file must hold, and no others."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParameterError(f"{path}: can't be read ({error})") from None
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 2:
            raise ParameterError(f"{path}:{number}: expected a name and a value, found {line!r}")
        name, value = fields
        if name not in PARAMETER_NAMES and not TABLE_NAME.fullmatch(name):
            raise ParameterError(f"{path}:{number}: unknown parameter {name}")
        if name in found:
            raise ParameterError(f"{path}:{number}: {name} given twice")
        if name == "corner":
            found[name] = value
            continue
        try:
            number_value = float(value)
        except ValueError:
            raise ParameterError(f"{path}:{number}: {name} is not a number ({value!r})") from None
        if not np.isfinite(number_value):
            raise ParameterError(f"{path}:{number}: {name} is not finite")
        found[name] = number_value

    # Counts first, since they set the names of the tables
    for name in COUNTS:
        if name not in found:
            raise ParameterError(f"{path}: parameters missing: {name}")
        if found[name] != int(found[name]) or found[name] < 2:
            raise ParameterError(f"{path}: {name} must be a whole number of 2 or more")
        found[name] = int(found[name])
    expected = parameter_names(bands, found["vco_points"], grid_of(found), dense_grid_of(found))
    missing = [name for name in expected if name not in found]
    if missing:
        raise ParameterError(f"{path}: parameters missing: {', '.join(missing[:8])}"
                             + (f" and {len(missing) - 8} more" if len(missing) > 8 else ""))
    extra = [name for name in found if name not in expected]
    if extra:
        raise ParameterError(f"{path}: parameters beyond the table: {', '.join(extra)}")

    # Grids
    grids = {"vco_vctrl": found["vco_points"], "pump_width": found["pump_width_points"],
             "pump_level": found["pump_level_points"], "pump_gap": found["pump_gap_points"],
             "pump_dense_width": found["pump_dense_width_points"], "pump_dense_level": found["pump_dense_level_points"]}
    for stem, count in grids.items():
        grid = [found[f"{stem}_{index}"] for index in range(count)]
        if np.any(np.diff(grid) <= 0):
            raise ParameterError(f"{path}: {stem}_J must ascend")
    if found["pump_width_0"] < 0 or found["pump_level_0"] < 0 or found["pump_gap_0"] <= 0 \
            or found["pump_dense_width_0"] < 0 or found["pump_dense_level_0"] < 0:
        raise ParameterError(f"{path}: the pump's widths and levels start at 0 or above and its gaps above 0")

    # Charges may be zero or negative, the pump's widths and levels start at 0, and the
    # temperature may lie under 0 C
    free = ("corner", "pump_mismatch", "temp_c") + COUNTS
    positive = [name for name, value in found.items() if name not in free and not name.startswith("vco_vctrl")
                and not re.match(r"pump_(dense_)?(charge|width|level)_", name) and value <= 0]
    if positive:
        raise ParameterError(f"{path}: must be positive: {', '.join(positive)}")
    return found


# ==============================================================================
# Committed parameter sets
# ==============================================================================

def compared_names(params):
    """The names that a fit and a committed set must agree on: the tuning table, the pump's
    currents and charge table, and the loop filter."""
    table = [f"vco_freq_{band}_{index}" for band in BANDS for index in range(params["vco_points"])]
    charges = [name for name in charge_names(grid_of(params)) if name.startswith("pump_charge_")]
    charges += [name for name in dense_names(dense_grid_of(params)) if name.startswith("pump_dense_charge_")]
    return (table + [f"pump_icp_{trim}" for trim in TRIMS] + charges
            + ["filter_r1_ohm", "filter_c1_f"] + C2_NAMES)


def set_difference(fitted, committed):
    """Largest relative difference (%) of the compared names between two parameter sets, the
    committed value taken as the reference. A charge is taken against the largest charge of the
    committed table at its half and trim, since the table holds zeros at width 0 and at the rails.
    Sets on different vctrl or charge grids can't be compared."""
    grids = [[params[f"vco_vctrl_{index}"] for index in range(params["vco_points"])] for params in (fitted, committed)]
    if grids[0] != grids[1]:
        raise ParameterError(f"the tuning grids differ ({grids[0]} against {grids[1]})")
    try:
        pulse_grids = [grid_of(params) for params in (fitted, committed)]
        if pulse_grids[0] != pulse_grids[1]:
            raise ParameterError(f"the charge grids differ ({pulse_grids[0]} against {pulse_grids[1]} points)")
        for name in charge_names(pulse_grids[0]):
            if re.fullmatch(r"pump_(width|level|gap)_\d+", name) and fitted[name] != committed[name]:
                raise ParameterError(f"the charge grids differ at {name}")
        dense_grids = [dense_grid_of(params) for params in (fitted, committed)]
        if dense_grids[0] != dense_grids[1]:
            raise ParameterError(f"the running charge grids differ ({dense_grids[0]} against {dense_grids[1]} points)")
        for name in dense_names(dense_grids[0]):
            if re.fullmatch(r"pump_dense_(width|level)_\d+", name) and fitted[name] != committed[name]:
                raise ParameterError(f"the running charge grids differ at {name}")
    except KeyError as error:
        raise ParameterError(f"parameters missing from a compared set: {error.args[0]}") from None
    names = compared_names(committed)
    missing = [name for name in names if name not in fitted or name not in committed]
    if missing:
        raise ParameterError(f"parameters missing from a compared set: {', '.join(missing[:8])}")
    scales = {}
    for half in HALVES:
        for trim in TRIMS:
            for stem in (f"pump_charge_{half}_{trim}_", f"pump_dense_charge_{half}_{trim}_"):
                found = [abs(committed[name]) for name in names if name.startswith(stem)]
                if not found:
                    continue
                scales[stem] = max(found)
                if not scales[stem] > 0:
                    raise ParameterError(f"the committed charge table {stem}* holds no charge")
    differences = []
    for name in names:
        charge, dense = CHARGE_NAME.fullmatch(name), DENSE_NAME.fullmatch(name)
        if charge:
            scale = scales[f"pump_charge_{charge[1]}_{charge[2]}_"]
        elif dense:
            scale = scales[f"pump_dense_charge_{dense[1]}_{dense[2]}_"]
        else:
            scale = abs(committed[name])
        differences.append(100 * abs(fitted[name] - committed[name]) / scale)
    return max(differences)


def comparable(fitted, committed):
    """None where a committed set was measured at the fit's supply and temperature, else the
    reason why the two can't be compared."""
    try:
        points = [(float(params["vdd"]), float(params["temp_c"])) for params in (fitted, committed)]
    except KeyError as error:
        raise ParameterError(f"a compared set gives no {error.args[0]}") from None
    if points[0] != points[1]:
        return (f"the committed set is at {points[1][0]:g} V and {points[1][1]:g} C, "
                f"the fit at {points[0][0]:g} V and {points[0][1]:g} C")
    return None


def tuning_table(params):
    """{band: (vctrl grid, frequencies)} as arrays, for every band that the parameters hold."""
    grid = np.array([params[f"vco_vctrl_{index}"] for index in range(params["vco_points"])])
    return {band: (grid, np.array([params[f"vco_freq_{band}_{index}"] for index in range(params["vco_points"])]))
            for band in BANDS if f"vco_freq_{band}_0" in params}


# ==============================================================================
# Oscillator runs
# ==============================================================================

def pump_attached(vdd):
    """The pump's output on vctrl, switched off, and the top level's wire load on vctrl."""
    wire = re.search(r"(?im)^cw_vctrl\s+vctrl\s+vss\s+(\S+)\s*$", (ROOT / "spice" / "limtank.spice").read_text())
    if not wire:
        raise BenchError("spice/limtank.spice holds no cw_vctrl wire load")
    return f"""
* Pump attached to vctrl and switched off, trims at the nominal code
vcp_up    cp_up    0  0
vcp_up_b  cp_up_b  0  {vdd}
vcp_dn    cp_dn    0  0
vcp_dn_b  cp_dn_b  0  {vdd}
vcp_en    cp_en    0  0
vcp_t0    cp_t0    0  {vdd * (TRIM_NOMINAL & 1)}
vcp_t1    cp_t1    0  {vdd * ((TRIM_NOMINAL >> 1) & 1)}
vcp_t2    cp_t2    0  {vdd * ((TRIM_NOMINAL >> 2) & 1)}
xcp       cp_up cp_up_b cp_dn cp_dn_b cp_en cp_t0 cp_t1 cp_t2 nbias vctrl vdd 0  charge_pump
cw_vctrl  vctrl    0  {wire[1]}
"""


def control(lines):
    head = [".control", "set num_threads=1", "set wr_singlescale=false", "set wr_vecnames=false"]
    return "\n".join(head + lines + [".endc", ".end"]) + "\n"


def oscillator_deck(corner, vctrl, bands, nodes):
    """Oscillator runs at one vctrl with the pump attached, the charge step first where C2 is taken there."""
    lines = []
    if vctrl in C2_VCTRL:
        lines += vco.point_lines(C2_BAND, vctrl, True, vco.AFTER[1], f"charge_{vctrl:.2f}.txt",
                                 ["v(vctrl)", "v(outp)", "v(outn)"], corner.vdd)
    for band in bands:
        lines += vco.point_lines(band, vctrl, False, TUNE_WINDOW[1], f"tune_{band}_{vctrl:.4f}.txt",
                                 ["v(outp)", "v(outn)"], corner.vdd)
    return vco.netlist(corner) + pump_attached(corner.vdd) + nodeset_lines(VCO_PRESET | nodes) + control(lines)


def oscillator_frequency(time, outp, outn, window):
    """Mean frequency over the window from TUNE_EDGES or more rising zero crossings of outp - outn."""
    vco_measure.check_running(time, outp, outn, *window)
    inside = vco_measure.window(time, *window)
    edges = waveform.crossings(time[inside], outp[inside] - outn[inside], 0.0, "rise")
    if edges.size < TUNE_EDGES:
        raise MeasureError(f"{edges.size} rising zero crossings in the window, {TUNE_EDGES} or more are needed")
    return waveform.frequency(edges)


DIVIDER_NODES = ["outp", "outn", "div2_p", "div2_n", "div4_p", "div4_n", "div4", "div8", "div16", "fb"]


def start_deck(corner, band, vctrl):
    """The oscillator bench's circuit, tail on from the operating point, seeded by a small kick."""
    vdd = corner.vdd
    # The kick seeds the symmetric core at about the tank's thermal noise level,
    # so that the growth time is not set by the kick itself
    lines = [f"alter vband{bit} dc = {vdd * ((band >> bit) & 1)}" for bit in range(3)]
    lines += [f"alter vset dc = {vctrl}",
              f"alter @ikick[pulse] = [ 0 {KICK_AMPS} {KICK_AT:.4g} 20p 20p 100p 1 ]",
              f"tran {START_STEP} {START_RUN} 0 {START_STEP}",
              "wrdata start.txt v(outp) v(outn) v(xdiv.div2_p) v(xdiv.div2_n) v(xdiv.div4_p) v(xdiv.div4_n) "
              "v(xdiv.div4) v(xdiv.div8) v(xdiv.div16) v(fb)"]
    return vco.netlist(corner) + nodeset_lines(VCO_PRESET) + control(lines)


def tail_deck(corner):
    """The oscillator level with its bias settled and vco_en stepped, for the tail's turn-on."""
    vdd = corner.vdd
    return f"""* Limtank oscillator tail turn-on
{corner.includes("vco.spice")}
vdd      vdd      0  {vdd}
vvco     vdd_vco  0  {vdd}
ven      l_en     0  pwl(0 0 {START_AT:.4g} 0 {START_AT + 100e-12:.4g} {vdd})
ren      l_en     vco_en  50
vfast    fast     0  0
vband    band     0  0
vset     vctrl    0  {C2_VCTRL[1]}
xcgm     vdd nbias pbias vdd 0  bias_cgm
xvco     outp outn vctrl band band band vdd vco_en fast nbias vmid vdd_vco 0  vco
cw_vmid  vmid     0  20f
.options method=trap
""" + control([f"tran {TAIL_RUN / BIAS_POINTS:.4g} {TAIL_RUN:.4g} 0 {TAIL_RUN / BIAS_POINTS:.4g}",
                "wrdata tail.txt i(vvco)"])


def tail_time(table, enabled):
    """Time from vco_en until the core's supply current covers START_SHARE of its step."""
    current = -table["supply"]
    before = current[table["time"] < enabled].mean()
    final = current[table["time"] >= 0.9 * table["time"][-1]].mean()
    if final - before < 1e-3:
        raise MeasureError(f"the oscillator's current rose by {(final - before) * 1e3:.2f} mA after vco_en")
    level = before + START_SHARE * (final - before)
    edges = waveform.crossings(table["time"], current, level, "rise")
    if edges.size == 0:
        raise MeasureError("the oscillator's current never reached its final value")
    return float(edges[0] - enabled)


def start_time(time, outp, outn, enabled):
    """Time from vco_en until the differential swing first reaches START_SHARE of its settled value."""
    differential = np.abs(outp - outn)
    span = 0.5e-9
    settled = differential[time >= time[-1] - 4 * span].max()
    if settled < 0.1:
        raise MeasureError(f"the oscillator swings {settled:.3f} V at the end of the start run, so it did not start")
    starts = np.searchsorted(time, time - span)
    peaks = np.array([differential[first:last + 1].max() for first, last in zip(starts, range(time.size))])
    reached = np.nonzero((peaks >= START_SHARE * settled) & (time > enabled))[0]
    if reached.size == 0:
        raise MeasureError("the oscillator never reached its settled swing")
    return float(time[reached[0]] - enabled)


def stage_delay(inputs, outputs):
    """Median delay from each output edge back to the latest input edge before it.

    Every stage must be faster than half its input period, because an edge of either
    polarity is taken as the one that triggered the output.
    """
    inputs = np.sort(inputs)
    delays = []
    for edge in outputs:
        place = np.searchsorted(inputs, edge) - 1
        if place >= 0:
            delays.append(edge - inputs[place])
    if not delays:
        raise MeasureError("a divider stage has no input edge before its output edges")
    return float(np.median(delays))


def divider_delay(table, vdd, after):
    """Tank zero crossing to fb rising edge, summed stage by stage through the divider."""
    time = table["time"]
    keep = time >= after

    def both(value, level):
        return np.concatenate([waveform.crossings(time[keep], value[keep], level, edge) for edge in ("rise", "fall")])

    fb = waveform.crossings(time[keep], table["fb"][keep], vdd / 2, "rise")
    if fb.size < 1:
        raise MeasureError("no fb rising edge after the oscillator started")
    chain = [both(table["outp"] - table["outn"], 0.0), both(table["div2_p"] - table["div2_n"], 0.0),
             both(table["div4_p"] - table["div4_n"], 0.0), both(table["div4"], vdd / 2),
             both(table["div8"], vdd / 2), both(table["div16"], vdd / 2)]
    total = 0.0
    outputs = fb
    for inputs in reversed(chain):
        total += stage_delay(inputs, outputs)
        place = np.searchsorted(np.sort(inputs), outputs) - 1
        outputs = np.sort(inputs)[place[place >= 0]]
    return total


# ==============================================================================
# Operating point presets
# ==============================================================================

PUMP_NODE = re.compile(r"^\s*(xcp\.[\w.]+)\s*=\s*(\S+)\s*$")

VCO_PRESET = vco.PRESET


def pump_bias_deck(corner, levels):
    """The attached pump alone, its operating point written to pump_bias_J.txt with vctrl held at level J."""
    lines = ["set numdgt=10"]
    for index, level in enumerate(levels):
        lines += [f"alter vlevel dc = {level}", "op", f"print all > pump_bias_{index}.txt", "destroy all"]
    return f"""* Limtank pump operating points
{corner.includes()}
vdd      vdd      0  {corner.vdd}
xcgm     vdd nbias pbias vdd 0  bias_cgm
vlevel   vctrl    0  {levels[0]}
""" + pump_attached(corner.vdd) + control(lines)


def pump_nodes(text):
    """The pump's node voltages from one operating point as ngspice prints it."""
    nodes = {}
    for line in text.splitlines():
        found = PUMP_NODE.match(line)
        if not found:
            continue
        try:
            value = float(found[2])
        except ValueError:
            raise MeasureError(f"pump node {found[1]} reads {found[2]!r}") from None
        if not np.isfinite(value):
            raise MeasureError(f"pump node {found[1]} is not finite")
        nodes[found[1]] = value
    missing = {"xcp.vbn", "xcp.vbp", "xcp.replica"} - set(nodes)
    if missing:
        raise MeasureError(f"the pump's operating point lacks {', '.join(sorted(missing))}")
    return nodes


def pump_presets(folder, count):
    """The pump's node voltages at each level of pump_bias_deck, every level with the same nodes."""
    found = []
    for index in range(count):
        path = Path(folder) / f"pump_bias_{index}.txt"
        try:
            found.append(pump_nodes(path.read_text()))
        except OSError as error:
            raise MeasureError(f"{path}: can't be read ({error})") from None
    if any(set(nodes) != set(found[0]) for nodes in found):
        raise MeasureError("the pump's operating points differ in their nodes")
    return found


def nodeset_lines(nodes):
    # Newton can't find the attached pump's operating point from scratch, and the gmin stepping
    # that ngspice falls back on costs about as much as a tuning run. Every pump node is preset
    # to the pump's own solution at the same vctrl, from which Newton converges at once.
    return vco.preset_lines(nodes)


# ==============================================================================
# Small blocks
# ==============================================================================

def clocks_deck(corner, nodes):
    """Reference path and PFD at zero phase error, the PFD loaded by the pump, its nodes preset at MISMATCH_AT."""
    vdd = corner.vdd
    width = REF_PERIOD / 2 - EDGE
    return f"""* Limtank reference path and PFD
{corner.includes()}
vdd      vdd      0  {vdd}
vpump    vdd_pump 0  {vdd}
xcgm     vdd nbias pbias vdd 0  bias_cgm

* Reference and a twin fb path, built and loaded alike, so the PFD sees zero phase error
vref_src ref_src  0  pulse(0 {vdd} {CLOCK_START} {EDGE} {EDGE} {width} {REF_PERIOD})
vfb_src  fb_src   0  pulse(0 {vdd} {CLOCK_START} {EDGE} {EDGE} {width} {REF_PERIOD})
rref     ref_src  ref_in  50
rfb      fb_src   fb_in   50
xrefb    ref_in   ref  vdd 0  ref_buffer
xfbb     fb_in    fb   vdd 0  ref_buffer
xclk     ref      clk_ctrl clk_ctrl_b vdd 0  tspc_div2
xcount   fb       fb_count fb_count_b vdd 0  tspc_div2
xwin     ref fb   outside vdd 0  lock_window
cw_ref   ref      0  15f
cw_fb    fb       0  15f

* PFD into the pump, enable through 1 kohm as from the logic
vpfd_en  l_en     0  pwl(0 0 {PFD_EN_AT} 0 {PFD_EN_AT + 100e-12} {vdd})
rpfd_en  l_en     pfd_en  1k
vtrim0   trim0    0  {vdd * (TRIM_NOMINAL & 1)}
vtrim1   trim1    0  {vdd * ((TRIM_NOMINAL >> 1) & 1)}
vtrim2   trim2    0  {vdd * ((TRIM_NOMINAL >> 2) & 1)}
xpfd     ref fb pfd_en up up_b dn dn_b vdd 0  pfd
xcp      up up_b dn dn_b pfd_en trim0 trim1 trim2 nbias cp_out vdd_pump 0  charge_pump
cw_up    up       0  5f
cw_dn    dn       0  5f
vcp_out  cp_out   0  {MISMATCH_AT}
{nodeset_lines(nodes)}
.options method=trap
""" + control([f"tran {CLOCKS_STEP} {CLOCKS_RUN} 0 {CLOCKS_STEP}", "wrdata clocks.txt v(ref_in) v(ref) v(up) v(dn)"])


def pump_deck(corner):
    """Pump currents at each trim and the loop filter's admittance."""
    vdd = corner.vdd
    return f"""* Limtank pump currents and loop filter
{corner.includes()}
vdd      vdd      0  {vdd}
xcgm     vdd nbias pbias vdd 0  bias_cgm

* Pump held on by levels, output held at {MISMATCH_AT} V
vh_up    h_up     0  {vdd}
vh_up_b  h_up_b   0  0
vh_dn    h_dn     0  0
vh_dn_b  h_dn_b   0  {vdd}
vh_en    h_en     0  {vdd}
vh_t0    h_t0     0  0
vh_t1    h_t1     0  0
vh_t2    h_t2     0  0
vhold    h_out    0  {MISMATCH_AT}
xhold    h_up h_up_b h_dn h_dn_b h_en h_t0 h_t1 h_t2 nbias h_out vdd 0  charge_pump

* Loop filter alone, preset off, driven at vctrl for its admittance
vlf      lf_vctrl 0  dc {MISMATCH_AT} ac 1
vlf_mid  lf_vmid  0  {MISMATCH_AT}
vlf_pre  lf_pre   0  0
xlf      lf_vctrl lf_vmid lf_pre vdd 0  loop_filter
""" + control(pump_lines(vdd) + [
        "ac dec 1 1e3 1e9",
        "let lf_re = -real(i(vlf))",
        "let lf_im = -imag(i(vlf))",
        "let low_re = lf_re[0]",
        "let low_im = lf_im[0]",
        "let high_re = lf_re[6]",
        "let high_im = lf_im[6]",
        "echo filter_low $&low_re $&low_im",
        "echo filter_high $&high_re $&high_im",
    ])


def pump_lines(vdd):
    lines = []
    for trim in range(8):
        lines += [f"alter vh_t{bit} dc = {vdd * ((trim >> bit) & 1)}" for bit in range(3)]
        lines += ["op", f"let sink_{trim} = -i(vhold)", f"echo pump_sink {trim} $&sink_{trim}"]
    return lines


def source_deck(corner):
    """Pump's source half held on at the nominal trim, output held at MISMATCH_AT.

    Taken in a deck of its own, because at ff, 27 C and 1.71 V the operating point reached from the
    sink's eight by alter lands on a state with no source current (-1.8 pA), while the same circuit
    solved afresh gives 1.0 mA.
    """
    vdd = corner.vdd
    trims = "\n".join(f"vs_t{bit}    s_t{bit}     0  {vdd * ((TRIM_NOMINAL >> bit) & 1)}" for bit in range(3))
    return f"""* Limtank pump source current
{corner.includes()}
vdd      vdd      0  {vdd}
xcgm     vdd nbias pbias vdd 0  bias_cgm

* Source half held on by levels, output held at {MISMATCH_AT} V
vs_up    s_up     0  0
vs_up_b  s_up_b   0  {vdd}
vs_dn    s_dn     0  {vdd}
vs_dn_b  s_dn_b   0  0
vs_en    s_en     0  {vdd}
{trims}
vhold    s_out    0  {MISMATCH_AT}
xhold    s_up s_up_b s_dn s_dn_b s_en s_t0 s_t1 s_t2 nbias s_out vdd 0  charge_pump
""" + control(["op", "let source = i(vhold)", "echo pump_source $&source"])


def echoed(log, tag, count):
    found = [line.split()[1:] for line in log.splitlines() if line.split()[:1] == [tag]]
    if len(found) != count:
        raise MeasureError(f"ngspice printed {len(found)} {tag} lines, {count} expected")
    try:
        return [[float(field) for field in fields] for fields in found]
    except ValueError:
        raise MeasureError(f"ngspice printed a {tag} line that is not numbers") from None


# ==============================================================================
# Pump charge table
# ==============================================================================

def pulse_levels(vdd):
    """Held output levels of the charge runs, the supply last."""
    if not vdd > PULSE_LEVELS[-1]:
        raise MeasureError(f"a supply of {vdd!r} V lies under the charge runs' levels")
    return PULSE_LEVELS + [vdd]


def pulse_plan(count_levels=GRID[1]):
    """Every input pulse of a charge run as (rising edge, width), every sample as {(gap, level,
    width): rising edge} by grid index, and the held output's moves as (time, level index).

    At each level every width first gets one pulse a long gap after the pulse before it. A
    running train follows, PULSE_TRAIN pulses of each width in turn a reference period apart,
    the last of each width measured. Edges are 50% points, so a pulse of width 0 is a triangle
    that just reaches half the supply.
    """
    running, long = PULSE_GAPS
    pulses = [(PULSE_FIRST, PULSE_WIDTHS[-1])]
    samples, moves = {}, []
    for level in range(count_levels):
        moves.append((pulses[-1][0] + PULSE_HOLD_AT, level))
        for width_index, width in enumerate(PULSE_WIDTHS):
            pulses.append((pulses[-1][0] + long, width))
            samples[(1, level, width_index)] = pulses[-1][0]
        for width_index, width in enumerate(PULSE_WIDTHS):
            for _ in range(PULSE_TRAIN):
                pulses.append((pulses[-1][0] + running, width))
            samples[(0, level, width_index)] = pulses[-1][0]
    return pulses, samples, moves


def pwl_text(points):
    pairs = [f"{time:.9g} {level:.6g}" for time, level in points]
    rows = [" ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
    return "pwl(\n+ " + "\n+ ".join(rows) + " )"


def pulse_pwl(pulses, vdd, inverted=False):
    """A pump input from a bench source, PULSE_EDGE ramps between 0 and vdd."""
    low, high = (vdd, 0.0) if inverted else (0.0, vdd)
    half = PULSE_EDGE / 2
    points = [(0.0, low)]
    for edge, width in pulses:
        if width >= PULSE_EDGE:
            points += [(edge - half, low), (edge + half, high), (edge + width - half, high), (edge + width + half, low)]
        else:
            peak = low + (high - low) * (0.5 + width / (2 * PULSE_EDGE))
            points += [(edge - half, low), (edge + width / 2, peak), (edge + width + half, low)]
    return pwl_text(points)


def dense_plan(after):
    """Every input pulse of the running train, its samples {(level, width): rising edge} by grid
    index, the held output's moves as (time, volts) and each level's quiet window for its off
    current.

    The train follows a pulse at `after`. At each level of DENSE_LEVELS the output moves and
    rests DENSE_QUIET, then DENSE_LEAD pulses at the first width and DENSE_REPEAT pulses of each
    width in ascending order follow a reference period apart, the last of each width measured.
    """
    running = PULSE_GAPS[0]
    edge = after + running
    pulses, samples, moves, quiet = [], {}, [], {}
    for level, volts in enumerate(DENSE_LEVELS):
        moves.append((edge, volts))
        first = edge + DENSE_QUIET
        quiet[level] = (edge + PULSE_SLEW + 5 * PULSE_LEAD, first - 2 * PULSE_LEAD)
        edge = first
        for _ in range(DENSE_LEAD):
            pulses.append((edge, DENSE_WIDTHS[0]))
            edge += running
        for width_index, width in enumerate(DENSE_WIDTHS):
            for _ in range(DENSE_REPEAT):
                pulses.append((edge, width))
                edge += running
            samples[(level, width_index)] = pulses[-1][0]
    return pulses, samples, moves, quiet


def hold_pwl(moves, start):
    """The held output, at start for the operating point and then at each (time, volts) in turn."""
    points = [(0.0, start)]
    for time, volts in moves:
        points += [(time, points[-1][1]), (time + PULSE_SLEW, volts)]
    return pwl_text(points)


def pulse_deck(corner, half, trim):
    """One half of the pump pulsed over the widths and gaps of the table at every held level.

    The other half's inputs are held off and en is high. The output is held by a bench source, so
    the current through it is the pump's. The operating point is taken at MISMATCH_AT, where the
    pump's DC benches find it, and the output moves to the first level after the first pulse.
    """
    levels = pulse_levels(corner.vdd)
    pulses, _, moves = pulse_plan(len(levels))
    moves = [(time, levels[level]) for time, level in moves]
    return half_deck(corner, half, trim, pulses, moves, PULSE_OPTIONS, f"pulse_{half}_{trim}")


def train_deck(corner, half, trim):
    """One half of the pump in the running train of DENSE_WIDTHS at each of DENSE_LEVELS, after
    one wide pulse at PULSE_FIRST."""
    if trim not in DENSE_TRIMS:
        raise BenchError(f"the running train runs at trims {DENSE_TRIMS[0]} to {DENSE_TRIMS[-1]}, not {trim!r}")
    pulses, _, moves, _ = dense_plan(PULSE_FIRST)
    return half_deck(corner, half, trim, [(PULSE_FIRST, PULSE_WIDTHS[-1])] + pulses, moves, DENSE_OPTIONS,
                     f"train_{half}_{trim}")


def half_deck(corner, half, trim, pulses, moves, options, name):
    """Deck of one pump half pulsed at trim, the output held at MISMATCH_AT and then at each
    (time, volts) of moves, writing the held source's current to name.txt."""
    if half not in HALVES or trim not in TRIMS:
        raise BenchError(f"a charge run needs a half of {HALVES} and a trim from 0 to 7, not {half!r} and {trim!r}")
    vdd = corner.vdd
    stop = pulses[-1][0] + PULSE_GAPS[0]
    pulsed, held = ("up", "dn") if half == "sink" else ("dn", "up")
    trims = "\n".join(f"vtrim{bit}  trim{bit}    0  {vdd * ((trim >> bit) & 1)}" for bit in range(3))
    return f"""* Limtank pump {half} half, charge per pulse at trim {trim}
{corner.includes()}
vdd      vdd      0  {vdd}
xcgm     vdd nbias pbias vdd 0  bias_cgm

* {half.capitalize()} half pulsed, {held} held off
v{pulsed}      {pulsed}       0  {pulse_pwl(pulses, vdd)}
v{pulsed}_b    {pulsed}_b     0  {pulse_pwl(pulses, vdd, True)}
v{held}      {held}       0  0
v{held}_b    {held}_b     0  {vdd}
ven      en       0  {vdd}
{trims}
vhold    out      0  {hold_pwl(moves, MISMATCH_AT)}
xcp      up up_b dn dn_b en trim0 trim1 trim2 nbias out vdd 0  charge_pump
.options {options}
""" + control([f"tran {PULSE_STEP:.6g} {stop:.9g} 0 {PULSE_TMAX:.6g}", f"wrdata {name}.txt i(vhold)"])


def pulse_charges(table, half, levels):
    """Charge of every sample pulse of one charge run as an array [gap, level, width], positive
    in the half's own direction (the sink half draws charge out of the output).

    table holds time and current, the pump's output current (A, positive into the output);
    levels are the run's held levels. Each pulse's charge is taken over a reference period from
    PULSE_LEAD before its rising edge, less the off current at its level over that window. The
    off current is the mean over PULSE_QUIET before the level's last long-gap pulse.
    """
    if half not in HALVES:
        raise MeasureError(f"a pump half is sink or source, not {half!r}")
    pulses, samples, _ = pulse_plan(len(levels))
    time, current = table["time"], table["current"]
    if time[0] > PULSE_FIRST - PULSE_LEAD or time[-1] < pulses[-1][0] - PULSE_LEAD + PULSE_GAPS[0]:
        raise MeasureError(f"the charge run spans {time[0]:.4g} to {time[-1]:.4g} s, short of its pulses' windows")
    period = PULSE_GAPS[0]
    sign = -1.0 if half == "sink" else 1.0
    charges = np.zeros((len(PULSE_GAPS), len(levels), len(PULSE_WIDTHS)))
    for (gap, level, width), edge in samples.items():
        last = samples[(1, level, len(PULSE_WIDTHS) - 1)]
        off = waveform.interval_means(time, current, [last - PULSE_QUIET, last - 2 * PULSE_LEAD])[0]
        moved = waveform.interval_means(time, current, [edge - PULSE_LEAD, edge - PULSE_LEAD + period])[0]
        charges[gap, level, width] = sign * (moved - off) * period

    # Wiring and sign: inside the loop's window the widest pulse moves charge the half's own way
    for level, volts in enumerate(levels):
        if VCTRL[0] <= volts <= VCTRL[-1] and np.any(charges[:, level, -1] <= charges[:, level, 0]):
            raise MeasureError(f"the {half} half's widest pulse at {volts:.2f} V moves "
                               f"{charges[:, level, -1] * 1e15} fC, no more than its narrowest "
                               f"({charges[:, level, 0] * 1e15} fC)")
    return charges


def dense_charges(table, half, after):
    """Charge of every sample pulse of the running train as an array [level, width], positive in
    the half's own direction, each over a reference period from PULSE_LEAD before its rising edge
    less the off current of its level's quiet window. after is the pulse before the train."""
    if half not in HALVES:
        raise MeasureError(f"a pump half is sink or source, not {half!r}")
    pulses, samples, _, quiet = dense_plan(after)
    time, current = table["time"], table["current"]
    if time[-1] < pulses[-1][0] - PULSE_LEAD + PULSE_GAPS[0]:
        raise MeasureError(f"the charge run ends at {time[-1]:.4g} s, short of its running train")
    period = PULSE_GAPS[0]
    sign = -1.0 if half == "sink" else 1.0
    charges = np.zeros(DENSE_GRID[::-1])
    for (level, width), edge in samples.items():
        off = waveform.interval_means(time, current, list(quiet[level]))[0]
        moved = waveform.interval_means(time, current, [edge - PULSE_LEAD, edge - PULSE_LEAD + period])[0]
        charges[level, width] = sign * (moved - off) * period
    if np.any(charges[:, -1] <= charges[:, 0]):
        raise MeasureError(f"the {half} half's running train moves {charges[:, -1] * 1e15} fC at its widest "
                           f"pulse, no more than at its narrowest ({charges[:, 0] * 1e15} fC)")
    return charges


def dense_params(dense):
    """The running charge table's parameters from {(half, trim): charges [level, width]} of every
    half and each trim of DENSE_TRIMS."""
    if sorted(dense) != sorted((half, trim) for half in HALVES for trim in DENSE_TRIMS):
        raise MeasureError(f"running charge tables for {sorted(dense)}, one for each half and trim "
                           f"{DENSE_TRIMS[0]} to {DENSE_TRIMS[-1]} expected")
    params = {"pump_dense_width_points": len(DENSE_WIDTHS), "pump_dense_level_points": len(DENSE_LEVELS)}
    for axis, grid in (("width", DENSE_WIDTHS), ("level", DENSE_LEVELS)):
        params |= {f"pump_dense_{axis}_{index}": value for index, value in enumerate(grid)}
    for (half, trim), table in dense.items():
        if np.shape(table) != (len(DENSE_LEVELS), len(DENSE_WIDTHS)):
            raise MeasureError(f"the {half} half's running charge table at trim {trim} has the shape {np.shape(table)}")
        for (level, width), value in np.ndenumerate(table):
            params[f"pump_dense_charge_{half}_{trim}_{level}_{width}"] = float(value)
    return params


def charge_params(vdd, charges):
    """The charge table's parameters from {(half, trim): charges [gap, level, width]} of every half and trim."""
    levels = pulse_levels(vdd)
    if sorted(charges) != sorted((half, trim) for half in HALVES for trim in TRIMS):
        raise MeasureError(f"charge tables for {sorted(charges)}, one for each half and trim expected")
    params = {"pump_width_points": len(PULSE_WIDTHS), "pump_level_points": len(levels),
              "pump_gap_points": len(PULSE_GAPS)}
    for axis, grid in (("width", PULSE_WIDTHS), ("level", levels), ("gap", PULSE_GAPS)):
        params |= {f"pump_{axis}_{index}": value for index, value in enumerate(grid)}
    for (half, trim), table in charges.items():
        if np.shape(table) != (len(PULSE_GAPS), len(levels), len(PULSE_WIDTHS)):
            raise MeasureError(f"the {half} half's charge table at trim {trim} has the shape {np.shape(table)}")
        for (gap, level, width), value in np.ndenumerate(table):
            params[f"pump_charge_{half}_{trim}_{gap}_{level}_{width}"] = float(value)
    return params


# ==============================================================================
# Charge table look-up
# ==============================================================================

def charge_grids(params):
    """(widths, levels, gaps) of a parameter set's charge table."""
    try:
        grid = grid_of(params)
        axes = [np.array([params[f"pump_{axis}_{index}"] for index in range(count)], float)
                for axis, count in zip(("width", "level", "gap"), grid)]
    except KeyError as error:
        raise ParameterError(f"the charge table lacks {error.args[0]}") from None
    if min(grid) < 2 or any(np.any(np.diff(axis) <= 0) for axis in axes) or axes[2][0] <= 0:
        raise ParameterError("the charge table's grids must ascend over 2 or more points, its gaps above 0")
    return axes


def charge_table(params, half, trim):
    """Charges [gap, level, width] of one half and trim of a parameter set."""
    if half not in HALVES or trim not in TRIMS:
        raise ParameterError(f"the charge table holds no {half!r} half at trim {trim!r}")
    widths, levels, gaps = charge_grids(params)
    try:
        table = np.array([[[params[f"pump_charge_{half}_{trim}_{gap}_{level}_{width}"] for width in range(widths.size)]
                           for level in range(levels.size)] for gap in range(gaps.size)], float)
    except KeyError as error:
        raise ParameterError(f"the charge table lacks {error.args[0]}") from None
    if not np.all(np.isfinite(table)):
        raise ParameterError(f"the {half} half's charge table at trim {trim} holds a value that is not finite")
    return table


def _share(grid, value):
    """Segment of grid that holds value, end segments taking what lies beyond, and the share
    along it, unclamped."""
    index = int(np.clip(np.searchsorted(grid, value, side="right") - 1, 0, grid.size - 2))
    return index, (value - grid[index]) / (grid[index + 1] - grid[index])


def charge_curve(params, half, trim, volts, gap):
    """Widths and each one's charge at a level and gap: linear in level and in the logarithm of
    the gap, each held at the table's ends."""
    widths, levels, gaps = charge_grids(params)
    table = charge_table(params, half, trim)
    if not (np.isfinite(volts) and np.isfinite(gap) and gap > 0):
        raise ParameterError(f"a charge look-up needs a finite level and a positive gap, not {volts!r} and {gap!r}")
    level, a = _share(levels, volts)
    step, b = _share(np.log(gaps), np.log(gap))
    a, b = float(np.clip(a, 0, 1)), float(np.clip(b, 0, 1))
    near = (1 - a) * table[step, level] + a * table[step, level + 1]
    far = (1 - a) * table[step + 1, level] + a * table[step + 1, level + 1]
    return widths, (1 - b) * near + b * far


def pulse_charge(params, half, trim, width, volts, gap):
    """Charge (C) of one pulse, linear between widths and along the last segment beyond the widest."""
    widths, curve = charge_curve(params, half, trim, volts, gap)
    if not (np.isfinite(width) and width >= 0):
        raise ParameterError(f"a pulse width of {width!r}")
    index, share = _share(widths, width)
    return float(curve[index] + share * (curve[index + 1] - curve[index]))


def charge_slope(params, half, trim, width, volts, gap):
    """d charge / d width (A) of the segment that starts at or holds the width."""
    widths, curve = charge_curve(params, half, trim, volts, gap)
    if not (np.isfinite(width) and width >= 0):
        raise ParameterError(f"a pulse width of {width!r}")
    index, _ = _share(widths, width)
    return float((curve[index + 1] - curve[index]) / (widths[index + 1] - widths[index]))


def dense_table(params, half, trim):
    """Widths, levels and charges [level, width] of the running charge table of one half and
    trim, or None where the set holds no running table at that trim."""
    if half not in HALVES:
        raise ParameterError(f"the charge table holds no {half!r} half")
    if trim not in DENSE_TRIMS or "pump_dense_width_points" not in params:
        return None
    try:
        widths, levels = dense_grid_of(params)
        width_grid = np.array([params[f"pump_dense_width_{index}"] for index in range(widths)], float)
        level_grid = np.array([params[f"pump_dense_level_{index}"] for index in range(levels)], float)
        table = np.array([[params[f"pump_dense_charge_{half}_{trim}_{level}_{width}"] for width in range(widths)]
                          for level in range(levels)], float)
    except KeyError as error:
        raise ParameterError(f"the running charge table lacks {error.args[0]}") from None
    if min(widths, levels) < 2 or np.any(np.diff(width_grid) <= 0) or np.any(np.diff(level_grid) <= 0):
        raise ParameterError("the running charge table's grids must ascend over 2 or more points")
    if not np.all(np.isfinite(table)):
        raise ParameterError(f"the {half} half's running charge table at trim {trim} holds a value that is not finite")
    return width_grid, level_grid, table


def running_curve(params, half, trim, volts, gap, anchor):
    """Widths and each one's charge of a running pulse at a level, and whether the running table
    gave them. That table serves where it holds the trim and spans the anchor width, linear in
    level and held at its ends; elsewhere the charge table at the gap stands in, so one look-up
    never mixes the two."""
    found = dense_table(params, half, trim)
    if found is None or not found[0][0] <= anchor < found[0][-1]:
        return (*charge_curve(params, half, trim, volts, gap), False)
    widths, levels, table = found
    if not np.isfinite(volts):
        raise ParameterError(f"a charge look-up needs a finite level, not {volts!r}")
    level, share = _share(levels, volts)
    share = float(np.clip(share, 0, 1))
    return widths, (1 - share) * table[level] + share * table[level + 1], True


def curve_charge(widths, curve, width):
    """Charge at a width, linear between widths and along the end segments beyond them."""
    index, share = _share(widths, width)
    return float(curve[index] + share * (curve[index + 1] - curve[index]))


def curve_slope(widths, curve, width):
    """Forward d charge / d width (A) of the segment that starts at or holds the width."""
    index, _ = _share(widths, width)
    return float((curve[index + 1] - curve[index]) / (widths[index + 1] - widths[index]))


# ==============================================================================
# Filter, PFD and reference path
# ==============================================================================

def filter_elements(low, high):
    """R1, C1 and C2 of the filter from its admittance at a low and a high frequency."""
    (w_low, g_low, b_low), (w_high, g_high, b_high) = low, high
    if not (g_high > 0 and b_low > 0 and b_high > 0):
        raise MeasureError("the filter's admittance has no resistive or capacitive part where one is expected")
    total = b_low / w_low
    c1, c2, r1 = total, 0.0, 1.0 / g_high
    for _ in range(50):
        a = w_high * c1
        root = a ** 4 - 4 * g_high ** 2 * a ** 2
        if root < 0:
            raise MeasureError("the filter's admittance does not fit R1 in series with C1")
        r1 = (a ** 2 + np.sqrt(root)) / (2 * g_high * a ** 2)
        c2 = (b_high - a / (1 + (a * r1) ** 2)) / w_high
        c1 = (total - c2) * (1 + (w_low * r1 * c1) ** 2)
    if not (r1 > 0 and c1 > 0 and c2 > 0):
        raise MeasureError(f"filter fit gave R1 {r1:.3g}, C1 {c1:.3g}, C2 {c2:.3g}")
    return r1, c1, c2


def pfd_overlap(table, vdd):
    """Time both up and dn are high at zero phase error, median over the cycles after enable."""
    time = table["time"]
    rises = {name: waveform.crossings(time, table[name], vdd / 2, "rise") for name in ("up", "dn")}
    falls = {name: waveform.crossings(time, table[name], vdd / 2, "fall") for name in ("up", "dn")}
    widths = []
    for up_rise in rises["up"]:
        dn_rise = rises["dn"][np.abs(rises["dn"] - up_rise) < REF_PERIOD / 4]
        up_fall = falls["up"][(falls["up"] > up_rise) & (falls["up"] < up_rise + REF_PERIOD / 2)]
        if dn_rise.size != 1 or up_fall.size != 1:
            continue
        dn_fall = falls["dn"][(falls["dn"] > dn_rise[0]) & (falls["dn"] < dn_rise[0] + REF_PERIOD / 2)]
        if dn_fall.size != 1:
            continue
        widths.append(min(up_fall[0], dn_fall[0]) - max(up_rise, dn_rise[0]))
    if len(widths) < 2:
        raise MeasureError(f"{len(widths)} up and dn pulse pairs found at zero phase error, 2 or more are needed")
    return float(np.median(widths))


def ref_delay(table, vdd):
    edges_in = waveform.crossings(table["time"], table["ref_in"], vdd / 2, "rise")
    edges_out = waveform.crossings(table["time"], table["ref"], vdd / 2, "rise")
    delays = [out - edges_in[edges_in < out][-1] for out in edges_out if np.any(edges_in < out)]
    if len(delays) < 2:
        raise MeasureError("the reference buffer gave fewer than 2 edges")
    return float(np.median(delays))


# ==============================================================================
# Lock window threshold
# ==============================================================================

def window_deck(corner):
    """Lock window with a phase error that grows by WINDOW_STEP each cycle, fb lagging in one and leading in the other.

    The reference period is halved to shorten the run, since the flag depends only on the spacing of the edges.
    """
    vdd = corner.vdd
    width = WINDOW_PERIOD / 2 - EDGE
    lines = ["* Limtank lock window threshold", corner.includes(), f"vdd vdd 0 {vdd}"]
    for name, sign in (("lag", 1), ("lead", -1)):
        fb_start = CLOCK_START + sign * WINDOW_FIRST
        fb_period = WINDOW_PERIOD + sign * WINDOW_STEP
        lines += [f"vref_{name} ref_src_{name} 0 pulse({vdd} 0 {CLOCK_START} {EDGE} {EDGE} {width} {WINDOW_PERIOD})",
                  f"vfb_{name} fb_src_{name} 0 pulse({vdd} 0 {fb_start:.6g} {EDGE} {EDGE} {width} {fb_period:.6g})",
                  f"rref_{name} ref_src_{name} ref_in_{name} 50",
                  f"rfb_{name} fb_src_{name} fb_in_{name} 50",
                  f"xiref_{name} ref_in_{name} 0 0 vdd vdd ref_{name} sky130_fd_sc_hd__inv_2",
                  f"xifb_{name} fb_in_{name} 0 0 vdd vdd fb_{name} sky130_fd_sc_hd__inv_2",
                  f"xwin_{name} ref_{name} fb_{name} outside_{name} vdd 0 lock_window",
                  f"xsync_{name} 0 outside_{name} vdd 0 0 vdd vdd sync_{name} sky130_fd_sc_hd__dfrtp_1"]
    lines.append(".options method=trap")
    stop = CLOCK_START + (WINDOW_CYCLES + 0.5) * WINDOW_PERIOD
    return "\n".join(lines) + "\n" + control([f"tran {WINDOW_TIMESTEP} {stop:.6g} 0 {WINDOW_TIMESTEP}",
                                               "wrdata window.txt v(outside_lag) v(outside_lead)"])


def window_threshold(table, vdd):
    """Least phase error that reads outside, each side checked for a clean step from inside to outside."""
    errors = WINDOW_FIRST + WINDOW_STEP * np.arange(WINDOW_CYCLES)
    samples = CLOCK_START + (np.arange(WINDOW_CYCLES) + 0.5) * WINDOW_PERIOD
    least = []
    for name in ("lag", "lead"):
        flags = list(np.interp(samples, table["time"], table[f"outside_{name}"]) > vdd / 2)
        if not flags[-1]:
            raise MeasureError(f"the lock window never reads outside with fb {name}ging by up to {errors[-1] * 1e9:.2f} ns")
        first = flags.index(True)
        if first == 0:
            raise MeasureError(f"the lock window reads outside already with fb {name}ging by {errors[0] * 1e9:.2f} ns")
        if not all(flags[first:]):
            raise MeasureError(f"the lock window flag with fb {name}ging is not monotonic in the phase error")
        least.append(errors[first])
    return float(min(least))


# ==============================================================================
# Oscillator bias references
# ==============================================================================

def bias_deck(corner, fast, stop):
    """vco_bias in the oscillator level with the loop filter on vmid through preset, from bias_en."""
    vdd = corner.vdd
    fast_level = vdd if fast else 0
    return f"""* Limtank oscillator bias start
{corner.includes("vco.spice")}
vdd      vdd      0  {vdd}
ven      l_en     0  pwl(0 0 1n 0 1.1n {vdd})
ren      l_en     bias_en  50
vfast    l_fast   0  {fast_level}
rfast    l_fast   fast  50
vvco     vco_en   0  0
vpre     preset   0  {vdd}
vband    band     0  0
xcgm     bias_en nbias pbias vdd 0  bias_cgm
xvco     outp outn vctrl band band band bias_en vco_en fast nbias vmid vdd 0  vco
xlf      vctrl vmid preset vdd 0  loop_filter
cw_vctrl vctrl 0  20f
cw_vmid  vmid  0  20f

* Settled twin for the final level
vfast_s  fast_s   0  0
xcgm_s   vdd nbias_s pbias_s vdd 0  bias_cgm
xvco_s   outp_s outn_s vctrl_s band band band vdd vco_en fast_s nbias_s vmid_s vdd 0  vco
xlf_s    vctrl_s vmid_s preset vdd 0  loop_filter
.options method=trap
""" + control([f"tran {stop / BIAS_POINTS:.4g} {stop:.4g}", f"wrdata bias_{'fast' if fast else 'slow'}.txt v(vmid) v(vmid_s)"])


def bias_tau(table, start=1.05e-9):
    """Time from bias_en until vmid has covered 1 - 1/e of its way to the settled twin."""
    final = table["vmid_s"][-1]
    if final <= 0.1:
        raise MeasureError(f"the settled vmid is {final:.3f} V")
    level = final * (1 - np.exp(-1))
    edges = waveform.crossings(table["time"], table["vmid"], level, "rise")
    if edges.size == 0:
        raise MeasureError(f"vmid never reached {level:.3f} V in the run")
    return float(edges[0] - start), float(final)


# ==============================================================================
# Whole measurement
# ==============================================================================

def shared_points():
    """Tuning points that the charge-step runs give, since they run the same circuit before the step."""
    return [(C2_BAND, vctrl) for vctrl in VCTRL if vctrl in C2_VCTRL]


def measure(corner, bands=BANDS):
    """Every parameter of the model at the corner, with the tuning curves of bands, from the
    simulations in the corner's own folder."""
    folder = corner.folder
    levels = sorted(set(VCTRL) | set(C2_VCTRL) | {MISMATCH_AT})
    shared = shared_points()
    for index in range(len(levels)):
        (folder / f"pump_bias_{index}.txt").unlink(missing_ok=True)
    with ThreadPoolExecutor(WORKERS) as pool:
        bias = pool.submit(run, folder, "pump_bias", pump_bias_deck(corner, levels))
        futures = [pool.submit(run, folder, "start", start_deck(corner, C2_BAND, C2_VCTRL[1]))]
        bias.result()
        nodes = pump_presets(folder, len(levels))

        # Oscillator runs grouped by vctrl, each group with the pump's nodes at its level
        jobs = {}
        for level, preset in zip(levels, nodes):
            tuned = [band for band in bands if level in VCTRL and (band, level) not in shared]
            if tuned or level in C2_VCTRL:
                jobs[f"oscillator_{level:.4f}"] = oscillator_deck(corner, level, tuned, preset)
        jobs |= {
            "window": window_deck(corner),
            "clocks": clocks_deck(corner, nodes[levels.index(MISMATCH_AT)]),
            "bias_slow": bias_deck(corner, False, BIAS_SLOW_RUN),
            "bias_fast": bias_deck(corner, True, BIAS_FAST_RUN),
            "tail": tail_deck(corner),
            "pump": pump_deck(corner),
            "pump_source": source_deck(corner),
        }
        jobs |= {f"pulse_{half}_{trim}": pulse_deck(corner, half, trim) for half in HALVES for trim in TRIMS}
        jobs |= {f"train_{half}_{trim}": train_deck(corner, half, trim) for half in HALVES for trim in DENSE_TRIMS}
        futures += [pool.submit(run, folder, name, deck) for name, deck in jobs.items()]
        for future in futures:
            future.result()
    return evaluate(corner, bands)


def evaluate(corner, bands=BANDS):
    """The parameters from the files and logs of the runs in the corner's folder."""
    folder = corner.folder
    logs = {name: (folder / f"{name}.log").read_text() for name in ("pump", "pump_source")}
    params = {"corner": corner.name, "vdd": corner.vdd, "temp_c": corner.temperature(), "vco_points": len(VCTRL)}
    for index, vctrl in enumerate(VCTRL):
        params[f"vco_vctrl_{index}"] = vctrl

    # Tuning table
    shared = shared_points()
    for band in bands:
        for index, vctrl in enumerate(VCTRL):
            if (band, vctrl) in shared:
                table = waveform.read_wrdata(folder / f"charge_{vctrl:.2f}.txt", ["vctrl", "outp", "outn"])
            else:
                table = waveform.read_wrdata(folder / f"tune_{band}_{vctrl:.4f}.txt", ["outp", "outn"])
            try:
                hertz = oscillator_frequency(table["time"], table["outp"], table["outn"], TUNE_WINDOW)
            except MeasureError as error:
                raise MeasureError(f"band {band}, vctrl {vctrl} V: {error}") from None
            params[f"vco_freq_{band}_{index}"] = hertz

    # C2 with the pump attached, plus the filter's own part
    low, = echoed(logs["pump"], "filter_low", 1)
    high, = echoed(logs["pump"], "filter_high", 1)
    r1, c1, c2_filter = filter_elements((2 * np.pi * 1e3, *low), (2 * np.pi * 1e9, *high))
    for vctrl, name in zip(C2_VCTRL, C2_NAMES):
        table = waveform.read_wrdata(folder / f"charge_{vctrl:.2f}.txt", ["vctrl", "outp", "outn"])
        vco_measure.check_running(table["time"], table["outp"], table["outn"], *CHARGE_WINDOW)
        step = vco_measure.step_capacitance(table["time"], table["vctrl"], vco.CHARGE, vco.BEFORE, vco.AFTER)
        params[name] = step + c2_filter
    params["filter_r1_ohm"], params["filter_c1_f"] = r1, c1

    # Start and divider
    # Start is the tail's turn-on plus the swing's growth from noise level, taken apart
    # because the tail can take far longer than the growth at a slow corner
    table = waveform.read_wrdata(folder / "start.txt", DIVIDER_NODES)
    growth = start_time(table["time"], table["outp"], table["outn"], KICK_AT)
    params["divider_delay_s"] = divider_delay(table, corner.vdd, KICK_AT + growth + 2e-9)
    tail = waveform.read_wrdata(folder / "tail.txt", ["supply"])
    params["vco_start_s"] = tail_time(tail, START_AT + 50e-12) + growth

    # Reference path, PFD and pump
    table = waveform.read_wrdata(folder / "clocks.txt", ["ref_in", "ref", "up", "dn"])
    params["ref_delay_s"] = ref_delay(table, corner.vdd)
    params["pfd_reset_s"] = pfd_overlap(table, corner.vdd)
    sinks = echoed(logs["pump"], "pump_sink", 8)
    for trim, value in sinks:
        if int(trim) not in range(8) or not value > 0:
            raise MeasureError(f"pump trim {trim:g} sinks {value:.3g} A")
        params[f"pump_icp_{int(trim)}"] = value
    (source,), = echoed(logs["pump_source"], "pump_source", 1)
    if not source > 0:
        raise MeasureError(f"pump sources {source:.3g} A")
    params["pump_mismatch"] = (source - params[f"pump_icp_{TRIM_NOMINAL}"]) / params[f"pump_icp_{TRIM_NOMINAL}"]
    levels = pulse_levels(corner.vdd)
    charges, dense = {}, {}
    for half in HALVES:
        for trim in TRIMS:
            table = waveform.read_wrdata(folder / f"pulse_{half}_{trim}.txt", ["current"])
            try:
                charges[(half, trim)] = pulse_charges(table, half, levels)
                if trim in DENSE_TRIMS:
                    train = waveform.read_wrdata(folder / f"train_{half}_{trim}.txt", ["current"])
                    dense[(half, trim)] = dense_charges(train, half, PULSE_FIRST)
            except MeasureError as error:
                raise MeasureError(f"pump charge of the {half} half at trim {trim}: {error}") from None
    params |= charge_params(corner.vdd, charges) | dense_params(dense)

    # Bias references
    fast_table = waveform.read_wrdata(folder / "bias_fast.txt", ["vmid", "vmid_s"])
    slow_table = waveform.read_wrdata(folder / "bias_slow.txt", ["vmid", "vmid_s"])
    params["bias_tau_fast_s"], params["vmid_v"] = bias_tau(fast_table)
    params["bias_tau_slow_s"], _ = bias_tau(slow_table)

    # Lock window
    table = waveform.read_wrdata(folder / "window.txt", ["outside_lag", "outside_lead"])
    params["window_s"] = window_threshold(table, corner.vdd)
    return params
