# ----------------------------------------------------------------------------
# validate.py    engine predictions against ngspice transients
# ----------------------------------------------------------------------------

import dataclasses
import math
import tomllib
from pathlib import Path

import numpy as np

from opahold import equations, kit, lut, sfdr, size, spice, waveform, wells

CELL        = "bootstrap_switch"
SPEC        = Path("blocks/bootstrap_switch/spec.toml")
DEVICES     = Path("blocks/bootstrap_switch/devices.toml")
NETLIST     = Path("build/netlist/bootstrap_switch.spice")
WELLS       = Path("build/klayout_lvs/isolboxes.toml")
FOLDER      = Path("build/validate")
COMMAND     = "opahold validate --write doc/validation.md"

TOLERANCE   = 0.25
# The 1 pS of rshunt from every node to ground lets the operating point
# converge in the kit's isolbox of the CB well, whose ring is on CT.
OPTIONS     = "reltol=1e-4 method=gear rshunt=1e12"

# ---- Clock -----------------------------------------------------------------
# The first two periods only charge Cboot, so that each measured track phase
# starts from a refilled capacitor.
PERIOD_S       = 100e-9
HALF_S         = 50e-9
EDGE_S         = 0.2e-9
WARMUP         = 2

# ---- Times in a period, from the start of its hold phase -------------------
LEVEL_AT_S     = 25e-9
CURRENT_ON_S   = 60e-9
CURRENT_OFF_S  = 80e-9
LOADED_AT_S    = 79e-9
QUIET_AT_S     = 97e-9
FINAL_AT_S     = 99.5e-9

TEST_CURRENT_A = 10e-6
SFDR_STOP_S    = 6.6e-6

PASS        = "pass"
MISS        = "miss"


class ValidateError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Figure:
    key:    str
    name:   str
    phrase: str
    digits: int


FIGURES = (Figure("gate_loss_v",    "Gate-voltage loss", "gate-voltage loss in V",                     3),
           Figure("ron_mean_ohm",   "Mean Ron",          "mean Ron in ohm",                            1),
           Figure("ron_spread_pct", "Ron spread",        "Ron spread in %",                            2),
           Figure("settle_ns",      "Settling time",     "settling time in ns",                        2),
           Figure("spur_ratio",     "Tracking spur",     "largest spur over the carrier in amplitude", 6))


# ============================================================================
# Inputs
# ============================================================================

