# ----------------------------------------------------------------------------
# test_stress.py    terminal stress of MOS devices and wells
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
import time as clock
from pathlib import Path

import numpy as np
import pytest

from opahold import netlist, spice, stress, waveform
from opahold.kit import DeviceRating
from opahold.netlist import Device, Isolbox
from opahold.stress import StressError, margins

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases" / "stress"
CELL    = "bootstrap_switch"
KIT     = "ihp-sg13g2"
END_S   = 10e-9
EDGE_S  = 1e-15

SOA = {"VGS_MAX": 3.0, "VGD_MAX": 3.0, "VGB_MAX": 3.0, "VDS_MAX": 3.0, "VDB_MAX": 1.6, "VSB_MAX": 1.6}


def rating(model, length_um, junction_v=12.0, limit_v=3.3):
    return DeviceRating(model=model, gate_oxide_v=limit_v, rated_temp_c=27.0, min_length_um=length_um,
                        drain_source_v=limit_v, junction_v=junction_v, soa=SOA)


RATINGS  = {"sg13_hv_nmos": rating("sg13_hv_nmos", 0.6), "sg13_hv_pmos": rating("sg13_hv_pmos", 0.5)}

# Gate and drain-source limits far above the junction's, so a junction pair
# is the worst one.
JUNCTION = {"sg13_hv_nmos": rating("sg13_hv_nmos", 0.6, limit_v=20.0),
            "sg13_hv_pmos": rating("sg13_hv_pmos", 0.5, limit_v=20.0)}


def nmos(name, drain, gate, source, bulk, length_um=0.6):
    return Device(name, "sg13_hv_nmos", drain, gate, source, bulk, 1.0, length_um)


def pmos(name, drain, gate, source, bulk, length_um=0.5):
    return Device(name, "sg13_hv_pmos", drain, gate, source, bulk, 1.0, length_um)


def pulse(base, top, start_s, width_s):
    """Breakpoints of a flat top of width_s at top, with 1 fs edges."""
    return [(0.0, base), (start_s, base), (start_s + EDGE_S, top),
            (start_s + EDGE_S + width_s, top), (start_s + 2 * EDGE_S + width_s, base), (END_S, base)]


def grid(nets):
    """Common time grid and voltages of nets given as constants or breakpoints."""
    points = {0.0, END_S}
    for wave in nets.values():
        if isinstance(wave, list):
            points |= {moment for moment, _ in wave}
    time = np.array(sorted(points))
    voltages = {}
    for net, wave in nets.items():
        if isinstance(wave, list):
            moments, values = zip(*wave)
            voltages[net] = np.interp(time, moments, values)
        else:
            voltages[net] = np.full(time.size, float(wave))
    return time, voltages


def own_wells(cell_devices, ring):
    """An isolbox for each nmos bulk off the substrate, as the cell would draw it."""
    bulks = sorted({device.bulk for device in cell_devices
                    if device.model == "sg13_hv_nmos" and device.bulk.lower() != "vss"})
    return [Isolbox(f"Xwell_{bulk}", bulk, ring, "VSS") for bulk in bulks]


def check(cell_devices, nets, wells=None, ratings=RATINGS):
    time, voltages = grid({"VSS": 0.0} | nets)
    wells = own_wells(cell_devices, "VSS") if wells is None else list(wells)
    return margins(cell_devices, wells, time, voltages.__getitem__, ratings, "VSS")


# ----------------------------------------------------------------------------
# Limits and filter
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("gate_v, margin_mv", [(3.301, -1.0), (3.299, 1.0)])
def test_gate_pair_at_the_limit(gate_v, margin_mv):
    result = check([nmos("X1", "VSS", "g", "VSS", "VSS")], {"g": gate_v})
    assert result.margin_mv == pytest.approx(margin_mv, abs=1e-6)


