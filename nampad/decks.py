# ------------------------------------------------------------------------------
# decks.py    characterisation decks of the model bench
# ------------------------------------------------------------------------------
"""Writes and runs the model bench's own ngspice decks in its run folder.

Every deck includes the corner header and the cell netlist that signoff hands
to the command, so each block is simulated exactly as in the other benches.
"""
import os
import re
import subprocess
from pathlib import Path

from nampad import meas


class SimulationError(Exception):
    """A deck failed, stopped early or wrote no usable data."""


# ngspice keeps going after some of these, so the log is read as well. A
# singular matrix that gmin stepping resolves is no failure, and a run that
# stops short is caught by the length of its table.
LOG_ERRORS = re.compile(r"^\s*(error|fatal|.*timestep too small|"
                        r".*simulation\(s\) aborted|.*no such vector|.*measure .* failed)",
                        re.IGNORECASE | re.MULTILINE)


# ------------------------------------------------------------------------------
# Context
# ------------------------------------------------------------------------------

class Corner:
    """What signoff passes to a command bench, read from its environment."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                   "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not environ.get(key)]
        if missing:
            raise SimulationError("not run by signoff: " + ", ".join(missing) + " unset")
        self.header  = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.folder  = Path(environ["SIGNOFF_DIR"])
        self.name    = environ["SIGNOFF_CORNER"]
        self.vdd     = float(environ["SIGNOFF_VDD"])
        self.temp    = float(environ["SIGNOFF_TEMP"])
        self.root    = Path.cwd()
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path}: no such file")


# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------

def write(corner, name, body, includes=(), osdi=None, kit=True):
    """Write deck NAME.sp: header and cells unless KIT is false, extra includes, BODY."""
    lines = [f"{name}"]
    if kit:
        lines += [f".include {corner.header}", f".include {corner.netlist}"]
    else:
        lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    lines += [f".include {Path(path).resolve()}" for path in includes]
    lines.append(body.strip())
    text = "\n".join(lines) + "\n"
    if osdi is not None:
        text = text.replace(".control\n", f".control\npre_osdi {Path(osdi).resolve()}\n", 1)
    path = corner.folder / f"{name}.sp"
    path.write_text(text + ".end\n")
    return path


def run(corner, name, body, includes=(), osdi=None, outputs=None, kit=True, stop=None,
        timeout=1800):
    """Run one deck and return its wrdata tables as {file stem: {vector: array}}.

    BODY must write each table with wrdata into NAME*.dat in the run folder and
    may print 'name = number' lines, which come back under the key 'printed'.
    A transient table must reach STOP seconds.
    """
    deck = write(corner, name, body, includes, osdi, kit)
    log = corner.folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=corner.folder,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice ran past {timeout} s") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {done.returncode}, see {log}")
    found = LOG_ERRORS.search(done.stdout + done.stderr)
    if found:
        raise SimulationError(f"{name}: '{found.group(0).strip()}' in {log}")

    tables = {}
    for stem in outputs or [name]:
        tables[stem] = read(corner.folder / f"{stem}.dat")
        if stop is not None and tables[stem]["time"][-1] < stop * (1 - 1e-6):
            raise SimulationError(f"{name}: transient stopped at {tables[stem]['time'][-1]:.4g} s")
    tables["printed"] = printed(done.stdout)
    return tables


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read(path):
    """Read a wrdata table as {vector: array}."""
    try:
        plot = meas.read_table(path)
    except meas.MeasError as error:
        raise SimulationError(str(error)) from None
    return {name: plot.values[:, index] for index, name in enumerate(plot.names)}


def printed(text):
    """The 'name = number' lines of an ngspice log."""
    figures = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE):
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise SimulationError(f"'{match.group(0).strip()}' is not a number") from None
    return figures
