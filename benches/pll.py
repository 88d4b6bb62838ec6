#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pll.py   Model and loop benches of the whole PLL
# ------------------------------------------------------------------------------

import copy
import fcntl
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path[:0] = [str(Path(__file__).resolve().parent), str(Path(__file__).resolve().parents[1] / "model")]
import loop_analysis  # noqa: E402
import model_fit  # noqa: E402
from loop_analysis import LoopError  # noqa: E402
from model_fit import ParameterError  # noqa: E402
from spicerun import ROOT, BenchError, Corner  # noqa: E402
from waveform import MeasureError  # noqa: E402

SIMULATOR     = ROOT / "build" / "model" / "limtank_sim"
COMMITTED     = ROOT / "model" / "params"
FREF_LOW      = 121.9e6
FREF_HIGH     = 128.1e6
FREF_EXTRA    = (125.78e6, 123.25e6)
SWEEP_COUNT   = 40
PHASES        = 4
NEVER_US      = 1000.0
SPARE_MHZ     = 20.0
TEMP_ENDS     = (-40.0, 125.0)
WARMUP_FOLDER = "warmup"
ANALYSIS_TEMP = re.compile(r"Doing analysis at TEMP = (\S+)")


class ModelError(Exception):
    pass


FAILURES = (BenchError, MeasureError, LoopError, ParameterError, ModelError)


# ==============================================================================
# Model simulator
# ==============================================================================