def test_long_gate_drain_excursion_fails():
    # Finding R2 of the design review: 0.9 ns of 4 V from gate to drain at the track edge.
    nets = {"g": pulse(2.0, 4.0, 3e-9, 0.9e-9), "s": 1.0}
    result = check([nmos("X1", "VSS", "g", "s", "s")], nets)
    assert result.margin_mv == pytest.approx(-700.0, abs=1e-6)
    assert (result.worst.device, result.worst.pair, result.worst.nets) == ("X1", "VGD", ("g", "VSS"))
    assert result.worst.time_s == pytest.approx(3e-9 + EDGE_S)


def test_short_spike_is_filtered_but_peaks():
    result = check([nmos("X1", "VSS", "g", "VSS", "VSS")], {"g": pulse(3.0, 5.0, 3e-9, 40e-12)})
    assert result.margin_mv == pytest.approx(300.0, abs=1e-6)
    assert result.peak_margin_mv == pytest.approx(-1700.0, abs=1e-6)


@pytest.mark.parametrize("width_s, margin_mv", [(49e-12, 300.0), (51e-12, -700.0)])
def test_excursion_counts_from_50_ps(width_s, margin_mv):
    result = check([nmos("X1", "VSS", "g", "VSS", "VSS")], {"g": pulse(3.0, 4.0, 3e-9, width_s)})
    assert result.margin_mv == pytest.approx(margin_mv, abs=1e-6)


def test_ramp_to_the_end_of_the_run():
    # 3 V to 4 V over the last 100 ps, so the last window holds 3.5 V.
    ramp = [(0.0, 3.0), (END_S - 100e-12, 3.0), (END_S, 4.0)]
    result = check([nmos("X1", "VSS", "g", "VSS", "VSS")], {"g": ramp})
    assert result.margin_mv == pytest.approx(-200.0, abs=1e-6)
    assert result.worst.time_s == pytest.approx(END_S - 50e-12)


def test_triangle_by_hand():
    # 0 V to 4 V and back over 200 ps, so a window of 50 ps about the tip
    # holds 4 V less 25 ps at 0.04 V/ps, which is 3 V.
    triangle = [(0.0, 0.0), (1e-9, 0.0), (1.1e-9, 4.0), (1.2e-9, 0.0), (END_S, 0.0)]
    result = check([nmos("X1", "VSS", "g", "VSS", "VSS")], {"g": triangle})
    assert result.worst.level_v == pytest.approx(3.0, abs=1e-9)
    assert result.worst.time_s == pytest.approx(1.075e-9)


def test_same_net_on_both_sides_is_zero():
    result = check([nmos("X1", "vss", "VSS", "Vss", "VSS")], {})
    assert result.margin_mv == pytest.approx(3300.0)
    assert result.worst.level_v == 0.0


# ----------------------------------------------------------------------------
# Worst item
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("reverse", [False, True])
def test_worse_of_two_devices(reverse):
    cell_devices = [nmos("X1", "VSS", "g1", "VSS", "VSS"), nmos("X2", "VSS", "g2", "VSS", "VSS")]
    result = check(cell_devices[::-1] if reverse else cell_devices, {"g1": 3.5, "g2": 3.8})
    assert result.margin_mv == pytest.approx(-500.0)
    assert result.worst.device == "X2"


@pytest.mark.parametrize("source_v, drain_v, pair", [(-0.2, -0.5, "VGD"), (-0.5, -0.2, "VGS")])
def test_worse_of_two_pairs(source_v, drain_v, pair):
    result = check([nmos("X1", "d", "g", "s", "s")], {"g": 3.3, "s": source_v, "d": drain_v})
    assert result.margin_mv == pytest.approx(-500.0)
    assert result.worst.pair == pair


