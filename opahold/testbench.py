# ----------------------------------------------------------------------------
# testbench.py    xschem testbenches of the cell and their figures
# ----------------------------------------------------------------------------

import dataclasses
import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np

from opahold import equations, kit, sfdr, size, validate, waveform

CELL        = "bootstrap_switch"
PROJECT     = Path(__file__).resolve().parents[1]
SPEC        = PROJECT / "blocks" / "bootstrap_switch" / "spec.toml"
XSCHEMRC    = Path("libs.tech") / "xschem" / "xschemrc"
CACE        = "cace"
SIGNOFF     = "signoff"
FLAVOURS    = (CACE, SIGNOFF)

# ---- SFDR record -----------------------------------------------------------
# Both forms keep the 31 carrier cycles, so the full form samples a slower
# sine over four times the held values.
CYCLES          = sfdr.CYCLES
CACE_SAMPLES    = 256
SIGNOFF_SAMPLES = sfdr.SAMPLES

# ---- Settling --------------------------------------------------------------
# The held value before each step must lie this close to the level it steps
# from, so that a step that starts from the wrong sample fails instead of
# timing a smaller one. The hold edge alone moves the held value by about
# 20 mV, so the bound sits well above that and well below the 3.1 V step.
START_TOLERANCE_V = 0.1

# ---- Time steps ------------------------------------------------------------
# The sfdr bench takes the longest record, so it steps twice as far as the
# ron bench. Its figure moved by 0.01 dB on the extracted cell.
STEP_S        = 0.1e-9
SFDR_STEP_S   = 0.2e-9
SETTLE_STEP_S = 0.02e-9


class TestbenchError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Figure:
    key:     str
    bench:   str
    display: str
    unit:    str
    scale:   float


# The unit is CACE's. CACE scales a limit by the prefix of its unit, so each
# result goes to CACE in the unit's base, a fraction for % and seconds for ns.
FIGURES = (Figure("sfdr_db",        "sfdr",      "SFDR",                 "dB",  1.0),
           Figure("ron_mean_ohm",   "ron",       "Mean on-resistance",   "ohm", 1.0),
           Figure("ron_spread_pct", "ron",       "On-resistance spread", "%",   1e-2),
           Figure("settle_ns",      "settle",    "Settling time",        "ns",  1e-9),
           Figure("gate_loss_v",    "gate_loss", "Gate-voltage loss",    "V",   1.0))

BY_KEY = {figure.key: figure for figure in FIGURES}


@dataclasses.dataclass(frozen=True)
class Bench:
    name:    str
    columns: tuple
    vectors: tuple
    current: bool


# Columns of each result table after the time, with the vector each holds.
BENCHES = {"sfdr":      Bench("sfdr",      ("vout", "clk"),                ("v(vout)", "v(clk)"), False),
           "ron":       Bench("ron",       ("vin", "vout", "gate", "clk"),
                              ("v(vin)", "v(vout)", "v(xdut.g)", "v(clk)"), True),
           "settle":    Bench("settle",    ("vout", "clk"),                ("v(vout)", "v(clk)"), False),
           "gate_loss": Bench("gate_loss", ("vin", "vout", "gate", "clk"),
                              ("v(vin)", "v(vout)", "v(xdut.g)", "v(clk)"), True)}


# ============================================================================
# Stimulus
# ============================================================================

def read_spec(path=SPEC):
    try:
        return size.read_spec(path, root=PROJECT)
    except size.SizeError as error:
        raise TestbenchError(str(error)) from None


def levels(spec):
    return [float(level) for level in size.inputs(spec)]


def settle_levels(spec):
    low, high = spec.sampler["vin_min_v"], spec.sampler["vin_max_v"]
    return [low, high, low]


def settle_band_v(spec):
    low, high = spec.sampler["vin_min_v"], spec.sampler["vin_max_v"]
    return spec.budget["settle_error_lsb"] * equations.lsb_v(high - low, spec.sampler["bits"])


def samples(flavour):
    return CACE_SAMPLES if flavour == CACE else SIGNOFF_SAMPLES


