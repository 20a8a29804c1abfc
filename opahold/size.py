# ----------------------------------------------------------------------------
# size.py    sizes of the bootstrapped switch from the specification
# ----------------------------------------------------------------------------

import dataclasses
import math
import tomllib
from pathlib import Path

import numpy as np

from opahold import equations, kit, lut

NMOS           = "sg13_hv_nmos"
PMOS           = "sg13_hv_pmos"
INPUT_LEVELS   = 8
WIDTHS_UM      = np.arange(2.0, 40.5, 2.0)
CBOOTS_F       = np.arange(0.3, 8.001, 0.1) * 1e-12

SAMPLER_KEYS = {"sample_rate_hz": float, "input_hz": float, "cs_f": float,
                "vin_min_v": float, "vin_max_v": float, "bits": int}
BUDGET_KEYS  = {"tracking_weight": float, "hold_edge_weight": float, "noise_share": float,
                "gate_rise_s": float, "settle_error_lsb": float, "refill_fraction": float,
                "gate_node_other_f": float}
ROWS         = {"sfdr": "min", "ron_spread": "max", "settling": "max"}


class SizeError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name:      str
    process:   str
    vdd_v:     float
    temp_c:    float
    cap:       str


@dataclasses.dataclass(frozen=True)
class Spec:
    sampler:  dict
    budget:   dict
    rows:     dict
    corners:  tuple


# ============================================================================
# Specification
# ============================================================================

def read_toml(path, what, error=SizeError):
    """A TOML file as a dict; a missing or garbled file raises error with the file named."""
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise error(f"{path}: no such file ({what})") from None
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path}: cannot be read as TOML ({problem})") from None


def typed(table, keys, section, path):
    found = {}
    for key, kind in keys.items():
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or (kind is int and not isinstance(value, int)):
            raise SizeError(f"{path}: [{section}] {key} is missing or not a number")
        found[key] = kind(value)
    return found


def read_spec(path, root="."):
    data = read_toml(path, "specification")
    for section in ("sampler", "budget"):
        if not isinstance(data.get(section), dict):
            raise SizeError(f"{path}: no [{section}] table")
    sampler = typed(data["sampler"], SAMPLER_KEYS, "sampler", path)
    budget = typed(data["budget"], BUDGET_KEYS, "budget", path)
    if not isinstance(data.get("limits"), str):
        raise SizeError(f"{path}: limits is missing")

    limits_path = Path(root) / data["limits"]
    limits = read_toml(limits_path, "locked specification")
    rows = {}
    for row in limits.get("spec", []):
        if row.get("name") in ROWS:
            bound = ROWS[row["name"]]
            if not isinstance(row.get(bound), (int, float)):
                raise SizeError(f"{limits_path}: row {row['name']} has no {bound}")
            rows[row["name"]] = float(row[bound])
    missing = sorted(set(ROWS) - set(rows))
    if missing:
        raise SizeError(f"{limits_path}: no row {missing[0]}")

    corners = []
    for corner in limits.get("corner", []):
        try:
            corners.append(Corner(corner["name"], corner["process"], float(corner["vdd"]),
                                  float(corner["temp"]), corner.get("cap", "typ")))
        except (KeyError, TypeError, ValueError) as error:
            raise SizeError(f"{limits_path}: a corner lacks or garbles {error}") from None
    if not corners:
        raise SizeError(f"{limits_path}: no corner")
    return Spec(sampler, budget, rows, tuple(corners))


# ============================================================================
# Track phase
# ============================================================================

def inputs(spec):
    return np.linspace(spec.sampler["vin_min_v"], spec.sampler["vin_max_v"], INPUT_LEVELS)


