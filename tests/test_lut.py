# ----------------------------------------------------------------------------
# test_lut.py    lookup tables of the hv devices against direct runs
# ----------------------------------------------------------------------------

import itertools
from pathlib import Path

import numpy as np
import pytest

from opahold import cli, kit, lut, spice
from opahold.kit import KitError
from opahold.lut import LutError

CASES    = Path(__file__).resolve().parents[1] / "tests" / "cases" / "lut"
NMOS     = "sg13_hv_nmos"
PMOS     = "sg13_hv_pmos"
SIGN     = {NMOS: 1.0, PMOS: -1.0}
SHORTEST = {NMOS: 0.6, PMOS: 0.5}
WIDTH_UM = 10.0

# Production VGS steps with few other points, so that one run a device is quick
SMALL = lut.Grid(width_um=WIDTH_UM, lengths_um=(1.0,), vds_v=(0.01, 0.6, 1.6), vsb_v=(0.0, 0.8),
                 ron_vsb_step_v=0.4)

OP_FIGURES = {"id_a": "id_a_per_um", "gm_s": "gm_s_per_um", "gds_s": "gds_s_per_um", "cgg_f": "cgg_f_per_um"}


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lut")
    lut.build(folder, workers=2, grid=SMALL, corners=("tt",), temperatures=(27.0,))
    return lut.Tables(folder)


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    """Runs a deck of tests/cases/lut for one device at tt and returns its figures."""
    folder = tmp_path_factory.mktemp("direct")
    sections = kit.corner_sections("mos", "tt")
    count = itertools.count()

    def run(case, device, length_um, **bias):
        text = (CASES / case).read_text().format(library=sections.library, section=sections.nominal,
                                                 device=device, width=f"{WIDTH_UM:g}", length=f"{length_um:g}",
                                                 **{name: f"{value:.6g}" for name, value in bias.items()})
        return spice.run(text, folder / f"run{next(count)}").figures

    return run


def near(expected, rel):
    # pytest.approx adds an absolute tolerance of 1e-12 by default, which is
    # wider than any capacitance or charge here, so only the relative one stays.
    return pytest.approx(expected, rel=rel, abs=0)


def operating_point(direct, device, length_um, vgs, vds, vsb):
    sign = SIGN[device]
    return direct("operating_point.sp", device, length_um, gate=sign * vgs, drain=sign * vds, bulk=-sign * vsb)


def on_resistance_w(direct, device, length_um, vgs, vsb):
    sign = SIGN[device]
    found = direct("on_resistance.sp", device, length_um, gate=sign * vgs, bulk=-sign * vsb, current=sign * 10e-6)
    return found["ron_ohm"] * WIDTH_UM


# ----------------------------------------------------------------------------
# Table against direct runs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("device, vgs, vds, vsb", [(NMOS, 1.2, 1.6, 0.8), (NMOS, 3.3, 0.01, 0.0), (PMOS, 1.5, 0.6, 0.0)])
def test_table_point_matches_a_direct_operating_point(tables, direct, device, vgs, vds, vsb):
    length = SHORTEST[device]
    found = operating_point(direct, device, length, vgs, vds, vsb)
    for figure, quantity in OP_FIGURES.items():
        value = tables.op(device, quantity, "tt", 27, length, vgs, vds, vsb)
        assert value * WIDTH_UM == near(found[figure], 0.01), quantity
    assert tables.op(device, "vth_v", "tt", 27, length, vgs, vds, vsb) == near(found["vth_v"], 0.01)


@pytest.mark.parametrize("device, vsb", [(NMOS, 0.0), (NMOS, 2.4), (PMOS, 0.0)])
def test_on_resistance_matches_a_small_current(tables, direct, device, vsb):
    length = SHORTEST[device]
    expected = on_resistance_w(direct, device, length, 3.3, vsb)
    assert tables.ron_w(device, "tt", 27, length, 3.3, vsb) == near(expected, 0.05)