@pytest.mark.parametrize("reverse", [False, True])
def test_devices_over_the_rating_listed_worst_first(reverse):
    cell_devices = [nmos("X1", "VSS", "g1", "VSS", "VSS"), nmos("X2", "VSS", "g2", "VSS", "VSS"),
                    nmos("X3", "VSS", "g3", "VSS", "VSS")]
    nets = {"g1": 3.5, "g2": 3.8, "g3": pulse(3.0, 5.0, 3e-9, 40e-12)}
    result = check(cell_devices[::-1] if reverse else cell_devices, nets)
    assert [(item.device, round(item.margin_mv, 6)) for item in result.over] == [("X2", -500.0), ("X1", -200.0)]
    assert "stress: over, worst pair VGS of X2" in result.notes()


@pytest.mark.parametrize("reverse", [False, True])
def test_filtered_and_peak_worst_differ(reverse):
    cell_devices = [nmos("X1", "VSS", "g1", "VSS", "VSS"), nmos("X2", "VSS", "g2", "VSS", "VSS")]
    nets = {"g1": pulse(3.0, 5.0, 3e-9, 40e-12), "g2": 3.6}
    result = check(cell_devices[::-1] if reverse else cell_devices, nets)
    assert (result.worst.device, result.margin_mv) == ("X2", pytest.approx(-300.0))
    assert (result.peak_worst.device, result.peak_margin_mv) == ("X1", pytest.approx(-1700.0))


# ----------------------------------------------------------------------------
# Junctions and model card
# ----------------------------------------------------------------------------

def test_nmos_drain_above_bulk_is_reverse():
    result = check([nmos("X1", "d", "VSS", "VSS", "VSS")], {"d": 5.0}, ratings=JUNCTION)
    assert (result.worst.pair, result.margin_mv) == ("VDB", pytest.approx(7000.0))


def test_nmos_bulk_above_drain_is_forward():
    # Read as reverse, VDB would give 7000 mV and be the worst rated pair.
    result = check([nmos("X1", "VSS", "b", "VSS", "b")], {"b": 5.0}, ratings=JUNCTION)
    assert result.margin_mv == pytest.approx(12000.0)
    assert result.worst.pair != "VDB"
    assert (result.junction_worst.device, result.junction_worst.pair) == ("X1", "bulk-drain")
    assert result.junction_margin_mv == pytest.approx(-4700.0)


def test_pmos_bulk_above_drain_is_reverse():
    nets = {"n": 5.0, "sub": 2.0}
    time, voltages = grid({"VSS": 0.0} | nets)
    result = margins([pmos("X1", "VSS", "n", "n", "n")], [], time, voltages.__getitem__, JUNCTION, "sub")
    assert (result.worst.pair, result.margin_mv) == ("VBD", pytest.approx(7000.0))


def test_pmos_well_to_substrate():
    result = check([pmos("X1", "n", "n", "n", "n")], {"n": 5.0}, ratings=JUNCTION)
    assert (result.worst.pair, result.worst.nets, result.margin_mv) == \
           ("well-substrate", ("n", "VSS"), pytest.approx(7000.0))


def test_isolbox_ring_on_the_smaller_junction_rating():
    ratings = JUNCTION | {"sg13_hv_pmos": rating("sg13_hv_pmos", 0.5, junction_v=10.0, limit_v=20.0)}
    well = Isolbox("Xwell_DIB", "cb", "ring", "sub")
    result = check([nmos("X1", "VSS", "VSS", "VSS", "VSS")], {"cb": 0.0, "ring": 5.0, "sub": 1.0}, [well], ratings)
    assert (result.worst.device, result.worst.pair, result.margin_mv) == \
           ("Xwell_DIB", "ring-well", pytest.approx(5000.0))


@pytest.mark.parametrize("drain_v, bulk_v", [(2.0, 0.0), (0.0, 2.0)])
def test_card_takes_drain_bulk_either_way(drain_v, bulk_v):
    result = check([nmos("X1", "d", "VSS", "b", "b")], {"d": drain_v, "b": bulk_v})
    assert (result.soa_card_worst.pair, result.soa_card_margin_mv) == ("VDB", pytest.approx(-400.0))


