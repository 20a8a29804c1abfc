# ----------------------------------------------------------------------------
# equations.py    sizing equations of the bootstrapped switch
# ----------------------------------------------------------------------------

import math

BOLTZMANN = 1.380649e-23


def ktc_noise_v(cs_f, temp_k):
    return math.sqrt(BOLTZMANN * temp_k / cs_f)


def lsb_v(full_scale_v, bits):
    return full_scale_v / 2 ** bits


def hold_charge_c(cboot_f, vdd_v, charger_drop_v=0.0):
    return cboot_f * (vdd_v - charger_drop_v)


def boost_ratio(cboot_f, cp_f):
    return cboot_f / (cboot_f + cp_f)


def drive_current_a(cboot_f, vdd_v, period_s, fraction=0.3):
    return cboot_f * vdd_v / (fraction * period_s)


def mim_area_um2(c_f, density_ff_per_um2):
    return c_f * 1e15 / density_ff_per_um2


def ron_square_law_ohm(mu_cox_a_per_v2, width_m, length_m, overdrive_v):
    return length_m / (mu_cox_a_per_v2 * width_m * overdrive_v)
