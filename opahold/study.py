# ----------------------------------------------------------------------------
# study.py    schematic study of a candidate cell under signoff
# ----------------------------------------------------------------------------

import hashlib
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

from opahold import bench, emit, netlist, size, testbench, wells

PROJECT  = testbench.PROJECT
CONFIG   = Path("signoff/bootstrap_switch.toml")
BENCHES  = Path("blocks/bootstrap_switch/benches")
FOLDER   = Path("build/study")
DEVICES  = bench.DEVICES
VIEWS    = Path("views")
TB_DIR   = Path("build/netlist/tb")
LOG      = Path("study.log")

# A folder that holds this file was written by a study and may be cleared
# for the next run of it. Any other folder is left alone.
MARK     = Path(".opahold-study")

# The cell netlist leaves the isolboxes out, as make netlist does, and the
# wells step adds them from the table that the study writes.
CELL_SETTINGS = "; set lvs_ignore 1; set top_is_subckt 1"


class StudyError(Exception):
    pass


# ============================================================================
# Inputs
# ============================================================================

def read_toml(path, what):
    return size.read_toml(path, what, StudyError)


def read_candidate(path):
    """Cell, ports, devices and initial node voltages of a candidate's device table."""
    if not Path(path).is_file():
        raise StudyError(f"{path}: no such file (the candidate's device table)")
    try:
        cell, ports, devices = emit.read_table(path)
    except emit.EmitError as error:
        raise StudyError(str(error)) from None

    try:
        initial = bench.initial_state(read_toml(path, "the candidate's device table"), path)
    except bench.BenchError as error:
        raise StudyError(str(error)) from None
    nets = {port.lower() for port in ports} | {pin.lower() for device in devices for pin in device["pins"]}
    for node in initial:
        if node.lower() not in nets:
            raise StudyError(f"{path}: [initial] names {node}, which is no net of the cell")
    return cell, ports, devices, initial


def read_config(root=PROJECT):
    """The sign-off configuration, its cell, its benches by name and the corners of its limits."""
    path = Path(root) / CONFIG
    config = read_toml(path, "the sign-off configuration")
    try:
        include, cell = config["include"], config["cell"][0]
        benches = {bench["name"]: bench for bench in config["bench"]}
        cell_name, schematic = cell["name"], cell["schematic"]
    except (KeyError, IndexError, TypeError) as error:
        raise StudyError(f"{path}: no include, cell or bench list ({error})") from None
    limits = read_toml(Path(root) / include, "the locked specification")
    corners = [corner.get("name") for corner in limits.get("corner", [])]
    if not corners:
        raise StudyError(f"{Path(root) / include}: no corner")
    return config, cell_name, schematic, benches, corners


def check_choice(benches, corners, known_benches, known_corners):
    if not benches or not corners:
        raise StudyError("a study needs at least one bench and one corner")
    unknown = [bench for bench in benches if bench not in known_benches]
    if unknown:
        raise StudyError(f"no bench {', '.join(unknown)} in {CONFIG}; "
                         f"the benches are {', '.join(sorted(known_benches))}")
    unknown = [corner for corner in corners if corner not in known_corners]
    if unknown:
        raise StudyError(f"no corner {', '.join(unknown)} in the locked specification; "
                         f"the corners are {', '.join(known_corners)}")


# ============================================================================
# Written files
# ============================================================================

def isolbox_table(cell, devices, devices_path, layout_name):
    """The isolbox table of the wells step, from the sizes of the device table.

    The table's hash is that of the device table, which stands for the
    layout that a schematic study does not have.
    """
    digest = hashlib.sha256(Path(devices_path).read_bytes()).hexdigest()
    lines = ["# Written by opahold study from the candidate's device table, whose hash",
             "# stands for the layout's.",
             "",
             f'cell   = "{cell}"',
             f'layout = "{layout_name}"',
             f'sha256 = "{digest}"']
    found = 0
    for device in devices:
        if device["model"] != netlist.ISOLBOX:
            continue
        try:
            well, ring, substrate = device["pins"]
            length, width = float(device["l"]), float(device["w"])
        except (KeyError, TypeError, ValueError) as error:
            raise StudyError(f"isolbox {device['name']}: no three pins, l or w ({error})") from None
        lines += ["",
                  "[[isolbox]]",
                  f'name         = "{device["name"]}"',
                  f'well         = "{well}"',
                  f'ring         = "{ring}"',
                  f'substrate    = "{substrate}"',
                  f"area_um2     = {length * width:.6g}",
                  f"perimeter_um = {2 * (length + width):.6g}"]
        found += 1
    if not found:
        raise StudyError("the device table holds no isolbox, so the wells step has nothing to add")
    return "\n".join(lines) + "\n"


def toml_value(value):
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    raise StudyError(f"{CONFIG}: a value of type {type(value).__name__} that the study cannot copy")


def toml_table(header, table):
    width = max(len(key) for key in table)
    return [header] + [f"{key:<{width}} = {toml_value(value)}" for key, value in table.items()]


