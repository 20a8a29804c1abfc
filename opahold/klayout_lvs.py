# ----------------------------------------------------------------------------
# klayout_lvs.py    isolbox rings judged on the kit's KLayout LVS deck
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import hashlib
import os
import re
import subprocess
import sys
from pathlib import Path

from opahold import netlist, wells
from opahold.netlist import Isolbox

CELL         = "bootstrap_switch"
RING_SUFFIX  = "_RING"
PREFIX       = "klayout-lvs"
DECK         = "ihp-sg13g2/libs.tech/klayout/tech/lvs/sg13g2.lvs"
DECK_TIMEOUT = 600

# Defaults of the kit's run_lvs.py, less the paths and the top cell.
DECK_SWITCHES = {
    "run_mode":                  "flat",
    "no_net_names":              "false",
    "spice_comments":            "false",
    "net_only":                  "false",
    "top_lvl_pins":              "false",
    "no_simplify":               "false",
    "no_series_res":             "false",
    "no_parallel_res":           "false",
    "combine_devices":           "false",
    "purge":                     "false",
    "purge_nets":                "false",
    "ignore_top_ports_mismatch": "false",
    "implicit_nets":             "",
}

READER_KEYS  = ["device", "partner", "S", "I", "Bn", "a", "p", "ring"]
VERDICT      = re.compile(r"((?:INFO|ERROR) : (?:Congratulations! Netlists match\.|Netlists don't match))")
MATCH        = "INFO : Congratulations! Netlists match."


class KlayoutLvsError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class DrawnIsolbox:
    device:    str
    partner:   str
    well:      str
    inner:     str
    substrate: str
    area:      float
    perimeter: float
    rings:     tuple


@dataclasses.dataclass(frozen=True)
class ReaderReport:
    cell:      str
    compare:   str
    errors:    tuple
    isolboxes: tuple


def read_text(path, what):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise KlayoutLvsError(f"{path}: no such file ({what})") from None
    except (OSError, UnicodeDecodeError) as error:
        raise KlayoutLvsError(f"{path}: cannot read {what}: {error}") from None


# ============================================================================
# Design netlist and compare schematic
# ============================================================================

def isolbox_of(number, text, path):
    tokens = text.split()
    if not any(token.lower() == "isolbox" for token in tokens):
        return None
    if tokens[0][:1].lower() == "x":
        raise KlayoutLvsError(
            f"{path}:{number}: {tokens[0]} calls the isolbox as a subcircuit, which the kit's deck "
            f"cannot match; write the netlist with lvs_netlist set")
    parameters = tokens[5:]
    if (len(tokens) < 5 or tokens[0][:1].lower() != "d" or len(tokens[0]) < 2
            or tokens[4].lower() != "isolbox"
            or not all(re.fullmatch(r"[A-Za-z_]\w*=\S+", item) for item in parameters)):
        raise KlayoutLvsError(f"{path}:{number}: isolbox line not understood: {text.strip()}")
    return Isolbox(tokens[0], tokens[1], tokens[2], tokens[3])


def design_isolboxes(text, path, cell=CELL):
    """The isolboxes of the cell, keyed by the index of their logical line."""
    lines = netlist.logical_lines(text)
    try:
        start, end = netlist.cell_span(lines, cell, path)
    except netlist.NetlistError as error:
        raise KlayoutLvsError(f"{path}: {error.fault}") from None
    found = {}
    for index in range(start + 1, end):
        number, line = lines[index]
        if line.lstrip().startswith("*"):
            continue
        box = isolbox_of(number, line, path)
        if box is not None:
            found[index] = box
    if not found:
        raise KlayoutLvsError(f"{path}: no isolbox in .subckt {cell}; the netlist was written with lvs_ignore set")
    names = [box.name.upper() for box in found.values()]
    for name in sorted(set(names)):
        if names.count(name) > 1:
            raise KlayoutLvsError(f"{path}: isolbox {name} stands twice in .subckt {cell}")
    return lines, start, end, found


