# ----------------------------------------------------------------------------
# stress.py    terminal stress of MOS devices and wells over a transient
# ----------------------------------------------------------------------------

import dataclasses
import math
import os
import re
from pathlib import Path

import numpy as np

from opahold import bench, kit, netlist, spice, waveform, wells

FILTER_S            = 50e-12
FORWARD_LIMIT_V     = 0.3
LENGTH_TOLERANCE_UM = 1e-3
BLOCK               = 32768

INNER_SUPPLY        = "VDDI"
SUPPLY              = "VDD"

NMOS                = "sg13_hv_nmos"
PMOS                = "sg13_hv_pmos"
CARD_KEYS           = ("VGS_MAX", "VGD_MAX", "VGB_MAX", "VDS_MAX", "VDB_MAX", "VSB_MAX")



class StressError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Pair:
    device:   str
    name:     str
    first:    str
    second:   str
    absolute: bool
    limit_v:  float


@dataclasses.dataclass(frozen=True)
class Worst:
    device:  str
    pair:    str
    nets:    tuple
    level_v: float
    limit_v: float
    time_s:  float

    @property
    def margin_mv(self):
        return (self.limit_v - self.level_v) * 1e3

    def note(self, reading, against="against", label="worst"):
        first, second = self.nets
        return (f"stress: {label} {self.pair} of {self.device} ({first} to {second}) {self.level_v:.3f} V "
                f"at {self.time_s * 1e6:.4f} us, {reading}, {against} {self.limit_v:.3f} V")


@dataclasses.dataclass(frozen=True)
class InnerSupply:
    drop_v:   float
    drop_s:   float
    excess_v: float
    excess_s: float
    device:   str
    pair:     str
    nets:     tuple

    @property
    def drop_mv(self):
        return self.drop_v * 1e3

    @property
    def excess_mv(self):
        return self.excess_v * 1e3

    def lines(self):
        return "\n".join([f"vddi_drop_mv = {self.drop_mv:.3f}",
                          f"vddi_excess_mv = {self.excess_mv:.3f}"])

    def note(self, drop_reading="filtered", excess_reading="filtered"):
        first, second = self.nets
        return (f"stress: least drop of {INNER_SUPPLY} under {SUPPLY} {self.drop_v:.3f} V "
                f"at {self.drop_s * 1e6:.4f} us, {drop_reading}, largest excess over {INNER_SUPPLY} "
                f"{self.pair} of {self.device} ({first} to {second}) {self.excess_v:.3f} V "
                f"at {self.excess_s * 1e6:.4f} us, {excess_reading}")


@dataclasses.dataclass(frozen=True)
class StressResult:
    margin_mv:          float
    peak_margin_mv:     float
    soa_card_margin_mv: float
    worst:              Worst
    peak_worst:         Worst
    soa_card_worst:     Worst
    junction_margin_mv: float = math.nan
    junction_worst:     Worst = None
    over:               tuple = ()
    inner:              InnerSupply = None

    def lines(self):
        found = [f"margin_mv = {self.margin_mv:.3f}",
                 f"peak_margin_mv = {self.peak_margin_mv:.3f}",
                 f"soa_card_margin_mv = {self.soa_card_margin_mv:.3f}",
                 f"junction_margin_mv = {self.junction_margin_mv:.3f}"]
        if self.inner is not None:
            found.append(self.inner.lines())
        return "\n".join(found)

    def notes(self):
        found = [self.worst.note("filtered"),
                 self.peak_worst.note("unfiltered"),
                 self.soa_card_worst.note("filtered", "against the model card's"),
                 self.junction_worst.note("filtered", "forward, against", label="worst junction")]
        found += [item.note("filtered", label="over, worst pair") for item in self.over]
        if self.inner is not None:
            found.append(self.inner.note())
        return "\n".join(found)


# ----------------------------------------------------------------------------
# Filter window
# ----------------------------------------------------------------------------