def study_config(config, cell_name, schematic):
    """The sign-off configuration for the schematic alone: the cell without its layout, the same benches."""
    cell = next(entry for entry in config["cell"] if entry["name"] == cell_name)
    kept = {key: cell[key] for key in ("name", "schematic", "ports") if key in cell}
    kept["schematic"] = schematic
    lines = [f"# Written by opahold study from {CONFIG.as_posix()}.", "",
             f"include = {toml_value(config['include'])}", ""]
    lines += toml_table("[[cell]]", kept)
    if config.get("spice"):
        lines += [""] + toml_table("[spice]", config["spice"])
    for bench in config["bench"]:
        lines += [""] + toml_table("[[bench]]", bench)
    return "\n".join(lines) + "\n"


# ============================================================================
# Study folder
# ============================================================================

def default_folder(candidate, benches, corners):
    return FOLDER / "-".join([Path(candidate).stem, *benches, *corners])


def fresh_folder(folder):
    folder = Path(folder)
    if folder.exists():
        if not (folder / MARK).is_file():
            raise StudyError(f"{folder} exists and was not written by opahold study; give another folder")
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / MARK).write_text("written by opahold study\n")
    return folder


def prepare(candidate, benches, corners, folder, root=PROJECT, variables=None):
    """A project tree in folder that signoff can run the candidate's schematic in."""
    cell, _, devices, _ = read_candidate(candidate)
    config, cell_name, schematic, known_benches, known_corners = read_config(root)
    check_choice(benches, corners, known_benches, known_corners)
    if cell != cell_name:
        raise StudyError(f"{candidate}: the cell is {cell}, and {CONFIG} signs off {cell_name}")

    # The copy in the folder has the candidate's hash.
    table_text = isolbox_table(cell, devices, candidate, DEVICES.as_posix())
    folder = fresh_folder(folder)
    root = Path(root)

    # Device table and views
    # The candidate stands where the block's table does, since every bench
    # reads its initial state from there.
    devices_path = folder / DEVICES
    devices_path.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(candidate, devices_path)
    try:
        emit.run(folder / VIEWS, devices_path)
    except emit.EmitError as error:
        raise StudyError(str(error)) from None

    # Cell and testbench netlists
    xschem = folder / VIEWS / "xschem"
    try:
        variables = testbench.xschem_variables(variables)
        testbench.netlist_cell(xschem / f"{cell}.sch", folder / schematic, variables, CELL_SETTINGS)
        for name in emit.BENCH_NAMES:
            output = folder / TB_DIR / f"tb_{name}.spice"
            testbench.netlist(xschem / f"tb_{name}.sch", output, xschem / f"{cell}.sym", variables)
    except testbench.TestbenchError as error:
        raise StudyError(str(error)) from None

    # Bench decks
    (folder / BENCHES).mkdir(parents=True, exist_ok=True)
    for deck in sorted((root / BENCHES).glob("*.sp")):
        shutil.copyfile(deck, folder / BENCHES / deck.name)

    # Isolboxes, configuration and locked specification
    table = folder / wells.TABLE
    table.parent.mkdir(parents=True, exist_ok=True)
    table.write_text(table_text)
    wells.read_table(table, folder)

    (folder / CONFIG).parent.mkdir(parents=True, exist_ok=True)
    (folder / CONFIG).write_text(study_config(config, cell_name, schematic))
    (folder / config["include"]).parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(root / config["include"], folder / config["include"])
    return folder


# ============================================================================
# Run
# ============================================================================

def signoff_command(benches, corners, cores=None):
    command = ["signoff", "sim", CONFIG.as_posix(), *benches, "--schematic", "--samples", "0",
               "--corner", ",".join(corners)]
    return command if cores is None else command + ["-j", str(cores)]


def run(candidate, benches, corners, folder=None, root=PROJECT, cores=None):
    """Prepare the study folder and run signoff sim there, echoing and logging what it prints."""
    folder = Path(default_folder(candidate, benches, corners) if folder is None else folder)
    variables = dict(os.environ)

    # The bench commands run python3 -m opahold, so this interpreter's
    # folder comes first on PATH.
    variables["PATH"] = f"{Path(sys.executable).parent}{os.pathsep}{variables.get('PATH', '')}"
    if shutil.which("signoff", path=variables["PATH"]) is None:
        raise StudyError("signoff is not on PATH")
    folder = prepare(candidate, benches, corners, folder, root, variables)

    command = signoff_command(benches, corners, cores)
    with open(folder / LOG, "w") as log:
        log.write(" ".join(command) + "\n")
        process = subprocess.Popen(command, cwd=folder, env=variables, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            print(line, end="", flush=True)
            log.write(line)
        code = process.wait()
    if code != 0:
        raise StudyError(f"signoff sim exited with {code} in {folder}: a row is missed or a run gave no value, "
                         f"as its lines above and {folder / LOG} say")
    return folder
