# ----------------------------------------------------------------------------
# kit.py    hv-device ratings, corners and MIM density from the kit
# ----------------------------------------------------------------------------

import dataclasses
import functools
import math
import os
import re
import shutil
import subprocess
import typing
from pathlib import Path

KIT           = "ihp-sg13g2"
ROOT_VARIABLE = "PDK_ROOT"
NGSPICE       = Path("libs.tech") / "ngspice"
MODELS        = NGSPICE / "models"

KITS = {
    "ihp-sg13g2": {
        "mos_corners":  MODELS / "cornerMOShv.lib",
        "cap_corners":  MODELS / "cornerCAP.lib",
        "res_corners":  MODELS / "cornerRES.lib",
        "dio_corners":  MODELS / "cornerDIO.lib",
        "cap_models":   MODELS / "capacitors_mod.lib",
        "mos_models":   MODELS / "sg13g2_moshv_mod.lib",
        "mos_cards":    MODELS / "sg13g2_moshv_parm.lib",
        "spiceinit":    NGSPICE / ".spiceinit",
        "process_spec": Path("libs.doc") / "doc" / "SG13G2_os_process_spec.pdf",
    },
}

CORNERS = {
    "mos": ("mos_corners", ("tt", "ss", "ff", "sf", "fs")),
    "cap": ("cap_corners", ("typ", "bcs", "wcs")),
    "res": ("res_corners", ("typ", "bcs", "wcs")),
    "dio": ("dio_corners", ("tt", "ss", "ff")),
}

SOA_LIMITS = ("VGS_MAX", "VGD_MAX", "VGB_MAX", "VDS_MAX", "VDB_MAX", "VSB_MAX")

CAP_AREA   = "cap_carea"
MIM_CARD   = "cmim_core"
MIM_SUBCKT = "cap_cmim"

# A comma is the decimal mark of the process specification, so "3,3" must
# read 3.3 and never 3 or 33. Every number is matched whole, then converted.
NUMBER   = r"[-+]?\d+(?:[.,]\d+)?"
UNSIGNED = r"\d+(?:[.,]\d+)?"

SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(t|g|meg|k|mil|m|u|n|p|f|a)?$", re.IGNORECASE)
SPICE_SCALE  = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
                "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

LIB_START    = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.IGNORECASE)
LIB_END      = re.compile(r"^\s*\.endl\b\s*(\S*)", re.IGNORECASE)
PARAMETER    = re.compile(r"(\w+)\s*=\s*('[^']*'|[^\s'()]+)")
DRAIN_SOURCE = re.compile(rf"^\*\s*Maximum drain-source voltage:\s*({UNSIGNED})\s*$")
GEOMETRY     = "Valid range for model:"
RANGE        = re.compile(rf"^([LW])\s*=\s*\(\s*({UNSIGNED})\s*-\s*({UNSIGNED})\s*\)\s*um(?:\s+(nmos|pmos))?$")
HEADING      = re.compile(r"^(?:\d+(?:\.\d+)+\s+\S|\d+\s+[A-Z])")
GATE         = re.compile(rf"^VGS\s*≤\s*({UNSIGNED})\s*V\s*\(Maximum\)\s*@\s*({NUMBER})\s*°C"
                          rf"\s+for\s+LG\s*≥\s*({UNSIGNED})\s*[µμ]m$")


class KitError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    header:    str      # device word in the hv library header
    card:      str      # model card in the hv parameter library
    section:   tuple    # number and title in the process specification
    breakdown: str      # junction breakdown parameter there


DEVICES = {
    "sg13_hv_nmos": Device("nmos", "sg13g2_hv_nmos_psp", ("2.4", "HV-NMOS"), "BVNPWhv"),
    "sg13_hv_pmos": Device("pmos", "sg13g2_hv_pmos_psp", ("2.5", "HV-PMOS"), "BVPNWhv"),
}