class Window:
    """Highest level that a piecewise linear value holds for a whole window.

    The window starts are split at every time point and every time point less
    the window length. Between two neighbouring splits each end of the window
    stays on one segment and the time points inside stay the same, so the
    lower end is the smaller of two lines, capped by a fixed minimum, and its
    highest value lies at a split or where the two lines cross.
    """

    def __init__(self, time, length):
        count = time.size
        last = time[-1] - length
        starts = np.unique(np.clip(np.concatenate([time, time - length]), time[0], last))
        left, right = starts[:-1], starts[1:]
        middle = (left + right) / 2

        # Segments of zero length come from a repeated time and hold no line.
        rising = np.flatnonzero(np.diff(time) > 0)
        head = np.clip(np.searchsorted(time, middle, "right") - 1, rising[0], rising[-1])
        tail = np.clip(np.searchsorted(time, middle + length, "right") - 1, rising[0], rising[-1])
        head_span = time[head + 1] - time[head]
        tail_span = time[tail + 1] - time[tail]

        self.left, self.width = left, right - left
        self.head, self.tail = head, tail
        self.head_left = (left - time[head]) / head_span
        self.head_right = (right - time[head]) / head_span
        self.tail_left = (left + length - time[tail]) / tail_span
        self.tail_right = (right + length - time[tail]) / tail_span

        # Minimum over the time points inside, from a table of minima over
        # runs of 2**level points.
        inside = tail - head
        self.has_inside = inside > 0
        low = head[self.has_inside] + 1
        runs = inside[self.has_inside]
        level = (np.frexp(runs)[1] - 1).astype(np.int64)
        self.levels = int(level.max()) + 1 if runs.size else 1
        self.count = count
        self.first_run = level * count + low
        self.second_run = level * count + low + runs - (1 << level)

    def minima(self, values):
        table = np.full((self.levels, self.count), np.inf)
        table[0] = values
        for level in range(1, self.levels):
            half = 1 << (level - 1)
            size = self.count - (1 << level) + 1
            table[level, :size] = np.minimum(table[level - 1, :size], table[level - 1, half:half + size])
        flat = table.ravel()
        inside = np.full(self.left.size, np.inf)
        inside[self.has_inside] = np.minimum(flat[self.first_run], flat[self.second_run])
        return inside

    def lines(self, values, change, part):
        """Window start and end values at both splits of each stretch."""
        head, tail = self.head[part], self.tail[part]
        head_value, head_change = values[head], change[head]
        tail_value, tail_change = values[tail], change[tail]
        return (head_value + head_change * self.head_left[part], head_value + head_change * self.head_right[part],
                tail_value + tail_change * self.tail_left[part], tail_value + tail_change * self.tail_right[part])

    @staticmethod
    def ends(p0, p1, q0, q1):
        """Highest lower end over each stretch of starts."""
        # Where the ends cross, both lie at (p1 d0 - p0 d1) / (d0 - d1).
        d0, d1 = p0 - q0, p1 - q1
        with np.errstate(divide="ignore", invalid="ignore"):
            return np.where(d0 * d1 < 0, (p1 * d0 - p0 * d1) / (d0 - d1),
                            np.maximum(np.minimum(p0, q0), np.minimum(p1, q1)))

    def level(self, values):
        """Filtered level and the start of the first window that holds it."""
        change = np.diff(values)
        inside = self.minima(values)

        # Take the starts in blocks, which keeps the temporaries in cache and
        # runs about four times faster than whole arrays of 150000 points.
        level, best = -math.inf, 0
        for first in range(0, self.left.size, BLOCK):
            part = slice(first, first + BLOCK)
            lowest = np.minimum(self.ends(*self.lines(values, change, part)), inside[part])
            index = int(np.argmax(lowest))
            if lowest[index] > level:
                level, best = float(lowest[index]), first + index
        return level, self.start(values, change, best, level)

    def start(self, values, change, best, level):
        p0, p1, q0, q1 = (float(line[0]) for line in self.lines(values, change, slice(best, best + 1)))
        d0, d1 = p0 - q0, p1 - q1
        if d0 * d1 < 0:
            share = d0 / (d0 - d1)
        else:
            share = 1.0 if min(p1, q1) > min(p0, q0) else 0.0

        # Where the points inside cap the level, the stretch starts once both
        # ends have risen to that cap.
        if level < min(p0 + (p1 - p0) * share, q0 + (q1 - q0) * share):
            earliest = 0.0
            for low, high in ((p0, p1), (q0, q1)):
                if low < level:
                    earliest = max(earliest, (level - low) / (high - low))
            share = min(earliest, share)
        return float(self.left[best] + self.width[best] * share)


