# ----------------------------------------------------------------------------
# test_power_up.py    first sample and junctions of the power-up bench
# ----------------------------------------------------------------------------

import math
import os
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from opahold import netlist, power_up, stress
from opahold.kit import DeviceRating
from opahold.power_up import PowerUpError, first_sample

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases" / "power_up"
LIMITS = ROOT / "signoff" / "bootstrap_switch.limits.toml"
NAMES  = {"VOUT": "v(vout)", "CLK": "v(clk)", "VDD": "v(vdd)", "VIN": "v(vin)"}

STEP_S   = 0.1e-9
END_S    = 2.1e-6
RAMP_S   = 1e-6
SUPPLY_V = 3.3
INPUT_V  = 3.2
HELD_V   = 3.176


def row_limit(name):
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return next(row for row in rows if row["name"] == name)["max"]


def waves(first_held_v=HELD_V, start_v=0.0):
    """A ramp, a clock that follows it, and VOUT that holds HELD_V but for the first hold after the ramp."""
    time = np.arange(0.0, END_S, STEP_S)
    supply = SUPPLY_V * np.minimum(time / RAMP_S, 1.0)
    phase = ((time % 100e-9) >= 50e-9).astype(float)
    clock = supply * phase
    vout = np.where(time < 60e-9, start_v, HELD_V)
    vout = np.where((time >= 1000.05e-9) & (time < 1150e-9), first_held_v, vout)
    return time, vout, clock, supply, np.full(time.size, INPUT_V)


# ----------------------------------------------------------------------------
# First sample
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("error_mv, meets", [(0.191, False), (0.189, True)])
def test_first_sample_error_either_side_of_the_row(error_mv, meets):
    sample = first_sample(*waves(HELD_V + error_mv * 1e-3))
    assert sample.error_mv == pytest.approx(error_mv, abs=1e-6)
    assert (sample.error_mv <= row_limit("power_up")) is meets


def test_first_sample_is_the_hold_after_the_ramp():
    sample = first_sample(*waves(HELD_V - 0.5e-3))
    assert sample.held_s == pytest.approx(1049e-9, abs=0.2e-9)
    assert sample.later_s == pytest.approx(2049e-9, abs=0.2e-9)
    assert sample.error_mv == pytest.approx(0.5, abs=1e-6)


def test_output_near_the_input_at_the_first_track_edge_fails():
    with pytest.raises(PowerUpError, match="first track edge"):
        first_sample(*waves(start_v=INPUT_V - 0.9))


def test_output_just_over_a_volt_from_the_input_passes():
    assert first_sample(*waves(start_v=INPUT_V - 1.01)).gap_v == pytest.approx(1.01)


def test_supply_that_never_settles_fails():
    time, vout, clock, supply, vin = waves()
    supply[-1] += 0.01
    with pytest.raises(PowerUpError, match="does not settle"):
        first_sample(time, vout, clock, supply, vin)


def test_too_short_a_run_fails():
    time, vout, clock, supply, vin = (wave[: int(1.9e-6 / STEP_S)] for wave in waves())
    with pytest.raises(PowerUpError, match="fewer than the 11"):
        first_sample(time, vout, clock, supply, vin)


def test_input_that_moves_between_the_two_samples_fails():
    time, vout, clock, supply, vin = waves()
    with pytest.raises(PowerUpError, match="not at the same input"):
        first_sample(time, vout, clock, supply, vin + 0.01 * (time > 1.5e-6))


def test_nan_in_a_wave_fails():
    time, vout, clock, supply, vin = waves()
    vout[100] = np.nan
    with pytest.raises(PowerUpError, match="NaN"):
        first_sample(time, vout, clock, supply, vin)


# ----------------------------------------------------------------------------
# Waveform file
# ----------------------------------------------------------------------------

def write_table(path, columns):
    names = ["time", *columns]
    time, vout, clock, supply, vin = waves()
    data = {"time": time, "v(vout)": vout, "v(clk)": clock, "v(vdd)": supply, "v(vin)": vin}
    rows = [" ".join(names)] + [" ".join(f"{data[name][index]:.9e}" for name in names) for index in range(time.size)]
    path.write_text("\n".join(rows) + "\n")


def test_waveform_file_gives_the_figure(tmp_path):
    write_table(tmp_path / "wave.txt", list(NAMES.values()))
    assert power_up.sample_of_waveform(tmp_path / "wave.txt", NAMES).error_mv == pytest.approx(0.0, abs=1e-9)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(PowerUpError, match="does not exist"):
        power_up.sample_of_waveform(tmp_path / "wave.txt", NAMES)


def test_waveform_without_the_output_fails(tmp_path):
    write_table(tmp_path / "wave.txt", ["v(clk)", "v(vdd)", "v(vin)"])
    with pytest.raises(PowerUpError, match="no v\\(vout\\)"):
        power_up.sample_of_waveform(tmp_path / "wave.txt", NAMES)


def test_garbled_waveform_fails(tmp_path, garbled):
    write_table(tmp_path / "wave.txt", list(NAMES.values()))
    garbled(tmp_path / "wave.txt", 5)
    with pytest.raises(PowerUpError, match="not numeric"):
        power_up.sample_of_waveform(tmp_path / "wave.txt", NAMES)


# ----------------------------------------------------------------------------
# Hand check on an ngspice run
# ----------------------------------------------------------------------------

def test_switched_rc_gives_the_hand_first_sample_error(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(CASES / "rc_power_up.sp", tmp_path)
    done = subprocess.run(["ngspice", "-b", "rc_power_up.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)}, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr
    sample = power_up.sample_of_waveform(tmp_path / "power_up_wave.txt", NAMES)
    assert sample.error_mv == pytest.approx(3.2e3 * (math.exp(-10) - math.exp(-20)), rel=0.01)


# ----------------------------------------------------------------------------
# Junctions from t = 0
# ----------------------------------------------------------------------------

def rating(model, length_um):
    return DeviceRating(model=model, gate_oxide_v=20.0, rated_temp_c=27.0, min_length_um=length_um,
                        drain_source_v=20.0, junction_v=12.0,
                        soa={key: 20.0 for key in ("VGS_MAX", "VGD_MAX", "VGB_MAX", "VDS_MAX", "VDB_MAX", "VSB_MAX")})


@pytest.mark.parametrize("early_v, late_v", [(0.5, 0.4), (0.4, 0.5)])
def test_larger_forward_bias_counts_from_the_start(early_v, late_v):
    # The bulk of the one device stands forward over its drain for 1 ns at
    # 20 ns, before the first track edge, and again at 1.5 us.
    time = np.arange(0.0, END_S, 0.01e-9)
    bulk = np.where((time >= 20e-9) & (time < 21e-9), early_v, 0.0)
    bulk = np.where((time >= 1500e-9) & (time < 1501e-9), late_v, bulk)
    nets = {"D": np.zeros_like(time), "G": np.zeros_like(time), "S": np.zeros_like(time), "B": bulk,
            "VSS": np.zeros_like(time)}
    device = netlist.Device("MX", "sg13_hv_nmos", "D", "G", "S", "B", 1.0, 0.6)
    well = netlist.Isolbox("Xwell_B", "B", "RING", "VSS")
    nets["RING"] = np.full(time.size, 3.3)
    result = stress.margins([device], [well], time, nets.__getitem__,
                            {"sg13_hv_nmos": rating("sg13_hv_nmos", 0.6), "sg13_hv_pmos": rating("sg13_hv_pmos", 0.5)},
                            "VSS")
    assert result.junction_margin_mv == pytest.approx(300.0 - 1e3 * max(early_v, late_v), abs=0.5)
