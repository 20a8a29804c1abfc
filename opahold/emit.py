# ----------------------------------------------------------------------------
# emit.py    renders the xschem and CACE views of the cell
# ----------------------------------------------------------------------------

import dataclasses
import math
import os
from pathlib import Path

import jinja2

from opahold import kit, size, testbench

BLOCK       = Path("blocks/bootstrap_switch")
DEVICES     = BLOCK / "devices.toml"
SIZED_VIEWS = Path("build/main/views")
TEMPLATES   = Path(__file__).resolve().parent / "templates"
PROJECT     = testbench.PROJECT
COMMAND     = "opahold emit"

# ---- Placement on the sheet ------------------------------------------------
COLUMNS    = 6
PITCH_X    = 260
PITCH_Y    = 200
PORT_X     = -300
PORT_PITCH = 60

# Pin offsets of the kit's symbols, in xschem units from the origin.
PIN_OFFSETS = {
    "sg13_hv_nmos": [("D", 20, -30), ("G", -20, 0), ("S", 20, 30), ("B", 20, 0)],
    "sg13_hv_pmos": [("D", 20, 30), ("G", -20, 0), ("S", 20, -30), ("B", 20, 0)],
    "cap_cmim":     [("c0", 0, -30), ("c1", 0, 30)],
    "isolbox":      [("isosub", 0, -60), ("nwell", 0, 0), ("sub!", 0, 60)],
}

PORT_SYMBOLS = {"CLK": "ipin.sym", "VIN": "ipin.sym", "VOUT": "opin.sym",
                "VDD": "iopin.sym", "VSS": "iopin.sym"}

# ---- Symbol pins -----------------------------------------------------------
# Direction, the pin's end and the end of its stub on the body, and the
# place of its name inside the body.
SYMBOL_PINS = {"VDD":  ("inout", (0, -70),   (0, -50),   (5, -48)),
               "VSS":  ("inout", (0, 70),    (0, 50),    (5, 35)),
               "CLK":  ("in",    (-100, -20), (-80, -20), (-76, -27)),
               "VIN":  ("in",    (-100, 20),  (-80, 20),  (-76, 13)),
               "VOUT": ("out",   (100, 0),    (80, 0),    (50, -7))}
PIN_BOX = 2.5

# ---- Devices that the sizing step sizes ------------------------------------
# A MOS takes its total width from the sizes file, a MIM its side. Fingers
# are added where one would pass the kit's widest, and each finger is put on
# the 10 nm grid, at or above its share of the width.
FINGER_GRID_UM = 0.01
SIZED = {"MS":    "ms_width_um",
         "MB":    "mb_width_um",
         "MCH":   "mch_width_um",
         "CBOOT": "cboot_side_um"}


class EmitError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class View:
    template: str
    output:   str
    flavour:  str = ""


# The cell's own views, then each testbench in its CACE and its signoff form,
# and the datasheet.
BENCH_NAMES = ("sfdr", "ron", "settle", "gate_loss")

VIEWS = ([View("cell.sch.j2", "xschem/bootstrap_switch.sch"),
          View("cell.sym.j2", "xschem/bootstrap_switch.sym")]
         + [View(f"tb_{name}.sch.j2", f"cace/templates/tb_{name}.sch", testbench.CACE) for name in BENCH_NAMES]
         + [View(f"tb_{name}.sch.j2", f"xschem/tb_{name}.sch", testbench.SIGNOFF) for name in BENCH_NAMES]
         + [View("bootstrap_switch.yaml.j2", "cace/bootstrap_switch.yaml")])


# ============================================================================
# Inputs
# ============================================================================

def read_toml(path, what):
    return size.read_toml(path, what, EmitError)


def read_table(path=DEVICES):
    table = read_toml(path, "the device table")
    try:
        cell, ports, devices = table["cell"], list(table["ports"]), [dict(device) for device in table["device"]]
    except (KeyError, TypeError) as error:
        raise EmitError(f"{path}: no cell, ports or device list ({error})") from None
    for device in devices:
        if "name" not in device or "model" not in device or "pins" not in device:
            raise EmitError(f"{path}: a device lacks its name, model or pins: {device}")
    return cell, ports, devices


def read_sizes(path):
    sizes = read_toml(path, "the sizes that opahold size writes").get("sizes")
    if not isinstance(sizes, dict):
        raise EmitError(f"{path}: no [sizes] table")
    values = {}
    for key in SIZED.values():
        value = sizes.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise EmitError(f"{path}: {key} is missing or not a positive number")
        values[key] = float(value)
    return values


def apply_sizes(devices, sizes, geometry):
    """The device list with the sized devices at the sizes given, fingers added where one grows too wide."""
    by_name = {device["name"]: device for device in devices}
    for name, key in SIZED.items():
        device = by_name.get(name)
        if device is None:
            raise EmitError(f"the device table has no {name}, which the sizes file sizes")
        value = round(sizes[key], 2)
        if device["model"] == "cap_cmim":
            device["w"] = device["l"] = value
            continue
        widest = geometry[device["model"]].max_width_um
        fingers = max(int(device["ng"]), math.ceil(value / widest - 1e-9))
        finger = math.ceil(round(value / fingers / FINGER_GRID_UM, 6)) * FINGER_GRID_UM
        device["ng"], device["w"] = fingers, round(finger * fingers, 2)
    return devices