def sine(spec, count):
    middle = (spec.sampler["vin_min_v"] + spec.sampler["vin_max_v"]) / 2
    amplitude = (spec.sampler["vin_max_v"] - spec.sampler["vin_min_v"]) / 2
    frequency = spec.sampler["sample_rate_hz"] * CYCLES / count
    return f"sin({middle:g} {amplitude:g} {frequency:.8g} 0 0 90)"


def input_source(name, spec, flavour):
    if name == "sfdr":
        return sine(spec, samples(flavour))
    if name == "settle":
        return f"pwl({validate.steps(settle_levels(spec), validate.WARMUP - 1)})"
    return f"pwl({validate.steps(levels(spec), validate.WARMUP)})"


def transient(name, spec, flavour):
    if name == "sfdr":
        return validate.transient((samples(flavour) + validate.WARMUP) * validate.PERIOD_S, SFDR_STEP_S)
    if name == "settle":
        return validate.transient((validate.WARMUP + 2) * validate.PERIOD_S, SETTLE_STEP_S)
    return validate.transient((validate.WARMUP + len(levels(spec))) * validate.PERIOD_S, STEP_S)


def cs_side_um(spec, density_ff_per_um2):
    """Side of the square MIM of Cs, up to the 10 nm grid."""
    side = math.sqrt(spec.sampler["cs_f"] / (density_ff_per_um2 * 1e-15))
    return math.ceil(round(side / 0.01, 6)) * 0.01


# ============================================================================
# Template values
# ============================================================================

def escaped(text):
    """Text for an xschem attribute, whose braces and quotes need a backslash.

    A quote escaped inside a code block still ends the block's text when
    xschem netlists it, so the control lines hold no quotes.
    """
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}").replace('"', '\\"')


def flavour_values(name, spec, flavour):
    bench = BENCHES[name]
    supply = "CACE{vdd}" if flavour == CACE else "{vdd}"
    if flavour == CACE:
        table = "CACE{simpath}/CACE{filename}_CACE{N}.data"
        threads = "CACE{jobs}"
    else:
        table = f"tb_{name}.txt"
        threads = "1"
    control = [".control",
               f"set num_threads={threads}",
               "set wr_singlescale",
               "option numdgt=8",
               transient(name, spec, flavour),
               f"wrdata {table} {' '.join(bench.vectors)}",
               "let points = length(time)",
               "echo time_points = $&points",
               ".endc"]
    values = {"supply": escaped(supply),
              "clock":  escaped(validate.clock(supply)),
              "input":  escaped(input_source(name, spec, flavour)),
              "control": escaped("\n".join(control))}
    if bench.current:
        values["current"] = escaped(validate.test_current())
    return values


def models():
    """Model lines of the CACE form, with the kit's libraries under the reserved kit variables."""
    files = kit.KITS[kit.KIT]
    lines = [f".lib CACE{{PDK_ROOT}}/CACE{{PDK}}/{files['mos_corners'].as_posix()} CACE{{corner}}",
             f".lib CACE{{PDK_ROOT}}/CACE{{PDK}}/{files['cap_corners'].as_posix()} CACE{{cap_corner}}",
             f".lib CACE{{PDK_ROOT}}/CACE{{PDK}}/{files['dio_corners'].as_posix()} CACE{{dio_corner}}",
             ".include CACE{DUT_path}",
             f".option {validate.OPTIONS}",
             ".temp CACE{temperature}"]
    return escaped("\n".join(lines))


def limits_path(spec_path=SPEC):
    name = read_limits(spec_path).get("limits")
    if not isinstance(name, str):
        raise TestbenchError(f"{spec_path}: limits is missing")
    return PROJECT / name


def shown(path):
    path = Path(path).resolve()
    return (path.relative_to(PROJECT) if path.is_relative_to(PROJECT) else path).as_posix()


def context(spec_path=SPEC, density_ff_per_um2=None):
    spec = read_spec(spec_path)
    locked = limits_path(spec_path)
    if density_ff_per_um2 is None:
        density_ff_per_um2 = kit.mim_density().density_ff_per_um2
    benches = {name: {flavour: flavour_values(name, spec, flavour) for flavour in FLAVOURS}
               for name in BENCHES}
    return {"benches": benches, "models": models(), "cs_side": f"{cs_side_um(spec, density_ff_per_um2):.2f}",
            "datasheet": datasheet(spec, read_limits(locked), locked),
            "bench_sources": f"{shown(spec_path)} and {shown(locked)}"}


