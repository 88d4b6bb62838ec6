# ------------------------------------------------------------------------------
# spicerun.py   ngspice runs for the command benches
# ------------------------------------------------------------------------------

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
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