@dataclasses.dataclass(frozen=True)
class DeviceRating:
    model:          str     # sg13_hv_nmos or sg13_hv_pmos
    gate_oxide_v:   float   # VGS, VGD and VGB maximum of the process specification
    rated_temp_c:   float   # temperature of that rating
    min_length_um:  float   # gate length from which it holds
    drain_source_v: float   # maximum drain-source voltage of the hv library header
    junction_v:     float   # breakdown magnitude, BVNPWhv or BVPNWhv
    soa:            dict    # simulator SOA thresholds of the model card


@dataclasses.dataclass(frozen=True)
class Geometry:
    model:         str
    min_length_um: float
    max_length_um: float
    min_width_um:  float
    max_width_um:  float


@dataclasses.dataclass(frozen=True)
class MimDensity:
    density_ff_per_um2: float
    factors:            dict


@dataclasses.dataclass(frozen=True)
class CornerSections:
    library:  Path
    nominal:  str
    mismatch: str | None


class GateRating(typing.NamedTuple):
    volts:     float
    temp_c:    float
    length_um: float
    line:      int


class Source(typing.NamedTuple):
    text: str
    name: str


@dataclasses.dataclass(frozen=True)
class KitFiles:
    folder:       Path
    mos_corners:  Path
    cap_corners:  Path
    res_corners:  Path
    dio_corners:  Path
    cap_models:   Path
    mos_models:   Path
    mos_cards:    Path
    spiceinit:    Path
    process_spec: Path


# ----------------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------------

def number(text):
    """A number of the process specification, with a comma or a point as decimal mark."""
    if not re.fullmatch(NUMBER, text):
        raise ValueError(text)
    return float(text.replace(",", "."))


def spice_number(text):
    match = SPICE_NUMBER.match(text)
    if not match:
        raise ValueError(text)
    mantissa, suffix = match.groups()
    return float(mantissa) * SPICE_SCALE.get((suffix or "").lower(), 1.0)


def product(expression):
    """Value of a SPICE expression that is a product of plain numbers."""
    value = 1.0
    for factor in expression.strip().strip("'").split("*"):
        value *= spice_number(factor.strip())
    return value


def tidy(value):
    # Products such as 0.9*1.5E-15 carry float noise in the last digits;
    # twelve significant digits are far beyond what the kit states.
    return float(f"{value:.12g}")


# ----------------------------------------------------------------------------
# Kit folder and files
# ----------------------------------------------------------------------------

def kit_folder(kit=KIT, root=None):
    if root is None:
        root = os.environ.get(ROOT_VARIABLE)
        if not root:
            raise KitError(f"{ROOT_VARIABLE} is not set; the kit {kit} is looked for in ${ROOT_VARIABLE}/{kit}")
    folder = Path(root) / kit
    if kit not in KITS:
        raise KitError(f"{folder}: unknown kit '{kit}'; the reader knows the files of {', '.join(KITS)}")
    if not folder.is_dir():
        raise KitError(f"{folder}: no such folder (the kit {kit})")
    return folder


def files(kit=KIT, root=None):
    folder = kit_folder(kit, root)
    return KitFiles(folder, **{name: folder / path for name, path in KITS[kit].items()})


def read_source(path, what):
    try:
        return Source(Path(path).read_text(encoding="utf-8", errors="replace"), str(path))
    except FileNotFoundError:
        raise KitError(f"{path}: no such file ({what})") from None


def prepare_run(folder, kit=KIT, root=None):
    """Copies the kit's ngspice init into folder; returns the variables an ngspice run there needs."""
    kit_files = files(kit, root)
    if not kit_files.spiceinit.is_file():
        raise KitError(f"{kit_files.spiceinit}: no such file (the kit's ngspice init)")
    shutil.copy(kit_files.spiceinit, Path(folder) / ".spiceinit")
    return {ROOT_VARIABLE: os.path.abspath(kit_files.folder.parent), "PDK": kit,
            "SPICE_USERINIT_DIR": os.path.abspath(folder)}


# ----------------------------------------------------------------------------
# Library sections
# ----------------------------------------------------------------------------