# ----------------------------------------------------------------------------
# Junction forward bias
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("drain_v, margin_mv", [(-0.301, -1.0), (-0.299, 1.0)])
def test_junction_at_the_limit(drain_v, margin_mv):
    result = check([nmos("X1", "d", "VSS", "VSS", "VSS")], {"d": drain_v})
    assert result.junction_margin_mv == pytest.approx(margin_mv, abs=1e-6)
    assert (result.junction_worst.device, result.junction_worst.pair) == ("X1", "bulk-drain")


@pytest.mark.parametrize("reverse", [False, True])
def test_larger_of_two_forward_biases(reverse):
    cell_devices = [nmos("X1", "d1", "VSS", "VSS", "VSS"), nmos("X2", "d2", "VSS", "VSS", "VSS")]
    result = check(cell_devices[::-1] if reverse else cell_devices, {"d1": -0.4, "d2": -0.55})
    assert (result.junction_worst.device, result.junction_margin_mv) == ("X2", pytest.approx(-250.0))


def test_junction_spike_is_filtered():
    result = check([nmos("X1", "d", "VSS", "VSS", "VSS")], {"d": pulse(-0.1, -1.0, 3e-9, 40e-12)})
    assert result.junction_margin_mv == pytest.approx(200.0, abs=1e-6)


@pytest.mark.parametrize("nets, pair, margin_mv", [({"d": 3.6, "n": 3.3}, "drain-bulk", 0.0),
                                                   ({"d": -0.35, "n": -0.35}, "substrate-well", -50.0)])
def test_pmos_junctions_forward(nets, pair, margin_mv):
    result = check([pmos("X1", "d", "VSS", "n", "n")], nets)
    assert (result.junction_worst.pair, result.junction_margin_mv) == (pair, pytest.approx(margin_mv, abs=1e-6))


def test_well_over_its_ring_is_forward():
    wells = [Isolbox("Xwell_DIB", "cb", "ring", "VSS")]
    result = check([nmos("X1", "cb", "VSS", "cb", "cb")], {"cb": 3.5, "ring": 3.3}, wells=wells)
    assert (result.junction_worst.device, result.junction_worst.pair) == ("Xwell_DIB", "well-ring")
    assert result.junction_margin_mv == pytest.approx(100.0)


def test_nmos_in_no_isolbox_fails():
    with pytest.raises(StressError, match="nmos bulk in no isolbox and not on the substrate VSS: X1 \\(bulk bw\\)"):
        check([nmos("X1", "VSS", "VSS", "VSS", "bw")], {"bw": 0.0}, wells=[])


def test_bulk_on_a_piece_of_its_well_or_the_substrate():
    wells = [Isolbox("Xwell_DIS", "bw", "ct", "VSS")]
    cell_devices = [nmos("X6", "VOUT", "g", "VIN", "bw__label11xt1"),
                    nmos("X0", "VSS__label13xt23", "ckb", "n1", "VSS__label13xt22")]
    nets = {net: 0.0 for net in ("VOUT", "g", "VIN", "bw", "bw__label11xt1", "ct", "VSS__label13xt23",
                                 "ckb", "n1", "VSS__label13xt22")}
    assert check(cell_devices, nets, wells=wells).junction_margin_mv == pytest.approx(300.0)


def test_bulk_on_a_piece_of_another_net_fails():
    wells = [Isolbox("Xwell_DIS", "bw", "ct", "VSS")]
    with pytest.raises(StressError, match="substrate VSS: X3 \\(bulk cb__label10xt12\\)"):
        check([nmos("X3", "VSS", "VSS", "VSS", "cb__label10xt12")], {"cb__label10xt12": 0.0, "bw": 0.0, "ct": 0.0},
              wells=wells)


# ----------------------------------------------------------------------------
# Devices that cannot be checked
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("length_um, passes", [(0.5995, True), (0.598, False)])
def test_length_against_the_rating(length_um, passes):
    cell_devices = [nmos("X7", "VSS", "VSS", "VSS", "VSS", length_um)]
    if passes:
        check(cell_devices, {})
    else:
        with pytest.raises(StressError, match="X7 has L = 0.598 um, shorter than the 0.6 um"):
            check(cell_devices, {})


