#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# logic.py   Logic bench around the model, and the reset test
# ------------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT          = Path(__file__).resolve().parents[1]
CORNERS       = ("tt", "ss", "ff")
BENCH_FIGURES = ("failures", "cases", "worst_lock_time_us")
FIGURE        = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
VERILATOR     = ["verilator", "--binary", "--timing", "--timescale", "1ns/1ps", "-O3", "-Wno-ZERODLY",
                 "-CFLAGS", "-O2", "-Irtl"]


class BenchError(Exception):
    pass


# ==============================================================================
# Printed figures
# ==============================================================================

def figures(text, names, source):
    """The figures printed as 'name = number', each once; a missing, repeated or garbled one raises."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match[1] not in names:
            continue
        if match[1] in found:
            raise BenchError(f"{source} prints {match[1]} twice")
        try:
            found[match[1]] = float(match[2])
        except ValueError:
            raise BenchError(f"{source} prints {match[1]} as {match[2]!r}, not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{source} prints no {', '.join(missing)}")
    return found


# ==============================================================================
# Runs
# ==============================================================================

def run(command, log, what):
    done = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                          text=True, errors="replace")
    Path(log).write_text(done.stdout)
    if done.returncode != 0:
        tail = "\n".join(done.stdout.splitlines()[-5:])
        raise BenchError(f"{what} failed with exit code {done.returncode} (log in {log}):\n{tail}")
    return done.stdout


def build(folder):
    model = sorted(path for path in (ROOT / "model").glob("*.sv") if path.name not in ("limtank_params.sv", "model_run.sv"))
    sources = [ROOT / "model" / "limtank_params.sv", *model, ROOT / "benches" / "logic_bench.sv", ROOT / "rtl" / "pll_ctrl.sv"]
    command = VERILATOR + ["--top-module", "logic_bench", "-Mdir", str(folder / "obj"), "-o", "logic_bench"] + [str(path) for path in sources]
    run(command, folder / "build.log", "the Verilator build")
    return folder / "obj" / "logic_bench"


def bench(binary, params, folder):
    name = params.stem
    text = run([str(binary), f"+params={params}"], folder / f"logic_bench_{name}.log", f"the logic bench with {params}")
    for line in text.splitlines():
        if " FAIL " in line or line.startswith("ASSERT"):
            print(f"{name}: {line}")
    found = figures(text, BENCH_FIGURES, f"the logic bench with {params}")
    print(f"{name}: {found['failures']:.0f} failures in {found['cases']:.0f} cases, "
          f"worst cold start lock {found['worst_lock_time_us']:.3f} us")
    return found


def main(arguments):
    parameter_files = [Path(argument).resolve() for argument in arguments] or \
                      [ROOT / "model" / "params" / f"{corner}.txt" for corner in CORNERS]
    missing = [str(path) for path in parameter_files if not path.is_file()]
    if missing:
        raise BenchError(f"no model parameter file {', '.join(missing)}")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench")
    folder.mkdir(parents=True, exist_ok=True)

    binary = build(folder)
    results = [bench(binary, params, folder) for params in parameter_files]
    reset = figures(run(["make", "-s", "logic-reset"], folder / "logic_reset.log", "make logic-reset"),
                    ("reset_unknowns",), "make logic-reset")

    print(f"failures = {sum(result['failures'] for result in results):.0f}")
    print(f"cases = {sum(result['cases'] for result in results):.0f}")
    print(f"worst_lock_time_us = {max(result['worst_lock_time_us'] for result in results):.3f}")
    print(f"reset_unknowns = {reset['reset_unknowns']:.0f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BenchError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
