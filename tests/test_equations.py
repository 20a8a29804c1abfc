# ----------------------------------------------------------------------------
# test_equations.py    design equations against hand values and ngspice
# ----------------------------------------------------------------------------

import itertools
from pathlib import Path

import numpy as np
import pytest

from opahold import equations, kit, lut, spice

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases" / "equations"

NMOS      = "sg13_hv_nmos"
LENGTH_UM = 0.6
SMALL     = lut.Grid(width_um=10.0, lengths_um=(LENGTH_UM,), vds_v=(0.01, 0.4), vsb_v=(0.0, 0.8),
                     ron_vsb_step_v=0.8)

# Bootstrap of the sampling switch
CBOOT_F = 1.35e-12
CP_F    = 160e-15
VDD_V   = 3.3

# Coherent record of the tracking bench
SAMPLE_HZ   = 10e6
SAMPLES     = 64
CYCLES      = 31
FIN_HZ      = CYCLES / SAMPLES * SAMPLE_HZ
START_S     = 100e-9
STEP_S      = 50e-12
COMMON_V    = 1.65
AMPLITUDE_V = 1.0

HAND_HD2 = 2.5260e-4


def near(expected, rel=1e-3):
    return pytest.approx(expected, rel=rel, abs=0)


@pytest.fixture(scope="module")
def tables(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lut")
    lut.build(folder, workers=2, grid=SMALL, devices=(NMOS,), corners=("tt",), temperatures=(27.0,))
    return lut.Tables(folder)


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    """Runs a deck of tests/cases/equations at tt and returns the run."""
    folder = tmp_path_factory.mktemp("decks")
    sections = kit.corner_sections("mos", "tt")
    count = itertools.count()

    def run(case, **values):
        text = (CASES / case).read_text().format(library=sections.library, section=sections.nominal, **values)
        return spice.run(text, folder / f"run{next(count)}")

    return run


# ----------------------------------------------------------------------------
# Hand values
# ----------------------------------------------------------------------------

def test_ktc_noise_of_two_picofarad():
    # sqrt(1.380649e-23 * 300.15 / 2e-12) = sqrt(2.0720e-9 V2) = 45.52 uV
    assert equations.ktc_noise_v(2e-12, 300.15) == near(45.519e-6)


def test_capacitance_for_a_noise_level():
    # 1.380649e-23 * 300.15 / (45.52e-6)^2 = 4.1440e-21 / 2.0721e-9 = 2.000 pF
    assert equations.cs_for_noise_f(45.52e-6, 300.15) == near(2.000e-12)


def test_lsb_and_noise_budget():
    # 2 V / 2^12 = 488.28 uV, and sqrt(0.5) * 488.28 uV / sqrt(12) = 99.67 uV
    assert equations.lsb_v(2.0, 12) == near(488.28e-6)
    assert equations.noise_budget_v(2.0, 12, 0.5) == near(99.67e-6)


def test_track_vgs_by_charge_sharing():
    # (1.35 pF * 3.3 V - 160 fF * 3.1 V) / 1.51 pF = 3.959 pC / 1.51 pF = 2.6219 V,
    # and 20 fC of gate charge takes 20 fC / 1.51 pF = 13.2 mV off it.
    assert equations.track_vgs_v(CBOOT_F, CP_F, VDD_V, 3.1) == near(2.6219)
    assert equations.track_vgs_v(CBOOT_F, CP_F, VDD_V, 3.1, 20e-15) == near(2.6086)


def test_hold_charge_and_boost_ratio():
    # 1.35 pF * (3.3 V - 0.2 V) = 4.185 pC, and 1.35 pF / 1.51 pF = 0.89404
    assert equations.hold_charge_c(CBOOT_F, VDD_V, 0.2) == near(4.185e-12)
    assert equations.boost_ratio(CBOOT_F, CP_F) == near(0.89404)


def check_hd2_hand_value(module):
    # pi * 4.84375 MHz * 83 ohm * 2 pF * 0.1 = pi * 8.0406e-5 = 2.5260e-4, so the
    # spur sits 71.95 dB under the carrier.
    ratio = module.hd2_tracking(FIN_HZ, 83.0, 2e-12, 0.1)
    assert ratio == near(HAND_HD2)
    assert module.spur_db(ratio) == near(71.95)


def test_hd2_of_tracking():
    check_hd2_hand_value(equations)


def test_ron_for_a_spur_level():
    # 10^(-72/20) = 2.5119e-4, and 2.5119e-4 / (pi * 4.84375 MHz * 2 pF * 0.1) = 82.535 ohm
    assert equations.ratio_of_db(72.0) == near(2.5119e-4)
    assert equations.ron_for_spur_ohm(FIN_HZ, 2e-12, 0.1, 72.0) == near(82.535)


def test_spur_shares_add_in_amplitude():
    # Weights 3 and 1 take 3/4 and 1/4 of 2.5119e-4, which is 72 dB + 2.499 dB
    # and 72 dB + 12.041 dB.
    shares = equations.sfdr_shares_db(72.0, {"switch": 3.0, "driver": 1.0})
    assert shares["switch"] == near(74.499)
    assert shares["driver"] == near(84.041)
    assert sum(equations.ratio_of_db(db) for db in shares.values()) == near(equations.ratio_of_db(72.0), 1e-9)


def test_settling_time():
    # 269 ohm * 2.2 pF * ln(3.1 V / 189 uV) = 591.8 ps * 9.7052 = 5.7435 ns
    assert equations.settling_s(269.0, 2.2e-12, 3.1, 189e-6) == near(5.7435e-9)
    assert equations.settling_s(269.0, 2.2e-12, 3.1, 189e-6, rise_s=1e-9) == near(6.7435e-9)


def test_drive_current_of_the_charger():
    # 1.35 pF * 3.3 V / (0.3 * 100 ns) = 4.455 pC / 30 ns = 148.5 uA
    assert equations.drive_current_a(CBOOT_F, VDD_V, 100e-9) == near(148.5e-6)


def test_mim_area_and_capacitance():
    # 1.35 pF / 1.5 fF/um2 = 900 um2, a plate of 30 um by 30 um
    assert equations.mim_area_um2(CBOOT_F, 1.5) == near(900.0)
    assert equations.mim_capacitance_f(900.0, 1.5) == near(1.35e-12)


def test_square_law_on_resistance():
    # 1 / (200 uA/V2 * 10 um / 0.5 um * 1 V) = 1 / 4 mS = 250 ohm
    assert equations.ron_square_law_ohm(200e-6, 10e-6, 0.5e-6, 1.0) == near(250.0)


def test_on_resistance_scales_the_table_by_width(tables):
    ron_w = tables.ron_w(NMOS, "tt", 27, LENGTH_UM, 3.0, 0.0)
    assert equations.ron_at_bias_ohm(tables, NMOS, "tt", 27, LENGTH_UM, 40.0, 3.0, 0.0) == near(ron_w / 40.0)


@pytest.mark.parametrize("vin, vgs", [(1.0, 2.6), (2.0, 2.4)])
def test_gate_charge_step_matches_a_gate_ramp(tables, deck, vin, vgs):
    found = deck("gate_step.sp", device=NMOS, width="40", length=f"{LENGTH_UM:g}", vin=f"{vin:g}",
                 gate=f"{vin + vgs:g}").figures
    step = equations.gate_charge_step_c(tables, NMOS, "tt", 27, LENGTH_UM, 40.0, vin, vgs)
    assert step == near(found["qg_c"], 0.03)


# ----------------------------------------------------------------------------
# Non-physical input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("call, match", [
    (lambda: equations.ktc_noise_v(-2e-12, 300.15),                    "cs_f"),
    (lambda: equations.cs_for_noise_f(0.0, 300.15),                    "noise_v"),
    (lambda: equations.lsb_v(2.0, 0),                                  "bits"),
    (lambda: equations.noise_budget_v(2.0, 12, 0.0),                   "share"),
    (lambda: equations.noise_budget_v(2.0, 12, 1.5),                   "share"),
    (lambda: equations.track_vgs_v(CBOOT_F, -CP_F, VDD_V, 3.1),        "cp_f"),
    (lambda: equations.boost_ratio(0.0, CP_F),                         "cboot_f"),
    (lambda: equations.hd2_tracking(FIN_HZ, 83.0, 2e-12, -0.1),        "delta"),
    (lambda: equations.ron_for_spur_ohm(FIN_HZ, 2e-12, -0.1, 72.0),    "delta"),
    (lambda: equations.sfdr_shares_db(72.0, {"switch": 0.0}),          "switch"),
    (lambda: equations.settling_s(269.0, 2.2e-12, 1e-4, 189e-6),       "step_v"),
    (lambda: equations.drive_current_a(CBOOT_F, VDD_V, 100e-9, 0.0),   "fraction"),
    (lambda: equations.mim_area_um2(-CBOOT_F, 1.5),                    "c_f"),
    (lambda: equations.ron_square_law_ohm(200e-6, 0.0, 0.5e-6, 1.0),   "width_m"),
])
def test_non_physical_input_raises(call, match):
    with pytest.raises(ValueError, match=match):
        call()


