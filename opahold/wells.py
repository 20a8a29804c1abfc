# ----------------------------------------------------------------------------
# wells.py    drawn isolboxes added to the cell's netlist
# ----------------------------------------------------------------------------

import dataclasses
import hashlib
import math
import tomllib
from pathlib import Path

from opahold import netlist

PREFIX         = "Xwell_"
TABLE          = "build/klayout_lvs/isolboxes.toml"

# The deck gives area and perimeter to 1 pm and 1 am2, so a drawn rectangle
# comes back within this of a square-root solution.
SIDE_TOLERANCE = 1e-3


class WellsError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Isolbox:
    name:         str
    well:         str
    ring:         str
    substrate:    str
    area_um2:     float
    perimeter_um: float

    def sides(self):
        """Length and width in um of the rectangle with this area and perimeter."""
        half = self.perimeter_um / 2
        discriminant = half ** 2 - 4 * self.area_um2
        if discriminant < -SIDE_TOLERANCE or self.area_um2 <= 0:
            raise WellsError(f"isolbox {self.name} of {self.area_um2:g} um2 and {self.perimeter_um:g} um "
                             "is no rectangle")
        root = math.sqrt(max(discriminant, 0.0))
        return (half + root) / 2, (half - root) / 2


@dataclasses.dataclass(frozen=True)
class Table:
    cell:      str
    layout:    str
    sha256:    str
    isolboxes: tuple


# ----------------------------------------------------------------------------
# Table of drawn isolboxes
# ----------------------------------------------------------------------------

def read_table(path, root="."):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise WellsError(f"{path} does not exist; make klayout-lvs writes it") from None
    except tomllib.TOMLDecodeError as error:
        raise WellsError(f"{path} cannot be read: {error}") from None

    for key in ("cell", "layout", "sha256"):
        if not isinstance(data.get(key), str) or not data[key]:
            raise WellsError(f"{path} has no {key}")
    entries = data.get("isolbox")
    if not isinstance(entries, list) or not entries:
        raise WellsError(f"{path} lists no isolbox")

    isolboxes = []
    for number, entry in enumerate(entries, start=1):
        try:
            isolbox = Isolbox(name=str(entry["name"]), well=str(entry["well"]), ring=str(entry["ring"]),
                              substrate=str(entry["substrate"]), area_um2=float(entry["area_um2"]),
                              perimeter_um=float(entry["perimeter_um"]))
        except (KeyError, TypeError, ValueError) as error:
            raise WellsError(f"{path}: isolbox {number} lacks or garbles {error}") from None
        isolbox.sides()
        isolboxes.append(isolbox)

    # A table older than the layout describes another cell.
    layout = Path(root) / data["layout"]
    try:
        digest = hashlib.sha256(layout.read_bytes()).hexdigest()
    except FileNotFoundError:
        raise WellsError(f"{layout}, the layout of {path}, does not exist") from None
    if digest != data["sha256"]:
        raise WellsError(f"{path} was written for another {data['layout']}; run make klayout-lvs again")
    return Table(cell=data["cell"], layout=data["layout"], sha256=digest, isolboxes=tuple(isolboxes))


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def add_wells(text, table):
    lines = netlist.logical_lines(text)
    try:
        start, end = netlist.cell_span(lines, table.cell)
        members = list(netlist.elements(lines, start, end))
    except netlist.NetlistError as error:
        raise WellsError(str(error)) from None

    nodes = {}
    for node in netlist.subckt_ports(lines[start][1]) + [node for member in members for node in member.nodes]:
        nodes.setdefault(node.lower(), node)
    names = {member.name.lower() for member in members}

    # The kit's isolbox takes the p-well, the n-ring and the substrate in
    # that order.
    added = []
    for isolbox in table.isolboxes:
        terminals = []
        for role in ("well", "ring", "substrate"):
            net = getattr(isolbox, role)
            if net.lower() not in nodes:
                raise WellsError(f"the {role} net {net} of isolbox {isolbox.name} is not in .subckt {table.cell}")
            terminals.append(nodes[net.lower()])
        instance = PREFIX + isolbox.name
        if instance.lower() in names:
            raise WellsError(f"the netlist already has an instance {instance}")
        length, width = isolbox.sides()
        added.append(f"{instance} {' '.join(terminals)} {netlist.ISOLBOX} l={length:.3f}u w={width:.3f}u")

    end_line = lines[end][0]
    raw = text.split("\n")
    raw[end_line - 1:end_line - 1] = added
    return "\n".join(raw)


def write_wells(netlist, table_path, output, root="."):
    table = read_table(table_path, root)
    try:
        text = Path(netlist).read_text()
    except FileNotFoundError:
        raise WellsError(f"the netlist {netlist} does not exist") from None
    Path(output).write_text(add_wells(text, table))
    return table