def library_sections(text, name):
    """Names of the .LIB sections, each with the line it opens on."""
    found = {}
    open_section = None
    for line_number, line in enumerate(text.splitlines(), 1):
        start = LIB_START.match(line)
        end = LIB_END.match(line)
        if start:
            if open_section:
                raise KitError(f"{name}, line {line_number}: .LIB {start.group(1)} opens inside .LIB {open_section}")
            open_section = start.group(1)
            found[open_section] = line_number
        elif end:
            if open_section is None or end.group(1) not in ("", open_section):
                raise KitError(f"{name}, line {line_number}: '{line.strip()}' does not close "
                               f"{'.LIB ' + open_section if open_section else 'an open .LIB'}")
            open_section = None
    if open_section:
        raise KitError(f"{name}: .LIB {open_section} has no .ENDL")
    return found


def section_lines(text, name, section):
    """Lines of one .LIB section, each with its line number."""
    inside = False
    lines = []
    for line_number, line in enumerate(text.splitlines(), 1):
        start = LIB_START.match(line)
        if start and start.group(1) == section:
            inside = True
        elif inside and LIB_END.match(line):
            return lines
        elif inside:
            lines.append((line_number, line))
    raise KitError(f"{name}: no section .LIB {section}")


def corner_sections(family, corner, kit=KIT, root=None):
    if family not in CORNERS:
        raise KitError(f"no corner family '{family}'; the families are {', '.join(CORNERS)}")
    attribute, corners = CORNERS[family]
    library = getattr(files(kit, root), attribute)
    if corner not in corners:
        raise KitError(f"{library}: no {family} corner '{corner}'; the corners are {', '.join(corners)}")

    found = library_sections(*read_source(library, f"the {family} corner library"))
    nominal = f"{family}_{corner}"
    if nominal not in found:
        raise KitError(f"{library}: no section .LIB {nominal}")
    mismatch = f"{nominal}_mismatch"
    return CornerSections(library, nominal, mismatch if mismatch in found else None)


# ----------------------------------------------------------------------------
# Model cards
# ----------------------------------------------------------------------------

def card_parameters(text, name, card):
    """Parameters of one .model card with its continuation lines, each with its line number."""
    lines = text.splitlines()
    heading = re.compile(rf"^\s*\.model\s+{re.escape(card)}\s", re.IGNORECASE)
    starts = [index for index, line in enumerate(lines) if heading.match(line)]
    if len(starts) != 1:
        raise KitError(f"{name}: {len(starts)} cards '.model {card}', one expected")

    body = [(starts[0] + 1, lines[starts[0]].split(None, 3)[-1])]
    for index in range(starts[0] + 1, len(lines)):
        line = lines[index].strip()
        if line.startswith("+"):
            body.append((index + 1, line[1:]))
        elif not line.startswith("*"):
            break

    parameters = {}
    for line_number, line in body:
        for key, value in PARAMETER.findall(line):
            parameters.setdefault(key.upper(), []).append((value, line_number))
    return starts[0] + 1, parameters


def soa_limits(text, name, card):
    start, parameters = card_parameters(text, name, card)
    limits = {}
    for key in SOA_LIMITS:
        given = parameters.get(key, [])
        if len(given) != 1:
            raise KitError(f"{name}, card {card} on line {start}: {key} given {len(given)} times, once expected")
        value, line_number = given[0]
        try:
            limits[key] = spice_number(value)
        except ValueError:
            raise KitError(f"{name}, line {line_number}: {key} = {value} is no number") from None
    return limits


def check_subckt(text, name, model, card):
    """The device's subcircuit must exist and instantiate the card the ratings are read from."""
    lines = text.splitlines()
    heading = re.compile(rf"^\s*\.subckt\s+{re.escape(model)}\s", re.IGNORECASE)
    start = next((index for index, line in enumerate(lines) if heading.match(line)), None)
    if start is None:
        raise KitError(f"{name}: no '.subckt {model}'")
    end = next((index for index in range(start, len(lines))
                if re.match(r"^\s*\.ends\b", lines[index], re.IGNORECASE)), len(lines))
    body = "\n".join(lines[start:end])
    if not re.search(rf"\b{re.escape(card)}\b", body):
        raise KitError(f"{name}, line {start + 1}: .subckt {model} does not use the card {card}")


