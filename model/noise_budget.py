# ------------------------------------------------------------------------------
# noise_budget.py   Integrated jitter of the locked loop by source
# ------------------------------------------------------------------------------

import copy
import sys
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

sys.path[:0] = [str(Path(__file__).resolve().parent), str(Path(__file__).resolve().parents[1] / "benches")]

import loop_analysis  # noqa: E402
import vco_noise  # noqa: E402
import waveform  # noqa: E402
from spicerun import BenchError, run  # noqa: E402
from waveform import MeasureError  # noqa: E402


BAND         = (10e3, 40e6)
EDGE_CELLS   = {"loop_filter": "xlf", "charge_pump": "xcp", "cml_to_cmos": "xconv"}
GRID         = np.logspace(np.log10(BAND[0]), np.log10(BAND[1]), 161)
SOURCES      = ("pump", "r1", "vco", "ref", "divider")
LOOP_KEYS    = ("fref", "n", "icp", "r1", "c1", "c2", "kvco", "band", "vctrl", "trim", "divider_delay_s",
                "pfd_reset_s")

REF_EDGE     = 150e-12
REF_LOAD     = 20e-15
TANK_SIDE    = 0.5
STEP         = 5e-12
SLOPE_RUN    = 8e-9
SLOPE_FROM   = 3e-9
EDGE_BAND    = (1e5, 1e11)


# ==============================================================================
# Loop
# ==============================================================================

def check_loop(loop):
    missing = [key for key in LOOP_KEYS if key not in loop]
    if missing:
        raise MeasureError(f"the loop lacks {', '.join(missing)}")
    for key in ("fref", "n", "icp", "r1", "c1", "c2"):
        if not np.isfinite(loop[key]) or loop[key] <= 0:
            raise MeasureError(f"loop {key} must be finite and positive, not {loop[key]}")
    if not np.isfinite(loop["kvco"]) or loop["kvco"] == 0:
        raise MeasureError("loop kvco must be finite and non-zero")


def filter_impedance(frequency, loop):
    """Z(s) of C2 beside R1 in series with C1."""
    return loop_analysis.filter_impedance(frequency, loop["r1"], loop["c1"], loop["c2"])


def loop_delay(loop):
    """Half a reference period of sampling, plus the divider's delay."""
    return 0.5 / loop["fref"] + loop["divider_delay_s"]


def open_loop(frequency, loop):
    """G(s) = (Icp / 2 pi) Z(s) (2 pi |Kvco| / s) / N exp(-s Td)."""
    return np.asarray(loop_analysis.open_loop(frequency, loop["icp"], loop["r1"], loop["c1"], loop["c2"],
                                              loop["kvco"], loop_delay(loop), loop["n"]), complex)


# ==============================================================================
# Output phase noise by source
# ==============================================================================

def sampled_density(sigma, rate):
    """One-sided phase density (rad^2/Hz) at the PFD of white edge jitter sigma (s) sampled at rate."""
    if sigma < 0 or rate <= 0:
        raise MeasureError("edge jitter must be non-negative and the rate positive")
    return (2 * np.pi * rate * sigma) ** 2 * 2 / rate


def output_densities(frequency, loop, pump_current, r1_voltage, vco_phase, ref_sigma, divider_sigma, overlap):
    """One-sided output phase density (rad^2/Hz) of each source on the frequency grid.

    pump_current: pump output noise (A^2/Hz) with both halves on; r1_voltage: filter noise on vctrl with no
    pump (V^2/Hz); vco_phase: free-running oscillator phase density (rad^2/Hz).
    """
    frequency = np.asarray(frequency, float)
    for name, value in (("pump", pump_current), ("R1", r1_voltage), ("oscillator", vco_phase)):
        value = np.asarray(value, float)
        if value.shape != frequency.shape or np.any(value < 0) or not np.all(np.isfinite(value)):
            raise MeasureError(f"the {name} density must be finite, non-negative and on the grid")
    if not 0 < overlap < 1 / loop["fref"]:
        raise MeasureError(f"the pump overlap {overlap:.3g} s must lie within a reference period")
    gain = open_loop(frequency, loop)
    error = 1 / np.abs(1 + gain) ** 2
    tracking = np.abs(loop["n"] * gain / (1 + gain)) ** 2
    tuning = np.abs(2 * np.pi * loop["kvco"] / (2j * np.pi * frequency)) ** 2
    duty = overlap * loop["fref"]
    return {
        "pump": np.asarray(pump_current) * duty * np.abs(filter_impedance(frequency, loop)) ** 2 * tuning * error,
        "r1": np.asarray(r1_voltage) * tuning * error,
        "vco": np.asarray(vco_phase) * error,
        "ref": sampled_density(ref_sigma, loop["fref"]) * tracking,
        "divider": sampled_density(divider_sigma, loop["fref"]) * tracking,
    }