# ----------------------------------------------------------------------------
# Pairs of nets
# ----------------------------------------------------------------------------

def check_devices(devices, isolboxes, ratings):
    if not devices:
        raise StressError("the cell holds no MOS device, so there is no stress to check")
    problems = []
    for device in devices:
        rating = ratings.get(device.model)
        if rating is None:
            problems.append(f"{device.name} is a {device.model}, which has no rating")
            continue
        if device.model not in netlist.POLARITY:
            problems.append(f"{device.name} is a {device.model}, which is neither an nmos nor a pmos of the kit")
        if device.length_um < rating.min_length_um - LENGTH_TOLERANCE_UM:
            problems.append(f"{device.name} has L = {device.length_um:g} um, shorter than the "
                            f"{rating.min_length_um:g} um at which {device.model} is rated")
    for model in sorted({device.model for device in devices if device.model in ratings}):
        missing = [key for key in CARD_KEYS if key not in ratings[model].soa]
        if missing:
            problems.append(f"the rating of {model} lacks the model card's {', '.join(missing)}")
    if isolboxes:
        problems += [f"the isolbox junctions need the {model} rating, which is missing"
                     for model in (NMOS, PMOS) if model not in ratings]
    if problems:
        raise StressError("; ".join(problems))


def device_pairs(device, rating, substrate):
    drain, gate, source, bulk = device.drain, device.gate, device.source, device.bulk
    oxide, junction = rating.gate_oxide_v, rating.junction_v

    def pair(name, first, second, absolute, limit):
        return Pair(device.name, name, first, second, absolute, limit)

    rated = [pair("VGS", gate, source, True, oxide),
             pair("VGD", gate, drain,  True, oxide),
             pair("VGB", gate, bulk,   True, oxide),
             pair("VDS", drain, source, True, rating.drain_source_v)]
    if netlist.POLARITY[device.model] == "n":
        rated += [pair("VDB", drain, bulk,  False, junction),
                  pair("VSB", source, bulk, False, junction)]
    else:
        rated += [pair("VBD", bulk, drain,  False, junction),
                  pair("VBS", bulk, source, False, junction),
                  pair("well-substrate", bulk, substrate, False, junction)]

    soa = rating.soa
    card = [pair("VGS", gate, source,  True, soa["VGS_MAX"]),
            pair("VGD", gate, drain,   True, soa["VGD_MAX"]),
            pair("VGB", gate, bulk,    True, soa["VGB_MAX"]),
            pair("VDS", drain, source, True, soa["VDS_MAX"]),
            pair("VDB", drain, bulk,   True, soa["VDB_MAX"]),
            pair("VSB", source, bulk,  True, soa["VSB_MAX"])]
    return rated, card


def well_pairs(isolbox, ratings):
    # Both ring junctions are held to the smaller of the nmos and pmos
    # junction ratings, which is the safe side for either of them.
    junction = min(ratings[NMOS].junction_v, ratings[PMOS].junction_v)
    return [Pair(isolbox.name, "ring-well", isolbox.ring, isolbox.well, False, junction),
            Pair(isolbox.name, "ring-substrate", isolbox.ring, isolbox.substrate, False, junction)]