# ----------------------------------------------------------------------------
# Header of the hv library
# ----------------------------------------------------------------------------

def drain_source_limit(text, name):
    found = [(line_number, line) for line_number, line in enumerate(text.splitlines(), 1)
             if "Maximum drain-source voltage" in line]
    if len(found) != 1:
        raise KitError(f"{name}: {len(found)} lines '* Maximum drain-source voltage:', one expected")
    line_number, line = found[0]
    match = DRAIN_SOURCE.match(line.strip())
    if not match:
        raise KitError(f"{name}, line {line_number}: cannot read the voltage from '{line.strip()}'")
    return number(match.group(1))


def valid_geometry(text, name):
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if GEOMETRY in line]
    if len(starts) != 1:
        raise KitError(f"{name}: {len(starts)} lines '* {GEOMETRY}', one expected")

    lengths, widths = {}, {}
    for index in range(starts[0], len(lines)):
        content = lines[index].lstrip("*").replace(GEOMETRY, "").strip()
        if not lines[index].startswith("*") or not content:
            break
        match = RANGE.match(content)
        if not match:
            raise KitError(f"{name}, line {index + 1}: cannot read a range from '{lines[index].strip()}'")
        side, low, high, device = match.groups()
        (lengths if side == "L" else widths)[device] = (number(low), number(high))

    found = {}
    for model, device in DEVICES.items():
        length = lengths.get(device.header, lengths.get(None))
        width = widths.get(device.header, widths.get(None))
        if length is None or width is None:
            missing = "L" if length is None else "W"
            raise KitError(f"{name}, line {starts[0] + 1}: no {missing} range for {device.header} "
                           f"under '{GEOMETRY}'")
        found[model] = Geometry(model, *length, *width)
    return found


# ----------------------------------------------------------------------------
# Process specification
# ----------------------------------------------------------------------------

def spec_section(text, name, section):
    """Lines of a numbered section, each with its line number, up to the next heading."""
    number_text, title = section
    heading = re.compile(rf"^\s*{re.escape(number_text)}\s+{re.escape(title)}\s*$")
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if heading.match(line)]
    if len(starts) != 1:
        raise KitError(f"{name}: {len(starts)} section headings '{number_text} {title}', one expected")
    body = []
    for index in range(starts[0] + 1, len(lines)):
        if HEADING.match(lines[index]):
            break
        body.append((index + 1, lines[index]))
    return body


def gate_rating(text, name, section):
    found = [(line_number, line.strip()) for line_number, line in spec_section(text, name, section)
             if line.strip().startswith("VGS")]
    if len(found) != 1:
        raise KitError(f"{name}, section {' '.join(section)}: {len(found)} lines 'VGS ≤ ... (Maximum)', one expected")
    line_number, line = found[0]
    match = GATE.match(line)
    if not match:
        raise KitError(f"{name}, line {line_number}: cannot read volts, temperature and gate length "
                       f"from '{line}'")
    volts, temp_c, length_um = (number(value) for value in match.groups())
    return GateRating(volts, temp_c, length_um, line_number)


def junction_breakdown(text, name, section, parameter):
    """Magnitude of the breakdown voltage in the parameter's table row."""
    found = [(line_number, line) for line_number, line in spec_section(text, name, section)
             if parameter in line.split()]
    if len(found) != 1:
        raise KitError(f"{name}, section {' '.join(section)}: {len(found)} rows {parameter}, one expected")
    line_number, line = found[0]

    tokens = line.split()
    after = tokens[tokens.index(parameter) + 1:]
    values = []
    for token in after[1:]:
        try:
            values.append(number(token))
        except ValueError:
            break
    if after[:1] != ["V"] or len(values) != 1:
        raise KitError(f"{name}, line {line_number}: cannot read one value in V of {parameter} "
                       f"from '{line.strip()}'")
    return abs(values[0])


