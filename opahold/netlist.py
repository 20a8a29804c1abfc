# ----------------------------------------------------------------------------
# netlist.py    SPICE netlists of the cell and its bench decks
# ----------------------------------------------------------------------------

import dataclasses
import re

from opahold import kit

ISOLBOX    = "isolbox"
POLARITY   = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p", "sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
NODE_COUNT = {"c": 2, "r": 2, "d": 2, "l": 2, "q": 3}


class NetlistError(Exception):
    """A netlist that cannot be read. Its fault is the reason alone, for a caller that names the file itself."""

    def __init__(self, message, fault=None):
        super().__init__(message)
        self.fault = message if fault is None else fault


@dataclasses.dataclass(frozen=True)
class Device:
    name:      str
    model:     str
    drain:     str
    gate:      str
    source:    str
    bulk:      str
    width_um:  float
    length_um: float


@dataclasses.dataclass(frozen=True)
class Isolbox:
    name:      str
    well:      str
    ring:      str
    substrate: str

    @property
    def deck_name(self):
        # The kit's SPICE reader takes the D of a D line as the element letter
        # and names the device by the rest, so DIS becomes IS in the database.
        return self.name[1:]


@dataclasses.dataclass(frozen=True)
class Element:
    number:     int
    name:       str
    nodes:      tuple
    model:      str
    parameters: dict

    @property
    def mos(self):
        return self.name[0].lower() == "m" or self.model in POLARITY


# ============================================================================
# Lines
# ============================================================================

def logical_lines(text):
    """Lines with their continuations joined, each with the number of its first line."""
    lines = []
    for number, line in enumerate(text.removesuffix("\n").split("\n"), start=1):
        line = line.removesuffix("\r")
        if line.startswith("+") and lines:
            lines[-1][1] += " " + line[1:].strip()
        else:
            lines.append([number, line])
    return lines


def words(line):
    return re.sub(r"\s*=\s*", "=", line).split()


def plain_nodes(tokens):
    return [token for token in tokens if "=" not in token]


def cell_span(lines, cell, source="the netlist"):
    """Indices of the .subckt and .ends lines of the cell."""
    start = end = None
    for index, (_, line) in enumerate(lines):
        tokens = line.split()
        if not tokens:
            continue
        keyword = tokens[0].lower()
        if start is None and keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == cell.lower():
            start = index
        elif start is not None and keyword in (".ends", ".subckt"):
            end = index if keyword == ".ends" else None
            break
    if start is None:
        raise NetlistError(f"{source} holds no .subckt {cell}", f"no .subckt {cell}")
    if end is None:
        raise NetlistError(f"the .subckt {cell} of {source} has no .ends", f".subckt {cell} has no .ends")
    return start, end


# ============================================================================
# Elements of the cell
# ============================================================================

def elements(lines, start, end, source="netlist"):
    """Each element between the .subckt and .ends lines, with its nodes, in order."""
    names = set()
    for number, line in lines[start + 1:end]:
        line = line.strip()
        if not line or line.startswith(("*", ".")):
            continue
        where = f"{source} line {number}"
        tokens = words(line)
        name = tokens[0]
        if name.lower() in names:
            raise NetlistError(f"{where}: a second element named {name}")
        names.add(name.lower())
        letter = name[0].lower()

        if letter in "xm":
            plain = plain_nodes(tokens[1:])
            if len(plain) < 2:
                raise NetlistError(f"{where}: an instance without nodes: {line[:80]}")
            parameters = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
            element = Element(number, name, tuple(plain[:-1]), plain[-1].lower(),
                              {key.lower(): value for key, value in parameters.items()})
            if element.mos and len(element.nodes) != 4:
                raise NetlistError(f"{where}: the MOS {name} has {len(element.nodes)} nodes, "
                                   "not drain, gate, source and bulk")
            if element.model == ISOLBOX and len(element.nodes) != 3:
                raise NetlistError(f"{where}: the isolbox {name} has {len(element.nodes)} nodes, "
                                   "not p-well, n-ring and substrate")
            yield element
            continue

        count = NODE_COUNT.get(letter)
        if count is None:
            raise NetlistError(f"{where}: not an element the netlist reader knows: {line[:80]}")
        if len(tokens) < count + 2:
            raise NetlistError(f"{where}: too few nodes for a {letter.upper()} element, so the line is "
                               f"not an element: {line[:80]}")
        yield Element(number, name, tuple(tokens[1:count + 1]), "", {})


def mos_device(element, where):
    sizes = {}
    for key in ("w", "l"):
        if key not in element.parameters:
            raise NetlistError(f"{where}: the MOS {element.name} has no {key}=")
        try:
            sizes[key] = kit.spice_number(element.parameters[key]) * 1e6
        except ValueError:
            raise NetlistError(f"{where}: {key}={element.parameters[key]} of {element.name} "
                               "is not a number") from None
    drain, gate, source, bulk = element.nodes
    return Device(element.name, element.model, drain, gate, source, bulk,
                  width_um=sizes["w"], length_um=sizes["l"])


def cell_elements(text, cell, source="netlist"):
    """MOS devices and isolboxes of the flat .subckt cell."""
    lines = logical_lines(text)
    start, end = cell_span(lines, cell, source)
    transistors, boxes = [], []
    for element in elements(lines, start, end, source):
        if element.mos:
            transistors.append(mos_device(element, f"{source} line {element.number}"))
        elif element.model == ISOLBOX:
            boxes.append(Isolbox(element.name, *element.nodes))
    return transistors, boxes


# ============================================================================
# Ports and instance
# ============================================================================

def whole_net(net):
    """The net that a piece belongs to, since an extraction with wire resistance names pieces NET__*."""
    return net.split("__", 1)[0].lower()


def subckt_ports(line):
    return plain_nodes(words(line)[2:])


def cell_ports(text, cell):
    lines = logical_lines(text)
    start, _ = cell_span(lines, cell)
    return subckt_ports(lines[start][1])


def cell_instance(deck_text, cell, deck):
    """Line number, name and nodes of the one instance of the cell in the deck."""
    found = []
    for number, line in logical_lines(deck_text):
        tokens = words(line)
        if not tokens or tokens[0][0].lower() != "x":
            continue
        nodes = plain_nodes(tokens[1:])
        if nodes and nodes[-1].lower() == cell.lower():
            found.append((number, tokens[0], nodes[:-1]))
    if len(found) != 1:
        raise NetlistError(f"{deck} holds {len(found)} instances of {cell}, not one")
    return found[0]


def port_vectors(cell_text, deck_text, cell, deck, ports, ground="0"):
    """The ngspice vector of each named port, from the cell's one instance in the deck."""
    names = cell_ports(cell_text, cell)
    _, _, nodes = cell_instance(deck_text, cell, deck)
    by_port = {port.upper(): node for port, node in zip(names, nodes)}
    missing = [port for port in ports if port not in by_port]
    if missing:
        raise NetlistError(f"the cell {cell} has no port {', '.join(missing)}")
    grounded = [port for port in ports if by_port[port] == ground]
    if grounded:
        raise NetlistError(f"{deck}: the port {grounded[0]} is on ground")
    return {port: f"v({by_port[port].lower()})" for port in ports}
