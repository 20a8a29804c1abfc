# ----------------------------------------------------------------------------
# plots.py    on-resistance and spectrum plots of the main job
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as pyplot
import numpy as np

from opahold import sfdr

WIDTH_IN   = 6.0
HEIGHT_IN  = 3.6
DPI        = 120

# Bins with no power are drawn at this floor, as their level is minus infinity.
FLOOR_DBC  = -160.0


class PlotError(Exception):
    pass


# ----------------------------------------------------------------------------
# Data
# ----------------------------------------------------------------------------

def finite_row(values, what):
    try:
        row = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise PlotError(f"the {what} are not numbers") from None
    if row.ndim != 1 or row.size == 0:
        raise PlotError(f"the {what} are not a row of numbers")
    if not np.all(np.isfinite(row)):
        raise PlotError(f"the {what} hold a NaN or an infinity")
    return row


def spectrum_dbc(values, cycles):
    """Level of each bin from 1 to N/2 against the carrier, in dBc."""
    values = finite_row(values, "held values")
    result = sfdr.sfdr(values, cycles)
    power = sfdr.bin_power(values)[1:]
    carrier = power[cycles - 1]
    with np.errstate(divide="ignore"):
        levels = 10 * np.log10(power / carrier)
    return np.arange(1, values.size // 2 + 1), np.maximum(levels, FLOOR_DBC), result


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def save(figure, path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    pyplot.close(figure)
    return Path(path)


def ron_plot(vin_v, ron_ohm, path, title):
    vin, ron = finite_row(vin_v, "input levels"), finite_row(ron_ohm, "on-resistances")
    if vin.size != ron.size:
        raise PlotError(f"{vin.size} input levels but {ron.size} on-resistances")
    figure, axes = pyplot.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    axes.plot(vin, ron, marker="o")
    axes.set_xlabel("VIN (V)")
    axes.set_ylabel("Ron (ohm)")
    axes.set_title(title)
    axes.grid(True, alpha=0.4)
    return save(figure, path)


def spectrum_plot(values, cycles, path, title):
    bins, levels, result = spectrum_dbc(values, cycles)
    figure, axes = pyplot.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    axes.vlines(bins, FLOOR_DBC, levels)
    axes.plot([result.spur_bin], [result.spur_dbc], marker="v", linestyle="none")
    axes.set_ylim(max(FLOOR_DBC, math.floor(result.spur_dbc / 20) * 20 - 40), 10)
    axes.set_xlabel(f"bin (of {len(values)} samples)")
    axes.set_ylabel("level (dBc)")
    axes.set_title(f"{title}, SFDR {result.sfdr_db:.1f} dB")
    axes.grid(True, alpha=0.4)
    return save(figure, path)