def test_lv_device_fails():
    device = Device("X3", "sg13_lv_nmos", "VSS", "VSS", "VSS", "VSS", 1.0, 0.13)
    with pytest.raises(StressError, match="X3 is a sg13_lv_nmos, which has no rating"):
        check([nmos("X1", "VSS", "VSS", "VSS", "VSS"), device], {})


def test_unmapped_net_fails():
    time, voltages = grid({"VSS": 0.0})
    with pytest.raises(StressError, match="the net g of X1 has no voltage"):
        margins([nmos("X1", "VSS", "g", "VSS", "VSS")], [], time, voltages.__getitem__, RATINGS, "VSS")


def test_cell_without_devices_fails():
    with pytest.raises(StressError, match="no MOS device"):
        check([], {})


# ----------------------------------------------------------------------------
# Output lines
# ----------------------------------------------------------------------------

def test_figures_and_notes_apart():
    result = check([nmos("X14", "VIN", "g", "VIN", "VIN")], {"g": pulse(2.0, 4.0, 3e-9, 0.9e-9), "VIN": 0.1})
    assert spice.figures(result.lines()) == {"margin_mv": pytest.approx(-600.0),
                                             "peak_margin_mv": pytest.approx(-600.0),
                                             "soa_card_margin_mv": pytest.approx(-900.0),
                                             "junction_margin_mv": pytest.approx(200.0)}
    assert spice.figures(result.notes()) == {}
    assert result.notes().split("\n")[0] == \
           "stress: worst VGS of X14 (g to VIN) 3.900 V at 0.0030 us, filtered, against 3.300 V"


# ----------------------------------------------------------------------------
# Inner supply
# ----------------------------------------------------------------------------

def steps(base, *tops):
    """Breakpoints of flat tops, each (top, start_s, width_s), with 1 fs edges."""
    points = [(0.0, base)]
    for top, start_s, width_s in tops:
        points += [(start_s, base), (start_s + EDGE_S, top), (start_s + EDGE_S + width_s, top),
                   (start_s + 2 * EDGE_S + width_s, base)]
    return points + [(END_S, base)]


def stage(name, drain):
    """A pmos of a stage on VDDI, always on, whose drain joins the domain."""
    return pmos(name, drain, "VSS", "VDDI", "VDDI")


def on_inner_supply(cell_devices, nets):
    return check(cell_devices, {"VDD": 3.3, "VDDI": 2.8} | nets)


@pytest.mark.parametrize("kick_v, pair, nets, excess_mv", [(3.05, "VGD", ("k", "VSS"), 250.0),
                                                            (-0.15, "VDS", ("VDDI", "k"), 150.0)])
def test_inner_supply_by_hand(kick_v, pair, nets, excess_mv):
    # VDDI stands 500 mV under VDD, 300 mV for 200 ps from 2 ns while k rides
    # 100 mV over it, and 100 mV for a 30 ps spike at 6 ns that the filter
    # drops. From 4 ns k stands at kick_v for 100 ps with VDDI at 2.8 V.
    inner = steps(2.8, (3.0, 2e-9, 0.2e-9), (3.2, 6e-9, 30e-12))
    drain = steps(2.8, (3.1, 2e-9, 0.2e-9), (kick_v, 4e-9, 0.1e-9))
    result = on_inner_supply([stage("MP", "k")], {"VDDI": inner, "k": drain})
    assert spice.figures(result.lines())["vddi_drop_mv"] == pytest.approx(300.0, abs=1e-6)
    assert spice.figures(result.lines())["vddi_excess_mv"] == pytest.approx(excess_mv, abs=1e-6)
    assert result.inner.drop_s == pytest.approx(2e-9 + EDGE_S)
    assert (result.inner.device, result.inner.pair, result.inner.nets) == ("MP", pair, nets)
    assert result.inner.excess_s == pytest.approx(4e-9 + EDGE_S)
    assert result.notes().split("\n")[-1] == (
        f"stress: least drop of VDDI under VDD 0.300 V at 0.0020 us, filtered, largest excess over VDDI "
        f"{pair} of MP ({nets[0]} to {nets[1]}) {excess_mv / 1e3:.3f} V at 0.0040 us, filtered")


