# ----------------------------------------------------------------------------
# test_validate.py    engine predictions against ngspice transients
# ----------------------------------------------------------------------------

import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from opahold import cli, kit, lut, size, spice, validate
from opahold.validate import MISS, PASS, ValidateError

ROOT   = Path(__file__).resolve().parents[1]
SPEC   = ROOT / "blocks" / "bootstrap_switch" / "spec.toml"
CASES  = ROOT / "tests" / "cases" / "validate"



@pytest.fixture(scope="module")
def tables(corner_tables):
    return corner_tables


@pytest.fixture(scope="module")
def simulated():
    return tomllib.loads((CASES / "simulated.toml").read_text())


def spec():
    return size.read_spec(SPEC, ROOT)


def committed():
    return validate.committed_sizes(ROOT / "blocks" / "bootstrap_switch" / "devices.toml")


# ----------------------------------------------------------------------------
# Rule of 25 %
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("ratio, mark", [
    (1.249, PASS), (1.251, MISS),
    (0.751, PASS), (0.749, MISS),
    (2.0,   MISS), (0.5,   MISS),
])
def test_ratio_passes_within_a_quarter_of_one(ratio, mark):
    assert validate.verdict(ratio) == mark


def test_compare_applies_the_rule_to_every_figure():
    simulated = {figure.key: 1.0 for figure in validate.FIGURES}
    predicted = dict(zip(simulated, (1.249, 1.251, 0.751, 0.749, 1.0)))
    marks = [row[4] for row in validate.compare(predicted, simulated)]
    assert marks == [PASS, MISS, PASS, MISS, PASS]


def test_compare_names_a_missing_figure():
    simulated = {figure.key: 1.0 for figure in validate.FIGURES}
    with pytest.raises(ValidateError, match="no settle_ns in the prediction"):
        validate.compare({key: 1.0 for key in simulated if key != "settle_ns"}, simulated)


# ----------------------------------------------------------------------------
# Committed sizes
# ----------------------------------------------------------------------------

def test_committed_sizes_read_from_the_device_table():
    width, cboot = committed()
    assert width == 12.0
    assert cboot == pytest.approx(900 * kit.mim_density().density_ff_per_um2 * 1e-15)


# ----------------------------------------------------------------------------
# Recorded simulation
# ----------------------------------------------------------------------------

def ron_row(predictor, tables, simulated, corner):
    width, cboot = committed()
    figures = predictor.predict(spec(), lut.Tables(tables), corner, width, cboot,
                                kit.mim_density().factors[corner.cap])
    figures["spur_ratio"] = validate.spur_ratio(figures["sfdr_tracking_db"])
    rows = validate.compare(figures, simulated[corner.name])
    return next(row for row in rows if row[0].key == "ron_mean_ohm")


def test_engine_ron_agrees_with_the_recorded_simulation(tables, simulated):
    for corner in spec().corners:
        assert ron_row(size, tables, simulated, corner)[4] == PASS, corner.name


def test_doubled_ron_in_a_copy_of_the_engine_misses(tables, simulated, patched_module):
    faulty = patched_module("size", "ron_factor_two.patch")
    for corner in spec().corners:
        row = ron_row(faulty, tables, simulated, corner)
        assert row[4] == MISS, corner.name
        assert row[3] == pytest.approx(2.0, rel=0.1)


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def test_ron_bench_measures_a_resistor_in_place_of_the_switch(tmp_path):
    corner = spec().corners[0]
    levels = [float(level) for level in size.inputs(spec())]
    deck = validate.ron_deck(corner, CASES / "resistor_cell.spice", levels)
    done = spice.run(deck, tmp_path)
    figures = validate.track_figures(validate.read_table(done.folder / "ron.txt"), levels, corner.vdd_v)

    # G is tied to VDD through a resistor that carries no current, so the
    # loss is VIN itself, and VOUT sits 10 uA times 100 ohm above VIN.
    assert figures["ron_mean_ohm"] == pytest.approx(100.0, rel=1e-3)
    assert figures["ron_spread_pct"] < 0.1
    assert figures["gate_loss_v"] == pytest.approx(np.mean(levels), abs=1e-3)


def test_settling_of_an_exponential_matches_its_time_constant():
    tau, band = 1e-9, 0.19e-3
    time = np.linspace(0, 50e-9, 200001)
    vout = 3.1 * (1 - np.exp(-time / tau))
    settle = validate.settle_time_s(time, vout, 0.0, 49.5e-9, band)
    assert settle == pytest.approx(tau * math.log(3.1 / band), rel=1e-3)


# ----------------------------------------------------------------------------
# Missing inputs
# ----------------------------------------------------------------------------

def test_missing_tables_fail_naming_make_lut(tmp_path):
    with pytest.raises(ValidateError, match="lookup tables .* do not exist; make lut"):
        validate.run(tables=tmp_path / "lut", netlist=CASES / "resistor_cell.spice", folder=tmp_path)


def test_missing_netlist_fails_naming_make_netlist(tables, tmp_path):
    with pytest.raises(ValidateError, match="cell netlist .* does not exist; make netlist"):
        validate.run(tables=tables, netlist=tmp_path / "cell.spice", folder=tmp_path)


def test_command_reports_a_missing_table_and_exits_one(tmp_path, capsys):
    assert cli.main(["validate", "--tables", str(tmp_path / "lut")]) == 1
    assert "opahold validate: the lookup tables" in capsys.readouterr().err
