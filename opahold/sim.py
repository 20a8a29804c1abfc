# ----------------------------------------------------------------------------
# sim.py    testbenches through CACE, or plain ngspice where it fails
# ----------------------------------------------------------------------------

import dataclasses
import importlib.machinery
import importlib.util
import json
import math
import os
import re
import shutil
import statistics
import subprocess
import time
from pathlib import Path

import numpy as np
import yaml

from opahold import plots, sfdr, spice, testbench, waveform

DATASHEET     = Path("blocks/bootstrap_switch/cace/bootstrap_switch.yaml")
FOLDER        = Path("build/sim")
CORNER        = "tt"
REPORT        = "report.json"
PAGE          = "report.md"
RON_TABLE     = "ron_levels.csv"
HELD_TABLE    = "sfdr_held.csv"
RON_PLOT      = "ron.png"
SPECTRUM_PLOT = "spectrum.png"
COMMAND       = "opahold sim"

CACE_PATH    = "cace"
PLAIN_PATH   = "ngspice"
CACE_MODULE  = "cace"

# CACE imports matplotlib's Tk backend, and Debian's python3.11 has no
# tkinter, so CACE runs in an environment of its own on the system Python.
CACE_VENV            = ".venv-cace"
CACE_PYTHON_VARIABLE = "OPAHOLD_CACE_PYTHON"
CACE_LOG     = "cace.log"

PASS         = "pass"
FAIL         = "fail"
NO_LIMIT     = "no limit"

# CACE exits 2 when every parameter ran and one missed its limit. Its
# results are then complete, so only the other codes send the run to the
# plain path.
CACE_MISSED  = 2
CACE_STATUS  = ("Pass", "Fail")

