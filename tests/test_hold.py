# ----------------------------------------------------------------------------
# test_hold.py    hold step and feedthrough of the held sample
# ----------------------------------------------------------------------------

import math
import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from opahold import bench, hold, testbench
from opahold.hold import HoldError

ROOT     = Path(__file__).resolve().parents[1]
CASES    = ROOT / "tests" / "cases"
BENCHES  = ROOT / "blocks" / "bootstrap_switch" / "benches"
LIMITS   = ROOT / "signoff" / "bootstrap_switch.limits.toml"
LEVELS   = list(np.linspace(0.1, 3.2, 8))
MIDDLE_V = 1.65
FINPUT   = 4.84375e6


def row(name):
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return next(item for item in rows if item["name"] == name)


def clocked(steps_v, levels=LEVELS + [MIDDLE_V]):
    """Clock, VIN and VOUT with a step of steps_v[k] at the hold edge of level k, from 300 ns on."""
    time = np.arange(0.0, 1.13e-6, 0.05e-9)
    clock = np.where((time % 100e-9) >= 50e-9, 3.3, 0.0)
    vin = np.full(time.size, levels[0])
    vout = np.full(time.size, levels[0])
    for index, (level, step) in enumerate(zip(levels, steps_v)):
        change = (index + 2) * 100e-9 + 25e-9
        vin = np.where(time >= change, level, vin)
        edge = (index + 3) * 100e-9
        tracked = (time >= change) & (time < edge)
        vout = np.where(tracked, level, vout)
        vout = np.where((time >= edge) & (time < edge + 100e-9), level + step, vout)
    return time, vout, vin, clock


# ----------------------------------------------------------------------------
# Hold step
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("spread_mv, meets", [(0.381, False), (0.379, True)])
def test_pedestal_spread_either_side_of_the_row(spread_mv, meets):
    steps = [-20e-3] * 9
    steps[3] = -20e-3 - spread_mv * 1e-3
    spread, _ = hold.pedestal(hold.hold_steps(*clocked(steps)), LEVELS, MIDDLE_V)
    assert spread == pytest.approx(spread_mv, abs=1e-6)
    assert (spread <= row("pedestal")["max"]) is meets


@pytest.mark.parametrize("first_mv, last_mv", [(-19.0, -23.0), (-23.0, -19.0)])
def test_spread_spans_the_largest_and_smallest_step_in_either_order(first_mv, last_mv):
    steps = [first_mv * 1e-3] + [-21e-3] * 6 + [last_mv * 1e-3, -50e-3]
    spread, middle = hold.pedestal(hold.hold_steps(*clocked(steps)), LEVELS, MIDDLE_V)
    assert spread == pytest.approx(4.0, abs=1e-6)
    assert middle == pytest.approx(-50.0, abs=1e-6)


def test_steps_are_read_at_each_level_after_the_warm_up():
    steps = hold.hold_steps(*clocked([-0.02] * 9))
    assert [step.level_v for step in steps] == pytest.approx(LEVELS + [MIDDLE_V])
    assert steps[0].edge_s == pytest.approx(300e-9, abs=0.1e-9)


def test_wrong_levels_fail():
    levels = LEVELS[:4] + [1.0] + LEVELS[5:] + [MIDDLE_V]
    with pytest.raises(HoldError, match="not the level"):
        hold.pedestal(hold.hold_steps(*clocked([-0.02] * 9, levels)), LEVELS, MIDDLE_V)


def test_missing_level_fails():
    time, vout, vin, clock = clocked([-0.02] * 9)
    keep = time < 1.05e-6
    with pytest.raises(HoldError, match="8 hold steps, not the 9"):
        hold.pedestal(hold.hold_steps(time[keep], vout[keep], vin[keep], clock[keep]), LEVELS, MIDDLE_V)


def test_input_moving_across_a_hold_edge_fails():
    time, vout, vin, clock = clocked([-0.02] * 9)
    vin = np.where((time > 505e-9) & (time < 515e-9), vin + 0.01, vin)
    with pytest.raises(HoldError, match="VIN moves 10.0 mV across the hold edge at 500.0 ns"):
        hold.hold_steps(time, vout, vin, clock)


@pytest.mark.parametrize("vdd, pair", [(3.3, (3.2, 3.3)), (3.0, (3.0, 3.1)), (3.25, (3.15, 3.25))])
def test_supply_pair_stays_in_the_range(vdd, pair):
    assert hold.supply_pair(vdd, 3.0, 3.3) == pytest.approx(pair)


def test_supply_range_too_narrow_fails():
    with pytest.raises(HoldError, match="no two supplies"):
        hold.supply_pair(3.0, 3.0, 3.05)


def test_per_volt_keeps_its_sign():
    # A step that grows in size with the supply gives a negative slope.
    assert hold.per_volt((3.2, -21.3), (3.3, -22.0)) == pytest.approx(-7.0)
    assert hold.per_volt((3.2, -22.0), (3.3, -21.3)) == pytest.approx(7.0)


def test_per_volt_with_supplies_out_of_order_fails():
    with pytest.raises(HoldError, match="not in rising order"):
        hold.per_volt((3.3, -22.0), (3.2, -21.3))


# ----------------------------------------------------------------------------
# Feedthrough
# ----------------------------------------------------------------------------

def held(coupling, end_s=3.5035e-6, clock_high_at=None):
    time = np.arange(0.0, end_s, 0.05e-9)
    vin = np.where(time >= 200e-9, 1.65 + 1.55 * np.sin(2 * np.pi * FINPUT * (time - 200e-9)), 1.65)
    vout = 1.628 + coupling * (vin - 1.65) - 2e-6 * time / 1e-6
    clock = np.where((time >= 50e-9) & (time < 100e-9), 3.3, 0.0)
    if clock_high_at is not None:
        clock = np.where((time >= clock_high_at) & (time < clock_high_at + 50e-9), 3.3, clock)
    return time, vout, vin, clock