# ============================================================================
# Result tables
# ============================================================================

def read_table(path, name):
    """Columns of the result table of a bench, named as its testbench writes them."""
    try:
        return waveform.read_named(path, table_names(name))
    except waveform.WaveformError as error:
        raise TestbenchError(str(error)) from None


def table_names(name):
    return ("time",) + BENCHES[name].columns


def waves(name, columns):
    bench = BENCHES[name]
    return {"time": columns["time"]} | {vector: columns[column]
                                        for column, vector in zip(bench.columns, bench.vectors)}


# ============================================================================
# Figures
# ============================================================================

def held(columns):
    try:
        return sfdr.held_values(columns["time"], columns["vout"], columns["clk"])
    except sfdr.SfdrError as error:
        raise TestbenchError(str(error)) from None


def sfdr_figures(columns, count):
    values = held(columns)
    if values.size < count:
        raise TestbenchError(f"the sfdr bench gives {values.size} held values, fewer than the {count} of its record")
    try:
        result = sfdr.sfdr(values[-count:], CYCLES)
    except sfdr.SfdrError as error:
        raise TestbenchError(str(error)) from None
    return {"sfdr_db": result.sfdr_db}


def track(columns, spec, vdd_v):
    return validate.track_levels(waves("ron", columns), levels(spec), vdd_v)


def track_figures(columns, spec, vdd_v):
    return validate.track_figures(waves("ron", columns), levels(spec), vdd_v)


def starting_values(columns, spec):
    """Held value just before each measured track edge, with the level it must equal."""
    edges = held_edges(columns)
    found = []
    for period, level in ((validate.WARMUP, settle_levels(spec)[0]), (validate.WARMUP + 1, settle_levels(spec)[1])):
        edge = edges[np.argmin(np.abs(edges - (period * validate.PERIOD_S + validate.HALF_S)))]
        found.append((float(np.interp(edge - sfdr.GUARD_S, columns["time"], columns["vout"])), level))
    return found


def held_edges(columns):
    try:
        return sfdr.rising_edges(columns["time"], columns["clk"])
    except sfdr.SfdrError as error:
        raise TestbenchError(str(error)) from None


def settle_figures(columns, spec):
    for value, level in starting_values(columns, spec):
        if abs(value - level) > START_TOLERANCE_V:
            raise TestbenchError(f"VOUT stands at {value:.4f} V before the step from {level:g} V, "
                                 f"more than {START_TOLERANCE_V * 1e3:g} mV off")
    try:
        return validate.settle_figure(waves("settle", columns), settle_band_v(spec))
    except validate.ValidateError as error:
        raise TestbenchError(str(error)) from None


def figures(name, columns, vdd_v, flavour=CACE, spec=None):
    """Figures of one run of a bench, each in the unit its name gives."""
    spec = read_spec() if spec is None else spec
    try:
        columns = waveform.checked(columns, f"the {name} bench")
    except waveform.WaveformError as error:
        raise TestbenchError(str(error)) from None
    if name == "sfdr":
        return sfdr_figures(columns, samples(flavour))
    if name == "settle":
        return settle_figures(columns, spec)
    found = track_figures(columns, spec, vdd_v)
    keys = [figure.key for figure in FIGURES if figure.bench == name]
    return {key: found[key] for key in keys}


def cace_results(name, results, conditions):
    """Figures of a CACE user script, each a list of one value in the base of its CACE unit."""
    try:
        vdd = float(conditions["vdd"])
    except (KeyError, TypeError, ValueError):
        raise TestbenchError(f"the conditions give no supply: {conditions.get('vdd')!r}") from None
    found = figures(name, {column: results[column] for column in table_names(name)}, vdd)
    for key, value in found.items():
        if not math.isfinite(value):
            raise TestbenchError(f"{key} is {value}")
    return {key: [value * BY_KEY[key].scale] for key, value in found.items()}


