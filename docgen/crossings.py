# ------------------------------------------------------------------------------
# crossings.py   Shortest block benches at the crossing corners
# ------------------------------------------------------------------------------
"""Runs each block's shortest bench with signoff sim at the crossing corners of
benches/crossings.toml and writes the rows that signoff prints into one table."""

import argparse
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG    = "benches/crossings.toml"
CROSSINGS = ["ss_cold", "ff_hot", "tt_rc_high", "tt_rc_low"]

# Shortest bench of each block, and the model bench for the loop's rows
BENCHES = {
    "pfd_cp":         "ref_buffer, pfd, charge_pump, loop_filter",
    "divider":        "cml_div2, cml_to_cmos, tspc_div2, cml_buffer",
    "lock_window":    "lock_window",
    "vco_bias_start": "vco_bias, bias_cgm, loop_filter, with the extracted core running",
    "vco_bias_count": "vco_bias, bias_cgm, loop_filter, with the extracted core running",
    "vco":            "vco_core (extracted), vco_coil",
    "vco_noise":      "vco_core (extracted), vco_bias",
    "model":          "every block, through the fitted model",
    "loop":           "every block on transistors, and the settling run",
}

# The loop bench runs at the two crossings of process and temperature alone, and the pump's
# mismatch samples with it
BENCH_CORNERS = {"loop": ["ss_cold", "ff_hot"]}
SAMPLES       = {"pfd_cp": 10}

CORNER_TEXT = {
    "ss_cold":    "ss, 1.71 V, -40 C, high R and C",
    "ff_hot":     "ff, 1.71 V, 125 C, low R and C",
    "tt_rc_high": "tt, 1.8 V, 27 C, high R and C",
    "tt_rc_low":  "tt, 1.8 V, 27 C, low R and C",
}

ROW_LINE = re.compile(r"^row (\w+), ([^:]+): (.*)$")


# ==============================================================================
# Reading signoff's row lines
# ==============================================================================

def parse_rows(text):
    """Row name to (status, figure text) from the 'row ...' lines of signoff sim."""
    rows = {}
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        match = ROW_LINE.match(line.strip())
        if not match:
            raise ValueError(f"unparsed row line: {line!r}")
        name, status, figure = match.groups()
        figure = re.sub(r" at \S+$", "", figure.strip())
        rows[name] = (status.strip(), figure)
    return rows


# ==============================================================================
# One bench at one crossing
# ==============================================================================

def run_one(bench, corner, out, commit):
    """Runs one bench at one crossing and keeps its output, exit code, time and commit."""
    folder = out / f"{bench}.{corner}"
    samples = str(SAMPLES.get(bench, 0))
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", samples, "-j", "1",
               "--out", str(folder)]
    start = time.time()
    result = subprocess.run(command, capture_output=True, text=True)
    minutes = (time.time() - start) / 60
    (out / f"{bench}.{corner}.log").write_text(
        f"exit {result.returncode} minutes {minutes:.2f} commit {commit}\n" + result.stdout + result.stderr)
    return bench, corner


def read_one(bench, corner, out):
    """Rows, the failure if any, the minutes and the commit of one kept run."""
    log = out / f"{bench}.{corner}.log"
    if not log.exists():
        return {}, "not run", 0.0, None
    header, _, text = log.read_text().partition("\n")
    match = re.match(r"exit (-?\d+) minutes ([\d.]+) commit (.+)$", header)
    if not match:
        return {}, f"garbled log header {header!r}", 0.0, None
    code, minutes, commit = int(match.group(1)), float(match.group(2)), match.group(3)
    try:
        rows = parse_rows(text)
    except ValueError as error:
        return {}, str(error), minutes, commit
    # signoff sim exits 1 on a missed row too, so a run fails only where a row has no value
    unmeasured = [figure for status, figure in rows.values() if status == "not measured"]
    problem = None
    if unmeasured:
        problem = "the bench gave no value: " + unmeasured[0]
    elif not rows:
        tail = [line for line in text.splitlines() if line.strip()][-2:]
        problem = "signoff sim exited %d with no row line: %s" % (code, " / ".join(tail))
    return rows, problem, minutes, commit


# ==============================================================================
# Table
# ==============================================================================

def commit_text():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    return head + (" with uncommitted changes" if dirty else "")


def corners_of(bench):
    return BENCH_CORNERS.get(bench, CROSSINGS)


def write_table(results, path, command):
    commits = sorted({result[3] for result in results.values() if result[3]})
    commit = " and ".join(commits) if commits else "no commit"
    lines = [
        ".. Generated by make crossings (docgen/crossings.py); do not edit by hand.",
        "",
        "Crossing corners",
        "================",
        "",
        f"Each block's shortest bench was run once with ``signoff sim`` at the four crossing corners"
        f" by ``{command}`` on commit {commit}, and the loop bench at ss_cold and ff_hot. The"
        " oscillator core is its extracted layout and the other blocks are schematics. Mismatch"
        " samples were run for pfd_cp alone (10 at each crossing). Status is the one that signoff"
        " printed for the row.",
        "",
    ]
    lines += ["The crossing corners are listed below.", "", ".. list-table::", "   :header-rows: 1", "",
              "   * - Corner", "     - Process, supply, temperature, passives"]
    for corner in CROSSINGS:
        lines += [f"   * - {corner}", f"     - {CORNER_TEXT[corner]}"]
    lines.append("")

    for bench, blocks in BENCHES.items():
        lines += [bench, "-" * len(bench), "",
                  f"The {bench} bench ({blocks}) gave these rows.", ""]
        corners = corners_of(bench)
        names = []
        for corner in corners:
            rows = results[(bench, corner)][0]
            names += [name for name in rows if name not in names]
        lines += [".. list-table::", "   :header-rows: 1", "", "   * - Row"]
        lines += [f"     - {corner}" for corner in corners]
        for name in names:
            lines.append(f"   * - {name}")
            for corner in corners:
                rows = results[(bench, corner)][0]
                if name in rows:
                    status, figure = rows[name]
                    lines.append(f"     - {figure}, {status}")
                else:
                    lines.append("     - no figure")
        lines.append("")
        failures = [(corner, results[(bench, corner)][1]) for corner in corners if results[(bench, corner)][1]]
        for corner, problem in failures:
            lines += [f"The run at {corner} failed: {problem}", ""]
        times = ", ".join(f"{corner} {results[(bench, corner)][2]:.1f}" for corner in corners)
        lines += [f"Run minutes: {times}.", ""]
    path.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--table", default="doc/crossings.rst")
    parser.add_argument("--bench", nargs="*", default=list(BENCHES))
    args = parser.parse_args()

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    commit = commit_text()

    # Longest benches first, so the pool ends together
    order = ["loop", "model", "vco", "pfd_cp", "vco_bias_count", "vco_bias_start", "lock_window", "vco_noise", "divider"]
    jobs = [(bench, corner) for bench in args.bench for corner in corners_of(bench)]
    jobs.sort(key=lambda job: order.index(job[0]) if job[0] in order else len(order))
    with ThreadPoolExecutor(args.jobs) as pool:
        for bench, corner in pool.map(lambda job: run_one(*job, out, commit), jobs):
            print(f"{bench} {corner} done", flush=True)

    # Every kept run goes in the table, also those of an earlier invocation
    results = {(bench, corner): read_one(bench, corner, out) for bench in BENCHES for corner in corners_of(bench)}
    write_table(results, Path(args.table), "make crossings")
    failed = [job for job, result in results.items() if result[1]]
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