def junction_pairs(device, substrate):
    """Forward sense of each junction of a MOS device."""
    drain, source, bulk = device.drain, device.source, device.bulk
    if netlist.POLARITY[device.model] == "n":
        return [Pair(device.name, "bulk-drain",  bulk, drain,  False, FORWARD_LIMIT_V),
                Pair(device.name, "bulk-source", bulk, source, False, FORWARD_LIMIT_V)]
    return [Pair(device.name, "drain-bulk",      drain, bulk,      False, FORWARD_LIMIT_V),
            Pair(device.name, "source-bulk",     source, bulk,     False, FORWARD_LIMIT_V),
            Pair(device.name, "substrate-well",  substrate, bulk,  False, FORWARD_LIMIT_V)]


def well_junction_pairs(isolbox):
    return [Pair(isolbox.name, "well-ring",      isolbox.well, isolbox.ring,      False, FORWARD_LIMIT_V),
            Pair(isolbox.name, "substrate-ring", isolbox.substrate, isolbox.ring, False, FORWARD_LIMIT_V)]


def check_wells(devices, isolboxes, substrate):
    """Each nmos sits in the substrate or in an isolbox's p-well."""
    wells = {netlist.whole_net(box.well) for box in isolboxes}
    ground = netlist.whole_net(substrate)
    loose = [f"{device.name} (bulk {device.bulk})" for device in devices
             if netlist.POLARITY.get(device.model) == "n" and netlist.whole_net(device.bulk) not in wells | {ground}]
    if loose:
        raise StressError(f"nmos bulk in no isolbox and not on the substrate {substrate}: {', '.join(loose)}")


def net_voltage(net, owner, voltage_of, time):
    try:
        values = voltage_of(net)
    except (LookupError, ValueError) as error:
        raise StressError(f"the net {net} {owner} has no voltage: {error}") from None
    values = np.asarray(values, dtype=float)
    if values.shape != time.shape:
        raise StressError(f"the net {net} {owner} has {values.size} values on a grid of {time.size} time points")
    if not np.all(np.isfinite(values)):
        raise StressError(f"the net {net} {owner} holds a NaN or an infinity")
    return values


def node_voltages(pairs, voltage_of, time):
    voltages = {}
    for pair in pairs:
        for net in (pair.first, pair.second):
            key = net.lower()
            if key not in voltages:
                voltages[key] = net_voltage(net, f"of {pair.device}", voltage_of, time)
    return voltages


def time_grid(time, filter_s):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise StressError(f"the time grid must be one row of at least 2 points, not of shape {time.shape}")
    if not np.all(np.isfinite(time)):
        raise StressError("the time grid holds a NaN or an infinity")
    if np.any(np.diff(time) < 0):
        raise StressError("the time grid steps back in time")
    if not filter_s > 0:
        raise StressError(f"the filter length {filter_s} s is not positive")
    if time[-1] - time[0] <= filter_s:
        raise StressError(f"the waveform spans {(time[-1] - time[0]) * 1e12:g} ps, "
                          f"no more than the {filter_s * 1e12:g} ps filter")
    return time


# ----------------------------------------------------------------------------
# Levels and margins
# ----------------------------------------------------------------------------

class Levels:
    """Raw and filtered levels of net differences, each taken once."""

    def __init__(self, time, voltages, filter_s):
        self.time = time
        self.voltages = voltages
        self.window = Window(time, filter_s)
        self.raw_levels = {}
        self.filtered_levels = {}

    def difference(self, sense):
        first, second = sense
        return self.voltages[first] - self.voltages[second]

    def sensed(self, sense, cache, measure):
        if sense not in cache:
            if sense[0] == sense[1]:
                cache[sense] = (0.0, float(self.time[0]))
            else:
                cache[sense] = measure(self.difference(sense))
        return cache[sense]

    def raw_sense(self, sense):
        def measure(values):
            index = int(np.argmax(values))
            return float(values[index]), float(self.time[index])
        return self.sensed(sense, self.raw_levels, measure)

    def filtered_sense(self, sense):
        return self.sensed(sense, self.filtered_levels, self.window.level)

    @staticmethod
    def senses(pair):
        forward = (pair.first.lower(), pair.second.lower())
        return [forward, forward[::-1]] if pair.absolute else [forward]

    def raw(self, pair):
        return max((self.raw_sense(sense) for sense in self.senses(pair)), key=lambda found: found[0])

    def filtered(self, pair, floor):
        """Filtered level of pair, exact wherever it lies above floor."""
        senses = sorted(self.senses(pair), key=lambda sense: -self.raw_sense(sense)[0])
        found = (0.0, float(self.time[0])) if pair.absolute else None
        for sense in senses:
            if found is not None and self.raw_sense(sense)[0] <= max(found[0], floor):
                continue
            level = self.filtered_sense(sense)
            if found is None or level[0] > found[0]:
                found = level
        return found