def test_zero_width_raises(tables):
    with pytest.raises(ValueError, match="width_um"):
        equations.ron_at_bias_ohm(tables, NMOS, "tt", 27, LENGTH_UM, 0.0, 3.0, 0.0)
    with pytest.raises(ValueError, match="width_um"):
        equations.gate_charge_step_c(tables, NMOS, "tt", 27, LENGTH_UM, 0.0, 1.0, 2.6)


# ----------------------------------------------------------------------------
# Slope of track VGS against a two-phase bootstrap
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("width_um", [10.0, 40.0])
def test_track_vgs_slope_matches_a_two_phase_bench(tables, deck, width_um):
    low, high = 1.0, 2.0
    found = deck("bootstrap_two_phase.sp", device=NMOS, width=f"{width_um:g}", length=f"{LENGTH_UM:g}",
                 vdd=VDD_V, cboot=CBOOT_F, cp=CP_F, vin_low=low, vin_high=high,
                 hold_end=100, hold_fall=100.5, track_start=101, track_rise=101.5, sample=190, stop=200).figures
    simulated = (found["vgs_high_v"] - found["vgs_low_v"]) / (high - low)
    predicted = equations.vgs_slope_per_v(tables, NMOS, "tt", 27, LENGTH_UM, width_um, CBOOT_F, CP_F, VDD_V,
                                          (low + high) / 2, step_v=(high - low) / 2)
    assert predicted == near(simulated, 0.25)

    # Cp alone gives -160 fF / 1.51 pF = -0.106 V/V, and the gate charge must
    # steepen it, or the bench would not tell the two widths apart.
    assert simulated < -CP_F / (CBOOT_F + CP_F)


