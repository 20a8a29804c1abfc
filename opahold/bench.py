# ----------------------------------------------------------------------------
# bench.py    runs a bench deck on the netlist with wells
# ----------------------------------------------------------------------------

import os
from pathlib import Path

from opahold import spice, wells

CELL_NETLIST = "cell_wells.spice"


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def compose(deck_text, header, netlist):
    """The deck with the corner's header and the cell netlist after its title."""
    title, _, body = deck_text.partition("\n")
    if not title.strip():
        raise BenchError("the deck has no title line")
    return "\n".join([title, f".include {header}", f".include {netlist}", body])


def with_parameters(deck_text, values):
    """The deck with a .param line of the values under its title."""
    if not values:
        return deck_text
    title, _, body = deck_text.partition("\n")
    line = ".param " + " ".join(f"{name}={value:.10g}" for name, value in values.items())
    return "\n".join([title, line, body])


def variant(deck_text, values, folder, deck, variables):
    """The deck with its parameters set in a run folder of its own, and the variables of a run there."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / Path(deck).name
    copy.write_text(with_parameters(deck_text, values))
    return copy, dict(variables, SIGNOFF_DIR=str(folder))


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def environment(variables):
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT")
               if not variables.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run the bench through signoff")
    return Path(variables["SIGNOFF_DIR"]), variables["SIGNOFF_HEADER"], variables["SIGNOFF_NETLIST"]


def run(deck, table_path, variables=None, root=".", need_figures=True):
    variables = dict(os.environ if variables is None else variables)
    folder, header, netlist = environment(variables)
    try:
        deck_text = Path(deck).read_text()
    except FileNotFoundError:
        raise BenchError(f"the deck {deck} does not exist") from None

    table = wells.write_wells(netlist, table_path, folder / CELL_NETLIST, root)

    try:
        done = spice.run(compose(deck_text, header, CELL_NETLIST), folder, variables, seed=None,
                         need_figures=need_figures)
    except spice.SpiceError as error:
        raise BenchError(f"{deck}: {error}") from None
    return table, done.figures
