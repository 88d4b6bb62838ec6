#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# vco.py   Oscillator tuning, swing, stress and C2 bench
# ------------------------------------------------------------------------------

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import vco_measure  # noqa: E402
from spicerun import BenchError, Corner, run  # noqa: E402
from waveform import MeasureError, average_power, read_wrdata  # noqa: E402

BANDS        = range(8)
VCTRL        = [round(0.45 + 0.1 * step, 2) for step in range(9)]
CENTRE       = 0.85
POWER_BAND   = 4
SWEEP_PARTS  = ((0, 1, 2), (3, 4, 5), (6, 7))
TARGET_HZ    = 4.0e9

STEP         = 5e-12
SAVE_FROM    = 1.2e-9
MEASURE      = (1.5e-9, 3.3e-9)

PULSE_AMPS   = 80e-6
PULSE_DELAY  = 3.3e-9
PULSE_EDGE   = 50e-12
PULSE_WIDTH  = 1e-9
CHARGE       = PULSE_AMPS * (PULSE_WIDTH + PULSE_EDGE)
RELEASE      = 2e-9
BEFORE       = (2.3e-9, 3.3e-9)
AFTER        = (4.8e-9, 6.8e-9)

SWITCHES     = [f"bank{bit}_{side}" for bit in range(3) for side in "pn"]
SWEEP_NODES  = ["outp", "outn", "band0", "band1", "band2"] + SWITCHES + ["supply"]

# At ff and -40 C Newton can't start the oscillator's bank nodes or the bias block's bypass gate,
# and the gmin and source stepping that follow cost more than the run. Every bank node is preset
# to 0 V, as with its switch on, and bypass low, as with fast low, which serves every band code.
PRESET       = ({f"xvco.xcore.bank{bit}_{side}": 0.0 for bit in range(3) for side in "pn"}
                | {f"xvco.xcore.bank0_mid_{side}": 0.0 for side in "pn"} | {"xvco.xbias.bypass": 0.0})


# ==============================================================================
# Deck
# ==============================================================================

def netlist(corner, fixture=()):
    fixture_lines = "".join(f'.include "{path}"\n' for path in fixture)
    return f"""* Limtank oscillator bench
{corner.includes("vco.spice", "divider.spice")}
{fixture_lines}

* Supplies, the oscillator on its own
vvco    vdd_vco  0  {{vdd}}
vrest   vdd      0  {{vdd}}

* Controls
vband0  band0    0  0
vband1  band1    0  0
vband2  band2    0  0
ven     en       0  {{vdd}}
vfast   fast     0  0

* Bias
xcgm    en nbias pbias vdd 0  bias_cgm

* Control voltage through 1 kohm, opened before the charge pulse so that
* only the kit resistor of about 1 Mohm holds vctrl while C2 is measured
vset    vset     0  {CENTRE}
vhold   hold     0  pulse(1 1 {RELEASE} 100p 100p 1 2)
shold   vset vctrl hold 0  source
.model  source sw vt=0.5 vh=0.1 ron=1k roff=1e12
xrhold  vset vctrl 0  sky130_fd_pr__res_xhigh_po  W=0.35  L=140  mult=1 m=1
icharge 0 vctrl  pulse(0 0 {PULSE_DELAY} {PULSE_EDGE} {PULSE_EDGE} {PULSE_WIDTH} 1)

* Oscillator
xvco    outp outn vctrl band0 band1 band2 en en fast nbias vmid vdd_vco 0  vco
cvmid   vmid     0  20f

* Output buffer into the ADC clock load
xbuf    outp outn clk_p clk_n nbias vdd 0  cml_buffer
cclk_p  clk_p    0  150f
cclk_n  clk_n    0  150f

* Feedback divider, whose first stage loads the tank
xdiv    outp outn fb fb_count nbias vdd 0  divider
cfb     fb       0  20f
ccount  fb_count 0  5f

* Start-up kick, a short differential current into the tank. An .ic on the
* drains would leave the feedback capacitors charged off their bias.
ikick   outp outn  pulse(0 10m 10p 20p 20p 100p 1)
.options method=trap
"""


def preset_lines(nodes):
    """.nodeset lines for the operating point, one node each."""
    return "\n* Nodes preset\n" + "".join(f".nodeset v({node})={value:.10g}\n" for node, value in nodes.items())


def point_lines(code, vctrl, pulse, stop, file, vectors, vdd):
    # Sources are altered in place, because a reset per point costs more than the run itself
    lines = [f"alter vband{bit} dc = {vdd * ((code >> bit) & 1)}" for bit in range(3)]
    amps, opened = (PULSE_AMPS, 0) if pulse else (0, 1)
    lines += [f"alter vset dc = {vctrl}", f"alter @vhold[pulse] = [ 1 {opened} {RELEASE} 100p 100p 1 2 ]",
              f"alter @icharge[pulse] = [ 0 {amps} {PULSE_DELAY} {PULSE_EDGE} {PULSE_EDGE} {PULSE_WIDTH} 1 ]",
              f"tran {STEP} {stop} {SAVE_FROM} {STEP}", f"wrdata {file} {' '.join(vectors)}", "destroy all"]
    return lines


