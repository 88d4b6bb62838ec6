# ------------------------------------------------------------------------------
# spicerun.py   ngspice runs for the command benches
# ------------------------------------------------------------------------------

import fcntl
import hashlib
import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STORE = ROOT / "build" / "runs"
INCLUDE = re.compile(r'(?im)^\s*\.inc(?:lude)?\s+"?([^"\s]+)"?\s*$')
OUTPUT = re.compile(r"(?im)^\s*(?:wrdata\s+(\S+)|print\b.*>\s*(\S+))")
ERROR = re.compile(r"(?im)^\s*(error\b|fatal\b).*|simulation\(s\) aborted|timestep too small|unable to open input file"
                   r"|too (few|many) parameters for subcircuit|unknown subckt.*|could not find a valid modelname")


class BenchError(Exception):
    pass


class Corner:
    """The corner that signoff hands a command bench, from its environment."""

    def __init__(self, environ=os.environ):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD") if not environ.get(name)]
        if missing:
            raise BenchError(f"run this bench through signoff: {', '.join(missing)} not set")
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.name = environ.get("SIGNOFF_CORNER", "")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} does not exist")

    def includes(self, *levels):
        """The model header, the cells and the hand-written levels above them."""
        lines = [f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [f'.include "{ROOT / "spice" / level}"' for level in levels]
        return "\n".join(lines)


def run(folder, name, deck):
    """Write NAME.sp into folder, run it in batch, and return the log. Any ngspice error raises."""
    folder = Path(folder)
    path, log = folder / f"{name}.sp", folder / f"{name}.log"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          stdin=subprocess.DEVNULL, text=True, errors="replace")
    log.write_text(done.stdout)
    found = ERROR.search(done.stdout)
    if done.returncode != 0 or found:
        reason = found[0].strip() if found else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed on {path}: {reason[:200]} (log in {log})")
    return done.stdout


# ==============================================================================
# Stored runs
# ==============================================================================

def joined_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def split_library(text):
    """(top-level lines, {subcircuit name: its lines}) of a netlist."""
    top, library, current = [], {}, None
    for line in joined_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            current = words[1].lower()
            library[current] = [line]
        elif current is not None:
            library[current].append(line)
            if keyword == ".ends":
                current = None
        else:
            top.append(line)
    return top, library


def instance_model(line):
    """The subcircuit that an X line instantiates, or None for another element."""
    words = [word for word in line.split() if "=" not in word and not word.endswith(":")]
    if not words[0].lower().startswith("x") or len(words) < 2:
        return None
    return words[-1].lower()


def used_subcircuits(lines, library):
    """Every subcircuit of library that lines reach, through any depth of instances."""
    used, pending = set(), [instance_model(line) for line in lines]
    while pending:
        name = pending.pop()
        if name is None or name in used or name not in library:
            continue
        used.add(name)
        pending += [instance_model(line) for line in library[name][1:]]
    return sorted(used)


def run_key(deck):
    """A digest of all that a deck's run depends on: its own lines, the top-level lines of each
    file it includes, and the text of every subcircuit that it reaches. Comments are left out,
    and the netlists' lines are taken as ngspice reads them, so that signoff's copy of a cell and
    make fixture's give the same key."""
    top, library = [], {}
    for path in INCLUDE.findall(deck):
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise BenchError(f"{path}: can't be read for the run's key ({error})") from None
        included, found = split_library(text)
        top += included
        library |= found
    own = [line for line in joined_lines(deck) if not INCLUDE.match(line)]
    cells = [canonical(line) for name in used_subcircuits(own, library) for line in library[name]]
    digest = hashlib.sha256()
    for line in [" ".join(line.split()) for line in own] + [canonical(line) for line in top] + cells:
        digest.update(line.encode() + b"\n")
    return digest.hexdigest()[:32]


def canonical(line):
    """A netlist line as ngspice reads it: case, spacing and the name after .ends do not count."""
    words = line.lower().split()
    return ".ends" if words[0] == ".ends" else " ".join(words)


def outputs(deck):
    """The files that a deck writes (wrdata and print redirections)."""
    return sorted({first or second for first, second in OUTPUT.findall(deck)})


def run_stored(folder, name, deck, store=None):
    """run(), or a copy of an earlier run of the same key into folder.

    Benches that take the same measurements at a corner run each deck once: the first to reach
    it runs it under a file lock and stores its log and files, and the others wait and copy them.
    A failed run stores nothing, so the next one simulates.
    """
    folder = Path(folder)
    entry = Path(store or STORE) / run_key(deck)
    entry.mkdir(parents=True, exist_ok=True)
    files = outputs(deck)
    with open(entry / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        log = entry / "run.log"
        if log.is_file():
            missing = [file for file in files if not (entry / file).is_file()]
            if missing:
                raise BenchError(f"{entry} lacks the files {', '.join(missing)} of its run")
            (folder / f"{name}.sp").write_text(deck)
            shutil.copyfile(log, folder / f"{name}.log")
            for file in files:
                shutil.copyfile(entry / file, folder / file)
            return log.read_text()
        text = run(folder, name, deck)
        for file in files:
            if not (folder / file).is_file():
                raise BenchError(f"{name}: the run wrote no {file}")
            shutil.copyfile(folder / file, entry / file)
        shutil.copyfile(folder / f"{name}.log", log)
        return text