def lines(found):
    return "\n".join(f"{key} = {value:.6g}" for key, value in found.items())


# ============================================================================
# Netlists
# ============================================================================

def xschem_variables(variables=None):
    variables = dict(os.environ if variables is None else variables)
    if shutil.which("xschem", path=variables.get("PATH")) is None:
        raise TestbenchError("xschem is not on PATH; the testbenches and the cell are netlisted with it")
    if not variables.get("HOME"):
        raise TestbenchError("HOME is not set, and xschem keeps its settings there")

    # xschem exits without a netlist when HOME has no .xschem folder.
    Path(variables["HOME"], ".xschem").mkdir(parents=True, exist_ok=True)
    variables["PDK"] = kit.KIT
    return variables


def xschemrc(variables):
    try:
        path = kit.kit_folder(root=variables.get(kit.ROOT_VARIABLE)) / XSCHEMRC
    except kit.KitError as error:
        raise TestbenchError(str(error)) from None
    if not path.is_file():
        raise TestbenchError(f"{path}: no such file (the kit's xschemrc)")
    return path


def run_xschem(schematic, output, settings, folder, variables):
    rcfile = xschemrc(variables)
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
               "--tcl", f"set undo_type memory{settings}",
               "-o", str(Path(output).resolve().parent), "-N", Path(output).name, str(Path(schematic).resolve())]
    Path(output).unlink(missing_ok=True)
    done = subprocess.run(command, cwd=folder, env=variables, capture_output=True, text=True)
    if done.returncode != 0 or not Path(output).is_file():
        tail = "\n".join((done.stdout + done.stderr).splitlines()[-10:])
        raise TestbenchError(f"xschem wrote no netlist of {schematic} (exit {done.returncode}):\n{tail}")
    text = Path(output).read_text()
    missing = [line.strip() for line in text.splitlines() if "IS MISSING" in line]
    if missing:
        raise TestbenchError(f"{output}: {missing[0]}")
    return text


def netlist_cell(schematic, output, variables=None, settings="; set top_is_subckt 1"):
    """The cell as a subcircuit, netlisted as CACE netlists it, with its isolboxes unless settings leave them out."""
    variables = xschem_variables(variables)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    text = run_xschem(schematic, output, settings, Path(schematic).resolve().parent, variables)
    name = Path(schematic).stem
    if not any(line.lower().startswith(f".subckt {name.lower()} ") for line in text.splitlines()):
        raise TestbenchError(f"{output}: no .subckt {name}")
    return Path(output)


def netlist(schematic, output, symbol, variables=None, text=None):
    """A testbench netlisted beside a copy of the cell's symbol that is marked primitive.

    The cell then stands in the netlist as its instance alone, as CACE and
    signoff expect, since each supplies the cell's subcircuit itself.
    """
    variables = xschem_variables(variables)
    output = Path(output)
    folder = output.parent
    folder.mkdir(parents=True, exist_ok=True)
    try:
        source = Path(schematic).read_text() if text is None else text
        primitive = Path(symbol).read_text().replace("type=subcircuit", "type=primitive")
    except OSError as error:
        raise TestbenchError(f"{error.filename}: {error.strerror}") from None
    copy = folder / Path(schematic).name
    copy.write_text(source)
    (folder / Path(symbol).name).write_text(primitive)
    found = run_xschem(copy, output, "", folder, variables)
    cell = Path(symbol).stem.lower()
    if any(line.lower().startswith(f".subckt {cell} ") for line in found.splitlines()):
        raise TestbenchError(f"{output}: the netlist holds the subcircuit {cell}")
    return output


# ============================================================================
# Datasheet values
# ============================================================================

def read_limits(path):
    return size.read_toml(path, "the locked specification", TestbenchError)


