# ----------------------------------------------------------------------------
# test_ripple.py    SFDR and stress under ripple on the supply
# ----------------------------------------------------------------------------

import dataclasses
import math
import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from opahold import bench, ripple, stress, testbench
from opahold.ripple import ASYNC, LOCKED, REFERENCE, RippleError, RippleResult, Spectrum

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases"
DECK    = ROOT / "blocks" / "bootstrap_switch" / "benches" / "ripple.sp"
LIMITS  = ROOT / "signoff" / "bootstrap_switch.limits.toml"
NAMES   = {"VOUT": "v(vout)", "CLK": "v(clk)"}


def row_min(name):
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return next(row for row in rows if row["name"] == name)["min"]


def stress_result(margin_mv, device="MX"):
    worst = stress.Worst(device, "VDS", ("A", "B"), 3.3 - margin_mv / 1e3, 3.3, 1e-6)
    return stress.StressResult(margin_mv, margin_mv, margin_mv, worst, worst, worst, -100.0, worst)


def result(reference_db=74.0, locked_db=74.0, async_db=74.0, locked_mv=10.0, async_mv=20.0):
    spectra = {REFERENCE: Spectrum(reference_db, 2, -120.0),
               LOCKED:    Spectrum(locked_db, 2, -110.0),
               ASYNC:     Spectrum(async_db, 3, -75.0)}
    return RippleResult(3.25, spectra, 3, {LOCKED: stress_result(locked_mv, "MLOCK"),
                                           ASYNC: stress_result(async_mv, "MASYNC")})


def figures(found):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in found.lines().split("\n"))}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("vdd, level", [(3.3, 3.25), (3.0, 3.05), (3.15, 3.15)])
def test_supply_level_keeps_the_ripple_inside_the_range(vdd, level):
    assert ripple.supply_level(vdd, 3.0, 3.3) == pytest.approx(level)


def test_supply_range_too_narrow_for_the_ripple_fails():
    with pytest.raises(RippleError, match="cannot hold 50 mV"):
        ripple.supply_level(3.0, 3.0, 3.09)


def test_runs_share_one_level_and_the_async_tone_lands_in_bin_three():
    reference, locked, off = ripple.runs(3.3, testbench.read_spec())
    assert [run.supply_v for run in (reference, locked, off)] == pytest.approx([3.25, 3.25, 3.25])
    assert (reference.ripple_v, locked.ripple_v, off.ripple_v) == (0.0, 0.05, 0.05)
    assert locked.ripple_hz == pytest.approx(10e6)

    # 64 held values at 10 MS/s span 6.4 us: 67 whole cycles, aliased to bin 3.
    cycles = off.ripple_hz * 6.4e-6
    assert cycles == pytest.approx(67, abs=1e-9)
    assert cycles - 64 == pytest.approx(3, abs=1e-9)


# ----------------------------------------------------------------------------
# Margins
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("loss_db, meets", [(3.01, False), (2.99, True)])
def test_locked_drop_margin_either_side_of_the_row(loss_db, meets):
    found = result(locked_db=74.0 - loss_db)
    assert found.drop_margin_db == pytest.approx(3.0 - loss_db)
    assert (found.drop_margin_db >= row_min("ripple")) is meets


@pytest.mark.parametrize("loss_db, meets", [(3.01, False), (2.99, True)])
def test_async_drop_margin_either_side_of_the_row(loss_db, meets):
    found = result(async_db=74.0 - loss_db)
    assert found.drop_margin_async_db == pytest.approx(3.0 - loss_db)
    assert (found.drop_margin_async_db >= row_min("ripple_async")) is meets


def test_a_gain_in_sfdr_raises_the_margin():
    assert result(locked_db=75.0).drop_margin_db == pytest.approx(4.0)


