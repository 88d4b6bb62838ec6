#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# vco_noise.py   Oscillator phase noise from the ISF and .noise
# ------------------------------------------------------------------------------

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import vco  # noqa: E402
import vco_measure  # noqa: E402
import waveform  # noqa: E402
from spicerun import BenchError, Corner, run  # noqa: E402
from waveform import MeasureError  # noqa: E402

CAVEAT       = "estimate from ISF and .noise; ngspice devices are silent in transient"

TARGET_HZ    = 4.0e9
SPAN         = (3.90e9, 4.10e9)
WINDOW       = (0.45, 1.25)
MIDDLE       = 0.85
OFFSET       = 1e6
OFFSETS      = np.logspace(4, 8, 17)
COIL_HALF    = 0.75e-9
BOLTZMANN    = 1.380649e-23

# Band map, a 1/f^2 model from two bands
MAP_POINTS   = [(0, 0.45), (0, 0.85), (0, 1.25), (7, 0.45), (7, 1.25)]
MAP_STOP     = 3.3e-9
MAP_WINDOW   = (1.3e-9, 3.3e-9)
MAP_MARGIN   = 20e6

# Base run of each band, ending with a tail current step for the pushing
BASE_STEP    = 5e-12
BASE_START   = 1.1e-9
BEFORE       = (1.2e-9, 2.9e-9)
PUSH_AT      = 2.9e-9
PUSH_AMPS    = 0.4e-3
AFTER        = (3.5e-9, 5.2e-9)

# Charge kicks, one transient in the lock band
ISF_STEP     = 1.25e-12
KICKS        = 20
SPACING      = 2
FIRST_KICK   = 2.4e-9
KICK_RISE    = 2e-12
KICK_CHARGE  = 20e-15
TAIL_CYCLES  = 4
DRIFT        = 3

BIAS_POINTS  = 6
HOLD_HENRY   = 10.0

TANK         = ["outp", "outn"]
HELD         = (["xvco.xcore.gate_p", "xvco.xcore.gate_n", "xvco.xcore.var_p", "xvco.xcore.var_n", "xvco.tail",
                 "xvco.xcore.bank0_mid_p", "xvco.xcore.bank0_mid_n"]
                + [f"xvco.xcore.bank{bit}_{side}" for bit in range(3) for side in "pn"])
TAIL_INDEX   = HELD.index("xvco.tail")

# Source groups, first match wins. Bench sources drive vctrl, so they stay out of the sum.
GROUPS = [
    ("pair",     r"xvco\.xcore\.(xm[12]|xrg[12])\b"),
    ("varactor", r"xvco\.xcore\.(xmv|xrv|xdw)|xvco\.xbias\.rv(?![a-z0-9])"),
    ("bank",     r"xvco\.xcore\.(xms|xrt|xrd|xrm)"),
    ("coil",     r"xvco\.xcoil\."),
    ("tail",     r"xvco\.xbias\.|xcgm\.|xvco\.xcore\.xct\b"),
    ("load",     r"xdiv\.|xbuf\."),
]
NAMES        = [name for name, _ in GROUPS]

# The kit's res_xhigh_po body is a behavioural resistor, which ngspice leaves silent in .noise. Its
# thermal noise is put back by a resistor of the body's value whose short-circuit current a CCCS
# drives across the body, and its contribution is filed under the instance's own path.
XHIGH        = "sky130_fd_pr__res_xhigh_po"
OSCILLATOR   = {"vco_core": "xvco.xcore", "vco_bias": "xvco.xbias"}
FM_GROUPS    = ("tail", "varactor")
PAIR_P_SIDE  = re.compile(r"xvco\.xcore\.(xm1|xrg1)\b")


# ==============================================================================
# Impulse sensitivity from charge kicks
# ==============================================================================