def track(spec, tables, corner, width_um, cboot_f, vin):
    """Gate-source voltage and Ron of the switch over the input, bulk at the source.

    The gate node draws the gate charge of MS and of MB, whose width follows
    from the switch and Cboot, and holds the other devices as a fixed load.
    """
    length = kit.ratings()[NMOS].min_length_um
    gate_width = width_um * (1.0 + cboot_f / spec.sampler["cs_f"])
    other = spec.budget["gate_node_other_f"]
    try:
        vgs = np.array([equations.track_vgs_loaded_v(tables, NMOS, corner.process, corner.temp_c, length,
                                                     gate_width, cboot_f, other, corner.vdd_v, float(level))
                        for level in vin])
    except (ValueError, lut.LutError) as error:
        raise SizeError(f"{corner.name}, W = {width_um:g} um, Cboot = {cboot_f * 1e12:g} pF: {error}") from None
    if np.any(vgs <= 0):
        raise SizeError(f"no boost left at {corner.name} for W = {width_um:g} um and Cboot = {cboot_f * 1e12:g} pF")
    ron = np.array([equations.ron_at_bias_ohm(tables, NMOS, corner.process, corner.temp_c, length, width_um,
                                              gate, 0.0) for gate in vgs])
    return vgs, ron


def predict(spec, tables, corner, width_um, cboot_f, cap_factor):
    vin = inputs(spec)
    vgs, ron = track(spec, tables, corner, width_um, cboot_f, vin)
    mean = float(np.mean(ron))
    spread = float(np.max(np.abs(ron - mean)) / mean)
    cs = spec.sampler["cs_f"] * cap_factor
    step = spec.sampler["vin_max_v"] - spec.sampler["vin_min_v"]
    lsb = equations.lsb_v(step, spec.sampler["bits"])
    settle = equations.settling_s(float(np.max(ron)), cs, step, spec.budget["settle_error_lsb"] * lsb,
                                  spec.budget["gate_rise_s"])
    hd = equations.hd2_tracking(spec.sampler["input_hz"], mean, cs, spread)
    return {"ron_mean_ohm": mean, "ron_spread_pct": 100 * spread, "settle_ns": settle * 1e9,
            "gate_loss_v": corner.vdd_v - float(np.mean(vgs)), "vgs_min_v": float(np.min(vgs)),
            "g_max_v": float(np.max(vin + vgs)), "sfdr_tracking_db": equations.spur_db(hd)}


# ============================================================================
# Sizing
# ============================================================================

def tracking_share_db(spec):
    shares = equations.sfdr_shares_db(spec.rows["sfdr"], {"tracking": spec.budget["tracking_weight"],
                                                          "hold_edge": spec.budget["hold_edge_weight"]})
    return shares["tracking"]


def meets(spec, figures, share_db):
    return (figures["sfdr_tracking_db"] >= share_db
            and figures["ron_spread_pct"] <= spec.rows["ron_spread"]
            and figures["settle_ns"] <= spec.rows["settling"])


def corner_figures(spec, tables, width_um, cboot_f, factors, share_db=None):
    """Predictions at each corner, or None once one corner cannot be predicted or misses a row."""
    figures = {}
    for corner in spec.corners:
        try:
            figures[corner.name] = predict(spec, tables, corner, width_um, cboot_f, factors[corner.cap])
        except SizeError:
            return None
        if share_db is not None and not meets(spec, figures[corner.name], share_db):
            return None
    return figures


def size(spec, tables):
    """The smallest Cboot for which some switch meets every corner, with the narrowest such switch."""
    factors = kit.mim_density().factors
    share_db = tracking_share_db(spec)
    worst = worst_corner(spec, tables, float(np.median(WIDTHS_UM)))
    ordered = dataclasses.replace(spec, corners=(worst,) + tuple(c for c in spec.corners if c != worst))

    def narrowest(index):
        for width in WIDTHS_UM:
            figures = corner_figures(ordered, tables, float(width), float(CBOOTS_F[index]), factors, share_db)
            if figures is not None:
                return float(width), figures
        return None

    # A larger Cboot only raises the gate voltage, so the smallest Cboot that
    # some width serves is found by bisection once the largest one passes.
    best = narrowest(len(CBOOTS_F) - 1)
    if best is None:
        raise SizeError(f"no switch up to {WIDTHS_UM[-1]:g} um with Cboot up to {CBOOTS_F[-1] * 1e12:g} pF "
                        "meets every corner")
    low, high = 0, len(CBOOTS_F) - 1
    while low < high:
        middle = (low + high) // 2
        found = narrowest(middle)
        if found is None:
            low = middle + 1
        else:
            high, best = middle, found
    width, figures = best
    return width, float(CBOOTS_F[high]), {corner.name: figures[corner.name] for corner in spec.corners}, share_db