@pytest.mark.parametrize("device, vin", [(NMOS, 3.2), (NMOS, 1.0), (PMOS, 3.2)])
def test_gate_charge_matches_the_current_of_a_ramp(tables, direct, device, vin):
    length = SHORTEST[device]
    found = direct("hold_charge.sp", device, length, vin=vin)
    assert tables.gate_charge(device, "tt", 27, length, vin) * WIDTH_UM == near(found["qg_c"], 0.01)


def test_interpolation_between_grid_points_matches_a_direct_run(tables, direct):
    found = operating_point(direct, NMOS, 0.6, 1.225, 1.6, 0.8)
    for figure in ("id_a", "gm_s"):
        value = tables.op(NMOS, OP_FIGURES[figure], "tt", 27, 0.6, 1.225, 1.6, 0.8)
        assert value * WIDTH_UM == near(found[figure], 0.02), figure
    expected = on_resistance_w(direct, NMOS, 0.6, 3.3, 0.2)
    assert tables.ron_w(NMOS, "tt", 27, 0.6, 3.3, 0.2) == near(expected, 0.02)


# ----------------------------------------------------------------------------
# Built tables
# ----------------------------------------------------------------------------

def test_built_table_names_its_kit_and_sweep(tables):
    path = tables.table(NMOS, lut.OP).path
    header = lut.read_header(path)
    assert header["kit"] == kit.KIT
    assert header["device"] == NMOS
    assert float(header["width_um"]) == WIDTH_UM
    assert "opahold lut" in header["generator"]


def test_array_query_gives_one_value_a_point(tables):
    charge = tables.gate_charge(NMOS, "tt", 27, 0.6, np.array([0.0, 1.0, 3.2]))
    assert charge.shape == (3,)
    assert charge[0] == 0.0
    assert charge[2] < charge[1] < 0


@pytest.mark.parametrize("point, message", [
    (dict(vgs_v=3.4), r"vgs_v = 3\.4 is outside the swept range 0 to 3\.3"),
    (dict(vsb_v=1.0), r"vsb_v = 1 is outside the swept range 0 to 0\.8"),
    (dict(temp_c=30), r"temp_c = 30 is outside the swept range 27 to 27"),
    (dict(length_um=0.5), r"length_um = 0\.5 is outside the swept range 0\.6 to 1"),
])
def test_query_outside_the_sweep_fails_naming_the_axis(tables, point, message):
    query = dict(temp_c=27, length_um=0.6, vgs_v=1.2, vds_v=0.6, vsb_v=0.0) | point
    with pytest.raises(LutError, match=message):
        tables.op(NMOS, "id_a_per_um", "tt", **query)


def test_unknown_corner_fails(tables):
    with pytest.raises(LutError, match="no corner 'ss'; the table holds tt"):
        tables.ron_w(NMOS, "ss", 27, 0.6, 3.3, 0.0)


# ----------------------------------------------------------------------------
# Failures of the build
# ----------------------------------------------------------------------------

def test_build_for_the_kit_nokit_fails(tmp_path):
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        lut.build(tmp_path, workers=1, grid=SMALL, kit_name="nokit", corners=("tt",), temperatures=(27.0,))
    assert not (tmp_path / lut.RUNS).exists()


def test_command_for_the_kit_nokit_fails(tmp_path, capsys):
    assert cli.main(["lut", "--kit", "nokit", "--out", str(tmp_path), "--workers", "1"]) == 1
    assert "opahold lut:" in capsys.readouterr().err


@pytest.mark.parametrize("case, message", [
    ("short_sweep.txt",  "holds 2 rows of 3 columns, the sweep has 3 rows of 3"),
    ("ragged_sweep.txt", "unreadable sweep"),
])
def test_garbled_sweep_file_fails(case, message):
    with pytest.raises(LutError, match=message):
        lut.read_sweep(CASES / case, ["v(gate)", "v(drain)"], 3)