def worst_item(pair, level, moment):
    return Worst(pair.device, pair.name, (pair.first, pair.second), level, pair.limit_v, moment)


def peak_worst(pairs, levels):
    index = min(range(len(pairs)), key=lambda index: (pairs[index].limit_v - levels.raw(pairs[index])[0], index))
    return worst_item(pairs[index], *levels.raw(pairs[index]))


def filtered_worst(pairs, levels):
    # The filtered level never exceeds the raw peak, so pairs are taken in
    # order of raw margin and the search stops at the first one whose raw
    # margin cannot beat the worst filtered margin found.
    order = sorted(range(len(pairs)), key=lambda index: (pairs[index].limit_v - levels.raw(pairs[index])[0], index))
    worst, worst_margin = None, math.inf
    for index in order:
        pair = pairs[index]
        if pair.limit_v - levels.raw(pair)[0] >= worst_margin:
            break
        level, moment = levels.filtered(pair, pair.limit_v - worst_margin)
        if pair.limit_v - level < worst_margin:
            worst, worst_margin = worst_item(pair, level, moment), pair.limit_v - level
    return worst


def over_rating(pairs, levels):
    """The worst filtered pair of each device or isolbox over its rating, worst first."""
    found = {}
    for pair in pairs:
        if pair.limit_v - levels.raw(pair)[0] >= 0:
            continue
        level, moment = levels.filtered(pair, pair.limit_v)
        item = worst_item(pair, level, moment)
        if item.margin_mv < 0 and (pair.device not in found or item.margin_mv < found[pair.device].margin_mv):
            found[pair.device] = item
    return tuple(sorted(found.values(), key=lambda item: (item.margin_mv, item.device)))


def margins(devices, isolboxes, time, voltage_of, ratings, substrate, filter_s=FILTER_S):
    check_devices(devices, isolboxes, ratings)
    time = time_grid(time, filter_s)

    terminal, card = [], []
    for device in devices:
        device_rated, device_card = device_pairs(device, ratings[device.model], substrate)
        terminal += device_rated
        card += device_card
    rated = terminal + [pair for isolbox in isolboxes for pair in well_pairs(isolbox, ratings)]

    check_wells(devices, isolboxes, substrate)
    junctions = [pair for device in devices for pair in junction_pairs(device, substrate)]
    junctions += [pair for isolbox in isolboxes for pair in well_junction_pairs(isolbox)]

    levels = Levels(time, node_voltages(rated + card + junctions, voltage_of, time), filter_s)
    worst = filtered_worst(rated, levels)
    peak = peak_worst(rated, levels)
    soa_card = filtered_worst(card, levels)
    junction = filtered_worst(junctions, levels)
    inner = None
    if inner_supply_net(devices) is not None:
        inner = inner_supply(devices, terminal, levels, voltage_of, substrate)
    return StressResult(margin_mv=worst.margin_mv, peak_margin_mv=peak.margin_mv,
                        soa_card_margin_mv=soa_card.margin_mv, worst=worst,
                        peak_worst=peak, soa_card_worst=soa_card,
                        junction_margin_mv=junction.margin_mv, junction_worst=junction,
                        over=over_rating(rated, levels), inner=inner)