# Units and prefixes as CACE scales them, so that the plain path gives the
# user scripts' results in the datasheet's units without CACE.
BASE_UNITS   = ("", "V", "A", "s", "F", "ohm", "Hz", "W", "dB")
PREFIXES     = {"G": 1e9, "M": 1e6, "k": 1e3, "%": 1e-2, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
BOUNDS       = ("minimum", "typical", "maximum")
VALUE_COLUMN = {"minimum": 4, "typical": 6, "maximum": 8}

PLACEHOLDER  = re.compile(r"CACE\\\{([^\\}]*)\\\}")
EXPRESSION   = re.compile(r"CACE\\?\[")


class SimError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Parameter:
    key:              str
    display:          str
    results:          dict
    template:         str
    variables:        tuple
    script:           str
    script_variables: tuple


@dataclasses.dataclass(frozen=True)
class Datasheet:
    path:       Path
    name:       str
    root:       Path
    paths:      dict
    conditions: dict
    parameters: tuple
    data:       dict

    def folder(self, key):
        return self.root / self.paths[key]


@dataclasses.dataclass
class Figure:
    key:     str
    result:  str
    unit:    str
    bounds:  dict
    value:   float = None
    path:    str = None
    reason:  str = None

    def verdict(self):
        if self.value is None:
            return FAIL
        limits = {bound: value for bound, value in self.bounds.items() if value != "any"}
        if not limits:
            return NO_LIMIT
        if "minimum" in limits and self.value < float(limits["minimum"]):
            return FAIL
        if "maximum" in limits and self.value > float(limits["maximum"]):
            return FAIL
        return PASS


# ============================================================================
# Datasheet
# ============================================================================

def read_datasheet(path):
    path = Path(path)
    try:
        data = yaml.safe_load(path.read_text())
    except FileNotFoundError:
        raise SimError(f"{path}: no such file (the CACE datasheet)") from None
    except yaml.YAMLError as error:
        raise SimError(f"{path}: cannot be read as YAML ({error})") from None
    if not isinstance(data, dict):
        raise SimError(f"{path}: no datasheet")
    for key in ("name", "paths", "default_conditions", "parameters"):
        if not isinstance(data.get(key), (dict, str)):
            raise SimError(f"{path}: no {key}")
    paths = dict(data["paths"])
    for key in ("schematic", "templates", "scripts"):
        if key not in paths:
            raise SimError(f"{path}: paths has no {key}")
    root = (path.parent / paths.get("root", ".")).resolve()

    conditions = {}
    for name, condition in data["default_conditions"].items():
        if not isinstance(condition, dict) or "typical" not in condition:
            raise SimError(f"{path}: the condition {name} has no typical value")
        conditions[name] = condition["typical"]

    parameters = []
    for key, parameter in data["parameters"].items():
        try:
            tool = parameter["tool"]["ngspice"]
            results = {name: {bound: entry[bound]["value"] for bound in BOUNDS if bound in entry}
                       | {"unit": entry.get("unit", parameter.get("unit", ""))}
                       for name, entry in parameter["spec"].items()}
            parameters.append(Parameter(key, parameter.get("display", key), results, tool["template"],
                                        tuple(tool.get("variables") or ()), tool.get("script"),
                                        tuple(tool.get("script_variables") or ())))
        except (KeyError, TypeError, AttributeError) as error:
            raise SimError(f"{path}: the parameter {key} lacks {error} of an ngspice parameter") from None
    return Datasheet(path, data["name"], root, paths, conditions, tuple(parameters), data)


def corner_conditions(datasheet, corner, limits):
    table = testbench.read_limits(limits)
    corners = testbench.corners(table, limits)
    if corner not in corners:
        raise SimError(f"{limits}: no corner {corner}; the corners are {', '.join(corners)}")
    return datasheet.conditions | corners[corner]


def figures_of(datasheet):
    found = []
    for parameter in datasheet.parameters:
        for result, entry in parameter.results.items():
            bounds = {bound: entry[bound] for bound in BOUNDS if bound in entry}
            found.append(Figure(parameter.key, result, entry["unit"], bounds))
    return found


# ============================================================================
# Tools
# ============================================================================

def environment():
    variables = dict(os.environ)
    for tool, use in (("xschem", "netlists the testbenches"), ("ngspice", "runs them")):
        if shutil.which(tool, path=variables.get("PATH")) is None:
            raise SimError(f"{tool} is not on PATH; opahold sim {use} with it")
    if not variables.get("PDK_ROOT"):
        raise SimError("PDK_ROOT is not set")
    try:
        variables = testbench.xschem_variables(variables)
    except testbench.TestbenchError as error:
        raise SimError(str(error)) from None
    variables["OMP_NUM_THREADS"] = "1"
    return variables


# ============================================================================
# CACE
# ============================================================================

def run_copy(datasheet, conditions, folder):
    """The datasheet with absolute paths and the corner's conditions, written for the CACE run."""
    data = json.loads(json.dumps(datasheet.data, default=str))
    data["paths"]["root"] = str(datasheet.root)
    data["paths"]["netlist"] = str(folder / "netlist")
    data["paths"]["runs"] = str(folder / "runs")
    for name, value in conditions.items():
        data["default_conditions"].setdefault(name, {})["typical"] = value
    path = folder / datasheet.path.name
    path.write_text(yaml.safe_dump(data, sort_keys=False, allow_unicode=True))
    return path


def cace_python(variables):
    """The interpreter of CACE's own environment, or None with the reason it is missing."""
    named = variables.get(CACE_PYTHON_VARIABLE)
    python = Path(named) if named else testbench.PROJECT / CACE_VENV / "bin" / "python"
    if not python.exists():
        return None, f"no CACE environment: {python} does not exist, and make venv builds it"
    return str(python), None


def run_cace(datasheet, conditions, folder, variables):
    """Runs CACE on a copy of the datasheet; returns its exit code and run folder."""
    python, missing = cace_python(variables)
    if python is None:
        return None, None, missing
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    folder = folder.resolve()
    copy = run_copy(datasheet, conditions, folder)

    # One parameter at a time, since CACE netlists each testbench in the
    # parameter's own thread and xschem runs started together can cut a
    # netlist short.
    command = [python, "-m", CACE_MODULE, str(copy), "-s", "schematic", "-j", "1",
               "--no-plot", "--no-progress-bar", "--parallel-parameters", "1",
               "--run-path", str(folder / "runs")]
    done = subprocess.run(command, cwd=folder, env=variables | {"COLUMNS": "200"},
                          capture_output=True, text=True)
    (folder / CACE_LOG).write_text(done.stdout + done.stderr)
    runs = sorted((folder / "runs").glob("RUN_*")) if (folder / "runs").is_dir() else []
    run = runs[-1] if len(runs) == 1 else None
    if done.returncode not in (0, CACE_MISSED):
        return done.returncode, run, f"CACE exited with {done.returncode}{last_error(done.stdout + done.stderr)}"
    if run is None:
        return done.returncode, None, f"CACE exited with {done.returncode} and left {len(runs)} run folders, not one"
    return done.returncode, run, None


def last_error(log):
    """The last error line of CACE's log, or its last line where it logged no error."""
    lines = [line.strip() for line in log.splitlines() if line.strip()]
    errors = [line.split("ERROR", 1)[1].strip() for line in lines if " ERROR " in f" {line} "]
    if errors:
        return f"; its last error reads '{errors[-1]}'"
    return f"; its log ends with '{lines[-1]}'" if lines else " and an empty log"


def summary_rows(run):
    path = Path(run) / "summary.md"
    try:
        return parse_summary(path.read_text())
    except FileNotFoundError:
        raise SimError(f"CACE wrote no {path}") from None


def parse_summary(text):
    """Result name, status and the three value cells of each row of CACE's summary."""
    rows = []
    for line in text.splitlines():
        cells = [cell.strip().replace("\u200b", "") for cell in line.strip().strip("|").split("|")]
        if len(cells) != 10 or cells[0] == "Parameter" or set(cells[0]) <= {":", "-"}:
            continue
        rows.append({"result": cells[2], "status": cells[9].split()[0] if cells[9] else "",
                     "values": {bound: cells[column] for bound, column in VALUE_COLUMN.items()}})
    return rows


def cace_value(text, unit):
    """A value cell of CACE's summary, in the datasheet's unit."""
    fields = text.split()
    if not fields:
        raise ValueError("no value")
    if unit and fields[1:] != [unit]:
        raise ValueError(f"'{text}' is not in {unit}")
    if not unit and len(fields) != 1:
        raise ValueError(f"'{text}' is no plain number")
    value = float(fields[0])
    if not math.isfinite(value):
        raise ValueError(f"'{text}' is not finite")
    return value


def read_cace(run, figures, exit_code):
    """Takes each figure's value from CACE's summary; a figure it cannot read keeps a reason."""
    try:
        rows = summary_rows(run)
    except SimError as error:
        for figure in figures:
            figure.reason = str(error)
        return
    failure = None
    if len(rows) != len(figures):
        failure = f"CACE's summary holds {len(rows)} results, not the {len(figures)} of the datasheet"
    elif exit_code == CACE_MISSED and not any(row["status"] == "Fail" for row in rows):
        failure = f"CACE exited with {CACE_MISSED}, which marks a missed limit, but its summary marks none"
    if failure:
        for figure in figures:
            figure.reason = failure
        return

    for figure, row in zip(figures, rows):
        if row["result"] != figure.result:
            figure.reason = f"CACE's summary names {row['result']!r} where the datasheet has {figure.result!r}"
            continue
        if row["status"] not in CACE_STATUS:
            figure.reason = f"CACE gives {figure.result} the status {row['status'] or 'none'}"
            continue
        bound = next((bound for bound in ("minimum", "maximum", "typical") if bound in figure.bounds), None)
        if bound is None:
            figure.reason = f"the datasheet gives {figure.result} no minimum, maximum or typical"
            continue
        try:
            figure.value = cace_value(row["values"][bound], figure.unit)
        except ValueError as error:
            figure.reason = f"CACE's {bound} of {figure.result} cannot be read: {error}"
            continue

        # CACE lets a result of zero pass whatever its limit, so its status is
        # held against the verdict that the limits give.
        verdict = figure.verdict()
        if verdict != NO_LIMIT and verdict != row["status"].lower():
            figure.reason = (f"CACE marks {figure.result} {row['status']}, but {figure.value:g} {figure.unit} "
                             f"gives {verdict}")
            figure.value = None
            continue
        figure.path = CACE_PATH


# ============================================================================
# Plain ngspice
# ============================================================================

def substitute(text, conditions, source):
    if EXPRESSION.search(text):
        raise SimError(f"{source}: holds a CACE expression, which the plain path does not evaluate")

    def value(match):
        name, _, default = match.group(1).partition("=")
        if name in conditions:
            return str(conditions[name])
        if default:
            return default
        raise SimError(f"{source}: no value for CACE{{{name}}}")
    text = PLACEHOLDER.sub(value, text)
    left = [line for line in text.splitlines() if "CACE\\{" in line]
    if left:
        raise SimError(f"{source}: a placeholder is left after substitution: {left[0].strip()[:80]}")
    return text


def reserved(datasheet, template, folder, cell_netlist, variables):
    return {"filename": Path(template).stem, "templates": str(datasheet.folder("templates").resolve()),
            "root": str(datasheet.root), "simpath": str(folder.resolve()), "DUT_name": datasheet.name,
            "netlist_source": "schematic", "jobs": 1, "N": 0, "DUT_path": str(cell_netlist.resolve()),
            "include_DUT": str(cell_netlist.resolve()), "PDK_ROOT": variables["PDK_ROOT"],
            "PDK": variables["PDK"], "random": spice.SEED}


def data_file(folder, template, suffix=".data"):
    return Path(folder) / f"{Path(template).stem}_0{suffix}"


def load_script(datasheet, script):
    path = datasheet.folder("scripts") / script
    if not path.is_file():
        raise SimError(f"{path}: no such user script")
    loader = importlib.machinery.SourceFileLoader(f"cace_script_{path.stem}", str(path))
    module_spec = importlib.util.spec_from_loader(loader.name, loader)
    module = importlib.util.module_from_spec(module_spec)
    loader.exec_module(module)
    return module


def read_results(datasheet, parameter, folder, conditions):
    """Named results of one run, as CACE forms them from the table and the user script."""
    names = [name if name is not None else f"unnamed_{index}" for index, name in enumerate(parameter.variables)]
    try:
        columns = waveform.read_named(data_file(folder, parameter.template), names)
    except waveform.WaveformError as error:
        raise SimError(str(error)) from None
    results = {name: list(columns[name]) for name in parameter.variables if name is not None}
    if parameter.script:
        try:
            found = load_script(datasheet, parameter.script).postprocess(dict(results), dict(conditions))
        except testbench.TestbenchError as error:
            raise SimError(f"{parameter.script}: {error}") from None
        for name in parameter.script_variables:
            if name not in found:
                raise SimError(f"{parameter.script} returns no {name}")
            results[name] = list(found[name])
    return results


def reduced(values, bound, name):
    if not values:
        raise SimError(f"no value of {name}")
    values = [float(value) for value in values]
    if not all(math.isfinite(value) for value in values):
        raise SimError(f"{name} holds a NaN or an infinity")
    if bound == "minimum":
        return min(values)
    if bound == "maximum":
        return max(values)
    return statistics.median(values)


def in_unit(value, unit):
    """A value in its base unit, as the user scripts give it, turned into the datasheet's unit."""
    if unit in BASE_UNITS:
        return value
    prefix, base = unit[:1], unit[1:]
    if prefix in PREFIXES and base in BASE_UNITS and base != "dB":
        return value / PREFIXES[prefix]
    raise SimError(f"the unit {unit!r} is none that the plain path converts")


def run_plain(datasheet, figures, conditions, folder, variables):
    """Netlists and runs in ngspice the testbenches of the figures that CACE did not give."""
    keys = {figure.key for figure in figures}
    parameters = [parameter for parameter in datasheet.parameters if parameter.key in keys]
    templates = sorted({parameter.template for parameter in parameters})

    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    symbol = datasheet.folder("schematic") / f"{datasheet.name}.sym"
    cell = datasheet.folder("schematic") / f"{datasheet.name}.sch"
    try:
        cell_netlist = testbench.netlist_cell(cell, folder / "netlist" / f"{datasheet.name}.spice", variables)
    except testbench.TestbenchError as error:
        raise SimError(str(error)) from None

    decks, run_folders = [], {}
    for index, template in enumerate(templates):
        run_folder = folder / "runs" / f"run{index:04d}"
        source = datasheet.folder("templates") / template
        try:
            text = source.read_text()
        except FileNotFoundError:
            raise SimError(f"{source}: no such testbench") from None
        values = conditions | reserved(datasheet, template, run_folder, cell_netlist, variables)
        try:
            netlist = testbench.netlist(source, run_folder / f"{Path(template).stem}.spice", symbol, variables,
                                        text=substitute(text, values, source))
        except testbench.TestbenchError as error:
            raise SimError(str(error)) from None
        decks.append(netlist.read_text())
        run_folders[template] = (run_folder, values)

    try:
        spice.run_many(decks, folder / "runs")
    except spice.SpiceError as error:
        raise SimError(str(error)) from None

    for parameter in parameters:
        run_folder, values = run_folders[parameter.template]
        results = read_results(datasheet, parameter, run_folder, values)
        for figure in figures:
            if figure.key != parameter.key:
                continue
            if figure.result not in results:
                raise SimError(f"the plain path gives no {figure.result} for {parameter.key}")
            bound = next((bound for bound in ("minimum", "maximum", "typical") if bound in figure.bounds), "typical")
            figure.value = in_unit(reduced(results[figure.result], bound, figure.result), figure.unit)
            figure.path = PLAIN_PATH
    return run_folders


# ============================================================================
# Raw data
# ============================================================================

def cace_data(run, figure, datasheet):
    parameter = next(parameter for parameter in datasheet.parameters if parameter.key == figure.key)
    return data_file(Path(run) / "parameters" / parameter.key / "run_0", parameter.template)


def raw_tables(figures, datasheet, cace_run, plain_runs, conditions, folder):
    """Ron per input level and the held samples, from the table of whichever path ran."""
    written = []
    sources = {}
    if datasheet.name != testbench.CELL:
        return written
    for figure in figures:
        parameter = next(parameter for parameter in datasheet.parameters if parameter.key == figure.key)
        name = Path(parameter.template).stem.removeprefix("tb_")
        if name not in ("ron", "sfdr") or name in sources:
            continue
        if figure.path == CACE_PATH:
            sources[name] = cace_data(cace_run, figure, datasheet)
        elif figure.path == PLAIN_PATH:
            sources[name] = data_file(plain_runs[parameter.template][0], parameter.template)

    try:
        if "ron" in sources:
            columns = testbench.read_table(sources["ron"], "ron")
            spec = testbench.read_spec()
            rons, _ = testbench.track(columns, spec, float(conditions["vdd"]))
            lines = ["vin_v,ron_ohm"] + [f"{level:.6g},{ron:.6g}" for level, ron in zip(testbench.levels(spec), rons)]
            (folder / RON_TABLE).write_text("\n".join(lines) + "\n")
            written.append(RON_TABLE)
        if "sfdr" in sources:
            columns = testbench.read_table(sources["sfdr"], "sfdr")
            values = testbench.held(columns)[-testbench.CACE_SAMPLES:]
            lines = ["sample,vout_v"] + [f"{index},{value:.9g}" for index, value in enumerate(values)]
            (folder / HELD_TABLE).write_text("\n".join(lines) + "\n")
            written.append(HELD_TABLE)
    except testbench.TestbenchError as error:
        raise SimError(f"the raw data cannot be kept: {error}") from None
    return written


def read_csv(path, columns):
    try:
        table = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimError(f"{path}: cannot be read for its plot ({error})") from None
    if table.shape[1] != columns:
        raise SimError(f"{path}: {table.shape[1]} columns, not {columns}")
    return table.T


def draw(raw, folder, title):
    """PNG plots of the raw tables: Ron against VIN and the spectrum of the held values."""
    drawn = []
    try:
        if RON_TABLE in raw:
            vin, ron = read_csv(folder / RON_TABLE, 2)
            plots.ron_plot(vin, ron, folder / RON_PLOT, title)
            drawn.append(RON_PLOT)
        if HELD_TABLE in raw:
            _, held = read_csv(folder / HELD_TABLE, 2)
            plots.spectrum_plot(held, testbench.CYCLES, folder / SPECTRUM_PLOT, title)
            drawn.append(SPECTRUM_PLOT)
    except (plots.PlotError, sfdr.SfdrError) as error:
        raise SimError(f"the plots cannot be drawn: {error}") from None
    return drawn


# ============================================================================
# Run
# ============================================================================

def run(datasheet_path=DATASHEET, corner=CORNER, folder=FOLDER, limits=None):
    start = time.perf_counter()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in (REPORT, PAGE, RON_TABLE, HELD_TABLE, RON_PLOT, SPECTRUM_PLOT):
        (folder / name).unlink(missing_ok=True)

    variables = environment()
    datasheet = read_datasheet(datasheet_path)
    try:
        limits = testbench.limits_path() if limits is None else Path(limits)
    except testbench.TestbenchError as error:
        raise SimError(str(error)) from None
    try:
        conditions = corner_conditions(datasheet, corner, limits)
    except testbench.TestbenchError as error:
        raise SimError(str(error)) from None
    figures = figures_of(datasheet)

    exit_code, cace_run, failure = run_cace(datasheet, conditions, folder / CACE_PATH, variables)
    if failure:
        for figure in figures:
            figure.reason = failure
    else:
        read_cace(cace_run, figures, exit_code)

    missing = [figure for figure in figures if figure.path is None]
    plain_runs = run_plain(datasheet, missing, conditions, folder / PLAIN_PATH, variables) if missing else {}
    raw = raw_tables(figures, datasheet, cace_run, plain_runs, conditions, folder)
    drawn = draw(raw, folder, f"{datasheet.name} at {corner}")

    report = {"generator": COMMAND,
              "command": f"{COMMAND} {datasheet_path} --corner {corner} --out {folder}",
              "datasheet": str(datasheet_path), "corner": corner, "conditions": conditions,
              "path": path_name(figures),
              "cace": {"exit_code": exit_code, "run": str(cace_run) if cace_run else None,
                       "log": str(folder / CACE_PATH / CACE_LOG), "failure": failure},
              "figures": {figure.result: {"value": figure.value, "unit": figure.unit,
                                          "min": figure.bounds.get("minimum"), "max": figure.bounds.get("maximum"),
                                          "verdict": figure.verdict(), "path": figure.path,
                                          "reason": None if figure.path == CACE_PATH else figure.reason}
                          for figure in figures},
              "raw": raw,
              "plots": drawn,
              "sim_s": round(time.perf_counter() - start, 1)}
    (folder / PAGE).write_text(page(report, datasheet))
    (folder / REPORT).write_text(json.dumps(report, indent=2) + "\n")
    return report


def path_name(figures):
    paths = sorted({figure.path for figure in figures})
    return paths[0] if len(paths) == 1 else " and ".join(paths)


# ============================================================================
# Datasheet page
# ============================================================================

def shown(value, unit=""):
    if value is None:
        return ""
    return f"{value:.4g} {unit}".strip() if isinstance(value, float) else f"{value} {unit}".strip()


def page(report, datasheet):
    conditions = report["conditions"]
    figures = report["figures"]
    lines = [f"Generated by {COMMAND} from {report['datasheet']}; remake with `{report['command']}`.", "",
             f"# {datasheet.name} at the corner {report['corner']}", "",
             "## 1 Conditions", "",
             "The figures were simulated at the conditions in the table below.", "",
             "| Condition | Value |", "|---|---|"]
    lines += [f"| {name} | {value} |" for name, value in conditions.items()]
    lines += ["", "## 2 Figures", "",
              "The table gives each figure with its limits, its verdict and the path that simulated it.", "",
              "| Figure | Value | Minimum | Maximum | Verdict | Path |", "|---|---|---|---|---|---|"]
    for name, figure in figures.items():
        lines.append(f"| {name} | {shown(figure['value'], figure['unit'])} | {shown(figure['min'], figure['unit'])} "
                     f"| {shown(figure['max'], figure['unit'])} | {figure['verdict']} | {figure['path']} |")

    lines += ["", "## 3 Paths", ""]
    fallbacks = {name: figure["reason"] for name, figure in figures.items() if figure["path"] == PLAIN_PATH}
    if not fallbacks:
        lines.append(f"CACE ran every testbench and gave every figure (exit {report['cace']['exit_code']}).")
    else:
        if len(fallbacks) == len(figures):
            lines.append("Plain ngspice ran every testbench, on the same netlisted testbenches that CACE runs.")
        else:
            lines.append("CACE gave the figures marked cace, and plain ngspice ran the testbenches of the others.")
        lines += ["", "The table below gives the reason for each figure of the plain path.", "",
                  "| Figure | Reason |", "|---|---|"]
        lines += [f"| {name} | {reason} |" for name, reason in fallbacks.items()]

    if report["raw"]:
        lines += ["", "## 4 Raw data", "",
                  "The files in the table below lie beside this page and hold the data that the plots need.", "",
                  "| File | Content |", "|---|---|"]
        contents = {RON_TABLE: "on-resistance at each input level", HELD_TABLE: "held value of each sample of the sfdr bench"}
        lines += [f"| {name} | {contents[name]} |" for name in report["raw"]]
    if report["plots"]:
        contents = {RON_PLOT: "on-resistance against VIN", SPECTRUM_PLOT: "spectrum of the held values"}
        lines += ["", "The plots in the table below lie beside this page.", "",
                  "| File | Plot |", "|---|---|"]
        lines += [f"| {name} | {contents[name]} |" for name in report["plots"]]
    lines += ["", f"The run took {report['sim_s']:g} s."]
    return "\n".join(lines) + "\n"


def lines(report):
    out = [f"{name} = {figure['value']:.6g}" for name, figure in report["figures"].items()]
    out.append(f"path: {report['path']}")
    out += [f"fallback {name}: {figure['reason']}" for name, figure in report["figures"].items()
            if figure["path"] == PLAIN_PATH]
    out.append(f"sim_s = {report['sim_s']:g}")
    return "\n".join(out)