@functools.lru_cache(maxsize=None)
def _pdf_text(tool, path, stamp):
    result = subprocess.run([tool, "-layout", "-enc", "UTF-8", path, "-"], capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise KitError(f"{path}: pdftotext -layout exited with {result.returncode} "
                       f"and {len(result.stdout)} characters: {result.stderr.strip()}")
    return result.stdout


def spec_source(kit=KIT, root=None):
    path = files(kit, root).process_spec
    if not path.is_file():
        raise KitError(f"{path}: no such file (the process specification)")
    tool = shutil.which("pdftotext")
    if tool is None:
        raise KitError(f"pdftotext is not on PATH; it reads {path} (Debian package poppler-utils)")
    stat = path.stat()
    return Source(_pdf_text(tool, str(path), (stat.st_mtime_ns, stat.st_size)), f"{path} (pdftotext -layout)")


# ----------------------------------------------------------------------------
# Voltage ratings
# ----------------------------------------------------------------------------

def device_rating(model, spec, header, cards, models):
    """Rating of one device from its four sources, each a Source of text and name."""
    if model not in DEVICES:
        raise KitError(f"no ratings for '{model}'; the devices are {', '.join(DEVICES)}")
    device = DEVICES[model]

    gate = gate_rating(*spec, device.section)
    drain_source = drain_source_limit(*header)
    if not math.isclose(gate.volts, drain_source, rel_tol=1e-9):
        raise KitError(f"{spec.name}, line {gate.line}: the gate rating of {model} is {gate.volts:g} V, "
                       f"but {header.name} states a maximum drain-source voltage of {drain_source:g} V")

    check_subckt(*models, model, device.card)
    return DeviceRating(
        model          = model,
        gate_oxide_v   = gate.volts,
        rated_temp_c   = gate.temp_c,
        min_length_um  = gate.length_um,
        drain_source_v = drain_source,
        junction_v     = junction_breakdown(*spec, device.section, device.breakdown),
        soa            = soa_limits(*cards, device.card),
    )


def ratings(kit=KIT, root=None):
    kit_files = files(kit, root)
    header = read_source(kit_files.mos_corners, "the hv MOS corner library")
    cards = read_source(kit_files.mos_cards, "the hv MOS model cards")
    models = read_source(kit_files.mos_models, "the hv MOS subcircuits")
    spec = spec_source(kit, root)
    return {model: device_rating(model, spec, header, cards, models) for model in DEVICES}


def geometry(kit=KIT, root=None):
    return valid_geometry(*read_source(files(kit, root).mos_corners, "the hv MOS corner library"))


# ----------------------------------------------------------------------------
# MIM capacitor
# ----------------------------------------------------------------------------

def corner_area(text, name, corner):
    section = f"cap_{corner}"
    pattern = re.compile(rf"^\s*\.param\s+{CAP_AREA}\s*=\s*(.+?)\s*$", re.IGNORECASE)
    found = [(line_number, pattern.match(line)) for line_number, line in section_lines(text, name, section)]
    found = [(line_number, match.group(1)) for line_number, match in found if match]
    if len(found) != 1:
        raise KitError(f"{name}, section .LIB {section}: {len(found)} lines '.param {CAP_AREA}', one expected")
    line_number, expression = found[0]
    try:
        return product(expression)
    except ValueError:
        raise KitError(f"{name}, line {line_number}: {CAP_AREA} = {expression} is no product of numbers") from None


def area_scale(text, name):
    """The length unit in metres of the lengths that multiply cap_carea in the MIM subcircuit."""
    _, parameters = card_parameters(text, name, MIM_CARD)
    area = [value for value, _ in parameters.get("CJ", [])]
    if area != [CAP_AREA]:
        raise KitError(f"{name}: the card {MIM_CARD} takes CJ from {area or 'nothing'}, not from {CAP_AREA}")

    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"^\s*\.subckt\s+{MIM_SUBCKT}\s", line, re.IGNORECASE)), None)
    if start is None:
        raise KitError(f"{name}: no '.subckt {MIM_SUBCKT}'")
    scale, uses = None, 0
    for index in range(start + 1, len(lines)):
        line = lines[index]
        if re.match(r"^\s*\.ends\b", line, re.IGNORECASE):
            break
        given = re.match(r"^\s*\.param\s+sf\s*=\s*(\S+)\s*$", line, re.IGNORECASE)
        if given:
            scale = (given.group(1), index + 1)
        if re.search(rf"\b{MIM_CARD}\b", line):
            uses += 1
            if not re.search(r"\bl=l/sf\b", line) or not re.search(r"\bw=w/sf\b", line):
                raise KitError(f"{name}, line {index + 1}: {MIM_CARD} is not given l=l/sf w=w/sf, "
                               f"so the unit of {CAP_AREA} is unknown")
    if scale is None or not uses:
        raise KitError(f"{name}, .subckt {MIM_SUBCKT} on line {start + 1}: no '.param sf' or no {MIM_CARD}")
    try:
        return spice_number(scale[0])
    except ValueError:
        raise KitError(f"{name}, line {scale[1]}: sf = {scale[0]} is no number") from None