def integrate(frequency, density, band=BAND):
    """Integral of a density over band by the trapezoid rule."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.shape != density.shape or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("a density needs an ascending frequency grid of its own length")
    if frequency[0] > band[0] * (1 + 1e-9) or frequency[-1] < band[1] * (1 - 1e-9):
        raise MeasureError("the grid does not cover the band")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasureError("a density must be finite and non-negative")
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    return float(trapezoid(density[inside], frequency[inside]))


def summary(frequency, densities, carrier):
    """Jitter (ps) and each source's share (%) of the phase variance."""
    variance = {name: integrate(frequency, densities[name]) for name in SOURCES}
    total = sum(variance.values())
    if total <= 0:
        raise MeasureError("the sources add to no jitter")
    result = {"jitter_ps": np.sqrt(total) / (2 * np.pi * carrier) * 1e12}
    result |= {f"share_{name}_pct": 100 * variance[name] / total for name in SOURCES}
    result |= {f"variance_{name}_rad2": variance[name] for name in SOURCES}
    return result


def crossing_slope(time, value, level, edge="rise"):
    """Mean |dV/dt| where value crosses level on the given edge, from the samples either side."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    above = value > level
    index = np.nonzero(~above[:-1] & above[1:] if edge == "rise" else above[:-1] & ~above[1:])[0]
    if index.size < 1:
        raise MeasureError(f"the signal never crosses {level:.3f} V on its {edge}")
    return float(np.mean(np.abs(value[index + 1] - value[index]) / (time[index + 1] - time[index])))


def threshold(sweep, output, level):
    """Input at which a monotonic DC transfer crosses level."""
    sweep, output = np.asarray(sweep, float), np.asarray(output, float)
    above = output > level
    index = np.nonzero(above[:-1] != above[1:])[0]
    if index.size != 1:
        raise MeasureError(f"the transfer crosses {level:.3f} V {index.size} times, once is needed")
    i = index[0]
    return float(sweep[i] + (level - output[i]) * (sweep[i + 1] - sweep[i]) / (output[i + 1] - output[i]))


# ==============================================================================
# Decks
# ==============================================================================

def slope_deck(corner, hertz, fref):
    period = 1 / fref
    return f"""* reference buffer and divider edges
{corner.includes("divider.spice")}
vdd     vdd 0 {{vdd}}
ven     en 0 {{vdd}}
xcgm    en nbias pbias vdd 0 bias_cgm
* Reference through its 50 ohm source
vref    ref_src 0 pulse(0 {{vdd}} 1n {REF_EDGE} {REF_EDGE} {period / 2 - REF_EDGE:.6g} {period:.6g})
rref    ref_src ref_in 50
xrb     ref_in ref vdd 0 ref_buffer
cref    ref 0 {REF_LOAD}
* Tank-like drive of the divider through 50 ohm a side
vtank_p tank_src_p 0 sin({{vdd}} {TANK_SIDE} {hertz:.6g})
vtank_n tank_src_n 0 sin({{vdd}} {-TANK_SIDE} {hertz:.6g})
rtank_p tank_src_p tank_p 50
rtank_n tank_src_n tank_n 50
xdiv    tank_p tank_n fb fb_count nbias vdd 0 divider
cfb     fb 0 20f
ccount  fb_count 0 5f
.options method=trap
.control
set num_threads=1
set wr_singlescale=false
set wr_vecnames=false
tran {STEP} {SLOPE_RUN} 0 {STEP}
wrdata slopes.txt v(xrb.mid) v(xdiv.div4_p) v(xdiv.div4_n) v(xdiv.xconvert.stage_a)
.endc
.end
"""


def filter_and_reference(vctrl, c2_extra, level):
    return f"""* Filter released, with the rest of C2 beside it