def sweep_decks(corner, fixture=(), indices=range(len(VCTRL))):
    """{name: deck} of the tuning sweep at the vctrl points of indices, one deck for each group of
    bands. fixture: netlists of blocks that signoff does not hand in."""
    probes = [f"v(xvco.xcore.{node})" for node in SWITCHES]
    vectors = ["v(outp)", "v(outn)", "v(band0)", "v(band1)", "v(band2)"] + probes + ["i(vvco)"]
    decks = {}
    for part, codes in enumerate(SWEEP_PARTS):
        control = [".control", "set num_threads=1", "set wr_singlescale=false", "set wr_vecnames=false"]
        for code in codes:
            for index in indices:
                control += point_lines(code, VCTRL[index], False, MEASURE[1], f"sweep_{code}_{index}.txt", vectors,
                                       corner.vdd)
        control += [".endc", ".end"]
        decks[f"sweep_{part}"] = netlist(corner, fixture) + preset_lines(PRESET) + "\n".join(control) + "\n"
    return decks


def charge_deck(corner, fixture=()):
    """Charge steps into vctrl at the window ends and centre, for C2."""
    control = [".control", "set num_threads=1", "set wr_singlescale=false", "set wr_vecnames=false"]
    for index, vctrl in enumerate((VCTRL[0], CENTRE, VCTRL[-1])):
        control += point_lines(POWER_BAND, vctrl, True, AFTER[1], f"charge_{index}.txt",
                               ["v(vctrl)", "v(outp)", "v(outn)"], corner.vdd)
    control += [".endc", ".end"]
    return netlist(corner, fixture) + preset_lines(PRESET) + "\n".join(control) + "\n"


# ==============================================================================
# Figures
# ==============================================================================

def sweep_point(folder, code, index, vdd):
    data = read_wrdata(folder / f"sweep_{code}_{index}.txt", SWEEP_NODES)
    time, outp, outn = data["time"], data["outp"], data["outn"]
    where = f"band {code}, vctrl {VCTRL[index]} V"
    try:
        vco_measure.check_running(time, outp, outn, *MEASURE)
        hertz = vco_measure.oscillation_frequency(time, outp, outn, *MEASURE)
    except MeasureError as error:
        raise MeasureError(f"{where}: {error}") from None
    inside = vco_measure.window(time, *MEASURE)
    swings = [vco_measure.swing(time, side, *MEASURE) for side in (outp, outn)]
    peak = max(outp[inside].max(), outn[inside].max()) - vdd
    switch_low = min(data[node][inside].min() for node in SWITCHES)
    gate_drain = max(abs(data[f"band{node[4]}"][inside] - data[node][inside]).max() for node in SWITCHES)
    drain_source = max(abs(data[node][inside]).max() for node in SWITCHES)
    power = -average_power(time, data["supply"], vdd, *MEASURE)
    return dict(hertz=hertz, swings=swings, peak=peak, switch_low=switch_low, gate_drain=gate_drain,
                drain_source=drain_source, power=power)


def tuning(corner, charge=True, fixture=(), indices=range(len(VCTRL))):
    """Run the sweep at the vctrl points of indices, and the charge steps where asked, at the
    corner; return every sweep point and the tuning table in Hz."""
    jobs = [(name, deck) for name, deck in sweep_decks(corner, fixture, indices).items()]
    if charge:
        jobs.append(("charge", charge_deck(corner, fixture)))
    with ThreadPoolExecutor(len(jobs)) as pool:
        for future in [pool.submit(run, corner.folder, name, deck) for name, deck in jobs]:
            future.result()
    points = {(code, index): sweep_point(corner.folder, code, index, corner.vdd) for code in BANDS for index in indices}
    table = {code: {VCTRL[index]: points[code, index]["hertz"] for index in indices} for code in BANDS}
    rows = ["band," + ",".join(f"{VCTRL[index]:.2f}" for index in indices)]
    rows += [f"{code}," + ",".join(f"{table[code][VCTRL[index]] / 1e9:.4f}" for index in indices) for code in BANDS]
    (corner.folder / "tuning_ghz.csv").write_text("\n".join(rows) + "\n")
    return points, table


def worst_cases(points):
    """Swing and stress figures, each the worst over every sweep point."""
    every = list(points.values())
    return {
        "amp_min_v":         vco_measure.amplitude_least(every),
        "amp_max_v":         vco_measure.amplitude_greatest(every),
        "drain_over_vdd_v":  vco_measure.drain_over_vdd(every),
        "switch_min_v":      vco_measure.switch_least(every),
        "switch_vgd_max_v":  vco_measure.switch_gate_drain(every),
        "switch_vds_max_v":  vco_measure.switch_drain_source(every),
    }


def main():
    try:
        corner = Corner()
        points, table = tuning(corner)
        low, high = vco_measure.coverage(table)
        overlap = vco_measure.overlap_min(table)
        gain_band, gain = vco_measure.average_gain(table, TARGET_HZ, CENTRE, VCTRL[0], VCTRL[-1])
        capacitance = []
        for index in range(3):
            data = read_wrdata(corner.folder / f"charge_{index}.txt", ["vctrl", "outp", "outn"])
            vco_measure.check_running(data["time"], data["outp"], data["outn"], *MEASURE)
            capacitance.append(vco_measure.step_capacitance(data["time"], data["vctrl"], CHARGE, BEFORE, AFTER))
        worst = worst_cases(points)
    except (BenchError, MeasureError) as error:
        sys.exit(f"vco bench: {error}")

    figures = {
        "f_low_ghz":         low / 1e9,
        "f_high_ghz":        high / 1e9,
        "overlap_min_mhz":   overlap / 1e6,
        "kvco_mhz_per_v":    gain / 1e6,
        "kvco_band":         gain_band,
        **worst,
        "c2_045_pf":         capacitance[0] * 1e12,
        "c2_085_pf":         capacitance[1] * 1e12,
        "c2_125_pf":         capacitance[2] * 1e12,
        "power_mw":          points[POWER_BAND, VCTRL.index(CENTRE)]["power"] * 1e3,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