def compare_schematic(text, path, cell=CELL):
    """The netlist with each isolbox's ring pin on a net of its own, and the isolboxes."""
    lines, start, end, found = design_isolboxes(text, path, cell)

    used = set()
    for index in range(start, end):
        used.update(token.upper() for token in lines[index][1].split())
    for box in found.values():
        if (box.name + RING_SUFFIX).upper() in used:
            raise KlayoutLvsError(f"{path}: net {box.name}{RING_SUFFIX} is taken in .subckt {cell}")

    # The installed deck leaves nBuLay off the ring, so each drawn isolbox
    # has its I terminal on a net of its own, and the schematic must match it.
    output = ["* Compare schematic for the kit's KLayout LVS deck",
              "* Written by opahold.klayout_lvs from " + str(path)]
    for index, (_, line) in enumerate(lines):
        if index in found:
            tokens = line.split()
            tokens[2] = found[index].name + RING_SUFFIX
            line = " ".join(tokens)
        output.append(line)
    boxes = sorted(found.values(), key=lambda box: box.name)
    return "\n".join(output) + "\n", boxes


# ============================================================================
# Deck run
# ============================================================================

def deck_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KlayoutLvsError("PDK_ROOT is not set")
    deck = Path(root) / DECK
    if not deck.is_file():
        raise KlayoutLvsError(f"{deck}: no such file (the kit's KLayout LVS deck)")
    return deck


def deck_command(deck, layout, schematic, folder, cell):
    """klayout command line of the deck, as run_lvs.py builds it."""
    # The deck takes a relative output path from the layout's folder and
    # exits 0 when it cannot write there, so every path is made absolute.
    folder = Path(folder).resolve()
    switches = dict(DECK_SWITCHES,
                    topcell=cell,
                    input=Path(layout).resolve(),
                    schematic=Path(schematic).resolve(),
                    report=folder / f"{cell}.lvsdb",
                    log=folder / f"{cell}.log",
                    target_netlist=folder / f"{cell}_extracted.cir")
    command = ["klayout", "-b", "-r", str(deck)]
    for key, value in switches.items():
        command += ["-rd", f"{key}={value}"]
    return command