def committed_sizes(path=DEVICES, density_ff_per_um2=None):
    """Width of MS in um and Cboot in F from the device table."""
    try:
        devices = {device["name"]: device for device in tomllib.loads(Path(path).read_text())["device"]}
    except FileNotFoundError:
        raise ValidateError(f"{path}: no such file (the device table)") from None
    except (tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise ValidateError(f"{path}: no device list ({error})") from None
    for name in ("MS", "CBOOT"):
        if name not in devices:
            raise ValidateError(f"{path}: no device {name}")
    if density_ff_per_um2 is None:
        density_ff_per_um2 = kit.mim_density().density_ff_per_um2
    cboot = devices["CBOOT"]
    return float(devices["MS"]["w"]), float(cboot["w"]) * float(cboot["l"]) * density_ff_per_um2 * 1e-15


def check_inputs(tables, netlist, wells_table):
    if not Path(tables).is_dir():
        raise ValidateError(f"the lookup tables {tables} do not exist; make lut builds them")
    if not Path(netlist).is_file():
        raise ValidateError(f"the cell netlist {netlist} does not exist; make netlist writes it")
    if not Path(wells_table).is_file():
        raise ValidateError(f"the isolbox table {wells_table} does not exist; make layout klayout-lvs writes it")


# ============================================================================
# Decks
# ============================================================================

def header(corner, netlist):
    mos = kit.corner_sections("mos", corner.process)
    cap = kit.corner_sections("cap", corner.cap)

    # The locked corners name no diode corner, so the isolbox junctions take
    # the process corner of the MOS devices.
    dio = kit.corner_sections("dio", corner.process)
    return [f".lib {mos.library} {mos.nominal}",
            f".lib {cap.library} {cap.nominal}",
            f".lib {dio.library} {dio.nominal}",
            f".include {Path(netlist).resolve()}",
            f".option {OPTIONS}",
            f".temp {corner.temp_c:g}",
            "",
            f"XDUT  vdd 0 clk vin vout  {CELL}",
            "XCS   vout 0  cap_cmim w=36.52u l=36.52u m=1",
            f"VDD   vdd 0   {corner.vdd_v:g}",
            f"VCLK  clk 0   {clock(f'{corner.vdd_v:g}')}"]


def clock(high):
    """The sample clock, starting in hold so that Cboot charges before the first track phase."""
    return f"pulse(0 {high} {HALF_S:g} {EDGE_S:g} {EDGE_S:g} {HALF_S - EDGE_S:g} {PERIOD_S:g})"


def test_current():
    """The test current into VOUT, on for part of each measured track phase."""
    return (f"pulse(0 {TEST_CURRENT_A:g} {WARMUP * PERIOD_S + CURRENT_ON_S:g} 1n 1n "
            f"{CURRENT_OFF_S - CURRENT_ON_S - 1e-9:g} {PERIOD_S:g})")


def transient(stop_s, step_s):
    return f"tran {step_s / 5:g} {stop_s:g} 0 {step_s:g}"


def steps(levels, first):
    """PWL points that hold each level from the middle of its hold phase on."""
    points = [(0.0, levels[0])]
    for index, level in enumerate(levels):
        start = (first + index) * PERIOD_S + LEVEL_AT_S
        points += [(start, points[-1][1]), (start + 1e-9, level)]
    return " ".join(f"{time:.6g} {value:.6g}" for time, value in points)


def control(stop_s, step_s, vectors, output, single=True):
    lines = [".control",
             "set num_threads=1"]
    if single:
        lines += ["set wr_singlescale", "set wr_vecnames"]
    lines += ["option numdgt=8",
              transient(stop_s, step_s),
              f"wrdata {output} {' '.join(vectors)}",
              "let points = length(time)",
              'echo "time_points = $&points"',
              ".endc",
              ".end"]
    return lines


def ron_deck(corner, netlist, levels):
    periods = WARMUP + len(levels)
    lines = [f"* ron and gate bench at {corner.name}"] + header(corner, netlist)
    lines += [f"VIN   vin 0   pwl({steps(levels, WARMUP)})",
              f"ITEST 0 vout  {test_current()}"]
    lines += control(periods * PERIOD_S, 0.1e-9, ["v(vin)", "v(vout)", "v(xdut.g)", "v(clk)"], "ron.txt")
    return "\n".join(lines) + "\n"


def settle_deck(corner, netlist, low, high):
    lines = [f"* settling bench at {corner.name}"] + header(corner, netlist)
    lines += [f"VIN   vin 0   pwl({steps([low, high, low], WARMUP - 1)})"]
    lines += control((WARMUP + 2) * PERIOD_S, 0.02e-9, ["v(vout)", "v(clk)"], "settle.txt")
    return "\n".join(lines) + "\n"


def sfdr_deck(corner, netlist, spec):
    middle = (spec.sampler["vin_min_v"] + spec.sampler["vin_max_v"]) / 2
    amplitude = (spec.sampler["vin_max_v"] - spec.sampler["vin_min_v"]) / 2
    lines = [f"* sfdr bench at {corner.name}"] + header(corner, netlist)
    lines += [f"VIN   vin 0   sin({middle:g} {amplitude:g} {spec.sampler['input_hz']:g} 0 0 90)"]
    lines += control(SFDR_STOP_S, 0.1e-9, ["v(vout)", "v(clk)"], "sfdr_wave.txt", single=False)
    return "\n".join(lines) + "\n"


# ============================================================================
# Measurements
# ============================================================================

def read_table(path):
    try:
        time, columns = waveform.read(path)
    except waveform.WaveformError as error:
        raise ValidateError(str(error)) from None
    return {"time": time} | columns


def at(waves, name, time_s):
    return float(np.interp(time_s, waves["time"], waves[name]))


def track_levels(waves, levels, vdd_v, test_a=TEST_CURRENT_A):
    """Ron and gate-voltage loss at each level, as two arrays.

    Ron is the offset the test current adds to the quiet offset late in the
    same track phase, so the residual offset of the switch drops out.
    """
    rons, losses = [], []
    for index in range(len(levels)):
        start = (WARMUP + index) * PERIOD_S
        loaded = at(waves, "v(vout)", start + LOADED_AT_S) - at(waves, "v(vin)", start + LOADED_AT_S)
        quiet = at(waves, "v(vout)", start + QUIET_AT_S) - at(waves, "v(vin)", start + QUIET_AT_S)
        rons.append((loaded - quiet) / test_a)
        losses.append(vdd_v - (at(waves, "v(xdut.g)", start + QUIET_AT_S) - at(waves, "v(vin)", start + QUIET_AT_S)))
    return np.array(rons), np.array(losses)


def track_figures(waves, levels, vdd_v, test_a=TEST_CURRENT_A):
    """Gate-voltage loss, mean Ron and Ron spread over the levels."""
    rons, losses = track_levels(waves, levels, vdd_v, test_a)
    mean = float(np.mean(rons))
    return {"gate_loss_v": float(np.mean(losses)), "ron_mean_ohm": mean,
            "ron_spread_pct": 100 * float(np.max(np.abs(rons - mean)) / mean)}


def settle_time_s(time, vout, edge_s, final_at_s, band_v):
    """Time from the track edge to the last entry into the band around the value at final_at_s."""
    final = float(np.interp(final_at_s, time, vout))
    inside = (time >= edge_s) & (time <= final_at_s)
    window_time, error = time[inside], np.abs(vout[inside] - final)
    outside = np.flatnonzero(error > band_v)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= window_time.size:
        raise ValidateError(f"the output does not settle within {band_v * 1e3:.3g} mV before {final_at_s * 1e9:g} ns")
    share = (error[last] - band_v) / (error[last] - error[last + 1])
    entry = window_time[last] + share * (window_time[last + 1] - window_time[last])
    return entry - edge_s


def settle_figure(waves, band_v):
    edges = sfdr.rising_edges(waves["time"], waves["v(clk)"])
    times = []
    for period in (WARMUP, WARMUP + 1):
        edge = edges[np.argmin(np.abs(edges - (period * PERIOD_S + HALF_S)))]
        times.append(settle_time_s(waves["time"], waves["v(vout)"], edge, period * PERIOD_S + FINAL_AT_S, band_v))
    return {"settle_ns": 1e9 * max(times)}


def spur_ratio(sfdr_db):
    return 10 ** (-sfdr_db / 20)


# ============================================================================
# Comparison
# ============================================================================

def ratio(predicted, simulated):
    if simulated == 0:
        return math.inf
    return predicted / simulated


def verdict(value, tolerance=TOLERANCE):
    return PASS if abs(value - 1.0) <= tolerance else MISS


def compare(predicted, simulated, tolerance=TOLERANCE):
    """Rows of figure, predicted, simulated, ratio and verdict for one corner."""
    rows = []
    for figure in FIGURES:
        for what, figures in (("prediction", predicted), ("simulation", simulated)):
            if figure.key not in figures:
                raise ValidateError(f"no {figure.key} in the {what}")
        value = ratio(predicted[figure.key], simulated[figure.key])
        rows.append((figure, predicted[figure.key], simulated[figure.key], value, verdict(value, tolerance)))
    return rows


def predicted_figures(spec, tables, corner, width_um, cboot_f):
    factor = kit.mim_density().factors[corner.cap]
    figures = size.predict(spec, tables, corner, width_um, cboot_f, factor)
    return figures | {"spur_ratio": spur_ratio(figures["sfdr_tracking_db"])}


# ============================================================================
# Runs
# ============================================================================

def simulate(spec, corners, netlist, folder):
    levels = [float(level) for level in size.inputs(spec)]
    low, high = spec.sampler["vin_min_v"], spec.sampler["vin_max_v"]
    band = spec.budget["settle_error_lsb"] * equations.lsb_v(high - low, spec.sampler["bits"])
    decks = []
    for corner in corners:
        decks += [ron_deck(corner, netlist, levels), settle_deck(corner, netlist, low, high),
                  sfdr_deck(corner, netlist, spec)]
    try:
        runs = spice.run_many(decks, folder)
    except spice.SpiceError as error:
        raise ValidateError(str(error)) from None

    found = {}
    for index, corner in enumerate(corners):
        track_run, settle_run, sfdr_run = runs[3 * index:3 * index + 3]
        figures = track_figures(read_table(track_run.folder / "ron.txt"), levels, corner.vdd_v)
        figures |= settle_figure(read_table(settle_run.folder / "settle.txt"), band)
        spectrum = sfdr.sfdr_of_file(sfdr_run.folder / "sfdr_wave.txt")
        figures |= {"sfdr_db": spectrum.sfdr_db, "spur_ratio": spur_ratio(spectrum.sfdr_db)}
        found[corner.name] = figures
    return found


def run(tables=lut.FOLDER, netlist=NETLIST, wells_table=WELLS, spec_path=SPEC, devices=DEVICES, folder=FOLDER):
    check_inputs(tables, netlist, wells_table)
    spec = size.read_spec(spec_path)
    width, cboot = committed_sizes(devices)
    loaded = lut.Tables(tables)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / "cell_wells.spice"
    wells.write_wells(netlist, wells_table, cell)

    predicted = {corner.name: predicted_figures(spec, loaded, corner, width, cboot) for corner in spec.corners}
    simulated = simulate(spec, spec.corners, cell, folder / "runs")
    return Result(width, cboot, spec, spec.corners, predicted, simulated)


@dataclasses.dataclass(frozen=True)
class Result:
    width_um:  float
    cboot_f:   float
    spec:      size.Spec
    corners:   tuple
    predicted: dict
    simulated: dict

    def rows(self):
        return {corner.name: compare(self.predicted[corner.name], self.simulated[corner.name])
                for corner in self.corners}

    def misses(self):
        return [(name, row[0].name) for name, rows in self.rows().items() for row in rows if row[4] == MISS]


# ============================================================================
# Report
# ============================================================================

def number(value, digits):
    return f"{value:.{digits}f}" if abs(value) >= 10 ** -digits else f"{value:.3g}"


def corner_text(corner):
    return f"{corner.name} ({corner.process} devices, {corner.temp_c:g} C, {corner.vdd_v:g} V, MIM {corner.cap})"


def document(result, tables):
    rows = result.rows()
    spec = result.spec
    sampler = spec.sampler
    lines = [f"Generated by `{COMMAND}` from {SPEC}, {DEVICES}, the cell netlist written by make netlist, "
             f"the isolboxes of make klayout-lvs and the tables of make lut in {tables}. Edit the inputs or "
             "the generator, not this file.",
             "",
             "# Validation of the sizing engine against ngspice",
             "",
             "## 1 Scope",
             "",
             f"The engine predicts the switch figures from lookup tables, and this document holds those "
             f"predictions against transient simulations of the cell schematic that opahold emit renders "
             f"from the device table, with its drawn isolboxes. "
             f"The committed cell has MS {result.width_um:g} um wide and a Cboot of "
             f"{result.cboot_f * 1e12:.3g} pF, and it drives the 2 pF sampling capacitor. A figure passes "
             f"when the ratio of predicted to simulated value lies within {100 * TOLERANCE:g} % of one, "
             f"which catches an error of a factor of two in either direction.",
             "",
             "## 2 Benches",
             "",
             f"Each corner runs the three transients below, clocked at {sampler['sample_rate_hz'] / 1e6:g} MHz "
             "with the track phase while CLK is high.",
             "",
             "| Bench | Stimulus | Figures |",
             "|---|---|---|",
             f"| Track | VIN held at each of the {size.INPUT_LEVELS} levels from {sampler['vin_min_v']:g} V "
             f"to {sampler['vin_max_v']:g} V, set during hold, with {TEST_CURRENT_A * 1e6:g} uA into VOUT "
             f"for {1e9 * (CURRENT_OFF_S - CURRENT_ON_S):g} ns of each track phase "
             "| Gate-voltage loss, mean Ron, Ron spread |",
             f"| Step | VIN stepped from {sampler['vin_min_v']:g} V to {sampler['vin_max_v']:g} V and back "
             "during hold | Settling time |",
             f"| Sine | {sampler['input_hz'] / 1e6:g} MHz sine of {sampler['vin_max_v'] - sampler['vin_min_v']:g} V "
             f"peak to peak, {sfdr.SAMPLES} held values | Tracking spur |",
             "",
             f"The gate-voltage loss is VDD less V(G) - V(VIN) {1e9 * (PERIOD_S - QUIET_AT_S):g} ns before the "
             "hold edge, averaged over the levels. Ron is the change of V(VOUT) - V(VIN) that the test "
             "current causes, divided by the current, and its spread is the largest deviation from the mean "
             "over the mean. The settling time runs from the 50 % crossing of the CLK track edge to the last "
             f"entry within {spec.budget['settle_error_lsb']:g} LSB of {sampler['bits']} bits of the value "
             f"{1e9 * (PERIOD_S - FINAL_AT_S):g} ns before the hold edge, in the worse "
             "direction. The spur is the largest spur of the held values over the carrier, as an amplitude "
             "ratio, and the engine predicts it from tracking distortion alone.",
             "",
             "## 3 Results"]

    for index, figure in enumerate(FIGURES, start=1):
        lines += ["", f"### 3.{index} {figure.name}", "",
                  f"The table gives the {figure.phrase} at each corner.", "",
                  "| Corner | Predicted | Simulated | Ratio | Verdict |",
                  "|---|---|---|---|---|"]
        for corner in result.corners:
            row = next(row for row in rows[corner.name] if row[0] is figure)
            lines.append(f"| {corner_text(corner)} | {number(row[1], figure.digits)} | "
                         f"{number(row[2], figure.digits)} | {row[3]:.3f} | {row[4]} |")

    lines += ["", "In SFDR terms the same spurs read as follows.", "",
              "| Corner | Predicted SFDR (dB) | Simulated SFDR (dB) | Difference (dB) |",
              "|---|---|---|---|"]
    for corner in result.corners:
        predicted = result.predicted[corner.name]["sfdr_tracking_db"]
        simulated = result.simulated[corner.name]["sfdr_db"]
        lines.append(f"| {corner.name} | {predicted:.1f} | {simulated:.1f} | {predicted - simulated:+.1f} |")

    lines += ["", "## 4 Summary", ""]
    misses = result.misses()
    total = sum(len(corner_rows) for corner_rows in rows.values())
    if misses:
        lines.append(f"Of {total} comparisons, {total - len(misses)} pass and {len(misses)} miss. The misses are "
                     "listed below.")
        lines += [""] + [f"- {row[0].name} at {name}, predicted at {row[3]:.2f} times the simulated value"
                         for name, corner_rows in rows.items() for row in corner_rows if row[4] == MISS]
        lines += ["", "The simulated held values also carry the error of the hold edge, which the tracking "
                  "prediction leaves out, so a simulated spur above the predicted one does not by itself "
                  "show an error of the engine."]
    else:
        lines.append(f"All {total} comparisons pass.")
    return "\n".join(lines) + "\n"


def lines(result):
    out = []
    for name, rows in result.rows().items():
        for figure, predicted, simulated, value, mark in rows:
            out.append(f"{name:<7} {figure.key:<15} predicted {predicted:12.5g}  simulated {simulated:12.5g}  "
                       f"ratio {value:7.3f}  {mark}")
    return "\n".join(out)