# ----------------------------------------------------------------------------
# Stored tables
# ----------------------------------------------------------------------------

def test_stored_table_interpolates_linearly():
    table = lut.load(NMOS, lut.CHARGE, CASES / "good")
    assert table.value("qg_c_per_um", "tt", temp_c=27, length_um=0.8, vin_v=1.5) == near(-4.0e-15, 1e-9)
    assert table.value("qg_c_per_um", "tt", temp_c=76, length_um=0.8, vin_v=1.5) == near(-4.2e-15, 1e-9)
    assert table.value("cgg_f_per_um", "tt", temp_c=125, length_um=1, vin_v=2) == near(4.4e-15, 1e-9)


def test_missing_table_file_fails(tmp_path):
    with pytest.raises(LutError, match=r"sg13_hv_nmos_op\.csv: no such table file"):
        lut.Tables(tmp_path).op(NMOS, "id_a_per_um", "tt", 27, 0.6, 1.2, 0.6, 0.0)


@pytest.mark.parametrize("case, message", [
    ("nokit",     "the header names the kit nokit, the lookup is for ihp-sg13g2"),
    ("no_column", "no column qg_c_per_um"),
    ("ragged",    "no full grid over temp_c, length_um, vin_v"),
    ("word",      "holds no finite number in qg_c_per_um"),
])
def test_garbled_table_fails(case, message):
    with pytest.raises(LutError, match=message):
        lut.load(NMOS, lut.CHARGE, CASES / case)


def test_full_grid_spans_the_asked_ranges():
    for device, shortest in SHORTEST.items():
        lengths = lut.device_lengths(device, lut.GRID, kit.KIT)
        assert (lengths[0], lengths[-1]) == (shortest, 2.0)
    assert lut.GRID.vgs_step_v <= 0.1
    assert lut.GRID.vgs()[-1] == pytest.approx(3.3)
    assert (min(lut.GRID.vds_v), max(lut.GRID.vds_v)) == (0.01, 3.3)
    assert max(lut.GRID.vsb_v) >= 3.2 and lut.GRID.ron_vsb()[-1] >= 3.2


# ----------------------------------------------------------------------------
# Listed misses of linear interpolation
# ----------------------------------------------------------------------------
# The production steps of VGS and VDS, so that each case sits halfway between
# two grid points as it would in a sizing query. Both cases miss today and
# stay in as listed misses: the drain current is exponential in weak
# inversion, and gds falls steeply where the device enters saturation.

BIAS_STEPS = lut.Grid(width_um=WIDTH_UM, lengths_um=(1.0,), vsb_v=(0.0, 0.2), ron_vsb_step_v=0.2)


@pytest.fixture(scope="module")
def production_steps(tmp_path_factory):
    folder = tmp_path_factory.mktemp("steps")
    lut.build(folder, workers=1, grid=BIAS_STEPS, devices=(NMOS,), corners=("tt",), temperatures=(27.0,))
    return lut.Tables(folder)


@pytest.mark.xfail(reason="listed miss: linear interpolation in weak inversion reads id about 26% high")
def test_weak_inversion_between_vgs_steps(production_steps, direct):
    found = operating_point(direct, NMOS, 0.6, 0.525, 1.6, 0.0)
    value = production_steps.op(NMOS, "id_a_per_um", "tt", 27, 0.6, 0.525, 1.6, 0.0)
    assert value * WIDTH_UM == near(found["id_a"], 0.02)


@pytest.mark.xfail(reason="listed miss: linear interpolation near the edge of saturation reads gds about 44% high")
def test_gds_near_saturation_between_vds_steps(production_steps, direct):
    found = operating_point(direct, NMOS, 0.6, 1.0, 0.3, 0.0)
    value = production_steps.op(NMOS, "gds_s_per_um", "tt", 27, 0.6, 1.0, 0.3, 0.0)
    assert value * WIDTH_UM == near(found["gds_s"], 0.02)