def limits(table, source):
    """Minimum and maximum of each figure from the rows that judge it at the corners."""
    found = {figure.key: {} for figure in FIGURES}
    for row in table.get("spec", []):
        bench, _, key = str(row.get("figure", "")).partition(".")
        if key not in BY_KEY or BY_KEY[key].bench != bench or row.get("stretch") or row.get("samples"):
            continue
        for bound in ("min", "max"):
            if bound in row:
                value = row[bound]
                if isinstance(value, bool) or not isinstance(value, (int, float)):
                    raise TestbenchError(f"{source}: row {row.get('name')} has a {bound} that is no number")
                if bound in found[key]:
                    raise TestbenchError(f"{source}: two rows give {key} a {bound}")
                found[key][bound] = value
    return found


def corner_conditions(corner):
    """CACE conditions of a locked corner."""
    return {"vdd": float(corner["vdd"]), "temperature": float(corner["temp"]),
            "corner": f"mos_{corner['process']}", "cap_corner": f"cap_{corner.get('cap', 'typ')}",
            "dio_corner": f"dio_{corner['process']}"}


def corners(table, source):
    found = {}
    for corner in table.get("corner", []):
        try:
            found[corner["name"]] = corner_conditions(corner)
        except (KeyError, TypeError, ValueError) as error:
            raise TestbenchError(f"{source}: a corner lacks or garbles {error}") from None
    if not found:
        raise TestbenchError(f"{source}: no corner")
    return found


PINS = (("VDD",  "supply", "inout",  "power",  "supply"),
        ("VSS",  "ground and substrate", "inout", "ground", None),
        ("CLK",  "track when high, hold when low", "input", "digital", "supply"),
        ("VIN",  "analog input", "input", "signal", "input"),
        ("VOUT", "to the 2 pF sampling capacitor", "output", "signal", "input"))

CONDITIONS = (("vdd",         "supply voltage",                     "VDD",         "V"),
              ("temperature", "ambient temperature",                "Temperature", "°C"),
              ("corner",      "section of the hv MOS corner library", "MOS corner", ""),
              ("cap_corner",  "section of the MIM corner library",  "MIM corner",  ""),
              ("dio_corner",  "section of the diode corner library", "Diode corner", ""))

DESCRIPTIONS = {"sfdr_db":        "carrier over the largest spur of the held values of a full-scale sine",
                "ron_mean_ohm":   "mean on-resistance of MS over eight input levels in track",
                "ron_spread_pct": "largest deviation of the on-resistance from its mean, over its mean",
                "settle_ns":      "track edge to the last entry within 1/4 LSB of 12 bits, worse step direction",
                "gate_loss_v":    "VDD less the gate-source voltage of MS late in track, mean over the levels"}

TYPICAL = "tt"


def number(value):
    return f"{value:g}"


def datasheet(spec, table, source):
    found = limits(table, source)
    conditions = corners(table, source)
    if TYPICAL not in conditions:
        raise TestbenchError(f"{source}: no corner {TYPICAL}")
    supplies = [corner["vdd"] for corner in conditions.values()]
    ranges = {"supply": (min(supplies), max(supplies)),
              "input":  (spec.sampler["vin_min_v"], spec.sampler["vin_max_v"])}

    pins = []
    for name, description, direction, kind, span in PINS:
        pin = {"name": name, "description": description, "direction": direction, "type": kind}
        if span:
            pin["vmin"], pin["vmax"] = (number(value) for value in ranges[span])
        pins.append(pin)

    typical = conditions[TYPICAL]
    condition_list = [{"name": name, "description": description, "display": display, "unit": unit,
                       "typical": number(typical[name]) if isinstance(typical[name], float) else typical[name]}
                      for name, description, display, unit in CONDITIONS]

    parameters = []
    for figure in FIGURES:
        bounds = [(word, number(found[figure.key][bound]))
                  for bound, word in (("min", "minimum"), ("max", "maximum")) if bound in found[figure.key]]
        parameters.append({"key": figure.key, "display": figure.display, "description": DESCRIPTIONS[figure.key],
                           "unit": figure.unit, "bounds": bounds, "bench": figure.bench,
                           "columns": list(table_names(figure.bench)), "figures": [figure.key]})
    return {"description": "gate-bootstrapped sampling switch on the 3.3 V devices",
            "kit": table.get("kit", kit.KIT), "pins": pins, "conditions": condition_list,
            "parameters": parameters}