@pytest.mark.parametrize("rejection_db, meets", [(77.99, False), (78.01, True)])
def test_feedthrough_either_side_of_the_row(rejection_db, meets):
    found = hold.feedthrough(*held(10 ** (-rejection_db / 20)), FINPUT, 1.55)
    assert found == pytest.approx(rejection_db, abs=1e-3)
    assert (found >= row("feedthrough")["min"]) is meets


def test_feedthrough_with_the_clock_tracking_late_fails():
    with pytest.raises(HoldError, match="tracks within the last 15 input cycles"):
        hold.feedthrough(*held(1e-4, clock_high_at=2.5e-6), FINPUT, 1.55)


def test_feedthrough_of_a_short_run_fails():
    with pytest.raises(HoldError, match="shorter than 15 input cycles"):
        hold.feedthrough(*held(1e-4, end_s=2e-6), FINPUT, 1.55)


def test_feedthrough_of_a_small_input_fails():
    time, vout, vin, clock = held(1e-4)
    with pytest.raises(HoldError, match="not the full-scale"):
        hold.feedthrough(time, vout, 1.65 + (vin - 1.65) / 2, clock, FINPUT, 1.55)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def columns(waves):
    time, vout, vin, clock = waves
    return {"time": time, "v(vout)": vout, "v(vin)": vin, "v(clk)": clock}


def test_table_gives_the_pedestal(wave_file):
    path = wave_file("hold.txt", columns(clocked([-0.02] * 8 + [-0.03])))
    spread, middle = hold.pedestal_of_table(path, testbench.read_spec())
    assert (spread, middle) == (pytest.approx(0.0, abs=1e-6), pytest.approx(-30.0, abs=1e-6))


def test_missing_table_fails(tmp_path):
    with pytest.raises(HoldError, match="does not exist"):
        hold.pedestal_of_table(tmp_path / "hold.txt", testbench.read_spec())


def test_table_without_the_clock_fails(wave_file):
    found = columns(held(1e-4))
    del found["v(clk)"]
    with pytest.raises(HoldError, match="no v\\(clk\\)"):
        hold.feedthrough_of_table(wave_file("feedthrough.txt", found), testbench.read_spec())


def test_garbled_table_fails(wave_file, garbled):
    path = garbled(wave_file("hold.txt", columns(clocked([-0.02] * 9))), 11)
    with pytest.raises(HoldError, match="not numeric"):
        hold.pedestal_of_table(path, testbench.read_spec())


# ----------------------------------------------------------------------------
# Hand checks on ngspice runs
# ----------------------------------------------------------------------------

def ngspice(folder, deck):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder)}, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr


def test_injected_step_gives_the_hand_pedestal(tmp_path):
    # 10 fF kicked by the supply less VIN onto 2.01 pF.
    spec = testbench.read_spec()
    text = (CASES / "hold" / "injected_step.sp").read_text()
    middles = []
    for supply in (3.2, 3.3):
        folder = tmp_path / f"supply_{supply}"
        folder.mkdir()
        (folder / "injected_step.sp").write_text(bench.with_parameters(text, {"supply_v": supply}))
        ngspice(folder, "injected_step.sp")
        spread, middle = hold.pedestal_of_table(folder / hold.HOLD_WAVE, spec)
        assert spread == pytest.approx(1e3 * 3.1 * 10e-15 / 2.01e-12, rel=0.002)
        assert middle == pytest.approx(-1e3 * (supply - MIDDLE_V) * 10e-15 / 2.01e-12, rel=0.002)
        middles.append((supply, middle))
    assert hold.per_volt(*middles) == pytest.approx(-1e3 * 10e-15 / 2.01e-12, rel=0.002)


def test_coupled_hold_gives_the_hand_feedthrough(tmp_path):
    # 1 fF onto 2 pF.
    shutil.copy(CASES / "hold" / "coupled_feedthrough.sp", tmp_path)
    ngspice(tmp_path, "coupled_feedthrough.sp")
    found = hold.feedthrough_of_table(tmp_path / hold.FEEDTHROUGH_WAVE, testbench.read_spec())
    assert found == pytest.approx(20 * math.log10(2001), abs=0.01)


# ----------------------------------------------------------------------------
# Bench under signoff
# ----------------------------------------------------------------------------

def test_bench_on_a_stand_in_cell(stand_in_bench):
    folder, variables = stand_in_bench
    found = hold.run_bench(BENCHES / "hold.sp", BENCHES / "feedthrough.sp", folder / "isolboxes.toml",
                           variables, folder)
    run = Path(variables["SIGNOFF_DIR"])
    assert ".param supply_v=3.3" in (run / hold.NOMINAL / "hold.sp").read_text()
    assert ".param supply_v=3.2" in (run / hold.SHIFTED / "hold.sp").read_text()
    assert found.supplies_v == pytest.approx((3.2, 3.3))
    assert [step.level_v for step in found.steps] == pytest.approx(LEVELS + [MIDDLE_V], abs=1e-3)

    # The stand-in's 0.01 fF from VIN to VOUT on 2 pF.
    assert found.feedthrough_db == pytest.approx(20 * math.log10(2e-12 / 0.01e-15), abs=3.0)


def test_bench_with_a_missing_deck_fails(stand_in_bench):
    folder, variables = stand_in_bench
    with pytest.raises(HoldError, match="none.sp does not exist"):
        hold.run_bench(BENCHES / "hold.sp", folder / "none.sp", folder / "isolboxes.toml", variables, folder)
