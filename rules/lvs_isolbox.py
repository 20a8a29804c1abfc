# ----------------------------------------------------------------------------
# lvs_isolbox.py    isolboxes and their rings in a KLayout LVS database
# ----------------------------------------------------------------------------

import os
import re

import pya

STATUS = {
    pya.NetlistCrossReference.Match:            "match",
    pya.NetlistCrossReference.MatchWithWarning: "match_with_warning",
    pya.NetlistCrossReference.Mismatch:         "mismatch",
    pya.NetlistCrossReference.NoMatch:          "nomatch",
    pya.NetlistCrossReference.Skipped:          "skipped",
    pya.NetlistCrossReference.None_:            "none",
}

# Short-form log entry of the cross reference, such as M(E B('text')).
LOG_ENTRY = re.compile(r"\bM\(([EWI])\b.*?\bB\('((?:[^'\\]|\\.)*)'\)", re.S)


class ReaderError(Exception):
    pass


def setting(name):
    value = globals().get(name)
    if not value:
        raise ReaderError(f"lvs_isolbox.py needs -rd {name}=PATH")
    return value


def name_of(net):
    if net is None:
        return "-"
    return net.name or net.expanded_name()


# ============================================================================
# Compare result
# ============================================================================

def top_status(lvs, top):
    xref = lvs.xref()
    if xref is None:
        raise ReaderError("the database holds no cross reference; the deck ran no compare")
    for pair in xref.each_circuit_pair():
        if pair.first() is not None and pair.first().name == top.name:
            return xref, STATUS.get(pair.status(), "unknown")
    return xref, "none"


def compare_errors(path):
    """Error entries of the cross reference, which pya does not hand out."""
    with open(path) as stream:
        text = stream.read()
    start = text.find("\nZ(")
    if start < 0:
        raise ReaderError(f"{path} has no cross reference section in the short form")
    return [re.sub(r"\\(.)", r"\1", message)
            for severity, message in LOG_ENTRY.findall(text[start:]) if severity == "E"]


# ============================================================================
# Ring net
# ============================================================================
# The deck connects neither nBuLay nor the ring's n+ to the NWell ring, since
# the n+ lies under the diode recognition layer and is no ntap, and it drops
# the floating NWell ring from the netlist. The ring is therefore taken as the
# net whose shapes on some layer reach the footprint of the I terminal, the
# nBuLay outside the p-well, only from inside it: the ring's contacts and the
# via of its tie. Zero or several such nets are written as found.

def ring_nets(lvs, top, device, layers):
    terminal = device.device_class().terminal_id("I")
    inner = device.net_for_terminal(terminal)
    footprint = pya.Region()
    if inner is not None:
        for region in lvs.shapes_of_terminal(device.terminal_ref(terminal)).values():
            footprint += region
    footprint.merge()
    if footprint.is_empty():
        return []

    found = []
    for net in top.each_net():
        if net.cluster_id == inner.cluster_id:
            continue
        for layer in layers:
            touching = lvs.shapes_of_net(net, layer, True).interacting(footprint)
            if not touching.is_empty() and touching.not_inside(footprint).is_empty():
                found.append(name_of(net))
                break
    return sorted(found)


# ============================================================================
# Report
# ============================================================================

def report(path):
    lvs = pya.LayoutVsSchematic()
    lvs.read(path)
    netlist = lvs.netlist()
    if netlist is None or netlist.top_circuit_count() != 1:
        raise ReaderError(f"{path} does not hold exactly one top circuit")
    top = netlist.top_circuit()
    xref, status = top_status(lvs, top)
    layers = [lvs.layer_by_index(index) for index in lvs.layer_indexes()]

    lines = [f"# {os.path.basename(setting('output'))}    isolboxes in the kit's KLayout LVS database",
             f"# Written by rules/lvs_isolbox.py from {os.path.basename(path)}",
             f"cell {top.name}",
             f"compare {status}"]
    lines += [f"error {' '.join(message.split())}" for message in compare_errors(path)]

    count = 0
    for device in top.each_device():
        kind = device.device_class()
        if kind.name.lower() != "isolbox":
            continue
        partner = xref.other_device_for(device)
        nets = {terminal: name_of(device.net_for_terminal(kind.terminal_id(terminal)))
                for terminal in ("S", "I", "Bn")}
        rings = ring_nets(lvs, top, device, layers)
        lines.append(f"isolbox device={device.expanded_name()} "
                     f"partner={(partner.name or partner.expanded_name()) if partner else '-'} "
                     f"S={nets['S']} I={nets['I']} Bn={nets['Bn']} "
                     f"a={device.parameter('a')!r} p={device.parameter('p')!r} "
                     f"ring={','.join(rings) if rings else '-'}")
        count += 1
    lines.append(f"end {count}")
    return "\n".join(lines) + "\n"


output = setting("output")
if os.path.exists(output):
    os.remove(output)
text = report(setting("lvsdb"))
with open(output + ".part", "w") as stream:
    stream.write(text)
os.replace(output + ".part", output)