def build_simulator():
    """make model-sim, one build at a time across corners run side by side."""
    lock_path = ROOT / "build" / "model.lock"
    lock_path.parent.mkdir(parents=True, exist_ok=True)
    with open(lock_path, "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        done = subprocess.run(["make", "-C", str(ROOT), "model-sim"], stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True)
    if done.returncode != 0 or not SIMULATOR.is_file():
        raise ModelError(f"make model-sim failed:\n{done.stdout[-2000:]}")


def simulate(folder, name, arguments):
    """One run of the model simulator; an assertion or a non-zero exit raises."""
    done = subprocess.run([str(SIMULATOR)] + arguments, cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, errors="replace")
    (Path(folder) / f"{name}.log").write_text(done.stdout)
    asserted = [line for line in done.stdout.splitlines() if line.startswith("ASSERT")]
    if done.returncode != 0 or asserted:
        reason = asserted[0] if asserted else f"exit code {done.returncode}"
        raise ModelError(f"model run {name} failed: {reason[:200]} (log in {folder}/{name}.log)")
    return done.stdout


CASE = re.compile(r"^case fref=(\S+) phase=(\d+) band=(\d+) lock=([01]) cal_fail=([01]) "
                  r"lock_time_us=(\S+) reach_mhz=(\S+)\s*$")
SUMMARY = re.compile(r"^sweep cases=(\d+) failures=(\d+) worst_lock_time_us=(\S+)\s*$")


def parse_sweep(text, count, phases):
    """Case records of one sweep, checked against its summary line."""
    cases, summaries = [], []
    for line in text.splitlines():
        if line.startswith("case "):
            found = CASE.match(line)
            if not found:
                raise ModelError(f"unparsed case line: {line!r}")
            fref, phase, band, lock, fail, time, reach = found.groups()
            cases.append({"fref": float(fref), "phase": int(phase), "band": int(band), "lock": lock == "1",
                          "cal_fail": fail == "1", "lock_time_us": float(time), "reach_mhz": float(reach)})
        elif line.startswith("sweep "):
            found = SUMMARY.match(line)
            if not found:
                raise ModelError(f"unparsed sweep line: {line!r}")
            summaries.append(found.groups())
    if len(cases) != count * phases or len(summaries) != 1 or int(summaries[0][0]) != len(cases):
        raise ModelError(f"the sweep gave {len(cases)} cases and {len(summaries)} summary lines, "
                         f"{count * phases} and 1 expected")
    # The model also fails a locked case whose band reaches less than SPARE_MHZ past the target
    failures = sum(not case["lock"] or case["cal_fail"] or case["reach_mhz"] < SPARE_MHZ for case in cases)
    if int(summaries[0][1]) != failures:
        raise ModelError(f"the sweep counts {summaries[0][1]} failures, its cases show {failures}")
    return cases


def lock_time(cases):
    """Worst lock time over the cases, a case that never locks or fails calibration counted as NEVER_US."""
    if not cases:
        raise ModelError("no sweep case to judge")
    times = [case["lock_time_us"] if case["lock"] and not case["cal_fail"] else NEVER_US for case in cases]
    if not all(np.isfinite(times)) or min(times) <= 0:
        raise ModelError("a lock time is not finite and positive")
    return max(times)


def cold_start(folder, params_file):
    """Cold starts at SWEEP_COUNT reference frequencies, FREF_EXTRA among them, PHASES counter phases each."""
    runs = [("sweep", FREF_LOW, FREF_HIGH, SWEEP_COUNT - len(FREF_EXTRA))]
    runs += [(f"sweep_{index}", hertz, hertz, 1) for index, hertz in enumerate(FREF_EXTRA)]
    cases = []
    for name, low, high, count in runs:
        text = simulate(folder, name, [f"+params={params_file}", "+mode=sweep", f"+fref_low={low:.6f}",
                                       f"+fref_high={high:.6f}", f"+count={count}", f"+phases={PHASES}"])
        cases += parse_sweep(text, count, PHASES)
    return cases


def unanalysed(params, cases):
    """Cold-start cases whose band is not among those that the loop analysis visits at their reference."""
    if not cases:
        raise ModelError("no sweep case to compare with the loop analysis")
    return [case for case in cases
            if case["band"] not in {band for band, _ in loop_analysis.search_outcomes(params, case["fref"])}]


def step_response(folder, params_file, record, vctrl, cycles):
    """The model's phase error at each reference cycle from the transistor loop's start."""
    out = Path(folder) / "step.txt"
    simulate(folder, "step", [f"+params={params_file}", "+mode=step", f"+fref={record['fref']:.6f}",
                              f"+band={int(record['band'])}", f"+trim={int(record['trim'])}",
                              f"+vctrl={vctrl:.6f}", f"+start_error={record['start_error_s']:.6g}",
                              f"+cycles={cycles}", f"+out={out}"])
    try:
        table = np.loadtxt(out, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"{out}: can't be read ({error})") from None
    if table.shape[1] != 3 or table.shape[0] < cycles or not np.all(np.isfinite(table)):
        raise ModelError(f"{out}: expected {cycles} rows of 3 finite columns, found {table.shape}")
    return table[:, 0] - table[0, 0], table[:, 1]


def step_error(model_errors, transistor_errors, step):
    """Largest difference of the two phase-error records cycle by cycle, as a share (%) of the step."""
    model_errors, transistor_errors = np.asarray(model_errors, float), np.asarray(transistor_errors, float)
    cycles = min(model_errors.size, transistor_errors.size)
    if cycles < 10 or step == 0 or not np.isfinite(step):
        raise ModelError(f"{cycles} cycles to compare with a step of {step!r}")
    difference = model_errors[:cycles] - transistor_errors[:cycles]
    if not np.all(np.isfinite(difference)):
        raise ModelError("a phase error in the compared cycles is not finite")
    return float(100 * np.max(np.abs(difference)) / abs(step))


# ==============================================================================
# Benches
# ==============================================================================

def fitted(corner):
    """Block measurements, the parameter file and the loop analysis over the reference grid at the corner."""
    params = model_fit.measure(corner)
    params_file = corner.folder / "params.txt"
    model_fit.write_params(params_file, params, "benches/pll.py (model bench)")
    model_fit.read_params(params_file)
    trims = loop_analysis.read_trims()
    results, worst, unreached = loop_analysis.analyse(params, trims)
    figures = Figures()
    figures.update(worst)
    figures["lock_points"] = len(results)
    figures["unreached_points"] = len(unreached)
    figures["coarse_gain_points"] = sum(not result["dense"] for result in results)
    rows = ["fref_hz,band,count,trim,vctrl_v,kvco_hz_per_v,c2_f,half,offset_ps,icp_a,bw_hz,pm_deg"]
    rows += [f"{r['fref']:.6g},{r['band']},{r['count']},{r['trim']},{r['vctrl']:.4f},{r['kvco']:.5g},{r['c2']:.5g},"
             f"{'both' if r['both'] else r['half']},{r['offset_s'] * 1e12:.2f},{r['icp']:.5g},{r['bw_hz']:.5g},"
             f"{r['pm_deg']:.4f}" for r in results]
    rows += [f"{point['fref']:.6g},{point['band']},{point['count']},,,,,,,,," for point in unreached]
    (corner.folder / "lock_points.csv").write_text("\n".join(rows) + "\n")
    return params, params_file, trims, results, figures


def committed_difference(params, corner_name, folder=COMMITTED):
    """Largest relative difference (%) of the fit from the committed parameter set of its corner,
    which the logic bench and the trim fit read, and None with the reason where no committed set
    exists for the fit's corner, supply and temperature."""
    path = Path(folder) / f"{corner_name}.txt"
    if not path.is_file():
        return None, f"no committed set for corner {corner_name!r}"
    committed = model_fit.read_params(path)
    reason = model_fit.comparable(params, committed)
    if reason:
        return None, reason
    return model_fit.set_difference(params, committed), None


def nominal_loop(params, trims):
    """The loop at the lock point nearest mid window for a 125 MHz reference."""
    points = [point for point in loop_analysis.lock_points(params, loop_analysis.FREF_MIDDLE)
              if point["vctrl"] is not None]
    if not points:
        raise ModelError("no band that the search can choose at 125 MHz reaches 4.0 GHz")
    nearest = min(points, key=lambda point: (abs(point["vctrl"] - params["vmid_v"]), point["band"]))
    values = loop_analysis.loop_values(params, nearest, loop_analysis.trim_for(trims, nearest))
    values |= {"divider_delay_s": params["divider_delay_s"], "pfd_reset_s": params["pfd_reset_s"]}
    return values


# ==============================================================================
# Warm-up after lock
# ==============================================================================

def far_end(temp):
    """The other end of the temperature range from a corner at one end, None inside the range."""
    if temp in TEMP_ENDS:
        return TEMP_ENDS[1] if temp == TEMP_ENDS[0] else TEMP_ENDS[0]
    if TEMP_ENDS[0] < temp < TEMP_ENDS[1]:
        return None
    raise ModelError(f"the corner's {temp:g} C lies outside the {TEMP_ENDS[0]:g} to {TEMP_ENDS[1]:g} C range")


def check_temperature(folder, temp):
    """Every ngspice log in folder ran at temp, and at least one says so."""
    found = [(path.name, float(value)) for path in sorted(Path(folder).glob("*.log"))
             for value in ANALYSIS_TEMP.findall(path.read_text(errors="replace"))]
    if not found:
        raise ModelError(f"no ngspice log in {folder} gives its analysis temperature")
    wrong = [name for name, value in found if abs(value - temp) > 1e-6]
    if wrong:
        raise ModelError(f"{wrong[0]} ran at another temperature than {temp:g} C")


WARMUP_HEADER = ("calibrated_c,read_c,fref_hz,band,count,trim,calibrated_vctrl_v,calibrated_bw_hz,calibrated_pm_deg,"
                 "vctrl_v,kvco_hz_per_v,c2_f,icp_a,bw_hz,pm_deg")


def warmup_row(point, ends, reached):
    """One line of warmup_points.csv, the read columns empty for a band that does not reach."""
    calibrated = ends[point["calibrated"]]
    read = ends["hot" if point["calibrated"] == "cold" else "cold"]
    line = f"{calibrated:g},{read:g},{point['fref']:.6g},{point['band']},{point['count']},{point['trim']},"
    if not reached:
        return line + f"{point['vctrl']:.4f},{point['bw_hz']:.5g},{point['pm_deg']:.4f},,,,,,"
    return line + (f"{point['calibrated_vctrl']:.4f},{point['calibrated_bw_hz']:.5g},{point['calibrated_pm_deg']:.4f},"
                   f"{point['vctrl']:.4f},{point['kvco']:.5g},{point['c2']:.5g},{point['icp']:.5g},"
                   f"{point['bw_hz']:.5g},{point['pm_deg']:.4f}")


def warmup_figures(folder, temps, params, far_file, trims):
    """Drift figures of the corner's own set against the far end's file, with the points in
    warmup_points.csv. temps: the corner's temperature and the far end's."""
    far = model_fit.read_params(far_file)
    cold, hot = (params, far) if temps[0] < temps[1] else (far, params)
    ends = {"cold": min(temps), "hot": max(temps)}
    results, worst, unreached = loop_analysis.warmup(cold, hot, trims)
    rows = [WARMUP_HEADER] + [warmup_row(result, ends, True) for result in results]
    rows += [warmup_row(point, ends, False) for point in unreached]
    (Path(folder) / "warmup_points.csv").write_text("\n".join(rows) + "\n")
    return {"warmup_points": len(results), "warmup_unreached_points": len(unreached),
            "warmup_bw_min_mhz": worst["bw_min_mhz"], "warmup_bw_max_mhz": worst["bw_max_mhz"],
            "warmup_pm_min_deg": worst["pm_min_deg"]}


def warmup(corner, params, trims):
    """The blocks measured again at the far end of the temperature range, and the loop read
    there after calibrating at either end. No figures at a corner inside the range."""
    temp = corner.temperature()
    if os.environ.get("LIMTANK_WARMUP", "on") == "off":
        print("warm-up: not run, LIMTANK_WARMUP is off", flush=True)
        return {}
    other = far_end(temp)
    if other is None:
        print(f"warm-up: {temp:g} C is inside the temperature range, no drift figures", flush=True)
        return {}
    far_corner = corner.at_temperature(other, corner.folder / WARMUP_FOLDER)
    far_file = far_corner.folder / "params.txt"
    far_file.unlink(missing_ok=True)
    model_fit.write_params(far_file, model_fit.measure(far_corner), "benches/pll.py (model bench, warm-up)")
    check_temperature(far_corner.folder, other)
    return warmup_figures(corner.folder, (temp, other), params, far_file, trims)


def model_bench(corner):
    try:
        import noise_budget
    except ImportError as error:
        raise ModelError(f"the noise budget can't be imported ({error})") from None
    params, params_file, trims, results, figures = fitted(corner)

    # Noise budget and the warm-up's far end beside the cold starts, which run in Verilator
    with ThreadPoolExecutor(2) as pool:
        noise_run = pool.submit(noise_budget.budget, corner, nominal_loop(params, trims))
        warm_run = pool.submit(warmup, corner, params, trims)
        build_simulator()
        cases = cold_start(corner.folder, params_file)
        figures["lock_time_us"] = lock_time(cases)
        figures["short_reach_cases"] = sum(case["reach_mhz"] < SPARE_MHZ for case in cases)
        figures["unanalysed_bands"] = len(unanalysed(params, cases))
        noise = noise_run.result()
        warm = warm_run.result()
    figures["jitter_ps"] = noise["jitter_ps"]
    figures.update({name: value for name, value in noise.items() if name.startswith("share_")})
    figures.update(warm)

    # Last, so that a stale or garbled committed set leaves every other figure printed
    difference, reason = committed_difference(params, corner.name, COMMITTED)
    if difference is None:
        print(f"set_difference_pct: not comparable, {reason}", flush=True)
    else:
        figures["set_difference_pct"] = difference
    return figures


def filter_c2(folder):
    """The loop filter's own C2, from the filter admittance that the block measurements printed."""
    log = (Path(folder) / "pump.log").read_text()
    low, = model_fit.echoed(log, "filter_low", 1)
    high, = model_fit.echoed(log, "filter_high", 1)
    return model_fit.filter_elements((2 * np.pi * 1e3, *low), (2 * np.pi * 1e9, *high))[2]


def loop_fit(corner, band):
    """Block measurements of the settling run and the model's step response, with the tuning curve
    of the locked band alone, and the parameter file of the step response."""
    params = model_fit.measure(corner, bands=[band])
    params_file = corner.folder / "params.txt"
    model_fit.write_params(params_file, params, "benches/pll.py (loop bench)", bands=[band])
    model_fit.read_params(params_file, bands=[band])
    return params, params_file


def loop_bench(corner):
    import loop

    # Two runs serve in place of one whole settling run on transistors, which takes over 30 CPU
    # minutes a corner. The lock point sweep on transistors runs first, in its own folder, and
    # its band's block measurements follow beside the free run of the whole loop deck. The
    # settling run with the behavioural oscillator and dividers fitted at the corner then gives
    # the static phase error, and the ten locked cycles on transistors and their pump-off twin
    # start from both, side by side with the model's step response.
    transistor_corner = copy.copy(corner)
    transistor_corner.folder = corner.folder / "transistor"
    transistor_corner.folder.mkdir(parents=True, exist_ok=True)
    pool = ThreadPoolExecutor(2)
    try:
        band, guess, gain, fine = loop.lock_point(transistor_corner)
        free_run = pool.submit(loop.free_run, transistor_corner, band, guess, gain)
        params, params_file = loop_fit(corner, band)
        table = model_fit.tuning_table(params)

        # The settling run's fb copies the divider's edge from the free run
        result = Figures()
        free = free_run.result()
        settled, record = loop.settle(corner, {"band": band, "fine": fine, "fb_rise": free["fb_rise"]}, params,
                                      filter_c2(corner.folder))
        result.update(settled)
        lock = {"band": band, "vctrl": free["preset"], "gain": gain, "fine": fine, "free": free}
        locked_run = pool.submit(loop.locked, transistor_corner, lock, record["static_error_s"], params, result)

        # The model starts in lock at its own vctrl for the band, because the settling run's
        # oscillator follows the fine sweep rather than the tuning table
        grid, values = table[int(record["band"])]
        vctrl = loop_analysis.solve_vctrl(grid, values, loop_analysis.RATIO * record["fref"])
        if vctrl is None:
            raise ModelError(f"band {record['band']} of the model does not reach {record['fref'] * 32 / 1e9:.4f} GHz")
        build_simulator()
        times, model_errors = step_response(corner.folder, params_file, record, vctrl, len(record["phase_error_s"]))
        settle_errors = np.asarray(record["phase_error_s"], float)
        np.savetxt(corner.folder / "step_compare.csv",
                   np.column_stack([times[:settle_errors.size], model_errors[:settle_errors.size],
                                    settle_errors[:times.size]]),
                   delimiter=",", header="ref_edge_s,model_phase_error_s,settling_run_phase_error_s", comments="")
        result["step_error_pct"] = step_error(model_errors, settle_errors, record["start_error_s"])
        result["step_vctrl_offset_mv"] = (vctrl - record["vctrl"]) * 1e3
        locked_run.result()
    finally:
        pool.shutdown(wait=False, cancel_futures=True)
    return result


class Figures(dict):
    """Figures printed as soon as they are known, so that a later failure still shows them in the log."""

    def __setitem__(self, name, value):
        super().__setitem__(name, value)
        print(f"{name} = {value:.6g}", flush=True)

    def update(self, other):
        for name, value in other.items():
            self[name] = value


def main():
    modes = {"model": model_bench, "loop": loop_bench}
    if len(sys.argv) != 2 or sys.argv[1] not in modes:
        sys.exit("usage: pll.py model|loop")
    try:
        modes[sys.argv[1]](Corner())
    except FAILURES as error:
        print(f"{sys.argv[1]} bench failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