@pytest.mark.parametrize("over_v, inside", [(0.501, False), (0.499, True)])
def test_excess_either_side_of_the_drop(over_v, inside):
    result = on_inner_supply([stage("MP", "k")], {"k": steps(2.8, (2.8 + over_v, 4e-9, 0.1e-9))})
    assert result.inner.drop_mv == pytest.approx(500.0, abs=1e-6)
    assert result.inner.excess_mv == pytest.approx(over_v * 1e3, abs=1e-6)
    assert (result.inner.drop_mv > result.inner.excess_mv) is inside


def test_short_excess_is_filtered():
    result = on_inner_supply([stage("MP", "k")], {"k": steps(2.8, (3.8, 4e-9, 40e-12), (2.9, 6e-9, 0.1e-9))})
    assert result.inner.excess_mv == pytest.approx(100.0, abs=1e-6)


@pytest.mark.parametrize("reverse", [False, True])
def test_larger_of_two_excesses(reverse):
    cell_devices = [stage("MP1", "k1"), stage("MP2", "k2")]
    nets = {"k1": steps(2.8, (2.9, 3e-9, 0.1e-9)), "k2": steps(2.8, (3.0, 5e-9, 0.1e-9))}
    result = on_inner_supply(cell_devices[::-1] if reverse else cell_devices, nets)
    assert (result.inner.device, result.inner.excess_mv) == ("MP2", pytest.approx(200.0, abs=1e-6))
    assert result.inner.excess_s == pytest.approx(5e-9 + EDGE_S)


def test_nets_that_follow_the_input_stay_out():
    # CT, CB, G and X stand far over VDDI. The charger MCH has its source on
    # VDDI but its n-well on NW, so its drain CT stays out of the domain.
    cell_devices = [stage("MP", "k"),
                    pmos("MCH", "CT", "G", "VDDI", "NW"),
                    pmos("MLP", "G", "X", "CT", "CT"),
                    nmos("MJ", "G", "X", "CB", "CB"),
                    nmos("MCR", "CB", "VDDI", "N2", "VSS")]
    nets = {"k": steps(2.8, (2.85, 4e-9, 0.1e-9)), "CT": 5.0, "NW": 5.0, "G": 4.9, "X": 2.0, "CB": 2.0, "N2": 0.1}
    result = on_inner_supply(cell_devices, nets)
    assert (result.inner.device, result.inner.excess_mv) == ("MP", pytest.approx(50.0, abs=1e-6))


def test_stage_on_pieces_of_the_inner_supply():
    cell_devices = [pmos("MP", "k__1", "VSS", "VDDI__2", "VDDI__3")]
    nets = {"k__1": steps(2.8, (2.9, 4e-9, 0.1e-9)), "VDDI__2": 2.8, "VDDI__3": 2.8}
    assert on_inner_supply(cell_devices, nets).inner.excess_mv == pytest.approx(100.0, abs=1e-6)


@pytest.mark.parametrize("missing, message", [("VDDI", "the net VDDI of MP has no voltage"),
                                              ("VDD", "the net VDD that feeds VDDI has no voltage")])
def test_inner_supply_without_a_voltage_fails(missing, message):
    time, voltages = grid({"VSS": 0.0, "VDD": 3.3, "VDDI": 2.8, "k": 2.8})
    del voltages[missing]
    with pytest.raises(StressError, match=message):
        margins([stage("MP", "k")], [], time, voltages.__getitem__, RATINGS, "VSS")