def run_deck(layout, schematic, folder, cell=CELL, timeout=DECK_TIMEOUT):
    """Runs the deck and returns its verdict line; its exit code alone proves nothing."""
    for path, what in ((layout, "layout"), (schematic, "compare schematic")):
        if not Path(path).is_file():
            raise KlayoutLvsError(f"{path}: no such file ({what})")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    report = folder / f"{cell}.lvsdb"
    log = folder / f"{cell}.log"
    output = folder / "deck.out"

    # The deck appends to its log, so an old log would hold an old verdict.
    for old in (report, log):
        old.unlink(missing_ok=True)
    command = deck_command(deck_path(), layout, schematic, folder, cell)
    try:
        with open(output, "w") as stream:
            run = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, timeout=timeout)
    except FileNotFoundError:
        raise KlayoutLvsError("klayout is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise KlayoutLvsError(f"the deck ran past {timeout} s; see {output}") from None
    if run.returncode:
        raise KlayoutLvsError(f"the deck stopped with exit {run.returncode}; see {output}")
    if not report.is_file() or not report.stat().st_size:
        raise KlayoutLvsError(f"the deck wrote no {report}; see {output}")

    return deck_verdict(log)


def deck_verdict(log):
    """The deck's own verdict line from its log."""
    verdicts = [match.group(1) for match in map(VERDICT.search, read_text(log, "deck log").splitlines())
                if match]
    if len(verdicts) != 1:
        raise KlayoutLvsError(f"{log}: {len(verdicts)} verdict lines of the deck, not one")
    return verdicts[0]


# ============================================================================
# Reader report
# ============================================================================

def number_of(value, key, where):
    try:
        return float(value)
    except ValueError:
        raise KlayoutLvsError(f"{where}: {key}={value} is not a number") from None


def parse_isolbox(number, rest, path):
    where = f"{path}:{number}"
    fields = {}
    for item in rest.split():
        key, equals, value = item.partition("=")
        if not equals or not value or key not in READER_KEYS or key in fields:
            raise KlayoutLvsError(f"{where}: isolbox line not understood at '{item}'")
        fields[key] = value
    for key in READER_KEYS:
        if key not in fields:
            raise KlayoutLvsError(f"{where}: isolbox line has no {key}")
    rings = () if fields["ring"] == "-" else tuple(fields["ring"].split(","))
    if any(not ring for ring in rings):
        raise KlayoutLvsError(f"{where}: ring={fields['ring']} is not a list of nets")
    return DrawnIsolbox(fields["device"], fields["partner"], fields["S"], fields["I"], fields["Bn"],
                        number_of(fields["a"], "a", where), number_of(fields["p"], "p", where), rings)


def parse_reader(text, path):
    single = {}
    errors = []
    boxes = []
    ended = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        if ended is not None:
            raise KlayoutLvsError(f"{path}:{number}: line after the end line: {line}")
        keyword, _, rest = line.partition(" ")
        rest = rest.strip()
        if keyword in ("cell", "compare") and rest and " " not in rest and keyword not in single:
            single[keyword] = rest
        elif keyword == "error" and rest:
            errors.append(rest)
        elif keyword == "isolbox":
            boxes.append(parse_isolbox(number, rest, path))
        elif keyword == "end" and rest.isdigit():
            ended = int(rest)
        else:
            raise KlayoutLvsError(f"{path}:{number}: line not understood: {line}")
    for keyword in ("cell", "compare"):
        if keyword not in single:
            raise KlayoutLvsError(f"{path}: no {keyword} line")
    if ended is None:
        raise KlayoutLvsError(f"{path}: no end line; the reader stopped early")
    if ended != len(boxes):
        raise KlayoutLvsError(f"{path}: the end line counts {ended} isolboxes, the file holds {len(boxes)}")
    return ReaderReport(single["cell"], single["compare"], tuple(errors), tuple(boxes))


# ============================================================================
# Judge
# ============================================================================

def unnamed(net):
    return net.startswith("$") or net == "-"


def net_problem(role, box, drawn, wanted):
    if unnamed(drawn):
        return f"{role} of {box} is drawn on the unnamed net {drawn}, the design gives {wanted}"
    if drawn.upper() != wanted.upper():
        return f"{role} of {box} is drawn on {drawn}, the design gives {wanted}"
    return None


def ring_problem(box, rings, wanted):
    if not rings:
        return f"ring of {box} is tied to no net, the design gives {wanted}"
    if len(rings) > 1:
        return f"ring of {box} is on {len(rings)} nets ({', '.join(rings)}), the design gives {wanted}"
    return net_problem("ring", box, rings[0], wanted)


def judge(design, report, cell=CELL, verdict=MATCH):
    """Pairs of design and drawn isolbox, sorted by name; every problem in one error."""
    problems = []
    if verdict != MATCH:
        problems.append(f"the deck says {verdict}")
    if report.cell != cell:
        problems.append(f"the reader file is for cell {report.cell}, not {cell}")
    if report.compare != "match":
        problems.append(f"the deck's compare gives {report.compare}, not match")
    problems += [f"the deck logs {message}" for message in report.errors]

    pairs = []
    paired = set()
    for box in sorted(design, key=lambda box: box.name):
        drawn = [item for item in report.isolboxes if item.partner.upper() == box.deck_name.upper()]
        if not drawn:
            problems.append(f"isolbox {box.name} of the design is not drawn")
            continue
        if len(drawn) > 1:
            problems.append(f"isolbox {box.name} pairs with {len(drawn)} drawn isolboxes")
            continue
        item = drawn[0]
        paired.add(item.device)
        found = [net_problem("p-well", box.name, item.well, box.well),
                 net_problem("substrate", box.name, item.substrate, box.substrate),
                 ring_problem(box.name, item.rings, box.ring)]
        found = [problem for problem in found if problem]
        problems += found
        if not found:
            pairs.append((box, item))
    for item in sorted(report.isolboxes, key=lambda item: item.device):
        if item.device not in paired and not any(item.partner.upper() == box.deck_name.upper() for box in design):
            problems.append(f"drawn isolbox {item.device} has no isolbox of the design")

    if problems:
        raise KlayoutLvsError("; ".join(problems))
    return pairs


# ============================================================================
# Drawn isolbox table
# ============================================================================

def sha256_of(path):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except FileNotFoundError:
        raise KlayoutLvsError(f"{path}: no such file (layout)") from None


def isolbox_table(cell, layout, digest, pairs):
    lines = ["# isolboxes.toml    drawn isolboxes of the cell from the kit's KLayout LVS deck",
             "# Written by opahold.klayout_lvs; remade by make klayout-lvs.",
             f'cell   = "{cell}"',
             f'layout = "{layout}"',
             f'sha256 = "{digest}"']
    for box, item in pairs:
        lines += ["",
                  "[[isolbox]]",
                  f'name         = "{box.name}"',
                  f'well         = "{item.well}"',
                  f'ring         = "{item.rings[0]}"',
                  f'substrate    = "{item.substrate}"',
                  f"area_um2     = {round(item.area, 6)!r}",
                  f"perimeter_um = {round(item.perimeter, 6)!r}"]
    return "\n".join(lines) + "\n"


# ============================================================================
# Command line
# ============================================================================

def write_schematic(arguments):
    text = read_text(arguments.netlist, "netlist with isolboxes")
    compare, boxes = compare_schematic(text, arguments.netlist, arguments.cell)
    Path(arguments.output).write_text(compare)
    moved = ", ".join(f"{box.name} from {box.ring}" for box in boxes)
    print(f"{PREFIX}: wrote {arguments.output}, rings moved to nets of their own: {moved}")


def run_deck_step(arguments):
    verdict = run_deck(arguments.layout, arguments.schematic, arguments.folder, arguments.cell)
    print(f"{PREFIX}: the deck says {verdict}")


def write_judgement(arguments):
    Path(arguments.output).unlink(missing_ok=True)
    text = read_text(arguments.netlist, "netlist with isolboxes")
    _, _, _, found = design_isolboxes(text, arguments.netlist, arguments.cell)
    report = parse_reader(read_text(arguments.reader, "reader file"), arguments.reader)
    verdict = deck_verdict(arguments.log)
    pairs = judge(list(found.values()), report, arguments.cell, verdict)

    table = isolbox_table(arguments.cell, arguments.layout, sha256_of(arguments.layout), pairs)
    Path(arguments.output).write_text(table)
    try:
        wells.read_table(arguments.output)
    except wells.WellsError as error:
        raise KlayoutLvsError(str(error)) from None
    for box, item in pairs:
        print(f"{PREFIX}: {box.name} p-well {item.well}, ring {item.rings[0]}, "
              f"substrate {item.substrate}, {item.area:g} um2, {item.perimeter:g} um")
    print(f"{PREFIX}: the deck matches; wrote {arguments.output}")


def parser():
    top = argparse.ArgumentParser(prog="python -m opahold.klayout_lvs",
                                  description="Isolbox rings on the kit's KLayout LVS deck.")
    steps = top.add_subparsers(dest="step", required=True, metavar="STEP")

    schematic = steps.add_parser("schematic", help="write the compare schematic")
    schematic.add_argument("netlist", help="xschem netlist with the isolboxes, in the kit's LVS form")
    schematic.add_argument("output", help="compare schematic to write")
    schematic.add_argument("--cell", default=CELL, help="cell subcircuit (default %(default)s)")
    schematic.set_defaults(action=write_schematic)

    deck = steps.add_parser("deck", help="run the kit's KLayout LVS deck")
    deck.add_argument("--layout",    required=True, help="GDS of the cell")
    deck.add_argument("--schematic", required=True, help="compare schematic")
    deck.add_argument("--folder",    required=True, help="folder of the report, log and extracted netlist")
    deck.add_argument("--cell",      default=CELL, help="top cell (default %(default)s)")
    deck.set_defaults(action=run_deck_step)

    judgement = steps.add_parser("judge", help="judge the deck's results and write isolboxes.toml")
    judgement.add_argument("--netlist", required=True, help="xschem netlist with the isolboxes")
    judgement.add_argument("--log",     required=True, help="log of the deck")
    judgement.add_argument("--reader",  required=True, help="text file of rules/lvs_isolbox.py")
    judgement.add_argument("--layout",  required=True, help="GDS the deck ran on")
    judgement.add_argument("--output",  required=True, help="isolboxes.toml to write")
    judgement.add_argument("--cell",    default=CELL, help="cell subcircuit (default %(default)s)")
    judgement.set_defaults(action=write_judgement)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        arguments.action(arguments)
    except KlayoutLvsError as error:
        print(f"{PREFIX}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