def drivers(spec, tables, width_um, cboot_f, worst):
    """Input device and charger sized from the switch and Cboot."""
    period = 1.0 / spec.sampler["sample_rate_hz"]
    current = equations.drive_current_a(cboot_f, worst.vdd_v, period, spec.budget["refill_fraction"])
    length = kit.ratings()[PMOS].min_length_um
    per_um = float(tables.op(PMOS, "id_a_per_um", worst.process, worst.temp_c, length, worst.vdd_v, 0.4, 0.0))
    charger = current / per_um

    # MB tracks CB with the time constant that MS gives VOUT.
    input_device = width_um * cboot_f / spec.sampler["cs_f"]
    return {"mb_width_um": input_device, "mch_width_um": charger, "charger_current_a": current}


def worst_corner(spec, tables, width_um):
    """The corner of highest Ron times Cs, read at a gate-source voltage of 0.9 VDD."""
    length = kit.ratings()[NMOS].min_length_um
    factors = kit.mim_density().factors
    return max(spec.corners, key=lambda corner: equations.ron_at_bias_ohm(
        tables, NMOS, corner.process, corner.temp_c, length, width_um, corner.vdd_v * 0.9, 0.0)
        * factors[corner.cap])


# ============================================================================
# Report
# ============================================================================

def sizes_text(spec, width_um, cboot_f, figures, share_db, driven, worst):
    density = kit.mim_density().density_ff_per_um2
    side = math.sqrt(equations.mim_area_um2(cboot_f, density))
    noise = equations.ktc_noise_v(spec.sampler["cs_f"], max(corner.temp_c for corner in spec.corners) + 273.15)
    budget = equations.noise_budget_v(spec.sampler["vin_max_v"] - spec.sampler["vin_min_v"],
                                      spec.sampler["bits"], spec.budget["noise_share"])
    lines = ["# sizes.toml    sizes and predictions of the bootstrapped switch",
             "# Written by opahold size from blocks/bootstrap_switch/spec.toml and the tables in build/lut.",
             "",
             "[sizes]",
             f"ms_width_um       = {width_um:.1f}",
             f"cboot_pf          = {cboot_f * 1e12:.2f}",
             f"cboot_side_um     = {side:.1f}",
             f"mb_width_um       = {driven['mb_width_um']:.1f}",
             f"mch_width_um      = {driven['mch_width_um']:.1f}",
             f"charger_current_a = {driven['charger_current_a']:.4g}",
             f'sized_at          = "{worst.name}"',
             f"tracking_share_db = {share_db:.2f}",
             f"ktc_noise_v       = {noise:.4g}",
             f"noise_budget_v    = {budget:.4g}"]
    for name, values in figures.items():
        lines += ["", f"[corner.{name}]"]
        lines += [f"{key:<17} = {value:.4g}" for key, value in values.items()]
    return "\n".join(lines) + "\n"


def run(spec_path, tables_folder, output, at=None):
    """Sizes from the specification, or with at = (width in um, Cboot in F) the predictions for those sizes."""
    spec = read_spec(spec_path)
    tables = lut.Tables(tables_folder)
    if at is None:
        width, cboot, figures, share_db = size(spec, tables)
    else:
        width, cboot = at
        factors = kit.mim_density().factors
        figures = corner_figures(spec, tables, width, cboot, factors)
        if figures is None:
            raise SizeError(f"no prediction for W = {width:g} um and Cboot = {cboot * 1e12:g} pF")
        share_db = tracking_share_db(spec)
    worst = worst_corner(spec, tables, width)
    driven = drivers(spec, tables, width, cboot, worst)
    text = sizes_text(spec, width, cboot, figures, share_db, driven, worst)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(text)
    return text
