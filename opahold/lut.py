# ----------------------------------------------------------------------------
# lut.py    lookup tables of the hv devices from ngspice sweeps
# ----------------------------------------------------------------------------

import dataclasses
import math
import shutil
import time
from pathlib import Path

import numpy as np
import pandas as pd
from scipy.integrate import cumulative_trapezoid
from scipy.interpolate import RegularGridInterpolator

from opahold import kit, spice

FOLDER       = Path("build") / "lut"
RUNS         = "runs"
GENERATOR    = "opahold lut (opahold/lut.py) from ngspice DC sweeps"
DEVICES      = tuple(kit.DEVICES)
CORNERS      = kit.CORNERS["mos"][1]
TEMPERATURES = (-40.0, 27.0, 125.0)
SIGN         = {"nmos": 1.0, "pmos": -1.0}
TOLERANCE    = 1e-6
DIGITS       = "%.7g"

OP     = "op"
RON    = "ron"
CHARGE = "charge"

# PSP operating-point values of the OSDI instance inside the kit's subcircuit
OP_VECTORS     = ("ids", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cgb", "cgsol", "cgdol", "vth")
RON_VECTORS    = ("gds",)
CHARGE_VECTORS = ("cgg", "cgsol", "cgdol")
BULK_OVERLAP   = "lp_cgbov"
HEADER_KEYS    = ("kit", "device", "kind", "width_um", "generator")


class LutError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Kind:
    axes:       tuple
    quantities: tuple
    title:      str


KINDS = {
    OP:     Kind(("temp_c", "length_um", "vgs_v", "vds_v", "vsb_v"),
                 ("id_a_per_um", "gm_s_per_um", "gds_s_per_um", "gmb_s_per_um", "cgg_f_per_um",
                  "cgs_f_per_um", "cgd_f_per_um", "cgb_f_per_um", "vth_v"),
                 "operating points over VGS, VDS and VSB"),
    RON:    Kind(("temp_c", "length_um", "vgs_v", "vsb_v"),
                 ("gon_s_per_um", "ron_w_ohm_um"),
                 "on-resistance at VDS = 0 over VGS and VSB"),
    CHARGE: Kind(("temp_c", "length_um", "vin_v"),
                 ("cgg_f_per_um", "qg_c_per_um"),
                 "gate charge at the hold bias over VIN"),
}

NOTES = {
    OP: ("Bias columns are magnitudes in the sense that turns the device on: VGS, VDS and VSB of the "
         "nmos, VSG, VSD and VBS of the pmos.",
         "id is the channel current of PSP (ids), positive from drain to source of the nmos and from "
         "source to drain of the pmos. gm, gds and gmb are positive in the same sense, except that "
         "gate-induced drain leakage turns gm and gmb of the pmos slightly negative in the off state.",
         "vth is PSP's threshold voltage at the bias of the row, positive for either device.",
         "The capacitances hold the overlaps. cgg adds cgsol, cgdol and the gate-bulk overlap "
         "lp_cgbov to PSP's intrinsic cgg, cgs adds cgsol, cgd adds cgdol and cgb adds lp_cgbov."),
    RON: ("Bias columns are magnitudes as in the op table, with the drain at the source.",
          "gon is PSP's gds at VDS = 0 per um of width and ron_w is its inverse in ohm um."),
    CHARGE: ("The hold bias puts the gate at VSS and drain, source and bulk at VIN, with the real signs "
             "for either device.",
             "cgg is the gate capacitance with its overlaps at that bias. The model gives no gate "
             "charge, so qg integrates cgg along VIN from zero charge at VIN = 0, and qg = -int cgg dVIN."),
}


# ----------------------------------------------------------------------------
# Sweep grid
# ----------------------------------------------------------------------------

def steps(stop, step, what):
    count = round(stop / step)
    if count < 1 or not math.isclose(count * step, stop, rel_tol=1e-9):
        raise LutError(f"the {what} sweep to {stop:g} V is no whole number of {step:g} V steps")
    return np.round(np.arange(count + 1) * step, 9)


@dataclasses.dataclass(frozen=True)
class Grid:
    width_um:       float = 10.0
    lengths_um:     tuple = (0.6, 0.7, 0.8, 1.0, 1.2, 1.5, 2.0)    # where longer than the rated minimum
    vgs_step_v:     float = 0.05
    vgs_max_v:      float = 3.3
    vds_v:          tuple = (0.01, 0.1, 0.2, 0.4, 0.8, 1.6, 2.4, 3.3)
    vsb_v:          tuple = (0.0, 0.2, 0.4, 0.8, 1.2, 1.6, 2.0, 2.4, 2.8, 3.2)
    ron_vsb_step_v: float = 0.2
    ron_vsb_max_v:  float = 3.2
    vin_step_v:     float = 0.02
    vin_max_v:      float = 3.2

    def vgs(self):
        return steps(self.vgs_max_v, self.vgs_step_v, "VGS")

    def ron_vsb(self):
        return steps(self.ron_vsb_max_v, self.ron_vsb_step_v, "VSB")

    def vin(self):
        return steps(self.vin_max_v, self.vin_step_v, "VIN")


GRID = Grid()


@dataclasses.dataclass(frozen=True)
class Sweep:
    device:     str
    corner:     str
    temp_c:     float
    lengths_um: tuple
    grid:       Grid
    library:    Path
    section:    str

    @property
    def sign(self):
        return SIGN[kit.DEVICES[self.device].header]


def device_lengths(device, grid, kit_name):
    """The rated minimum length and the grid's longer lengths, inside the kit's valid geometry."""
    if device not in kit.DEVICES:
        raise LutError(f"no device '{device}'; the tables cover {', '.join(kit.DEVICES)}")
    shortest = kit.ratings(kit_name)[device].min_length_um
    valid = kit.geometry(kit_name)[device]
    lengths = tuple(sorted({shortest, *(length for length in grid.lengths_um if length > shortest)}))
    if not valid.min_width_um <= grid.width_um <= valid.max_width_um:
        raise LutError(f"W = {grid.width_um:g} um of {device} is outside the kit's range "
                       f"{valid.min_width_um:g} to {valid.max_width_um:g} um")
    for length in lengths:
        if not valid.min_length_um <= length <= valid.max_length_um:
            raise LutError(f"L = {length:g} um of {device} is outside the kit's range "
                           f"{valid.min_length_um:g} to {valid.max_length_um:g} um")
    return lengths


def plan(devices, corners, temperatures, grid, kit_name):
    if not (devices and corners and temperatures):
        raise LutError("nothing to sweep: the build needs a device, a corner and a temperature")
    sweeps = []
    for device in devices:
        lengths = device_lengths(device, grid, kit_name)
        for corner in corners:
            sections = kit.corner_sections("mos", corner, kit_name)
            for temp_c in temperatures:
                sweeps.append(Sweep(device, corner, float(temp_c), lengths, grid,
                                    sections.library, sections.nominal))
    return sweeps


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def volts(value):
    return f"{value + 0.0:.9g}"


def vector(device, index, name):
    return f"@n.xlength{index}.n{device}[{name}]"


def vectors(sweep, names):
    return [vector(sweep.device, index, name) for index in range(len(sweep.lengths_um)) for name in names]


def op_file(vds_index, vsb_index):
    return f"op_{vds_index}_{vsb_index}.txt"


def deck(sweep):
    """One ngspice deck that sweeps every length of one device at one corner and temperature."""
    grid, sign, device = sweep.grid, sweep.sign, sweep.device
    vgs_stop, vgs_step = volts(sign * grid.vgs_max_v), volts(sign * grid.vgs_step_v)
    op_names = " ".join(vectors(sweep, OP_VECTORS))

    lines = [f"* {device} {sweep.section} at {sweep.temp_c:g} C",
             f".lib {sweep.library} {sweep.section}",
             f".temp {sweep.temp_c:g}",
             "Vdrain drain 0 0",
             "Vgate  gate  0 0",
             "Vbulk  bulk  0 0"]
    lines += [f"Xlength{index} drain gate 0 bulk {device} w={grid.width_um:g}u l={length:g}u"
              for index, length in enumerate(sweep.lengths_um)]
    lines += [".control",
              f"save v(gate) v(drain) v(bulk) {op_names}",
              "set wr_singlescale",
              "set wr_vecnames",
              "option numdgt=8"]

    for vds_index, vds in enumerate(grid.vds_v):
        for vsb_index, vsb in enumerate(grid.vsb_v):
            lines += [f"alter Vdrain dc = {volts(sign * vds)}",
                      f"alter Vbulk dc = {volts(-sign * vsb)}",
                      f"dc Vgate 0 {vgs_stop} {vgs_step}",
                      f"wrdata {op_file(vds_index, vsb_index)} v(gate) v(drain) v(bulk) {op_names}"]

    lines += ["alter Vdrain dc = 0",
              f"dc Vgate 0 {vgs_stop} {vgs_step} Vbulk 0 {volts(-sign * grid.ron_vsb_max_v)} "
              f"{volts(-sign * grid.ron_vsb_step_v)}",
              "wrdata ron.txt v(gate) v(bulk) " + " ".join(vectors(sweep, RON_VECTORS))]

    # The hold bias, gate at VSS with drain, source and bulk at VIN, is swept
    # as the gate at -VIN with the other terminals at 0. The model sees only
    # differences between terminals, so both give the same charges.
    lines += ["alter Vbulk dc = 0",
              f"dc Vgate {volts(-grid.vin_max_v)} 0 {volts(grid.vin_step_v)}",
              "wrdata charge.txt v(gate) " + " ".join(vectors(sweep, CHARGE_VECTORS))]

    lines += ["alter Vgate dc = 0", "op"]
    lines += [f'echo "cgbov_{index} = $&{vector(device, index, BULK_OVERLAP)}"'
              for index in range(len(sweep.lengths_um))]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Reading the runs
# ----------------------------------------------------------------------------

def read_sweep(path, names, rows):
    """Columns of one wrdata file by vector name, checked against the names and row count asked for."""
    path = Path(path)
    try:
        with open(path) as stream:
            header = stream.readline().split()
            table = np.loadtxt(stream, ndmin=2)
    except FileNotFoundError:
        raise LutError(f"{path}: no such file; the ngspice run wrote no sweep there") from None
    except ValueError as error:
        raise LutError(f"{path}: unreadable sweep: {error}") from None
    if [name.lower() for name in header[1:]] != [name.lower() for name in names]:
        raise LutError(f"{path}:1 names {' '.join(header[1:])[:120]}, not the vectors the deck writes")
    if table.shape != (rows, len(header)):
        raise LutError(f"{path} holds {table.shape[0]} rows of {table.shape[1]} columns, "
                       f"the sweep has {rows} rows of {len(header)}")
    if not np.all(np.isfinite(table)):
        raise LutError(f"{path}:{np.flatnonzero(~np.all(np.isfinite(table), axis=1))[0] + 2} "
                       f"holds a NaN or an infinity")
    return {name: table[:, index + 1] for index, name in enumerate(names)}


def check_bias(path, name, found, expected):
    if not np.allclose(found, expected, rtol=0, atol=TOLERANCE):
        row = int(np.argmax(np.abs(found - expected)))
        raise LutError(f"{path}:{row + 2} has {name} = {found[row]:g} V where the sweep sets "
                       f"{expected[row]:g} V")


def bulk_overlaps(run, sweep):
    found = []
    for index in range(len(sweep.lengths_um)):
        name = f"cgbov_{index}"
        if name not in run.figures:
            raise LutError(f"{run.folder}: the run printed no {name}")
        found.append(run.figures[name])
    return found


def op_frame(run, sweep):
    grid, sign = sweep.grid, sweep.sign
    vgs = grid.vgs()
    names = ["v(gate)", "v(drain)", "v(bulk)", *vectors(sweep, OP_VECTORS)]
    blocks = []
    for vds_index, vds in enumerate(grid.vds_v):
        for vsb_index, vsb in enumerate(grid.vsb_v):
            path = run.folder / op_file(vds_index, vsb_index)
            found = read_sweep(path, names, len(vgs))
            check_bias(path, "v(gate)", found["v(gate)"], sign * vgs)
            check_bias(path, "v(drain)", found["v(drain)"], np.full(len(vgs), sign * vds))
            check_bias(path, "v(bulk)", found["v(bulk)"], np.full(len(vgs), -sign * vsb))
            blocks.append((vds, vsb, found))

    # Columns of all lengths
    rows = len(blocks) * len(vgs)
    value = {name: np.concatenate([found[vector(sweep.device, index, name)]
                                   for index in range(len(sweep.lengths_um)) for _, _, found in blocks])
             for name in OP_VECTORS}
    overlap = np.repeat(bulk_overlaps(run, sweep), rows)
    width = grid.width_um
    return pd.DataFrame({
        "length_um":    np.repeat(sweep.lengths_um, rows),
        "vgs_v":        np.tile(vgs, len(blocks) * len(sweep.lengths_um)),
        "vds_v":        np.tile(np.repeat([vds for vds, _, _ in blocks], len(vgs)), len(sweep.lengths_um)),
        "vsb_v":        np.tile(np.repeat([vsb for _, vsb, _ in blocks], len(vgs)), len(sweep.lengths_um)),
        "id_a_per_um":  value["ids"] / width,
        "gm_s_per_um":  value["gm"] / width,
        "gds_s_per_um": value["gds"] / width,
        "gmb_s_per_um": value["gmb"] / width,
        "cgg_f_per_um": (value["cgg"] + value["cgsol"] + value["cgdol"] + overlap) / width,
        "cgs_f_per_um": (value["cgs"] + value["cgsol"]) / width,
        "cgd_f_per_um": (value["cgd"] + value["cgdol"]) / width,
        "cgb_f_per_um": (value["cgb"] + overlap) / width,
        "vth_v":        value["vth"],
    })


def ron_frame(run, sweep):
    grid, sign = sweep.grid, sweep.sign
    vgs, vsb = grid.vgs(), grid.ron_vsb()
    path = run.folder / "ron.txt"
    names = ["v(gate)", "v(bulk)", *vectors(sweep, RON_VECTORS)]
    found = read_sweep(path, names, len(vgs) * len(vsb))

    # The gate source is the inner sweep, so VGS runs fastest.
    check_bias(path, "v(gate)", found["v(gate)"], np.tile(sign * vgs, len(vsb)))
    check_bias(path, "v(bulk)", found["v(bulk)"], np.repeat(-sign * vsb, len(vgs)))
    parts = []
    for index, length in enumerate(sweep.lengths_um):
        conductance = found[vector(sweep.device, index, "gds")] / grid.width_um
        if np.any(conductance <= 0):
            row = int(np.flatnonzero(conductance <= 0)[0])
            raise LutError(f"{path}:{row + 2}: gds of L = {length:g} um is {conductance[row]:g} S/um at VDS = 0, "
                           f"so it gives no on-resistance")
        parts.append(pd.DataFrame({
            "length_um":    length,
            "vgs_v":        np.tile(vgs, len(vsb)),
            "vsb_v":        np.repeat(vsb, len(vgs)),
            "gon_s_per_um": conductance,
            "ron_w_ohm_um": 1.0 / conductance,
        }))
    return pd.concat(parts, ignore_index=True)


def charge_frame(run, sweep):
    grid = sweep.grid
    vin = grid.vin()
    overlaps = bulk_overlaps(run, sweep)
    path = run.folder / "charge.txt"
    names = ["v(gate)", *vectors(sweep, CHARGE_VECTORS)]
    found = read_sweep(path, names, len(vin))

    # The gate runs from -VIN at the top of the range up to 0, so the rows are
    # turned round to ascend in VIN.
    check_bias(path, "v(gate)", found["v(gate)"], -vin[::-1])
    parts = []
    for index, length in enumerate(sweep.lengths_um):
        value = {name: found[vector(sweep.device, index, name)][::-1] / grid.width_um for name in CHARGE_VECTORS}
        capacitance = value["cgg"] + value["cgsol"] + value["cgdol"] + overlaps[index] / grid.width_um
        parts.append(pd.DataFrame({
            "length_um":    length,
            "vin_v":        vin,
            "cgg_f_per_um": capacitance,
            "qg_c_per_um":  -cumulative_trapezoid(capacitance, vin, initial=0.0),
        }))
    return pd.concat(parts, ignore_index=True)


FRAMES = {OP: op_frame, RON: ron_frame, CHARGE: charge_frame}


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Build:
    paths:   tuple
    runs:    int
    workers: int
    seconds: float

    def lines(self):
        folder = self.paths[0].parent if self.paths else "."
        return "\n".join([f"lut: {len(self.paths)} tables in {folder} from {self.runs} ngspice runs "
                          f"on {self.workers} workers",
                          f"lut_build_s = {self.seconds:.1f}"])


def table_path(folder, device, kind):
    if kind not in KINDS:
        raise LutError(f"no table kind '{kind}'; the kinds are {', '.join(KINDS)}")
    return Path(folder) / f"{device}_{kind}.csv"


def header_lines(device, kind, grid, lengths, kit_name):
    sweep = (f"sweep: L {' '.join(f'{length:g}' for length in lengths)} um, "
             f"VGS 0 to {grid.vgs_max_v:g} V in {grid.vgs_step_v * 1e3:g} mV steps, "
             f"VDS {' '.join(f'{vds:g}' for vds in grid.vds_v)} V, "
             f"VSB {' '.join(f'{vsb:g}' for vsb in grid.vsb_v)} V, "
             f"VSB of the on-resistance 0 to {grid.ron_vsb_max_v:g} V in {grid.ron_vsb_step_v * 1e3:g} mV steps, "
             f"VIN 0 to {grid.vin_max_v:g} V in {grid.vin_step_v * 1e3:g} mV steps")
    lines = [f"kit = {kit_name}",
             f"device = {device}",
             f"kind = {kind}",
             f"width_um = {grid.width_um:g}",
             f"generator = {GENERATOR}",
             f"{device}, {KINDS[kind].title}, per um of gate width.",
             sweep,
             *NOTES[kind]]
    return "".join(f"# {line}\n" for line in lines)


def write_table(path, frame, header):
    """Writes a frame whose first column is the corner, under its header of comment lines."""
    # Rows are formatted here, because DataFrame.to_csv with a float format
    # takes three times as long on the op tables.
    columns = list(frame.columns)
    line = "%s," + ",".join([DIGITS] * (len(columns) - 1)) + "\n"
    values = frame[columns[1:]].to_numpy(dtype=float).tolist()
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w") as stream:
        stream.write(header)
        stream.write(",".join(columns) + "\n")
        stream.writelines(line % (corner, *row) for corner, row in zip(frame[columns[0]], values))


def build(folder=FOLDER, workers=None, grid=GRID, kit_name=kit.KIT, devices=DEVICES,
          corners=CORNERS, temperatures=TEMPERATURES):
    """Sweeps each device at each corner and temperature in parallel and writes its three tables."""
    start = time.perf_counter()
    if workers is not None and workers < 1:
        raise LutError(f"{workers} workers asked for, at least 1 needed")
    folder = Path(folder)
    sweeps = plan(devices, corners, temperatures, grid, kit_name)
    count = workers or spice.workers()

    # Old run folders go first, so that a sweep file left by an earlier
    # build can never stand in for one the new run failed to write.
    shutil.rmtree(folder / RUNS, ignore_errors=True)
    runs = spice.run_many([deck(sweep) for sweep in sweeps], folder / RUNS, count=count)

    paths = []
    for device in devices:
        done = [(run, sweep) for run, sweep in zip(runs, sweeps) if sweep.device == device]
        lengths = done[0][1].lengths_um
        for kind, frame_of in FRAMES.items():
            parts = []
            for run, sweep in done:
                frame = frame_of(run, sweep)
                frame.insert(0, "temp_c", sweep.temp_c)
                frame.insert(0, "corner", sweep.corner)
                parts.append(frame)
            path = table_path(folder, device, kind)
            write_table(path, pd.concat(parts, ignore_index=True), header_lines(device, kind, grid, lengths, kit_name))
            paths.append(path)
    return Build(tuple(paths), len(runs), count, time.perf_counter() - start)


# ----------------------------------------------------------------------------
# Lookup
# ----------------------------------------------------------------------------

def read_header(path):
    found = {}
    with open(path) as stream:
        for line in stream:
            if not line.startswith("#"):
                break
            key, equals, value = line[1:].partition("=")
            if equals and key.strip() in HEADER_KEYS:
                found[key.strip()] = value.strip()
    return found


class CornerGrid:
    """Axes and values of one corner of a table, each quantity on the full product of its axes."""

    def __init__(self, path, frame, axes, quantities):
        frame = frame.sort_values(list(axes), kind="stable")
        self.axes = {axis: np.unique(frame[axis].to_numpy()) for axis in axes}
        shape = tuple(len(values) for values in self.axes.values())
        expected = np.array(np.meshgrid(*self.axes.values(), indexing="ij")).reshape(len(axes), -1).T
        found = frame[list(axes)].to_numpy()
        if found.shape != expected.shape or not np.array_equal(found, expected):
            raise LutError(f"{path}: the rows of corner {frame['corner'].iloc[0]} are no full grid over "
                           f"{', '.join(axes)} ({len(found)} rows for {math.prod(shape)} grid points)")
        self.values = {quantity: frame[quantity].to_numpy().reshape(shape) for quantity in quantities}

        # An axis swept at one point only stays out of the interpolation, and
        # the range check holds a query to that point.
        self.moving = [axis for axis, values in self.axes.items() if len(values) > 1]
        self.interpolators = {}

    def interpolate(self, quantity, point, shape):
        """Values at the points given as arrays by axis, each inside the axis range."""
        if not self.moving:
            return np.full(shape, self.values[quantity].item())
        if quantity not in self.interpolators:
            values = self.values[quantity].reshape([len(self.axes[axis]) for axis in self.moving])
            self.interpolators[quantity] = RegularGridInterpolator([self.axes[axis] for axis in self.moving], values)
        inside = [np.clip(point[axis], self.axes[axis][0], self.axes[axis][-1]) for axis in self.moving]
        return self.interpolators[quantity](np.stack(inside, axis=-1).reshape(-1, len(inside))).reshape(shape)


class Table:
    """One table of one device with linear interpolation inside its grid, exact in corner."""

    def __init__(self, path, device, kind, frame):
        self.path = Path(path)
        self.device = device
        self.kind = kind
        self.spec = KINDS[kind]
        self.corners = {corner: CornerGrid(self.path, rows, self.spec.axes, self.spec.quantities)
                        for corner, rows in frame.groupby("corner", sort=False)}

    def value(self, quantity, corner, **point):
        if quantity not in self.spec.quantities:
            raise LutError(f"{self.path}: no quantity '{quantity}'; the table holds {', '.join(self.spec.quantities)}")
        if corner not in self.corners:
            raise LutError(f"{self.path}: no corner '{corner}'; the table holds {', '.join(self.corners)}")
        if set(point) != set(self.spec.axes):
            raise LutError(f"{self.path}: a query gives {', '.join(sorted(point)) or 'no axis'}, "
                           f"the table needs {', '.join(self.spec.axes)}")

        grid = self.corners[corner]
        given = dict(zip(self.spec.axes, np.broadcast_arrays(*(np.asarray(point[axis], dtype=float)
                                                                for axis in self.spec.axes))))
        for axis, values in given.items():
            low, high = grid.axes[axis][0], grid.axes[axis][-1]
            outside = values[~((values >= low - TOLERANCE) & (values <= high + TOLERANCE))]
            if outside.size:
                raise LutError(f"{self.path}: {axis} = {outside.flat[0]:g} is outside the swept range "
                               f"{low:g} to {high:g} of corner {corner}")

        result = grid.interpolate(quantity, given, np.shape(given[self.spec.axes[0]]))
        return float(result) if np.ndim(result) == 0 else result


def load(device, kind, folder=FOLDER, kit_name=kit.KIT):
    path = table_path(folder, device, kind)
    if not path.is_file():
        raise LutError(f"{path}: no such table file; opahold lut builds it")
    header = read_header(path)
    for key, expected in (("kit", kit_name), ("device", device), ("kind", kind)):
        if key not in header:
            raise LutError(f"{path}: the header names no {key}")
        if header[key] != expected:
            raise LutError(f"{path}: the header names the {key} {header[key]}, the lookup is for {expected}")

    try:
        frame = pd.read_csv(path, comment="#")
    except (pd.errors.ParserError, pd.errors.EmptyDataError, UnicodeDecodeError) as error:
        raise LutError(f"{path}: unreadable as CSV: {str(error).strip()}") from None
    columns = ("corner", *KINDS[kind].axes, *KINDS[kind].quantities)
    missing = [column for column in columns if column not in frame.columns]
    if missing:
        raise LutError(f"{path}: no column {', '.join(missing)}")
    numeric = frame[list(columns[1:])].apply(pd.to_numeric, errors="coerce")
    bad = numeric.isna() | ~np.isfinite(numeric)
    if bad.to_numpy().any():
        row, column = next(zip(*np.nonzero(bad.to_numpy())))
        raise LutError(f"{path}: row {row + 1} holds no finite number in {columns[1:][column]}")
    frame = pd.concat([frame[["corner"]].astype(str), numeric], axis=1)
    return Table(path, device, kind, frame)


class Tables:
    """The tables of one folder, each read on first use."""

    def __init__(self, folder=FOLDER, kit_name=kit.KIT):
        self.folder = Path(folder)
        self.kit_name = kit_name
        self.loaded = {}

    def table(self, device, kind):
        if (device, kind) not in self.loaded:
            self.loaded[device, kind] = load(device, kind, self.folder, self.kit_name)
        return self.loaded[device, kind]

    def op(self, device, quantity, corner, temp_c, length_um, vgs_v, vds_v, vsb_v):
        return self.table(device, OP).value(quantity, corner, temp_c=temp_c, length_um=length_um,
                                            vgs_v=vgs_v, vds_v=vds_v, vsb_v=vsb_v)

    def ron_w(self, device, corner, temp_c, length_um, vgs_v, vsb_v):
        """On-resistance times width in ohm um at VDS = 0."""
        # The conductance is interpolated and then inverted, because Ron rises
        # without bound toward threshold and a straight line between two of its
        # grid points lies above the device.
        conductance = self.table(device, RON).value("gon_s_per_um", corner, temp_c=temp_c,
                                                    length_um=length_um, vgs_v=vgs_v, vsb_v=vsb_v)
        return 1.0 / conductance

    def gate_charge(self, device, corner, temp_c, length_um, vin_v):
        """Gate charge per um of width in C at the hold bias."""
        return self.table(device, CHARGE).value("qg_c_per_um", corner, temp_c=temp_c,
                                                length_um=length_um, vin_v=vin_v)
