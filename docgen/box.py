# ------------------------------------------------------------------------------
# box.py   Model bench over a grid of the box
# ------------------------------------------------------------------------------
"""Lists the points of the box for make box, then reads each point's signoff sim
log and run folder and writes doc/box.rst with the lines for the pending list."""

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

CORNERS  = ("tt", "ss", "ff")
TEMPS    = (-40, 27, 125)
SUPPLIES = (1.71, 1.89)
NEVER_US = 1000.0
BENCH    = "model"


@dataclass(frozen=True)
class Limit:
    label: str
    unit: str
    low: float = None
    high: float = None

    def holds(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)

    def text(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g}{unit}"
        if self.low is not None:
            return f"{self.low:g}{unit} at least"
        return f"{self.high:g}{unit} at most"


# Specification's limits, in table order
LIMITS = {
    "pm_min_deg":        Limit("phase margin", "deg", low=50),
    "bw_min_mhz":        Limit("least crossover", "MHz", low=3),
    "bw_max_mhz":        Limit("greatest crossover", "MHz", high=8),
    "unreached_points":  Limit("unreached lock points", "", high=0),
    "short_reach_cases": Limit("short-reach cold starts", "", high=0),
    "lock_time_us":      Limit("lock time", "us", high=10),
    "jitter_ps":         Limit("jitter", "ps", high=1.5),
}
COUNTS   = ("unreached_points", "short_reach_cases")
OVERLAP  = "pfd_reset_s"
GREATEST = ("bw_max_mhz", "unreached_points", "short_reach_cases", "lock_time_us", "jitter_ps", OVERLAP)

FIGURE_LINE  = re.compile(r"(\w+) = (\S+)")
SUMMARY_LINE = re.compile(rf"{BENCH} (\w+)((?: [\w.]+=\S+)*): (.*)")
FIGURE_LIST  = re.compile(r"\w+=\S+(?:, \w+=\S+)*(?: and \d+ more)?")
ERROR_LINE   = re.compile(rf"{BENCH} bench failed: |Traceback |[\w.]*(Error|Exception|Interrupt)\b")
COMMIT       = re.compile(r"[0-9a-f]{7,40}( with local changes)?")


class PointError(Exception):
    pass


# ==============================================================================
# Grid
# ==============================================================================

@dataclass(frozen=True)
class Point:
    corner: str
    temp: int
    vdd: float

    @property
    def name(self):
        temp = f"m{-self.temp}" if self.temp < 0 else str(self.temp)
        return f"{self.corner}_{temp}_{self.vdd:.2f}".replace(".", "v")

    @property
    def key(self):
        return f"box_{self.name}"

    def text(self):
        return f"{self.corner}, {self.temp} C, {self.vdd:.2f} V"


def grid():
    return [Point(corner, temp, vdd) for corner in CORNERS for temp in TEMPS for vdd in SUPPLIES]


# ==============================================================================
# Reading one point
# ==============================================================================

@dataclass
class Result:
    point: Point
    figures: dict = field(default_factory=dict)
    failure: str = None

    @property
    def misses(self):
        return [name for name, limit in LIMITS.items() if name in self.figures and not limit.holds(self.figures[name])]

    @property
    def status(self):
        if self.failure:
            return "failed"
        return "missed" if self.misses else "met"