@pytest.mark.parametrize("locked_mv, async_mv", [(-5.0, 3.0), (3.0, -5.0)])
def test_stress_margin_is_the_worse_ripple_run(locked_mv, async_mv):
    found = result(locked_mv=locked_mv, async_mv=async_mv)
    assert figures(found)["stress_margin_mv"] == pytest.approx(-5.0)
    worst_run = "locked" if locked_mv < async_mv else "async"
    assert f"{worst_run} run" in found.notes()


@pytest.mark.parametrize("margin_mv, meets", [(-0.001, False), (0.001, True)])
def test_stress_margin_either_side_of_the_row(margin_mv, meets):
    value = figures(result(locked_mv=margin_mv, async_mv=50.0))["stress_margin_mv"]
    assert (value >= row_min("stress_ripple")) is meets


def test_printed_figures():
    found = figures(result(reference_db=74.0, locked_db=73.5, async_db=72.0))
    assert found["drop_margin_db"] == pytest.approx(2.5)
    assert found["drop_margin_async_db"] == pytest.approx(1.0)
    assert found["async_alias_dbc"] == pytest.approx(-75.0)
    assert found["supply_dc_v"] == pytest.approx(3.25)


def test_cell_without_inner_supply_prints_no_figure_of_it():
    assert list(figures(result())) == ["drop_margin_db", "drop_margin_async_db", "stress_margin_mv",
                                       "reference_sfdr_db", "locked_sfdr_db", "async_sfdr_db",
                                       "async_alias_dbc", "supply_dc_v"]
    assert "VDDI" not in result().notes()


def on_inner_supply(run, drop_mv, excess_mv, moment_s):
    inner = stress.InnerSupply(drop_mv / 1e3, moment_s, excess_mv / 1e3, moment_s + 1e-6,
                               f"M{run}", "VGD", ("KB", "CKD"))
    return dataclasses.replace(stress_result(10.0), inner=inner)


@pytest.mark.parametrize("reverse", [False, True])
def test_least_drop_and_largest_excess_over_both_runs(reverse):
    runs = {LOCKED: (350.0, 100.0, 1e-6), ASYNC: (400.0, 150.0, 2e-6)}
    if reverse:
        runs = {LOCKED: runs[ASYNC], ASYNC: runs[LOCKED]}
    found = result()
    found = dataclasses.replace(found, stress={run: on_inner_supply(run, *runs[run]) for run in (LOCKED, ASYNC)})
    drop_run, excess_run = (ASYNC, LOCKED) if reverse else (LOCKED, ASYNC)
    assert (figures(found)["vddi_drop_mv"], figures(found)["vddi_excess_mv"]) == (350.0, 150.0)
    assert found.notes().split("\n")[-1] == (
        f"stress: least drop of VDDI under VDD 0.350 V at {runs[drop_run][2] * 1e6:.4f} us, filtered, {drop_run} run, "
        f"largest excess over VDDI VGD of M{excess_run} (KB to CKD) 0.150 V "
        f"at {runs[excess_run][2] * 1e6 + 1:.4f} us, filtered, {excess_run} run")


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def held_record(count=66, alias_dbc=-80.0):
    """A clocked VOUT that holds a carrier in bin 31 and a tone in bin 3, each for one period."""
    period = 100e-9
    time = np.arange(0, count * period, 0.5e-9)
    index = np.floor(time / period)
    vout = 1.65 + 1.55 * np.cos(2 * np.pi * 31 * index / 64) + 1.55 * 10 ** (alias_dbc / 20) * np.cos(
        2 * np.pi * 3 * index / 64 + 0.4)
    clock = np.where((time % period) >= 50e-9, 3.3, 0.0)
    return {"time": time, "v(vout)": vout, "v(clk)": clock}


@pytest.mark.parametrize("alias_dbc", [-80.0, -60.0])
def test_spectrum_reads_the_alias_bin(wave_file, alias_dbc):
    found = ripple.spectrum_of_table(wave_file("wave.txt", held_record(alias_dbc=alias_dbc)), NAMES)
    assert found.alias_dbc == pytest.approx(alias_dbc, abs=0.01)
    assert found.sfdr_db == pytest.approx(-alias_dbc, abs=0.01)
    assert found.spur_bin == 3