def mim_density_of(corner, models):
    """Density of the MIM capacitor and its corner factors, from two Sources of text and name."""
    area = {name: corner_area(*corner, name) for name in CORNERS["cap"][1]}
    scale = area_scale(*models)

    # The subcircuit divides l and w by sf, so cap_carea is in F per sf
    # squared. In fF/um2 that is cap_carea * 1e15 / (sf / 1e-6) ** 2.
    density = tidy(area["typ"] * 1e3 / scale ** 2)
    factors = {name: tidy(value / area["typ"]) for name, value in area.items()}
    return MimDensity(density, factors)


def mim_density(kit=KIT, root=None):
    kit_files = files(kit, root)
    return mim_density_of(read_source(kit_files.cap_corners, "the capacitor corner library"),
                          read_source(kit_files.cap_models, "the capacitor models"))


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def report(kit=KIT, root=None):
    folder = kit_folder(kit, root)
    rated = ratings(kit, root)
    valid = geometry(kit, root)
    mim = mim_density(kit, root)

    lines = [f"kit {kit} in {folder}", "", "Voltage ratings"]
    lines.append(f"  {'model':<14} {'gate oxide':>10} {'rated at':>9} {'for L from':>11} "
                 f"{'drain-source':>13} {'junction':>9}")
    for model, rating in rated.items():
        lines.append(f"  {model:<14} {rating.gate_oxide_v:>8g} V {rating.rated_temp_c:>7g} C "
                     f"{rating.min_length_um:>8g} um {rating.drain_source_v:>11g} V {rating.junction_v:>7g} V")

    lines += ["", "Simulator SOA thresholds of the model cards"]
    lines.append(f"  {'model':<14}" + "".join(f" {key:>8}" for key in SOA_LIMITS))
    for model, rating in rated.items():
        lines.append(f"  {model:<14}" + "".join(f" {rating.soa[key]:>6g} V" for key in SOA_LIMITS))

    lines += ["", "Valid geometry", f"  {'model':<14} {'L':>16} {'W':>16}"]
    for model, shape in valid.items():
        length = f"{shape.min_length_um:g} to {shape.max_length_um:g} um"
        width = f"{shape.min_width_um:g} to {shape.max_width_um:g} um"
        lines.append(f"  {model:<14} {length:>16} {width:>16}")

    factors = ", ".join(f"{name} {value:g}" for name, value in mim.factors.items())
    lines += ["", "MIM capacitor", f"  {CAP_AREA} {mim.density_ff_per_um2:g} fF/um2, corner factors {factors}"]

    lines += ["", "Library sections"]
    for family, (_, corners) in CORNERS.items():
        for corner in corners:
            sections = corner_sections(family, corner, kit, root)
            lines.append(f"  {family:<4} {corner:<4} {sections.nominal:<9} {sections.mismatch or 'no mismatch':<18} "
                         f"{sections.library.name}")
    return "\n".join(lines)
