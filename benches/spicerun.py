# ------------------------------------------------------------------------------
# spicerun.py   ngspice runs for the command benches
# ------------------------------------------------------------------------------

import copy
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TEMP_LINE = re.compile(r"^[ \t]*\.temp\b.*$", re.IGNORECASE | re.MULTILINE)
TEMP_OPTION = re.compile(r"^[ \t]*\.options?\b.*\btemp\s*=", re.IGNORECASE | re.MULTILINE)
ERROR = re.compile(r"(?im)^\s*(error\b|fatal\b).*|simulation\(s\) aborted|timestep too small|unable to open input file"
                   r"|too (few|many) parameters for subcircuit|unknown subckt.*|could not find a valid modelname")


class BenchError(Exception):
    pass


def header_temperature(text):
    """Temperature (C) that a model header sets on its .temp line, or None when it has none."""
    if TEMP_OPTION.search(text):
        raise BenchError("the header sets its temperature in an .options line")
    lines = TEMP_LINE.findall(text)
    if len(lines) > 1:
        raise BenchError(f"the header has {len(lines)} .temp lines")
    if not lines:
        return None
    fields = lines[0].replace("=", " ").split()
    try:
        temp = float(fields[1]) if len(fields) == 2 else None
    except ValueError:
        temp = None
    if temp is None:
        raise BenchError(f"the header's temperature line {lines[0].strip()!r} is not .temp and one number")
    return temp


def retemper(text, temp):
    """A model header at another temperature: its one .temp line replaced, or one added."""
    header_temperature(text)
    line = f".temp {temp:g}"
    if TEMP_LINE.search(text):
        return TEMP_LINE.sub(line, text)
    return text + ("" if not text or text.endswith("\n") else "\n") + line + "\n"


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
        self.temp = float(environ["SIGNOFF_TEMP"]) if environ.get("SIGNOFF_TEMP") else None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} does not exist")

    def temperature(self):
        """The corner's temperature (C), from its header's .temp line or else SIGNOFF_TEMP."""
        try:
            found = header_temperature(self.header.read_text())
        except OSError as error:
            raise BenchError(f"{self.header}: can't be read ({error})") from None
        if found is not None and self.temp is not None and found != self.temp:
            raise BenchError(f"the header sets {found:g} C, SIGNOFF_TEMP {self.temp:g} C")
        if found is None and self.temp is None:
            raise BenchError("neither the header nor SIGNOFF_TEMP gives the corner's temperature")
        return self.temp if found is None else found

    def at_temperature(self, temp, folder):
        """A copy of the corner at another temperature, with the same process, supply and
        passives, working in folder on a header of its own."""
        try:
            text = self.header.read_text()
        except OSError as error:
            raise BenchError(f"{self.header}: can't be read ({error})") from None
        other = copy.copy(self)
        other.folder = Path(folder)
        other.folder.mkdir(parents=True, exist_ok=True)
        other.header = other.folder / "header.spice"
        other.header.write_text(retemper(text, temp))
        other.temp = float(temp)
        other.name = f"{self.name}_{temp:g}C"
        return other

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