def read_figures(text):
    """The model bench's figures that the box judges, from its own 'name = value' lines."""
    wanted = set(LIMITS)
    figures = {}
    for line in text.splitlines():
        line = line.strip()
        word = re.split(r"[\s=]", line, maxsplit=1)[0]
        if word not in wanted:
            continue
        match = FIGURE_LINE.fullmatch(line)
        if not match:
            raise PointError(f"unparsed figure line {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise PointError(f"unparsed figure line {line!r}") from None
        if not math.isfinite(value):
            raise PointError(f"{word} is {match.group(2)}")
        if word in COUNTS and (value < 0 or value != int(value)):
            raise PointError(f"{word} is {match.group(2)}, not a count")
        if word in figures:
            raise PointError(f"{word} is printed twice")
        figures[word] = value
    return figures


def signoff_fault(text, point):
    """None when signoff sim ran the bench to its end, else what went wrong."""
    summaries = [match for match in map(SUMMARY_LINE.fullmatch, map(str.strip, text.splitlines()))
                 if match and match.group(1) == point.corner]
    if len(summaries) != 1:
        lines = [line.strip() for line in text.splitlines() if line.strip()]
        last = lines[-1] if lines else "the log is empty"
        return f"signoff sim gave {len(summaries)} result lines for the bench ({last})"
    rest = summaries[0].group(3)
    return None if FIGURE_LIST.fullmatch(rest) else rest


def last_error(text):
    errors = [line.strip() for line in text.splitlines() if ERROR_LINE.match(line.strip())]
    return errors[-1] if errors else None


def check_conditions(header, point):
    """The run's model header must set the point's temperature and supply."""
    if not header.is_file():
        raise PointError(f"{header} does not exist")
    text = header.read_text(errors="replace")
    temps = re.findall(r"(?m)^\.temp\s+(\S+)\s*$", text)
    supplies = re.findall(r"(?m)^\.param\s+vdd\s*=\s*(\S+)\s*$", text)
    if len(temps) != 1 or len(supplies) != 1:
        raise PointError(f"{header} sets {len(temps)} temperatures and {len(supplies)} supplies, one each expected")
    try:
        temp, vdd = float(temps[0]), float(supplies[0])
    except ValueError:
        raise PointError(f"{header}: unparsed temperature {temps[0]!r} or supply {supplies[0]!r}") from None
    if abs(temp - point.temp) > 1e-6 or abs(vdd - point.vdd) > 1e-6:
        raise PointError(f"the bench ran at {temp:g} C and {vdd:g} V")


def read_overlap(params):
    """The PFD's overlap (s) from the point's fitted parameter set."""
    if not params.is_file():
        raise PointError(f"{params} does not exist")
    values = [line.split()[1:] for line in params.read_text(errors="replace").splitlines()
              if line.split()[:1] == [OVERLAP]]
    if len(values) != 1 or len(values[0]) != 1:
        raise PointError(f"{params} gives {OVERLAP} {len(values)} times, or not as one value")
    try:
        value = float(values[0][0])
    except ValueError:
        raise PointError(f"{params}: unparsed {OVERLAP} {values[0][0]!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise PointError(f"{params}: {OVERLAP} is {values[0][0]}")
    return value


def read_point(point, runs):
    """The point's figures from its bench log and parameter set, and why it failed, if it did."""
    runs = Path(runs)
    log = runs / f"{point.name}.log"
    if not log.is_file():
        return Result(point, failure=f"no log {log}, the point was not run")
    fault = signoff_fault(log.read_text(errors="replace"), point)

    result = Result(point)
    problems = []
    folders = sorted((runs / point.name / "spec" / BENCH).glob("*/command.log"))
    error = None
    if len(folders) != 1:
        problems.append(f"{len(folders)} bench logs in {runs / point.name}, one expected")
    else:
        folder = folders[0].parent
        text = folders[0].read_text(errors="replace")
        error = last_error(text)
        for step in (lambda: check_conditions(folder / "header.spice", point),
                     lambda: result.figures.update(read_figures(text)),
                     lambda: result.figures.update({OVERLAP: read_overlap(folder / "params.txt")})):
            try:
                step()
            except PointError as problem:
                problems.append(str(problem))

    # A failed bench gives its own last error line, since signoff quotes the first
    missing = [name for name in LIMITS if name not in result.figures]
    if fault:
        result.failure = error or fault
    elif problems:
        result.failure = problems[0]
    elif missing:
        result.failure = f"the bench log gives no {', '.join(missing)}"
    return result


def read_box(runs, points=None):
    return [read_point(point, runs) for point in (points or grid())]


# ==============================================================================
# Worst over the grid
# ==============================================================================

def worst(results):
    """Figure name to (value, point) over the points that ran, ties to the first in grid order."""
    order = {point: index for index, point in enumerate(grid())}
    ran = sorted((result for result in results if not result.failure),
                 key=lambda result: order.get(result.point, len(order)))
    found = {}
    for name in list(LIMITS) + [OVERLAP]:
        pick = max if name in GREATEST else min
        if ran:
            chosen = pick(ran, key=lambda result: result.figures[name])
            found[name] = (chosen.figures[name], chosen.point)
    return found


# ==============================================================================
# Document and pending lines
# ==============================================================================

def show(name, value):
    if value is None:
        return "none"
    if name == "lock_time_us":
        return "never" if value >= NEVER_US else f"{value:.2f}"
    if name in COUNTS:
        return f"{value:.0f}"
    if name == OVERLAP:
        return f"{value * 1e9:.3f}"
    if name == "pm_min_deg":
        return f"{value:.1f}"
    return f"{value:.2f}"


def label(name):
    return LIMITS[name].label if name in LIMITS else "PFD overlap"


def title(name):
    return label(name)[0].upper() + label(name)[1:]


def unit(name):
    return LIMITS[name].unit if name in LIMITS else "ns"


def show_unit(name, value):
    shown = show(name, value)
    return shown if shown in ("never", "none") or not unit(name) else f"{shown} {unit(name)}"


def with_unit(name, value):
    if name in COUNTS:
        return f"{show(name, value)} {label(name)}"
    return f"{label(name)} {show_unit(name, value)}"


def result_text(result):
    if result.failure:
        return f"failed, {result.failure}"
    if result.misses:
        return "misses " + ", ".join(LIMITS[name].label for name in result.misses)
    return "met"


def listing(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def pending_line(result, commit):
    """A row for the pending list, None for a point that meets every limit."""
    if result.status == "met":
        return None
    where = f"{result.point.text()} (model bench, make box on {commit})"
    if result.failure:
        return f"{result.point.key:<20}{where}: the point gave no result ({result.failure})"
    missed = [f"{with_unit(name, result.figures[name])} ({LIMITS[name].text()})" for name in result.misses]
    others = [with_unit(name, result.figures[name]) for name in list(LIMITS) + [OVERLAP]
              if name not in result.misses]
    return f"{result.point.key:<20}{where}: misses {listing(missed)}, with {listing(others)}"


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def heading(text, rule="="):
    return [text, rule * len(text), ""]


def document(results, commit):
    counts = {status: sum(result.status == status for result in results) for status in ("met", "missed", "failed")}
    lines = [f".. Generated by make box (docgen/box.py) on commit {commit}; do not edit by hand.", "",
             "=" * 34, "Limtank model bench over the box", "=" * 34, ""]

    lines += heading("1. Grid")
    lines += [f"The model bench was run by ``make box`` on commit {commit} at {len(results)} points of the box,"
              " every combination of the process corners tt, ss and ff with -40, 27 and 125 C and with 1.71 and"
              " 1.89 V. Each point keeps its corner's process and passives and moves temperature and supply"
              " (``signoff sim signoff/limtank.toml model --corner ss --at temp=-40 --at vdd=1.71``). The bench"
              " measures every block at the point, fits the real-number model to those runs, analyses the loop"
              " over the reference grid at every band and count that the search can end on, and runs the cold"
              " starts and the noise budget. The oscillator core is its extracted layout and the other blocks"
              " are schematics. The warm-up run at the other end of the temperature range is left out"
              " (LIMTANK_WARMUP=off), so the grid gives no warm-up figures.", ""]
    lines += ["A point is judged against the limits below, the specification's rows on the model bench's"
              " figures together with no unreached lock point and no cold start short of reach.", ""]
    lines += table(["Figure", "Bench figure", "Limit"],
                   [[title(name), f"``{name}``", limit.text()] for name, limit in LIMITS.items()])

    lines += heading("2. Results")
    lines += ["The table gives each point's figures. A lock time of never means that a cold start did not lock"
              " or ended in cal_fail. The PFD overlap is the reset width at zero phase error in the point's"
              " fitted parameter set. A point whose bench failed, or whose log lacks a figure or gives it in a"
              " form that can't be read, reads as failed with the reason.", ""]
    header = ["Corner", "Temperature (C)", "Supply (V)", "Margin (deg)", "Crossover (MHz)", "Unreached",
              "Short reach", "Lock (us)", "Jitter (ps)", "PFD overlap (ns)", "Result"]
    rows = []
    for result in results:
        value = result.figures.get
        crossover = "none" if value("bw_min_mhz") is None and value("bw_max_mhz") is None else \
            f"{show('bw_min_mhz', value('bw_min_mhz'))} to {show('bw_max_mhz', value('bw_max_mhz'))}"
        rows.append([result.point.corner, f"{result.point.temp}", f"{result.point.vdd:.2f}",
                     show("pm_min_deg", value("pm_min_deg")), crossover,
                     show("unreached_points", value("unreached_points")),
                     show("short_reach_cases", value("short_reach_cases")),
                     show("lock_time_us", value("lock_time_us")), show("jitter_ps", value("jitter_ps")),
                     show(OVERLAP, value(OVERLAP)), result_text(result)])
    lines += table(header, rows)
    lines += [f"Of the {len(results)} points, {counts['met']} met every limit, {counts['missed']} missed at least"
              f" one and {counts['failed']} failed. For every point that missed a limit or failed, make box prints"
              " a row for the pending list under the key box_CORNER_TEMP_SUPPLY (for example box_tt_m40_1v71,"
              " with m for a negative temperature and v for the supply's decimal point).", ""]

    lines += heading("3. Worst over the grid")
    found = worst(results)
    ran = len(results) - counts["failed"]
    if not found:
        lines += ["No point ran to its end, so no worst figure is given.", ""]
    else:
        left = f", and the {counts['failed']} failed points are left out" if counts["failed"] else ""
        lines += [f"The worst of each figure over the {ran} points that ran is given below with its point{left}.", ""]
        rows = [[title(name), show_unit(name, value), point.text()]
                for name, (value, point) in found.items()]
        lines += table(["Figure", "Worst", "Point"], rows)
    return "\n".join(lines)


# ==============================================================================
# Command line
# ==============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser()
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("points", help="print each point as: corner temperature supply name")
    write = commands.add_parser("write", help="read the runs and write the document")
    write.add_argument("--commit", required=True, help='short hash, or "HASH with local changes"')
    write.add_argument("--runs", default="build/box")
    write.add_argument("--document", default="doc/box.rst")
    args = parser.parse_args(argv)

    if args.command == "points":
        for point in grid():
            print(f"{point.corner} {point.temp} {point.vdd:.2f} {point.name}")
        return 0

    if not COMMIT.fullmatch(args.commit):
        print(f"box.py: {args.commit!r} is not a commit", file=sys.stderr)
        return 2
    results = read_box(args.runs)
    Path(args.document).write_text(document(results, args.commit) + "\n")
    pending = [line for line in (pending_line(result, args.commit) for result in results) if line]
    (Path(args.runs) / "pending.txt").write_text("".join(line + "\n" for line in pending))
    print(f"wrote {args.document}: " + ", ".join(f"{result.point.name} {result.status}" for result in results))
    print(f"rows for signoff/pending ({len(pending)}, also in {Path(args.runs) / 'pending.txt'}):")
    for line in pending:
        print(line)
    return 1 if any(result.failure for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