def isf_from_crossings(rise, fall, kicks, width, decays=np.arange(0.05, 0.96, 0.01)):
    """Kick phases (rad, from the rising crossing) and settled phase shifts (rad) of a kicked oscillation.

    Crossing times of the differential output are fitted as a slowly drifting grid plus, for each kick, a
    step that settles geometrically from one half cycle to the next. The start-up residue decays alike,
    and one decay ratio serves every kick, since it is the amplitude's own recovery. The drift is a cubic
    in time, because the gate and varactor bias networks still settle (tens of ns) while the kicks run.
    """
    rise, fall, kicks = (np.sort(np.asarray(array, float)) for array in (rise, fall, kicks))
    if rise.size < 4 or fall.size < 4 or kicks.size < 1:
        raise MeasureError(f"an ISF needs crossings and kicks, found {rise.size} rising, {fall.size} falling, "
                           f"{kicks.size} kicks")
    if not (np.all(np.isfinite(rise)) and np.all(np.isfinite(fall)) and np.all(np.isfinite(kicks))) or width <= 0:
        raise MeasureError("crossings, kicks and width must be finite, and the width positive")
    half = float(np.median(np.diff(rise))) / 2
    if kicks.size > 1 and np.min(np.diff(kicks)) < 3 * half:
        raise MeasureError("kicks closer than one and a half cycles can't be told apart")

    times = np.concatenate((rise, fall))
    falling = np.concatenate((np.zeros(rise.size), np.ones(fall.size)))
    order = np.argsort(times)
    times, falling = times[order], falling[order]
    guard = 0.02 * half
    clear = np.ones(times.size, bool)
    for kick in kicks:
        clear &= ~((times > kick - guard) & (times < kick + width + guard))
    times, falling = times[clear], falling[clear]
    index = np.rint((times - times[0]) / half)
    if np.any(np.diff(index) <= 0) or np.any(np.abs(times - times[0] - index * half) > 0.3 * half):
        raise MeasureError("the crossings do not follow a steady oscillation")

    before = np.searchsorted(times, kicks)
    if before[0] < 3 or np.any(before >= times.size - 2):
        raise MeasureError("every kick needs three crossings before it and two after it")
    first_after = index[before]

    best = None
    for decay in decays:
        scaled = index / index[-1]
        columns = [np.ones(times.size), index, falling, decay ** index] + [scaled ** power for power in range(2, DRIFT + 1)]
        for start in first_after:
            after = index >= start
            columns += [after.astype(float), -np.where(after, decay ** np.clip(index - start, 0, None), 0.0)]
        design = np.column_stack(columns)
        solution, _, rank, _ = np.linalg.lstsq(design, times, rcond=None)
        if rank < design.shape[1]:
            continue
        residual = float(np.sqrt(np.mean((design @ solution - times) ** 2)))
        if best is None or residual < best[0]:
            best = (residual, solution)
    if best is None:
        raise MeasureError("the kick responses could not be separated")
    residual, solution = best
    steps = solution[DRIFT + 3::2]
    shifts = -np.pi * steps / half

    last_rise = np.searchsorted(rise, kicks) - 1
    if np.any(last_rise < 0):
        raise MeasureError("a kick comes before the first rising crossing")
    phases = np.mod(2 * np.pi * (kicks + width / 2 - rise[last_rise]) / (2 * half), 2 * np.pi)
    return phases, shifts, residual


def gamma_at(phases, gamma, where):
    """Periodic linear interpolation of a sampled ISF."""
    phases, gamma = np.asarray(phases, float), np.asarray(gamma, float)
    if phases.size < 4 or phases.shape != gamma.shape or not np.all(np.isfinite(gamma)):
        raise MeasureError("the ISF needs four or more finite samples")
    order = np.argsort(phases)
    return np.interp(np.mod(where, 2 * np.pi), phases[order], gamma[order], period=2 * np.pi)


def tank_charge(hertz, amplitude, inductance=COIL_HALF):
    """q_max of one tank node: the node capacitance that resonates with its half coil, times the amplitude."""
    if hertz <= 0 or amplitude <= 0:
        raise MeasureError(f"frequency {hertz:.4g} Hz and amplitude {amplitude:.4g} V must be positive")
    return amplitude / ((2 * np.pi * hertz) ** 2 * inductance)


# ==============================================================================
# Combination
# ==============================================================================

def ssb_dbc(power, qmax, offset):
    """L(df) = 10 log10(P / (2 q_max^2 (2 pi df)^2)), P the ISF-weighted current density (A^2/Hz)."""
    power, offset = np.asarray(power, float), np.asarray(offset, float)
    if qmax <= 0 or np.any(offset <= 0) or np.any(power < 0) or not np.all(np.isfinite(power)):
        raise MeasureError("phase noise needs a positive q_max and offset and a finite, non-negative density")
    return 10 * np.log10(power / (2 * qmax ** 2 * (2 * np.pi * offset) ** 2) + 1e-300)


def fm_dbc(frequency_density, offset):
    """L(df) of a frequency deviation density S_f (Hz^2/Hz): S_f / (2 df^2)."""
    frequency_density, offset = np.asarray(frequency_density, float), np.asarray(offset, float)
    if np.any(offset <= 0) or np.any(frequency_density < 0) or not np.all(np.isfinite(frequency_density)):
        raise MeasureError("FM noise needs a positive offset and a finite, non-negative density")
    return 10 * np.log10(frequency_density / (2 * offset ** 2) + 1e-300)


def power_sum_dbc(levels):
    """Sum of levels in dBc/Hz."""
    levels = np.asarray(levels, float)
    return 10 * np.log10(np.sum(10 ** (levels / 10), axis=0))


def group_of(source):
    for name, pattern in GROUPS:
        if re.search(pattern, source):
            return name
    if re.search(r"xvco\.|xdiv\.|xbuf\.|xcgm\.", source):
        raise MeasureError(f"noise source {source} belongs to no group")
    return "bench"