# ----------------------------------------------------------------------------
# Tracking HD2 against an RC tracker with a moving resistance
# ----------------------------------------------------------------------------

def test_hd2_matches_a_tracker_with_a_moving_resistance(deck):
    ron, cs, delta = 83.0, 2e-12, 0.1
    run = deck("ron_tracking.sp", common=COMMON_V, amplitude=AMPLITUDE_V, fin=f"{FIN_HZ:.9g}", ron=ron,
               delta=delta, cs=cs, step=f"{STEP_S:.9g}", stop=f"{START_S + SAMPLES / SAMPLE_HZ:.9g}")
    table = np.loadtxt(run.folder / "tracking.txt")
    instants = START_S + np.arange(SAMPLES) / SAMPLE_HZ
    held = np.interp(instants, table[:, 0], table[:, 1])

    # The second harmonic of bin 31 folds to bin 64 - 62 = 2.
    spectrum = np.abs(np.fft.rfft(held))
    simulated = spectrum[SAMPLES - 2 * CYCLES] / spectrum[CYCLES]
    assert equations.hd2_tracking(FIN_HZ, ron, cs, delta) == near(simulated, 0.25)


# ----------------------------------------------------------------------------
# Planted factor of two
# ----------------------------------------------------------------------------

def test_hand_value_catches_a_doubled_hd2(patched_module):
    faulty = patched_module("equations", "hd2_factor_two.patch")
    assert faulty.hd2_tracking(FIN_HZ, 83.0, 2e-12, 0.1) == near(2 * HAND_HD2)
    with pytest.raises(AssertionError):
        check_hd2_hand_value(faulty)
