# ----------------------------------------------------------------------------
# equations.py    design equations of the bootstrapped switch in SI units
# ----------------------------------------------------------------------------

import math
import numbers

import numpy as np
from scipy.integrate import trapezoid

BOLTZMANN = 1.380649e-23

# The channel carries no current in track, and the op table starts at its
# smallest VDS, so that point stands in for VDS = 0.
TRACK_VDS_V    = 0.01
CHARGE_POINTS  = 65
SOLVE_STEPS    = 50
SOLVE_LIMIT_V  = 1e-9
SLOPE_STEP_V   = 0.05


# ----------------------------------------------------------------------------
# Input checks
# ----------------------------------------------------------------------------

def positive(value, name):
    """The value, when it is above zero."""
    if not value > 0:
        raise ValueError(f"{name} = {value!r} must be positive")
    return value


def not_negative(value, name):
    """The value, when it is zero or above."""
    if not value >= 0:
        raise ValueError(f"{name} = {value!r} must not be negative")
    return value


def fraction_of_one(value, name):
    """The value, when it lies above zero and at most one."""
    if not 0 < value <= 1:
        raise ValueError(f"{name} = {value!r} lies outside (0, 1]")
    return value


# ----------------------------------------------------------------------------
# Noise and resolution
# ----------------------------------------------------------------------------

def ktc_noise_v(cs_f, temp_k):
    """RMS kT/C noise in V of a sampling capacitor, with thermal noise of the switch only."""
    return math.sqrt(BOLTZMANN * positive(temp_k, "temp_k") / positive(cs_f, "cs_f"))


def cs_for_noise_f(noise_v, temp_k):
    """Sampling capacitance in F whose kT/C noise is noise_v RMS."""
    return BOLTZMANN * positive(temp_k, "temp_k") / positive(noise_v, "noise_v") ** 2


def lsb_v(full_scale_v, bits):
    """LSB in V of an ideal binary converter over full_scale_v."""
    if not (isinstance(bits, numbers.Integral) and bits > 0):
        raise ValueError(f"bits = {bits!r} must be a positive whole number")
    return positive(full_scale_v, "full_scale_v") / 2 ** bits


def noise_budget_v(full_scale_v, bits, share):
    """RMS kT/C noise in V allowed as a power share of the uniform quantization noise."""
    return math.sqrt(fraction_of_one(share, "share")) * lsb_v(full_scale_v, bits) / math.sqrt(12)


# ----------------------------------------------------------------------------
# Bootstrap charge
# ----------------------------------------------------------------------------

def track_vgs_v(cboot_f, cp_f, vdd_v, vin_v, dqg_c=0.0):
    """Track VGS in V by charge sharing of Cboot precharged to VDD with Cp to ground and the gate drawing dQg."""
    positive(cboot_f, "cboot_f")
    not_negative(cp_f, "cp_f")
    return (cboot_f * vdd_v - cp_f * vin_v - dqg_c) / (cboot_f + cp_f)


def hold_charge_c(cboot_f, vdd_v, charger_drop_v=0.0):
    """Charge in C on Cboot at the end of hold, with the charger losing charger_drop_v."""
    not_negative(charger_drop_v, "charger_drop_v")
    return positive(cboot_f, "cboot_f") * (vdd_v - charger_drop_v)


def boost_ratio(cboot_f, cp_f):
    """Share of the Cboot voltage, and of VDD ripple, that reaches the gate in track."""
    positive(cboot_f, "cboot_f")
    return cboot_f / (cboot_f + not_negative(cp_f, "cp_f"))


def drive_current_a(cboot_f, vdd_v, period_s, fraction=0.3):
    """Mean current in A that recharges Cboot from empty to VDD in fraction of the period."""
    positive(cboot_f, "cboot_f")
    return cboot_f * vdd_v / (fraction_of_one(fraction, "fraction") * positive(period_s, "period_s"))


# ----------------------------------------------------------------------------
# Tracking distortion and settling
# ----------------------------------------------------------------------------

def hd2_tracking(fin_hz, ron_ohm, cs_f, delta):
    """HD2 amplitude over the carrier of an RC tracker whose Ron moves by delta over the input amplitude, first order."""
    not_negative(delta, "delta")
    return math.pi * positive(fin_hz, "fin_hz") * positive(ron_ohm, "ron_ohm") * positive(cs_f, "cs_f") * delta


def spur_db(ratio):
    """Carrier over spur in dB for a spur-to-carrier amplitude ratio."""
    return -20 * math.log10(positive(ratio, "ratio"))


def ratio_of_db(db):
    """Spur-to-carrier amplitude ratio of a carrier over spur in dB."""
    return 10 ** (-db / 20)


def ron_for_spur_ohm(fin_hz, cs_f, delta, sfdr_db):
    """Largest Ron in ohm whose tracking HD2 stays at sfdr_db below the carrier."""
    positive(delta, "delta")
    return ratio_of_db(sfdr_db) / (math.pi * positive(fin_hz, "fin_hz") * positive(cs_f, "cs_f") * delta)