vmid    vmid 0 dc {vctrl:.4f}
xlf     vctrl vmid 0 vdd 0 loop_filter
cextra  vctrl 0 {max(c2_extra, 1e-18):.4g}
rleak   vctrl vmid 1e12
iprobe  0 vctrl dc 0 ac 1
* Reference buffer at its threshold
vrefin  ref_src 0 dc {level:.5f} ac 1
rref    ref_src ref_in 50
xrb     ref_in ref vdd 0 ref_buffer
cref    ref 0 {REF_LOAD}"""


def threshold_deck(corner, loop):
    """Filter and reference buffer alone, for the filter's own C2 and the buffer's threshold.

    The pump stays out, because every point of the sweep would solve its operating point
    again, and ngspice finds that only by gmin stepping.
    """
    return f"""* filter capacitance and reference threshold
{corner.includes()}
vdd     vdd 0 {{vdd}}
{filter_and_reference(loop["vctrl"], 0.0, 0.9)}
.control
set num_threads=1
set filetype=ascii
"""


def edge_deck(corner, loop, common, c2_extra, sweeps):
    """Pump and filter at the lock point, and the two edge stages held at their thresholds."""
    trim = [(int(loop["trim"]) >> bit) & 1 for bit in range(3)]
    bodies = "\n".join(vco_noise.body_noise(vco_noise.xhigh_instances(corner.netlist, EDGE_CELLS))[0])
    vctrl = loop["vctrl"]
    return f"""* pump, filter and edge stage noise
{corner.includes()}
vdd     vdd 0 {{vdd}}
ven     en 0 {{vdd}}
xcgm    en nbias pbias vdd 0 bias_cgm
* Pump with both halves on, its output held at vctrl
vup     up 0 {{vdd}}
vdn     dn 0 {{vdd}}
xcp     up 0 dn 0 en {' '.join('vdd' if bit else '0' for bit in trim)} nbias pump_out vdd 0 charge_pump
vpump   pump_out 0 dc {vctrl:.4f} ac 1
hpump   pump_noise 0 vpump 1
{filter_and_reference(vctrl, c2_extra, sweeps.get("ref", 0.9))}
* CML to CMOS stage, whose first inverter biases itself at its threshold
vcommon common 0 dc {common:.4f}
vdiff   diff 0 dc 0 ac 1
ediv_p  div_p common diff 0 0.5
ediv_n  div_n common diff 0 -0.5
xconv   div_p div_n conv nbias vdd 0 cml_to_cmos
cconv   conv 0 10f
{bodies}
.control
set num_threads=1
set filetype=ascii
"""


def threshold_control(vdd):
    return f"""ac lin 1 1e9 1e9
let c2own = imag(1 / v(vctrl)) / (2 * pi * 1e9)
print c2own
* Coarse, then fine about the crossing, because every point solves the whole deck
dc vrefin 0 {vdd} 20m
meas dc coarse when v(xrb.mid)={vdd / 2:.4f}
let low = coarse - 0.02
let high = coarse + 0.02
dc vrefin $&low $&high 0.5m
wrdata sweep_ref.txt v(xrb.mid)
.endc
.end
"""


def noise_control():
    return f"""noise v(pump_noise) vpump dec 10 {BAND[0]:.4g} {BAND[1] * 1.5:.4g}
setplot previous
write pump.raw
noise v(vctrl) iprobe dec 10 {BAND[0]:.4g} {BAND[1] * 1.5:.4g}
setplot previous
write filter.raw
noise v(xrb.mid) vrefin dec 10 {EDGE_BAND[0]:.4g} {EDGE_BAND[1]:.4g}
setplot previous
write ref.raw
noise v(xconv.stage_a) vdiff dec 10 {EDGE_BAND[0]:.4g} {EDGE_BAND[1]:.4g}
setplot previous
write divider.raw
.endc
.end
"""


# ==============================================================================
# Measurement at the lock point
# ==============================================================================

def output_sigma(vectors):
    """RMS output noise (V) over the vector's frequencies."""
    return float(np.sqrt(trapezoid(vectors["onoise_spectrum"] ** 2, vectors["frequency"])))