# ----------------------------------------------------------------------------
# Inner supply
# ----------------------------------------------------------------------------

def inner_supply_net(devices):
    """The net VDDI as the cell spells it, or None for a cell without it."""
    key = INNER_SUPPLY.lower()
    nets = {net for device in devices for net in (device.drain, device.gate, device.source, device.bulk)}
    spelled = sorted(net for net in nets if net.lower() == key)
    if spelled:
        return spelled[0]
    if any(netlist.whole_net(net) == key for net in nets):
        return INNER_SUPPLY
    return None


def supply_domain(devices):
    """VDDI and the drain of every pmos that has both its source and its n-well on VDDI."""
    # A pmos with its source on VDDI and its n-well elsewhere, such as the
    # charger MCH on its switched well NW, drives a net that follows the
    # input. Its drain stays out, or CT would join the domain.
    key = INNER_SUPPLY.lower()
    domain = {key}
    for device in devices:
        if (netlist.POLARITY.get(device.model) == "p" and netlist.whole_net(device.source) == key
                and netlist.whole_net(device.bulk) == key):
            domain.add(netlist.whole_net(device.drain))
    return domain


def domain_pairs(pairs, domain, substrate):
    inside = domain | {netlist.whole_net(substrate)}
    return [pair for pair in pairs
            if netlist.whole_net(pair.first) in inside and netlist.whole_net(pair.second) in inside]


def sense_nets(pair, sense):
    forward = (pair.first, pair.second)
    return forward if sense == (pair.first.lower(), pair.second.lower()) else forward[::-1]


def largest_excess(pairs, levels, inner):
    """Largest filtered excess of a pair over VDDI, and its pair, sense and moment."""
    # As for the margins, the filtered level never exceeds the raw peak, so
    # senses are taken in order of raw peak until none can beat the best.
    senses = [(pair, sense) for pair in pairs for sense in Levels.senses(pair)]
    peaks = [float(np.max(levels.difference(sense) - inner)) for _, sense in senses]
    order = sorted(range(len(senses)), key=lambda index: (-peaks[index], index))
    best, level = None, -math.inf
    for index in order:
        if peaks[index] <= level:
            break
        pair, sense = senses[index]
        found, moment = levels.window.level(levels.difference(sense) - inner)
        if found > level:
            best, level = (pair, sense_nets(pair, sense), moment), found
    pair, nets, moment = best
    return level, moment, pair, nets


def inner_supply(devices, rated, levels, voltage_of, substrate):
    name = inner_supply_net(devices)
    pairs = domain_pairs(rated, supply_domain(devices), substrate)
    if not pairs:
        raise StressError(f"no rated pair of the cell lies between nets of {INNER_SUPPLY} or the substrate "
                          f"{substrate}, so there is no excess over {INNER_SUPPLY}")
    inner = net_voltage(name, "of the inner supply", voltage_of, levels.time)
    supply = net_voltage(SUPPLY, f"that feeds {INNER_SUPPLY}", voltage_of, levels.time)

    # The least drop held for a window is the highest level of VDDI less VDD
    # held for it, with the sign turned.
    level, moment = levels.window.level(inner - supply)
    excess_v, excess_s, pair, nets = largest_excess(pairs, levels, inner)
    return InnerSupply(drop_v=-level, drop_s=moment, excess_v=excess_v, excess_s=excess_s,
                       device=pair.device, pair=pair.name, nets=nets)


# ============================================================================
# Bench
# ============================================================================

WAVEFORM     = "stress_wave.txt"
CELL_NETLIST = "cell_wells.spice"
GROUND       = "0"


