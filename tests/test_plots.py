# ----------------------------------------------------------------------------
# test_plots.py    plots of the main job
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from opahold import plots

PNG_MAGIC = b"\x89PNG"


def tone(count=64, cycles=31, spur_bin=3, spur_v=1e-3):
    index = np.arange(count)
    return (1.55 * np.sin(2 * np.pi * cycles * index / count)
            + spur_v * np.sin(2 * np.pi * spur_bin * index / count) + 1.65)


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

def test_spectrum_levels_by_hand():
    bins, levels, result = plots.spectrum_dbc(tone(), 31)
    assert bins[0] == 1 and bins[-1] == 32
    assert levels[30] == pytest.approx(0.0, abs=1e-9)
    assert levels[2] == pytest.approx(20 * math.log10(1e-3 / 1.55), abs=1e-6)
    assert result.spur_bin == 3


def test_empty_bins_sit_on_the_floor():
    index = np.arange(64)
    _, levels, _ = plots.spectrum_dbc(np.sin(2 * np.pi * 31 * index / 64), 31)
    assert levels.min() >= plots.FLOOR_DBC


def test_spectrum_plot_writes_a_png(tmp_path):
    path = plots.spectrum_plot(tone(), 31, tmp_path / "spectrum.png", "tt")
    assert path.read_bytes()[:4] == PNG_MAGIC


def test_spectrum_of_a_nan_fails(tmp_path):
    values = tone()
    values[5] = np.nan
    with pytest.raises(plots.PlotError, match="NaN"):
        plots.spectrum_plot(values, 31, tmp_path / "spectrum.png", "tt")
    assert not (tmp_path / "spectrum.png").exists()


# ----------------------------------------------------------------------------
# On-resistance
# ----------------------------------------------------------------------------

def test_ron_plot_writes_a_png(tmp_path):
    path = plots.ron_plot([0.1, 1.0, 2.0, 3.2], [80.0, 85.0, 90.0, 99.0], tmp_path / "ron.png", "tt")
    assert path.read_bytes()[:4] == PNG_MAGIC


@pytest.mark.parametrize("vin, ron, message", [([0.1, 1.0], [80.0], "2 input levels but 1"),
                                               ([], [], "not a row"),
                                               ([0.1, "x"], [80.0, 81.0], "not numbers")])
def test_bad_ron_data_fails(tmp_path, vin, ron, message):
    with pytest.raises(plots.PlotError, match=message):
        plots.ron_plot(vin, ron, tmp_path / "ron.png", "tt")
    assert not (tmp_path / "ron.png").exists()
