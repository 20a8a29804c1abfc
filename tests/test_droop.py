# ----------------------------------------------------------------------------
# test_droop.py    change of the held sample under a moving input
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from opahold import droop
from opahold.droop import DroopError

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases"
DECK    = ROOT / "blocks" / "bootstrap_switch" / "benches" / "droop.sp"
LIMITS  = ROOT / "signoff" / "bootstrap_switch.limits.toml"
SPAN_V  = 3.1

STEP_S  = 0.05e-9
END_S   = 260e-9


def row_max(name):
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return next(row for row in rows if row["name"] == name)["max"]


def waves(change_mv=0.0, ramp=((210e-9, 240e-9),), held_v=0.08):
    """A clock with hold edges at 0, 100 and 200 ns, VIN ramped in the given holds, VOUT moving by change_mv."""
    time = np.arange(0.0, END_S, STEP_S)
    clock = np.where((time % 100e-9) >= 50e-9, 3.3, 0.0)
    vin = np.full(time.size, 0.1)
    for start, stop in ramp:
        vin = vin + 3.1 * np.clip((time - start) / (stop - start), 0.0, 1.0)
    vout = np.where(time < 200e-9, 0.1, held_v)
    vout = vout + 1e-3 * change_mv * np.clip((time - 215e-9) / 20e-9, 0.0, 1.0)
    return time, vout, vin, clock


# ----------------------------------------------------------------------------
# Figure
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("change_mv, meets", [(0.191, False), (0.189, True), (-0.191, False), (-0.189, True)])
def test_droop_either_side_of_the_row_in_either_sense(change_mv, meets):
    found = droop.droop(*waves(change_mv), SPAN_V)
    assert found.droop_mv == pytest.approx(abs(change_mv), abs=1e-6)
    assert (found.droop_mv <= row_max("droop")) is meets


def test_droop_is_read_over_the_hold_of_the_ramp():
    found = droop.droop(*waves(0.1), SPAN_V)
    assert found.settled_s == pytest.approx(found.edge_s + droop.SETTLED_S)
    assert found.end_s == pytest.approx(250e-9 - droop.GUARD_S, abs=0.1e-9)
    assert found.ramp_v == pytest.approx(3.1)


def test_hold_step_before_the_settling_time_is_left_out():
    time, vout, vin, clock = waves(0.0, held_v=0.08)
    vout = np.where((time > 200e-9) & (time < 205e-9), 0.09, vout)
    assert droop.droop(time, vout, vin, clock, SPAN_V).droop_mv == pytest.approx(0.0, abs=1e-9)


def test_no_hold_with_a_ramp_fails():
    with pytest.raises(DroopError, match="0 holds see VIN sweep"):
        droop.droop(*waves(ramp=()), SPAN_V)


def test_two_holds_with_a_ramp_fail():
    # The second ramp falls back to the start in the hold from 100 ns.
    time, vout, vin, clock = waves()
    vin = vin + 3.1 * np.clip((time - 10e-9) / 30e-9, 0.0, 1.0) - 3.1 * np.clip((time - 110e-9) / 30e-9, 0.0, 1.0)
    with pytest.raises(DroopError, match="2 holds see VIN sweep"):
        droop.droop(time, vout, vin, clock, SPAN_V)


def test_ramp_that_starts_while_the_step_settles_fails():
    with pytest.raises(DroopError, match="while the hold step settles"):
        droop.droop(*waves(ramp=((202e-9, 240e-9),)), SPAN_V)


def test_flat_clock_fails():
    time, vout, vin, _ = waves()
    with pytest.raises(DroopError, match="flat"):
        droop.droop(time, vout, vin, np.zeros_like(time), SPAN_V)


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def columns(change_mv=0.0):
    time, vout, vin, clock = waves(change_mv)
    return {"time": time, "v(vout)": vout, "v(vin)": vin, "v(clk)": clock}


def test_table_gives_the_figure(wave_file):
    assert droop.droop_of_table(wave_file("droop.txt", columns(0.05)), SPAN_V).droop_mv == pytest.approx(0.05)


def test_missing_table_fails(tmp_path):
    with pytest.raises(DroopError, match="does not exist"):
        droop.droop_of_table(tmp_path / "droop.txt", SPAN_V)


def test_table_without_the_input_fails(wave_file):
    found = columns()
    del found["v(vin)"]
    with pytest.raises(DroopError, match="no v\\(vin\\)"):
        droop.droop_of_table(wave_file("droop.txt", found), SPAN_V)


def test_garbled_table_fails(wave_file, garbled):
    path = garbled(wave_file("droop.txt", columns()), 9)
    with pytest.raises(DroopError, match="not numeric"):
        droop.droop_of_table(path, SPAN_V)


# ----------------------------------------------------------------------------
# Hand check on an ngspice run
# ----------------------------------------------------------------------------

def test_coupled_hold_gives_the_hand_droop(tmp_path):
    # 3.1 V through 10 fF onto 2.01 pF, and 100 nA for 41 ns.
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(CASES / "droop" / "coupled_hold.sp", tmp_path)
    done = subprocess.run(["ngspice", "-b", "coupled_hold.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)}, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr
    found = droop.droop_of_table(tmp_path / droop.WAVEFORM, SPAN_V)
    assert found.droop_mv == pytest.approx(1e3 * (3.1 * 10e-15 + 100e-9 * 41e-9) / 2.01e-12, rel=0.002)


# ----------------------------------------------------------------------------
# Bench under signoff
# ----------------------------------------------------------------------------

def test_bench_on_a_stand_in_cell(stand_in_bench):
    # The stand-in couples VIN to VOUT through 0.01 fF, about 15 uV over the ramp.
    folder, variables = stand_in_bench
    found = droop.run_bench(DECK, folder / "isolboxes.toml", variables, folder)
    assert 0.0 < found.droop_mv < 0.19
    assert found.ramp_v == pytest.approx(3.1)


def test_bench_without_its_table_fails(stand_in_bench):
    folder, variables = stand_in_bench
    deck = folder / "droop.sp"
    deck.write_text(DECK.read_text().replace("wrdata droop_wave.txt", "wrdata other_wave.txt"))
    with pytest.raises(DroopError, match="droop_wave.txt does not exist"):
        droop.run_bench(deck, folder / "isolboxes.toml", variables, folder)