def device_powers(vectors):
    """Per-source noise power (V^2/Hz) from the vectors of a .noise plot, each device split into its parts.

    A device's total is left out where its parts are listed, and the parts must add up to onoise_spectrum.
    """
    names = [name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"]
    if "onoise_spectrum" not in vectors or not names:
        raise MeasureError("the noise plot holds no per-source contributions")
    parts = {}
    for name in names:
        if any(other != name and other.startswith(name) and other[len(name)] in "._" for other in names):
            continue
        parts[name[len("onoise") + 1:]] = np.asarray(vectors[name], float) ** 2
    total = sum(parts.values())
    spectrum = np.asarray(vectors["onoise_spectrum"], float) ** 2
    if not np.allclose(total, spectrum, rtol=0.02, atol=1e-60):
        raise MeasureError("the per-source contributions do not add up to the output noise")
    return parts


def subcircuit_lines(netlist, cells):
    """{cell: [instance lines as word lists]} of the named subcircuits of a netlist file, each required."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise MeasureError(f"{netlist}: {error}") from None
    text = re.sub(r"\n\+", " ", text)
    found, cell = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            cell = words[1].lower()
            if cell in cells:
                found[cell] = []
        elif keyword == ".ends":
            cell = None
        elif cell in cells and keyword.startswith("x"):
            found[cell].append(words)
    missing = set(cells) - set(found)
    if missing:
        raise MeasureError(f"{netlist}: no subcircuit {', '.join(sorted(missing))}")
    return found


def xhigh_instances(netlist, placements):
    """(body path, W, L, copies) of every res_xhigh_po in the placed subcircuits of a netlist file.

    A layout's extraction names the kit's fixed-width wrappers (res_xhigh_po_0p35 and the like), whose
    body sits one level down, in x0, with the width in the model's name.
    """
    found = []
    for cell, lines in subcircuit_lines(netlist, placements).items():
        for words in lines:
            model = next((word.lower() for word in words if word.lower().startswith(XHIGH)), None)
            if model is None:
                continue
            wrapper = re.fullmatch(rf"{XHIGH}_(\d)p(\d+)", model)
            if model != XHIGH and not wrapper:
                raise MeasureError(f"{netlist}: unknown resistor model {model} of {words[0]} in {cell}")
            values = {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}
            try:
                width = float(f"{wrapper[1]}.{wrapper[2]}") if wrapper else float(values["w"])
                length = float(values["l"])
                copies = float(values.get("mult", 1)) * float(values.get("m", 1))
            except (KeyError, ValueError):
                raise MeasureError(f"{netlist}: can't read the size of {words[0]} in {cell}") from None
            path = f"{placements[cell]}.{words[0].lower()}" + (".x0" if wrapper else "")
            found.append((path, width, length, copies))
    return found


def core_roles(netlist, cell="vco_core"):
    """{instance: schematic name} of an extracted core, whose devices are renumbered finger by finger.

    Each device is named after the schematic device that it belongs to, from its kind and nets, so that
    its noise is filed in the right group and on the right side of the pair. Capacitors are noiseless
    and left out.
    """
    roles = {}
    for words in subcircuit_lines(netlist, {cell: None})[cell]:
        name = words[0].lower()
        at = next((index for index, word in enumerate(words) if word.lower().startswith("sky130_fd_pr__")), None)
        if at is None:
            raise MeasureError(f"{netlist}: {words[0]} in {cell} is no kit device")
        model, nets = words[at].lower(), [net.lower() for net in words[1:at]]
        bank = next((net for net in nets if re.fullmatch(r"bank\d_[pn]", net)), None)
        if model.startswith("sky130_fd_pr__cap_mim"):
            continue
        if model == "sky130_fd_pr__nfet_01v8" and len(nets) == 4 and nets[1] in ("gate_p", "gate_n"):
            role = "xm1" if "outp" in nets else "xm2"
        elif model == "sky130_fd_pr__nfet_01v8" and len(nets) == 4 and re.fullmatch(r"band\d", nets[1]) and bank:
            role = f"xms{nets[1][-1]}{bank[-1]}"
        elif model == "sky130_fd_pr__pfet_01v8" and len(nets) == 4 and nets[1] in ("var_p", "var_n"):
            role = "xmv1" if nets[1] == "var_p" else "xmv2"
        elif model.startswith(XHIGH) and len(nets) == 3:
            ends = frozenset(nets[:2])
            named = {frozenset(("gate_p", "vgate")): "xrg1", frozenset(("gate_n", "vgate")): "xrg2",
                     frozenset(("var_p", "vvar")): "xrv1", frozenset(("var_n", "vvar")): "xrv2",
                     frozenset(("bank0_mid_p", "bank0_p")): "xrm0p", frozenset(("bank0_mid_n", "bank0_n")): "xrm0n"}
            role = named.get(ends)
            if role is None and bank and ends - {bank} in ({"vdd"}, {"vss"}):
                role = f"xr{'t' if 'vdd' in ends else 'd'}{bank[4]}{bank[-1]}"
            if role is None:
                raise MeasureError(f"{netlist}: resistor {words[0]} in {cell} joins {', '.join(nets[:2])}")
        else:
            raise MeasureError(f"{netlist}: {words[0]} ({model} on {', '.join(nets)}) in {cell} has no role")
        if role != name:
            roles[name] = role
    return roles


def body_noise(instances):
    """Deck lines that restore the body noise of each res_xhigh_po, and their names by instance path."""
    lines, names = ["* Thermal noise of the res_xhigh_po bodies"], {}
    for index, (path, width, length, copies) in enumerate(instances):
        value = (f"sw_sky130_fd_pr__res_xhigh_po_rs*{length - 0.0592:.6g}"
                 f"/({width:.6g}-0.056+2*sw_polycd-0.0672*max(0.69-{width:.6g},0))/{copies:g}")
        lines += [f"rbody{index} body{index} 0 {{{value}}}", f"vbody{index} body{index} 0 dc 0",
                  f"fbody{index} {path}.t1 {path}.t2 vbody{index} 1"]
        names[f"rbody{index}"] = path
    return lines, names


def renamed(parts, names, roles=None):
    """Per-source powers with the restored body sources filed under their instances, and each extracted
    core device under its schematic name (xvco.xcore.x12 becomes xvco.xcore.xm1.x12)."""
    result = {}
    for source, power in parts.items():
        match = re.match(r"(rbody\d+)(.*)$", source)
        if match:
            if match[1] not in names:
                raise MeasureError(f"noise source {source} has no instance")
            source = f"{names[match[1]]}.body{match[2]}"
        device = re.search(r"xvco\.xcore\.(x[^.]*)", source)
        if roles and device and device[1] in roles:
            source = source[:device.start(1)] + f"{roles[device[1]]}." + source[device.start(1):]
        result[source] = power
    return result


def read_raw(path):
    """Real or complex vectors of an ngspice ASCII raw file of one plot, as {name: array of magnitudes}."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    match = re.search(r"No\. Variables:\s*(\d+)\s*\nNo\. Points:\s*(\d+)", text)
    if not match or "Variables:\n" not in text or "Values:\n" not in text:
        raise MeasureError(f"{path}: not an ngspice ASCII raw file")
    count, points = int(match[1]), int(match[2])
    head, values = text.split("Values:\n", 1)
    names = [re.sub(r"^v\((.*)\)$", r"\1", line.split()[1])
             for line in head.split("Variables:\n", 1)[1].strip().splitlines()]
    words = values.replace(",", " ").split()
    numbers = []
    for word in words:
        try:
            numbers.append(float(word))
        except ValueError:
            raise MeasureError(f"{path}: unreadable value {word!r}") from None
    complex_plot = "complex" in head.split("Variables:", 1)[0].lower()
    width = count * (2 if complex_plot else 1) + 1
    if len(names) != count or points < 1 or len(numbers) != points * width:
        raise MeasureError(f"{path}: expected {points} points of {count} vectors")
    table = np.array(numbers).reshape(points, width)[:, 1:]
    if complex_plot:
        table = np.hypot(table[:, 0::2], table[:, 1::2])
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    return {name: table[:, column] for column, name in enumerate(names)}


def noise_vectors(path):
    """Noise plot vectors with the frequency first; raises on a missing or empty plot."""
    vectors = read_raw(path)
    if "frequency" not in vectors:
        raise MeasureError(f"{path}: not a noise plot")
    return vectors


def band_estimate(bias_points, signs, average, qmax, offsets=OFFSETS):
    """Phase noise by group (dBc/Hz at each offset) for one band.

    bias_points: per bias point, {source: (power at OFFSET, power near the carrier)} of the ISF-weighted
    tank current. signs: per bias point, the sign of (Gamma_n - Gamma_p), which sets the sign of a pair
    device's low-frequency current. average: {source: S_f(offsets)} of the frequency deviation from the
    pushing and varactor sensitivities.
    """
    if len(bias_points) < 4 or len(signs) != len(bias_points):
        raise MeasureError("a band needs four or more bias points, each with its sign")
    offsets = np.asarray(offsets, float)
    white = dict.fromkeys(NAMES, 0.0)
    sources = set().union(*bias_points)
    for source in sources:
        group = group_of(source)
        if group == "bench":
            continue
        powers = np.array([point.get(source, (0.0, 0.0)) for point in bias_points])
        white[group] += float(np.mean(powers[:, 1]))

    flicker, flat = 0.0, 0.0
    for source in sources:
        if group_of(source) != "pair":
            continue
        side = 1.0 if PAIR_P_SIDE.search(source) else -1.0
        amplitude = np.array([np.sqrt(point.get(source, (0.0, 0.0))[0]) for point in bias_points])
        term = float(np.mean(side * np.asarray(signs) * amplitude)) ** 2
        if source.endswith("1overf"):
            flicker += term
        else:
            flat += term

    levels = {}
    for group in NAMES:
        power = white[group] + np.zeros_like(offsets)
        if group == "pair":
            power = power + flicker * OFFSET / offsets + flat
        levels[group] = ssb_dbc(power, qmax, offsets)
    for source, density in average.items():
        group = group_of(source)
        if group in FM_GROUPS:
            levels[group] = power_sum_dbc([levels[group], fm_dbc(density, offsets)])
    levels["total"] = power_sum_dbc([levels[group] for group in NAMES])
    return levels


# ==============================================================================
# Decks
# ==============================================================================

def band_lines(code, vctrl, vdd):
    lines = [f"alter vband{bit} dc = {vdd * ((code >> bit) & 1)}" for bit in range(3)]
    return lines + [f"alter vset dc = {vctrl:.5f}"]


def map_deck(corner):
    control = [".control", "set num_threads=1", "set wr_singlescale=false", "set wr_vecnames=false"]
    for index, (code, vctrl) in enumerate(MAP_POINTS):
        control += vco.point_lines(code, vctrl, False, MAP_STOP, f"map_{index}.txt", ["v(outp)", "v(outn)"], corner.vdd)
    return vco.netlist(corner) + "\n".join(control + [".endc", ".end"]) + "\n"


def base_deck(corner, bands):
    probes = ["v(outp)", "v(outn)"] + [f"v({node})" for node in HELD]
    push = f"ipush xvco.tail 0 pwl(0 0 {PUSH_AT:.4g} 0 {PUSH_AT + 20e-12:.4g} {PUSH_AMPS:.4g})\n"
    control = [".control", "set num_threads=1", "set wr_singlescale=false", "set wr_vecnames=false"]
    for code, vctrl in bands:
        control += band_lines(code, vctrl, corner.vdd)
        control += [f"tran {BASE_STEP} {AFTER[1]} {BASE_START} {BASE_STEP}", f"wrdata base_{code}.txt {' '.join(probes)}",
                    "destroy all"]
    return vco.netlist(corner) + push + "\n".join(control + [".endc", ".end"]) + "\n"


def kick_times(hertz):
    period = 1 / hertz
    return FIRST_KICK + np.arange(KICKS) * (SPACING + 1 / KICKS) * period


def isf_deck(corner, code, vctrl, hertz):
    kicks = kick_times(hertz)
    amps = KICK_CHARGE / KICK_RISE
    corners = []
    for kick in kicks:
        corners += [f"{kick:.6e} 0", f"{kick + KICK_RISE:.6e} {amps:.6g}", f"{kick + 2 * KICK_RISE:.6e} 0"]
    stop = kicks[-1] + TAIL_CYCLES / hertz
    control = [".control", "set num_threads=1", "set wr_singlescale=false", "set wr_vecnames=false"]
    control += band_lines(code, vctrl, corner.vdd)
    control += [f"tran {ISF_STEP} {stop:.6e} {FIRST_KICK - 0.8e-9:.6e} {ISF_STEP}", "wrdata isf.txt v(outp) v(outn)"]
    kick = "* Charge kicks into outp\nikick_isf 0 outp pwl(0 0 " + " ".join(corners) + ")\n"
    return vco.netlist(corner) + kick + "\n".join(control + [".endc", ".end"]) + "\n", kicks


def noise_deck(corner, code, vctrl, points, means, weights, gains, name, bodies):
    """One deck per band, with the tank nodes held by sources at each bias point.

    The inner nodes are held through 10 H, so every device sits at its bias of that instant while the
    nodes stay free at the noise frequencies. For the FM run the tail holder drops to 1 fH, which
    shorts the tail node at the offsets and turns its current into the tail noise.
    """
    lines = ["* Bias point holders", f"vhold_p outp 0 dc {means[0]:.6f}", f"vhold_n outn 0 dc {means[1]:.6f}"]
    for index, node in enumerate(HELD):
        lines += [f"lhold{index} {node} hold{index} {HOLD_HENRY}", f"vhold{index} hold{index} 0 dc {means[2 + index]:.6f}"]
    lines += ["* ISF-weighted tank current", "hweight_p weighted weight_mid vhold_p 1", "hweight_n weight_mid 0 vhold_n 1",
              "* Frequency deviation from tail current and varactor gates",
              f"hfm_tail fm1 0 vhold{TAIL_INDEX} 1", "efm_p fm2 fm1 xvco.xcore.var_p 0 1", "efm_n fm fm2 xvco.xcore.var_n 0 1",
              "vnoise_in noise_in 0 dc 0 ac 1", "rnoise_in noise_in 0 1g"] + bodies
    control = [".control", "set num_threads=1", "set filetype=ascii"]
    control += band_lines(code, vctrl, corner.vdd)
    for point, (weight_p, weight_n), index in zip(points, weights, range(len(points))):
        control += [f"alter vhold_p dc = {point[0]:.6f}", f"alter vhold_n dc = {point[1]:.6f}"]
        control += [f"alter vhold{node} dc = {point[2 + node]:.6f}" for node in range(len(HELD))]
        control += [f"alter hweight_p gain = {weight_p:.6g}", f"alter hweight_n gain = {weight_n:.6g}",
                    f"noise v(weighted) vnoise_in lin 2 {OFFSET:.6g} {gains['hertz']:.6g} 1",
                    "setplot previous", f"write {name}_{index}.raw", "destroy all"]
    control += [f"alter vhold_p dc = {means[0]:.6f}", f"alter vhold_n dc = {means[1]:.6f}"]
    control += [f"alter vhold{node} dc = {means[2 + node]:.6f}" for node in range(len(HELD))]
    control += [f"alter lhold{TAIL_INDEX} = 1e-15", f"alter hfm_tail gain = {gains['push']:.6g}",
                f"alter efm_p gain = {gains['varactor']:.6g}", f"alter efm_n gain = {gains['varactor']:.6g}",
                f"noise v(fm) vnoise_in dec 4 {OFFSETS[0]:.6g} {OFFSETS[-1]:.6g} 1", "setplot previous", f"write {name}_fm.raw"]
    return without_divider(vco.netlist(corner)) + "\n".join(lines) + "\n" + "\n".join(control + [".endc", ".end"]) + "\n"


def without_divider(netlist):
    """The bench circuit less its feedback divider, for the bias point decks.

    With the tank held, the divider's only part there is its own noise (under -140 dBc/Hz with it in),
    while its latches take most of the iterations of every operating point.
    """
    kept, removed = [], []
    for line in netlist.splitlines():
        (removed if re.match(r"(xdiv|cfb|ccount)\s", line) else kept).append(line)
    if len(removed) != 3:
        raise MeasureError(f"expected the divider and its two loads in the bench circuit, found {len(removed)} lines")
    return "\n".join(kept) + "\n"


# ==============================================================================
# Runs
# ==============================================================================

class Clock:
    """CPU time of the ngspice runs of this process."""

    def __init__(self):
        self.start = os.times()

    def minutes(self):
        now = os.times()
        return (now.children_user + now.children_system - self.start.children_user - self.start.children_system) / 60


def band_map(corner, name="map"):
    """{band: (f at 0.45, f at 0.85, f at 1.25)} from five runs, and the window's 1/f^2 shape."""
    run(corner.folder, name, map_deck(corner))
    hertz = []
    for index, (code, vctrl) in enumerate(MAP_POINTS):
        table = waveform.read_wrdata(corner.folder / f"map_{index}.txt", ["outp", "outn"])
        try:
            vco_measure.check_running(table["time"], table["outp"], table["outn"], *MAP_WINDOW)
        except MeasureError as error:
            raise MeasureError(f"band {code}, vctrl {vctrl} V: {error}") from None
        hertz.append(vco_measure.oscillation_frequency(table["time"], table["outp"], table["outn"], *MAP_WINDOW))
    inverse = 1 / np.array(hertz) ** 2
    shape = inverse[:3] - inverse[0]
    step = ((inverse[3] - inverse[0]) + (inverse[4] - inverse[2])) / 14
    return {code: tuple(1 / np.sqrt(inverse[0] + code * step + shape)) for code in range(8)}


def tuning(points, vctrl):
    """Frequency and slope (Hz/V) at vctrl from the three map points of a band (quadratic in 1/f^2)."""
    inverse = np.polyfit([0.45, 0.85, 1.25], 1 / np.array(points) ** 2, 2)
    value = np.polyval(inverse, vctrl)
    return value ** -0.5, -0.5 * value ** -1.5 * np.polyval(np.polyder(inverse), vctrl)


def choose_bands(table):
    """Bands whose map span comes within MAP_MARGIN of the span, each with the vctrl nearest 4.0 GHz."""
    chosen = []
    grid = np.linspace(*WINDOW, 161)
    for code, points in table.items():
        hertz = np.array([tuning(points, vctrl)[0] for vctrl in grid])
        if hertz.max() < SPAN[0] - MAP_MARGIN or hertz.min() > SPAN[1] + MAP_MARGIN:
            continue
        chosen.append((code, float(grid[np.argmin(np.abs(hertz - TARGET_HZ))])))
    if not chosen:
        raise MeasureError("no band comes near 3.90 to 4.10 GHz")
    return chosen


def lock_band(table):
    return min(table, key=lambda code: (abs(tuning(table[code], MIDDLE)[0] - TARGET_HZ), code))


def base_figures(corner, code):
    """Frequency, amplitude, pushing and one cycle of bias points from a band's base run."""
    names = TANK + HELD
    table = waveform.read_wrdata(corner.folder / f"base_{code}.txt", names)
    time, outp, outn = table["time"], table["outp"], table["outn"]
    vco_measure.check_running(time, outp, outn, *BEFORE)
    before = vco_measure.oscillation_frequency(time, outp, outn, *BEFORE)
    after = vco_measure.oscillation_frequency(time, outp, outn, *AFTER)
    amplitude = 0.5 * (vco_measure.swing(time, outp, *BEFORE) + vco_measure.swing(time, outn, *BEFORE))

    inside = vco_measure.window(time, *BEFORE)
    rise = waveform.crossings(time[inside], (outp - outn)[inside], 0.0, "rise")
    if rise.size < 3:
        raise MeasureError(f"band {code}: too few cycles before the tail step")
    start, period = rise[-2], rise[-1] - rise[-2]
    instants = start + period * np.arange(BIAS_POINTS) / BIAS_POINTS
    points = [[float(np.interp(instant, time, table[node])) for node in names] for instant in instants]
    cycle = (time >= start) & (time <= rise[-1])
    means = [float(np.mean(table[node][cycle])) for node in names]
    return dict(hertz=before, amplitude=amplitude, push=(after - before) / PUSH_AMPS, points=points, means=means,
                phases=2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS)


def start_isf(corner, code, vctrl, hertz, pool):
    """Kick run in the background, so that it overlaps the base runs. Kick timing needs only an estimate."""
    deck, kicks = isf_deck(corner, code, vctrl, hertz)
    return pool.submit(run, corner.folder, "isf", deck), kicks


def measure_isf(corner, pending, kicks, base):
    pending.result()
    table = waveform.read_wrdata(corner.folder / "isf.txt", TANK)
    difference = table["outp"] - table["outn"]
    rise = waveform.crossings(table["time"], difference, 0.0, "rise")
    fall = waveform.crossings(table["time"], difference, 0.0, "fall")
    phases, shifts, residual = isf_from_crossings(rise, fall, kicks, 2 * KICK_RISE)
    qmax = tank_charge(base["hertz"], base["amplitude"])
    gamma = shifts * qmax / KICK_CHARGE
    np.savetxt(corner.folder / "isf.csv", np.column_stack((phases, gamma)), delimiter=",",
               header="phase_rad,gamma_outp", comments="")
    return phases, gamma, residual


def band_noise(corner, code, vctrl, base, phases, gamma, slope):
    """Phase noise by group of one band, from .noise at its bias points and its FM sensitivities."""
    weights = [(float(gamma_at(phases, gamma, x)), float(gamma_at(phases, gamma, x + np.pi))) for x in base["phases"]]

    # The drains of switches that are on are held at +10 mV, because the kit's nfet_01v8 gives a nan
    # channel noise within a few mV of zero drain voltage (seen at ff), where the tank leaves them.
    points, means = [list(point) for point in base["points"]], list(base["means"])
    for bit in range(3):
        if (code >> bit) & 1:
            for side in "pn":
                column = len(TANK) + HELD.index(f"xvco.xcore.bank{bit}_{side}")
                for values in points + [means]:
                    values[column] = 10e-3
    gains = dict(hertz=base["hertz"], push=base["push"], varactor=abs(slope) / 2)
    name = f"noise_{code}"
    bodies, names = body_noise(xhigh_instances(corner.netlist, OSCILLATOR))
    roles = core_roles(corner.netlist)
    run(corner.folder, name, noise_deck(corner, code, vctrl, points, means, weights, gains, name, bodies))

    bias_points = []
    for index in range(BIAS_POINTS):
        vectors = noise_vectors(corner.folder / f"{name}_{index}.raw")
        if vectors["frequency"].size != 2:
            raise MeasureError(f"{name}_{index}.raw: expected two frequencies")
        bias_points.append({source: tuple(power) for source, power in renamed(device_powers(vectors), names, roles).items()})
    signs = [np.sign(weight_n - weight_p) for weight_p, weight_n in weights]
    vectors = noise_vectors(corner.folder / f"{name}_fm.raw")
    if vectors["frequency"].size != OFFSETS.size or not np.allclose(vectors["frequency"], OFFSETS, rtol=1e-6):
        raise MeasureError(f"{name}_fm.raw: unexpected frequencies")
    average = renamed(device_powers(vectors), names, roles)
    qmax = tank_charge(base["hertz"], base["amplitude"])
    return band_estimate(bias_points, signs, average, qmax), qmax


def oscillator(corner, code=None, vctrl=None, slope=None):
    """Phase noise of the oscillator at the corner, per band, and the ISF.

    With no band given, every band that reaches the span is estimated at the vctrl nearest 4.0 GHz, and
    the ISF is measured in the band nearest 4.0 GHz at mid window. With a band, vctrl and tuning slope
    (Hz/V) given, as at a loop's lock point, that band alone is run and the map is skipped.

    The one measured ISF serves every band, each with its own q_max, because a kick run per band would
    take the bench past its CPU time. Each band keeps its own bias points, pushing and tuning slope.
    """
    if code is None:
        table = band_map(corner)
        reference = lock_band(table)
        bands = choose_bands(table)
        if reference not in [band for band, _ in bands]:
            bands.append((reference, float(vctrl_for(table[reference]))))
        slopes = {band: tuning(table[band], setting)[1] for band, setting in bands}
        estimate = tuning(table[reference], dict(bands)[reference])[0]
    else:
        if slope is None or not np.isfinite(slope) or slope == 0:
            raise MeasureError("a given band needs its tuning slope")
        reference, bands, slopes = int(code), [(int(code), float(vctrl))], {int(code): float(slope)}
        estimate = TARGET_HZ
    settings = dict(bands)
    with ThreadPoolExecutor(max_workers=1) as pool:
        pending, kicks = start_isf(corner, reference, settings[reference], estimate, pool)
        run(corner.folder, "base", base_deck(corner, bands))
        bases = {band: base_figures(corner, band) for band, _ in bands}
        phases, gamma, residual = measure_isf(corner, pending, kicks, bases[reference])

    results = {}
    for band, setting in bands:
        hertz = bases[band]["hertz"]
        if code is None and not SPAN[0] <= hertz <= SPAN[1]:
            print(f"band {band}: {hertz / 1e9:.4f} GHz at {setting:.3f} V, outside the span, left out")
            continue
        levels, qmax = band_noise(corner, band, setting, bases[band], phases, gamma, slopes[band])
        results[band] = dict(vctrl=setting, hertz=hertz, amplitude=bases[band]["amplitude"], push=bases[band]["push"],
                             slope=slopes[band], qmax=qmax, levels=levels)
    if not results:
        raise MeasureError("no band reaches 3.90 to 4.10 GHz")
    return results, dict(band=reference, phases=phases, gamma=gamma, residual=residual)


def vctrl_for(points):
    grid = np.linspace(*WINDOW, 161)
    return grid[np.argmin([abs(tuning(points, vctrl)[0] - TARGET_HZ) for vctrl in grid])]


# ==============================================================================
# Figures
# ==============================================================================

def at_offset(levels, offset=OFFSET):
    return float(np.interp(np.log10(offset), np.log10(OFFSETS), levels))


def worst_band(results):
    """Band with the highest total phase noise at OFFSET."""
    if not results:
        raise MeasureError("no band to choose from")
    return max(results, key=lambda band: (at_offset(results[band]["levels"]["total"]), band))


def main():
    clock = Clock()
    try:
        corner = Corner()
        results, isf = oscillator(corner)
    except (BenchError, MeasureError) as error:
        sys.exit(f"vco_noise bench: {error}")

    print(CAVEAT)
    gamma = isf["gamma"]
    print(f"ISF from {KICKS} kicks in band {isf['band']}: Gamma rms {np.sqrt(np.mean(gamma ** 2)):.3f}, "
          f"dc {np.mean(gamma):+.3f}, fit residual {isf['residual'] * 1e15:.1f} fs")
    for band, result in sorted(results.items()):
        print(f"band {band}: {result['hertz'] / 1e9:.4f} GHz at {result['vctrl']:.3f} V, amplitude "
              f"{result['amplitude']:.3f} V, pushing {result['push'] * 1e-9:.2f} MHz/mA, Kvco {result['slope'] / 1e6:.0f} MHz/V, "
              f"{at_offset(result['levels']['total']):.1f} dBc/Hz at 1 MHz")
    worst = worst_band(results)
    levels = results[worst]["levels"]

    rows = ["offset_hz," + ",".join(NAMES + ["total"])]
    rows += [f"{offset:.6g}," + ",".join(f"{levels[name][index]:.3f}" for name in NAMES + ["total"])
             for index, offset in enumerate(OFFSETS)]
    (corner.folder / "phase_noise.csv").write_text(f"# band {worst}, {results[worst]['hertz'] / 1e9:.4f} GHz\n"
                                                   + "\n".join(rows) + "\n")

    figures = {"pn_1mhz_dbc": at_offset(levels["total"]), "pn_band": worst}
    figures |= {f"pn_{name}_dbc": at_offset(levels[name]) for name in NAMES}
    figures |= {f"pn_band{band}_dbc": at_offset(result["levels"]["total"]) for band, result in sorted(results.items())}
    figures["cpu_min"] = clock.minutes()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