def test_inner_supply_without_a_pair_in_its_domain_fails():
    with pytest.raises(StressError, match="no rated pair of the cell lies between nets of VDDI"):
        on_inner_supply([pmos("MIS", "VDDI", "VL", "VDD", "VDD")], {"VL": 1.0})


def test_cell_without_inner_supply_prints_nothing_new():
    result = check([nmos("X1", "VSS", "g", "VSS", "VSS")], {"g": 3.0, "VDD": 3.3})
    assert result.inner is None
    assert result.lines() == ("margin_mv = 300.000\npeak_margin_mv = 300.000\n"
                              "soa_card_margin_mv = 0.000\njunction_margin_mv = 300.000")
    assert "VDDI" not in result.notes()
    assert len(result.notes().split("\n")) == 4


# ----------------------------------------------------------------------------
# Run time
# ----------------------------------------------------------------------------

def test_forty_devices_on_150000_points_in_time():
    rng = np.random.default_rng(5)
    count = 150000
    time = np.sort(rng.uniform(0.0, 7.5e-6, count))
    time[0], time[-1] = 0.0, 7.5e-6
    clock_wave = np.where((time % 100e-9) < 50e-9, 3.3, 0.0)
    voltages = {"VSS": np.zeros(count), "VDD": np.full(count, 3.3), "CLK": clock_wave}
    for index in range(20):
        shift = rng.uniform(0.0, 1.0)
        voltages[f"n{index}"] = (rng.uniform(0.5, 2.8) + 0.5 * np.sin(2 * np.pi * (time / 310e-9 + shift))
                                 + rng.normal(scale=0.02, size=count))
    names = list(voltages)
    cell_devices = [(nmos if index % 2 else pmos)(f"X{index}", *rng.choice(names, 4)) for index in range(40)]
    wells = own_wells(cell_devices, "VDD")

    start = clock.process_time()
    margins(cell_devices, wells, time, voltages.__getitem__, RATINGS, "VSS")
    assert clock.process_time() - start < 15.0


# ----------------------------------------------------------------------------
# Against ngspice
# ----------------------------------------------------------------------------

def test_divider_by_hand(tmp_path):
    # The gate of XN sits on tap 7 of 8 from 4 V, so its gate pairs read
    # 3.5 V against the 3.3 V rating, a margin of -200 mV.
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    shutil.copy(Path(pdk_root) / KIT / "libs.tech" / "ngspice" / ".spiceinit", tmp_path)
    deck = CASES / "divider.sp"
    shutil.copy(deck, tmp_path)

    run = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                         env=os.environ | {"PDK": KIT, "SPICE_USERINIT_DIR": str(tmp_path)}, timeout=120)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]

    time, waves = waveform.read(tmp_path / "divider.txt")
    voltages = {"vss": np.zeros(time.size)} | {net: waves[f"v({net})"] for net in ("n2", "n4", "n6", "n7")}
    cell_devices, _ = netlist.cell_elements(deck.read_text(), "divider_cell", source=deck.name)
    result = margins(cell_devices, [], time, voltages.__getitem__, RATINGS, "vss")
    assert result.margin_mv == pytest.approx(3300 - 3500, abs=1.0)
    assert result.worst.device == "XN"


# ----------------------------------------------------------------------------
# Bench under signoff
# ----------------------------------------------------------------------------

HEADER = """* tt
.lib cornerMOShv.lib mos_tt
.lib cornerDIO.lib dio_tt
.option seed=1
.temp 27
"""


@pytest.fixture
def signoff_run(signoff_folder):
    folder, variables = signoff_folder(HEADER, CASES / "tiny_cell.spice", CASES / "tiny_cell.toml")
    (folder / "bench.sp").write_text((CASES / "tiny_bench.sp").read_text())
    return folder, variables


def bench_run(signoff_run):
    folder, variables = signoff_run
    return stress.run_bench(folder / "bench.sp", folder / "isolboxes.toml", variables, folder)