def on_grid(vectors, name, frequency):
    source = vectors["frequency"]
    if source[0] > frequency[0] * (1 + 1e-6) or source[-1] < frequency[-1] * (1 - 1e-6):
        raise MeasureError(f"{name}: the noise sweep does not cover the band")
    return np.exp(np.interp(np.log(frequency), np.log(source), np.log(vectors["onoise_spectrum"] ** 2 + 1e-300)))


def budget(corner, loop):
    """Integrated jitter from 10 kHz to 40 MHz and the share of each source, at the loop's lock point."""
    check_loop(loop)
    work = copy.copy(corner)
    work.folder = Path(corner.folder) / "noise_budget"
    work.folder.mkdir(parents=True, exist_ok=True)
    try:
        results, _ = vco_noise.oscillator(work, int(loop["band"]), float(loop["vctrl"]), float(loop["kvco"]))
        oscillator = results[int(loop["band"])]
        levels = oscillator["levels"]["total"]
        vco_phase = 2 * 10 ** (np.interp(np.log10(GRID), np.log10(vco_noise.OFFSETS), levels) / 10)

        run(work.folder, "slopes", slope_deck(work, oscillator["hertz"], loop["fref"]))
        names = ["ref_mid", "div4_p", "div4_n", "stage"]
        table = waveform.read_wrdata(work.folder / "slopes.txt", names)
        late = table["time"] >= SLOPE_FROM
        time = table["time"][late]
        common = float(np.mean((table["div4_p"] + table["div4_n"])[late] / 2))
        stage = table["stage"][late]
        divider_slope = crossing_slope(time, stage, float(np.mean(stage)))
        ref_slope = crossing_slope(table["time"], table["ref_mid"], work.vdd / 2, "fall")

        log = run(work.folder, "thresholds", threshold_deck(work, loop) + threshold_control(work.vdd))
        found = [line for line in log.splitlines() if line.strip().startswith("c2own")]
        if len(found) != 1:
            raise MeasureError("the filter's own C2 was not printed")
        c2_own = float(found[0].split("=")[1])
        sweep = waveform.read_wrdata(work.folder / "sweep_ref.txt", ["mid"])
        sweeps = {"ref": threshold(sweep["time"], sweep["mid"], work.vdd / 2)}

        if loop["c2"] <= c2_own:
            raise MeasureError(f"loop C2 {loop['c2'] * 1e12:.3f} pF is below the filter's own {c2_own * 1e12:.3f} pF")
        run(work.folder, "edges", edge_deck(work, loop, common, loop["c2"] - c2_own, sweeps) + noise_control())
        pump = vco_noise.noise_vectors(work.folder / "pump.raw")
        filtered = vco_noise.noise_vectors(work.folder / "filter.raw")
        ref_sigma = output_sigma(vco_noise.noise_vectors(work.folder / "ref.raw")) / ref_slope
        divider_sigma = output_sigma(vco_noise.noise_vectors(work.folder / "divider.raw")) / divider_slope

        overlap = loop["pfd_reset_s"]
        densities = output_densities(GRID, loop, on_grid(pump, "pump", GRID), on_grid(filtered, "filter", GRID),
                                     vco_phase, ref_sigma, divider_sigma, overlap)
        result = summary(GRID, densities, loop["n"] * loop["fref"])
    except MeasureError as error:
        raise BenchError(f"noise budget: {error}") from None
    result |= {"pn_1mhz_dbc": vco_noise.at_offset(levels), "ref_jitter_fs": ref_sigma * 1e15,
               "divider_jitter_fs": divider_sigma * 1e15, "c2_own_pf": c2_own * 1e12}
    np.savetxt(work.folder / "budget.csv", np.column_stack([GRID] + [densities[name] for name in SOURCES]),
               delimiter=",", header="offset_hz," + ",".join(f"{name}_rad2_per_hz" for name in SOURCES), comments="")
    return result