def sfdr_shares_db(sfdr_db, weights):
    """Carrier over spur in dB of each share, the shares adding in amplitude to the row's spur."""
    if not weights:
        raise ValueError("weights names no share")
    for name, weight in weights.items():
        positive(weight, f"the weight of {name}")
    total = sum(weights.values())
    row = ratio_of_db(sfdr_db)
    return {name: spur_db(row * weight / total) for name, weight in weights.items()}


def settling_s(ron_ohm, cs_f, step_v, error_v, rise_s=0.0):
    """Time in s for a single-pole RC to settle from a step to an error, after a gate rise time."""
    positive(ron_ohm, "ron_ohm")
    positive(cs_f, "cs_f")
    not_negative(rise_s, "rise_s")
    if not abs(step_v) > positive(error_v, "error_v"):
        raise ValueError(f"step_v = {step_v!r} must be larger than error_v = {error_v!r}")
    return ron_ohm * cs_f * math.log(abs(step_v) / error_v) + rise_s


# ----------------------------------------------------------------------------
# MIM capacitor
# ----------------------------------------------------------------------------

def mim_area_um2(c_f, density_ff_per_um2):
    """Plate area in um2 of a MIM capacitor, fringe left out."""
    return positive(c_f, "c_f") / (positive(density_ff_per_um2, "density_ff_per_um2") * 1e-15)


def mim_capacitance_f(area_um2, density_ff_per_um2):
    """Capacitance in F of a MIM plate area, fringe left out."""
    return positive(area_um2, "area_um2") * positive(density_ff_per_um2, "density_ff_per_um2") * 1e-15


# ----------------------------------------------------------------------------
# Switch device
# ----------------------------------------------------------------------------

def ron_square_law_ohm(mu_cox_a_per_v2, width_m, length_m, overdrive_v):
    """Triode on-resistance in ohm at VDS = 0 of the square law, without mobility degradation."""
    positive(mu_cox_a_per_v2, "mu_cox_a_per_v2")
    positive(width_m, "width_m")
    positive(length_m, "length_m")
    positive(overdrive_v, "overdrive_v")
    return 1.0 / (mu_cox_a_per_v2 * width_m / length_m * overdrive_v)


def ron_at_bias_ohm(tables, device, corner, temp_c, length_um, width_um, vgs_v, vsb_v):
    """On-resistance in ohm at VDS = 0 from the Ron table, scaled by width without edge effects."""
    positive(width_um, "width_um")
    return tables.ron_w(device, corner, temp_c, length_um, vgs_v, vsb_v) / width_um


def gate_charge_step_c(tables, device, corner, temp_c, length_um, width_um, vin_v, vgs_track_v):
    """Gate charge in C drawn from hold to track: op-table cgg at VSB = 0 integrated over 0 to VGS, less the hold charge."""
    # Source, drain and bulk sit at VIN in both phases, so both charges are
    # taken against the same reference of all terminals at one voltage. The
    # charge table holds the hold side, and the track side is the integral
    # of cgg over VGS with the bulk at the source.
    positive(width_um, "width_um")
    not_negative(vgs_track_v, "vgs_track_v")
    vgs = np.linspace(0.0, vgs_track_v, CHARGE_POINTS)
    cgg = tables.op(device, "cgg_f_per_um", corner, temp_c, length_um, vgs, np.full_like(vgs, TRACK_VDS_V),
                    np.zeros_like(vgs))
    track = trapezoid(cgg, vgs)
    hold = tables.gate_charge(device, corner, temp_c, length_um, vin_v)
    return float(track - hold) * width_um


def track_vgs_loaded_v(tables, device, corner, temp_c, length_um, width_um, cboot_f, cp_f, vdd_v, vin_v):
    """Track VGS in V with the gate charge of the switch, solved by fixed-point iteration."""
    vgs = track_vgs_v(cboot_f, cp_f, vdd_v, vin_v)
    for _ in range(SOLVE_STEPS):
        charge = gate_charge_step_c(tables, device, corner, temp_c, length_um, width_um, vin_v, vgs)
        following = track_vgs_v(cboot_f, cp_f, vdd_v, vin_v, charge)
        if abs(following - vgs) < SOLVE_LIMIT_V:
            return following
        vgs = following
    raise ValueError(f"track VGS at VIN = {vin_v:g} V found no fixed point in {SOLVE_STEPS} steps")


def vgs_slope_per_v(tables, device, corner, temp_c, length_um, width_um, cboot_f, cp_f, vdd_v, vin_v,
                    step_v=SLOPE_STEP_V):
    """d(track VGS)/d(VIN) of the two-phase charge model with the switch gate charge, by a central difference."""
    positive(step_v, "step_v")
    low, high = (track_vgs_loaded_v(tables, device, corner, temp_c, length_um, width_um, cboot_f, cp_f, vdd_v, vin)
                 for vin in (vin_v - step_v, vin_v + step_v))
    return (high - low) / (2 * step_v)