def test_bench_gives_the_hand_margin(signoff_run):
    result = bench_run(signoff_run)
    assert result.margin_mv == pytest.approx(-200.0, abs=0.5)
    assert result.peak_margin_mv == pytest.approx(-200.0, abs=0.5)
    assert result.soa_card_margin_mv == pytest.approx(-500.0, abs=0.5)
    assert (result.worst.device, result.worst.level_v) == ("X0", pytest.approx(3.5, abs=5e-4))
    [wrdata] = [line for line in (signoff_run[0] / "run" / "run.sp").read_text().splitlines()
                if line.startswith("wrdata")]
    assert wrdata.split()[2:] == ["v(a)", "v(vdd)", "v(w)"]


def test_bench_gives_the_hand_junction_margin(signoff_run):
    # W at 3.5 V under its ring on VDD at 3.3 V: 200 mV forward, 100 mV of margin.
    folder, _ = signoff_run
    text = (folder / "bench.sp").read_text()
    (folder / "bench.sp").write_text(text.replace("VW    w   0  0", "VW    w   0  3.5"))
    result = bench_run(signoff_run)
    assert result.junction_margin_mv == pytest.approx(100.0, abs=0.5)
    assert (result.junction_worst.device, result.junction_worst.pair) == ("Xwell_DW", "well-ring")


def test_bench_on_the_cell_with_wire_resistance(signoff_folder):
    folder, variables = signoff_folder(HEADER, CASES / "tiny_cell_rc.spice", CASES / "tiny_cell.toml")
    (folder / "bench.sp").write_text((CASES / "tiny_bench.sp").read_text())
    result = stress.run_bench(folder / "bench.sp", folder / "isolboxes.toml", variables, folder)
    assert (result.worst.device, result.margin_mv) == ("X0", pytest.approx(-200.0, abs=0.5))
    [wrdata] = [line for line in (folder / "run" / "run.sp").read_text().splitlines() if line.startswith("wrdata")]
    assert {"v(a)", "v(vdd)", "v(w)"} <= set(wrdata.split()[2:])


def test_bench_with_two_instances_fails(signoff_run):
    folder, _ = signoff_run
    text = (folder / "bench.sp").read_text()
    (folder / "bench.sp").write_text(text.replace("VDD   vdd", "XTWO  vdd 0 a w  tiny_cell\nVDD   vdd"))
    with pytest.raises(StressError, match="2 instances of tiny_cell, not one"):
        bench_run(signoff_run)


def test_bench_with_its_own_control_block_fails(signoff_run):
    folder, _ = signoff_run
    text = (folder / "bench.sp").read_text()
    (folder / "bench.sp").write_text(text.replace(".end\n", ".control\nrun\n.endc\n.end\n"))
    with pytest.raises(StressError, match="writes its own"):
        bench_run(signoff_run)


def test_bench_without_a_ground_port_fails(signoff_run):
    folder, _ = signoff_run
    text = (folder / "bench.sp").read_text()
    (folder / "bench.sp").write_text(text.replace("XDUT  vdd 0 a w", "XDUT  vdd vss a w") + "VSS vss 0 0\n")
    with pytest.raises(StressError, match="0 ports of tiny_cell on ground"):
        bench_run(signoff_run)


def test_vector_names_map_ports_inner_nets_and_ground():
    names = stress.vector_names(["VDD", "VSS", "g", "A"], ["VDD", "VSS", "A"], "XDUT", ["vdd", "0", "in"], "deck")
    assert names == {"VDD": "v(vdd)", "VSS": None, "g": "v(xdut.g)", "A": "v(in)"}


def test_vector_names_fail_on_nets_alike_but_for_case():
    with pytest.raises(StressError, match="differ only in case"):
        stress.vector_names(["g", "G"], ["VDD"], "XDUT", ["vdd"], "deck")


def test_vector_names_fail_on_a_short_instance():
    with pytest.raises(StressError, match="has 1 nodes, the cell has 2 ports"):
        stress.vector_names(["g"], ["VDD", "VSS"], "XDUT", ["vdd"], "deck")