def test_short_record_fails(wave_file):
    with pytest.raises(RippleError, match="fewer than the 64"):
        ripple.spectrum_of_table(wave_file("wave.txt", held_record(count=40)), NAMES)


def test_missing_table_fails(tmp_path):
    with pytest.raises(RippleError, match="does not exist"):
        ripple.spectrum_of_table(tmp_path / "wave.txt", NAMES)


def test_table_without_the_output_fails(wave_file):
    columns = held_record()
    del columns["v(vout)"]
    with pytest.raises(RippleError, match="no v\\(vout\\)"):
        ripple.spectrum_of_table(wave_file("wave.txt", columns), NAMES)


def test_garbled_table_fails(wave_file, garbled):
    path = garbled(wave_file("wave.txt", held_record()), 7)
    with pytest.raises(RippleError, match="not numeric"):
        ripple.spectrum_of_table(path, NAMES)


# ----------------------------------------------------------------------------
# Hand check on ngspice runs
# ----------------------------------------------------------------------------

def test_known_spur_gives_the_hand_drop_margins(tmp_path):
    # The deck's second harmonic sits 74 dB below the carrier, and the async
    # ripple adds a tone 70 dB below it: 4 dB lost, a margin of -1 dB. Locked
    # to the clock, the ripple adds only an offset, and the margin stays 3 dB.
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    text = (CASES / "ripple" / "known_spur.sp").read_text()
    spectra = {}
    for run in ripple.runs(3.3, testbench.read_spec()):
        folder = tmp_path / run.name
        folder.mkdir()
        (folder / "known_spur.sp").write_text(bench.with_parameters(text, run.parameters()))
        done = subprocess.run(["ngspice", "-b", "known_spur.sp"], cwd=folder, capture_output=True, text=True,
                              env=os.environ | {"SPICE_USERINIT_DIR": str(folder)}, timeout=120)
        assert done.returncode == 0, done.stdout[-2000:] + done.stderr
        spectra[run.name] = ripple.spectrum_of_table(folder / "stress_wave.txt", NAMES)

    found = RippleResult(3.25, spectra, 3, {LOCKED: stress_result(1.0), ASYNC: stress_result(1.0)})
    assert spectra[REFERENCE].sfdr_db == pytest.approx(74.0, abs=0.1)
    assert spectra[ASYNC].alias_dbc == pytest.approx(-70.0, abs=0.1)
    assert found.drop_margin_db == pytest.approx(3.0, abs=0.05)
    assert found.drop_margin_async_db == pytest.approx(-1.0, abs=0.1)


# ----------------------------------------------------------------------------
# Bench under signoff
# ----------------------------------------------------------------------------

def test_bench_runs_three_runs_on_a_stand_in_cell(stand_in_bench):
    folder, variables = stand_in_bench
    found = ripple.run_bench(DECK, folder / "isolboxes.toml", variables, folder)
    run = Path(variables["SIGNOFF_DIR"])
    for name in (REFERENCE, LOCKED, ASYNC):
        assert (run / name / stress.WAVEFORM).is_file()
    assert ".param supply_v=3.25 ripple_v=0 ripple_hz=10000000" in (run / REFERENCE / "ripple.sp").read_text()
    assert "ripple_hz=10468750" in (run / ASYNC / "ripple.sp").read_text()
    assert set(found.stress) == {LOCKED, ASYNC}
    assert figures(found)["stress_margin_mv"] == pytest.approx(min(item.margin_mv for item in found.stress.values()))
    assert all(math.isfinite(value) for value in figures(found).values())


def test_bench_with_a_garbled_supply_fails(stand_in_bench):
    folder, variables = stand_in_bench
    with pytest.raises(RippleError, match="SIGNOFF_VDD"):
        ripple.run_bench(DECK, folder / "isolboxes.toml", variables | {"SIGNOFF_VDD": "high"}, folder)
