# ----------------------------------------------------------------------------
# bench.py    runs a bench deck on the netlist with wells
# ----------------------------------------------------------------------------

import math
import os
import tomllib
from pathlib import Path

from opahold import netlist, spice, wells

CELL_NETLIST = "cell_wells.spice"
DEVICES      = Path("blocks/bootstrap_switch/devices.toml")


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def compose(deck_text, header, cell_netlist, initial=()):
    """The deck with the corner's header, the cell netlist and its initial state after its title."""
    title, _, body = deck_text.partition("\n")
    if not title.strip():
        raise BenchError("the deck has no title line")
    return "\n".join([title, f".include {header}", f".include {cell_netlist}", *initial, body])


def starts_from_zero(deck_text):
    """Whether the deck's transient skips the operating point (uic)."""
    for _, line in netlist.logical_lines(deck_text):
        tokens = line.lower().split()
        if tokens and tokens[0] == ".tran" and "uic" in tokens:
            return True
    return False


# ----------------------------------------------------------------------------
# Initial state
# ----------------------------------------------------------------------------

def initial_state(table, path):
    """Node voltages of a device table's [initial] table, empty when it has none."""
    initial = table.get("initial", {})
    if not isinstance(initial, dict):
        raise BenchError(f"{path}: [initial] is not a table of node voltages")
    for node, value in initial.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"{path}: [initial] {node} is not a voltage")
    return {node: float(value) for node, value in initial.items()}


def read_initial(root="."):
    """Node voltages of the block's device table at which the benches start."""
    path = Path(root) / DEVICES
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise BenchError(f"the device table {path} does not exist") from None
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path}: {error}") from None
    return initial_state(table, path)


def initial_lines(deck_text, cell_text, cell, initial, deck):
    """An .ic line for each net of initial, on every piece of it in the deck's instance of the cell."""
    # A latch has two operating points, so a bench that starts from one
    # starts in the state the table gives. With wire resistance a net is
    # extracted as pieces NET__*, and each piece gets the same voltage.
    if not initial or starts_from_zero(deck_text):
        return []
    try:
        _, instance, _ = netlist.cell_instance(deck_text, cell, deck)
        mos, boxes = netlist.cell_elements(cell_text, cell, CELL_NETLIST)
    except netlist.NetlistError as error:
        raise BenchError(str(error)) from None
    nets = ({net for item in mos for net in (item.drain, item.gate, item.source, item.bulk)}
            | {net for box in boxes for net in (box.well, box.ring, box.substrate)})

    lines = []
    for node, value in initial.items():
        pieces = sorted(net for net in nets if netlist.whole_net(net) == node.lower())
        if not pieces:
            raise BenchError(f"{deck}: the device table starts {node} at {value:g} V, "
                             f"but the cell {cell} has no net {node}")
        lines.append(".ic " + " ".join(f"v({instance.lower()}.{piece.lower()})={value:g}" for piece in pieces))
    return lines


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
    folder, header, extracted = environment(variables)
    try:
        deck_text = Path(deck).read_text()
    except FileNotFoundError:
        raise BenchError(f"the deck {deck} does not exist") from None

    table = wells.write_wells(extracted, table_path, folder / CELL_NETLIST, root)
    initial = initial_lines(deck_text, (folder / CELL_NETLIST).read_text(), table.cell, read_initial(root), deck)

    try:
        done = spice.run(compose(deck_text, header, CELL_NETLIST, initial), folder, variables, seed=None,
                         need_figures=need_figures)
    except spice.SpiceError as error:
        raise BenchError(f"{deck}: {error}") from None
    return table, done.figures