# ============================================================================
# Sheet
# ============================================================================

def attributes(device):
    name, model = device["name"], device["model"]
    if model in ("sg13_hv_nmos", "sg13_hv_pmos"):
        return (f"name={name} l={device['l']:g}u w={device['w']:g}u "
                f"ng={device['ng']} m=1 model={model} spiceprefix=X")
    if model == "cap_cmim":
        return (f"name={name} model=cap_cmim w={device['w']:g}e-6 "
                f"l={device['l']:g}e-6 m=1 spiceprefix=X")
    if model == "isolbox":
        return (f"name={name} model=isolbox l={device['l']:g}u "
                f"w={device['w']:g}u spiceprefix=X lvs_ignore=open")
    raise EmitError(f"no symbol for model {model} of {name}")


def sheet(ports, devices):
    """Ports, instances and net labels of the cell schematic, placed on a grid."""
    port_lines = []
    for index, port in enumerate(ports):
        if port not in PORT_SYMBOLS:
            raise EmitError(f"no pin symbol for port {port}")
        port_lines.append({"symbol": PORT_SYMBOLS[port], "x": PORT_X, "y": index * PORT_PITCH,
                           "attributes": f"name=p{index + 1} lab={port}"})

    instances, count = [], 0
    for index, device in enumerate(devices):
        x, y = (index % COLUMNS) * PITCH_X, (index // COLUMNS) * PITCH_Y
        offsets = PIN_OFFSETS.get(device["model"])
        if offsets is None or len(offsets) != len(device["pins"]):
            raise EmitError(f"the pins of {device['name']} do not fit {device['model']}")
        labels = []
        for (_, dx, dy), net in zip(offsets, device["pins"]):
            count += 1
            labels.append({"x": x + dx, "y": y + dy, "flip": 1 if dx < 0 else 0,
                           "attributes": f"name=l{count} lab={net}"})
        instances.append({"symbol": f"sg13g2_pr/{device['model']}.sym", "x": x, "y": y,
                          "attributes": attributes(device), "labels": labels})
    return port_lines, instances


def symbol_pins(ports):
    pins = []
    for port in ports:
        if port not in SYMBOL_PINS:
            raise EmitError(f"no place on the symbol for port {port}")
        direction, (x, y), (stub_x, stub_y), (text_x, text_y) = SYMBOL_PINS[port]
        low_x, low_y = min(x, stub_x), min(y, stub_y)
        high_x, high_y = max(x, stub_x), max(y, stub_y)
        pins.append({"name": port, "direction": direction,
                     "line": f"{low_x} {low_y} {high_x} {high_y}",
                     "box": f"{x - PIN_BOX:g} {y - PIN_BOX:g} {x + PIN_BOX:g} {y + PIN_BOX:g}",
                     "text": f"{text_x} {text_y}"})
    return pins


# ============================================================================
# Rendering
# ============================================================================

def environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)


def context(table=DEVICES, sizes=None):
    cell, ports, devices = read_table(table)
    source = testbench.shown(table)
    remake = COMMAND
    if sizes is not None:
        devices = apply_sizes(devices, read_sizes(sizes), kit.geometry())
        source = f"{source} and {testbench.shown(sizes)}"
        remake = f"{COMMAND} --sizes {testbench.shown(sizes)}"
    port_lines, instances = sheet(ports, devices)
    try:
        benches = testbench.context()
    except testbench.TestbenchError as error:
        raise EmitError(str(error)) from None
    return benches | {"cell": cell, "ports": ports, "port_lines": port_lines, "instances": instances,
            "symbol_pins": symbol_pins(ports),
            "generated": f"Generated by opahold emit from {source}",
            "remake": remake}


def render(views, values, output):
    """Every view rendered into the output folder; nothing is written unless all render."""
    templates = environment()
    texts = {}
    for view in views:
        try:
            texts[view.output] = templates.get_template(view.template).render(values | {"flavour": view.flavour})
        except jinja2.TemplateError as error:
            raise EmitError(f"{view.template}: {error}") from None
    for name, text in texts.items():
        path = Path(output) / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return [Path(output) / name for name in texts]


def run(output=BLOCK, table=DEVICES, sizes=None, remake=None, place=None):
    """Every view written under output; place, where given, stands for output in the datasheet's paths."""
    values = context(table, sizes)

    # The datasheet names the user scripts and the build folder from where
    # it lies, so views emitted under build/ still find both.
    root = Path(output if place is None else place).resolve()
    values["project"] = Path(os.path.relpath(PROJECT, root)).as_posix()
    values["scripts"] = f"{values['project']}/{(BLOCK / 'cace' / 'scripts').as_posix()}"
    if remake is not None:
        values["remake"] = remake
    return render(VIEWS, values, output)
