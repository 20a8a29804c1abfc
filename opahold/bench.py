# ----------------------------------------------------------------------------
# bench.py    runs a bench deck on the netlist with wells
# ----------------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from opahold import wells

KIT             = "ihp-sg13g2"
SPICEINIT       = Path("libs.tech") / "ngspice" / ".spiceinit"
RUN_DECK        = "run.sp"
RUN_LOG         = "run.log"
CELL_NETLIST    = "cell_wells.spice"
LOG_TAIL        = 20

FIGURE  = re.compile(r"^\s*([A-Za-z_]\w*) = (\S+)\s*$")
FAILURE = re.compile(r"^\s*(error\b|.*\berror:|.*simulation\(s\) aborted|.*timestep too small)", re.IGNORECASE)


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Deck and figures
# ----------------------------------------------------------------------------

def compose(deck_text, header, netlist):
    """The deck with the corner's header and the cell netlist after its title."""
    title, _, body = deck_text.partition("\n")
    if not title.strip():
        raise BenchError("the deck has no title line")
    return "\n".join([title, f".include {header}", f".include {netlist}", body])


def figures(log):
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise BenchError(f"the figure {name} reads '{text}', which is no number") from None
        if not math.isfinite(value):
            raise BenchError(f"the figure {name} is {text}")
        found[name] = value
    return found


def failures(log):
    return [line.strip() for line in log.splitlines() if FAILURE.match(line)]


def tail(log):
    return "\n".join(log.splitlines()[-LOG_TAIL:])


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def environment(variables):
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT")
               if not variables.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run the bench through signoff")
    return Path(variables["SIGNOFF_DIR"]), variables["SIGNOFF_HEADER"], variables["SIGNOFF_NETLIST"]


def run(deck, table_path, variables=None, root="."):
    variables = dict(os.environ if variables is None else variables)
    folder, header, netlist = environment(variables)
    if shutil.which("ngspice", path=variables.get("PATH")) is None:
        raise BenchError("ngspice is not on PATH")
    try:
        deck_text = Path(deck).read_text()
    except FileNotFoundError:
        raise BenchError(f"the deck {deck} does not exist") from None

    table = wells.write_wells(netlist, table_path, folder / CELL_NETLIST, root)

    spiceinit = Path(variables["PDK_ROOT"]) / KIT / SPICEINIT
    if not spiceinit.is_file():
        raise BenchError(f"the kit has no {spiceinit}")
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / RUN_DECK).write_text(compose(deck_text, header, CELL_NETLIST))

    variables.update(PDK=KIT, SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", RUN_DECK], cwd=folder, env=variables,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / RUN_LOG).write_text(log)

    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {deck}:\n{tail(log)}")
    errors = failures(log)
    if errors:
        raise BenchError(f"ngspice reported '{errors[0]}' on {deck}:\n{tail(log)}")
    found = figures(result.stdout)
    if not found:
        raise BenchError(f"ngspice printed no figure on {deck}:\n{tail(log)}")
    return table, found