def vector_names(nets, ports, instance, nodes, deck):
    """The ngspice vector of each cell net, or None for a net on ground."""
    if len(nodes) != len(ports):
        raise StressError(f"{deck}: {instance} has {len(nodes)} nodes, the cell has {len(ports)} ports")
    outside = {port.lower(): node for port, node in zip(ports, nodes)}

    # ngspice folds every name to lower case, so two inner nets that differ
    # only in case would read the same vector.
    names, folded = {}, {}
    for net in nets:
        key = net.lower()
        if key in folded and folded[key] != net:
            raise StressError(f"the nets {folded[key]} and {net} differ only in case")
        folded[key] = net
        if key in outside:
            node = outside[key]
            names[net] = None if node == GROUND else f"v({node.lower()})"
        else:
            names[net] = f"v({instance.lower()}.{key})"
    return names


def with_control(text, vectors, deck):
    if re.search(r"^\s*\.control\b", text, re.IGNORECASE | re.MULTILINE):
        raise StressError(f"{deck} has a control block; the stress command writes its own")
    lines = text.rstrip("\n").split("\n")
    if not lines or lines[-1].strip().lower() != ".end":
        raise StressError(f"{deck} does not end with .end")
    control = [".control", "run", "set wr_singlescale", "set wr_vecnames",
               f"wrdata {WAVEFORM} " + " ".join(vectors), ".endc"]
    return "\n".join(lines[:-1] + control + [".end"]) + "\n"


def run_bench(deck, table_path, variables=None, root="."):
    variables = dict(os.environ if variables is None else variables)
    try:
        folder, header, extracted = bench.environment(variables)
    except bench.BenchError as error:
        raise StressError(str(error)) from None
    try:
        deck_text = Path(deck).read_text()
    except FileNotFoundError:
        raise StressError(f"the deck {deck} does not exist") from None

    table = wells.write_wells(extracted, table_path, folder / CELL_NETLIST, root)
    cell_text = (folder / CELL_NETLIST).read_text()
    try:
        mos, boxes = netlist.cell_elements(cell_text, table.cell, CELL_NETLIST)
        ports = netlist.cell_ports(cell_text, table.cell)
        _, instance, nodes = netlist.cell_instance(deck_text, table.cell, deck)
    except netlist.NetlistError as error:
        raise StressError(str(error)) from None

    # The ports go into the waveform too, for the power-up figure. With wire
    # resistance the devices sit on pieces NET__* of the port nets, not on the
    # ports, and VDDI is added for its drop where they sit on its pieces alone.
    inner = inner_supply_net(mos)
    nets = sorted({net for item in mos for net in (item.drain, item.gate, item.source, item.bulk)}
                  | {net for box in boxes for net in (box.well, box.ring, box.substrate)} | set(ports)
                  | ({inner} if inner else set()))
    names = vector_names(nets, ports, instance, nodes, deck)
    grounded = [port for port, node in zip(ports, nodes) if node == GROUND]
    if len(grounded) != 1:
        raise StressError(f"{deck}: {len(grounded)} ports of {table.cell} on ground; the substrate is the one port there")
    vectors = sorted({name for name in names.values() if name})

    try:
        initial = bench.initial_lines(deck_text, cell_text, table.cell, bench.read_initial(root), deck)
    except bench.BenchError as error:
        raise StressError(str(error)) from None
    text = with_control(bench.compose(deck_text, header, CELL_NETLIST, initial), vectors, deck)
    (folder / WAVEFORM).unlink(missing_ok=True)
    try:
        spice.run(text, folder, variables, seed=None, need_figures=False)
    except spice.SpiceError as error:
        raise StressError(f"{deck}: {error}") from None

    try:
        time, columns = waveform.read(folder / WAVEFORM)
    except waveform.WaveformError as error:
        raise StressError(str(error)) from None

    def voltage_of(net):
        name = names.get(net)
        if name is None and net in names:
            return np.zeros_like(time)
        if name not in columns:
            raise StressError(f"{folder / WAVEFORM} has no {name} for net {net}")
        return columns[name]

    try:
        ratings = kit.ratings(root=variables.get("PDK_ROOT"))
    except kit.KitError as error:
        raise StressError(str(error)) from None
    return margins(mos, boxes, time, voltage_of, ratings, grounded[0])
